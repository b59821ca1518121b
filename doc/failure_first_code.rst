==================================
First passing code below budget
==================================

The macro bench locked code 1 at every corner run (tt, ss_cold, ff_hot,
sf_cold, fs_hot and ss_cold at 1.2 V), so the first passing code was 0,
against a budget of 2 to 9 at every corner. The read carried about 2 ns of
dead time at ss_cold.

Cause
  The fixed path from the replica's trip to the capturing SAE edge was
  longer than the replica's lead over a column. At ss_cold on revision
  513988e the replica led the column's SENSE by about 1.1 ns, while the
  delay line at code 0 (1.07 ns), the squaring gates and SAE buffer
  (1.1 ns) and the pulse that ended in the capture (0.6 ns) took 2.8 ns.
  The delay step was about 0.18 ns.

Fix
  The sense timing was rebuilt as one block, ``hilrow_sense_timing``.

  - The replica wordline is gated from CLK itself, four gate stages ahead
    of the read wordlines, and the replica has six active stacks of 16.
  - The delay line is a small bitline. A copy of the cell's read stack
    discharges its node, and each code bit switches 1, 2, 4 or 8 MIM units
    of 21.7 fF onto it through PMOS switches scaled with their capacitors,
    so the step follows the bitline's current.
  - The column's sense flip-flop captures on the rising edge of SAE, which
    rises through a NAND gate and a buffer from the delay line.

  In the read-path bench the first passing code is now 3 at tt, ss_cold
  and fs_hot and 2 at ff_hot and sf_cold (``signoff sim`` runs of the
  read-path bench on this revision), and the macro's locked codes are in
  the README.

Attempts
  A delay line whose starving stacks grew in length with the code kept a
  code-0 delay of about 1 ns at ss_cold. With 9.8 fF units and narrow
  switches (0.3 to 1.6 um) the first passing code was 7 at ss_cold and
  fs_hot and 5 at sf_cold, but the step at ss_cold was 0.12 to 0.19 ns,
  under the 0.34 ns of extra SENSE time of a cell with 4 sigma less read
  current. The 21.7 fF unit with binary switch widths gives steps of 0.35
  to 0.5 ns there and puts the first pass at 2 or 3.
