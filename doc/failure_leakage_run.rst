=================================
Leakage bench too slow to finish
=================================

The first leakage bench wrote 0xFFFF to all 16 words through the port and
then idled for 10 us. At ff_hot it ran for over 20 minutes of CPU without
finishing, against a budget of 10 minutes.

Cause
  Sixteen write cycles of the whole core cost about as much as sixteen
  cycles of the macro bench, and a 1 ns print step capped the idle time
  steps.

Fix
  The cell states are set by .ic, from lists that benches/cell_state.tcl
  writes, and released after the operating point, and the clock stays low
  for a 3 us run capped at 50 ns steps. The bench then took about
  1.5 minutes and gave 0.778 nA a bit with every cell in its state.
  The states are now set through switches that open in the first
  picosecond, which cut the operating point's time (note "Cells resolved
  together at the operating point").
