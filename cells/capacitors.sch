v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {capacitors (typed out by cells/schgen.tcl from cells/capacitors.cir)} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=s1}
C {iopin.sym} 160 -100 0 0 {name=p2 lab=o1}
C {iopin.sym} 320 -100 0 0 {name=p3 lab=o3}
C {iopin.sym} 480 -100 0 0 {name=p4 lab=r1}
C {iopin.sym} 640 -100 0 0 {name=p5 lab=a_in}
C {iopin.sym} 800 -100 0 0 {name=p6 lab=a_d1}
C {iopin.sym} 960 -100 0 0 {name=p7 lab=a_12}
C {iopin.sym} 1120 -100 0 0 {name=p8 lab=s2}
C {iopin.sym} 1280 -100 0 0 {name=p9 lab=o2}
C {iopin.sym} 1440 -100 0 0 {name=p10 lab=r2}
C {iopin.sym} 1600 -100 0 0 {name=p11 lab=a_21}
C {iopin.sym} 1760 -100 0 0 {name=p12 lab=a_23}
C {iopin.sym} 1920 -100 0 0 {name=p13 lab=s3}
C {iopin.sym} 2080 -100 0 0 {name=p14 lab=r3}
C {iopin.sym} 2240 -100 0 0 {name=p15 lab=a_32}
C {iopin.sym} 2400 -100 0 0 {name=p16 lab=a_d3}
C {iopin.sym} 2560 -100 0 0 {name=p17 lab=vss}
T {15.456 units, integrator 1, less half the damping for the averaged termination} 60 10 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=Cf1_1 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 100.0 70.0 0 0 {name=l1 lab=s1}
C {lab_pin.sym} 100.0 130.0 0 0 {name=l2 lab=o1}
T {unit} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=Cf1_2 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 500.0 70.0 0 0 {name=l3 lab=s1}
C {lab_pin.sym} 500.0 130.0 0 0 {name=l4 lab=o1}
T {unit} 540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=Cf1_3 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 900.0 70.0 0 0 {name=l5 lab=s1}
C {lab_pin.sym} 900.0 130.0 0 0 {name=l6 lab=o1}
T {unit} 940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 100 0 0 {name=Cf1_4 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 1300.0 70.0 0 0 {name=l7 lab=s1}
C {lab_pin.sym} 1300.0 130.0 0 0 {name=l8 lab=o1}
T {unit} 1340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 100 0 0 {name=Cf1_5 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 1700.0 70.0 0 0 {name=l9 lab=s1}
C {lab_pin.sym} 1700.0 130.0 0 0 {name=l10 lab=o1}
T {unit} 1740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 100 0 0 {name=Cf1_6 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 2100.0 70.0 0 0 {name=l11 lab=s1}
C {lab_pin.sym} 2100.0 130.0 0 0 {name=l12 lab=o1}
T {unit} 2140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 360 0 0 {name=Cf1_7 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 100.0 330.0 0 0 {name=l13 lab=s1}
C {lab_pin.sym} 100.0 390.0 0 0 {name=l14 lab=o1}
T {unit} 140 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 360 0 0 {name=Cf1_8 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 500.0 330.0 0 0 {name=l15 lab=s1}
C {lab_pin.sym} 500.0 390.0 0 0 {name=l16 lab=o1}
T {unit} 540 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 360 0 0 {name=Cf1_9 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 900.0 330.0 0 0 {name=l17 lab=s1}
C {lab_pin.sym} 900.0 390.0 0 0 {name=l18 lab=o1}
T {unit} 940 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 360 0 0 {name=Cf1_10 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 1300.0 330.0 0 0 {name=l19 lab=s1}
C {lab_pin.sym} 1300.0 390.0 0 0 {name=l20 lab=o1}
T {unit} 1340 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 360 0 0 {name=Cf1_11 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 1700.0 330.0 0 0 {name=l21 lab=s1}
C {lab_pin.sym} 1700.0 390.0 0 0 {name=l22 lab=o1}
T {unit} 1740 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 360 0 0 {name=Cf1_12 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 2100.0 330.0 0 0 {name=l23 lab=s1}
C {lab_pin.sym} 2100.0 390.0 0 0 {name=l24 lab=o1}
T {unit} 2140 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 620 0 0 {name=Cf1_13 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 100.0 590.0 0 0 {name=l25 lab=s1}
C {lab_pin.sym} 100.0 650.0 0 0 {name=l26 lab=o1}
T {unit} 140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 620 0 0 {name=Cf1_14 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 500.0 590.0 0 0 {name=l27 lab=s1}
C {lab_pin.sym} 500.0 650.0 0 0 {name=l28 lab=o1}
T {unit} 540 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 620 0 0 {name=Cf1_x model=cap_mim_m3_1 spiceprefix=X W=3.05 L=11.23 MF=1}
C {lab_pin.sym} 900.0 590.0 0 0 {name=l29 lab=s1}
C {lab_pin.sym} 900.0 650.0 0 0 {name=l30 lab=o1}
T {carrier of 1.456 units at the unit's perimeter-to-area ratio} 940 660 0 0 0.2 0.2 {}
T {1.000 units, coupling C2 from V3} 1260 530 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 620 0 0 {name=Ck13_1 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 1300.0 590.0 0 0 {name=l31 lab=s1}
C {lab_pin.sym} 1300.0 650.0 0 0 {name=l32 lab=o3}
T {unit} 1340 660 0 0 0.2 0.2 {}
T {5.377 units, input, doubled for 0 dB at DC and raised for the prefilter load} 1660 530 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 620 0 0 {name=Cin_1 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 1700.0 590.0 0 0 {name=l33 lab=r1}
C {lab_pin.sym} 1700.0 650.0 0 0 {name=l34 lab=a_in}
T {unit} 1740 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 620 0 0 {name=Cin_2 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 2100.0 590.0 0 0 {name=l35 lab=r1}
C {lab_pin.sym} 2100.0 650.0 0 0 {name=l36 lab=a_in}
T {unit} 2140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 880 0 0 {name=Cin_3 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 100.0 850.0 0 0 {name=l37 lab=r1}
C {lab_pin.sym} 100.0 910.0 0 0 {name=l38 lab=a_in}
T {unit} 140 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 880 0 0 {name=Cin_4 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 500.0 850.0 0 0 {name=l39 lab=r1}
C {lab_pin.sym} 500.0 910.0 0 0 {name=l40 lab=a_in}
T {unit} 540 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 880 0 0 {name=Cin_x model=cap_mim_m3_1 spiceprefix=X W=3.15 L=10.28 MF=1}
C {lab_pin.sym} 900.0 850.0 0 0 {name=l41 lab=r1}
C {lab_pin.sym} 900.0 910.0 0 0 {name=l42 lab=a_in}
T {carrier of 1.377 units at the unit's perimeter-to-area ratio} 940 920 0 0 0.2 0.2 {}
T {3.489 units, source termination} 1260 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 880 0 0 {name=Cd1_1 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 1300.0 850.0 0 0 {name=l43 lab=r1}
C {lab_pin.sym} 1300.0 910.0 0 0 {name=l44 lab=a_d1}
T {unit} 1340 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 880 0 0 {name=Cd1_2 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 1700.0 850.0 0 0 {name=l45 lab=r1}
C {lab_pin.sym} 1700.0 910.0 0 0 {name=l46 lab=a_d1}
T {unit} 1740 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 880 0 0 {name=Cd1_x model=cap_mim_m3_1 spiceprefix=X W=3.02 L=11.59 MF=1}
C {lab_pin.sym} 2100.0 850.0 0 0 {name=l47 lab=r1}
C {lab_pin.sym} 2100.0 910.0 0 0 {name=l48 lab=a_d1}
T {carrier of 1.489 units at the unit's perimeter-to-area ratio} 2140 920 0 0 0.2 0.2 {}
T {3.985 units, from I2} 60 1050 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1140 0 0 {name=Cb12_1 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 100.0 1110.0 0 0 {name=l49 lab=r1}
C {lab_pin.sym} 100.0 1170.0 0 0 {name=l50 lab=a_12}
T {unit} 140 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1140 0 0 {name=Cb12_2 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 500.0 1110.0 0 0 {name=l51 lab=r1}
C {lab_pin.sym} 500.0 1170.0 0 0 {name=l52 lab=a_12}
T {unit} 540 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1140 0 0 {name=Cb12_x model=cap_mim_m3_1 spiceprefix=X W=2.77 L=16.84 MF=1}
C {lab_pin.sym} 900.0 1110.0 0 0 {name=l53 lab=r1}
C {lab_pin.sym} 900.0 1170.0 0 0 {name=l54 lab=a_12}
T {carrier of 1.985 units at the unit's perimeter-to-area ratio} 940 1180 0 0 0.2 0.2 {}
T {19.317 units, integrator 2} 1260 1050 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1140 0 0 {name=Cf2_1 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 1300.0 1110.0 0 0 {name=l55 lab=s2}
C {lab_pin.sym} 1300.0 1170.0 0 0 {name=l56 lab=o2}
T {unit} 1340 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1140 0 0 {name=Cf2_2 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 1700.0 1110.0 0 0 {name=l57 lab=s2}
C {lab_pin.sym} 1700.0 1170.0 0 0 {name=l58 lab=o2}
T {unit} 1740 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1140 0 0 {name=Cf2_3 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 2100.0 1110.0 0 0 {name=l59 lab=s2}
C {lab_pin.sym} 2100.0 1170.0 0 0 {name=l60 lab=o2}
T {unit} 2140 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1400 0 0 {name=Cf2_4 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 100.0 1370.0 0 0 {name=l61 lab=s2}
C {lab_pin.sym} 100.0 1430.0 0 0 {name=l62 lab=o2}
T {unit} 140 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1400 0 0 {name=Cf2_5 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 500.0 1370.0 0 0 {name=l63 lab=s2}
C {lab_pin.sym} 500.0 1430.0 0 0 {name=l64 lab=o2}
T {unit} 540 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1400 0 0 {name=Cf2_6 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 900.0 1370.0 0 0 {name=l65 lab=s2}
C {lab_pin.sym} 900.0 1430.0 0 0 {name=l66 lab=o2}
T {unit} 940 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1400 0 0 {name=Cf2_7 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 1300.0 1370.0 0 0 {name=l67 lab=s2}
C {lab_pin.sym} 1300.0 1430.0 0 0 {name=l68 lab=o2}
T {unit} 1340 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1400 0 0 {name=Cf2_8 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 1700.0 1370.0 0 0 {name=l69 lab=s2}
C {lab_pin.sym} 1700.0 1430.0 0 0 {name=l70 lab=o2}
T {unit} 1740 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1400 0 0 {name=Cf2_9 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 2100.0 1370.0 0 0 {name=l71 lab=s2}
C {lab_pin.sym} 2100.0 1430.0 0 0 {name=l72 lab=o2}
T {unit} 2140 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1660 0 0 {name=Cf2_10 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 100.0 1630.0 0 0 {name=l73 lab=s2}
C {lab_pin.sym} 100.0 1690.0 0 0 {name=l74 lab=o2}
T {unit} 140 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1660 0 0 {name=Cf2_11 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 500.0 1630.0 0 0 {name=l75 lab=s2}
C {lab_pin.sym} 500.0 1690.0 0 0 {name=l76 lab=o2}
T {unit} 540 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1660 0 0 {name=Cf2_12 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 900.0 1630.0 0 0 {name=l77 lab=s2}
C {lab_pin.sym} 900.0 1690.0 0 0 {name=l78 lab=o2}
T {unit} 940 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1660 0 0 {name=Cf2_13 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 1300.0 1630.0 0 0 {name=l79 lab=s2}
C {lab_pin.sym} 1300.0 1690.0 0 0 {name=l80 lab=o2}
T {unit} 1340 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1660 0 0 {name=Cf2_14 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 1700.0 1630.0 0 0 {name=l81 lab=s2}
C {lab_pin.sym} 1700.0 1690.0 0 0 {name=l82 lab=o2}
T {unit} 1740 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1660 0 0 {name=Cf2_15 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 2100.0 1630.0 0 0 {name=l83 lab=s2}
C {lab_pin.sym} 2100.0 1690.0 0 0 {name=l84 lab=o2}
T {unit} 2140 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1920 0 0 {name=Cf2_16 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 100.0 1890.0 0 0 {name=l85 lab=s2}
C {lab_pin.sym} 100.0 1950.0 0 0 {name=l86 lab=o2}
T {unit} 140 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1920 0 0 {name=Cf2_17 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 500.0 1890.0 0 0 {name=l87 lab=s2}
C {lab_pin.sym} 500.0 1950.0 0 0 {name=l88 lab=o2}
T {unit} 540 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1920 0 0 {name=Cf2_18 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 900.0 1890.0 0 0 {name=l89 lab=s2}
C {lab_pin.sym} 900.0 1950.0 0 0 {name=l90 lab=o2}
T {unit} 940 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1920 0 0 {name=Cf2_x model=cap_mim_m3_1 spiceprefix=X W=3.24 L=9.56 MF=1}
C {lab_pin.sym} 1300.0 1890.0 0 0 {name=l91 lab=s2}
C {lab_pin.sym} 1300.0 1950.0 0 0 {name=l92 lab=o2}
T {carrier of 1.317 units at the unit's perimeter-to-area ratio} 1340 1960 0 0 0.2 0.2 {}
T {3.931 units, from V1} 1660 1830 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1920 0 0 {name=Cb21_1 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 1700.0 1890.0 0 0 {name=l93 lab=r2}
C {lab_pin.sym} 1700.0 1950.0 0 0 {name=l94 lab=a_21}
T {unit} 1740 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1920 0 0 {name=Cb21_2 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 2100.0 1890.0 0 0 {name=l95 lab=r2}
C {lab_pin.sym} 2100.0 1950.0 0 0 {name=l96 lab=a_21}
T {unit} 2140 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2180 0 0 {name=Cb21_x model=cap_mim_m3_1 spiceprefix=X W=2.79 L=16.27 MF=1}
C {lab_pin.sym} 100.0 2150.0 0 0 {name=l97 lab=r2}
C {lab_pin.sym} 100.0 2210.0 0 0 {name=l98 lab=a_21}
T {carrier of 1.931 units at the unit's perimeter-to-area ratio} 140 2220 0 0 0.2 0.2 {}
T {3.000 units, from V3} 460 2090 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 2180 0 0 {name=Cb23_1 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 500.0 2150.0 0 0 {name=l99 lab=r2}
C {lab_pin.sym} 500.0 2210.0 0 0 {name=l100 lab=a_23}
T {unit} 540 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2180 0 0 {name=Cb23_2 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 900.0 2150.0 0 0 {name=l101 lab=r2}
C {lab_pin.sym} 900.0 2210.0 0 0 {name=l102 lab=a_23}
T {unit} 940 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2180 0 0 {name=Cb23_3 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 1300.0 2150.0 0 0 {name=l103 lab=r2}
C {lab_pin.sym} 1300.0 2210.0 0 0 {name=l104 lab=a_23}
T {unit} 1340 2220 0 0 0.2 0.2 {}
T {11.796 units, integrator 3, less half the damping for the averaged termination} 1660 2090 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 2180 0 0 {name=Cf3_1 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 1700.0 2150.0 0 0 {name=l105 lab=s3}
C {lab_pin.sym} 1700.0 2210.0 0 0 {name=l106 lab=o3}
T {unit} 1740 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2180 0 0 {name=Cf3_2 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 2100.0 2150.0 0 0 {name=l107 lab=s3}
C {lab_pin.sym} 2100.0 2210.0 0 0 {name=l108 lab=o3}
T {unit} 2140 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2440 0 0 {name=Cf3_3 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 100.0 2410.0 0 0 {name=l109 lab=s3}
C {lab_pin.sym} 100.0 2470.0 0 0 {name=l110 lab=o3}
T {unit} 140 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 2440 0 0 {name=Cf3_4 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 500.0 2410.0 0 0 {name=l111 lab=s3}
C {lab_pin.sym} 500.0 2470.0 0 0 {name=l112 lab=o3}
T {unit} 540 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2440 0 0 {name=Cf3_5 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 900.0 2410.0 0 0 {name=l113 lab=s3}
C {lab_pin.sym} 900.0 2470.0 0 0 {name=l114 lab=o3}
T {unit} 940 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2440 0 0 {name=Cf3_6 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 1300.0 2410.0 0 0 {name=l115 lab=s3}
C {lab_pin.sym} 1300.0 2470.0 0 0 {name=l116 lab=o3}
T {unit} 1340 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 2440 0 0 {name=Cf3_7 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 1700.0 2410.0 0 0 {name=l117 lab=s3}
C {lab_pin.sym} 1700.0 2470.0 0 0 {name=l118 lab=o3}
T {unit} 1740 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2440 0 0 {name=Cf3_8 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 2100.0 2410.0 0 0 {name=l119 lab=s3}
C {lab_pin.sym} 2100.0 2470.0 0 0 {name=l120 lab=o3}
T {unit} 2140 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2700 0 0 {name=Cf3_9 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 100.0 2670.0 0 0 {name=l121 lab=s3}
C {lab_pin.sym} 100.0 2730.0 0 0 {name=l122 lab=o3}
T {unit} 140 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 2700 0 0 {name=Cf3_10 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 500.0 2670.0 0 0 {name=l123 lab=s3}
C {lab_pin.sym} 500.0 2730.0 0 0 {name=l124 lab=o3}
T {unit} 540 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2700 0 0 {name=Cf3_x model=cap_mim_m3_1 spiceprefix=X W=2.85 L=14.82 MF=1}
C {lab_pin.sym} 900.0 2670.0 0 0 {name=l125 lab=s3}
C {lab_pin.sym} 900.0 2730.0 0 0 {name=l126 lab=o3}
T {carrier of 1.796 units at the unit's perimeter-to-area ratio} 940 2740 0 0 0.2 0.2 {}
T {1.310 units, coupling C2 from V1} 1260 2610 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2700 0 0 {name=Ck31_x model=cap_mim_m3_1 spiceprefix=X W=3.22 L=9.57 MF=1}
C {lab_pin.sym} 1300.0 2670.0 0 0 {name=l127 lab=s3}
C {lab_pin.sym} 1300.0 2730.0 0 0 {name=l128 lab=o1}
T {carrier of 1.310 units at the unit's perimeter-to-area ratio} 1340 2740 0 0 0.2 0.2 {}
T {3.985 units, from I2} 1660 2610 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 2700 0 0 {name=Cb32_1 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 1700.0 2670.0 0 0 {name=l129 lab=r3}
C {lab_pin.sym} 1700.0 2730.0 0 0 {name=l130 lab=a_32}
T {unit} 1740 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2700 0 0 {name=Cb32_2 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 2100.0 2670.0 0 0 {name=l131 lab=r3}
C {lab_pin.sym} 2100.0 2730.0 0 0 {name=l132 lab=a_32}
T {unit} 2140 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2960 0 0 {name=Cb32_x model=cap_mim_m3_1 spiceprefix=X W=2.77 L=16.84 MF=1}
C {lab_pin.sym} 100.0 2930.0 0 0 {name=l133 lab=r3}
C {lab_pin.sym} 100.0 2990.0 0 0 {name=l134 lab=a_32}
T {carrier of 1.985 units at the unit's perimeter-to-area ratio} 140 3000 0 0 0.2 0.2 {}
T {2.662 units, load termination} 460 2870 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 2960 0 0 {name=Cd3_1 model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 500.0 2930.0 0 0 {name=l135 lab=r3}
C {lab_pin.sym} 500.0 2990.0 0 0 {name=l136 lab=a_d3}
T {unit} 540 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2960 0 0 {name=Cd3_x model=cap_mim_m3_1 spiceprefix=X W=2.91 L=13.43 MF=1}
C {lab_pin.sym} 900.0 2930.0 0 0 {name=l137 lab=r3}
C {lab_pin.sym} 900.0 2990.0 0 0 {name=l138 lab=a_d3}
T {carrier of 1.662 units at the unit's perimeter-to-area ratio} 940 3000 0 0 0.2 0.2 {}
