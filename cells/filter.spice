* filter: LDI leapfrog of three parasitic-insensitive integrators
* States: o1 = -V1 and out = V3 integrate on p2, o2 = I2 integrates on p1.
.subckt filter vdd vss agnd in out clk range_pin rst_n ready

* range sequencer and its drivers
* The sequencer's own view (RTL in co-simulation or kit gates) comes from the bench.
xsequencer clk rst_n range_pin range_logic range_b_logic ready_logic vdd vss sequencer
xdrive_range range_logic vss vss vdd vdd range sky130_fd_sc_hd__buf_2
xdrive_range_b range_b_logic vss vss vdd vdd range_b sky130_fd_sc_hd__buf_2
xdrive_ready ready_logic vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
crange range vss 5f $ estimated route to bias and prefilter
crange_b range_b vss 5f $ estimated route to bias and prefilter

* clock and bias
xclock vdd vss clk p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b clockgen
xbias vdd vss range range_b tail1 tail2 tail3 sink1 sink2 sink3 bias

* prefilter
xpre in vin range range_b vdd vss prefilter

* op-amps
xamp1 vdd vss agnd s1 o1 tail1 sink1 opamp
xamp2 vdd vss agnd s2 o2 tail2 sink2 opamp
xamp3 vdd vss agnd s3 out tail3 sink3 opamp3

* capacitor array
xcaps s1 o1 out r1 a_in a_d1 a_12 s2 o2 r2 a_21 a_23 s3 r3 a_32 a_d3 vss capacitors

* integrator 1, integrates on p2
* The right-plate switches carry their dummies on the side that later reaches the summing node.
xin_s vin a_in p2d p2d_b vdd vss switch
xin_g agnd a_in p1d p1d_b vdd vss switch
xd1_s o1 a_d1 p2d p2d_b vdd vss switch
xd1_g agnd a_d1 p1d p1d_b vdd vss switch
x12_s o2 a_12 p1d p1d_b vdd vss switch
x12_g agnd a_12 p2d p2d_b vdd vss switch
xr1_s s1 r1 p2 p2_b vdd vss switch
xr1_g agnd r1 p1 p1_b vdd vss switch

* integrator 2, integrates on p1
x21_s o1 a_21 p1d p1d_b vdd vss switch
x21_g agnd a_21 p2d p2d_b vdd vss switch
x23_s out a_23 p1d p1d_b vdd vss switch
x23_g agnd a_23 p2d p2d_b vdd vss switch
xr2_s s2 r2 p1 p1_b vdd vss switch
xr2_g agnd r2 p2 p2_b vdd vss switch

* integrator 3, integrates on p2
x32_s o2 a_32 p1d p1d_b vdd vss switch
x32_g agnd a_32 p2d p2d_b vdd vss switch
xd3_s out a_d3 p2d p2d_b vdd vss switch
xd3_g agnd a_d3 p1d p1d_b vdd vss switch
xr3_s s3 r3 p2 p2_b vdd vss switch
xr3_g agnd r3 p1 p1_b vdd vss switch

.ends filter
