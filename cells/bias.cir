* weak-inversion beta multiplier with 8:1 range mirror
.subckt bias vdd vss range range_b tail1 tail2 tail3 sink1 sink2 sink3
* core
XMP1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=8 $ eight tail units, 1 uA
XMP2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=8 $ matches MP1
XMN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 $ weak inversion at 1 uA
XMN2 vbp vbn nr vss sky130_fd_pr__nfet_01v8 W=160 L=1 nf=32 $ K = 8 units of MN1
XR1 nr vss vss sky130_fd_pr__res_high_po_0p35 L=68 $ n Ut ln 8 across it at 1 uA
* start-up
XMS1 start vbn vbp vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 $ conducts only while vbn is low
XMS2 start vbn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 $ holds start low once running
XMS3 kick start vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 $ strong side of a skewed inverter
XMS4 kick start vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 $ weak side, idle once running
XMS5 vbn kick vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 $ feeds MN1 until the core runs
* range switches
XMW1 vbp range vbps vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ minimum, no DC current
XMW2 vbp range_b vbps vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 $ minimum
XMW3 vbps range vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 $ parks vbps at vdd
XMW4 vbn range vbns vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ minimum
XMW5 vbn range_b vbns vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 $ minimum
XMW6 vbns range_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ parks vbns at vss
* tail1
XMT10 tail1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, always on
XMT11 tail1 vbps vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT12 tail1 vbps vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT13 tail1 vbps vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT14 tail1 vbps vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT15 tail1 vbps vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT16 tail1 vbps vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT17 tail1 vbps vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
* sink1
XMK10 sink1 vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, always on
XMK11 sink1 vbns vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK12 sink1 vbns vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK13 sink1 vbns vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK14 sink1 vbns vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK15 sink1 vbns vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK16 sink1 vbns vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK17 sink1 vbns vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
* tail2
XMT20 tail2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, always on
XMT21 tail2 vbps vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT22 tail2 vbps vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT23 tail2 vbps vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT24 tail2 vbps vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT25 tail2 vbps vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT26 tail2 vbps vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT27 tail2 vbps vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
* sink2
XMK20 sink2 vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, always on
XMK21 sink2 vbns vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK22 sink2 vbns vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK23 sink2 vbns vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK24 sink2 vbns vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK25 sink2 vbns vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK26 sink2 vbns vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK27 sink2 vbns vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
* tail3
XMT30 tail3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, always on, opamp3 scales the line inside
XMT31 tail3 vbps vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT32 tail3 vbps vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT33 tail3 vbps vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT34 tail3 vbps vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT35 tail3 vbps vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT36 tail3 vbps vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT37 tail3 vbps vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
* sink3
XMK30 sink3 vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, always on, same replica current as opamp
XMK31 sink3 vbns vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK32 sink3 vbns vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK33 sink3 vbns vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK34 sink3 vbns vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK35 sink3 vbns vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK36 sink3 vbns vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK37 sink3 vbns vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
.ends
