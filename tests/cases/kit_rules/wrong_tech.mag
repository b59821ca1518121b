magic
tech nokit
timestamp 1798239370
<< checkpaint >>
rect -1000 -1000 1088 1300
<< metal1 >>
rect 0 0 50 300
rect 72 0 88 300
<< end >>
