==================================
Macro run stopped below half supply
==================================

The first complete typical macro run printed read_access_ns = 20 although
all 32 pattern reads were right. The measurement reported that done never
rose.

Cause
  The deck stopped the transient when done passed 0.45 V, chosen to suit
  the lowest supply. At 1.2 V that is below half the supply, so the last
  sample of done never crossed the measurement's threshold.

Fix
  The run stops when done passes 0.85 V, which lies above half the supply
  at every corner (0.45 to 0.65 V) and below the 0.9 V of the lowest. The
  typical run then gave 1.34 ns at a relative tolerance of 1e-3 and
  1.309 ns at 1e-4.
