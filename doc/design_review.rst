===============================
Hilrow design review findings
===============================

1. Findings
===========

The plan was reviewed before design work by reviewers with no part in it,
and a second set of cases was worked from the plan and the specification
without simulation. Every finding below held for the plan. The table gives
the failing case, its severity, the fix, and the test or run that covers it.
A run listed as open is on the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Input latches turned transparent at the fall of CLK while WWL and WDE
       were still high, so the next word's data was written into the
       previous word and calibration failed at every corner.
     - high
     - The latches shut at the rising edge and open only after wordlines,
       WDE and the SAE gate have fallen, each step one delay cell after the
       last.
     - Macro bench at every corner. ``make fall-sequence`` runs the fall
       sequence bench at ss_cold and ff_hot and prints the least step.
   * - 2
     - A run cut short, or one in which cal_done never rose, reported zero
       pattern errors.
     - high
     - The run ends on the driver's done flag within 150 cycles, and every
       expected read that was never checked adds 16 errors.
     - ``tests/logic/run.sh``: a dead core prints pattern_errors 512 and
       calibration_fail 1, and a stuck controller prints lock_cycles 150.
   * - 3
     - Precharged bitlines put four off devices of each cell across the
       full supply, about 4 nA a bit at ff, 1.3 V, 85 C.
     - high
     - Bitlines are charged only before the access that needs them. RBL is
       otherwise parked at VSS and the write bitlines are released.
     - Leakage bench at ff_hot.
   * - 4
     - The read-access figure had no window, so a read that toggled nothing
       was timed on the next read, and calibration reads were counted.
     - medium
     - Only the 32 pattern reads are timed, each up to the next rising edge,
       and the complement pass runs downwards so every read toggles all
       bits. A missing crossing gives 20 ns.
     - ``tests/macro_post.test``, with known answers, a quiet bit and
       garbled files.
   * - 5
     - Read access was judged without the data, so a misread column still
       passed the timing row.
     - medium
     - read_access_ns is 20 ns whenever a read was wrong or calibration
       failed.
     - ``tests/macro_post.test``, with one wrong read.
   * - 6
     - Reading each word right after writing it hid a write that damaged a
       neighbour.
     - medium
     - The order is W0 W1 R0 W2 R1 and so on, so each word is read after a
       write of opposite data to its neighbour.
     - Macro bench, and the driver's order test in ``tests/logic/run.sh``.
   * - 7
     - One-nanosecond bridges hid the hold race between the controller and
       the input latches.
     - medium
     - The cosim output delay is the fast corner's clock to output of a kit
       flip-flop. The latches shut through one gate and a buffer from CLK,
       and a delay cell in front of each latch takes up the race, which
       the macro bench showed at fs_hot before the cells were added.
     - Macro bench at ff_hot. The controller's flow with a minimum output
       delay is open.
   * - 8
     - The guard step wrapped from 15 to 0, and a failed calibration left
       DLY and cal_done undefined.
     - medium
     - cal_fail is set and DLY holds 15 when code 15 passes first or no code
       passes, and cal_done rises on either outcome.
     - Controller testbench in ``tests/logic/run.sh``, first pass at codes
       0, 5, 14 and 15 and with no passing code.
   * - 9
     - The leakage transient could start from metastable or unfavourable
       cell states.
     - medium
     - Every cell is written with 0xFFFF, which turns its read driver on,
       and the figure is withheld if any cell ends with its nodes less than
       0.8 VDD apart.
     - Leakage bench, which prints leakage_state_errors.
   * - 10
     - A replica equal to a column made calibration lock at code 1 at every
       corner.
     - medium
     - The replica has two active stacks, and its wordline is driven one
       gate ahead of the read wordlines.
     - Macro bench, which prints locked_code at every corner. The locked
       code at typical is in the datasheet.
   * - 11
     - The macro bench's CPU time was under-budgeted.
     - medium
     - DOUT is loaded by a kit inverter and 20 fF, the run ends on done, and
       the transient step is capped at 1 ns between events.
     - CPU time and iterations of the typical run, recorded in the README.
   * - 12
     - A request that arrives with ordinary setup to the rising edge leaves
       the bitlines uncharged, because precharge waits for the request.
     - high
     - The user port's requests are specified valid at the fall of CLK.
       The macro bench's request_delay parameter brings every request to
       the core pins with the fall of CLK. A maximum output delay for the
       controller is still to come.
     - Row function_late_request of the project's configuration: the macro
       bench at ss_cold with requests at the fall of CLK. Open: the
       controller flow's maximum output delay.
   * - 13
     - With no minimum guard step, a slower cell outside words 0 to 3 can
       fail after calibration has passed.
     - medium
     - The delay line's starving stacks grow in length with the code, so the
       delay cannot fall as the code rises. A minimum step at every code and
       corner is still to be budgeted.
     - Open: delay step run with mismatch, macro case with a slow cell.
   * - 14
     - The read-access rows were judged on the schematic column.
     - medium
     - Both read-access rows are to come from the macro with the extracted
       column.
     - Open until the column is drawn.
   * - 15
     - Both precharges could start while a wordline was still high.
     - high
     - PCH_B and WPCH_B are gated by the signal that opens the input
       latches, so both follow the whole fall sequence.
     - Fall sequence bench, which prints the precharge steps.
