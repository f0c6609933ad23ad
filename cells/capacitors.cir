* ladder capacitor array (typed out by cells/capgen.tcl)
* weights 0.2028 (V1, V3), 0.2324 (I2), coupling 0.0762
* states scaled by 1.3103 (V1) and 1.4966 (I2)
* The drawn array's dummy units, both plates shorted, sit on vss.
.subckt capacitors s1 o1 o3 r1 a_in a_d1 a_12 s2 o2 r2 a_21 a_23 s3 r3 a_32 a_d3 vss
* 15.456 units, integrator 1, less half the damping for the averaged termination
XCf1_1 s1 o1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf1_2 s1 o1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf1_3 s1 o1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf1_4 s1 o1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf1_5 s1 o1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf1_6 s1 o1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf1_7 s1 o1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf1_8 s1 o1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf1_9 s1 o1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf1_10 s1 o1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf1_11 s1 o1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf1_12 s1 o1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf1_13 s1 o1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf1_14 s1 o1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf1_x s1 o1 sky130_fd_pr__cap_mim_m3_1 W=3.05 L=11.23 MF=1 $ carrier of 1.456 units at the unit's perimeter-to-area ratio
* 1.000 units, coupling C2 from V3
XCk13_1 s1 o3 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
* 5.377 units, input, doubled for 0 dB at DC and raised for the prefilter load
XCin_1 r1 a_in sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCin_2 r1 a_in sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCin_3 r1 a_in sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCin_4 r1 a_in sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCin_x r1 a_in sky130_fd_pr__cap_mim_m3_1 W=3.15 L=10.28 MF=1 $ carrier of 1.377 units at the unit's perimeter-to-area ratio
* 3.489 units, source termination
XCd1_1 r1 a_d1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCd1_2 r1 a_d1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCd1_x r1 a_d1 sky130_fd_pr__cap_mim_m3_1 W=3.02 L=11.59 MF=1 $ carrier of 1.489 units at the unit's perimeter-to-area ratio
* 3.985 units, from I2
XCb12_1 r1 a_12 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCb12_2 r1 a_12 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCb12_x r1 a_12 sky130_fd_pr__cap_mim_m3_1 W=2.77 L=16.84 MF=1 $ carrier of 1.985 units at the unit's perimeter-to-area ratio
* 19.317 units, integrator 2
XCf2_1 s2 o2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf2_2 s2 o2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf2_3 s2 o2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf2_4 s2 o2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf2_5 s2 o2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf2_6 s2 o2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf2_7 s2 o2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf2_8 s2 o2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf2_9 s2 o2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf2_10 s2 o2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf2_11 s2 o2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf2_12 s2 o2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf2_13 s2 o2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf2_14 s2 o2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf2_15 s2 o2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf2_16 s2 o2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf2_17 s2 o2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf2_18 s2 o2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf2_x s2 o2 sky130_fd_pr__cap_mim_m3_1 W=3.24 L=9.56 MF=1 $ carrier of 1.317 units at the unit's perimeter-to-area ratio
* 3.931 units, from V1
XCb21_1 r2 a_21 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCb21_2 r2 a_21 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCb21_x r2 a_21 sky130_fd_pr__cap_mim_m3_1 W=2.79 L=16.27 MF=1 $ carrier of 1.931 units at the unit's perimeter-to-area ratio
* 3.000 units, from V3
XCb23_1 r2 a_23 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCb23_2 r2 a_23 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCb23_3 r2 a_23 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
* 11.796 units, integrator 3, less half the damping for the averaged termination
XCf3_1 s3 o3 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf3_2 s3 o3 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf3_3 s3 o3 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf3_4 s3 o3 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf3_5 s3 o3 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf3_6 s3 o3 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf3_7 s3 o3 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf3_8 s3 o3 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf3_9 s3 o3 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf3_10 s3 o3 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCf3_x s3 o3 sky130_fd_pr__cap_mim_m3_1 W=2.85 L=14.82 MF=1 $ carrier of 1.796 units at the unit's perimeter-to-area ratio
* 1.310 units, coupling C2 from V1
XCk31_x s3 o1 sky130_fd_pr__cap_mim_m3_1 W=3.22 L=9.57 MF=1 $ carrier of 1.310 units at the unit's perimeter-to-area ratio
* 3.985 units, from I2
XCb32_1 r3 a_32 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCb32_2 r3 a_32 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCb32_x r3 a_32 sky130_fd_pr__cap_mim_m3_1 W=2.77 L=16.84 MF=1 $ carrier of 1.985 units at the unit's perimeter-to-area ratio
* 2.662 units, load termination
XCd3_1 r3 a_d3 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ unit
XCd3_x r3 a_d3 sky130_fd_pr__cap_mim_m3_1 W=2.91 L=13.43 MF=1 $ carrier of 1.662 units at the unit's perimeter-to-area ratio
.ends
