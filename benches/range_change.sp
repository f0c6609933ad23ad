range_change: the clock moves from 50 to 400 kHz with the range pin, sequencer as kit gates
.include ../cells/filter.spice
.include ../build/rtl/sequencer_gates.spice

* Both clocks are low at the change, so the clock mux makes no short pulse.
.param low_period=20u
.param high_period=2.5u
.param change={5*low_period + 11.5u}
.csparam high_period={high_period}
.csparam change={change}
.csparam vdd={vdd}

vdd vdd 0 {vdd}

* analog ground at vdd/2 through 1 kOhm
vag agnd_source 0 {vdd/2}
rag agnd_source agnd 1k

* clock through 100 Ohm, 5 ns edges, switched between the two rates at the change
vlow low_clock 0 pulse(0 {vdd} 0 5n 5n {low_period/2-5n} {low_period})
vhigh high_clock 0 pulse(0 {vdd} 0 5n 5n {high_period/2-5n} {high_period})
bclock clock_source 0 v={time < change ? v(low_clock) : v(high_clock)}
rclk clock_source clk 100

* range pin and reset through 100 Ohm
vrange pin_source 0 pwl(0 0 {change} 0 {change+5n} {vdd})
rrange pin_source range_pin 100
vreset reset_source 0 pwl(0 0 5u 0 {5u+5n} {vdd})
rreset reset_source rst_n 100

* tone at half the high-range edge, 0.25 V peak through 100 Ohm
vtone source 0 sin({vdd/2} 0.25 8k)
rsig source in 100

* filter, ADC input and a light load on ready
xfilter vdd 0 agnd in out clk range_pin rst_n ready filter
xready ready 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 $ 20 fF
xadc out 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 $ 2 pF
.ic v(xfilter.o1)={vdd/2} v(xfilter.o2)={vdd/2} v(out)={vdd/2}

.save v(in) v(out) v(ready)
* The kit's flops need reltol=1e-4 here. At the default, one time step can span a clock
* edge and a flop's output, and a direct flop-to-flop path then races through.
.option trtol=1 reltol=1e-4

.control
set num_threads=1
let step = high_period/20
let stop = change + high_period*118
tran $&step $&stop

* clocks of the high range from the change to ready
let threshold = vdd/2
meas tran ready_time when v(ready)=$&threshold rise=1 from=$&change
let ready_clocks = (ready_time - change)/high_period
echo "ready_clocks = $&ready_clocks"

linearize v(in) v(out) v(ready)
set wr_singlescale
set wr_vecnames
wrdata range_change.dat v(in) v(out) v(ready)
.endc
.end
