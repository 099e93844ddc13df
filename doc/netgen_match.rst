.. ==========================================================================
.. netgen_match.rst  drawn leaves against their typed-out netlists
.. ==========================================================================

===================================
orcgain leaf schematic redraw match
===================================

The OTA and CMFB schematics were first typed out from device tables as a
grid of labelled symbols, and are now drawn by hand with wires. Run
redraw-match-1 compared, in netgen, the netlists of the drawn schematics
with those of the typed-out ones, which were kept aside before the files
were replaced. Both are schematic netlists, and no layout takes part.

1. Compared netlists
====================

Both sides were netlisted by xschem with the kit's rc file, and the commented
top .subckt line of each was restored. The typed-out side comes from the
committed schematics of the commit that gave the core devices their drawn
fingers. The drawn schematics list their devices in the same order, so the
two netlists differ only in the names of internal nets.

.. list-table::
   :header-rows: 1

   * - Cell
     - Circuit 1 (typed out)
     - Circuit 2 (drawn)
   * - orcgain_ota
     - grid of labelled kit symbols
     - wired, 3-terminal kit symbols with body = vdd or vss
   * - orcgain_cmfb
     - grid of labelled kit symbols
     - wired, 3-terminal kit symbols with body = vdd or vss

2. Command
==========

Netgen 1.5.321 ran once for each cell with the kit's setup file::

   netgen -batch lvs "typed_ota.spice orcgain_ota" "xschem_ota.spice orcgain_ota" \
     $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs_ota.txt
   netgen -batch lvs "typed_cmfb.spice orcgain_cmfb" "xschem_cmfb.spice orcgain_cmfb" \
     $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs_cmfb.txt

3. Results
==========

Both cells match uniquely, with equivalent pin lists and no property errors.
The counts below are netgen's. The CMFB holds 43 instances, and netgen
merges its two pairs of parallel ctrl dummies (MND2P with MND2N, MPD2P with
MPD2N) on both sides alike.

.. list-table::
   :header-rows: 1

   * - Cell
     - Result
     - Property errors
     - Devices (1 / 2)
     - Nets (1 / 2)
   * - orcgain_ota
     - Circuits match uniquely.
     - none reported
     - 19 / 19
     - 17 / 17
   * - orcgain_cmfb
     - Circuits match uniquely.
     - none reported
     - 41 / 41
     - 21 / 21

The kit's setup compares W and L within 1% and drops nf, ad, as, pd, ps,
nrd and nrs. A copy of the drawn OTA netlist with the W of MT raised from
102 to 104 made netgen report "Property errors were found", so the sizes
were compared. The device lines were also compared by instance name in the
same run, and the model and every parameter of all 19 OTA and 43 CMFB
devices are identical on both sides.

4. Replica change
=================

The CMFB replica was then rebuilt on the OTA's own bias lines (design
failure 1.7), which added the ports vbp, vbpc and vbnc to both leaves, the
devices MB1C and MQ5C, and removed MQ1 to MQ4. The change was first made in
the device tables and then entered by hand into the drawn schematics. Run
redraw-match-2 compared the two in netgen with the same command and setup
file, and both cells match uniquely again, the OTA with 20 devices and 18
nets on each side and the CMFB with 38 devices and 22 nets.

5. Bias and switches
====================

The bias and the three switch types were redrawn the same way, and only the
clock generator is still typed out. Run redraw-match-3 netlisted the
typed-out schematics of the commit before the redraw and the drawn ones with
xschem, restored the top .subckt lines, and compared each pair with the same
netgen and setup file::

   netgen -batch lvs "typed_bias.spice orcgain_bias" "xschem_bias.spice orcgain_bias" \
     $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs_bias.txt

The other three cells ran with the same command under their own names.
All four match uniquely, with equivalent pin lists and no property errors,
and the counts below are netgen's.

.. list-table::
   :header-rows: 1

   * - Cell
     - Result
     - Property errors
     - Devices (1 / 2)
     - Nets (1 / 2)
   * - orcgain_bias
     - Circuits match uniquely.
     - none reported
     - 34 / 34
     - 20 / 20
   * - orcgain_swreset
     - Circuits match uniquely.
     - none reported
     - 2 / 2
     - 6 / 6
   * - orcgain_swboot
     - Circuits match uniquely.
     - none reported
     - 12 / 12
     - 11 / 11
   * - orcgain_swtg
     - Circuits match uniquely.
     - none reported
     - 2 / 2
     - 6 / 6

In the bias, netgen first reported three symmetries among the output units B
to D, which are alike, and resolved them by net name. The drawn sheets keep
the device order and every internal net name of the typed-out ones, because
the testbenches set nodes such as boost by name. Apart from the sch_path
comment, xschem writes the same netlist text for each pair. One
``signoff sim`` of the switch testbench at tt and one of the startup
testbench at ss_cold, both on the schematic, gave the same figures before
and after the redraw (input switch 1028.7 ohm, start-up 0.123 us).
