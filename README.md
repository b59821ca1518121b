# Hilrow

Hilrow is a 16-word by 16-bit synchronous 8T SRAM macro on IHP SG13G2 for
scratchpad and register storage of a low-voltage processor. Each cell has a
two-transistor read stack on its own read bitline, so a read never disturbs
the stored node and the cell is sized for write and retention alone. The
sense enable is timed by a replica read bitline and a 4-bit delay line that
is itself a small bitline, discharged by a copy of the cell's read stack.
The macro's controller calibrates the delay code after reset.

## 1. Block diagram

```
 user port --> hilrow_controller --> input latches --> hilrow_row_decoder --> RWL[15:0], WWL[15:0]
  (SystemVerilog)  DLY[3:0], A, DIN,    (open after the      (sg13g2 cells)             |
                   REN, WEN             fall sequence)                                  v
 CLK ------------> hilrow_sense_timing ---------------> 16 x hilrow_column -----------> DOUT[15:0]
                   fall sequence, phase control,        16 cells, precharge, read sense,
                   hilrow_replica, hilrow_delay_line,   sense flip-flop, write driver
                   SAE generator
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
| hilrow_delay_line | IN DLY0..3 OUT VDD VSS | read-stack copy discharging 0 to 15 MIM units |
| hilrow_sense_timing | CLK REN_L WEN_L DLY0..3 CLKP LOPEN RD PCH_B PARK WPCH_B WDE SAE VDD VSS | fall sequence, phase control, replica wordline, replica, delay line and SAE |
| hilrow_row_decoder | A0..3 RE WE CLKP RWL0..15 WWL0..15 VDD VSS | predecode and wordline drivers |
| hilrow_core | see section 3 | input latches, timing, decoder and 16 columns |

## 2. Results

The table below holds the figures of this revision. The macro, leakage and
read-path benches simulate the extracted column in every column position,
with the timing block, row decoder and input latches as schematics, since
only the column is drawn. Sign-off's table therefore calls the macro's
rows "met on the schematic". The cell benches (hold and write margin) run
on the schematic cell. The model is not built yet. Run K is `.ci/run`,
which ends in `signoff run` on `signoff/column.toml` and
`signoff/hilrow.toml`, on a fresh clone of revision 3d07116 with an empty
HOME and the specification's folder beside it. This revision differs from
it in documents and in the fall-sequence bench's read check. An earlier
`.ci/run` on revision 31e8228, before the tests' scratch folder and the
leakage state test's shorter run, gave the same table. Run F2 is `make
fall-sequence` on revision 3d07116 (note "Fall-sequence bench runs"), run
C `make crossings` (note "Corner crossings") and run G `make guard-step`
(note "Guard-step sizing"), the last two on revision 9140f70, before the
column was drawn. Run T1 is the transistor part of `make march` on
revision f5d4bf2 (note "March C- test"). Margins are over 200 fixed-seed mismatch samples at
0.9 V.

| Figure | Specification | Value | Source | Run |
|---|---|---|---|---|
| Pattern errors, tt | 0 | 0 | extracted column | K |
| Pattern errors, ss_cold, ff_hot, sf_cold, fs_hot | 0 | 0, 0, 0, 0 | extracted column | K |
| Cycles from reset to lock, every corner run | at most 80 | 18 to 22 | extracted column | K |
| Locked code, tt, ss_cold, ff_hot, sf_cold, fs_hot | 3 to 10 (project row) | 3, 3, 3, 3, 4 | extracted column | K |
| First passing code of the read-path bench, same order | 2 to 9 (project row) | 2, 2, 2, 2, 3 | extracted column | K |
| First passing code, 10 mismatch samples at ss_cold | 2 to 9 (project row) | 2 to 3 | extracted column | K |
| Zero-slack margin, slow cell, worst corner (ff_hot) | at least 0 (project row) | 0.147 ns | extracted column | K |
| Read errors at the locked code, slow cell, every corner | 0 (project row) | 0 | extracted column | K |
| Least delay step at ss_cold against the slow cell's extra time | the step at least a 4-sigma cell's extra time (plan) | 0.592 against 0.452 ns, one run; 50 samples not run since the unit changed | extracted column | `signoff sim` of the read-path bench on revision 31e8228 |
| Read access, tt, 1.2 V | none | 1.556 ns | extracted column | K |
| Read access, ff_hot, 1.3 V | none | 1.111 ns | extracted column | K |
| Read access, fs_hot, 0.9 V | at most 8 ns (extracted) | 3.338 ns | extracted column | K |
| Read access, sf_cold, 0.9 V | at most 8 ns (extracted) | 3.972 ns | extracted column | K |
| Read access, ss_cold, 0.9 V | at most 8 ns (extracted) | 4.950 ns | extracted column | K |
| Read access, ss_cold, 1.2 V, 85 C (stretch) | under 4 ns | 2.054 ns | extracted column | K |
| Average power, tt, 50 MHz | at most 200 uW | 160.0 uW | extracted column | K |
| Hold margin, mean less 4 sigma, worst corner (ff_hot) | at least 60 mV | 293.2 mV | schematic | K |
| Write margin, mean less 4 sigma, worst corner (sf_cold) | at least 100 mV | 202.1 mV | schematic | K |
| Write margin, ss_cold, 0.8 V, mean and sigma (stretch) | at least 100 mV | 193.7 and 13.0 mV | schematic | K |
| Cell standby leakage with the bitline share, ff, 1.3 V, 85 C | at most 2 nA | 0.911 nA (all ones) | extracted column | K |
| Periphery standby leakage, ff, 1.3 V, 85 C | reported | 1.57 uA | extracted column | K |
| Least fall-sequence step, ss_cold and ff_hot | none (budget 0.2 ns) | 0.573 and 0.269 ns | extracted column | F2 |
| March C- errors, tt | 0 (project check) | 0 | extracted column | T1 (note "March C- test") |
| Wrong bits, fall-sequence read at code 10 right after two writes, ss_cold and ff_hot | 0 (project check, open) | 8 (read from its DOUT values) and 0 | extracted column | F2 |
| Column area, bitcell | cell at most 15 um2 (plan) | 484.24 um2, cell 21.96 um2 | layout | K |

The read access at ss_cold is 4.95 ns, within the specification's 8 ns but
over the plan's budget of 4.5 ns. It was 4.20 ns on the schematic column
(run B, revision 9140f70). The drawn bitline is heavier than its estimate,
and the larger delay unit that it needs puts the capturing edge later
(note "Guard step short on the drawn bitline"). The slow cell of the
read-path bench (66 mV more threshold, 4 sigma or more of read current)
reads right at the locked code at every corner, and the read-path bench's
first passing code plus one equals the macro's locked code at every
corner. In run K the six macro runs ran side by side, one core each, and
took 23 to 25 minutes each from deck to log, for 97 to 101 cycles at
61,653 to 67,015 transient iterations; no run came near the 45-minute
mark. Run K took 32 minutes on this machine's 8 cores, beside one
fall-sequence diagnosis run, and `.ci/run` printed 192.2 CPU minutes. The
run on 31e8228 printed 198.4 while other runs of this work shared the
machine.

Rows that are not met yet, and parts that are not built yet, are listed
with their reasons in `signoff/pending`.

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
which is later than the setup allows. The controller's maximum output
delay, which must keep its own requests within this, waits for its flow.

| Parameter | Value |
|---|---|
| Clock | 50 MHz, 50% duty |
| Setup of requests and data | valid at the fall of CLK before the access |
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
Tcl 8.6 with tcllib, Magic, Netgen, KLayout with its Python module in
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
| `make` | builds the controller and bench driver for d_cosim and runs the macro bench at the typical corner, printing its figures and, every 10 cycles, its progress | about 25 minutes, from the macro runs of run K (not timed as a make run). `--corner tt` also runs the stretch row's case at 1.2 V and 85 C, side by side | `build/macro/` |
| `make test` | draws the column and runs Magic's DRC and the project's rule script on it, then the controller, cosim, march, measurement and rule-script tests, then `signoff run` on each configuration in `signoff/` | 32 minutes on 8 cores, 192.2 CPU minutes (run K) | `build/signoff/hilrow/`, `build/signoff/column/` |
| `make march` | runs March C- on the controller and core model in Icarus, on the parameters that `make model` wrote at tt (or `MODEL_PARAMETERS=FILE`), then on the transistor macro at tt, printing its progress every 30 seconds; fails unless both runs end with `march_errors = 0` (note "March C- test") | under a second for the model, 44 minutes and 43.9 CPU minutes for the macro (run T1, beside other runs) | `build/march_model/run.log`, `build/march/` |
| `make fall-sequence` | runs the fall-sequence bench at ss_cold and ff_hot | 26 minutes, 28.5 CPU minutes (run F2, beside other runs) | `build/fall_sequence/` |
| `make guard-step` | runs the read-path bench with 50 mismatch samples at every corner and sums them up | 127 minutes on 8 cores beside other runs, 430 CPU minutes (run G, before the column was drawn; not run since) | `build/guard_step/summary.txt` |
| `make crossings` | runs the butterfly, write-margin, read-path and fall-sequence benches at the corner crossings of `benches/crossings.toml` | 30 minutes beside other runs, whose load sent the two slow fall-sequence runs past their time-out (run C, before the column was drawn; not run since) | `build/crossings/spec/table.md` |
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
| `benches/` | ngspice decks and the macro netlist that the macro and march decks share, the cosim bench drivers (the macro pattern and March C-) with their d_cosim tops, the model's March C- testbench, and the macro measurement |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `layout/` | the column's Magic script, Magic DRC, the project's LU.b and wide-metal script, and the layout picture |
| `tests/` | logic and measurement tests, test cases and planted faults |
| `doc/` | design review findings and design notes |
