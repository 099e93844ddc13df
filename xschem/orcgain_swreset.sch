v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {orcgain_swreset.sch  reset switch, two LVT gates in series} 100 -220 0 0 0.6 0.6 {}
T {Open, mid rests on vcmo, so the summing node sees no capacitance to the output through the switch} 100 -160 0 0 0.3 0.3 {}
C {iopin.sym} 140 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 140 40 0 1 {name=p2 lab=vss}
C {iopin.sym} 300 300 0 1 {name=p3 lab=a}
C {iopin.sym} 2100 300 0 0 {name=p4 lab=b}
C {ipin.sym} 140 120 0 0 {name=p5 lab=on}
C {ipin.sym} 140 160 0 0 {name=p6 lab=onb}
C {iopin.sym} 1200 900 0 0 {name=p7 lab=vcmo}
N 300 300 560 300 {}
N 840 300 1200 300 {}
N 1200 300 1560 300 {}
N 1840 300 2100 300 {}
C {lab_pin.sym} 1200 300 0 0 {name=l9 lab=mid}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 700 500 1 1 {name=Mn1 L=0.15 W=36 nf=6 mult=1 ad=6.96 as=5.22 pd=50.32 ps=37.74 nrd=0.008056 nrs=0.008056 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss}
T {six 6 um units; with Mp1 and the second
gate in series, Ron 457 ohm at worst over
0.76 to 0.84 V, ss_cold (switch bench)} 760 548 0 0 0.2 0.2 {}
N 700 520 700 560 {}
N 700 560 620 560 {}
C {lab_pin.sym} 620 560 0 0 {name=l1 lab=on}
N 560 480 670 480 {}
N 730 480 840 480 {}

C {sky130_fd_pr/pfet3_01v8_lvt.sym} 700 100 3 1 {name=Mp1 L=0.35 W=128 nf=16 mult=1 ad=20.88 as=18.56 pd=149.22 ps=132.64 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=vdd}
T {3.6 times Mn1 so the two channel
charges cancel near tt; a on the
8 inner stripes of 17} 760 28 0 0 0.2 0.2 {}
N 700 80 700 40 {}
N 700 40 620 40 {}
C {lab_pin.sym} 620 40 0 0 {name=l2 lab=onb}
N 560 120 670 120 {}
N 730 120 840 120 {}
N 560 120 560 300 {}
N 560 300 560 480 {}
N 840 120 840 300 {}
N 840 300 840 480 {}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1700 500 1 1 {name=Mn2 L=0.15 W=36 nf=6 mult=1 ad=5.22 as=6.96 pd=37.74 ps=50.32 nrd=0.008056 nrs=0.008056 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss}
T {as Mn1} 1760 548 0 0 0.2 0.2 {}
N 1700 520 1700 560 {}
N 1700 560 1620 560 {}
C {lab_pin.sym} 1620 560 0 0 {name=l3 lab=on}
N 1560 480 1670 480 {}
N 1730 480 1840 480 {}

C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1700 100 3 1 {name=Mp2 L=0.35 W=128 nf=16 mult=1 ad=18.56 as=20.88 pd=132.64 ps=149.22 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=vdd}
T {as Mp1, b on the inner stripes} 1760 28 0 0 0.2 0.2 {}
N 1700 80 1700 40 {}
N 1700 40 1620 40 {}
C {lab_pin.sym} 1620 40 0 0 {name=l4 lab=onb}
N 1560 120 1670 120 {}
N 1730 120 1840 120 {}
N 1560 120 1560 300 {}
N 1560 300 1560 480 {}
N 1840 120 1840 300 {}
N 1840 300 1840 480 {}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1180 700 0 0 {name=Mn3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss}
T {ties mid to vcmo while open; its
charge lands on mid, never on a} 1230 728 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 700 0 0 {name=l5 lab=onb}
N 1200 300 1200 670 {}
N 1200 730 1200 900 {}
