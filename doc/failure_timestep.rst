===================================
Transient stops on a tiny timestep
===================================

Core transients stopped with "timestep too small" in three places: the
macro bench at ss_cold 42 ns into the run, the write-margin bench at the
regenerative flip of the cell in one sample of 200 at ff_hot, sf_cold and
fs_hot, and the read-path bench at ss_cold some 5 ns after a fall of CLK.

Cause
  Each stop followed an edge that coupled a floating stack node below
  ground in one step. In the macro bench it was the node between the NMOS
  devices of the SAE gate (an o21ai) with CLKP and RD low, driven to
  -0.17 V by the fall of D2. In the read-path bench it was the node between
  the clocked devices of the sense flip-flop's master keeper, driven to
  -0.09 V as the master followed SENSE. Newton then failed to meet the
  default absolute current tolerance of 1 pA at any step size. Nodes
  without a DC path, such as the floating write bitlines, make it worse.

Fix
  Every node gets a 1 TOhm shunt (rshunt), which draws about 1 pA at 1.3 V,
  and the benches integrate with gear at a relative tolerance of 1e-3. The
  macro and read-path decks set an absolute current tolerance of 100 pA,
  and the flip-flop's keepers are weak inverters behind pass gates, whose
  outputs are always driven. The write-margin bench runs at a relative
  tolerance of 1e-4 and 100 pA with a 10 ns step.

Runs
  The macro bench at ss_cold ran through the same 60 ns at 100 pA, as it
  did with 1e-5 V and 10 pA, while 50 iterations a step, trapezoidal
  integration, and a relative tolerance of 2e-3 each still stopped there
  (ngspice runs of the macro deck that ``signoff sim`` wrote for revision
  104d791). At ss_cold the looser tolerance reads about 4% late, 4.588 ns
  against 4.416 ns at 1e-4, and pattern errors and the locked code did not
  change. The read-path bench at ss_cold stopped with the clocked keeper at
  265 ns with the kit's MIM capacitors, with ideal capacitors of the same
  value and with a 1e-12 A tolerance, and ran through with trapezoidal
  integration or a 0.1 ns step cap. With the new keeper it ran through at
  every corner with the deck's own settings (``signoff sim`` runs of this
  revision). In the write-margin bench one sample at ss_cold and 0.8 V (a
  stretch row) still stopped at 1e-4 and 1 pA, and a 5 ns step or
  trapezoidal integration each left another sample stopped at fs_hot and
  0.9 V. At 100 pA all 200 samples at ss_cold and 0.8 V gave a margin, the
  least 161.1 mV (a ``signoff sim`` run of the write-margin bench at that
  corner with 200 samples).

  With ten active replica stacks the macro bench at ss_cold stopped again
  42 ns into the run with gear, at 100 pA and at 1 nA alike, and with
  trapezoidal integration about 1.9 us into it. The same 110 ns ran
  through with six active stacks, which is the replica that stands (ngspice
  runs of the deck that ``signoff sim`` wrote for this revision, with only
  the named change).

Read-path mismatch sample at ss_cold
  In run N7 (``.ci/run`` on revision 2e64f35, with the 0.60 um MB
  pull-up) CI's mismatch sample 1 at ss_cold stopped on a tiny timestep
  3 ns into the locked run, with the solver's trouble at the bench's
  clock buffer (node xckb.net1), so its rows had no value and sign-off
  failed. A copy of that run's deck stopped at the same point, and a copy
  at a relative tolerance of 5e-4 ran through and read every word right.
  Sample 37 at ss_cold had stopped in the sweep in run G2 the same way.
  The read-path deck now runs at 5e-4, as the macro and March C- decks
  do, and run N8 ended in SIGNOFF PASS. The cost is in note "Macro bench
  slower than its CPU budget".
