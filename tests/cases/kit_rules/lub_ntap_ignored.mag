magic
tech ihp-sg13g2
timestamp 1798239370
<< checkpaint >>
rect -1000 -1000 3000 1100
rect 3800 -1100 6100 1200
<< nwell >>
rect 4800 -100 5100 200
<< ndiff >>
rect 0 0 100 100
<< ptapdiff >>
rect 1900 58 2000 100
rect 1900 42 1942 58
rect 1958 42 2000 58
rect 1900 0 2000 42
<< ntapdiff >>
rect 4900 0 5000 100
<< ptapdiffcont >>
rect 1942 42 1958 58
<< end >>
