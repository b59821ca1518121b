magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798239370
<< checkpaint >>
rect -2000 -2100 2175 2600
<< metal1 >>
rect 0 0 100 600
rect 143 0 175 600
rect 0 -100 175 0
<< end >>
