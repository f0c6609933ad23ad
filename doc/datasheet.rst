ammonite-voice voice-band anti-aliasing filter
==============================================

ammonite-voice is a third-order switched-capacitor elliptic low-pass filter for the audio input of a SKY130 microcontroller, placed ahead of its on-chip ADC. It replaces an off-chip RC network. The response has 0.18 dB of passband ripple, at least 36.14 dB of stopband from 2.7904 times the edge frequency fe, and a transmission zero at 3.1951 fe. One pin selects the range: a 2 kHz edge at a 50 kHz clock, or a 16 kHz edge at a 400 kHz clock.

The clock is 25 times the edge on both ranges, so one capacitor array serves both. The range pin scales the bias of the three op-amps by 8 instead, which keeps their bandwidth and slew rate in proportion to the clock. A first-order RC prefilter with its pole at 8 fe removes what would alias around the clock, and the output drives the 2 pF sampling capacitor of the ADC directly.

Features
--------

- Third-order elliptic low-pass: 0.18 dB ripple, 36.14 dB stopband from 2.7904 fe
- Two ranges from one pin: fe = 2 kHz (clock 50 kHz) or 16 kHz (clock 400 kHz)
- Range-scaled bias (8:1), so op-amp speed and power follow the clock
- On-chip RC prefilter at 8 fe, on res_high_po and MIM capacitors
- 1 Vpp input and output around the analog ground, from DC to 2 fe
- 0.216 mW on the high range at 1.8 V and 27 C
- Cascoded op-amp inputs for supply rejection, 60.7 dB at 1.8 V and 27 C on the low range
- 1.62 to 1.98 V, -40 to 85 C, SKY130 1.8 V devices

Block diagram
-------------

::

    range_pin ──► sequencer ──► range, range_b ──► prefilter pole and bias current
    rst_n ──────►  (on clk) ──► ready

    in ──► prefilter ──► integrator 1 ◄──► integrator 2 ◄──► integrator 3 ──► out ──► ADC (2 pF)
           RC, 8 fe       (o1 = -V1)        (o2 = I2)          (o3 = V3)
                              └─────── C2 couples V1 and V3 ───────┘

    clk ──► clock generator ── p1 p2 p1d p2d and complements ──► 20 transmission gates
    vdd ──► bias (beta multiplier, start-up, 8:1 steered range mirror) ──► op-amp tails and sinks
    agnd ◄── from the system, vdd/2

The ladder is an LDI leapfrog of three parasitic-insensitive integrators on MIM capacitors. Integrators 1 and 2 are scaled so that their outputs peak 0.9 dB above the filter output for any input from DC to 2 fe, which keeps every op-amp inside its swing. The output is the held output of integrator 3 and changes once a clock.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 20 56

   * - Pin
     - Direction
     - Level
     - Description
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - Analog supply, for this block alone
   * - vss
     - supply
     - 0 V
     - Ground
   * - agnd
     - input
     - vdd/2
     - Analog ground from the system, through a source of about 1 kOhm
   * - in
     - input
     - agnd ± 0.5 V
     - Audio input, into the prefilter resistor
   * - out
     - output
     - agnd ± 0.5 V
     - Filtered output, held between clock updates, for a load of 2 pF
   * - clk
     - input
     - 0 to vdd
     - Filter clock, 50 kHz on range 0 or 400 kHz on range 1, 50% duty
   * - range_pin
     - input
     - 0 or vdd
     - Range select: low for the 2 kHz edge, high for the 16 kHz edge
   * - rst_n
     - input
     - 0 or vdd
     - Reset of the range sequencer, active low
   * - ready
     - output
     - 0 or vdd
     - High once the filter has settled on the selected range

The range sequencer synchronises range_pin to clk, so the bias and the prefilter change range on a clock edge. ready falls as soon as range_pin and the synchronised range differ, and rises at least 64 clocks after a reset or a range change. The 64 clocks cover five time constants of the slowest ladder mode (10.4 clocks each) and the bias start-up.

Operation
---------

Apply vdd, agnd and the clock of the chosen range, then release rst_n. The bias starts within 20 us of a 10 us supply ramp, and the output is valid once ready is high. To change range, change the clock and range_pin together. The bias keeps running through the change and its currents settle within 2 us. The edge follows the clock, but the prefilter pole and the op-amps' bias follow range_pin, so a clock of the other range gives the wrong prefilter and either slow op-amps or eight times the power.

The input is the prefilter itself: a res_high_po string of 713 kOhm on range 0, of which seven eighths are shorted on range 1 (89 kOhm), into 13.5 pF. A source resistance adds to that string and lowers the prefilter pole. For example, 10 kOhm lowers the pole by 10% on range 1, which moves the gain at 0.5 fe by 0.004 dB and adds 0.11 dB of attenuation at 2.7904 fe. The testbenches drive the input from 100 Ohm.

Electrical characteristics
--------------------------

Unless noted, every figure is taken at the three corners of the specification (tt_27C_1v80, ss_n40C_1v62 and ff_85C_1v98) on both ranges, with agnd at vdd/2 through 1 kOhm, the clock and input through 100 Ohm with 5 ns clock edges, and 2 pF on the output. Typ is the tt_27C_1v80 figure, and min and max are the extremes over the three corners. Where a row covers both ranges or all three op-amps, typ is the least favourable of them. A dash means that the run named does not record that figure.

Each figure names its run and its level:

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Run
     - What was run
   * - CI
     - ``signoff run signoff/filter.toml`` inside ``.ci/run``, the CI run of commit 757993e in a clean clone on 2026-12-25 with an empty HOME
   * - opamp
     - ``signoff run signoff/opamp.toml`` in the same CI run
   * - switch
     - ``signoff run signoff/switch.toml`` in the same CI run
   * - capacitors
     - ``signoff run signoff/capacitors.toml`` in the same CI run
   * - ladder
     - ``tools/ladder.tcl`` on the built ``capacitors`` netlist and on the extracted array, the discrete-time response of the capacitor ratios with ideal op-amps and switches, printed by the same CI run
   * - flow
     - the ``flow`` bench of the CI run, the kit's OpenROAD flow on the sequencer
   * - gates
     - ``make range-change-gates`` (``runs/range_change_gates.txt``), the range-change bench at tt_27C_1v80 with the sequencer's synthesised gates at transistor level, recorded at commit 2c2bc25 before the bias was steered and the switch and array were drawn, not rerun on this design
   * - down
     - ``make range-change-down`` (``runs/range_change_down.txt``), the range-change bench from range 1 to range 0 (clock 400 to 50 kHz) at the three corners, recorded at commit 2c2bc25 before the bias was steered and the switch and array were drawn, not rerun on this design
   * - crossings
     - ``make crossings`` (``runs/crossings.txt``), the block benches and the whole-filter response and supply benches at four corners outside the specification's three, on both ranges, recorded at commit 0ecfe88 before the bias was steered and the switch and array were drawn, not rerun on this design
   * - step
     - ``make step-control`` (``runs/step_control.txt``) at commit 757993e, each whole-filter bench at its CI step control and at half of it, at one to three corners and ranges
   * - typical
     - ``make response-typical`` (``runs/response_typical.txt``), the response bench at tt_27C_1v80, not rerun on this design
   * - offset
     - ``make offset-samples`` (``runs/offset_samples.txt``), before the sequencer, not rerun on this design
   * - thd
     - ``make thd`` (``runs/thd.txt``), 1 kHz at 0.5 Vpp on range 0 at tt_27C_1v80, transistors at reltol=1e-4 and trtol=0.125, at half of both and with ideal switches, and the model, on the design of commit 47a5acc, before the bias was steered and the switch and array were drawn, not rerun on this design
   * - supply
     - ``make supply-sweep`` (``runs/supply_sweep.txt``) at trtol=1, not rerun on this design
   * - startup
     - ``make doc/startup.png``, the start-up bench at tt_27C_1v80, not rerun on this design

The CI, down, crossings, step, typical and supply runs simulate the filter with its range sequencer, whose RTL runs in Icarus through ngspice's ``d_cosim`` and drives kit buffers at transistor level. The gates run puts the sequencer's gate netlist in place of the RTL, at reltol=1e-4 for the kit's flops. The offset run predates the sequencer and drives the range lines from two inverters.

In the CI, gates, down, crossings and step runs each whole-filter bench finds when ready rises in its own run and opens its measurement window there. The window is 50 clocks for the response, 100 clocks for supply rejection, 4 clocks for the offset, 30 clocks for the swing and 50 clocks of the new range after a range change. In the CI and step runs the supply bench runs at trtol=0.125 and the others at trtol=1. In the step run, halving the step control moves every figure but the supply rejection by less than a tenth of its row's margin. The supply rejection moves by less than 0.6 dB at the row's least margins and by 1.53 dB at one other point (see Supply rejection below).

The gates, down, crossings and thd records come from the cells of the CI run of commit 5175003, which had not changed from commit 2c2bc25 to commit 47a5acc. On that design the bias switched its high-range units at their gates, so that a change to range 1 restarted it. The op-amp rows did not yet end on source columns, and the switch and the capacitor array were schematics with estimated wire loads. The typical, offset, supply and startup records, and the model sweeps drawn from the typical record, are older still and date from commit 13e9413. They simulate every extracted finger as its own device, and their whole-filter benches read fixed windows counted from the start of the run, with the supply bench at trtol=1. None of these records was rerun on this design, and their figures never enter the tables' min, typ and max.

.. list-table::
   :header-rows: 1
   :widths: 12 62 26

   * - Level
     - Meaning
     - Runs
   * - filter
     - Whole filter in ngspice. The op-amps and the bias are extracted from their layouts (C only), with the parallel fingers of each device merged into one device of summed width (nf set to the finger count) by ``tools/merge_fingers.tcl``. The switch and the capacitor array are Magic's own extraction, wiring couplings included. The clock generator and the prefilter are schematics with estimated wire loads.
     - CI, step
   * - earlier filter
     - Whole filter as above on the cells of commit 5175003, with the first bias and op-amp layouts merged in the same way, and the switch and the capacitor array as schematics with estimated wire loads
     - gates, down, crossings, thd
   * - all fingers
     - Whole filter on the cells of commit 13e9413, with every extracted finger simulated as its own device, as Magic writes it, and the switch and the capacitor array as schematics
     - typical, offset, supply
   * - extracted
     - One drawn cell after extraction, on its own bench. The op-amps and the bias run under their integrating-phase loads, where the CI and crossings runs merge the fingers and the opamp and startup runs keep every finger. The crossings and startup runs simulate the earlier cells.
     - CI, opamp, switch, capacitors, startup, crossings
   * - ratios
     - Capacitor ratios of the typed-out array or of the extracted one, no transistors
     - ladder
   * - model
     - Real-number SystemVerilog model in Icarus, on block runs of the same corner
     - CI, thd

The crossing runs take the specification's process, temperature and supply limits in four combinations that its three corners leave out (ss_n40C_1v98, ff_85C_1v62, ss_n40C_1v62 with low resistors and capacitors, and ff_85C_1v98 with high ones). On the earlier design the whole filter read 36.71 to 38.00 dB of attenuation at 2.7904 fe, gain errors of -0.033 to +0.058 dB at 0.5 fe and 50.53 to 69.42 dB of supply rejection at 0.5 fe there (crossings, earlier filter). The least rejection was at ff_85C_1v62 on range 0, where a scratch run at half the step control (``signoff sim runs/crossings.toml supply --at step_scale=0.5``) read 51.61 dB, 1.08 dB away. The op-amps kept 55.3 degrees of phase margin or more (ss_n40C_1v62 with low passives, range 1), and the bias started within 14.0 us (crossings, extracted, earlier cells). These corners are not rows of the specification, and the crossings have not been rerun with the steered bias and the drawn switch and array.

Response
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 22 8 8 8 6 10 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Run, level
   * - Edge frequency fe
     - range 0 / range 1
     -
     - 2 / 16
     -
     - kHz
     -
     - design, fc/25
   * - Gain at 0.5 fe, less the ideal (-0.194 dB)
     - 0.25 V peak, both ranges
     - -0.030
     - -0.004
     - +0.032
     - dB
     - ±0.5
     - CI, filter
   * - Attenuation at 2.7904 fe
     - 0.25 V peak, both ranges
     - 37.07
     - 37.28
     - 37.54
     - dB
     - ≥ 33
     - CI, filter
   * - Gain at 0.5 fe, built ratios
     - both ranges
     -
     - -0.078
     -
     - dB
     -
     - ladder, ratios
   * - Attenuation at 2.7904 fe, built ratios
     - both ranges
     -
     - 35.95
     -
     - dB
     -
     - ladder, ratios
   * - Attenuation at 2.7904 fe, extracted array
     - both ranges
     -
     - 35.93
     -
     - dB
     -
     - ladder, ratios
   * - Gain at 0.5 fe, model less transistors
     - both ranges
     - +0.005
     - +0.024
     - +0.033
     - dB
     - ±0.3
     - CI, model
   * - THD
     - 1 kHz, 0.5 Vpp, range 0
     - -140.9
     - -134.8
     - -130.4
     - dB
     - ≤ -60
     - CI, model
   * - THD
     - 1 kHz, 0.5 Vpp, range 0, tt_27C_1v80
     -
     - -72.5
     -
     - dB
     -
     - thd, earlier filter

At tt_27C_1v80 the CI run reads +0.001 dB (range 0) and -0.004 dB (range 1) of gain error, and 37.28 dB and 37.34 dB of attenuation. The least attenuation is at ff_85C_1v98 on range 1 and the largest gain errors are at ss_n40C_1v62 on range 1 (-0.030 dB) and ff_85C_1v98 on range 0 (+0.032 dB). The model reads +0.019 dB (range 0) and +0.024 dB (range 1) above the transistors at tt_27C_1v80, and at most +0.033 dB (ss_n40C_1v62, range 0). The ladder figures are gains from the input, and the built ratios give +0.084 dB at DC. On the extracted array, wiring couplings included, the gain at 0.5 fe is -0.078 dB as on the typed-out one. The model's THD is far below the transistors' (thd record), because its only nonlinearity is the op-amps' DC transfer, so the model's figure only bounds the op-amps' share. The transistors' distortion comes from the left-plate switches (see Distortion below).

Signal range and supply
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 22 8 8 8 6 10 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Run, level
   * - Input and output range
     - around agnd, DC to 2 fe
     -
     - 1
     -
     - Vpp
     -
     - design
   * - Distance of o1, o2 and out from a rail
     - 1 Vpp at 1.06 fe, both ranges
     - 0.173
     - 0.242
     - 0.332
     - V
     - ≥ 0.1
     - CI, filter
   * - Power from vdd, range 1
     - fc = 400 kHz
     - 0.143
     - 0.216
     - 0.312
     - mW
     - ≤ 0.35 at tt
     - CI, filter
   * - Power from vdd, range 0
     - fc = 50 kHz
     - 0.030
     - 0.047
     - 0.070
     - mW
     -
     - CI, filter
   * - Output offset, mean ± 3 sigma
     - 30 mismatch samples, range 1, tt_27C_1v80
     - -11.8
     - +0.36
     - +12.5
     - mV
     - ±20
     - CI, filter
   * - Output offset, mean ± 3 sigma
     - 30 mismatch samples, range 0, tt_27C_1v80
     - -13.9
     - +0.43
     - +14.8
     - mV
     - ±20
     - CI, filter
   * - Bias start-up
     - 10 us vdd ramp, and restart from zero current, both ranges
     -
     - 12.0
     - 16.2
     - us
     - ≤ 20
     - CI, extracted
   * - Bias settling after a range step
     - running bias stepped to the other range and back, both ranges
     - 1.33
     - 1.57
     - 1.86
     - us
     - ≤ 2, our own
     - CI, extracted

Typ start-up is the later of the two starts on range 0 (10.0 us on range 1), and the slowest start is on range 0 at ss_n40C_1v62. Typ offset is the mean of the 30 samples, whose sigma is 4.05 mV on range 1 and 4.79 mV on range 0. The offset record, taken on the cells of commit 13e9413 before the sequencer over the last ten of 60 clocks, read -8.37 to +9.53 mV on range 1 and was not rerun on this design.

The start-up bench also runs a copy of the bias and op-amps that is already settled on one range, steps it to the other range and back, and reads the time until every bias line and op-amp supply current is within 5% of its final value again (row ``range_settle``). The step to range 0 sets that time at every corner, 1.86 us at ss_n40C_1v62, 1.57 us at tt_27C_1v80 and 1.34 us at ff_85C_1v98, while the step to range 1 takes 0.29 to 0.38 us (CI, extracted). The bias no longer restarts on a range change, because each line's seven high-range units keep conducting on range 0 and are only steered between the line and a dump. The 2 us limit is a row of our own, well inside the 64 clocks for which ready stays low.

Power on range 0 is about a fifth of that on range 1. The steered units draw their current on range 0 too, so the bias takes about 11.4 uA there against 2.3 uA with the first bias (extracted bias at tt_27C_1v80, as recorded in Design failures under "Bias restart at every change to range 1"), and range 0 draws 0.047 mW at tt_27C_1v80 against 0.031 mW in the CI run of commit 5175003, before the bias was steered. Range 1 is unchanged. The ss_n40C_1v62 and ff_85C_1v98 power figures are not rows of the specification, which gives power at tt_27C_1v80 alone.

Supply rejection
~~~~~~~~~~~~~~~~

Rejection is the ratio of a 20 mV peak sine on vdd to the tone that it leaves at the output, with the input held at agnd and agnd free of ripple. The CI run reads the output over 100 clocks from the moment ready rises.

.. list-table::
   :header-rows: 1
   :widths: 26 22 8 8 8 6 10 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Run, level
   * - Rejection at 0.5 fe
     - range 0, ripple at 1 kHz
     - 54.73
     - 60.70
     - 60.70
     - dB
     - ≥ 50
     - CI, filter
   * - Rejection at 0.5 fe
     - range 1, ripple at 8 kHz
     - 54.44
     - 61.81
     - 61.81
     - dB
     - ≥ 50
     - CI, filter
   * - Rejection at 100 kHz
     - range 1
     - 34.80
     - 36.39
     - 38.31
     - dB
     - ≥ 30
     - CI, filter
   * - Rejection of a ripple at fc - fe/2, read at fe/2
     - range 0 / range 1, tt_27C_1v80 only
     -
     - 27.75 / 28.33
     -
     - dB
     - ≥ 50
     - CI, filter

The least rejection at 0.5 fe is at ss_n40C_1v62 on range 1 and at ff_85C_1v98 on range 0, and at 100 kHz it is at ss_n40C_1v62. The supply bench runs at trtol=0.125, where the other whole-filter benches run at trtol=1, because the drawn switch and array need the tighter control. Halving it moves the figure from 54.73 to 55.14 dB at ff_85C_1v98 on range 0 and from 54.44 to 55.01 dB at ss_n40C_1v62 on range 1, the row's least margins (step, filter), so those figures have converged to within 0.6 dB. At ss_n40C_1v62 on range 0 the pair reads 58.17 and 56.64 dB, 1.53 dB apart, so that figure has not converged to within 1 dB and stays on the pending list, although both readings meet the 50 dB row. A ripple just below the clock is sampled onto the passband, and there the rejection is only about 28 dB on both ranges. This is a limit of our own with no specification row behind it, and it stays open.

Op-amps
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 22 8 8 8 6 10 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Run, level
   * - Phase margin
     - each op-amp under its integrating-phase load, both ranges, every finger
     - 61.6
     - 65.7
     -
     - degrees
     - ≥ 55
     - opamp, extracted
   * - Phase margin
     - each op-amp under its integrating-phase load, both ranges, fingers merged
     - 61.5
     - 65.7
     -
     - degrees
     - ≥ 55
     - CI, extracted
   * - Unity-gain bandwidth, range 0
     - each op-amp under its load
     - 1.53
     - 2.08
     -
     - MHz
     - ≥ 0.5
     - CI, extracted
   * - Unity-gain bandwidth, range 1
     - each op-amp under its load
     - 10.4
     - 13.6
     -
     - MHz
     - ≥ 4
     - CI, extracted

The least phase margin is op-amp 3's at ff_85C_1v98 on range 1, and the least bandwidth is op-amp 2's at ss_n40C_1v62. The opamp run simulates Magic's own extraction with every finger, and the CI run the merged netlists that the whole-filter benches use. The two differ by 0.08 degrees at the least margin and by at most 1.12 degrees anywhere (op-amp 1 at ss_n40C_1v62 on range 1).

Range sequencer
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Figure
     - Run, level
   * - Self-checking bench failures, reset test unknown outputs
     - 0 and 0
     - CI, RTL and model in Icarus
   * - Worst slack at ss_n40C_1v60 and ff_n40C_1v95, 5% derate
     - +0.748 and +0.101 ns
     - CI (flow), routed
   * - Routing and DRC violations
     - 0
     - CI (flow), routed
   * - Clocks from a range change to ready, 50 to 400 kHz
     - 65.4
     - CI, filter
   * - Gain at 0.5 fe less the ideal, once ready is high
     - -0.003 dB
     - CI, filter
   * - The same two, sequencer as the kit's gates
     - 65.40 and +0.018 dB
     - gates, earlier filter
   * - Clocks from a range change to ready, 400 to 50 kHz, each corner
     - 65.4
     - down, earlier filter
   * - Gain at 0.5 fe less the ideal, once ready is high, 400 to 50 kHz
     - -0.008 to +0.045 dB
     - down, earlier filter

The sequencer holds 38 standard cells after the flow. Clocks are counted in the new range, and the gain is read over one period of the 0.5 fe tone (50 clocks) from the moment ready rises. The range-change rows of the CI run simulate the sequencer's RTL like the other whole-filter benches, and ready rises 65.4 clocks after the change with the gain 0.003 dB below the ideal. The gates and down runs were taken on the earlier design and not rerun on this one. There the gate netlist gave the same figures as the RTL within 0.001 clocks and 0.001 dB (65.4 clocks and +0.017 dB in the CI run of commit 5175003). From range 1 to range 0, ready rose after 65.4 low-range clocks at every corner, and the gain error was -0.008 dB at ss_n40C_1v62, +0.018 dB at tt_27C_1v80 and +0.045 dB at ff_85C_1v98, within 0.003 dB of that design's response rows on range 0. The logic testbench drives it around the model through resets, range changes that move the clock both ways and pin glitches shorter than a clock, and checks that the output stays within 0.1 dB of the settled response whenever ready is high.

Typical curves
--------------

Frequency response
~~~~~~~~~~~~~~~~~~

.. image:: response.png

The ideal response is the elliptic prototype times the prefilter pole at 8 fe. The solid lines are the discrete-time response of the built capacitor ratios (ladder), with the prefilter pole and the hold of the output added, drawn up to half the clock (ladder, ratios). Drawn by ``make doc/response.png`` from ``tools/elliptic.tcl`` and ``tools/ladder.tcl``. The points are the model's tone sweep at 0.25 V peak on the block figures of tt_27C_1v80 from the typical record (``make model-sweep``, ``runs/model_response.txt``, model). The sweep was not rerun on this design.

.. image:: passband.png

The passband in detail. On the frequency axis normalised to fe both ranges have the same ideal and built-ratio response. The built ratios, with the prefilter pole and the hold, sit 0.08 to 0.12 dB above the ideal from DC to fe.

Supply rejection
~~~~~~~~~~~~~~~~

.. image:: supply.png

Rejection of a 20 mV peak ripple on vdd at tt_27C_1v80, one filter run per point (supply, all fingers). The dots are the specification's limits at 0.5 fe and at 100 kHz. The output is read at the ripple frequency over clocks 100 to 200, so the lowest point of each range (500 Hz and 4 kHz) is the lowest frequency with a whole period in that window.

The curve and the table below come from the supply record at trtol=1, which was not rerun on this design. At that setting the supply bench has not converged, and a numerical tone adds to the real one with either sign, so these points are neither low nor high bounds. At 0.5 fe they read 56.6 dB (range 0) and 62.4 dB (range 1), where the CI run on this design reads 60.70 and 61.81 dB at trtol=0.125. The shape is still a guide. On both ranges the rejection falls above 2 fe, as the ripple that the second stages pass through Cc grows with f/UGB, and the record shows a dip at 0.5 fe on range 0 (against 65.5 dB at 500 Hz and 63.8 dB at 5 kHz) that may be numerical. Five points per range do not show where in the passband the rejection is least. Near the clock a ripple is also sampled into the band. A ripple at 48 kHz on range 0 appears at 2 kHz, 25.4 dB below the ripple, and one at 384 kHz on range 1 at 16 kHz, 22.5 dB below (open markers, from the same records).

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Range
     - Ripple
     - Rejection at the ripple frequency
     - Rejection at the folded tone
   * - 0
     - 500 Hz
     - 65.5 dB
     -
   * - 0
     - 1 kHz (0.5 fe)
     - 56.6 dB
     -
   * - 0
     - 5 kHz
     - 63.8 dB
     -
   * - 0
     - 20 kHz
     - 35.5 dB
     -
   * - 0
     - 48 kHz
     - 26.9 dB
     - 25.4 dB at 2 kHz
   * - 1
     - 4 kHz
     - 67.1 dB
     -
   * - 1
     - 8 kHz (0.5 fe)
     - 62.4 dB
     -
   * - 1
     - 40 kHz
     - 47.6 dB
     -
   * - 1
     - 100 kHz
     - 36.2 dB
     -
   * - 1
     - 384 kHz
     - 23.6 dB
     - 22.5 dB at 16 kHz

Start-up
~~~~~~~~

.. image:: startup.png

Bias line and op-amp supply currents while vdd ramps from 0 to 1.8 V in 10 us, at tt_27C_1v80 (startup, extracted with every finger, on the first bias of commit 13e9413, not redrawn on this design). Every current is within 5% of its final value 11.6 us after the ramp starts on range 0 and 10.1 us on range 1. The CI run reads 12.0 us and 10.0 us on the steered bias with merged fingers. The bias lines are the sums of the three tail and the three sink currents. Op-amps 1 and 2 are the same cell on the same currents, so their curves lie on each other.

Output offset
~~~~~~~~~~~~~

.. image:: offset.png

Output offset of 30 mismatch samples at tt_27C_1v80 on range 1 (offset, all fingers). The dashed lines are the mean ± 3 sigma that signoff reports for the run, -8.37 and +9.53 mV, against the specification's ±20 mV. This record predates the sequencer, averages the last ten of 60 clocks, and was not rerun on this design. The CI run on this design, with the sequencer, the merged netlists and the drawn switch and array, averages four clocks from the moment ready rises and reads -11.8 to +12.5 mV.

Distortion
~~~~~~~~~~

.. image:: thd.png

THD (harmonics 2 to 5) against input amplitude, a 1 kHz tone on range 0 through the model on the block figures of tt_27C_1v80 (``make model-sweep``, ``runs/model_thd.txt``, model), with the transistors' figure at 0.5 Vpp from ``make thd`` (thd, earlier filter, not rerun with the drawn switch and array). The model's distortion grows about 6 dB for each doubling of amplitude, as a second-order term would, and stays below -124 dB up to 1.2 Vpp. The transistors read -72.52 dB at 0.5 Vpp, and -72.66 dB at half the step control. Their third harmonic (-75.0 dBc) comes from the transmission gates on the capacitors' left plates, whose on-resistance follows the signal: with every switch ideal it falls to -93.7 dBc and the THD to -75.83 dB. The second harmonic that is left falls as the step control tightens (-76.7 and -80.0 dBc at the two settings), so we take it as numerical.

Cells and layout
----------------

The op-amp has an NMOS input pair in weak inversion with NMOS cascodes on both input drains, a PMOS mirror, a PMOS second stage and Miller compensation with a triode nulling device that follows gm2. Op-amp 3 is a larger copy for the 2 pF load. The bias is a weak-inversion beta multiplier on res_high_po with a static start-up branch and an 8:1 range mirror, and gives one tail and one sink current to each op-amp. Each line's seven high-range units conduct on both ranges into one drain node, which a pair of switches steers to the line on range 1 and to a dump on range 0, so a range change leaves the core running. The switch is a transmission gate of lvt devices with a half-size dummy on side b, and the capacitor array holds every capacitor of the ladder in MIM units. The schematics are typed out from the SPICE descriptions in ``cells/`` and connect by net label. ``make plots`` draws the layouts from the built GDS with ``tools/layout_png.py`` and the schematics through xschem's PDF export.

Areas and wiring capacitances (C only) are the figures that the opamp, switch and capacitors runs report.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 64

   * - Cell
     - Area
     - Wiring
     - Pictures
   * - opamp
     - 7441 um²
     - 370 fF
     - ``opamp_layout.png``, ``opamp_schematic.png``
   * - opamp3
     - 11324 um²
     - 523 fF
     - ``opamp3_layout.png``, ``opamp3_schematic.png``
   * - bias
     - 10143 um²
     - 913 fF
     - ``bias_layout.png``, ``bias_schematic.png``
   * - switch
     - 54.0 um²
     - 11.8 fF
     - ``switch_layout.png``, ``switch_schematic.png``
   * - capacitors
     - 12415 um²
     - 664 fF
     - ``capacitors_layout.png``, ``capacitors_schematic.png``

.. image:: opamp_layout.png

.. image:: opamp_schematic.png

.. image:: opamp3_layout.png

.. image:: opamp3_schematic.png

The op-amps' pair and mirror rows end on source columns, with their dummies on the source rail.

.. image:: bias_layout.png

.. image:: bias_schematic.png

The bias places each line's eight units and two end dummies as one ten-finger device, with the steering switches and the dumps at the row ends.

.. image:: switch_layout.png

.. image:: switch_schematic.png

The switch runs its columns b a b b, so that side a, which is the summing node on the right-plate switches, has one column in the middle, stays off the n-well and leaves the cell below the devices behind the vss track. Its on-resistance over 0.3 to 1.3 V is at most 42.1 kOhm, at ss_n40C_1v62, against the 139 kOhm that lets the 0.3 pF input branch settle through two switches in half a phase at 400 kHz (switch, extracted).

.. image:: capacitors_layout.png

.. image:: capacitors_schematic.png

The array uses one MIM unit throughout. Each integrator's whole units sit in pairs about its own centre, each fraction is one carrier at the unit's perimeter-to-area ratio beside its group, and a ring of dummy units sits on vss. Magic gives the MIM's top plate no capacitance rule, so the array's extraction holds no coupling onto a top plate, and the array runs every summing-node trunk between units, never over another net's unit. Every driven net's capacitance into an integrator is within 0.151 fF of its typed-out value (ff_85C_1v98, against 0.25 fF), with the integrating capacitor scaled to its typed value (capacitors, extracted).

The op-amps and the bias pass DRC in KLayout and Magic and LVS in ``signoff run signoff/opamp.toml``, the switch in ``signoff run signoff/switch.toml`` and the capacitor array in ``signoff run signoff/capacitors.toml``. The clock generator and the prefilter are not drawn yet.
