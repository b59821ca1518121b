magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798239370
<< checkpaint >>
rect -2082 -2000 2079 2600
<< metal5 >>
rect -82 0 -42 600
rect 0 0 79 600
<< end >>
