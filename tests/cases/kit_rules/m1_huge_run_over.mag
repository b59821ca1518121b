magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798239370
<< checkpaint >>
rect -2000 4001 4100 4400
rect -2000 -2000 4192 4001
<< metal1 >>
rect 0 0 2100 2400
rect 2160 0 2192 2001
<< end >>
