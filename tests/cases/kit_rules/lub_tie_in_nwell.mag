magic
tech ihp-sg13g2
timestamp 1798239370
<< checkpaint >>
rect -600 1100 1700 1200
rect -1000 -1000 3200 1100
rect -600 -1100 1700 -1000
<< nwell >>
rect 400 -100 700 200
<< ndiff >>
rect 0 0 100 100
<< pdiff >>
rect 500 58 600 100
rect 500 42 542 58
rect 558 42 600 58
rect 500 0 600 42
<< pdiffc >>
rect 542 42 558 58
<< ptapdiff >>
rect 2100 58 2200 100
rect 2100 42 2142 58
rect 2158 42 2200 58
rect 2100 0 2200 42
<< ptapdiffcont >>
rect 2142 42 2158 58
<< end >>
