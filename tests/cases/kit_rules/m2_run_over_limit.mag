magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798239370
<< checkpaint >>
rect -2000 2201 2100 2600
rect -2000 -2000 2182 2201
<< metal2 >>
rect 0 0 100 600
rect 142 0 182 201
<< end >>
