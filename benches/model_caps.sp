orcgain model_caps: sampler capacitors and summing-node capacitance, for the model
*============================================================================
* model_caps.sp  C1, C2 and summing-node capacitance from an AC run
*============================================================================
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/orcgain_sampler.spice

*----------------------------------------------------------------------------
* Supply, bias and V_CMO
*----------------------------------------------------------------------------
vdd      vdd      0  {vdd}
vcmo     vcmo     0  0.8
ven      en       0  {vdd}
vfast    fast     0  {vdd}
xbias    vdd 0 en fast ibias orcgain_bias

*----------------------------------------------------------------------------
* Phases
*----------------------------------------------------------------------------
* Every switch of the sampler is open, as the reset and input switches are
* in phase 2. The core is held in its preset, which gives it the operating
* point of V_CMO at both outputs without a clocked CMFB.
vlow     low      0  0
vhigh    high     0  {vdd}

*----------------------------------------------------------------------------
* Summing nodes driven in antiphase, plates held
*----------------------------------------------------------------------------
* Each plate's source takes the current of its own capacitor, and the
* summing node's source the total.
vsump    sump     0  dc 0.8 ac 0.5
vsumn    sumn     0  dc 0.8 ac 0.5 180
vbp0     xsampler.bottomp0  0  0.8
vbp1     xsampler.bottomp1  0  0.8
vbp2     xsampler.bottomp2  0  0.8
vfbp     xsampler.feedbackp 0  0.8
vbn0     xsampler.bottomn0  0  0.8
vbn1     xsampler.bottomn1  0  0.8
vbn2     xsampler.bottomn2  0  0.8
vfbn     xsampler.feedbackn 0  0.8

*----------------------------------------------------------------------------
* Sampler, core and loads
*----------------------------------------------------------------------------
xsampler vdd 0 inp inn sump sumn outp outn vcmo
+        low high low high low high low high low high low high low high
+        low high low high orcgain_sampler
xcore    vdd 0 sumn sump outp outn ctrl ctrl vcmo ibias low high high low high low
+        orcgain_core
vinp     inp      0  0.8
vinn     inn      0  0.8
xloadp   outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadn   outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* wire loads of orcgain.spice on the summing nodes
cwsump   sump     0  15f
cwsumn   sumn     0  15f

.control
set wr_singlescale
set wr_vecnames
ac dec 1 1meg 10meg
wrdata model_caps.txt i(vsump) i(vsumn) i(vbp0) i(vbp1) i(vbp2) i(vfbp) i(vbn0) i(vbn1) i(vbn2) i(vfbn)
.endc
.end
