response: tones at 0.5 fe and 2.7904 fe through the whole filter
.param range=1
.include ../cells/filter.spice
.include harness.spice

* supply
vdd vdd 0 {vdd}

* two tones of 0.25 V peak through 100 Ohm
.param amplitude=0.25
vlow tone 0 sin({vdd/2} {amplitude} {0.5*fe})
vhigh source tone sin(0 {amplitude} {2.7904*fe})
rsig source in 100

.save v(in) v(out) i(vdd)
* The default truncation-error control reads a false supply tone, because the
* ripple moves the clock edges by a fraction of a nanosecond; trtol=1 agrees with 0.5.
.option trtol=1

.control
set num_threads=1
let step = period/20
let stop = period*110
tran $&step $&stop

* power over the fit window
let start = period*60
meas tran supply_current avg i(vdd) from=$&start to=$&stop
let power = -supply_current*vdd*1e3
echo "power_mw = $&power"

* waveform for the tone fit
linearize v(in) v(out)
set wr_singlescale
set wr_vecnames
wrdata response.dat v(in) v(out)
.endc
.end
