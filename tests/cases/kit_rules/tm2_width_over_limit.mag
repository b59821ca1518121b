magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798239370
<< checkpaint >>
rect -2000 -2000 4201 14000
<< metal7 >>
rect 0 0 1001 12000
rect 1801 0 2201 12000
<< end >>
