swing: 1 Vpp near the edge through the whole filter, distance of the op-amp outputs from the rails
.param range=1
.include ../cells/filter.spice
.include harness.spice

* supply
vdd vdd 0 {vdd}

* 0.5 V peak at 1.06 fe, where op-amp 2 peaks, 0.9 dB over the output's peak
vtone source 0 sin({vdd/2} 0.5 {1.06*fe})
rsig source in 100

.save v(xfilter.o1) v(xfilter.o2) v(out)
* same step control as the other whole-filter decks
.option trtol=1

.control
set num_threads=1
let step = period/20
let stop = period*100
tran $&step $&stop

* The slowest ladder mode (a pole pair at |z| = 0.910) has a time constant of
* 10.6 clocks, so 60 clocks leave 0.35 % of the start-up transient.
let start = period*60
meas tran high1 max v(xfilter.o1) from=$&start to=$&stop
meas tran low1 min v(xfilter.o1) from=$&start to=$&stop
meas tran high2 max v(xfilter.o2) from=$&start to=$&stop
meas tran low2 min v(xfilter.o2) from=$&start to=$&stop
meas tran high3 max v(out) from=$&start to=$&stop
meas tran low3 min v(out) from=$&start to=$&stop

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
