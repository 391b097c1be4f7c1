Behavioural model of the ADC
============================

The ADC's DNL, INL and ENOB come from the DAC weights run through a behavioural loop in
``olicap.model``. The loop converts with the real capacitances of both DAC sides, so extracted or
mismatched weights show up in the figures as they would on silicon, while the transistor-level
benches stay short.

The loop
--------

``olicap.model.loop`` holds each side as its six MSB capacitors (32C to 1C), its three LSB
capacitors (4C, 2C and 1C), the split capacitor, the parasitic of the LSB top plate (Cp) and the
parasitic of the MSB top plate to ground. The MSB top plate samples the input with every bottom
plate at VCM, and the LSB top plate is held at VCM. During conversion both top plates float, and
the model solves the charge on the two of them for every move of a bottom plate. An LSB capacitor
Ck therefore weighs Ck Cs / (Cs + 7C + Cp) on the MSB side, and the parasitic of the MSB top plate
shrinks every step alike, which costs input range but no linearity.

The comparator decides whether the P top plate is above the N top plate, less its offset, with a
fresh Gaussian draw of its noise at each of the ten decisions. After each of the first nine
decisions the next capacitor of each side leaves VCM, the P side to VREFN and the N side to VREFP
on a 1, the reverse on a 0. The sampled differential input carries kT/C noise. Both draws come
from a numpy generator with a fixed seed. The output code is offset binary. With binary weights
and no parasitics the LSB is 1/511 V (1.957 mV), since each top plate carries 63 7/8 units and
not 64.

Comparator noise acts on the result as input noise while it is small against the LSB (0.4 mV
against 1.96 mV in the budget). From about one LSB upwards the later decisions average it, and
the loop then reports less noise than the same sigma at the input would give (0.87 LSB effective
for 1 LSB, 1.57 LSB for 2 LSB, in ten seeds at -0.5 dBFS). kT/C noise enters exactly as input
noise.

Linearity and spectrum
----------------------

``olicap.model.linearity`` finds the transition level of each code 1 to 1023 by bisection on the
noise-free converter, which a SAR's monotonic transfer allows. DNL is taken over codes 1 to 1022
and INL over the transitions, both against the end-point line, and a code of zero width is
missing. The same weights are also run as a sine that overdrives the measured full scale by 2 %,
262,144 samples with every phase distinct, and the transition levels are rebuilt from the code
histogram (T_k = C - A cos(pi CH_(k-1) / M)). The largest difference between the two DNLs is
``dnl_histogram_gap_lsb``. On binary weights it is 0.012 LSB.

``olicap.model.spectrum`` records 1024 points of a sine at 51/1024 of the sample rate, at -0.5 dB
of the measured full scale (1024 LSB of the end-point line, centred between the first and last
transitions), and reads SINAD and SFDR from the FFT with no window. ENOB is (SINAD - 1.76) / 6.02.
The sine starts half a sample of phase past zero, so that no sample lands on the mid-scale
transition of an ideal converter. A binary converter gives 9.916 bits.

The command
-----------

::

   python3 -m olicap.model --weights FILE.json [--noise-mv X] [--ktc-mv X] [--offset-mv X] [--seed N]
   python3 -m olicap.model --ideal

prints ``dnl_lsb``, ``inl_lsb``, ``missing_codes``, ``dnl_histogram_gap_lsb`` and ``enob_bits``,
one a line. The noise and offset are in mV at the comparator's input, and the noise only enters
ENOB. FILE.json holds the two sides::

   {"p": {"msb": [32, 16, 8, 4, 2, 1], "lsb": [4, 2, 1], "split": 1, "lsb_parasitic": 0, "top_parasitic": 0},
    "n": {"msb": [32, 16, 8, 4, 2, 1], "lsb": [4, 2, 1], "split": 1, "lsb_parasitic": 0, "top_parasitic": 0}}

Every value is in one unit of capacitance. A missing or garbled file, a wrong count, a
non-positive capacitor or a negative parasitic ends the command with status 2.

``benches/dac_weights.py LOG NETLISTS OUT.json`` writes such a file from a mim_array run of
``signoff/prims_sky130.toml`` (the group capacitances at one corner) and the extracted arrays
(the capacitance of each top plate to REF and the substrate, plus the spare unit on the MSB side).
For the arrays of that configuration at tt, from the run that ``benches/ci_budget.py`` made at
commit bf72e13::

   python3 benches/dac_weights.py build/signoff/prims_sky130/spec/mim_array/tt/run.log \
       build/signoff/prims_sky130/netlists build/weights_tt.json
   python3 -m olicap.model --weights build/weights_tt.json

gives a mean unit of 9.82 fF, Cp of 0.31 units, a DNL of 0.36 LSB, an INL of 0.62 LSB, no missing
codes and 9.50 bits with no noise. Cp is three times the 0.1 unit that the lsb_parasitic row
allows, mostly the LSB top plate's 1.9 fF to the dummy ring (REF) and 1.1 fF to the substrate, and
it sets most of that DNL. The LSB array has since been redrawn, and the linearity bench of
``signoff/sar_adc.toml`` writes the same file from the extracted sar_dac (doc/dac.rst).

Yield under mismatch
--------------------

``python3 -m olicap.model.yield_study`` draws 1,000 seeded mismatch samples of both sides for
each mismatch model and unit size, from binary weights and from the extracted DAC's weights, and
writes doc/linearity_yield.rst.

The MCS model
-------------

``olicap.model.mcs`` gives the switching steps of merged capacitor switching as section 2.1 of
"Ultra-low power 10-bit 50-90 MSps SAR ADCs in 65 nm CMOS for multi-channel ASICs" describes
them: for any input or any of the 1024 codes, the ten decisions and, after each of the first
nine, which capacitor of which side moves to VREFP and which to VREFN. It shares no code with the
loop's own switching, and it keeps exactly binary weights, since gain and parasitics belong to the
loop. The RTL will be checked against it over every code. The model reads a residue of exactly
zero as a 1, the loop as a 0; both put the transition into code 512 at zero input.
