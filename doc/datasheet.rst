.. ==========================================================================
.. datasheet.rst  orcgain programmable-gain amplifier datasheet
.. ==========================================================================

==========================================================
orcgain switched-capacitor programmable-gain amplifier
==========================================================

1. Description
==============

orcgain is a fully differential switched-capacitor programmable-gain
amplifier for the SKY130 process (sky130A, 1.8 V devices). It sits between
the input pins and the SAR ADC of a single-supply data-acquisition chip and
drives the ADC's 1 pF sampling capacitor on each output. Gains of 1, 2 and 4
are set by switching 0.5 pF input capacitors (C1) against a fixed 0.5 pF
feedback capacitor (C2). The amplifier runs at 2 MS/s on full bias or at
500 kS/s on quarter bias, from a single supply of 1.62 to 1.98 V over -40 to
85 C, and wakes from power-down in less than 3 us.

The gain stage uses correlated double sampling. In phase 1 the OTA is in
unity-gain feedback, so each summing node sits at V_CMO plus half the OTA's
offset. The C1 bottom plates track the input, and the output plate of C2 is
held at V_CMO, so C2 stores the offset. In phase 2 C2 closes the loop and the
C1 bottom plates of the two sides are shorted together, so the differential
charge C1 V_id moves onto C2 and V_od = (C1/C2) V_id. The OTA's offset and
low-frequency noise cancel, and so does the input common mode. What remains
is the mismatch of the reset switches' charge injection. The gain stage
follows the phase-by-phase charge analysis of the notes Fully-differential
switched capacitor amplifier, with V_RO = V_CMO, and the CMFB follows the
section SC CMFB of ECE 614, Lecture 7 (switched-capacitor circuits), with a
replica branch for its bias level.

The amplifier contains the blocks below. The core (the OTA and its CMFB), the
sampler and the bias are drawn and simulated from their extracted layouts.
The clock generator is a netlist of sky130_fd_sc_hd cells, placed and routed
by the stock OpenROAD flow and simulated from its extracted layout. A top
cell places the four blocks and routes them into one macro, which every
testbench of the whole amplifier simulates from its extraction (section
10.5).

=================  ==========================================================
Block              Contents
=================  ==========================================================
OTA                folded cascode, nfet_01v8_lvt input pair (L 0.5 um),
                   pfet_01v8 folding sources, wide-swing cascode bias
CMFB               switched-capacitor common-mode feedback (Cc 500 fF,
                   Cs 300 fF per side), replica branch for V_bcm, presets
Bias               beta multiplier with res_high_po, start-up, power-down,
                   outputs at full and quarter current
Clock generator    non-overlapping phases p1e, p1, p2 and CMFB phases c1, c2,
                   sky130_fd_sc_hd cells with dlygate4sd3_1 delay chains
Sampler            C1 units and C2 of cap_mim_m3_1, bootstrapped input,
                   short and C2 switches, reset switch of two LVT gates in
                   series, V_CMO transmission gates
Sequencer          synthesisable SystemVerilog: synchronisers, hold count,
                   gain and speed registers, ready
=================  ==========================================================

2. Operation
============

2.1 Conversion cycle
--------------------

Phase 1 is clk high and phase 2 is clk low. The clock generator opens the
reset switch (p1e) at least 1 ns before the input switches (p1), so the input
is sampled on the bottom plates. The output is valid at the end of phase 2,
where the ADC samples it. The CMFB's sampling capacitors sit across the
outputs and the control node during phase 1 and are precharged between V_CMO
and V_bcm during phase 2, so the outputs see only the fixed CMFB capacitor
while they settle. The inputs are characterised changing 100 ns (2 MS/s) or
250 ns (500 kS/s) after phase 2 starts. A full-scale change late in phase 2
couples through the open input switches into the output that the ADC
samples.

2.2 Gain
--------

gain[1:0] selects 1, 2 or 4 C1 units on each side. Code 3 is taken as gain 4.
A unit that is not selected keeps its top plate on the summing node and its
bottom plate on V_CMO, so the feedback factor, and with it the settling, is
the same at every gain. The sequencer synchronises the pins and changes the
gain only at a rising clk edge, so a new gain always starts with a whole
phase 1.

2.3 Speed
---------

fast = 1 gives full bias for 2 MS/s and fast = 0 quarter bias for 500 kS/s.
The bias block divides every current that it delivers by 4, and the core
derives its bias voltages from those currents. A change of fast while the
amplifier runs drops ready and runs the hold sequence again, because the
CMFB needs a new preset at the new bias.

2.4 Wake-up and power-down
--------------------------

en low is power-down. The bias, the OTA and the clock generator draw no
static current, the outputs are tied to V_CMO, hold is high and ready low.
When en rises, the sequencer synchronises it with two flip-flops and raises
run, which starts the CMFB phases. hold stays high for two more rising
edges, which keeps the gain stage in phase 1 and the CMFB capacitors preset
to V_CMO and V_bcm. hold then falls and ready rises, and the next phase 2 is
valid. rst_n low, or en low, resets the sequencer at once.

3. Ports
========

The chip sees the ports below. Digital pins are 1.8 V CMOS levels.

==========  =========  =====================================================
Port        Direction  Function
==========  =========  =====================================================
vdd, vss    supply     1.62 to 1.98 V
inp, inn    input      differential input, common mode 0.7 to 1.1 V,
                       source impedance 1 kohm
outp, outn  output     outp - outn = G (inp - inn) at the end of phase 2,
                       each loaded by 1 pF
vcmo        input      0.8 V output common-mode reference
clk         input      2 MHz while fast is high, 500 kHz while fast is low,
                       50% duty, running while en is high
rst_n       input      chip reset, asynchronous, low at power-up
en          input      1 = operate, 0 = power-down, asynchronous
gain[1:0]   input      0: gain 1, 1: gain 2, 2 and 3: gain 4
fast        input      1 = full bias, 0 = quarter bias
ready       output     the next phase 2 is valid
==========  =========  =====================================================

4. Timing
=========

4.1 Phases
----------

The clock generator's phases are measured by the clkgen testbench under its
switch loads, in the CI sign-off run of signoff/orcgain.toml (routed block
extracted, switch leaves from their schematics). The table gives the least
gap between phase 1 and phase 2 and between c1 and c2, the lead of p1e over
p1, and the largest lag of a phase edge behind its clk edge.

=========================  =======  ====  =======  ======  =======
Figure                     Limit    tt    ss_cold  ss_hot  ff_cold
=========================  =======  ====  =======  ======  =======
Non-overlap (ns)           1.0 min  2.14  2.09     2.15    1.44
p1e ahead of p1 (ns)       1.0 min  2.37  2.05     2.16    1.53
Phase lag behind clk (ns)  10 max   6.14  6.69     6.76    4.17
=========================  =======  ====  =======  ======  =======

4.2 Wake-up
-----------

The wake-up runs on rising clk edges. The table gives the events at 2 MS/s
(T = 500 ns) from en rising, for en just after a rising edge (worst) and just
before one (earliest).

===============================================  =======  ========
Event                                            Worst    Earliest
===============================================  =======  ========
First synchroniser flip-flop                     T        0
Second flip-flop, run rises                      2 T      0.5 us
Hold falls and ready rises after two more edges  4 T      1.5 us
Output of the first phase 2 within 1 mV          2.38 us
===============================================  =======  ========

The last line is the wake figure of the CI sign-off run, worst corner
(ss_cold), on the whole extracted macro. The wake-up takes the same four
edges at quarter bias, 8 us at 500 kHz.

4.3 Gain latency
----------------

A new gain code reaches the gain stage on the fourth rising clk edge after the
gain pins change, and on the fifth when the two bits change on either side of
an edge, because the sequencer takes a code only when two successive
synchronised codes are equal. The latency is therefore 1.5 to 2.5 us at
2 MS/s and 6 to 10 us at 500 kS/s. The sequencer bench checks both cases,
and the first phase 2 at the new gain is valid.

4.4 Changing speed
------------------

clk must be at 500 kHz whenever fast is low. When fast falls, clk goes to
500 kHz with it. When fast rises, clk must stay at 500 kHz until ready has
fallen, because the sequencer needs two clk edges to see the change, and
samples taken at 2 MHz on quarter bias are not settled. ready returns after
the hold sequence, and the first sample after it is valid (fast-change
record, section 9.2).

5. Electrical characteristics
=============================

5.1 Conditions
--------------

Every figure below holds at the four corners of the table, with the inputs
driven through 1 kohm with 1 ns edges, clk and the digital pins through
100 ohm, V_CMO at 0.8 V through 100 ohm, and each output loaded by a 1 pF
cap_mim_m3_1. The slow and fast corners take the kit's high and low resistor
and capacitor corners.

=======  =======  ========  ===============  ========
Corner   Process  vdd (V)   Temperature (C)  Passives
=======  =======  ========  ===============  ========
tt       tt       1.80      27               typical
ss_cold  ss       1.62      -40              high
ss_hot   ss       1.62      85               high
ff_cold  ff       1.98      -40              low
=======  =======  ========  ===============  ========

5.2 Amplifier
-------------

The table gives the amplifier's figures from the sign-off run that .ci/run
made of signoff/orcgain.toml on a clean clone (CI sign-off run). Every
testbench of the whole amplifier simulates the whole extracted macro (the
core, the sampler, the bias, the routed clock generator and the top's
routes), with the sequencer in cosimulation where the testbench runs it.
Gain error is read at the end of a normal phase 2 at full scale, and
settling is the time from the clk edge that starts phase 2 to the last
instant at which V_od is more than 1 mV from its final value.

=================================================  ======  ======  =======  ======  =======
Figure                                             Limit   tt      ss_cold  ss_hot  ff_cold
=================================================  ======  ======  =======  ======  =======
Gain error at gain 4, 2 MS/s (%)                   +-1.0   -0.323  -0.320   -0.362  -0.301
Gain error, worst of gains 1, 2 and 4, 2 MS/s (%)  1.0     0.323   0.355    0.362   0.309
Gain error at gain 4, 500 kS/s (%)                 +-1.0   -0.243  -0.206   -0.274  -0.220
Settling at 2 MS/s, gain 4, full scale (ns)        200     95.5    131.6    121.4   71.8
Settling at 500 kS/s, gain 4, full scale (ns)      800     288     419      385     220
Wake-up at 2 MS/s (us)                             3.0     2.34    2.38     2.37    2.32
Output common mode from V_CMO, 2 MS/s (mV)         20      5.6     4.6      5.2     6.8
Output common mode from V_CMO, 500 kS/s (mV)       20      1.2     0.9      0.7     2.5
Differential phase margin (deg)                    60 min  79.2    72.1     83.8    78.7
Common-mode phase margin (deg)                     45 min  84.3    83.4     85.6    83.8
Bias start-up to 2% (us)                           1.0     0.110   0.187    0.176   0.091
Supply current at 2 MS/s (mA)                      0.8     0.332
Input-referred noise, estimate (uVrms), stretch    200     144     122      147     132
Power-down current at 85 C (uA), stretch           1.0                              0.338
=================================================  ======  ======  =======  ======  =======

The output common mode is the largest error over the phase-2 ends after
hold, at input common modes of 0.7 and 1.1 V. The phase margins are the worst
of phase 1 and phase 2 at gains 1 and 4, from loop-gain probes with the
switches held, and are estimates. The noise is an estimate from .noise of
the held charge and of the output, which carries the kT/C of the sampling,
because ngspice has no periodic noise analysis (section 9.4). The
power-down current is taken from a transient at ff_cold and 85 C.

The same rows were run on the schematic, outside CI, with
``signoff sim signoff/orcgain.toml ... --schematic --samples 0`` on this
machine: every block from its schematic netlist, with no wiring, and the
clock generator from the kit's cell netlists, which carry no junction
areas. The table gives them where they differ from the extracted macro's.

=================================================  =======  ======  =======  ======  =======
Figure, schematic                                  Limit    tt      ss_cold  ss_hot  ff_cold
=================================================  =======  ======  =======  ======  =======
Gain error at gain 4, 2 MS/s (%)                   +-1.0    -0.244  -0.255   -0.228  -0.203
Gain error, worst of gains 1, 2 and 4, 2 MS/s (%)  1.0      0.244   0.261    0.256   0.203
Gain error at gain 4, 500 kS/s (%)                 +-1.0    -0.170  -0.147   -0.146  -0.130
Settling at 2 MS/s, gain 4, full scale (ns)        200      79.6    109.3    104.8   59.2
Settling at 500 kS/s, gain 4, full scale (ns)      800      249     354      330     188
Output common mode from V_CMO, 2 MS/s (mV)         20       2.4     0.7      0.8     3.5
Output common mode from V_CMO, 500 kS/s (mV)       20       1.4     1.9      1.8     1.1
Differential phase margin (deg)                    60 min   78.7    9.1      76.7    63.7
Common-mode phase margin (deg)                     45 min   84.4    78.5     83.5    82.8
Bias start-up to 2% (us)                           1.0      0.059   0.130    0.129   0.068
Supply current at 2 MS/s (mA)                      0.8      0.326
Power-down current at 85 C (uA), stretch           1.0                               0.335
Clock non-overlap (ns)                             1.0 min  1.43    1.38     1.42    0.96
p1e ahead of p1 (ns)                               1.0 min  1.38    1.03     1.13    0.89
=================================================  =======  ======  =======  ======  =======

Two rows give no value on the schematic: the wake testbench sets initial
conditions on nodes that only the extracted sampler has, and the noise
testbench stops unless the core is extracted. The clock generator's delays
read about 40% short on the cell netlists, so its two gaps miss at ff_cold
there; its delay chains are sized on the routed and extracted block, which
the rows judge. The differential
phase margin on the schematic reads 9.1 degrees at ss_cold, in the held
phase 2 at gain 1, with its crossover at 0.52 MHz against 13 MHz at tt, and
52.9 degrees in the same phase at gain 4. The extracted macro reads
72.1 degrees there, and every row that runs the amplifier's clocks is met on
the schematic at ss_cold. The cause of that held state's reading on the
schematic was not traced.

5.3 Mismatch
------------

The mismatch figures are the mean plus and minus three sigma of 30
fixed-seed samples at tt, from the CI sign-off run on the whole extracted
macro. These testbenches run at a time step of at most 1 ns.

===================================================  =====  ===========  ===========  =====  =====
Figure                                               Limit  Mean - 3 sd  Mean + 3 sd  Mean   Sigma
===================================================  =====  ===========  ===========  =====  =====
Input-referred offset at gain 4 (mV)                 +-3.0  -0.71        1.07         0.18   0.296
Output common mode, signed, vicm 0.7 and 1.1 V (mV)  +-20   -7.7         15.3         3.84   3.83
Gain error at gain 4 (%)                             +-1.0  -0.73        0.00         -0.36  0.122
===================================================  =====  ===========  ===========  =====  =====

Two records outside CI take more samples, both made before the macro was
drawn, with the core, the sampler and the bias extracted and the clock
generator's former transistor-level leaf from its schematic
(doc/gain_mismatch.rst). ``make gain-mismatch`` runs the 30 gain samples at
every corner: mean minus three sigma lies between -0.56 and -0.66%, ss_hot
worst. ``make gain-mismatch-500k`` runs 30 samples
of a 500 kS/s, quarter-bias gain bench at ss_cold and ff_cold, against a
design target of 0.8% for mean plus and minus three sigma and the
specification's 1% for every sample.

=======  ========  =========  ===========  ===========  ==============
Corner   Mean (%)  Sigma (%)  Mean - 3 sd  Mean + 3 sd  Worst sample
=======  ========  =========  ===========  ===========  ==============
ss_cold  -0.234    0.052      -0.391       -0.077       -0.335
ff_cold  -0.287    0.090      -0.556       -0.019       -0.446
=======  ========  =========  ===========  ===========  ==============

5.4 Blocks
----------

The blocks are held to the project's own rows in the same CI sign-off run.
The switch testbench places the switch leaves as schematics, the clock
generator testbench the routed and extracted clock generator (section 4.1),
and the OTA testbench places the OTA and CMFB leaves as schematics, because
it reads device operating points by instance name, fed with ibias by the
extracted bias block at full bias and then at quarter bias. The reset
switch is two LVT gates in series whose middle is tied to V_CMO while they
are open, so that the summing node sees no capacitance to the output
through it.

==============================================  ======  =====  =======  ======  =======
Figure                                          Limit   tt     ss_cold  ss_hot  ff_cold
==============================================  ======  =====  =======  ======  =======
Reset switch on-resistance (ohm)                500     94     457      224     49
Input switch on-resistance, 0.3 to 1.5 V (ohm)  5000    1031   1064     1506    738
Bottom-plate short on-resistance (ohm)          2000    1031   1064     1506    738
C2-to-output switch on-resistance (ohm)         2000    1031   1064     1506    738
V_CMO switch on-resistance (ohm)                10000   769    6510     3117    364
Open switch leakage (nA)                        1.0     0.001  0.001    0.006   0.001
==============================================  ======  =====  =======  ======  =======

The OTA's figures at each bias are below. The margin is the least
Vds - Vdsat of the OTA's and CMFB's devices at V_CMO and at both ends of the
swing, and the chord gain is taken over +-0.4 V per output.

==========================================  ======  =====  =======  ======  =======
Figure                                      Limit   tt     ss_cold  ss_hot  ff_cold
==========================================  ======  =====  =======  ======  =======
Least Vds - Vdsat, full bias (mV)           50 min  64.3   55.4     66.8    62.2
Least Vds - Vdsat, quarter bias (mV)        50 min  108.3  91.9     106.2   99.7
Chord gain, full bias (dB)                  66 min  69.2   66.8     67.7    69.6
Chord gain, quarter bias (dB)               66 min  73.6   72.1     71.8    74.1
Thermal-noise factor, full bias                     3.53   3.62     3.50    3.61
Thermal-noise factor, quarter bias                  3.49   3.56     3.46    3.65
ibias from the bias block, full bias (uA)           10.47  7.29     9.58    11.33
ibias from the bias block, quarter (uA)             2.62   1.82     2.40    2.83
==========================================  ======  =====  =======  ======  =======

The noise factor is 1 + (gm_source + gm_sink)/gm_input of the folded
cascode at V_CMO, the worse of its two halves. The crossings record
(section 9.3) gives the same figures at ff at 85 C with 1.62 and 1.98 V and
at each process against the opposite passives, where the least margin is
53.4 mV at full bias (ff_cold_rchigh) and the least chord gain 66.8 dB
(ff_hot_1v62).

6. Typical curves
=================

The curves below are drawn by doc/plots.py (`make datasheet`) from the CI
sign-off run, from `make curves` and from `make model-records`. Each names its
source in its corner.

Figure 1 shows the settling of a +0.8 V step at gain 4 and 2 MS/s at each
corner, as the error of V_od against its final value after the clk edge that
starts phase 2. It comes from amplify_2m in the CI sign-off run, on the
whole extracted macro.

.. image:: orcgain_settling.png

Figure 2 shows the gain error of each sample against its output over the
whole input range, at gain 4 at each corner and at gains 1 and 2 at tt, at
2 MS/s. It comes from the real-number model with each corner's parameters
(`make model-records`), so it shows the finite loop gain, the offset and what
settling leaves at the ADC's sampling instant, and no distortion of the
transistors.

.. image:: orcgain_gain_error.png

Figure 3 shows the output common-mode error against the input common mode
from 0.6 to 1.2 V, at gain 4 with full-scale inputs, as the signed error of
largest magnitude over the phase-2 ends. It comes from the outcm testbench
run over the range by `make curves`, on the whole extracted macro. The
shaded band is the specified input range.

.. image:: orcgain_common_mode.png

7. Real-number model
====================

model/orcgain_model.sv is a real-number SystemVerilog model of the whole
amplifier, sequencer included, for chip simulation. It compiles in Icarus
Verilog and Verilator. In phase 2 the output moves toward

   V_od = G V_id / (1 + 1/(A beta)) + V_os,   beta = C2 / (4 C1 + C2 + Cp)

first at the slew rate and then with one time constant, starting a dead time
after the falling clk edge, and stops at the output's swing limit, which an
overloaded input reaches in the transistors too. Each bias has its own dead
time and swing limit. In phase 1 it returns to its reset level, and in
power-down both outputs sit at V_CMO. The output common mode is V_CMO plus
its measured error. ready, gain and fast act through the sequencer's own RTL.
A is the core's chord gain between the plus and minus full-scale outputs
from a DC transfer, because the transistors settle to that gain and not to
the small-signal gain at mid-swing.

The model bench (signoff/orcgain.toml, bench model) takes every parameter at
each corner from runs of the blocks. A and the swing limit come from the
extracted core's DC transfer at full and quarter bias, the swing limit
where a servo asks the outputs for 2 V differential. C1, C2 and the summing
node's other capacitance Cp come from AC runs of the extracted sampler and
core that reach the sampler through its ports alone, with its phases held
at static levels, so C2 is the whole feedback capacitance, couplings
included. The offset, the common-mode error, the slew rates and the time
constants come from steps of the gain stage. Each dead time is fitted so
that the model's full-scale step at that bias settles to 1 mV at the instant
that the gain stage does. The bench then runs the model and the whole
amplifier at gain 4 at the same corner and compares their settled gains.
The table gives the parameters and the agreement from the CI sign-off run.
A, the swing limits and the capacitances come from runs of the extracted
core and sampler, the other parameters from steps of the whole extracted
macro, the model's gain from the model, and the transistors' gain from the
whole extracted macro.

=========================================  ======  =======  ======  =======
Parameter                                  tt      ss_cold  ss_hot  ff_cold
=========================================  ======  =======  ======  =======
Chord gain A, full bias                    2887    2226     2448    2950
Chord gain A, quarter bias                 4764    4028     3907    5042
Swing limit of V_od, full bias (V)         1.693   1.589    1.580   1.707
Swing limit of V_od, quarter bias (V)      1.688   1.600    1.593   1.672
C1 unit (pF)                               0.5218  0.5860   0.5860  0.4616
C2, whole feedback capacitance (pF)        0.5220  0.5861   0.5862  0.4618
Cp (pF)                                    0.1905  0.1944   0.1938  0.1880
V_os at the output (mV)                    0.77    0.22     0.77    0.61
Output common-mode error (mV)              4.09    3.34     3.62    3.76
Slew rate, full bias (V/us, differential)  39.2    25.5     31.2    48.2
Time constant, full bias (ns)              12.38   16.94    16.50   9.12
Dead time, full bias (ns)                  9.80    14.84    11.88   7.91
Slew rate, quarter bias (V/us)             10.7    6.6      8.7     12.8
Time constant, quarter bias (ns)           38.54   54.18    52.12   28.55
Dead time, quarter bias (ns)               18.50   27.73    22.70   14.50
Settled gain at gain 4, model              3.9951  3.9904   3.9937  3.9943
Settled gain at gain 4, transistors        3.9946  3.9901   3.9937  3.9946
Agreement, worse sign (%, 0.3 max)         0.0135  0.0214   0.0058  0.0079
=========================================  ======  =======  ======  =======

The settled gains are those of + full scale, and the agreement is the worse of
the two signs. The module's defaults are the tt parameters from the run of
the model bench that `make model-records` made, which equal the tt column to
the digits shown. The bench writes each corner's set as a macro of instance
parameters (orcgain_params.svh in its run folder). Records too long for CI go
through the model: `make model-records` runs the model bench at every corner
and then the linearity and burst testbenches with each corner's parameters,
and types the record out in doc/model_records.rst.

8. Wake-up sequencer
====================

rtl/orcgain_sequencer.sv is synthesisable SystemVerilog. Every output comes
straight from a flip-flop, and rst_n or en low resets it asynchronously.
Three command benches of the CI sign-off run cover it: the sequencer bench,
the reset test and the flow.

=======================================  =====  ======
Check                                    Limit  Result
=======================================  =====  ======
Sequencer bench, failed checks           0      0
Icarus reset test, unknown output bits   0      0
Setup slack, slow and fast Liberty (ns)  0 min  397.33
Hold slack, slow and fast Liberty (ns)   0 min  0.1051
Detailed-route violations                0      0
=======================================  =====  ======

The sequencer bench (benches/sequencer_bench.sv) drives the model as the
chip does and checks the wake-up from en at either clock phase, the hold
count, ready, the loading of gain_q only on two equal synchronised codes and
only at a rising clk edge, both changes of fast with the clock order of
section 4.4, en dropped inside a burst, rst_n at four points of the cycle,
and every valid phase 2 against the model's equation within 1 mV. The reset
test (benches/sequencer_reset.sv) starts from unknown flip-flops with en
high, applies rst_n and counts unknown output bits on 20 rising edges after
it. The flow (flow/run.sh) takes the sequencer through the kit's stock
OpenROAD flow on sky130_fd_sc_hd at the slow (ss, 100 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) Liberty corners together, with clk at 2 MHz and 5% early
and late derates, on a 60 by 60 um die.

9. Special cases
================

9.1 Power-down
--------------

With en low the amplifier draws 0.338 uA at ff_cold and 85 C (CI sign-off
run on the whole extracted macro, stretch row of 1 uA), and the outputs are
tied to V_CMO.

9.2 Changing speed while running
--------------------------------

The fast-change record (doc/fast_change.rst, `make fast-change`, whole
extracted macro) changes fast both ways at tt, ss_hot and ff_cold. ready
falls on the third rising clk edge after the change and returns after the
hold sequence. The first sample after ready is within 0.043 mV of its settled
value, and the output common mode is within 11.6 mV of V_CMO at every
phase-2 end after the rerun hold.

9.3 Crossing corners
--------------------

Each block's shortest testbench was run at ff at 85 C with 1.62 and 1.98 V,
and at each process against the opposite passives (doc/crossings.rst,
`make crossings`, each drawn block extracted where a testbench places it,
the whole extracted macro in outcm). Every row is met there.

9.4 Noise
---------

ngspice has no periodic noise analysis, so the input-referred noise is an
estimate from two .noise analyses of the gain stage at gain 4 with its
switches held. The first holds phase 1 and integrates, from 100 kHz (below
which correlated double sampling removes the noise) to 100 GHz, the charge
that each summing node isolates when p1e opens the reset switch:

   q = C1 (v_s - v_b) + C2 (v_s - v_f) + Cp v_s

with v_s the summing node, v_b the C1 bottom plates and v_f the C2 plate.
Phase 2 moves exactly that charge onto C2, so q / C1, taken differentially,
is the noise in input terms. It contains the OTA's noise in unity gain and
the kT/C noise of the reset switches, of the C2-to-V_CMO switches and of the
input network (input switches and the 1 kohm source). Noise that moves a
summing node together with the plates behind its switches is not held, and
does not count. The second analysis holds phase 2 and integrates the output
noise, which the ADC samples, referred to the input with C2/C1. The ratios
C2/C1 and Cp/C1 are the corner's, from the same capacitance runs that the
model bench uses. The kT/C of C1 alone, 2kT/C1 differentially, is given for
comparison. It is part of the held charge and is not added again.

The table gives the estimate from the CI sign-off run, with the core, the
sampler, the bias and the routed clock generator extracted and placed by the
held gain stage, against the stretch limit of 200 uVrms.

=====================================  ======  =======  ======  =======
Figure (uVrms)                         tt      ss_cold  ss_hot  ff_cold
=====================================  ======  =======  ======  =======
Held charge at the end of phase 1      113.4   93.3     117.6   104.4
Output noise of phase 2, at the input  88.4    78.2     88.3    80.8
Estimate                               143.8   121.7    147.0   132.0
kT/C of C1 alone, for comparison       63.0    52.4     65.0    59.0
=====================================  ======  =======  ======  =======

The OTA's thermal-noise factor is 3.46 to 3.65 (section 5.4); it was 4.0 to
4.2 before the cascode bias was redesigned to hold its margins at both
biases. Before the estimate counted the held charge, it referred the summing
nodes' whole noise voltage to the input and read 255 uVrms at ss_hot, and
three sizings that brought the factor down to 2.4 to 2.8 with more phase-1
capacitance still read 217 to 234 uVrms (design failures 6.2). Most of that
figure was the reset switches' noise above 100 MHz, which moves each summing
node with the plates behind it and is not held. With the held charge the
estimate meets the stretch limit with 26% margin at the worst corner
(ss_hot).

`make noise-breakdown` runs the same two analyses once at ss_hot with each
device's own spectrum, on the extracted core, sampler, bias and clock
generator, and the record "orcgain noise by block" gives every group's
share. The table below
gives the largest shares of the estimate's noise power from that run.

=====================================  =========
Group                                  Share (%)
=====================================  =========
OTA sinks                              36.0
OTA input pair                         25.4
OTA folding sources                    20.2
Source resistors                       6.1
Input switches                         3.8
C2 and other switches                  3.7
Reset switches                         2.9
OTA cascodes                           1.7
=====================================  =========

The OTA's sinks and folding sources together give 2.2 times the input pair's
power, a little under the 2.5 that the noise factor of 3.50 at ss_hot
(ota_op, schematic OTA) gives from the devices' gm at V_CMO. The source
resistors and the input and reset switches act in phase 1 alone. The CMFB,
the OTA's bias branch and the rest of the amplifier give less than 0.3%
together. The sums of the devices' spectra equal the noise bench's figures
at ss_hot to the printed digits (117.563, 88.293 and 147.026 uVrms).

9.5 Not characterised
---------------------

Inputs beyond full scale and input common modes outside 0.6 to 1.2 V are not
part of the CI sign-off run. The model stops at the output's swing limit,
which the model bench measures at each corner. The gain error over mismatch
is held to its row at tt in CI, and `make gain-mismatch` runs the same 30
samples at every corner outside CI (doc/gain_mismatch.rst, extracted core,
sampler and bias, made before the macro was drawn). Mean minus three sigma
lies between -0.56 and -0.66% at every corner, ss_hot worst. The 30-sample
rows were not run on the schematic.

10. Layout
==========

Three blocks are drawn by Magic scripts with the kit's device generators,
each script sourcing the shared helpers in layout/draw.tcl (and, for the
core and the bias, the row and ring helpers in layout/rows.tcl). The clock
generator is routed by the stock flow (section 10.4), and the top cell
places the four (section 10.5). Each block and the macro have their own
configuration, which checks the layout in KLayout's and Magic's sky130 rule
decks, matches it to its netlist in LVS, extracts its wiring capacitance and
holds one row on the extracted layout. The table gives the blocks from the
CI sign-off runs of those configurations. In every one the rule decks find
no violation and LVS matches.

================  ================  =========  ===============  =======================================
Block             Size (um)         Devices    Wiring (fF)      Row, tt / slow / fast (extracted)
================  ================  =========  ===============  =======================================
Core              87.5 x 180.6      62         1932             chord gain 69.1 / 67.8 / 69.1 dB (60 min)
Sampler           331.7 x 123.8     164        2273             C1 / 4 C2 error -0.034 / -0.037 /
                                                                -0.038% (+-0.1)
Bias              85.1 x 97.2       37         935              start-up 0.113 / 0.187 / 0.091 us
                                                                (1.0 max)
Clock generator   48.3 x 38.1       338        330              non-overlap 2.14 / 2.15 / 1.44 ns
                                                                (1.0 min)
================  ================  =========  ===============  =======================================

The slow corner is ss_hot for the core, the sampler and the clock generator
and ss_cold for the bias, whose start-up is slowest there (0.172 us at
ss_hot). The wiring figure counts each net's coupling to the others, and
the devices are those that LVS matches.

10.1 Core
---------

The input pair is a common-centroid quad with dummies, the folding sources,
sinks and cascodes are interdigitated with their replica devices, the halves
are mirror images, and the CMFB capacitors sit symmetrically between the
outputs.

.. image:: orcgain_core_layout.png

10.2 Sampler
------------

The capacitor rows stand at the east edge, which faces the core, one per
side and mirrored about the phase bus. Each row holds, west to east, C1
group 2, group 0, C2, group 1 and group 2, so that gains 2 and 4 share C2's
centroid exactly and gain 1 lies one unit off it. Dummy strips line every
outer edge, a vss shield stands between each two units, and C2's plate
track runs between two vdd shields. The top plates face the summing nodes
in metal4, whose strap to the east edge is 13 um long, and no clock line
crosses a summing node. Each switch type is drawn once as a cell and placed
as instances, the input switches at the west edge, the two identical reset
switches under the summing-node risers at the east edge, and the
bottom-plate shorts between the sides. The table gives the sampler
testbench's figures from the CI sign-off run, per side (both sides read the
same to the digits shown).

===============================================  ======  ======  =======
Figure                                           tt      ss_hot  ff_cold
===============================================  ======  ======  =======
C1, four units (pF)                              2.0874  2.3439  1.8464
Whole feedback capacitance (pF)                  0.5220  0.5862  0.4618
Summing node outside the units (fF)              89.5    94.6    84.4
Wiring from summing node to output (fF)          0.014   0.014   0.014
Summing node to output, every switch open (fF)   3.88    3.94    3.85
===============================================  ======  ======  =======

The two summing nodes match within 0.0001 fF. With every switch open the
output still reaches its summing node through C2's open switch and C2, which
is not a coupling in operation, because the switch is closed in phase 2 and
C2's plate sits on V_CMO in phase 1. With the core's inputs and the estimated
route to them, the summing node carries 0.191 to 0.197 pF outside C1 and C2
(model bench), inside the 0.2 pF of the settling budget.

.. image:: orcgain_sampler_layout.png

10.3 Bias
---------

The resistor (res_high_po, 1.41 by 31 um) lies at the bottom between two
dummy bars, away from the start-up and power-down logic at the top. The
beta multiplier's two devices share one diffusion of 2.5 um unit fingers as
B B B B A A B B B B, so they share a centroid, with a held-off dummy finger
parting M1's sources from M2's and a dummy on degen at each end. The
mirror sources M3, M4 and the four output units share one 26-finger
diffusion, M3 and M4 on one centroid and the output units on another, with
vdd dummies at the ends, and the cascodes are units of one size. The ports
are metal3 pins at the top edge.

.. image:: orcgain_bias_layout.png

10.4 Clock generator
--------------------

The clock generator is not drawn by a script. The stock OpenROAD flow places
and routes its cell netlist (flow/clkgen) on a die of 48.30 by 38.08 um with
twelve rows of sky130_fd_sc_hd at 27% utilisation, and adds only tap and fill
cells. The inputs are met3 pins on the west edge. The outputs are met3 pins
on the east edge, which faces the sampler, the sampler's eighteen phases in
the order and at the 0.8 um pitch of its bus and the six CMFB phases above
them. Signals are routed on met1 to met3. vdd and vss are met4 straps over
the full height, vdd at x 8.4 and 32.4 um and vss at 20.4 and 44.4 um.
signoff/orcgain_clkgen.toml checks the routed block's rules, LVS against the
leaf's cell netlist, extraction and LEF abstract, and holds its non-overlap
on the extracted block. In the CI sign-off run of that configuration both
rule decks found no violation, LVS matched 338 devices and 32 ports, and the
LEF check passed.

.. image:: orcgain_clkgen_layout.png

10.5 Macro
----------

The top cell orcgain places the four blocks in a row, 696.0 by 138.8 um. The
clock generator at the west end faces the sampler, so that its 18 sampler
phases run straight across to the sampler's bus. The core is turned a
quarter clockwise, its input tracks facing the sampler's summing nodes and
its outputs on the same side of the axis as the sampler's. The bias is turned
the other way, its pins facing the core. Two metal5 rings 2 um wide, vss
outside and vdd inside, run round the macro, and every block reaches them in
metal4. The table gives each block's place, from the macro's
lower-left corner.

===================  ==========================  ================  =================
Block                Orientation                 Lower-left (um)   Size (um)
===================  ==========================  ================  =================
Clock generator      as routed                   9.2, 50.36        48.3 x 38.08
Sampler              as drawn                    65.0, 7.49        331.74 x 123.82
Core                 quarter turn clockwise      404.0, 25.67      180.6 x 87.46
Bias                 quarter turn anticlockwise  592.6, 28.05      97.2 x 85.1
===================  ==========================  ================  =================

Each summing node leaves the sampler in metal4 and reaches the core's input
track after about 59 um. Each output leaves under its summing node, with a
grounded metal3 plate between the two and a grounded metal4 column between
their risers, and runs outside the core beside a grounded lane to its trunk.
The CMFB phases run in lanes under the rings and drop onto the core's trunks
west of a grounded column that parts them from the output pins. Where a
phase column crosses an input or V_CMO at the west end, a grounded metal3
plate lies between them. V_CMO reaches the core from the east, along a lane
under the vss ring.

Every pin lies on the edge, in the order of the subcircuit's ports, as the
table gives it. Positions are the pin's centre along its edge.

======  =====  ======  ==============  ==============
Port    Edge   Metal   Position (um)   Size (um)
======  =====  ======  ==============  ==============
vdd     north  met4    x 217.0         4.0 x 2.0
vss     north  met4    x 227.0         4.0 x 2.0
inp     west   met3    y 104.6         2.0 x 0.4
inn     west   met3    y 34.2          2.0 x 0.4
outp    north  met4    x 558.625       1.0 x 2.0
outn    south  met4    x 558.625       1.0 x 2.0
vcmo    west   met3    y 101.0         2.0 x 0.4
clk     west   met3    y 75.4          2.0 x 0.4
en      west   met3    y 73.8          2.0 x 0.4
run     west   met3    y 72.2          2.0 x 0.4
hold    west   met3    y 70.6          2.0 x 0.4
gain0   west   met3    y 69.0          2.0 x 0.4
gain1   west   met3    y 67.4          2.0 x 0.4
fast    north  met4    x 589.0         1.0 x 2.0
======  =====  ======  ==============  ==============

The macro's configuration (signoff/orcgain_top.toml) checks it in KLayout's
and Magic's sky130 rule decks, matches it in LVS to orcgain.spice with its
blocks' netlists and without the estimated wire loads, and runs amplify_2m at
tt on the extracted macro. The table gives the figures of its CI sign-off
run, and the couplings from the extracted netlist of that run. The sampler
alone accounts for 0.014 fF of each summing node's coupling to its output.

=================================================  ==========================
Figure                                             Extracted macro, tt
=================================================  ==========================
Rule decks, KLayout and Magic                      no violation
LVS                                                match, 601 devices
Extracted wiring (fF)                              6412, 2312 capacitors
Summing node to its output, sump / sumn (fF)       0.046 / 0.047
Summing node wiring added by the top (fF)          6.2 / 6.0
Phase lines to a summing node, added by top (fF)   0.039 per side
Gain error, worst of gains 1, 2 and 4 (%)          0.323 (1.0 max)
Gain error at gain 4 (%)                           -0.323
Settling at 2 MS/s, gain 4, full scale (ns)        95.5
Supply current at 2 MS/s (mA)                      0.332
=================================================  ==========================

A run of amplify_2m on the extracted macro at tt, with ngspice's KLU solver,
took 153 s of CPU for 9.26 us, measured around signoff sim with
/usr/bin/time, extraction included, while other simulations shared the
machine: 0.28 CPU minutes per simulated microsecond. With the default
solver, two such runs had taken 253 and 273 s (0.46 and 0.49).

.. image:: orcgain_layout.png
