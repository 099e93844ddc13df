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

The table below gives every figure of the specification at every corner, from the sign-off run that .ci/run makes of signoff/orcgain.toml, on the schematic netlists (the drawn core is judged on its own, in section 4). The offset row is the mean plus and minus three sigma of 30 fixed-seed mismatch samples at tt. Rows whose parts are not built yet are listed in section 5.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|
| Gain error, worst of gains 1, 2, 4 (%) | 1.0 | 0.330 | 0.563 | 0.350 | 0.363 | schematic |
| Gain error at gain 4 (%) | +-1.0 | -0.330 | -0.563 | -0.350 | -0.363 | schematic |
| Settling at 2 MS/s, gain 4 (ns) | 200 | 64.2 | 89.9 | 86.3 | 47.1 | schematic |
| Settling at 500 kS/s, gain 4 (ns) | 800 | 211 | 389 | 273 | 166 | schematic |
| Wake-up (us) | 3.0 | 2.31 | 2.34 | 2.33 | 2.30 | schematic |
| Input-referred offset, mean +-3 sigma (mV) | +-3.0 | -0.32 to 0.33 | | | | schematic |
| Output common mode from V_CMO, vicm 0.7 / 1.1 V (mV) | 20 | 10.6 / 10.8 | 5.3 / 5.0 | 4.0 / 4.5 | 19.1 / 17.9 | schematic |
| Supply current at 2 MS/s (mA) | 0.8 | 0.370 | | | | schematic |
| Differential phase margin, worst of both phases, gains 1 and 4 (deg) | 60 min | 83.5 | 80.4 | 81.1 | 86.1 | schematic |
| Common-mode phase margin, same (deg) | 45 min | 88.8 | 90.3 | 88.9 | 88.0 | schematic |
| Bias start-up to 2% (us) | 1.0 | 0.057 | 0.123 | 0.118 | 0.067 | schematic |
| Input-referred noise, estimate (uVrms), stretch | 200 | 225 | 222 | 262 | 191 | schematic |
| Power-down current at 85 C (uA), stretch | 1.0 | | | | 0.479 | schematic |

The blocks are held to the project's own rows, also from the same run.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Reset switch on-resistance (ohm) | 500 | 75 | 358 | 177 | 40 |
| Input switch on-resistance, 0.3 to 1.5 V (ohm) | 5000 | 1004 | 1033 | 1460 | 723 |
| Bottom-plate short on-resistance (ohm) | 2000 | 993 | 1033 | 1446 | 713 |
| C2-to-output switch on-resistance (ohm) | 2000 | 1004 | 1033 | 1460 | 723 |
| V_CMO transmission gate on-resistance (ohm) | 10000 | 699 | 4917 | 2298 | 345 |
| Open switch leakage (nA) | 1.0 | 0.002 | 0.001 | 0.647 | 0.001 |
| Core saturation margin, least Vds - Vdsat (mV) | 0 min | 56.3 | 32.4 | 68.0 | 42.4 |
| Core chord gain over +-0.4 V (dB) | 60 min | 64.2 | 61.8 | 64.0 | 62.6 |
| Clock non-overlap (ns) | 1.0 min | 2.47 | 3.67 | 3.57 | 1.67 |
| p1e ahead of p1 (ns) | 1.0 min | 2.30 | 3.22 | 3.45 | 1.50 |
| Phase lag behind clk (ns) | 10 | 5.84 | 8.41 | 8.40 | 4.03 |

The OTA's own offset in the same 30 samples has a sigma of 2.4 mV, and the amplifier's input-referred offset a sigma of 0.11 mV, which shows the correlated double sampling at work. The noise estimate misses its stretch limit, and the ff_cold output common mode has 0.9 mV of margin; both are discussed in doc/failures.rst.

## 3. Getting started

On a fresh machine with the tools of section 8, two commands do the work. The first builds the schematics, netlists, cosimulation library and core layout and runs the main testbench (the whole amplifier at 2 MS/s, with the sequencer in cosimulation) at the typical corner; the second runs the project's own tests (the measurements' known-answer tests, the sequencer test in Icarus and a synthesis check of the sequencer).

```
make typical
make test
```

The continuous integration script .ci/run runs `make test`, then `signoff run` on each configuration in signoff/, and prints the pending list.

## 4. Sign-off

The project needs the `signoff` command of this machine. It is the project's sign-off: `signoff run signoff/orcgain.toml` simulates every testbench at the four corners of signoff/orcgain.limits.toml (tt; ss at 1.62 V, -40 and 85 C; ff at 1.98 V, -40 C) and holds each figure to its row. Only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending. `signoff sim signoff/orcgain.toml BENCH --corner tt` runs one testbench at one corner while designing.

The core (OTA and CMFB) is drawn by layout/orcgain_core.tcl with the kit's Magic device generators, and `make layout` writes build/layout/orcgain_core.gds. Its own configuration, signoff/orcgain_core.toml, checks the layout in KLayout's and Magic's sky130 rules, matches it to build/core/orcgain_core.spice in LVS, extracts its wiring capacitance and simulates the extracted core at tt, ss_hot and ff_cold. The table below is from one `signoff run signoff/orcgain_core.toml`, on the extracted layout.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Core chord gain over +-0.8 V differential, from port voltages (dB) | 60 min | 64.7 | 63.6 | 64.7 |

Both rule decks find no violation, and the 60 devices and 16 ports match. The extracted wiring adds 1412 fF in all. Of that, each folding node carries 114 to 120 fF and each output 96 to 99 fF, counted with their coupling to other nets. The core measures 66.2 by 174.7 um (11572 um^2). doc/orcgain_core_layout.png is its picture, made by `make picture`.

## 5. Status

The first transistor-level design is complete and meets every binding row at every corner on the schematic. signoff/pending lists what is not built yet: the real-number model and its comparison, the sequencer's self-checking bench, Icarus reset test and OpenROAD flow, the core's layout key in signoff/orcgain.toml, the planted circuit and logic faults, the crossing-corner runs and the datasheet. The settling row of the specification is to be judged on the extracted core; until the core's layout key is in signoff/orcgain.toml it is judged on the schematic.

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

amplify_2m simulates 9.26 us of the whole amplifier (about 440 MOSFETs and the sequencer through d_cosim) in 74 s of CPU at tt, measured around `signoff sim` with /usr/bin/time, which is 0.13 CPU minutes per simulated microsecond. Three runs of the whole CI (.ci/run on a clean clone with an empty HOME, sign-off included) took 6.0 to 7.1 minutes of wall time and 40 to 48 CPU minutes on this machine's 8 cores.

## 8. Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: the OTA and CMFB drawn by hand, the bias, clock generator and three switch types typed out by xschem/gen/leaves.py from its device tables |
| spice/ | hand-written levels above the leaves: orcgain_core, orcgain_sampler, orcgain |
| rtl/ | the wake-up sequencer and its cosimulation wrapper |
| layout/ | the Magic script that draws the core, and the script that pictures a layout |
| benches/ | ngspice testbenches and measure.py, which computes their figures |
| signoff/ | sign-off configurations of the amplifier and of the drawn core, the locked limits and the pending list |
| tests/ | tests of the measurements and of the sequencer, and planted faults |
| doc/ | design review findings, design failure notes, the netgen match of the drawn schematics, and the crossings and fast-change records |

The Makefile builds the schematics, netlists, cosimulation library and core layout into build/ (`make all`) and names the targets `layout`, `picture`, `typical`, `test` and `signoff`, and `crossings` and `fast-change` for the records outside CI. The cosimulation wrapper is plain Verilog because ngspice's vlnggen script takes .v files only. The project uses ngspice 45, xschem, Verilator, Icarus Verilog, Yosys, Magic, netgen, KLayout (and its Python module in $PYTHON_EXE), the sky130A PDK under $PDK_ROOT and Python 3 with NumPy.
