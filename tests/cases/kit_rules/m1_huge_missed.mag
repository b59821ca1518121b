magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798239370
<< checkpaint >>
rect -2000 -2000 4251 4400
<< metal1 >>
rect 0 0 2100 2400
rect 2219 0 2251 2400
<< end >>
