DAC
===

sar_dac holds both sides of the ADC's split capacitive DAC (section 2.1 of "Ultra-low power 10-bit
50-90 MSps SAR ADCs in 65 nm CMOS for multi-channel ASICs") with their reference switches, the
drivers that decode P_UP and P_DOWN, and the switches that hold the LSB top plates at VCM while
tracking. ``olicap/blocks/dac.py`` writes its layout and its subcircuit from one parameter set
(``UNIT``, ``SWITCHES``, ``FINGER``, ``TRACK_SWITCH``, ``SPLIT_TRIM``). The cell is 130.6 um by
194.2 um.

Ports
-----

=============  =========  =====================================================================
port           direction  description
=============  =========  =====================================================================
TOPP, TOPN     inout      the MSB top plates, which the bootstrapped switches sample and the
                          comparator reads
P_UP[8:0]      input      capacitor k of the P side to VREFP and of the N side to VREFN
P_DOWN[8:0]    input      capacitor k of the P side to VREFN and of the N side to VREFP
TRACK          input      high holds both LSB top plates at VCM; high for at least 12.5 ns at
                          20 MS/s
VREFP, VREFN   supply     1.4 V and 0.4 V, external to the tile
VCM            supply     0.9 V
VDD, VSS       supply     1.8 V and ground
=============  =========  =====================================================================

Capacitor k is numbered from 8 (32C) down to 3 (1C) in the MSB sub-DAC and from 2 (4C) to 0 (1C)
in the LSB sub-DAC. With P_UP[k] and P_DOWN[k] both low, both sides' capacitor k sits on VCM.

Circuit
-------

Each side is an MSB array (32C to 1C and a spare unit on VSS) whose top plate is TOPx, and an LSB
array (4C, 2C and 1C) whose top plate is the inner net LSBx, joined to TOPx by a split capacitor of
one unit. The unit is a 2 um by 2 um ``sky130_fd_pr__cap_mim_m3_1``, which extracts at 9.79 fF in
the arrays (table below).

Each bottom plate has a PMOS to VREFP, an NMOS to VREFN and a transmission gate to VCM. The
drivers of capacitor k are shared by the two sides: inverters make P_UP and P_DOWN inverted (UPB,
DNB) and buffered (UPD, DND), and a NAND of UPB and DNB with an inverter gives MID, high while both
controls are low. The P side's PMOS takes UPB and its NMOS DND; the N side's PMOS takes DNB and its
NMOS UPD; both gates take MID and its inverse.

The switches are sized for power and scaled with the weight, as the window of each group allows.
While one capacitor moves, every capacitor still on VCM takes the top plate's step on its bottom
plate and gives it back through its transmission gate, so the top plate settles only as fast as
the slowest of those gates. The gates of capacitors 7 to 3 are therefore sized like the reference
switches, for the same time constant. Capacitor 8 is never on VCM during a conversion, so its gate
only has to return the plate to VCM while tracking. A transmission gate at 0.9 V is weak: one
finger of each kind measures 11.5 kOhm at tt and 20.9 kOhm at ss_hot, against 1.2 and 2.5 kOhm for
the NMOS to VREFN and 5.8 and 5.9 kOhm for the PMOS to VREFP (ngspice, the kit's models, 10 mV
across one 1 um finger). Every finger is 1 um wide and 0.15 um long:

=========  ==============  ===============  ===================  ===================
capacitor  NMOS to VREFN   PMOS to VREFP    gate to VCM (N, P)   each driver device
=========  ==============  ===============  ===================  ===================
8 (32C)    4 fingers       8 fingers        4, 4                 2 fingers
7 (16C)    3               6                15, 15               4
6 (8C)     2               3                9, 9                 3
5 (4C)     1               2                5, 5                 2
4 (2C)     1               1                3, 3                 1
3 (1C)     1               1                2, 2                 1
2 to 0     1               1                1, 1                 1
=========  ==============  ===============  ===================  ===================

Each LSB top plate's track switch is an NMOS of two 0.42 um fingers around one drain, gated by
TRACK, from LSBx to VCM.

Layout
------

The switch bank lies across the middle of the cell, one slice for each capacitor from 8 on the left
to 0 on the right. Each slice holds both sides' switches, the P side's on its left and the N side's
on its right, in four rows: the switch NMOS, the switch PMOS, the driver PMOS and the driver NMOS.
The slices line up, so the reference, VCM and supply tracks run through the bank unbroken, and the
bank sits in its own rings. The P side's arrays lie above the bank and the N side's, mirrored,
below it. Bottom plates reach the bank through a channel on each side, verticals on met2 from the
arrays' collectors and from the bank, one met3 track for each bottom plate and one for VSS. Lines
down the left edge carry VSS, VCM and TRACK to the track switches, and the whole cell sits in a
ptap guard ring.

The three layout rules of section 2.3 of the paper are kept as follows.

#. *Least parasitic from the LSB top plate to any fixed potential.* The LSB array (mim_lsb, drawn
   with the ``bus`` join of ``olicap.primitives.mim_array``) joins its top plates on one met4 bus in
   the gap between its two rows, with one contact for each unit, and each unit's bottom plate comes
   up on met4 beside it as a shield. The bus leaves on the right beside the track switch, whose
   drain goes straight up to met4 1 um from the end of the bus. The split capacitor's bottom plate
   (the MSB node) never joins the bottom-plate tracks: its unit stands in the array's upper left
   corner and leaves on its own met4 shield on the side away from the other units, and the LSB array
   is placed upside down so that this exit faces the MSB array, whose top-plate spine it meets
   between the two arrays.
#. *Parasitics parallel to each capacitor scale with it.* Every unit of both arrays has the same
   plate, contacts, stub and shield, the groups are in common-centroid order, and the bottom-plate
   wiring of one group never runs beside the MSB top plate's wiring. What remains is the split's
   neighbourhood: the extraction couples 0.17 fF from capacitor 2's bottom plate and 0.21 fF from
   capacitor 1's straight to the MSB top plate (the bench's ``direct`` figures), against 0.7 to
   1.2 fF before the split was isolated.
#. *A reduced MSB top-plate parasitic where it does not disturb the first two.* The MSB top plate
   carries the spare unit and its wiring, 25.9 fF at tt against 618 fF of switched capacitance, and
   the route from the split to the MSB spine runs on met4 over nothing but dummies. This parasitic
   only scales the range.

The split capacitor can be drawn as a trimmed unit (``SPLIT_TRIM``, extra length at its top). The
direct couplings of rule 2 already raise the LSB weights by about as much as Cp lowers them: with
0.03 um of trim the split went from 9.49 to 9.62 fF and the tt figures moved from DNL 0.19 and INL
0.58 LSB to 0.26 and 0.56 LSB, so the split is drawn untrimmed. The corner unit cannot grow upwards
by more than 0.06 um before it comes within 1.34 um of the next plate (capm.11).

The linearity bench
-------------------

``benches/dac_linearity.sp`` runs on the RC-extracted sar_dac with its switches in place. With both
top plates held at VCM and TRACK low, one AC run at 100 kHz for each capacitor and side puts 1 V on
VREFP with that capacitor's control set: the current into the top plate's source gives an MSB
capacitor, and for an LSB capacitor the same charge and the LSB top plate's voltage. A run with 1 V
on each top plate, and two runs with 1 V on VCM and every bottom plate on a reference (TRACK low,
then high), give the split capacitor on its own. ``benches/dac_linearity.py`` solves them for each
side's capacitances, the LSB top plate's parasitic Cp and the direct couplings, writes
``weights.json`` in the run's folder and runs the behavioural loop (``olicap.model``) with kT/C of
the measured sampling capacitance and 0.449 mV rms of comparator noise, the largest noise figure of
doc/comparator.rst (the transient S-curve at ss_hot). The weights that the loop gets reproduce every
measured charge exactly, so the loop's linearity is that of the network the extraction gives, while
``lsb_parasitic_units`` is the measured Cp over the mean unit of both sides.

Figures
-------

From ``signoff sim signoff/sar_adc.toml linearity --corner C`` on the layout of commit 7b2bf9a
(the nominal figures without mismatch; every spec row at 20 fixed-seed
mismatch samples):

====================================  =========  =========  =========
figure                                tt         ss_hot     ff_cold
====================================  =========  =========  =========
DNL, nominal (LSB)                    0.186      0.158      0.228
INL, nominal (LSB)                    0.584      0.487      0.707
worst DNL of 20 samples (LSB)         0.328      0.296      0.366
worst INL of 20 samples (LSB)         0.700      0.610      0.821
missing codes, 20 samples             0          0          0
least ENOB of 20 samples (bit)        9.26       9.30       9.19
DNL cross-check gap (LSB)             0.012      0.012      0.012
mean unit (fF)                        9.79       11.79      8.07
Cp (fF)                               2.24       2.28       2.20
lsb_parasitic (unit)                  0.229      0.193      0.272
====================================  =========  =========  =========

``signoff run`` takes the mismatch samples at tt only; the 20-sample figures at ss_hot and
ff_cold come from ``signoff sim`` at those corners. The unit follows the kit's capacitance
corners, and Cp over the unit follows it the other way. The least margin in the table is the INL
of 0.821 LSB at ff_cold. The layout of commit afc282d, with smaller switches, gave the same
nominal figures and, with its own mismatch draws, a worst INL of 0.904 LSB at ff_cold.

At tt the MSB capacitors come out at 313.99, 157.22, 78.58, 39.21, 19.69 and 9.82 fF, so 32C
reads 31.96 times the 1C capacitor. The unit, 9.79 fF, is 6 % above the 9.245 fF that the kit's
2 fF/um2 over the grown 2.15 um square gives; the rest is the plate's fringe to its own wiring,
which the model's area term leaves out. As a hand check, 32 units of 9.79 fF give 313.4 fF against
313.99 measured, the difference being the group's share of top-plate wiring. For the LSB weights,
Ck Cs / (Cs + 7C + Cp) with C the mean unit, the measured 9.49 fF split and 2.24 fF of Cp gives
4.63, 2.32 and 1.16 fF for capacitors 2, 1 and 0. The bench measures 4.79, 2.52 and 1.15 fF, and
the differences (0.16, 0.21 and -0.01 fF) are the direct couplings it reports (0.17, 0.21 and
0.01 fF). One eighth of each capacitor's weight in units of the 1C MSB capacitor would be 4.91, 2.46
and 1.23 fF.

The LSB top plate's parasitic
-----------------------------

Row lsb_parasitic allows 0.1 unit (0.98 fF). It stands on ``signoff/pending`` as out of reach
after these attempts, each measured by the linearity bench at tt:

#. Commit 34171e2: mim_lsb as the primitive had it (straps and a spine, the split's bottom plate
   on the tracks and collectors like the other groups) and a one-finger track switch from the
   row drawing above the array. The extraction's coupling capacitors alone put 4.7 fF (0.48 unit)
   from LSBP to VSS, VCM and TRACK, and the split's wiring beside the LSB bottom-plate tracks
   coupled 0.54 to 1.2 fF from capacitors 2, 1 and 0 straight to the MSB top plate, which gave 254
   missing codes. The bench of that commit took those couplings for part of Cp; the run of the
   split on its own was added for this reason.
#. The LSB array redrawn with the bus join in three steps, measured on mim_lsb alone: 0.199, 0.141
   and 0.095 unit (pads and a middle spine; one contact for each unit on a bus between the rows;
   the bottom-plate shields). In sar_dac, with the split isolated in a corner and a two-finger track
   switch from the row drawing beside the bus's end: 2.92 fF, 0.299 unit.
#. The track switch drawn by our own code, its drain straight up to met4 and 1 um from the bus,
   its source and gate away from the drain (commit afc282d): 2.24 fF, 0.229 unit at tt.

What remains is, at tt, 0.93 fF of the array alone, 0.49 fF of the switch's own drain, to its
gate (TRACK), source (VCM) and body (ngspice, the kit's model at the extracted areas), and about
0.8 fF of the switch's wiring, ring and the end of the bus. The smallest switch, one 0.42 um
finger, has 0.25 fF of its own drain, so the array and that switch alone come to 1.18 fF, 0.12
unit, before any wiring. Meeting the row needs an LSB array well below its present 0.095 unit; the
weights show the cost of the present figure instead, and the linearity rows hold with it.

Mismatch under the older MIM model
----------------------------------

doc/linearity_yield.rst runs the extracted weights of commit afc282d at tt under both mismatch
models for units of 2 to 12 um (review R1). With the combined model, which sign-off loads, every
sample passes at 2 um. With the older libs.tech/ngspice coefficient, 34 % of the samples pass at
2 um, INL being the row that fails, and 10 um is the smallest unit whose 20 samples all pass with a
chance of 0.98 (8 um gives 0.961), holding each parasitic at its extracted share of the unit.

Settling
--------

``benches/dac_settling.sp``, a bench of ``signoff/sar_adc.toml`` that ``signoff sim`` runs and
``signoff run`` leaves out, since no row of the specification names its figures, runs the
extracted sar_dac as in a conversion: every capacitor on VCM,
the top plates held at VCM by a bench switch and TRACK high, then both released, then P_DOWN[8] to
P_DOWN[0] rising one after another 15 ns apart with 100 ps edges. ``benches/dac_settling.py``
gives, for each capacitor, the pin-to-plate delay (the control's 50 % crossing to the bottom
plate's, the slower side), the plate's time constant from the tail of its step ((t99 - t90) /
ln 10, which also carries the other plates giving back their kick), and the time from the plate's
50 % crossing until v(TOPP) - v(TOPN) stays within half an LSB (0.98 mV) of its final value. The
window margin is the logic's window for DEL9 at code 3 at that corner (1.03, 1.68 and 0.70 ns, from
the settling-window table of doc/sar_logic.rst) less capacitor 8's delay and settling. From
``signoff sim signoff/sar_adc.toml settling --corner C`` on the layout of commit 7b2bf9a, in ps
(delay / time constant / settling):

=========  ==================  ==================  ==================
capacitor  tt                  ss_hot              ff_cold
=========  ==================  ==================  ==================
8          297 / 316 / 1350    489 / 430 / 695     297 / 218 / 1084
7          386 / 357 / 865     447 / 425 / 1476    406 / 304 / 405
6          471 / 390 / 365     483 / 450 / 1049    488 / 336 / 531
5          487 / 373 / 57      651 / 429 / 837     499 / 320 / 250
4          604 / 461 / -59     617 / 521 / 624     635 / 402 / 348
3          483 / 375 / 337     549 / 403 / 613     507 / 324 / -89
2          521 / 822 / -146    636 / 959 / 322     571 / 455 / -37
1          504 / 738 / -203    621 / 838 / -248    544 / 540 / -229
0          460 / 435 / -224    608 / 464 / -334    471 / 403 / -210
margin 8   -618                +496                -681
=========  ==================  ==================  ==================

A negative settling time means that the top plates were already within half an LSB when the later
plate crossed 50 %. At ss_hot, the corner that sizes the switches, the MSB step settles 496 ps
inside DEL9's window at its default code. At tt and ff_cold it does not: the logic's window
shrinks with the faster delay cells while the PMOS to VREFP, whose drive is set by VREFP and not by
the supply, does not get faster (5.8 kOhm for a finger at every corner), and capacitor 8 needs
1.65 ns at tt and 1.38 ns at ff_cold from its pin. The windows of the other groups at code 3 are
1.49 ns (DEL87), 1.20 ns (DEL65) and 1.14 ns (DEL40) at ss_hot, so capacitors 7 and 6 (1.92 and
1.53 ns from the pin), 5 and 4 (1.49 and 1.24 ns) and 3 (1.16 ns) need one code more there, each
code adding about 0.56 ns.

The first version of these switches, with one or two fingers in each transmission gate, took 21 ns
to settle the MSB step at ss_hot, because the plates still on VCM gave back their kick through
those gates.

Open items
----------

- lsb_parasitic, as above.
- At tt and ff_cold the MSB step does not settle inside DEL9's window at code 3, and at ss_hot
  the groups after the MSB need code 4 (Settling). The conversion rows of the core step
  will show which codes a conversion needs; the PMOS switches to VREFP are the ones to widen.
- At ss, 1.62 V, -40 C the ADC fails: the DAC's transmission gates to VCM do not conduct, so the
  capacitors on VCM float, and a conversion does not finish within a 20 MS/s period; the other
  crossings have not been run yet.
