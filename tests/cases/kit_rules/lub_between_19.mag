magic
tech ihp-sg13g2
timestamp 1798239370
<< checkpaint >>
rect -1200 -1000 4800 1100
<< ndiff >>
rect 0 0 3600 100
<< ptapdiff >>
rect -200 58 -100 100
rect -200 42 -158 58
rect -142 42 -100 58
rect -200 0 -100 42
rect 3700 58 3800 100
rect 3700 42 3742 58
rect 3758 42 3800 58
rect 3700 0 3800 42
<< ptapdiffcont >>
rect -158 42 -142 58
rect 3742 42 3758 58
<< end >>
