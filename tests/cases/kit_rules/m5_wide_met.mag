magic
tech ihp-sg13g2
timestamp 1798239370
<< checkpaint >>
rect -1044 -1000 1050 1300
<< metal5 >>
rect -44 0 -24 300
rect 0 0 50 300
<< end >>
