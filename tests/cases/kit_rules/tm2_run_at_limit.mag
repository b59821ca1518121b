magic
tech ihp-sg13g2
timestamp 1798239370
<< checkpaint >>
rect -1000 6000 1600 7000
rect -1000 -1000 2200 6000
<< metal7 >>
rect 0 0 600 6000
rect 1000 0 1200 5000
<< end >>
