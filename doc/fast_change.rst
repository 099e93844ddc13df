.. ==========================================================================
.. fast_change.rst  the amplifier through both changes of fast
.. ==========================================================================

=======================
orcgain fast-change run
=======================

Typed out by benches/record.py from the folders that ``make fast-change``
leaves in build/fast_change. The core, the sampler and the bias are simulated
from their extracted layouts and the clock generator from its schematic, with
the sequencer in cosimulation.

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
tt       fast falling  5.503             9.503             1 at 11.5              0.01439
tt       fast rising   5.503             7.503             1 at 8                 0.01984
ss_hot   fast falling  5.503             9.503             1 at 11.5              0.002193
ss_hot   fast rising   5.503             7.503             1 at 8                 0.004128
ff_cold  fast falling  5.503             9.503             1 at 11.5              0.02479
ff_cold  fast rising   5.503             7.503             1 at 8                 0.02925
=======  ============  ================  ================  =====================  ================

3. Output common mode after the rerun hold
==========================================

The table below gives (outp + outn)/2 - V_CMO at each phase-2 end after ready
rises again, in mV, against the 20 mV of the specification.

=======  ============  =======  =======  =======  ======  =======  ======
Corner   Change        1        2        3        4       5        6
=======  ============  =======  =======  =======  ======  =======  ======
tt       fast falling  1.287    -0.8383  -0.1405  -1.726  -0.7072  -2.083
tt       fast rising   7.027    3.111    5.122    1.815   4.355    1.33
ss_hot   fast falling  0.07592  -1.388   -0.5445  -1.778  -0.786   -1.93
ss_hot   fast rising   6.383    2.997    5.069    2.126   4.558    1.775
ff_cold  fast falling  3.692    0.5932   1.091    -1.066  0.05038  -1.717
ff_cold  fast rising   9.251    4.3      6.307    2.306   5.153    1.474
=======  ============  =======  =======  =======  ======  =======  ======

Every phase-2 end lies within 20 mV of V_CMO.
