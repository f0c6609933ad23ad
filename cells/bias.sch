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
T {tail1} 1660 270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 360 0 0 {name=MT10 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 1720.0 390.0 0 0 {name=l40 lab=tail1}
C {lab_pin.sym} 1680.0 360.0 0 0 {name=l41 lab=vbp}
C {lab_pin.sym} 1720.0 330.0 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1720.0 360.0 0 0 {name=l43 lab=vdd}
T {unit, always on} 1740 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 360 0 0 {name=MT11 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 2120.0 390.0 0 0 {name=l44 lab=tail1_high}
C {lab_pin.sym} 2080.0 360.0 0 0 {name=l45 lab=vbp}
C {lab_pin.sym} 2120.0 330.0 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 2120.0 360.0 0 0 {name=l47 lab=vdd}
T {unit, high range} 2140 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 620 0 0 {name=MT12 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 120.0 650.0 0 0 {name=l48 lab=tail1_high}
C {lab_pin.sym} 80.0 620.0 0 0 {name=l49 lab=vbp}
C {lab_pin.sym} 120.0 590.0 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 120.0 620.0 0 0 {name=l51 lab=vdd}
T {unit, high range} 140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 620 0 0 {name=MT13 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 520.0 650.0 0 0 {name=l52 lab=tail1_high}
C {lab_pin.sym} 480.0 620.0 0 0 {name=l53 lab=vbp}
C {lab_pin.sym} 520.0 590.0 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 520.0 620.0 0 0 {name=l55 lab=vdd}
T {unit, high range} 540 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 620 0 0 {name=MT14 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 920.0 650.0 0 0 {name=l56 lab=tail1_high}
C {lab_pin.sym} 880.0 620.0 0 0 {name=l57 lab=vbp}
C {lab_pin.sym} 920.0 590.0 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 920.0 620.0 0 0 {name=l59 lab=vdd}
T {unit, high range} 940 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 620 0 0 {name=MT15 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 1320.0 650.0 0 0 {name=l60 lab=tail1_high}
C {lab_pin.sym} 1280.0 620.0 0 0 {name=l61 lab=vbp}
C {lab_pin.sym} 1320.0 590.0 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1320.0 620.0 0 0 {name=l63 lab=vdd}
T {unit, high range} 1340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 620 0 0 {name=MT16 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 1720.0 650.0 0 0 {name=l64 lab=tail1_high}
C {lab_pin.sym} 1680.0 620.0 0 0 {name=l65 lab=vbp}
C {lab_pin.sym} 1720.0 590.0 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1720.0 620.0 0 0 {name=l67 lab=vdd}
T {unit, high range} 1740 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 620 0 0 {name=MT17 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 2120.0 650.0 0 0 {name=l68 lab=tail1_high}
C {lab_pin.sym} 2080.0 620.0 0 0 {name=l69 lab=vbp}
C {lab_pin.sym} 2120.0 590.0 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 2120.0 620.0 0 0 {name=l71 lab=vdd}
T {unit, high range} 2140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 880 0 0 {name=MW11 model=nfet_01v8_lvt spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 120.0 850.0 0 0 {name=l72 lab=tail1_high}
C {lab_pin.sym} 80.0 880.0 0 0 {name=l73 lab=range}
C {lab_pin.sym} 120.0 910.0 0 0 {name=l74 lab=tail1}
C {lab_pin.sym} 120.0 880.0 0 0 {name=l75 lab=vss}
T {line on range 1, lvt for a 0.7 V line at ss} 140 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 880 0 0 {name=MW12 model=nfet_01v8_lvt spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 520.0 850.0 0 0 {name=l76 lab=tail1_high}
C {lab_pin.sym} 480.0 880.0 0 0 {name=l77 lab=range_b}
C {lab_pin.sym} 520.0 910.0 0 0 {name=l78 lab=tail1_dump}
C {lab_pin.sym} 520.0 880.0 0 0 {name=l79 lab=vss}
T {dump on range 0} 540 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 880 0 0 {name=MD11 model=nfet_01v8 spiceprefix=X W=1.75 L=2 nf=1}
C {lab_pin.sym} 920.0 850.0 0 0 {name=l80 lab=tail1_dump}
C {lab_pin.sym} 880.0 880.0 0 0 {name=l81 lab=tail1_dump}
C {lab_pin.sym} 920.0 910.0 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 920.0 880.0 0 0 {name=l83 lab=vss}
T {7/8 of the op-amp's M8, at the line's range 1 voltage} 940 920 0 0 0.2 0.2 {}
T {sink1} 1260 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 880 0 0 {name=MK10 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 1320.0 850.0 0 0 {name=l84 lab=sink1}
C {lab_pin.sym} 1280.0 880.0 0 0 {name=l85 lab=vbn}
C {lab_pin.sym} 1320.0 910.0 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1320.0 880.0 0 0 {name=l87 lab=vss}
T {unit, always on} 1340 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 880 0 0 {name=MK11 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 1720.0 850.0 0 0 {name=l88 lab=sink1_high}
C {lab_pin.sym} 1680.0 880.0 0 0 {name=l89 lab=vbn}
C {lab_pin.sym} 1720.0 910.0 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1720.0 880.0 0 0 {name=l91 lab=vss}
T {unit, high range} 1740 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 880 0 0 {name=MK12 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 2120.0 850.0 0 0 {name=l92 lab=sink1_high}
C {lab_pin.sym} 2080.0 880.0 0 0 {name=l93 lab=vbn}
C {lab_pin.sym} 2120.0 910.0 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2120.0 880.0 0 0 {name=l95 lab=vss}
T {unit, high range} 2140 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1140 0 0 {name=MK13 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 120.0 1110.0 0 0 {name=l96 lab=sink1_high}
C {lab_pin.sym} 80.0 1140.0 0 0 {name=l97 lab=vbn}
C {lab_pin.sym} 120.0 1170.0 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 120.0 1140.0 0 0 {name=l99 lab=vss}
T {unit, high range} 140 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1140 0 0 {name=MK14 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 520.0 1110.0 0 0 {name=l100 lab=sink1_high}
C {lab_pin.sym} 480.0 1140.0 0 0 {name=l101 lab=vbn}
C {lab_pin.sym} 520.0 1170.0 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 520.0 1140.0 0 0 {name=l103 lab=vss}
T {unit, high range} 540 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1140 0 0 {name=MK15 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 920.0 1110.0 0 0 {name=l104 lab=sink1_high}
C {lab_pin.sym} 880.0 1140.0 0 0 {name=l105 lab=vbn}
C {lab_pin.sym} 920.0 1170.0 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 920.0 1140.0 0 0 {name=l107 lab=vss}
T {unit, high range} 940 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1140 0 0 {name=MK16 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 1320.0 1110.0 0 0 {name=l108 lab=sink1_high}
C {lab_pin.sym} 1280.0 1140.0 0 0 {name=l109 lab=vbn}
C {lab_pin.sym} 1320.0 1170.0 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1320.0 1140.0 0 0 {name=l111 lab=vss}
T {unit, high range} 1340 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1140 0 0 {name=MK17 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 1720.0 1110.0 0 0 {name=l112 lab=sink1_high}
C {lab_pin.sym} 1680.0 1140.0 0 0 {name=l113 lab=vbn}
C {lab_pin.sym} 1720.0 1170.0 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1720.0 1140.0 0 0 {name=l115 lab=vss}
T {unit, high range} 1740 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1140 0 0 {name=MW13 model=nfet_01v8_lvt spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 2120.0 1110.0 0 0 {name=l116 lab=sink1_high}
C {lab_pin.sym} 2080.0 1140.0 0 0 {name=l117 lab=range}
C {lab_pin.sym} 2120.0 1170.0 0 0 {name=l118 lab=sink1}
C {lab_pin.sym} 2120.0 1140.0 0 0 {name=l119 lab=vss}
T {line on range 1, conducts at ss} 2140 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1400 0 0 {name=MW14 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 120.0 1430.0 0 0 {name=l120 lab=sink1_high}
C {lab_pin.sym} 80.0 1400.0 0 0 {name=l121 lab=range_b}
C {lab_pin.sym} 120.0 1370.0 0 0 {name=l122 lab=sink1}
C {lab_pin.sym} 120.0 1400.0 0 0 {name=l123 lab=vdd}
T {line on range 1, conducts at ff} 140 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1400 0 0 {name=MW15 model=nfet_01v8_lvt spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 520.0 1370.0 0 0 {name=l124 lab=sink1_high}
C {lab_pin.sym} 480.0 1400.0 0 0 {name=l125 lab=range_b}
C {lab_pin.sym} 520.0 1430.0 0 0 {name=l126 lab=sink1_dump}
C {lab_pin.sym} 520.0 1400.0 0 0 {name=l127 lab=vss}
T {dump on range 0, conducts at ss} 540 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1400 0 0 {name=MW16 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 920.0 1430.0 0 0 {name=l128 lab=sink1_high}
C {lab_pin.sym} 880.0 1400.0 0 0 {name=l129 lab=range}
C {lab_pin.sym} 920.0 1370.0 0 0 {name=l130 lab=sink1_dump}
C {lab_pin.sym} 920.0 1400.0 0 0 {name=l131 lab=vdd}
T {dump on range 0, conducts at ff} 940 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1400 0 0 {name=MD12 model=pfet_01v8 spiceprefix=X W=3.5 L=0.5 nf=1}
C {lab_pin.sym} 1320.0 1430.0 0 0 {name=l132 lab=sink1_dump}
C {lab_pin.sym} 1280.0 1400.0 0 0 {name=l133 lab=sink1_dump}
C {lab_pin.sym} 1320.0 1370.0 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 1320.0 1400.0 0 0 {name=l135 lab=vdd}
T {7/8 of M9 and M11, at the line's range 1 voltage} 1340 1440 0 0 0.2 0.2 {}
T {tail2} 1660 1310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1400 0 0 {name=MT20 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 1720.0 1430.0 0 0 {name=l136 lab=tail2}
C {lab_pin.sym} 1680.0 1400.0 0 0 {name=l137 lab=vbp}
C {lab_pin.sym} 1720.0 1370.0 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 1720.0 1400.0 0 0 {name=l139 lab=vdd}
T {unit, always on} 1740 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1400 0 0 {name=MT21 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 2120.0 1430.0 0 0 {name=l140 lab=tail2_high}
C {lab_pin.sym} 2080.0 1400.0 0 0 {name=l141 lab=vbp}
C {lab_pin.sym} 2120.0 1370.0 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 2120.0 1400.0 0 0 {name=l143 lab=vdd}
T {unit, high range} 2140 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1660 0 0 {name=MT22 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 120.0 1690.0 0 0 {name=l144 lab=tail2_high}
C {lab_pin.sym} 80.0 1660.0 0 0 {name=l145 lab=vbp}
C {lab_pin.sym} 120.0 1630.0 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 120.0 1660.0 0 0 {name=l147 lab=vdd}
T {unit, high range} 140 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1660 0 0 {name=MT23 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 520.0 1690.0 0 0 {name=l148 lab=tail2_high}
C {lab_pin.sym} 480.0 1660.0 0 0 {name=l149 lab=vbp}
C {lab_pin.sym} 520.0 1630.0 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 520.0 1660.0 0 0 {name=l151 lab=vdd}
T {unit, high range} 540 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1660 0 0 {name=MT24 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 920.0 1690.0 0 0 {name=l152 lab=tail2_high}
C {lab_pin.sym} 880.0 1660.0 0 0 {name=l153 lab=vbp}
C {lab_pin.sym} 920.0 1630.0 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 920.0 1660.0 0 0 {name=l155 lab=vdd}
T {unit, high range} 940 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1660 0 0 {name=MT25 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 1320.0 1690.0 0 0 {name=l156 lab=tail2_high}
C {lab_pin.sym} 1280.0 1660.0 0 0 {name=l157 lab=vbp}
C {lab_pin.sym} 1320.0 1630.0 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 1320.0 1660.0 0 0 {name=l159 lab=vdd}
T {unit, high range} 1340 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1660 0 0 {name=MT26 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 1720.0 1690.0 0 0 {name=l160 lab=tail2_high}
C {lab_pin.sym} 1680.0 1660.0 0 0 {name=l161 lab=vbp}
C {lab_pin.sym} 1720.0 1630.0 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 1720.0 1660.0 0 0 {name=l163 lab=vdd}
T {unit, high range} 1740 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1660 0 0 {name=MT27 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 2120.0 1690.0 0 0 {name=l164 lab=tail2_high}
C {lab_pin.sym} 2080.0 1660.0 0 0 {name=l165 lab=vbp}
C {lab_pin.sym} 2120.0 1630.0 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 2120.0 1660.0 0 0 {name=l167 lab=vdd}
T {unit, high range} 2140 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1920 0 0 {name=MW21 model=nfet_01v8_lvt spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 120.0 1890.0 0 0 {name=l168 lab=tail2_high}
C {lab_pin.sym} 80.0 1920.0 0 0 {name=l169 lab=range}
C {lab_pin.sym} 120.0 1950.0 0 0 {name=l170 lab=tail2}
C {lab_pin.sym} 120.0 1920.0 0 0 {name=l171 lab=vss}
T {line on range 1, lvt for a 0.7 V line at ss} 140 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1920 0 0 {name=MW22 model=nfet_01v8_lvt spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 520.0 1890.0 0 0 {name=l172 lab=tail2_high}
C {lab_pin.sym} 480.0 1920.0 0 0 {name=l173 lab=range_b}
C {lab_pin.sym} 520.0 1950.0 0 0 {name=l174 lab=tail2_dump}
C {lab_pin.sym} 520.0 1920.0 0 0 {name=l175 lab=vss}
T {dump on range 0} 540 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1920 0 0 {name=MD21 model=nfet_01v8 spiceprefix=X W=1.75 L=2 nf=1}
C {lab_pin.sym} 920.0 1890.0 0 0 {name=l176 lab=tail2_dump}
C {lab_pin.sym} 880.0 1920.0 0 0 {name=l177 lab=tail2_dump}
C {lab_pin.sym} 920.0 1950.0 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 920.0 1920.0 0 0 {name=l179 lab=vss}
T {7/8 of the op-amp's M8, at the line's range 1 voltage} 940 1960 0 0 0.2 0.2 {}
T {sink2} 1260 1830 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1920 0 0 {name=MK20 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 1320.0 1890.0 0 0 {name=l180 lab=sink2}
C {lab_pin.sym} 1280.0 1920.0 0 0 {name=l181 lab=vbn}
C {lab_pin.sym} 1320.0 1950.0 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 1320.0 1920.0 0 0 {name=l183 lab=vss}
T {unit, always on} 1340 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1920 0 0 {name=MK21 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 1720.0 1890.0 0 0 {name=l184 lab=sink2_high}
C {lab_pin.sym} 1680.0 1920.0 0 0 {name=l185 lab=vbn}
C {lab_pin.sym} 1720.0 1950.0 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 1720.0 1920.0 0 0 {name=l187 lab=vss}
T {unit, high range} 1740 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1920 0 0 {name=MK22 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 2120.0 1890.0 0 0 {name=l188 lab=sink2_high}
C {lab_pin.sym} 2080.0 1920.0 0 0 {name=l189 lab=vbn}
C {lab_pin.sym} 2120.0 1950.0 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 2120.0 1920.0 0 0 {name=l191 lab=vss}
T {unit, high range} 2140 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2180 0 0 {name=MK23 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 120.0 2150.0 0 0 {name=l192 lab=sink2_high}
C {lab_pin.sym} 80.0 2180.0 0 0 {name=l193 lab=vbn}
C {lab_pin.sym} 120.0 2210.0 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 120.0 2180.0 0 0 {name=l195 lab=vss}
T {unit, high range} 140 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2180 0 0 {name=MK24 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 520.0 2150.0 0 0 {name=l196 lab=sink2_high}
C {lab_pin.sym} 480.0 2180.0 0 0 {name=l197 lab=vbn}
C {lab_pin.sym} 520.0 2210.0 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 520.0 2180.0 0 0 {name=l199 lab=vss}
T {unit, high range} 540 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2180 0 0 {name=MK25 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 920.0 2150.0 0 0 {name=l200 lab=sink2_high}
C {lab_pin.sym} 880.0 2180.0 0 0 {name=l201 lab=vbn}
C {lab_pin.sym} 920.0 2210.0 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 920.0 2180.0 0 0 {name=l203 lab=vss}
T {unit, high range} 940 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2180 0 0 {name=MK26 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 1320.0 2150.0 0 0 {name=l204 lab=sink2_high}
C {lab_pin.sym} 1280.0 2180.0 0 0 {name=l205 lab=vbn}
C {lab_pin.sym} 1320.0 2210.0 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 1320.0 2180.0 0 0 {name=l207 lab=vss}
T {unit, high range} 1340 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2180 0 0 {name=MK27 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 1720.0 2150.0 0 0 {name=l208 lab=sink2_high}
C {lab_pin.sym} 1680.0 2180.0 0 0 {name=l209 lab=vbn}
C {lab_pin.sym} 1720.0 2210.0 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 1720.0 2180.0 0 0 {name=l211 lab=vss}
T {unit, high range} 1740 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 2180 0 0 {name=MW23 model=nfet_01v8_lvt spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 2120.0 2150.0 0 0 {name=l212 lab=sink2_high}
C {lab_pin.sym} 2080.0 2180.0 0 0 {name=l213 lab=range}
C {lab_pin.sym} 2120.0 2210.0 0 0 {name=l214 lab=sink2}
C {lab_pin.sym} 2120.0 2180.0 0 0 {name=l215 lab=vss}
T {line on range 1, conducts at ss} 2140 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2440 0 0 {name=MW24 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 120.0 2470.0 0 0 {name=l216 lab=sink2_high}
C {lab_pin.sym} 80.0 2440.0 0 0 {name=l217 lab=range_b}
C {lab_pin.sym} 120.0 2410.0 0 0 {name=l218 lab=sink2}
C {lab_pin.sym} 120.0 2440.0 0 0 {name=l219 lab=vdd}
T {line on range 1, conducts at ff} 140 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 2440 0 0 {name=MW25 model=nfet_01v8_lvt spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 520.0 2410.0 0 0 {name=l220 lab=sink2_high}
C {lab_pin.sym} 480.0 2440.0 0 0 {name=l221 lab=range_b}
C {lab_pin.sym} 520.0 2470.0 0 0 {name=l222 lab=sink2_dump}
C {lab_pin.sym} 520.0 2440.0 0 0 {name=l223 lab=vss}
T {dump on range 0, conducts at ss} 540 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2440 0 0 {name=MW26 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 920.0 2470.0 0 0 {name=l224 lab=sink2_high}
C {lab_pin.sym} 880.0 2440.0 0 0 {name=l225 lab=range}
C {lab_pin.sym} 920.0 2410.0 0 0 {name=l226 lab=sink2_dump}
C {lab_pin.sym} 920.0 2440.0 0 0 {name=l227 lab=vdd}
T {dump on range 0, conducts at ff} 940 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2440 0 0 {name=MD22 model=pfet_01v8 spiceprefix=X W=3.5 L=0.5 nf=1}
C {lab_pin.sym} 1320.0 2470.0 0 0 {name=l228 lab=sink2_dump}
C {lab_pin.sym} 1280.0 2440.0 0 0 {name=l229 lab=sink2_dump}
C {lab_pin.sym} 1320.0 2410.0 0 0 {name=l230 lab=vdd}
C {lab_pin.sym} 1320.0 2440.0 0 0 {name=l231 lab=vdd}
T {7/8 of M9 and M11, at the line's range 1 voltage} 1340 2480 0 0 0.2 0.2 {}
T {tail3} 1660 2350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2440 0 0 {name=MT30 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 1720.0 2470.0 0 0 {name=l232 lab=tail3}
C {lab_pin.sym} 1680.0 2440.0 0 0 {name=l233 lab=vbp}
C {lab_pin.sym} 1720.0 2410.0 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 1720.0 2440.0 0 0 {name=l235 lab=vdd}
T {unit, always on, opamp3 scales the line inside} 1740 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2440 0 0 {name=MT31 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 2120.0 2470.0 0 0 {name=l236 lab=tail3_high}
C {lab_pin.sym} 2080.0 2440.0 0 0 {name=l237 lab=vbp}
C {lab_pin.sym} 2120.0 2410.0 0 0 {name=l238 lab=vdd}
C {lab_pin.sym} 2120.0 2440.0 0 0 {name=l239 lab=vdd}
T {unit, high range} 2140 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2700 0 0 {name=MT32 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 120.0 2730.0 0 0 {name=l240 lab=tail3_high}
C {lab_pin.sym} 80.0 2700.0 0 0 {name=l241 lab=vbp}
C {lab_pin.sym} 120.0 2670.0 0 0 {name=l242 lab=vdd}
C {lab_pin.sym} 120.0 2700.0 0 0 {name=l243 lab=vdd}
T {unit, high range} 140 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2700 0 0 {name=MT33 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 520.0 2730.0 0 0 {name=l244 lab=tail3_high}
C {lab_pin.sym} 480.0 2700.0 0 0 {name=l245 lab=vbp}
C {lab_pin.sym} 520.0 2670.0 0 0 {name=l246 lab=vdd}
C {lab_pin.sym} 520.0 2700.0 0 0 {name=l247 lab=vdd}
T {unit, high range} 540 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2700 0 0 {name=MT34 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 920.0 2730.0 0 0 {name=l248 lab=tail3_high}
C {lab_pin.sym} 880.0 2700.0 0 0 {name=l249 lab=vbp}
C {lab_pin.sym} 920.0 2670.0 0 0 {name=l250 lab=vdd}
C {lab_pin.sym} 920.0 2700.0 0 0 {name=l251 lab=vdd}
T {unit, high range} 940 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2700 0 0 {name=MT35 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 1320.0 2730.0 0 0 {name=l252 lab=tail3_high}
C {lab_pin.sym} 1280.0 2700.0 0 0 {name=l253 lab=vbp}
C {lab_pin.sym} 1320.0 2670.0 0 0 {name=l254 lab=vdd}
C {lab_pin.sym} 1320.0 2700.0 0 0 {name=l255 lab=vdd}
T {unit, high range} 1340 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2700 0 0 {name=MT36 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 1720.0 2730.0 0 0 {name=l256 lab=tail3_high}
C {lab_pin.sym} 1680.0 2700.0 0 0 {name=l257 lab=vbp}
C {lab_pin.sym} 1720.0 2670.0 0 0 {name=l258 lab=vdd}
C {lab_pin.sym} 1720.0 2700.0 0 0 {name=l259 lab=vdd}
T {unit, high range} 1740 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2700 0 0 {name=MT37 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 2120.0 2730.0 0 0 {name=l260 lab=tail3_high}
C {lab_pin.sym} 2080.0 2700.0 0 0 {name=l261 lab=vbp}
C {lab_pin.sym} 2120.0 2670.0 0 0 {name=l262 lab=vdd}
C {lab_pin.sym} 2120.0 2700.0 0 0 {name=l263 lab=vdd}
T {unit, high range} 2140 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2960 0 0 {name=MW31 model=nfet_01v8_lvt spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 120.0 2930.0 0 0 {name=l264 lab=tail3_high}
C {lab_pin.sym} 80.0 2960.0 0 0 {name=l265 lab=range}
C {lab_pin.sym} 120.0 2990.0 0 0 {name=l266 lab=tail3}
C {lab_pin.sym} 120.0 2960.0 0 0 {name=l267 lab=vss}
T {line on range 1, lvt for a 0.7 V line at ss} 140 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 2960 0 0 {name=MW32 model=nfet_01v8_lvt spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 520.0 2930.0 0 0 {name=l268 lab=tail3_high}
C {lab_pin.sym} 480.0 2960.0 0 0 {name=l269 lab=range_b}
C {lab_pin.sym} 520.0 2990.0 0 0 {name=l270 lab=tail3_dump}
C {lab_pin.sym} 520.0 2960.0 0 0 {name=l271 lab=vss}
T {dump on range 0} 540 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2960 0 0 {name=MD31 model=nfet_01v8 spiceprefix=X W=1.75 L=2 nf=1}
C {lab_pin.sym} 920.0 2930.0 0 0 {name=l272 lab=tail3_dump}
C {lab_pin.sym} 880.0 2960.0 0 0 {name=l273 lab=tail3_dump}
C {lab_pin.sym} 920.0 2990.0 0 0 {name=l274 lab=vss}
C {lab_pin.sym} 920.0 2960.0 0 0 {name=l275 lab=vss}
T {7/8 of the op-amp's M8, at the line's range 1 voltage} 940 3000 0 0 0.2 0.2 {}
T {sink3} 1260 2870 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2960 0 0 {name=MK30 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 1320.0 2930.0 0 0 {name=l276 lab=sink3}
C {lab_pin.sym} 1280.0 2960.0 0 0 {name=l277 lab=vbn}
C {lab_pin.sym} 1320.0 2990.0 0 0 {name=l278 lab=vss}
C {lab_pin.sym} 1320.0 2960.0 0 0 {name=l279 lab=vss}
T {unit, always on, same replica current as opamp} 1340 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2960 0 0 {name=MK31 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 1720.0 2930.0 0 0 {name=l280 lab=sink3_high}
C {lab_pin.sym} 1680.0 2960.0 0 0 {name=l281 lab=vbn}
C {lab_pin.sym} 1720.0 2990.0 0 0 {name=l282 lab=vss}
C {lab_pin.sym} 1720.0 2960.0 0 0 {name=l283 lab=vss}
T {unit, high range} 1740 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2960 0 0 {name=MK32 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 2120.0 2930.0 0 0 {name=l284 lab=sink3_high}
C {lab_pin.sym} 2080.0 2960.0 0 0 {name=l285 lab=vbn}
C {lab_pin.sym} 2120.0 2990.0 0 0 {name=l286 lab=vss}
C {lab_pin.sym} 2120.0 2960.0 0 0 {name=l287 lab=vss}
T {unit, high range} 2140 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3220 0 0 {name=MK33 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 120.0 3190.0 0 0 {name=l288 lab=sink3_high}
C {lab_pin.sym} 80.0 3220.0 0 0 {name=l289 lab=vbn}
C {lab_pin.sym} 120.0 3250.0 0 0 {name=l290 lab=vss}
C {lab_pin.sym} 120.0 3220.0 0 0 {name=l291 lab=vss}
T {unit, high range} 140 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 3220 0 0 {name=MK34 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 520.0 3190.0 0 0 {name=l292 lab=sink3_high}
C {lab_pin.sym} 480.0 3220.0 0 0 {name=l293 lab=vbn}
C {lab_pin.sym} 520.0 3250.0 0 0 {name=l294 lab=vss}
C {lab_pin.sym} 520.0 3220.0 0 0 {name=l295 lab=vss}
T {unit, high range} 540 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3220 0 0 {name=MK35 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 920.0 3190.0 0 0 {name=l296 lab=sink3_high}
C {lab_pin.sym} 880.0 3220.0 0 0 {name=l297 lab=vbn}
C {lab_pin.sym} 920.0 3250.0 0 0 {name=l298 lab=vss}
C {lab_pin.sym} 920.0 3220.0 0 0 {name=l299 lab=vss}
T {unit, high range} 940 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 3220 0 0 {name=MK36 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 1320.0 3190.0 0 0 {name=l300 lab=sink3_high}
C {lab_pin.sym} 1280.0 3220.0 0 0 {name=l301 lab=vbn}
C {lab_pin.sym} 1320.0 3250.0 0 0 {name=l302 lab=vss}
C {lab_pin.sym} 1320.0 3220.0 0 0 {name=l303 lab=vss}
T {unit, high range} 1340 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 3220 0 0 {name=MK37 model=nfet_01v8 spiceprefix=X W=6 L=1 nf=1}
C {lab_pin.sym} 1720.0 3190.0 0 0 {name=l304 lab=sink3_high}
C {lab_pin.sym} 1680.0 3220.0 0 0 {name=l305 lab=vbn}
C {lab_pin.sym} 1720.0 3250.0 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 1720.0 3220.0 0 0 {name=l307 lab=vss}
T {unit, high range} 1740 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 3220 0 0 {name=MW33 model=nfet_01v8_lvt spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 2120.0 3190.0 0 0 {name=l308 lab=sink3_high}
C {lab_pin.sym} 2080.0 3220.0 0 0 {name=l309 lab=range}
C {lab_pin.sym} 2120.0 3250.0 0 0 {name=l310 lab=sink3}
C {lab_pin.sym} 2120.0 3220.0 0 0 {name=l311 lab=vss}
T {line on range 1, conducts at ss} 2140 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3480 0 0 {name=MW34 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 120.0 3510.0 0 0 {name=l312 lab=sink3_high}
C {lab_pin.sym} 80.0 3480.0 0 0 {name=l313 lab=range_b}
C {lab_pin.sym} 120.0 3450.0 0 0 {name=l314 lab=sink3}
C {lab_pin.sym} 120.0 3480.0 0 0 {name=l315 lab=vdd}
T {line on range 1, conducts at ff} 140 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 3480 0 0 {name=MW35 model=nfet_01v8_lvt spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 520.0 3450.0 0 0 {name=l316 lab=sink3_high}
C {lab_pin.sym} 480.0 3480.0 0 0 {name=l317 lab=range_b}
C {lab_pin.sym} 520.0 3510.0 0 0 {name=l318 lab=sink3_dump}
C {lab_pin.sym} 520.0 3480.0 0 0 {name=l319 lab=vss}
T {dump on range 0, conducts at ss} 540 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3480 0 0 {name=MW36 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 920.0 3510.0 0 0 {name=l320 lab=sink3_high}
C {lab_pin.sym} 880.0 3480.0 0 0 {name=l321 lab=range}
C {lab_pin.sym} 920.0 3450.0 0 0 {name=l322 lab=sink3_dump}
C {lab_pin.sym} 920.0 3480.0 0 0 {name=l323 lab=vdd}
T {dump on range 0, conducts at ff} 940 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 3480 0 0 {name=MD32 model=pfet_01v8 spiceprefix=X W=3.5 L=0.4 nf=1}
C {lab_pin.sym} 1320.0 3510.0 0 0 {name=l324 lab=sink3_dump}
C {lab_pin.sym} 1280.0 3480.0 0 0 {name=l325 lab=sink3_dump}
C {lab_pin.sym} 1320.0 3450.0 0 0 {name=l326 lab=vdd}
C {lab_pin.sym} 1320.0 3480.0 0 0 {name=l327 lab=vdd}
T {7/8 of opamp3's M9 and M11, at the line's range 1 voltage} 1340 3520 0 0 0.2 0.2 {}
