CI budget
=========

.. Written by benches/ci_budget.py; run it again rather than editing this file.

CI must end within 60 minutes on a machine with 2 cores and 24 GB, which gives 120 CPU-minutes.
The plan keeps 10 of them spare. The table holds the plan's budget for each item and, for each
item that exists, the CPU time (user and system, every process) and the peak resident memory of
one process that ``benches/ci_budget.py`` measured at commit de0b1cc on 2026-12-25,
with every command held to 2 of the machine's 8 cores by taskset.

==============================================================  ================  ===================  ============  =================================================================================================================================================================================  =============  =================
CI item                                                         runs              planned CPU-minutes  planned peak  measured CPU-minutes                                                                                                                                                               measured peak  wall time
==============================================================  ================  ===================  ============  =================================================================================================================================================================================  =============  =================
install and tests                                               1                 5                    2 GB          2.09                                                                                                                                                                               0.28 GB        0:05.44 + 1:55.52
build, including the logic macro                                1                 5                    2 GB          2.35                                                                                                                                                                               0.57 GB        1:57.54
primitives on both kits, with their faults                      2 configurations  8                    1 GB          1.15                                                                                                                                                                               0.40 GB        0:21.86 + 0:16.67
OTA on both kits                                                2 configurations  8                    1 GB          not built yet
ADC DRC, LVS and extraction                                     6 cells           8                    3 GB          65.83 (sar_comparator, sar_dac and sar_logic, with the comparator's offset and noise benches and fault and the DAC's linearity bench and three faults, which the next rows count)  1.73 GB        36:40.15
comparator offset (2 x 40 samples) and noise                    83                6                    0.5 GB        in the sar_adc run above
bootstrap and linearity (weights at 3 corners and 20 samples)   26                6                    0.5 GB        linearity in the sar_adc run above; the bootstrap is not built yet
record, 64 conversions at tt                                    1                 20                   3 GB          not built yet
conversion, 2 inputs at 3 corners and 1 at 40 MS/s              4                 20                   3 GB          not built yet
DEL9 fault: macro rebuild, extraction, conversion at 3 corners  1                 18                   3 GB          not built yet
other ADC faults (two DNL, offset, LVS)                         4                 6                    1 GB          in the sar_adc run above
==============================================================  ================  ===================  ============  =================================================================================================================================================================================  =============  =================

An item that grows past its budget is made cheaper first (fewer probed nodes, C-only parasitics
inside the logic macro, the longest time step that settling allows), never by dropping a corner,
an input or a fault.

Long runs outside CI
--------------------

These runs are not part of CI. They are timed so that the mixed-signal and full-tile benches of
later steps can be planned from them, in the same run and on the same cores as the table above.

============================================================================================  ===================================================================================================================================================================================  ===========  =======  =========
run                                                                                           command                                                                                                                                                                              CPU-minutes  peak     wall time
============================================================================================  ===================================================================================================================================================================================  ===========  =======  =========
extracted logic macro at transistor level, 3 conversions at tt and 20 MS/s                    ``signoff extract signoff/sar_adc.toml sar_logic > /dev/null && python3 benches/sar_logic_char.py --netlist extracted --runs power_tt_code3 --jobs 1 --out build/budget/extracted``  5.91         1.45 GB  5:54.12
sar_control as a d_cosim model beside sar_delay at transistor level, 3 conversions at ss_hot  ``python3 benches/sar_logic_char.py --netlist cosim --runs rate_ss_hot_code3 --jobs 1 --out build/budget/cosim``                                                                     0.49         0.30 GB  0:29.39
============================================================================================  ===================================================================================================================================================================================  ===========  =======  =========
