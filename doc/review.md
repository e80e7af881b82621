# wing-tune: review table

Each finding of the plan's design review (R1 to R10) and of its second review (cases C1 to C3),
the run or test that answers it, and its state. Runs are `signoff sim signoff/wing_tune.toml
BENCH --corner CORNER` or the whole `signoff run signoff/wing_tune.toml` (build/signoff/...), and
the make targets named; every figure below is from the schematic (kind models, no layout yet).

| id | finding | answered by | state |
|---|---|---|---|
| R1 | The common mode is a Colpitts too and starts first | Rcm (20 Ohm res_generic_po, vdd to vt, no decoupling on vt) in ip/wt_core.spice; cm bench, row cm_stable at every corner; `make gneg` common-mode conductance; planted fault tests/faults/rcm_short.patch (Rcm a decade short), aimed at cm_stable | met: cm_stable 31.1 dB worst (ff_cold) over the corners; gneg common mode +34 mS. The planted 2 Ohm Rcm leaves cm_stable at 39.6 dB or more: this core's common mode does not start without Rcm either (listed miss in signoff/pending) |
| R2 | The varactor window cannot reach the top of vtune | varactor gate on vtune, source and drain tied, AC-coupled, biased from vb1..vb3 (0.05, 0.40, 0.74 V at tt) through res_high_po; tune bench, rows range_band*, kvco_flat_band* at every corner; Kvco is negative (pin table, README) | met: ranges 97.6 / 117.5 MHz worst (ss_hot), Kvco ratio 1.88 worst (ff_cold), every section reachable from 0.4 to 1.4 V |
| R3 | The drain parasitic budget was half the real one; cover_high fails | drain capacitance by device, `make drain-cap` (.ac of each device at its DC levels), in doc/design-notes.md; tune at tt, row cover_high | met: drain parasitic 0.59 pF per half (budget 0.8); cover_high 1.937 GHz at tt |
| R4 | The swing budget assumed hard switching | core 2.5 mA per half, followers with body tied to source (gain 0.93 to 0.95), out bench, row swing at every corner | met: swing 474 mV worst (ss_hot), 590 mV worst under mismatch |
| R5 | The phase-noise budget rested on a 3 MHz flicker corner and no FM noise | pn bench: F, Q, Ps, the gain devices' flicker corner from .noise, FM of vtune's 2 kOhm and of the vb nodes, each term in its log; M1 at L = 0.5 from the corner; vb resistors 9.6 kOhm | met: -108.6 dBc/Hz worst (ff_cold), terms in each pn log; flicker corner 6.3 MHz at tt, 10.3 MHz at -40 C; stretch -115 missed (-109.6 at tt) |
| R6 | The band switch is overstressed or half on when off | switch terminals biased from vbank (0 V on, 0.88 V off); out bench writes the largest Vgs, Vgd, Vds of M1 and the switch per run (stress.par, printed by meas/out.tcl); figures at ff_cold in the design notes | open: M1 within 1.55 V; the band switch, on, sees 2.00 V at ff_cold and ff_hot (gate at vdd = 1.98 V), above 1.95 V: signoff/pending ratings_1v98 |
| R7 | The buffer's output common mode spans a wide range; a DC-coupled divider stalls | benches/divider_load.spice AC-couples (1 pF MIM) and biases its gates from its own replica; swing taken at the divider's gates; out at ss_cold | met: swing at the divider's gates 544 mV at ss_cold; follower output 0.64 to 1.10 V over corners |
| R8 | A Kvco ratio of signed slopes passes failing curves | meas/kvco.tcl: max abs K over min abs K, exit non-zero on a zero, reversed or missing step; tests/kvco.test (ratio exactly 4, flat step, reversal, extremes in both orders, missing step) | met: tests/kvco.test passes (make test) |
| R9 | CI time did not close, and the tune plan fought the tank | 2.5 ps maximum step, every bench but main starts near steady state, main 2.1 us, one out run gives all three mismatch figures; CI's elapsed time printed by .ci/run | met: CI 1498 s on 8 cores (clean clone, .ci/run), spec 1377 s |
| R10 | Start-up time was thin at res and cap high | tail gate filter 34 kOhm res_high_po into 2 pF MIM and the tails' gates: 0.17 us at tt, 0.21 us at res and cap high (benches/bias.spice, standalone); main bench, row startup at every corner | met: startup 1.23 us worst (ss_cold) |
| C1 | The phase-noise bench left out the mirror noise on the varactor bias taps | wt_bias: each tap filtered by 1 MOhm res_high_po and 5.1 pF MIM (31 kHz), tap legs degenerated and on their own filtered gate line; pn takes .noise of every varactor bias node (ladder, filters, bias resistors, flicker included) at 1 MHz and multiplies it by abs Kvco (an upper bound) | fixed: taps 4 to 5 nV/rtHz at 1 MHz; FM of the vb nodes -115.6 dBc/Hz at the worst point (ff_cold, band 1, 0.9 V) |
| C2 | Band polarity contradictory between blocks; no row detects a reversed or dead band pin | bandb is a port of wt_bias and wt_core and drives the switch gate (band = 1: bank out, upper band); meas/main.tcl counts band 1 only when its settled frequency exceeds band 0's by 40 MHz at the same vtune; tests/main.test case main_b1low | fixed: bands_ok 2 at every corner with band 1 85 to 91 MHz above band 0; tests/main.test main_b1low (band 1 60 MHz below band 0) counts only band 0 |
| C3 | Swing and start-up checked only at mid tuning; the weakest point is band 0 at vtune 1.4 V | out runs both bands at vtune 0.4, 0.9 and 1.4 V and prints the worst; main runs at vtune 1.4 V | fixed: the weakest point is band 0 at vtune 1.4 V, as the case says: 474 mV at ss_hot, above 400 mV; main at vtune 1.4 V starts at every corner (t90 1.23 us worst) |

## Review of the first circuit (L1 to L9) and of the plan for the drawn core and the model (S1 to S5)

Figures named 'extracted core' are from the wing_tune configuration with wt_core as drawn
(layout/core.tcl, Magic's extraction with the fingers merged, capacitance only), from the clean-clone CI run of commit d5b4529 (.ci/run, 2056 s, 2026-12-25; build/signoff/wing_tune/spec/values.csv and the benches' post logs); the transistor rows' figures there are those of the run of aab1bd0 (the circuit has not changed since).

| id | finding | failing case | answered by | state |
|---|---|---|---|---|
| L1 | Phase-noise margin 0.6 dB, and an estimate without the tails' current noise | pn at ff_cold, band 1, 0.9 V: -108.6 dBc/Hz (F 10.6, M1's flicker corner 10.3 MHz at -40 C); with the tails' FM term added (L9) the first circuit gave -97.6 at ff_cold, its tail gate line passing its 34 kOhm resistor's noise at 1 MHz | M1, M2 at L = 0.75 um (flicker corner 6.0 MHz at ff_cold); the tail gate line through 1 MOhm into about 30 pF (MOS capacitors) with the one-shot bypass for start-up; degenerated tails (27x, 2.7 mA); a filter between the vg replica and vg; tap filters 250 kOhm with MOS capacitors; pn bench: the tails' FM term in the estimate (meas/pn.tcl, tests/pn.test); attempts A to G in the design notes | met on the extracted core: -112.64 dBc/Hz worst (ff_cold); tt -113.26, ss_hot -113.23, ss_cold -112.99, ff_hot -113.28, the tails' FM term included; power 13.01 mW at tt. Stretch -115 missed (-113.26 at tt) |
| L2 | Overlap margin 2.4 MHz at ss_hot, before extraction moves both bands | tune at ss_hot: overlap 17.4 MHz (limit 15); drawn, the first core also lost range and its band (cover_high 1.70 GHz at tt, range_band0 74 MHz at ss_hot) | bank MIMs 0.40 -> 0.36 pF; the core re-centred on its extraction (C1 8 -> 4 units per half, decided on the extracted netlist, design notes); tune at every corner on the extracted core | met on the extracted core: overlap 30.7 MHz worst (ss_hot; tt 47.1, ss_cold 37.6, ff_cold 66.8, ff_hot 57.6); ranges at tt 110.1 / 126.5 MHz, 92.6 / 106.9 at ss_hot; cover_low 1.701 and cover_high 1.891 GHz at tt |
| L3 | The gneg bench stopped at the slow corners | `meas ac fcmv when dz=0 fall=1` found no common-mode peak at ss_hot and ss_cold, so alterparam got nothing and the run was void | benches/gneg.spice drives at the frequency of the largest impedance in the swept range, ends included; meas/gneg.tcl prints g_start_ms at 10 mV; tests/gneg.test (dead core, missing modes, missing files); the core's row core_start in signoff/core.toml | met: runs at every corner; core_start on the extracted core 1.32 mS worst (ss_hot) against 1.0 (signoff run signoff/core.toml); the row shows as on the schematic for a tool reason (signoff/pending) |
| L4 | The band switch saw 2.00 V at 1.98 V | out at ff_cold and ff_hot: switch on, gate at vdd, vbank 0 V: gate to channel 2.00 V, above 1.95 V | vbank's on-level 0.15 V (wt_bias); the out bench prints the largest gate-source, gate-drain, drain-source of M1, the switch, the varactors (gate to vx), the followers, and M1's drain to body (tests/out.test out-stress); ratings_1v98 removed from signoff/pending | met for every gate, drain and source pair: largest over the corners (out): M1 Vds 1.75 V (ff_cold), Vgd 1.34 V; the switch, on, 1.89 V (ff_hot); varactor gate to vx 1.67 V; followers Vds 1.52, Vgs 0.88, Vgd 0.72 V. M1's drain to body, a reverse-biased junction, reaches 2.54 V at ff_cold (2.48 at ff_hot) (the drain swings above vdd by design); written in the design notes, for the datasheet's ratings. The static logic of wt_bias sits across the supply as every 1.8 V gate on the chip does |
| L5 | Tests wrote scratch files into the project's root | tests/noisefig.test wrote garb.txt, nop.txt, sum.txt, unk.txt into the root, and they were committed | the four files deleted; tests/noisefig.test writes with tcltest's makeFile; tests/all.tcl runs each test file with its own -tmpdir and fails a file that leaves anything there; build/ is in .gitignore; .ci/run compares `git status --porcelain` before and after make test and make signoff | fixed: make test passes and leaves the work tree unchanged (.ci/run) |
| L6 | The crossings were not run | no run at ss 1.98 V -40 C, ff 1.62 V 105 C, or passives opposite the transistors | `make crossings` (benches/standalone.toml, outside signoff/, with the drawn core): bias, gneg, out, tune, main at the four crossings; figures in the design notes, for the first circuit and again for the re-centred, drawn core | run on the drawn core: every block works and every judged row holds, except core_start at ss with res and cap low, 1.62 V, 105 C (0.985 mS against 1.0), mended by the tails at 28x (1.024 mS there, gneg); the other crossing figures are from the 27x tails |
| L7 | meas/leeson.tcl's header said T = 300 K while each run sets its temperature | a reader takes every pn figure to be at 300 K | the header says 300 K is only the default and that meas/pn.tcl sets SIGNOFF_TEMP; tests/leeson.test leeson-temp-value: 378.15 K against 300.15 K gives +1.00 dB | fixed: make test |
| L8 | The tuning path had a slow memory | vtune 0.4 -> 1.4 -> 0.4 V: the frequency 80 ns after the return 1100 to 2000 ppm low | benches/vtstep.spice, meas/vtstep.tcl (make vtstep): a 0.1 V step through 2 kOhm, frequency to 10 us, fitted tail size and time constant; tests/vtstep.test; the cause (the step's charge into the vb taps, which then settle through their filters) and the cure (tap filters 250 kOhm with 10 to 22 pF of MOS capacitors, the same corner at half the own noise) in the design notes | reduced, not removed: on the schematic (circuit 14262c8) tail_frac -0.076 -> -0.020 at tt, -0.113 -> -0.030 at ff_cold; on the extracted core (make vtstep, circuit of the release, 51 min) -0.032 at tt (2.55 us), -0.055 at ff_cold (4.64 us); in the datasheet |
| L9 | Swing and frequency hang on iref | out with iref 90 uA at ss_hot: 382 to 391 mV; the tails' noise current turns into FM through df/dI | benches/out90.spice and the project's row swing_iref90 (signoff/wing_tune.toml, at least 400 mV, every corner); pn: the tails' FM term, df/dI from a run with test sinks beside the tails times the tail's noise current at 1 MHz from .noise, printed in the pn log (tests/pn.test) | met on the extracted core: swing_iref90 586.2 mV worst (ss_hot; tt 769.4, ss_cold 727.6, ff_cold 914.1, ff_hot 786.5); the tails' FM term printed in every pn log |
| S1 | Capacitance-only extraction cannot see the tank's strap resistance | 0.2 Ohm of strap would cost the phase-noise margin, and a C-only netlist shows none of it | layout/core.tcl sizes the dp and dn metal-5 trunks from its own squares and sheet resistance and prints them (make layout: 52 um wide, 3.22 squares, 0.093 Ohm per side, limit 0.1); the top cell carries 0.151 Ohm in series on dp and dn (trunk plus the route to the inductor) | met: 0.093 Ohm per side printed by make layout; every extracted run includes the 0.151 Ohm |
| S2 | Two planted faults cannot reach what is simulated | a slip in ip/wt_core.spice is not simulated once the core is extracted; a patch to layout/core.tcl changes nothing without a rebuild | tests/faults/c1_row_swapped.patch (one C1 row strapped to the other half) with build = "make layout", fails = "lvs" in signoff/core.toml; the model's fault in wt_bias, simulated from its schematic in every bench: tests/faults/vbuf_diode.patch (the buffer's bias diode a tenth of its width), fails = "spec:power" in signoff/wing_tune.toml; with and without it the model's figures in the design notes (The planted bias fault and the model); two more bias slips (the same diode ten times too wide; vb2's tap resistor a tenth) were planted and caught, and left out of CI for its time (design notes) | met: layout fault caught (signoff run signoff/core.toml, faults 1 of 1); the bias fault caught by power (26.9 mW at tt; signoff run signoff/wing_tune.toml, CI of d5b4529: faults 2 of 3, the Rcm slip the listed miss); it moves the model's amplitude law and output level (band 0 a0 0.937 -> 0.720 V, vcm 0.862 -> 0.547 V, tt, patched copy, signoff sim); the wide diode moved the amplitude law's a0 from 0.937 to 0.429 V (tt), the vb tap slip the fitted v2 from 0.954 to 0.697 V (tt) |
| S3 | The model fit from small-signal C misses by twice the limit, and its tanh had the wrong sign | .ac resonance 1.804 GHz against 1.77 GHz oscillating at tt | meas/model.tcl (bench model): the tank driven at its steady amplitude across dp, dn (benches/model_drive.spice, the gneg bench's drive), the large-signal resonance from the fundamental admittance with the inductors taken out, C = 1 / (w0^2 2.1 nH) at vtune 0.35 to 1.45 V (off the judged grid), both bands; the law tanh((vtune - v_i) / w_i) with w_i > 0 (model/wing_tune.sv, meas/model_fit.tcl); tests/model_fit.test (known answers returned; Kvco negative at the 22 grid points; a reversed tanh argument caught), tests/model.test (the drive's admittance and resonance on known answers, the rounds, the comparison), tests/model_sim.test (the model's frequency equals the law within 3e-10) | met: model_agreement at every corner (CI of d5b4529): f_err_pct 0.349 (tt), 0.383 (ss_hot), 0.207 (ss_cold), 0.323 (ff_cold), 0.599 (ff_hot) % against 1 %; the .ac first guess was 3.5 % high at band 0, 0.35 V (tt); Kvco negative at every point of every corner (tune and model) |
| S4 | CI time may not close with an extracted core | the generators draw one device per finger: 488 MOS in Magic's extraction | layout/merge.tcl (make extract; tests/merge.test) merges the fingers into 10 devices and keeps every capacitor; both configurations sign off on build/merged/wt_core.spice; main at tt timed: 545 s extracted against 424 s schematic | met: CI 2056 s on 8 cores with the model bench (clean clone, .ci/run of d5b4529, both configurations on the merged extraction), under the 40 minutes; the first two runs with the model bench ran over (2539 s, then 2416 s): the fixes in the design notes (The model's command bench, failures) |
| S5 | The configurations as planned do not run | a core configuration listing wt_core alone fails with "unknown subckt ... wt_ind"; dropping all wire loads loses the routes outside the core | signoff/core.toml lists the four leaves, wt_core with its layout; the top cell keeps the routes to the inductors, the buffer and the tails (C, and series R on dp, dn), each with its geometry | met: signoff run signoff/core.toml runs gneg at every corner; its row shows as on the schematic while wt_ind, wt_bias, wt_buf have no layout (tool: row in signoff/pending) |
