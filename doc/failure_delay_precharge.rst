====================================
Delay line unrestored before a read
====================================

At ss_cold the fall-sequence bench reads word 0 at code 10, right after
two writes, as 0x0000 (run F2 on revision 3d07116, 8 wrong bits). SAE rises
2.5 ns after CLK, where code 0 would put it, instead of at code 10. The
macro, which locks code 3 at ss_cold, reads every word right.

Cause
  The replica's output REPL stays high through writes, so the delay line's
  node X is left discharged. REPL falls only when PCH_B has followed the
  write's fall sequence, 3 ns before the read at ss_cold. In that time the
  1.5 um precharge device brings the ten units of code 10, 317 fF, to
  0.68 V of 0.9 V, and the delay line's output trips 2 ns into the read.
  These levels are from a copy of run F2's ss_cold deck with more probes.

Fix
  Not made yet; the row fall_sequence_read stands in the pending list. The
  node must be restored in every low phase, or its precharge strengthened
  without the timestep stop that a 1.8 um device caused (note "Guard step
  short on the drawn bitline").
