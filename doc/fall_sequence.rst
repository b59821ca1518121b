=========================
Fall-sequence bench runs
=========================

1. Runs
=======

The fall-sequence bench writes 0x5555 to word 0 and 0xAAAA to word 1, then
reads word 0 twice at code 10, the highest code that calibration locks. It
is run by ``make fall-sequence`` at ss_cold and ff_hot, outside CI. The
write steps are taken at the end of the first write and the read steps at
the end of the first read, each followed by an access of its own kind.
Each step is measured at half the supply, from the later of the events
before it. The figures below are from ``make fall-sequence`` on revision
3d07116 (run F2), with the extracted column in all 16 positions. It took
26 minutes beside other runs and 28.5 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Step (ns)
     - ss_cold, 0.9 V, -20 C
     - ff_hot, 1.3 V, 85 C
   * - WWL0 low to WDE low
     - 0.573
     - 0.269
   * - WDE low to latches open, write
     - 1.511
     - 0.606
   * - WDE low to WPCH_B low
     - 2.280
     - 0.791
   * - RWL0 and RWLR low to SAE gate shut
     - 0.977
     - 0.492
   * - SAE gate shut to latches open, read
     - 1.237
     - 0.429
   * - SAE gate shut to PCH_B low
     - 2.091
     - 0.638
   * - Least step
     - 0.573
     - 0.269

Every step is above the budget of 0.2 ns at both ends.

2. Read of word 0
=================

Until revision 3d07116 the bench's check of the read was void: its
comparisons stood in ``let`` lines, where ngspice takes ``>`` as a
redirection to a file, so the count was 0 whatever DOUT showed. Run F's
figure of 0 wrong bits, on revision 9140f70, therefore checked nothing. The
check now uses ``gt`` and ``ne``.

At ff_hot the read returns 0x5555. At ss_cold run F2 shows every DOUT bit
low, so the read returned 0x0000, 8 wrong bits. The SAE of that read rose
2.5 ns after CLK, about where code 0 puts it, not at code 10. RBL fell
within 3 ns, and SENSE rose only after the capture. The macro, which locks
code 3 at ss_cold and reads after writes throughout its pattern, reads
every word right there.

A copy of run F2's ss_cold deck with the mended check and more probes
counted 8 wrong bits and found the cause. The latched code is 10. The
replica's output REPL stays high through the writes, so the delay line's
node X is left discharged. REPL falls only 47.0 ns into the run, 3 ns
before the read, once PCH_B has followed the write's fall sequence, and in
that time the 1.5 um precharge device brings the ten units of code 10 back
to 0.68 V of 0.9 V. The delay line's output then trips 2 ns into the read.
At code 3, 95 fF, the node is restored in time, which is why the macro
passes. A fix must restore X in every low phase, or strengthen its
precharge without the timestep stop that a 1.8 um device caused (note
"Guard step short on the drawn bitline").

This is open in the pending list as ``fall_sequence_read``, with its own
note, "Delay line unrestored before a read".
