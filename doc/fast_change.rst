.. ==========================================================================
.. fast_change.rst  the amplifier through both changes of fast
.. ==========================================================================

=======================
orcgain fast-change run
=======================

Typed out by benches/record.py from the folders that ``make fast-change``
leaves in build/fast_change. Every figure comes from the schematic netlists
(transistors, no layout), with the sequencer in cosimulation.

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
tt       fast falling  5.503             9.503             1 at 11.5              0.1128
tt       fast rising   5.503             7.503             1 at 8                 0.07637
ss_hot   fast falling  5.503             9.503             1 at 11.5              0.06001
ss_hot   fast rising   5.503             7.503             1 at 8                 0.0132
ff_cold  fast falling  5.503             9.503             1 at 11.5              0.228
ff_cold  fast rising   5.503             7.503             1 at 8                 0.1172
=======  ============  ================  ================  =====================  ================

3. Output common mode after the rerun hold
==========================================

The table below gives (outp + outn)/2 - V_CMO at each phase-2 end after ready
rises again, in mV, against the 20 mV of the specification.

=======  ============  =====  =====  =====  =====  =====  =====
Corner   Change        1      2      3      4      5      6
=======  ============  =====  =====  =====  =====  =====  =====
tt       fast falling  22.52  12.2   8.398  6.353  6.024  5.745
tt       fast rising   27.66  15.19  10.65  8.194  7.778  7.202
ss_hot   fast falling  19.14  10.3   7.181  5.393  5.171  4.569
ss_hot   fast rising   24.74  13.15  9.218  6.763  6.664  5.723
ff_cold  fast falling  28.46  15.88  10.4   8.394  8.024  7.372
ff_cold  fast rising   34.53  18.91  13.42  10.61  10.14  9.144
=======  ============  =====  =====  =====  =====  =====  =====

These phase-2 ends lie more than 20 mV from V_CMO.

- tt, fast falling, sample 1: 22.52 mV
- tt, fast rising, sample 1: 27.66 mV
- ss_hot, fast rising, sample 1: 24.74 mV
- ff_cold, fast falling, sample 1: 28.46 mV
- ff_cold, fast rising, sample 1: 34.53 mV
