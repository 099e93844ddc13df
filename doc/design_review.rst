.. ==========================================================================
.. design_review.rst  review findings and the runs that cover them
.. ==========================================================================

==============================
orcgain design review findings
==============================

1. Findings on the plan
=======================

The plan was reviewed before design work by reading and hand calculation.
Each finding below gives the failing case, its severity, the fix that the
design carries, and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ss_cold, 1.62 V: a plain transmission gate at 0.8 to 1.0 V is near
       cut-off on both devices, so the reset switch and the bottom-plate
       short reach about 100 kohm.
     - high
     - Each switch has an on-resistance budget at the voltages it sees.
       Bootstrapped NMOS with a PMOS for the input, short and C2-to-output
       switches; wide LVT gates for the reset and V_CMO switches.
     - Bench ``switch`` prints each type's worst on-resistance over its
       range, held by the project's rows ``switch_*`` at every corner;
       ``settle_2m``, ``gain_error`` and ``stability_diff`` at ss_cold.
   * - R2
     - ss_cold: a PMOS-input pair at 0.8 V common mode needs most of the
       supply for its threshold, so the tail falls into triode.
     - high
     - NMOS-input folded cascode with an nfet_01v8_lvt pair of L 0.5 um.
     - Bench ``ota_op`` prints every device's Vds - Vdsat and the least of
       them at full and at quarter bias from the bias block, held by the
       rows ``ota_margin`` and ``ota_margin_quarter`` at every corner;
       ``settle_2m``, ``settle_500k`` and ``output_cm``.
   * - R3
     - With C2 truly shorted in phase 1 the OTA offset reaches the output
       unscaled, 5 to 7 mV at the input against 3 mV.
     - high
     - C2's output plate sits on V_CMO in phase 1, so C2 stores the offset
       and correlated double sampling removes it.
     - Row ``offset`` (30 mismatch samples); bench ``offset`` also prints
       ``ota_offset_mv``, the OTA's own offset, beside ``offset_mv``.
   * - R4
     - gain 4, ff_cold, phase 2: the floating bottom plates cut the
       common-mode load, so the common-mode crossover rises 2.4 times.
     - medium
     - The loop is checked with the switches held in both phases at gains
       1 and 4.
     - Bench ``loop`` (both phases, gains 1 and 4, worst printed), rows
       ``stability_diff`` and ``stability_cm``.
   * - R5
     - ss_hot: a constant-gm bias raises every overdrive, so two output
       devices need more than the 0.40 V below an output at 0.4 V.
     - medium
     - Output devices are sized at ss_hot; the chord gain over the whole
       swing must stay at 60 dB or more.
     - Bench ``ota_op`` prints the chord gain over +-0.4 V at each bias,
       held by the rows ``ota_gain`` and ``ota_gain_quarter`` at every
       corner; ``gain_error`` at ss_hot.
   * - R6
     - Gain pins changing 5 ns before a falling clk edge leave the new unit
       unsettled in phase 2.
     - high
     - The sequencer changes gain_q only at a rising clk edge.
     - ``amplify_2m`` changes the gain pins 5 ns before a falling edge; the
       sequencer test checks that gain_q moves only with clk high.
   * - R7
     - fast toggled after the preset leaves the common-mode loop 37 mV off
       when hold falls.
     - medium
     - A synchronised change of fast drops ready and reruns the hold
       sequence with its preset.
     - The sequencer bench around the model (row ``sequencer_bench``)
       changes fast both ways with en high and checks that ready falls,
       hold runs again for its full count and the first sample after ready
       is valid. The fast-change run (``make fast-change``, recorded
       outside CI) changes fast both ways at tt, ss_hot and ff_cold on the
       transistors.
   * - R8
     - Supply ramping with en high leaves the flip-flops random, so ready
       can rise before the bias.
     - medium
     - rst_n input; the sequencer resets asynchronously while rst_n or en
       is low.
     - The Icarus reset test (row ``sequencer_reset``) starts from unknown
       flip-flops with en high and clk running, applies rst_n and counts
       unknown output bits on 20 edges after it. The sequencer bench pulls
       rst_n low at four points of the clock cycle.
   * - R9
     - A preset taken while the bias still starts loads Cc from a rising
       V_bcm.
     - medium
     - The preset is held with hold, so V_bcm is taken when hold falls,
       1.5 us or more after en.
     - Bench ``wake`` runs en 1 ns after and 1 ns before a rising clk edge
       and prints the worse; row ``startup``.
   * - R10
     - The first plan's simulated time did not fit the CI budget.
     - high
     - Four corners, block benches that drive run and hold themselves, and
       a budget of simulated time per bench.
     - CPU time per simulated microsecond of ``amplify_2m`` at tt and the
       CI wall time are recorded in the README.
   * - R11
     - A model built on the small-signal gain at mid-swing misses the
       settled gain by 0.33%.
     - medium
     - The model's gain is the chord gain from a DC transfer at each
       corner.
     - Row ``model_gain``: the model bench takes A from the extracted
       core's DC transfer between the full-scale outputs at each corner,
       and holds the model's settled gain at gain 4 to the transistors'.

2. Findings of the second review
================================

A second reading of the plan found the cases below. Each was checked
against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Switch bodies tied to a terminal forward-bias when the switch is off
       and its terminals move apart (input at 1.5 V against V_CMO, reset
       switch with outputs at 0.4 and 1.2 V), which loads the input and
       leaks charge off C2.
     - high
     - Every switch body sits on a rail (NMOS on vss, PMOS well on vdd);
       the on-resistance budgets are met by width and bootstrapping.
     - Bench ``switch`` prints the off-state leakage of each switch with
       its terminals at the ends of their ranges, held by the row
       ``switch_leakage``.
   * - S2
     - An input switch held on through power-down and the wake-up hold
       never recharges its bootstrap, so the first sample after wake-up is
       taken in the dead band.
     - high
     - Input switches are off while run is low, and during hold they open
       in every clk-low half, so each bootstrap recharges before hold
       falls.
     - Bench ``wake`` starts with every bootstrap capacitor discharged;
       row ``wake``.
   * - S3
     - fast rising while clk is already at 2 MHz gives samples at quarter
       bias while ready is still high.
     - medium
     - The port table requires clk at 500 kHz whenever fast is low, and
       until ready has fallen after fast rises.
     - The sequencer bench keeps clk at 500 kHz until ready has fallen
       after fast rises, then checks the rerun hold and the first sample at
       2 MHz (row ``sequencer_bench``).
   * - S4
     - The two gain bits, synchronised apart, can land as code 00 for one
       cycle between gains 2 and 4.
     - high
     - gain_q loads a code only when two successive synchronised codes are
       equal.
     - The sequencer test skews the two bits across a rising edge in both
       directions and checks that gain_q only ever holds an old or a new
       code.
   * - S5
     - No bench measured gain at the ends of the input range (0.3 and
       1.5 V at gain 1).
     - medium
     - ``amplify_2m`` applies + full scale at 1.1 V common mode and - full
       scale at 0.7 V at every gain.
     - Rows ``function``, ``function_typical`` and ``gain_error``.

3. Findings on the landed design
================================

The first landing was read as netlists, testbenches and waveforms, and the
plan for drawing the core and for the model was then read by a reviewer who
had no part in it. Each finding below was checked against the files it
names before it was fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Output common mode at ff_cold and 0.7 V input common mode was
       19.1 mV against 20 mV, worst in the first cycles after hold falls,
       and the replica that sets V_bcm had mismatch that no run covered.
     - high
     - The replica is one folded branch at 1/4, drawn from the OTA's own
       vbp, vbpc and vbnc, MB1 has a cascode that holds it near the tail's
       Vds, the tail is 12 x MR, and the 9% trim is gone. The output
       presets are four times wider, Cc is 500 fF and Cs 300 fF (design
       failures 1.7 to 1.9).
     - Row ``output_cm`` at every corner, ``output_cm_quarter`` at quarter
       bias, ``output_cm_mismatch`` (30 samples at tt, signed figure), the
       crossings record and the fast-change record.
   * - D2
     - The OTA schematic opened in xschem was a grid of symbols with net
       labels and no wire.
     - medium
     - The OTA and CMFB are drawn by hand as wired schematics, and their
       device tables are gone from the generator. The bias and the three
       switch types followed, and run redraw-match-3 matched them in netgen
       against their typed-out netlists. Only the clock generator is still
       typed out.
     - The netgen comparisons of the drawn schematics against the
       typed-out netlists, runs redraw-match-1, redraw-match-2 and
       redraw-match-3.
   * - D3
     - The folding sources were 342 um wide in one finger, which no layout
       draws, so junction areas and the extracted netlist would differ
       from what was simulated.
     - medium
     - Every core device carries the finger count and width that the
       layout draws, with junction areas from that geometry.
     - Every bench of the core on that schematic; LVS of the core
       configuration, which compares the sizes.
   * - D4
     - The gain latency was not given.
     - low
     - The README's port table gives it.
     - The sequencer test in Icarus.
   * - D5
     - The loop and noise testbenches built the held stage from the leaves
       and probed inside the core, and ota_op read devices by instance
       name, which extraction renumbers.
     - high
     - The core brings its two control nets out as ports (ota_ctrl,
       cmfb_ctrl), joined in orcgain.spice. The held stage places
       orcgain_core and probes only at its ports. ota_op places the two
       leaves and is labelled a schematic testbench. The core
       configuration's row reads port voltages only.
     - Rows ``stability_diff``, ``stability_cm`` and ``noise`` on the
       extracted core; row ``core_gain`` in the core configuration.
   * - D6
     - The core had no schematic that sign-off could find, and the
       analog top included the hand-written core.
     - high
     - orcgain_core is a cell of both configurations, with a schematic
       made by make from its SPICE and the two leaves' netlists. The
       analog top no longer includes it. The model bench includes
       $SIGNOFF_NETLIST in its decks and no copy of the core.
     - LVS in the core configuration. The model bench fails unless the
       netlist holds orcgain_core as extracted, flat and with its wiring
       capacitors (tested in tests/test_model.py).
   * - D7
     - A circuit fault in the OTA's schematic moves nothing once the OTA
       is extracted.
     - high
     - The circuit faults sit in blocks that stay schematic (the
       bootstrapped switch and the sampler), and the layout fault in the
       layout script with a build step. The fault that moves a model
       figure is a mistyped C2 size: the model's capacitor ratio follows
       it, so model_gain still agrees, and a transistor row catches it.
     - Faults ``small_bootstrap`` (row ``switch_input``), ``c2_size``
       (row ``function_typical``) and ``cap_plate_via`` (LVS of the core
       configuration).
   * - D8
     - Mismatch rows on the whole-amplifier testbench and a slower
       extracted netlist would take CI past 30 minutes.
     - high
     - Mismatch rows run on short testbenches (gain_mc, outcm_mc), and the
       CPU per simulated microsecond of amplify_2m on the extracted core
       was measured before rows were added. The model bench simulates
       about 11 us of blocks and whole amplifier at each corner, and the
       faults aim at the shortest rows that catch them.
     - CI wall time, recorded in the README.
   * - D9
     - A change of fast was only checked differentially, output_cm was
       never judged at quarter bias, and the gain latency was stated as
       three edges.
     - medium
     - The fast-change run prints the output common mode at each phase-2
       end after the rerun hold; a row of the project's own judges outcm
       at quarter bias; the latency is stated as four edges, five when the
       bits are skewed.
     - The fast-change record, row ``output_cm_quarter``, the README's
       port table.

4. Findings on the signed-off amplifier
=======================================

The signed-off amplifier was read as netlists, layout and waveforms, the
OTA's operating point was read at tt, and the plan for drawing the rest of
the amplifier was then read by a reviewer who had no part in it. The
findings below cover the sampler, the bias, the noise estimate, the clock
generator and the drawn top.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D10
     - Noise estimate of 244 uVrms at ss_hot against the 200 uVrms stretch
       limit, with the folded cascode's noise factor at 4.0.
     - medium
     - The estimate now integrates the charge that each summing node holds
       when p1e opens, so noise that moves a summing node together with
       the plates behind its switches no longer counts, and the phase-2
       spectrum comes from its own analysis (design failures 6.3 and
       6.4). Three sizings with a noise factor of 2.4 to 2.8 were run and
       recorded (6.2). With the corrected estimate the landed devices meet
       180 uVrms at every corner, so the core keeps them.
     - Row ``noise`` at every corner on the extracted core, sampler and
       bias; ``ota_op`` prints ``noise_factor`` at every corner.
   * - D11
     - A sequencer drawn into the analog macro would change the macro's
       ports, fail LVS of the top against orcgain.spice and lengthen
       twelve benches by the sequencer's start.
     - high
     - The macro keeps the ports of orcgain.spice. The sequencer stays its
       own block through the stock flow, with its own LEF and GDS beside
       the macro's.
     - LVS of the top in signoff/orcgain_top.toml; the CI run's CPU time.
   * - D12
     - The stock flow removes and adds buffers, remaps gates and resizes
       drivers, so the delay chains that set the non-overlap gaps and the
       p1e lead would be lost.
     - high
     - One sky130_fd_sc_hd cell netlist, typed out by the generator, is
       both the leaf's schematic and the flow's input. Every instance is
       dont_touch, ports are not buffered, placement is not timing-driven
       and the repair steps are skipped. The floorplan's and resizer's
       own repair calls still run and change nothing in their logs.
     - LVS of the routed clock generator in signoff/orcgain_clkgen.toml
       and its fault buffered_clkgen; rows ``clock_nonoverlap``,
       ``clock_early`` and ``clock_lag`` on its extracted netlist at every
       corner.
   * - D13
     - c2_size patched only the sampler's SPICE level, which moves nothing
       once the sampler is extracted.
     - high
     - The patch changes C2 in the sampler's layout script and its SPICE
       level together, and the fault builds with make, passes LVS and is
       caught by a transistor row.
     - Fault ``c2_size`` (row ``function_typical``) in the main
       configuration; LVS of the sampler configuration.
   * - D14
     - Capacitance between a summing node and its output adds to C2, 1 fF
       being 0.2% of gain at gain 4, and the plan budgeted only
       capacitance to ground.
     - high
     - The reset switch is two gates in series with their middle tied to
       V_CMO while open, C2's plate track runs between vdd shields and
       each unit between vss shields (design failures 3.8 and 5.12). The
       capacitance runs reach the sampler through its ports only, and the
       model takes C1, the whole feedback capacitance and Cp from them on
       the extracted blocks.
     - Row ``ratio`` of the sampler configuration (C1 against 4 times the
       whole feedback capacitance, within 0.1%), which also prints the
       coupling per side; ``model_gain`` and ``gain_error`` on the
       extracted sampler. The top's routes add no coupling that reaches
       0.5 fF: the extracted macro gives 0.046 and 0.047 fF between each
       summing node and its output (datasheet, section 10.5).
   * - D15
     - The first noise budget (factor 2.5) gave about 197 uVrms at ss_hot,
       not the 180 uVrms that 10% margin needs, and a resistive reset
       switch breaks switch_reset and the phase-1 margin.
     - medium
     - As D10. The reset switch keeps its budget.
     - As D10; row ``switch_reset``.
   * - D16
     - The estimate referred the held noise with (G + 1)/G in place of
       (C1 + C2 + Cp)/C1, and took kT/C with the nominal unit.
     - medium
     - The held charge is formed with the corner's C2/C1 and Cp/C1 from
       the sampler's capacitance runs, which the model bench uses too,
       and the output noise is referred with the measured C1/C2. The
       kT/C of the sampling lies inside the held charge's spectrum.
     - Row ``noise``; tests/test_measure.py (capacitances and the noise
       estimate) and tests/test_noise.py (the held charge's ratios).

5. Findings on both biases
==========================

The signed-off amplifier was run at quarter bias with the bias block
supplying ibias, and the plan for holding both biases at full margin was
read by a reviewer who had no part in it. Each finding below was checked
against the files or runs it names before it was fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D17
     - Thirty fixed-seed samples at 500 kS/s on quarter bias, ss_cold,
       gave a gain error at gain 4 of mean -0.68% and mean - 3 sigma
       -1.27%, with two samples beyond 1%, because the OTA's thin margins
       at quarter bias let its device mismatch move its gain.
     - high
     - The cascode-bias branch takes half its current from icas, a bias
       output that does not follow fast, and the folding sources carry
       the tail current (design failures 7.2).
     - The 500 kS/s record in doc/gain_mismatch.rst at ss_cold and
       ff_cold (``make gain-mismatch-500k``); row ``gain_error_500k`` at
       every corner.
   * - D18
     - ota_op, and with it ``ota_gain`` and ``ota_margin``, fed the OTA an
       ideal 10 uA at full bias only.
     - high
     - ota_op takes ibias and icas from orcgain_bias with fast high and
       low and prints every OTA figure at both biases.
     - Rows ``ota_margin``, ``ota_margin_quarter``, ``ota_gain`` and
       ``ota_gain_quarter`` at every corner; tests/test_measure.py (the
       per-bias figures and their worst).
   * - D19
     - A chord gain of 66 dB alone does not hold the gain error within
       0.45% at every corner.
     - medium
     - The fold current equals the tail current, which raises the chord
       gain to 66.8 dB or more at both biases at every corner and at
       ff, 85 C, 1.62 V.
     - Rows ``gain_error`` and ``gain_error_500k``; the 500 kS/s record.
   * - D20
     - A 500 kS/s record at the corner of the worst mean alone would miss
       the widest spread.
     - medium
     - The record runs at ss_cold and ff_cold.
     - ``make gain-mismatch-500k``.
   * - D21
     - ff, 85 C, 1.62 V was never printed at quarter bias.
     - medium
     - The crossings record runs ota_op there and prints both biases.
     - ``make crossings``; doc/crossings.rst.
   * - D22
     - A noise factor of 2.5 and margins of 50 mV cannot both be had.
     - medium
     - Margins first. The fold current at the tail current brings the
       noise factor from 4.2 to 3.65 or less, and the noise breakdown by
       block at ss_hot is recorded.
     - Row ``noise``; ``make noise-breakdown`` and doc/noise_breakdown.rst.
   * - D23
     - The noise row's text did not say what is measured.
     - low
     - The project's copy of the limits follows the locked text.
     - signoff's lock check.
   * - D24
     - The README counted six planted faults where the configurations
       held five.
     - low
     - The README lists the faults that the configurations hold.
     - Reading of the README against the configurations in signoff/.
   * - D25
     - The supply current rings point to point after a spike in
       amplify_2m at tt under the trapezoidal rule.
     - low
     - None. The supply-current figure integrates charge over whole
       cycles, and no plot shows the raw trace.
     - Reading of the plots.
   * - D26
     - The datasheet put ready's fall on the second clk edge after fast
       changes, and gave no input timing within phase 2.
     - medium
     - Datasheet sections 2.1 and 9.2.
     - Fast-change record for ready; no testbench changes inputs late in
       phase 2.

A planted fault, following_cascode_bias, gives MB2C its gate from ibias
in the core's layout script and the OTA's schematic together, so that the
cascode bias follows fast again. In a tt run of ota_op on a patched copy
the quarter-bias margin read 33.2 mV against 50, and the fault is run by
the main configuration against ``ota_margin_quarter``.
