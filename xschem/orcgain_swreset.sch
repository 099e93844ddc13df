v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {orcgain_swreset.sch  reset switch, LVT transmission gate} 100 -220 0 0 0.6 0.6 {}
C {iopin.sym} 140 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 140 40 0 1 {name=p2 lab=vss}
C {iopin.sym} 300 300 0 1 {name=p3 lab=a}
C {iopin.sym} 1100 300 0 0 {name=p4 lab=b}
C {ipin.sym} 140 120 0 0 {name=p5 lab=on}
C {ipin.sym} 140 160 0 0 {name=p6 lab=onb}
N 300 300 560 300 {}
N 840 300 1100 300 {}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 700 500 1 1 {name=Mn L=0.15 W=22 nf=1 mult=1 ad=6.38 as=6.38 pd=44.58 ps=44.58 nrd=0.01318 nrs=0.01318 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss}
T {with Mp, Ron 351 ohm at 0.84 V,
ss_cold (switch bench)} 760 548 0 0 0.2 0.2 {}
N 700 520 700 560 {}
N 700 560 620 560 {}
C {lab_pin.sym} 620 560 0 0 {name=l1 lab=on}
N 560 480 670 480 {}
N 730 480 840 480 {}

C {sky130_fd_pr/pfet3_01v8_lvt.sym} 700 100 3 1 {name=Mp L=0.35 W=80 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=vdd}
T {3.6 times Mn so the two channel
charges cancel near tt} 760 28 0 0 0.2 0.2 {}
N 700 80 700 40 {}
N 700 40 620 40 {}
C {lab_pin.sym} 620 40 0 0 {name=l2 lab=onb}
N 560 120 670 120 {}
N 730 120 840 120 {}
N 560 120 560 300 {}
N 560 300 560 480 {}
N 840 120 840 300 {}
N 840 300 840 480 {}
