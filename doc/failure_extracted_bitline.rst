======================================
Guard step short on the drawn bitline
======================================

Once the column was drawn, the read-path bench's slow cell in word 8 read
wrong at the locked code at ss_cold. Its zero-slack margin was -0.065 ns
and the locked-errors row counted one error. Every other corner passed.

Cause
  The extracted read bitline carries 14.8 fF of wiring, where the schematic
  estimate was 9.6 fF. The bitline runs 16 cells of 2.17 um on Metal4, and
  each cell adds a via stack with Metal2 and Metal3 pads, which the
  estimate had left out. The extra time of a cell with 4 sigma less read
  current grows with the bitline's load, and at ss_cold it rose from 0.34
  to 0.54 ns. The delay line's least step there stayed at 0.41 ns.

Fix
  The delay line's unit capacitor was raised from 21.7 fF (3.8 um square)
  to 31.7 fF (4.6 um square). Its switches were widened in proportion, so
  the step keeps its time constant, and its precharge device went from
  1.2 to 1.5 um. On the extracted column, the read-path bench now gives a
  least step of 0.592 ns at ss_cold against 0.452 ns of extra time, a
  zero-slack margin of 0.180 ns. The first passing code is 2 at tt, ss_cold,
  ff_hot and sf_cold and 3 at fs_hot, and 2 to 3 in the ten mismatch
  samples at ss_cold.

Attempts
  A precharge device of 1.8 um stopped the ss_cold macro run on a tiny
  timestep at 66 ns (trouble at node clk_core). Units of 4.5 um with that
  device stopped it at 847 ns. The 1.2 and 1.5 um devices with 4.6 um
  units both ran that macro through, and 1.5 um was kept.

Runs
  ``signoff sim signoff/hilrow.toml read_path`` at the five corners before
  and after the fix. The first runs put the schematic column in the bench
  with the extracted wiring on its bitlines; the later ones run the bench
  on the extracted column (``benches/run_deck.tcl``). The ss_cold macro
  runs were copies of the run folder with only the delay line changed.
  The replica's bitline keeps its schematic estimate of 9.6 fF. A heavier
  replica would delay code 0 and so lower the first passing code, which is
  at its lower limit of 2 already. That change was not simulated.
