v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias (typed out by cells/schgen.tcl from cells/bias.cir)} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} 160 -100 0 0 {name=p2 lab=vss}
C {iopin.sym} 320 -100 0 0 {name=p3 lab=range}
C {iopin.sym} 480 -100 0 0 {name=p4 lab=range_b}
C {iopin.sym} 640 -100 0 0 {name=p5 lab=tail1}
C {iopin.sym} 800 -100 0 0 {name=p6 lab=tail2}
C {iopin.sym} 960 -100 0 0 {name=p7 lab=tail3}
C {iopin.sym} 1120 -100 0 0 {name=p8 lab=sink1}
C {iopin.sym} 1280 -100 0 0 {name=p9 lab=sink2}
C {iopin.sym} 1440 -100 0 0 {name=p10 lab=sink3}
T {core} 60 10 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MP1 model=pfet_01v8 spiceprefix=X W=8 L=2 nf=8}
C {lab_pin.sym} 120.0 130.0 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 80.0 100.0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 120.0 70.0 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120.0 100.0 0 0 {name=l4 lab=vdd}
T {eight tail units, 1 uA} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MP2 model=pfet_01v8 spiceprefix=X W=8 L=2 nf=8}
C {lab_pin.sym} 520.0 130.0 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 480.0 100.0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 520.0 70.0 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 520.0 100.0 0 0 {name=l8 lab=vdd}
T {matches MP1} 540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MN1 model=nfet_01v8 spiceprefix=X W=20 L=1 nf=4}
C {lab_pin.sym} 920.0 70.0 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 880.0 100.0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 920.0 130.0 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 920.0 100.0 0 0 {name=l12 lab=vss}
T {weak inversion at 1 uA} 940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MN2 model=nfet_01v8 spiceprefix=X W=160 L=1 nf=32}
C {lab_pin.sym} 1320.0 70.0 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 1280.0 100.0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1320.0 130.0 0 0 {name=l15 lab=nr}
C {lab_pin.sym} 1320.0 100.0 0 0 {name=l16 lab=vss}
T {K = 8 units of MN1} 1340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 100 0 0 {name=R1 model=res_high_po_0p35 spiceprefix=X L=68}
C {lab_pin.sym} 1700.0 130.0 0 0 {name=l17 lab=nr}
C {lab_pin.sym} 1700.0 70.0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1680.0 100.0 0 0 {name=l19 lab=vss}
T {n Ut ln 8 across it at 1 uA} 1740 140 0 0 0.2 0.2 {}
T {start-up} 2060 10 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 100 0 0 {name=MS1 model=pfet_01v8 spiceprefix=X W=0.42 L=1 nf=1}
C {lab_pin.sym} 2120.0 130.0 0 0 {name=l20 lab=start}
C {lab_pin.sym} 2080.0 100.0 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 2120.0 70.0 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 2120.0 100.0 0 0 {name=l23 lab=vdd}
T {conducts only while vbn is low} 2140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 360 0 0 {name=MS2 model=nfet_01v8 spiceprefix=X W=0.42 L=1 nf=1}
C {lab_pin.sym} 120.0 330.0 0 0 {name=l24 lab=start}
C {lab_pin.sym} 80.0 360.0 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 120.0 390.0 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 120.0 360.0 0 0 {name=l27 lab=vss}
T {holds start low once running} 140 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 360 0 0 {name=MS3 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1}
C {lab_pin.sym} 520.0 330.0 0 0 {name=l28 lab=kick}
C {lab_pin.sym} 480.0 360.0 0 0 {name=l29 lab=start}
C {lab_pin.sym} 520.0 390.0 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 520.0 360.0 0 0 {name=l31 lab=vss}
T {strong side of a skewed inverter} 540 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 360 0 0 {name=MS4 model=pfet_01v8 spiceprefix=X W=0.42 L=8 nf=1}
C {lab_pin.sym} 920.0 390.0 0 0 {name=l32 lab=kick}
C {lab_pin.sym} 880.0 360.0 0 0 {name=l33 lab=start}
C {lab_pin.sym} 920.0 330.0 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 920.0 360.0 0 0 {name=l35 lab=vdd}
T {weak side, idle once running} 940 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 360 0 0 {name=MS5 model=pfet_01v8 spiceprefix=X W=0.42 L=1 nf=1}
C {lab_pin.sym} 1320.0 390.0 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 1280.0 360.0 0 0 {name=l37 lab=kick}
C {lab_pin.sym} 1320.0 330.0 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1320.0 360.0 0 0 {name=l39 lab=vdd}
T {feeds MN1 until the core runs} 1340 400 0 0 0.2 0.2 {}
T {range switches} 1660 270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 360 0 0 {name=MW1 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 1720.0 330.0 0 0 {name=l40 lab=vbp}
C {lab_pin.sym} 1680.0 360.0 0 0 {name=l41 lab=range}
C {lab_pin.sym} 1720.0 390.0 0 0 {name=l42 lab=vbps}
C {lab_pin.sym} 1720.0 360.0 0 0 {name=l43 lab=vss}
T {minimum, no DC current} 1740 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 360 0 0 {name=MW2 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 2120.0 390.0 0 0 {name=l44 lab=vbp}
C {lab_pin.sym} 2080.0 360.0 0 0 {name=l45 lab=range_b}
C {lab_pin.sym} 2120.0 330.0 0 0 {name=l46 lab=vbps}
C {lab_pin.sym} 2120.0 360.0 0 0 {name=l47 lab=vdd}
T {minimum} 2140 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 620 0 0 {name=MW3 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 120.0 650.0 0 0 {name=l48 lab=vbps}
C {lab_pin.sym} 80.0 620.0 0 0 {name=l49 lab=range}
C {lab_pin.sym} 120.0 590.0 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 120.0 620.0 0 0 {name=l51 lab=vdd}
T {parks vbps at vdd} 140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 620 0 0 {name=MW4 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 520.0 590.0 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 480.0 620.0 0 0 {name=l53 lab=range}
C {lab_pin.sym} 520.0 650.0 0 0 {name=l54 lab=vbns}
C {lab_pin.sym} 520.0 620.0 0 0 {name=l55 lab=vss}
T {minimum} 540 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 620 0 0 {name=MW5 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 920.0 650.0 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 880.0 620.0 0 0 {name=l57 lab=range_b}
C {lab_pin.sym} 920.0 590.0 0 0 {name=l58 lab=vbns}
C {lab_pin.sym} 920.0 620.0 0 0 {name=l59 lab=vdd}
T {minimum} 940 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 620 0 0 {name=MW6 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 1320.0 590.0 0 0 {name=l60 lab=vbns}
C {lab_pin.sym} 1280.0 620.0 0 0 {name=l61 lab=range_b}
C {lab_pin.sym} 1320.0 650.0 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1320.0 620.0 0 0 {name=l63 lab=vss}
T {parks vbns at vss} 1340 660 0 0 0.2 0.2 {}
T {tail1} 1660 530 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 620 0 0 {name=MT10 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 1720.0 650.0 0 0 {name=l64 lab=tail1}
C {lab_pin.sym} 1680.0 620.0 0 0 {name=l65 lab=vbp}
C {lab_pin.sym} 1720.0 590.0 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1720.0 620.0 0 0 {name=l67 lab=vdd}
T {unit, always on} 1740 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 620 0 0 {name=MT11 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 2120.0 650.0 0 0 {name=l68 lab=tail1}
C {lab_pin.sym} 2080.0 620.0 0 0 {name=l69 lab=vbps}
C {lab_pin.sym} 2120.0 590.0 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 2120.0 620.0 0 0 {name=l71 lab=vdd}
T {unit, high range} 2140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 880 0 0 {name=MT12 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 120.0 910.0 0 0 {name=l72 lab=tail1}
C {lab_pin.sym} 80.0 880.0 0 0 {name=l73 lab=vbps}
C {lab_pin.sym} 120.0 850.0 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 120.0 880.0 0 0 {name=l75 lab=vdd}
T {unit, high range} 140 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 880 0 0 {name=MT13 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 520.0 910.0 0 0 {name=l76 lab=tail1}
C {lab_pin.sym} 480.0 880.0 0 0 {name=l77 lab=vbps}
C {lab_pin.sym} 520.0 850.0 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 520.0 880.0 0 0 {name=l79 lab=vdd}
T {unit, high range} 540 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 880 0 0 {name=MT14 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 920.0 910.0 0 0 {name=l80 lab=tail1}
C {lab_pin.sym} 880.0 880.0 0 0 {name=l81 lab=vbps}
C {lab_pin.sym} 920.0 850.0 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 920.0 880.0 0 0 {name=l83 lab=vdd}
T {unit, high range} 940 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 880 0 0 {name=MT15 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 1320.0 910.0 0 0 {name=l84 lab=tail1}
C {lab_pin.sym} 1280.0 880.0 0 0 {name=l85 lab=vbps}
C {lab_pin.sym} 1320.0 850.0 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 1320.0 880.0 0 0 {name=l87 lab=vdd}
T {unit, high range} 1340 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 880 0 0 {name=MT16 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 1720.0 910.0 0 0 {name=l88 lab=tail1}
C {lab_pin.sym} 1680.0 880.0 0 0 {name=l89 lab=vbps}
C {lab_pin.sym} 1720.0 850.0 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1720.0 880.0 0 0 {name=l91 lab=vdd}
T {unit, high range} 1740 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 880 0 0 {name=MT17 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 2120.0 910.0 0 0 {name=l92 lab=tail1}
C {lab_pin.sym} 2080.0 880.0 0 0 {name=l93 lab=vbps}
C {lab_pin.sym} 2120.0 850.0 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 2120.0 880.0 0 0 {name=l95 lab=vdd}
T {unit, high range} 2140 920 0 0 0.2 0.2 {}
T {sink1} 60 1050 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1140 0 0 {name=MK10 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 120.0 1110.0 0 0 {name=l96 lab=sink1}
C {lab_pin.sym} 80.0 1140.0 0 0 {name=l97 lab=vbn}
C {lab_pin.sym} 120.0 1170.0 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 120.0 1140.0 0 0 {name=l99 lab=vss}
T {unit, always on} 140 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1140 0 0 {name=MK11 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 520.0 1110.0 0 0 {name=l100 lab=sink1}
C {lab_pin.sym} 480.0 1140.0 0 0 {name=l101 lab=vbns}
C {lab_pin.sym} 520.0 1170.0 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 520.0 1140.0 0 0 {name=l103 lab=vss}
T {unit, high range} 540 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1140 0 0 {name=MK12 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 920.0 1110.0 0 0 {name=l104 lab=sink1}
C {lab_pin.sym} 880.0 1140.0 0 0 {name=l105 lab=vbns}
C {lab_pin.sym} 920.0 1170.0 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 920.0 1140.0 0 0 {name=l107 lab=vss}
T {unit, high range} 940 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1140 0 0 {name=MK13 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 1320.0 1110.0 0 0 {name=l108 lab=sink1}
C {lab_pin.sym} 1280.0 1140.0 0 0 {name=l109 lab=vbns}
C {lab_pin.sym} 1320.0 1170.0 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1320.0 1140.0 0 0 {name=l111 lab=vss}
T {unit, high range} 1340 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1140 0 0 {name=MK14 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 1720.0 1110.0 0 0 {name=l112 lab=sink1}
C {lab_pin.sym} 1680.0 1140.0 0 0 {name=l113 lab=vbns}
C {lab_pin.sym} 1720.0 1170.0 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1720.0 1140.0 0 0 {name=l115 lab=vss}
T {unit, high range} 1740 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1140 0 0 {name=MK15 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 2120.0 1110.0 0 0 {name=l116 lab=sink1}
C {lab_pin.sym} 2080.0 1140.0 0 0 {name=l117 lab=vbns}
C {lab_pin.sym} 2120.0 1170.0 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 2120.0 1140.0 0 0 {name=l119 lab=vss}
T {unit, high range} 2140 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1400 0 0 {name=MK16 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 120.0 1370.0 0 0 {name=l120 lab=sink1}
C {lab_pin.sym} 80.0 1400.0 0 0 {name=l121 lab=vbns}
C {lab_pin.sym} 120.0 1430.0 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 120.0 1400.0 0 0 {name=l123 lab=vss}
T {unit, high range} 140 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1400 0 0 {name=MK17 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 520.0 1370.0 0 0 {name=l124 lab=sink1}
C {lab_pin.sym} 480.0 1400.0 0 0 {name=l125 lab=vbns}
C {lab_pin.sym} 520.0 1430.0 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 520.0 1400.0 0 0 {name=l127 lab=vss}
T {unit, high range} 540 1440 0 0 0.2 0.2 {}
T {tail2} 860 1310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1400 0 0 {name=MT20 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 920.0 1430.0 0 0 {name=l128 lab=tail2}
C {lab_pin.sym} 880.0 1400.0 0 0 {name=l129 lab=vbp}
C {lab_pin.sym} 920.0 1370.0 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 920.0 1400.0 0 0 {name=l131 lab=vdd}
T {unit, always on} 940 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1400 0 0 {name=MT21 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 1320.0 1430.0 0 0 {name=l132 lab=tail2}
C {lab_pin.sym} 1280.0 1400.0 0 0 {name=l133 lab=vbps}
C {lab_pin.sym} 1320.0 1370.0 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 1320.0 1400.0 0 0 {name=l135 lab=vdd}
T {unit, high range} 1340 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1400 0 0 {name=MT22 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 1720.0 1430.0 0 0 {name=l136 lab=tail2}
C {lab_pin.sym} 1680.0 1400.0 0 0 {name=l137 lab=vbps}
C {lab_pin.sym} 1720.0 1370.0 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 1720.0 1400.0 0 0 {name=l139 lab=vdd}
T {unit, high range} 1740 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1400 0 0 {name=MT23 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 2120.0 1430.0 0 0 {name=l140 lab=tail2}
C {lab_pin.sym} 2080.0 1400.0 0 0 {name=l141 lab=vbps}
C {lab_pin.sym} 2120.0 1370.0 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 2120.0 1400.0 0 0 {name=l143 lab=vdd}
T {unit, high range} 2140 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1660 0 0 {name=MT24 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 120.0 1690.0 0 0 {name=l144 lab=tail2}
C {lab_pin.sym} 80.0 1660.0 0 0 {name=l145 lab=vbps}
C {lab_pin.sym} 120.0 1630.0 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 120.0 1660.0 0 0 {name=l147 lab=vdd}
T {unit, high range} 140 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1660 0 0 {name=MT25 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 520.0 1690.0 0 0 {name=l148 lab=tail2}
C {lab_pin.sym} 480.0 1660.0 0 0 {name=l149 lab=vbps}
C {lab_pin.sym} 520.0 1630.0 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 520.0 1660.0 0 0 {name=l151 lab=vdd}
T {unit, high range} 540 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1660 0 0 {name=MT26 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 920.0 1690.0 0 0 {name=l152 lab=tail2}
C {lab_pin.sym} 880.0 1660.0 0 0 {name=l153 lab=vbps}
C {lab_pin.sym} 920.0 1630.0 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 920.0 1660.0 0 0 {name=l155 lab=vdd}
T {unit, high range} 940 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1660 0 0 {name=MT27 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 1320.0 1690.0 0 0 {name=l156 lab=tail2}
C {lab_pin.sym} 1280.0 1660.0 0 0 {name=l157 lab=vbps}
C {lab_pin.sym} 1320.0 1630.0 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 1320.0 1660.0 0 0 {name=l159 lab=vdd}
T {unit, high range} 1340 1700 0 0 0.2 0.2 {}
T {sink2} 1660 1570 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1660 0 0 {name=MK20 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 1720.0 1630.0 0 0 {name=l160 lab=sink2}
C {lab_pin.sym} 1680.0 1660.0 0 0 {name=l161 lab=vbn}
C {lab_pin.sym} 1720.0 1690.0 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 1720.0 1660.0 0 0 {name=l163 lab=vss}
T {unit, always on} 1740 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1660 0 0 {name=MK21 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 2120.0 1630.0 0 0 {name=l164 lab=sink2}
C {lab_pin.sym} 2080.0 1660.0 0 0 {name=l165 lab=vbns}
C {lab_pin.sym} 2120.0 1690.0 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 2120.0 1660.0 0 0 {name=l167 lab=vss}
T {unit, high range} 2140 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1920 0 0 {name=MK22 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 120.0 1890.0 0 0 {name=l168 lab=sink2}
C {lab_pin.sym} 80.0 1920.0 0 0 {name=l169 lab=vbns}
C {lab_pin.sym} 120.0 1950.0 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 120.0 1920.0 0 0 {name=l171 lab=vss}
T {unit, high range} 140 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1920 0 0 {name=MK23 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 520.0 1890.0 0 0 {name=l172 lab=sink2}
C {lab_pin.sym} 480.0 1920.0 0 0 {name=l173 lab=vbns}
C {lab_pin.sym} 520.0 1950.0 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 520.0 1920.0 0 0 {name=l175 lab=vss}
T {unit, high range} 540 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1920 0 0 {name=MK24 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 920.0 1890.0 0 0 {name=l176 lab=sink2}
C {lab_pin.sym} 880.0 1920.0 0 0 {name=l177 lab=vbns}
C {lab_pin.sym} 920.0 1950.0 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 920.0 1920.0 0 0 {name=l179 lab=vss}
T {unit, high range} 940 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1920 0 0 {name=MK25 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 1320.0 1890.0 0 0 {name=l180 lab=sink2}
C {lab_pin.sym} 1280.0 1920.0 0 0 {name=l181 lab=vbns}
C {lab_pin.sym} 1320.0 1950.0 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 1320.0 1920.0 0 0 {name=l183 lab=vss}
T {unit, high range} 1340 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1920 0 0 {name=MK26 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 1720.0 1890.0 0 0 {name=l184 lab=sink2}
C {lab_pin.sym} 1680.0 1920.0 0 0 {name=l185 lab=vbns}
C {lab_pin.sym} 1720.0 1950.0 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 1720.0 1920.0 0 0 {name=l187 lab=vss}
T {unit, high range} 1740 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1920 0 0 {name=MK27 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 2120.0 1890.0 0 0 {name=l188 lab=sink2}
C {lab_pin.sym} 2080.0 1920.0 0 0 {name=l189 lab=vbns}
C {lab_pin.sym} 2120.0 1950.0 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 2120.0 1920.0 0 0 {name=l191 lab=vss}
T {unit, high range} 2140 1960 0 0 0.2 0.2 {}
T {tail3} 60 2090 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2180 0 0 {name=MT30 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 120.0 2210.0 0 0 {name=l192 lab=tail3}
C {lab_pin.sym} 80.0 2180.0 0 0 {name=l193 lab=vbp}
C {lab_pin.sym} 120.0 2150.0 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 120.0 2180.0 0 0 {name=l195 lab=vdd}
T {unit, always on, opamp3 scales the line inside} 140 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2180 0 0 {name=MT31 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 520.0 2210.0 0 0 {name=l196 lab=tail3}
C {lab_pin.sym} 480.0 2180.0 0 0 {name=l197 lab=vbps}
C {lab_pin.sym} 520.0 2150.0 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 520.0 2180.0 0 0 {name=l199 lab=vdd}
T {unit, high range} 540 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2180 0 0 {name=MT32 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 920.0 2210.0 0 0 {name=l200 lab=tail3}
C {lab_pin.sym} 880.0 2180.0 0 0 {name=l201 lab=vbps}
C {lab_pin.sym} 920.0 2150.0 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 920.0 2180.0 0 0 {name=l203 lab=vdd}
T {unit, high range} 940 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2180 0 0 {name=MT33 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 1320.0 2210.0 0 0 {name=l204 lab=tail3}
C {lab_pin.sym} 1280.0 2180.0 0 0 {name=l205 lab=vbps}
C {lab_pin.sym} 1320.0 2150.0 0 0 {name=l206 lab=vdd}
C {lab_pin.sym} 1320.0 2180.0 0 0 {name=l207 lab=vdd}
T {unit, high range} 1340 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2180 0 0 {name=MT34 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 1720.0 2210.0 0 0 {name=l208 lab=tail3}
C {lab_pin.sym} 1680.0 2180.0 0 0 {name=l209 lab=vbps}
C {lab_pin.sym} 1720.0 2150.0 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 1720.0 2180.0 0 0 {name=l211 lab=vdd}
T {unit, high range} 1740 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2180 0 0 {name=MT35 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 2120.0 2210.0 0 0 {name=l212 lab=tail3}
C {lab_pin.sym} 2080.0 2180.0 0 0 {name=l213 lab=vbps}
C {lab_pin.sym} 2120.0 2150.0 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 2120.0 2180.0 0 0 {name=l215 lab=vdd}
T {unit, high range} 2140 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2440 0 0 {name=MT36 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 120.0 2470.0 0 0 {name=l216 lab=tail3}
C {lab_pin.sym} 80.0 2440.0 0 0 {name=l217 lab=vbps}
C {lab_pin.sym} 120.0 2410.0 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 120.0 2440.0 0 0 {name=l219 lab=vdd}
T {unit, high range} 140 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2440 0 0 {name=MT37 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 520.0 2470.0 0 0 {name=l220 lab=tail3}
C {lab_pin.sym} 480.0 2440.0 0 0 {name=l221 lab=vbps}
C {lab_pin.sym} 520.0 2410.0 0 0 {name=l222 lab=vdd}
C {lab_pin.sym} 520.0 2440.0 0 0 {name=l223 lab=vdd}
T {unit, high range} 540 2480 0 0 0.2 0.2 {}
T {sink3} 860 2350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2440 0 0 {name=MK30 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 920.0 2410.0 0 0 {name=l224 lab=sink3}
C {lab_pin.sym} 880.0 2440.0 0 0 {name=l225 lab=vbn}
C {lab_pin.sym} 920.0 2470.0 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 920.0 2440.0 0 0 {name=l227 lab=vss}
T {unit, always on, same replica current as opamp} 940 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2440 0 0 {name=MK31 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 1320.0 2410.0 0 0 {name=l228 lab=sink3}
C {lab_pin.sym} 1280.0 2440.0 0 0 {name=l229 lab=vbns}
C {lab_pin.sym} 1320.0 2470.0 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 1320.0 2440.0 0 0 {name=l231 lab=vss}
T {unit, high range} 1340 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2440 0 0 {name=MK32 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 1720.0 2410.0 0 0 {name=l232 lab=sink3}
C {lab_pin.sym} 1680.0 2440.0 0 0 {name=l233 lab=vbns}
C {lab_pin.sym} 1720.0 2470.0 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 1720.0 2440.0 0 0 {name=l235 lab=vss}
T {unit, high range} 1740 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2440 0 0 {name=MK33 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 2120.0 2410.0 0 0 {name=l236 lab=sink3}
C {lab_pin.sym} 2080.0 2440.0 0 0 {name=l237 lab=vbns}
C {lab_pin.sym} 2120.0 2470.0 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 2120.0 2440.0 0 0 {name=l239 lab=vss}
T {unit, high range} 2140 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2700 0 0 {name=MK34 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 120.0 2670.0 0 0 {name=l240 lab=sink3}
C {lab_pin.sym} 80.0 2700.0 0 0 {name=l241 lab=vbns}
C {lab_pin.sym} 120.0 2730.0 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 120.0 2700.0 0 0 {name=l243 lab=vss}
T {unit, high range} 140 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2700 0 0 {name=MK35 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 520.0 2670.0 0 0 {name=l244 lab=sink3}
C {lab_pin.sym} 480.0 2700.0 0 0 {name=l245 lab=vbns}
C {lab_pin.sym} 520.0 2730.0 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 520.0 2700.0 0 0 {name=l247 lab=vss}
T {unit, high range} 540 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2700 0 0 {name=MK36 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 920.0 2670.0 0 0 {name=l248 lab=sink3}
C {lab_pin.sym} 880.0 2700.0 0 0 {name=l249 lab=vbns}
C {lab_pin.sym} 920.0 2730.0 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 920.0 2700.0 0 0 {name=l251 lab=vss}
T {unit, high range} 940 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2700 0 0 {name=MK37 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 1320.0 2670.0 0 0 {name=l252 lab=sink3}
C {lab_pin.sym} 1280.0 2700.0 0 0 {name=l253 lab=vbns}
C {lab_pin.sym} 1320.0 2730.0 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 1320.0 2700.0 0 0 {name=l255 lab=vss}
T {unit, high range} 1340 2740 0 0 0.2 0.2 {}
