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
  timestep note), so the macro deck kept 1e-4, at about 1,750 iterations
  for each cycle and 56 minutes of CPU for the typical run.

The runs behind the figures below are ngspice runs, one thread each, of
the macro deck that `signoff sim` wrote for revision 104d791, with only
its option line changed. The final figures are those of run A in the
README.

A second fix
  The stop at ss_cold is now met with an absolute current tolerance of
  100 pA at the relative tolerance of 1e-3 (see the timestep note), about
  750 iterations for each cycle. With SPARSE, five to seven runs side by
  side then took 34 to 43 minutes of CPU each, but 51 minutes at sf_cold,
  whose matrix ordering costs 11 ms of factoring an iteration against
  3 ms at ss_cold. KLU factored in about 1 ms at tt, ss_cold and sf_cold,
  the three corners timed. With KLU the six corner runs and the
  late-request run, seven side by side, took 27 to 30 minutes of CPU each,
  with the same pattern errors, lock cycles and locked code as SPARSE,
  read access within 0.1 ps and power within 0.1%. The time of
  each macro run in the sign-off run is in the README.
