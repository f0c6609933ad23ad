blocks: op-amp gain, bandwidth, DC transfer, slew and swing, prefilter pole, both ranges
* The command bench writes the models, .param vdd and the cells above this body.

* supply and analog ground
vdd vdd 0 {vdd}
.csparam half={vdd/2}
vag agnd_source 0 {vdd/2}
rag agnd_source agnd 1k

* range lines
vrange0 range0 0 0
vrange0_b range0_b 0 {vdd}
vrange1 range1 0 {vdd}
vrange1_b range1_b 0 0

* one bias per range
xbias_a0 vdd 0 range0 range0_b atail10 atail20 atail30 asink10 asink20 asink30 bias
xbias_a1 vdd 0 range1 range1_b atail11 atail21 atail31 asink11 asink21 asink31 bias

* Open loop under load: the loop is closed at DC by 1 GH and a source that
* sets the output level, and the test signal comes in through 1 F. For the
* transient, each copy becomes an integrator of unity gain (0.5 pF in and
* across, the across capacitor left negligible until then), stepped by 1.2 V
* to the low rail, then by 2.4 V to the high rail. The steps take 50 ns,
* because 5 ns steps stall the transient at ff_85C_1v98.
vsig sig_source 0 dc 0 ac 1 pwl(0 0 1u 0 1.05u 1.2 11u 1.2 11.05u -1.2)
rsig sig_source sig 100
xac10 vdd 0 agnd ainn10 aout10 atail10 asink10 opamp
xacload10 aout10 0 sky130_fd_pr__cap_mim_m3_1 W=14.81 L=14.81 MF=1 $ about 0.45 pF, as in the loop bench
lac10 aout10 alevel10 1G
vlevel10 alevel10 ainn10 0
cac10 ainn10 sig 1
cfb10 aout10 ainn10 1e-18
xac20 vdd 0 agnd ainn20 aout20 atail20 asink20 opamp
xacload20 aout20 0 sky130_fd_pr__cap_mim_m3_1 W=19.69 L=19.69 MF=1 $ about 0.79 pF, as in the loop bench
lac20 aout20 alevel20 1G
vlevel20 alevel20 ainn20 0
cac20 ainn20 sig 1
cfb20 aout20 ainn20 1e-18
xac30 vdd 0 agnd ainn30 aout30 atail30 asink30 opamp3
xacload30 aout30 0 sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 MF=1 $ about 2.5 pF, as in the loop bench
lac30 aout30 alevel30 1G
vlevel30 alevel30 ainn30 0
cac30 ainn30 sig 1
cfb30 aout30 ainn30 1e-18
xac11 vdd 0 agnd ainn11 aout11 atail11 asink11 opamp
xacload11 aout11 0 sky130_fd_pr__cap_mim_m3_1 W=14.81 L=14.81 MF=1 $ about 0.45 pF, as in the loop bench
lac11 aout11 alevel11 1G
vlevel11 alevel11 ainn11 0
cac11 ainn11 sig 1
cfb11 aout11 ainn11 1e-18
xac21 vdd 0 agnd ainn21 aout21 atail21 asink21 opamp
xacload21 aout21 0 sky130_fd_pr__cap_mim_m3_1 W=19.69 L=19.69 MF=1 $ about 0.79 pF, as in the loop bench
lac21 aout21 alevel21 1G
vlevel21 alevel21 ainn21 0
cac21 ainn21 sig 1
cfb21 aout21 ainn21 1e-18
xac31 vdd 0 agnd ainn31 aout31 atail31 asink31 opamp3
xacload31 aout31 0 sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 MF=1 $ about 2.5 pF, as in the loop bench
lac31 aout31 alevel31 1G
vlevel31 alevel31 ainn31 0
cac31 ainn31 sig 1
cfb31 aout31 ainn31 1e-18

* prefilter through 100 Ohm like the harness, and a copy held at agnd for its resistance
vpre pre_source 0 dc {vdd/2} ac 1
rpre pre_source pin 100
vdrive drive 0 {vdd/2+0.01}
xpre0 pin pout0 range0 range0_b vdd 0 prefilter
xres0 drive rout0 range0 range0_b vdd 0 prefilter
vheld0 rout0 agnd_held 0
xpre1 pin pout1 range1 range1_b vdd 0 prefilter
xres1 drive rout1 range1 range1_b vdd 0 prefilter
vheld1 rout1 agnd_held 0
vagnd_held agnd_held 0 {vdd/2}

.control
set num_threads=1
save v(agnd) v(ainn10) v(aout10) v(ainn20) v(aout20) v(ainn30) v(aout30)
save v(ainn11) v(aout11) v(ainn21) v(aout21) v(ainn31) v(aout31) v(pout0) v(pout1) vheld0#branch vheld1#branch

* prefilter resistance
op
foreach r 0 1
  let resistance = 0.01 / abs(i(vheld{$r}))
  echo prefilter_resistance_ohm_{$r} = $&resistance
end

* open-loop gain and unity-gain bandwidth, output at agnd (plot ac1)
ac dec 20 0.1 1g
let freq = real(frequency)
let points = length(freq)
foreach r 0 1
  foreach k 1 2 3
    let gain = mag(v(aout{$k}{$r}) / v(ainn{$k}{$r}))
    let ugb = 0
    let i = 0
    while i lt points - 1
      if ugb = 0
        if gain[i] ge 1
          if gain[i+1] lt 1
            let share = log(gain[i]) / log(gain[i] / gain[i+1])
            let ugb = freq[i] * (freq[i+1] / freq[i]) ^ share
          end
        end
      end
      let i = i + 1
    end
    let dc_gain = gain[0]
    echo opamp{$k}_gain_{$r} = $&dc_gain
    if ugb gt 0
      echo opamp{$k}_ugb_hz_{$r} = $&ugb
    end
  end
end

* prefilter pole, 3 dB under its DC gain
foreach r 0 1
  let gain_db = vdb(pout{$r})
  let corner_db = gain_db[0] - 3
  meas ac pole{$r} when gain_db=corner_db
  let pole = pole{$r}
  echo prefilter_pole_hz_{$r} = $&pole
end

* DC transfer from the incremental gain with the output 0.3 V below and
* above agnd (plots ac2 and ac3). With g = 1/gain against output level o,
* the input-referred error o/gain + poly2 o^2 + poly3 o^3 has
* poly2 = (g(+a) - g(-a)) / 4a and poly3 = (g(+a) + g(-a) - 2 g(0)) / 6a^2.
foreach r 0 1
  foreach k 1 2 3
    alter vlevel{$k}{$r} dc = -0.3
  end
end
ac lin 1 0.1 0.1
foreach r 0 1
  foreach k 1 2 3
    alter vlevel{$k}{$r} dc = 0.3
  end
end
ac lin 1 0.1 0.1
foreach r 0 1
  foreach k 1 2 3
    let middle = 1 / mag(ac1.v(aout{$k}{$r})[0] / ac1.v(ainn{$k}{$r})[0])
    let low = 1 / mag(ac2.v(aout{$k}{$r}) / ac2.v(ainn{$k}{$r}))
    let high = 1 / mag(ac3.v(aout{$k}{$r}) / ac3.v(ainn{$k}{$r}))
    let poly2 = (high - low) / 1.2
    let poly3 = (high + low - 2 * middle) / 0.54
    echo opamp{$k}_poly2_{$r} = $&poly2
    echo opamp{$k}_poly3_{$r} = $&poly3
  end
end

* slew rate and output swing, falling after the first step, rising after the
* second; the rate is read between levels, clear of the edges' feedthrough
foreach r 0 1
  foreach k 1 2 3
    alter vlevel{$k}{$r} dc = 0
    alter cac{$k}{$r} = 0.5p
    alter cfb{$k}{$r} = 0.5p
  end
end
tran 2n 21u
foreach r 0 1
  foreach k 1 2 3
    let level1 = half - 0.1
    let level2 = half - 0.5
    let level3 = half - 0.3
    let level4 = half + 0.1
    meas tran fall1 when v(aout{$k}{$r})=$&level1 fall=1 td=1u
    meas tran fall2 when v(aout{$k}{$r})=$&level2 fall=1 td=1u
    meas tran rise1 when v(aout{$k}{$r})=$&level3 rise=1 td=11u
    meas tran rise2 when v(aout{$k}{$r})=$&level4 rise=1 td=11u
    meas tran low min v(aout{$k}{$r}) from=6u to=11u
    meas tran high max v(aout{$k}{$r}) from=16u to=21u
    let down = 0.4 / (fall2 - fall1)
    let up = 0.4 / (rise2 - rise1)
    echo opamp{$k}_slew_down_{$r} = $&down
    echo opamp{$k}_slew_up_{$r} = $&up
    echo opamp{$k}_out_low_{$r} = $&low
    echo opamp{$k}_out_high_{$r} = $&high
  end
end
.endc
.end
