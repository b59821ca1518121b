magic
tech ihp-sg13g2
timestamp 1798239370
<< checkpaint >>
rect -1000 -1000 1064 1300
<< metal1 >>
rect 0 0 30 300
rect 48 0 64 300
<< end >>
