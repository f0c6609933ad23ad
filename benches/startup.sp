Bias and op-amp start-up from a supply ramp and from a zero-current state

* models and cells
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/cells/opamp.spice
.include ../build/cells/opamp3.spice
.include ../build/cells/bias.spice

* parameters
.param vdd=1.8
.param range=1
.param ramp=10u
.param step_up=5u
.param step_down=20u
.param edge=1n
.param flip=0
.csparam step_up={step_up}
.csparam step_down={step_down}

* copy R: supply, agnd and range lines ramp from zero
Vddr vddr 0 pwl(0 0 {ramp} {vdd})
Vagndr agnd_sourcer 0 pwl(0 0 {ramp} {vdd/2})
Ragndr agnd_sourcer agndr 1k
Vranger ranger 0 pwl(0 0 {ramp} {vdd*range})
Vrange_br range_br 0 pwl(0 0 {ramp} {vdd*(1-range)})

* copy Z: full supply, core held at zero current at t = 0
Vddz vddz 0 {vdd}
Vagndz agnd_sourcez 0 {vdd/2}
Ragndz agnd_sourcez agndz 1k
Vrangez rangez 0 {vdd*range}
Vrange_bz range_bz 0 {vdd*(1-range)}

* copy S: full supply, running, range stepped to the other range and back
* flip=1 holds copy S on the other range, for its final currents there.
.param start_range={abs(range - flip)}
Vdds vdds 0 {vdd}
Vagnds agnd_sources 0 {vdd/2}
Ragnds agnd_sources agnds 1k
Vranges ranges 0 pwl(0 {vdd*start_range} {step_up} {vdd*start_range} {step_up+edge} {vdd*(1-start_range)}
+ {step_down} {vdd*(1-start_range)} {step_down+edge} {vdd*start_range})
Vrange_bs range_bs 0 pwl(0 {vdd*(1-start_range)} {step_up} {vdd*(1-start_range)} {step_up+edge} {vdd*start_range}
+ {step_down} {vdd*start_range} {step_down+edge} {vdd*(1-start_range)})

* bias and op-amps, copy R
Xbiasr vddr 0 ranger range_br bt1r bt2r bt3r bs1r bs2r bs3r bias
Vtail1r bt1r tail1r 0
Vsink1r sink1r bs1r 0
Vtail2r bt2r tail2r 0
Vsink2r sink2r bs2r 0
Vtail3r bt3r tail3r 0
Vsink3r sink3r bs3r 0
Vop1r vddr vop1r 0
Xop1r vop1r 0 agndr out1r out1r tail1r sink1r opamp
XCL1r out1r 0 sky130_fd_pr__cap_mim_m3_1 W=14.81 L=14.81 MF=1 $ the loop bench's loads: about 0.45 pF
Vop2r vddr vop2r 0
Xop2r vop2r 0 agndr out2r out2r tail2r sink2r opamp
XCL2r out2r 0 sky130_fd_pr__cap_mim_m3_1 W=19.69 L=19.69 MF=1 $ about 0.79 pF
Vop3r vddr vop3r 0
Xop3r vop3r 0 agndr out3r out3r tail3r sink3r opamp3
XCL3r out3r 0 sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 MF=1 $ about 2.5 pF, the ADC input and the array

* bias and op-amps, copy Z
Xbiasz vddz 0 rangez range_bz bt1z bt2z bt3z bs1z bs2z bs3z bias
Vtail1z bt1z tail1z 0
Vsink1z sink1z bs1z 0
Vtail2z bt2z tail2z 0
Vsink2z sink2z bs2z 0
Vtail3z bt3z tail3z 0
Vsink3z sink3z bs3z 0
Vop1z vddz vop1z 0
Xop1z vop1z 0 agndz out1z out1z tail1z sink1z opamp
XCL1z out1z 0 sky130_fd_pr__cap_mim_m3_1 W=14.81 L=14.81 MF=1
Vop2z vddz vop2z 0
Xop2z vop2z 0 agndz out2z out2z tail2z sink2z opamp
XCL2z out2z 0 sky130_fd_pr__cap_mim_m3_1 W=19.69 L=19.69 MF=1
Vop3z vddz vop3z 0
Xop3z vop3z 0 agndz out3z out3z tail3z sink3z opamp3
XCL3z out3z 0 sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 MF=1

* bias and op-amps, copy S
Xbiass vdds 0 ranges range_bs bt1s bt2s bt3s bs1s bs2s bs3s bias
Vtail1s bt1s tail1s 0
Vsink1s sink1s bs1s 0
Vtail2s bt2s tail2s 0
Vsink2s sink2s bs2s 0
Vtail3s bt3s tail3s 0
Vsink3s sink3s bs3s 0
Vop1s vdds vop1s 0
Xop1s vop1s 0 agnds out1s out1s tail1s sink1s opamp
XCL1s out1s 0 sky130_fd_pr__cap_mim_m3_1 W=14.81 L=14.81 MF=1
Vop2s vdds vop2s 0
Xop2s vop2s 0 agnds out2s out2s tail2s sink2s opamp
XCL2s out2s 0 sky130_fd_pr__cap_mim_m3_1 W=19.69 L=19.69 MF=1
Vop3s vdds vop3s 0
Xop3s vop3s 0 agnds out3s out3s tail3s sink3s opamp3
XCL3s out3s 0 sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 MF=1

* Gear integration is used because trapezoidal ringing on the capacitive
* part of the measured currents reads as a late start.
.option method=gear

* core forced on for the final currents, core and cascode lines forced off for the second start
.nodeset v(xbiasz.vbp)={vdd-1.1} v(xbiasz.vbn)=0.5
.nodeset v(xbiass.vbp)={vdd-1.1} v(xbiass.vbn)=0.5
.ic v(xbiasz.vbp)={vdd} v(xbiasz.vbn)=0 v(xbiasz.nr)=0 v(xbiasz.start)=0 v(xbiasz.kick)={vdd}
.ic v(xop1z.vcas)=0 v(xop2z.vcas)=0 v(xop3z.vcas)=0

.control
set num_threads=1
op
foreach line tail1 tail2 tail3 sink1 sink2 sink3
  let final_{$line} = i(v{$line}z)
end
foreach k 1 2 3
  let final_supply{$k} = i(vop{$k}z)
end

* final currents of copy S on the other range
alterparam flip=1
reset
op
foreach line tail1 tail2 tail3 sink1 sink2 sink3
  let final_{$line} = i(v{$line}s)
end
foreach k 1 2 3
  let final_supply{$k} = i(vop{$k}s)
end
alterparam flip=0
reset

save i(vtail1r) i(vtail2r) i(vtail3r) i(vsink1r) i(vsink2r) i(vsink3r) i(vtail1z) i(vtail2z) i(vtail3z) i(vsink1z) i(vsink2z) i(vsink3z)
save i(vop1r) i(vop2r) i(vop3r)
save i(vop1z) i(vop2z) i(vop3z)
save i(vtail1s) i(vtail2s) i(vtail3s) i(vsink1s) i(vsink2s) i(vsink3s) i(vop1s) i(vop2s) i(vop3s)
tran 10n 40u 0 50n

* last time that any bias line or op-amp supply current lies outside 5% of its final value
* A final current of almost nothing means that the forced operating point
* failed, which counts as never started.
foreach copy r z
  let outside = 0 * time
  let dead = 0
  foreach line tail1 tail2 tail3 sink1 sink2 sink3
    let final = op1.final_{$line}
    if final lt 1e-9
      let dead = 1
    end
    let outside = outside + (abs(i(v{$line}{$copy}) - final) gt 0.05 * abs(final))
  end

  * each op-amp's supply current, which a dead cascode line leaves short
  foreach k 1 2 3
    let final = op1.final_supply{$k}
    if abs(final) lt 1e-9
      let dead = 1
    end
    let supply = i(vop{$k}{$copy})
    let outside = outside + (abs(supply - final) gt 0.05 * abs(final))
  end
  let start_{$copy} = vecmax((outside gt 0) * time) * 1e6
  if outside[length(time) - 1] gt 0
    let start_{$copy} = 1000
  end
  if dead gt 0
    let start_{$copy} = 1000
  end
end

let time_us = max(start_r, start_z)
echo ramp_start_us = $&start_r
echo zero_state_start_us = $&start_z
echo time_us = $&time_us

* last time after each range step that a bias line or op-amp supply current
* of copy S lies outside 5% of its final value on the new range
foreach k 1 2
  if $k = 1
    let from = step_up
    let until = step_down
    set finals = op2
  else
    let from = step_down
    let until = time[length(time) - 1]
    set finals = op1
  end
  let outside = 0 * time
  let dead = 0
  foreach line tail1 tail2 tail3 sink1 sink2 sink3
    let final = {$finals}.final_{$line}
    if abs(final) lt 1e-9
      let dead = 1
    end
    let outside = outside + (abs(i(v{$line}s) - final) gt 0.05 * abs(final))
  end
  foreach j 1 2 3
    let final = {$finals}.final_supply{$j}
    if abs(final) lt 1e-9
      let dead = 1
    end
    let outside = outside + (abs(i(vop{$j}s) - final) gt 0.05 * abs(final))
  end
  let outside = outside * (time gt from) * (time le until)
  let settle = vecmax((outside gt 0) * (time - from)) * 1e6

  * still outside in the last 0.5 us before the next step: never settled
  if settle gt (until - from) * 1e6 - 0.5
    let settle = 1000
  end
  if dead gt 0
    let settle = 1000
  end
  let settle{$k} = settle
end

let range_settle_us = max(settle1, settle2)
echo range_step_us = $&settle1
echo range_return_us = $&settle2
echo range_settle_us = $&range_settle_us

* ramp copy for the datasheet's start-up curve
set wr_singlescale
set wr_vecnames
wrdata startup.dat i(vtail1r) i(vtail2r) i(vtail3r) i(vsink1r) i(vsink2r) i(vsink3r) i(vop1r) i(vop2r) i(vop3r)
.endc

.end
