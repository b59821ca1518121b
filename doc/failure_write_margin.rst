====================================
Write margin short at sf and -20 C
====================================

With the first-cut write port (pull-down 0.30/0.13, pull-up 0.15/0.20,
pass device 0.30/0.13) the wordline write margin at sf_cold and 0.9 V was
195.2 mV mean with a sigma of 13.4 mV over 20 samples, so mean minus
4 sigma was 141.5 mV against the budget of 150 mV.

Cause
  At sf the pull-up is strong against the pass device, and a short pull-up
  gave it too much current.

Fix
  The pull-up is 0.15/0.30, the pass device 0.40/0.13 and the pull-down
  0.20/0.13. Over 20 samples mean minus 4 sigma is then at least 204 mV for
  write and 294 mV for hold at every corner at 0.9 V, and one cell leaks
  0.77 nA at ff, 1.3 V, 85 C.
