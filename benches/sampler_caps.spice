*============================================================================
* sampler_caps.spice  sampler with held phases and sources on its ports
*============================================================================
* sampler_caps.control sets the phase levels and the AC drive of each
* measurement. Every port sits on a source, so the current of a held port's
* source is the charge that the driven ports move onto it.
*
* A closed bootstrapped switch has no defined gate voltage at DC, because
* its bootstrap capacitor holds the gate. The inputs and outputs therefore
* sit at 1.5 V, where the switches' PMOS halves conduct whatever their NMOS
* gates do. The summing nodes stay at V_CMO.

.param   input_on = 0
.param   feedback_on = 0

*----------------------------------------------------------------------------
* Supply and ports
*----------------------------------------------------------------------------
vdd      vdd      0  {vdd}
vinp     inp      0  dc 1.5 ac 0
vinn     inn      0  dc 1.5 ac 0 180
vsump    sump     0  dc 0.8 ac 0
vsumn    sumn     0  dc 0.8 ac 0 180
voutp    outp     0  dc 1.5 ac 0
voutn    outn     0  dc 1.5 ac 0 180
vvcmo    vcmo     0  0.8

*----------------------------------------------------------------------------
* Phases
*----------------------------------------------------------------------------
* input_on closes the input switches of every group, feedback_on C2 to the
* output (with group 0's short). The reset, C2-to-V_CMO and idle switches
* and the shorts of groups 1 and 2 stay open.
vp1e     p1e      0  0
vp1eb    p1eb     0  {vdd}
vp1      p1       0  {vdd * input_on}
vp1b     p1b      0  {vdd * (1 - input_on)}
vp2      p2       0  {vdd * feedback_on}
vp2b     p2b      0  {vdd * (1 - feedback_on)}
vp1g1    p1g1     0  {vdd * input_on}
vp1g1b   p1g1b    0  {vdd * (1 - input_on)}
vp2g1    p2g1     0  0
vp2g1b   p2g1b    0  {vdd}
vp1g2    p1g2     0  {vdd * input_on}
vp1g2b   p1g2b    0  {vdd * (1 - input_on)}
vp2g2    p2g2     0  0
vp2g2b   p2g2b    0  {vdd}
vd1      d1       0  0
vd1b     d1b      0  {vdd}
vd2      d2       0  0
vd2b     d2b      0  {vdd}

*----------------------------------------------------------------------------
* Sampler
*----------------------------------------------------------------------------
xsampler vdd 0 inp inn sump sumn outp outn vcmo
+        p1e p1eb p1 p1b p2 p2b p1g1 p1g1b p2g1 p2g1b p1g2 p1g2b p2g2 p2g2b
+        d1 d1b d2 d2b orcgain_sampler
