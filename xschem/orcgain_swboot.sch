v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {orcgain_swboot.sch  bootstrapped switch} 100 -220 0 0 0.6 0.6 {}
T {Bootstrap} 300 -90 0 0 0.4 0.4 {}
T {Switch} 1850 -90 0 0 0.4 0.4 {}
C {iopin.sym} 100 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 100 1000 0 1 {name=p2 lab=vss}
C {iopin.sym} 1800 690 0 1 {name=p3 lab=a}
C {iopin.sym} 2400 690 0 0 {name=p4 lab=b}
C {ipin.sym} 140 300 0 0 {name=p5 lab=on}
C {ipin.sym} 140 340 0 0 {name=p6 lab=onb}
N 100 0 400 0 {}
N 400 0 1000 0 {}
N 100 1000 1000 1000 {}
N 1000 1000 1600 1000 {}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2100 480 1 0 {name=Mn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss}
T {Vgs near vdd, Ron 1.16 kohm
worst at ss_hot (switch bench)} 2180 408 0 0 0.2 0.2 {}
N 1600 420 2100 420 {}
N 2100 420 2100 460 {}
N 1960 500 2070 500 {}
N 2130 500 2240 500 {}

C {sky130_fd_pr/pfet3_01v8.sym} 2100 900 3 0 {name=Mp L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
T {helps above 1.2 V, where body effect
weakens Mn; not LVT, for leakage,
so 4 um wide} 2180 948 0 0 0.2 0.2 {}
N 2100 920 2100 960 {}
N 2100 960 2020 960 {}
C {lab_pin.sym} 2020 960 0 0 {name=l1 lab=onb}
N 1960 880 2070 880 {}
N 2130 880 2240 880 {}
N 1960 500 1960 690 {}
N 1960 690 1960 880 {}
N 2240 500 2240 690 {}
N 2240 690 2240 880 {}
N 1800 690 1960 690 {}
N 2240 690 2400 690 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 500 0 0 {name=Cboot model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {gate reaches 95% of a + vdd at
ss_cold} 1050 508 0 0 0.2 0.2 {}
N 1000 530 1000 600 {}

C {sky130_fd_pr/nfet3_01v8.sym} 980 800 0 0 {name=Mbase L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
T {recharges the capacitor in
100 ns} 1030 828 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 800 0 0 {name=l2 lab=onb}
N 1000 600 1000 770 {}
N 1000 830 1000 1000 {}

C {sky130_fd_pr/pfet3_01v8.sym} 980 120 0 0 {name=Mcharge L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=boost}
T {well on boost, L 0.25 for pA
leakage at ff, 85 C} 1030 148 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 120 0 0 {name=l3 lab=gate}
N 1000 90 1000 0 {}
N 1000 150 1000 240 {}
N 1000 240 1000 470 {}
C {lab_pin.sym} 1000 240 0 0 {name=l4 lab=boost}
N 1000 240 1600 240 {}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1280 500 0 0 {name=Mtrack L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss}
T {carries the gate charge from a} 1330 528 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 500 0 0 {name=l5 lab=gate}
N 1300 470 1300 420 {}
C {lab_pin.sym} 1300 420 0 1 {name=l6 lab=a}
N 1300 530 1300 600 {}
C {lab_pin.sym} 1300 600 0 1 {name=l7 lab=base}

C {sky130_fd_pr/pfet3_01v8.sym} 1580 300 0 0 {name=Mlift L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=boost}
T {gate rise under 1 ns, L 0.25 for
leakage} 1630 328 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 300 0 0 {name=l8 lab=pass}
N 1600 270 1600 240 {}
N 1600 330 1600 420 {}
N 1600 420 1600 530 {}
C {lab_pin.sym} 1600 420 0 0 {name=l9 lab=gate}

C {sky130_fd_pr/nfet3_01v8.sym} 720 430 0 1 {name=Mhold L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
T {keeps Mlift at Vgs = -vdd} 760 478 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 430 0 1 {name=l10 lab=gate}
N 700 300 700 400 {}
N 700 460 700 600 {}

C {sky130_fd_pr/nfet3_01v8.sym} 380 430 0 0 {name=Mstart L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
T {starts Mlift} 430 458 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 430 0 0 {name=l11 lab=on}
N 400 460 400 600 {}
N 400 600 700 600 {}
N 700 600 1000 600 {}
N 1000 600 1300 600 {}

C {sky130_fd_pr/pfet3_01v8.sym} 380 120 0 0 {name=Mblock L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
T {keeps Mlift off, L 0.25
for leakage} 430 148 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 120 0 0 {name=l12 lab=on}
N 400 90 400 0 {}
N 400 150 400 300 {}
N 400 300 400 400 {}
N 400 300 700 300 {}
C {lab_pin.sym} 700 300 0 1 {name=l13 lab=pass}

C {sky130_fd_pr/nfet3_01v8.sym} 1580 560 0 0 {name=Mshield L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
T {caps Mdrop's Vds at vdd - Vth} 1630 588 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 560 0 0 {name=l14 lab=vdd}
N 1600 590 1600 640 {}
N 1600 640 1600 690 {}
C {lab_pin.sym} 1600 640 0 1 {name=l15 lab=stack}

C {sky130_fd_pr/nfet3_01v8.sym} 1580 720 0 0 {name=Mdrop L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
T {gate fall under 1 ns} 1630 748 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 720 0 0 {name=l16 lab=onb}
N 1600 750 1600 1000 {}
