orcgain sampler: capacitor ratio, summing-node capacitance and coupling of the sampler
*============================================================================
* sampler.sp  AC measurement of the sampler alone
*============================================================================
.include sampler_caps.spice

.control
.include sampler_caps.control
.endc

.end
