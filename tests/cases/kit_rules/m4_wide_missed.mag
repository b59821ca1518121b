magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798239370
<< checkpaint >>
rect -2000 -2000 2187 2600
<< metal4 >>
rect 0 0 100 600
rect 147 0 187 600
<< end >>
