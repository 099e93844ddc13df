*============================================================================
* orcgain_sampler.spice  input capacitors, feedback capacitors and switches
*============================================================================
* Capacitor units are 15.65 um square cap_mim_m3_1, 0.50 pF each, so every
* gain is a ratio of identical units. The top plate (c0) faces the summing
* node; the bottom plate (met3) faces the driven side. Its capacitance to
* substrate, which the kit's model leaves out, comes from the extracted
* layout.

.subckt orcgain_sampler vdd vss inp inn sump sumn outp outn vcmo
+ p1e p1eb p1 p1b p2 p2b p1g1 p1g1b p2g1 p2g1b p1g2 p1g2b p2g2 p2g2b
+ d1 d1b d2 d2b

*----------------------------------------------------------------------------
* Side p: inp samples onto sump, C2 closes the loop to outp
*----------------------------------------------------------------------------
* input switches, one per unit group
xinp0    vdd vss inp  bottomp0 p1   p1b   orcgain_swboot
xinp1    vdd vss inp  bottomp1 p1g1 p1g1b orcgain_swboot
xinp2    vdd vss inp  bottomp2 p1g2 p1g2b orcgain_swboot

* disabled groups rest on V_CMO
xidlep1  vdd vss vcmo bottomp1 d1   d1b   orcgain_swtg
xidlep2  vdd vss vcmo bottomp2 d2   d2b   orcgain_swtg

* C1 units: group 0 one, group 1 one, group 2 two
xc1p0    sump bottomp0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xc1p1    sump bottomp1 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xc1p2a   sump bottomp2 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xc1p2b   sump bottomp2 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* C2 with its plate on V_CMO in phase 1 and on outp in phase 2
xc2p     sump feedbackp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xc2cmp   vdd vss vcmo feedbackp p1e p1eb orcgain_swtg
xc2outp  vdd vss outp feedbackp p2  p2b  orcgain_swboot

* reset
xresetp  vdd vss sump outp p1e p1eb vcmo orcgain_swreset

*----------------------------------------------------------------------------
* Side n: inn samples onto sumn, C2 closes the loop to outn
*----------------------------------------------------------------------------
xinn0    vdd vss inn  bottomn0 p1   p1b   orcgain_swboot
xinn1    vdd vss inn  bottomn1 p1g1 p1g1b orcgain_swboot
xinn2    vdd vss inn  bottomn2 p1g2 p1g2b orcgain_swboot

xidlen1  vdd vss vcmo bottomn1 d1   d1b   orcgain_swtg
xidlen2  vdd vss vcmo bottomn2 d2   d2b   orcgain_swtg

xc1n0    sumn bottomn0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xc1n1    sumn bottomn1 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xc1n2a   sumn bottomn2 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xc1n2b   sumn bottomn2 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

xc2n     sumn feedbackn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xc2cmn   vdd vss vcmo feedbackn p1e p1eb orcgain_swtg
xc2outn  vdd vss outn feedbackn p2  p2b  orcgain_swboot

xresetn  vdd vss sumn outn p1e p1eb vcmo orcgain_swreset

*----------------------------------------------------------------------------
* Bottom-plate shorts in phase 2
*----------------------------------------------------------------------------
xshort0  vdd vss bottomp0 bottomn0 p2   p2b   orcgain_swboot
xshort1  vdd vss bottomp1 bottomn1 p2g1 p2g1b orcgain_swboot
xshort2  vdd vss bottomp2 bottomn2 p2g2 p2g2b orcgain_swboot

.ends orcgain_sampler
