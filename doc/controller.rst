=========================
Calibration controller
=========================

1. Calibration
==============

``hilrow_controller`` holds the core's requests at their reset values (no
access, address 0, data 0, DLY 0) while rst_n is low. rst_n must be
released at a rising edge of CLK. The controller then writes the four
calibration words and reads them back at DLY = 0, 1, 2 and so on, four
reads a code, back to back. Each read is checked two edges after the
controller issues it, one edge after the core samples it. A code passes
when all four words read back. The first passing code is raised by one
guard step and locked, and ``cal_done`` rises. After ``cal_done`` the
user port drives the core through a multiplexer with no register, and
DLY and ``cal_code`` hold the lock until the next reset.

The table below gives the requests that the core samples at each rising
edge, counted from the first edge after the release.

.. list-table::
   :header-rows: 1

   * - Edge
     - Request
     - Address
     - Data
     - DLY
   * - 1
     - none
     - 0
     - 0x0000
     - 0
   * - 2 to 5
     - write
     - 0 to 3
     - 0x5555, 0xAAAA, 0xAAAA, 0x5555
     - 0
   * - 6 + 4c + w
     - read
     - w
     - 0x5555
     - c
   * - 70, after code 15 only
     - none
     - 0
     - 0x5555
     - 0

Here c is the code and w the word. For a last code read c, ``cal_done``
rises at edge 10 + 4c. The read of word 0 at code c + 1, which the core
samples at that same edge, is never checked. After code 15 the sweep
counter wraps, so DLY shows 0 for the one cycle with no read before it
locks at 15. The outcomes are given in the next table, with f the first
passing code.

.. list-table::
   :header-rows: 1

   * - First passing code
     - Locked code
     - ``cal_fail``
     - Lock edge
   * - f from 0 to 14
     - f + 1
     - 0
     - 10 + 4f, at most 66
   * - 15
     - 15
     - 1
     - 70
   * - none
     - 15
     - 1
     - 70

The lock therefore comes within the 80 cycles of the specification in
every case. Every reset restarts calibration and overwrites words 0 to 3.

2. Controller bench
===================

``benches/controller_bench.sv`` runs the controller in Icarus Verilog at
50 MHz around ``hilrow_core_model``, with the macro bench's pattern driver
(``hilrow_bench_driver``) on the user port. ``benches/controller_bench.sh``
builds it and runs one simulation a case, since the model reads its
parameter file once at the start. Before each case,
``benches/controller_parameters.sv`` writes the file in the run folder,
with the block timing below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value (ns)
   * - wordline
     - 0.750
   * - sense, nominal
     - 2.250
   * - sense, slow word
     - 2.625
   * - replica
     - 0.500
   * - read end
     - 0.250
   * - capture to DOUT
     - 0.125
   * - delay at code c
     - wordline + sense - replica + 0.125 (c - f)

A read passes in the model when its capture (replica + delay) is at or
after SENSE ready (wordline + sense). Code f therefore captures exactly
when SENSE is ready, and code f - 1 one step early, which reads 0x0000.
Every value is a multiple of 1/8 ns, so the sums are exact. A first
passing code of 16 means that no code passes. With a slow word, the slow
word's sense sets f, and the other words pass three codes earlier. The
writer recomputes the first passing code from the file by the model's
rule and stops on any difference.

Each case checks the following:

- the reset values of every controller output while rst_n is low, with
  the user port requesting a write and a read of word 7,
- the request at the core port at every edge of the calibration, as in
  the first table, and that no request moves with CLK low,
- the lock edge, at most 80 and equal to 10 + 4c, ``cal_fail``, the
  locked code on DLY and ``cal_code``, and words 0 to 3 in the model,
- after the lock, at both edges of every cycle, that the core port equals
  the user port, DOUT passes through, and DLY, ``cal_code``, ``cal_done``
  and ``cal_fail`` hold,
- the driver's result: no pattern error after a good lock, including the
  DOUT hold and the address pass, or its view of the fail flag.

A case with a bench fault passes when at least one of these checks fails.
The bench's core wrapper plants the fault on the way to the model, which
stays as it is. ``failures`` counts the cases that did not pass.

The cases and their results are given in the table below. Run L is
``signoff sim signoff/hilrow.toml controller_bench`` and the same for
``controller_reset``, both on revision 90fd5bf, and each took about a
second.

.. list-table::
   :header-rows: 1

   * - Case
     - Set-up
     - Expected
     - Run L
   * - first_pass_0
     - f = 0
     - code 1, lock at edge 10
     - pass
   * - first_pass_5
     - f = 5
     - code 6, lock at edge 30
     - pass
   * - first_pass_14
     - f = 14
     - code 15, lock at edge 66
     - pass
   * - first_pass_15
     - f = 15
     - code 15 and ``cal_fail``, lock at edge 70
     - pass
   * - first_pass_none
     - no code passes
     - code 15 and ``cal_fail``, lock at edge 70
     - pass
   * - slow_word_0
     - f = 5 for word 0, 2 for the others
     - code 6
     - pass
   * - slow_word_3
     - f = 5 for word 3, 2 for the others
     - code 6
     - pass
   * - reset_mid_calibration
     - f = 5, rst_n asserted 3 ns after edge 20 and held two edges
     - reset values at once, then a full calibration to code 6
     - pass
   * - reset_after_lock
     - f = 5, rst_n asserted at a fall of CLK after the pattern
     - reset values at once, then a full calibration to code 6
     - pass
   * - pass_through
     - f = 5, after the pattern 48 user requests at odd times within the cycle, then a write and a read of word 9
     - the core port follows 1 ps after each change, and word 9 reads back
     - pass
   * - drop_address_bit_0
     - f = 5, A0 tied low
     - detected
     - pass, calibration fails (lock at edge 70)
   * - drop_address_bit_1
     - f = 5, A1 tied low
     - detected
     - pass, calibration fails (lock at edge 70)
   * - drop_address_bit_2
     - f = 5, A2 tied low
     - detected
     - pass, 8 errors in the address pass
   * - drop_address_bit_3
     - f = 5, A3 tied low
     - detected
     - pass, 8 errors in the address pass
   * - dout_on_write
     - f = 5, write data on DOUT 1 ns after each write until the next read
     - detected
     - pass, 96 DOUT hold errors
   * - march_c_minus
     - f = 5, March C- with solid data after the lock (note "March C- test")
     - code 6, no march errors
     - not in run L. Added later, it passed in a run of the bench's
       script on revision 75901fb and in ``.ci/run`` on revisions 0f6b627
       and 449e29f

Run L gave ``failures = 0``. Calibration writes and reads words 0 to 3
only, so A2 and A3 are seen by the driver's address pass alone.

3. Reset test
=============

``benches/controller_reset.sv`` counts the controller outputs that hold an
X or Z bit at any edge of CLK, from the first edge in reset to the end of
the run, and 1 ps after the second reset is asserted. Each
output counts once an edge. The run has two parts:

1. Reset from power-up for three edges with every input known, release
   at a rising edge, a full calibration, and a user write and read.
2. Reset 3 ns after a rising edge, with the user port and c_dout unknown.
   The user port stays unknown through calibration until the sweep
   reaches the first passing code, four edges or more before
   ``cal_done``, and c_dout until the fall of CLK after the first read.
   u_dout, a wire from c_dout, is not counted while c_dout is unknown.
   Then a full calibration and a user write and read follow.

``benches/controller_reset.sh`` runs this on the RTL and on a gate
netlist, each with a first passing code of 5 and with none. Yosys reads
the RTL with ``read_slang`` and maps it to the kit's standard cells with
the typical Liberty (173 cells, 34 of them flip-flops with asynchronous
reset). The gates are simulated with the kit's Verilog cell models, whose
UDPs give the cells' own X behaviour, which the RTL's ``if`` hides. Icarus
does not support the cell models' edge-sensitive specify paths with
ifnone and says so for each. The runs have no delays, so only those lines
are allowed in the gate build's output.

The results of run L are given below.

.. list-table::
   :header-rows: 1

   * - View
     - First passing code
     - Edges checked
     - Unknown outputs
   * - RTL
     - 5
     - 159
     - 0
   * - RTL
     - none
     - 319
     - 0
   * - Gates
     - 5
     - 159
     - 0
   * - Gates
     - none
     - 319
     - 0

``unknown_outputs`` is their sum, 0.

4. Planted fault
================

``guard_step_dropped`` locks the first passing code itself, without the
guard step. On a copy of revision 90fd5bf with the patch applied,
``signoff sim signoff/hilrow.toml controller_bench`` gave
``failures = 8``. The eight cases that lock a passing code report it one
below the expected code. The two fail cases and the five fault cases
still pass.
