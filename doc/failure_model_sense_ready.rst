=====================================
Model one code early at sf and fs
=====================================

The first cut of the core model took SENSE as ready at its own 50%
crossing. At the typical corner it locked code 3 like the macro and read
1.532 ns against the macro's 1.556 ns (run P on revision a336159). Over the
first run of the shmoo, however, its first passing code was one below the
read-path bench's at 15 of 60 points, every one of them at sf, at fs, or
at ss with 0.8 V and -20 C. At sf_cold and fs_hot its read access was then
16% and 14% below the macro's in run K.

Cause
  The column's flip-flop does not capture at SENSE's crossing. Its master
  inverter and pass gate must have carried SENSE to the master node before
  SAE rises, and at the skewed corners that takes longer than the margin
  between two codes. At fs_hot the read-path bench fails code 2 with SAE
  0.17 ns after SENSE's crossing.

Fix
  The read-path bench now also times the master node (M at half supply)
  in every read of its locked run, and the model bench takes the nominal
  and slow cells' ready times from it. In run S, on revision 45bce3b,
  the model's first passing code then equals the bench's at 59 of the 60
  points, and its read access at the five locked corners is within 2.3%
  of the macro's.
  The keeper's node (MB), one inverter later, was tried too and put the
  code one above the bench's at tt and ss_cold.

The same shmoo stopped at sf, 0.8 V, -20 C and 27 C, where the delay line
at codes 14 and 15 does not end before the low phase restores it, and its
measurement read an earlier edge. Such a code is now given one period,
which no read phase reaches, so the model reads it as a capture that never
comes, as the circuit does.
