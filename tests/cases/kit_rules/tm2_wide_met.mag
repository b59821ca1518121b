magic
tech ihp-sg13g2
timestamp 1798239370
<< checkpaint >>
rect -1000 -1000 2300 7000
<< metal7 >>
rect 0 0 600 6000
rect 1100 0 1300 6000
<< end >>
