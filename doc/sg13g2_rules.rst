SG13G2 latch-up and wide-line rules
===================================

``olicap.checks.sg13g2_rules`` measures two groups of SG13G2 rules on one cell of a GDS file: the
reach of the substrate ties for latch-up (LU.b) and the larger spaces beside wide metal lines
(M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR). The kit's KLayout deck checks the same
rules, but its findings land in a marker database among those of every other rule, and it
measures LU.b more loosely than the rule reads. We measure these rules ourselves, with the deck's
layer derivations and thresholds, and print one line for each violation. The cell is flattened before it is measured. The script is run from the repository's
root as::

   python3 -m olicap.checks.sg13g2_rules FILE.gds [CELL]

Without CELL the file must have exactly one top cell. A cell named pair with a 1 um N+ square
whose far edge lies 20.1 um from its tie, and a Metal2 line 0.235 um from a 0.5 um wide one, gives::

   LU.b: N+ active farther than 20 um from every substrate tie at (21.000, 0.000) to (21.100, 1.000)
   M2.e: Metal2 space under 0.24 um beside a line wider than 0.39 um over a run above 1 um at (0.500, 1.951) to (0.735, 4.049)
   sg13g2_rules pair: 2 violations

A cell without violations ends with ``sg13g2_rules CELL: clean``.

.. list-table::
   :header-rows: 1

   * - exit status
     - meaning
   * - 0
     - clean
   * - 1
     - at least one violation
   * - 2
     - the input can't be checked: a missing or unreadable file, no cell of the given name,
       several top cells and no CELL, or a layout or cell without shapes

Latch-up tie reach
------------------

The deck derives the wells and active areas from these layers.

.. list-table::
   :header-rows: 1

   * - layer
     - GDS
   * - Activ
     - 1/0
   * - pSD
     - 14/0
   * - nSD.block
     - 7/21
   * - NWell
     - 31/0
   * - PWell.block
     - 46/21
   * - DigiSub
     - 60/0

The p-well is the cell's bounding box without NWell, without PWell.block and without a 1 nm border
along the edge of DigiSub. N+ active is Activ under neither pSD nor nSD.block, taken inside the
p-well. A substrate tie is Activ under pSD inside the p-well, and the deck does not ask for a
contact on it. P+ active in an n-well is therefore no tie, and N+ active in an n-well (an n-well
tap) is not checked.

The rule reads "max. space from any portion of N+Activ inside PWell to an pSD-PWell tie is
20 um" (section 7.2 Latch-up of the kit's deck), so every point of the N+ must lie within 20 um of
some tie. We grow the ties by a circle of 20 um radius (a 256-gon with its vertices on the circle,
so the reach is 20 um along the axes and diagonals and at least 19.998 um elsewhere) and report
the box of every part of the N+ left outside. The reported box is the part out of reach, not the
whole N+ polygon.

The kit's deck measures it more loosely. It grows the ties 40 times by 0.5 um with octagonal
corners and flags an N+ polygon only when no part of it touches the grown ties. An N+ area passes
there as soon as one part of it is within reach, so a 40 um strip that starts 5 um from a tie
passes although its far end is 45 um away. The octagon also reaches 21.6 um at 22.5 degrees off
the axes. Our script flags both, and the comparison below shows each case.

Spaces beside wide lines
------------------------

The wide lines of a layer are found by shrinking the layer by half the width threshold and growing
it back with square corners. A line exactly as wide as the threshold shrinks to nothing, so only
wider lines remain. Every shape of the layer is then checked against the wide lines with a
Euclidean separation check, and an edge pair counts only when the projection of one edge onto the
other is at least the run threshold plus 1 nm. Both thresholds are thus exceeded strictly, while a
space equal to the limit passes. On TopMetal2 the inductor marker (IND, 27/0) is removed before
the wide lines are found. Edge pairs with the same box are reported once.

.. list-table::
   :header-rows: 1

   * - rule
     - layer
     - least space (um)
     - line wider than (um)
     - parallel run above (um)
   * - M1.e
     - Metal1 (8/0)
     - 0.22
     - 0.30
     - 1.0
   * - M1.f
     - Metal1
     - 0.60
     - 10.0
     - 10.0
   * - M2.e to M5.e
     - Metal2 to Metal5 (10/0, 30/0, 50/0, 67/0)
     - 0.24
     - 0.39
     - 1.0
   * - M2.f to M5.f
     - Metal2 to Metal5
     - 0.60
     - 10.0
     - 10.0
   * - TM2.bR
     - TopMetal2 (134/0)
     - 5.0
     - 5.0
     - 50.0

The names and values are those of the kit's deck (sections 5.16 Metal1, 5.17 Metaln and 5.25
TopMetal2) and of its default rule values, which the technology file repeats. TM2.bR is a
recommended rule, which the deck leaves out when it is run with ``--no_recommended``. The deck's
messages for these rules print half the width threshold (0.15 um for M1.e), but its checks use the
full width.

We measure Euclidean space as the deck does, not projected space. With the projection metric,
KLayout's shielded separation check misses a narrow end folded back 0.2 um beside the wide part of
its own polygon (the case m1e_folded_line below).

Comparison with the kit's deck
------------------------------

``tests.cases.sg13g2_rule_cases`` draws a case just inside and one just past every limit. For each
space, width and run threshold the other two are clearly met, so only the limit under test
decides. The spaces step by 5 nm around the limit, the widths by 0.01 um or 0.05 um and the runs by
0.05 um, and the LU.b cases put the far edge (or far corner) of a 1 um N+ square 19.9 um and
20.1 um from its tie, once along the x axis and once at 45 degrees. The cases are placed 200 um apart in one flat cell, and the deck was
run once on that cell::

   python3 -m tests.cases.sg13g2_rule_cases build/rule_cases
   export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
   python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
       --path=build/rule_cases/rule_cases.gds --run_dir=build/rule_deck \
       --no_density --density_thr=2 --mp=1
   python3 -m tests.cases.sg13g2_rule_cases build/rule_cases \
       --deck-report build/rule_deck/rule_cases_rule_cases_full.lyrdb

The deck ran its main and maximal rule sets in 9.4 s with KLayout 0.30.8. The last command
maps each marker of these rules to its case and prints our findings and the deck's side by side.
The just-past cases gave the following.

.. list-table::
   :header-rows: 1

   * - rule
     - just-past cases (um)
     - sg13g2_rules
     - deck
   * - LU.b
     - far edge 20.1 away along x, far corner 20.1 away at 45 degrees
     - LU.b in both
     - nothing (the near part of each square is within reach)
   * - M1.e
     - space 0.215, width 0.31, run 1.05
     - M1.e in each
     - M1.e in each
   * - M1.f
     - space 0.595, width 10.05, run 10.05
     - M1.f in each
     - M1.f in each
   * - M2.e to M5.e
     - space 0.235, width 0.40, run 1.05 on each layer
     - the layer's rule in each
     - the layer's rule in each
   * - M2.f to M5.f
     - space 0.595, width 10.05, run 10.05 on each layer
     - the layer's rule in each
     - the layer's rule in each
   * - TM2.bR
     - space 4.995, width 5.05, run 50.05
     - TM2.bR in each
     - TM2.bR in each

In the 35 cases just inside a limit (an N+ square whose far part lies 19.9 um from its tie, a
space 5 nm over the limit, or a width or run exactly at its threshold) neither reported any of
these rules. For the wide-line rules the two agree in every case. Four more cases show where the
deck's measurement departs from the wording of the rules.

.. list-table::
   :header-rows: 1

   * - case
     - sg13g2_rules
     - deck
   * - lu_b_whole_square_20p1: N+ square whose near edge lies 20.1 um from a tie
     - LU.b
     - LU.b
   * - lu_b_far_end_45: N+ strip from 5 um to 45 um beside a tie
     - LU.b
     - clean
   * - lu_b_off_axis_21: far corner of an N+ square 21 um from a tie, 22.5 degrees off the x axis
     - LU.b
     - clean
   * - m1e_folded_line: a 0.3 um wide end folded back 0.2 um beside a 0.5 um wide Metal1 line
     - M1.e
     - M1.e

The script is stricter than the deck on LU.b in the four cases where part of the N+ is within
reach and part is not, and the two agree wherever a whole N+ area is out of reach. The deck also
reported pSD.c1 because our tie squares are drawn without pSD enclosure, and that rule is not part
of the script. The comparison is a recorded run and not a CI test, because it needs the kit's full
deck.

``tests/test_sg13g2_rules.py`` writes the same cases into a temporary folder, together with cases
for the nearer of two ties and the wider of two lines in both orders, the blocking layers, and
missing, garbled, truncated and empty inputs. It runs in under a second
(``python3 -m pytest -q tests/test_sg13g2_rules.py``).
