=====================
Guard-step sizing
=====================

1. Run
======

``make guard-step`` runs the read-path bench at every corner with 50
fixed-seed mismatch samples, with the sweep cut at code 10 and word 8 at
its drawn threshold, and the nominal bench with the slow cell at each
corner beside them. ``benches/guard_step_summary.tcl`` then sums the run
logs up. The figures below are from run G, ``make guard-step`` on the cells
and benches of revision 9140f70, which took 127 minutes on 8 cores beside
other runs, and 430 CPU minutes.

One sample of 250 gave no value: sample 18 at ss_cold stopped on a tiny
timestep 253 ns into its sweep, with the solver's trouble at the bench's
clock buffer. The figures at ss_cold are therefore over 49 samples.

2. Results
==========

The table gives, for each corner, the spread over the samples. The slow
cell's extra time is that of the nominal run, whose cell in word 8 has
66 mV more threshold on both read devices, 4 sigma or more of read current
at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Samples with a value
     - 50
     - 49
     - 50
     - 50
     - 50
   * - First passing code, least to greatest
     - 2 to 3
     - 2 to 4
     - 2
     - 2 to 3
     - 2 to 3
   * - Read errors at the locked code, every sample
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Least step over codes 2 to 10 (ns), least sample
     - 0.138
     - 0.356
     - 0.092
     - 0.325
     - 0.210
   * - Least step, mean and sigma (ns)
     - 0.149, 0.005
     - 0.424, 0.035
     - 0.106, 0.005
     - 0.388, 0.031
     - 0.241, 0.013
   * - Slow cell's extra SENSE time, nominal run (ns)
     - 0.029
     - 0.411
     - 0.018
     - 0.250
     - 0.143
   * - Least step less that time (ns)
     - 0.109
     - -0.055
     - 0.074
     - 0.076
     - 0.067
   * - Read current of the stack copy, sigma over mean
     - 3.5%
     - 7.2%
     - 2.8%
     - 6.7%
     - 5.1%

3. Findings
===========

Codes 0 and 1 read wrong in every sample at every corner, and every sample
reads every word right at the code it locks, so the guard step holds the
sampled cells.

At ss_cold the least step over the samples, 0.356 ns, is below the extra
time of the 66 mV cell, 0.411 ns, which is 4.5 sigma of read current
there. Against a cell of exactly 4 sigma at ss_cold (58 mV, 0.343 ns of
extra SENSE time in a ``signoff sim`` run of the read-path bench at
ss_cold with slow_shift = 0.058) the least step is 0.013 ns over. The step
spreads by 8% (one sigma) because the delay line has a single copy of the
read stack. At the other four corners the least step clears the 66 mV
cell by 0.067 ns or more.

4. After the column was drawn
=============================

Run G predates the drawn column. The extracted read bitline is heavier
than the schematic's estimate, so the delay unit was raised from 3.8 to
4.6 um square (note "Guard step short on the drawn bitline"). The figures
above no longer hold for the cells of this revision, and ``make
guard-step`` has not been run on them. In single runs of the read-path
bench on the extracted column, the least step at ss_cold is 0.592 ns and
the 66 mV cell's extra time is 0.452 ns.

One run of the ten mismatch samples at ss_cold lost its parameters on the
way to the deck, so each sample carried the 66 mV cell in word 8 on top of
its mismatch. One sample of the ten read word 8 wrong at its locked code.
Its delay line gave a least step of 0.499 ns, against 0.592 ns nominal,
and word 8's SENSE rose 0.18 ns before SAE. The rows judge the mismatch
samples without the 66 mV cell, and those read every word right.
