=========================
Fall-sequence bench runs
=========================

1. Runs
=======

The fall-sequence bench writes 0x5555 to word 0 and 0xAAAA to word 1, then
reads word 0 at code 15, where SAE ends latest. It is run by
``make fall-sequence`` at ss_cold and ff_hot, outside CI. Each step is
measured at half the supply, from the later of the events before it. The
figures below are from ``make fall-sequence`` on revision 9140f70 (run F),
on the schematic core.

.. list-table::
   :header-rows: 1

   * - Step (ns)
     - ss_cold, 0.9 V, -20 C
     - ff_hot, 1.3 V, 85 C
   * - WWL1 low to WDE low
     - 0.601
     - 0.276
   * - WDE low to latches open, write
     - 1.610
     - 0.637
   * - WDE low to WPCH_B low
     - 2.121
     - 0.759
   * - RWL0 and RWLR low to SAE gate shut
     - 1.034
     - 0.515
   * - SAE gate shut to latches open, read
     - 1.233
     - 0.421
   * - SAE gate shut to PCH_B low
     - 1.702
     - 0.526
   * - Least step
     - 0.601
     - 0.276
   * - Wrong bits in the read of word 0
     - 0
     - 0

Every step is above the budget of 0.2 ns, and word 0 kept its data through
the write of word 1 at both ends. The same bench at the corner crossings is
in the crossings note.
