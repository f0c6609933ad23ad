* two-stage Miller op-amp for integrator 3 and the ADC load
.subckt opamp3 vdd vss inp inn out tail sink
* input pair
XM1 x1 inn tn vss sky130_fd_pr__nfet_01v8 W=125 L=1 nf=10 $ weak inversion at 5 uA, 0.4 mV sigma
XM2 x2 inp tn vss sky130_fd_pr__nfet_01v8 W=125 L=1 nf=10 $ matches M1
* cascodes
XMC1 d1 vcas x1 vss sky130_fd_pr__nfet_01v8_lvt W=25 L=1.25 nf=5 $ shields the summing node from the mirror node, lvt for headroom, L for its own gain against the mirror ripple
XMC2 o1 vcas x2 vss sky130_fd_pr__nfet_01v8_lvt W=25 L=1.25 nf=5 $ matches MC1, keeps both input drains balanced
* cascode bias
XMBP vcas d1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 $ copy of the mirror, 30 nA on the high range
XMB vcas vcas tn vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=12 nf=1 $ lvt like MC1, long for the halved copy current, M1 and MC1 each about 5.5 Ut at ss_n40C_1v62
* cascode start
XMS1 on d1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 $ copy of the mirror, 60 nA, holds on high while the mirror runs
XMS2 on tail vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 $ under half the copy current, pulls on low while the mirror is off
XMS4 kick sink vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.4 nf=1 $ half of M9, bounds the start current well under the tail current
XMS3 vcas on kick vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 $ lifts vcas from its zero-current state, idle once on is high
* mirror load
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=15 L=1.7 nf=4 $ regular Vt for offset, same density as in opamp
XM4 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=15 L=1.7 nf=4 $ matches M3
* tail and current reference
XM8 tail tail vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 $ takes the 1 uA tail line
XM5 tn tail vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=10 $ 10 uA tail
* second stage
XM6 out o1 vdd vdd sky130_fd_pr__pfet_01v8 W=88 L=0.4 nf=44 $ gm2 for p2 at 2.5 UGB under 2.5 pF, Vsg near that of M3
XM7 out tail vss vss sky130_fd_pr__nfet_01v8 W=110 L=2 nf=55 $ 57 uA sink
* nulling device and its replica
XM9 sink sink vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.4 nf=1 $ one finger of M6, same density
XM11 g sink vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.4 nf=1 $ feeds M10
XM10 g g sink vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.25 nf=1 $ weak inversion replica of MZ, lvt for headroom
XMZ cz g o1 vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.25 nf=6 $ six fingers of M10, LHP zero near p2 with the drawn wiring
* compensation
XCC cz out sky130_fd_pr__cap_mim_m3_1 W=24.5 L=24.5 MF=1 $ 1.21 pF
.ends
