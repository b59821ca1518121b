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

The macro bench at ss_cold still stopped on a tiny timestep 42 ns into the
run with the default tolerance of 1e-3 and the new input delay cells,
before the first request. The same deck at 1e-4 ran through the first
120 ns, so the macro deck sets its own relative tolerance of 1e-4, at about
twice the CPU time of each cycle.

The write-margin bench stopped the same way at the regenerative flip of
the cell in one sample of 200 at ff_hot, sf_cold and fs_hot (0.9 V) with
the default tolerance. At 1e-4 with gear integration and a 10 ns step
every sample at 0.9 V ran through at all five corners, and one sample at
ss_cold and 0.8 V (a stretch row) still stopped. A 5 ns step, and
trapezoidal integration, each left one other sample at fs_hot and 0.9 V
stopped, so the bench keeps gear, 1e-4 and 10 ns.
