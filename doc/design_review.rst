===============================
Hilrow design review findings
===============================

1. Findings
===========

The plan was reviewed before design work by reviewers with no part in it,
and a second set of cases was worked from the plan and the specification
without simulation. Findings 21 to 26 come from the same review of the
plan's stages beyond the specification. Every finding below held for the plan. The table gives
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
     - Macro bench at every corner, fs_hot included. The controller's flow
       with a minimum output delay is open.
   * - 8
     - The guard step wrapped from 15 to 0, and a failed calibration left
       DLY and cal_done undefined.
     - medium
     - cal_fail is set and DLY holds 15 when code 15 passes first or no code
       passes, and cal_done rises on either outcome.
     - Controller bench around the core model (note "Calibration
       controller"), first pass at codes 0, 5, 14 and 15 and with no
       passing code.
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
     - The first fix, two active replica stacks and a replica wordline one
       gate ahead of the read wordlines, did not work: code 0 still passed
       and calibration locked code 1 at every corner. The fix that works
       is that of finding 12.
     - See finding 12.
   * - 11
     - The macro bench's CPU time was under-budgeted.
     - medium
     - DOUT is loaded by a kit inverter and 20 fF, the run ends on done, and
       the transient step is capped at 1 ns between events.
     - CPU time and iterations of the typical run, recorded in the README.
   * - 12
     - The calibration never saw a failing code. Code 0 passed at every
       corner, so the lock was code 1 and the read carried about 2 ns of
       dead time at ss_cold.
     - high
     - The sense timing was rebuilt as one block, ``hilrow_sense_timing``.
       The replica wordline is gated from CLK itself, four gate stages
       ahead of the read wordlines, the replica has six active stacks, the
       delay line is a small bitline discharged by a copy of the read
       stack, and the column flip-flops capture on the rising edge of SAE.
       Codes 0 and 1 now fail and the first pass is code 2 or 3 at every
       corner.
     - Rows locked_code_CORNER (3 to 10) on the macro bench and
       read_path_first_code_CORNER (2 to 9) on the read-path bench, one of
       each at every corner, run B.
   * - 13
     - One guard step of 3 sigma could not carry a cell with 4 sigma less
       read current.
     - high
     - Each step of the delay line is one 21.7 fF unit discharged by the
       read stack copy, so it scales with the bitline. At ss_cold a step is
       0.41 ns or more at codes 2 to 10, and 0.36 ns or more in 49
       mismatch samples, against 0.34 ns of extra SENSE time for a
       4-sigma cell (58 mV on both read devices).
     - Row read_path_zero_slack at every corner, with a cell of 66 mV more
       threshold (4 sigma or more at every corner) in word 8, and the
       10-sample mismatch rows at ss_cold, run B. ``make guard-step`` runs
       50 samples at every corner (note "Guard-step sizing").
   * - 14
     - A read-path bench with its own wordline and SAE drivers would set
       their skew and load itself and disagree with the macro.
     - high
     - The read-path bench instantiates the same ``hilrow_sense_timing``
       and ``hilrow_row_decoder`` as the core, with the other columns'
       gate loads on RWL, WWL, SAE and the column controls.
     - Goals lock_agreement_CORNER: the macro's locked code equals the
       bench's first passing code plus one at every corner, run B.
   * - 15
     - A code locked at one supply and temperature could fail at another.
     - medium
     - The delay line is discharged through a copy of the cell's read
       stack, so its step follows the bitline over supply and temperature.
     - Open: the model's shmoo with lock at each end of supply and
       temperature waits for the model.
   * - 16
     - The pattern could not see a core that ignores an address bit.
     - high
     - The bench driver runs an address pass after both patterns, with
       data unique to each word tested and with mark and busy low.
     - Cosim cases alias_a0 to alias_a3 in ``tests/logic/run.sh``, each
       of which must fail.
   * - 17
     - A DOUT that moved during writes passed the bench.
     - medium
     - The driver checks DOUT at every edge until the next read's result is
       due, and the address pass writes data opposite to the last read.
     - Cosim case dout_on_write in ``tests/logic/run.sh``, which must fail.
   * - 18
     - The cell leakage left out the current from the bitlines.
     - medium
     - The leakage bench adds the current into each cell's bitline
       terminals, taken at the cells' side, and takes the worse of all ones
       and the checkerboard.
     - Row cell_leakage on the leakage bench at ff_hot, run B.
   * - 19
     - The read-path bench and the macro would not fit the CPU budget.
     - medium
     - CI runs the read-path bench once at every corner with the slow cell
       (at tt as the model bench's run of the same deck over all codes)
       and 10 samples at ss_cold with a shortened sweep. The 50-sample run
       is ``make guard-step``. The late-request case is folded into every
       macro run.
     - CPU time of each run in the README, and the CPU minutes that
       ``.ci/run`` prints.
   * - 20
     - A reset released in the low phase could change the requests while
       the input latches are open.
     - low
     - rst_n is released at a rising edge, in the controller bench and in
       the macro bench driver.
     - Controller bench (note "Calibration controller"), which also fails
       if a request moves with the clock low between the release and
       cal_done.

   * - 21
     - The delay line's node X was charged only while REPL was low, so
       after writes, idle cycles or a read it started the next read partly
       charged. Neither gating REPL before the delay line nor keeping RBLR
       precharged outside reads restored it in time, and a gate in front of
       the delay line added about 0.5 ns to the fixed path at ss_cold.
     - high
     - The charge device of X and the drivers of the stack copy take their
       gates from RWLR, and the access devices keep REPL. X charges
       whenever no read is in its high phase.
     - Rows restore_errors and restore_level at every corner (read-path
       reads at code 10 after two writes, after ten idle cycles and after
       a read at code 15), run D3. ``make fall-sequence``, run F3.
   * - 22
     - One copy of the read stack spread the step by 7.2% (one sigma) at
       ss_cold, and with the bcs capacitance (crossing ss_cold_bcs) every
       step shrinks with the MIM while the slow cell's extra time does not.
     - high
     - The stack copy is three branches of two cell stacks (3.6% spread),
       and the unit grew until 0.9 times the least step, less three sigma
       of its spread, clears the 66 mV cell's extra time at ss_cold. The
       ten mismatch samples in CI carry the 66 mV cell in word 8.
     - ``make guard-step`` at every corner and at ss_cold_bcs, runs G2
       and G3 (note "Guard-step sizing"): four of 50 samples at
       ss_cold_bcs read word 8 wrong, so the guard stays pending. Rows
       read_path_first_code_mismatch and read_path_locked_errors_mismatch.
   * - 23
     - A 100 fF boost capacitor for the write assist overstresses the pass
       devices at 1.3 V.
     - high
     - About 75 fF, for the write-assist mode.
     - Not built yet. The write-assist mode is later work.
   * - 24
     - At 0.7 V the fall sequence overruns the low phase at 50 MHz.
     - high
     - Low-voltage figures at 25 MHz until the fall-sequence bench shows
       50 MHz at 0.8 V.
     - Not built yet. The write-assist mode is later work.
   * - 25
     - CI printed 188 to 210 CPU minutes, and the new stages add rows.
     - medium
     - The stretch row at 1.2 V, 85 C is timed by the read-path bench
       instead of a macro run, and the restore reads are reads inside the
       existing read-path runs.
     - The CPU minutes that ``.ci/run`` prints, in the README. Run N5
       printed 268.5, over the budget, so row ci_cpu_minutes stays
       pending (note "Macro bench slower than its CPU budget").
   * - 26
     - The macro bench stopped on a tiny timestep at ss, 0.9 V, 85 C, a
       point of the specified range that no locked corner reaches, since
       all 256 cells started at their metastable point.
     - high
     - Every cell, latch and flip-flop of the macro, March C- and
       fall-sequence benches starts from a fixed-seed random state written
       by ``benches/cell_state.tcl``, through switches that open in the
       first picosecond.
     - ``tests/cell_state.test``. ``make crossings`` runs the macro at the
       seven vertices of the range that CI leaves out, run C2 (note
       "Corner crossings").

2. Findings from the design work
================================

The findings below came up during the design and are numbered apart from
the review's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A request that arrives with ordinary setup to the rising edge leaves
       the bitlines uncharged, because precharge waits for the request.
     - high
     - The user port's requests are specified valid at the fall of CLK.
       In the macro bench's address pass every request reaches the core
       pins after the fall of CLK, later than the specification allows.
       A maximum output delay for the controller is still to come.
     - Rows function_typical and function_every_corner, whose pattern
       errors include the address pass, run B. Open: the controller
       flow's maximum output delay.
   * - D2
     - With no minimum guard step, a slower cell outside words 0 to 3 can
       fail after calibration has passed.
     - medium
     - Each delay code adds capacitors to the delay line's node, so the
       delay cannot fall as the code rises. The least step is budgeted
       under finding 13.
     - See finding 13.
   * - D3
     - The read-access rows were judged on the schematic column.
     - medium
     - Both read-access rows are to come from the macro with the extracted
       column.
     - Open until the column is drawn.
   * - D4
     - Both precharges could start while a wordline was still high.
     - high
     - PCH_B and WPCH_B are gated by the signal that opens the input
       latches, so both follow the whole fall sequence.
     - Fall sequence bench, which prints the precharge steps.

3. Findings from the layout
===========================

The findings below came up while the column was drawn, checked and
extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The bitcell is 21.96 um2, over the plan's 15 um2. Each generator
       device has its own diffusion and contacts, and the pull-ups' well
       keeps 0.31 um from the N+ diffusion on each side.
     - low
     - None in this revision. The area is given against the budget in the
       README.
     - Figure hilrow_column.area_um2 of ``signoff run
       signoff/column.toml`` in run K (README).
   * - L2
     - The extracted read bitline carries 14.8 fF of wiring against the
       9.6 fF estimate, and the read-path bench's slow cell read wrong at
       the locked code at ss_cold.
     - high
     - Delay unit raised to 4.6 um square, switches widened in proportion
       and the precharge device to 1.5 um (note "Guard step short on the
       drawn bitline").
     - Rows read_path_zero_slack and read_path_locked_errors at every
       corner, and the ten mismatch samples at ss_cold.
   * - L3
     - The extraction renumbers the column's devices, so the leakage
       bench's bitline share and the read-path bench's slow cell could no
       longer name their devices.
     - medium
     - Both benches run through ``benches/run_deck.tcl``, which finds each
       named cell device in the netlist that is run by its gate and
       diffusion nets, and renames the cells' nodes to the extracted form.
     - Rows cell_leakage and periphery_leakage, ``tests/leakage_state.test``,
       and goals lock_agreement_tt to lock_agreement_fs_hot, which set the
       read-path bench against the extracted macro.
   * - L4
     - The kit's KLayout deck takes LU.b from the nearest edge of an N+
       area, where the specification asks that every part lie within
       20 um of a substrate tie.
     - low
     - ``layout/kit_rules.tcl`` measures the farthest point of every N+
       area.
     - ``tests/kit_rules.test``, with ties at 19 and 21 um.
   * - L5
     - The fall-sequence bench timed the fall of WPCH_B after a write that
       a read followed, and of PCH_B after the last read. On the
       schematic both lines crossed half supply there; on the extracted
       column, with 16 columns' wiring on them, they do not, and the
       measures found nothing. At code 15 SAE at ss_cold now ends past
       the high phase, so that read returned nothing.
     - low
     - The bench times each precharge before an access that needs it,
       after the first write and after the first of two reads, and reads
       at code 10, the highest that calibration locks.
     - ``make fall-sequence`` (note "Fall-sequence bench runs").
   * - L6
     - The fall-sequence bench's read check stood in ngspice ``let`` lines,
       where ``>`` redirects to a file, so it always counted 0. With the
       check mended, the read of word 0 at code 10 right after two writes
       returns 0x0000 at ss_cold, with SAE 2.5 ns after CLK.
     - high
     - The check uses ``gt`` and ``ne``. The early SAE comes from the
       delay line's node, left low through the writes and only partly
       restored in the 3 ns between REPL's fall and the read at code 10.
       The delay line is now restored from RWLR (finding 21).
     - ``make fall-sequence``, runs F2 and F3 (note "Fall-sequence bench
       runs"). Run F3 reads code 10 right at ss_cold and ff_hot.
   * - L7
     - With the restored delay line the macro at sf_cold stopped on a
       tiny timestep at the precharge after a fall of CLK, 885 ns into
       its run, at a relative tolerance of 1e-3. Clamping the delay
       line's stack nodes moved the stop to 466 ns.
     - high
     - The macro and March C- decks run at a relative tolerance of 5e-4,
       which costs 29% more iterations (note "Macro bench stops at
       sf_cold").
     - Every macro row at sf_cold, run N5.
   * - L8
     - The starting states set by .ic cost each macro operating point
       about 95 s, since ngspice clears the row of every held node by a
       pass over all nodes on every iteration.
     - medium
     - Each state node is tied to its level through a switch that opens
       in the first picosecond (note "Cells resolved together at the
       operating point").
     - ``tests/cell_state.test`` and ``tests/leakage_state.test``, and
       the macro rows, run N5.
   * - L9
     - At ss_cold_bcs 4 of 50 mismatch samples read the 66 mV cell wrong
       at their locked code. The master of the column's flip-flop had
       taken the new value when SAE shut it, but MB had not followed M,
       so the keeper pulled M back.
     - high
     - XPMB is 0.60 um wide in the schematic and the drawn column, which
       saved three of the four samples. A larger delay unit saved the
       fourth but let the macro lock code 2 at sf_cold, so it was not
       kept (note "Flip-flop master lost to its keeper").
     - ``make guard-step``, run G4 (note "Guard-step sizing"), and
       ``signoff run signoff/column.toml``.
