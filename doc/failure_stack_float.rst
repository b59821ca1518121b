=========================================
Macro bench stops at sf_cold (open)
=========================================

With the restored and matched delay line, the macro bench at sf_cold
stops on "Timestep too small", with the cause unrecorded. In run N2
(``.ci/run`` on revision bf88dff, whose cells are those of e8848e1) it
stopped 885 ns into its run, in its 45th cycle. The other four locked
corners were past cycle 80 with no stop when the run was ended by hand,
and the seven vertices of run C2 and the ss_cold run MS went to their end
with no pattern error. The figures of the macro at tt, ff_hot, sf_cold
and fs_hot for this delay line are therefore missing, and CI fails on
the macro rows at sf_cold. This is not mended.

First try
  The stack copy's inner nodes float while their devices are off, and a
  floating node coupled below ground was the cause of the earlier stops
  (note "Transient stops on a tiny timestep"). Revision 04adf30 clamped
  each inner node to VSS with a minimum NMOS while its gate signal was
  low. In run N3 (``.ci/run`` on that revision) the macro at sf_cold then
  stopped earlier, 466 ns into its run. The clamps were taken out again,
  so the cells are those of e8848e1.

What the waveforms show
  A copy of run N3's sf_cold deck saving every node up to the stop (2,399
  points) shows the stop 6 ns after a fall of CLK, in the last steps of
  the read bitlines' precharge. Every column's RBL rises from -0.016 V to
  0.907 V in the last six points. At that point the read-stack node of
  the cell of word 0 or 1 in every column is at -0.07 to -0.08 V, and the
  inner nodes of ten of the decoder's gates are at -0.17 V. No node of the
  delay line is among the nodes that moved most. Both stops came at the
  precharge 5 to 6 ns after a fall of CLK.

Solver settings
  A copy of the sf_cold deck of this revision with trapezoidal integration
  stopped earlier, 424 ns into the run. The copy with the deck's own
  settings stopped at 885.188 ns, as run N2 did. The copy with a relative
  tolerance of 5e-4 ran to 900 ns with no stop, in 35,639 iterations. It
  was not run further, nor at the other corners, and a 0.5 ns step cap
  was stopped unfinished.

Next steps
  Find the node whose Newton step fails at the precharge, from the same
  copy of the deck with the solver's trace, and try the settings of the
  earlier stops (a step cap or trapezoidal integration) on this deck
  alone before the sign-off settings change.
