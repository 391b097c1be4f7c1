CI budget
=========

.. Written by benches/ci_budget.py; run it again rather than editing this file.

CI must end within 60 minutes on a machine with 2 cores and 24 GB, which gives 120 CPU-minutes.
The plan keeps 10 of them spare. The table holds the plan's budget for each item and, for each
item that exists, the CPU time (user and system, every process) and the peak resident memory of
one process that ``benches/ci_budget.py`` measured at commit b6266f6 on 2026-12-24,
on a machine with 8 cores.

==============================================================  ================  ===================  ============  ====================================  =============  =================
CI item                                                         runs              planned CPU-minutes  planned peak  measured CPU-minutes                  measured peak  wall time
==============================================================  ================  ===================  ============  ====================================  =============  =================
install and tests                                               1                 5                    2 GB          1.31                                  0.16 GB        0:06.11 + 1:07.77
build, including the logic macro                                1                 5                    2 GB          0.16 (primitives only, no macro yet)  0.11 GB        0:09.92
primitives on both kits, with their faults                      2 configurations  8                    1 GB          1.14                                  0.40 GB        0:10.65 + 0:08.42
OTA on both kits                                                2 configurations  8                    1 GB          not built yet
ADC DRC, LVS and extraction                                     6 cells           8                    3 GB          not built yet
comparator offset (2 x 40 samples) and noise                    83                6                    0.5 GB        not built yet
bootstrap and linearity (weights at 3 corners and 20 samples)   26                6                    0.5 GB        not built yet
record, 64 conversions at tt                                    1                 20                   3 GB          not built yet
conversion, 2 inputs at 3 corners and 1 at 40 MS/s              4                 20                   3 GB          not built yet
DEL9 fault: macro rebuild, extraction, conversion at 3 corners  1                 18                   3 GB          not built yet
other ADC faults (two DNL, offset, LVS)                         4                 6                    1 GB          not built yet
==============================================================  ================  ===================  ============  ====================================  =============  =================

An item that grows past its budget is made cheaper first (fewer probed nodes, C-only parasitics
inside the logic macro, the longest time step that settling allows), never by dropping a corner,
an input or a fault.
