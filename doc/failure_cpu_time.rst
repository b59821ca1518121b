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
  The step is capped at 1 ns, the deck restores trtol to 7 with
  ``set xtrtol=7``, and the relative tolerance is the default 1e-3, with the
  node shunt of the timestep note. The same ten cycles then took 6,292
  iterations and 151 s of CPU, including the operating point.
