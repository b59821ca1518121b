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
``make guard-step`` on revision 2b22421 at ss_cold (50 samples, about 75
minutes beside other runs). Run G3 is ``make guard-step`` on revision
4d30c1a with its corner list set to the other five, ss_cold_bcs, sf_cold,
fs_hot, ff_hot and tt, on 8 jobs (255 runs in about 105 minutes). The
cells, the read-path deck, the corner files and the summary script of
both revisions are those of e8848e1, so G2's ss_cold and G3 together are
the whole target on this delay line. Run D3 is ``signoff sim`` of the
read-path bench without mismatch at every corner, at ss_cold_bcs and at
the stretch point, and of the model bench at tt, on revision e8848e1. Run
DL is a scratch deck of the delay line alone with ideal input edges and
40 fixed-seed samples at ss_cold, which is not kept in the project.

Run G4 is ``make guard-step`` on revision e88a928 with its corner list
set to ss_cold_bcs and ss_cold, on 8 jobs at the lowest priority beside
the end of CI run N8. Its flip-flop has the 0.60 um MB pull-up (note
"Flip-flop master lost to its keeper") and its read-path deck runs at a
relative tolerance of 5e-4. The run was stopped at the end of the
session, after ss_cold_bcs and before ss_cold had finished. Its first
eight runs at ss_cold_bcs, the nominal run and samples 1 to 7, ran while
CI took the cores and hit signoff's time-out of 30 minutes, so they count
as lost.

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

The table below gives the 50-sample figures of runs G2 (ss_cold) and G3.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ss_cold_bcs
     - sf_cold
     - fs_hot
     - ff_hot
     - tt
   * - Samples with a value
     - 49 of 50
     - 50
     - 50
     - 50
     - 50
     - 50
   * - First passing code, least to greatest
     - 2 to 3
     - 2 to 3
     - 1 to 2
     - 2 to 3
     - 2 to 2
     - 2 to 2
   * - Least step over codes 2 to 10, least sample (ns)
     - 0.614
     - 0.515
     - 0.559
     - 0.374
     - 0.132
     - 0.180
   * - Step spread, one sigma over the mean
     - 3.24%
     - 3.20%
     - 3.07%
     - 2.36%
     - 1.80%
     - 2.19%
   * - Nominal 66 mV cell's extra SENSE time (ns)
     - 0.486
     - 0.489
     - 0.315
     - 0.167
     - 0.023
     - 0.044
   * - Samples whose least step is below that time
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Samples with a wrong bit at their own locked code
     - 0
     - 4 (samples 4, 25, 36 and 37)
     - 0
     - 0
     - 0
     - 0

4. Findings
===========

At ss_cold the guard holds in every sample that ran. Every sample's least
step clears the nominal 66 mV cell's extra time by 0.128 ns or more, the
step spreads by 3.24%, within the budget of 4%, and every sample reads
every word right at its own locked code. Sample 37 gave no value: its
transient stopped on a tiny timestep 107 ns into the sweep, with the
solver's trouble at the bench's clock node, as sample 18 did in run G.
A lost sample counts as a failed check.

At ss_cold_bcs every sample's least step is above the 66 mV cell's
nominal extra time (0.515 ns against 0.489 ns), and the step spreads by
3.20%, but four of the 50 samples read word 8 wrong at their locked code
3. In each of them the flip-flop's master was shut while it was still
falling. SAE rose 0.32 to 0.43 ns after the slow cell's SENSE, while
the master node M crossed half supply 0.39 to 0.44 ns after SENSE, and
its inverted node MB then crossed half supply 10.5 to 10.7 ns after the
wordline, against 2.32 to 3.02 ns in the 47 other runs there. The
margin that the guard must give is therefore the slow cell's extra time
plus the master's own delay from SENSE, which the capture margin of the
read-path bench (SAE less SENSE) does not count. In these samples the
step less the slow cell's extra time was 0.026 to 0.199 ns. The bcs
capacitance shrinks the MIM units and so the step, while the slow cell's
extra time stays about the same.

At sf_cold 4 of the 50 samples first pass at code 1 (samples 12, 16, 28
and 31) and lock code 2, where every word reads right. Calibration still
sees code 0 fail in them, but the project row's range of 2 to 9, which
the nominal run and CI's samples at ss_cold hold, is not held by every
die at sf_cold (note "Code 1 passing with a deep stack copy").

At fs_hot, ff_hot and tt the guard holds in all 50 samples. The step
spreads by 2.36%, 1.80% and 2.19%, every sample's least step clears the
66 mV cell's nominal extra time by 0.206, 0.110 and 0.136 ns or more,
and every sample reads every word right at its own locked code.

``make guard-step`` itself stopped before its summary in run G3, because
each corner's ``signoff sim`` exits non-zero on the restore rows that the
runs without restore reads do not measure. The summary was run by hand
on the same folders (``benches/guard_step_summary.tcl`` on G2's ss_cold
and G3's five corners), and it fails, as the samples at ss_cold_bcs and
the lost sample at ss_cold require. The target now runs the summary
whatever the exit status of each corner's run, and the summary counts a
run without a value as lost.

With the flip-flop's MB pull-up widened to 0.60 um (run G4, note
"Flip-flop master lost to its keeper"), 43 of the 50 samples at
ss_cold_bcs ran and only sample 25 read word 8 wrong. Its slow cell
carries its own mismatch on top of the 66 mV, and the step leaves 0.028
ns over that cell's extra time. The step spread there is 3.27%, and every
sample's least step is 0.518 ns or more. Seven runs, among them the
nominal run, were lost to signoff's time-out while CI took the cores.

The guard therefore stays in the pending list. A larger unit cannot be
taken alone, because it lets code 1 pass at sf_cold in more dice. A
master that follows SENSE faster, or a capture edge timed against the
master rather than against SENSE, is the next design step.

5. Attempts
===========

Four designs of the delay line and flip-flop have been run against the
guard, and a fifth was tried in scratch decks and the macro.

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
     - Step spread 3.24% at ss_cold (run G2) and 3.20% at ss_cold_bcs
       (run G3), and 0.9 x least step x (1 - 3 x spread) is 0.547 ns
       against 0.486 ns at ss_cold. Every sample's least step clears the
       66 mV cell at every corner. Four of 50 samples at ss_cold_bcs read
       word 8 wrong at their locked code, 4 of 50 at sf_cold first pass
       at code 1, and one of 50 at ss_cold was lost to a timestep stop.
   * - The same with the flip-flop's MB pull-up XPMB widened from 0.30 to
       0.60 um (revision e88a928)
     - At ss_cold_bcs (run G4) 43 of 50 samples ran and 7 were lost to
       time-outs beside CI. Only sample 25 read word 8 wrong, with 0.028
       ns of step over its slow cell's extra time, and samples 36 and 37
       read right. The least step was 0.518 ns and the step spread 3.27%.
       The other corners were not run on this revision.
   * - The same with a 6.05 um unit as well (revision 760ee0a, not kept)
     - In scratch decks of the four failing samples of G3 every word read
       right, but the macro at sf_cold locked code 2 in run N6, outside
       the range of 3 to 10.
