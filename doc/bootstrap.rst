Bootstrapped switch
===================

sar_bootstrap is the sampling switch of one side of the ADC: an NMOS whose gate is driven to the
input plus about VDD while CLK is high, after the paper's references 13 and 14 ("Ultra-low power
10-bit 50-90 MSps SAR ADCs in 65 nm CMOS for multi-channel ASICs", section 2). The tile has one
for each side, from VINP to TOPP and from VINN to TOPN. ``olicap/blocks/bootstrap.py`` writes its
layout and its subcircuit from one parameter set (``SIZES``). The cell is 22.8 um by 94.5 um.

Ports
-----

====  =========  ==================================================================
port  direction  description
====  =========  ==================================================================
VIN   input      the side's input, 0.4 V to 1.4 V at full scale
VOUT  inout      the DAC's top plate (TOPP or TOPN)
CLK   input      CLK_SAMPLE: high tracks, the falling edge samples, low holds; high for
                 at least 12.5 ns at 20 MS/s
VDD   supply     1.8 V
VSS   supply     ground
====  =========  ==================================================================

Operation
---------

While CLK is low, the boot capacitor CB is charged to VDD: MC joins its top plate T to VDD and MB
holds its bottom plate B at VSS. The switch's gate G sits at B through the cascode M7 and M8, so MS
is off, and X, the gate of MP, sits at VDD.

When CLK rises, M5 pulls X down to B and MP joins T to G. Once G is high, MI joins B to the input,
and T and G rise with it to the input plus the capacitor's voltage. M4 then keeps X on B, so MP
stays on with its gate one capacitor voltage below its source. MB2 holds B at VSS for two gate
delays after CLK rises, so that G charges from T before B is released. In the schematic at tt,
B dips 0.45 V below VSS while G charges when MB2 is left out, and 0.04 V with it.

When CLK falls, M8 and MB turn on together. G discharges into B, which MB pulls to VSS, so G never
falls below B and never stands more than the capacitor's voltage above it. MC turns on once G is
low and recharges T.

The switch's p-well is B. While tracking B follows the input through MI, so the body of MS sits at
its source and its threshold does not move with the input. In hold B is at VSS.

Three details keep every device within the supply:

- The cascode M7 has VDD on its gate, so M8 never sees G. Between them N7 would float up towards
  G while tracking, through M7's leakage, and put 2.1 V across M8 at ss_hot. MK, a PMOS to VDD
  gated by CLKB, holds N7 at VDD while tracking.
- MI is one narrow finger, so that B, and with it G, rises no faster than the load follows. In the
  stress bench at ss_hot G stands at most 1.36 V above the load in the first 3 ns of tracking,
  which is the boost itself. With MI nine fingers wide it stands 1.52 V above it, which still
  passes the stress row but leaves less margin.
- The clock inverters' output tracks are placed so that no gate track of a clock net runs beside
  one of the opposite sense. An edge of CLK kicks CLKB beyond its rail through their coupling
  before the inverter responds. In the first layout CLKB and CLKD ran side by side and the
  extracted cell stressed its inverters by 0.10 V at ss_hot.

Devices
-------

Every length is 0.15 um. The body is B for the devices in the deep n-well and T for the two PMOS
on the boosted node.

=======  =========  ==================  =========  ======  ========================================
device   kind       drain, gate, source  width (um)  body    role
=======  =========  ==================  =========  ======  ========================================
MS       nfet_01v8  VOUT, G, VIN        8 (4 x 2)  B       the sampling switch
MI       nfet_01v8  VIN, G, B           0.42       B       joins B to the input while tracking
M4       nfet_01v8  X, G, B             0.84       B       keeps X on B while tracking
M7       nfet_01v8  G, VDD, N7          2          B       cascode of the gate's discharge
M8       nfet_01v8  N7, CLKB, B         2          B       discharges G into B in hold
MC       pfet_01v8  VDD, G, T           2          T       charges T to VDD in hold
MP       pfet_01v8  G, X, T             4          T       joins T to G while tracking
MB       nfet_01v8  B, CLKB, VSS        1          VSS     pulls B to VSS in hold
MB2      nfet_01v8  B, CLKBD, VSS       6          VSS     holds B after CLK rises
M5       nfet_01v8  X, CLK, B           0.42       VSS     pulls X to B as tracking starts
M6       pfet_01v8  X, CLK, VDD         0.42       VDD     holds X at VDD in hold
MK       pfet_01v8  N7, CLKB, VDD       0.42       VDD     holds N7 at VDD while tracking
MN1/MP1  inverter   CLKB from CLK       0.84/2     VSS/VDD
MN2/MP2  inverter   CLKD from CLKB      1/0.84     VSS/VDD
MN3/MP3  inverter   CLKBD from CLKD     2/4        VSS/VDD
CB       cap_mim    T, B                6 x 16                198.6 fF in the kit's model at tt
=======  =========  ==================  =========  ======  ========================================

Layout
------

The cell is a column of three regions in a ptap ring on VSS. At the bottom MC and MP sit in an
n-well of their own with an ntap ring on T. Above it is the boot capacitor, a 6 um by 16 um
``sky130_fd_pr__cap_mim_m3_1`` whose met3 plate runs out under B's joiner. Then come the switch's
rows in a ptap ring on B, inside a deep n-well whose n-well frame reaches 0.4 um beyond it and
1.03 um inside it and carries an ntap ring on VDD. At the top are the clock inverters and the
devices on VSS and VDD, NMOS below and PMOS in an ntap ring on VDD. Every other well is at least
4.5 um from the deep n-well. The rows are drawn by ``olicap.draw.rowcell``, as in the comparator:
each net runs on met2 tracks beside its rows out to a met3 joiner at the sides, B, T, G, X and VIN
on the left and VOUT, VDD, N7 and the clock nets on the right. VOUT's joiner is on the other side
from VIN's, next to VDD's, and joiners of clock nets of opposite sense are not neighbours.

The extraction keeps the switch's p-well as its own net, and LVS matches the subcircuit's bodies.
Magic's resistance extraction puts about 61 Ohm between each port and the terminals of MS, most of
it the diffusion contacts (185 Ohm each in the kit's Magic technology), which is why the extracted
on-resistance is above the schematic's.

Device stress
-------------

``benches/bootstrap.sp``, bench ``bootstrap`` of ``signoff/sar_adc.toml``, drives the extracted
switch with a load of 788 fF, just above the sampling capacitance of one side of the extracted DAC
at ss_hot, the largest of the three corners: 783.9 fF there and 654.3 fF at tt (``signoff sim
signoff/sar_adc.toml linearity --samples 0``, ``sampling_p_ff``). The input alternates
between 0.4 V and 1.4 V on successive samples at 20 MS/s, changing in the middle of each hold
phase, and CLK is high for 12.5 ns with 100 ps edges. Samples 1 to 4 start with the load reset to
VCM, as after a conversion. Samples 5 and 6 start from the previous sample, the other extreme,
which is where the plate sits if the bottom plates return before tracking starts (review R10).
Sample 7 tracks mid-scale for the on-resistance. The deck writes every node voltage, and
``benches/bootstrap_stress.py`` finds, for every device of the extracted netlist, the largest
difference between any two of its terminals over the whole run, and prints the largest excess over
the corner's supply as ``overstress_v``.

From ``signoff sim signoff/sar_adc.toml bootstrap`` on the layout of this step:

==========================  =========  =========  =========
figure                      tt         ss_hot     ff_cold
==========================  =========  =========  =========
overstress_v (V)            0.073      0.057      0.071
worst device                MC         MC         MC
on-resistance at 0.9 V      178 Ohm    260 Ohm    134 Ohm
==========================  =========  =========  =========

Row bootstrap_stress allows 0.1 V. The worst excess lasts a few tens of ps at the start of
tracking: G dips 57 to 73 mV below VSS as X and CLKB fall before MP turns on, which puts VDD plus
that dip across MC's gate and source. MS's largest gate-to-body voltage over the run is 1.72 V at
tt, 1.57 V at ss_hot and 1.83 V at ff_cold, and from its gate to either channel terminal in the
first 3 ns of tracking 1.50 V, 1.46 V and 1.62 V.

The stress script's tests include a run of ngspice on a small cell whose largest terminal
difference follows from its sources' corner values (0.25 V over 1.8 V, ngspice 0.250000), and a
case for each of the six terminal pairs in both orders.

The row is measured again in sar_core, with the DAC switching as in a conversion and the input
alternating in the same way (review R10). The top plate then starts each tracking phase near VCM,
which the reset here stands for, or at the previous sample, which samples 5 and 6 stand for.

On-resistance
-------------

The bench measures the on-resistance at mid-scale from the output's shift between a test current
of +100 uA and -100 uA out of the load while tracking 0.9 V. At tt the extracted switch gives
178 Ohm with G 1.46 V above the input, and the schematic 109 Ohm with G 1.62 V above it (the same
deck with the schematic, which has no wiring).

As a hand check, the boost follows from charge sharing. CB is 198.6 fF in the kit's model at tt.
The gates of MS, MI, M4 and MC add about 21 fF to G (8.3 fF/um2 of oxide over 1.7 um2 of gate, and
0.3 fF/um of overlap on each side of 11.3 um of width). The schematic's gate should then sit
1.8 V x 198.6 / (198.6 + 21) = 1.63 V above the input, against 1.62 V simulated. The extraction
adds 10.9 fF of fringe from T to B, which helps, and 14.6 fF from T and G to VDD and VSS, which
does not, so 1.8 V x 209.5 / (209.5 + 35.6) = 1.54 V, against 1.46 V simulated. Scaled by the gate
overdrive above a 0.45 V threshold, the schematic's 109 Ohm becomes 127 Ohm of channel at the
extracted gate voltage, so about 51 Ohm of the extracted 178 Ohm is the contacts and wiring.

Characterisation
----------------

``python3 benches/bootstrap_char.py`` runs the decks of ``benches/bootstrap_char.toml`` on the
extracted switch through ``signoff sim`` and writes ``build/bootstrap_char/report.rst``. Each switch
drives 788 fF from an ideal input at 20 MS/s with 12.5 ns of tracking. The figures below are from
its run at commit 04c63c4 (netlist digest 9f8de5c5ec13).

Tracking error
~~~~~~~~~~~~~~

The load starts at VCM or at the other extreme, and the error is v(VOUT) - v(VIN) just before CLK
falls. A quarter of an LSB is 0.49 mV.

==============================================  =========  =========  =========
figure                                          tt         ss_hot     ff_cold
==============================================  =========  =========  =========
largest error after 12.5 ns of the four steps   0.4 nV     17 nV      0.2 nV
last time the error exceeds 0.49 mV             2.21 ns    3.72 ns    1.50 ns
==============================================  =========  =========  =========

The error at the end of tracking is far below the limit at every corner, so the settling time is
the margin: 3.72 ns of the 12.5 ns at ss_hot. Most of it is the gate's boost. In the stress bench at
ss_hot G reaches 95 % of its final value 3.1 ns after CLK rises, since MI is narrow. The load's own
time constant is 260 Ohm x 788 fF = 205 ps, so a 1 V step needs 7.6 of them, 1.6 ns, and the load
follows the gate while it rises.

Distortion
~~~~~~~~~~

Two switches sample a full-scale sine, 0.5 V about VCM on each side in opposite phase, in a
coherent record of 64 samples over 3 cycles (937.5 kHz, near a tenth of the Nyquist frequency).
Each load is reset to VCM before each tracking phase and read 5 ns after CLK falls. The ENOB is
what the SINAD of the sampled values alone allows.

========  ==========  =========  ==========  ==========  =====================
corner    signal      SFDR (dB)  SINAD (dB)  ENOB (bit)  largest spur
========  ==========  =========  ==========  ==========  =====================
tt        P - N       84.7       84.4        13.73       third harmonic
tt        P alone     77.9       76.4        12.40       second harmonic
ss_hot    P - N       86.9       85.8        13.96       third harmonic
ss_hot    P alone     76.0       75.0        12.17       second harmonic
========  ==========  =========  ==========  ==========  =====================

The differential samples cancel the even harmonics of each side. The script's tests compare its
SFDR and SINAD with the closed forms for a sine and one harmonic of known level.

Pedestal
~~~~~~~~

The pedestal is the held value 5 ns after CLK falls less the tracked value just before, for DC
inputs from 0.4 V to 1.4 V. On one side at tt it runs from -11.0 mV at 0.4 V to -16.2 mV at 1.4 V,
a slope of -5.2 mV/V with at most 82 uV off the straight line. At ss_hot the slope is -5.9 mV/V
with 83 uV off it. The common part moves both top plates together, and the differential part is
a straight line, a gain error of 0.52 % at tt and 0.59 % at ss_hot, with at most 58 uV off it.

As a hand check at mid-scale, half of MS's channel charge, 8.3 fF/um2 x 1.2 um2 x (1.46 V - 0.45 V)
= 10 fC, gives 6.4 mV on 788 fF, and the gate's swing of about 1.35 V below the point where MS
turns off couples a further 4.4 mV through 2.6 fF of overlap on the VOUT side: 10.8 mV against
13.4 mV simulated. The slope comes mostly from that overlap, 2.6 fF / 788 fF = 3.3 mV/V, and from
the boost falling about 60 mV per volt of input through the extracted capacitance from T and G to
VDD and VSS, 0.8 mV/V: 4.1 mV/V against 5.2 mV/V simulated.

Hold
~~~~

At ss_hot, over the 32 ns of a conversion, one side holds 0.4 V and the other 1.4 V while the
inputs move 1 V to the other extreme 2 ns after CLK falls. Leakage moves each held value by
-1.9 uV (-1.86 uV and -1.78 uV). As a second simulation, MS's four fingers alone with the geometry
of the extraction, its gate and p-well at VSS, draw 38 pA and 42 pA from the held plate in the
same two states, which is -1.3 uV and -1.4 uV over 27 ns on 788 fF.

The input's own step couples onto the held value far more: +2.61 mV and -2.71 mV on the two sides,
5.3 mV differential, for the 1 V step. The extraction puts 2.1 fF between VIN and VOUT, mostly the
alternating source and drain columns of MS's fingers, and 2.1 fF / 790 fF is 2.7 mV per volt. In
the ADC the input keeps moving while the conversion runs. A full-scale sine near a tenth of the
Nyquist frequency moves the differential input by up to about 0.2 V in 32 ns, which puts about
0.5 mV, a quarter of an LSB, on the top plates by the last decisions.

Power
~~~~~

Both switches at 20 MS/s and tt, with complementary inputs and the loads reset before each
tracking phase, draw 24.7 uW from VDD with the inputs alternating between 0.4 V and 1.4 V, and
24.8 uW with the sine, against a budget of 40 uW. CLK comes from an ideal source that drives only
gates, and it takes back 0.4 uW through the coupling of CLK to nodes that VDD drives in step with
it. As a second simulation, the stress bench's VDD current over three whole periods at tt gives
12.34 uW for one switch.

Open items
----------

- The stress row is measured here on the switch alone with a capacitor for the DAC. sar_core will
  measure it again with the DAC switching.
- The input couples 2.7 mV per volt onto the held sample, 0.27 % of the input's change while the
  conversion runs. sar_core can cancel most of it with an off NMOS of the same size from each side's
  input to the other side's top plate, since the two inputs move in opposite directions. The cell's
  interface has one input, so this is not done inside it.
- A 64-sample record folds harmonics above the tenth onto the bins of lower ones, and the 63rd and
  65th onto the signal's own bin. ``tests/test_bootstrap_char.py`` lists this as an expected miss.
