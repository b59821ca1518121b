magic
tech ihp-sg13g2
timestamp 1798239370
<< checkpaint >>
rect -1000 -1000 1600 1100
<< ndiff >>
rect 0 0 100 100
<< ptapdiff >>
rect 500 0 600 100
<< end >>
