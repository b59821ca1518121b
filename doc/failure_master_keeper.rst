===================================
Flip-flop master lost to its keeper
===================================

In run G3 (``make guard-step`` on revision 4d30c1a), 4 of the 50
mismatch samples at ss_cold_bcs (samples 4, 25, 36 and 37) read word 8,
the 66 mV slow cell, wrong at their locked code 3. Every other word read
right, and every sample's least step cleared the nominal slow cell's
extra SENSE time.

Cause
  A copy of sample 4's deck that saves the flip-flop's nodes shows the
  master closing on the right value and then losing it. When SAE_B fell
  and shut the master, M had fallen to 0.18 V and SN was fully low, but
  MB had only reached 0.04 to 0.09 V. The keeper's inverter was still
  driven by the old MB, so its output MF stayed at 0.7 to 0.8 V and pulled
  M back up through the keeper's pass gate, which SAE had opened. M then
  rose to 0.88 V and MB crossed half supply 10.5 ns after the wordline,
  on the wrong side. In the neighbouring words, whose SENSE came 0.46 ns
  earlier, M was at 0 V and MB above 0.79 V when the master shut.

  MB is pulled up by a 0.30 um PMOS that drives the master's output
  buffer as well as the keeper, and at ss, 0.9 V, -20 C it needed about
  0.4 ns to follow M. That time comes after the slow cell's extra SENSE
  time and is not counted by the capture margin (SAE less SENSE), so the
  guard step has to cover both. In samples 25 and 37 the slow cell
  carried its own mismatch on top of the 66 mV, and the step left only
  0.026 and 0.043 ns over its extra SENSE time.

Fix
  XPMB is 0.60 um wide, in the schematic and in the drawn column, so MB
  follows M before the keeper takes over. Copies of the four samples'
  decks with the extracted netlist patched to the wider XPMB read right
  in samples 4, 36 and 37 (MB crossed half supply 2.7 to 2.9 ns after the
  wordline), and sample 25 still read wrong. A wider NMOS in the SENSE
  inverter (XNI 0.30 um), a weaker keeper (XPKI 0.60 um long) or a 0.90
  um XPMB did not save sample 25, and widening XNMB with XPMB slowed MB's
  own rise.

  A delay unit of 6.05 um square instead of 5.75 um (55 fF, every step
  about 10% longer) saved sample 25 as well, with a capture margin of
  0.547 ns, and the nominal read-path runs at every corner and the model
  bench's deck at tt still first passed at code 2 and locked code 3. In
  the macro bench at sf_cold, however, calibration then found code 1
  passing and locked code 2, outside the range of 3 to 10 (run N6,
  ``.ci/run`` on revision 760ee0a, stopped once the sf_cold macro had
  ended, with 0 pattern errors in 14 cycles to lock). Its read access at
  ss_cold was 5.324 ns against 5.045 ns before. The unit is therefore
  5.75 um again, and sample 25 stays a failing case of the guard step.

Runs
  The decks are copies of the read-path runs of G3 at ss_cold_bcs and of
  the nominal runs of N5, with only the named devices changed, and are
  not kept in the project. The guard step on the wider XPMB is run G4
  (note "Guard-step sizing").
