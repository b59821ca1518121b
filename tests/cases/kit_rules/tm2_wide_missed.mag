magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798239370
<< checkpaint >>
rect -2000 -2000 4599 14000
<< metal7 >>
rect 0 0 1200 12000
rect 2199 0 2599 12000
<< end >>
