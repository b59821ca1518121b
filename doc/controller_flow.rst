=================
Controller flow
=================

1. Flow
=======

The controller ``hilrow_controller`` is placed and routed by the kit's stock
OpenROAD flow scripts (ORFS) on platform ihp-sg13g2. Yosys reads the
SystemVerilog through its ``read_slang`` front end, and the flow runs
synthesis, floorplan, placement, clock tree, global and detailed routing,
fill and its final report. The settings are in ``flow/config.mk`` and the
constraints in ``flow/hilrow_controller.sdc``. The driver
``flow/controller_flow.sh`` runs the flow from scratch in ``build/flow``,
or in the bench's own folder under sign-off, with two threads. It then
times the routed layout once for each corner, in an OpenROAD session that
loads only that corner's Liberty, the committed SDC, propagated clocks and
the parasitics that the flow extracted. It prints the figures as
``name = number`` lines and exits non-zero when a stage fails or a figure
can't be read. It is the command of the sign-off bench ``controller_flow``
and of ``make flow``.

The settings that differ from the platform's defaults are listed below.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``CORNERS``
     - slow fast
     - repair at both Liberty corners, not one
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - room for the difference between the flow's timing and the timing
       of one corner at a time after routing
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 30%, 0.60
     - room for the port and hold buffers that repair adds
   * - ``CTS_CLUSTER_SIZE``
     - 8
     - the kit's fanout limit of 8 holds on the clock tree
   * - ``CTS_CLUSTER_DIAMETER``, ``CTS_BUF_DISTANCE``
     - 50 um, 100 um
     - the root of the tree is buffered by distance
   * - ``MAKE_TRACKS``
     - 0.48 um in x, 0.42 um in y, Metal1 to Metal5
     - the platform's tracks miss the cells' grid
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.3
     - shorter routing, together with the tracks above
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1``, ``sg13g2_fill_2``
     - decap cells placed as fill after routing are not clean

The Liberty corners are those of the platform: slow at 1.08 V and 125 C,
fast at 1.32 V and -40 C. Both corners are timed on the one extraction
that the flow writes with its own rules.

2. Constraints
==============

2.1 Clock and derates
---------------------

The clock ``clk`` runs at 50 MHz (20 ns), and its rising edge launches
every request. The uncertainty is 0.20 ns for setup and 0.05 ns for hold.
Cell and net delays are derated by 5% at both corners, 1.05 on late and
0.95 on early paths. Every input is driven by an ``sg13g2_buf_4``. The
core port outputs carry 5 fF, one delay-cell input and its wire, and the
user port outputs 10 fF.

2.2 Core port
-------------

The core samples each request at the next rising edge through its input
latches. Each request passes a ``sg13g2_dlygate4sd3_1`` into an
``sg13g2_dlhq_1``. The latches open in the low phase after the fall
sequence of three delay cells, and shut at the rise of CLK through a NOR
gate and an ``sg13g2_buf_4``. The core's CLK pin is the macro's clock pin,
ahead of the controller's clock tree, so the budgets of the core port
count from the clock source.

The port's delays are given in the table below.

.. list-table::
   :header-rows: 1

   * - Ports
     - Maximum delay
     - Minimum delay
     - Source
   * - ``c_ren``, ``c_wen``, ``c_addr``, ``c_din``, ``c_dly`` (outputs)
     - 10.0 ns
     - 0.20 ns
     - input path bench, below
   * - ``c_dout`` (input)
     - 8.0 ns
     - 1.0 ns
     - the specification's 8 ns read access, and 1.11 ns measured at ff_hot

The input path bench (``benches/input_path.sp``, ``make input-path``)
builds the core's path from the kit's cells. Two request bits, one rising
and one falling, pass through a delay cell into a latch, driven by an
``sg13g2_buf_1`` each. The latches are opened and shut by an instance of
``hilrow_sense_timing``, idle at code 0, which carries the row decoder's
two gates on CLKP and 26 latches on LOPEN, as in the core. Every time is
taken at the core pins, at half the supply. The hold is found by
bisection with ``alterparam``, and is the earliest change after the CLK
rise that no latch output follows (a negative value lies before the
rise). The late request reaches the pins exactly at the CLK
fall, and the bench gives the time until the latch output follows it.

The bench's figures are listed below, from run IP2 (``make input-path``
on revision ee05b19). Against run IP1 (``make input-path`` on revision
1f980f9, with the timing block's cells retyped) the hold at ss_cold and
ff_hot is the same, and the other figures moved by up to 4 ps with the
bench's finer step (note "Input-path bench stops at its stop time"). The
SDC holds the same figures.

.. list-table::
   :header-rows: 1

   * - Figure (ns)
     - ss_cold, 0.9 V, -20 C
     - ff_hot, 1.3 V, 85 C
     - tt, 1.2 V, 27 C
   * - Hold, first change after the rise that no latch takes
     - -0.402
     - -0.218
     - -0.233
   * - Latch opening after the fall
     - 3.182
     - 1.166
     - 1.392
   * - Latch output after a request at the fall
     - 3.821
     - 1.308
     - 1.593

A request that reaches the pin at the fall of CLK passes its delay cell
before the latch opens and follows it through, so the fall is the latest
arrival. The maximum delay is therefore the period less the half period,
10.0 ns. The macro bench's late-request pass checks the same arrival on
transistors. The latest hold, -0.218 ns at ff_hot, is rounded up to
-0.20 ns, and its negative is the minimum delay of 0.20 ns.

2.3 User port
-------------

User requests (``u_ren``, ``u_wen``, ``u_addr``, ``u_din``) pass to the
core port through the controller's multiplexer once ``cal_done`` is set,
so they must be valid 2 ns before the core's fall budget. ``rst_n`` is
released at a rising edge and is timed like a request, with recovery and
removal checks on every register. The user port's delays are given in the
table below.

.. list-table::
   :header-rows: 1

   * - Ports
     - Maximum delay
     - Minimum delay
   * - ``rst_n``, ``u_ren``, ``u_wen``, ``u_addr``, ``u_din`` (inputs)
     - 8.0 ns
     - 0.0 ns
   * - ``u_dout``, ``cal_done``, ``cal_fail``, ``cal_code`` (outputs)
     - 8.0 ns
     - 0.0 ns

3. Results
==========

The results below are from run CF1, ``make flow`` on revision 1f980f9. The
sign-off bench ``controller_flow`` gave the same figures on the same
sources. Slack is in ns, with the derates and uncertainty of section 2.1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - Setup slack, worst path
     - 1.379
     - 1.624
   * - Hold slack, worst path
     - 0.373
     - 0.129
   * - Setup slack, core port outputs
     - 1.379
     - 1.624
   * - Hold slack, core port outputs
     - 0.444
     - 0.275
   * - Setup slack, registers to core port
     - 7.794
     - 8.961
   * - Hold slack, registers to core port
     - 0.918
     - 0.472

The size of the routed block is given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Routing violations after detailed routing
     - 0
   * - Cell area, fill excluded
     - 4233 um2
   * - Cells, fill excluded
     - 303: 34 registers, 9 clock buffers, 6 clock inverters, 103 port,
       repair and hold buffers, 151 logic cells
   * - Die
     - 143.4 x 143.4 um, 37% of the core used
   * - Run time
     - 67 seconds, 1.3 CPU minutes

The worst setup path at both corners is a user request through the
multiplexer to the core port, so its slack follows the user port's 8 ns
input budget. The controller's own requests reach the core pins 2.0 ns
after the rise at the slow corner, with 7.8 ns of slack against the fall.
The worst hold path is a register's own feedback (``issued_valid``) at both
corners.

4. Limits
=========

The kit has no Liberty at 0.9 V, so the controller is not timed at the
supply of ss_cold, sf_cold and fs_hot. Its registered requests keep
7.8 ns of setup slack at 1.08 V, and the user port's requests 1.4 ns.
The core's CLK is assumed to come straight from the macro's clock pin. If
the macro's top level drives it through a tree of its own, the core port's
budgets move by that tree's latency.
