Op-amp loop gain and phase margin under the integrating-phase load

* models and cells
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/cells/opamp.spice
.include ../build/cells/opamp3.spice
.include ../build/cells/bias.spice

* parameters
.param vdd=1.8
.param range=1
.param fhalf={1e3*(1+7*range)}
.csparam fhalf={fhalf}

* supplies, agnd and range lines
Vdd vdd 0 {vdd}
Vss vss 0 0
Vagnd agnd_source 0 {vdd/2}
Ragnd agnd_source agnd 1k
Vrange range 0 {vdd*range}
Vrange_b range_b 0 {vdd*(1-range)}

* bias
Xbias vdd vss range range_b tail1 tail2 tail3 sink1 sink2 sink3 bias

* op-amps with their loads
* The 1 GH inductor closes the loop at DC only, and the 1 F capacitor
* injects the test signal at inn above a few microhertz.
Xop1 vdd vss agnd inn1 out1 tail1 sink1 opamp
XCL1 out1 vss sky130_fd_pr__cap_mim_m3_1 W=14.81 L=14.81 MF=1 $ about 0.45 pF: op-amp 1's feedback capacitor in series with its summing node, the capacitors it drives in the scaled array, and wiring
Lfb1 out1 inn1 1G
Cin1 inn1 test1 1
Rsig1 test1 sig1 100
Vsig1 sig1 0 dc 0 ac 1

Xop2 vdd vss agnd inn2 out2 tail2 sink2 opamp
XCL2 out2 vss sky130_fd_pr__cap_mim_m3_1 W=19.69 L=19.69 MF=1 $ about 0.79 pF: op-amp 2's feedback capacitor in series with its summing node, plus the capacitors it samples onto in the scaled array, and wiring
Lfb2 out2 inn2 1G
Cin2 inn2 test2 1
Rsig2 test2 sig2 100
Vsig2 sig2 0 dc 0 ac 1

Xop3 vdd vss agnd inn3 out3 tail3 sink3 opamp3
XCL3 out3 vss sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 MF=1 $ about 2.5 pF: the 2 pF ADC input, about 0.2 pF of feedback network, and margin
Lfb3 out3 inn3 1G
Cin3 inn3 test3 1
Rsig3 test3 sig3 100
Vsig3 sig3 0 dc 0 ac 1

.control
set num_threads=1
save v(out1) v(inn1) v(out2) v(inn2) v(out3) v(inn3)
ac dec 40 10 1g
let freq = real(frequency)
let points = length(freq)

foreach k 1 2 3
  let gain = db(v(out$k) / v(inn$k))
  let phase = 180 / pi * cph(v(out$k) / v(inn$k))

  * inverting path, so the low-frequency phase sits near +180 or -180
  let base = 180
  if phase[0] lt 0
    let base = -180
  end

  * first falling 0 dB crossing, interpolated in log frequency
  let ugb = 0
  let margin = 0
  let done = 0
  let i = 0
  while i lt points - 1
    if done = 0
      if gain[i] ge 0
        if gain[i+1] lt 0
          let share = gain[i] / (gain[i] - gain[i+1])
          let ugb = freq[i] * (freq[i+1] / freq[i]) ^ share
          let margin = phase[i] + share * (phase[i+1] - phase[i]) - base + 180
          let done = 1
        end
      end
    end
    let i = i + 1
  end

  * gain at half the edge
  let half = 0
  let i = 0
  while i lt points - 1
    if freq[i] le fhalf
      if freq[i+1] gt fhalf
        let share = log(fhalf / freq[i]) / log(freq[i+1] / freq[i])
        let half = gain[i] + share * (gain[i+1] - gain[i])
      end
    end
    let i = i + 1
  end

  let ugb_mhz = real(ugb) / 1e6
  let margin_deg = real(margin)
  let half_db = real(half)
  echo op-amp $k
  echo phase_margin_deg = $&margin_deg
  echo ugb_mhz = $&ugb_mhz
  echo loop_gain_db = $&half_db
end
.endc

.end
