.. ==========================================================================
.. crossings.rst  block testbenches at the crossing corners
.. ==========================================================================

========================
orcgain crossing corners
========================

Typed out by benches/record.py from the folders that ``make crossings`` leaves
in build/crossings. Where a testbench places the core, the sampler or the
bias (startup, outcm, loop), they are simulated from their extracted layouts,
and the other leaves from the schematic netlists that xschem writes from
xschem/. ota_op places the OTA and CMFB leaves as schematics, and switch and
clkgen place the switch leaves.

1. Run
======

The sign-off corners join each process to its own passives and to one end of
the supply. The crossings below join the ends of the ranges that those corners
leave apart: the fast process hot at either supply, and each process against
the opposite passives. ``make crossings`` runs ``signoff sim`` on
benches/crossings.toml, which includes the sign-off configuration and adds
these corners, once for each corner, so that every row prints its own figure
and verdict there.

The crossings are these.

==============  =======  =======  ===============  ================
Corner          Process  vdd (V)  Temperature (C)  Passives
==============  =======  =======  ===============  ================
ff_hot_1v62     ff       1.62     85               res and cap low
ff_hot_1v98     ff       1.98     85               res and cap low
ss_cold_rclow   ss       1.62     -40              res and cap low
ff_cold_rchigh  ff       1.98     -40              res and cap high
==============  =======  =======  ===============  ================

Each block runs its shortest testbench.

=======================  ===========  ===============================================================
Block                    Testbench    Length
=======================  ===========  ===============================================================
Bias                     ``startup``  2 us from en, loaded by the core
Clock generator          ``clkgen``   2.05 us under its switch loads
Switches                 ``switch``   2.9 us, every switch type in one run
OTA and CMFB             ``ota_op``   7 us of the OTA and CMFB leaves around a servo
Gain stage, common mode  ``outcm``    2.26 us of the analog top at each input common mode
Gain stage, stability    ``loop``     four held states, each 1.7 to 1.9 us of transient and an AC run
=======================  ===========  ===============================================================

2. Results
==========

2.1 Bias (``startup``)
----------------------

The rows of ``startup`` at each crossing are given below.

=======  ============  ===========  ===========  =============  ==============
Row      Limit         ff_hot_1v62  ff_hot_1v98  ss_cold_rclow  ff_cold_rchigh
=======  ============  ===========  ===========  =============  ==============
startup  at most 1 us  0.1643       0.1343       0.1714         0.09753
=======  ============  ===========  ===========  =============  ==============

2.2 Clock generator (``clkgen``)
--------------------------------

The rows of ``clkgen`` at each crossing are given below.

================  =============  ===========  ===========  =============  ==============
Row               Limit          ff_hot_1v62  ff_hot_1v98  ss_cold_rclow  ff_cold_rchigh
================  =============  ===========  ===========  =============  ==============
clock_nonoverlap  at least 1 ns  2.836        1.928        3.701          1.686
clock_early       at least 1 ns  2.419        1.635        3.006          1.324
clock_lag         at most 10 ns  6.614        4.643        8.487          4.067
================  =============  ===========  ===========  =============  ==============

2.3 Switches (``switch``)
-------------------------

The rows of ``switch`` at each crossing are given below.

==============  =================  ===========  ===========  =============  ==============
Row             Limit              ff_hot_1v62  ff_hot_1v98  ss_cold_rclow  ff_cold_rchigh
==============  =================  ===========  ===========  =============  ==============
switch_reset    at most 500 ohm    119.4        63.62        457.2          49.08
switch_input    at most 5000 ohm   1141         994.5        1086           731.7
switch_short    at most 2000 ohm   1141         994.5        1086           731.7
switch_c2out    at most 2000 ohm   1141         994.5        1086           731.7
switch_vcmo     at most 10000 ohm  1356         512.3        6510           364.5
switch_leakage  at most 1 nA       0.08471      0.004807     0.00138        0.001396
==============  =================  ===========  ===========  =============  ==============

2.4 OTA and CMFB (``ota_op``)
-----------------------------

The rows of ``ota_op`` at each crossing are given below.

==========  ==============  ===========  ===========  =============  ==============
Row         Limit           ff_hot_1v62  ff_hot_1v98  ss_cold_rclow  ff_cold_rchigh
==========  ==============  ===========  ===========  =============  ==============
ota_margin  at least 0 mV   52.1         62.2         69.77          60.55
ota_gain    at least 60 dB  65.09        67.66        66.99          68.52
==========  ==============  ===========  ===========  =============  ==============

2.5 Gain stage, common mode (``outcm``)
---------------------------------------

The rows of ``outcm`` at each crossing are given below.

=========  =============  =============  =============  =============  ==============
Row        Limit          ff_hot_1v62    ff_hot_1v98    ss_cold_rclow  ff_cold_rchigh
=========  =============  =============  =============  =============  ==============
output_cm  at most 20 mV  4.323 / 5.587  5.512 / 7.298  6.994 / 10.13  2.473 / 3.343
=========  =============  =============  =============  =============  ==============

The two figures are at 0.7 and 1.1 V input common mode.

2.6 Gain stage, stability (``loop``)
------------------------------------

The rows of ``loop`` at each crossing are given below.

==============  ===============  ===========  ===========  =============  ==============
Row             Limit            ff_hot_1v62  ff_hot_1v98  ss_cold_rclow  ff_cold_rchigh
==============  ===============  ===========  ===========  =============  ==============
stability_diff  at least 60 deg  84.56        84.14        71.4           84.07
stability_cm    at least 45 deg  87.57        86.23        84.58          85.18
==============  ===============  ===========  ===========  =============  ==============

3. Misses
=========

Every row was met at every crossing.
