Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation, with the failing case of each finding worked through. A second reading of the plan and the specification added cases S1 and S2. Each row below gives the case, its severity, what was done, and the run that covers it. Figures come from schematic runs (``signoff sim signoff/filter.toml BENCH --corner CORNER``) unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Standard-Vt switches at agnd barely conduct at ss_n40C_1v62 (92 kOhm at 0.8 V, 436 kOhm at 0.9 V), so branches do not settle and the prefilter gate moves the pole toward 1.35 fe.
     - Blocker
     - Switches and the prefilter gate are nfet_01v8_lvt with pfet_01v8_lvt. The ladder switch is kept small for its channel charge (0.84/0.15 and 0.84/0.35), which still leaves 61 time constants in half a clock at 400 kHz.
     - ``benches/switch_ron.sp`` at ss_n40C_1v62: 34.3 kOhm worst over 0.3 to 1.3 V on the schematic, 42.1 kOhm on the drawn switch (``signoff run signoff/switch.toml``, row switch_ron, at most 139 kOhm). ``benches/prefilter_rc.sp``: the range gate is 1.36 kOhm worst at ss_n40C_1v62. Response at ss_n40C_1v62, range 1: gain error -0.006 dB.
   * - R2
     - The three op-amps' supply errors reach the output in phase, a sum of 3.8 with every state of one sign, which leaves the rejection near 48.5 dB at ss.
     - Blocker
     - States are o1 = -V1, o2 = I2 and o3 = V3, which the stray-insensitive branches need anyway (the unswitched C2 couplings invert). A discrete-time model of the drawn ladder gives error gains 1.96, 1.16 and 0.86 at fe/2 with a coherent sum of 1.16. The three op-amps share gm1/Cc.
     - Supply bench, both ranges, every corner. Still open: see S3.
   * - R3
     - Switch channel charge follows vdd through the NMOS gate swing and is not cancelled by the PMOS half or by bottom-plate sampling.
     - Blocker
     - Right-plate switches are matched, with half-size dummies on the right-plate node, so that each switch's charge leaves the summing node within the clock. Agnd in the supply bench carries no ripple.
     - Supply bench at tt_27C_1v80, range 1, with the ripple on the clock generator alone: 6.2 uV at the output, against the 20 uV budget. With the ripple on every block but the op-amps and bias: 18.8 uV.
   * - R4
     - Op-amp 3 reaches about 48 degrees, because p2 = gm2/(CL + C1 + C1 CL/Cc) lands at 1.76 UGB and the mirror doublet costs about 15 degrees.
     - Blocker
     - Op-amp 3 is a larger copy (Cc 1.21 pF, 5 uA per input device, 57 uA second stage), p2 is budgeted with the full expression, the mirror pole is near 3 UGB, and the triode nulling device follows gm2.
     - Loop bench: op-amp 3 at 71.1 degrees and 15.2 MHz at tt_27C_1v80, range 1; 70.2 degrees at ff_85C_1v98.
   * - R5
     - Multiplying the weights by the prewarp factor gives 33.0 dB at 2.7904 fe, and a single delayed termination 34.2 dB.
     - Major
     - Weights are divided (0.2028 and 0.2324, coupling 0.0762) and the terminations are averaged, made as delay-free damping with the integrating capacitor less half the damping capacitor. ``cells/capgen.tcl`` types out the array from the normalized elements.
     - ``tools/ladder.tcl`` on the built array: 36.04 dB at 2.7904 fe and -0.163 dB at fe/2 relative to DC (the input branch is 1% large on purpose, for the prefilter load). Response at tt_27C_1v80: 37.47 dB.
   * - R6
     - A core stuck at zero current stops moving when the ramp ends, so a 5% settling test passes a bias that never starts.
     - Major
     - Final currents come from an operating point with the core forced on, the bench also starts from a zero-current state at full supply, and a measure that finds nothing prints 1000 us.
     - Start-up bench: 10.0 us at tt_27C_1v80 and 10.04 us at ss_n40C_1v62, with the restart from zero within 0.73 us. With the start-up feed device removed the bench printed 1000 us (scratch run).
   * - R7
     - 51 whole-filter transients and a sequencer at transistor level put CI near 70 minutes.
     - Major
     - 100 clocks of settling and a 100-clock window (110 clocks for offset). The sequencer runs in Icarus through ``d_cosim`` in every whole-filter bench and drives kit buffer cells at transistor level, and its gates run at transistor level only in the range-change bench.
     - One response run at tt_27C_1v80 on range 1 took 72 s of CPU on one thread (0.36 s a clock) on an otherwise idle machine. The whole CI, with its 87 transistor runs (75 of them whole-filter transients), took 460 s of wall time on 8 cores (CI run of 2026-12-24). With the sequencer, one response transient at tt_27C_1v80 on range 1 took 390 s of CPU against 335 s with two inverters, and the range-change bench about 40 minutes. The CI run of commit ef48d2b took 7096 s in all, 5698 s of it for the filter's specification check, where the range-change bench started last. Since then the whole-filter benches simulate the op-amps and bias with their fingers merged, the range-change bench in CI co-simulates the sequencer, and the CI run of commit 5175003 took 1574 s on 8 cores (README, run times).
   * - R8
     - ready can be high for a clock or two after a range change, and a count sized from the ladder alone releases early after reset.
     - Minor
     - ``rtl/sequencer.sv`` drops ready combinationally as soon as the pin and the synchronised range differ, and raises it 64 clocks after a range change (66 after a reset release, which passes two flops first).
     - Logic bench (``benches/logic/sequencer_tb.sv`` around the model in Icarus): a reset released while the high-range clock runs, range changes that move the clock both ways, pin glitches between edges and across one, and a second reset released mid-phase. It read 0 failures, with 74 low-range and 241 high-range output checks, the worst 0.10 mV from the settled copy against 2.9 mV for 0.1 dB. Range-change bench with the sequencer as kit gates at transistor level (tt_27C_1v80): ready 65.4 high-range clocks after the change, and a gain error of +0.018 dB over one tone period from then. The settle-count fault (63 clocks) gives 5 failures.
   * - R9
     - The passband budget summed to 0.21 dB against its 0.15 dB target, with the prefilter load alone at 0.086 dB.
     - Minor
     - Terms are combined by root sum of squares, and the input branch is raised by 1.0% for the prefilter load.
     - Response at ss_n40C_1v62, range 1: gain error -0.006 dB. ``benches/prefilter_rc.sp``: pole at 0.83 to 1.24 of 8 fe over the three corners.
   * - S1
     - Output offset is held only on the high range, where the mirror's share is smallest. With the mirror at half the high-range variance, each op-amp reaches 2.5 mV sigma on the low range and the output 22.7 mV.
     - Major
     - The project adds its own row ``output_offset_low``: the same mismatch bench on range 0, held to 20 mV at 3 sigma. Scratch runs of single op-amps gave 1.6 mV sigma on the low range against 1.15 mV on the high range.
     - ``signoff run signoff/filter.toml`` in the clean-clone CI run of commit ca29325, 30 samples each, mean and 3 sigma: -9.66 to +11.01 mV on the low range and -8.37 to +9.53 mV on the high range.
   * - S2
     - Op-amp 3 is a larger copy, so drawing only the small op-amp leaves the heaviest-loaded amplifier without an extracted phase margin.
     - Major
     - Op-amp 3 is its own cell (``opamp3``) with its own layout, DRC and LVS, and its extracted phase margin and UGB under the 2 pF load are held to the same rows.
     - ``signoff run signoff/opamp.toml``: DRC and LVS pass, op-amp 3 at 62.1 degrees worst (ff_85C_1v98, range 1) and 10.8 MHz at ss_n40C_1v62, range 1, extracted.
   * - S3
     - The first whole filter gave 35 dB of supply rejection at tt_27C_1v80 against 50 dB. The op-amps' input devices couple the mirror node, which follows vdd, into the summing node through their gate-drain capacitance.
     - Blocker
     - Not met after three attempts, which ``doc/failures.rst`` records under supply rejection: right-plate dummies (adopted), a narrower or cascoded input pair (not adopted: moderate inversion, UGB or loop gain lost), and a search by block at ff_85C_1v98, which found a second path at 85 C through the switches' gate drive. The row stays on the pending list with its figure.
     - Supply bench, both ranges, every corner, in ``signoff run signoff/filter.toml``; block-by-block scratch runs at ff_85C_1v98, range 0.
   * - R10
     - With ngspice's default truncation-error control the supply bench read a false tone (34 dB from the gate drive alone at ff_85C_1v98, range 0), because the ripple moves the clock edges and coarse steps turn that into charge.
     - Major
     - Every whole-filter deck (supply, response, swing, offset) carries ``.option trtol=1``. The entry on the 85 C path in ``doc/failures.rst`` is corrected.
     - Scratch supply runs of the landed design at ff_85C_1v98, range 0: 35.04 dB at trtol=1 and 34.83 dB at trtol=0.5. On the first drawn cascoded design at ss_n40C_1v62, range 1: 47.56 and 48.07 dB, and 41.4 dB at trtol=2. The offset deck: +0.03 mV at trtol=1, +0.01 mV at trtol=0.5 and -0.63 mV at trtol=2 (tt_27C_1v80, range 1, nominal).
   * - R11
     - The input device's gate-drain capacitance couples the mirror node, which follows vdd, into the summing node, about -25 dB per integrator.
     - Blocker
     - NMOS-lvt cascodes on both input drains, their gate line from a long lvt diode on the tail node fed by a mirror copy, with a regular-Vt mirror. The mirror is twice as wide and the diode and cascodes longer, so that M1 and MC1 each keep about 5.6 thermal voltages at ss_n40C_1v62.
     - Whole filter with trtol=1, op-amps and bias extracted (scratch ``signoff sim`` runs): 51.6 to 66.6 dB at five of the six corner and range pairs, 49.1 dB at ss_n40C_1v62, range 0, which stays pending after three attempts on the cascoded design.
   * - R12
     - The ladder's states were not scaled, so o2 swung rail to rail for a 1.2 Vpp tone near the edge.
     - Major
     - ``cells/capgen.tcl`` scales integrators 1 and 2 by 1.310 and 1.497 so that o1 and o2 peak 0.9 dB over the output from DC to 2 fe. ``tools/ladder.tcl`` prints the peak state gains and checks the response.
     - Ladder check: o1 and o2 at 1.109 of the output, 35.95 dB at 2.7904 fe before and after. Swing bench (row ``swing_margin``) in the CI run of commit ca29325: 0.169 V worst (ss_n40C_1v62, range 1) from the rails.
   * - R13
     - Leaf schematics are typed out as a grid of devices, two benches carried an absolute kit path, and the crossing runs covered the high range only.
     - Minor
     - The crossing runs (``make crossings``) now take both ranges and the whole-filter response and supply benches. The schematics are redrawn by hand once the specification stands.
     - ``runs/crossings.txt`` holds the block benches and the whole-filter response and supply benches at the four crossing corners on both ranges, with the drawn cells extracted.
   * - R14
     - The cascode gate line has a zero-current state of its own.
     - Blocker
     - A start device lifts the line from the bias-driven sink line and goes idle once the mirror conducts (1.6e-21 A at tt). The start-up bench watches each op-amp's supply current, which a dead cascode line leaves short, and also starts with the cascode lines held at 0 V.
     - Start-up bench at the three corners and both ranges, extracted, in the CI run of commit ca29325: 15.6 us worst (ss_n40C_1v62, range 0). With the start device removed it read 1000 us (schematic, scratch run).
   * - R15
     - An lvt mirror with the scaled states puts the low-range offset near 26.6 mV.
     - Blocker
     - The mirror stays pfet_01v8. The cascode headroom comes from an lvt diode of the cascodes' own flavour (M1 at 96 to 109 mV, 4.8 to 5.4 thermal voltages, at ss_n40C_1v62).
     - ``output_offset`` and ``output_offset_low``, 30 samples each, in the CI run of commit ca29325: 9.53 and 11.01 mV worst at 3 sigma.
   * - R16
     - Scaling raises voltage-type supply errors by about 2.3 dB.
     - Major
     - States are scaled only to 0.9 dB over the output.
     - Supply bench at every corner and both ranges.
   * - R17
     - A converged step control could take CI past 30 minutes.
     - Major
     - The offset deck runs 60 clocks and averages over the last ten. One sample read -3.49 mV at the default control and -3.16 mV at trtol=1, more than 0.2 mV apart, so it takes trtol=1 too.
     - trtol=2 and a one-period supply window do not reproduce the figures. The merged extraction brought a whole-filter clock to about the schematics' cost, and the CI run of commit 5175003 took 1574 s on 8 cores with the supply deck at its converged control and every window after ready (README, run times).
   * - R18
     - The loop bench kept op-amp 2's unscaled load.
     - Minor
     - The loop bench loads op-amp 1 with about 0.45 pF, op-amp 2 with 0.79 pF and op-amp 3 with 2.5 pF, kit MIM capacitors.
     - Loop bench, extracted after the denser layout: 62.1 degrees worst (op-amp 3, ff_85C_1v98, range 1), 56.4 degrees at the crossing corner ss_n40C_1v62 with low passives, UGB 9.88 and 1.54 MHz worst (op-amp 2, ss_n40C_1v62).
   * - R19
     - Ripple above fe/2 passes through Cc, and a ripple at fc - fe/2 folds into the band.
     - Major
     - Indirect compensation through the cascode node was tried and was unstable (-120 to -144 degrees on range 1), so the Miller design with its nulling device stays. The supply bench also runs at fc - fe/2 with the folded tone fitted, printed as the stretch row ``supply_rejection_folded``.
     - Loop bench on the indirect variant at the three corners (scratch). In the CI run of commit ca29325: ``supply_rejection_folded`` 28.99 dB (tt_27C_1v80, range 1) and ``supply_rejection_100k`` 34.36 to 37.51 dB.
   * - R20
     - A series switch in each high-range unit's source still draws 13 to 17 fC from vbp as it closes at ss_n40C_1v62, a step of 36 to 48 mV on about 0.35 pF, and the core falls to 0.35 to 0.47 of its current for about 20 ns. A drain switch does the same on the step to range 0.
     - Major
     - Each line's seven high-range units always conduct into one drain node, which a pair of switches steers to the line on range 1 and to a dump on range 0. Each dump is a diode at seven eighths of the op-amp device that takes the line, so it sits at the line's range 1 voltage. The tail switches are nfet_01v8_lvt, and each sink switch is an nfet_01v8_lvt beside a pfet_01v8 so that it conducts at both ends of the supply range. Range 0 draws about 9 uA more, and range 1 is unchanged.
     - Row ``range_settle`` as for T5. Bias current at tt_27C_1v80, extracted: 11.4 uA on range 0 against 2.3 uA before, 4.85 uA on range 1 as before. Response at tt_27C_1v80, range 1: 37.36 dB, +0.016 dB and 0.2155 mW. ``signoff run signoff/opamp.toml``: DRC and LVS of the steered bias, phase margin 62.06 degrees worst.
   * - R21
     - Magic's extraction gives the MIM's top plate no capacitance rule and orders it after metal 5, so a metal-4 wire over a unit is extracted as coupling to the unit's bottom plate, which the top plate shields in silicon, and the real coupling to the top plate is never extracted. One 0.3 um summing-node wire across a C31 unit reads +1.2% (about 0.34 dB at 2.7904 fe) that does not exist.
     - Major
     - The array is drawn (``layout/capacitors.tcl``) in pairs of columns whose units share one top-plate net, with that net's metal-4 trunk in the 3 um gap between the pair's MIM sides. Every unit has the same 1 um top-plate strap to its trunk, and a carrier one widened by its share of units. The bottom plates run out on metal 3 to metal-2 trunks on the contact side and meet on metal-3 buses under the array, while the summing trunks meet above it, so no wire runs over another net's unit and no driven wire crosses a summing trunk. The dummy ring and the spare cells sit on vss. Couplings onto a MIM's top plate are still not extracted, so the array's row holds what the extraction sees.
     - ``signoff run signoff/capacitors.toml``: DRC and LVS pass, and the row ``ratio_error`` (``benches/capacitors.sp``, every driven net's capacitance into each integrator against the typed-out array, the integrating capacitor scaled to its typed value) reads 0.151 fF at ff_85C_1v98, 0.105 fF at tt_27C_1v80 and 0.042 fF at ss_n40C_1v62 against 0.25 fF. The same deck on that extraction with 0.78 fF added between s3 and o1 read 0.78 fF (tt_27C_1v80) and 0.92 fF (ff_85C_1v98), and with one unit of Cf1 moved onto o3 53.9 fF (scratch ngspice runs).
   * - R24
     - The kit moves the MIM's area and edge terms apart between corners (1.778 fF/um² with 0.055 um of edge growth at cap low, 2.231 fF/um² and 0.245 um at cap high). A fraction drawn as a short unit of the same width has more edge for its area, so C31 moves against its integrating capacitor, and the ladder check of the earlier array read 36.24 and 35.66 dB at 2.7904 fe with the cap-high and cap-low terms against 35.95 dB (scratch, ``tools/ladder.tcl``'s reader at each corner's terms).
     - Major
     - ``cells/capgen.tcl`` puts each fraction on one carrier device that also takes a whole unit, drawn as the rectangle whose grown sides give it the unit's perimeter-to-area ratio, for example C31 as one carrier of 3.22 by 9.57 um. A smaller square or a cut-down unit cannot keep that ratio, and whole units of a quarter of the unit would still round C31 by 4.6% with four times the devices. The generator's bottom-plate contact runs along a carrier's whole long side and couples its plates about 0.06 fF per um beyond a unit's share, so the array draws each carrier that much short, under 0.5% of its length and inside LVS's 1%.
     - Ladder check of the typed-out array: 35.953 dB at 2.7904 fe (35.952 dB before the carriers), and 35.951 and 35.962 dB with the cap-high and cap-low terms (scratch). On the extracted array with its wiring (``make check``): 35.927 dB. The row ``ratio_error`` runs at the three corners of ``signoff/capacitors.toml``, whose cap-high and cap-low models move the carriers with the units (0.042 and 0.151 fF).
   * - T1
     - The supply deck ran at trtol=1, which read 52.0 dB at ss_n40C_1v62 on range 0 where trtol=0.5 and 0.25 read 59.8 and 59.1 dB. A numerical tone adds to the true one as a vector, so that figure was no bound in either direction.
     - Major
     - The supply deck runs at trtol=0.125 (0.5 until the switch and the array were drawn, when 0.25 and 0.125 still read up to 1.05 dB apart). Every whole-filter deck takes its control from ``.param step_scale``, and ``make step-control`` runs each at its CI setting and at half of it where its row has least margin.
     - ``runs/step_control.txt``: supply 51.90 against 52.13 dB at ff_85C_1v98, range 0, where the row has least margin, and at ss_n40C_1v62 60.52 against 59.80 dB (range 1) and 61.48 against 61.93 dB (range 0), all within 1 dB. Passband at ff_85C_1v98, range 0, +0.0468 against +0.0476 dB, swing margin at ss_n40C_1v62 0.1670 against 0.1681 V, two offset samples at tt_27C_1v80, range 0, within 0.22 mV, and the range change within 0.0005 dB and 0.0001 clocks. On the drawn switch and array (same file, regenerated): supply 54.73 against 55.14 dB at ff_85C_1v98, range 0, and 54.44 against 55.01 dB at ss_n40C_1v62, range 1, the row's least margins. At ss_n40C_1v62, range 0, 58.17 against 56.64 dB is 1.53 dB apart and stays on the pending list. Passband +0.0321 against +0.0328 dB, attenuation at ff_85C_1v98, range 1, 37.068 against 37.166 dB, swing margin at ss_n40C_1v62 0.1734 against 0.1730 V (range 0) and 0.1762 against 0.1706 V (range 1), offset samples within 0.08 mV, range change within 0.0023 dB.
   * - T2
     - The response fit opened at clock 60, before ready rises (clock 66 on range 0 and 68 on range 1 after the harness's reset).
     - Major
     - Every whole-filter deck finds the first sample where ready is above half the supply and opens its window there: response 50 clocks (deck 120 clocks), supply 100 clocks (170), offset 4 clocks (74), swing 30 clocks (100), range change 50 clocks of the new range, distortion ten periods. A run whose ready never rises, or rises too late for its window, fails.
     - Every whole-filter run of the CI, and the tests ``response-10`` and ``response-11`` in ``tests/tools.test``. A response run whose sequencer image was not loaded failed this way (failure notes, sequencer not loaded in the response bench).
   * - T3
     - The transistor THD of -73.5 dB was about 53 uV of harmonics fitted over five periods at trtol=1, and neither it nor the model's -135 dB was shown to measure distortion.
     - Major
     - The THD record runs ten periods from one period after ready, and ``make thd`` runs it at reltol=1e-4 with trtol=0.125, at half of both, and with every switch ideal.
     - ``make thd`` (``runs/thd.txt``, tt_27C_1v80, range 0, design of commit 47a5acc): -72.52 dB at the control and -72.66 dB at half of it (both pairs also in ``runs/step_control.txt``), against -134.8 dB on the model. With every switch ideal -75.83 dB, and the third harmonic falls from -75.0 to -93.7 dBc, so the left-plate transmission gates set the figure (failure notes, transistor distortion from the signal switches).
   * - T4
     - The response command ran its block deck and the whole filter at the same time, so each worker held two ngspice threads.
     - Minor
     - The block deck runs first and the whole filter after it.
     - ``tools/response_bench.tcl``; the CI profile in the README counts one thread a run.
   * - T5
     - Every change to range 1 dropped the bias to zero current. The parked gate lines of the 21 high-range units (vbps at vdd, vbns at vss) joined vbp and vbn, tail1 fell from 0.153 uA to -8 nA at ss_n40C_1v62 and the bias came back through both start-up paths in 6.0 us. The sequencer drives range 0 for about four clocks after a reset, so every power-up with range_pin high went through it.
     - Major
     - The units' gates sit on vbp and vbn on both ranges, and the range steers their drains instead (R20). The start-up bench also steps the range of a running copy both ways and prints ``range_settle_us``, which our own row ``range_settle`` holds to 2 us at every corner on both orders of the steps.
     - ``signoff sim signoff/filter.toml startup`` at each corner, bias and op-amps extracted and merged: 1.85 us worst (ss_n40C_1v62, step to range 0), 0.40 us for the step to range 1, where the earlier bias read 14.1 us.
   * - T6
     - The input pair's and the mirror's rows ended on drain columns. Both end dummies shared a drain of device a and had their gates on it, so x1 carried 8 drain columns against 5 on x2 and both dummy gates, and the mirror's dummy gates sat on d1, the mirror-pole node. LVS and the extracted phase margin do not see this, and it adds to the x1 and x2 imbalance that the supply path through the input devices depends on.
     - Minor
     - ``layout/opamp.tcl`` draws each row as dummy, drain columns ABBA by finger pairs, dummy, starting and ending on a source column. Each dummy lies wholly on the source rail (tn for the pair, vdd for the mirror), gate included. With five pairs a side the pair's two centroids are 0.2 of a drain column (0.52 um) apart, and their second moments about the centre are equal.
     - ``signoff extract signoff/opamp.toml``, capacitors summed on each net. Opamp: x1 35.2 fF and x2 31.5 fF before, 30.7 and 31.0 fF after. Opamp3: 40.4 and 37.3 fF before, 35.3 and 36.8 fF after. The junction area on the pair's drains is now equal in the extraction (20.3 um² on each in opamp, 25.4 in opamp3, against 53.7 and 67.1 um² on x1 before). ``signoff run signoff/opamp.toml``: DRC and LVS pass, phase margin 61.7 degrees worst (op-amp 3, ff_85C_1v98, range 1, extracted) against 62.1 degrees before. The input-finger fault now moves the gate of the pair's first finger and still fails LVS. Response at tt_27C_1v80, range 1, with the merged extraction: 37.27 dB and a gain error of +0.013 dB.
