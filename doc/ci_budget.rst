CI budget
=========

.. Written by benches/ci_budget.py; run it again rather than editing this file.

CI must end within 60 minutes on a machine with 2 cores and 24 GB, which gives 120 CPU-minutes.
The plan keeps 10 of them spare. The table holds the plan's budget for each item and, for each
item that exists, the CPU time (user and system, every process) and the peak resident memory of
one process that ``benches/ci_budget.py`` measured at commit bc986e7 on 2026-12-25,
with every command held to 2 of the machine's 8 cores by taskset.

==============================================================  ================  ===================  ============  ==============================================================================================================================================================================================================================================  =============  =================
CI item                                                         runs              planned CPU-minutes  planned peak  measured CPU-minutes                                                                                                                                                                                                                            measured peak  wall time
==============================================================  ================  ===================  ============  ==============================================================================================================================================================================================================================================  =============  =================
install and tests                                               1                 5                    2 GB          1.92                                                                                                                                                                                                                                            0.28 GB        0:04.79 + 1:49.38
build, including the logic macro                                1                 5                    2 GB          1.98                                                                                                                                                                                                                                            0.57 GB        1:39.39
primitives on both kits, with their faults                      2 configurations  8                    1 GB          0.96                                                                                                                                                                                                                                            0.40 GB        0:18.75 + 0:13.46
OTA on both kits                                                2 configurations  8                    1 GB          not built yet
ADC DRC, LVS and extraction                                     6 cells           8                    3 GB          57.97 (sar_comparator, sar_dac, sar_bootstrap and sar_logic, with the comparator's offset and noise benches and fault, the DAC's linearity bench and three faults, and the bootstrap's stress bench and two faults, which the next rows count)  1.73 GB        31:33.63
comparator offset (2 x 40 samples) and noise                    83                6                    0.5 GB        in the sar_adc run above
bootstrap and linearity (weights at 3 corners and 20 samples)   26                6                    0.5 GB        in the sar_adc run above; the bootstrap's parts are timed below
record, 64 conversions at tt                                    1                 20                   3 GB          not built yet
conversion, 2 inputs at 3 corners and 1 at 40 MS/s              4                 20                   3 GB          not built yet
DEL9 fault: macro rebuild, extraction, conversion at 3 corners  1                 18                   3 GB          not built yet
other ADC faults (two DNL, offset, LVS, two device stress)      6                 6                    1 GB          in the sar_adc run above
==============================================================  ================  ===================  ============  ==============================================================================================================================================================================================================================================  =============  =================

An item that grows past its budget is made cheaper first (fewer probed nodes, C-only parasitics
inside the logic macro, the longest time step that settling allows), never by dropping a corner,
an input or a fault.

Parts of the sar_adc run
------------------------

Signoff runs a configuration as a whole, so these parts of the sar_adc run are also timed on their
own, in the same run and on the same cores. A fault repeats its build and then the rows it fails.

========================================================================  ===========================================================================  ===========  =======  =========
part                                                                      command                                                                      CPU-minutes  peak     wall time
========================================================================  ===========================================================================  ===========  =======  =========
sar_bootstrap's stress bench at 3 corners                                 ``signoff sim signoff/sar_adc.toml bootstrap --out build/budget/bootstrap``  0.86         0.31 GB  0:32.90
the build of one sar_bootstrap fault (every layout, then its extraction)  ``python3 -m olicap.build > /dev/null && make -o layouts merged_bootstrap``  0.06         0.11 GB  0:03.52
========================================================================  ===========================================================================  ===========  =======  =========

Long runs outside CI
--------------------

These runs are not part of CI. They are timed so that the mixed-signal and full-tile benches of
later steps can be planned from them, in the same run and on the same cores as the table above.

============================================================================================  ===================================================================================================================================================================================  ===========  =======  =========
run                                                                                           command                                                                                                                                                                              CPU-minutes  peak     wall time
============================================================================================  ===================================================================================================================================================================================  ===========  =======  =========
extracted logic macro at transistor level, 3 conversions at tt and 20 MS/s                    ``signoff extract signoff/sar_adc.toml sar_logic > /dev/null && python3 benches/sar_logic_char.py --netlist extracted --runs power_tt_code3 --jobs 1 --out build/budget/extracted``  5.03         1.45 GB  5:00.98
sar_control as a d_cosim model beside sar_delay at transistor level, 3 conversions at ss_hot  ``python3 benches/sar_logic_char.py --netlist cosim --runs rate_ss_hot_code3 --jobs 1 --out build/budget/cosim``                                                                     0.41         0.30 GB  0:24.59
============================================================================================  ===================================================================================================================================================================================  ===========  =======  =========
