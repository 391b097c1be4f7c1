Linearity yield under unit mismatch
===================================

.. Written by olicap/model/yield_study.py; run it again rather than editing this file.

Each sample draws every unit capacitor of both DAC sides from a Gaussian with the unit sigma of
the model, builds the groups (32, 16, 8, 4, 2 and 1 units on the MSB side, 4, 2 and 1 units and
the one-unit split capacitor on the LSB side) from their own units, and converts with the
behavioural loop (``olicap.model.loop``) without parasitics or noise. A sample passes when its
worst DNL is at most 0.8 LSB, its worst INL (end-point fit) at most 1.0 LSB and no code
is missing, as the linearity rows ask of each of their 20 samples. The last column is the
chance that 20 samples all pass, the share of passing samples to the power 20, so a 1 there
means that every sample of the row passed, not a proof that none can fail.

The unit sigma is the model's coefficient over the square root of the unit's area: 0.47 % um for
sw_mm_cmim of the kit's libs.tech/combined models, which sign-off loads, and 2.8 % um for the
older libs.tech/ngspice model of cap_mim_m3_1. The whole unit is varied, as the older model does,
although the combined model varies only the area term, so the combined rows are slightly
pessimistic. The unit capacitance is the kit's 2 fF/um2 over the drawn size grown by 0.15 um.

===============================  =========  ===========  ==========  ================  ================  ==========  ==========  ================  =========  ========
model                            unit (um)  unit C (fF)  unit sigma  median worst DNL  median worst INL  DNL <= 0.8  INL <= 1.0  no missing codes  all three  20 of 20
===============================  =========  ===========  ==========  ================  ================  ==========  ==========  ================  =========  ========
libs.tech/combined (sw_mm_cmim)  2          9.2          0.235 %     0.100             0.157             1.000       1.000       1.000             1.000      1
libs.tech/combined (sw_mm_cmim)  3          19.8         0.157 %     0.067             0.105             1.000       1.000       1.000             1.000      1
libs.tech/combined (sw_mm_cmim)  4          34.4         0.118 %     0.050             0.076             1.000       1.000       1.000             1.000      1
libs.tech/combined (sw_mm_cmim)  5          53.0         0.094 %     0.039             0.062             1.000       1.000       1.000             1.000      1
libs.tech/combined (sw_mm_cmim)  6          75.6         0.078 %     0.033             0.051             1.000       1.000       1.000             1.000      1
libs.tech/combined (sw_mm_cmim)  8          132.8        0.059 %     0.025             0.039             1.000       1.000       1.000             1.000      1
libs.tech/combined (sw_mm_cmim)  10         206.0        0.047 %     0.020             0.031             1.000       1.000       1.000             1.000      1
libs.tech/combined (sw_mm_cmim)  12         295.2        0.039 %     0.016             0.026             1.000       1.000       1.000             1.000      1
libs.tech/ngspice (older)        2          9.2          1.400 %     0.561             0.899             0.749       0.603       0.929             0.580      1.86e-05
libs.tech/ngspice (older)        3          19.8         0.933 %     0.400             0.626             0.917       0.889       0.984             0.870      0.0617
libs.tech/ngspice (older)        4          34.4         0.700 %     0.305             0.465             0.985       0.990       1.000             0.981      0.681
libs.tech/ngspice (older)        5          53.0         0.560 %     0.233             0.367             0.999       1.000       1.000             0.999      0.98
libs.tech/ngspice (older)        6          75.6         0.467 %     0.201             0.305             1.000       1.000       1.000             1.000      1
libs.tech/ngspice (older)        8          132.8        0.350 %     0.149             0.234             1.000       1.000       1.000             1.000      1
libs.tech/ngspice (older)        10         206.0        0.280 %     0.119             0.184             1.000       1.000       1.000             1.000      1
libs.tech/ngspice (older)        12         295.2        0.233 %     0.102             0.157             1.000       1.000       1.000             1.000      1
===============================  =========  ===========  ==========  ================  ================  ==========  ==========  ================  =========  ========

With the older model the smallest unit studied whose 20 samples all pass with a chance of at
least 0.9 is 5 um. It samples on 3.39 pF on each side, against 0.59 pF for the 2 um unit. The array's area and the drivers' charge per conversion grow in
the same proportion.

The table was made with ``python3 -m olicap.model.yield_study`` at commit d6f6dd3 on 2026-12-24, with 1000
samples for each row and the seed 2026.
