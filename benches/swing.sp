swing: 1 Vpp near the edge through the whole filter, distance of the op-amp outputs from the rails
.param range=1
.include ../cells/filter.spice
.include harness.spice
.param step_scale=1
.csparam step_scale={step_scale}

* supply
vdd vdd 0 {vdd}

* 0.5 V peak at 1.06 fe, where op-amp 2 peaks, 0.9 dB over the output's peak
vtone source 0 sin({vdd/2} 0.5 {1.06*fe})
rsig source in 100

.save v(xfilter.o1) v(xfilter.o2) v(out) v(ready)

.control
set num_threads=1

* step control, converged against half of it (runs/step_control.txt)
let trtol = 1*step_scale
option trtol=$&trtol
echo "step control: trtol $&trtol"
let step = period/20
let stop = period*100
tran $&step $&stop

* 30 clocks from ready on, more than one period of the tone
let half = vdd/2
meas tran ready_time when v(ready)=$&half rise=1
let start = ready_time
let end = ready_time + 30*period
if end > stop
  echo "swing: the run ends before 30 clocks after ready"
  quit 1
end
meas tran high1 max v(xfilter.o1) from=$&start to=$&end
meas tran low1 min v(xfilter.o1) from=$&start to=$&end
meas tran high2 max v(xfilter.o2) from=$&start to=$&end
meas tran low2 min v(xfilter.o2) from=$&start to=$&end
meas tran high3 max v(out) from=$&start to=$&end
meas tran low3 min v(out) from=$&start to=$&end

* least distance from either rail
echo "o1 from $&low1 to $&high1, o2 from $&low2 to $&high2, out from $&low3 to $&high3"
let margin = vdd - high1
foreach distance $&low1 $&low2 $&low3
  if $distance < margin
    let margin = $distance
  end
end
foreach high $&high2 $&high3
  if vdd - $high < margin
    let margin = vdd - $high
  end
end
echo "rail_margin_v = $&margin"
.endc
.end
