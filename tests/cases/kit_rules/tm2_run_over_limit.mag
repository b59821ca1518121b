magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798239370
<< checkpaint >>
rect -2000 12001 3200 14000
rect -2000 -2000 4400 12001
<< metal7 >>
rect 0 0 1200 12000
rect 2000 0 2400 10001
<< end >>
