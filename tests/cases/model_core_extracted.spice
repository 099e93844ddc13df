* The cells of bench model
* orcgain_core, extracted by Magic
.subckt orcgain_core vdd vss inp inn outp outn ota_ctrl cmfb_ctrl vcmo ibias c1 c1b c2 c2b hold holdb
X0 a inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=1p pd=4u as=1p ps=4u w=7.5 l=0.5
X1 b inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=1p pd=4u as=1p ps=4u w=7.5 l=0.5
C0 a vss 1.2f
C1 outp vss 3.4f
.ends
* orcgain_bias
.subckt orcgain_bias vdd vss en fast ibias
.ends
