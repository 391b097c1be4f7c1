Primitives on SKY130
====================

Unit MIM capacitor arrays
-------------------------

The arrays of the split DAC are drawn by ``olicap.primitives.mim_array`` from a list of integer
weights and a grid. The units of each group are placed in common-centroid order: units are paired
with their mirror image about the grid's centre, the pairs are taken from the centre outwards and
each goes to the group that is furthest behind its share, so every group spreads from the centre
to the edge. Groups of odd weight share a pair, one unit on each side of the centre.

Each unit is a ``sky130_fd_pr__cap_mim_m3_1`` whose capm top plate is contacted by via3 to a met4
pad. The top plates of a row are joined by a met4 strap, and the straps meet in a met4 spine beside
the last active column, which leaves the array at the top as the port TOP. Every unit has the same
met3 bottom plate with an extension below it, a via2 and a met2 stub that crosses all the met1
tracks under its row. The stub lands by via1 on its group's track, and the tracks run left to a
met2 collector for each group, which is the group's port at the bottom edge. A group's wiring
therefore grows with its unit count, and the met1 tracks run under the bottom plates, shielded from
the top plate. Dummy units around the array have both plates tied to REF, through a via3 beside
the capacitor and the REF track.

The unit pitch is 3.6 um by 4.0 um for the 2 um unit, set by the 1.2 um space between separate
bottom plates (capm.2b) and Magic's 1.34 um from a MIM to unrelated met3.

.. list-table::
   :header-rows: 1

   * - cell
     - groups
     - grid with dummies
     - area
   * - mim_msb
     - B32, B16, B8, B4, B2, B1, SPARE
     - 10 by 10
     - 1666.9 um2
   * - mim_lsb
     - B4, B2, B1, SPLIT
     - 4 by 6
     - 429.5 um2
   * - guard_ring
     - p-tap ring around a 10 um by 10 um core
     -
     - 122.5 um2

Ratio error
-----------

The bench ``mim_array`` drives each group's bottom plate in its own copy of the extracted array,
holds every other plate at AC ground, and takes the group's capacitance from the current into the
top plate at 1 MHz. ``benches/mim_ratio.py`` divides the total by the number of units for the
mean unit and prints the worst group error against its weight in units of that mean. The figures
below come from ``signoff run signoff/prims_sky130.toml`` at commit 8fcbbf6.

.. list-table::
   :header-rows: 1

   * - corner
     - mim_msb
     - mim_lsb
     - limit
   * - tt
     - 0.0185
     - 0.0059
     - 0.05
   * - ss_hot (high C)
     - 0.0154
     - 0.0049
     - 0.05
   * - ff_cold (low C)
     - 0.0225
     - 0.0071
     - 0.05

The worst group of mim_msb is B32 at tt (-0.0185) and B16 (+0.0137). The extracted wiring adds
about 0.57 fF for each unit between a group's bottom net and TOP, nearly the same for every group,
which is the second layout rule of the reference paper's section 2.3 at work. The mean unit is
9.82 fF against 9.245 fF for the device alone at tt.

The bench was compared once with a hand calculation: ``tests/test_mim_ratio.py`` runs the same
deck and post script on arrays in which one unit is 2 um by 4 um or 3 um by 3 um, and the printed
capacitances and errors agree with the kit model's 2 fF/um2 over the size grown by 0.15 um to
0.1 %.

Transistors, pairs and mirror
-----------------------------

The sky130A KLayout PCells do not load here, so ``olicap.draw.mos`` draws the transistors. A row
is a set of diffusion islands crossed by poly fingers. Every source and drain region has a column
of licon and mcon under li1 and a met1 strap, and each finger's poly ends in a contacted head on
one side of the row. The straps and gate heads drop on met1 to met2 buses on both sides of the
row, and a net with buses in two places is joined by a met3 vertical at each end. Each row ends in
a dummy finger whose gate, drain and source are all on the end region's net, so LVS drops it. The
subcircuit gives each device its total width and finger count (``w``, ``l``, ``nf``), which is
what the extracted fingers add up to.

Source resistance is what sets the systematic offset here. A source region with one finger beside
it carries half the current of one shared by two, and Magic's extraction gives about 100 ohm from
a region to its bus, mostly licon resistance. An earlier drawing of the interdigitated pair, A A B B B
B A A with shared drains, put A's outer fingers on such half-loaded regions, and the pair bench
gave it 84 uV of offset on NMOS and 245 uV on PMOS. The pair is now drawn as a repeated A B B A unit that ends on A's
drains, so every source region is shared by one A and one B finger. In the common-centroid pair
each side has one finger on an end region in each row. In the mirror every finger pair has its own
diffusion island, so every finger has a source region to itself.

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - area
   * - pair_id_n, pair_id_p
     - two nfet_01v8 (pfet_01v8) of 4 fingers, 2 um by 0.5 um, one row A B B A A B B A
     - 111.2 um2, 113.6 um2
   * - pair_cc_n, pair_cc_p
     - the same devices in two rows, A A B B over B B A A
     - 276.8 um2, 280.5 um2
   * - mirror_n
     - nfet_01v8 of 2 um by 1 um: reference 2 fingers, output 4, cascodes above in the same order
     - 329.8 um2
   * - nfet_3f, pfet_4f
     - one nfet_01v8 of 3 fingers, 1.5 um by 0.15 um, and one pfet_01v8 of 4 fingers, 2 um by 0.35 um,
       each with its body tied by a guard ring
     - 42.2 um2, 60.1 um2

The bench ``pair`` holds both inputs at 0.9 V, sinks (or for PMOS sources) 20 uA of tail current,
holds the drains at two thirds (one third) of the supply, sweeps the positive input in 5 uV steps
and prints the input difference at which the drain currents are equal. The bench ``mirror``
drives 20 uA into IN, holds OUT at half the supply and VCAS 0.3 V above IN, and prints the output
current's error against twice the reference. Both run on the netlists extracted with resistance
(``parasitics = "rc"``). The figures below come from ``signoff run signoff/prims_sky130.toml`` at
commit 3b596e3; the areas of nfet_3f and pfet_4f from the same command after they were added.

.. list-table::
   :header-rows: 1

   * - corner
     - pair_id_n
     - pair_cc_n
     - pair_id_p
     - pair_cc_p
     - mirror_n
   * - tt
     - 0.5 uV
     - 2.8 uV
     - 1.3 uV
     - 2.9 uV
     - 0.114 %
   * - ss_hot
     - 0.8 uV
     - 2.8 uV
     - 1.5 uV
     - 3.0 uV
     - 0.060 %
   * - ff_cold
     - 0.5 uV
     - 2.8 uV
     - 1.4 uV
     - 2.9 uV
     - 0.137 %

The limits are 100 uV and 0.5 %. An earlier version of the mirror bench held VCAS at a fixed 0.9 V
and read 0.73 % at ff_cold, where the cascode's gate-source voltage left the mirror devices 94 mV
of drain voltage, in triode. The bench now biases VCAS from IN as a cascode bias branch would.

Both benches were compared once with hand values in ``tests/test_pair_mirror.py``, at tt. On the
schematic netlists the pairs balance to under 0.5 uV. Pairs of 20 equal fingers against 21 give
the offset ln(21/20) Id/gm, with gm and Id taken from the same sweep, to 5 %, with the sign that
the stronger side predicts on NMOS and PMOS, in both orders. A mirror whose output (or reference)
fingers are 1 % wider moves the ratio by 1.01 (or 1/1.01) to 0.05 %. On the schematic netlist
(``signoff sim signoff/prims_sky130.toml mirror --schematic``) the mirror reads 0.05 % at tt,
0.43 % at ss_hot and 0.59 % at ff_cold. That comes from the kit's model, which shifts the
threshold with the instance's total width, so a lumped 4 um and 8 um device differ where every
extracted finger (2 um each) does not.

Guard ring
----------

``olicap.primitives.guard_ring`` draws a closed tap ring 0.41 um wide: tap, implant, li1 and
met1, with licon and mcon alternating along its centre line every 0.22 um. The n-tap option adds
the n-well over the ring and its core.

Ring check
----------

``python3 -m olicap.checks.rings FILE.gds`` reads the declaration that the generator writes beside
each GDS. For a guard ring it proves that the tap (with its implant, and the n-well for an n-tap)
encloses an area holding every diffusion, poly and capm shape, that li1 and met1 over the ring are
closed, that every part of the ring is within 1.0 um of a licon and of an mcon, and that the
ring's met1 carries the declared net's label. For a dummy ring it finds the units on the declared
grid and proves that every edge position holds a unit whose two plates are on the reference net.
A cell that declares neither, a missing or unreadable GDS or declaration, and an unknown kit all
fail.
