v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {orcgain_swtg.sch  transmission gate to V_CMO} 0 -260 0 0 0.5 0.5 {}
T {Typed out by xschem/gen/leaves.py from its device tables.} 0 -230 0 0 0.25 0.25 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 -160 0 0 {name=p3 lab=a}
C {iopin.sym} 0 -140 0 0 {name=p4 lab=b}
C {ipin.sym} 0 -120 0 0 {name=p5 lab=on}
C {ipin.sym} 0 -100 0 0 {name=p6 lab=onb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=Mn L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l1 lab=b}
C {lab_pin.sym} 280 100 0 0 {name=l2 lab=on}
C {lab_pin.sym} 320 130 0 1 {name=l3 lab=a}
C {lab_pin.sym} 320 100 0 1 {name=l4 lab=vss}
T {with Mp, Ron 4.8 kohm at 0.8 V, ss_cold (switch bench)} 460 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 100 0 0 {name=Mp L=0.35 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 70 0 1 {name=l5 lab=a}
C {lab_pin.sym} 1040 100 0 0 {name=l6 lab=onb}
C {lab_pin.sym} 1080 130 0 1 {name=l7 lab=b}
C {lab_pin.sym} 1080 100 0 1 {name=l8 lab=vdd}
T {not LVT: held off by vdd alone, an LVT leaks 44 nA at ff, 85 C, 1.62 V} 1220 90 0 0 0.15 0.15 {}
