magic
tech ihp-sg13g2
timestamp 1798239370
<< checkpaint >>
rect -1000 -1000 2100 7000
<< metal7 >>
rect 0 0 500 6000
rect 900 0 1100 6000
<< end >>
