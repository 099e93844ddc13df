# orcgain

orcgain is a fully differential switched-capacitor programmable-gain amplifier for SKY130 (sky130A, 1.8 V devices). It sits between the input pins and the SAR ADC of a single-supply data-acquisition chip. Correlated double sampling in the gain stage stores the OTA's offset and low-frequency noise on the feedback capacitor in phase 1 and removes them in phase 2. Gains of 1, 2 and 4 switch 0.5 pF input units against a fixed 0.5 pF feedback capacitor. The amplifier runs at 2 MS/s on full bias or 500 kS/s on quarter bias, from 1.62 to 1.98 V and -40 to 85 C, and wakes from power-down in less than 3 us. A full-scale step of 0.8 V differential settles to 1 mV within 200 ns at 2 MS/s.

## 1. Block diagram

The gain stage, its OTA and CMFB, the bias and the clock generator are transistor circuits; the wake-up sequencer is synthesisable SystemVerilog.

```
  inp --1k--+--[ sampler: C1 units per side, bootstrapped input switches ]--+-- sump --+-----------+
  inn --1k--+    bottom plates shorted in phase 2, C2 to V_CMO in phase 1   +-- sumn --+ core      +-- outp -- 1 pF
                 C2 to the output in phase 2, reset switch in phase 1                  | OTA+CMFB  +-- outn -- 1 pF
  clk ------> clkgen -- p1e p1 p2 (gain stage), c1 c2 (CMFB), preset ------------------+           |
  en  ------> bias (beta multiplier, start-up, x1 or x0.25) -- ibias ------------------+-----------+
  clk rst_n en gain fast --> sequencer --> run hold gain_q fast_q --> clkgen, bias;  ready --> chip
```

## 2. Results

The table gives every row of the specification, and the project's own rows on the amplifier, at every corner from the sign-off run that .ci/run made of signoff/orcgain.toml on a clean clone (CI run). In that run the core (OTA and CMFB) is simulated from its extracted layout and every other block from its schematic. doc/datasheet.rst gives the conditions, the block rows, the model's parameters and the curves.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Gain error, worst of gains 1, 2, 4, 2 MS/s (%) | 1.0 | 0.238 | 0.287 | 0.275 | 0.226 |
| Gain error at gain 4, 2 MS/s (%) | +-1.0 | -0.232 | -0.287 | -0.272 | -0.224 |
| Gain error at gain 4, 500 kS/s (%) | +-1.0 | -0.342 | -0.548 | -0.327 | -0.390 |
| Settling at 2 MS/s, gain 4 (ns) | 200 | 85.8 | 114.9 | 116.5 | 62.3 |
| Settling at 500 kS/s, gain 4 (ns) | 800 | 270 | 390 | 365 | 200 |
| Wake-up (us) | 3.0 | 2.33 | 2.36 | 2.37 | 2.31 |
| Output common mode from V_CMO, vicm 0.7 and 1.1 V (mV) | 20 | 2.9 | 1.8 | 2.8 | 2.9 |
| Output common mode at quarter bias (mV) | 20 | 2.3 | 2.5 | 2.1 | 1.8 |
| Supply current at 2 MS/s (mA) | 0.8 | 0.350 |  |  |  |
| Differential phase margin, worst of both phases, gains 1 and 4 (deg) | 60 min | 83.6 | 72.0 | 84.6 | 85.7 |
| Common-mode phase margin, same (deg) | 45 min | 85.4 | 85.0 | 86.8 | 85.1 |
| Bias start-up to 2% (us) | 1.0 | 0.069 | 0.123 | 0.119 | 0.067 |
| Model against transistors, settled gain at gain 4 (%) | 0.3 | 0.0125 | 0.0154 | 0.0204 | 0.0162 |
| Input-referred noise, estimate (uVrms), stretch | 200 | 213 | 209 | 244 | 178 |
| Power-down current at 85 C (uA), stretch | 1.0 |  |  |  | 0.358 |

The mismatch rows are the mean plus and minus three sigma of 30 fixed-seed samples at tt, from the same run.

| Row | Limit | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|
| Input-referred offset at gain 4 (mV) | +-3.0 | -0.28 | 0.37 |
| Output common mode, signed, vicm 0.7 and 1.1 V (mV) | +-20 | -11.6 | 17.8 |
| Gain error at gain 4 (%) | +-1.0 | -0.44 | -0.08 |

The OTA's own offset in the offset samples has a sigma of 2.7 mV, against 0.109 mV for the amplifier's input-referred offset, which shows the correlated double sampling at work.

The logic rows come from the same run. The sequencer bench around the model counts 0 failed checks and the Icarus reset test 0 unknown output bits. The sequencer's flow ends with 397.33 ns of setup slack, 0.1051 ns of hold slack and 0 route violations.

## 3. Getting started

On a fresh machine with the tools of section 8, two commands do the work. The first builds the schematics, netlists, cosimulation library and core layout and runs the main testbench (the whole amplifier at 2 MS/s, with the sequencer in cosimulation) at the typical corner; the second runs the project's own tests (the measurements' known-answer tests, the sequencer test in Icarus, the sequencer bench around the real-number model built by Verilator, and a synthesis check of the sequencer).

```
make typical
make test
```

The continuous integration script .ci/run runs `make test`, then `signoff run` on each configuration in signoff/, and prints the pending list.

## 4. Sign-off

The project needs the `signoff` command of this machine. It is the project's sign-off: `signoff run signoff/orcgain.toml` simulates every testbench at the four corners of signoff/orcgain.limits.toml (tt; ss at 1.62 V, -40 and 85 C; ff at 1.98 V, -40 C) and holds each figure to its row. Only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending. `signoff sim signoff/orcgain.toml BENCH --corner tt` runs one testbench at one corner while designing.

The core (OTA and CMFB) is drawn by layout/orcgain_core.tcl with the kit's Magic device generators, and `make layout` writes build/layout/orcgain_core.gds. Its own configuration, signoff/orcgain_core.toml, checks the layout in KLayout's and Magic's sky130 rules, matches it to build/core/orcgain_core.spice in LVS, extracts its wiring capacitance and simulates the extracted core at tt, ss_hot and ff_cold. The table below gives its one row from the CI run, on the extracted layout, and from one `signoff sim signoff/orcgain_core.toml core_gain --schematic` on the schematic.

| Figure | Limit | Netlist | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Core chord gain over +-0.8 V differential, from port voltages (dB) | 60 min | extracted | 68.3 | 66.7 | 68.4 |
| | | schematic | 68.3 | 66.7 | 68.5 |

Both rule decks find no violation, and the 60 devices and 16 ports match. The extracted wiring adds 1519 fF in all, counted with each net's coupling to the others. The core measures 66.2 by 178.2 um (11804 um^2). The input pair is a common-centroid quad with dummies, the folding sources, sinks and cascodes are interdigitated with their replica devices, the halves are mirrored, and the CMFB capacitors sit symmetrically between the outputs. doc/orcgain_core_layout.png is its picture, made by `make picture`.

Four planted faults are caught in the CI run, each a patch in tests/faults/ applied to a copy. small_bootstrap enters the bootstrap capacitor of the bootstrapped switch 0.8 um square in place of 8 um, and the row switch_input misses at every corner. c2_size enters both C2 capacitors of the sampler 16.65 um square in place of 15.65 um, which moves the model's capacitor ratio. The model bench takes C2 from the same sampler, so model_gain still agrees, and the row function_typical catches it. In a tt run of the patched copy with the present core, model_gain was 0.006% and the gain error 11.7%. unsteady_gain loads gain_q without the equal-code check, and the sequencer bench counted 15 failed checks in a run of the patched copy. cap_plate_via drops the via under the Cc plates in the layout script, and LVS of the core fails.

Three records are kept outside CI and typed out from their runs. `make crossings` runs each block's shortest testbench at ff, 85 C at 1.62 and 1.98 V, and at each process against the opposite passives, and writes doc/crossings.rst. Every row is met there. `make fast-change` runs the whole amplifier through both changes of fast at tt, ss_hot and ff_cold and writes doc/fast_change.rst. The first sample after ready is within 0.03 mV of its settled value, and the output common mode is within 10.3 mV of V_CMO at every phase-2 end after the rerun hold. Both records come from the extracted core. `make model-records` runs the model bench at every corner and then the model through the whole input range at each gain and through a burst with gain changes, and writes doc/model_records.rst. The model is linear by construction. Its fitted line has a gain error of -0.19 to -0.27% at every gain and corner, no sample lies more than 0.1 uV from that line, and every sample of the burst is within 0.2 uV of its settled value, with a new gain taking effect four samples after the pins change.

### 4.1 Sequencer flow

`make flow` runs flow/run.sh, which takes the wake-up sequencer through the stock OpenROAD flow of $FLOW_HOME on sky130_fd_sc_hd into build/flow and then prints its three figures. The flow times and repairs the design at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners together, with clk at 2 MHz and 5% early and late derates on cells and nets. Setup and hold slack are read afterwards in an OpenROAD session on the routed database with both corners, the flow's extracted parasitics and flow/orcgain_sequencer.sdc loaded. The violation count is the detailed router's last. The die is 60 by 60 um with a 50 by 50 um core, and holds 17 flip-flops, 23 logic gates, 12 buffers from port buffering and timing repair, and 4 clock buffers.

The figures below come from the routed and extracted layout, in the flow bench of the CI run.

| Figure | Limit | Value |
|---|---|---|
| Setup slack (ns) | 0 min | 397.33 |
| Hold slack (ns) | 0 min | 0.1051 |
| Detailed-route violations | 0 max | 0 |

### 4.2 Real-number model

model/orcgain_model.sv models the whole amplifier, sequencer included, for chip simulation, and compiles in Icarus Verilog and Verilator. In phase 2 its output moves toward V_od = G V_id / (1 + 1/(A beta)) + V_os, slew-limited and then with one time constant, and in phase 1 it returns to its reset level. The command bench `model` (benches/model.py) takes A from the extracted core's DC transfer between the full-scale outputs, C1, C2 and the summing node's capacitance from an AC run of the sampler and core, and the offset, common-mode error, slew rates and time constants from steps of the gain stage, all at the corner. It then runs the model and the whole amplifier at gain 4 and prints the worse disagreement of their settled gains as gain_agreement_pct. Its decks include $SIGNOFF_NETLIST and no copy of the core, and it fails unless that netlist holds the extracted core. The model's parameters at each corner are in doc/datasheet.rst.

### 4.3 Sequencer bench and reset test

The command bench `sequencer` (benches/sequencer.py) runs two testbenches in Icarus. benches/sequencer_bench.sv drives the model as the chip does and checks the wake-up, the hold count, ready, gain loading, both changes of fast with the clock order of section 6, en dropped inside a burst, rst_n at four points of the cycle, and every valid phase 2 against the model's equation. It prints its failed checks as bench_failures. benches/sequencer_reset.sv starts from unknown flip-flops with en high, applies rst_n and prints the unknown output bits after it as reset_unknowns. `make test` also builds the sequencer bench with Verilator and fails unless it passes there.

## 5. Status

Every part of the specification is built. The CI run signs off both configurations: signoff/orcgain.toml ends in SIGNOFF PASS and signoff/orcgain_core.toml in SIGNOFF PASS. Every binding row is met at every corner with the core simulated from its extracted layout, the model agrees with the transistors, the sequencer's bench, reset test and flow are clean, and the four planted faults are caught. The gain error at 500 kS/s is held to the specification's 1% by a row of the project's own. The noise estimate misses its stretch row, which gates nothing and stands in signoff/pending.

## 6. Ports

The chip sees the ports below. Digital pins are 1.8 V CMOS levels.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input, common mode 0.7 to 1.1 V, source impedance 1 kohm |
| outp, outn | output | outp - outn = G (inp - inn) at the end of phase 2, each loaded by 1 pF |
| vcmo | input | 0.8 V output common-mode reference |
| clk | input | 2 MHz while fast is high, 500 kHz while fast is low, 50% duty, running while en is high |
| rst_n | input | chip reset, asynchronous, low at power-up |
| en | input | 1 = operate, 0 = power-down, asynchronous |
| gain[1:0] | input | 0: gain 1, 1: gain 2, 2 and 3: gain 4 |
| fast | input | 1 = full bias, 0 = quarter bias |
| ready | output | the next phase 2 is valid |

A new gain code reaches gain_q on the fourth rising clk edge after the gain pins change, and on the fifth when the two bits change on either side of an edge, because the sequencer takes a code only when two successive synchronised codes are equal. The latency is therefore 1.5 to 2.5 us at 2 MS/s and 6 to 10 us at 500 kS/s, and the first phase 2 at the new gain follows a whole phase 1.

clk must be at 500 kHz whenever fast is low. After fast rises, clk must stay at 500 kHz until ready has fallen, because the sequencer needs two clk edges to see the change, and samples taken at 2 MHz on quarter bias are not settled.

## 7. Simulation cost

With the extracted core, amplify_2m simulates 9.26 us of the whole amplifier (about 440 MOSFETs and the sequencer through d_cosim) in 150 s of CPU at tt, measured around `signoff sim` with /usr/bin/time while other simulations shared the machine, which is 0.27 CPU minutes per simulated microsecond. The model bench simulates about 11 us of blocks and whole amplifier at each corner. The last CI run (.ci/run on a clean clone with an empty HOME, both configurations signed off, the same figures as the run that the tables quote) took 21 minutes 20 seconds of wall time and 147 CPU minutes on this machine's 8 cores. The run that the tables quote took 26 minutes 3 seconds and 181 CPU minutes.

## 8. Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: the OTA, CMFB, bias and three switch types drawn by hand, and the clock generator typed out by xschem/gen/leaves.py as a regular array of gates |
| spice/ | hand-written levels above the leaves: orcgain_core, orcgain_sampler, orcgain |
| rtl/ | the wake-up sequencer and its cosimulation wrapper |
| layout/ | the Magic script that draws the core, and the script that pictures a layout |
| flow/ | the sequencer's stock OpenROAD flow: its configuration, SDC, run script and figure reader |
| benches/ | ngspice testbenches and measure.py, which computes their figures |
| signoff/ | sign-off configurations of the amplifier and of the drawn core, the locked limits and the pending list |
| model/ | the real-number SystemVerilog model of the amplifier |
| tests/ | tests of the measurements and of the sequencer, and planted faults |
| doc/ | the datasheet and its curves with their script, design review findings, design failure notes, the netgen match of the drawn schematics, and the crossings, fast-change and model records |

The Makefile builds the schematics, netlists, cosimulation library and core layout into build/ (`make all`) and names the targets `layout`, `picture`, `typical`, `test` and `signoff`, `flow` for the sequencer's OpenROAD flow, `crossings`, `fast-change` and `model-records` for the records outside CI, and `curves` and `datasheet` for the datasheet's plots. The cosimulation wrapper is plain Verilog because ngspice's vlnggen script takes .v files only. The project uses ngspice 45, xschem, Verilator, Icarus Verilog, Yosys, OpenROAD and its stock flow under $FLOW_HOME, Magic, netgen, KLayout (and its Python module in $PYTHON_EXE), the sky130A PDK under $PDK_ROOT and Python 3 with NumPy. The datasheet's plots need matplotlib, which `make datasheet` installs from PyPI.
