=====================
Corner crossings
=====================

1. Corners
==========

The locked corners pair slow process with cold and the worst-case
passives, and fast process with hot, 1.3 V and the best-case passives.
``make crossings`` runs the short benches at the crossings below, which
no locked corner covers, and the macro bench once at each vertex of the
specified range that CI does not run. Each bench runs once at each corner
with the extracted column in every column position. The corners and rows
are in ``benches/crossings.toml``, which CI does not run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors, capacitors, HBT
   * - ss_cold_typical_passives
     - ss
     - 0.9 V
     - -20 C
     - typical
   * - ff_hot_0v9
     - ff
     - 0.9 V
     - 85 C
     - typical
   * - ss_cold_bcs
     - ss
     - 0.9 V
     - -20 C
     - bcs
   * - ff_0v9_wcs
     - ff
     - 0.9 V
     - 85 C
     - wcs

2. Results at the crossings
===========================

The figures below are from ``make crossings`` on revision e8848e1 (run
C2), with the extracted column, the restored and matched delay line, and
every cell, latch and flip-flop of the fall-sequence bench starting from
its fixed-seed random state. The benches ran side by side with other runs,
so their times are not given. The figures of run C, on revision 9140f70
before the column was drawn, are kept in the revision history.

``make crossings`` has not been run on the current design, whose
flip-flop has a wider MB pull-up and whose delay line has a 6.05 um unit
(note "Flip-flop master lost to its keeper"), and whose benches start
their states through switches at a relative tolerance of 5e-4. The
figures of run C2 below are therefore those of the previous design.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_typical_passives
     - ff_hot_0v9
     - ss_cold_bcs
     - ff_0v9_wcs
   * - Hold margin (mV)
     - at least 60
     - 413.8
     - 343.4
     - 413.8
     - 343.4
   * - Write margin (mV)
     - at least 100
     - 261.4
     - 401.3
     - 261.4
     - 401.3
   * - First passing code
     - 2 to 9
     - 2
     - 2
     - 2
     - 2
   * - Least step, codes 2 to 10 (ns)
     - none
     - 0.601
     - 0.399
     - 0.568
     - 0.434
   * - Zero-slack margin (ns)
     - at least 0
     - 0.155
     - 0.283
     - 0.078
     - 0.320
   * - Read errors at the locked code, slow cell
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Wrong bits of the restore reads at code 10
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Least level of the delay line's node at those reads (VDD)
     - at least 0.98
     - 0.9999
     - 1.0000
     - 1.0000
     - 1.0000
   * - Read access of the read-path bench (ns)
     - none
     - 4.857
     - 2.522
     - 4.654
     - 2.644
   * - Least fall-sequence step (ns)
     - at least 0.2 (budget)
     - 0.573
     - 0.457
     - 0.573
     - 0.457
   * - Read errors, fall-sequence bench
     - 0
     - 0
     - 0
     - 0
     - 0

Every block works at every crossing, and every row is met. The cell
margins do not depend on the passives, so each pair of columns with the
same process agrees. The delay step does: the MIM units are smaller with
the best-case capacitors, while the extracted bitline wiring does not
follow the capacitor corner. The zero-slack margin is therefore least at
ss_cold_bcs, 0.078 ns, where the guard step is also checked with mismatch
(note "Guard-step sizing").

3. Macro bench at the vertices of the range
===========================================

The locked corners pair slow process with cold at 0.9 V and fast process
with hot at 1.3 V. The macro bench runs once at each of the seven other
vertices of 0.9 to 1.3 V and -20 to 85 C at slow and fast process, slow
with the worst-case passives and fast with the best-case ones, as in the
locked corners. ss at 1.2 V and 85 C is the point of the stretch row on
read access, which the read-path bench times in CI. Before the starting
states were set, the bench stopped on a tiny timestep at ss, 0.9 V, 85 C
(note "Cells resolved together at the operating point").

The table below gives the macro bench's figures at each vertex (run C2,
on revision e8848e1). The three fast vertices ran as a separate
``signoff sim`` of the same configuration beside the four slow ones, so
that all seven ran side by side.

.. list-table::
   :header-rows: 1

   * - Vertex
     - Pattern errors
     - Cycles to lock
     - cal_fail
     - Locked code
     - Read access
     - Power
     - Transient iterations
   * - ss, 0.9 V, 85 C
     - 0
     - 18
     - 0
     - 3
     - 4.676 ns
     - 87.1 uW
     - 60,649
   * - ss, 1.3 V, -20 C
     - 0
     - 18
     - 0
     - 3
     - 1.576 ns
     - 186.7 uW
     - 67,346
   * - ss, 1.3 V, 85 C
     - 0
     - 18
     - 0
     - 3
     - 1.724 ns
     - 190.3 uW
     - 67,729
   * - ss, 1.2 V, 85 C
     - 0
     - 18
     - 0
     - 3
     - 2.056 ns
     - 160.0 uW
     - 65,243
   * - ff, 0.9 V, -20 C
     - 0
     - 18
     - 0
     - 3
     - 2.542 ns
     - 89.6 uW
     - 58,618
   * - ff, 0.9 V, 85 C
     - 0
     - 18
     - 0
     - 3
     - 2.428 ns
     - 92.2 uW
     - 58,381
   * - ff, 1.3 V, -20 C
     - 0
     - 18
     - 0
     - 3
     - 1.048 ns
     - 195.0 uW
     - 65,945

Every vertex calibrates in 18 cycles without the fail flag, locks code 3
and reads the pattern with no error. At ss, 1.2 V, 85 C the macro's read
access of 2.056 ns agrees with the read-path bench's 2.054 ns there (run
D3), which is the figure that CI holds to the stretch row. Each run ends
with ngspice's note "Too many iterations without convergence" after the
driver's done flag has stopped the transient, as the March C- runs do
(note "March C- test"), and its figures are printed before it.
