v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {orcgain_ota.sch  folded-cascode OTA with cascode bias} 0 -360 0 0 0.5 0.5 {}
T {Typed out by xschem/gen/leaves.py from its device tables.} 0 -330 0 0 0.25 0.25 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -260 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 -240 0 0 {name=p4 lab=inn}
C {opin.sym} 0 -220 0 0 {name=p5 lab=outp}
C {opin.sym} 0 -200 0 0 {name=p6 lab=outn}
C {ipin.sym} 0 -180 0 0 {name=p7 lab=ctrl}
C {ipin.sym} 0 -160 0 0 {name=p8 lab=ibias}
C {opin.sym} 0 -140 0 0 {name=p9 lab=vbp}
C {opin.sym} 0 -120 0 0 {name=p10 lab=vbpc}
C {opin.sym} 0 -100 0 0 {name=p11 lab=vbnc}
T {Folding sources and PMOS bias} 0 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MPSP L=1 W=341.6 nf=28 mult=1 ad=49.532 as=53.07 pd=349.72 ps=374.7 nrd=0.0008489 nrs=0.0008489 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 280 100 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 320 130 0 1 {name=l3 lab=foldp}
C {lab_pin.sym} 320 100 0 1 {name=l4 lab=vdd}
T {folding source 14 x MPB, 140 uA, pfet_01v8 for its output resistance} 460 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 100 0 0 {name=MPSN L=1 W=341.6 nf=28 mult=1 ad=49.532 as=53.07 pd=349.72 ps=374.7 nrd=0.0008489 nrs=0.0008489 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 70 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 1040 100 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 1080 130 0 1 {name=l7 lab=foldn}
C {lab_pin.sym} 1080 100 0 1 {name=l8 lab=vdd}
T {Vdsat 0.13 V at ss_hot, Vds - Vdsat 31 mV at ss_cold (ota_op)} 1220 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 100 0 0 {name=MPB L=1 W=24.4 nf=2 mult=1 ad=3.538 as=7.076 pd=24.98 ps=49.96 nrd=0.01189 nrs=0.01189 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 70 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1800 100 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 1840 130 0 1 {name=l11 lab=pdiode}
C {lab_pin.sym} 1840 100 0 1 {name=l12 lab=vdd}
T {vbp diode, 1/14 of MPSP} 1980 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 100 0 0 {name=MPB2 L=1.2 W=0.75 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 70 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 2560 100 0 0 {name=l14 lab=vbpc}
C {lab_pin.sym} 2600 130 0 1 {name=l15 lab=vbnc}
C {lab_pin.sym} 2600 100 0 1 {name=l16 lab=vdd}
T {1.5 x MPBC into MNBC; on vbpc, not vbp, so vbnc needs no vbp to start} 2740 90 0 0 0.15 0.15 {}
T {PMOS cascodes} 0 260 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 340 0 0 {name=MPCP L=0.5 W=90 nf=8 mult=1 ad=13.05 as=16.3125 pd=92.32 ps=115.4 nrd=0.003222 nrs=0.003222 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 310 0 1 {name=l17 lab=foldp}
C {lab_pin.sym} 280 340 0 0 {name=l18 lab=vbpc}
C {lab_pin.sym} 320 370 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 320 340 0 1 {name=l20 lab=vdd}
T {cascode, 80 uA, Vds - Vdsat 79 mV with the output at 1.2 V, ss_hot (ota_op)} 460 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 340 0 0 {name=MPCN L=0.5 W=90 nf=8 mult=1 ad=13.05 as=16.3125 pd=92.32 ps=115.4 nrd=0.003222 nrs=0.003222 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 310 0 1 {name=l21 lab=foldn}
C {lab_pin.sym} 1040 340 0 0 {name=l22 lab=vbpc}
C {lab_pin.sym} 1080 370 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 1080 340 0 1 {name=l24 lab=vdd}
T {L = 0.5 keeps the folding-node pole far above the loop crossover} 1220 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 340 0 0 {name=MPBX L=0.5 W=11.25 nf=1 mult=1 ad=3.2625 as=3.2625 pd=23.08 ps=23.08 nrd=0.02578 nrs=0.02578 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 310 0 1 {name=l25 lab=pdiode}
C {lab_pin.sym} 1800 340 0 0 {name=l26 lab=vbpc}
C {lab_pin.sym} 1840 370 0 1 {name=l27 lab=vbp}
C {lab_pin.sym} 1840 340 0 1 {name=l28 lab=vdd}
T {cascode on MPB at the density of MPCP, so MPB sees the Vds of MPSP} 1980 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 340 0 0 {name=MPBC L=1.2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 310 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2560 340 0 0 {name=l30 lab=vbpc}
C {lab_pin.sym} 2600 370 0 1 {name=l31 lab=vbpc}
C {lab_pin.sym} 2600 340 0 1 {name=l32 lab=vdd}
T {vbpc diode, long so MPSP keeps 79 mV above Vdsat at ss_hot (ota_op)} 2740 330 0 0 0.15 0.15 {}
T {NMOS cascodes and bias branches} 0 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 580 0 0 {name=MNCP L=1 W=56 nf=8 mult=1 ad=8.12 as=10.15 pd=58.32 ps=72.9 nrd=0.005179 nrs=0.005179 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 550 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 280 580 0 0 {name=l34 lab=vbnc}
C {lab_pin.sym} 320 610 0 1 {name=l35 lab=sinkp}
C {lab_pin.sym} 320 580 0 1 {name=l36 lab=vss}
T {cascode, 80 uA, Vds - Vdsat 71 mV with the output at 0.4 V, ss_hot (ota_op)} 460 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 580 0 0 {name=MNCN L=1 W=56 nf=8 mult=1 ad=8.12 as=10.15 pd=58.32 ps=72.9 nrd=0.005179 nrs=0.005179 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 550 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 1040 580 0 0 {name=l38 lab=vbnc}
C {lab_pin.sym} 1080 610 0 1 {name=l39 lab=sinkn}
C {lab_pin.sym} 1080 580 0 1 {name=l40 lab=vss}
T {same size as the sink, replica MQ6 is 1/8 of it} 1220 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 580 0 0 {name=MB1 L=1 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 550 0 1 {name=l41 lab=mirror}
C {lab_pin.sym} 1800 580 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 1840 610 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1840 580 0 1 {name=l44 lab=vss}
T {vbp branch, same size as MR} 1980 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 580 0 0 {name=MB1C L=0.5 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2600 550 0 1 {name=l45 lab=vbp}
C {lab_pin.sym} 2560 580 0 0 {name=l46 lab=vbnc}
C {lab_pin.sym} 2600 610 0 1 {name=l47 lab=mirror}
C {lab_pin.sym} 2600 580 0 1 {name=l48 lab=vss}
T {holds MB1 near the tail's Vds at every supply, so MPSP and MT track} 2740 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 820 0 0 {name=MB2 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 790 0 1 {name=l49 lab=vbpc}
C {lab_pin.sym} 280 820 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 320 850 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 320 820 0 1 {name=l52 lab=vss}
T {vbpc branch, about 2.5 uA} 460 810 0 0 0.15 0.15 {}
T {Sinks on the common-mode control} 0 980 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1060 0 0 {name=MNSP L=1 W=56 nf=8 mult=1 ad=8.12 as=10.15 pd=58.32 ps=72.9 nrd=0.005179 nrs=0.005179 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1030 0 1 {name=l53 lab=sinkp}
C {lab_pin.sym} 280 1060 0 0 {name=l54 lab=ctrl}
C {lab_pin.sym} 320 1090 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 320 1060 0 1 {name=l56 lab=vss}
T {current sink on ctrl, 80 uA, Vdsat 0.13 V at ss_hot} 460 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1060 0 0 {name=MNSN L=1 W=56 nf=8 mult=1 ad=8.12 as=10.15 pd=58.32 ps=72.9 nrd=0.005179 nrs=0.005179 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1030 0 1 {name=l57 lab=sinkn}
C {lab_pin.sym} 1040 1060 0 0 {name=l58 lab=ctrl}
C {lab_pin.sym} 1080 1090 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1080 1060 0 1 {name=l60 lab=vss}
T {replica MQ7 is 1/8 of it, so V_bcm follows its Vgs} 1220 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1060 0 0 {name=MNBC L=1.87 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1030 0 1 {name=l61 lab=vbnc}
C {lab_pin.sym} 1800 1060 0 0 {name=l62 lab=vbnc}
C {lab_pin.sym} 1840 1090 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1840 1060 0 1 {name=l64 lab=vss}
T {vbnc diode, long so MNSP keeps 72 mV above Vdsat at ss_hot (ota_op)} 1980 1050 0 0 0.15 0.15 {}
T {Input pair, reference and tail} 0 1220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1300 0 0 {name=MIP L=0.5 W=30 nf=4 mult=1 ad=4.35 as=6.525 pd=31.16 ps=46.74 nrd=0.009667 nrs=0.009667 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l65 lab=foldn}
C {lab_pin.sym} 280 1300 0 0 {name=l66 lab=inp}
C {lab_pin.sym} 320 1330 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 320 1300 0 1 {name=l68 lab=vss}
T {input pair, moderate inversion, gm 1.06 mS at tt, 0.95 mS at ss_hot (ota_op)} 460 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 1300 0 0 {name=MIN L=0.5 W=30 nf=4 mult=1 ad=4.35 as=6.525 pd=31.16 ps=46.74 nrd=0.009667 nrs=0.009667 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 1270 0 1 {name=l69 lab=foldp}
C {lab_pin.sym} 1040 1300 0 0 {name=l70 lab=inn}
C {lab_pin.sym} 1080 1330 0 1 {name=l71 lab=tail}
C {lab_pin.sym} 1080 1300 0 1 {name=l72 lab=vss}
T {input pair, Vgs 0.67 V at ss_cold leaves the tail in saturation} 1220 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 1300 0 0 {name=MR L=1 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 1270 0 1 {name=l73 lab=ibias}
C {lab_pin.sym} 1800 1300 0 0 {name=l74 lab=ibias}
C {lab_pin.sym} 1840 1330 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1840 1300 0 1 {name=l76 lab=vss}
T {reference diode nfet_01v8_lvt W=8 L=1 on ibias, 10 uA, gate at 0.55 to 0.61 V (ota_op, four corners)} 1980 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 1300 0 0 {name=MT L=1 W=96 nf=24 mult=1 ad=13.92 as=15.08 pd=102.96 ps=111.54 nrd=0.003021 nrs=0.003021 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2600 1270 0 1 {name=l77 lab=tail}
C {lab_pin.sym} 2560 1300 0 0 {name=l78 lab=ibias}
C {lab_pin.sym} 2600 1330 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2600 1300 0 1 {name=l80 lab=vss}
T {tail 12 x MR, so each sink carries 8 x MB1 as the replica assumes} 2740 1290 0 0 0.15 0.15 {}
