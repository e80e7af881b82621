wing-tune: design review table
==============================

Each finding of the plan's reviews (R1 to R10, the second review's cases C1 to C3, the review of
the plan for the drawn core and the model S1 to S5, the third review T1 to T6) and of the reviews
of the built circuit (L1 to L9, M1 to M10, N1 to N6): its failing case, severity, the fix or the reason for
none, the run or test that covers it, and its state. Runs are ``signoff sim
signoff/wing_tune.toml BENCH --corner CORNER`` or the whole ``signoff run`` (build/signoff/...),
and the make targets named. Severity: high, a row of the specification fails or the circuit does
not work; medium, a margin, a rating or a figure that misleads; low, the project's own process.

States of R, C, L and S rows: figures of the first circuit (schematic) where the row says so,
else of the extracted core from the clean-clone CI run of commit d5b4529 (.ci/run, 2056 s), the
run the release before this one was signed off on; rows that this release moves say so in
their M row. M and N rows that name b2c33f6 are of the clean-clone CI run of that commit, the
release. T rows are the plan's, for the work after this release (architecture steps 4 to 7):
each names the run that will cover it, none is built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 15 15

   * - id
     - finding and failing case
     - severity
     - fix or reason for none
     - covering run or test
     - state
   * - R1
     - The common mode is a Colpitts too and starts first: enable excites only the common mode: each source sees about 1.2 pF in common mode, the common-mode tank near 3 GHz has gm R = 19 against 5.8 needed, saturates first and holds the differential mode off (main.bands_ok = 0 at every corner)
     - high
     - Rcm (20 Ohm res_generic_po, vdd to vt, no decoupling on vt) in ip/wt_core.spice; cm bench, row cm_stable at every corner; ``make gneg`` common-mode conductance; planted fault tests/faults/rcm_short.patch (Rcm a decade short), aimed at cm_stable
     - cm bench (cm_stable, every corner); make gneg; fault rcm_short
     - met: cm_stable 31.1 dB worst (ff_cold) over the corners; gneg common mode +34 mS. The planted 2 Ohm Rcm leaves cm_stable at 39.6 dB or more: this core's common mode does not start without Rcm either (listed miss in signoff/pending)
   * - R2
     - The varactor window cannot reach the top of vtune: with the gate on vb and source and drain on vtune, a step at vtune 1.25 V needs vb about 2.0 V: above about 1.2 V every section is depleted and the Kvco ratio exceeds 10 at tt
     - high
     - varactor gate on vtune, source and drain tied, AC-coupled, biased from vb1..vb3 (0.05, 0.40, 0.74 V at tt) through res_high_po; tune bench, rows range_band\*, kvco_flat_band\* at every corner; Kvco is negative (pin table, README)
     - tune bench (range_band\*, kvco_flat_band\*, every corner)
     - met: ranges 97.6 / 117.5 MHz worst (ss_hot), Kvco ratio 1.88 worst (ff_cold), every section reachable from 0.4 to 1.4 V
   * - R3
     - The drain parasitic budget was half the real one; cover_high fails: M1's overlap, junction and sidewall with the buffer, bank, wiring and MIM bottom plates put about 0.8 pF on each drain, not 0.4: band 1 tops out at 1.79 to 1.84 GHz against 1.88
     - high
     - drain capacitance by device, ``make drain-cap`` (.ac of each device at its DC levels), in doc/design-notes.md; tune at tt, row cover_high
     - make drain-cap; tune at tt (cover_high)
     - met: drain parasitic 0.59 pF per half (budget 0.8); cover_high 1.937 GHz at tt
   * - R4
     - The swing budget assumed hard switching: at a gm excess of 1.5 the fundamental is about 1.5 I, not 2 I: 0.39 to 0.42 V at the divider at ss_hot against 0.4 V
     - medium
     - core 2.5 mA per half, followers with body tied to source (gain 0.93 to 0.95), out bench, row swing at every corner
     - out bench (swing, every corner; swing_mismatch at tt)
     - met: swing 474 mV worst (ss_hot), 590 mV worst under mismatch
   * - R5
     - The phase-noise budget rested on a 3 MHz flicker corner and no FM noise: M1's flicker corner 10 to 40 MHz at L = 0.15 um, vtune's 2 kOhm and 20 to 200 kOhm varactor bias resistors: -110 to -104 dBc/Hz
     - high
     - pn bench: F, Q, Ps, the gain devices' flicker corner from .noise, FM of vtune's 2 kOhm and of the vb nodes, each term in its log; M1 at L = 0.5 from the corner; vb resistors 9.6 kOhm
     - pn bench (phase_noise, every corner; terms in each log)
     - met: -108.6 dBc/Hz worst (ff_cold), terms in each pn log; flicker corner 6.3 MHz at tt, 10.3 MHz at -40 C; stretch -115 missed (-109.6 at tt)
   * - R6
     - The band switch is overstressed or half on when off: switch terminals at vdd when off: Vgd 2.37 V at ff_cold; at 0 V the -0.39 V trough turns it partly on at ff_hot
     - medium
     - switch terminals biased from vbank (0 V on, 0.88 V off); out bench writes the largest Vgs, Vgd, Vds of M1 and the switch per run (stress.par, printed by meas/out.tcl); figures at ff_cold in the design notes
     - out bench stress print (stress.par, meas/out.tcl), every corner
     - open: M1 within 1.55 V; the band switch, on, sees 2.00 V at ff_cold and ff_hot (gate at vdd = 1.98 V), above 1.95 V: signoff/pending ratings_1v98
   * - R7
     - The buffer's output common mode spans a wide range; a DC-coupled divider stalls: followers DC-coupled to drains at vdd: output common mode about 0.71 V at ss_cold, where a DC-coupled divider's tail has no headroom
     - medium
     - benches/divider_load.spice AC-couples (1 pF MIM) and biases its gates from its own replica; swing taken at the divider's gates; out at ss_cold
     - out at ss_cold (swing at the divider gates)
     - met: swing at the divider's gates 544 mV at ss_cold; follower output 0.64 to 1.10 V over corners
   * - R8
     - A Kvco ratio of signed slopes passes failing curves: a flat step of -0.2 MHz/V gives a ratio of -1000, which meets 'at most 4'; with a negative Kvco every signed ratio is below 1
     - high
     - meas/kvco.tcl: max abs K over min abs K, exit non-zero on a zero, reversed or missing step; tests/kvco.test (ratio exactly 4, flat step, reversal, extremes in both orders, missing step)
     - tests/kvco.test (make test)
     - met: tests/kvco.test passes (make test)
   * - R9
     - CI time did not close, and the tune plan fought the tank: benches from cold at 1 ps: 3 to 18 hours of core time; a 45 ns tune step needed a varactor bias resistor under 750 Ohm
     - medium
     - 2.5 ps maximum step, every bench but main starts near steady state, main 2.1 us, one out run gives all three mismatch figures; CI's elapsed time printed by .ci/run
     - .ci/run elapsed time and CPU table
     - met: CI 1498 s on 8 cores (clean clone, .ci/run), spec 1377 s
   * - R10
     - Start-up time was thin at res and cap high: a 0.5 us tail filter at res and cap high: t90 about 3.7 us at ss_cold against 4 us
     - medium
     - tail gate filter 34 kOhm res_high_po into 2 pF MIM and the tails' gates: 0.17 us at tt, 0.21 us at res and cap high (benches/bias.spice, standalone); main bench, row startup at every corner
     - main bench (startup, every corner)
     - met: startup 1.23 us worst (ss_cold)
   * - C1
     - The phase-noise bench left out the mirror noise on the varactor bias taps: The phase-noise bench left out the mirror noise on the varactor bias taps
     - medium
     - wt_bias: each tap filtered by 1 MOhm res_high_po and 5.1 pF MIM (31 kHz), tap legs degenerated and on their own filtered gate line; pn takes .noise of every varactor bias node (ladder, filters, bias resistors, flicker included) at 1 MHz and multiplies it by abs Kvco (an upper bound)
     - pn bench (FM of vb nodes and taps)
     - fixed: taps 4 to 5 nV/rtHz at 1 MHz; FM of the vb nodes -115.6 dBc/Hz at the worst point (ff_cold, band 1, 0.9 V)
   * - C2
     - Band polarity contradictory between blocks; no row detects a reversed or dead band pin: Band polarity contradictory between blocks; no row detects a reversed or dead band pin
     - high
     - bandb is a port of wt_bias and wt_core and drives the switch gate (band = 1: bank out, upper band); meas/main.tcl counts band 1 only when its settled frequency exceeds band 0's by 40 MHz at the same vtune; tests/main.test case main_b1low
     - main bench (bands_ok); tests/main.test main_b1low
     - fixed: bands_ok 2 at every corner with band 1 85 to 91 MHz above band 0; tests/main.test main_b1low (band 1 60 MHz below band 0) counts only band 0
   * - C3
     - Swing and start-up checked only at mid tuning; the weakest point is band 0 at vtune 1.4 V: Swing and start-up checked only at mid tuning; the weakest point is band 0 at vtune 1.4 V
     - medium
     - out runs both bands at vtune 0.4, 0.9 and 1.4 V and prints the worst; main runs at vtune 1.4 V
     - out bench (six runs: both bands, vtune 0.4, 0.9, 1.4 V); main at vtune 1.4 V
     - fixed: the weakest point is band 0 at vtune 1.4 V, as the case says: 474 mV at ss_hot, above 400 mV; main at vtune 1.4 V starts at every corner (t90 1.23 us worst)
   * - L1
     - Phase-noise margin 0.6 dB, and an estimate without the tails' current noise: pn at ff_cold, band 1, 0.9 V: -108.6 dBc/Hz (F 10.6, M1's flicker corner 10.3 MHz at -40 C); with the tails' FM term added (L9) the first circuit gave -97.6 at ff_cold, its tail gate line passing its 34 kOhm resistor's noise at 1 MHz
     - medium
     - M1, M2 at L = 0.75 um (flicker corner 6.0 MHz at ff_cold); the tail gate line through 1 MOhm into about 30 pF (MOS capacitors) with the one-shot bypass for start-up; degenerated tails (27x, 2.7 mA); a filter between the vg replica and vg; tap filters 250 kOhm with MOS capacitors; pn bench: the tails' FM term in the estimate (meas/pn.tcl, tests/pn.test); attempts A to G in the design notes
     - pn bench, every corner (tails FM term); tests/pn.test
     - met on the extracted core: -112.64 dBc/Hz worst (ff_cold); tt -113.26, ss_hot -113.23, ss_cold -112.99, ff_hot -113.28, the tails' FM term included; power 13.01 mW at tt. Stretch -115 missed (-113.26 at tt)
   * - L2
     - Overlap margin 2.4 MHz at ss_hot, before extraction moves both bands: tune at ss_hot: overlap 17.4 MHz (limit 15); drawn, the first core also lost range and its band (cover_high 1.70 GHz at tt, range_band0 74 MHz at ss_hot)
     - medium
     - bank MIMs 0.40 -> 0.36 pF; the core re-centred on its extraction (C1 8 -> 4 units per half, decided on the extracted netlist, design notes); tune at every corner on the extracted core
     - tune bench, every corner (overlap)
     - met on the extracted core: overlap 30.7 MHz worst (ss_hot; tt 47.1, ss_cold 37.6, ff_cold 66.8, ff_hot 57.6); ranges at tt 110.1 / 126.5 MHz, 92.6 / 106.9 at ss_hot; cover_low 1.701 and cover_high 1.891 GHz at tt
   * - L3
     - The gneg bench stopped at the slow corners: ``meas ac fcmv when dz=0 fall=1`` found no common-mode peak at ss_hot and ss_cold, so alterparam got nothing and the run was void
     - medium
     - benches/gneg.spice drives at the frequency of the largest impedance in the swept range, ends included; meas/gneg.tcl prints g_start_ms at 10 mV; tests/gneg.test (dead core, missing modes, missing files); the core's row core_start in signoff/core.toml
     - gneg bench, every corner (signoff/core.toml, core_start); tests/gneg.test
     - met: runs at every corner; core_start on the extracted core 1.32 mS worst (ss_hot) against 1.0 (signoff run signoff/core.toml); the row shows as on the schematic for a tool reason (signoff/pending)
   * - L4
     - The band switch saw 2.00 V at 1.98 V: out at ff_cold and ff_hot: switch on, gate at vdd, vbank 0 V: gate to channel 2.00 V, above 1.95 V
     - medium
     - vbank's on-level 0.15 V (wt_bias); the out bench prints the largest gate-source, gate-drain, drain-source of M1, the switch, the varactors (gate to vx), the followers, and M1's drain to body (tests/out.test out-stress); ratings_1v98 removed from signoff/pending
     - out bench stress print; tests/out.test out-stress
     - met for every gate, drain and source pair: largest over the corners (out): M1 Vds 1.75 V (ff_cold), Vgd 1.34 V; the switch, on, 1.89 V (ff_hot); varactor gate to vx 1.67 V; followers Vds 1.52, Vgs 0.88, Vgd 0.72 V. M1's drain to body, a reverse-biased junction, reaches 2.54 V at ff_cold (2.48 at ff_hot) (the drain swings above vdd by design); written in the design notes, for the datasheet's ratings. The static logic of wt_bias sits across the supply as every 1.8 V gate on the chip does
   * - L5
     - Tests wrote scratch files into the project's root: tests/noisefig.test wrote garb.txt, nop.txt, sum.txt, unk.txt into the root, and they were committed
     - low
     - the four files deleted; tests/noisefig.test writes with tcltest's makeFile; tests/all.tcl runs each test file with its own -tmpdir and fails a file that leaves anything there; build/ is in .gitignore; .ci/run compares ``git status --porcelain`` before and after make test and make signoff
     - tests/all.tcl -tmpdir check; .ci/run work-tree check
     - fixed: make test passes and leaves the work tree unchanged (.ci/run)
   * - L6
     - The crossings were not run: no run at ss 1.98 V -40 C, ff 1.62 V 105 C, or passives opposite the transistors
     - medium
     - ``make crossings`` (benches/standalone.toml, outside signoff/, with the drawn core): bias, gneg, out, tune, main at the four crossings; figures in the design notes, for the first circuit and again for the re-centred, drawn core
     - make crossings (recorded, design notes)
     - run on the drawn core: every block works and every judged row holds, except core_start at ss with res and cap low, 1.62 V, 105 C (0.985 mS against 1.0), mended by the tails at 28x (1.024 mS there, gneg); the other crossing figures are from the 27x tails
   * - L7
     - meas/leeson.tcl's header said T = 300 K while each run sets its temperature: a reader takes every pn figure to be at 300 K
     - low
     - the header says 300 K is only the default and that meas/pn.tcl sets SIGNOFF_TEMP; tests/leeson.test leeson-temp-value: 378.15 K against 300.15 K gives +1.00 dB
     - tests/leeson.test leeson-temp-value
     - fixed: make test
   * - L8
     - The tuning path had a slow memory: vtune 0.4 -> 1.4 -> 0.4 V: the frequency 80 ns after the return 1100 to 2000 ppm low
     - medium
     - benches/vtstep.spice, meas/vtstep.tcl (make vtstep): a 0.1 V step through 2 kOhm, frequency to 10 us, fitted tail size and time constant; tests/vtstep.test; the cause (the step's charge into the vb taps, which then settle through their filters) and the cure (tap filters 250 kOhm with 10 to 22 pF of MOS capacitors, the same corner at half the own noise) in the design notes
     - make vtstep (recorded); tests/vtstep.test
     - reduced, not removed: on the schematic (circuit 14262c8) tail_frac -0.076 -> -0.020 at tt, -0.113 -> -0.030 at ff_cold; on the extracted core (make vtstep, circuit of the release, 51 min) -0.032 at tt (2.55 us), -0.055 at ff_cold (4.64 us); in the datasheet
   * - L9
     - Swing and frequency hang on iref: out with iref 90 uA at ss_hot: 382 to 391 mV; the tails' noise current turns into FM through df/dI
     - medium
     - benches/out90.spice and the project's row swing_iref90 (signoff/wing_tune.toml, at least 400 mV, every corner); pn: the tails' FM term, df/dI from a run with test sinks beside the tails times the tail's noise current at 1 MHz from .noise, printed in the pn log (tests/pn.test)
     - out90 bench (swing_iref90, every corner); pn tails FM term
     - met on the extracted core: swing_iref90 586.2 mV worst (ss_hot; tt 769.4, ss_cold 727.6, ff_cold 914.1, ff_hot 786.5); the tails' FM term printed in every pn log
   * - S1
     - Capacitance-only extraction cannot see the tank's strap resistance: 0.2 Ohm of strap would cost the phase-noise margin, and a C-only netlist shows none of it
     - medium
     - layout/core.tcl sizes the dp and dn metal-5 trunks from its own squares and sheet resistance and prints them (make layout: 52 um wide, 3.22 squares, 0.093 Ohm per side, limit 0.1); the top cell carries 0.151 Ohm in series on dp and dn (trunk plus the route to the inductor)
     - make layout (STRAP line); the top cell series R in every bench
     - met: 0.093 Ohm per side printed by make layout; every extracted run includes the 0.151 Ohm
   * - S2
     - Two planted faults cannot reach what is simulated: a slip in ip/wt_core.spice is not simulated once the core is extracted; a patch to layout/core.tcl changes nothing without a rebuild
     - medium
     - tests/faults/c1_row_swapped.patch (one C1 row strapped to the other half) with build = "make layout", fails = "lvs" in signoff/core.toml; the model's fault in wt_bias, simulated from its schematic in every bench: tests/faults/vbuf_diode.patch (the buffer's bias diode a tenth of its width), fails = "spec:power" in signoff/wing_tune.toml; with and without it the model's figures in the design notes (The planted bias fault and the model); two more bias slips (the same diode ten times too wide; vb2's tap resistor a tenth) were planted and caught, and left out of CI for its time (design notes)
     - faults c1_row_swapped (lvs), vbuf_diode (spec:power) in signoff run
     - met: layout fault caught (signoff run signoff/core.toml, faults 1 of 1); the bias fault caught by power (26.9 mW at tt; signoff run signoff/wing_tune.toml, CI of d5b4529: faults 2 of 3, the Rcm slip the listed miss); it moves the model's amplitude law and output level (band 0 a0 0.937 -> 0.720 V, vcm 0.862 -> 0.547 V, tt, patched copy, signoff sim); the wide diode moved the amplitude law's a0 from 0.937 to 0.429 V (tt), the vb tap slip the fitted v2 from 0.954 to 0.697 V (tt)
   * - S3
     - The model fit from small-signal C misses by twice the limit, and its tanh had the wrong sign: .ac resonance 1.804 GHz against 1.77 GHz oscillating at tt
     - high
     - meas/model.tcl (bench model): the tank driven at its steady amplitude across dp, dn (benches/model_drive.spice, the gneg bench's drive), the large-signal resonance from the fundamental admittance with the inductors taken out, C = 1 / (w0^2 2.1 nH) at vtune 0.35 to 1.45 V (off the judged grid), both bands; the law tanh((vtune - v_i) / w_i) with w_i > 0 (model/wing_tune.sv, meas/model_fit.tcl); tests/model_fit.test (known answers returned; Kvco negative at the 22 grid points; a reversed tanh argument caught), tests/model.test (the drive's admittance and resonance on known answers, the rounds, the comparison), tests/model_sim.test (the model's frequency equals the law within 3e-10)
     - model bench (model_agreement, every corner); tests/model_fit.test, model.test, model_sim.test
     - met: model_agreement at every corner (CI of d5b4529): f_err_pct 0.349 (tt), 0.383 (ss_hot), 0.207 (ss_cold), 0.323 (ff_cold), 0.599 (ff_hot) % against 1 %; the .ac first guess was 3.5 % high at band 0, 0.35 V (tt); Kvco negative at every point of every corner (tune and model)
   * - S4
     - CI time may not close with an extracted core: the generators draw one device per finger: 488 MOS in Magic's extraction
     - medium
     - layout/merge.tcl (make extract; tests/merge.test) merges the fingers into 10 devices and keeps every capacitor; both configurations sign off on build/merged/wt_core.spice; main at tt timed: 545 s extracted against 424 s schematic
     - make extract (merge count); tests/merge.test; .ci/run elapsed
     - met: CI 2056 s on 8 cores with the model bench (clean clone, .ci/run of d5b4529, both configurations on the merged extraction), under the 40 minutes; the first two runs with the model bench ran over (2539 s, then 2416 s): the fixes in the design notes (The model's command bench, failures)
   * - S5
     - The configurations as planned do not run: a core configuration listing wt_core alone fails with "unknown subckt ... wt_ind"; dropping all wire loads loses the routes outside the core
     - high
     - signoff/core.toml lists the four leaves, wt_core with its layout; the top cell keeps the routes to the inductors, the buffer and the tails (C, and series R on dp, dn), each with its geometry
     - signoff run signoff/core.toml (gneg at every corner)
     - met: signoff run signoff/core.toml runs gneg at every corner; its row shows as on the schematic while wt_ind, wt_bias, wt_buf have no layout (tool: row in signoff/pending)
   * - T1
     - The search counts before the oscillator runs: reset released about 40 ns after en, the MSB counted from 0.20 to 0.84 us while the start-up delay is 0.72 to 1.03 us; at ss_cold fdiv gives no edge in the window, the count is 0 and the MSB is cleared
     - high
     - the search starts only once fdiv runs (a pre-count within 25 % of the target) and the frequency has settled to within one count, a time measured on the transistors (M9's make settle gives it); a zero or absent count raises an error flag, never a decision
     - the band search's model rows and its transistor window at every corner (not built)
     - open: work after this release
   * - T2
     - The coverage figures contradict each other: the table moves about 3.9 % from tt to ss_hot (band 1's top 1.891 to 1.818 GHz); seven steps of three bits give 21 to 37 MHz, more than a quarter of the 92.6 MHz range at ss_hot
     - high
     - requirement stated as every frequency from 1.72 to 1.88 GHz reached with vtune inside 0.6 to 1.2 V at some code at every corner; four bits (1, 2, 4, 8 units), LSB 10 to 17 MHz
     - the band array's tune table at every corner (not built)
     - open: work after this release
   * - T3
     - One vbank for every bit leaves a switched-on bit off: with band = 1 vbank sits at 0.9 V; a bit switched on has Ron 143 Ohm at tt and 8.1 kOhm at 1.62 V, -40 C; the search ends at the all-on code
     - high
     - each bit's terminals biased by its own driver from its own bit (0.15 V on, about 0.9 V off), RC under 30 ns
     - the band array's bench at every corner (not built)
     - open: work after this release
   * - T4
     - The decision is not centred and the count is coarse: one count at N_ref = 32 is 12.5 MHz; a code found at ff_hot and run at ff_cold must be pulled about 93 MHz by vtune, while 0.9 to 1.4 V gives 71 MHz there
     - high
     - decisions centred; one count at most a quarter of an LSB; a model row per process and supply that searches at one temperature extreme and runs at the other, vtune inside 0.45 to 1.35 V
     - model rows of the search (not built)
     - open: work after this release
   * - T5
     - CI time does not fit: two searches at five corners add 845 to 1810 s on 8 cores to a CI of 2056 s
     - medium
     - a time budget per bench summing to 30 minutes on 8 cores; search decisions on the model, one counting window per corner on the transistors, one whole search at tt as a make target
     - .ci/run elapsed time and CPU table (M10's CPU print is the start of it)
     - open: work after this release
   * - T6
     - A continuous amplitude loop fast enough for start-up passes its noise at 1 MHz: crossing at 1.35 MHz or more gives an estimate of -107.4 dBc/Hz for that term alone at ff_cold
     - high
     - the amplitude set at start-up and then held: peak detector, clocked comparator, successive approximation on a binary-weighted trim of the tails; no analog loop in operation
     - pn with the trim at its codes; the amplitude search on the model (not built)
     - open: work after this release
   * - M1
     - The feedback ratio was set by frequency, not by noise: n = 0.31 with C1 cut to re-centre the band; the noise-match table was the first circuit's and varied C2 alone; on the drawn core (tt, band 0, 0.9 V) F = 10.2 at n = 0.31 and 6.4 with C1 doubled (n = 0.47), 171 MHz lower
     - medium
     - make noise-match: n swept at constant frequency on the extracted core (27 points: M1's width or length, C1 units, a C2 MIM found per point for point 1's resonance; F, start-up margin, flicker corner, amplitude, Q, Leeson's term printed); n chosen from it under core_start: 0.28, C2 a MIM again (10.27 um between the sources), C1 4 units of 15.1 um per half; drawn, DRC and LVS clean. The lower F at higher n does not pay: the swing falls as (1 - n) at the fixed tail current
     - make noise-match (table in the design notes); tests/noise_match.test; gneg at ss_hot (core_start); pn at tt; the three stretch attempts in the design notes
     - met: n from the sweep (Leeson's term -114.21 dBc/Hz at n = 0.28 against -114.24 at 0.30, within 0.3 dB of every point that keeps core_start; L = 0.8 gave 0.909 mS at ss_hot). Stretch: three attempts recorded, best -113.71 dBc/Hz (L = 0.8, not taken), kept -113.22 dBc/Hz at tt (clean-clone CI run of 2eb9ea8, vb1 at 0.27 V; -113.29 with vb1 at 0.20 V in the run of 22cced8, -113.43 before vb1 went to 0.2 V): stretch missed
   * - M2
     - Magic counts metal 4 over metal 3 through each MIM's top plate (20.3 of 22.2 fF per 15.6 um unit, not physical): 89 fF of the dp-sp wiring, 44 fF on each dp-vx, 15 fF on each bank MIM; removed, band 0 at 1.4 V rises 16.5 MHz (cover_low 2.3 MHz inside 1.72 GHz)
     - medium
     - layout/merge.tcl removes, per MIM, dC = 84.03 aF/um2 wl - 4.338 aF/um (w + l) - 9.39 aF (fitted on lone units extracted with and without capm shielding, make mim-fit) from Magic's capacitance on its plate pair, prints it, and fails if a pair has less than its dC or more than half of Magic's total would go (678 of 2913 fF removed, 77 % kept); merge.tcl -magic keeps Magic's count; the plan centred on both
     - tests/merge.test (one-unit known answer, too little C, half guard, garbled); make mim-fit; make tune-magic (tt, Magic's count) and tune at tt (corrected, in the sign-off)
     - met: 684 of Magic's 3021 fF removed (77 % kept); plan at tt (tune, settled start, b2c33f6): cover_low 1.7139 GHz corrected (6.1 MHz inside 1.72), cover_high 1.9104 GHz corrected; make tune-magic on the same circuit: 1.6990 / 1.8972 GHz on Magic's count (17.2 MHz above 1.88); overlap 17.2 MHz at ss_hot
   * - M3
     - The benches measured before the varactor taps settled: from the tank's .ic vb1 jumps 0.049 -> 0.099 V within 20 ns and decays over 2.5 us, while every tune step lies within 660 ns: band 1, 0.4 V, tt read 4.5 MHz high
     - medium
     - cause: at fixed charge vx's mean rises with the swing (the channel's C is larger below its mean), and the 4.9 kOhm resistors return that charge into the tap. benches/start.spice: per run an op and two 30 ns pre-runs and a secant step start each tap lower by its jump, so it lands on its DC level; in tune, out (out90, out110), pn and cm; the model's drives: the same landing, one secant step a round (meas/model.tcl, drive_taps_mv printed); make late: the reference for out, pn and cm (band 1, 0.4 V, tt), settled against 12.5 us later
     - tune, out, pn, cm at tt before and after; references: the first tune step started 12.5 us (5 vb1 time constants) later; make late (tests/late.test); model at every corner (drive_taps_mv)
     - closed by N1: the drift was ngspice's gate leak at the default tolerance; at reltol 1e-4 the taps land within 0.1 mV of DC in the benches; the model's drives end within 4.2 to 16.5 mV of DC (vg the farthest; drive_taps_mv, b2c33f6, printed, not judged); make late at 1e-5 holds every figure within 0.2 % 12.5 us later but vg (+10.4 mV, the leak's remainder) and cm's damping (about 8 dB lower): N1's row
   * - M4
     - The varactors' junctions conducted at 105 C: ff_hot, band 1, 0.4 V: vx trough -0.368 V, 0.56 uA rectified into the tap
     - medium
     - vb1 0.05 -> 0.20 V (its tap resistor 4 -> 16 kOhm, wt_bias), then 0.27 V (21.6 kOhm) once the settled start showed the trough 50 mV lower at ff_cold (-0.337 V, CI run of 22cced8): the first section's vx trough above -0.3 V at every corner; the out bench prints vx's lowest level (all six nodes). Isolated p-wells not drawn
     - out at every corner (vx_min_v); tests/out.test
     - closed by N4: section 1 (vb1 back to 0.05 V) sits in its own p-well with its body on vx and has no junction on vx; the out bench's vx_min_v now reads the sections that keep a junction (2 and 3): -0.193 V at ff_cold, -0.132 V at ff_hot at 100 uA, -0.208 / -0.152 V at 110 uA (out, out110, b2c33f6), above -0.3 V at every corner and iref; Kvco ratio 2.30 / 2.15 at most (ss_cold, the stretch met); what stays open of the junctions is N4's row
   * - M5
     - vtune above about 1.6 V overstressed the varactor gates: ff_cold, band 1: gate to vx 1.67 V at vtune 1.4 V, 2.26 V at 1.98 V; the datasheet gave vtune no maximum
     - medium
     - benches/stress.spice (make stress): the out bench's stress print with vtune at the datasheet's absolute maximum, both bands, at ff_cold and ff_hot; that maximum is 1.55 V since section 1's vb1 is back at 0.05 V (N4)
     - make stress (ff_cold, ff_hot); tests/stress.test
     - met: with vb1 at 0.05 V (N4) the datasheet rates vtune at 1.55 V at most; make stress there (both bands, circuit of b2c33f6): 1.895 V at ff_cold, 1.877 V at ff_hot, under 1.95 V; at 1.4 V 1.770 V (out110, ff_cold)
   * - M6
     - Power passed 14 mW inside the stated iref range: 14.33 mW at 109 uA, tt; no bench ran 110 uA
     - medium
     - buffer sinks at 0.45 mA (from 0.6) mirrored from a W = 10 diode fed 50 uA: 0.35 mA less from vdd, the tails unchanged; benches/out110.spice and the project's row power_iref110 (at most 14 mW at tt with 110 uA)
     - out110 at tt, row power_iref110; out90 (swing_iref90) at every corner
     - met: 13.74 mW at tt with 110 uA (b2c33f6, out110); power 12.43 mW at 100 uA; swing_iref90 589 mV at ss_hot
   * - M7
     - The follower sinks left saturation at ss_cold: band 1, 0.4 V: outp's trough 0.146 V against Vdsat 0.171 V; the comment said 0.28 V
     - medium
     - sinks W = 90 L = 0.5 (from 30) at 0.45 mA: 5 uA/um instead of 20; the out bench prints the sinks' lowest Vds and its margin over Vdsat; wt_buf's comment from the run
     - out at every corner (sink_margin_min_v); tests/out.test
     - met: lowest margin over Vdsat 0.096 V (ss_cold), 0.099 V (ss_hot), 0.25 to 0.41 V elsewhere (b2c33f6, out); with iref at 110 uA 0.025 V at ss_hot, 0.036 V at ss_cold (out110: printed, not a row); swing 711 mV at ss_hot
   * - M8
     - The review table was not where the specification puts it (docs/review.md, not doc/design_review.rst)
     - low
     - docs/ moved to doc/ with every reference (Makefile, README, generators, tests); this table in doc/design_review.rst, the old docs/review.md removed
     - the README's and the datasheet's links; make test (tests/sheet.test reads doc/)
     - met
   * - M9
     - The frequency was still moving when the benches judged it: main at ss_cold climbed 1.6179 -> 1.6290 GHz between 1.0 and 1.4 us, still 1.1 MHz per 100 ns at the end; main.tcl called it steady from 10 + 10 periods
     - high
     - cause: the taps vb2, vb3 charged through the one-shot's bypass (60 kOhm x 22 pF, from pg's rise) and were still 90 mV short when it ended, the rest through 250 kOhm x 22 pF; and pgt's off switch leaked at 105 C (taps 10 % low after the one-shot). Fix in wt_bias: copies of each tap's leg and resistor (3, 3, 7, 3) on their own gate line pgc join the taps through transmission gates while the one-shot lasts; pgt's switch W = 0.42 L = 1. meas/main.tcl judges a band steady against the 20 periods 200 ns earlier (0.05 %, 5 % amplitude); make settle (en to 6 us at tt and ss_cold) prints band 0's and band 1's time to within 1 MHz and the step at the one-shot's end; main judges band 0 at 1.7 us and band 1 to 2.2 us
     - tests/main.test (drift both ways, twice and half the limit), tests/settle.test (band 0 from below and above, steps both ways); make settle; main at every corner
     - met: make settle on 27408b9's circuit: band 0 within 1 MHz of its 2.5 us value 1.01 us after en at tt, 1.32 us at ss_cold (4.86 / 4.99 us before), band 1 at once; step at the one-shot's end -0.064 / -0.084 MHz; main at every corner (clean-clone CI run of 2eb9ea8, band 0 judged at 1.7 us): bands_ok 2, drift over the last 200 ns +0.013 % at most (ss_cold, ss_hot; the rule 0.05 %), t90 1.04 us worst (ss_cold)
   * - M10
     - The README's main command failed on a fresh clone: make sim stopped at once (no build/merged/wt_core.spice)
     - medium
     - make sim depends on build/merged/wt_core.spice (draws and extracts first); the README says how long it runs; make test the other set-up command
     - a fresh clone: make sim (the clean-clone CI run's make layout extract, then make sim)
     - met: make sim builds build/layout and build/merged first (the CI run's make layout extract, seconds); main at tt runs about 4 minutes on one core (2.2 us at 10 ps; 218 s of CPU, signoff sim main at tt on 6fb54d1's circuit)
   * - N1
     - ngspice's default tolerance leaked charge through the MOS gates, and that leak was M3's drift: the late deck at tt (10 ps) reached vg = 1.3719 V at 12.5 us at reltol 1e-3 and 1.2407 V at 1e-4; M1 alone read a false gate DC of +150 nA at 5 ps at 1e-3 (under 3 nA at 1e-4), though the kit's nfet_01v8 has igcmod = igbmod = 0
     - high
     - reltol 1e-4 in the [spice] options of both configurations and of benches/standalone.toml; every row run again on it; vg in the settled start (benches/start.spice ic_vg, the secant of tune, out, pn, cm, late, the model's drives); the design notes' drift sections rewritten
     - make late at tt (meas/late.tcl, tests/late.test); the clean-clone CI run (every row)
     - met in part: make late at reltol 1e-5 (tt, circuit of 6fb54d1): 12.5 us after the settled start the frequency is within 0.75 MHz, the swing 1.8 mV (0.18 %), the supply current 0.010 mA, vx 0.1 mV, the taps 2.3 mV; cm's damping about 8 dB lower 12.5 us later at each of four kick phases (settled 41.1 to 46.6 dB, late 34.6 to 37.3 dB; not explained; the late figure 14.6 dB above the limit, while cm_stable reads the settled start; signoff/pending review:N1); vg still 10.4 mV higher, a remainder that shrinks with the tolerance (+147 / +25 / +10 mV at 1e-3 / 1e-4 / 1e-5) and is not shown converged; at the configurations' 1e-4 the 12.5 us run gives vg +24.8 mV, swing +9.8 mV, cm -2.9 dB; the benches (55 ns to 2.2 us) keep 1e-4; benches/late.spice runs at 1e-5
   * - N2
     - The merged netlist counted each varactor's diffusion one and a half times: where drain and source are one net Magic writes half a strip as ad on every finger and the whole node as as on the first, and merge.tcl added them (XM3: ad 15.95, as 31.9 um2 where 31.9 is drawn); cover_low kept 2.8 MHz, not 7.5
     - medium
     - layout/merge.tcl one_node: the whole-node count once, split as the schematic writes the device; the merge stops when the count cannot be told; the plan re-centred on the corrected netlist and on Magic's count
     - tests/merge.test (a device with drain on source, counted once; a count spread over fingers fails); tune at tt and make tune-magic
     - met: one_node in make extract (every varactor on its drawn 31.9 um2, ad 14.5 / as 17.4 as the schematic; build/merged/merge.log); tune at tt b2c33f6: cover_low 1.7139 GHz (6.1 MHz inside 1.72), cover_high 1.9104 GHz; make tune-magic on the same circuit: cover_low 1.6990 GHz, cover_high 1.8972 GHz (17.2 MHz above 1.88) on Magic's count
   * - N3
     - At 110 uA the vx trough passed -0.3 V (out110 at ff_cold: -0.318 V), and the datasheet cited stress runs that had not been made (out110 ran at tt only)
     - medium
     - out110 at every corner, the project's row stress_iref110 (the largest device pair voltage at most 1.95 V); section 1 in its own p-well (N4); every stress and rating figure of the datasheet and README from a named run
     - out110 at every corner (row stress_iref110); out, out90 at every corner; make stress; tests/out.test (case out_pairfol)
     - met: stress_iref110 1.877 V at most (ff_cold, the band switch's Vgs; 1.706 to 1.869 V elsewhere), out110 at every corner in b2c33f6; the junction sections' lowest vx at 110 uA -0.208 V (ff_cold), -0.152 V (ff_hot); the datasheet's stress and rating rows cite out, out90, out110 of that run and make stress
   * - N4
     - Kvco flatness had been traded for the junction limit: ratio 3.52 / 2.93 at ss_cold with vb1 at 0.27 V, and the trough still passed -0.3 V at 110 uA
     - high
     - section 1 (vb1 0.05 V) in an isolated p-well on a deep n-well at vdd, its body on vx; sections 2 and 3 on the substrate (all three isolated halve the range: the tied body's C-V, make varactor-cv); vb3 0.75 -> 0.65 V; vtune's absolute maximum 1.55 V from make stress; the p-well to deep n-well junction as a stand-in capacitor (Magic extracts none)
     - tune at every corner (kvco rows and their stretch); out, out90, out110 (vx_min_v of the junction sections, var_vgx_max_v); make stress; core DRC and LVS (signoff/core.toml); make varactor-cv
     - met for flatness, open in part for the junctions: Kvco ratio 2.30 / 2.15 at most (ss_cold; 1.65 to 1.80 elsewhere), both stretch rows met at every corner; ranges 89.5 / 104.7 MHz and overlap 17.2 MHz at ss_hot (limits 80, 15); DRC and LVS clean; section 1 has no junction on vx; sections 2 and 3 keep theirs, lowest -0.208 V (ff_cold, 110 uA), under the plan's 0.3 V but not none: signoff/pending review:N4 (all three isolated: ranges 63 / 72 MHz, overlap -9.4 MHz at tt; design notes); the p-well to deep n-well junction a stand-in capacitor: signoff/pending extract:pwell_junction; run b2c33f6, make stress, make varactor-cv
   * - N5
     - The start-up margin was short at the weak end of vtune and at a crossing: gneg at band 0, vtune 1.4 V read 0.855 mS at ss_hot, and 0.615 mS at the crossing ss, res and cap low, 1.62 V, 105 C, after the divider moved from n 0.30 to 0.28
     - high
     - n back to 0.30 (no C2 MIM, C1 4 units of 15.6 um per half); benches/gneg14.spice and the project's row core_start_v14 (at least 1.0 mS, every corner); make crossings on the released circuit, gneg14 among its benches
     - gneg14 at every corner (row core_start_v14, signoff/core.toml); core_start; pn at every corner; make crossings
     - met at the corners, a crossing listed: core_start_v14 1.13 mS at ss_hot (1.32 to 2.06 elsewhere), core_start 1.36 mS at ss_hot (signoff/core.toml, b2c33f6; both tool rows, the extracted run stands in); phase noise -112.84 dBc/Hz worst (ff_cold), -113.43 at tt; make crossings (b2c33f6's circuit): gneg14 0.880 mS at x_ss_rclow, a listed miss (signoff/pending crossings:x_ss_rclow), every other crossing figure met
   * - N6
     - en tied to vdd: the one-shot fires mid-ramp, so start-up after a slow supply ramp misses the 4 us limit
     - medium
     - datasheet and README: raise en after vdd settles
     - none; no bench ramps the supply
     - documented only
   * - M-CI
     - CI time: 2056 s where the release was made and 3494 s on a machine of the same kind (make signoff about 25,000 core-seconds: main 26 %, out 24 %, model 19 %, tune 16 %)
     - medium
     - .ci/run prints make signoff's CPU seconds (bash time) and each bench's share (meas/cpu.tcl from /proc). Work cut, each step checked against the run it replaces (design notes, CI time): main to 2.2 us once the tap boost settles the frequency (M9); out at 10 ps with 20 ps pre-runs; pn at 5 ps with 20 ps pre-runs; tune at 5 ps away from tt (2.5 ps kept where the cover rows judge); the model bench without its copy of main's start-up; make signoff runs both configurations at once; make test beside the sign-off
     - .ci/run (clean clone); tests/cpu.test
     - met here: CI 1197 s on 8 cores (clean-clone .ci/run of b2c33f6, with ngspice at reltol 1e-4 everywhere and out110 at every corner; 1365 s for 2eb9ea8 at the default tolerance), 20 % under 25 minutes; make signoff 8517 CPU s in 1189 s elapsed: model 27.7 %, out 21.8 %, tune 13.6 %, main 11.2 %, pn 10.2 %, cm 3.9 %, out110 3.8 %, out90 3.2 %; the tolerance's cost paid by main at 10 ps (design notes, CI time)
