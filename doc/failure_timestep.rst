===================================
Transient stops on a tiny timestep
===================================

Two solver settings stopped the core transient with "timestep too small"
in its first nanoseconds: the default relative tolerance of 1e-3 with the
SPARSE solver, and KLU at 1e-4 on the fall-sequence bench.

Cause
  Not isolated. In the precharge scheme the write bitlines float outside a
  write, and a node with no DC path leaves the matrix nearly singular,
  which is the likely cause.

Fix
  Every node gets a 1 TOhm shunt (rshunt), with gear integration and the
  default relative tolerance of 1e-3 on the SPARSE solver. The shunt draws
  about 1 pA at 1.3 V, well below the leakage that any row bounds. With it,
  the first ten cycles of the macro bench ran through at the typical corner
  and read the calibration words as with a tolerance of 1e-4, with DOUT
  crossing 0.04 ns later. KLU was dropped, because it still stopped the
  slow-corner macro run at 45 ns.

The runs behind the figures below are ngspice runs, one thread each, of
the macro deck that `signoff sim` wrote for revision 104d791, with only
its option line changed. The final figures are those of run A in the
README.

The macro bench at ss_cold still stopped on a tiny timestep 42 ns into the
run with the default tolerances and the new input delay cells, before the
first request. A relative tolerance of 1e-4 ran it through, at about twice
the iterations of each cycle: 56 minutes of CPU for the typical run. The
CI run of that revision ended after 92 minutes with the spec check failed.
The part of its output on record does not name the item; the six macro
runs at that cost reaching the 90-minute limit of a run is the likely
cause.

Cause
  The stop follows the fall of D2, the second delay cell of the fall
  sequence. With CLKP and RD low, the stack node between the NMOS
  transistors of the SAE gate (an o21ai) floats, and D2's edge couples it
  to -0.17 V in one step. Newton then failed to meet the default absolute
  current tolerance of 1 pA there, at any step size.

Fix
  The macro deck sets an absolute current tolerance of 100 pA and keeps the
  relative tolerance of 1e-3. The same 60 ns at ss_cold then ran through,
  as it did with 1e-5 V and 10 pA, while 50 iterations a step,
  trapezoidal integration, and a relative tolerance of 2e-3 with trtol 3
  each still stopped between 42 and 46 ns. The CPU time that this saves is
  in the CPU-time note. At ss_cold the read access is 4.588 ns,
  against 4.461 ns at a relative tolerance of 3e-4 and 4.416 ns at 1e-4:
  the looser tolerance reads about 4% late there, and 2% at tt (1.340 ns
  against 1.309 ns). Pattern errors and the locked code did not change.
  With the new tolerance KLU also ran all seven macro runs through, and
  the macro deck uses it again.

The write-margin bench stopped the same way at the regenerative flip of
the cell in one sample of 200 at ff_hot, sf_cold and fs_hot (0.9 V) with
the default tolerance. At 1e-4 with gear integration and a 10 ns step
every sample at 0.9 V ran through at all five corners, and one sample at
ss_cold and 0.8 V (a stretch row) still stopped. A 5 ns step, and
trapezoidal integration, each left one other sample at fs_hot and 0.9 V
stopped, so the bench keeps gear, 1e-4 and 10 ns.
