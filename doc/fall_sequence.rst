=========================
Fall-sequence bench runs
=========================

1. Runs
=======

The fall-sequence bench writes 0x5555 to word 0 and 0xAAAA to word 1, then
reads word 0 at code 15, where SAE ends latest. It is run by
``make fall-sequence`` at ss_cold and ff_hot, outside CI, and was also run at
the typical corner. Each step is measured at half the supply, from the
later of the events before it. The figures below are from those three runs
of the schematic core, made before the input delay cells were added in
front of the latches. With the cells in place the typical run gives a
least step of 0.313 ns and the same correct read. Runs at ss_cold and
ff_hot with the starting cell states held gave least steps of 0.604 ns
and 0.276 ns.

.. list-table::
   :header-rows: 1

   * - Step (ns)
     - tt, 1.2 V, 27 C
     - ss_cold, 0.9 V, -20 C
     - ff_hot, 1.3 V, 85 C
   * - WWL1 low to WDE low
     - 0.311
     - 0.593
     - 0.273
   * - WDE low to latches open, write
     - 0.713
     - 1.555
     - 0.620
   * - WDE low to WPCH_B low
     - 0.876
     - 2.064
     - 0.738
   * - RWL0 and RWLR low to SAE gate shut
     - 0.542
     - 1.007
     - 0.494
   * - SAE gate shut to latches open, read
     - 0.509
     - 1.214
     - 0.420
   * - SAE gate shut to PCH_B low
     - 0.657
     - 1.681
     - 0.524
   * - Least step
     - 0.311
     - 0.593
     - 0.273
   * - Wrong bits in the read of word 0
     - 0
     - 0
     - 0

Every step is above the budget of 0.2 ns, and word 0 kept its data through
the write of word 1 at both ends.
