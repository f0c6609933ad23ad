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
- Cascoded op-amp inputs for supply rejection, 55 dB at 1.8 V and 27 C on the low range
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
    vdd ──► bias (beta multiplier, start-up, 8:1 range mirror) ──► op-amp tails and sinks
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

Apply vdd, agnd and the clock of the chosen range, then release rst_n. The bias starts within 20 us of a 10 us supply ramp, and the output is valid once ready is high. To change range, change the clock and range_pin together. The edge follows the clock, but the prefilter pole and the op-amps' bias follow range_pin, so a clock of the other range gives the wrong prefilter and either slow op-amps or eight times the power.

The input is the prefilter itself: a res_high_po string of 713 kOhm on range 0, of which seven eighths are shorted on range 1 (89 kOhm), into 13.5 pF. A source resistance adds to that string and lowers the prefilter pole. For example, 10 kOhm lowers the pole by 10% on range 1, which moves the gain at 0.5 fe by 0.004 dB and adds 0.11 dB of attenuation at 2.7904 fe. The testbenches drive the input from 100 Ohm.

Electrical characteristics
--------------------------

Unless noted, every figure is taken at the three corners of the specification (tt_27C_1v80, ss_n40C_1v62 and ff_85C_1v98) on both ranges, with agnd at vdd/2 through 1 kOhm, the clock and input through 100 Ohm with 5 ns clock edges, and 2 pF on the output. Typ is the tt_27C_1v80 figure, and min and max are the extremes over the three corners. A dash means that the run named does not record that figure.

Each figure names its run and its level:

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Run
     - What was run
   * - CI
     - ``signoff run signoff/filter.toml`` inside ``.ci/run`` in a clean clone of commit ef48d2b on 2026-12-25, with the sequencer's RTL co-simulated
   * - opamp
     - ``signoff run signoff/opamp.toml`` in the same CI run
   * - ladder
     - ``tools/ladder.tcl`` on the built ``capacitors`` netlist, the discrete-time response of the built capacitor ratios with ideal op-amps and switches
   * - typical
     - ``make response-typical`` (``runs/response_typical.txt``), the response bench at tt_27C_1v80
   * - offset
     - ``make offset-samples`` (``runs/offset_samples.txt``), before the sequencer
   * - thd
     - ``make thd`` (``runs/thd.txt``), 1 kHz at 0.5 Vpp on range 0 at tt_27C_1v80, transistors and model
   * - flow
     - the ``flow`` bench of the CI run, the kit's OpenROAD flow on the sequencer
   * - supply
     - ``make supply-sweep`` (``runs/supply_sweep.txt``)
   * - startup
     - ``make doc/startup.png``, the start-up bench at tt_27C_1v80

The CI, typical and supply runs simulate the filter with its range sequencer, whose RTL runs in Icarus and drives kit buffers at transistor level. The offset run predates the sequencer and drives the range lines from two inverters.

.. list-table::
   :header-rows: 1
   :widths: 12 62 26

   * - Level
     - Meaning
     - Runs
   * - filter
     - Whole filter in ngspice. The op-amps and the bias are extracted from their layouts (C only), and the switches, clock generator, prefilter and capacitor array are schematics with estimated wire loads.
     - CI, typical, offset, supply, thd
   * - extracted
     - Extracted op-amps and bias alone, under their integrating-phase loads
     - CI, opamp, startup
   * - ratios
     - Capacitor ratios of the built array, no transistors
     - ladder
   * - model
     - Real-number SystemVerilog model in Icarus, on block runs of the same corner
     - CI, thd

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
     - -0.007
     - +0.019
     - +0.053
     - dB
     - ±0.5
     - CI, filter
   * - Attenuation at 2.7904 fe
     - 0.25 V peak, both ranges
     - 37.15
     - 37.56
     - 38.13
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
   * - Gain at 0.5 fe, model less transistors
     - both ranges
     - -0.014
     - +0.004
     - +0.014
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
     - -73.5
     -
     - dB
     -
     - thd, filter

The CI run reads +0.019 dB of gain error at tt_27C_1v80 on both ranges, and 37.56 dB (range 0) and 37.64 dB (range 1) of attenuation. Both ladder figures are gains from the input, and the built ratios give +0.084 dB at DC. The model's THD is far below the transistors', because its only nonlinearity is the op-amps' DC transfer. The transistors' distortion has not been traced, and the model's figure only bounds the op-amps' share.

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
     - 0.167
     - 0.235
     - 0.328
     - V
     - ≥ 0.1
     - CI, filter
   * - Power from vdd, range 1
     - fc = 400 kHz
     - 0.138
     - 0.216
     - 0.319
     - mW
     - ≤ 0.35 at tt
     - CI, filter
   * - Power from vdd, range 0
     - fc = 50 kHz
     - 0.020
     - 0.031
     - 0.047
     - mW
     -
     - CI, filter
   * - Output offset, mean ± 3 sigma
     - 30 mismatch samples, range 1, tt_27C_1v80
     - -10.6
     - -0.44
     - +9.7
     - mV
     - ±20
     - CI, filter
   * - Output offset, mean ± 3 sigma
     - 30 mismatch samples, range 0, tt_27C_1v80
     - -11.9
     - +0.04
     - +11.9
     - mV
     - ±20
     - CI, filter
   * - Bias start-up
     - 10 us vdd ramp, and restart from zero current, both ranges
     -
     - 11.6
     - 15.6
     - us
     - ≤ 20
     - startup (typ), CI (max), extracted

Typ start-up is the later of the two starts on range 0 (10.1 us on range 1), and typ offset is the mean of the 30 samples, whose sigma is 3.39 mV on range 1 and 3.96 mV on range 0. The offset run, before the sequencer, read -8.37 to +9.53 mV on range 1 with the same seeds. Power on range 0 is about a seventh of that on range 1. The ss_n40C_1v62 and ff_85C_1v98 power figures are not rows of the specification, which gives power at tt_27C_1v80 alone.

Supply rejection
~~~~~~~~~~~~~~~~

Rejection is the ratio of a 20 mV peak sine on vdd to the tone that it leaves at the output, with the input held at agnd and agnd free of ripple.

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
     - 52.01
     - 56.60
     - 65.11
     - dB
     - ≥ 50
     - CI, filter
   * - Rejection at 0.5 fe
     - range 1, ripple at 8 kHz
     - 57.90
     - 62.38
     - 62.66
     - dB
     - ≥ 50
     - CI, filter
   * - Rejection at 100 kHz
     - range 1
     - 34.07
     - 36.22
     - 37.47
     - dB
     - ≥ 30
     - CI, filter
   * - Rejection of a ripple at fc - fe/2, read at fe/2
     - range 0 / range 1, tt_27C_1v80 only
     -
     - 29.79 / 28.65
     -
     - dB
     - ≥ 50
     - CI, filter

The least rejection is at ss_n40C_1v62 in the rows at 0.5 fe and 100 kHz. These figures come from the supply bench at trtol=1, which with the co-simulated sequencer reads the rejection low: at ss_n40C_1v62 on range 0, trtol=0.5 and 0.25 read 59.8 and 59.1 dB against 52.0 dB (scratch runs), so the table gives low bounds. A ripple just below the clock is sampled onto the passband, and there the rejection is only about 29 dB on both ranges. This is a limit of our own with no specification row behind it, and it stays open.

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
     - each op-amp under its integrating-phase load, both ranges
     - 62.1
     - 64.3
     -
     - degrees
     - ≥ 55
     - CI and opamp, extracted
   * - Unity-gain bandwidth, range 0
     - each op-amp under its load
     - 1.54
     - 2.02
     -
     - MHz
     - ≥ 0.5
     - CI and opamp, extracted
   * - Unity-gain bandwidth, range 1
     - each op-amp under its load
     - 9.88
     - 13.0
     -
     - MHz
     - ≥ 4
     - CI and opamp, extracted

The least phase margin is op-amp 3's at ff_85C_1v98 on range 1, and the least bandwidth is op-amp 2's at ss_n40C_1v62.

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
     - CI, filter with the sequencer as kit gates
   * - Gain at 0.5 fe less the ideal, once ready is high
     - +0.018 dB
     - CI, filter with the sequencer as kit gates

The sequencer holds 38 standard cells after the flow. The logic testbench drives it around the model through resets, range changes that move the clock both ways and pin glitches shorter than a clock, and checks that the output stays within 0.1 dB of the settled response whenever ready is high.

Typical curves
--------------

Frequency response
~~~~~~~~~~~~~~~~~~

.. image:: response.png

The ideal response is the elliptic prototype times the prefilter pole at 8 fe. The solid lines are the discrete-time response of the built capacitor ratios (ladder), with the prefilter pole and the hold of the output added, drawn up to half the clock (ladder, ratios). Drawn by ``make doc/response.png`` from ``tools/elliptic.tcl`` and ``tools/ladder.tcl``. The points are the model's tone sweep at 0.25 V peak on the block figures of tt_27C_1v80 (``make model-sweep``, ``runs/model_response.txt``, model).

.. image:: passband.png

The passband in detail. On the frequency axis normalised to fe both ranges have the same ideal and built-ratio response. The built ratios, with the prefilter pole and the hold, sit 0.08 to 0.12 dB above the ideal from DC to fe.

Supply rejection
~~~~~~~~~~~~~~~~

.. image:: supply.png

Rejection of a 20 mV peak ripple on vdd at tt_27C_1v80, one filter run per point (supply, filter). The dots are the specification's limits at 0.5 fe and at 100 kHz. The output is read at the ripple frequency over clocks 100 to 200, so the lowest point of each range (500 Hz and 4 kHz) is the lowest frequency with a whole period in that window.

On range 0 the rejection has a dip at 0.5 fe (56.6 dB, against 65.5 dB at 500 Hz and 63.8 dB at 5 kHz), and on both ranges it falls above 2 fe, as the ripple that the second stages pass through Cc grows with f/UGB. Five points per range do not show where in the passband the rejection is least. Like the CI figures, these points come from the supply bench at trtol=1 and are low bounds. Near the clock a ripple is also sampled into the band. A ripple at 48 kHz on range 0 appears at 2 kHz, 25.4 dB below the ripple, and one at 384 kHz on range 1 at 16 kHz, 22.5 dB below (open markers, from the same records).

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

Bias line and op-amp supply currents while vdd ramps from 0 to 1.8 V in 10 us, at tt_27C_1v80 (startup, extracted). Every current is within 5% of its final value 11.6 us after the ramp starts on range 0 and 10.1 us on range 1. The bias lines are the sums of the three tail and the three sink currents. Op-amps 1 and 2 are the same cell on the same currents, so their curves lie on each other.

Output offset
~~~~~~~~~~~~~

.. image:: offset.png

Output offset of 30 mismatch samples at tt_27C_1v80 on range 1 (offset, filter). The dashed lines are the mean ± 3 sigma that signoff reports for the run, -8.37 and +9.53 mV, against the specification's ±20 mV. This run predates the sequencer. The CI run, with the sequencer, reads -10.6 to +9.7 mV with the same seeds.

Distortion
~~~~~~~~~~

.. image:: thd.png

THD (harmonics 2 to 5) against input amplitude, a 1 kHz tone on range 0 through the model on the block figures of tt_27C_1v80 (``make model-sweep``, ``runs/model_thd.txt``, model), with the transistors' figure at 0.5 Vpp from ``make thd`` (filter). The model's distortion grows about 6 dB for each doubling of amplitude, as a second-order term would, and stays below -124 dB up to 1.2 Vpp. The transistors read -73.5 dB at 0.5 Vpp. That distortion does not come from the op-amps' DC transfer, and it has not been traced.

Op-amp and bias
---------------

The op-amp has an NMOS input pair in weak inversion with NMOS cascodes on both input drains, a PMOS mirror, a PMOS second stage and Miller compensation with a triode nulling device that follows gm2. Op-amp 3 is a larger copy for the 2 pF load. The bias is a weak-inversion beta multiplier on res_high_po with a static start-up branch and an 8:1 range mirror, and gives one tail and one sink current to each op-amp. The schematics are typed out from the SPICE descriptions in ``cells/`` and connect by net label. ``make plots`` draws the layouts from the built GDS with ``tools/layout_png.py`` and the schematics through xschem's PDF export.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Cell
     - Area
     - Pictures
   * - opamp
     - 7441 um²
     - ``opamp_layout.png``, ``opamp_schematic.png``
   * - opamp3
     - 11324 um²
     - ``opamp3_layout.png``, ``opamp3_schematic.png``
   * - bias
     - 6139 um²
     - ``bias_layout.png``, ``bias_schematic.png``

.. image:: opamp_layout.png

.. image:: opamp_schematic.png

.. image:: opamp3_layout.png

.. image:: opamp3_schematic.png

.. image:: bias_layout.png

.. image:: bias_schematic.png

The layouts pass DRC in KLayout and Magic and LVS in ``signoff run signoff/opamp.toml``. The switches, the clock generator, the prefilter and the capacitor array are not drawn yet.
