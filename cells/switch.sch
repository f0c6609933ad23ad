v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switch (typed out by cells/schgen.tcl from cells/switch.cir)} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=a}
C {iopin.sym} 160 -100 0 0 {name=p2 lab=b}
C {iopin.sym} 320 -100 0 0 {name=p3 lab=on}
C {iopin.sym} 480 -100 0 0 {name=p4 lab=on_b}
C {iopin.sym} 640 -100 0 0 {name=p5 lab=vdd}
C {iopin.sym} 800 -100 0 0 {name=p6 lab=vss}
T {main gate} 60 10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X W=0.84 L=0.15 nf=2}
C {lab_pin.sym} 120.0 70.0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 80.0 100.0 0 0 {name=l2 lab=on}
C {lab_pin.sym} 120.0 130.0 0 0 {name=l3 lab=b}
C {lab_pin.sym} 120.0 100.0 0 0 {name=l4 lab=vss}
T {least gate area as its charge follows vdd, two fingers so the dummy matches one} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 100 0 0 {name=M2 model=pfet_01v8_lvt spiceprefix=X W=0.84 L=0.35 nf=2}
C {lab_pin.sym} 520.0 130.0 0 0 {name=l5 lab=a}
C {lab_pin.sym} 480.0 100.0 0 0 {name=l6 lab=on_b}
C {lab_pin.sym} 520.0 70.0 0 0 {name=l7 lab=b}
C {lab_pin.sym} 520.0 100.0 0 0 {name=l8 lab=vdd}
T {two 0.42 fingers at the shortest LVT length, 34k worst with M1 at ss} 540 140 0 0 0.2 0.2 {}
T {dummy on side b} 860 10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=M3 model=nfet_01v8_lvt spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 920.0 70.0 0 0 {name=l9 lab=b}
C {lab_pin.sym} 880.0 100.0 0 0 {name=l10 lab=on_b}
C {lab_pin.sym} 920.0 130.0 0 0 {name=l11 lab=b}
C {lab_pin.sym} 920.0 100.0 0 0 {name=l12 lab=vss}
T {one finger of M1, takes its half of the charge} 940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 100 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=0.35 nf=1}
C {lab_pin.sym} 1320.0 130.0 0 0 {name=l13 lab=b}
C {lab_pin.sym} 1280.0 100.0 0 0 {name=l14 lab=on}
C {lab_pin.sym} 1320.0 70.0 0 0 {name=l15 lab=b}
C {lab_pin.sym} 1320.0 100.0 0 0 {name=l16 lab=vdd}
T {one finger of M2} 1340 140 0 0 0.2 0.2 {}
