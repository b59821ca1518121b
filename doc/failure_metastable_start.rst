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

Cost, and the switches that replaced .ic
  The states were first set with ``.ic`` on both nodes of every element.
  While the operating point holds them, ngspice clears the matrix row of
  each such node on every Newton iteration by a pass over all 13,360
  equations of the macro, so the operating point took longer. A copy of
  the sf_cold deck cut at 0.3 ns took 14 s of analysis with no states,
  95 s with ``.ic`` on both nodes, 55 s with ``.ic`` on one node of each
  element, and 13 s when each state node was tied to its level through a
  100 ohm switch that opens in the first picosecond. A ``.nodeset`` on
  both nodes took 40 s, and a ``.nodeset`` on Q alone left every cell
  with Q low at the operating point. The switches
  are what the script now writes, for one node of each element, and the
  leakage bench's states are set the same way. In that copy every cell
  and every flip-flop slave held its drawn level at 0.3 ns, while the
  open input latches and flip-flop masters had followed their inputs, as
  they did with ``.ic``. The leakage state test took 83 s of CPU with the
  switches against 387 s with ``.ic``.
