# wing-tune

wing-tune is a dual-band 1.8 GHz LC voltage-controlled oscillator on SKY130 for the clock
synthesizer of a multi-rate optical-link transceiver: a differential common-gate Colpitts whose
feedback ratio is noise-matched by ngspice `.noise`, one shared differential tank with MOS
varactors in three staggered sections per half (flat, negative Kvco over 0.4 to 1.4 V) and a
one-bit MIM band bank, a tail mirror from a 100 uA reference, and a source-follower buffer into the
divider. Supply 1.62 to 1.98 V, -40 to 105 C. Its headline is phase noise at or below
-108 dBc/Hz at 1 MHz offset. The circuit is hand-written SPICE on the kit's devices; the core
(wt_core) is drawn in Magic by a short script from the kit's device generators, checked (DRC, LVS)
and simulated from its extraction in every bench; the bias, the buffer and the inductor models
stay schematics. A real-number SystemVerilog model (model/wing_tune.sv) is fitted per corner from
block runs of the transistors and judged against them; doc/datasheet.md is the datasheet.

## Block diagram

```
 vdd ── Rcm 20 Ohm (wt_core) ── vt ──┬── wt_ind 2.1 nH ── dp ──┐
                                     └── wt_ind 2.1 nH ── dn ──┤
   ┌───────────────────────────────────────────────────────────┴──────────┐
   │ wt_core: M1, M2 common gate (vg), C1 drain-source MIM (C2' = Cgs +    │
   │ Csb + tail drain, no C2 MIM; n 0.30 by .noise),                       │── dp, dn ──> wt_buf ──> outp, outn ──> divider
   │ 3 varactor sections per half (gate on vtune, vb1..vb3 bias; section 1 │<── vtune (0.4 to 1.4 V)
   │ in its own p-well),                                                   │
   │ band bank dp-MIM-switch-MIM-dn (gate bandb, terminals from vbank)     │<── bandb, vbank, vb1..vb3
   └───────────┬──────────────────────────────────────────────┬──────────┘
               sp                                             sn
   ┌───────────┴──────────────────────────────────────────────┴──────────┐
   │ wt_bias: reference diode on iref, one tail per half, RC gate filter, │<── iref (100 uA), en, band
   │ vg replica, filtered vb ladder, vbank, vbuf, band inverter (bandb)   │
   └────────────────────────────────────────────────────────────────────┘
```

Files: ip/wt_core.spice, ip/wt_bias.spice, ip/wt_buf.spice, ip/wt_ind.spice (leaf cells) and
ip/wing_tune.spice (top: the routes between the blocks as C, and the dp, dn straps' series R,
supply decoupling); layout/ (core.tcl, the Magic script that draws wt_core; merge.tcl, which merges
the extraction's parallel fingers; picture.py, the layout picture); benches/ (plain ngspice decks,
the fixture with real sources, the divider's input as the load; standalone.toml for the runs
outside the sign-off); meas/ (Tcl measurements, each bench's post step); tests/ (tcltest on
known-answer cases in tests/cases/, planted faults in tests/faults/); signoff/ (the two
configurations, wing_tune.toml for the whole circuit and core.toml for the drawn core, the
committed copies of the locked limits, the pending list); model/ (the real-number model and its
testbench); doc/ (datasheet.md, design-notes.md, design_review.rst the review table, the layout picture; gen/, the
generators of the datasheet's plots and table; plots/, the plots they made).

## Pins

| pin | meaning |
|---|---|
| vdd, vss | 1.62 to 1.98 V |
| iref | 100 uA into the pin; the table is run at 100 uA, the swing row is held at 90 uA too (row swing_iref90, out90 bench) and the power row at 110 uA (row power_iref110, out110 bench) |
| en | 1 runs the VCO; 0 leaves leakage only; raise after vdd has settled (the fast start runs from en's rising edge) |
| band | 1 upper band (bank out), 0 lower band (bank in) |
| vtune | 0.4 to 1.4 V; Kvco is negative (frequency falls as vtune rises); absolute maximum 1.55 V (datasheet) |
| outp, outn | source-follower outputs, common mode vdd - 0.1 V - Vgs (0.69 to 1.14 V over the corners while oscillating: the model bench's drives, run 2eb9ea8, extracted core; datasheet); the divider AC-couples them |

## Results

All figures: configuration signoff/wing_tune.toml (kind models), source: **extracted layout** for
wt_core (layout/core.tcl drawn in Magic, capacitance-only extraction with the parallel fingers
merged and the metal 4 to metal 3 capacitance that Magic counts through each MIM's top plate
removed by layout/merge.tcl, with the top cell's route estimates and the straps' series 0.151 Ohm on
dp, dn) and schematic for wt_bias, wt_buf and wt_ind (not drawn; the sign-off's table therefore
says "met on the schematic"). Run: the clean-clone CI run of commit b2c33f6 (.ci/run, 1197 s,
2026-12-26; make signoff 8517 CPU s), build/signoff/wing_tune/spec/table.md and values.csv. Worst
is over the five corners (tt; ss_hot 1.62 V 105 C; ss_cold 1.62 V -40 C; ff_cold 1.98 V -40 C;
ff_hot 1.98 V 105 C) unless the row is at tt only; mismatch rows are 30 fixed-seed samples at tt.

| row | bench | limit | result | at | state |
|---|---|---|---|---|---|
| main_typical, main_corners: bands that settle (at least 400 mV at the divider, 1.6 to 2.0 GHz, band 1 at least 40 MHz above band 0; steady over the last 200 ns) | main | at least 2 | 2 | every corner | met |
| startup (enable to 90 % amplitude) | main | at most 4 us | 1.02 us | ss_cold | met |
| cm_stable (common-mode kick, fall in 20 ns) | cm | at least 20 dB | 40.2 dB | ss_cold | met |
| cover_low | tune | at most 1.72 GHz | 1.7139 GHz (1.6990 on Magic's count, make tune-magic) | tt | met (6.1 MHz) |
| cover_high | tune | at least 1.88 GHz | 1.9104 GHz (1.8972 on Magic's count) | tt | met (17.2 MHz on Magic's count) |
| range_band0 / range_band1 | tune | at least 80 MHz | 89.5 / 104.7 MHz | ss_hot | met |
| overlap | tune | at least 15 MHz | 17.2 MHz | ss_hot | met |
| kvco_flat_band0 / band1 (max abs K over min abs K) | tune | at most 4 (stretch 2.5) | 2.30 / 2.15 | ss_cold | met; stretch met at every corner |
| phase_noise at 1 MHz (estimate from .noise and Leeson's model, with the FM of vtune, of the vb taps and of the tails' current) | pn | at most -108 dBc/Hz | -112.84 dBc/Hz | ff_cold | met |
| phase_noise_stretch | pn | at most -115 dBc/Hz | -113.43 dBc/Hz | tt | stretch missed (three attempts in the design notes) |
| swing (peak differential at the divider's gates) | out | at least 400 mV | 711 mV | ss_hot | met |
| swing_iref90 (the project's row: swing with iref at 90 uA) | out90 | at least 400 mV | 589 mV | ss_hot | met |
| antiphase | out | at most 5 deg | 0.22 deg | ff_cold | met |
| power | out | at most 14 mW | 12.43 mW | tt | met |
| power_iref110 (the project's row: power with iref at 110 uA) | out110 | at most 14 mW | 13.74 mW | tt | met |
| stress_iref110 (the project's row: the largest device pair voltage with iref at 110 uA) | out110 | at most 1.95 V | 1.877 V (the band switch's Vgs) | ff_cold | met |
| swing / antiphase / power under mismatch | out | as above | 845 mV / 0.36 deg / 12.83 mW | tt samples | met |
| model_agreement (the real-number model's frequency against the transistors', 22 points: both bands, vtune 0.4 to 1.4 V by 0.1 V) | model | at most 1 % | 0.133 % (0.086 to 0.133 over the corners) | ss_cold | met |

At tt: band 0 1.714 to 1.819 GHz, band 1 1.788 to 1.910 GHz (tune), Kvco -71 to -143 MHz/V,
negative (frequency falls as vtune rises). The feedback ratio n = 0.30 (no C2 MIM) comes from the
constant-frequency noise-match sweep on the extracted core (`make noise-match`; doc/design-notes.md).
The first varactor section of each half sits in its own p-well (deep n-well on vdd, body on vx), so
its trough (-0.48 V at ff_cold) meets no junction; the other two keep their body on the substrate,
whose junction troughs reach -0.208 V at ff_cold with iref at 110 uA and -0.152 V at ff_hot (out110),
under the plan's 0.3 V of forward bias (signoff/pending review:N4). Stress at 1.98 V (out, out90,
out110 at every corner): every gate, drain and source pair of M1, the band switch, the varactors and
the followers at most 1.89 V (the switch, on, ff_cold, out90); with vtune at its absolute maximum
1.55 V the varactor gate to vx reaches 1.895 V at ff_cold (`make stress`); M1's drain-to-body
junction 2.62 V reverse (ff_cold, 110 uA). ngspice runs at reltol 1e-4 in every configuration (the
default leaks charge through the MOS gates in long runs); `make late` compares the benches' settled
start with a start 12.5 us later at tt (design notes). The start-up margin at the weak end of vtune,
the project's row core_start_v14 (gneg at band 0, vtune 1.4 V, at least 1.0 mS): 1.13 mS at ss_hot;
at the range crossing ss, res and cap low, 1.62 V, 105 C it reads 0.880 mS (`make crossings`; a
listed miss, signoff/pending crossings:x_ss_rclow). The model (source: model/wing_tune.sv in Icarus
with the parameters its bench fitted at each corner from the extracted core, its drives started
with the varactor taps settled): amplitude within 2.1 % of the transistors', t90 printed beside the
main bench's (not judged). After enable the bias's one-shot boosts the varactor taps, and the main
bench judges band 0 at 1.7 us and band 1 to 2.2 us. Planted faults: the bias slip (the buffer's
bias diode a tenth of its width) is caught by power; the Rcm slip is caught by no row (a listed miss
in signoff/pending). The last line of that run is SIGNOFF OPEN: what failed is on signoff/pending.
CI took 1197 s, under 25 minutes (make signoff 8517 CPU s: model 27.7 %, out 21.8 %, tune 13.6 %,
main 11.2 %, pn 10.2 %). The datasheet, with these
figures, the curves and the model's use: doc/datasheet.md.

The drawn core (signoff/core.toml, the same run): DRC clean (KLayout's deck and Magic's rules), LVS
match, area **87906 um2** (302.2 x 290.9 um, wt_core.area_um2); core_start (gneg.g_start_ms at 10 mV
drive, at least 1.0 mS) 1.36 mS worst at ss_hot on the extracted core, core_start_v14 (the same at
vtune 1.4 V) 1.13 mS at ss_hot; the planted layout fault (one C1 row strapped to the other half) is
caught by LVS. Last line SIGNOFF OPEN: both start-up rows show as on the schematic because the
inductor model, the bias and the buffer have no layout (tool rows in signoff/pending, with the
extracted run that stands in). Magic extracts no junction between the isolated p-wells and their
deep n-well: layout/merge.tcl adds it as a capacitor at the drawn area (a tool row too). Picture: doc/wt_core_layout.png (made by
`make picture`, layout/picture.py, from the GDS).

![wt_core as drawn](doc/wt_core_layout.png)

## Set-up

The project needs `signoff`, its sign-off tool, installed on the machine (with ngspice 45 and the
SKY130 kit under $PDK_ROOT). Only the last line `SIGNOFF PASS` of `signoff run` is signed off;
`SIGNOFF OPEN` means that what failed is all on signoff/pending.

    make sim     # the main job: draws and extracts the core (seconds), then runs the whole circuit
                 # from cold, both bands, at tt (signoff sim ... main, 2.2 us of transient); about
                 # 4 minutes on one core
    make test    # the measurement scripts' tests (tclsh tests/all.tcl)

Further targets: `make layout` (the core drawn in Magic: build/layout/), `make extract` (its
extraction with the fingers merged: build/merged/wt_core.spice, which both configurations simulate),
`make signoff` (signoff run, whole, on each configuration in signoff/), `make picture` (the layout
picture), `make noise-match` (the feedback-ratio sweep at constant frequency on the extracted core),
`make tune-magic` (the tune bench at tt on Magic's capacitance without the MIM plate correction),
`make mim-fit` (that correction derived again from lone MIM units), `make stress` (device stress with
vtune at 1.55 V), `make settle` (the frequency after enable to 6 us), `make late` (the settled
start against a start 12.5 us later, at reltol 1e-5), `make gneg` (conductance against
amplitude), `make drain-cap` (the tank's drain capacitance by device), `make varactor-cv` (a
varactor section's C-V with its body on vx and on the substrate), `make vtstep` (the tuning
path's slow tail after a vtune step), `make crossings` (each block's shortest bench at the supply
and temperature crossings), `make model-lint` (the model through Verilator's lint), `make plots`
and `make table` (the datasheet's plots and characteristics table from a sign-off run; plots
installs Debian's gnuplot-nox when gnuplot is missing), `make pushing` (supply pushing at tt),
`make pending`. CI (.ci/run) installs what it uses (Icarus Verilog and Verilator included), runs
`make test`, `make layout extract` and `make signoff`, and prints signoff/pending, the sign-off's
CPU seconds with each bench's share (meas/cpu.tcl) and its own elapsed time.
