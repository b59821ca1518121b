==================================
Fall-sequence steps below 0.2 ns
==================================

The first fall-sequence run at the typical corner gave 0.077 ns from the
write wordline falling to WDE falling, and 0.070 ns from the read
wordlines to the SAE gate, against a budget of 0.2 ns for every step.

Cause
  The delay chain CLKP, D1, D2, D3 used the kit's shortest delay cell
  (dlygate4sd1), about 0.1 ns at 1.2 V, while a wordline needs two gate
  delays to fall after CLKP.

Fix
  The chain uses dlygate4sd3, about 0.35 ns at 1.2 V. The typical run then
  gave a least step of 0.31 ns with the read of word 0 correct at code 15.
