*============================================================================
* orcgain.spice  analog top of the programmable-gain amplifier
*============================================================================
.include orcgain_sampler.spice

.subckt orcgain vdd vss inp inn outp outn vcmo clk en run hold gain0 gain1 fast

*----------------------------------------------------------------------------
* Blocks
*----------------------------------------------------------------------------
xbias    vdd vss en fast ibias orcgain_bias

xclkgen  vdd vss clk en run hold gain0 gain1
+        p1e p1eb p1 p1b p2 p2b p1g1 p1g1b p2g1 p2g1b p1g2 p1g2b p2g2 p2g2b
+        d1 d1b d2 d2b c1 c1b c2 c2b preset presetb orcgain_clkgen

xsampler vdd vss inp inn sump sumn outp outn vcmo
+        p1e p1eb p1 p1b p2 p2b p1g1 p1g1b p2g1 p2g1b p1g2 p1g2b p2g2 p2g2b
+        d1 d1b d2 d2b orcgain_sampler

* The summing node whose C2 returns to outp is the inverting input. The
* core's two control ports are joined here.
xcore    vdd vss sumn sump outp outn ctrl ctrl vcmo ibias c1 c1b c2 c2b preset presetb
+        orcgain_core

*----------------------------------------------------------------------------
* Estimated wire loads
*----------------------------------------------------------------------------
* The core's own wiring comes from its extracted layout. These are the runs
* between the blocks: summing nodes and outputs from the core's edge to the
* capacitor array, and the phase lines from the clock generator.
cwsump   sump    vss 15f
cwsumn   sumn    vss 15f
cwoutp   outp    vss 25f
cwoutn   outn    vss 25f
cwinp    inp     vss 20f
cwinn    inn     vss 20f
cwvcmo   vcmo    vss 30f
cwibias  ibias   vss 20f
cwp1e    p1e     vss 20f
cwp1eb   p1eb    vss 20f
cwp1     p1      vss 20f
cwp1b    p1b     vss 20f
cwp2     p2      vss 20f
cwp2b    p2b     vss 20f
cwp1g1   p1g1    vss 20f
cwp1g1b  p1g1b   vss 20f
cwp2g1   p2g1    vss 20f
cwp2g1b  p2g1b   vss 20f
cwp1g2   p1g2    vss 20f
cwp1g2b  p1g2b   vss 20f
cwp2g2   p2g2    vss 20f
cwp2g2b  p2g2b   vss 20f
cwd1     d1      vss 10f
cwd1b    d1b     vss 10f
cwd2     d2      vss 10f
cwd2b    d2b     vss 10f
cwc1     c1      vss 15f
cwc1b    c1b     vss 15f
cwc2     c2      vss 15f
cwc2b    c2b     vss 15f
cwpre    preset  vss 15f
cwpreb   presetb vss 15f

.ends orcgain
