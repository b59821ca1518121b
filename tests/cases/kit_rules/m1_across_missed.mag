magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798239370
<< checkpaint >>
rect -2000 -2000 2600 2175
<< metal1 >>
rect 0 143 600 175
rect 0 0 600 100
<< end >>
