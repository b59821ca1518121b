=====================================================
Hilrow 16 x 16 8T SRAM macro, IHP SG13G2, datasheet
=====================================================

1. Design
=========

Hilrow is a 16-word by 16-bit synchronous SRAM for scratchpad and register
storage. Its cell is an 8T cell, a 6T write port with a two-transistor read
stack on a separate read bitline, so a read never disturbs the stored node
and the cell is sized for write and retention alone. One word is one row,
so every write drives all 16 columns and no cell is ever half selected.

The sense enable (SAE) is timed by a replica read bitline, which trips as
its own read stacks discharge it, and a 4-bit delay line that adds 0 to 15
steps. The delay line is itself a small bitline discharged by a copy of the
cell's read stack, so its step follows the cell's read current over supply
and temperature. The copy is three branches of two of the cell's own
stacks in series, which matches the step to 3.24% (one sigma, run G2)
at ss_cold, and the delay line's node is charged from the replica wordline whenever no read is
in its high phase, so every read starts from a full node. After reset the controller finds the shortest code at
which four known words read back, adds one guard step and locks.

The macro is built from the blocks below. Every analog block is a
transistor-level SPICE subcircuit on the kit's sg13_lv devices, the decoder
and the timing gates are sg13g2 standard cells, and the controller is
SystemVerilog.

::

  user port --> hilrow_controller --> input latches --> hilrow_row_decoder --> RWL[15:0], WWL[15:0]
                 (calibration,         (open after the                              |
                  pass-through)         fall sequence)                              v
  CLK --------> hilrow_sense_timing ------------------> 16 x hilrow_column -------> DOUT[15:0]
                 fall sequence, phase control,          16 cells, precharge, read
                 replica, delay line (restored by       sense, flip-flop, write driver
                 RWLR), SAE

CLK high is the access phase and CLK low the precharge phase. Bitlines are
charged only in the low phase before the access that needs them and are
otherwise parked (RBL at VSS) or released (WBL, WBLB), so in standby only
the cross-coupled pair of each cell has the full supply across its off
devices.

2. Ports
========

The macro's ports are listed in the table below. The controller wraps the
transistor core ``hilrow_core`` and drives its request and delay-code
inputs.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - Clock, 50 MHz in every figure below. The high phase is the access
   * - rst_n
     - in
     - Reset, active low, released at a rising edge of clk
   * - u_ren, u_wen
     - in
     - Read and write request. A write has priority
   * - u_addr[3:0]
     - in
     - Word address
   * - u_din[15:0]
     - in
     - Write data
   * - u_dout[15:0]
     - out
     - Read data. It changes once in a read, after SAE rises, and holds
       through writes and idle cycles
   * - cal_done
     - out
     - Calibration has ended and the user port drives the core
   * - cal_fail
     - out
     - No code, or only code 15, passed. The delay code is then held at 15
   * - cal_code[3:0]
     - out
     - Delay code in use, the locked code after cal_done
   * - VDD
     - supply
     - Periphery, 0.9 to 1.3 V
   * - VDDA
     - supply
     - Array, equal to VDD. A pin of its own for leakage tests
   * - VSS
     - supply
     - Ground

3. Timing
=========

3.1 Requests
------------

The core's inputs pass through latches that shut at the rising edge of
CLK and open again only after the fall sequence of the previous access.
Both precharges start only when the request has passed the open latches,
so every request and its data must be valid at the core by the fall of CLK
before the access. After cal_done the user port reaches the core through
the controller's multiplexer with no register, and the controller's flow
keeps 2 ns of the half period for it. The limits are given in the table
below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - Clock
     - 50 MHz, 50% duty
     - bench clock of every run
   * - Setup at the core pins, to the fall of CLK before the access
     - 0 ns (valid at the fall)
     - address pass of the macro bench, whose requests change just after
       the fall of CLK, with zero errors at every corner (extracted column,
       run K)
   * - Setup at the user port, to the fall of clk before the access
     - 2 ns (valid 8 ns after the rising edge)
     - input budget of the controller's flow, met with 1.379 ns of slack at
       its slow corner (run CF1)
   * - Hold at the core pins, after the rising edge of CLK
     - -0.22 ns at ff_hot, -0.23 ns at tt, -0.40 ns at ss_cold
     - input-path bench, the first change after the rise that no latch
       takes (schematic, run IP1)
   * - Hold at the user port, after the rising edge of clk
     - 0 ns
     - input budget of the controller's flow, met with 0.129 ns of slack at
       its fast corner (run CF1)
   * - rst_n
     - released at a rising edge of clk
     - section 4

3.2 Read access
---------------

Read access is the time from the rising edge of CLK at the core pin that
samples a read to the latest 50% crossing of DOUT, over the 32 pattern
reads of the macro bench after calibration, with each DOUT loaded by an
inverter and 20 fF. The table below gives it at every corner, and the
model's figure beside the macro's at the typical corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply, temperature
     - Read access
     - Limit
     - Source
     - Run
   * - ss_cold
     - 0.9 V, -20 C
     - 5.045 ns
     - at most 8 ns
     - extracted column
     - N8
   * - sf_cold
     - 0.9 V, -20 C
     - 4.067 ns
     - at most 8 ns
     - extracted column
     - N8
   * - fs_hot
     - 0.9 V, 85 C
     - 3.002 ns
     - at most 8 ns
     - extracted column
     - N8
   * - tt
     - 1.2 V, 27 C
     - 1.563 ns
     - none
     - extracted column
     - N8
   * - tt
     - 1.2 V, 27 C
     - 1.542 ns, 1.3% below the macro
     - within 15% of the macro
     - model
     - N8
   * - ff_hot
     - 1.3 V, 85 C
     - 1.126 ns
     - none
     - extracted column
     - N8
   * - ss, stretch
     - 1.2 V, 85 C
     - 2.049 ns
     - under 4 ns (stretch)
     - extracted column, read-path bench at the locked code
     - N8
   * - ss, stretch
     - 1.2 V, 85 C
     - 2.056 ns
     - none
     - extracted column, macro
     - C2

With the earlier delay line run K gave 4.950, 3.972, 3.338, 1.556 and
1.111 ns at ss_cold, sf_cold, fs_hot, tt and ff_hot. The stretch point's
macro run of C2, on the previous flip-flop, started its cells with .ic
at a relative tolerance of 1e-3 (note "Macro bench stops at sf_cold"). The column, with its 16 cells and periphery, is the extracted drawn
layout in every column position. The timing block, the decoder and the
input latches are schematics with estimated wire loads.

3.3 Model of the core
---------------------

``model/hilrow_core_model.sv`` is a real-number SystemVerilog model of the
core. It stores the words, gives a write priority over a read and holds
DOUT between reads. For each read it compares the capture time, the
replica's trip plus the delay line at the code, with the time at which
SENSE is ready, the wordline plus the cell's read time, so a read at too
short a code fails as it does on transistors. SENSE counts as ready when
the master of the column's flip-flop has taken it, its node M at half
supply, because that is what a capture needs. A capture that would come
after the read phase has ended never comes. The parameters come from the
read-path bench run over all 16 codes at the model bench's corner, whose
column is extracted. The figures at the typical corner are given below,
from run D3. With the parameters of run N8's model bench the model's read
access is 1.542 ns, 1.3% below the macro's 1.563 ns in the same run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - tt
   * - wordline
     - CLK rise to RWL rise
     - 0.507 ns
   * - replica
     - CLK rise to the replica's trip (REPL)
     - 0.247 ns
   * - delay, code 0
     - REPL to the capturing SAE edge at code 0
     - 0.385 ns
   * - delay, code 3
     - the same at code 3, the locked code
     - 0.999 ns
   * - delay, code 15
     - the same at code 15
     - 3.903 ns
   * - sense, nominal
     - RWL rise to SENSE ready, latest nominal cell
     - 0.451 ns
   * - sense, slow
     - the same for a cell with 66 mV more threshold on both read devices
     - 0.477 ns
   * - capture to DOUT
     - SAE rise to DOUT
     - 0.301 ns
   * - read end
     - CLK fall to the end of the read phase
     - 0.979 ns

4. Calibration
==============

After rst_n is released the controller writes 0x5555 to word 0, 0xAAAA to
words 1 and 2, and 0x5555 to word 3. It then reads the four words at
DLY = 0, 1, 2 and so on, four reads for each code, and checks each result
two edges after issuing it. The first code at which all four words read
back is raised by one guard step and locked. If code 15 is the first to
pass, or no code passes, cal_fail is set and the code is held at 15.
cal_done rises on either outcome, at most 71 cycles after the release of
reset.

With the flip-flop's earlier 0.30 um MB pull-up, the guard step covered
a cell with 66 mV more threshold (4 sigma or more of read current) in
word 8 at the locked code in every mismatch sample that ran at tt,
ss_cold, ff_hot, sf_cold and fs_hot, 50 at each and 49 at ss_cold, where
one stopped on a tiny timestep. With ss devices and bcs passives 4 of 50
samples read that word wrong, and at sf_cold 4 of 50 samples first pass
at code 1 (runs G2 and G3, note "Guard-step sizing"). The pull-up is now
0.60 um (note "Flip-flop master lost to its keeper"). With it, 43 of 50
samples at ss_cold_bcs ran and only sample 25 read word 8 wrong, while
seven runs were lost to time-outs beside CI (run G4).

Every reset recalibrates and so overwrites words 0 to 3, which hold no data
that survives a reset. rst_n must be released at a rising edge of clk,
because a release in the low phase changes the requests while the input
latches are open and can write outside words 0 to 3. The code is locked at
the supply and temperature of the moment. The drift shmoo of section 5
shows that it keeps reading right from 0.9 to 1.3 V and -20 to 85 C.

The locked code at every corner is given below, from the macro runs, with
the first passing code of the read-path bench and of the model.

.. list-table::
   :header-rows: 1

   * - Corner
     - Locked code, macro
     - Cycles to lock
     - cal_fail
     - First passing code, read-path bench
     - First passing code, model
   * - tt
     - 3
     - 18
     - 0
     - 2
     - 2
   * - ss_cold
     - 3
     - 18
     - 0
     - 2
     - 2
   * - ff_hot
     - 3
     - 18
     - 0
     - 2
     - 2
   * - sf_cold
     - 3
     - 18
     - 0
     - 2
     - 2
   * - fs_hot
     - 3
     - 18
     - 0
     - 2
     - 2

The figures are from run N8, all on the extracted column. The model's first
passing code at the other corners is from run S2. The model
locks code 3 in 18 cycles at the typical corner, as the macro does. After the
lock, March C- with solid data reads every word right on the transistor
macro at tt (run T1, locked code 3) and on the model (the controller bench
in run N). The planted slip of the delay line's unit capacitor, one of the
sign-off run's faults, makes the model lock code 2 and moves its read
access from 1.547 ns (run D3) to 1.316 ns (run FM2), both on revision
e8848e1.

5. Supply and temperature shmoo
===============================

The shmoo below comes from the model. At every point of supply (0.8, 0.9,
1.1 and 1.3 V) and temperature (-20, 27 and 85 C) of each process corner
the read-path bench times the model (run S2, on the restored and matched
delay line, with the flip-flop's earlier 0.30 um MB pull-up, since the
shmoo was not run again after the pull-up was widened). The model locks at each end of the supply and temperature
range, and then reads word 8, whose cells are all 4 sigma slow, at every
other point of the same process corner. Each square shows the code that
the model locks at that point, and its colour whether the slow word reads
right there after a lock at every end.

.. image:: drift_shmoo.png

Every lock at the ends of 0.9 to 1.3 V and -20 to 85 C, at every process
corner, reads the slow word right at every point from 0.9 to 1.3 V, so the
drift errors are zero, as the project's row requires. The model locks
code 3 at every point, and code 4 at some points of fs.

With 0.8 V in the range (stretch) the slow word fails at two points. At
ss, 0.8 V, -20 C it reads wrong after every lock, even one taken there,
because at that supply the slow cell's extra read time is more than one
step of the delay line. At fs, 0.8 V, -20 C it reads wrong after the
locks at code 3 taken at 0.9 V and 85 C, and at 1.1 and 1.3 V. These are
144 wrong bits over the locks that count (run S2), against 256 with the
earlier delay line (run S), and the stretch row stays unmet.

The model's first passing code equals the read-path bench's at 59 of the
60 points, and is one above it at fs, 0.8 V, 85 C. Its read access at the
five locked corners, from runs N8 (tt) and S2 (the other corners, taken
with the 0.30 um MB pull-up of the flip-flop), is within 2.4% of the
extracted macro's in run N8, as the table below shows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model
     - Extracted macro (run N8)
     - Difference
   * - tt
     - 1.542 ns, code 3
     - 1.563 ns, code 3
     - -1.3%
   * - ss_cold
     - 5.009 ns, code 3
     - 5.045 ns, code 3
     - -0.7%
   * - ff_hot
     - 1.100 ns, code 3
     - 1.126 ns, code 3
     - -2.3%
   * - sf_cold
     - 4.012 ns, code 3
     - 4.067 ns, code 3
     - -1.4%
   * - fs_hot
     - 2.961 ns, code 3
     - 3.002 ns, code 3
     - -1.4%

6. Power and leakage
====================

Average power is taken from the core's VDD and VDDA over the 64 pattern
cycles of the macro bench, alternating writes and reads at 50 MHz. Standby
leakage is taken with the clock stopped low and no request, every cell in
the state that turns its read driver on, with the worse of all-ones and
checkerboard data. The cell figure is per bit and includes its share of
the bitlines. The figures at every corner are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply, temperature
     - Average power
     - Cell leakage per bit
     - Periphery leakage
   * - tt
     - 1.2 V, 27 C
     - 162.1 uW (N8)
     - 0.025 nA (Q)
     - 32.5 nA (Q)
   * - ss_cold
     - 0.9 V, -20 C
     - 86.9 uW (N8)
     - 0.008 nA (Q)
     - 2.8 nA (Q)
   * - ff_hot
     - 1.3 V, 85 C
     - 203.5 uW (N8)
     - 0.911 nA (N8)
     - 1518 nA (N8)
   * - sf_cold
     - 0.9 V, -20 C
     - 88.1 uW (N8)
     - 0.006 nA (Q)
     - 6.6 nA (Q)
   * - fs_hot
     - 0.9 V, 85 C
     - 89.5 uW (N8)
     - 0.221 nA (Q)
     - 205.6 nA (Q)
   * - ss, stretch
     - 1.2 V, 85 C
     - 160.0 uW (C2)
     -
     -

Every figure is from the extracted column. The leakage figures of run Q
at tt, ss_cold, sf_cold and fs_hot were taken before the delay line was
restored and matched, whose added devices sit in the periphery. Run N8
ran the leakage bench at ff_hot only, where its row is. The specification bounds
average power at the typical corner (at most 200 uW) and cell leakage at
ff_hot (at most 2 nA per bit). The power at ff_hot, 1.3 V, is above
200 uW, where no limit applies. The cell figure is the worse of all-ones
and checkerboard data at every corner, and the periphery leakage is that
of the whole core from VDD (input latches, timing block, decoder and the
16 columns' periphery), less the cells' share of the bitline current,
without the controller.

7. Cell margins
===============

The hold and wordline write margins are DC sweeps of one schematic cell at
0.9 V, over 200 fixed-seed mismatch samples at each corner. The table
gives mean less 4 sigma, from run N8, the same as runs K and N5, since the
cells are unchanged.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold margin
     - Write margin
   * - tt
     - 346.7 mV
     - 268.0 mV
   * - ss_cold
     - 378.6 mV
     - 203.6 mV
   * - ff_hot
     - 293.2 mV
     - 342.0 mV
   * - sf_cold
     - 351.9 mV
     - 202.1 mV
   * - fs_hot
     - 300.1 mV
     - 344.1 mV
   * - Limit
     - at least 60 mV
     - at least 100 mV

At 0.8 V (stretch) the least figures are 266.2 mV of hold margin (ff_hot)
and 138.4 mV of write margin (sf_cold), also from run K.

8. Layout
=========

One column is drawn in Magic from the kit's device generators under
ordinary logic rules: 16 cells, the precharge, the read sense with its
flip-flop and the write driver. It has zero DRC errors in Magic and in
KLayout with the kit's deck, and netgen matches it to its schematic.

.. image:: hilrow_column.png

The sizes of the drawn layout are given below.

.. list-table::
   :header-rows: 1

   * - Item
     - Size
   * - Bitcell
     - 10.12 x 2.17 um, 21.96 um2
   * - Periphery of a column
     - 6.0 x 11.13 um
   * - Column
     - 10.12 x 47.85 um, 484.24 um2
   * - Array of 16 columns, without the timing block and decoder
     - 161.92 x 47.85 um, 7748 um2

The timing block, the decoder and the input latches are not drawn. The
controller goes through the kit's stock OpenROAD flow on its own, with
303 cells in 4233 um2 on a die of 143.4 x 143.4 um, no routing violation,
and 1.379 and 0.373 ns of setup and hold slack at the slow corner and
1.624 and 0.129 ns at the fast corner, each with a 5% derate (run CF1,
note "Controller flow").

9. Runs
=======

Every figure above names one of the runs below.

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
   * - N8
     - ``.ci/run`` on a fresh clone of revision 93fd3f7 with an empty HOME,
       beside the guard-step run G4 at the lowest priority: SIGNOFF PASS,
       378.0 CPU minutes. Its cells are those of this revision
   * - N7, N6
     - the same on revisions 2e64f35 (a mismatch sample at ss_cold stopped
       on a tiny timestep with the read-path deck at 1e-3) and 760ee0a
       (6.05 um delay unit, macro locked code 2 at sf_cold)
   * - N5
     - ``.ci/run`` on a fresh clone of revision 4d30c1a with an empty HOME,
       on this machine with nothing else running: SIGNOFF PASS, 268.5 CPU
       minutes
   * - N4
     - the same on revision f3a71f7, beside other runs, with the cells'
       states set by .ic: SIGNOFF PASS, 314.8 CPU minutes
   * - N2
     - ``.ci/run`` on a fresh clone of revision bf88dff at a relative
       tolerance of 1e-3, ended by hand once its macro run at sf_cold had
       stopped on a tiny timestep (note "Macro bench stops at sf_cold")
   * - N3
     - the same on revision 04adf30, with the delay line's stack nodes
       clamped, which stopped at sf_cold as well
   * - MS
     - ``signoff sim signoff/hilrow.toml macro --corner ss_cold`` on
       revision e8848e1, beside other runs
   * - D3
     - ``signoff sim`` of the read-path bench at every corner, at
       ss_cold_bcs and at ss, 1.2 V, 85 C, and of the model bench at tt,
       on revision e8848e1
   * - S2
     - the steps of ``make shmoo`` on revision 4d30c1a, with the model
       bench's 60 points run on 8 jobs
   * - G3
     - ``make guard-step`` at ss_cold_bcs, sf_cold, fs_hot, ff_hot and tt
       on revision 4d30c1a, whose cells and read-path deck are those of
       e8848e1
   * - G2, F3, C2
     - ``make guard-step`` (ss_cold, and ss_cold_bcs until stopped),
       ``make fall-sequence`` and ``make crossings`` on the cells of
       revision e8848e1
   * - FM2
     - the model bench at tt on a copy of revision e8848e1 with the
       delay-line fault's patch applied
   * - K
     - ``.ci/run`` on a fresh clone of revision 3d07116, which ends in
       ``signoff run`` on both configurations
   * - N
     - ``.ci/run`` on a fresh clone of revision 449e29f, which ended in
       SIGNOFF PASS with the same figures as run K
   * - B
     - the same on revision 9140f70, before the column was drawn
   * - P
     - ``signoff sim signoff/hilrow.toml model --corner tt`` on revision
       45bce3b
   * - S
     - ``make shmoo`` on revision 45bce3b, the model bench at 60
       points of supply, temperature and process, and the model on them
   * - Q
     - ``signoff sim signoff/hilrow.toml leakage`` at tt, ss_cold, sf_cold
       and fs_hot on revision 504a17a
   * - FM
     - the model bench at tt on a copy with the delay-line fault's patch
       applied, revision a336159
   * - IP1, CF1
     - ``make input-path`` and ``make flow`` on revision 1f980f9
   * - T1
     - the transistor part of ``make march`` on revision f5d4bf2 (note
       "March C- test")
