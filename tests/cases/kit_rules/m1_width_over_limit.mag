magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798239370
<< checkpaint >>
rect -2000 -2000 2129 2600
<< metal1 >>
rect 0 0 61 600
rect 97 0 129 600
<< end >>
