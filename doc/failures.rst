Design failures
===============

Each entry gives what went wrong, why, and what was changed. Figures are from schematic runs at the corner named.

Filter
------

Right-plate dummies on the wrong side
   The first filter read 40 uV of ripple at the output from the clock path alone (supply bench, tt_27C_1v80, range 1, ripple on the clock generator's supply only). The summing-node switch had its half-size dummy on the summing node, so half of its channel charge, which follows vdd through the NMOS gate swing, stayed in the integrating capacitor every clock. The dummy now sits on the right-plate node, which joins the summing node while the switch is on and is dumped to agnd in the other phase. The clock path fell to 6.2 uV and all paths other than the op-amps and the bias from 63 to 19 uV.

Supply rejection limited by the op-amps
   The first whole-filter run gave 35 dB of supply rejection at tt_27C_1v80 on both ranges, against 50 dB. With the ripple on each block's supply in turn, the op-amps gave 377 uV at the output, the switches and clock 63 uV and the bias 16 uV. One integrator alone read -25.6 dB from vdd to the output at 1 kHz and 8 kHz, flat in frequency, so the coupling is capacitive rather than a shortage of loop gain. The input device M1 couples its drain, the mirror node, which follows vdd, into the summing node through its gate-drain capacitance: about 30 fF against the 590 fF that the summing node sees, or -26 dB. The limit is not met; three attempts follow, and the row stays on the pending list with its best figure.

Supply rejection, attempt 1: right-plate dummies
   Moving the dummies (the entry above) took the clock path from 40 to 6.2 uV at tt_27C_1v80, range 1. Adopted; it left the op-amps as the main path.

Supply rejection, attempt 2: the op-amps' input coupling
   (a) A narrow input pair, to cut its gate-drain capacitance, gave -31.7 to -38.5 dB for one integrator and 45.0 dB for the whole filter at tt_27C_1v80, range 1, but 32.5 dB at ff_85C_1v98, range 0. It moves the pair into moderate inversion (gm/ID 19.3 against 24.5 per volt) and leaves UGB at 12.2 MHz at tt, under the 12.5 MHz target, so it was not adopted. (b) NMOS-lvt cascodes on the input pair gave -47 to -50 dB for one integrator at tt and ss but -38.7 dB at ff_85C_1v98, range 0, and the loop gain there fell to 44.6 dB; not adopted. (c) Feeding the bias from a clean supply made the whole filter slightly worse, so the bias is not the path. All of these were scratch runs with the ripple on the named blocks only.

Supply rejection, attempt 3: the loss at 85 C
   The landed design read 28.9 dB (range 0) and 29.8 dB (range 1) at ff_85C_1v98, against 36.3 dB at tt_27C_1v80, and a block split at ff_85C_1v98, range 0, put 34.0 dB on the switches' gate drive (clock generator and range buffer rippled alone). That gate-drive loss was not a circuit path. It came from ngspice's default truncation-error control: the ripple moves the clock edges by 0.1 to 0.5 ns, and coarse steps around each edge turn that shift into a charge error every clock. The same gate-drive split read 56.0, 60.6, 70.5, 34.0 and 57.3 dB at 27, 55, 70, 85 and 100 C with the default control, a dip that fits no mechanism, and 58.0 dB at 85 C with ``.option trtol=1``. The whole filter as landed reads 35.04 dB at ff_85C_1v98, range 0, with trtol=1 and 34.83 dB with trtol=0.5 (``signoff sim`` on scratch copies of the supply deck, schematic), so its real limit there is the op-amps' input coupling, as at the other corners. The supply and response decks now carry ``trtol=1``. The earlier note that blamed charge per clock in the switches at 85 C is withdrawn.

Step control of the whole-filter decks
   At ff_85C_1v98, range 0, on the landed design: default control 28.9 dB, trtol=1 35.04 dB (171 s of CPU for 200 clocks), trtol=0.5 34.83 dB (192 s). The pair agrees within 0.2 dB. The default control cost 72 s for the same run, so the converged control costs 2.4 times as much a clock. On the cascoded design with the drawn op-amps and bias, at ss_n40C_1v62, range 1, the worst corner of the row: trtol=1 47.56 dB (846 s of CPU) and trtol=0.5 48.07 dB (1003 s), within 1 dB, so trtol=1 stays. Both were run beside a whole CI run, so their CPU times are high. One offset sample read -3.49 mV at the default control and -3.16 mV at trtol=1, more than 0.2 mV apart, so the offset deck takes trtol=1 as well.

Step control and solver, second pass
   Looser or cheaper settings were tried to bring CI time down, all with ``signoff sim`` on scratch copies of the decks, drawn op-amps and bias. With ``trtol=2`` the supply deck read 41.4 dB at ss_n40C_1v62, range 1 (421 s of CPU) against 47.6 dB at trtol=1, and the offset deck read -0.63 mV at tt_27C_1v80, range 1, nominal (138 s) against +0.03 mV at trtol=1 (216 s) and +0.01 mV at trtol=0.5 (211 s). So trtol=1 stays in every deck, and the offset deck is now shown converged as well. The KLU solver at trtol=1 read +0.03 mV on the offset deck (179 s), so the offset deck takes it. On the supply deck the same KLU run read 50.1 dB (632 s) where the default solver reads 47.6 dB, so at ss_n40C_1v62 on range 1 the figure carries about 2.5 dB of numerical spread, and the supply deck keeps the default solver. Refitting the supply records of the CI run over one period of the ripple (50 clocks) gave 44.5 to 51.8 dB at ss_n40C_1v62 on range 1 within clocks 100 to 200, and 31.7 dB against 65.4 dB at ff_85C_1v98 on range 0 for clocks 50 to 100, so the supply run cannot be shortened. The response figures from clocks 60 to 110 lie within 0.2 dB of the 100-clock fit (attenuation) and 0.01 dB (gain), so the response deck now stops at 110 clocks. A supply deck with a clean copy of the filter beside the rippled one, to subtract the shared numerical error, did not finish within 30 minutes and was dropped.

Supply rejection, repair on the cascoded design
   The op-amps now carry NMOS-lvt cascodes on both input drains, their gate line set by a long lvt diode (MB) on the tail node and fed by a copy of the mirror (MBP). The mirror stays regular Vt for offset. With trtol=1, the whole filter reads 61.8 dB at ff_85C_1v98, range 0, but 49.7 dB at ss_n40C_1v62, range 1 (schematic op-amps, extracted bias, scratch runs of the supply deck). With the op-amps drawn as well it reads 47.6 dB at ss_n40C_1v62, range 1, 49.7 dB at tt_27C_1v80, range 1, and 55.7 dB at tt_27C_1v80, range 0 (``signoff run signoff/filter.toml`` in a clean clone, and the convergence pair). The one-integrator bench (``make integrator``, ``runs/integrator.txt``) shows why: at ss_n40C_1v62 on range 1 the op-amp path reads -43.6 dB (op-amp 3: -39.8 dB) against -50 to -55 dB elsewhere, because the cascode MC1 has only 84 mV across it there, with d1 about 0.15 V above the tail node while the pfet threshold is 1.13 V. A wider mirror (M3 and M4 at W=12, L=1.7, four fingers) gave -49.1 and -46.9 dB there but cost 3 dB at tt_27C_1v80 and was not adopted, since it still needs every corner, start-up, offset and supply run. The row stays pending with its best figure.

Supply rejection on the cascoded design, the mirror node path
   With the ripple on one op-amp device at a time and the rest clean (one-integrator bench, op-amp 1, range 1), M3 gives +0.90 and M4 -0.84 of the ripple at the output, MBP -0.07 and M6 +0.002, while the replica, the nulling branch and the start devices give under 3e-5 each. The large terms cancel only when the mirror, its copies and M6 see the same supply, so a clean supply on one group alone reads worse (-23 to -29 dB). What is left comes from the mirror node d1, which follows vdd through the diode and reaches the input drain x1 through MC1: per unit of ripple, x1 carries 0.017 at tt_27C_1v80 and 0.049 at ss_n40C_1v62, against 0.014 and 0.0175 on x2. From x1 it reaches the summing node through the gate-drain capacitance of M1 and the current difference against x2. At ss_n40C_1v62 MC1 is at the edge of triode (84 mV), and at tt_27C_1v80 its channel-length modulation at L = 1 um sets the ripple on x1. A longer MB alone (L = 12 um) gave -53.6 dB at tt_27C_1v80 but -34.6 dB at ss_n40C_1v62, because MC1 then runs in triode, and a wider mirror alone halves the current of the copies MBP and MS1, which lowers the cascode line.

Supply rejection on the cascoded design, attempt 2: wider mirror, longer MB
   M3 and M4 at W = 12 um, four fingers (op-amp 3: W = 15 um), and MB at L = 10 um, to give d1 headroom without lowering the cascode line. One integrator improved by 7 to 9 dB at ss_n40C_1v62, range 1 (-56.5 dB with op-amp and bias rippled), but the whole filter only from 49.2 to 49.8 dB there and it fell from 66.8 to 60.8 dB at tt_27C_1v80, range 1 (schematic op-amps, extracted bias, trtol=1, scratch runs). Not adopted.

Supply rejection on the cascoded design, attempt 3: longer MB and cascodes
   As attempt 2, with MB at L = 12 um and the cascodes at L = 1.25 um. At ss_n40C_1v62, range 1, M1 and MC1 now have 114 and 113 mV (5.7 and 5.6 Ut). The whole filter read 58.4 dB at ss_n40C_1v62, range 1, 59.3 dB at tt_27C_1v80, range 1, and 55.2 dB at ss_n40C_1v62, range 0, on schematic op-amps with the bias extracted. The schematic loop bench reads 61.0 degrees worst (op-amp 2, ff_85C_1v98, range 1), 63.5 degrees at tt_27C_1v80, UGB 14.2 to 16.4 MHz at tt and at least 62.9 dB of loop gain at fe/2 everywhere; start-up is 14.4 us worst and the systematic offset +0.06 to +0.25 mV. Adopted, and drawn with the denser op-amp layout (below). Drawn and extracted, with the Cc and MZ changes of the phase-margin entry below, the whole filter reads 49.1 dB at ss_n40C_1v62, range 0, 51.6 dB at ss_n40C_1v62, range 1, 55.1 and 52.5 dB at tt_27C_1v80, and 66.6 and 62.9 dB at ff_85C_1v98 (scratch ``signoff sim`` runs of the supply deck with trtol=1, op-amps and bias extracted). Before those two changes the drawn filter read 48.6, 53.5, 54.9, 54.5, 61.9 and 65.1 dB in the same order. Range 1 now holds the row at every corner, but ss_n40C_1v62 on range 0 fell from 51.2 to 49.1 dB. That is within the 2.5 dB of numerical spread found at ss_n40C_1v62, but it is recorded as read, and the row stays pending with that figure after three attempts on the cascoded design.

Supply rejection at the crossing corner with low passives
   ``make crossings`` on the final design reads 46.8 dB (range 0) and 45.6 dB (range 1) at ss_n40C_1v62 with low resistors and capacitors, against 49.1 and 51.6 dB at ss_n40C_1v62 with high ones. The other three crossing corners read 52.4 to 61.5 dB. The difference has not been traced. The crossing corners are not rows of the specification, so the figure stands on the pending list as the project's own. With the co-simulated sequencer, the merged op-amps and the supply deck at trtol=0.5, the same corner reads 59.1 dB (range 0) and 52.6 dB (range 1), and 52.8 dB on range 1 at half the control, so the earlier figures came from the unconverged control (trtol=1) and the two inverters on the range lines rather than from the circuit. It is no longer on the pending list.

Cascode gate line stuck at zero
   The cascode gate is fed by a copy of the mirror, which conducts only when the cascodes do, so the line has a zero-current state of its own. A start device (MS3) now lifts it from the bias-driven sink line, controlled by a mirror copy (MS1) against a pull-down from the tail line (MS2), and goes idle once the mirror conducts. With MS3 removed, the start-up bench reads 1000 us on both starts at tt_27C_1v80, range 1, so a dead line reads as never started.

Unbounded cascode kick
   With MS3 alone the start device pulled the cascode line to 1.76 V at tt_27C_1v80, range 0, MB took the whole tail current and the input pair, mirror and start control all latched off (loop gain -50 dB). MS4, half of the replica M9, now bounds the kick to about 1.2 uA (range 1) and 150 nA (range 0).

Cascode in triode at ss
   With MB as a regular-Vt device at L = 18 um, the cascode line sat at 1.07 V at ss_n40C_1v62, range 1, and MC1 was in triode (5 mV across it). MB is now an lvt device, W = 0.42 um, L = 6 um, of the same flavour as the cascodes.

Model bin out of range
   The operating point failed at ss_n40C_1v62 with "Pclm negative" on an nfet_01v8 of W = 0.42 um, L = 20 um. MS2 is now L = 16 um.

Op-amp 2 phase margin under the scaled load
   Scaling raised op-amp 2's integrating-phase load from about 0.55 to 0.79 pF, and its phase margin fell to 60.3 degrees at tt_27C_1v80 and 60.0 degrees at ff_85C_1v98, range 1. The nulling device MZ went from five to four fingers, which moves the left-half-plane zero down: 66.9 and 63.6 degrees.

Indirect compensation through the cascode node
   Cc was moved from the output to the cascode source x2, without the nulling device. The direct feed-forward through Cc is gone, but the non-dominant poles become a complex pair near the square root of gm2 gmc over C1 CL, about 100 MHz by estimate (equations 1 to 7 of the op-amp paper, "CMOS Operational Amplifiers for Switched Capacitor Filter Application", section II.2, with Cc returned to a low-impedance node). The cascode runs in weak inversion on the input device's current, so gmc is near gm1 and nothing damps the inner loop. The loop gain stops falling near 6 MHz and stays at +4 to +6 dB up to a peak at 63 MHz, and the loop bench read -120 to -144 degrees of phase margin on range 1 at all three corners (range 0: 91 and 75 degrees at tt and ss, but 1.15 MHz of UGB at tt, and -136 degrees at ff). Not adopted: the Miller design with its nulling device stays. A cascode branch with its own higher current, or a damping resistor, would be needed.

Bias start-up slowed by the drawn start-up nets
   With the bias simulated from its layout, the start-up bench read 26.2 us at ss_n40C_1v62, range 0, against 14.1 us with the schematic bias. Adding 100 fF to vbp and vbn on the schematic left it at 14.1 us. The extracted netlist has about 23 fF from the kick node to the range line and 23 fF from kick to the start node, because both start-up nets ran the width of the cell on fourth-metal tracks to be joined at its left edge. The start-up nodes carry nanoamps (MS4 is a W = 0.42 um, L = 8 um pull-up), so that load delays the end of the kick. The start and kick nets are now short fourth-metal straps beside the start-up devices (kick to range 0.004 fF, kick to start 1.5 fF), and the bench reads 14.1 us there with the bias alone extracted. With the op-amps drawn too and the bench watching each op-amp's supply current, the worst is 18.3 us, from the zero-current start of the cascode lines at ss_n40C_1v62, range 0, where the kick is bounded to about 150 nA.

Phase margin lost to the drawn op-amps' wiring
   The first drawn op-amps carried more wiring than the schematic estimated: 120 fF (opamp) and 200 fF (opamp3) on out, 59 and 80 fF on o1, 54 and 59 fF on d1, 65 and 77 fF on tn, against estimates of 5 to 10 fF. The extracted loop bench (``signoff run signoff/opamp.toml``) read 55.4 degrees worst (op-amp 2, ff_85C_1v98, range 1) against 63.6 degrees on the schematic, and at the crossing corners 50.7 degrees (ss_n40C_1v62 with low passives, range 1) and 54.2 degrees (ff_85C_1v62, range 1). The cells were about twice the area they needed, with every shared net running the width of the cell to a link at its left edge. The layout now hangs the n row under one routing channel with the p row above it, runs each track only between its first and last drop, folds M7 into pieces of at most 14 fingers in both rows, draws neighbouring cascode fingers as one two-finger device and places Cc across the channel at the right. On the same circuit the wiring fell from 551 to 358 fF (opamp) and from 752 to 517 fF (opamp3), o1 to 23 and 39 fF, and the areas to 7005 and 10908 um². The worst extracted margin rose to 61.3 degrees (op-amp 2, ff_85C_1v98, range 1), with every other corner at 62 degrees or more. With every op-amp wire removed in a scaled copy of the extracted netlist, op-amp 2 reads 65.7 degrees there, and much of what is left on x1, x2 and tn is coupling inside the kit's input-pair devices. The wider mirror of the supply repair (attempt 3 above) then moved the mirror pole down, and op-amp 2 read 58.4 degrees at ff_85C_1v98 and 60.4 degrees at tt_27C_1v80 on range 1, op-amp 3 58.9 and 60.2 degrees. Op-amp 2's Cc went from 0.97 to 1.05 pF and op-amp 3's MZ from eight to six fingers, and the worst extracted margin is now 62.1 degrees (op-amp 3, ff_85C_1v98, range 1), with 13.0 MHz of UGB for op-amp 2 at tt_27C_1v80 on range 1 and 2.02 MHz on range 0. Three fingers on op-amp 2's MZ read 51.2 degrees at ff_85C_1v98 and were dropped.

Scaled swing wider than the discrete-time figure
   At ss_n40C_1v62 the swing bench reads o2 over 1.24 times the output's peak-to-peak, against 1.18 from the discrete-time ladder. The difference (about 0.6 dB) has not been traced. The rail margin was 0.187 V on range 1 and 0.194 V on range 0 with schematic op-amps, and 0.169 V worst with the final op-amps drawn (CI run of commit ca29325), so the swing row holds.

Drawn bias
   The first layout had too little metal3 around the via3 pads (2416 Magic DRC errors), an integer division that put one gate via on its diffusion column, device centres on the half grid that left slivers, and a loop variable that shortened the nr track, which left MN2 open from the resistor in LVS. Each was mended in the layout script.

Prefilter load on the input branch
   With ideal op-amps the passband read 0.07 dB low. The input branch draws 1/(fc Cin) from the prefilter node, which is about 1% of R in both ranges. The input capacitor is now raised by 25/(16 pi) Cin/Cpre (1.0%), which cells/capgen.tcl computes.

Op-amps and bias
----------------

Nulling device out of headroom
   Two stacked PMOS replicas for the nulling device's gate drove the sink node to -0.39 V at tt, because the PMOS threshold magnitude is near 1 V. The nulling device is now an nfet_01v8_lvt in triode, its gate set by an NMOS replica stacked on a PMOS replica of the second-stage device.

Replica mismatch
   A single narrow finger for the replica of M6 put the sink node 60 mV off the first-stage output, and Rz gm2 spread from 0.4 to 1.1 over corners. The replica now has the finger width and current per finger of M6.

Replica headroom at ff
   M11 had 0.11 V across it at ff_85C_1v98 with a regular NMOS replica. The replica and the nulling device are now lvt.

Systematic offset
   Vsg of the second stage sat below that of the mirror, which gave 1.7 mV of systematic offset. M6 and its replicas are now hvt, and the offset is about 1 mV.

Loop gain at ss
   The loop gain at half the edge was 61.5 dB at ss_n40C_1v62, because UGB there is 0.76 of typical (resistor +7%, capacitor +13%, and the pair's gm/ID). gm1/Cc and gm2 were raised so that UGB is about 15 MHz at tt.

Mirror pole
   The mirror pole sat at 2.1 to 2.5 UGB. M3 and M4 went to L = 1.7 um, at some cost in offset.

Op-amp 3 second pole
   p2 of op-amp 3 sat at 1.9 UGB under its 2.5 pF load. M6 went to L = 0.4 um with 30% more current.

Late start-up
   The start node could not rise above the PMOS gate line, which the start-up itself pulls down, so the core started only at vdd near 1.5 to 1.7 V. A skewed inverter and a separate feed device (MS5) fixed it.

Start-up detector leakage
   An lvt detector leaked 81 nA at ff_85C_1v98 with the core running, kept the feed device on and raised the core current by 35%. The detector is a regular-Vt pfet.

Bias restart at every change to range 1
   The first bias parked the gates of its 21 high-range units on range 0 (vbps at vdd, vbns at vss) and joined them to vbp and vbn on range 1. The units' gate charge then moved both core lines far enough to stop the core, and it came back only through the start-up paths. With the start-up bench stepping a running copy from range 0 to range 1, every line and op-amp supply current was back within 5% after 6.60 us at ss_n40C_1v62 with the schematic bias and 14.1 us with the drawn bias. The sequencer drives range 0 for about four clocks after a reset, so every power-up with range_pin high went through the same restart. A series switch in each unit's source or drain was not used. By hand calculation it still draws 13 to 17 fC from vbp as it closes, a step of 36 to 48 mV on about 0.35 pF that dips the core to under half its current for about 20 ns.

   Every unit's gate now sits on vbp or vbn on both ranges. Each line's seven high-range units share one drain node, which a pair of switches steers to the line on range 1 and to a dump on range 0, so the units never stop conducting. Each dump is a diode at seven eighths of the op-amp device that takes the line on range 1 (M8 for a tail, M9 and M11 together for a sink), which holds it within 13 mV of the line's range 1 voltage at the three corners (schematic operating points). The units' drains then hardly move at a change. The tail switches are nfet_01v8_lvt, because the tail lines sit near 0.68 V at ss_n40C_1v62. A first try with minimum regular-Vt switches left each sink line at the always-on unit's 0.23 uA on range 1 at ss_n40C_1v62, where the sink lines sit near 0.5 V. Each sink switch is now an nfet_01v8_lvt, which conducts at ss_n40C_1v62, beside a pfet_01v8, which conducts at ff_85C_1v98 with the lines near 1.06 V.

   With the bias and op-amps drawn, the start-up bench (``signoff sim signoff/filter.toml startup`` at each corner, both orders of the two steps) reads at most 1.85 us at ss_n40C_1v62, 1.57 us at tt_27C_1v80 and 1.34 us at ff_85C_1v98, from the step to range 0 in each case. The step to range 1 takes 0.30 to 0.40 us. The step to range 0 read the same 1.85 us with the first bias, because it is set by op-amp 3's tail line falling through that op-amp's own diode on one unit's current. Range 0 now draws 9.1 uA more from vdd at tt_27C_1v80 (11.4 against 2.3 uA in the bias), and range 1 is unchanged.

Switch, clock generator and prefilter
-------------------------------------

Drawn switch coupling into the summing node
   Once the whole-filter benches simulated the switch from Magic's extraction, the supply bench read 48.65 dB at ss_n40C_1v62 on range 1, against 56.50 dB with the schematic switch, and 51.02 dB at ff_85C_1v98 on range 0. On the right-plate switches (xr1_s, xr2_s and xr3_s) side a is the summing node, so any charge that a takes from vdd or from a clock line lands on the integrating capacitor, and 2 fF on 0.77 pF is about -52 dB. The first drawing put a on the outer columns of each device, next to the p device's ring, and ran a's trunk across the top of the cell over the n-well, beside the vdd track and under every gate drop.

   Each device now has its columns in the order b a b b, so the two main fingers share one a column in the middle and the dummy takes the last finger. Gates and vdd come in from above. Below the devices the vss track runs first, then a, then b, so a's trunk lies over the substrate with vss between it and the devices. The n device's finger pitch is stretched to 0.6 um so that all its gate contacts fit above the diffusion, where the generator would otherwise alternate them. The n-well is the one the generator draws around the p device and its ring, and it is tapped on the ring's top side. Magic's extraction (``signoff extract signoff/switch.toml switch``) gives these wiring couplings:

   ========  ===========  ==========  ===========  ==========
   To        a, before    a, after    b, before    b, after
   ========  ===========  ==========  ===========  ==========
   vdd       1.29 fF      0.062 fF    0.17 fF      0.26 fF
   on        0.34 fF      0.020 fF    0.22 fF      0.077 fF
   on_b      0.72 fF      0.032 fF    0.08 fF      0.075 fF
   ========  ===========  ==========  ===========  ==========

   The p diffusion on a also falls from 0.2436 to 0.1218 um², the schematic's figure, which halves a's junction to the well. Side b now has three columns in the well instead of two, so its coupling to vdd rose. The right plate is returned to agnd every clock, so only the ripple's change during one phase reaches the integrator, about 24 dB less than the same coupling on a at fe/2. ``signoff run signoff/switch.toml`` passes DRC, LVS and the on-resistance row (42.1 kOhm worst, at ss_n40C_1v62).

   The supply bench (``signoff sim signoff/filter.toml supply --at ripple_hz=0 --at ripple_fold=0``) now reads 54.83 dB at ss_n40C_1v62 on range 1 and 55.49 dB at half the step control (``--at step_scale=0.5``). On range 0 the deck's control is not converged with the drawn switch. At tt_27C_1v80 it reads 53.22 dB against 60.53 dB at half the control, and at ff_85C_1v98 60.07 dB against 53.70 dB. The schematic switch reads 60.94 dB at tt_27C_1v80 on range 0 (scratch configuration without the switch's layout). The remaining couplings of a and b do not carry the gap to the schematic. With all six deleted from a scratch copy of the extracted netlist, ss_n40C_1v62 on range 1 read 53.30 dB, below the 54.83 dB with them in place. Every run here had the op-amps and bias extracted and merged, and every figure meets the 50 dB row.

   With the drawn switch and array, trtol=0.25 and 0.125 still read 53.70 and 54.73 dB at ff_85C_1v98 on range 0 and 55.49 and 54.44 dB at ss_n40C_1v62 on range 1, just over 1 dB apart. The supply deck now runs at trtol=0.125, which costs about 20% more time than trtol=0.25 because the step is mostly set by the deck's largest step of a twentieth of a clock. ``make step-control`` (``runs/step_control.txt``) reads 54.73 against 55.14 dB at ff_85C_1v98 on range 0 and 54.44 against 55.01 dB at ss_n40C_1v62 on range 1, the row's least margins. At ss_n40C_1v62 on range 0 it reads 58.17 against 56.64 dB, 1.53 dB apart, so that corner's figure is not yet a converged measurement and the pending list carries it.

Complement skew
   The complement outputs lagged by up to 0.9 ns at turn-off. A weak predriver PMOS and a driver PMOS of 2.5 times the NMOS bring the skew to 0.05 ns at tt and 0.17 ns at ss.

Non-overlap at fast and cold
   The non-overlap was 3.4 ns at ff, -40 C, 1.98 V with a 0.42/4 delay NMOS. It is now L = 6 um, giving 4.8 ns there.

Model and sequencer
-------------------

Open-loop DC sweeps in the block runs
   The model's op-amp figures first came from an open-loop DC sweep of each op-amp, which needed gmin stepping at every point and made the block run cost 805 to 1005 s of CPU. ``benches/blocks.sp`` now takes the open-loop gain at three output levels (0 and ±0.3 V from agnd) and fits the DC transfer to them, and the slew steps have 50 ns edges, because 5 ns edges stalled the transient at ff_85C_1v98. The block run then costs about 150 s.

Model distortion far below the transistors'
   At tt_27C_1v80 on range 0, 1 kHz at 0.5 Vpp reads -134.8 dB of THD on the model and -72.5 dB on the transistors (``make thd``, ``runs/thd.txt``). The model's only nonlinearity is the op-amps' DC transfer, so it only bounds the op-amps' share. The transistors' figure is set by the signal switches (next entry). An earlier record of -73.5 dB came from five periods at trtol=1 and the default reltol, where each harmonic moved by 4 to 6 dB with the setting.

Transistor distortion from the signal switches
   The transistors' distortion of 1 kHz at 0.5 Vpp (tt_27C_1v80, range 0) is set by the transmission gates on the capacitors' left plates, which connect vin, o1, o2 and out to the array. ``make thd`` (``runs/thd.txt``, on the design of commit 47a5acc, with the op-amps and bias extracted and merged, other cells schematic) reads -72.52 dB of THD at the output with ``reltol=1e-4`` and ``trtol=0.125``, and -72.66 dB at half of both, over ten periods from one period after ready. The third harmonic leads at -75.0 dBc (-73.9 at half the control), beside -76.7 dBc of second. The prefilter output carries -97.8 dB, so the prefilter is not the cause. The same deck with every switch ideal (``ideal_switches=1``, 5 kOhm and no channel charge) reads -75.83 dB, with the third harmonic down to -93.7 dBc. A scratch run with only the left-plate gates ideal (trtol=0.25, reltol=1e-4, nine periods) read -96.1 dBc of third harmonic. We think the right-plate switch's channel charge divides between the summing node and the left plate through the left-plate gate, whose on-resistance follows the signal. What is left is a second harmonic that falls as the control tightens (-72.8 dBc at the output at the default reltol and trtol=0.125 in a scratch run, then -76.7 and -80.0 dBc at the two settings above), so we take it as numerical. Left-plate gates with a flatter on-resistance (wider devices, with the n and p conductances balanced around agnd) or a slower falling edge on p1 and p2 should lower the third harmonic, but neither has been run.

Model stopband below the transistors'
   The model read 0.7 to 1.3 dB less attenuation at 2.7904 fe than the transistors at every corner (0.11 to 0.78 dB in the CI run of commit 5175003, with windows after ready and the merged op-amps), while its passband gain agrees within 0.015 dB. The model has no op-amp input capacitance and takes the prefilter capacitance from the measured pole. This has not been traced, because no row is set on the model's stopband.

Flops racing at transistor level
   The first range-change run read ready 90.9 clocks after the change instead of about 65. With ``trtol=1`` at the default ``reltol``, one time step could span a clock edge and a flop's output, so a direct flop-to-flop path of the kit's cells raced through. The gate-level run (``runs/range_change.toml``, ``make range-change-gates``) takes ``reltol=1e-4``, which gave the same count at four step settings. It cost about 34 minutes of CPU with every finger of the drawn cells and 19 minutes with them merged, so CI runs the same bench with the co-simulated sequencer (164 s in the CI run), which reads within 0.001 clocks and 0.001 dB of it.

Supply figure moved by the co-simulated sequencer
   With the sequencer in the whole-filter decks the supply bench read 52.0 dB at ss_n40C_1v62 on range 0 and 57.9 dB on range 1 (trtol=1), where the same circuit with the range lines from two inverters had read 49.1 and 51.6 dB, and 62.4 dB against 52.5 dB at tt_27C_1v80 on range 1. The kit buffers and the inverters drive the range lines to the same rails, so the change is numerical. A scratch deck with the range lines from kit gates and no co-simulation read 54.7 dB at ss_n40C_1v62 on range 0, and the co-simulated deck at trtol=0.5 read 59.8 dB there (66.6 dB at tt_27C_1v80 on range 1). At trtol=0.25 the co-simulated deck read 59.1 dB there, within 0.7 dB of trtol=0.5, so the figure converges near 59 dB at ss_n40C_1v62 on range 0 and trtol=1 reads it about 7 dB low. A numerical tone adds to the true one as a vector, so a figure at trtol=1 is no bound in either direction. The supply deck now runs at trtol=0.5 (third pass below). All runs were ``signoff sim`` on scratch copies, with the drawn op-amps and bias extracted.

Extracted cells at three times their schematics' cost
   Magic writes every finger of a drawn device as its own device, so the extracted op-amp had 89 devices against 23 in its schematic, op-amp 3 had 168 and the bias 127. Two offset samples at tt_27C_1v80 on range 1 took 145 s each with that extraction against 55 s with the schematics. ``tools/merge_fingers.tcl`` now merges the fingers of each drawn device that share model, gate, bulk, length, finger width and diffusion nets into one device of summed width with ``nf`` set to the count and the junction areas summed, and keeps every extracted capacitor (23, 23 and 35 devices). The filter configuration simulates that netlist under each cell's ``extracted`` key. An instance ``m=`` was not used, because it leaves one mismatch draw at a single finger's size. On one response run at tt_27C_1v80, range 1, the merged netlist read a gain error of +0.0181 dB against +0.0190 dB, 37.631 dB against 37.643 dB of attenuation, the same 0.2156 mW and a model error of 0.0039 against 0.0030 dB, all within a tenth of each row's margin, for 135 s of CPU against 457 s. The loop bench at the crossing corner ss_n40C_1v62 with low passives, range 1, reads 55.3 degrees on the merged op-amps against 56.4 degrees with every finger, which was not traced. The phase-margin rows keep Magic's own extraction in ``signoff/opamp.toml``.

Step control of the whole-filter decks, third pass
   With the op-amps and bias merged and every window opening after ready, one offset sample (tt_27C_1v80, range 1, seed 1) read -0.6382 mV at trtol=2 and trtol=1, -0.6350 mV at 0.5 and -0.6324 mV at 0.25, so the offset deck stays at trtol=1. A maximum step of a tenth of a clock instead of a twentieth and Gear integration gave the same figure within 0.0004 mV and saved no time (78 and 103 s against 74 s), because most of the 260 time points a clock sit on the clock generator's edges. The supply deck was not converged at trtol=1: at ss_n40C_1v62 it read 52.5 dB on range 0 and 58.5 dB on range 1, against 61.5 and 60.5 dB at trtol=0.5 and 61.9 and 59.8 dB at trtol=0.25. The supply deck therefore runs at trtol=0.5, which agrees with half of it within 0.7 dB there. On the same loaded machine trtol=1 took 257 and 265 s and trtol=0.25 took 352 and 372 s for the two ranges. Fitting the same records over one period of the ripple (50 clocks) instead of two moved the figure by up to 4.9 dB, so the fit keeps two periods. The KLU solver read the same response (+0.0433 dB, 36.73 dB at ff_85C_1v98, range 1) and a swing margin 0.0022 V wider, but moved the supply figure by 0.97 dB (59.5 against 60.5 dB at ss_n40C_1v62, range 1) and saved no time on any of the three decks, so only the offset deck keeps it. One offset sample (tt_27C_1v80, range 0) read 0.61, 0.74 and 0.82 mV averaged over eight, four and two clocks from ready on, so the offset deck averages four clocks and stops at 74 clocks. All runs were ``signoff sim`` at the corner named, and ``make step-control`` records the pairs in ``runs/step_control.txt``.

Supply control at a fast crossing corner
   At ff_85C_1v62 on range 0, a crossing corner outside the specification's three, the supply deck read 50.53 dB at its CI setting and 51.61 dB at half of it, 1.08 dB apart (``make crossings`` and a scratch ``signoff sim runs/crossings.toml supply --at step_scale=0.5``). At ss_n40C_1v62 with low passives on range 1 the pair agrees within 0.19 dB (52.58 and 52.77 dB). Both figures meet 50 dB, and the corner is recorded rather than made a row.

Sequencer not loaded in the response bench
   When the co-simulated sequencer moved into its own include file, the response command copied the harness into its run folder without resolving that file's ``$ROOT``. ngspice then runs ``d_cosim`` with no Icarus image and only warns, so ready never rose. Every whole-filter deck now opens its window where ready rises, so the run failed (measure ``ready_time`` out of interval) instead of reading a filter whose range lines were never driven. The response command now resolves nested includes.

Benches
-------

False restart in the start-up bench
   ``.ic`` with ``uic`` started every node at 0 V under full supply, and that step started the core by itself. The bench uses ``.ic`` without ``uic``.

Late start read from ringing
   Trapezoidal ringing on the measured currents read as a late start. The start-up bench integrates with gear.

Edge times read high
   The clock generator bench read its edges 70% slow with a 5 ns step ceiling. It now uses a 2 ns ceiling with ``trtol=1``, which agrees with a fixed 0.1 ns step within about 1%.

Tone fit window
   A window closed at both ends counts one sample twice, which leaked 0.009 dB between two orthogonal tones. The window is half-open and shifted by half a sample.

Capacitor-ratio fault against the drawn array
   The planted capacitor-ratio bug used to type the coupling k31 as two units before state scaling. With the array drawn, that also rescales integrators 1 and 2, and the fixed floor plan of ``layout/capacitors.tcl`` cannot hold the result (the carrier of Cf1 grows past its two rows), so the fault's build stopped before any row ran. The bug now types k31 at twice its scaled value and draws the extra unit and the longer carrier in the array's free slots, which leaves every other capacitor as built. The ladder check on the extracted faulted array reads 29.07 dB at 2.7904 fe (scratch build of the patched copy).
