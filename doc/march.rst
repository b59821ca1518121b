==============
March C- test
==============

1. Algorithm
============

The March C- test writes and reads every word of the macro through the
user port, after the controller has calibrated the delay code. It runs on
the controller and the real-number core model in Icarus, and on the whole
macro on transistors through the controller in d_cosim, with the same
driver and checker. Each element below visits all 16 words in the order
given, one access a cycle, and 0 and 1 stand for 0x0000 and 0xFFFF.

.. list-table::
   :header-rows: 1

   * - Element
     - Address order
     - Operations
     - Accesses
   * - M0
     - up (either order)
     - w0
     - 0 to 15
   * - M1
     - up
     - r0, w1
     - 16 to 47
   * - M2
     - up
     - r1, w0
     - 48 to 79
   * - M3
     - down
     - r0, w1
     - 80 to 111
   * - M4
     - down
     - r1, w0
     - 112 to 143
   * - M5
     - up (either order)
     - r0
     - 144 to 159

The test makes 160 accesses, 80 of them reads. M0 overwrites the words
that calibration wrote. The background is solid: every bit of a word takes
the same value. One word is one row and each column has its own bitlines,
so a checkerboard background would add mainly the coupling between
neighbouring columns, and it would double a transistor run of 44 CPU
minutes (run T1). The macro bench's pattern covers the checkerboard.

Each read is checked two edges after the driver issues it, because the
user port passes the request straight to the core, which samples it at the
next rising edge and captures DOUT within that cycle. From the first
checked read on, DOUT must hold at every other rising edge, through writes
too, and each bit that moves is counted once. A read that is never checked
counts as 16 wrong bits. The driver prints the figures below when the last
read has been checked, and raises ``done``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - march_errors
     - wrong bits of the reads, moved bits of DOUT between reads, and 16
       for each read that is never checked
   * - lock_cycles
     - rising edges from the release of rst_n to the edge that sees
       ``cal_done``
   * - calibration_fail
     - 1 if ``cal_fail`` rose or calibration never ended
   * - locked_code
     - the locked delay code, 15 if calibration never ended

2. Sequence timing
==================

The clock runs at 50 MHz with its first rise at 10 ns. rst_n is released at
the second rising edge. Calibration then locks code c at edge 4c + 9, after
4c + 6 cycles, and the march starts at that same edge. Its last read is
checked 161 edges later, at edge 4c + 170, where ``done`` rises and ends
the transient. The run lengths are given in the table below.

.. list-table::
   :header-rows: 1

   * - Case
     - Lock edge
     - Last edge
     - Simulated time
   * - Code 3, as at tt
     - 21
     - 182
     - 3.63 us
   * - Code 10, the highest lock
     - 49
     - 210
     - 4.19 us
   * - Calibration failed, code 15
     - 73
     - 234
     - 4.67 us
   * - Calibration never ends
     - none
     - 240
     - 4.79 us

The transistor deck stops at 4820 ns at the latest. There the controller's
requests leave the cosim 0.12 ns after each rising edge and pass the
bench's buffers to the core, as in the macro bench. The march has no pass
with late requests.

3. Runs
=======

Every run below is at the typical corner (tt, 1.2 V, 27 C). The
transistor run simulates the extracted column in all 16 positions, with
the timing block, row decoder and input latches as schematics.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Revision
     - Core
   * - R1
     - ``make march``, model part
     - f5d4bf2
     - model on the hand-written typical parameters of the march tests
   * - T1
     - ``make march``, transistor part
     - f5d4bf2
     - transistors, extracted column
   * - P1
     - ``make model``
     - ad0abfc
     - read-path run over all 16 codes, which writes the model's parameters
   * - R2
     - ``make march-model``
     - ad0abfc
     - model on the parameters of run P1
   * - R3
     - run R2's testbench with ``+slow_word=8``
     - ad0abfc
     - as R2, with every cell of word 8 timed as the 4 sigma slow cell

Runs R1 and T1 are one ``make march`` with ``MODEL_PARAMETERS`` set to a
copy of the hand-written parameters. It was started before revision
f5d4bf2 was committed, from a working tree whose benches, deck, driver and
library equal that revision's. Its Makefile differed only in the checks
that follow each run and in the message for a missing parameter file.

4. Results
==========

The figures of the runs are given in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - R1, model
     - R2, model
     - R3, model, slow word 8
     - T1, transistors
   * - march_errors
     - 0
     - 0
     - 0
     - 0
   * - Locked code
     - 1
     - 3
     - 3
     - 3
   * - Lock cycles
     - 10
     - 18
     - 18
     - 18
   * - Run length, cycles
     - 174
     - 182
     - 182
     - 182
   * - CPU time
     - under 1 s
     - under 1 s
     - under 1 s
     - 43.9 min
   * - Wall time
     - under 1 s
     - under 1 s
     - under 1 s
     - 44.0 min

Every run ended with zero errors. On the parameters of run P1 the model
locks code 3 at cycle 18, as the transistor macro does, and the slow cell
of run R3 is read right at that code. The hand-written parameters of run
R1 put the replica's trip later than the read-path run does, so
calibration locks code 1 there. Run T1 simulated 3.63 us of 182 cycles in
123,659 transient iterations, about 680 a cycle, close to the rate of the
macro bench. Run P1 took 2.3 CPU minutes.

The log of run T1 ends with "doAnalyses: Too many iterations without
convergence" after the stop on ``done``. The operating point of the macro
needed dynamic gmin stepping, and ngspice then prints the message of that
first failed attempt when a ``stop when`` ends the transient. A small deck
whose operating point needs gmin stepping prints the same line at its
stop, and one that needs none prints "pause requested". The driver had
printed its figures at edge 182, before ``done`` rose.

The march covers the typical corner only, on solid backgrounds and with
requests 0.12 ns after each rising edge. No transistor run has a slow
cell, and the other corners have not been run.

5. Tests
========

``make test`` runs the march cosim top in Icarus on the behavioural core
of the controller tests. A good core must give zero errors at codes 5 and
10, and with DOUT moving 0.1 ns or 19.9 ns after the sampling edge. A
dead core must give 1280 wrong bits, and a controller that never raises
``cal_done`` must end the run at edge 240. A core that drops any one
address bit, or that lets the write data through to DOUT, must give
errors. The same tests run the model march on the hand-written typical
parameters, where a word 8 that takes 0.9 ns to SENSE must give 32 wrong
bits, and check that ``make march-model`` stops without a parameter file.
