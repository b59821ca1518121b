magic
tech ihp-sg13g2
timestamp 1798239370
<< checkpaint >>
rect -1000 -1000 3400 1100
<< ndiff >>
rect 0 0 2200 100
<< ptapdiff >>
rect 2300 58 2400 100
rect 2300 42 2342 58
rect 2358 42 2400 58
rect 2300 0 2400 42
<< ptapdiffcont >>
rect 2342 42 2358 58
<< end >>
