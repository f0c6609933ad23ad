* whole-filter harness: clock, analog ground, range pin, filter and ADC load
.param fc={range > 0.5 ? 400e3 : 50e3}
.param fe={fc/25}
.param period={1/fc}
.csparam period={period}
.csparam vdd={vdd}

* analog ground at vdd/2 through 1 kOhm, no ripple
vag agnd_source 0 {vdd/2}
rag agnd_source agnd 1k

* clock through 100 Ohm, 5 ns edges
vclk clock_source 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
rclk clock_source clk 100

* range pin
vrange range_pin 0 {range*vdd}

* reset released a quarter clock in, through 100 Ohm
vreset reset_source 0 pwl(0 0 {period/4} 0 {period/4+5n} {vdd})
rreset reset_source rst_n 100

* filter, ADC input and a light load on ready
xfilter vdd 0 agnd in out clk range_pin rst_n ready filter
xready ready 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 $ 20 fF
xadc out 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 $ 2 pF

* integrators start at analog ground
.ic v(xfilter.o1)={vdd/2} v(xfilter.o2)={vdd/2} v(out)={vdd/2}

* sequencer RTL in Icarus, whose outputs drive the filter's kit buffers
.include sequencer.spice
