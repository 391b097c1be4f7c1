SAR logic
=========

The SAR logic runs the conversion loop of the ADC. It is Verilog in ``rtl/``, synthesised into
sky130_fd_sc_hd and placed and routed by OpenROAD into one macro with two modules.
``sar_control`` holds the pointer, the decision registers, the DAC decoding, the output register
and DONE. ``sar_delay`` holds the two delay lines of kit delay cells and makes the comparator
clock. The loop is asynchronous: the comparator's VALID clocks the logic, the logic moves one
capacitor of each DAC side, and after a settling delay it strobes the comparator again.

Ports
-----

================================================  =========  ===========================================================
port                                              direction  description
================================================  =========  ===========================================================
CLK_SAMPLE                                        input      high tracks and holds the logic in its start state, the
                                                             falling edge starts a conversion, the rising edge
                                                             registers the code; high for at least 12.5 ns at
                                                             20 MS/s
COMP_CLK                                          output     comparator clock, high evaluates and low resets
COMP_P, COMP_N                                    input      comparator outputs, both low in reset
VALID                                             input      high once the comparator has decided, low in reset
DEL9[2:0], DEL87[2:0], DEL65[2:0], DEL40[2:0]     input      settling delay codes for bit 9, bits 8 and 7, bits 6
                                                             and 5, and bits 4 to 1
P_UP[8:0], P_DOWN[8:0]                            output     DAC switch controls of capacitors 8 (32C) to 0 (C/8)
D[9:0]                                            output     code of the last conversion, offset binary
DONE                                              output     high from the tenth decision to the next falling edge of
                                                             CLK_SAMPLE
VDD, VSS                                          supply     1.8 V and ground
================================================  =========  ===========================================================

Operation
---------

A one-hot pointer, clocked by VALID, walks from bit 9 down to bit 0 and then to a last flag,
``finished``. While CLK_SAMPLE is high the pointer and every decision register are held in their
start state, every P_UP and P_DOWN is low and COMP_CLK is low. A conversion then goes as follows.

#. CLK_SAMPLE falls. The pointer sits at bit 9, so COMP_CLK rises at once and the comparator
   decides the sign of the input.
#. VALID rises. The pointer moves to bit 8, and that rising edge clocks the two decision registers
   of bit 9, which take COMP_P and COMP_N. The same VALID edge drops the start flag, so COMP_CLK
   falls.
#. Capacitor 8 moves, P_DOWN[8] for a 1 and P_UP[8] for a 0. The comparator clears its outputs
   and VALID 0.42 ns after COMP_CLK falls at tt, 0.57 ns at ss_hot and 0.34 ns at ff_cold
   (doc/comparator.rst).
#. The even delay line, started by the same VALID edge, runs for the delay of DEL9. Its output
   rises once VALID is low, and COMP_CLK rises for bit 8.
#. Bits 8 to 1 repeat steps 2 to 4, each moving capacitor b-1. The two lines take turns: the even
   line times the strobes of bits 8, 6, 4, 2 and 0, the odd line those of bits 7, 5, 3 and 1.
#. After bit 0 ``finished`` rises, DONE rises, and COMP_CLK stays low.
#. CLK_SAMPLE rises. D[9:0] takes the decisions, with any bit not decided read as 0, and every
   P_UP and P_DOWN returns low. DONE stays high until the next falling edge.

Decision registers
~~~~~~~~~~~~~~~~~~

Each decision register is clocked once per conversion, by the rising edge of the pointer's next
position. Only the eleven pointer registers and the two go flags are clocked on every bit, which
keeps the clock power of the registers down.

A register sees the comparator only through its window gate, a kept sky130_fd_sc_hd__and2_1 with
COMP_P or COMP_N on its faster input. The window opens when the bit before is decided and closes
from the register's own output, a clock-to-output after its clock, so the data holds well past
the edge. Without the gate, COMP_P and COMP_N toggled the master latch of every register on every
bit, and the registers drew 97 uW at tt against 58 uW with it. The gate is a kit cell in the RTL
because synthesis folded the window into a nor4 that delayed the data past the pointer's clock,
and the extracted macro then lost decisions at every corner. The gate-level runs in Icarus, at
50 ps a cell, could not show it.

Comparator clock
~~~~~~~~~~~~~~~~

COMP_CLK falls from the pointer (the start flag or a go flag), never straight from VALID. The
comparator clears its outputs 0.42 ns after its clock falls at tt, 0.57 ns at ss_hot and 0.34 ns at
ff_cold (doc/comparator.rst), so the decision register must have taken its data before then. The
register's clock comes from the same pointer edge a few gates before COMP_CLK falls, and the hold
margin in the tables below is the time from that clock to the comparator's output falling
(review R13). A line's output gate, a kept o211a, rises only once VALID is low and then holds until
its go flag falls, so the strobe keeps a four-phase handshake with the comparator even at code 0,
where the line alone would not wait for it.

COMP_CLK itself comes from one kept sky130_fd_sc_hd__o31a_4, which ORs the start flag and the two
line outputs and gates them with ``converting``, the inverse of CLK_SAMPLE. That inverter sits in
sar_control because the flow's clock tree on CLK_SAMPLE may clone it, and sar_delay must stay as
synthesised.

Delay lines
~~~~~~~~~~~

Each line has eight stages, every stage gated by the line's go flag, and a code c enters the
chain at stage 7-c, so the rising edge passes c+1 delay cells. The seven code stages are
sky130_fd_sc_hd__dlygate4sd1_1 cells, which take about 200 fJ for each ns of delay in the kit's
tt Liberty against 580 fJ for a dlymetal6s2s. The last stage, which every code passes, is a
sky130_fd_sc_hd__dlymetal6s2s_1, to keep the fixed part of the loop short. A falling go clears
every stage at once, and a line is idle for a whole bit before its next turn, longer than one
delay cell at every corner, so no edge is still travelling when it starts again. The code of each
line is selected from flags that rise once a bit is decided, and each flag rises at a bit where
its line is idle, so no select moves while a line starts.

Start-up and the rising edge of CLK_SAMPLE
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

There is no reset pin. The first rising edge of CLK_SAMPLE puts the pointer and the decision
registers in their start state, and the first conversion starts at the next falling edge. D[9:0]
and DONE hold whatever the registers held at power-up until the first conversion ends. DONE
keeps the power-up state of its latch through the first tracking phase, which
``tests/test_sar_logic.py::test_done_known_from_first_rising_edge`` lists as a miss.

The rising edge of CLK_SAMPLE registers D[9:0] from the decision registers that the same edge
clears. The output register's clock passes the clock tree and the registers' clear passes a
buffer, the clear and a clock-to-output, so D takes the old decisions. Every run below reads D
3 ns after the edge at every corner and finds the code. A decision whose VALID rises with the
edge itself may still reach D in the gate-level run of ``make macro`` at one unit delay a cell,
which ``flow/gatesim.py`` lists as a miss. Nothing moves while tracking in that case, and the
next conversion is right.

Characterisation
----------------

The bench ``benches/sar_logic.sp`` runs the extracted macro in a closed conversion loop. Its
comparator is a model of ideal elements in the bench only. It takes the sign of an ideal MCS
residue at the rising edge of COMP_CLK, where capacitor k moves the differential input by
2^(k-9) of the 1 V reference in the direction the logic drives it, answers a fixed time later
(0.5 ns at tt, 1.0 ns at ss_hot, 0.35 ns at ff_cold) and clears COMP_P, COMP_N and VALID 0.1 ns
after COMP_CLK falls. Each of P_UP and P_DOWN is loaded with 20 fF, COMP_CLK with 20 fF, and D and
DONE with 5 fF. The inputs are the centres of codes 767 and 256 in turn.

``benches/sar_logic_char.py`` writes one deck for each run, runs ngspice with one thread each,
and reads the waveforms with ``benches/sar_logic_post.py``. Delays are taken between 50 %
crossings. Every run checks every decision: at each strobe the state of every P_UP and P_DOWN
must match the decisions so far, each decision register must hold its decision, D[9:0] must read
the code 3 ns after CLK_SAMPLE rises, and no P_UP and P_DOWN of one capacitor may be high
together. ngspice's own measure of bit 9's delay and settling window in each run must agree with
the script's to 2 ps.

The delay runs convert with an 87.5 ns low time, so every code finishes at every corner. The
rate runs convert at 20 MS/s (12.5 ns high, 37.5 ns low). Corners are tt (1.8 V, 27 C), ss_hot
(ss, 1.62 V, 125 C, high R and C) and ff_cold (ff, 1.98 V, -40 C, low R and C), with the models
of ``libs.tech/combined``.

Group delay
~~~~~~~~~~~

The group delay is the time from VALID rising to the next rising edge of COMP_CLK, after each bit
of the group. Where the bits or the two conversions of a group differ, the table gives the least
and the greatest.

=====  ====  ============  ============  ============
group  code  tt (ns)       ss_hot (ns)   ff_cold (ns)
=====  ====  ============  ============  ============
DEL9   0     1.53 to 1.55  2.32 to 2.33  1.13 to 1.14
DEL9   3     2.60 to 2.61  4.06 to 4.07  1.84
DEL9   7     3.96          6.24 to 6.25  2.75
DEL87  0     1.69 to 1.71  2.52 to 2.55  1.24 to 1.26
DEL87  3     2.50 to 2.59  3.91 to 4.05  1.77 to 1.83
DEL87  7     3.90 to 3.95  6.16 to 6.25  2.73 to 2.76
DEL65  0     1.71 to 1.73  2.52 to 2.55  1.24 to 1.26
DEL65  3     2.50 to 2.59  3.91 to 4.04  1.77 to 1.84
DEL65  7     3.90 to 3.95  6.17 to 6.25  2.73 to 2.76
DEL40  0     1.68 to 1.72  2.52 to 2.56  1.24 to 1.26
DEL40  3     2.51 to 2.60  3.91 to 4.06  1.77 to 1.84
DEL40  7     3.90 to 3.96  6.16 to 6.26  2.72 to 2.76
=====  ====  ============  ============  ============

The table holds with the characterisation's model comparator, which clears in 0.1 ns, and so do the
code steps below. Each code step adds a dlygate4sd1 and its stage gate, about 0.34 ns at tt,
0.56 ns at ss_hot and 0.23 ns at ff_cold. At code 0 the strobe waits for VALID to fall rather than
for the line, and VALID falls after COMP_CLK. With the comparator's own clear the strobe waits for
VALID at code 1 as well, so codes 0 and 1 give the same delay and window. After bit 9 COMP_CLK
falls from the start flag through one gate, and after the other bits from a line's output through
two, which is why DEL9 is the shortest group at code 0.

The fixed part of the loop does not depend on the code. After VALID rises, the decision
registers are clocked, their outputs switch, COMP_CLK falls and the switch outputs move. The hold
margin runs from the register's clock to the comparator's output falling at the macro pin.

=======  ================  ===============  ================  =====================  ==================
corner   register clocked  decision stored  COMP_CLK falling  P_UP or P_DOWN rising  hold margin, least
=======  ================  ===============  ================  =====================  ==================
tt       0.39 to 0.46      0.84 to 1.25     0.79 to 1.02      1.41 to 1.83           0.48
ss_hot   0.62 to 0.73      1.35 to 1.89     1.22 to 1.58      2.17 to 2.77           0.67
ff_cold  0.27 to 0.34      0.59 to 0.96     0.55 to 0.71      1.02 to 1.34           0.36
=======  ================  ===============  ================  =====================  ==================

The hold margin was taken with the model comparator's 0.1 ns clear. The comparator's own clear
comes later and leaves a larger margin.

Settling window
~~~~~~~~~~~~~~~

The DAC's settling window as the logic gives it runs from the P_UP or P_DOWN output's 50 %
crossing to the next rising edge of COMP_CLK (review R14). The table gives the least over the
bits of each group and both conversions.

=====  ====  =======  ===========  ============
group  code  tt (ns)  ss_hot (ns)  ff_cold (ns)
=====  ====  =======  ===========  ============
DEL9   0     -0.04    -0.05        -0.01
DEL9   3     1.03     1.68         0.70
DEL9   7     2.39     3.86         1.61
DEL87  0     0.11     none         0.11
DEL87  3     0.92     1.49         0.62
DEL87  7     2.33     3.75         1.58
DEL65  0     -0.01    none         -0.06
DEL65  3     0.70     1.20         0.46
DEL65  7     2.10     3.46         1.42
DEL40  0     0.04     none         -0.07
DEL40  3     0.68     1.14         0.44
DEL40  7     2.09     3.42         1.39
=====  ====  =======  ===========  ============

The table, too, holds with the model comparator's 0.1 ns clear. At code 0 the switch outputs move
with the strobe or just after it, so code 0 leaves the DAC no settling time at all, and "none"
marks groups where the output had not moved when the comparator decided. The bench's ideal
comparator then decides on the unmoved DAC and the code comes out wrong (767 reads as 768 at
ss_hot). With the model comparator, code 1 adds one step to these figures. The defaults used here
are 3. The DAC step takes its pin-to-plate delay out of these figures.

Handshake and conversion time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At codes 3 and 7 every decision of both conversions was stored right and every code read right
at all three corners, with the least hold margin in the table above (0.67 ns at ss_hot).

The time from the falling edge of CLK_SAMPLE to the tenth VALID, with the bench's comparator
(0.5 ns at tt, 1.0 ns at ss_hot, 0.35 ns at ff_cold) and every group at one code, is:

=====  ========  ============  =============
code   tt (ns)   ss_hot (ns)   ff_cold (ns)
=====  ========  ============  =============
0      21.4      34.3          15.7
3      29.3      47.5          20.8
7      41.6      67.6          29.2
=====  ========  ============  =============

At 20 MS/s the low time is 37.5 ns. At ss_hot and code 3 the conversion is cut after seven or
eight decisions (767 reads as 760), and at tt and code 7 after nine. The decisions made before
the rising edge are stored right and the rest read as 0. A decision whose VALID rose in the last
few hundred ps before the edge is not stored either, because the clear reaches the pointer before
it moves. The loop at ss_hot is 2.3 to 2.6 ns a bit at code 0 before the comparator's own time,
so the budget of 3.0 ns a bit at ss is not met once the DAC has any settling time.

Power
~~~~~

Supply power at tt and 20 MS/s, averaged over the two periods after the first, with the
conversions of codes 767, 256 and 767 and every group at one code. Each group's devices are fed
from VDD through their own 0 V source in the run's copy of the netlist. The rest is the devices
that no group names (the DAC decoding, the pointer's code selection and the inverters on
CLK_SAMPLE) and the wiring capacitance to VDD.

====  ==========  =======  =========  ======  =====  ==========  =====
code  total (uW)  pointer  decisions  output  delay  clock tree  rest
====  ==========  =======  =========  ======  =====  ==========  =====
0     472.6       170.5    60.1       15.4    103.2  33.0        90.4
3     528.9       170.6    57.7       19.4    131.3  32.9        117.1
7     546.1       156.2    52.4       17.5    155.4  33.2        131.4
====  ==========  =======  =========  ======  =====  ==========  =====

The logic is over its 200 uW budget at every code, by 2.4 to 2.7 times. The pointer's 170 uW
compares with 107 uW for the Liberty's 41 fJ a clock in its thirteen registers clocked ten times
a conversion, the rest being their outputs and the nets they drive. The delay lines take 103 uW at
code 0, where each bit passes one delay cell, so most of that is the go flags, the handshake gates
and the 20 fF load of COMP_CLK, and about 9 uW more for each code step up to code 3. At code 7
the tenth decision is cut, so its pointer figure is lower. At code 3 the window gates brought the
decision registers from 97 uW to 58 uW, and the smaller clock tree on CLK_SAMPLE from 59 uW to
33 uW, against the same bench on the macro of commit 1a3aa77 (netlist sha256 09de8fcad267), which
drew 568 uW in all. Reaching the budget needs fewer registers
clocked on every bit (the pointer's clock gated by its own state, for example), which changes the
architecture's pointer and is left open.

The supply at the operating point before the first conversion is 0.005 uW at tt and 0.009 uW at
ff_cold. At ss_hot the operating point leaves one register half way and reads 15 uW, which the
first rising edge of CLK_SAMPLE clears.

Cross-checks
~~~~~~~~~~~~

The tests in ``tests/test_sar_logic_char.py`` hold each kind of figure against a hand value.
A line's path at code 3 (three dlygate4sd1 stages with their gates, then the dlymetal6s2s and
the o211a), simulated at tt, runs at 0.68 of the sum of its Liberty delays on both edges, because
the kit's cell netlists carry no wiring capacitance while the Liberty tables were taken from
extracted cells. The falling path is 29 % slower than the rising one in the tables, so a swapped
edge would show. A kit inverter charging 200 fF at 200 MHz draws C V^2 f within 10 %. The edge and handshake checks are held against drawn waveforms with
faults planted: a decision stored wrong, a switch moved the wrong way, a wrong code, a cut
conversion, both switches of a capacitor high, and a strobe 1 ps before VALID falls.

Our own gate-level netlist of the RTL at commit 1a3aa77 (``benches/sar_logic_netlist.py``, kit
cell netlists without wiring and without the flow's buffers and clock tree) ran the loop 1.7 to
1.9 times faster than that commit's extracted macro and drew 227 uW at code 3, so figures taken
before extraction understate both.

Mixed-signal model
------------------

Mixed-signal benches run ``sar_control`` as a d_cosim model and keep ``sar_delay`` at transistor
level (review R7). The model is built from the shell:

.. code-block:: sh

   ngspice vlnggen -- -DUNIT_DELAY= rtl/sar_control.v kit_cells.v

where kit_cells.v holds the kit's functional models of the window gates, which the bench copies
out of ``sky130_fd_sc_hd.v`` as the Icarus tests do. vlnggen exits 0 even when Verilator fails,
so the bench checks that the library was written.
``benches/sar_logic_char.py --netlist cosim`` wraps the model in a subcircuit with the ports of
``sar_logic``: bridges that switch at half the supply, the model with 1 ps of output delay, and
``sar_delay``'s gate-level netlist from our own synthesis. The d_cosim model sees no input level at
time zero, so the bench starts with a rising edge of CLK_SAMPLE to put it in its start state. The
model has no delay of its own, so it converts codes 767 and 256 right at ss_hot and 20 MS/s,
where the extracted macro runs out of time.

Runs
----

Every figure above comes from ``python3 benches/sar_logic_char.py --netlist extracted --jobs 7``
at commit 6a6c9eb, on ``build/extracted/sar_logic.spice`` (sha256 81ce29fa5aca) as ``signoff
extract signoff/sar_adc.toml sar_logic`` wrote it. The time from the falling edge to the tenth
VALID was read from the waveforms of the same delay runs. The script writes
``sar_logic_char.md`` in its output folder with the same tables, each run's deck, corner and
netlist, and each run's time and memory, and ``--report`` analyses the runs again without
simulating. ``--netlist gates`` and ``--netlist cosim`` run the same bench on our own gate-level
netlist and on the d_cosim model. Each run is one ngspice process on one thread.

===================  =============  ============  ================
run                  wall time (s)  CPU time (s)  peak memory (MB)
===================  =============  ============  ================
delay_tt_code0       226.3          226.3         1488
delay_tt_code3       287.4          287.4         1489
delay_tt_code7       356.4          356.3         1490
delay_ss_hot_code0   233.1          233.0         1488
delay_ss_hot_code3   261.4          261.4         1488
delay_ss_hot_code7   314.9          314.9         1489
delay_ff_cold_code0  260.0          259.9         1488
delay_ff_cold_code3  299.6          299.4         1490
delay_ff_cold_code7  385.7          385.5         1490
rate_ss_hot_code0    296.2          296.1         1488
rate_ss_hot_code3    292.1          292.0         1488
power_tt_code0       345.5          345.4         1489
power_tt_code3       403.9          403.8         1490
power_tt_code7       446.8          446.7         1490
===================  =============  ============  ================

The 14 d_cosim runs (``--netlist cosim`` at commit 7d0f36a) converted every code right, in 13 to
24 s each with a peak of 0.30 GB. doc/ci_budget.rst times one run of each kind on two cores.
