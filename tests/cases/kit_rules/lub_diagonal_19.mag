magic
tech ihp-sg13g2
timestamp 1798239370
<< checkpaint >>
rect 140 1100 2240 2620
rect -1000 520 2240 1100
rect -1000 -1000 1100 520
<< ndiff >>
rect 0 0 100 100
<< ptapdiff >>
rect 1140 1578 1240 1620
rect 1140 1562 1182 1578
rect 1198 1562 1240 1578
rect 1140 1520 1240 1562
<< ptapdiffcont >>
rect 1182 1562 1198 1578
<< end >>
