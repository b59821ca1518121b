magic
tech ihp-sg13g2
timestamp 1798239370
<< checkpaint >>
rect -1000 -1000 1080 1300
<< metal2 >>
rect 0 0 39 300
rect 60 0 80 300
<< end >>
