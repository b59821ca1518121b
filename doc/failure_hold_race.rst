===================================
Next address through the latches
===================================

At fs_hot (0.9 V, 85 C) the macro bench locked code 1 and then read
0xFFFF for the second-last pattern read, the read of word 1 in the
complement pass, where 0xAAAA was expected. Every other read was right
(pattern_errors = 8).

Cause
  0xFFFF is the OR of word 1 and word 0, which is the next request. The
  controller's outputs change 0.13 ns after its clock edge, and the input
  latches shut through a NOR gate and a buffer after the same edge, so the
  falling address bit raced the shutting latch and both read wordlines
  were on for part of the access. This is the hold race of the design
  review, at the corner where the NMOS-driven falling edge is fastest
  against the latch's own clock path.

Fix
  A kit delay cell (dlygate4sd3) is placed in front of every input latch.
  It costs setup time only, of which the half period leaves several
  nanoseconds. The fall-sequence bench at the typical corner gives the
  same least step (0.313 ns) and read with the cells in place. The macro
  figures at every corner come from the CI run named in the README.
