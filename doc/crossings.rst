=====================
Corner crossings
=====================

1. Corners
==========

The locked corners pair slow process with cold and the worst-case
passives, and fast process with hot, 1.3 V and the best-case passives.
``make crossings`` runs the short benches at the crossings below, which
no locked corner covers. Each bench runs once at each corner with the
schematic and its estimated wire loads. The corners and rows are in
``benches/crossings.toml``, which CI does not run.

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

2. Results
==========

The figures below are from ``make crossings`` on revision 9140f70 (run C).
At the two slow crossings the fall-sequence bench ran past its time-out
of 30 minutes while other runs loaded the machine, and was run again on
its own with ``signoff sim benches/crossings.toml fall_sequence`` at those
two corners (also run C). The bench now has 60 minutes there.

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
     - 3
     - 2
     - 3
     - 2
   * - Least step, codes 2 to 10 (ns)
     - none
     - 0.380
     - 0.246
     - 0.358
     - 0.248
   * - Zero-slack margin (ns)
     - at least 0
     - 0.019
     - 0.164
     - 0.021
     - 0.168
   * - Read errors at the locked code, slow cell
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Least fall-sequence step (ns)
     - at least 0.2 (budget)
     - 0.608
     - 0.466
     - 0.614
     - 0.462
   * - Read errors, fall-sequence bench
     - 0
     - 0
     - 0
     - 0
     - 0

Every block works at every crossing, and every row is met. The cell
margins do not depend on the passives, so each pair of columns with the
same process agrees. The delay step does: the MIM units are smaller with
the best-case capacitors, while the bitline's load is an estimated wire
capacitance that does not follow the capacitor corner. The zero-slack
margin is least at slow process with typical passives, 0.019 ns, against
0.061 ns at ss_cold with the worst-case passives, and the slow cell there
has 66 mV more threshold, over 4 sigma of read current at ss. Once the
column is drawn and extracted, its bitline follows the capacitor corner
too.
