Design review
=============

Each finding of the review of the plan has a row here, with the case that fails, how much it
matters, what the design does about it, and the test or run that holds it. "Later step" names the
part of the plan's order of work that will add the test, and until then the part is on
``signoff/pending``. Rows R10 to R12 come from a second reading of the plan, and R13 to R16 from a
review of the block interfaces. The SAR logic step covers R5, R13, R14 and R16 and its own part of
R7 and R11. The comparator step adds its part of R12, R13 and R15, the DAC step R1, R8 and its part
of R14, and the bootstrapped switch step R3 and its part of R10.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - The kit's older libs.tech/ngspice mismatch model gives 1.4 % for the 2 um unit, about
       0.64 LSB sigma of DNL at the MSB transition, and 20 samples of dnl, inl and missing_codes
       would pass together with a chance below 1e-4.
     - high
     - Sign-off uses libs.tech/combined (0.24 % for the unit, about 0.11 LSB sigma at the MSB
       transition). The unit size is a parameter of the array generator (``unit``), so a larger
       unit can be drawn if the older figure holds.
     - ``tests/test_mim_array.py::test_unit_size_is_a_parameter``. The yield with both models in
       doc/linearity_yield.rst (``python3 -m olicap.model.yield_study``): 1.000 of 1,000 samples
       pass with the combined model at 2 um, 0.580 with the older one, and the older one needs a
       5 um unit (53 fF) for 20 samples to pass with a chance of 0.98. With the extracted DAC's weights
       (doc/dac.rst) every sample passes with the combined model at 2 um, and the older one needs
       10 um. The linearity rows dnl, inl, missing_codes and enob over 20 samples at tt on the
       extracted sar_dac in ``signoff/sar_adc.toml``.
   * - R2
     - CI could not end within 60 minutes on 2 cores: full-tile transients of 14.5 minutes each,
       the DEL9 fault and a record at three corners.
     - high
     - The budget is kept in CPU-minutes for 2 cores and 24 GB, 110 of 120 planned. Each item is
       measured when it is built.
     - doc/ci_budget.rst, written by ``benches/ci_budget.py``; the wall time of ``.ci/run`` in each
       closing note. The heavy items: the core and tile step.
   * - R3
     - A boosted gate at 3.2 V over a body at VSS stresses the sampling switch by 1.4 V.
     - high
     - Every NMOS with a boosted gate sits in its own p-well in a deep n-well, the well switched
       to the input while tracking and to VSS in hold. PMOS on the boosted node have their n-well
       on their source.
     - Row bootstrap_stress at three corners on the extracted sar_bootstrap, where every device's
       terminals, wells included, are read from the extracted netlist (doc/bootstrap.rst). Fault
       ``bootstrap_pwell_on_substrate`` draws the switch without the deep n-well and fails the row
       by 1.08 V at ss_hot (the fault check of CI at commit cf8ce75). ``tests/test_bootstrap.py``
       checks the bodies in the subcircuit and the deep n-well's frame in the layout.
   * - R4
     - Slack measured to the falling edge, and unfinished bits read as 0, let a conversion cut
       short pass both conversion rows.
     - high
     - Slack runs from the tenth Valid to the next rising edge of CLK_SAMPLE, a missing tenth
       Valid is a code error, and inputs sit on both sides of each transition.
     - Later step: the core and tile, rows conversion_codes and conversion_slack, and a truncated
       record in the conversion bench's own tests.
   * - R5
     - With a 50 % clock the previous code stayed on D[9:0].
     - medium
     - The rising edge of CLK_SAMPLE registers the code whether or not the tenth decision came.
       R11 shows that the duty-cycle bound itself is still loose.
     - ``tests/test_sar_logic.py::test_cut_conversion`` cuts the RTL's conversion after every
       number of decisions from 0 to 9 and checks the decided bits with zeros below them on D,
       DONE low and every capacitor back at VCM, and ``test_conversion_after_cut`` the next
       conversion. ``make macro`` runs the same cuts on the routed netlist (``flow/gatesim.py``).
       The conversion bench at the datasheet's low time: the core and tile.
   * - R6
     - The DEL9 fault passes unless an input sits just below code 768 or just above code 256.
     - medium
     - The short form converts the centre of code 767 first, then code 256. A fault still not
       caught stays a listed miss; the switches are never shrunk to catch it.
     - Later step: the core and tile, fault DEL9 forced to 0.
   * - R7
     - The kit's Verilog delay cells have no delay, so a record with all the logic as a d_cosim
       model has no settling delay.
     - medium
     - The logic is split into sar_control (d_cosim) and sar_delay (gate level, transistors).
     - The logic is two modules, and ``benches/sar_logic_char.py --netlist cosim`` converts with
       sar_control as a d_cosim model beside sar_delay at transistor level (doc/sar_logic.rst).
       The record itself and row enob_record_gap: the mixed-signal record step.
   * - R8
     - A parasitic Cp on the LSB top plate breaks the one-eighth weights: 0.6 C gives 0.49 LSB DNL
       and 0.96 LSB INL (0.964 by the closed form).
     - high
     - The LSB capacitors and the split capacitor form their own 2 by 4 array (mim_lsb) in a dummy
       ring, so the LSB net stays inside a small array. Cp is budgeted at 0.1 C after extraction.
     - mim_lsb in ``signoff/prims_sky130.toml`` (drc, lvs, mim_ratio). The closed form:
       ``tests/test_model.py::test_lsb_top_parasitic_of_six_tenths``. The extracted mim_lsb has
       Cp of 0.31 C, mostly to its dummy ring and the substrate (doc/model.rst), three times the
       budget. Redrawn with one bus between the rows and bottom-plate shields it extracts at 0.095 C,
       and in sar_dac with its track switch at 0.229 C at tt (doc/dac.rst, three attempts). Row
       lsb_parasitic stays on ``signoff/pending`` as out of reach; rows dnl and inl hold with it.
   * - R9
     - The next-release rows on the locked pending list block every release.
     - low
     - None. The pending list holds every part not built yet, and no release is cut while it
       holds a row.
     - ``signoff/pending``, printed by every run of ``.ci/run``.
   * - R10
     - The bootstrap bench runs sar_bootstrap alone on a slow sine, so the switch always starts
       tracking from a plate near the new input. In the tile the plates sit at VCM (0.9 V) after
       a conversion, so a 1.4 V input puts 3.2 V on the gate against 0.9 V on the drain, 0.5 V
       over the supply, until the plate charges. A 0.4 V sample followed by a 1.4 V one is worse.
     - high
     - The bootstrap_stress row must be measured in sar_core with the DAC switching as in a
       conversion and the input alternating between 0.4 V and 1.4 V on successive samples,
       recorded through both clock edges at every corner. The switch has to limit gate-to-drain
       stress at the start of tracking as well as gate-to-body.
     - The bootstrap step: row bootstrap_stress on the extracted switch with its load reset to
       VCM before four samples and left at the previous sample, the other extreme, before two,
       through both clock edges at every corner (doc/bootstrap.rst). At most 0.073 V over the
       supply. Later step: the core measures the row again with the DAC switching.
   * - R11
     - The port table bounds only the high time of CLK_SAMPLE. An ordinary 50 % clock at 20 MS/s
       leaves 25 ns for conversion, but ten decisions at 3.0 ns at ss take 30 ns, so bits 1 and 0
       read as 0 on every sample (up to 3 LSB) and DONE never rises. Benches written from the
       25 % clock's 37.5 ns window pass.
     - high
     - The datasheet and port table give a minimum low time of CLK_SAMPLE: the slowest tenth
       decision at ss plus the output register's setup time, measured on the tile. The
       conversion bench runs at that low time, not at a quarter-period high time.
     - The logic's part: a conversion cut at any bit registers its decided bits and leaves DONE
       low (``tests/test_sar_logic.py::test_cut_conversion``), and doc/sar_logic.rst gives the
       time from the falling edge of CLK_SAMPLE to the tenth VALID at each corner with the
       bench's comparator. The minimum low time measured on the tile and the datasheet: the core
       and tile step, rows conversion_codes and conversion_slack, and ``olicap:views:sar_adc``.
   * - R12
     - enob_gap_bits compares a noiseless transistor-level record with a behavioural ENOB that
       includes comparator and kT/C noise. With 0.7 mV of comparator noise and 1.1 mV rms of
       switch distortion the gap is about 0.45 bit and passes, while the tile has about 8.6 bits.
     - high
     - The gap is taken against the behavioural loop with noise off, on the same 64 input samples
       as the record. Noise stays on for the separate enob row.
     - Later step: the mixed-signal record. Until then under ``sar_adc:*``. The comparator noise
       that the behavioural loop will take is measured by the noise bench: 317 uV at tt, 393 uV
       at ss_hot and 263 uV at ff_cold from .noise, held by noise_agreement against a
       transient S-curve (doc/comparator.rst).
   * - R13
     - If the logic drops COMP_CLK straight from VALID, the comparator clears COMP_P about
       0.1 ns later, while the decision register may still be inside its hold window, and a 1
       is stored as 0.
     - high
     - The loop is a handshake. Each decision register is clocked by the pointer's next
       position, and COMP_CLK falls from the pointer through the line's go flag, a few gates
       after that clock. A line's output rises only once VALID is low.
     - ``tests/test_sar_logic.py`` (every code, with a comparator that clears 0.1 ns after
       COMP_CLK falls, no strobe while VALID is high) and the delay runs of
       ``benches/sar_logic_char.py`` on the extracted macro, whose comparator model clears 0.1 ns
       after COMP_CLK falls. At codes 3 and 7 they store every decision of codes 767 and 256
       right at ss_hot and at the other two corners, with a hold margin of at least 0.67 ns at
       ss_hot (doc/sar_logic.rst). At code 0 the strobe comes before the DAC moves, so the
       decisions follow an unmoved DAC. The comparator holds its outputs until CLK falls and
       clears VALID 0.42 ns after it at tt, 0.57 ns at ss_hot and 0.34 ns at ff_cold
       (``benches/comparator_char.py``), later than the 0.1 ns of the logic's model, which leaves
       the handshake's hold margin larger and the loop slower.
   * - R14
     - The DAC was to be sized for a window measured from VALID, while its plate moves only after
       the logic's clock-to-output, the route and its drivers.
     - high
     - The window runs from a P_UP or P_DOWN output to COMP_CLK rising. The logic gives it for each
       group and code at every corner, and the DAC step subtracts its own pin-to-plate delay.
     - The settling-window table of doc/sar_logic.rst, from the extracted macro: DEL9 gives
       1.68 ns at ss_hot at code 3 and 3.86 ns at code 7, and nothing at code 0. The DAC's
       pin-to-plate delay and settling: the settling bench of ``signoff/sar_adc.toml`` and doc/dac.rst.
   * - R15
     - Expected codes from weights of the DAC alone miss the tile's top-plate parasitic, the
       comparator's offset and the sampling pedestal, so a sound tile can fail conversion_codes.
     - high
     - The conversion bench finds each transition on the tile itself, then converts half an LSB
       either side.
     - Later step: the core and tile. Until then under ``sar_adc:spec:conversion_codes``. The
       extracted comparator's systematic offset is -0.95 mV at tt and -2.74 mV at ss_hot for the
       first decision after an operating point, and its second decision flips about 0.8 mV from
       the first, so the transitions the conversion bench finds on the tile carry both.
   * - R16
     - A decision that resolves after the rising edge of CLK_SAMPLE advances a pointer that is
       only set by the edge, and the next conversion never decides bit 9.
     - high
     - The pointer and decision registers are held in their start state by CLK_SAMPLE's level
       for the whole high phase.
     - ``tests/test_sar_logic.py::test_late_decision_after_cut`` and
       ``test_conversion_after_late_decision``: a VALID edge and a 50 ps runt, with COMP_P or
       COMP_N, 0 to 1 ns after the rising edge after every cut, in Icarus. The same plan on the
       routed netlist in ``make macro``, where a late 1 arriving with the edge itself is
       registered on D (a listed miss in ``flow/gatesim.py``); nothing moves while tracking and
       the next conversion is right.
