v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {orcgain_swboot.sch  bootstrapped switch} 0 -260 0 0 0.5 0.5 {}
T {Typed out by xschem/gen/leaves.py from its device tables.} 0 -230 0 0 0.25 0.25 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 -160 0 0 {name=p3 lab=a}
C {iopin.sym} 0 -140 0 0 {name=p4 lab=b}
C {ipin.sym} 0 -120 0 0 {name=p5 lab=on}
C {ipin.sym} 0 -100 0 0 {name=p6 lab=onb}
T {Switch} 0 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=Mn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l1 lab=b}
C {lab_pin.sym} 280 100 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 320 130 0 1 {name=l3 lab=a}
C {lab_pin.sym} 320 100 0 1 {name=l4 lab=vss}
T {Vgs near vdd, Ron 1.16 kohm worst at ss_hot (switch bench)} 460 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 100 0 0 {name=Mp L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 70 0 1 {name=l5 lab=a}
C {lab_pin.sym} 1040 100 0 0 {name=l6 lab=onb}
C {lab_pin.sym} 1080 130 0 1 {name=l7 lab=b}
C {lab_pin.sym} 1080 100 0 1 {name=l8 lab=vdd}
T {helps above 1.2 V, where body effect weakens Mn; not LVT, for leakage, so 4 um wide} 1220 90 0 0 0.15 0.15 {}
T {Bootstrap} 0 260 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 340 0 0 {name=Cboot model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 310 0 1 {name=l9 lab=boost}
C {lab_pin.sym} 300 370 0 1 {name=l10 lab=base}
T {gate reaches 95% of a + vdd at ss_cold} 460 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 340 0 0 {name=Mbase L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 310 0 1 {name=l11 lab=base}
C {lab_pin.sym} 1040 340 0 0 {name=l12 lab=onb}
C {lab_pin.sym} 1080 370 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1080 340 0 1 {name=l14 lab=vss}
T {recharges the capacitor in 100 ns} 1220 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 340 0 0 {name=Mcharge L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 310 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1800 340 0 0 {name=l16 lab=gate}
C {lab_pin.sym} 1840 370 0 1 {name=l17 lab=boost}
C {lab_pin.sym} 1840 340 0 1 {name=l18 lab=boost}
T {well on boost, L 0.25 for pA leakage at ff, 85 C} 1980 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 340 0 0 {name=Mtrack L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2600 310 0 1 {name=l19 lab=a}
C {lab_pin.sym} 2560 340 0 0 {name=l20 lab=gate}
C {lab_pin.sym} 2600 370 0 1 {name=l21 lab=base}
C {lab_pin.sym} 2600 340 0 1 {name=l22 lab=vss}
T {carries the gate charge from a} 2740 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 580 0 0 {name=Mlift L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 550 0 1 {name=l23 lab=boost}
C {lab_pin.sym} 280 580 0 0 {name=l24 lab=pass}
C {lab_pin.sym} 320 610 0 1 {name=l25 lab=gate}
C {lab_pin.sym} 320 580 0 1 {name=l26 lab=boost}
T {gate rise under 1 ns, L 0.25 for leakage} 460 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 580 0 0 {name=Mhold L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 550 0 1 {name=l27 lab=pass}
C {lab_pin.sym} 1040 580 0 0 {name=l28 lab=gate}
C {lab_pin.sym} 1080 610 0 1 {name=l29 lab=base}
C {lab_pin.sym} 1080 580 0 1 {name=l30 lab=vss}
T {keeps Mlift at Vgs = -vdd} 1220 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 580 0 0 {name=Mstart L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 550 0 1 {name=l31 lab=pass}
C {lab_pin.sym} 1800 580 0 0 {name=l32 lab=on}
C {lab_pin.sym} 1840 610 0 1 {name=l33 lab=base}
C {lab_pin.sym} 1840 580 0 1 {name=l34 lab=vss}
T {starts Mlift} 1980 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 580 0 0 {name=Mblock L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 550 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 2560 580 0 0 {name=l36 lab=on}
C {lab_pin.sym} 2600 610 0 1 {name=l37 lab=pass}
C {lab_pin.sym} 2600 580 0 1 {name=l38 lab=vdd}
T {keeps Mlift off, L 0.25 for leakage} 2740 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 820 0 0 {name=Mshield L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 790 0 1 {name=l39 lab=gate}
C {lab_pin.sym} 280 820 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 320 850 0 1 {name=l41 lab=stack}
C {lab_pin.sym} 320 820 0 1 {name=l42 lab=vss}
T {caps Mdrop's Vds at vdd - Vth} 460 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 820 0 0 {name=Mdrop L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 790 0 1 {name=l43 lab=stack}
C {lab_pin.sym} 1040 820 0 0 {name=l44 lab=onb}
C {lab_pin.sym} 1080 850 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1080 820 0 1 {name=l46 lab=vss}
T {gate fall under 1 ns} 1220 810 0 0 0.15 0.15 {}
