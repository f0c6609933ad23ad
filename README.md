# ammonite-voice

A voice-band anti-aliasing filter for the audio input of a SKY130 microcontroller, placed ahead of its on-chip ADC. It replaces an off-chip RC network. The filter is a third-order switched-capacitor elliptic low-pass on 1.8 V devices with two ranges set by one pin: a 2 kHz edge at a 50 kHz clock, or a 16 kHz edge at 400 kHz. The response has 0.18 dB of ripple and 36.14 dB of stopband from 2.7904 times the edge, with a transmission zero at 3.1951.

A first-order RC prefilter with its pole at eight times the edge removes what would alias around the clock. The ladder is an LDI leapfrog of three parasitic-insensitive integrators on MIM capacitors. Because the clock is 25 times the edge in both ranges, one capacitor array serves both, and the range pin instead scales the bias by 8. The op-amps' gm1/Cc and slew rate 2ID1/Cc then follow the clock, and their input pairs stay in weak inversion on both ranges, so gm follows current.

Supply rejection sets most of the op-amp design. Each op-amp has NMOS cascodes on both input drains, so that the mirror node, which follows vdd, no longer reaches the summing node through the input device's gate-drain capacitance. The cascode gate line is set by a long diode on the tail node and has its own start device, which goes idle once the mirror conducts. Integrators 1 and 2 are scaled so that their outputs peak 0.9 dB above the filter output for any input from DC to 2 fe, which keeps every op-amp inside its swing without raising voltage-type supply errors more than needed.

```
 range_pin, rst_n ──► sequencer (on clk) ──► kit buffers ──► range, range_b ──┬──────────┬──────────┐
                                         └──► ready                           ▼          ▼          ▼
 in ──► prefilter ──► integrator 1 ◄──► integrator 2 ◄──► integrator 3 ──► out ──► ADC (2 pF)
        RC, 8 fe      (o1 = -V1)  C2 coupling V1 ↔ V3   (o3 = V3)
 clk ──► clockgen ── p1 p2 p1d p2d and complements ──► 20 transmission gates
 vdd ──► bias (beta multiplier, start-up, 8:1 range mirror) ──► op-amp tails and sinks
 agnd ◄── from the system, vdd/2
```

## Interface

| Signal | Direction | Domain | Description |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | analog supply, shared with nothing else in the block |
| vss | supply | 0 V | ground |
| agnd | input | vdd/2 | analog ground, from a source of about 1 kOhm |
| in | input | agnd ± 0.5 V | audio input, 1 Vpp full scale from DC to 2 fe |
| out | output | agnd ± 0.5 V | filtered output, held between updates; drives the 2 pF ADC input |
| clk | input | 0 to vdd | 50 kHz (range 0) or 400 kHz (range 1), 50% duty |
| range_pin | input | 0 or vdd | 0: 2 kHz edge; 1: 16 kHz edge |
| rst_n | input | 0 or vdd | sequencer reset, active low |
| ready | output | 0 or vdd | high once the filter has settled on the selected range |

The range sequencer (`rtl/sequencer.sv`) passes range_pin through two flops on clk, so the bias and the prefilter change range on a clock edge. ready falls as soon as range_pin and the synchronised range differ, and rises 64 clocks after a range change (66 after a reset release). The 64 clocks cover five time constants of the slowest ladder mode (10.4 clocks each) plus the bias start-up. The system changes clk and range_pin together.

## Results

The op-amps, the bias, the switch and the capacitor array are drawn in Magic. The whole-filter benches simulate the op-amps and the bias from their extracted netlists with each device's fingers merged (`tools/merge_fingers.tcl` on `signoff extract`), and the switch and the array from Magic's own extraction, wiring couplings included. The phase-margin row of `signoff/opamp.toml` simulates Magic's own extraction with every finger. The clock generator and the prefilter are still schematics. Range 0 is the 2 kHz edge and range 1 the 16 kHz edge. Each figure names its run:

- CI: `signoff run signoff/filter.toml` inside `.ci/run` in a clean clone of commit 757993e on 2026-12-25, with an empty HOME. The whole-filter benches run the sequencer's RTL in Icarus through ngspice's `d_cosim`, driving kit buffer cells at transistor level, and every window opens when ready rises in the run itself.
- opamp, switch, capacitors: `signoff run` of `signoff/opamp.toml`, `signoff/switch.toml` and `signoff/capacitors.toml` in the same CI run.

| Row | Limit | Worst figure | Corner | Range | Level | Status |
|---|---|---|---|---|---|---|
| function_typical: attenuation at 2.7904 fe, typical corner | ≥ 33 dB | 37.28 dB (37.34 dB on range 1) | tt_27C_1v80 | 0 | filter | met |
| passband: gain at 0.5 fe less the ideal response | ±0.5 dB | +0.032 dB (−0.030 to +0.032 dB) | ff_85C_1v98 | 0 | filter | met |
| stopband: attenuation at 2.7904 fe | ≥ 33 dB | 37.07 dB (37.07 to 37.54 dB) | ff_85C_1v98 | 1 | filter | met |
| supply_rejection: 20 mV ripple on vdd at 0.5 fe | ≥ 50 dB | 54.44 dB (58.17 dB on range 0; 60.70 and 61.81 dB at tt_27C_1v80, 54.73 and 60.70 dB at ff_85C_1v98) | ss_n40C_1v62 | 1 | filter | met |
| power_high: power from vdd | ≤ 0.35 mW | 0.216 mW (0.312 mW at ff_85C_1v98, not a row; 0.047 mW on range 0) | tt_27C_1v80 | 1 | filter | met |
| output_offset: mean and 3 sigma of 30 mismatch samples | ±20 mV | −11.8 to +12.5 mV | tt_27C_1v80 | 1 | filter | met |
| output_offset_low (our own): the same on the low range | ±20 mV | −13.9 to +14.8 mV | tt_27C_1v80 | 0 | filter | met |
| phase_margin: each op-amp under its integrating-phase load | ≥ 55° | 61.6° with every finger, 61.5° merged (op-amp 3; 65.7° at tt_27C_1v80) | ff_85C_1v98 | 1 | extracted | met |
| ugb_low, ugb_high: each op-amp | ≥ 0.5 / 4 MHz | 1.53 / 10.41 MHz (op-amp 2; 2.08 / 13.6 MHz at tt_27C_1v80) | ss_n40C_1v62 | 0 / 1 | extracted, merged | met |
| bias_startup: supply ramp, and restart with the core and cascode lines at zero | ≤ 20 us | 16.2 us | ss_n40C_1v62 | 0 | extracted, merged | met |
| range_settle (our own): a range step either way until every bias line and op-amp supply current is within 5% of its final value | ≤ 2 us | 1.86 us (1.57 us at tt_27C_1v80, 1.34 us at ff_85C_1v98) | ss_n40C_1v62 | both | extracted, merged | met |
| swing_margin (our own): least distance of o1, o2 and out from a rail, 1 Vpp at 1.06 fe | ≥ 0.1 V | 0.173 V (0.173 to 0.332 V) | ss_n40C_1v62 | 0 | filter | met |
| model_agreement: model gain at 0.5 fe less the transistors' | ±0.3 dB | +0.033 dB (+0.005 to +0.033 dB) | ss_n40C_1v62 | 0 | model against filter | met |
| logic_bench, logic_reset: failures of the sequencer's testbench around the model, unknown outputs after reset | 0 | 0 and 0 | no corner | | RTL and model in Icarus | met |
| logic_slack_slow, logic_slack_fast: worst slack of the routed sequencer, 5% derate | ≥ 0 ns | +0.748 ns (ss_n40C_1v60), +0.101 ns (ff_n40C_1v95) | no corner | | routed | met |
| logic_routing: routing and DRC violations | 0 | 0 | no corner | | routed | met |
| range_change_ready (our own): high-range clocks from a range change to ready | 64 to 70 | 65.4 clocks | tt_27C_1v80 | 0 to 1 | filter | met |
| range_change_gain (our own): gain error over one period once ready is high | ±0.5 dB | −0.003 dB | tt_27C_1v80 | 1 | filter | met |
| switch_ron (our own): worst on-resistance of the drawn switch over 0.3 to 1.3 V | ≤ 139 kOhm | 42.1 kOhm (5.4 kOhm at ff_85C_1v98) | ss_n40C_1v62 | | extracted | met |
| ratio_error (our own): largest error of any driven net's capacitance into an integrator, against the typed-out array | ≤ 0.25 fF | 0.151 fF (0.042 to 0.151 fF) | ff_85C_1v98 | | extracted | met |
| thd_model (stretch): 1 kHz at 0.5 Vpp, range 0 | ≤ −60 dB | −130.4 dB (−130.4 to −140.9 dB) | ff_85C_1v98 | 0 | model | met, gates nothing |
| supply_rejection_100k (stretch) | ≥ 30 dB | 34.80 dB (34.80 to 38.31 dB) | ss_n40C_1v62 | 1 | filter | met, gates nothing |
| supply_rejection_folded (our own, stretch): ripple at fc − fe/2, read at fe/2 | ≥ 50 dB | 27.75 dB (28.33 dB on range 1) | tt_27C_1v80 | 0 | filter | missed, gates nothing |


Drawing the switch and the array, steering the bias's high-range units and ending the op-amp rows on source columns moved the rows as below. "Before" is the CI run of commit 5175003, with the switch and the array as schematics with estimated wire loads and the supply deck at trtol=0.5. "After" is the CI run of commit 757993e. Both are worst figures over the specification's corners.

| Row | Before | After |
|---|---|---|
| function_typical | 37.29 dB (range 0), 37.31 dB (range 1) | 37.28 dB, 37.34 dB |
| passband | +0.047 dB (−0.007 to +0.047) | +0.032 dB (−0.030 to +0.032) |
| stopband | 36.73 dB (36.73 to 37.85) | 37.07 dB (37.07 to 37.54) |
| supply_rejection | 51.90 dB at ff_85C_1v98, range 0 | 54.44 dB at ss_n40C_1v62, range 1 |
| power_high | 0.216 mW (0.031 mW on range 0) | 0.216 mW (0.047 mW on range 0) |
| output_offset | −9.3 to +8.3 mV | −11.8 to +12.5 mV |
| output_offset_low | −10.9 to +9.5 mV | −13.9 to +14.8 mV |
| phase_margin | 62.1° every finger, 62.3° merged | 61.6° every finger, 61.5° merged |
| ugb_low, ugb_high | 1.53 / 10.04 MHz | 1.53 / 10.41 MHz |
| bias_startup | 15.8 us | 16.2 us |
| range_settle | not built (a change to range 1 restarted the bias in 6.0 us) | 1.86 us |
| swing_margin | 0.167 V | 0.173 V |
| model_agreement | +0.014 dB | +0.033 dB |
| range_change_ready, range_change_gain | 65.4 clocks, +0.017 dB | 65.4 clocks, −0.003 dB |
| thd_model | −130.4 dB | −130.4 dB |
| supply_rejection_100k | 34.00 dB | 34.80 dB |
| supply_rejection_folded | 29.13 dB | 27.75 dB |

The offset spread grew by about a third, which has not been traced. One candidate is the drawn switch, whose extraction writes each finger as its own device with its own mismatch draw, where the schematic drew one device of twice the width. Both offset rows keep more than 5 mV of margin.

"filter" is the whole filter in ngspice with the op-amps and bias extracted and merged, the switch and the capacitor array extracted, and the clock generator and prefilter as schematics; signoff labels these rows "on the schematic" because those two cells have no layout yet. Magic gives the MIM's top plate no capacitance rule, so the array's extraction holds no coupling onto a top plate. The array runs every summing-node trunk in the gaps between units and never over another net's unit, so that no such coupling is drawn. "extracted" is a drawn cell alone after extraction. The range-change rows run the co-simulated sequencer like the other whole-filter benches. With the sequencer's gates at transistor level (`make range-change-gates`, `runs/range_change_gates.txt`) the same bench read 65.40 clocks and +0.018 dB, and the change from range 1 to range 0 (`make range-change-down`, `runs/range_change_down.txt`) read 65.43 low-range clocks at every corner and −0.008 to +0.045 dB. Both records date from before the bias was steered and the switch and array were drawn, and were not rerun on this design.

The supply deck runs at `trtol=0.125`, where it agrees with half of that setting within 1 dB at the row's least margins (`make step-control`, `runs/step_control.txt`, on this design: 54.73 against 55.14 dB at ff_85C_1v98 on range 0 and 54.44 against 55.01 dB at ss_n40C_1v62 on range 1). At ss_n40C_1v62 on range 0 the pair reads 58.17 against 56.64 dB, 1.53 dB apart, so that figure is not yet a converged measurement and the pending list carries it, although both readings meet the row. Before the switch and the array were drawn, `trtol=0.5` was enough (51.90 against 52.13 dB at ff_85C_1v98 on range 0). With them drawn, `trtol=0.5` and 0.25 read 53.22 and 60.53 dB at tt_27C_1v80 on range 0, and `trtol=0.25` and 0.125 still read up to 1.05 dB apart (failure notes, drawn switch coupling into the summing node). A numerical tone adds to the true one as a vector, so an unconverged figure is no bound either way. The other whole-filter decks keep `trtol=1`, which agrees with half of it within a tenth of each row's margin (the same file: passband +0.0321 against +0.0328 dB at ff_85C_1v98, range 0, attenuation 37.068 against 37.166 dB on range 1, offset samples within 0.08 mV, swing margin 0.1734 against 0.1730 V at ss_n40C_1v62 on range 0, where the row has least margin, and 0.1762 against 0.1706 V on range 1, range change within 0.0023 dB). The distortion pair from `make thd` is in the same file, from the design of commit 47a5acc.

The model's THD is far below the transistors', because its only nonlinearity is the op-amps' DC transfer. `make thd` (`runs/thd.txt`, tt_27C_1v80, range 0, 1 kHz at 0.5 Vpp, ten periods from one period after ready, op-amps and bias extracted and merged, other cells schematic, design of commit 47a5acc) reads −72.52 dB on the transistors at reltol=1e-4 and trtol=0.125, and −72.66 dB at half of both, against −134.8 dB on the model. The third harmonic (−75.0 dBc) comes from the transmission gates on the capacitors' left plates: with every switch ideal the record reads −75.83 dB and the third harmonic falls to −93.7 dBc (failure notes, transistor distortion from the signal switches). Both figures meet the −60 dB stretch row, which is set on the model. The capacitor-ratio fault (the coupling into integrator 3 typed at twice its value, with the array drawn to match) is aimed at the function_typical row, which runs at one corner. Its build redraws and extracts the array. It takes the transistors' attenuation at tt_27C_1v80 to 29.16 dB (range 0) and 29.15 dB (range 1) and fails that row, and the model's attenuation moves with it to 29.71 and 29.80 dB (CI fault run), while model_agreement stays met, because the model reads the same slipped ratios.


The drawn cells pass DRC (KLayout and Magic) and LVS in `signoff run` of `signoff/opamp.toml` (op-amps and bias), `signoff/switch.toml` and `signoff/capacitors.toml` (CI run):

| Cell | Area | Picture |
|---|---|---|
| bias | 10143 um² | `doc/bias_layout.png` |
| opamp | 7441 um² | `doc/opamp_layout.png` |
| opamp3 | 11324 um² | `doc/opamp3_layout.png` |
| switch | 54 um² | `doc/switch_layout.png` |
| capacitors | 12415 um² | `doc/capacitors_layout.png` |

The bias places each line's eight units and two end dummies as one ten-finger device, with the steering switches and the dumps at the row ends. The switch runs its columns b a b b, so that the summing-node side a has one column in the middle, stays off the n-well and runs below the devices behind the vss track (0.06 fF to vdd, 0.05 fF to the gate lines). The array holds one MIM unit throughout, with each integrator's whole units in pairs about its own centre, each fraction on one carrier at the unit's perimeter-to-area ratio beside its group, and a ring of dummy units on vss. Each summing node's top-plate trunk runs in the gap between its pair of columns, so no wire crosses another net's unit.

The op-amps place their n row under one routing channel with the p row above it, so that each net runs only between its own devices (o1 23 and 39 fF, out 79 and 143 fF including the leads of Cc). Each row of the input pair and the mirror starts and ends on a source column, with its dummies wholly on the source rail, so the pair's two drains carry 30.7 and 31.0 fF (op-amp) and 35.3 and 36.8 fF (op-amp 3) in the extraction (35.2 and 31.5, 40.4 and 37.3 fF before). The extracted phase margin is 61.6 degrees or more at the three corners (`signoff/opamp.toml`, every finger as Magic extracts it). At the crossing corner ss_n40C_1v62 with low passives, range 1, the loop bench read 56.4 degrees on that extraction and reads 55.3 degrees on the merged netlist (`runs/crossings.txt`), which the whole-filter benches simulate.

At the four crossing corners on both ranges (`make crossings`, `runs/crossings.txt`, op-amps and bias extracted and merged, sequencer co-simulated, on the design of commit 0ecfe88 before the bias was steered and the switch and array were drawn, not rerun since) the whole filter read 36.71 to 38.00 dB of attenuation, gain errors of -0.033 to +0.058 dB and 50.5 to 69.4 dB of supply rejection. The crossing corner ss_n40C_1v62 with low passives reads 59.1 dB (range 0) and 52.6 dB (range 1), and 52.8 dB at half the step control on range 1. The least figure is 50.5 dB at ff_85C_1v62 on range 0, where half the step control reads 51.6 dB, 1.1 dB apart, so that crossing corner is the one place where the supply deck's control has not been shown within 1 dB (scratch `signoff sim runs/crossings.toml supply --at step_scale=0.5`). The extracted phase margin there is 55.3 degrees or more (ss_n40C_1v62 with low passives, range 1) and start-up takes 14.0 us at most.

The discrete-time check of the capacitor ratios (`tools/ladder.tcl`, printed by every CI run) gives −0.078 dB at 0.5 fe and 35.95 dB of attenuation at 2.7904 fe on the typed-out `capacitors` netlist, both relative to DC, with o1 and o2 peaking at 1.109 times the output from DC to 2 fe. On the extracted array, wiring couplings included, it gives 35.93 dB at 2.7904 fe.

`signoff/pending` lists every row not met, with its reason. The datasheet (`doc/datasheet.rst`) gives the characteristics and typical curves.

## Running it

The project needs ngspice (with its `d_cosim` code model and Icarus plug-in), xschem, Magic, Tcl, Icarus Verilog, Yosys (with `read_slang`), OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace. The datasheet's curves also need gnuplot (Debian's `gnuplot-nox`), Ghostscript and ImageMagick, which CI does not use. `signoff` judges each row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`.

Build the netlists and layouts and run the response bench at the typical corner, which prints the table of its figures:

    make cells layout && signoff sim signoff/filter.toml response --corner tt_27C_1v80

The response bench is a command (`tools/response_bench.tcl`). At the corner and range of the run it simulates the op-amps and the prefilter alone (`benches/blocks.sp`), writes the model's parameter file from those figures and from the capacitor netlist, then runs the whole filter (`benches/response.sp`) and the model, one after the other. Its run folder keeps `model_params.txt` for later use.

`make layout` draws the cells and writes the netlists that the whole-filter benches simulate: `signoff extract` extracts each drawn cell, and `tools/merge_fingers.tcl` merges the parallel fingers of each device into one device of summed width, with `nf` set to the finger count. Each whole-filter deck measures when ready rises in its own run and opens its window there, and takes its step control from `.param step_scale` (1 in CI).

Run the tests, then the whole sign-off of every configuration in `signoff/` (this is what CI runs, through `.ci/run`):

    make check

Longer runs outside CI record their results under `runs/`: `make crossings` runs each block's shortest bench and the whole-filter response and supply benches at the crossing corners on both ranges, `make step-control` runs every whole-filter deck at its CI setting and at half of it where its row has least margin, `make range-change-gates` runs the range-change bench with the sequencer's gates at transistor level, `make range-change-down` runs the change from range 1 to range 0 at the three corners, `make integrator` splits one integrator's supply rejection into its op-amp and bias paths, and `make thd` runs the 1 kHz distortion record on the transistors at tt_27C_1v80 beside the model's. `make plots` redraws the datasheet's curves from the recorded tables, and the targets `response-typical`, `supply-sweep`, `offset-samples` and `model-sweep` rerun those tables.

## Simulating the filter in a system testbench

The real-number model `model/filter.sv` (module `filter_model`) stands in for the filter in a SystemVerilog system testbench. It runs in Icarus (`iverilog -g2012`) and takes a real input in volts, the filter clock and the range line, and gives the held output in volts:

| Port | Type | Description |
|---|---|---|
| clk | logic | filter clock, 50 kHz on range 0 or 400 kHz on range 1; high is phase 1 |
| range | logic | range line, sampled at every clock edge; connect the sequencer's range output |
| in | real | input in volts, around vdd/2 |
| out | real | held output in volts, updated once a clock at the rising edge of clk |

Its capacitors and op-amp figures come from a file of "name value" lines named by the plusarg `+model_params=FILE`. Take the `model_params.txt` of a response run at the corner wanted (`signoff sim signoff/filter.toml response --corner ss_n40C_1v62 --at range=1 --out DIR` leaves it in the run folder under `DIR/spec/response/`), which holds the capacitors of the built array and the op-amps' gain, bandwidth, slew, swing and DC transfer on both ranges. A file with only the twelve capacitors, as `tclsh tools/model_params.tcl build/cells/capacitors.spice FILE` writes it, gives ideal op-amps and the ideal prefilter pole at 8 fe.

For example, the sequencer's testbench runs the model under `rtl/sequencer.sv` with both clocks from one 400 kHz source. `tclsh benches/logic.tcl` writes its parameter file to `build/logic/model_params.txt` and runs it, and by hand it is:

    iverilog -g2012 -o build/tb.vvp rtl/sequencer.sv model/filter.sv benches/logic/sequencer_tb.sv
    vvp -n build/tb.vvp +model_params=build/logic/model_params.txt

The model follows a range change that also moves the clock, because it measures each half period from the clock edges. It has no supply and no noise, so supply rejection, offset and start-up must be taken from the transistor runs above. Its passband gain agrees with the transistors within the model agreement row, its stopband attenuation reads 0.45 to 0.63 dB low (CI run of commit 757993e, largest at tt_27C_1v80 on range 1), and its distortion is only the op-amps' share (failure notes, model and sequencer).

## Run times

`.ci/run` in a clean clone of commit 757993e with an empty HOME took 1621 s on 8 cores, on an otherwise idle machine, and ended SIGNOFF PASS for all four configurations. It prints its own elapsed time and, from the file times of every run folder, the seconds of each simulation, which on a machine with every core busy and one thread a run is its CPU time. The table gives them in seconds for each bench at each corner and range (offset: the sum of 30 samples).

| Bench | tt_27C_1v80 r0 | tt_27C_1v80 r1 | ss_n40C_1v62 r0 | ss_n40C_1v62 r1 | ff_85C_1v98 r0 | ff_85C_1v98 r1 | Total |
|---|---|---|---|---|---|---|---|
| offset (30 samples each, 74 clocks) | 2396 | 2402 | | | | | 4798 |
| supply (170 clocks, trtol=0.125) | 334 | 333 | 352 | 349 | 350 | 353 | 2071 |
| supply at 100 kHz (stretch) | | 334 | | 357 | | 365 | 1056 |
| supply folded (stretch) | 347 | 339 | | | | | 686 |
| response (block deck, then 120 clocks) | 184 | 182 | 194 | 188 | 190 | 190 | 1128 |
| swing (100 clocks) | 146 | 141 | 149 | 146 | 151 | 143 | 876 |
| range_change (co-simulated sequencer) | 169 (0 to 1) | | | | | | 169 |
| flow, logic, loop, startup | | | | | | | 131 |
| faults (capacitor ratio: two response runs at tt_27C_1v80; start-up; settle count) | | | | | | | 436 |

The filter's specification check took 1390 s. Its 98 runs kept all 8 cores busy until the last offset samples ended, because our own rows list the long runs first and the 80-second offset samples last. The faults then took 196 s, set by the capacitor-ratio fault's rebuild of the array and its two response runs at one corner, and the checks of the op-amp, switch and capacitor configurations about 15, 4 and 6 s. Building the netlists, layouts and extractions and running the Tcl tests take about a minute. The previous CI run (commit 5175003, switch and array as schematics, supply deck at trtol=0.5) took 1574 s, so drawing the two cells and tightening the supply control cost 47 s.

An offset sample costs about 1.1 s of CPU a clock on range 1 with the merged op-amps and bias, against about 2.4 s with every finger as Magic writes it (failure notes, extracted cells at three times their schematics' cost). The range-change bench with the sequencer's gates at transistor level (`make range-change-gates`) takes about 19 minutes of CPU and stays outside CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| layout | Magic Tcl scripts of the drawn cells, which share the drawing primitives of `geometry.tcl`: `bias.tcl`, `opamp.tcl` for both op-amps, which reads their sizes from the SPICE descriptions, `switch.tcl`, and `capacitors.tcl`, which places the array's units from its netlist |
| cells | leaf cells as SPICE descriptions (`*.cir`), the xschem schematics typed out from them by `schgen.tcl`, the capacitor array's generator `capgen.tcl`, and the top level `filter.spice` |
| benches | ngspice decks (whole-filter benches with their harness and the co-simulated sequencer, the op-amp loop, start-up and block benches, short characterisation benches, the range-change bench, the capacitor array's ratio bench) and the sequencer's Icarus testbenches under `logic/` with their command `logic.tcl` |
| tools | Tcl measurements (the tone fit, THD, the ideal response, the discrete-time check of the ladder), the response bench's command, the model's parameter writer, the gate-netlist writer, the finger merger of extracted netlists, the run-time profile of a sign-off run, and `layout_png.py`, which draws the PNG of a layout |
| model | the real-number SystemVerilog model of the filter and its tone testbench |
| rtl | the range sequencer |
| flow | the OpenROAD flow of the sequencer on sky130hd, with its configuration and constraints |
| tests | tcltest tests of the tools, with their inputs in `tests/cases`, and the planted faults as patches in `tests/faults` |
| signoff | the locked limits, the configurations (`filter.toml` of kind models for the whole filter, and of kind analog `opamp.toml` for the drawn op-amps and bias, `switch.toml` for the switch and `capacitors.toml` for the array) and the pending list |
| runs | the configurations and recorded results of runs outside CI (`make crossings`, `make step-control`, `make range-change-gates`, `make range-change-down`, `make integrator`, `make thd`, and the datasheet's `make supply-sweep`, `make offset-samples`, `make response-typical`, `make model-sweep`) |
| doc | the datasheet with its curves, the design review table and the failure notes; `doc/plots` holds the gnuplot scripts of the curves |

The schematics in `cells/*.sch` are generated: edit the `.cir` description and run `make update-schematics`. CI checks that the committed schematics and capacitor array equal what the generators give.
