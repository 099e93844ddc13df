# orcgain

orcgain is a fully differential switched-capacitor programmable-gain amplifier for SKY130 (sky130A, 1.8 V devices). It sits between the input pins and the SAR ADC of a single-supply data-acquisition chip. Correlated double sampling in the gain stage stores the OTA's offset and low-frequency noise on the feedback capacitor in phase 1 and removes them in phase 2. Gains of 1, 2 and 4 switch 0.5 pF input units against a fixed 0.5 pF feedback capacitor. The amplifier runs at 2 MS/s on full bias or 500 kS/s on quarter bias, from 1.62 to 1.98 V and -40 to 85 C, and wakes from power-down in less than 3 us. A full-scale step of 0.8 V differential settles to 1 mV within 200 ns at 2 MS/s.

## 1. Block diagram

The gain stage, its OTA and CMFB and the bias are transistor circuits, the clock generator is a netlist of sky130_fd_sc_hd cells, and the wake-up sequencer is synthesisable SystemVerilog. The core (OTA and CMFB), the sampler and the bias are drawn, and the clock generator is placed and routed by the stock OpenROAD flow.

```
  inp --1k--+--[ sampler: C1 units per side, bootstrapped input switches ]--+-- sump --+-----------+
  inn --1k--+    bottom plates shorted in phase 2, C2 to V_CMO in phase 1   +-- sumn --+ core      +-- outp -- 1 pF
                 C2 to the output in phase 2, reset switch in phase 1                  | OTA+CMFB  +-- outn -- 1 pF
  clk ------> clkgen -- p1e p1 p2 (gain stage), c1 c2 (CMFB), preset ------------------+           |
  en  ------> bias (beta multiplier, start-up, x1 or x0.25) -- ibias ------------------+-----------+
  clk rst_n en gain fast --> sequencer --> run hold gain_q fast_q --> clkgen, bias;  ready --> chip
```

## 2. Results

The table gives every row of the specification, and the project's own rows on the amplifier, at every corner from the sign-off run that .ci/run made of signoff/orcgain.toml on a clean clone (CI run). In that run every testbench that places the amplifier simulates the whole extracted macro: the core (OTA and CMFB), the sampler, the bias, the routed clock generator and the top's routes, as drawn and extracted. doc/datasheet.rst gives the conditions, the block rows, the model's parameters, the noise analysis and the curves.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Gain error, worst of gains 1, 2, 4, 2 MS/s (%) | 1.0 | 0.323 | 0.355 | 0.362 | 0.309 |
| Gain error at gain 4, 2 MS/s (%) | +-1.0 | -0.323 | -0.320 | -0.362 | -0.301 |
| Gain error at gain 4, 500 kS/s (%) | +-1.0 | -0.243 | -0.206 | -0.274 | -0.220 |
| Settling at 2 MS/s, gain 4 (ns) | 200 | 95.5 | 131.6 | 121.4 | 71.8 |
| Settling at 500 kS/s, gain 4 (ns) | 800 | 288 | 419 | 385 | 220 |
| Wake-up (us) | 3.0 | 2.34 | 2.38 | 2.37 | 2.32 |
| Output common mode from V_CMO, vicm 0.7 and 1.1 V (mV) | 20 | 5.6 | 4.6 | 5.2 | 6.8 |
| Output common mode at quarter bias (mV) | 20 | 1.2 | 0.9 | 0.7 | 2.5 |
| Supply current at 2 MS/s (mA) | 0.8 | 0.332 |  |  |  |
| Differential phase margin, worst of both phases, gains 1 and 4 (deg) | 60 min | 79.2 | 72.1 | 83.8 | 78.7 |
| Common-mode phase margin, same (deg) | 45 min | 84.3 | 83.4 | 85.6 | 83.8 |
| Bias start-up to 2% (us) | 1.0 | 0.110 | 0.187 | 0.176 | 0.091 |
| Model against transistors, settled gain at gain 4 (%) | 0.3 | 0.0135 | 0.0214 | 0.0058 | 0.0079 |
| Input-referred noise, estimate (uVrms), stretch | 200 | 144 | 122 | 147 | 132 |
| Power-down current at 85 C (uA), stretch | 1.0 |  |  |  | 0.338 |

The mismatch rows are the mean plus and minus three sigma of 30 fixed-seed samples at tt, from the same run.

| Row | Limit | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|
| Input-referred offset at gain 4 (mV) | +-3.0 | -0.71 | 1.07 |
| Output common mode, signed, vicm 0.7 and 1.1 V (mV) | +-20 | -7.7 | 15.3 |
| Gain error at gain 4 (%) | +-1.0 | -0.73 | 0.00 |

The OTA's own offset in the offset samples has a sigma of 2.35 mV, against 0.296 mV for the amplifier's input-referred offset, which shows the correlated double sampling at work.

The logic rows come from the same run. The sequencer bench around the model counts 0 failed checks and the Icarus reset test 0 unknown output bits. The sequencer's flow ends with 397.33 ns of setup slack, 0.1051 ns of hold slack and 0 route violations.

The OTA's own rows come from the same run, from the OTA and CMFB leaves as schematics fed by the extracted bias block at full and at quarter bias (datasheet, section 5.4).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Least Vds - Vdsat at V_CMO and both ends of the swing, full bias (mV) | 50 min | 64.3 | 55.4 | 66.8 | 62.2 |
| The same at quarter bias (mV) | 50 min | 108.3 | 91.9 | 106.2 | 99.7 |
| Chord gain over +-0.4 V per output, full bias (dB) | 66 min | 69.2 | 66.8 | 67.7 | 69.6 |
| The same at quarter bias (dB) | 66 min | 73.6 | 72.1 | 71.8 | 74.1 |

## 3. Getting started

On a fresh machine with the tools of section 8, two commands do the work. The first builds the schematics, netlists, cosimulation library, the layouts of the core, the sampler and the bias, routes the clock generator, draws the macro and writes its views, and runs the main testbench (the whole amplifier at 2 MS/s, with the sequencer in cosimulation) at the typical corner; the second runs the project's own tests (the measurements' known-answer tests, the sequencer test in Icarus, the sequencer bench around the real-number model built by Verilator, a synthesis check of the sequencer, and the port-order tests of the macro's views).

```
make typical
make test
```

The continuous integration script .ci/run runs `make test`, then `signoff run` on each configuration in signoff/, and prints the pending list.

### 3.1 Views for a chip

A chip places the analog macro orcgain, as spice/orcgain.spice defines it, and the sequencer beside it as a block of its own. `make views` writes the built views into build/views. The table below gives each view, the target that makes it and its path.

| View | Cell | Made by | Path |
|---|---|---|---|
| LEF abstract, written by Magic from the drawn GDS, judged by signoff/orcgain_top.toml | orcgain | `make lef` (part of `make all`) | build/views/orcgain.lef |
| Drawn GDS of the macro | orcgain | `make layout` (part of `make all`) | build/layout/orcgain.gds |
| LEF abstract of the core, judged by signoff/orcgain_core.toml | orcgain_core | `make lef` (part of `make all`) | build/views/orcgain_core.lef |
| xschem symbol for the chip's schematic | orcgain | committed | xschem/orcgain.sym |
| Verilog blackbox for the chip's digital flow | orcgain | committed | views/orcgain.v |
| Real-number model, sequencer included | orcgain_model | committed | model/orcgain_model.sv |
| Routed GDS from the stock flow | orcgain_sequencer | `make sequencer-views` | build/views/orcgain_sequencer.gds |
| LEF abstract from the stock flow | orcgain_sequencer | `make sequencer-views` | build/views/orcgain_sequencer.lef |
| Liberty timing models at the flow's slow and fast corners | orcgain_sequencer | `make sequencer-views` | build/views/orcgain_sequencer_slow.lib, build/views/orcgain_sequencer_fast.lib |

Every view of the macro lists its ports in the order of the .subckt line: vdd vss inp inn outp outn vcmo clk en run hold gain0 gain1 fast. The LEF rule takes that order and renumbers the layout's ports to it before Magic writes the LEF, and it takes the pin directions from the blackbox. The blackbox puts vdd and vss under USE_POWER_PINS and declares the analog pins inout, as open SKY130 chip flows do for analog macros. views/ports.py compares the order across the views. The LEF rule runs it on every LEF that it writes, and `make test` runs it on the blackbox read by Yosys with and without USE_POWER_PINS, on the symbol, on the xschem netlist of a test schematic that places the symbol (tests/cases/views_orcgain.sch), and on the built LEFs.

The macro is 696.0 by 138.8 um, and the datasheet (section 10.5) gives its pin map. The same rule writes the core's LEF, and the lef checks of signoff/orcgain_top.toml and signoff/orcgain_core.toml judge the two. `make sequencer-views` runs flow/run.sh only when the sequencer's routed GDS is older than its sources, and then the stock flow's abstract step.

## 4. Sign-off

The project needs the `signoff` command of this machine. It is the project's sign-off: `signoff run signoff/orcgain.toml` simulates every testbench at the four corners of signoff/orcgain.limits.toml (tt; ss at 1.62 V, -40 and 85 C; ff at 1.98 V, -40 C) and holds each figure to its row. Only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending. `signoff sim signoff/orcgain.toml BENCH --corner tt` runs one testbench at one corner while designing.

Three blocks are drawn by Magic scripts with the kit's device generators, which share their painting, placement, row and ring helpers in layout/draw.tcl and layout/rows.tcl: the core (OTA and CMFB) by layout/orcgain_core.tcl, the sampler (capacitor arrays and switches) by layout/orcgain_sampler.tcl and the bias by layout/orcgain_bias.tcl. The clock generator is placed and routed by the stock flow (section 4.3), and layout/orcgain.tcl draws the macro's top, which places the four (section 4.1). `make layout` writes their GDS files to build/layout and `make picture` their pictures to doc/. Each block and the macro have their own configuration (signoff/orcgain_core.toml, signoff/orcgain_sampler.toml, signoff/orcgain_bias.toml, signoff/orcgain_clkgen.toml, signoff/orcgain_top.toml), which checks the layout in KLayout's and Magic's sky130 rules, matches it in LVS to its netlist (build/core/orcgain_core.spice, build/sampler/orcgain_sampler.spice, build/xschem/orcgain_bias.spice, build/xschem/orcgain_clkgen.spice, build/top/orcgain.spice), extracts its wiring capacitance and holds one row on the extracted layout. The main configuration lists the macro's layout, so every testbench that places orcgain simulates the whole extracted macro; the block testbenches place their own extracted block or, where section 5.4 of the datasheet says so, their schematic leaves. The table below gives each configuration's row from the CI run. In all five, both rule decks find no violation and LVS matches. The core's, the clock generator's and the macro's configurations also hold their LEFs (section 3.1) to their layouts in size, pin metal and cover.

| Block | Row | Limit | tt | slow | ff_cold | Size (um) |
|---|---|---|---|---|---|---|
| Core | chord gain over +-0.8 V differential, from port voltages (dB) | 60 min | 69.1 | 67.8 (ss_hot) | 69.1 | 87.5 x 180.6 |
| Sampler | C1 of each side against 4 times its whole feedback capacitance (%) | +-0.1 | -0.034 | -0.037 (ss_hot) | -0.038 | 331.7 x 123.8 |
| Bias | start-up from en to 2% of the settled current, into a stand-in for the core's ibias input (us) | 1.0 | 0.113 | 0.187 (ss_cold) | 0.091 | 85.1 x 97.2 |
| Clock generator | least gap between phase 1 and phase 2 and between c1 and c2, under the switch loads (ns) | 1.0 min | 2.14 | 2.15 (ss_hot) | 1.44 | 48.3 x 38.1 |
| Macro | gain error, worst of gains 1, 2 and 4, 2 MS/s, amplify_2m (%) | 1.0 | 0.323 | | | 696.0 x 138.8 |

The sampler's testbench also prints each summing node's capacitance outside the units (89.5 fF at tt, the two sides equal within 0.0001 fF) and the extracted wiring between each summing node and its output (0.014 fF per side, against a budget of 0.5 fF); in the extracted macro, with the top's routes, the two couplings are 0.046 and 0.047 fF. doc/datasheet.rst section 10 describes the layouts and shows their pictures.

Eight planted faults are caught in the CI run, each a patch in tests/faults/ applied to a copy. small_bootstrap enters the bootstrap capacitor of the bootstrapped switch 0.8 um square in place of 8 um, and the row switch_input misses at every corner. c2_size enters both C2 capacitors 16.65 um square in place of 15.65 um, in the sampler's layout script and its SPICE level together, and is built with make, so LVS still matches and the extracted sampler carries it. It moves the model's capacitor ratio, and the model bench takes C2 from the same sampler, so model_gain follows it and the row function_typical catches it (11.86% gain error in a tt run of amplify_2m on a patched copy). unsteady_gain loads gain_q without the equal-code check, and the sequencer bench counted 15 failed checks in a run of the patched copy. cap_plate_via drops the via under the Cc plates in the core's layout script, and LVS of the core fails. beta_finger draws the beta multiplier's wide NMOS in the bias with one finger too few, and LVS of the bias fails. following_cascode_bias gives the second unit of the OTA's cascode-bias branch its gate from ibias in place of icas, in the core's layout script and the OTA's schematic together, so that the cascode bias follows fast again, and the quarter-bias margin row ota_margin_quarter misses (33.2 mV against 50 in a tt run of ota_op on a patched copy). buffered_clkgen lets the stock flow buffer the clock generator's ports and drops its dont_touch hook, and LVS of the routed clock generator fails. swapped_cmfb_phases crosses two CMFB phase lines at the core's pins in the top's layout script, and LVS of the macro fails.

Six records are kept outside CI and typed out from their runs. The crossings, fast-change, model and noise records come from runs on the drawn blocks after the macro was drawn: each testbench that places the whole amplifier simulates the whole extracted macro, and the others their drawn blocks extracted. The two gain-mismatch records were made before the macro was drawn, with the core, the sampler and the bias extracted and the clock generator's former transistor-level leaf from its schematic. `make crossings` runs each block's shortest testbench at ff, 85 C at 1.62 and 1.98 V, and at each process against the opposite passives, and writes doc/crossings.rst. Every row is met there. `make fast-change` runs the whole amplifier through both changes of fast at tt, ss_hot and ff_cold and writes doc/fast_change.rst. The first sample after ready is within 0.043 mV of its settled value, and the output common mode is within 11.6 mV of V_CMO at every phase-2 end after the rerun hold. `make gain-mismatch` runs the 30 gain samples at every corner and writes doc/gain_mismatch.rst. Mean minus three sigma lies between -0.56 and -0.66%. `make gain-mismatch-500k` runs 30 gain samples at 500 kS/s on quarter bias at ss_cold and ff_cold (benches/gain_mc_500k.toml) and adds their section to doc/gain_mismatch.rst, against a target of 0.8% for mean plus and minus three sigma and 1% for every sample. Mean minus three sigma is -0.39% at ss_cold and -0.56% at ff_cold, and the worst sample -0.45%. `make model-records` runs the model bench at every corner and then the model through the whole input range at each gain and through a burst with gain changes, and writes doc/model_records.rst. The model is linear by construction. Its fitted line has a gain error of -0.22 to -0.27% at every gain and corner, no sample lies more than 0.1 uV from that line, and every sample of the burst is within 1 uV of its settled value, with a new gain taking effect four samples after the pins change. `make noise-breakdown` runs the noise bench once at ss_hot (NOISE_CORNER) with each device's spectrum, groups the devices by block and writes doc/noise_breakdown.rst. The OTA's sinks, input pair and folding sources give 36, 25 and 20% of the estimate's noise power there (147.0 uVrms), and the totals equal the noise bench's.

### 4.1 Macro

layout/orcgain.tcl draws the macro's top cell, orcgain, as orcgain.spice defines it. It places the routed clock generator, the sampler, the core and the bias in a row, 696.0 by 138.8 um, draws the straight routes between their pins, two metal5 supply rings and edge pins for every port. The summing nodes and the outputs run short and apart, with grounded plates and columns between them and the phase lines. signoff/orcgain_top.toml checks the macro in both rule decks, matches it in LVS to orcgain.spice with its blocks' netlists (build/top/orcgain.spice), extracts it, judges its LEF and holds the row macro_function, amplify_2m's worst gain error at tt on the extracted macro (at most 1.0%, the specification's bar for function_typical). The main configuration lists the macro's layout, so every testbench that places orcgain simulates the whole extracted macro, and orcgain.spice carries no estimated wire loads. The extracted macro couples each summing node to its output by 0.046 and 0.047 fF, against 0.5 fF per side. The datasheet (section 10.5) gives the floorplan, the pin map and the figures.

### 4.2 Sequencer flow

`make flow` runs flow/run.sh, which takes the wake-up sequencer through the stock OpenROAD flow of $FLOW_HOME on sky130_fd_sc_hd into build/flow and then prints its three figures. The flow times and repairs the design at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners together, with clk at 2 MHz and 5% early and late derates on cells and nets. Setup and hold slack are read afterwards in an OpenROAD session on the routed database with both corners, the flow's extracted parasitics and flow/orcgain_sequencer.sdc loaded. The violation count is the detailed router's last. The die is 60 by 60 um with a 50 by 50 um core, and holds 17 flip-flops, 23 logic gates, 12 buffers from port buffering and timing repair, and 4 clock buffers.

The figures below come from the routed and extracted layout, in the flow bench of the CI run.

| Figure | Limit | Value |
|---|---|---|
| Setup slack (ns) | 0 min | 397.33 |
| Hold slack (ns) | 0 min | 0.1051 |
| Detailed-route violations | 0 max | 0 |

### 4.3 Clock generator flow

xschem/gen/leaves.py types out the clock generator from one table of sky130_fd_sc_hd cells twice: as the leaf schematic xschem/orcgain_clkgen.sch, with the kit's xschem cell symbols and every cell's supply pins on vdd and vss, and as the structural netlist flow/clkgen/orcgain_clkgen.v. Both are committed, and signoff/orcgain.toml checks that each equals a fresh copy. The logic is that of the former transistor-level leaf (mode decode, clock gating, group enables, the cross-coupled phase loop and the drivers). Each delay is a chain of dlygate4sd3_1 cells, three for each gap between the phases and between c1 and c2, four for the lead of p1e over p1, with an inverter after the chain where the delay inverts.

`make clkgen-layout`, which `make layout` includes, runs flow/clkgen/run.sh. It hands the netlist to the stock flow in place of synthesis and writes build/layout/orcgain_clkgen.gds and the flow's LEF abstract beside it. The flow only places and routes. Every cell and signal net is dont_touch from the floorplan on, ports are not buffered, placement is not timing-driven, and tie fan-out repair, repair after clock-tree synthesis and after global routing, and antenna repair are off. The SDC creates no clock, so no clock tree is built. The floorplan's timing repair and the placement's design repair cannot be switched off, and they run and change nothing. Tap and fill cells are the only cells added. Signals are routed on met1 to met3. The supply grid names its nets vdd and vss, with met4 straps as the supply pins. The flow writes each pin on its metal's pin datatype alone, where Magic and the rule decks see no metal, so the run script copies every pin shape onto the metal's drawing datatype. The die is 48.30 by 38.08 um with twelve rows. The inputs are met3 pins on the west edge, and the outputs met3 pins on the east edge, the sampler's phases in the order and at the 0.8 um pitch of its bus. The run took about 40 s of wall time on this machine.

signoff/orcgain_clkgen.toml checks the routed block's DRC, its LVS against the leaf's netlist and the kit's cell netlists, its extraction and its LEF, and holds the row clkgen_nonoverlap (at least 1.0 ns, as clock_nonoverlap) on the extracted block under the switch leaves' schematics (benches/clkgen_routed.sp). The main configuration simulates the clock generator from the same extraction. doc/datasheet.rst section 4.1 gives the clkgen testbench's figures on the routed block at each corner, from the CI run. The least margins are 0.44 ns of non-overlap and 0.53 ns of lead at ff_cold, and 3.2 ns of lag at ss_hot.

On the kit's cell netlists alone, which carry no junction areas, the same testbench reads delays about 40% shorter, and at ff_cold 0.96 ns of non-overlap and 0.89 ns of lead, under the rows' 1.0 ns (`signoff sim ... --schematic`). The chains are therefore sized on the extracted block, on which every configuration simulates the clock generator. The planted fault buffered_clkgen drops the dont_touch hook and buffers the ports again, and LVS of the routed block catches it. The extracted block has 338 transistors against the former leaf's 206, and amplify_2m took 28% more CPU at tt (190 s against 148 s of ngspice analysis, both runs side by side on this machine).

### 4.4 Real-number model

model/orcgain_model.sv models the whole amplifier, sequencer included, for chip simulation, and compiles in Icarus Verilog and Verilator. In phase 2 its output moves toward V_od = G V_id / (1 + 1/(A beta)) + V_os, slew-limited and then with one time constant after a dead time, and stops at the output's swing limit; in phase 1 it returns to its reset level. Each bias has its own dead time and swing limit. The command bench `model` (benches/model.py) takes A and the swing limit from the extracted core's DC transfer, C1, the whole feedback capacitance C2 and the summing node's other capacitance from AC runs that reach the extracted sampler through its ports alone (benches/sampler_caps.spice), and the offset, common-mode error, slew rates, time constants and dead times from steps of the gain stage, all at the corner. It then runs the model and the whole amplifier at gain 4 and prints the worse disagreement of their settled gains as gain_agreement_pct. Its decks include $SIGNOFF_NETLIST and no copy of the core, and it fails unless that netlist holds the extracted core. The model's parameters at each corner are in doc/datasheet.rst.

### 4.5 Sequencer bench and reset test

The command bench `sequencer` (benches/sequencer.py) runs two testbenches in Icarus. benches/sequencer_bench.sv drives the model as the chip does and checks the wake-up, the hold count, ready, gain loading, both changes of fast with the clock order of section 6, en dropped inside a burst, rst_n at four points of the cycle, and every valid phase 2 against the model's equation. It prints its failed checks as bench_failures. benches/sequencer_reset.sv starts from unknown flip-flops with en high, applies rst_n and prints the unknown output bits after it as reset_unknowns. `make test` also builds the sequencer bench with Verilator and fails unless it passes there.

## 5. Status

In the CI run (.ci/run on a clean clone with an empty HOME), every configuration in signoff/ ends in SIGNOFF PASS: orcgain (all 35 rows at their corners, every testbench of the whole amplifier on the whole extracted macro, and four planted faults), orcgain_core, orcgain_sampler, orcgain_bias, orcgain_clkgen and orcgain_top (rule decks, LVS, extraction, LEF where given, each block's row and its planted fault). signoff/pending lists nothing.

Outside CI, the records of section 4 were last run as that section says; the two gain-mismatch records predate the macro. The datasheet gives the whole amplifier's figures on the schematic beside the extracted macro's, for every row that is not a 30-sample row; the 30-sample rows were not run on the schematic.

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

The inputs are characterised changing 100 ns (2 MS/s) or 250 ns (500 kS/s) after phase 2 starts. A full-scale change late in phase 2 couples through the open input switches into the output that the ADC samples.

A new gain code reaches gain_q on the fourth rising clk edge after the gain pins change, and on the fifth when the two bits change on either side of an edge, because the sequencer takes a code only when two successive synchronised codes are equal. The latency is therefore 1.5 to 2.5 us at 2 MS/s and 6 to 10 us at 500 kS/s, and the first phase 2 at the new gain follows a whole phase 1.

clk must be at 500 kHz whenever fast is low. After fast rises, clk must stay at 500 kHz until ready has fallen, because the sequencer needs two clk edges to see the change, and samples taken at 2 MHz on quarter bias are not settled.

## 7. Simulation cost

With the whole macro extracted, amplify_2m simulates 9.26 us of the whole amplifier (the macro's 601 devices that LVS matches, its 2312 extracted capacitors, and the sequencer through d_cosim) in 153 s of CPU at tt, measured around `signoff sim` with /usr/bin/time, extraction included, while other simulations shared the machine. That is 0.28 CPU minutes per simulated microsecond. The transient testbenches of the whole amplifier, the clock generator and the loop use ngspice's KLU solver: over the first 3 us of amplify_2m at tt it took 64 s of CPU against 94 s for the default solver, with outputs within 0.1 uV of each other (design failures, section 10). The noise testbench keeps the default solver, because KLU breaks .noise. The model bench simulates about 11 us of gain stage and whole amplifier and 12 us of the core alone at each corner. The 30-sample testbenches (offset, gain_mc, outcm_mc) run at a time step of at most 1 ns, which halves their CPU and moved their figures by at most 6 uV, 0.007% and 0.2 mV in trial samples. The CI run that the tables quote (.ci/run on a clean clone with an empty HOME, all six configurations signed off) took 29 minutes 20 seconds of wall time and 159.0 CPU minutes (9388 s of user and 154 s of system time, measured with /usr/bin/time around .ci/run) on this machine's 8 cores with no other simulation running. A later CI run of the same design, on a clone beside the locked limits so that the lock checks ran, gave the same figures in every configuration in 26 minutes 12 seconds and 136.1 CPU minutes (8019 s user, 144 s system). A first CI run on the whole macro, before the transient testbenches took KLU, had taken 211.5 CPU minutes with other simulations beside it (design failures, section 10).

## 8. Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: the OTA, CMFB, bias and three switch types drawn by hand, and the clock generator typed out by xschem/gen/leaves.py as a table of kit cells; the macro's symbol |
| spice/ | hand-written levels above the leaves: orcgain_core, orcgain_sampler, orcgain |
| rtl/ | the wake-up sequencer and its cosimulation wrapper |
| layout/ | the Magic scripts that draw the core, the sampler, the bias and the macro's top, their shared helpers (draw.tcl, rows.tcl), the script that writes a drawn cell's LEF, and the script that pictures a layout |
| flow/ | the sequencer's stock OpenROAD flow (configuration, SDC, run script and figure reader), the steps of the stock flow that both run scripts source (orfs.sh), and in flow/clkgen the clock generator's: its generated cell netlist, configuration, SDC, pin places, supply grid and run script |
| benches/ | ngspice testbenches and measure.py, which computes their figures |
| signoff/ | sign-off configurations of the amplifier, of the drawn core, sampler and bias and of the routed clock generator, the locked limits and the pending list |
| model/ | the real-number SystemVerilog model of the amplifier |
| views/ | the macro's Verilog blackbox and the port-order check of its views |
| tests/ | tests of the measurements, of the sequencer and of the views' port order, and planted faults |
| doc/ | the datasheet and its curves with their script, design review findings, design failure notes, the netgen match of the drawn schematics, and the crossings, fast-change, gain-mismatch, noise-breakdown and model records |

The Makefile builds the schematics, netlists, cosimulation library, the three drawn layouts, the routed clock generator, the macro's top and the LEFs into build/ (`make all`) and names the targets `layout`, `picture`, `typical`, `test` and `signoff`, `flow` for the sequencer's OpenROAD flow, `clkgen-layout` for the clock generator's, `lef`, `sequencer-views` and `views` for the views of section 3.1, `crossings`, `fast-change`, `gain-mismatch`, `gain-mismatch-500k`, `noise-breakdown` and `model-records` for the records outside CI, and `curves` and `datasheet` for the datasheet's plots. The cosimulation wrapper is plain Verilog because ngspice's vlnggen script takes .v files only. The project uses ngspice 45, xschem, Verilator, Icarus Verilog, Yosys, OpenROAD and its stock flow under $FLOW_HOME, Magic, netgen, KLayout (and its Python module in $PYTHON_EXE), the sky130A PDK under $PDK_ROOT and Python 3 with NumPy. The datasheet's plots need matplotlib, which `make datasheet` installs from PyPI.
