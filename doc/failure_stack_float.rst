=====================================
Floating stack nodes stop the macro
=====================================

In run N2 (``.ci/run`` on revision bf88dff) the macro bench at sf_cold
stopped on "Timestep too small" 885 ns into its run, in its 45th cycle,
5 ns after a fall of CLK, with the cause unrecorded. The other four
corners and the seven vertices of run C2 ran through on the same cells.

Cause
  The stack copy of the restored delay line has nodes between devices
  that share a gate: between the two access devices of each branch (gate
  REPL), between the two drivers (gate RWLR), and the node S0 between the
  access and driver halves. While those devices are off the nodes float.
  REPL falls when the replica's bitline is precharged in the low phase,
  and RWLR at the fall of CLK, and each fall couples its floating nodes
  below ground through the gate overlaps in one step. That is the pattern
  of the earlier stops (note "Transient stops on a tiny timestep"), and
  the stop came at the point of the low phase where REPL falls. The deck
  was not rerun with more probes, so this cause is inferred from the
  timing and the earlier stops, not seen in the waveforms.

Fix
  Each inner node is clamped to VSS by a minimum NMOS while its gate
  signal is low: the access nodes and S0 by the inverse of REPL, the
  driver nodes by the inverse of RWLR. No node of the stack floats, and
  every read starts with the stack discharged. Revision 04adf30 carries
  the clamps. Run N3 is ``.ci/run`` on it.
