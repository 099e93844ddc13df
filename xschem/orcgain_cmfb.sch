v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {orcgain_cmfb.sch  switched-capacitor CMFB with replica bias} 0 -440 0 0 0.5 0.5 {}
T {Typed out by xschem/gen/leaves.py from its device tables.} 0 -410 0 0 0.25 0.25 {}
C {iopin.sym} 0 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -340 0 0 {name=p3 lab=outp}
C {ipin.sym} 0 -320 0 0 {name=p4 lab=outn}
C {opin.sym} 0 -300 0 0 {name=p5 lab=ctrl}
C {ipin.sym} 0 -280 0 0 {name=p6 lab=vcmo}
C {ipin.sym} 0 -260 0 0 {name=p7 lab=vbp}
C {ipin.sym} 0 -240 0 0 {name=p8 lab=vbpc}
C {ipin.sym} 0 -220 0 0 {name=p9 lab=vbnc}
C {ipin.sym} 0 -200 0 0 {name=p10 lab=c1}
C {ipin.sym} 0 -180 0 0 {name=p11 lab=c1b}
C {ipin.sym} 0 -160 0 0 {name=p12 lab=c2}
C {ipin.sym} 0 -140 0 0 {name=p13 lab=c2b}
C {ipin.sym} 0 -120 0 0 {name=p14 lab=hold}
C {ipin.sym} 0 -100 0 0 {name=p15 lab=holdb}
T {Replica of one folded branch at 1/8} 0 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MQ5 L=1 W=24.4 nf=2 mult=1 ad=3.538 as=7.076 pd=24.98 ps=49.96 nrd=0.01189 nrs=0.01189 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 280 100 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 320 130 0 1 {name=l3 lab=replica}
C {lab_pin.sym} 320 100 0 1 {name=l4 lab=vdd}
T {on the OTA's vbp, same fingers as MPB, so it carries MPSP / 14 with MPSP's errors} 460 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 100 0 0 {name=MQ5C L=0.5 W=11.25 nf=1 mult=1 ad=3.2625 as=3.2625 pd=23.08 ps=23.08 nrd=0.02578 nrs=0.02578 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 70 0 1 {name=l5 lab=replica}
C {lab_pin.sym} 1040 100 0 0 {name=l6 lab=vbpc}
C {lab_pin.sym} 1080 130 0 1 {name=l7 lab=vbcm}
C {lab_pin.sym} 1080 100 0 1 {name=l8 lab=vdd}
T {at the density of MPCP, so MQ5 sees the Vds of MPSP} 1220 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 100 0 0 {name=MQ6 L=1 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.04143 nrs=0.04143 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 70 0 1 {name=l9 lab=vbcm}
C {lab_pin.sym} 1800 100 0 0 {name=l10 lab=vbnc}
C {lab_pin.sym} 1840 130 0 1 {name=l11 lab=rsink}
C {lab_pin.sym} 1840 100 0 1 {name=l12 lab=vss}
T {one finger of MNCP, 1/8} 1980 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 100 0 0 {name=MQ7 L=1 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.04143 nrs=0.04143 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 70 0 1 {name=l13 lab=rsink}
C {lab_pin.sym} 2560 100 0 0 {name=l14 lab=vbcm}
C {lab_pin.sym} 2600 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 2600 100 0 1 {name=l16 lab=vss}
T {one finger of MNSP, 1/8, its gate is V_bcm} 2740 90 0 0 0.15 0.15 {}
T {Fixed and switched capacitors} 0 260 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 340 0 0 {name=CCP model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 310 0 1 {name=l17 lab=ctrl}
C {lab_pin.sym} 300 370 0 1 {name=l18 lab=outp}
T {Cc 300 fF, so charge left on ctrl moves the output common mode little} 460 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 340 0 0 {name=CCN model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 310 0 1 {name=l19 lab=ctrl}
C {lab_pin.sym} 1060 370 0 1 {name=l20 lab=outn}
T {bottom plate on the output, away from ctrl} 1220 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 340 0 0 {name=CSP model=cap_mim_m3_1 W=8.6 L=8.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 310 0 1 {name=l21 lab=cs_ctrlp}
C {lab_pin.sym} 1820 370 0 1 {name=l22 lab=cs_outp}
T {Cs 150 fF} 1980 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 340 0 0 {name=CSN model=cap_mim_m3_1 W=8.6 L=8.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2580 310 0 1 {name=l23 lab=cs_ctrln}
C {lab_pin.sym} 2580 370 0 1 {name=l24 lab=cs_outn}
T {bottom plate on the output side} 2740 330 0 0 0.15 0.15 {}
T {Sampling, precharge and preset switches} 0 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 580 0 0 {name=MN1P L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 550 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 280 580 0 0 {name=l26 lab=c1}
C {lab_pin.sym} 320 610 0 1 {name=l27 lab=cs_outp}
C {lab_pin.sym} 320 580 0 1 {name=l28 lab=vss}
T {output-side gate, at most 8.3 kohm from 0.3 to 1.3 V at ss_cold (switch sweep)} 460 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 580 0 0 {name=MP1P L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 550 0 1 {name=l29 lab=cs_outp}
C {lab_pin.sym} 1040 580 0 0 {name=l30 lab=c1b}
C {lab_pin.sym} 1080 610 0 1 {name=l31 lab=outp}
C {lab_pin.sym} 1080 580 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 580 0 0 {name=MN2P L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 550 0 1 {name=l33 lab=ctrl}
C {lab_pin.sym} 1800 580 0 0 {name=l34 lab=c1}
C {lab_pin.sym} 1840 610 0 1 {name=l35 lab=cs_ctrlp}
C {lab_pin.sym} 1840 580 0 1 {name=l36 lab=vss}
T {ctrl-side gate, 4.8 kohm at 0.72 V and 8.1 kohm at 0.76 V, ss_cold (switch sweep)} 1980 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 580 0 0 {name=MP2P L=0.35 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2600 550 0 1 {name=l37 lab=cs_ctrlp}
C {lab_pin.sym} 2560 580 0 0 {name=l38 lab=c1b}
C {lab_pin.sym} 2600 610 0 1 {name=l39 lab=ctrl}
C {lab_pin.sym} 2600 580 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 820 0 0 {name=MND2P L=0.15 W=0.63 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0.4603 nrs=0.4603 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 790 0 1 {name=l41 lab=ctrl}
C {lab_pin.sym} 280 820 0 0 {name=l42 lab=c1b}
C {lab_pin.sym} 320 850 0 1 {name=l43 lab=ctrl}
C {lab_pin.sym} 320 820 0 1 {name=l44 lab=vss}
T {half-size dummies take back the channel charge of the gate on ctrl} 460 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 820 0 0 {name=MPD2P L=0.35 W=0.63 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0.4603 nrs=0.4603 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 790 0 1 {name=l45 lab=ctrl}
C {lab_pin.sym} 1040 820 0 0 {name=l46 lab=c1}
C {lab_pin.sym} 1080 850 0 1 {name=l47 lab=ctrl}
C {lab_pin.sym} 1080 820 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 820 0 0 {name=MN3P L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 790 0 1 {name=l49 lab=vcmo}
C {lab_pin.sym} 1800 820 0 0 {name=l50 lab=c2}
C {lab_pin.sym} 1840 850 0 1 {name=l51 lab=cs_outp}
C {lab_pin.sym} 1840 820 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 820 0 0 {name=MP3P L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2600 790 0 1 {name=l53 lab=cs_outp}
C {lab_pin.sym} 2560 820 0 0 {name=l54 lab=c2b}
C {lab_pin.sym} 2600 850 0 1 {name=l55 lab=vcmo}
C {lab_pin.sym} 2600 820 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1060 0 0 {name=MN4P L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1030 0 1 {name=l57 lab=vbcm}
C {lab_pin.sym} 280 1060 0 0 {name=l58 lab=c2}
C {lab_pin.sym} 320 1090 0 1 {name=l59 lab=cs_ctrlp}
C {lab_pin.sym} 320 1060 0 1 {name=l60 lab=vss}
T {ctrl-side gate on the Cs plate that carries charge to ctrl} 460 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 1060 0 0 {name=MP4P L=0.35 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 1030 0 1 {name=l61 lab=cs_ctrlp}
C {lab_pin.sym} 1040 1060 0 0 {name=l62 lab=c2b}
C {lab_pin.sym} 1080 1090 0 1 {name=l63 lab=vbcm}
C {lab_pin.sym} 1080 1060 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 1060 0 0 {name=MND4P L=0.15 W=0.63 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0.4603 nrs=0.4603 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 1030 0 1 {name=l65 lab=cs_ctrlp}
C {lab_pin.sym} 1800 1060 0 0 {name=l66 lab=c2b}
C {lab_pin.sym} 1840 1090 0 1 {name=l67 lab=cs_ctrlp}
C {lab_pin.sym} 1840 1060 0 1 {name=l68 lab=vss}
T {dummies on the Cs plate, the side whose charge reaches ctrl} 1980 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 1060 0 0 {name=MPD4P L=0.35 W=0.63 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0.4603 nrs=0.4603 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2600 1030 0 1 {name=l69 lab=cs_ctrlp}
C {lab_pin.sym} 2560 1060 0 0 {name=l70 lab=c2}
C {lab_pin.sym} 2600 1090 0 1 {name=l71 lab=cs_ctrlp}
C {lab_pin.sym} 2600 1060 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1300 0 0 {name=MN1N L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l73 lab=outn}
C {lab_pin.sym} 280 1300 0 0 {name=l74 lab=c1}
C {lab_pin.sym} 320 1330 0 1 {name=l75 lab=cs_outn}
C {lab_pin.sym} 320 1300 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 1300 0 0 {name=MP1N L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 1270 0 1 {name=l77 lab=cs_outn}
C {lab_pin.sym} 1040 1300 0 0 {name=l78 lab=c1b}
C {lab_pin.sym} 1080 1330 0 1 {name=l79 lab=outn}
C {lab_pin.sym} 1080 1300 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 1300 0 0 {name=MN2N L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 1270 0 1 {name=l81 lab=ctrl}
C {lab_pin.sym} 1800 1300 0 0 {name=l82 lab=c1}
C {lab_pin.sym} 1840 1330 0 1 {name=l83 lab=cs_ctrln}
C {lab_pin.sym} 1840 1300 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 1300 0 0 {name=MP2N L=0.35 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2600 1270 0 1 {name=l85 lab=cs_ctrln}
C {lab_pin.sym} 2560 1300 0 0 {name=l86 lab=c1b}
C {lab_pin.sym} 2600 1330 0 1 {name=l87 lab=ctrl}
C {lab_pin.sym} 2600 1300 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1540 0 0 {name=MND2N L=0.15 W=0.63 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0.4603 nrs=0.4603 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1510 0 1 {name=l89 lab=ctrl}
C {lab_pin.sym} 280 1540 0 0 {name=l90 lab=c1b}
C {lab_pin.sym} 320 1570 0 1 {name=l91 lab=ctrl}
C {lab_pin.sym} 320 1540 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 1540 0 0 {name=MPD2N L=0.35 W=0.63 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0.4603 nrs=0.4603 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 1510 0 1 {name=l93 lab=ctrl}
C {lab_pin.sym} 1040 1540 0 0 {name=l94 lab=c1}
C {lab_pin.sym} 1080 1570 0 1 {name=l95 lab=ctrl}
C {lab_pin.sym} 1080 1540 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 1540 0 0 {name=MN3N L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 1510 0 1 {name=l97 lab=vcmo}
C {lab_pin.sym} 1800 1540 0 0 {name=l98 lab=c2}
C {lab_pin.sym} 1840 1570 0 1 {name=l99 lab=cs_outn}
C {lab_pin.sym} 1840 1540 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 1540 0 0 {name=MP3N L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2600 1510 0 1 {name=l101 lab=cs_outn}
C {lab_pin.sym} 2560 1540 0 0 {name=l102 lab=c2b}
C {lab_pin.sym} 2600 1570 0 1 {name=l103 lab=vcmo}
C {lab_pin.sym} 2600 1540 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1780 0 0 {name=MN4N L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1750 0 1 {name=l105 lab=vbcm}
C {lab_pin.sym} 280 1780 0 0 {name=l106 lab=c2}
C {lab_pin.sym} 320 1810 0 1 {name=l107 lab=cs_ctrln}
C {lab_pin.sym} 320 1780 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 1780 0 0 {name=MP4N L=0.35 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 1750 0 1 {name=l109 lab=cs_ctrln}
C {lab_pin.sym} 1040 1780 0 0 {name=l110 lab=c2b}
C {lab_pin.sym} 1080 1810 0 1 {name=l111 lab=vbcm}
C {lab_pin.sym} 1080 1780 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 1780 0 0 {name=MND4N L=0.15 W=0.63 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0.4603 nrs=0.4603 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 1750 0 1 {name=l113 lab=cs_ctrln}
C {lab_pin.sym} 1800 1780 0 0 {name=l114 lab=c2b}
C {lab_pin.sym} 1840 1810 0 1 {name=l115 lab=cs_ctrln}
C {lab_pin.sym} 1840 1780 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 1780 0 0 {name=MPD4N L=0.35 W=0.63 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0.4603 nrs=0.4603 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2600 1750 0 1 {name=l117 lab=cs_ctrln}
C {lab_pin.sym} 2560 1780 0 0 {name=l118 lab=c2}
C {lab_pin.sym} 2600 1810 0 1 {name=l119 lab=cs_ctrln}
C {lab_pin.sym} 2600 1780 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2020 0 0 {name=MN5P L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1990 0 1 {name=l121 lab=outp}
C {lab_pin.sym} 280 2020 0 0 {name=l122 lab=hold}
C {lab_pin.sym} 320 2050 0 1 {name=l123 lab=vcmo}
C {lab_pin.sym} 320 2020 0 1 {name=l124 lab=vss}
T {preset, output to vcmo while hold is high} 460 2010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 2020 0 0 {name=MP5P L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 1990 0 1 {name=l125 lab=vcmo}
C {lab_pin.sym} 1040 2020 0 0 {name=l126 lab=holdb}
C {lab_pin.sym} 1080 2050 0 1 {name=l127 lab=outp}
C {lab_pin.sym} 1080 2020 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 2020 0 0 {name=MN5N L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 1990 0 1 {name=l129 lab=outn}
C {lab_pin.sym} 1800 2020 0 0 {name=l130 lab=hold}
C {lab_pin.sym} 1840 2050 0 1 {name=l131 lab=vcmo}
C {lab_pin.sym} 1840 2020 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 2020 0 0 {name=MP5N L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2600 1990 0 1 {name=l133 lab=vcmo}
C {lab_pin.sym} 2560 2020 0 0 {name=l134 lab=holdb}
C {lab_pin.sym} 2600 2050 0 1 {name=l135 lab=outn}
C {lab_pin.sym} 2600 2020 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2260 0 0 {name=MN6 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 2230 0 1 {name=l137 lab=ctrl}
C {lab_pin.sym} 280 2260 0 0 {name=l138 lab=hold}
C {lab_pin.sym} 320 2290 0 1 {name=l139 lab=vbcm}
C {lab_pin.sym} 320 2260 0 1 {name=l140 lab=vss}
T {preset, ctrl to V_bcm while hold is high} 460 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 2260 0 0 {name=MP6 L=0.35 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 2230 0 1 {name=l141 lab=vbcm}
C {lab_pin.sym} 1040 2260 0 0 {name=l142 lab=holdb}
C {lab_pin.sym} 1080 2290 0 1 {name=l143 lab=ctrl}
C {lab_pin.sym} 1080 2260 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 2260 0 0 {name=MND6 L=0.15 W=0.63 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0.4603 nrs=0.4603 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 2230 0 1 {name=l145 lab=ctrl}
C {lab_pin.sym} 1800 2260 0 0 {name=l146 lab=holdb}
C {lab_pin.sym} 1840 2290 0 1 {name=l147 lab=ctrl}
C {lab_pin.sym} 1840 2260 0 1 {name=l148 lab=vss}
T {dummies on ctrl for the release of hold} 1980 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 2260 0 0 {name=MPD6 L=0.35 W=0.63 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0.4603 nrs=0.4603 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2600 2230 0 1 {name=l149 lab=ctrl}
C {lab_pin.sym} 2560 2260 0 0 {name=l150 lab=hold}
C {lab_pin.sym} 2600 2290 0 1 {name=l151 lab=ctrl}
C {lab_pin.sym} 2600 2260 0 1 {name=l152 lab=vdd}
