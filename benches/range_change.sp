range_change: the clock and the range pin change together, sequencer RTL in Icarus
* direction = 1 changes from range 0 to range 1 (50 to 400 kHz), direction = -1 from range 1 to range 0.
.param direction=1
* step_scale scales the truncation-error control, for step-control runs
.param step_scale=1
.include ../cells/filter.spice
.include sequencer.spice

* Both clocks are low at the change, so the clock mux makes no short pulse.
.param low_period=20u
.param high_period=2.5u
.param old_period={direction > 0 ? low_period : high_period}
.param new_period={direction > 0 ? high_period : low_period}
.param old_pin={direction > 0 ? 0 : vdd}
.param new_pin={direction > 0 ? vdd : 0}
.param change={5*low_period + 11.5u}
.csparam direction={direction}
.csparam step_scale={step_scale}
.csparam new_period={new_period}
.csparam change={change}
.csparam vdd={vdd}

vdd vdd 0 {vdd}

* analog ground at vdd/2 through 1 kOhm
vag agnd_source 0 {vdd/2}
rag agnd_source agnd 1k

* clock through 100 Ohm, 5 ns edges, switched from the old rate to the new one at the change
vold old_clock 0 pulse(0 {vdd} 0 5n 5n {old_period/2-5n} {old_period})
vnew new_clock 0 pulse(0 {vdd} 0 5n 5n {new_period/2-5n} {new_period})
bclock clock_source 0 v={time < change ? v(old_clock) : v(new_clock)}
rclk clock_source clk 100

* range pin and reset through 100 Ohm
vrange pin_source 0 pwl(0 {old_pin} {change} {old_pin} {change+5n} {new_pin})
rrange pin_source range_pin 100
vreset reset_source 0 pwl(0 0 5u 0 {5u+5n} {vdd})
rreset reset_source rst_n 100

* tone at half the new range's edge (8 or 1 kHz), 0.25 V peak through 100 Ohm
vtone source 0 sin({vdd/2} 0.25 {0.5/(25*new_period)})
rsig source in 100

* filter, ADC input and a light load on ready
xfilter vdd 0 agnd in out clk range_pin rst_n ready filter
xready ready 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 $ 20 fF
xadc out 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 $ 2 pF
.ic v(xfilter.o1)={vdd/2} v(xfilter.o2)={vdd/2} v(out)={vdd/2}

.save v(in) v(out) v(ready) v(range_pin)

.control
set num_threads=1
if direction * direction <> 1
  echo "range_change: direction must be 1 or -1"
  quit 1
end

* step control
let trtol = 1*step_scale
option trtol=$&trtol
let step = new_period/20
let stop = change + new_period*118
tran $&step $&stop

* clocks of the new range from the change to ready
let threshold = vdd/2
meas tran ready_time when v(ready)=$&threshold rise=1 from=$&change
let ready_clocks = (ready_time - change)/new_period
echo "ready_clocks = $&ready_clocks"

linearize v(in) v(out) v(ready) v(range_pin)
set wr_singlescale
set wr_vecnames
wrdata range_change.dat v(in) v(out) v(ready) v(range_pin)
.endc
.end
