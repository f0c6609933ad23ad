offset: output offset with the input at analog ground
.param range=1
.include ../cells/filter.spice
.include harness.spice
.param step_scale=1
.csparam step_scale={step_scale}

* supply
vdd vdd 0 {vdd}

* input held at vdd/2 through 100 Ohm
vin source 0 {vdd/2}
rsig source in 100

.save v(out) v(ready)
.option klu

.control
set num_threads=1

* step control, converged against half of it (runs/step_control.txt)
let trtol = 1*step_scale
option trtol=$&trtol
echo "step control: trtol $&trtol"
let step = period/20
let stop = period*74
tran $&step $&stop

* average over four clocks from ready on
let half = vdd/2
meas tran ready_time when v(ready)=$&half rise=1
let start = ready_time
let end = ready_time + 4*period
if end > stop
  echo "offset: the run ends before four clocks after ready"
  quit 1
end
meas tran output avg v(out) from=$&start to=$&end
let offset = (output - vdd/2)*1e3
echo "offset_mv = $&offset"
.endc
.end
