v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {opamp3 (typed out by cells/schgen.tcl from cells/opamp3.cir)} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} 160 -100 0 0 {name=p2 lab=vss}
C {iopin.sym} 320 -100 0 0 {name=p3 lab=inp}
C {iopin.sym} 480 -100 0 0 {name=p4 lab=inn}
C {iopin.sym} 640 -100 0 0 {name=p5 lab=out}
C {iopin.sym} 800 -100 0 0 {name=p6 lab=tail}
C {iopin.sym} 960 -100 0 0 {name=p7 lab=sink}
T {input pair} 60 10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M1 model=nfet_01v8 spiceprefix=X W=125 L=1 nf=10}
C {lab_pin.sym} 120.0 70.0 0 0 {name=l1 lab=x1}
C {lab_pin.sym} 80.0 100.0 0 0 {name=l2 lab=inn}
C {lab_pin.sym} 120.0 130.0 0 0 {name=l3 lab=tn}
C {lab_pin.sym} 120.0 100.0 0 0 {name=l4 lab=vss}
T {weak inversion at 5 uA, 0.4 mV sigma} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M2 model=nfet_01v8 spiceprefix=X W=125 L=1 nf=10}
C {lab_pin.sym} 520.0 70.0 0 0 {name=l5 lab=x2}
C {lab_pin.sym} 480.0 100.0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 520.0 130.0 0 0 {name=l7 lab=tn}
C {lab_pin.sym} 520.0 100.0 0 0 {name=l8 lab=vss}
T {matches M1} 540 140 0 0 0.2 0.2 {}
T {cascodes} 860 10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=MC1 model=nfet_01v8_lvt spiceprefix=X W=25 L=1.25 nf=5}
C {lab_pin.sym} 920.0 70.0 0 0 {name=l9 lab=d1}
C {lab_pin.sym} 880.0 100.0 0 0 {name=l10 lab=vcas}
C {lab_pin.sym} 920.0 130.0 0 0 {name=l11 lab=x1}
C {lab_pin.sym} 920.0 100.0 0 0 {name=l12 lab=vss}
T {shields the summing node from the mirror node, lvt for headroom, L for its own gain against the mirror ripple} 940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 100 0 0 {name=MC2 model=nfet_01v8_lvt spiceprefix=X W=25 L=1.25 nf=5}
C {lab_pin.sym} 1320.0 70.0 0 0 {name=l13 lab=o1}
C {lab_pin.sym} 1280.0 100.0 0 0 {name=l14 lab=vcas}
C {lab_pin.sym} 1320.0 130.0 0 0 {name=l15 lab=x2}
C {lab_pin.sym} 1320.0 100.0 0 0 {name=l16 lab=vss}
T {matches MC1, keeps both input drains balanced} 1340 140 0 0 0.2 0.2 {}
T {cascode bias} 1660 10 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=MBP model=pfet_01v8 spiceprefix=X W=0.42 L=8 nf=1}
C {lab_pin.sym} 1720.0 130.0 0 0 {name=l17 lab=vcas}
C {lab_pin.sym} 1680.0 100.0 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 1720.0 70.0 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1720.0 100.0 0 0 {name=l20 lab=vdd}
T {copy of the mirror, 30 nA on the high range} 1740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 100 0 0 {name=MB model=nfet_01v8_lvt spiceprefix=X W=0.42 L=12 nf=1}
C {lab_pin.sym} 2120.0 70.0 0 0 {name=l21 lab=vcas}
C {lab_pin.sym} 2080.0 100.0 0 0 {name=l22 lab=vcas}
C {lab_pin.sym} 2120.0 130.0 0 0 {name=l23 lab=tn}
C {lab_pin.sym} 2120.0 100.0 0 0 {name=l24 lab=vss}
T {lvt like MC1, long for the halved copy current, M1 and MC1 each about 5.5 Ut at ss_n40C_1v62} 2140 140 0 0 0.2 0.2 {}
T {cascode start} 60 270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 360 0 0 {name=MS1 model=pfet_01v8 spiceprefix=X W=0.42 L=4 nf=1}
C {lab_pin.sym} 120.0 390.0 0 0 {name=l25 lab=on}
C {lab_pin.sym} 80.0 360.0 0 0 {name=l26 lab=d1}
C {lab_pin.sym} 120.0 330.0 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 120.0 360.0 0 0 {name=l28 lab=vdd}
T {copy of the mirror, 60 nA, holds on high while the mirror runs} 140 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 360 0 0 {name=MS2 model=nfet_01v8 spiceprefix=X W=0.42 L=16 nf=1}
C {lab_pin.sym} 520.0 330.0 0 0 {name=l29 lab=on}
C {lab_pin.sym} 480.0 360.0 0 0 {name=l30 lab=tail}
C {lab_pin.sym} 520.0 390.0 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 520.0 360.0 0 0 {name=l32 lab=vss}
T {under half the copy current, pulls on low while the mirror is off} 540 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 360 0 0 {name=MS4 model=pfet_01v8 spiceprefix=X W=1 L=0.4 nf=1}
C {lab_pin.sym} 920.0 390.0 0 0 {name=l33 lab=kick}
C {lab_pin.sym} 880.0 360.0 0 0 {name=l34 lab=sink}
C {lab_pin.sym} 920.0 330.0 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 920.0 360.0 0 0 {name=l36 lab=vdd}
T {half of M9, bounds the start current well under the tail current} 940 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 360 0 0 {name=MS3 model=pfet_01v8 spiceprefix=X W=0.42 L=1 nf=1}
C {lab_pin.sym} 1320.0 390.0 0 0 {name=l37 lab=vcas}
C {lab_pin.sym} 1280.0 360.0 0 0 {name=l38 lab=on}
C {lab_pin.sym} 1320.0 330.0 0 0 {name=l39 lab=kick}
C {lab_pin.sym} 1320.0 360.0 0 0 {name=l40 lab=vdd}
T {lifts vcas from its zero-current state, idle once on is high} 1340 400 0 0 0.2 0.2 {}
T {mirror load} 1660 270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 360 0 0 {name=M3 model=pfet_01v8 spiceprefix=X W=15 L=1.7 nf=4}
C {lab_pin.sym} 1720.0 390.0 0 0 {name=l41 lab=d1}
C {lab_pin.sym} 1680.0 360.0 0 0 {name=l42 lab=d1}
C {lab_pin.sym} 1720.0 330.0 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1720.0 360.0 0 0 {name=l44 lab=vdd}
T {regular Vt for offset, same density as in opamp} 1740 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 360 0 0 {name=M4 model=pfet_01v8 spiceprefix=X W=15 L=1.7 nf=4}
C {lab_pin.sym} 2120.0 390.0 0 0 {name=l45 lab=o1}
C {lab_pin.sym} 2080.0 360.0 0 0 {name=l46 lab=d1}
C {lab_pin.sym} 2120.0 330.0 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2120.0 360.0 0 0 {name=l48 lab=vdd}
T {matches M3} 2140 400 0 0 0.2 0.2 {}
T {tail and current reference} 60 530 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 620 0 0 {name=M8 model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 120.0 590.0 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 80.0 620.0 0 0 {name=l50 lab=tail}
C {lab_pin.sym} 120.0 650.0 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 120.0 620.0 0 0 {name=l52 lab=vss}
T {takes the 1 uA tail line} 140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 620 0 0 {name=M5 model=nfet_01v8 spiceprefix=X W=20 L=2 nf=10}
C {lab_pin.sym} 520.0 590.0 0 0 {name=l53 lab=tn}
C {lab_pin.sym} 480.0 620.0 0 0 {name=l54 lab=tail}
C {lab_pin.sym} 520.0 650.0 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 520.0 620.0 0 0 {name=l56 lab=vss}
T {10 uA tail} 540 660 0 0 0.2 0.2 {}
T {second stage} 860 530 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 620 0 0 {name=M6 model=pfet_01v8 spiceprefix=X W=88 L=0.4 nf=44}
C {lab_pin.sym} 920.0 650.0 0 0 {name=l57 lab=out}
C {lab_pin.sym} 880.0 620.0 0 0 {name=l58 lab=o1}
C {lab_pin.sym} 920.0 590.0 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 920.0 620.0 0 0 {name=l60 lab=vdd}
T {gm2 for p2 at 2.5 UGB under 2.5 pF, Vsg near that of M3} 940 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 620 0 0 {name=M7 model=nfet_01v8 spiceprefix=X W=110 L=2 nf=55}
C {lab_pin.sym} 1320.0 590.0 0 0 {name=l61 lab=out}
C {lab_pin.sym} 1280.0 620.0 0 0 {name=l62 lab=tail}
C {lab_pin.sym} 1320.0 650.0 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1320.0 620.0 0 0 {name=l64 lab=vss}
T {57 uA sink} 1340 660 0 0 0.2 0.2 {}
T {nulling device and its replica} 1660 530 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 620 0 0 {name=M9 model=pfet_01v8 spiceprefix=X W=2 L=0.4 nf=1}
C {lab_pin.sym} 1720.0 650.0 0 0 {name=l65 lab=sink}
C {lab_pin.sym} 1680.0 620.0 0 0 {name=l66 lab=sink}
C {lab_pin.sym} 1720.0 590.0 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1720.0 620.0 0 0 {name=l68 lab=vdd}
T {one finger of M6, same density} 1740 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 620 0 0 {name=M11 model=pfet_01v8 spiceprefix=X W=2 L=0.4 nf=1}
C {lab_pin.sym} 2120.0 650.0 0 0 {name=l69 lab=g}
C {lab_pin.sym} 2080.0 620.0 0 0 {name=l70 lab=sink}
C {lab_pin.sym} 2120.0 590.0 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 2120.0 620.0 0 0 {name=l72 lab=vdd}
T {feeds M10} 2140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 880 0 0 {name=M10 model=nfet_01v8_lvt spiceprefix=X W=4 L=0.25 nf=1}
C {lab_pin.sym} 120.0 850.0 0 0 {name=l73 lab=g}
C {lab_pin.sym} 80.0 880.0 0 0 {name=l74 lab=g}
C {lab_pin.sym} 120.0 910.0 0 0 {name=l75 lab=sink}
C {lab_pin.sym} 120.0 880.0 0 0 {name=l76 lab=vss}
T {weak inversion replica of MZ, lvt for headroom} 140 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 880 0 0 {name=MZ model=nfet_01v8_lvt spiceprefix=X W=24 L=0.25 nf=6}
C {lab_pin.sym} 520.0 850.0 0 0 {name=l77 lab=cz}
C {lab_pin.sym} 480.0 880.0 0 0 {name=l78 lab=g}
C {lab_pin.sym} 520.0 910.0 0 0 {name=l79 lab=o1}
C {lab_pin.sym} 520.0 880.0 0 0 {name=l80 lab=vss}
T {six fingers of M10, LHP zero near p2 with the drawn wiring} 540 920 0 0 0.2 0.2 {}
T {compensation} 860 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 880 0 0 {name=CC model=cap_mim_m3_1 spiceprefix=X W=24.5 L=24.5 MF=1}
C {lab_pin.sym} 900.0 850.0 0 0 {name=l81 lab=cz}
C {lab_pin.sym} 900.0 910.0 0 0 {name=l82 lab=out}
T {1.21 pF} 940 920 0 0 0.2 0.2 {}
