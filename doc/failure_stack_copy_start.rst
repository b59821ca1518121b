======================================
Code 1 passing with a deep stack copy
======================================

The first matched delay line built each device of its read stack copy as
three of the cell's devices in series and three in parallel, with a unit
of 4.9 um square. In `signoff sim` runs of the read-path bench on that
first cut, code 1 read right at sf_cold (first passing code 1, against
2 to 9), and at ff_hot code 1 failed by only 0.035 ns.

Cause
  The copy's access devices stand three in series. While REPL is high and
  RWLR low in the low phase, X charges the nodes between them to about
  VDD less a threshold, and nothing discharges these nodes before the next
  read. When REPL rises, the upper devices start with little gate drive
  and the discharge of X begins about 0.19 ns late at ss_cold, in a
  delay-line deck with ideal edges. Together with the larger unit, SAE at
  code 0 moved from 2.04 to 2.30 ns after CLK at ss_cold. At sf_cold, where
  the fast PMOS devices speed the cell's read more than the delay line's
  steps, SAE at code 1 (2.270 ns) then fell just before the latest nominal
  cell was ready (2.293 ns). Putting the drivers above the access devices
  did not help, because X then shares its charge with the driver nodes.

Fix
  Each branch holds two of the cell's stacks in series, with three
  branches in parallel. The copy carries 1.5 times a stack's current, the
  unit grows to 5.75 um square with the switches scaled by the same 1.5,
  and the restore device to 2.2 um. In the delay-line deck with 40
  fixed-seed samples at ss_cold the step spreads by 3.6% (one sigma),
  against 4.0% for two in series and two in parallel and 7.7% for a single
  copy, and the start of the discharge is 0.12 ns earlier than with three
  in series. The read-path figures of this cut at every corner are in note
  "Guard-step sizing".
