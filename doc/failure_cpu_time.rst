========================================
Macro bench slower than its CPU budget
========================================

The first macro runs took over 75 minutes of CPU without reaching the
driver's done flag, against a budget of 45 minutes for one run.

Cause
  Three settings added up. The print step of 10 ps capped every time step,
  XSPICE cuts the truncation-error tolerance (trtol) to 1 when A devices
  are present, and the relative tolerance was 1e-4. The first ten cycles of
  the macro bench took 14,276 Newton iterations at 24 ms each.

Fix
  The step is capped at 1 ns and the deck restores trtol to 7 with
  ``set xtrtol=7``. At the default relative tolerance of 1e-3 the same ten
  cycles then took 6,292 iterations and 151 s of CPU, including the
  operating point, but the ss_cold run stopped on a tiny timestep (see the
  timestep note), so the macro deck keeps 1e-4, at about 1,200 iterations
  for each cycle. The CPU time of the typical run is in the README.
