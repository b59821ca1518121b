========================================
Macro bench slower than its CPU budget
========================================

The first macro runs took over 75 minutes of CPU without reaching the
driver's done flag, against a budget of 45 minutes for one run.

Cause
  Three settings added up. The print step of 10 ps capped every time step,
  XSPICE cuts the truncation-error tolerance (trtol) to 1 when A devices
  are present, and the relative tolerance was 1e-4. The first ten cycles
  took 14,276 Newton iterations at 24 ms each.

Fix
  The step is capped at 1 ns, the deck restores trtol to 7 with
  ``set xtrtol=7``, and the deck runs at a relative tolerance of 1e-3 with
  an absolute current tolerance of 100 pA (see the timestep note) on KLU.
  A cycle then takes about 750 iterations. KLU factors the core's matrix
  in about 1 ms an iteration at tt, ss_cold and sf_cold, against 3 to 11 ms
  for SPARSE, with the same pattern errors, lock cycles and locked code,
  read access within 0.1 ps and power within 0.1%. The late-request case
  is folded into every macro run as its address pass, so CI runs six macro
  runs rather than seven. The CPU time of each run is in the README.

Attempts to go further
  The first 230 ns of the typical run, about 11 cycles, took 7,047
  iterations. A relative tolerance of 2e-3 took 5,687 and trtol 14 took
  5,762, but the two together stopped on a tiny timestep 21 ns into the
  run, and trtol 14 with a 2 ns step cap stopped 11 ns into it. A 2 ns cap
  alone took 7,036 iterations, a voltage tolerance of 0.1 mV 6,829, and
  cutting the bridges from DOUT to the cosim instance left the count at
  7,047, so neither the idle steps nor the digital events cost much.
  Trapezoidal integration took about a third fewer iterations at tt but
  stopped at ss_cold. The deck keeps gear, 1e-3, trtol 7 and a 1 ns cap.

Runs
  The figures are from ngspice runs, one thread each, of the macro deck
  that ``signoff sim`` wrote for revision 104d791, with only its option
  line changed, of the deck written for this revision, cut at 230 ns with
  only the named change, and from the sign-off runs named in the README.

CI over 200 CPU minutes
  With the model bench, its planted fault and the controller's flow added,
  ``.ci/run`` printed 195.6 CPU minutes on revision 0f6b627 and 201.0 on
  revision 1cd0274, which differed from it in documents only. The limit
  is 200. The macro runs take about 147 of them, 24.5 minutes each, and
  a read-path run spends nine tenths of its time loading the device
  models. The model bench runs the same read-path deck at tt over all 16
  codes, so it now stands for the read-path bench there. The rows at tt
  read its block figures (first passing code, zero-slack margin and
  locked errors, the same values as before), and the read-path bench runs
  at the other four corners. Run N on revision 449e29f then printed 191.6
  CPU minutes.
  A further run of the same checks on revision 47feafa, which differs
  from 449e29f in documents only, gave the same figures and printed
  210.2 CPU minutes in 33 minutes. Over these four runs the same work
  took 191.6 to 210.2 CPU minutes, so the budget is not reliably kept,
  and the row ci_cpu_minutes stands in the pending list. The macro runs
  are the lever that is left, and their solver settings were already
  tried above.

The stretch row leaves the macro bench
  The stretch row of read access at 1.2 V, 85 C on slow devices is timed
  by the read-path bench at the locked code, so CI runs five macro runs
  instead of six. The restore reads are reads inside the existing
  read-path runs, and the ten mismatch samples leave them out.

The restored delay line
  Run N5 (``.ci/run`` on revision 4d30c1a, nothing else running) printed
  268.5 CPU minutes and run N4 (f3a71f7, beside solver experiments)
  314.8. In run N5 the five macro runs took 196.9 minutes, 36.8 to 42.2
  each, with 74,000 to 85,000 Newton iterations of about 29 ms. Two
  things raised them over run K's 23 to 25 minutes.

  - The relative tolerance of 5e-4, which carries the sf_cold run past
    its stop (note "Macro bench stops at sf_cold"), takes 29% more
    iterations than 1e-3.
  - The starting states were first set with .ic, which took 95 s of each
    run's operating point. Revision 4d30c1a sets them through switches
    that open in the first picosecond, and the operating point then takes
    about 7 s (note "Cells resolved together at the operating point").
    The leakage bench and its state test, whose runs are mostly the
    operating point, fell from 5.8 and 6.6 to 1.1 and 0.9 CPU minutes.

  An iteration costs the same with and without the switches (29.6 and
  30.9 ms in copies of the tt deck cut at 60 ns, run side by side with
  CI). It evaluates 5,173 PSP devices, and the device load is nine tenths
  of it. The rest of CI took about 72 minutes: 17.4 in the five read-path
  runs, 19.6 in the ten mismatch samples, 4.4 in the model bench and 5.1
  in the delay-line fault's model run, as sampled from each process every
  5 s, and the remainder in short runs.

  The budget is therefore open. The macro runs are three quarters of it,
  and a budget of 180 leaves them about 22 minutes each. Going back to a
  relative tolerance of 1e-3 needs the cause of the sf_cold stop to be
  found and mended in the circuit, and would bring them to about 30
  minutes each, so the iterations of each macro cycle must fall as well.

Further solver settings
  Copies of the tt macro deck of run N5 cut at 200 ns took 7,555
  iterations over 1,828 time points, 444 of them rejected, at the
  relative tolerance of 5e-4. The load of the 5,173 PSP devices took 240
  of the run's 269 seconds. The iteration limit per time point (itl4 of
  5 and of 20) left every count unchanged, so the rejected points are
  refused on their truncation error, not on Newton's convergence. The
  charge tolerance sets that error for the small charges of the core: a
  chgtol of 3e-14 and 1e-13 instead of 1e-14 took 5,262 and 3,579
  iterations, but moved DOUT's first edge by 27 and 61 ps from a run at
  2.5e-4, where the deck's own 5e-4 is 9 ps from it, and the full sf_cold
  run at 1e-13 stopped on a tiny timestep 364 ns in. Trapezoidal
  integration with a little damping (xmu of 0.45) took 5,488 iterations
  at 5e-4 and 4,550 at 1e-3 on the cut tt deck, but at 1e-3 the full
  runs stopped at sf_cold (103 ns) and ss_cold (604 ns), and at 5e-4 the
  sf_cold and ss_cold runs took 15.0 CPU minutes to cycle 40, against
  about 16 for gear (whole runs of 97 cycles in 38.2 and 39.6 minutes in
  run N5). None of them was kept. The runs were copies of run N5's decks,
  run side by side with other runs, and are not kept in the project.

The read-path deck at 5e-4
  In run N7 (revision 2e64f35) one of CI's ten mismatch samples at
  ss_cold stopped on a tiny timestep at the bench's clock buffer with the
  read-path deck at 1e-3, and a copy at 5e-4 ran through and read right,
  so the deck runs at 5e-4. In run N8, beside a guard-step run at the
  lowest priority, the five read-path runs took 35.2 CPU minutes, the ten
  samples 43.5 and the model bench 8.9, against 19.2, 23.2 and 4.6 in run
  N7, and the five macro runs 47.6 to 54.4 each. ``.ci/run`` printed
  378.0 CPU minutes there. It was not run again with nothing else running.
