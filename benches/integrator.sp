Integrator supply rejection, op-amp and bias rippled apart and together

* models and cells
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/cells/opamp.spice
.include ../build/cells/opamp3.spice
.include ../build/cells/bias.spice

* parameters
.param vdd=1.8
.param range=1
.param ripple=20m
.param fhalf={1e3*(1+7*range)}
.csparam fhalf={fhalf}

* agnd and range lines, shared and clean
Vagnd agnd_source 0 {vdd/2}
Ragnd agnd_source agnd 1k
Vrange range 0 {vdd*range}
Vrange_b range_b 0 {vdd*(1-range)}

* Each copy has its own op-amp supply (vdda) and bias supply (vddb), and
* the small-signal ripple sits on one or both. Copy o ripples the op-amps,
* copy b the bias, copy c both.
Vddao vddao 0 dc {vdd} ac {ripple}
Vddbo vddbo 0 dc {vdd}
Vddab vddab 0 dc {vdd}
Vddbb vddbb 0 dc {vdd} ac {ripple}
Vddac vddac 0 dc {vdd} ac {ripple}
Vddbc vddbc 0 dc {vdd} ac {ripple}

* Each integrator holds its 590 fF feedback capacitor and the 266 fF left at
* its summing node in the integrating phase. The 1 GH inductor closes the
* loop at DC only and is 6 TOhm at 1 kHz, far above the capacitors.
.subckt integrators vdda vddb agnd range range_b out1 out3
Xbias vddb 0 range range_b tail1 tail2 tail3 sink1 sink2 sink3 bias

* op-amps 1 and 2
Xop1 vdda 0 agnd sum1 out1 tail1 sink1 opamp
XCF1 sum1 out1 sky130_fd_pr__cap_mim_m3_1 W=16.99 L=16.99 MF=1 $ about 590 fF
XCS1 sum1 0 sky130_fd_pr__cap_mim_m3_1 W=11.35 L=11.35 MF=1 $ about 266 fF
XCL1 out1 0 sky130_fd_pr__cap_mim_m3_1 W=17.13 L=17.13 MF=1 $ about 0.6 pF sampled, 0.79 pF with the feedback branch
Lfb1 out1 sum1 1G

* op-amp 3
Xop3 vdda 0 agnd sum3 out3 tail3 sink3 opamp3
XCF3 sum3 out3 sky130_fd_pr__cap_mim_m3_1 W=16.99 L=16.99 MF=1 $ about 590 fF
XCS3 sum3 0 sky130_fd_pr__cap_mim_m3_1 W=11.35 L=11.35 MF=1 $ about 266 fF
XCL3 out3 0 sky130_fd_pr__cap_mim_m3_1 W=33.72 L=33.72 MF=1 $ about 2.3 pF, the ADC input and the array
Lfb3 out3 sum3 1G
.ends

Xo vddao vddbo agnd range range_b out1o out3o integrators
Xb vddab vddbb agnd range range_b out1b out3b integrators
Xc vddac vddbc agnd range range_b out1c out3c integrators

.control
set num_threads=1
save v(out1o) v(out3o) v(out1b) v(out3b) v(out1c) v(out3c)
ac lin 1 $&fhalf $&fhalf

* vdd to output at half the edge, per copy and op-amp type
let opamp_rippled_db = db(v(out1o) / 20m)
let opamp_bias_rippled_db = db(v(out1b) / 20m)
let opamp_both_rippled_db = db(v(out1c) / 20m)
let opamp3_rippled_db = db(v(out3o) / 20m)
let opamp3_bias_rippled_db = db(v(out3b) / 20m)
let opamp3_both_rippled_db = db(v(out3c) / 20m)
foreach name opamp_rippled_db opamp_bias_rippled_db opamp_both_rippled_db opamp3_rippled_db opamp3_bias_rippled_db opamp3_both_rippled_db
  let value = real({$name})
  echo $name = $&value
end
.endc

.end
