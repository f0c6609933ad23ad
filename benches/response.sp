response: tones at 0.5 fe and 2.7904 fe through the whole filter
.param range=1
.include ../cells/filter.spice
.include harness.spice
.param step_scale=1
.csparam step_scale={step_scale}

* supply
vdd vdd 0 {vdd}

* two tones of 0.25 V peak through 100 Ohm
.param amplitude=0.25
vlow tone 0 sin({vdd/2} {amplitude} {0.5*fe})
vhigh source tone sin(0 {amplitude} {2.7904*fe})
rsig source in 100

.save v(in) v(out) v(ready) i(vdd)

.control
set num_threads=1

* step control, converged against half of it (runs/step_control.txt)
let trtol = 1*step_scale
option trtol=$&trtol
echo "step control: trtol $&trtol"
let step = period/20
let stop = period*120
tran $&step $&stop

* power over one period of the lower tone from ready on
let half = vdd/2
meas tran ready_time when v(ready)=$&half rise=1
let start = ready_time
let end = ready_time + 50*period
meas tran supply_current avg i(vdd) from=$&start to=$&end
let power = -supply_current*vdd*1e3
echo "power_mw = $&power"

* waveform for the tone fit, which starts where ready rises
linearize v(in) v(out) v(ready)
set wr_singlescale
set wr_vecnames
wrdata response.dat v(in) v(out) v(ready)
.endc
.end
