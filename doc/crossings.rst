.. ==========================================================================
.. crossings.rst  block testbenches at the crossing corners
.. ==========================================================================

========================
orcgain crossing corners
========================

Typed out by benches/record.py from the folders that ``make crossings`` leaves
in build/crossings. Every figure comes from the schematic netlists: the leaf
netlists that xschem writes from xschem/, and the core's schematic
(build/core/orcgain_core.spice). No layout is drawn.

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
OTA and CMFB             ``ota_op``   7 us of the core alone around a servo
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
startup  at most 1 us  0.1268       0.1062       0.1125         0.08083
=======  ============  ===========  ===========  =============  ==============

2.2 Clock generator (``clkgen``)
--------------------------------

The rows of ``clkgen`` at each crossing are given below.

================  =============  ===========  ===========  =============  ==============
Row               Limit          ff_hot_1v62  ff_hot_1v98  ss_cold_rclow  ff_cold_rchigh
================  =============  ===========  ===========  =============  ==============
clock_nonoverlap  at least 1 ns  2.822        1.916        3.668          1.67
clock_early       at least 1 ns  2.65         1.855        3.224          1.504
clock_lag         at most 10 ns  6.56         4.608        8.41           4.035
================  =============  ===========  ===========  =============  ==============

2.3 Switches (``switch``)
-------------------------

The rows of ``switch`` at each crossing are given below.

==============  =================  ==============  ===========  =============  ==============
Row             Limit              ff_hot_1v62     ff_hot_1v98  ss_cold_rclow  ff_cold_rchigh
==============  =================  ==============  ===========  =============  ==============
switch_reset    at most 500 ohm    96.2            52.4         357.6          39.58
switch_input    at most 5000 ohm   1099            962.2        1055           715.8
switch_short    at most 2000 ohm   1075            942.1        1055           706.1
switch_c2out    at most 2000 ohm   1099            962.2        1055           715.8
switch_vcmo     at most 10000 ohm  1078            469.3        4917           345.4
switch_leakage  at most 1 nA       44.21 (missed)  0.00746      0.001393       0.00138
==============  =================  ==============  ===========  =============  ==============

2.4 OTA and CMFB (``ota_op``)
-----------------------------

The rows of ``ota_op`` at each crossing are given below.

==========  ==============  ===========  ===========  =============  ==============
Row         Limit           ff_hot_1v62  ff_hot_1v98  ss_cold_rclow  ff_cold_rchigh
==========  ==============  ===========  ===========  =============  ==============
ota_margin  at least 0 mV   25.98        24.67        44.01          32.34
ota_gain    at least 60 dB  60.25        61.14        62.77          61.85
==========  ==============  ===========  ===========  =============  ==============

2.5 Gain stage, common mode (``outcm``)
---------------------------------------

The rows of ``outcm`` at each crossing are given below.

=========  =============  ======================  =====================  ==============  ======================
Row        Limit          ff_hot_1v62             ff_hot_1v98            ss_cold_rclow   ff_cold_rchigh
=========  =============  ======================  =====================  ==============  ======================
output_cm  at most 20 mV  32.27 / 32.37 (missed)  39.3 / 39.25 (missed)  0.9321 / 1.738  20.27 / 19.99 (missed)
=========  =============  ======================  =====================  ==============  ======================

The two figures are at 0.7 and 1.1 V input common mode.

2.6 Gain stage, stability (``loop``)
------------------------------------

The rows of ``loop`` at each crossing are given below.

==============  ===============  ===========  ===========  =============  ==============
Row             Limit            ff_hot_1v62  ff_hot_1v98  ss_cold_rclow  ff_cold_rchigh
==============  ===============  ===========  ===========  =============  ==============
stability_diff  at least 60 deg  84.33        87.05        78.17          no value
stability_cm    at least 45 deg  89.34        88.6         91.24          no value
==============  ===============  ===========  ===========  =============  ==============

3. Misses
=========

Every row that was missed or gave no value at a crossing is listed below.

- switch_leakage at ff_hot_1v62: 44.21 nA against at most 1 nA
- output_cm at ff_hot_1v62: 32.27 / 32.37 mV against at most 20 mV
- output_cm at ff_hot_1v98: 39.3 / 39.25 mV against at most 20 mV
- output_cm at ff_cold_rchigh: 20.27 / 19.99 mV against at most 20 mV
- stability_diff at ff_cold_rchigh: no value, because ngspice stopped with 'doAnalyses: TRAN: Timestep too small; time = 6.25e-13, timestep = 6.25e-22: trouble with node "dcsp2"'
- stability_cm at ff_cold_rchigh: no value, because ngspice stopped with 'doAnalyses: TRAN: Timestep too small; time = 6.25e-13, timestep = 6.25e-22: trouble with node "dcsp2"'
