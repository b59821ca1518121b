==============================================
Cells resolved together at the operating point
==============================================

The macro bench at ss, 0.9 V, 85 C, a point inside the specified range
that none of the five locked corners reaches, stopped on "Timestep too
small" 14.8 ns into the run, before reset was released (revision
341ff17).

Cause
  A cell with matched devices has its metastable point as its operating
  point. The deck gave the cells no starting state, so all 256 started
  with Q and QB both at 0.443 V and resolved together in the first
  cycle, and the solver could not follow. A copy of this revision's deck
  at that point with every ``.ic`` line removed, cut at 20 ns, stopped in
  the same way at 14.8 ns.

Fix
  ``benches/cell_state.tcl random`` writes ``benches/random_state.inc``
  from a fixed seed with a generator of its own. It gives every bitcell,
  both halves of every sense flip-flop and every input latch one state,
  and the macro, March C- and fall-sequence decks include it. The macro
  run at ss, 0.9 V, 85 C then went to its end with 0 pattern errors,
  locked code 3 in 18 cycles (revision dcc1871, before the delay line was
  restored), and ``make crossings`` runs it at every vertex of the range.
  ``tests/cell_state.test`` checks the file against its script and the
  netlists.

Cost
  The operating point with the starting states takes longer. The copy of
  the deck cut at 20 ns took 122 s of CPU with the states, of which the
  transient was 330 iterations, while the copy without them reached its
  stop at 14.8 ns in 71 s and 3,308 iterations. The states of the input
  latches and flip-flop masters, which are open at the start, account for
  about 17 s of that.
