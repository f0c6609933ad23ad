* capacitors as an extraction writes them: one MIM for each role, a shorted dummy,
* and wiring as plain capacitors in farads and with a suffix
.subckt capacitors s1 o1 o3 r1 a_in a_d1 a_12 s2 o2 r2 a_21 a_23 s3 r3 a_32 a_d3 vss
X0 s1 o1 sky130_fd_pr__cap_mim_m3_1 l=24.43 w=24.43
X1 s1 o3 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X2 r1 a_in sky130_fd_pr__cap_mim_m3_1 l=11.39 w=11.39
X3 r1 a_d1 sky130_fd_pr__cap_mim_m3_1 l=8.01 w=8.01
X4 r1 a_12 sky130_fd_pr__cap_mim_m3_1 l=8.01 w=8.01
X5 s2 o2 sky130_fd_pr__cap_mim_m3_1 l=17.81 w=17.81
X6 r2 a_21 sky130_fd_pr__cap_mim_m3_1 l=8.51 w=8.51
X7 r2 a_23 sky130_fd_pr__cap_mim_m3_1 l=8.51 w=8.51
X8 s3 o3 sky130_fd_pr__cap_mim_m3_1 l=24.43 w=24.43
X9 s3 o1 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X10 r3 a_32 sky130_fd_pr__cap_mim_m3_1 l=8.01 w=8.01
X11 r3 a_d3 sky130_fd_pr__cap_mim_m3_1 l=8.01 w=8.01
X12 vss vss sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
C0 s3 o1 1.5e-15
C1 o1 s3 0.5f
C2 s1 vss 3.2e-15
C3 a_12 a_d1 5.6e-15
.ends capacitors
