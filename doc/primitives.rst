Primitives
==========

Every primitive is drawn from the same generator sources on both kits. A kit module
(``olicap.kits.sky130``, ``olicap.kits.sg13g2``) holds the layers, rules, device names and the
tables that tell each generator which layer plays which part. The SKY130 cells come first below,
then what differs on SG13G2.

SKY130
------

Unit MIM capacitor arrays
~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

The bench ``pair`` sweeps a differential input in 5 uV steps about a common mode of half the
supply for the NMOS pairs and a third of the supply for the PMOS pairs, which keeps the PMOS tail
below the supply. It sinks (or for PMOS sources) 20 uA of tail current, holds the drains at two
thirds (one third) of the supply, and prints the input difference at which the drain currents are
equal. The bench ``mirror`` drives 20 uA into IN, holds OUT at half the supply and VCAS 0.3 V above
IN, and prints the output current's error against twice the reference. Both run on the netlists
extracted with resistance (``parasitics = "rc"``). Both decks serve both kits, because the common
modes and the drain and output voltages are fractions of the corner's supply. The figures below come from
``signoff run signoff/prims_sky130.toml`` at commit 333e5d8.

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
     - 1.4 uV
     - 2.9 uV
     - 0.114 %
   * - ss_hot
     - 0.8 uV
     - 2.8 uV
     - 1.9 uV
     - 2.9 uV
     - 0.060 %
   * - ff_cold
     - 0.5 uV
     - 2.8 uV
     - 1.2 uV
     - 2.8 uV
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
~~~~~~~~~~

``olicap.primitives.guard_ring`` draws a closed tap ring 0.41 um wide: tap, implant, li1 and
met1, with licon and mcon alternating along its centre line every 0.22 um. The n-tap option adds
the n-well over the ring and its core.

Ring check
~~~~~~~~~~

``python3 -m olicap.checks.rings FILE.gds`` reads the declaration that the generator writes beside
each GDS. For a guard ring it proves that the tap (with its implant, and the n-well for an n-tap)
encloses an area holding every diffusion, poly and capm shape, that li1 and met1 over the ring are
closed, that every part of the ring is within 1.0 um of a licon and of an mcon, and that the
ring's met1 carries the declared net's label. For a dummy ring it finds the units on the declared
grid and proves that every edge position holds a unit whose two plates are on the reference net.
A cell that declares neither, a missing or unreadable GDS or declaration, and an unknown kit all
fail. The guard-ring part reads the tap, implant, well, contact and metal layers from
the kit's TAP table and the device layers from its GUARDED list, and the dummy-ring part follows
the plates and cuts named in the kit's MIM table, so the same check serves both kits.

SG13G2
------

The SG13G2 cells are the same set, on 1.2 V devices and ``cap_cmim``, signed off in
``signoff/prims_sg13g2.toml``. All the figures below come from
``signoff run signoff/prims_sg13g2.toml`` at commit 333e5d8, where every cell passes DRC, PEX and,
except the guard ring on its own (the same ``tool:`` row as on SKY130), LVS.

Capacitor arrays
~~~~~~~~~~~~~~~~

The unit is a 2.0 um by 2.0 um ``cap_cmim`` between a Metal5 bottom plate and a TopMetal1 top
plate, with one Vmim on it. The bottom plate encloses the MIM by 0.6 um and reaches 1.15 um below
it, where a Via4 takes it to a Metal4 stub, which keeps the via clear of the MIM. The stubs land by
Via3 on Metal3 tracks under the row, which run to a Metal4 collector for each group, so the
wiring follows the SKY130 array. Each active top plate has a TopVia2 to a TopMetal2 strap along
its row, and the straps meet in a TopMetal2 spine outside the ring. A dummy's top plate has a
TopMetal1 tab pointing outwards with a TopVia1 down to its own Metal5, so both plates sit on REF.

We join the top plates on TopMetal2 because a TopMetal1 sheet over the active plates left the
units at the left and right edges with about 0.1 fF less fringe, and the 1.64 um TopMetal1 space
does not allow the gaps to be covered evenly. That drawing read 0.034 units of worst ratio error
at tt in ``signoff run signoff/prims_sg13g2.toml`` before commit 2bb3362, against 0.012 now.

.. list-table::
   :header-rows: 1

   * - corner
     - mim_msb
     - mim_lsb
     - mean unit of mim_msb
   * - tt
     - 0.0119
     - 0.0039
     - 6.63 fF
   * - ss_hot (wcs)
     - 0.0109
     - 0.0036
     - 7.23 fF
   * - ff_cold (bcs)
     - 0.0131
     - 0.0043
     - 6.03 fF

The limit is 0.05. The worst group is B32 of mim_msb in every corner. The device alone is 6.32 fF
at tt, from the model's 1.5 fF/um2 over the area and 0.04 fF/um over the perimeter.
``tests/test_mim_ratio.py`` runs the mim_array deck and post script on arrays in which one unit
is 2 um by 4 um (12.48 fF) or 3 um by 3 um (13.98 fF), and the printed capacitances agree with
those hand values to 0.1 %.

Transistors, pairs and mirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The transistors are the kit's ``SG13_dev`` PCells ``nmos`` and ``pmos``, placed by
``olicap.draw.pcell_mos``. Each finger is a one-gate PCell, and neighbours are placed at a pitch of
the gate length plus 0.38 um, so that they overlap by one source or drain region. Merged layer by
layer, such a row is the same as the kit's own multi-gate device (``tests/test_pcell_mos.py``
compares them), and each finger can belong to any device of the row. We keep only the PCell's
Activ, GatPoly, Cont, Metal1, pSD and NWell, and copy them into the cell, so the GDS stands alone.
The gate heads, the Metal1 straps with their Via1 pads, the Metal2 buses, the Metal3 joins, the
end dummies and the ring are our own, and the buses and stacking are the SKY130 code. The
subcircuit gives each device ``w``, ``l`` and ``ng`` as the kit's LVS reads them.

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - area
   * - pair_id_n, pair_id_p
     - two sg13_lv_nmos (sg13_lv_pmos) of 4 fingers, 2 um by 0.5 um, one row A B B A A B B A
     - 108.7 um2, 138.4 um2
   * - pair_cc_n, pair_cc_p
     - the same devices in two rows
     - 265.6 um2, 310.3 um2
   * - mirror_n
     - sg13_lv_nmos of 2 um by 2 um: reference 2 fingers, output 4, cascodes above
     - 439.1 um2
   * - nfet_3f, pfet_4f
     - one sg13_lv_nmos of 3 fingers, 1.5 um by 0.13 um, and one sg13_lv_pmos of 4 fingers, 2 um by
       0.35 um, each in a guard ring
     - 40.1 um2, 78.4 um2
   * - guard_ring
     - p-tap ring around a 10 um by 10 um core
     - 124.6 um2

The mirror has 2 um gates because the cascodes' output resistance sets its error at 1.2 V. With
1 um gates it read 0.63 % at ff_cold (``signoff run signoff/prims_sg13g2.toml`` before commit
28106fd), with OUT at half the supply and IN near 0.43 V.

.. list-table::
   :header-rows: 1

   * - corner
     - pair_id_n
     - pair_cc_n
     - pair_id_p
     - pair_cc_p
     - mirror_n
   * - tt
     - 1.0 uV
     - 2.5 uV
     - 0.2 uV
     - 2.4 uV
     - 0.257 %
   * - ss_hot
     - 1.3 uV
     - 2.6 uV
     - 5.2 uV
     - 2.4 uV
     - 0.056 %
   * - ff_cold
     - 0.8 uV
     - 2.4 uV
     - 0.3 uV
     - 2.4 uV
     - 0.346 %

``tests/test_pair_mirror.py`` repeats the SKY130 comparisons on SG13G2 at tt. The schematic pairs
balance to under 0.01 uV, pairs of 21 fingers against 20 give ln(21/20) Id/gm to 5 % with the
stronger side's sign, and a mirror with 1 % wider output fingers moves its ratio by the hand value
to 0.05 %.

Guard ring and rule script
~~~~~~~~~~~~~~~~~~~~~~~~~~

The SG13G2 ring is Activ under pSD, 0.40 um wide, with a Cont every 0.36 um under continuous
Metal1. The n-tap option is 1.00 um wide, without pSD, inside NWell. ``make rules`` runs
``python3 -m olicap.checks.sg13g2_rules`` (doc/sg13g2_rules.rst) on every SG13G2 cell, and at
commit 333e5d8 it reported every one of the ten cells clean.
