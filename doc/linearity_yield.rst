Linearity yield under unit mismatch
===================================

.. Written by olicap/model/yield_study.py; run it again rather than editing this file.

In the rows of ideal weights each sample draws every unit capacitor of both DAC sides from a
Gaussian with the unit sigma of the model, builds the groups (32, 16, 8, 4, 2 and 1 units on the MSB
side, 4, 2 and 1 units and the one-unit split capacitor on the LSB side) from their own units, and
converts with the behavioural loop (``olicap.model.loop``) without parasitics or noise. A sample
passes when its worst DNL is at most 0.8 LSB, its worst INL (end-point fit) at most 1.0 LSB and no
code is missing, as the linearity rows ask of each of their 20 samples. The last column is the
chance that 20 samples all pass, the share of passing samples to the power 20, so a 1 there means
that every sample of the row passed, not a proof that none can fail.

The unit sigma is the model's coefficient over the square root of the unit's area: 0.47 % um for
sw_mm_cmim of the kit's libs.tech/combined models, which sign-off loads, and 2.8 % um for the older
libs.tech/ngspice model of cap_mim_m3_1. The whole unit is varied, as the older model does, although
the combined model varies only the area term, so the combined rows are slightly pessimistic. The
unit capacitance is the kit's 2 fF/um2 over the drawn size grown by 0.15 um.

The rows of extracted weights start from tests/cases/linearity_yield/sar_dac_tt.json: the weights of
both sides in fF that benches/dac_linearity.py wrote from the linearity bench of
signoff/sar_adc.toml on the RC-extracted sar_dac at tt and nominal supply, run as ``signoff sim
signoff/sar_adc.toml linearity --corner tt --samples 0`` at commit afc282d. Its LSB and split values
are the loop's equivalents, which reproduce the measured charges exactly, couplings from the LSB
bottom plates straight to the MSB top plate included, and its parasitics are the matching ones. With
no mismatch the loop gives these weights a DNL of 0.186 LSB and an INL of 0.584 LSB. Each sample
multiplies every group of each side, the split included, by the mean of its own units' relative
draws, which also varies the couplings folded into the LSB and split values, and keeps the
parasitics as extracted. For unit sizes other than the drawn 2 um every capacitance of the file,
parasitics included, is scaled by the ratio of the unit capacitances. This holds each parasitic at
its extracted share of the unit, which is pessimistic for larger units, since the wiring grows more
slowly than the area. The extracted rows of one model thus differ only in the unit sigma.

===============================  =========  =========  ===========  ==========  ================  ================  ==========  ==========  ================  =========  ========
model                            weights    unit (um)  unit C (fF)  unit sigma  median worst DNL  median worst INL  DNL <= 0.8  INL <= 1.0  no missing codes  all three  20 of 20
===============================  =========  =========  ===========  ==========  ================  ================  ==========  ==========  ================  =========  ========
libs.tech/combined (sw_mm_cmim)  ideal      2          9.2          0.235 %     0.100             0.157             1.000       1.000       1.000             1.000      1
libs.tech/combined (sw_mm_cmim)  ideal      3          19.8         0.157 %     0.067             0.105             1.000       1.000       1.000             1.000      1
libs.tech/combined (sw_mm_cmim)  ideal      4          34.4         0.118 %     0.050             0.076             1.000       1.000       1.000             1.000      1
libs.tech/combined (sw_mm_cmim)  ideal      5          53.0         0.094 %     0.039             0.062             1.000       1.000       1.000             1.000      1
libs.tech/combined (sw_mm_cmim)  ideal      6          75.6         0.078 %     0.033             0.051             1.000       1.000       1.000             1.000      1
libs.tech/combined (sw_mm_cmim)  ideal      8          132.8        0.059 %     0.025             0.039             1.000       1.000       1.000             1.000      1
libs.tech/combined (sw_mm_cmim)  ideal      10         206.0        0.047 %     0.020             0.031             1.000       1.000       1.000             1.000      1
libs.tech/combined (sw_mm_cmim)  ideal      12         295.2        0.039 %     0.016             0.026             1.000       1.000       1.000             1.000      1
libs.tech/ngspice (older)        ideal      2          9.2          1.400 %     0.561             0.899             0.749       0.603       0.929             0.580      1.86e-05
libs.tech/ngspice (older)        ideal      3          19.8         0.933 %     0.400             0.626             0.917       0.889       0.984             0.870      0.0617
libs.tech/ngspice (older)        ideal      4          34.4         0.700 %     0.305             0.465             0.985       0.990       1.000             0.981      0.681
libs.tech/ngspice (older)        ideal      5          53.0         0.560 %     0.233             0.367             0.999       1.000       1.000             0.999      0.98
libs.tech/ngspice (older)        ideal      6          75.6         0.467 %     0.201             0.305             1.000       1.000       1.000             1.000      1
libs.tech/ngspice (older)        ideal      8          132.8        0.350 %     0.149             0.234             1.000       1.000       1.000             1.000      1
libs.tech/ngspice (older)        ideal      10         206.0        0.280 %     0.119             0.184             1.000       1.000       1.000             1.000      1
libs.tech/ngspice (older)        ideal      12         295.2        0.233 %     0.102             0.157             1.000       1.000       1.000             1.000      1
libs.tech/combined (sw_mm_cmim)  extracted  2          9.2          0.235 %     0.237             0.592             1.000       1.000       1.000             1.000      1
libs.tech/combined (sw_mm_cmim)  extracted  3          19.8         0.157 %     0.214             0.586             1.000       1.000       1.000             1.000      1
libs.tech/combined (sw_mm_cmim)  extracted  4          34.4         0.118 %     0.208             0.583             1.000       1.000       1.000             1.000      1
libs.tech/combined (sw_mm_cmim)  extracted  5          53.0         0.094 %     0.204             0.584             1.000       1.000       1.000             1.000      1
libs.tech/combined (sw_mm_cmim)  extracted  6          75.6         0.078 %     0.202             0.586             1.000       1.000       1.000             1.000      1
libs.tech/combined (sw_mm_cmim)  extracted  8          132.8        0.059 %     0.196             0.584             1.000       1.000       1.000             1.000      1
libs.tech/combined (sw_mm_cmim)  extracted  10         206.0        0.047 %     0.194             0.584             1.000       1.000       1.000             1.000      1
libs.tech/combined (sw_mm_cmim)  extracted  12         295.2        0.039 %     0.193             0.584             1.000       1.000       1.000             1.000      1
libs.tech/ngspice (older)        extracted  2          9.2          1.400 %     0.645             1.143             0.689       0.339       0.879             0.339      4.02e-10
libs.tech/ngspice (older)        extracted  3          19.8         0.933 %     0.464             0.887             0.887       0.674       0.971             0.673      0.000363
libs.tech/ngspice (older)        extracted  4          34.4         0.700 %     0.355             0.723             0.977       0.869       0.995             0.869      0.0603
libs.tech/ngspice (older)        extracted  5          53.0         0.560 %     0.324             0.678             0.993       0.929       0.998             0.929      0.229
libs.tech/ngspice (older)        extracted  6          75.6         0.467 %     0.297             0.643             0.996       0.970       1.000             0.970      0.544
libs.tech/ngspice (older)        extracted  8          132.8        0.350 %     0.267             0.613             1.000       0.998       1.000             0.998      0.961
libs.tech/ngspice (older)        extracted  10         206.0        0.280 %     0.245             0.597             1.000       1.000       1.000             1.000      1
libs.tech/ngspice (older)        extracted  12         295.2        0.233 %     0.237             0.599             1.000       1.000       1.000             1.000      1
===============================  =========  =========  ===========  ==========  ================  ================  ==========  ==========  ================  =========  ========

With the older model the smallest unit studied whose 20 samples all pass with a chance of at least
0.98 is 5 um with ideal weights and 10 um with the extracted weights. At 10 um each side samples on
13.16 pF of units, against 0.59 pF at 2 um; the array's area and the drivers' charge per conversion
grow in the same proportion.

The table was made with ``python3 -m olicap.model.yield_study`` at commit 7b2bf9a on 2026-12-25,
with 1000 samples for each row and the seed 2026.
