=========================================
Input-path bench stops at its stop time
=========================================

With the timing block ``hilrow_sense_timing`` instantiated in place of its
retyped cells, and the 24 load latches as separate instances, the
input-path bench stopped with "Timestep too small; time = 3.98e-08,
timestep = 1.25e-23" at ss_cold, ff_hot and tt. Each stop was in the fifth
run of the hold search (source edge at 30.125 ns), and ``signoff sim``
reported every corner as failed. An earlier try of the instance had been
reverted for the same stop.

Cause
  The waveforms of the stopped run, saved with ``save all`` and ``write
  diag.raw`` in a copy of the deck (kit notes, section 2), show no node
  moving by more than 20 uV over the last 20 ps. Each run ends with steps
  of exactly 10 ps, the step cap, and the sum of these steps reached the
  stop time of 39.8 ns 1.8e-21 s early. That is 272 units in the last
  place, too far for ngspice to count the run as finished, so it forces a
  last step of 1.8e-21 s onto the stop time. On so short a step every
  capacitor's companion conductance is enormous, and Newton either fails,
  which stops the run, or returns a broken point (one run gave -1005 A in
  the core supply). Which of the two happens depends on the circuit, so
  the retyped bench ran through and the instance did not. Moving the stop
  time does not help, because the 10 ps steps start from the last source
  edge, which the hold search moves.

Fix
  The step cap is 2^-37 s (7.28 ps). Both the time and this step are
  multiples of the last place between 29.8 and 59.6 ns, so the sum is exact
  and the last step to the stop time is a few picoseconds long. The stopped
  run then ended on a step of 3.5 ps.

Runs
  ``make input-path`` with the new cap (run IP2, revision ee05b19) ran all
  48 transients through at the three corners. Its hold at ss_cold and
  ff_hot equals run IP1's, and the other figures moved by up to 4 ps with
  the finer step (``doc/controller_flow.rst``, section 2.2). It took 11.5
  minutes and 17.4 CPU minutes, against 4.9 minutes and 7.3 CPU minutes
  for the retyped bench on this machine.

  The runs below used the delay line of revision d85bfe9, before it was
  restored from RWLR, and the same cap on that delay line gave the figures
  of run IP2. With 10 ps steps the bench with 24 separate load latches
  stopped once at each corner and printed run IP1's figures within 0.3 ps,
  in 35 minutes and 55 CPU minutes. With one load instance of m=24 and the
  stop moved to 39.805 ns it stopped 5, 2 and 2 times at ss_cold, ff_hot
  and tt, in 15 CPU minutes. The single runs named above were ngspice runs
  of the deck that ``signoff sim`` wrote at ss_cold, with only the named
  change.
