offset: output offset with the input at analog ground
.param range=1
.include ../cells/filter.spice
.include harness.spice

* supply
vdd vdd 0 {vdd}

* input held at vdd/2 through 100 Ohm
vin source 0 {vdd/2}
rsig source in 100

.save v(out)

* One mismatch sample read -3.49 mV at the default control and -3.16 mV at trtol=1,
* more than 0.2 mV apart, so this deck takes the same control as the others.
* KLU reads within 0.01 mV of the default solver here and saves a sixth of the time.
.option trtol=1 klu

.control
set num_threads=1
let step = period/20
let stop = period*60
tran $&step $&stop

* average over the last ten clocks, five time constants of the slowest mode in
let start = period*50
meas tran output avg v(out) from=$&start to=$&stop
let offset = (output - vdd/2)*1e3
echo "offset_mv = $&offset"
.endc
.end
