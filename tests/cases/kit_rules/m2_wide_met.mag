magic
tech ihp-sg13g2
timestamp 1798239370
<< checkpaint >>
rect -1000 -1000 1094 1300
<< metal2 >>
rect 0 0 50 300
rect 74 0 94 300
<< end >>
