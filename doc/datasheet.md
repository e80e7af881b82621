# wing-tune datasheet

Dual-band 1.8 GHz differential common-gate Colpitts LC VCO, SKY130 (sky130A), 1.62 to 1.98 V,
-40 to 105 C. Release figures from one clean-clone CI run (`.ci/run`) of commit b2c33f6, unless a row
says otherwise.

**Sources.** Every figure names where it comes from:
- *extracted core*: the sign-off's benches (signoff/wing_tune.toml, kind models) on wt_core as drawn
  (layout/core.tcl in Magic, capacitance-only extraction, parallel fingers merged), with wt_bias,
  wt_buf and the inductor model wt_ind as schematics, the top cell's route estimates and the straps'
  0.151 Ohm per side. The sign-off's own table says "met on the schematic" for these rows, because
  three of the four leaf cells have no layout; the core in every run is the extraction.
- *schematic*: the circuit files alone (named where used).
- *model*: model/wing_tune.sv in Icarus, with the parameters its command bench fitted at that corner.
- *run*: `signoff run signoff/wing_tune.toml` in CI of commit b2c33f6 (build/signoff/wing_tune/spec/,
  values.csv and each bench's logs), or a make target named in the row.

## Features

- Two bands selected by one pin: band 1 1.788 to 1.910 GHz, band 0 1.714 to 1.819 GHz at typical
  (32 MHz of overlap), each tuned 0.4 to 1.4 V.
- Flat, negative Kvco: -71 to -143 MHz/V at typical, largest over smallest 2.30 or less at every
  corner (three staggered varactor sections per half, the first in its own p-well).
- Phase noise -112.8 dBc/Hz or better at 1 MHz offset at every corner (estimate from .noise and
  Leeson's model, with the FM of vtune, of the varactor bias taps and of the tails' current);
  feedback ratio chosen by a constant-frequency .noise sweep of the extracted core.
- 711 mV or more peak differential into the divider's input, halves within 0.23 degrees of antiphase.
- 12.4 mW at 1.8 V, 27 C (13.7 mW with iref at 110 uA); start-up 1.02 us or less from enable, the
  frequency within 1 MHz of its settled value 1.22 us or less from enable.
- Drawn core 0.088 mm2 (302.2 x 290.9 um), DRC and LVS clean; the inductors stay outside it.
- A real-number SystemVerilog model (frequency, amplitude, start-up), fitted per corner from the
  transistors, within 0.14 % of their frequency at every corner (limit 1 %).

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

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | the one supply; 9.9 pF of MIM decoupling inside the top cell |
| vss | supply | 0 V | ground and substrate |
| iref | input | 100 uA into the pin (90 to 110 uA) | bias reference; sets the tails (28 x 100 uA per half) |
| en | input | 1.8 V CMOS | 1 runs the VCO; 0 stops tails, ladder and buffers (leakage only); raise after vdd has settled (the fast start runs from en's rising edge) |
| band | input | 1.8 V CMOS | 1: upper band (bank out); 0: lower band (bank in) |
| vtune | input | 0.4 to 1.4 V (absolute maximum 1.55 V) | tuning voltage; Kvco negative (frequency falls as vtune rises) |
| outp, outn | output | level vdd - 0.1 V - Vgs, 0.68 to 1.14 V over the corners (row below) | source-follower outputs, about 0.45 mA each; to be AC-coupled |

## Absolute ratings

The IP uses the kit's 1.8 V devices (nfet_01v8, pfet_01v8) and MIM capacitors; the top of its supply
range is their rating, so there is no margin above it.

| parameter | rating | source |
|---|---|---|
| vdd | 1.98 V at most (the range's top); not characterised above | specification |
| device stress at vdd = 1.98 V | every gate-source, gate-drain and drain-source pair at most 1.89 V with vtune in 0.4 to 1.4 V (the band switch, on, ff_cold, iref 90 uA); M1 Vds 1.82 V, Vgd 1.41 V; varactor gate to vx 1.77 V (iref 110 uA); followers Vds 1.55 V (110 uA) | out, out90, out110 benches, every corner, extracted core, run b2c33f6 |
| varactor junctions on vx | section 1 of each half sits in its own p-well (body on vx), so its trough (-0.48 V, ff_cold, iref 110 uA) meets no junction; its p-well to deep n-well junction is reverse-biased by vdd - vx. Sections 2 and 3 (body on the substrate): lowest vx -0.208 V at ff_cold and -0.152 V at ff_hot with iref 110 uA, -0.193 / -0.132 V at 100 uA, -0.176 / -0.108 V at 90 uA: a forward bias of 0.21 V at most, under the 0.3 V the design keeps | out, out90, out110 benches (vx_min_v), every corner, run b2c33f6 |
| M1, M2 drain to body | 2.62 V reverse (ff_cold, iref 110 uA), 2.58 V (ff_hot): the drains swing above vdd by design; a reverse-biased junction, recorded in doc/design-notes.md (Ratings at 1.98 V) | out110 bench, extracted core, run b2c33f6 |
| vtune | at most 1.55 V: there the largest varactor gate to vx is 1.895 V at ff_cold and 1.877 V at ff_hot, both bands, against the devices' 1.95 V (section 1's vx swings lowest, its vb1 at 0.05 V); 0.4 to 1.4 V characterised; a loop filter or charge pump that can drive vtune higher must clamp it | `make stress` (vtune = 1.55 V, ff_cold and ff_hot), extracted core, the circuit of run b2c33f6 |
| en, band | vss to vdd | CMOS inputs of wt_bias |
| iref | 90 to 110 uA characterised (the tails scale with it; power at most 14 mW at tt up to 110 uA, row power_iref110) | out90 and out110 benches, every bench at 100 uA |
| temperature | -40 to 105 C characterised | corners |

## Recommended operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 105 | C |
| iref (into the pin, source impedance 1 MOhm or more) | 90 | 100 | 110 | uA |
| vtune (driven through the loop filter; the benches use 2 kOhm) | 0.4 | | 1.4 | V |
| load at outp, outn | the divider's input: 1 pF MIM coupling each side, gates biased at 1.0 to 1.15 V | | | |

## Electrical characteristics

The specification's rows over the five corners (tt 1.8 V 27 C; ss_hot 1.62 V 105 C, res and cap
high; ss_cold 1.62 V -40 C, res and cap high; ff_cold 1.98 V -40 C, res and cap low; ff_hot 1.98 V
105 C, res and cap low); mismatch rows are 30 fixed-seed samples at tt. Min and max are over the
corners (or samples); typ is tt. Source of every row: extracted core (model_agreement: the model
against the extracted core). Generated by `make table SHEET_RUN=build/signoff/wing_tune
SHEET_COMMIT=b2c33f6` (doc/gen/table.tcl) from the run's values.csv:

Run: build/signoff/wing_tune of the clean-clone CI run, commit b2c33f6 (spec/values.csv; limits: signoff/wing_tune.limits.toml, signoff/wing_tune.toml). Generated by doc/gen/table.tcl.

| Parameter | Row | Min | Typ | Max | Unit | Limit | Over | Source |
|---|---|---|---|---|---|---|---|---|
| whole circuit at typical: bands that settle to a steady oscillation of at least 400 mV peak differential at the divider load, between 1.6 and 2.0 GHz, after enable and after a band change | main_typical | 2 | 2 | 2 | bands | at least 2 | tt | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| the same whole-circuit run at every corner | main_corners | 2 | 2 | 2 | bands | at least 2 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| fall of the common-mode envelope at the drains over the 20 ns after a common-mode current kick into both drains, both bands at vtune 0.9 V: the common-mode loop is stable | cm_stable | 40.188 | 45.583 | 48.985 | dB | at least 20 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| from the enable edge to 90% of the final peak differential amplitude at the divider load | startup | 0.74568 | 0.8178 | 1.0241 | us | at most 4 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| lowest frequency of the two bands together | cover_low | 1.7139 | 1.7139 | 1.7139 | GHz | at most 1.72 | tt | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| highest frequency of the two bands together | cover_high | 1.9104 | 1.9104 | 1.9104 | GHz | at least 1.88 | tt | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| tuning span of band 0 over 0.4 to 1.4 V | range_band0 | 89.462 | 105.57 | 122.89 | MHz | at least 80 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| tuning span of band 1 over 0.4 to 1.4 V | range_band1 | 104.69 | 122.92 | 140.91 | MHz | at least 80 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| frequency span that both bands reach | overlap | 17.196 | 31.969 | 48.559 | MHz | at least 15 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| largest over smallest Kvco across 0.4 to 1.4 V in band 0 | kvco_flat_band0 | 1.7282 | 1.7434 | 2.3016 |  | at most 4 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| largest over smallest Kvco across 0.4 to 1.4 V in band 1 | kvco_flat_band1 | 1.6461 | 1.6773 | 2.1505 |  | at most 4 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| stretch: Kvco ratio in band 0 | kvco_flat_band0_stretch | 1.7282 | 1.7434 | 2.3016 |  | stretch: at most 2.5 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| stretch: Kvco ratio in band 1 | kvco_flat_band1_stretch | 1.6461 | 1.6773 | 2.1505 |  | stretch: at most 2.5 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| worst phase noise at 1 MHz offset over both bands and vtune 0.4, 0.9 and 1.4 V; estimate from .noise and Leeson's model | phase_noise | -113.61 | -113.43 | -112.84 | dBc/Hz | at most -108 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| stretch: phase noise at 1 MHz offset at typical | phase_noise_stretch | -113.43 | -113.43 | -113.43 | dBc/Hz | stretch: at most -115 | tt | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| smallest peak differential amplitude at the divider load over both bands | swing | 711.35 | 886.2 | 1034.9 | mV | at least 400 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| largest departure of the two halves from 180 degrees over both bands | antiphase | 0.10181 | 0.15638 | 0.22335 | deg | at most 5 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| swing under mismatch of the tail mirror and of the two halves | swing_mismatch | 845.3 | 883.29 (mean) | 920.97 | mV | at least 400 | 30 samples at tt | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| antiphase under mismatch of the tail mirror and of the two halves | antiphase_mismatch | 0.062089 | 0.18073 (mean) | 0.35787 | deg | at most 5 | 30 samples at tt | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| total power from the supply and the reference input, both bands, at 1.8 V and 27 C | power | 12.433 | 12.433 | 12.433 | mW | at most 14 | tt | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| total power under mismatch of the tail mirror | power_mismatch | 11.948 | 12.398 (mean) | 12.826 | mW | at most 14 | 30 samples at tt | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| largest error of the model's frequency against the transistors' over both bands and every vtune step of 0.1 V | model_agreement | 0.085817 | 0.098417 | 0.13289 | % | at most 1 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| smallest peak differential amplitude at the divider load over both bands and vtune 0.4, 0.9, 1.4 V, with iref 10 % low (90 uA) | swing_iref90 | 588.98 | 770.11 | 916.89 | mV | at least 400 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| total power from the supply and the reference input, both bands, at 1.8 V and 27 C, with iref 10 % high (110 uA) | power_iref110 | 13.739 | 13.739 | 13.739 | mW | at most 14 | tt | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| largest gate-source, gate-drain or drain-source voltage of any device of the signal path over both bands and vtune 0.4, 0.9, 1.4 V, with iref 10 % high (110 uA) | stress_iref110 | 1.7062 | 1.7418 | 1.8772 | V | at most 1.95 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |

Further characteristics (not rows of the specification):

| parameter | min | typ | max | unit | conditions | source and run |
|---|---|---|---|---|---|---|
| band 0 frequency at vtune 0.4 / 1.4 V | 1.661 (1.4 V, ss_hot) | 1.819 / 1.714 | 1.898 (0.4 V, ff_cold) | GHz | 2.5 ps step at tt, 5 ps elsewhere (reads about 0.02 % low) | tune, extracted core, run b2c33f6 |
| band 1 frequency at vtune 0.4 / 1.4 V | 1.734 (1.4 V, ss_hot) | 1.910 / 1.788 | 1.990 (0.4 V, ff_cold) | GHz | as above | tune, extracted core, run b2c33f6 |
| Kvco (each 0.1 V step, both bands) | -171.1 (ff_cold, band 1, 0.8 to 0.9 V) | -70.8 to -143.0 | -54.0 (ss_cold, band 0, 0.4 to 0.5 V) | MHz/V | 0.4 to 1.4 V | tune, extracted core, run b2c33f6 |
| supply pushing | +16.3 (band 0, 1.4 V) | | +24.4 (band 1, 0.4 V) | MHz/V | tt, vdd 1.7 and 1.9 V, vtune 0.4 / 0.9 / 1.4 V | `make pushing` (tune bench at tt), extracted core, the circuit of b2c33f6 |
| tuning path's slow tail after a 0.1 V vtune step | the frequency overshoots its settled change (-13.9 MHz at tt) by 3.2 % and creeps back with tau 2.55 us (tt); 5.5 % and 4.64 us (ff_cold, -16.8 MHz) | | | | 0.1 V step through 2 kOhm, frequency to 10 us | `make vtstep`, extracted core, the circuit of commit 534a046 (before this release's changes), 51 min; not run again |
| power over the corners | 11.27 (ss_cold) | 12.43 | 13.57 (ff_cold) | mW | both bands; the specification holds power at tt only | out, extracted core, run b2c33f6 |
| supply current | | 6.9 | | mA | tt, 1.8 V (power / vdd, iref's share included) | out, run b2c33f6 |
| output level (mean of outp, outn while oscillating) | 0.680 (ss_cold) | 0.909 | 1.134 (ff_hot) | V | band 0 and 1, vtune 0.35 to 1.45 V, mean over the fit's drives | model bench (its drives at the steady amplitude, vcm_v of model.par), extracted core, run b2c33f6 |
| start-up conductance at the weak end (band 0, vtune 1.4 V, 10 mV drive) | 1.13 (ss_hot) | 1.65 | 2.06 (ff_cold) | mS | the project's row core_start_v14, at least 1.0 mS; 0.880 mS at the range crossing ss, res and cap low, 1.62 V, 105 C (make crossings, a listed miss) | gneg14, signoff/core.toml, run b2c33f6 |
| frequency after enable to within 1 MHz of its settled value | | 0.99 | 1.22 (ss_cold) | us | band 0, vtune 1.4 V, against its value at 2.5 us; the bias's one-shot boosts the varactor taps; its end (3.4 to 4.0 us) steps the frequency by 0.11 MHz at most | `make settle`, tt and ss_cold, extracted core, the circuit of b2c33f6 |
| band change to within 1 MHz | | at once | | | band 0 to 1 at vtune 1.4 V: band 1's first 20-period block after the change is within 1 MHz of its value at 6 us; the main bench finds it steady (frequency within 0.05 % over its last 200 ns) 0.5 us after the change | `make settle` (b2c33f6's circuit); main, run b2c33f6 |

## Typical curves

All from run b2c33f6 (extracted core), made by `make plots` (doc/gen/plots.tcl, gnuplot).

Frequency against vtune, both bands, every corner (tune bench):

![frequency against vtune](plots/tune_freq.png)

Kvco against vtune (the slope between neighbouring 0.1 V steps, at their midpoint):

![Kvco against vtune](plots/tune_kvco.png)

Phase-noise estimate against offset at the pn row's worst point (ff_cold, band 1, vtune 0.9 V),
with its terms: Leeson's (Q, Ps, F and the flicker corner from the pn bench) and the FM of vtune's
2 kOhm, of the varactor bias taps and of the tails' current, each scaled as 1/fm^2 from its 1 MHz
value (white noise beyond the tap filters' 30 to 60 kHz corners assumed):

![phase noise](plots/phase_noise.png)

Start-up envelope from enable (main bench, band 0, vtune 1.4 V, from the tank's 35 uV thermal seed):

![start-up](plots/startup.png)

The model's frequency error against the transistors, every corner (model bench):

![model against transistors](plots/model.png)

## The real-number model

model/wing_tune.sv (real-number SystemVerilog; `iverilog -g2012`, Verilator lint clean) has the top
cell's ports less vdd, vss and iref, and the outputs freq_hz and amp_v for a testbench:

    C(vtune, band) = c0 + cb (1 - band) + sum_{i=1..3} dc_i (1 + tanh((vtune - v_i) / w_i)) / 2
    f = 1 / (2 pi sqrt(L C)),  L = l_h = 2.1 nH
    A(band, vtune) = a0_bB + a1_bB (vtune - 0.9) + a2_bB (vtune - 0.9)^2   (peak, outp - outn)
    envelope = 0 until td after en rises, then A (1 - exp(-(t - t_en - td) / tau)); en low stops it
    outp, outn = vcm +- envelope / 2 sin(phi),  dphi/dt = 2 pi f

Use: instantiate `wing_tune #(.PARFILE("path/CORNER.par"))`; the 21 parameters are read from the
file at time 0 ("name value" lines, SI units), and a missing, repeated, unknown or out-of-range one
stops the simulation. The files are made per corner by the model's command bench:
`signoff sim signoff/wing_tune.toml model --corner CORNER --samples 0` writes
build/signoff/wing_tune.sim.model/spec/model/CORNER/model.par (in the sign-off run,
build/signoff/wing_tune/spec/model/CORNER/model.par). The bench fits them from the transistors at
that corner: the tank driven at its steady amplitude gives the large-signal capacitance at vtune
0.35 to 1.45 V (off the judged grid), both bands, and the output amplitude; a 10 mV drive gives the
build-up's time constant tau = C / (-G); an enable edge gives td (the tails reaching 90 %).

Agreement (run b2c33f6, model bench; the model in Icarus against the transistors' tune staircase at
the same 22 points, at 5 ps; the drives start the varactor taps and vg settled, within 4.2 to
16.5 mV of DC at their end (drive_taps_mv); the transistors' t90 is the main bench's at that corner):

| corner | f_err_pct (limit 1 %) | amplitude error | t90 model / transistors | fitted law: c0, cb, dc (pF); v1, v2, v3 (V); w (V) | td, tau |
|---|---|---|---|---|---|
| tt | 0.098 % | 1.56 % | 0.770 / 0.818 us | 3.246, 0.334, 0.215; 0.632, 1.004, 1.294; 0.395 | 0.765 us, 2.45 ns |
| ss_hot | 0.111 % | 0.88 % | 0.850 / 0.958 us | 3.495, 0.362, 0.219; 0.609, 1.079, 1.303; 0.447 | 0.841 us, 3.82 ns |
| ss_cold | 0.133 % | 1.56 % | 0.985 / 1.024 us | 3.396, 0.389, 0.231; 0.705, 1.102, 1.376; 0.367 | 0.980 us, 2.14 ns |
| ff_cold | 0.124 % | 2.09 % | 0.718 / 0.746 us | 2.986, 0.300, 0.214; 0.648, 0.944, 1.253; 0.391 | 0.713 us, 1.82 ns |
| ff_hot | 0.086 % | 1.19 % | 0.694 / 0.757 us | 3.100, 0.283, 0.195; 0.529, 0.889, 1.197; 0.400 | 0.688 us, 2.89 ns |

The tied fit takes one dc and one w for the three sections, with free centres; with section 1 in
its own p-well the three steps now fit as three separate centres at every corner.

What the model leaves out: phase noise, supply and iref dependence (pushing), the tuning path's slow
tail and the band change's transient, harmonics. Its frequency runs within 0.14 % of the
transistors' at every point (run b2c33f6; the driven tank resonates slightly below the free-running
one: doc/design-notes.md, The model's command bench), its amplitude within 2.1 %, and its t90 4 to
11 % short of the main bench's.

## Layout

![wt_core as drawn](wt_core_layout.png)

The core, wt_core, drawn in Magic by layout/core.tcl from the kit's device generators (`make
layout`): M1 and M2 (200 fingers each) in common centroid, the C1 MIM array, the varactors and the
band bank, metal-5 trunks for dp and dn (0.093 Ohm per side); the first varactor section of each
half in its own p-well over a deep n-well on vdd. Area 87906 um2 (302.2 x 290.9 um,
signoff/core.toml, run b2c33f6); DRC clean (KLayout's deck and Magic's rules), LVS match. The
inductors (2.1 nH, Q 8, lumped model) stay outside the core; the bias, buffer and top-cell routes
are not drawn in this release (their wire loads are estimates in ip/wing_tune.spice).

## Application notes

- **Divider coupling.** outp and outn sit at vdd - 0.1 V - Vgs (0.64 to 1.08 V over the corners):
  AC-couple them. The benches load them with the divider's input: a 1 pF MIM each side (22.2 um
  square) into gates biased at about 1.1 V from the divider's own replica through res_high_po; the
  swing is taken at those gates (0.94 of the tank's swing at tt). A DC-coupled divider would see the
  followers' spread of common mode.
- **iref.** 100 uA into the pin from a current source of 1 MOhm or more (the benches use 1 MOhm and
  1 pF beside an ideal source). Every tail carries 28 x iref: at 90 uA the swing falls to 589 mV
  worst (ss_hot, row swing_iref90), at 100 uA 711 mV; at 110 uA the power is 13.74 mW at tt (row
  power_iref110) and the buffer sinks' margin over Vdsat falls to 25 mV at ss_hot (out110). The
  reference's noise reaches the tails through
  their 1 MOhm gate filter.
- **Decoupling.** The top cell holds 9.9 pF of MIM from vdd to vss beside the core for the 2 f0
  ripple; the benches feed vdd through 0.1 Ohm. Supply pushing is +16 to +24 MHz/V at tt, so supply
  noise vn at offset fm adds (K vn)^2 / (2 fm^2) of phase noise: to stay 10 dB under -112.8 dBc/Hz
  at 1 MHz, keep it under about 40 nV/rtHz there (K = 24.4 MHz/V). The pn bench's estimate holds the
  supply quiet.
- **vtune.** The benches drive vtune through 2 kOhm (the loop filter's resistor); its thermal noise
  is in the phase-noise estimate. After a vtune step, most of the frequency change follows within
  tens of ns, and a small tail follows the varactor bias taps' filters (row above). Keep vtune at or
  below 1.55 V (the absolute rating; a charge pump that can reach higher while out of lock must be
  clamped): there the varactor gates see at most 1.895 V (ff_cold, make stress).
- **Enable and band.** Raise en only after vdd has settled: the one-shot runs from en's rising
  edge, so with en tied to vdd a slow supply ramp fails the 4 us start-up limit. From en rising,
  the one-shot fast start brings the bias up and boosts the varactor taps; 90 % of the swing comes
  0.75 to 1.02 us after en, and the frequency is within 1 MHz
  of its settled value 0.99 us after en at tt and 1.22 us at ss_cold (`make settle`, band 0,
  extracted core, the circuit of b2c33f6); when the one-shot ends (3.4 to 4.0 us after en) it steps
  by 0.11 MHz at most. A frequency search can count from about 1.5 us after en. A band change is within 1 MHz at once (band 1's
  first 20-period block after the change, make settle). en low stops everything but leakage.
- **Inductors.** Two 2.1 nH inductors of Q 8 or better at 1.8 GHz, supply ends joined (vt), each
  with 20 fF or less to the substrate per end; their series loss is in every figure here.
