==================================
First passing code below budget
==================================

The macro bench locked code 1 at every corner that was run (tt, ss_cold,
ff_hot, sf_cold, fs_hot and ss_cold at 1.2 V), so the first passing code
was 0, against a budget of 2 to 9 at every corner. Calibration still locks
within 10 cycles and the pattern passes, but the step-up is not exercised.

Cause
  At the typical corner the replica's lead over a column is about 0.3 ns
  (typical core run: RWLR about 0.15 ns ahead of RWL, and half the discharge
  time). The sense-enable path adds more than that even at code 0: the
  delay line's shortest delay, the squaring inverters, the pulse gate and
  the SAE buffer.

Fix
  Not made yet. The lead has to grow, or the fixed part of the sense-enable
  path has to shrink, which belongs with the guard-step budget that is
  still open. The item stands on the pending list.
