magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798239370
<< checkpaint >>
rect -2087 -2000 2100 2600
<< metal5 >>
rect -87 0 -47 600
rect 0 0 100 600
<< end >>
