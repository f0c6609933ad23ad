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
* tail1
XMT10 tail1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, always on
XMT11 tail1_high vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT12 tail1_high vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT13 tail1_high vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT14 tail1_high vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT15 tail1_high vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT16 tail1_high vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT17 tail1_high vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMW11 tail1_high range tail1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 $ line on range 1, lvt for a 0.7 V line at ss
XMW12 tail1_high range_b tail1_dump vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 $ dump on range 0
XMD11 tail1_dump tail1_dump vss vss sky130_fd_pr__nfet_01v8 W=1.75 L=2 nf=1 $ 7/8 of the op-amp's M8, at the line's range 1 voltage
* sink1
XMK10 sink1 vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, always on
XMK11 sink1_high vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK12 sink1_high vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK13 sink1_high vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK14 sink1_high vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK15 sink1_high vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK16 sink1_high vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK17 sink1_high vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMW13 sink1_high range sink1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 $ line on range 1, conducts at ss
XMW14 sink1_high range_b sink1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 $ line on range 1, conducts at ff
XMW15 sink1_high range_b sink1_dump vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 $ dump on range 0, conducts at ss
XMW16 sink1_high range sink1_dump vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 $ dump on range 0, conducts at ff
XMD12 sink1_dump sink1_dump vdd vdd sky130_fd_pr__pfet_01v8 W=3.5 L=0.5 nf=1 $ 7/8 of M9 and M11, at the line's range 1 voltage
* tail2
XMT20 tail2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, always on
XMT21 tail2_high vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT22 tail2_high vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT23 tail2_high vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT24 tail2_high vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT25 tail2_high vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT26 tail2_high vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT27 tail2_high vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMW21 tail2_high range tail2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 $ line on range 1, lvt for a 0.7 V line at ss
XMW22 tail2_high range_b tail2_dump vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 $ dump on range 0
XMD21 tail2_dump tail2_dump vss vss sky130_fd_pr__nfet_01v8 W=1.75 L=2 nf=1 $ 7/8 of the op-amp's M8, at the line's range 1 voltage
* sink2
XMK20 sink2 vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, always on
XMK21 sink2_high vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK22 sink2_high vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK23 sink2_high vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK24 sink2_high vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK25 sink2_high vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK26 sink2_high vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK27 sink2_high vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMW23 sink2_high range sink2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 $ line on range 1, conducts at ss
XMW24 sink2_high range_b sink2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 $ line on range 1, conducts at ff
XMW25 sink2_high range_b sink2_dump vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 $ dump on range 0, conducts at ss
XMW26 sink2_high range sink2_dump vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 $ dump on range 0, conducts at ff
XMD22 sink2_dump sink2_dump vdd vdd sky130_fd_pr__pfet_01v8 W=3.5 L=0.5 nf=1 $ 7/8 of M9 and M11, at the line's range 1 voltage
* tail3
XMT30 tail3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, always on, opamp3 scales the line inside
XMT31 tail3_high vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT32 tail3_high vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT33 tail3_high vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT34 tail3_high vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT35 tail3_high vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT36 tail3_high vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMT37 tail3_high vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 $ unit, high range
XMW31 tail3_high range tail3 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 $ line on range 1, lvt for a 0.7 V line at ss
XMW32 tail3_high range_b tail3_dump vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 $ dump on range 0
XMD31 tail3_dump tail3_dump vss vss sky130_fd_pr__nfet_01v8 W=1.75 L=2 nf=1 $ 7/8 of the op-amp's M8, at the line's range 1 voltage
* sink3
XMK30 sink3 vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, always on, same replica current as opamp
XMK31 sink3_high vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK32 sink3_high vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK33 sink3_high vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK34 sink3_high vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK35 sink3_high vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK36 sink3_high vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMK37 sink3_high vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 $ unit, high range
XMW33 sink3_high range sink3 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 $ line on range 1, conducts at ss
XMW34 sink3_high range_b sink3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 $ line on range 1, conducts at ff
XMW35 sink3_high range_b sink3_dump vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 $ dump on range 0, conducts at ss
XMW36 sink3_high range sink3_dump vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 $ dump on range 0, conducts at ff
XMD32 sink3_dump sink3_dump vdd vdd sky130_fd_pr__pfet_01v8 W=3.5 L=0.4 nf=1 $ 7/8 of opamp3's M9 and M11, at the line's range 1 voltage
.ends
