magic
tech ihp-sg13g2
timestamp 1798239370
<< checkpaint >>
rect 0 0 1x0 600
<< metal1 >>
rect 0 0 50 300
rect 72 0 88 300
<< end >>
