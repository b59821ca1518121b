# Hilrow

Hilrow is a 16-word by 16-bit synchronous 8T SRAM macro on IHP SG13G2 for
scratchpad and register storage of a low-voltage processor. Each cell has a
two-transistor read stack on its own read bitline, so a read never disturbs
the stored node and the cell is sized for write and retention alone. The
sense enable is timed by a replica read bitline and a 4-bit delay line that
is itself a small bitline, discharged by a copy of the cell's read stack
and restored whenever no read is in its high phase. The macro's controller
calibrates the delay code after reset.

## 1. Block diagram

```
 user port --> hilrow_controller --> input latches --> hilrow_row_decoder --> RWL[15:0], WWL[15:0]
  (SystemVerilog)  DLY[3:0], A, DIN,    (open after the      (sg13g2 cells)             |
                   REN, WEN             fall sequence)                                  v
 CLK ------------> hilrow_sense_timing ---------------> 16 x hilrow_column -----------> DOUT[15:0]
                   fall sequence, phase control,        16 cells, precharge, read sense,
                   hilrow_replica, hilrow_delay_line    sense flip-flop, write driver
                   (restored by RWLR), SAE generator
```

One word is one row, so every write drives all 16 columns. CLK high is the
access phase and CLK low the precharge phase. Bitlines are charged only in
the low phase before the access that needs them, and are otherwise parked
(RBL at VSS) or released (WBL, WBLB).

The blocks and their ports are listed in the table below, one SPICE
subcircuit a file in `cells/`.

| Block | Ports | Function |
|---|---|---|
| hilrow_bitcell | WBL WBLB WWL RWL RBL VDDA VSS | 6T write port and two-device read stack |
| hilrow_precharge | RBL PCH_B PARK VDD VSS | read bitline precharge and park |
| hilrow_read_sense | RBL SENSE VDD VSS | skewed inverter on RBL |
| hilrow_sense_latch | SENSE SAE DOUT VDD VSS | flip-flop that captures SENSE as SAE rises |
| hilrow_write_driver | DIN WPCH_B WDE WBL WBLB VDD VSS | write bitline precharge and drive |
| hilrow_column | DIN DOUT WWL0..15 RWL0..15 PCH_B PARK WPCH_B WDE SAE VDD VDDA VSS | 16 cells with their periphery |
| hilrow_replica | RWLR PCH_B PARK REPL VDD VSS | replica bitline, 6 active stacks of 16 |
| hilrow_delay_line | IN RWLR DLY0..3 OUT VDD VSS | read-stack copy discharging 0 to 15 MIM units, restored outside reads |
| hilrow_sense_timing | CLK REN_L WEN_L DLY0..3 CLKP LOPEN RD PCH_B PARK WPCH_B WDE SAE VDD VSS | fall sequence, phase control, replica wordline, replica, delay line and SAE |
| hilrow_row_decoder | A0..3 RE WE CLKP RWL0..15 WWL0..15 VDD VSS | predecode and wordline drivers |
| hilrow_core | see section 3 | input latches, timing, decoder and 16 columns |

## 2. Results

The table below holds the figures of this revision beside those of the
last revision with the earlier delay line (one stack copy, restored only
while REPL was low) and of the real-number model. Both simulate the drawn
column, extracted, in every column position, with the timing block, row
decoder and input latches as schematics, since only the column is drawn.
Sign-off's table therefore calls the macro's rows "met on the schematic".
The cell margins come from one schematic cell in every run, and the cells
are unchanged, so their figures stand for both. Margins are over 200
fixed-seed mismatch samples at 0.9 V. The runs are named below the table.

| Figure | Specification | Earlier delay line | This revision | Model |
|---|---|---|---|---|
| Pattern errors, tt | 0 | 0 (K) | 0 (N8) | 0 (D3) |
| Pattern errors, ss_cold, ff_hot, sf_cold, fs_hot | 0 | 0, 0, 0, 0 (K) | 0, 0, 0, 0 (N8) | |
| Pattern errors at the seven other vertices of 0.9 to 1.3 V and -20 to 85 C, ss and ff | 0 (project check) | the bench stopped at ss, 0.9 V, 85 C (finding 26) | 0 at every vertex (C2, on the previous flip-flop, with .ic states at a relative tolerance of 1e-3, not rerun on this revision) | |
| Cycles from reset to lock, every corner run | at most 80 | 18 to 22 (K) | 18 at every corner (N8) and at the seven vertices (C2) | 18 at tt (D3) |
| Locked code, tt, ss_cold, ff_hot, sf_cold, fs_hot | 3 to 10 (project row) | 3, 3, 3, 3, 4 (K) | 3, 3, 3, 3, 3 (N8), and 3 at the seven vertices (C2) | 3 at tt (D3) |
| First passing code of the read-path bench, same order | 2 to 9 (project row) | 2, 2, 2, 2, 3 (K) | 2, 2, 2, 2, 2 (N8) | 2 at tt (N8) |
| First passing code, 10 mismatch samples at ss_cold | 2 to 9 (project row) | 2 to 3, word 8 at its drawn threshold (K) | 2 in all ten, with the 66 mV cell in word 8, 0 read errors at the locked code (N8) | |
| Zero-slack margin, slow cell, worst corner | at least 0 (project row) | 0.147 ns, ff_hot (K) | 0.144 ns, ff_hot (N8) | |
| Wrong bits of the reads at code 10 after two writes, ten idle cycles and a read at code 15, every corner | 0 (project row) | 8 at ss_cold after two writes (F2) | 0 at every corner (N8), and 0 in the fall-sequence bench at ss_cold and ff_hot (F3, previous flip-flop) | |
| Least level of the delay line's node at those reads | at least 0.98 VDD (project row) | 0.76 VDD at ss_cold (F2) | 0.9998 VDD, ss_cold (N8) | |
| Step spread, one sigma over the mean, ss_cold | at most 4% (plan) | 7.2%, the read current of the single stack copy (G) | 3.24%, 50 samples (G2), and 1.80 to 3.20% at the other corners and ss_cold_bcs (G3) | |
| Least step over codes 2 to 10 at ss_cold against the 66 mV cell's extra time | 0.9 x step x (1 - 3 x spread) at least that time (plan) | 0.592 against 0.452 ns, one run (R) | 0.675 against 0.480 ns (N8), so 0.548 ns against 0.480 ns | |
| Read access, tt, 1.2 V | model within 15% of the extracted figure | 1.556 ns (K) | 1.563 ns (N8) | 1.542 ns (N8), 1.3% below |
| Read access, ff_hot, 1.3 V | none | 1.111 ns (K) | 1.126 ns (N8) | |
| Read access, fs_hot, 0.9 V | at most 8 ns (extracted) | 3.338 ns (K) | 3.002 ns (N8) | |
| Read access, sf_cold, 0.9 V | at most 8 ns (extracted) | 3.972 ns (K) | 4.067 ns (N8) | |
| Read access, ss_cold, 0.9 V | at most 8 ns (extracted), 5.5 ns budget (plan) | 4.950 ns (K) | 5.045 ns (N8) | |
| Read access, ss, 1.2 V, 85 C (stretch) | under 4 ns | 2.054 ns, macro (K) | 2.049 ns, read-path bench (N8); 2.056 ns, macro on the previous flip-flop (C2) | |
| Slow-cell read errors after a lock at either end of 0.9 to 1.3 V and -20 to 85 C, every process corner | 0 (project row) | 0 (S, model) | 0 (S2, model) | |
| The same with 0.8 V in the range (stretch) | 0 | 256 wrong bits, at ss and fs at 0.8 V, -20 and 27 C (S, model) | 144 wrong bits, at ss and fs at 0.8 V, -20 C (S2, model) | |
| March C- errors, tt | 0 (project check) | 0 (T1, note "March C- test") | not rerun | |
| Average power, tt, 50 MHz | at most 200 uW | 160.0 uW (K) | 162.1 uW (N8) | |
| Hold margin, mean less 4 sigma, worst corner (ff_hot) | at least 60 mV | 293.2 mV (K) | 293.2 mV (N8) | |
| Write margin, mean less 4 sigma, worst corner (sf_cold) | at least 100 mV | 202.1 mV (K) | 202.1 mV (N8) | |
| Write margin, ss_cold, 0.8 V, mean and sigma (stretch) | at least 100 mV | 193.7 and 13.0 mV (K) | 193.7 and 13.0 mV (N8) | |
| Cell standby leakage with the bitline share, ff, 1.3 V, 85 C | at most 2 nA | 0.911 nA, all ones (K) | 0.911 nA, all ones (N8) | |
| Periphery standby leakage, ff, 1.3 V, 85 C | reported | 1.57 uA (K) | 1.52 uA (N8) | |
| Least fall-sequence step, ss_cold and ff_hot | none (budget 0.2 ns) | 0.573 and 0.269 ns (F2) | 0.573 and 0.270 ns (F3) | |
| Controller: routing violations, setup and hold slack at the slow and fast corners, 5% derate | 0, at least 0 | 0; 1.379 and 0.373 ns slow, 1.624 and 0.129 ns fast (CF1) | the same (N8) | |
| Column area, bitcell | cell at most 15 um2 (plan) | 484.24 um2, cell 21.96 um2 (K) | 484.24 um2, outline unchanged by the wider XPMB (N8) | |

The runs are the following.

| Run | What was run | Revision |
|---|---|---|
| N8 | `.ci/run` on a fresh clone with an empty HOME and the specification's folder beside it, with the guard-step run G4 beside it at the lowest priority: SIGNOFF PASS on both configurations in 66 minutes, 378.0 CPU minutes | 93fd3f7, which differs from this revision in a comment of the read-path deck and in documents |
| N7 | the same, beside the first points of a drift shmoo at the lowest priority, which were then stopped: SIGNOFF FAIL, since mismatch sample 1 at ss_cold stopped on a tiny timestep with the read-path deck at a relative tolerance of 1e-3; every macro row was met, 292.8 CPU minutes | 2e64f35 |
| N6 | the same with a 6.05 um delay unit, beside other runs, ended once the macro at sf_cold had locked code 2 (note "Flip-flop master lost to its keeper") | 760ee0a |
| FK | scratch copies of the read-path decks of runs G3 and N5 with the flip-flop or the delay unit changed in the netlist, not kept (note "Flip-flop master lost to its keeper") | 4d30c1a |
| N5 | `.ci/run` on a fresh clone with an empty HOME and the specification's folder beside it, on this machine with nothing else running: SIGNOFF PASS on both configurations in 50 minutes, 268.5 CPU minutes | 4d30c1a |
| N4 | the same beside the solver experiments of note "Macro bench stops at sf_cold", with the cells' states still set by .ic: SIGNOFF PASS, 314.8 CPU minutes | f3a71f7 |
| N3 | the same with the stack nodes of the delay line clamped, ended by hand once its macro run at sf_cold had stopped on a tiny timestep (note "Macro bench stops at sf_cold") | 04adf30 |
| N2 | the same without the clamps and at a relative tolerance of 1e-3, ended by hand once its macro run at sf_cold had stopped | bf88dff |
| D3 | `signoff sim` of the read-path bench without mismatch at every corner, at ss_cold_bcs and at ss, 1.2 V, 85 C, with the ten mismatch samples at ss_cold, and of the model bench at tt | e8848e1 |
| MS | `signoff sim signoff/hilrow.toml macro --corner ss_cold`, beside other runs | e8848e1 |
| G3 | `make guard-step` at ss_cold_bcs, sf_cold, fs_hot, ff_hot and tt, 50 samples each, summed up by hand with run G2's ss_cold (note "Guard-step sizing") | 4d30c1a |
| G2 | `make guard-step` at ss_cold, and at ss_cold_bcs until it was stopped after 16 samples | 2b22421 |
| F3, C2 | `make fall-sequence` and `make crossings` (notes "Fall-sequence bench runs" and "Corner crossings") | e8848e1 |
| FM2 | the model bench at tt on a copy with the delay-line fault's patch applied | e8848e1 |
| DL | a scratch deck of the delay line alone with ideal edges, 40 fixed-seed samples at ss_cold, not kept (note "Code 1 passing with a deep stack copy") | |
| N | `.ci/run` as in run N2, before the delay line was restored and matched | 449e29f |
| K | the same | 3d07116 |
| B | the same, before the column was drawn | 9140f70 |
| P | `signoff sim signoff/hilrow.toml model --corner tt` | 45bce3b |
| S2 | the steps of `make shmoo` run by hand, with the model bench's 60 points on 8 jobs instead of 3 | 4d30c1a |
| DC | `signoff sim signoff/hilrow.toml drift` on the parameters of run S2, the only bench input that changed after run N5 (the rest are documents, the pending list and the guard-step recipe): drift_lock 0, drift_errors 0, drift_errors_0v8 144 | 9eca925 |
| S | `make shmoo`, the model bench at 60 points of supply, temperature and process, and the model on them | 45bce3b |
| R | `signoff sim` of the read-path bench at ss_cold | 31e8228 |
| F, F2 | `make fall-sequence` (note "Fall-sequence bench runs") | 9140f70, 3d07116 |
| G | `make guard-step` (note "Guard-step sizing") | 9140f70 |
| C | `make crossings` (note "Corner crossings") | 9140f70 |
| Q | `signoff sim signoff/hilrow.toml leakage --corner tt,ss_cold,sf_cold,fs_hot` | 504a17a |
| FM | `signoff sim signoff/hilrow.toml model --corner tt` on a copy with the delay-line fault's patch applied | a336159 |
| T1, R2 | the transistor and model parts of `make march` (note "March C- test") | f5d4bf2, ad0abfc |
| L | `signoff sim` of the controller bench and reset test (note "Calibration controller") | 90fd5bf |
| IP1, CF1 | `make input-path` and `make flow` (note "Controller flow") | 1f980f9 |
| IP2 | `make input-path`, with the timing block instantiated (note "Controller flow") | ee05b19 |

Run N8 ends in SIGNOFF PASS on both configurations. The macro bench, the March C- deck and the
read-path deck run at a relative tolerance of 5e-4, because at the
sign-off default of 1e-3 the macro at sf_cold stopped on a tiny timestep
at the precharge after a fall of CLK (note "Macro bench stops at
sf_cold"), and one of CI's mismatch samples at ss_cold stopped at the
bench's clock buffer (run N7). Every cell, flip-flop and input latch of
the core benches starts through a switch that opens in the first
picosecond (note "Cells resolved together at the operating point").

The read access at ss_cold is 5.045 ns in run N8, within the
specification's 8 ns and the plan's budget of 5.5 ns for the extracted
column, against 4.95 ns with the earlier delay line. The matched delay
line's larger step and its deeper stack copy put the capturing edge later
(note "Guard-step sizing"). The slow cell of the read-path bench (66 mV
more threshold, 4 sigma or more of read current) reads right at the
locked code at every corner (run N8). With the flip-flop of run G3, whose
MB pull-up was 0.30 um, 4 of 50 mismatch samples with ss devices and bcs
passives read it wrong, because MB lagged M and the keeper pulled M back
(note "Flip-flop master lost to its keeper"). The pull-up is now 0.60 um,
which saved three of the four samples in scratch decks. In run G4 at ss_cold_bcs 43 of 50 samples ran and only sample 25 read it wrong, while seven runs were lost to time-outs beside CI (note "Guard-step sizing").

`.ci/run` printed 378.0 CPU minutes in run N8, against the budget of
180, and 268.5 in run N5 (revision 4d30c1a, nothing else running). In run
N8 the five macro runs took 257.4 minutes (54.4 at tt, 51.7 at ss_cold, 52.6 at ff_hot, 51.1 at sf_cold and 47.6 at fs_hot), with 73,000 to 85,000 Newton
iterations of about 30 ms each, and the five read-path runs, the ten
mismatch samples and the model bench 35.2, 43.5 and 8.9 minutes. The read-path runs cost about half as much again since their deck moved to 5e-4, and every figure of the run is inflated by the guard-step run beside it, which took the cores that CI left free, as sampled from each process
every 5 s. The budget is open (row ci_cpu_minutes, note "Macro bench
slower than its CPU budget").

The drift shmoo's parameters (`model/drift_parameters.txt`, run S2) were
taken on revision 4d30c1a, with the 0.30 um MB pull-up. They were not
taken again on this revision, so the drift rows judge the model on the
earlier flip-flop's timing. The shmoo's figures below are from that
flip-flop.

The datasheet (`doc/datasheet.rst`) gives every corner's figures. Rows
that are not met yet, and parts that are not built yet, are listed with
their reasons in `signoff/pending`.

## 3. Ports

The core `hilrow_core` has the ports below. The controller wraps the core
and adds the user port, `cal_done`, `cal_fail` and `cal_code[3:0]`.

| Port | Direction | Function |
|---|---|---|
| CLK | in | Clock, high phase is the access |
| REN, WEN | in | Read and write request. WEN has priority |
| A0..A3 | in | Word address |
| DIN0..DIN15 | in | Write data |
| DLY0..DLY3 | in | Sense-enable delay code, from the controller |
| DOUT0..DOUT15 | out | Read data, changes once after the rise of SAE and holds otherwise |
| VDD | supply | Periphery |
| VDDA | supply | Array, equal to VDD, a pin of its own for leakage tests |
| VSS | supply | Ground |

## 4. Timing

The inputs pass through latches that shut at the rising edge of CLK and open
again only after the fall sequence of the previous access has ended. The
wordlines, WDE, the SAE gate and the latches then follow the fall of CLK in
that order. Both precharges wait for the latches to open.

A read raises RWL and, from CLK itself, the replica wordline. The replica
trips, the delay line adds its code's steps, and SAE rises within the read
phase. Each column's flip-flop captures SENSE on that edge, so DOUT changes
once, shortly after SAE rises, and holds through writes and idle cycles.

Because precharge starts only when the request has passed the open latches,
REN, WEN, A, DIN and DLY must be valid at the fall of CLK before the access
(half a period of setup), for the user port too. They must be held for the
input latches' hold time after the rising edge. In the macro bench the
patterns change every request 0.12 ns after the rising edge, which tests
the hold time, and the address pass changes them after the fall of CLK,
which is later than the setup allows. The controller's flow holds its own
requests to this window. Its output delays bring them to the core by the
fall of CLK and keep them for the latches' measured hold time, and user
requests, which pass through its multiplexer, must be valid 2 ns before
the fall (note "Controller flow"). The datasheet (`doc/datasheet.rst`)
gives the timing at every corner.

| Parameter | Value |
|---|---|
| Clock | 50 MHz, 50% duty |
| Setup at the core pins | valid at the fall of CLK before the access |
| Setup at the user port | valid 2 ns before the fall of clk |
| Hold at the core pins | -0.22 ns at ff_hot, the worst corner (run IP1) |
| Hold at the user port | 0 ns |
| Read access | rising edge of CLK to DOUT, see section 2 |
| Reset | rst_n released at a rising edge of CLK |

## 5. Calibration

After reset the controller writes 0x5555 to word 0, 0xAAAA to words 1 and
2, and 0x5555 to word 3. It then reads the four words at DLY = 0, 1, 2 and
so on, four reads for each code, checks each result two edges after issuing
it, and locks the first code at which all four words read back, raised by
one guard step. If code 15 passes first, or no code passes, `cal_fail` is
set and DLY holds 15. `cal_done` rises on either outcome, at most 71 cycles
after reset. After `cal_done` the user port drives the core directly.

Every reset recalibrates and so overwrites words 0 to 3. rst_n must be
released at a rising edge of CLK, since a release in the low phase changes
the requests while the input latches are open. Codes 0 and 1 read wrong at
every corner, and the first passing code lies in 2 to 9, so the locked code
is 3 to 10. The step of the delay line is at least the extra read time of a
cell with 4 sigma less read current. That step is the margin of the 224
cells that calibration does not time, since it reads a 1, and so times the
bitline, in only 32 cells of words 0 to 3.

The delay line's node is charged whenever no read is in its high phase,
because its charge device and the drivers of its stack copy take their
gates from the replica wordline RWLR. A read at any code therefore starts
from a full node, whatever came before it. The read-path bench reads at
code 10 right after two writes, after ten idle cycles and right after a
read at code 15, and its rows ask for no wrong bit and the node at 0.98
VDD or more at each of those rising edges. A code whose delay ends after
the fall of CLK never ends, since the restore starts there, so its SAE
never rises and calibration counts it as failing. At ss_cold SAE rises
9.25 ns after CLK at code 10 (run D3), and each code adds about 0.75 ns.

The stack copy is three branches of two of the cell's own read stacks in
series, so it follows the cell's read current at 1.5 times its value with
six times the gate area, and its step spreads by 3.24% (one sigma) over
50 samples at ss_cold (run G2). Each unit is 5.75 um square, about 50
fF, sized so that 0.9 times the least step, less three sigma of its
spread, clears the extra SENSE time of the 66 mV cell at ss_cold, and the
step still clears it with the bcs capacitance (note "Guard-step
sizing").

The controller's own bench and reset test, which run it in Icarus around
the core model, and their results are described in note "Calibration
controller".

## 6. Layout

One column is drawn, as the specification asks: 16 cells, the precharge,
the read sense with its flip-flop, and the write driver. The script
`layout/hilrow_column.tcl` places the kit's devices through Magic's device
generator, one instance a schematic device, and wires them by hand under
ordinary logic rules. The bitcell is drawn once and placed 16 times,
mirrored in pairs, so that each VSS rail with its substrate ties and each
VDDA rail with its well ties serves two cells. The periphery sits below the
array, and the bitlines pass from it to the array's Metal4 lines through a
short junction.

![Drawn column](doc/hilrow_column.png)

The picture shows the column turned a quarter turn, array on the left and
periphery on the right (`make layout-png`).

The cell's devices stand in one row with their gates along the bitline,
read stack at the left end. Wordlines run in Metal3, bitlines in Metal4,
and Q and QB cross in Metal2. The sizes below are those of the drawn
layout (run K, in its `signoff run signoff/column.toml`).

| Item | Size | Plan |
|---|---|---|
| Bitcell | 10.12 x 2.17 um, 21.96 um2 | at most 15 um2 |
| Periphery | 6.0 x 11.13 um, in a 10.12 um column | none |
| Column | 10.12 x 47.85 um, 484.24 um2 | none |

The cell misses the plan's 15 um2 by 46%. Every generator device carries
its own diffusion and contacts, and the pull-ups' well needs 0.31 um to
the N+ diffusion on each side, so the row of eight devices is 10 um long.

The column is checked in Magic (`make drc`, full rules, zero errors) and in
KLayout with the kit's deck, and netgen matches it to `cells/hilrow_column.sp`.
The project's own script (`make rules`) measures LU.b and the wide-metal
spacing. Extraction is capacitance only. The extracted wiring of the
bitlines is given below (run K, at tt).

| Net | Wiring |
|---|---|
| RBL | 14.8 fF |
| WBL | 14.1 fF |
| WBLB | 16.1 fF |
| SENSE | 3.0 fF |

The macro, leakage, read-path and fall-sequence benches simulate the
extracted column in every column position. The leakage and read-path
benches name devices inside the cells, so they run through
`benches/run_deck.tcl`, which finds each such device in the extracted
netlist by its gate and diffusion nets. The read-path bench's loads of the
other 15 columns carry 15 times the column's extracted wordline and
control wiring.

## 7. Set-up and verification

Hilrow needs ngspice 45, Verilator, Icarus Verilog, Yosys with `read_slang`,
OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Tcl 8.6 with
tcllib, Magic, Netgen, KLayout with its Python module in
`$PYTHON_EXE`, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the
sign-off command that judges the design against its specification.
Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that all that failed is on the pending list. The
project expects the folder of its specification, `../shared`, beside the
checkout, and `signoff lock` compares the locked corners and rows in
`signoff/hilrow.limits.toml` with it. The drawn column is judged apart, by
`signoff/column.toml`, whose bench `benches/column.sp` writes and reads
words 0 and 15 through the column's own periphery at the five corners.

The make targets are listed below with their time on this machine (8
cores, one core a simulation).

| Command | Does | Time | Results |
|---|---|---|---|
| `make` | builds the controller and bench driver for d_cosim and runs the macro bench at the typical corner, printing its figures and, every 10 cycles, its progress | about 42 minutes, from the macro run at tt of run N5 beside the four other macro runs, and 54 CPU minutes in run N8 beside other runs (not timed as a make run) | `build/macro/` |
| `make test` | draws the column and runs Magic's DRC and the project's rule script on it, then the controller, cosim, march, measurement and rule-script tests, then `signoff run` on each configuration in `signoff/` | 66 minutes on 8 cores and 378.0 CPU minutes beside a guard-step run (run N8), and 50 minutes and 268.5 CPU minutes with nothing else running on revision 4d30c1a (run N5) | `build/signoff/hilrow/`, `build/signoff/column/` |
| `make march` | runs March C- on the controller and core model in Icarus, on the parameters that `make model` wrote at tt (or `MODEL_PARAMETERS=FILE`), then on the transistor macro at tt, printing its progress every 30 seconds; fails unless both runs end with `march_errors = 0` (note "March C- test") | under a second for the model, 44 minutes and 43.9 CPU minutes for the macro (run T1, beside other runs) | `build/march_model/run.log`, `build/march/` |
| `make model` | runs the model bench at tt: the read-path deck over all 16 codes on the extracted column, then the controller and pattern driver on the model timed by it, printing the model's parameters, locked code and read access | about 3 minutes, one core (run P) | `build/model/spec/model/tt/` |
| `make shmoo` | runs the model bench at 60 points (0.8, 0.9, 1.1 and 1.3 V, -20, 27 and 85 C, five process corners), records their parameters in `model/drift_parameters.txt`, then runs `make shmoo-run shmoo-png` | 45 minutes for the 60 model bench runs on 8 jobs (run S2, its steps run by hand), 27 minutes on 6 cores in run S, then under 20 seconds | `build/shmoo/`, `model/drift_parameters.txt` |
| `make shmoo-run` | locks the model at every point of each process corner and reads the slow word at every other point, on the recorded parameters, and prints the drift figures | under a second (run S) | `build/drift/shmoo.csv` |
| `make shmoo-png` | draws the shmoo for the datasheet, with matplotlib installed into `build/venv` on first use | 13 seconds with the installation, in the first shmoo before run S | `doc/drift_shmoo.png` |
| `make fall-sequence` | runs the fall-sequence bench at ss_cold and ff_hot | 22 minutes beside other runs (run F3) | `build/fall_sequence/` |
| `make input-path` | runs the input path bench at ss_cold, ff_hot and tt, whose hold and fall figures set the controller's output delays | 11.5 minutes on 2 cores, 17.4 CPU minutes (run IP2) | `build/input_path/` |
| `make flow` | runs the controller through the stock OpenROAD flow from scratch, times it at the slow and fast corners, and prints its routing violations, slacks, area and cell count | 67 seconds on 2 threads, 1.3 CPU minutes (run CF1) | `build/flow/` |
| `make guard-step` | runs the read-path bench with 50 mismatch samples, without the restore reads, at every corner and at ss_cold_bcs, printing the count of finished runs every minute, sums them up, and fails unless the guard holds (note "Guard-step sizing") | about 105 minutes for the 255 runs of ss_cold_bcs, sf_cold, fs_hot, ff_hot and tt on 8 jobs (run G3), and about 75 minutes for the 51 runs at ss_cold on 4 jobs beside other runs (run G2) | `build/guard_step/summary.txt` |
| `make crossings` | runs the butterfly, write-margin, read-path and fall-sequence benches at the corner crossings of `benches/crossings.toml`, and the macro bench at its seven vertices of the range, printing each macro run's last cycle every minute (note "Corner crossings") | about 100 minutes beside the guard step, the seven macro runs taking 45 to 70 minutes each side by side (run C2) | `build/crossings/spec/table.md` |
| `make layout` | runs `layout/hilrow_column.tcl` in Magic, which draws the column and writes its GDS and .mag | 1.1 seconds | `build/layout/hilrow_column.gds`, `.mag` |
| `make drc` | runs Magic's full rules (`drc(full)`) on the flattened column, prints the errors of each rule and their total, and fails on any error | 1.5 seconds | `build/drc/magic_drc.txt` |
| `make rules` | measures LU.b and the wide-metal spacing on the column with `layout/kit_rules.tcl` | 0.9 seconds | printed |
| `make layout-png` | draws the column's GDS with the kit's KLayout layer colours into an 800-pixel-wide picture | 0.3 seconds | `doc/hilrow_column.png` |

`.ci/run` installs the Debian packages that the build uses, runs
`make test`, and prints the CPU minutes that the test used.

## 8. Files

| Folder | Contents |
|---|---|
| `cells/` | SPICE subcircuits, one block a file |
| `rtl/` | the controller |
| `flow/` | the controller's OpenROAD flow settings, constraints and driver |
| `benches/` | ngspice decks and the macro netlist that the macro and march decks share, the bench driver for the macro pattern and March C-, the host that joins it to the controller, the d_cosim top built on the host, the model's March C- testbench, the macro measurement, and the controller's bench and reset test in Icarus with their runners |
| `model/` | the core's real-number model, its testbenches and their shared harness, the drift shmoo and its recorded parameters |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `layout/` | the column's Magic script, Magic DRC, the project's LU.b and wide-metal script, and the layout picture |
| `tests/` | logic and measurement tests, test cases and planted faults |
| `doc/` | design review findings and design notes, the controller's among them |
