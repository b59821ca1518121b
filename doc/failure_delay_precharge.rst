====================================
Delay line unrestored before a read
====================================

At ss_cold the fall-sequence bench reads word 0 at code 10, right after
two writes, as 0x0000 (run F2 on revision 3d07116, 8 wrong bits). SAE rises
2.5 ns after CLK, where code 0 would put it, instead of at code 10. The
macro, which locks code 3 at ss_cold, reads every word right.

Cause
  The replica's output REPL stays high through writes, so the delay line's
  node X is left discharged. REPL falls only when PCH_B has followed the
  write's fall sequence, 3 ns before the read at ss_cold. In that time the
  1.5 um precharge device brings the ten units of code 10, 317 fF, to
  0.68 V of 0.9 V, and the delay line's output trips 2 ns into the read.
  These levels are from a copy of run F2's ss_cold deck with more probes.

Fix
  The charge device of X and the drivers of the stack copy take their
  gates from the replica wordline RWLR, and the access devices keep REPL.
  X is therefore charged whenever no read is in its high phase, and the
  path from REPL to SAE gains no gate. The read-path bench now reads word 0
  at code 10 right after two writes, after ten idle cycles and right after
  a read at code 15, with DOUT at 0 before each, and prints the wrong bits
  and the least level of X at their rising edges. Its rows ask for no
  wrong bit and X at 0.98 VDD or more at every corner.

  A code whose delay ends after RWLR falls now never ends, since X is
  restored from the fall of CLK on, so its SAE never rises. At ss_cold SAE
  rises 9.25 ns after CLK at code 10 (run D3), and each code adds about
  0.75 ns, so the highest codes never end there. They lie beyond the lock
  range of 3 to 10, and calibration counts a code without SAE as failing.
