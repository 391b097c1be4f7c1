# Olicap

Olicap draws matched analog primitives on two open PDKs, SKY130 and SG13G2, and builds a fully
differential 10-bit SAR ADC on SKY130 from them. Every layout and netlist is generated from Python
source at each build, and every block is judged by `signoff`.

## Set-up

On a fresh machine, from the repository's root:

    make          # builds every layout, netlist and the logic macro from source and signs off what exists
    make test     # the project's tests

Both install the Python packages in `pyproject.toml` first. The plan names klayout, gdstk, numpy,
scipy, jinja2 and pytest, and PyPI serves them all. The project installs only those that its code
imports, which today are klayout, numpy and pytest; the others are added with the first code that
imports them.

The project needs these tools on the machine: `signoff`, ngspice, Magic, Netgen, KLayout, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (sky130hd platform), Icarus Verilog and,
for the mixed-signal bench of the logic, Verilator, with the sky130A and ihp-sg13g2 process kits
under `$PDK_ROOT`. The SG13G2 transistors are the
kit's SG13_dev PCells, which the build loads from ihp-sg13g2's libs.tech/klayout/python. `signoff` is the project's sign-off. Its last
line is its verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that all that
failed is listed in `signoff/pending`, which holds every part of the specification that is not
met or not built yet.

## What exists

| cell | kit | what it is |
|---|---|---|
| mim_msb | SKY130, SG13G2 | MSB array of the DAC: groups of 32, 16, 8, 4, 2 and 1 units and a spare unit on an 8 by 8 grid, in a dummy ring |
| mim_lsb | SKY130, SG13G2 | LSB array: groups of 4, 2 and 1 units and the split capacitor's unit on a 2 by 4 grid, in a dummy ring; on SKY130 the top plates join on one bus between the two rows |
| guard_ring | SKY130, SG13G2 | a closed p-tap ring with contacts and continuous metal 1 |
| pair_id_n, pair_id_p | SKY130, SG13G2 | interdigitated NMOS and PMOS differential pairs, one row A B B A, in a guard ring |
| pair_cc_n, pair_cc_p | SKY130, SG13G2 | common-centroid pairs, two rows crossed, in a guard ring |
| mirror_n | SKY130, SG13G2 | cascoded NMOS current mirror with a ratio parameter (drawn at 1:2), in a guard ring |
| nfet_3f, pfet_4f | SKY130, SG13G2 | one transistor (3 fingers, 4 fingers) with its body tied by a guard ring, for LVS of the row drawing alone |
| sar_comparator | SKY130 | the ADC's comparator: an NMOS integrating preamplifier, a PMOS second stage, a latch and the Valid gate, drawn by olicap/blocks/comparator.py, signed off in signoff/sar_adc.toml for offset and noise |
| sar_dac | SKY130 | both sides of the ADC's split capacitive DAC with their reference switches, drivers and track switches, drawn by olicap/blocks/dac.py, signed off in signoff/sar_adc.toml for linearity |
| sar_bootstrap | SKY130 | one side's bootstrapped sampling switch, its NMOS in an isolated p-well inside a deep n-well, drawn by olicap/blocks/bootstrap.py, signed off in signoff/sar_adc.toml for device stress |
| sar_logic | SKY130 (sky130_fd_sc_hd) | the SAR logic of the ADC: rtl/ synthesised and placed and routed into a 101.2 um by 38.1 um macro, signed off in signoff/sar_adc.toml |

On SKY130 the unit is a 2.0 um by 2.0 um `sky130_fd_pr__cap_mim_m3_1`, and on SG13G2 a 2.0 um by
2.0 um `cap_cmim`. The array generator takes any list of integer weights and a grid, and the unit
size is a parameter. The SKY130 transistors are `sky130_fd_pr__nfet_01v8` and
`sky130_fd_pr__pfet_01v8`, drawn by our own code. The SG13G2 transistors are `sg13_lv_nmos` and
`sg13_lv_pmos`, one kit PCell a finger, with our own gate contacts and routing. SG13G2 cells are
built into build/sg13g2/ and signed off in signoff/prims_sg13g2.toml.

| command | what it does |
|---|---|
| `make layouts` | writes build/gds/CELL.gds, its ring declaration CELL.json and build/spice/CELL.spice, and the same for SG13G2 under build/sg13g2/ |
| `make rings` | `python3 -m olicap.checks.rings` on every cell of both kits, the guard and dummy ring check |
| `make rules` | `python3 -m olicap.checks.sg13g2_rules FILE.gds` on every SG13G2 cell: LU.b and the spaces beside wide metal lines |
| `make macro` | synthesises and places and routes rtl/ with flow/config.mk into build/macro/: the GDS with the kit cells, the routed netlist, its SPICE schematic and sar_delay's gate-level netlist, then runs the routed netlist through the every-code check in Icarus (flow/gatesim.py) |
| `make merged` | `signoff extract` of sar_comparator, sar_dac and sar_bootstrap, then `python3 -m olicap.netlist` merges the meshes of their supply rings into build/merged/sar_comparator.spice, build/merged/sar_dac.spice and build/merged/sar_bootstrap.spice, the netlists that sign-off simulates (`make merged_bootstrap` and the like for one cell) |
| `make signoff` | `signoff run` on every configuration in signoff/ |
| `python3 benches/comparator_char.py` | decision time, clear time, metastability window, energy and kickback of the extracted comparator, outside CI, into build/comparator_char/report.rst |
| `python3 benches/bootstrap_char.py` | tracking error, distortion, pedestal, hold leakage and power of the extracted bootstrapped switch, outside CI, into build/bootstrap_char/report.rst |
| `python3 -m olicap.checks.sar_sequence RECORD` | the every-code check of a record of the logic's switching against the MCS model |
| `python3 -m olicap.model --weights FILE.json` | DNL, INL, missing codes, the sine-histogram cross-check and ENOB of the behavioural SAR loop for a set of DAC capacitances (`--ideal` for binary ones) |
| `python3 benches/dac_weights.py LOG NETLISTS OUT.json` | such a file from a mim_array run and the extracted arrays |
| `python3 -m olicap.model.yield_study` | the linearity yield under unit mismatch for both SKY130 mismatch models, of ideal weights and of the extracted DAC's weights (tests/cases/linearity_yield/sar_dac_tt.json), written to doc/linearity_yield.rst |
| `make test` | pytest |

See doc/primitives.rst for the cells and their measured figures, doc/comparator.rst for the comparator, doc/dac.rst for the DAC, doc/bootstrap.rst for the bootstrapped switch, doc/sg13g2_rules.rst for the
SG13G2 rule script, doc/model.rst for the behavioural model and the MCS model,
doc/linearity_yield.rst for the yield under mismatch, doc/design_review.rst for the review of the plan, and doc/ci_budget.rst for
the time that CI takes.
