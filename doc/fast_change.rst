.. ==========================================================================
.. fast_change.rst  the amplifier through both changes of fast
.. ==========================================================================

=======================
orcgain fast-change run
=======================

Typed out by benches/record.py from the folders that ``make fast-change``
leaves in build/fast_change. The core is simulated from its extracted layout
and the other blocks from their schematics, with the sequencer in
cosimulation.

1. Run
======

The testbench benches/fast_change.sp runs the whole amplifier at gain 4, with
the sequencer in d_cosim and a full-scale input whose sign changes every cycle
(positive at 1.1 V input common mode, negative at 0.7 V). It wakes at 2 MHz
with fast high and takes two samples.
The clock then goes to 500 kHz, and fast falls 0.5 us later. Fast rises again
6.5 us after ready has returned, and the clock stays at 500 kHz until ready
has fallen, so six samples are taken at quarter bias. The clock then returns
to 2 MHz for six more samples.
``make fast-change`` runs it with ``signoff sim`` on benches/fast_change.toml
at tt, ss_hot and ff_cold.

2. Ready and the first valid sample
===================================

The table below gives, for each direction, the times from the fast pin's edge
at which ready falls and rises again, and the first phase 2 after ready whose
end lies within 1 mV of the settled value (the last sample of the same sign
in that mode). The error of the first sample is given beside it.

=======  ============  ================  ================  =====================  ================
Corner   Change        ready falls (us)  ready rises (us)  First valid (n at us)  First error (mV)
=======  ============  ================  ================  =====================  ================
tt       fast falling  5.503             9.503             1 at 11.5              0.004383
tt       fast rising   5.503             7.503             1 at 8                 0.01269
ss_hot   fast falling  5.503             9.503             1 at 11.5              0.004134
ss_hot   fast rising   5.503             7.503             1 at 8                 0.01609
ff_cold  fast falling  5.503             9.503             1 at 11.5              0.01027
ff_cold  fast rising   5.503             7.503             1 at 8                 0.03028
=======  ============  ================  ================  =====================  ================

3. Output common mode after the rerun hold
==========================================

The table below gives (outp + outn)/2 - V_CMO at each phase-2 end after ready
rises again, in mV, against the 20 mV of the specification.

=======  ============  =====  =========  =======  ======  ======  ======
Corner   Change        1      2          3        4       5       6
=======  ============  =====  =========  =======  ======  ======  ======
tt       fast falling  2.15   0.007084   -0.8272  -1.869  -2.041  -2.606
tt       fast rising   8.017  4.703      3.197    1.686   1.306   0.488
ss_hot   fast falling  1.924  -0.005665  -0.7121  -1.647  -1.738  -2.297
ss_hot   fast rising   6.481  3.927      2.971    1.726   1.599   0.8666
ff_cold  fast falling  3.267  0.6675     -0.5274  -1.648  -1.974  -2.552
ff_cold  fast rising   10.33  6.101      4.014    2.168   1.561   0.5755
=======  ============  =====  =========  =======  ======  ======  ======

Every phase-2 end lies within 20 mV of V_CMO.
