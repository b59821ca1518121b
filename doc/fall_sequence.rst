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
before it. Every cell, latch and flip-flop starts from the fixed-seed
random state of ``benches/random_state.inc``. The figures below are from
``make fall-sequence`` on revision e8848e1 (run F3), with the extracted
column in all 16 positions and the restored delay line. It took 22 minutes
beside other runs. The figures of run F2, on revision 3d07116 before the
delay line was restored, were the same to within 0.025 ns.

.. list-table::
   :header-rows: 1

   * - Step (ns)
     - ss_cold, 0.9 V, -20 C
     - ff_hot, 1.3 V, 85 C
   * - WWL0 low to WDE low
     - 0.573
     - 0.270
   * - WDE low to latches open, write
     - 1.511
     - 0.604
   * - WDE low to WPCH_B low
     - 2.280
     - 0.790
   * - RWL0 and RWLR low to SAE gate shut
     - 0.975
     - 0.497
   * - SAE gate shut to latches open, read
     - 1.262
     - 0.422
   * - SAE gate shut to PCH_B low
     - 2.114
     - 0.631
   * - Least step
     - 0.573
     - 0.270

Every step is above the budget of 0.2 ns at both ends.

2. Read of word 0
=================

In run F3 the read of word 0 at code 10 right after the two writes
returns 0x5555 at both corners, 0 wrong bits. The delay line's node is now
charged whenever no read is in its high phase (note "Delay line
unrestored before a read"), so the read at code 10 starts from a full
node.

Until revision 3d07116 the bench's check of the read was void: its
comparisons stood in ``let`` lines, where ngspice takes ``>`` as a
redirection to a file, so the count was 0 whatever DOUT showed. Run F's
figure of 0 wrong bits, on revision 9140f70, therefore checked nothing. The
check now uses ``gt`` and ``ne``. Run F2, on revision 3d07116, read 0x0000
at ss_cold, 8 wrong bits, with SAE 2.5 ns after CLK, about where code 0
puts it. The replica's output REPL stayed high through the writes, so the
delay line's node was left discharged and was restored only to 0.68 V of
0.9 V in the 3 ns between REPL's fall and the read.
