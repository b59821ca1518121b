magic
tech ihp-sg13g2
timestamp 1798239370
<< checkpaint >>
rect -1200 -1000 5200 1100
<< ndiff >>
rect 0 0 4000 100
<< ptapdiff >>
rect -200 58 -100 100
rect -200 42 -158 58
rect -142 42 -100 58
rect -200 0 -100 42
rect 4100 58 4200 100
rect 4100 42 4142 58
rect 4158 42 4200 58
rect 4100 0 4200 42
<< ptapdiffcont >>
rect -158 42 -142 58
rect 4142 42 4158 58
<< end >>
