Capacitor array: each driven net's capacitance into each integrator against the typed-out array

* models and cells
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/cells/capacitors.spice

* One copy of the array for each driven net, which alone carries 1 V at 1 MHz.
* The summing and right-plate nets sit at AC ground through ammeters, so the
* imaginary current into one of them over 2 pi f is the capacitance between the
* two nets, wiring included.
.subckt excite driven=0
xarray s1 o1 o3 r1 a_in a_d1 a_12 s2 o2 r2 a_21 a_23 s3 r3 a_32 a_d3 0 capacitors
vs1 s1 0 0
vr1 r1 0 0
vs2 s2 0 0
vr2 r2 0 0
vs3 s3 0 0
vr3 r3 0 0
vo1 o1 0 0 ac {driven == 1}
vo2 o2 0 0 ac {driven == 2}
vo3 o3 0 0 ac {driven == 3}
va_in a_in 0 0 ac {driven == 4}
va_d1 a_d1 0 0 ac {driven == 5}
va_12 a_12 0 0 ac {driven == 6}
va_21 a_21 0 0 ac {driven == 7}
va_23 a_23 0 0 ac {driven == 8}
va_32 a_32 0 0 ac {driven == 9}
va_d3 a_d3 0 0 ac {driven == 10}
.ends

xo1 excite driven=1
xo2 excite driven=2
xo3 excite driven=3
xa_in excite driven=4
xa_d1 excite driven=5
xa_12 excite driven=6
xa_21 excite driven=7
xa_23 excite driven=8
xa_32 excite driven=9
xa_d3 excite driven=10

* The dummy units float, so every node gets a path to ground far above the
* capacitors' impedance (3 MOhm for a unit at 1 MHz).
.option rshunt=1e12

.control
ac lin 1 1e6 1e6
let omega = 2 * pi * 1e6

* typed-out units of cells/capacitors.cir, in the order o1 o2 o3 a_in a_d1 a_12 a_21 a_23 a_32 a_d3
compose typed1 values 15.456 0 1.000 5.377 3.489 3.985 0 0 0 0
compose typed2 values 0 19.317 0 0 0 0 3.931 3.000 0 0
compose typed3 values 1.310 0 11.796 0 0 0 0 0 3.985 2.662

* Each integrator's measured capacitors are scaled so that its integrating
* capacitor equals the typed one, and every driven net is held to its typed
* value, zero where the array has no capacitor, in fF of a 50 fF unit.
let worst = 0
foreach integrator 1 2 3
    let measured = vector(10)
    let k = 0
    foreach net o1 o2 o3 a_in a_d1 a_12 a_21 a_23 a_32 a_d3
        let measured[k] = (imag(i(v.x{$net}.vs{$integrator})) + imag(i(v.x{$net}.vr{$integrator}))) / omega * 1e15
        let k = k + 1
    end
    let typed = typed$integrator * 50
    let own = $integrator - 1
    let error = measured / measured[own] * typed[own] - typed
    let k = 0
    foreach net o1 o2 o3 a_in a_d1 a_12 a_21 a_23 a_32 a_d3
        let value = measured[k]
        let deviation = error[k]
        echo "integrator $integrator from $net: $&value fF, error $&deviation fF"
        let k = k + 1
    end
    let largest = vecmax(abs(error))
    if largest > worst
        let worst = largest
    end
end
echo "worst_error_ff = $&worst"
.endc

.end
