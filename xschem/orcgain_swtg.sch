v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {orcgain_swtg.sch  transmission gate to V_CMO} 100 -220 0 0 0.6 0.6 {}
C {iopin.sym} 140 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 140 40 0 1 {name=p2 lab=vss}
C {iopin.sym} 300 300 0 1 {name=p3 lab=a}
C {iopin.sym} 1100 300 0 0 {name=p4 lab=b}
C {ipin.sym} 140 120 0 0 {name=p5 lab=on}
C {ipin.sym} 140 160 0 0 {name=p6 lab=onb}
N 300 300 560 300 {}
N 840 300 1100 300 {}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 700 500 1 1 {name=Mn L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss}
T {with Mp, Ron 4.8 kohm at 0.8 V,
ss_cold (switch bench)} 760 548 0 0 0.2 0.2 {}
N 700 520 700 560 {}
N 700 560 620 560 {}
C {lab_pin.sym} 620 560 0 0 {name=l1 lab=on}
N 560 480 670 480 {}
N 730 480 840 480 {}

C {sky130_fd_pr/pfet3_01v8.sym} 700 100 3 1 {name=Mp L=0.35 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
T {not LVT: held off by vdd alone,
an LVT leaks 44 nA at ff, 85 C,
1.62 V} 760 28 0 0 0.2 0.2 {}
N 700 80 700 40 {}
N 700 40 620 40 {}
C {lab_pin.sym} 620 40 0 0 {name=l2 lab=onb}
N 560 120 670 120 {}
N 730 120 840 120 {}
N 560 120 560 300 {}
N 560 300 560 480 {}
N 840 120 840 300 {}
N 840 300 840 480 {}
