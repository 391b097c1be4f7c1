Comparator
==========

sar_comparator decides the sign of the DAC's differential top-plate voltage once for each bit. It
follows Figure 2 of "Ultra-low power 10-bit 50-90 MSps SAR ADCs in 65 nm CMOS for multi-channel
ASICs" (section 2): two dynamic gain stages, a latch, and a decision stage that makes VALID. It
draws no static current. ``olicap/blocks/comparator.py`` writes its layout and its subcircuit from
one parameter set (``SIZES``).

Ports
-----

=====  =========  ===================================================================
port   direction  description
=====  =========  ===================================================================
INP    input      the P side's top plate, common mode 0.9 V
INN    input      the N side's top plate
CLK    input      COMP_CLK from the logic, high evaluates and low resets
OUTP   output     rises when INP is above INN, low in reset
OUTN   output     rises when INN is above INP, low in reset
VALID  output     rises once either output is high, low in reset
VDD    supply     1.8 V
VSS    supply     ground
=====  =========  ===================================================================

Operation
---------

While CLK is low, PMOS switches hold the first stage's drains (FP, FN) at VDD, NMOS switches hold
the second stage's outputs (RP, RN) at VSS, and the latch nodes (QP, QN) sit at VDD, shorted
together by a PMOS equaliser. The nodes between the latch's NMOS devices (SP, SN) are pulled to
VDD as well. OUTP and OUTN are inverters on QP and QN, so both are low, and VALID, a NAND of QP and
QN, is low too.

When CLK rises, the NMOS input pair's tail switch turns on and both drains fall. The drain on the
side of the higher input falls faster. Once the drains have fallen by a PMOS threshold, the second
stage's PMOS pair starts to charge RP and RN, faster on that same side, and RP and RN drive the
latch's input devices in series with its cross-coupled NMOS. The latch pulls QP low when INP is
above INN, so OUTP and VALID rise. The outputs then hold until CLK falls, as the handshake with the
logic needs (review R13).

VALID is drawn as two NAND gates with their inputs swapped, so that QP and QN see the same load.
This is the symmetric decision stage of the paper.

Devices
-------

The two halves are mirror images. Every length is 0.15 um except the input pair's.

=========================================  =====================  ==========  ===========
devices                                    kind                   W (um)      L (um)
=========================================  =====================  ==========  ===========
input pair MINP, MINN                      nfet_01v8              8 each      0.5
tail MTAIL                                 nfet_01v8              4
first-stage resets MRSTP, MRSTN            pfet_01v8              1 each
second stage MSECP, MSECN                  pfet_01v8              2 each
second-stage resets MCLRP, MCLRN           nfet_01v8              2 each
latch inputs MLINP, MLINN                  nfet_01v8              2 each
latch NMOS MLNP, MLNN                      nfet_01v8              2 each
latch PMOS MLPP, MLPN                      pfet_01v8              2 each
latch resets MLRP, MLRN                    pfet_01v8              2 each
latch source resets MSRP, MSRN             pfet_01v8              1 each
latch equaliser MLEQ                       pfet_01v8              1
output inverters MONP, MONN, MOPP, MOPN    nfet_01v8, pfet_01v8   2 and 4
VALID NAND MVTA, MVLA, MVTB, MVLB, MVPP,   nfet_01v8, pfet_01v8   1 and 4
MVPN
clock inverter MCKN, MCKP                  nfet_01v8, pfet_01v8   2 and 2
=========================================  =====================  ==========  ===========

Layout
------

Every device is a row of fingers with a dummy at each end of the row, and the rows are stacked in
three sections: the tail and the input pair, the PMOS devices, and the latch's NMOS devices with
the output stage. A p-tap ring surrounds the cell, each PMOS section has an n-tap ring of its own,
and a p-tap strip runs between sections so that every n-diffusion lies within 15 um of a substrate
tie. The cell is 34.3 um by 63.6 um.

The input pair is a common centroid over two rows. In one row MINP's fingers are on the left and
MINN's on the right, and in the other row the order is swapped. Every other row holds both halves
mirrored about the cell's centre line, so that a P-side device and its N-side twin have the same
neighbours. Each net runs on a met2 track beside its row, out to a met3 joiner that ties the net's
tracks together. The P half's joiners are on the left and the N half's on the right, in mirrored
order, and the shared nets (the tail, CLK, CLKB, VALID, VDD) have a joiner on each side. A P-side
track and its N-side twin share one track where they don't overlap. The wires that must cross
the centre line are the first-stage drains in the second input row and the cross-coupled gates of
the latch, and each pair of crossing tracks has a shared net between them or is swapped in order
from one row to the other.

The extraction (parasitics "rc") leaves a small asymmetry, mostly from the crossing tracks. The
wiring capacitance is 12.2 fF on FP against 11.7 fF on FN, and 29.0 fF on QP against 30.1 fF on
QN. That is the source of the systematic offset below.

Magic's extraction draws the supply rings as dense resistor meshes, 2,546 resistors among a few
hundred nodes. ngspice runs about five times slower on them, and they changed neither the decision
time nor the power of a test run in the fourth digit. ``make merged`` therefore writes
build/merged/sar_comparator.spice, Magic's netlist with every piece of VDD and of VSS merged into
one node (``python3 -m olicap.netlist``), and signoff/sar_adc.toml names that netlist as the
cell's ``extracted``. Every signal net keeps its resistors and every capacitor is kept.

Offset
------

The comparator bench (``benches/comparator.sp``, post script ``benches/comparator_offset.py``)
finds the input that flips the decision by a 14-step binary search between -400 mV and 400 mV, a
resolution of 49 uV, at a common mode of 0.9 V. The wide bracket lets the bench measure the planted
fault below. Each trial runs two clock cycles at its input and
reads the second decision. The first decision after an operating point comes out about 0.8 mV
away from that of the cycles that follow, because the tail node starts at its quiescent level
rather than where the last evaluation left it. In a conversion the comparator always follows
another cycle, so the second decision is the one that counts.

Over the 40 mismatch samples at tt of ``signoff sim signoff/sar_adc.toml comparator --corner tt``
on netlist e5f76ab70060, the offset is -0.79 mV on average with a standard deviation of 4.12 mV.
It runs from -8.86 mV to 10.18 mV, so offset_every_sample reads 10.18 mV (limit 15). The mean
plus three sigma is 11.57 mV and the mean minus three sigma -13.15 mV, and offset_3sigma reads the
latter, 1.85 mV inside its limits of -15 and 15 mV (the CI run at commit bcfc241 gives the same).

The planted fault draws MINP with half its fingers (``tests/faults/comparator_input_half_width.patch``),
in both views, so LVS still matches. Its offset comes out between 90.4 mV and 112.6 mV in all 40
samples, and offset_every_sample fails (``signoff run signoff/sar_adc.toml --only faults``).

Sign-off's mismatch samples use the kit's combined models, which vary each device's threshold
alone (delvto), by 3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8 over the square root of
the area, with a further factor for small nfet devices. The extracted netlist has one instance a
finger, so each finger draws its own. ``python3 benches/comparator_pelgrom.py --measured 4.12``
takes the sigma of each mirrored pair's threshold difference from those parameters and its
sensitivity, the offset shift for a 5 mV threshold step on one device of the pair on the
schematic, and sums the contributions in quadrature.

==================  ========  ==============  ===========  ============
pair                W/L (um)  sigma of pair   sensitivity  contribution
==================  ========  ==============  ===========  ============
MINP, MINN          8/0.5     3.05 mV         1.00         3.04 mV
MLNP, MLNN          2/0.15    20.4 mV         0.067        1.36 mV
MSECP, MSECN        2/0.15    15.1 mV         -0.065       0.98 mV
MLINP, MLINN        2/0.15    20.4 mV         0.046        0.93 mV
every other pair                              below 0.005  below 0.05 mV
==================  ========  ==============  ===========  ============

The total is 3.59 mV, and the 40 samples gave 4.12 mV, 1.15 times that. A sigma from 40 samples
is known to about 11 %, so the two agree, and a factor of 2 in either would show. The stages
behind the pair add about two fifths of the input pair's variance, because the gain in front of
them is only about 15 at the moment the latch takes over.

Noise
-----

A dynamic comparator has no fixed operating point, so the noise bench (``benches/noise.sp``, post
script ``benches/comparator_noise.py``) takes the .noise estimate at a frozen point of the
evaluation phase. CLK is held high, so the tail switch is on and the resets are off. The first
stage's drains are held 0.25 V below the supply, about halfway through the swing they make before
the latch takes over, through 1 kH inductors that are open at the frequencies read. The output is
the difference of the two drains and the input the differential input, and the input-referred
density is read at 1 GHz.

While the latch has not started, the first stage's current difference keeps integrating on its
drains, and the second stage passes that difference on. So the estimate is the density over the
noise bandwidth of a boxcar of length T, 1/(2 T), with T measured in a noiseless transient from
CLK rising to the first latch node leaving the supply by a tenth. Before that we tried T up to the
second stage turning on, which ended about 0.15 ns earlier and put the ratio at 0.78 to 0.82.
The transient showed that the input is integrated for longer than that.

ngspice has no device noise in a transient. The transient therefore carries the .noise density at
the input, as a Gaussian source held for 20 ps, over 400 clock cycles while the input ramps across
2.5 sigma of the estimate on either side of the noiseless flip point. A probit fit of the decisions
against the input gives the sigma of the S-curve, and noise.ratio is that sigma over the estimate.
What the row tests is the integration model, that the comparator weights its input noise as a
boxcar of length T does. It does not test the .noise density itself, which the transient takes
over unchanged.

The figures come from the noise runs of ``.ci/run`` on a clean clone of cbf8a99, on netlist
e5f76ab70060.

=========  ================  ======  ===============  =============  =====
corner     density at 1 GHz  T       .noise estimate  S-curve sigma  ratio
=========  ================  ======  ===============  =============  =====
tt         9.42 nV/rtHz      442 ps  317 uV           363 uV         1.15
ss_hot     12.80 nV/rtHz     530 ps  393 uV           449 uV         1.14
ff_cold    7.23 nV/rtHz      377 ps  263 uV           273 uV         1.04
=========  ================  ======  ===============  =============  =====

noise_agreement wants the ratio between 0.77 and 1.3. With 400 decisions the S-curve's sigma is
known to about 9 %.

As a hand estimate, a pair whose devices have a drain-current noise of 4 kT gamma gm each and
integrate it for T has an input-referred sigma of sqrt(4 kT gamma / (gm T)). The noise bench
measures the pair's gm as 0.793 mS at tt. With the textbook gamma of 2/3 this gives 178 uV, about
half the S-curve's 363 uV. The kit's model gives one input device a gamma of 2.03 at this bias (its
drain-current noise at 1 GHz over 4 kT gm, in ``benches/comparator_noise_hand.py``), and with that
the hand estimate is 310 uV, 0.98 of the .noise estimate and 0.85 of the S-curve. So the .noise
estimate is the input pair's channel noise, and the S-curve adds some 15 % from integrating it over
a window that is not quite a boxcar.

Characterisation
----------------

The figures below come from ``python3 benches/comparator_char.py`` on netlist e5f76ab70060, with
50 fF on OUTP, OUTN and VALID (the wiring of the logic macro's pins and the gates behind them).
Its full report is build/comparator_char/report.rst. Each input is applied above the flip point of
the first decision after an operating point.

Decision time, from CLK rising to VALID rising:

=========  ================  =========  =========  =========  ==========
corner     flip point (mV)   0.1 LSB    0.5 LSB    1 LSB      10 LSB
=========  ================  =========  =========  =========  ==========
tt         -0.95             1.10 ns    0.99 ns    0.93 ns    0.73 ns
ss_hot     -2.74             1.49 ns    1.38 ns    1.30 ns    0.99 ns
ff_cold    0.04              0.78 ns    0.73 ns    0.70 ns    0.58 ns
=========  ================  =========  =========  =========  ==========

VALID falls 0.42 ns after CLK falls at tt, 0.57 ns at ss_hot and 0.34 ns at ff_cold.

Allowing 1.0 ns from CLK rising at ss_hot, the comparator misses inputs within 20.1 mV below and
18.1 mV above its flip point, a window of 19.6 LSB. At ss_hot the ordinary decision time is longer
than that allowance, so this is no metastability window in the usual sense.

At tt one decision with its reset takes 1.46 pJ from VDD, 0.32 pJ of it for the three 50 fF loads.
Ten decisions a sample at 20 MS/s make 292 uW, 64 uW of it in the loads.

With each input on a floating 0.6 pF plate at tt, the evaluation phase moves the plates' common
mode by 23.8 mV and their difference by 0.78 mV, and the reset phase by 26.4 mV and 0.61 mV. A
difference of 70 uV is left at the end of the cycle.

Open items
----------

- The budget gives the comparator about 50 uW at 20 MS/s. It takes 292 uW, 228 uW without its
  loads. Most of it charges wiring: the tracks and joiners of the row layout add 12 fF to each
  first-stage drain and 29 fF to each latch node.
- The logic's characterisation assumed 0.5 ns at tt and 1.0 ns at ss_hot for a decision, and a
  clear 0.1 ns after CLK falls. The comparator takes 0.93 ns and 1.30 ns at 1 LSB and clears in
  0.42 ns and 0.57 ns, so the 3.0 ns a bit at ss is further out of reach.
- The first decision after a long reset has its flip point about 0.8 mV away from the later ones.
