magic
tech ihp-sg13g2
timestamp 1798239370
<< checkpaint >>
rect -1000 -1000 3200 1100
<< ndiff >>
rect 0 0 100 100
<< ptapdiff >>
rect 2100 58 2200 100
rect 2100 42 2142 58
rect 2158 42 2200 58
rect 2100 0 2200 42
<< ptapdiffcont >>
rect 2142 42 2158 58
<< end >>
