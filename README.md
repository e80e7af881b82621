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
   │ wt_core: M1, M2 common gate (vg), C1 drain-source MIM, C2' = the      │
   │ source node's own C (Cgs, Csb, tail drain; no C2 MIM),                │── dp, dn ──> wt_buf ──> outp, outn ──> divider
   │ 3 varactor sections per half (gate on vtune, vb1..vb3 bias),          │<── vtune (0.4 to 1.4 V)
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
testbench); doc/ (datasheet.md, design notes, review table, the layout picture; gen/, the
generators of the datasheet's plots and table; plots/, the plots they made).

## Pins

| pin | meaning |
|---|---|
| vdd, vss | 1.62 to 1.98 V |
| iref | 100 uA into the pin; the table is run at 100 uA, and the swing row is held at 90 uA too (row swing_iref90, out90 bench) |
| en | 1 runs the VCO; 0 leaves leakage only |
| band | 1 upper band (bank out), 0 lower band (bank in) |
| vtune | 0.4 to 1.4 V; Kvco is negative (frequency falls as vtune rises) |
| outp, outn | source-follower outputs, common mode vdd - 0.1 V - Vgs (0.64 to 1.08 V over the corners while oscillating: the model bench's drives, run d5b4529, extracted core; datasheet); the divider AC-couples them |

## Results

All figures: configuration signoff/wing_tune.toml (kind models), source: **extracted layout** for
wt_core (layout/core.tcl drawn in Magic, capacitance-only extraction with the parallel fingers
merged by layout/merge.tcl, with the top cell's route estimates and the straps' series 0.151 Ohm on
dp, dn) and schematic for wt_bias, wt_buf and wt_ind (not drawn; the sign-off's table therefore
says "met on the schematic"). Run: the clean-clone CI run of commit d5b4529 (.ci/run, 2056 s,
2026-12-25), build/signoff/wing_tune/spec/table.md and values.csv; the transistor rows' figures
are the same as in the run of aab1bd0 (the circuit has not changed since). Worst is over the five corners
(tt; ss_hot 1.62 V 105 C; ss_cold 1.62 V -40 C; ff_cold 1.98 V -40 C; ff_hot 1.98 V 105 C) unless
the row is at tt only; mismatch rows are 30 fixed-seed samples at tt.

| row | bench | limit | result | at | state |
|---|---|---|---|---|---|
| main_typical, main_corners: bands that settle (at least 400 mV at the divider, 1.6 to 2.0 GHz, band 1 at least 40 MHz above band 0) | main | at least 2 | 2 | every corner | met |
| startup (enable to 90 % amplitude) | main | at most 4 us | 1.08 us | ss_cold | met |
| cm_stable (common-mode kick, fall in 20 ns) | cm | at least 20 dB | 37.4 dB | ss_cold | met |
| cover_low | tune | at most 1.72 GHz | 1.701 GHz | tt | met |
| cover_high | tune | at least 1.88 GHz | 1.891 GHz | tt | met (the thinnest margin: 10.8 MHz) |
| range_band0 / range_band1 | tune | at least 80 MHz | 92.6 / 106.9 MHz | ss_hot | met |
| overlap | tune | at least 15 MHz | 30.7 MHz | ss_hot | met |
| kvco_flat_band0 / band1 (max abs K over min abs K) | tune | at most 4 (stretch 2.5) | 2.11 / 2.04 | ff_hot | met, stretch met |
| phase_noise at 1 MHz (estimate from .noise and Leeson's model, with the FM of vtune, of the vb taps and of the tails' current) | pn | at most -108 dBc/Hz | -112.6 dBc/Hz | ff_cold | met |
| phase_noise_stretch | pn | at most -115 dBc/Hz | -113.3 dBc/Hz | tt | stretch missed |
| swing (peak differential at the divider's gates) | out | at least 400 mV | 709 mV | ss_hot | met |
| swing_iref90 (the project's row: swing with iref at 90 uA) | out90 | at least 400 mV | 586 mV | ss_hot | met |
| antiphase | out | at most 5 deg | 0.22 deg | ff_cold | met |
| power | out | at most 14 mW | 13.01 mW | tt | met |
| swing / antiphase / power under mismatch | out | as above | 846 mV / 0.27 deg / 13.44 mW | tt samples | met |
| model_agreement (the real-number model's frequency against the transistors', 22 points: both bands, vtune 0.4 to 1.4 V by 0.1 V) | model | at most 1 % | 0.599 % (0.207 to 0.599 over the corners) | ff_hot | met |

At tt: band 0 1.701 to 1.811 GHz, band 1 1.764 to 1.891 GHz (tune), Kvco negative (frequency
falls as vtune rises). Stress at 1.98 V (out, ff_cold): every gate, drain and source pair of M1,
the band switch, the varactors and the followers at most 1.89 V (the switch, ff_hot); M1's drain-to-body junction 2.54 V
reverse (design notes). The model (source: model/wing_tune.sv in Icarus with the parameters its
bench fitted at each corner from the extracted core): amplitude within 2.2 % of the transistors',
t90 3 to 12 % short (printed, not judged). Planted faults: the bias slip (the buffer's bias diode a
tenth of its width) is caught by power, as is the tails' ratio; the Rcm slip is caught by no row (a listed miss
in signoff/pending). The last line of that run is SIGNOFF OPEN: what failed is on signoff/pending.
The datasheet, with these figures, the curves and the model's use: doc/datasheet.md.

The drawn core (signoff/core.toml, the same run): DRC clean (KLayout's deck and Magic's rules), LVS
match, area **87906 um2** (302.2 x 290.9 um, wt_core.area_um2); core_start (gneg.g_start_ms at 10 mV
drive, at least 1.0 mS) 1.32 mS worst at ss_hot on the extracted core; the planted layout fault (one
C1 row strapped to the other half) is caught by LVS. Last line SIGNOFF OPEN: core_start shows as on
the schematic because the inductor model, the bias and the buffer have no layout (a tool row in
signoff/pending, with the extracted run that stands in). Picture: doc/wt_core_layout.png (made by
`make picture`, layout/picture.py, from the GDS).

![wt_core as drawn](doc/wt_core_layout.png)

## Set-up

The project needs `signoff`, its sign-off tool, installed on the machine (with ngspice 45 and the
SKY130 kit under $PDK_ROOT). Only the last line `SIGNOFF PASS` of `signoff run` is signed off;
`SIGNOFF OPEN` means that what failed is all on signoff/pending.

    make sim     # the main job: draws and extracts the core, then runs the whole circuit from cold,
                 # both bands, at tt (signoff sim ... main); about 10 minutes on one core
    make test    # the measurement scripts' tests (tclsh tests/all.tcl)

Further targets: `make layout` (the core drawn in Magic: build/layout/), `make extract` (its
extraction with the fingers merged: build/merged/wt_core.spice, which both configurations simulate),
`make signoff` (signoff run, whole, on each configuration in signoff/), `make picture` (the layout
picture), `make noise-match` (the feedback-ratio sweep), `make gneg` (conductance against
amplitude), `make drain-cap` (the tank's drain capacitance by device), `make vtstep` (the tuning
path's slow tail after a vtune step), `make crossings` (each block's shortest bench at the supply
and temperature crossings), `make model-lint` (the model through Verilator's lint), `make plots`
and `make table` (the datasheet's plots and characteristics table from a sign-off run; plots
installs Debian's gnuplot-nox when gnuplot is missing), `make pushing` (supply pushing at tt),
`make pending`. CI (.ci/run) installs what it uses (Icarus Verilog and Verilator included), runs
`make test`, `make layout extract` and `make signoff`, and prints signoff/pending and its own time.
