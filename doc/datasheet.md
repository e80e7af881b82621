# wing-tune datasheet

Dual-band 1.8 GHz differential common-gate Colpitts LC VCO, SKY130 (sky130A), 1.62 to 1.98 V,
-40 to 105 C. Release figures from one clean-clone CI run (`.ci/run`) of commit d5b4529, unless a row
says otherwise.

**Sources.** Every figure names where it comes from:
- *extracted core*: the sign-off's benches (signoff/wing_tune.toml, kind models) on wt_core as drawn
  (layout/core.tcl in Magic, capacitance-only extraction, parallel fingers merged), with wt_bias,
  wt_buf and the inductor model wt_ind as schematics, the top cell's route estimates and the straps'
  0.151 Ohm per side. The sign-off's own table says "met on the schematic" for these rows, because
  three of the four leaf cells have no layout; the core in every run is the extraction.
- *schematic*: the circuit files alone (named where used).
- *model*: model/wing_tune.sv in Icarus, with the parameters its command bench fitted at that corner.
- *run*: `signoff run signoff/wing_tune.toml` in CI of commit d5b4529 (build/signoff/wing_tune/spec/,
  values.csv and each bench's logs), or a make target named in the row.

## Features

- Two bands selected by one pin: band 1 1.764 to 1.891 GHz, band 0 1.701 to 1.811 GHz at typical
  (47 MHz of overlap), each tuned 0.4 to 1.4 V.
- Flat, negative Kvco: -82 to -148 MHz/V at typical, largest over smallest 2.11 or less at every
  corner (three staggered varactor sections per half).
- Phase noise -112.6 dBc/Hz or better at 1 MHz offset at every corner (estimate from .noise and
  Leeson's model, with the FM of vtune, of the varactor bias taps and of the tails' current).
- 709 mV or more peak differential into the divider's input, halves within 0.22 degrees of antiphase.
- 13.0 mW at 1.8 V, 27 C; start-up 1.08 us or less from enable.
- Drawn core 0.088 mm2 (302.2 x 290.9 um), DRC and LVS clean; the inductors stay outside it.
- A real-number SystemVerilog model (frequency, amplitude, start-up), fitted per corner from the
  transistors, within 0.6 % of their frequency at every corner (limit 1 %).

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

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | the one supply; 9.9 pF of MIM decoupling inside the top cell |
| vss | supply | 0 V | ground and substrate |
| iref | input | 100 uA into the pin (90 to 110 uA) | bias reference; sets the tails (28 x 100 uA per half) |
| en | input | 1.8 V CMOS | 1 runs the VCO; 0 stops tails, ladder and buffers (leakage only) |
| band | input | 1.8 V CMOS | 1: upper band (bank out); 0: lower band (bank in) |
| vtune | input | 0.4 to 1.4 V | tuning voltage; Kvco negative (frequency falls as vtune rises) |
| outp, outn | output | level vdd - 0.1 V - Vgs, 0.64 to 1.08 V over the corners (row below) | source-follower outputs, about 0.6 mA each; to be AC-coupled |

## Absolute ratings

The IP uses the kit's 1.8 V devices (nfet_01v8, pfet_01v8) and MIM capacitors; the top of its supply
range is their rating, so there is no margin above it.

| parameter | rating | source |
|---|---|---|
| vdd | 1.98 V at most (the range's top); not characterised above | specification |
| device stress at vdd = 1.98 V | every gate-source, gate-drain and drain-source pair at most 1.89 V (the band switch, on, at ff_hot); M1 Vds 1.75 V, Vgd 1.34 V; varactor gate to vx 1.67 V; followers Vds 1.52 V | out bench, ff_cold and ff_hot, extracted core, run d5b4529 |
| M1, M2 drain to body | 2.54 V reverse (ff_cold), 2.48 V (ff_hot): the drains swing above vdd by design; a reverse-biased junction, recorded in doc/design-notes.md (Ratings at 1.98 V) | out bench, extracted core, run d5b4529 |
| vtune | 0.4 to 1.4 V characterised; gate-to-vx stress above was taken at 1.4 V | tune and out benches |
| en, band | vss to vdd | CMOS inputs of wt_bias |
| iref | 90 to 110 uA characterised (the tails scale with it) | out90 bench, tune, every bench at 100 uA |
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
SHEET_COMMIT=d5b4529` (doc/gen/table.tcl) from the run's values.csv:

Run: build/signoff/wing_tune, commit d5b4529 (spec/values.csv; limits: signoff/wing_tune.limits.toml, signoff/wing_tune.toml). Generated by doc/gen/table.tcl.

| Parameter | Row | Min | Typ | Max | Unit | Limit | Over | Source |
|---|---|---|---|---|---|---|---|---|
| whole circuit at typical: bands that settle to a steady oscillation of at least 400 mV peak differential at the divider load, between 1.6 and 2.0 GHz, after enable and after a band change | main_typical | 2 | 2 | 2 | bands | at least 2 | tt | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| the same whole-circuit run at every corner | main_corners | 2 | 2 | 2 | bands | at least 2 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| fall of the common-mode envelope at the drains over the 20 ns after a common-mode current kick into both drains, both bands at vtune 0.9 V: the common-mode loop is stable | cm_stable | 37.426 | 40.375 | 44.674 | dB | at least 20 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| from the enable edge to 90% of the final peak differential amplitude at the divider load | startup | 0.78692 | 0.869 | 1.078 | us | at most 4 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| lowest frequency of the two bands together | cover_low | 1.7013 | 1.7013 | 1.7013 | GHz | at most 1.72 | tt | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| highest frequency of the two bands together | cover_high | 1.8908 | 1.8908 | 1.8908 | GHz | at least 1.88 | tt | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| tuning span of band 0 over 0.4 to 1.4 V | range_band0 | 92.617 | 110.12 | 130.75 | MHz | at least 80 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| tuning span of band 1 over 0.4 to 1.4 V | range_band1 | 106.91 | 126.52 | 148.15 | MHz | at least 80 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| frequency span that both bands reach | overlap | 30.713 | 47.133 | 66.759 | MHz | at least 15 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| largest over smallest Kvco across 0.4 to 1.4 V in band 0 | kvco_flat_band0 | 1.4264 | 1.5667 | 2.1095 |  | at most 4 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| largest over smallest Kvco across 0.4 to 1.4 V in band 1 | kvco_flat_band1 | 1.4403 | 1.5514 | 2.0406 |  | at most 4 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| stretch: Kvco ratio in band 0 | kvco_flat_band0_stretch | 1.4264 | 1.5667 | 2.1095 |  | stretch: at most 2.5 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| stretch: Kvco ratio in band 1 | kvco_flat_band1_stretch | 1.4403 | 1.5514 | 2.0406 |  | stretch: at most 2.5 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| worst phase noise at 1 MHz offset over both bands and vtune 0.4, 0.9 and 1.4 V; estimate from .noise and Leeson's model | phase_noise | -113.28 | -113.26 | -112.64 | dBc/Hz | at most -108 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| stretch: phase noise at 1 MHz offset at typical | phase_noise_stretch | -113.26 | -113.26 | -113.26 | dBc/Hz | stretch: at most -115 | tt | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| smallest peak differential amplitude at the divider load over both bands | swing | 708.69 | 885.89 | 1030.3 | mV | at least 400 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| largest departure of the two halves from 180 degrees over both bands | antiphase | 0.097458 | 0.15263 | 0.2181 | deg | at most 5 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| swing under mismatch of the tail mirror and of the two halves | swing_mismatch | 846.35 | 882.43 (mean) | 920.86 | mV | at least 400 | 30 samples at tt | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| antiphase under mismatch of the tail mirror and of the two halves | antiphase_mismatch | 0.051677 | 0.1434 (mean) | 0.26904 | deg | at most 5 | 30 samples at tt | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| total power from the supply and the reference input, both bands, at 1.8 V and 27 C | power | 13.007 | 13.007 | 13.007 | mW | at most 14 | tt | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| total power under mismatch of the tail mirror | power_mismatch | 12.552 | 12.974 (mean) | 13.44 | mW | at most 14 | 30 samples at tt | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| largest error of the model's frequency against the transistors' over both bands and every vtune step of 0.1 V | model_agreement | 0.20671 | 0.34851 | 0.5993 | % | at most 1 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |
| smallest peak differential amplitude at the divider load over both bands and vtune 0.4, 0.9, 1.4 V, with iref 10 % low (90 uA) | swing_iref90 | 586.19 | 769.44 | 914.08 | mV | at least 400 | 5 corners | extracted wt_core, schematic wt_bias, wt_buf, wt_ind |

Further characteristics (not rows of the specification):

| parameter | min | typ | max | unit | conditions | source and run |
|---|---|---|---|---|---|---|
| band 0 frequency at vtune 0.4 / 1.4 V | 1.649 (1.4 V, ss_hot) | 1.811 / 1.701 | 1.892 (0.4 V, ff_cold) | GHz | | tune, extracted core, run d5b4529 |
| band 1 frequency at vtune 0.4 / 1.4 V | 1.711 (1.4 V, ss_hot) | 1.891 / 1.764 | 1.973 (0.4 V, ff_cold) | GHz | | tune, extracted core, run d5b4529 |
| Kvco (each 0.1 V step, both bands) | -180.6 (ff_cold, band 1, 0.9 to 1.0 V) | -81.8 to -147.9 | -67.3 (ff_hot, band 0, 1.3 to 1.4 V) | MHz/V | 0.4 to 1.4 V | tune, extracted core, run d5b4529 |
| supply pushing | +17.3 (band 0, 1.4 V) | | +29.6 (band 1, 0.4 V) | MHz/V | tt, vdd 1.7 and 1.9 V, vtune 0.4 / 0.9 / 1.4 V | `make pushing` (tune bench at tt), extracted core, commit 534a046 (the same circuit) |
| tuning path's slow tail after a 0.1 V vtune step | the frequency overshoots its settled change (-13.9 MHz at tt) by 3.2 % and creeps back with tau 2.55 us (tt); 5.5 % and 4.64 us (ff_cold, -16.8 MHz) | | | | 0.1 V step through 2 kOhm, frequency to 10 us | `make vtstep`, extracted core, the release's circuit (ip/ unchanged since commit 534a046), 51 min |
| power over the corners | 11.73 (ss_cold) | 13.01 | 14.21 (ff_cold) | mW | both bands; the specification holds power at tt only | out, extracted core, run d5b4529 |
| supply current | | 7.2 | | mA | tt, 1.8 V (power / vdd, iref's share included) | out, run d5b4529 |
| output level (mean of outp, outn while oscillating) | 0.636 (ss_cold) | 0.862 | 1.084 (ff_hot) | V | band 0 and 1, vtune 0.35 to 1.45 V, mean over the fit's drives | model bench (its drives at the steady amplitude, vcm_v of model.par), extracted core, run d5b4529 |
| band change to settled | | | 0.6 | us | band 0 to 1 at vtune 1.4 V; an upper bound: the main bench changes band at 1.5 us and finds band 1 steady (amplitude within 5 %, frequency within 0.2 % between its last two 10-period windows) by 2.1 us | main, run d5b4529 |

## Typical curves

All from run d5b4529 (extracted core), made by `make plots` (doc/gen/plots.tcl, gnuplot).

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

Agreement (run d5b4529, model bench; the model in Icarus against the transistors' tune staircase at
the same 22 points):

| corner | f_err_pct (limit 1 %) | amplitude error | t90 model / transistors | fitted law: c0, cb, dc (pF); v1, v2, v3 (V); w (V) | td, tau |
|---|---|---|---|---|---|
| tt | 0.349 % | 1.47 % | 0.810 / 0.870 us | 3.303, 0.297, 0.237; 0.576, 0.954, 1.331; 0.421 | 0.804 us, 2.49 ns |
| ss_hot | 0.383 % | 0.39 % | 0.887 / 1.009 us | 3.578, 0.321, 0.309; 0.609, 1.184, 1.931; 0.445 | 0.878 us, 3.94 ns |
| ss_cold | 0.207 % | 1.36 % | 1.031 / 1.078 us | 3.465, 0.344, 0.338; 0.715, 1.236, 1.950; 0.411 | 1.026 us, 2.15 ns |
| ff_cold | 0.323 % | 2.20 % | 0.760 / 0.787 us | 3.004, 0.269, 0.253; 0.821, 0.821, 1.155; 0.563 | 0.756 us, 1.84 ns |
| ff_hot | 0.599 % | 1.41 % | 0.729 / 0.798 us | 3.140, 0.253, 0.225; 0.514, 0.802, 1.109; 0.490 | 0.722 us, 3.02 ns |

What the model leaves out: phase noise, supply and iref dependence (pushing), the tuning path's slow
tail and the band change's transient, harmonics. Its frequency runs 0.06 to 0.60 % below the
transistors' at every point (the driven tank resonates slightly below the free-running one;
doc/design-notes.md, The model's command bench), its amplitude within 2.2 %, and its t90 3 to
12 % short of theirs.

## Layout

![wt_core as drawn](wt_core_layout.png)

The core, wt_core, drawn in Magic by layout/core.tcl from the kit's device generators (`make
layout`): M1 and M2 (200 fingers each) in common centroid, the C1 MIM array, the varactors and the
band bank, metal-5 trunks for dp and dn (0.093 Ohm per side). Area 87906 um2 (302.2 x 290.9 um,
signoff/core.toml, run d5b4529); DRC clean (KLayout's deck and Magic's rules), LVS match. The
inductors (2.1 nH, Q 8, lumped model) stay outside the core; the bias, buffer and top-cell routes
are not drawn in this release (their wire loads are estimates in ip/wing_tune.spice).

## Application notes

- **Divider coupling.** outp and outn sit at vdd - 0.1 V - Vgs (0.64 to 1.08 V over the corners):
  AC-couple them. The benches load them with the divider's input: a 1 pF MIM each side (22.2 um
  square) into gates biased at about 1.1 V from the divider's own replica through res_high_po; the
  swing is taken at those gates (0.94 of the tank's swing at tt). A DC-coupled divider would see the
  followers' spread of common mode.
- **iref.** 100 uA into the pin from a current source of 1 MOhm or more (the benches use 1 MOhm and
  1 pF beside an ideal source). Every tail carries 28 x iref: at 90 uA the swing falls to 586 mV
  worst (ss_hot, row swing_iref90), at 100 uA 709 mV. The reference's noise reaches the tails through
  their 1 MOhm gate filter.
- **Decoupling.** The top cell holds 9.9 pF of MIM from vdd to vss beside the core for the 2 f0
  ripple; the benches feed vdd through 0.1 Ohm. Supply pushing is +17 to +30 MHz/V at tt, so supply
  noise vn at offset fm adds (K vn)^2 / (2 fm^2) of phase noise: to stay 10 dB under -112.6 dBc/Hz
  at 1 MHz, keep it under about 35 nV/rtHz there (K = 30 MHz/V). The pn bench's estimate holds the
  supply quiet.
- **vtune.** The benches drive vtune through 2 kOhm (the loop filter's resistor); its thermal noise
  is in the phase-noise estimate. After a vtune step, most of the frequency change follows within
  tens of ns, and a small tail follows the varactor bias taps' filters (row above).
- **Enable and band.** From en rising, the one-shot fast start brings the bias up; 90 % of the swing
  comes 0.79 to 1.08 us after en. A band change is steady within 0.6 us (an upper bound from the
  main bench). en low stops everything but leakage.
- **Inductors.** Two 2.1 nH inductors of Q 8 or better at 1.8 GHz, supply ends joined (vt), each
  with 20 fF or less to the substrate per end; their series loss is in every figure here.
