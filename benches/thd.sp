thd: 1 kHz at 0.5 Vpp through the whole filter on the low range
.param range=0
.include ../cells/filter.spice
.include harness.spice

.param step_scale=1
.csparam step_scale={step_scale}

* supply
vdd vdd 0 {vdd}

* 0.25 V peak through 100 Ohm
vtone source 0 sin({vdd/2} 0.25 1k)
rsig source in 100

.save v(in) v(xfilter.vin) v(xfilter.o1) v(xfilter.o2) v(out) v(ready)

.control
set num_threads=1

* step control, converged against half of it (runs/thd.txt)
* Harmonics near -75 dBc are tens of microvolts on a 0.9 V node, so reltol
* is tightened with trtol; at the default reltol they move by 4 to 6 dB.
let reltol = 1e-4*step_scale
let trtol = 0.125*step_scale
option reltol=$&reltol
option trtol=$&trtol
let step = period/20
let stop = period*640
tran $&step $&stop
linearize v(in) v(xfilter.vin) v(xfilter.o1) v(xfilter.o2) v(out) v(ready)
set wr_singlescale
set wr_vecnames
wrdata thd.dat v(in) v(xfilter.vin) v(xfilter.o1) v(xfilter.o2) v(out) v(ready)
.endc
.end
