magic
tech ihp-sg13g2
timestamp 1798239370
<< checkpaint >>
rect -1000 -1000 3000 1100
rect 3700 -1200 6200 1300
<< pblock >>
rect 4700 -200 5200 300
<< ndiff >>
rect 0 0 100 100
rect 4900 0 5000 100
<< ptapdiff >>
rect 1900 58 2000 100
rect 1900 42 1942 58
rect 1958 42 2000 58
rect 1900 0 2000 42
<< ptapdiffcont >>
rect 1942 42 1958 58
<< end >>
