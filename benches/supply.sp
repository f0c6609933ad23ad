supply: 20 mV ripple on vdd, input at analog ground
.param range=1
.param ripple_hz=0
.param ripple_fold=0
.include ../cells/filter.spice
.include harness.spice
.param step_scale=1
.csparam step_scale={step_scale}

* supply with 20 mV peak ripple, 0.5 fe unless ripple_hz is given
* ripple_fold = 1 puts it at fc - fe/2, which sampling folds onto fe/2.
.param ripple_direct={ripple_hz > 0 ? ripple_hz : 0.5*fe}
.param ripple={ripple_fold > 0 ? fc - 0.5*fe : ripple_direct}
vdd vdd 0 dc {vdd} sin({vdd} 0.02 {ripple})

* input held at vdd/2 through 100 Ohm
vin source 0 {vdd/2}
rsig source in 100

.save v(vdd) v(out) v(ready)

.control
set num_threads=1

* step control, converged against half of it (runs/step_control.txt)
let trtol = 0.125*step_scale
option trtol=$&trtol
echo "step control: trtol $&trtol"
let step = period/20
let stop = period*170
tran $&step $&stop

* two periods of the ripple at fe/2 from ready on
linearize v(vdd) v(out) v(ready)
set wr_singlescale
set wr_vecnames
wrdata supply.dat v(vdd) v(out) v(ready)
.endc
.end
