=====================================
Macro bench stops at sf_cold
=====================================

With the restored and matched delay line, the macro bench at sf_cold
stopped on "Timestep too small", with the cause unrecorded. In run N2
(``.ci/run`` on revision bf88dff, whose cells are those of e8848e1) it
stopped 885 ns into its run, in its 45th cycle. The other four locked
corners were past cycle 80 with no stop when the run was ended by hand,
and the seven vertices of run C2 and the ss_cold run MS went to their end
with no pattern error.

First try
  The stack copy's inner nodes float while their devices are off, and a
  floating node coupled below ground was the cause of the earlier stops
  (note "Transient stops on a tiny timestep"). Revision 04adf30 clamped
  each inner node to VSS with a minimum NMOS while its gate signal was
  low. In run N3 (``.ci/run`` on that revision) the macro at sf_cold then
  stopped earlier, 466 ns into its run. The clamps were taken out again,
  so the cells are those of e8848e1.

What the waveforms show
  A copy of the sf_cold deck with the cells of revision e8848e1, saving
  every node from 860 ns, stopped at 885.188 ns, as run N2 did. The fall of CLK at 880 ns couples the
  stack copy's driver nodes (D1 to D3) to -0.28 V, the inner nodes of the
  decoder's gates to -0.33 to -0.39 V and a node of each input latch to
  1.08 V. The read bitlines' precharge and the flip-flops' capture then
  follow at 884 to 885 ns, and the solver crossed them in steps of 0.24
  to 0.47 ns. SENSE of every even column rose from -0.014 V to 0.910 V
  and the flip-flops' masters fell from 0.907 V to 0.013 V in the last
  three points. No smaller step could be solved from the last accepted
  point. A copy of run N3's deck stopped in the same phase, with the read
  bitlines rising in the last six points.

Fix
  The step across the precharge is set by the truncation error, whose
  tolerance is the relative tolerance times the trtol of 7. The macro and
  March C- decks now set a relative tolerance of 5e-4 (the sign-off
  default is 1e-3). A copy of the sf_cold deck at 5e-4 ran past 900 ns,
  and run N4 (``.ci/run`` on revision f3a71f7) ran the macro at all five
  locked corners to its end with 0 pattern errors and code 3 locked in 18
  cycles. Trapezoidal integration at 1e-3 stopped earlier, at 424 ns.

Cost
  The tighter tolerance takes more time points, not more iterations per
  point. A copy of the tt deck cut at 200 ns took 1,335 time points and
  5,827 iterations at 1e-3, and 1,813 time points and 7,523 iterations at
  5e-4, 29% more, run side by side with CI. A voltage tolerance of 10 uV
  instead of 1 uV at 1e-3 saved 2% of the iterations and was not kept.
  The five macro runs of run N4 took 74,000 to 82,000 iterations each.
