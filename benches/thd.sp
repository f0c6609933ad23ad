thd: 1 kHz at 0.5 Vpp through the whole filter on the low range
.param range=0
.include ../cells/filter.spice
.include harness.spice

* supply
vdd vdd 0 {vdd}

* 0.25 V peak through 100 Ohm
vtone source 0 sin({vdd/2} 0.25 1k)
rsig source in 100

.save v(in) v(out)
* same step control as the response deck
.option trtol=1

.control
set num_threads=1
let step = period/20
let stop = period*360
tran $&step $&stop
linearize v(in) v(out)
set wr_singlescale
set wr_vecnames
wrdata thd.dat v(in) v(out)
.endc
.end
