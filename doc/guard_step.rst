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
those of e8848e1, at ss_cold (50 samples, about 75 minutes beside other
runs) and at ss_cold_bcs, where it was stopped after 16 samples to leave
the machine to the crossings. The other four corners were not run in this
revision, because the 306 runs take about 730 CPU minutes. Run D3 is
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
     - 3.24%
   * - 0.9 x least step x (1 - 3 x spread)
     - 0.547 ns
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
     - 49 of 50
     - 16 (run stopped)
   * - First passing code, least to greatest
     - 2 to 3
     - 2 to 3
   * - Least step over codes 2 to 10, least sample (ns)
     - 0.614
     - 0.515
   * - Mean step over codes 2 to 10, spread (one sigma over mean)
     - 3.24%
     - 3.74%
   * - Nominal 66 mV cell's extra SENSE time (ns)
     - 0.486
     - 0.489
   * - Samples whose least step is below that time
     - 0
     - 0
   * - Samples with a wrong bit at their own locked code
     - 0
     - 1 (sample 4)

4. Findings
===========

At ss_cold the guard holds in every sample that ran. Every sample's least
step clears the nominal 66 mV cell's extra time by 0.128 ns or more, the
step spreads by 3.24%, within the budget of 4%, and every sample reads
every word right at its own locked code. Sample 37 gave no value: its
transient stopped on a tiny timestep 107 ns into the sweep, with the
solver's trouble at the bench's clock node, as sample 18 did in run G.
A lost sample counts as a failed check.

At ss_cold_bcs every one of the 16 samples has a least step above the
66 mV cell's nominal extra time (0.515 ns against 0.489 ns), and the step
spreads by 3.74%. Sample 4 read word 8 wrong at its locked code 3. Its
first passing code is 2, set by the cells of words 0 and 1, and SAE at
code 3 rose 3.684 ns after CLK, 0.037 ns after the slow cell's flip-flop
master crossed half supply, too little for the capture. The slow cell of
that sample carries its own mismatch on top of the 66 mV, so the step,
which clears a 4 sigma cell, does not clear every such cell when the
first passing code lands just after the calibrated words are ready.

The guard therefore stays in the pending list: the four corners tt,
ff_hot, sf_cold and fs_hot and the other 34 samples at ss_cold_bcs have
not been run, and one sample at ss_cold_bcs reads wrong. A larger unit
cannot be taken alone, because it lets code 1 pass at sf_cold (note
"Code 1 passing with a deep stack copy").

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
     - Step spread 3.24% at ss_cold and 3.74% at ss_cold_bcs (run G2), and
0.9 x least step x (1 - 3 x spread) is 0.547 ns against 0.486 ns at
ss_cold. Every sample's least step clears the 66 mV cell at both. One of
16 samples at ss_cold_bcs reads word 8 wrong at its locked code, and one
of 50 at ss_cold was lost to a timestep stop.
