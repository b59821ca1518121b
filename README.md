# Hilrow

Hilrow is a 16-word by 16-bit synchronous 8T SRAM macro on IHP SG13G2 for
scratchpad and register storage of a low-voltage processor. Each cell has a
two-transistor read stack on its own read bitline, so a read never disturbs
the stored node and the cell is sized for write and retention alone. The
sense enable is timed by a replica read bitline and a 4-bit current-starved
delay line, whose code the macro's controller calibrates after reset.

## 1. Block diagram

```
 user port --> hilrow_controller --> input latches --> hilrow_row_decoder --> RWL[15:0], WWL[15:0]
  (SystemVerilog)  DLY[3:0], A, DIN,    (open after the      (sg13g2 cells)             |
                   REN, WEN             fall sequence)                                  v
 CLK ------------------------------> phase control --> 16 x hilrow_column -----------> DOUT[15:0]
                                       | PCH_B PARK       16 cells, precharge, read sense,
                                       | WPCH_B WDE       sense latch, write driver
                                       v
                               hilrow_replica --> hilrow_delay_line --> SAE pulse
```

One word is one row, so every write drives all 16 columns. CLK high is the
access phase and CLK low the precharge phase. Bitlines are charged only in
the low phase before the access that needs them, and are otherwise parked
(RBL at VSS) or released (WBL, WBLB).

## 2. Results

The table below holds the figures of this revision. Every figure is from
the schematic with estimated wire loads. No column is drawn yet, so no
figure is extracted, and the model is not built yet. Run A is `.ci/run`,
which ends in `signoff run signoff/hilrow.toml`, on a fresh clone of
revision 866bcf3 with an empty HOME. That revision differs from this one
only in this read-me. Margins are over 200 fixed-seed
mismatch samples at 0.9 V.

| Figure | Specification | Value | Source | Run |
|---|---|---|---|---|
| Pattern errors, tt | 0 | 0 | schematic | A |
| Pattern errors, ss_cold, ff_hot, fs_hot, sf_cold | 0 | 0, 0, 0, 0 | schematic | A |
| Pattern errors, ss_cold, requests at the fall of CLK | 0 (project row) | 0 | schematic | A |
| Cycles from reset to lock, every corner run | at most 80 | 10 | schematic | A |
| Locked code, every corner run | none | 1 | schematic | A |
| Read access, tt, 1.2 V | none | 1.340 ns | schematic | A |
| Read access, fs_hot, 0.9 V | at most 8 ns (extracted) | 2.733 ns | schematic | A |
| Read access, sf_cold, 0.9 V | at most 8 ns (extracted) | 3.136 ns | schematic | A |
| Read access, ss_cold, 0.9 V | at most 8 ns (extracted) | 4.588 ns | schematic | A |
| Read access, ss_cold, 1.2 V, 85 C (stretch) | under 4 ns | 1.718 ns | schematic | A |
| Average power, tt, 50 MHz | at most 200 uW | 129.1 uW | schematic | A |
| Hold margin, mean less 4 sigma, worst corner (ff_hot) | at least 60 mV | 293.2 mV | schematic | A |
| Write margin, mean less 4 sigma, worst corner (sf_cold) | at least 100 mV | 201.9 mV | schematic | A |
| Write margin, ss_cold, 0.8 V (stretch) | at least 100 mV | not measured: sample 199 of 200 stops on a tiny timestep | schematic | A |
| Cell standby leakage, ff, 1.3 V, 85 C | at most 2 nA | 0.778 nA | schematic | A |
| Periphery standby leakage, ff, 1.3 V, 85 C | reported | 1.47 uA | schematic | A |
| Least fall-sequence step, ss_cold and ff_hot | none (budget 0.2 ns) | 0.604 and 0.276 ns | schematic | `make fall-sequence`, run before the input delay cells were added (see Fall-sequence bench runs) |

The macro deck runs at a relative tolerance of 1e-3 with a 100 pA current
tolerance and KLU (see the timestep and CPU-time notes in `doc/`). At
ss_cold this reads 4% later than a run at 1e-4 (4.416 ns, a `signoff sim`
run of the previous deck), so the table's read access is on the slow
side. In run A the seven macro runs ran side by side, one core each. The
typical run took 25 minutes (1,487 s from deck to data file) for about 80
cycles, with 60,036 transient iterations, about 750 for each cycle. The
longest, at ss_cold, took 25 minutes (1,521 s) and 61,513 iterations. The plan's budget is 45 minutes a run, and the sign-off
limit 90. The whole of run A took 38 minutes on this machine's 8 cores.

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
| DOUT0..DOUT15 | out | Read data, changes only during SAE and holds otherwise |
| VDD | supply | Periphery |
| VDDA | supply | Array, equal to VDD, a pin of its own for leakage tests |
| VSS | supply | Ground |

## 4. Timing

The inputs pass through latches that shut at the rising edge of CLK and open
again only after the fall sequence of the previous access has ended. The
wordlines, the replica wordline, WDE, the SAE gate and the latches then
follow the fall of CLK in that order, each at least 0.2 ns after the last.
Both precharges wait for the latches to open.

Because precharge starts only when the request has passed the open latches,
REN, WEN, A, DIN and DLY must be valid at the fall of CLK before the access
(half a period of setup), for the user port too. They must be held for the
input latches' hold time after the rising edge. The row
function_late_request runs the macro bench at ss_cold with every request
and data bit reaching the core pins with the fall of CLK, and reads the
whole pattern without error (run A). The controller's maximum output delay,
which must keep its own requests within this, waits for its flow.

| Parameter | Value |
|---|---|
| Clock | 50 MHz, 50% duty |
| Setup of requests and data | valid at the fall of CLK before the access |
| Read access | rising edge of CLK to DOUT, see section 2 |

## 5. Calibration

After reset the controller writes 0x5555 to word 0, 0xAAAA to words 1 and
2, and 0x5555 to word 3. It then reads the four words at DLY = 0, 1, 2 and
so on, four reads for each code, checks each result two edges after issuing
it, and locks the first code at which all four words read back, raised by
one guard step. If code 15 passes first, or no code passes, `cal_fail` is
set and DLY holds 15. `cal_done` rises on either outcome, at most 71 cycles
after reset. After `cal_done` the user port drives the core directly.

## 6. Set-up and verification

Hilrow needs ngspice 45, Verilator, Icarus Verilog, Yosys with `read_slang`,
Tcl 8.6 with tcllib, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`,
the sign-off command that judges the design against its specification.
Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that all that failed is on the pending list.

| Command | Does |
|---|---|
| `make` | builds the controller and bench driver for d_cosim and runs the macro bench at the typical corner, printing its figures |
| `make test` | runs the controller, cosim and measurement tests, then `signoff run` on each configuration in `signoff/` |
| `make fall-sequence` | runs the fall-sequence bench at ss_cold and ff_hot |

`.ci/run` installs the Debian packages that the build uses and runs
`make test`.

## 7. Files

| Folder | Contents |
|---|---|
| `cells/` | SPICE subcircuits, one block a file |
| `rtl/` | the controller |
| `benches/` | ngspice decks, the cosim bench driver and the macro measurement |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | logic and measurement tests, test cases and planted faults |
| `doc/` | design review findings and design notes |
