=====================================
SAE pulse lost on a slow delay edge
=====================================

The first core run at the typical corner read every word as 0xFFFF. SAE
never rose, so each sense latch kept its power-up state.

Cause
  The pulse gate took the delay line's output and its copy through three
  inverters. The starved output rises over about 0.3 ns, longer than the
  three inverters' delay, so the two gate inputs were never high together.

Fix
  The output is squared up by two inverters before the pulse gate, and the
  pulse width is set by a kit delay cell (dlygate4sd3) instead of three
  inverters. The same typical core run then read back both words.
