supply: 20 mV ripple on vdd, input at analog ground
.param range=1
.param ripple_hz=0
.param ripple_fold=0
.include ../cells/filter.spice
.include harness.spice

* supply with 20 mV peak ripple, 0.5 fe unless ripple_hz is given
* ripple_fold = 1 puts it at fc - fe/2, which sampling folds onto fe/2.
.param ripple_direct={ripple_hz > 0 ? ripple_hz : 0.5*fe}
.param ripple={ripple_fold > 0 ? fc - 0.5*fe : ripple_direct}
vdd vdd 0 dc {vdd} sin({vdd} 0.02 {ripple})

* input held at vdd/2 through 100 Ohm
vin source 0 {vdd/2}
rsig source in 100

.save v(vdd) v(out)
* The default truncation-error control reads a false supply tone, because the
* ripple moves the clock edges by a fraction of a nanosecond. With the co-simulated
* sequencer trtol=1 still reads the rejection about 7 dB low at ss_n40C_1v62, against
* 0.5 and 0.25, which agree; trtol=1 is kept for CI time, so the figure is a low bound.
.option trtol=1

.control
set num_threads=1
let step = period/20
let stop = period*200
tran $&step $&stop
linearize v(vdd) v(out)
set wr_singlescale
set wr_vecnames
wrdata supply.dat v(vdd) v(out)
.endc
.end
