.. ==========================================================================
.. gain_mismatch.rst  gain error over mismatch at every corner
.. ==========================================================================

=============================
orcgain gain error, mismatch
=============================

Typed out by benches/record.py from the folders that ``make gain-mismatch``
leaves in build/gain_mismatch. The core, the sampler and the bias are
simulated from their extracted layouts, the clock generator and the switch
leaves from their schematics.

1. Run
======

The testbench benches/gain_mc.sp places the analog top with run, hold and
gain from the bench and reads the gain error at gain 4 at the end of two
full-scale phases 2, one of each sign, keeping the signed error of larger
magnitude. ``make gain-mismatch`` runs it with ``signoff sim`` and the same
fixed-seed samples at each corner (30 at tt).

2. Results
==========

The table gives the mean, the sigma and the mean plus and minus three sigma
of the gain error in percent, against the specification's 1%.

=======  =======  ========  =========  ==================  ==================
Corner   Samples  Mean (%)  Sigma (%)  Mean - 3 sigma (%)  Mean + 3 sigma (%)
=======  =======  ========  =========  ==================  ==================
tt       30       -0.372    0.102      -0.680              -0.065
ss_cold  30       -0.382    0.083      -0.629              -0.134
ss_hot   30       -0.400    0.095      -0.684              -0.115
ff_cold  30       -0.378    0.114      -0.720              -0.035
=======  =======  ========  =========  ==================  ==================

Mean plus and minus three sigma lies within 1% at every corner.
