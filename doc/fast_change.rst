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
tt       fast falling  5.503             9.503             1 at 11.5              0.008118
tt       fast rising   5.503             7.503             1 at 8                 0.0001675
ss_hot   fast falling  5.503             9.503             1 at 11.5              0.001511
ss_hot   fast rising   5.503             7.503             1 at 8                 0.007973
ff_cold  fast falling  5.503             9.503             1 at 11.5              0.0003466
ff_cold  fast rising   5.503             7.503             1 at 8                 0.01997
=======  ============  ================  ================  =====================  ================

3. Output common mode after the rerun hold
==========================================

The table below gives (outp + outn)/2 - V_CMO at each phase-2 end after ready
rises again, in mV, against the 20 mV of the specification.

=======  ============  =====  ======  =======  ======  ======  ======
Corner   Change        1      2       3        4       5       6
=======  ============  =====  ======  =======  ======  ======  ======
tt       fast falling  1.914  -0.158  -0.9419  -1.93   -2.064  -2.651
tt       fast rising   7.9    4.643   3.191    1.694   1.355   0.5161
ss_hot   fast falling  1.57   -0.244  -0.876   -1.771  -1.832  -2.375
ss_hot   fast rising   6.234  3.781   2.885    1.679   1.577   0.8564
ff_cold  fast falling  3.031  0.5661  -0.5782  -1.68   -1.965  -2.544
ff_cold  fast rising   9.802  5.8     3.817    2.109   1.465   0.6504
=======  ============  =====  ======  =======  ======  ======  ======

Every phase-2 end lies within 20 mV of V_CMO.
