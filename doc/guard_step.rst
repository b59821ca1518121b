=====================
Guard-step sizing
=====================

1. Design
=========

Calibration locks one code above the first code at which words 0 to 3
read back, so the step of the delay line is the margin of every cell that
calibration does not time. The step must cover the extra SENSE time of a
cell with 4 sigma less read current, in every die. Two figures set it.

- The step's spread over mismatch, one sigma over its mean, is at most 4%
  at ss_cold. The stack copy that discharges the delay line's node is
  three branches of two of the cell's own read stacks in series, six
  times a stack's gate area, where a single copy spread the step by 7.2%.
- The unit is sized so that 0.9 times the least step over codes 2 to 10,
  less three sigma of its spread, is at least the extra SENSE time of the
  66 mV slow cell at ss_cold. The MIM units shrink with the bcs
  capacitance while the extracted bitline does not follow them, so the
  guard is also checked at the crossing ss_cold_bcs (ss devices, bcs
  passives).

The guard holds at a corner when, in each of 50 fixed-seed mismatch
samples, the least step over codes 2 to 10 is at least the nominal 66 mV
cell's extra SENSE time there (the 66 mV cell is 4 sigma or more of read
current at every corner), and every sample, carrying the 66 mV cell in
word 8 on top of its own mismatch, reads every word right at its own
locked code.

2. Runs
=======

``make guard-step`` runs the read-path bench with 50 samples at each
corner and at ss_cold_bcs, with the sweep cut at code 10 and without the
restore reads, beside the nominal run with the slow cell, and
``benches/guard_step_summary.tcl`` sums the run logs up. Run G2 is
``make guard-step`` on revision 2b22421, whose cells and benches are
those of e8848e1, at ss_cold and at ss_cold_bcs only. The other four
corners were not run in this revision, because the 306 runs take about
730 CPU minutes and the machine was shared with the crossings. Run D3 is
``signoff sim`` of the read-path bench without mismatch at every corner,
at ss_cold_bcs and at the stretch point, and of the model bench at tt, on
revision e8848e1. Run DL is a scratch deck of the delay line alone with
ideal input edges and 40 fixed-seed samples at ss_cold, which is not kept
in the project.

3. Results
==========

The sizing figures at ss_cold, from run D3 and the spread of run G2, are
given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Least step over codes 2 to 10, nominal
     - 0.673 ns
   * - Step spread, one sigma over the mean, 50 samples (G2)
     - SPREAD_SS
   * - 0.9 x least step x (1 - 3 x spread)
     - SIZED_SS
   * - Extra SENSE time of the 66 mV cell, nominal
     - 0.486 ns
   * - Zero-slack margin at the locked code 3, nominal
     - 0.187 ns

The table below gives the 50-sample figures of run G2.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ss_cold_bcs
   * - Samples with a value
     - COUNT_SS
     - COUNT_BCS
   * - First passing code, least to greatest
     - FIRST_SS
     - FIRST_BCS
   * - Least step over codes 2 to 10, least sample (ns)
     - LEAST_SS
     - LEAST_BCS
   * - Mean step over codes 2 to 10, spread (one sigma over mean)
     - SPREAD_SS
     - SPREAD_BCS
   * - Nominal 66 mV cell's extra SENSE time (ns)
     - 0.486
     - 0.489
   * - Samples whose least step is below that time
     - SHORT_SS
     - SHORT_BCS
   * - Samples with a wrong bit at their own locked code
     - WRONG_SS
     - WRONG_BCS

4. Findings
===========

FINDINGS

5. Attempts
===========

Three designs of the delay line have been run against the guard.

.. list-table::
   :header-rows: 1

   * - Design
     - Result
   * - One copy of the read stack, 4.6 um unit, on the extracted column
       (revision 341ff17)
     - Step spread 7.2% at ss_cold (run G, on the 3.8 um unit before the
       column was drawn). In ten samples at ss_cold carrying the 66 mV
       cell, one read word 8 wrong at its locked code.
   * - Three in series and three in parallel, 4.9 um unit (first cut of
       this revision, not committed)
     - Step spread 3.6% (run DL). Code 1 read right at sf_cold, so the
       first passing code left its range of 2 to 9 (note "Code 1 passing
       with a deep stack copy").
   * - Two in series and three in parallel, 5.75 um unit (revision
       e8848e1)
     - RESULT_G
