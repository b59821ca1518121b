magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798239370
<< checkpaint >>
rect -2000 -2000 4093 4400
<< metal1 >>
rect 0 0 2001 2400
rect 2061 0 2093 2400
<< end >>
