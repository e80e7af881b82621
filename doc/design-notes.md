# wing-tune: design notes

What was designed, why, what failed and how it was fixed. Every figure names its run and its
source. Unless said otherwise the source is the schematic (ip/*.spice, kind models, no layout) and
the corner is tt (1.80 V, 27 C). "signoff sim BENCH" stands for
`signoff sim signoff/wing_tune.toml BENCH --corner tt`; "the full run" for
`signoff run signoff/wing_tune.toml` (build/signoff/wing_tune/, spec/table.md).

The sections from "Core" to "Design failures, causes and fixes" describe the first circuit (M1 at
L = 0.5 um, C1 8 units per half, C2 one MIM, the tails at 25x from an RC gate filter of 34 kOhm),
as it was run then, on its schematic. The sections after them record the repairs of its review
(L1 to L9), the drawn and extracted core (S1 to S5) and the core re-centred on its extraction: that
is the circuit as it stands, ip/*.spice, whose comments give each size and its reason. The
README's table gives the figures of the circuit as it stands, from its full run.

## Netlist conventions (ip/*.spice)

Each file opens with one line; sizes carry their reasons beside the devices. The device figures
they rest on, given once here:

- MOS junctions (xschem's sky130 rule), finger width wf = W/nf and 0.29 um of diffusion:
  ad = int((nf+1)/2) wf 0.29, as = int((nf+2)/2) wf 0.29, pd = 2 int((nf+1)/2) (wf + 0.29),
  ps = 2 int((nf+2)/2) (wf + 0.29).
- res_high_po: R = 325 (l + 0.247) / w Ohm plus a head of about 0.36 to 0.72 kOhm (w, l in um);
  res_generic_po 48.2 Ohm/sq.
- cap_mim_m3_1: 2 fF/um2 on (w + 0.15)(l + 0.15); the 15.6 um unit is 0.496 pF, and larger values
  are repeated units.
- Estimated wire loads of the routes outside the drawn core are in the top cell
  (ip/wing_tune.spice). The bias block's nets (gt, pg inside it; vg, vb1..vb3, vbank, vbuf, bandb
  to the core and buffer) and the buffer's isolated p-well junctions carry none yet
  (signoff/pending schematic:estimated_loads).

## Core (ip/wt_core.spice)

- **Gain devices M1, M2**: nfet_01v8 W = 1000 um, L = 0.5 um, 200 fingers of 5 um, 2.47 mA each.
  Device alone at 2.5 mA (.noise of the drain current, build/scratch/char2.sh, not committed): gm
  47 / 44 / 40 / 38 mS and flicker corner 13 / 10 / 6.3 / 5.0 MHz at L = 0.25 / 0.35 / 0.5 / 0.6 um
  (W = 1000 um; ngspice bins nfet_01v8 on total W, so one instance stays at or under 1000 um).
- **Feedback divider**: C1 = 8 MIM units of 0.496 pF (3.97 pF) drain to source; C2 = one MIM of
  0.61 pF source to source; the source node's own capacitance (Cgs, Csb, the tail's drain) brings
  C2' to about 4.6 pF and n to 0.464 (make noise-match, from the .ac).
- **Varactors**: 3 sections per half, nfet_01v8 W = 100 L = 0.5 (gate on vtune, source and drain
  tied), coupled by 0.99 pF MIM, biased through 9.6 kOhm res_high_po from vb1..vb3 (0.050, 0.396,
  0.739 V at tt from wt_bias). Small-signal series C of a section 0.10 to 0.37 pF, Q 14 in
  depletion and 60 in inversion (build/core/cv.sp, tt, not committed).
- **Band bank**: two 0.40 pF MIMs and an nfet switch W = 60 L = 0.15 across dp, dn, gate on bandb,
  terminals from vbank through 20 kOhm; a fixed 0.12 pF MIM across dp, dn.
- **Rcm**: res_generic_po 10 x 4.15 um, 20 Ohm, vdd to vt, nothing on vt (R1).

### Noise match (make noise-match, tt, band 0, vtune 0.9 V)

The whole circuit at its bias; C1 or C2 widened by extra MIMs across dp-sp, dn-sn (dC1) or sp-sn
(dC2); n measured from the .ac as |v(sp, sn)| / |v(dp, dn)| at the small-signal resonance; F =
total / resonator noise at f0 from .noise (meas/noisefig.tcl); Gnet = Re Y across the tank.

| point | extra C1 (pF) | extra C2 (pF) | f0 (GHz) | n | Gnet (mS) | F | 1 / (n (1 - n)) |
|---|---|---|---|---|---|---|---|
| 1 | 0 | 3.0 | 1.604 | 0.280 | -1.19 | 8.19 | 4.97 |
| 2 | 0 | 1.5 | 1.672 | 0.350 | -1.97 | 8.13 | 4.40 |
| 3 | 0 | 0.5 | 1.748 | 0.419 | -2.45 | 8.25 | 4.11 |
| 4 (the core as built) | 0 | 0 | 1.802 | 0.464 | -2.60 | 8.46 | 4.02 |
| 5 | 1.0 | 0 | 1.738 | 0.523 | -2.48 | 7.58 | 4.01 |
| 6 | 2.0 | 0 | 1.688 | 0.571 | -2.26 | 7.04 | 4.08 |
| 7 | 4.0 | 0 | 1.618 | 0.644 | -1.73 | 6.47 | 4.36 |

F is flat (8.1 to 8.5) from n = 0.28 to 0.46 while C2 alone moves, and falls only as C1 grows,
which also pulls f0 down by 65 to 185 MHz, out of the band plan. The core sits at n = 0.464
(point 4): the start-up factor 1 / (n (1 - n)) is at its least (4.0) and the small-signal
conductance at its most negative (-2.6 mS), with F on the flat part. What sets F is not M1 alone:
at f0, M1 and M2 give 44 % of the output noise, the two tails 44 % (each tail is its own device,
so its noise is differential; at f0 it splits between M1's source and C2'), the resonator 12 %
(point 4's dump summed by device with noisefig::totals). Lowering the tails' gm (longer L,
more Vdsat) needs the sources higher than 0.45 V: left for the corner work.

### Negative conductance in transient (make gneg, tt, band 0, vtune 0.9 V)

A sine source across dp, dn at the small-signal resonance 1.802 GHz; G = Re(I1 / V1) of tank and
core together (meas/gneg.tcl, fundamentals over the last 10 of 36 cycles):

| mode | peak drive (V) | G (mS) |
|---|---|---|
| differential | 0.010 | -2.60 |
| differential | 0.050 | -2.58 |
| differential | 0.100 | -2.52 |
| differential | 0.200 | -2.29 |
| differential | 0.400 | -1.42 |
| differential | 0.600 | -0.42 |
| differential | 0.800 | +0.38 |
| differential | 1.000 | +0.95 |
| common | 0.010 | +34.2 |
| common | 0.100 | +34.5 |
| common | 0.300 | +36.4 |

Negative at small drive (the loop starts), zero near 0.7 V peak differential, where the out and pn
runs find the steady amplitude at the tank (0.65 to 0.85 V). In common mode (dp, dn tied, driven
at the peak of the common-mode impedance, 1.15 GHz) G is +34 mS at every drive: the common-mode
loop is far from starting (R1). It stays damped without Rcm too: the planted slip of Rcm at 2 Ohm
left cm_stable at 40 to 49 dB at every corner, and a scratch variant with Rcm at 0.2 Ohm and vt
decoupled by 5 pF gave 45.5 dB at tt (signoff sim cm on a patched copy, build/fxA, not committed).
So R1's failing case does not arise in this core; the common mode's own resonance sits low
(1.15 GHz), where the inductors' Q is lower, but the cause was not isolated further. Rcm stays,
as the plan's margin.

### Drain capacitance by device (make drain-cap, tt, .ac at 1.8 GHz; R3)

| part | per half |
|---|---|
| M1 drain (junction and overlap, gate and source at AC ground) | 0.48 pF |
| buffer follower gate (Cgd + Cgs (1 - A), wt_buf's own .ac) | 0.011 pF |
| band bank off (band 1), switch junctions in series with the MIMs | 0.06 pF |
| wire estimate (top cell) and inductor end (wt_ind) | 0.04 pF |
| drain parasitic, band 1 | 0.59 pF (budget 0.8 pF) |
| band bank on (band 0) | 0.47 pF |
| fixed MIM across dp, dn | 0.24 pF |
| feedback series C1 C2' / (C1 + C2') | about 2.1 pF |
| varactors, three sections | 0.3 to 1.1 pF small-signal |

### Flicker corner (R5)

pn takes it from the .noise of the whole circuit at its bias: the 1/f part over the channel thermal
part of M1 and M2's own contributions at 1 MHz, times 1 MHz. At tt: 11.6 MHz with M1 at
L = 0.25 um (phase noise -107.3 dBc/Hz, a miss), 6.3 MHz at L = 0.5 um (-109.1 dBc/Hz). The corner
is the device's own; the oscillator's 1/f^3 corner is lower, so the estimate errs on the safe side.

## Bias (ip/wt_bias.spice)

The bias block's own bench is benches/bias.spice (en and band stepped, the core's load stood in by
an M1 replica on vg and sp; prints vsrc_v, itail_ma, vg_v, vb1..3_v, vbank, bandb, vbuf, the supply
current with en high and low, the tail gate's time constant and the taps' noise). It is not in the
sign-off configuration (no row judges it); it ran standalone, wrapped with the kit's models, at tt
and the four process, supply and temperature corners with nominal res and cap, and with tt devices
at res and cap high (hh) and low (ll) (build/bias/run_CORNER.sp, not committed). Figures below are
from those runs, with M1's replica at L = 0.25 um (before M1 moved to 0.5 um; vg is now about
0.05 V lower, the source level unchanged by construction).

| part | devices | reason |
|---|---|---|
| reference | nfet W=20 L=0.8 nf=4 on iref, 3 kOhm between gate and drain | drain near 0.46 V, the tails' Vds, so the 25x ratio has no channel-length error (without it 2.40 mA, -4 %) |
| tails | nfet W=500 L=0.8 nf=100 per half (25 units) | Vdsat 0.13 to 0.20 V; at 0.30 V (the trough) each keeps 97.5 to 98 % of its current at every corner |
| tail gate filter | 34 kOhm res_high_po, 2 pF MIM plus the tails' 4.4 pF of gate | tau 0.17 us at tt, 0.21 us at res and cap high (R10: at most 0.25 us) |
| pfet mirror | unit leg pfet W=160 L=1 nf=32 with 2 kOhm degeneration, master a quarter unit on the tail gate | low Vdsat for ss_cold headroom; the degeneration cuts the legs' noise |
| vg replica | 4 legs (100 uA) into M1/25 (W=40 L=0.5 nf=8) over 4.5 kOhm | the replica's source at 0.45 V, so the core's sources sit there and follow M1's Vgs |
| taps | one 12.5 uA half leg per tap into one res_high_po (4, 32, 60 kOhm; 72 kOhm for the 0.9 V tap) | each tap set by one resistor |
| tap filters | 1 MOhm res_high_po + 5.1 pF MIM per tap, tap legs on their own 1 MOhm + 3.4 pF gate line | 31 kHz corner: 4 to 5 nV/rtHz per tap at 1 MHz (C1) |
| fast start | a one-shot after en shorts the five 1 MOhm filters for about 3.3 us | taps within 2 % 1.3 to 2.3 us after en instead of 20 us |
| vbank | transmission gate from the 0.9 V tap, nfet to vss | 0 V in band 0, 0.88 V in band 1 (R6) |
| band inverter, enable | CMOS from vdd; nfet pull-downs on the tail gate, vg, vbuf; pfet pull-ups on the mirror gates | bandb = NOT band; en = 0 leaves 1.4 nA at tt |

| figure (bias bench, standalone) | tt | ss_hot | ss_cold | ff_cold | ff_hot | tt, hh | tt, ll |
|---|---|---|---|---|---|---|---|
| source level on sp (V) | 0.445 | 0.459 | 0.396 | 0.441 | 0.501 | 0.506 | 0.381 |
| tail current, each (mA) | 2.474 | 2.489 | 2.451 | 2.462 | 2.504 | 2.504 | 2.441 |
| vb1 / vb2 / vb3 (V) | .050/.396/.739 | .051/.407/.758 | .045/.354/.661 | .049/.392/.731 | .049/.395/.737 | .057/.452/.843 | .042/.337/.629 |
| vbank band 1 (V) | 0.884 | 0.906 | 0.791 | 0.874 | 0.878 | 1.007 | 0.753 |
| block supply current, en = 1 / en = 0 (uA) | 270 / 0.001 | 271 / 0.007 | 252 / 0.0001 | 271 / 0.003 | 282 / 3.0 | 271 / 0.002 | 269 / 0.001 |
| tail gate time constant (us) | 0.172 | 0.190 | 0.143 | 0.151 | 0.202 | 0.206 | 0.140 |
| vb3 noise at 1 MHz (nV/rtHz) | 4.8 | 5.4 | 4.3 | 4.3 | 5.3 | 4.5 | 5.4 |

Failures met in the bias block, causes and fixes: tails 4 % low (the reference's Vds 0.76 V against
the tails' 0.45 V; 3 kOhm gate-drain offset added); the pfet mirror 7 % low at ss_cold (the master's
Vds under a pfet leg dropping 1.38 V; wider legs and half the degeneration, still 23.1 against
25 uA: open); a single 5 um finger 3.6 % weak against a quarter of the 4-finger unit (W = 5.1,
trimmed at tt); vb3 8.5 nV/rtHz at 1 MHz from the master's and reference's flicker through the
shared gate line (the tap legs on their own filtered line: 4.8); taps taking over 20 us to settle
(the one-shot).

Open in the bias block: every mirrored current runs about 7 % low at ss_cold (a cascode on the
master would flatten it); at 1.98 V every logic device, every off switch and, with en = 0, every
pfet leg holds the whole supply, above the 1.95 V that the plan gives as the devices' limit: CMOS
from a 1.98 V supply cannot keep under it (a question for the specification's owner, listed in
signoff/pending as a project item); en and band are 1.8 V inputs and at 1.98 V, ff_hot their
inverters leak about 2.5 uA.

## Buffer, inductor model, divider load (ip/wt_buf.spice, ip/wt_ind.spice, benches/divider_load.spice)

Sizes and reasons are beside the devices in the files. The buffer's own check ran standalone
(build/buf/bench_CORNER.sp, not committed): dp and dn driven by antiphase 1.8 GHz sines of 0.37 V
peak through 50 Ohm each, vbuf from a W=5 L=0.5 diode fed 100 uA, outputs into divider_load and the
top cell's 30 fF; .op, .ac at 1.8 GHz, 12 ns transient.

| corner | output DC (V) | sink (mA) | gain dp to gp | antiphase error (deg) | load on dp (fF) | buffer current (mA) |
|---|---|---|---|---|---|---|
| tt | 0.862 | 0.730 | 0.942 | 0.07 | 11.0 | 1.46 |
| ss_hot | 0.656 | 0.707 | 0.935 | 0.07 | 10.9 | 1.40 |
| ss_cold | 0.636 | 0.727 | 0.948 | 0.07 | 10.4 | 1.44 |
| ff_cold | 1.048 | 0.748 | 0.937 | 0.07 | 11.5 | 1.49 |
| ff_hot | 1.103 | 0.734 | 0.932 | 0.07 | 11.6 | 1.47 |

Failures, causes and fixes: followers W = 24 um left the output trough 10 mV under the sink's
saturation voltage at ss_hot (Vgs 0.91 V): W = 36 um; at L = 0.15 um the gain stopped near 0.91 for
any width (DIBL): L = 0.18 um; the divider's gate bias at 1.0 V left its tail 0.2 V: its replica
gives 1.1 V. The output common mode is 0.64 to 1.10 V, lower than the plan's 0.7 to 1.45 V (the
followers' Vgs is 0.78 to 0.88 V); the divider AC-couples, so nothing fails, and the pin table
carries the measured range. Not modelled: the isolated p-well's junction to the deep n-well
(output to vdd), MIM bottom plates, gate resistance: they come with a drawn buffer.

wt_ind: 2.1 nH with 2.97 Ohm in series (Q 7.95 at 1.8 GHz with its end capacitance, .ac), 20 fF to
vss at each end; its resistor's .noise is sqrt(4kTR).

## Corners (the full run of the first circuit)

From the full run (`signoff run signoff/wing_tune.toml`, the last CI run on a clean clone, 1498 s; schematic;
build/signoff/wing_tune/spec/*/CORNER/post.log). SIGNOFF OPEN: every transistor row met.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| main: bands_ok | 2 | 2 | 2 | 2 | 2 |
| main: t90 (us) | 1.03 | 1.09 | 1.23 | 0.94 | 0.84 |
| main: band 0 / band 1 at vtune 1.4 V (GHz) | 1.688 / 1.776 | 1.608 / 1.699 | 1.625 / 1.717 | 1.773 / 1.858 | 1.755 / 1.837 |
| main: band 0 / band 1 swing at the divider (mV) | 624 / 644 | 515 / 535 | 674 / 587 | 700 / 740 | 655 / 719 |
| cm: damping (dB) | 40.5 | 40.9 | 40.9 | 31.1 | 34.6 |
| tune: f_min / f_max (GHz) | 1.705 / 1.937 | 1.638 / 1.836 | 1.645 / 1.865 | 1.783 / 2.057 | 1.764 / 2.010 |
| tune: range band 0 / band 1 (MHz) | 124.6 / 149.3 | 97.6 / 117.5 | 111.3 / 135.3 | 158.6 / 187.9 | 140.5 / 165.6 |
| tune: overlap (MHz) | 41.6 | 17.4 | 26.8 | 72.9 | 60.3 |
| tune: Kvco ratio band 0 / band 1 | 1.68 / 1.65 | 1.42 / 1.45 | 1.88 / 1.84 | 1.88 / 1.81 | 1.80 / 1.80 |
| pn: worst L(1 MHz) (dBc/Hz) | -109.6 | -109.7 | -108.9 | -108.6 | -109.7 |
| out: swing (mV) / antiphase (deg) | 604 / 0.07 | 474 / 0.14 | 544 / 0.20 | 721 / 0.04 | 670 / 0.04 |
| out: power (mW) | 12.66 | 11.27 | 11.28 | 14.14 | 14.03 |

Power is a row at tt only (1.8 V, 27 C); at 1.98 V it is 14.0 to 14.1 mW, as the supply scales it.
The cover rows are at tt only; at ss the bands sit about 65 MHz lower (MIM capacitance high), at
ff about 80 MHz higher. Mismatch (30 samples at tt): swing 590 to 620 mV, antiphase 0.05 to
0.14 deg, power 12.43 to 12.99 mW. The worst phase-noise case at every corner is band 1 at vtune
0.9 V, where Kvco peaks: at ff_cold Leeson -109.9 (Q 9.1, Ps 0.89 mW, F 10.6, flicker corner
10.3 MHz at -40 C), FM of vtune -121.2, FM of the vb nodes -115.6, total -108.6 dBc/Hz; the margin
there is 0.6 dB. The main bench's band-0 figure is taken 1.5 us after enable, when the ladder taps
are within a few per cent (bias bench: within 2 % after 1.3 to 2.3 us), so its band-0 frequency
sits about 15 MHz under tune's at the same vtune; both bands pass the steady test (5 % in
amplitude and 0.2 % in frequency over 10 + 10 periods).

Not run yet: the crossings (slow and cold at high supply; fast and hot at low supply; passives
against transistors), listed in signoff/pending.

## Device stress (R6, first circuit)

Largest over the six out runs (steady window 40 to 55 ns), full run, schematic:

| corner | M1 Vgs | M1 Vgd | M1 Vds | switch Vgs | switch Vgd |
|---|---|---|---|---|---|
| tt | 0.88 | 0.83 | 1.29 | 1.82 | 1.82 |
| ss_hot | 0.88 | 0.49 | 1.01 | 1.64 | 1.64 |
| ss_cold | 0.93 | 0.52 | 1.06 | 1.64 | 1.64 |
| ff_cold | 0.88 | 1.16 | 1.55 | 2.00 | 2.00 |
| ff_hot | 0.83 | 1.16 | 1.52 | 2.00 | 2.00 |

M1 stays well inside 1.95 V. The band switch's largest figure is in band 0, when it is on: its gate
at vdd (1.98 V at ff) and its terminals at vbank = 0 V swinging a few tens of mV below ground. Off
(band 1), with its terminals at 0.88 V, it is far from that. 2.00 V is above the 1.95 V that the
plan gives for the 1.8 V devices; any gate driven from a 1.98 V supply reaches it, so this stands
open beside the bias block's logic (signoff/pending, ratings_1v98).

## Design failures, causes and fixes

1. **Bands 23 MHz apart instead of overlapping** (signoff sim tune, first cut): the bank's two
   0.66 pF MIMs stepped the frequency by 164 MHz against about 110 MHz planned; band 0 spanned 1.698
   to 1.807 GHz and band 1 1.830 to 1.971 GHz. Fix: MIMs of 0.44 pF and a fixed 0.1 pF MIM across
   dp, dn for the capacitance taken out of band 0; overlap 33.6 MHz at tt.
2. **Overlap 10.2 MHz at ss_hot** (first full run): the ranges shrink at ss_hot (band 0 98.7 MHz)
   while the band step stays near 110 MHz. Fix: bank MIMs of 0.40 pF, fixed MIM 0.12 pF; overlap
   18.3 MHz at ss_hot and 42.1 MHz at tt (signoff sim tune at each), f_min 1.705 GHz at tt (17.4 and 41.6 MHz in the last full run, after item 10).
3. **Phase noise -107.3 dBc/Hz at tt** (signoff sim pn, M1 at L = 0.25 um): the Leeson term alone was
   -107.8 dBc/Hz with an 11.6 MHz flicker corner of the gain devices and F of 8 to 10. Fix: M1 at
   L = 0.5 um (corner 6.3 MHz), C2 cut from 1.25 to 0.61 pF for M1's larger Cgs; -109.1 dBc/Hz.
4. **main stopped with "timestep too small" at the band edge** (signoff sim main): the band PWL's
   corner at 1.5001 us fell a rounding error away from a breakpoint of the seed's trrandom source,
   whose values change every 100 ps. Fix: the en and band edges moved off the 100 ps grid (10.05 ns,
   1.50005 us).
5. **pn's .noise found no data** (signoff sim pn): a .save line restricts what ngspice keeps, and
   .noise then saves nothing. Fix: the transients keep their .save list, `save all` before the
   noise runs, `delete all` and the list again before the next transient.
6. **The noise-match sweep at first held the feedback ratio to the budget's 1.3 pF of source
   capacitance**: measured from the .ac, the source node carries 2.8 pF with M1 at L = 0.25 um
   (3.4 pF at L = 0.5 um), so the first cut ran at n = 0.34, not 0.40. Fix: C1 and C2 set from the
   measured n.
7. **Stress figures read the start of each run** (signoff sim out): the largest |Vgd| of M1 (2.3 V)
   came from the first 0.4 ns after .ic released the tank. Fix: the stress measures cover the
   steady window, 40 to 55 ns.
8. **The planted Rcm slip is not caught** (full run, faults): with Rcm at 2 Ohm cm_stable stays at
   39.6 to 50.5 dB over the corners. Cause: this core's common-mode loop does not start even without
   Rcm (see the gneg section). Not a circuit failure: the fault stays in signoff/wing_tune.toml as a
   listed miss (signoff/pending), and a second planted slip, the tails drawn with twice the fingers
   (tests/faults/tail_ratio.patch, 23 mW), is caught by the power row.
9. **The vb FM term at first counted every varactor bias node's noise as if common to both halves**
   (pn at ff_cold -108.2 dBc/Hz): the bias resistor of each half is its own. Fix in meas/pn.tcl: the
   tap's noise (common) counts fully, each half's own at 1/sqrt(2), still bounded by abs Kvco; the
   bench adds .noise of the taps vb1..vb3 (pn at ff_cold -108.6 dBc/Hz).
10. **The divider's gates drifted through the measuring window** (review of out_b0_v14.dat at
    ss_hot, first full runs): the tank's .ic (0.3 V each way) was held while the operating point
    charged the divider's 1 pF coupling caps, so after release the gates carried a differential
    step of -0.56 V decaying with their 21 ns RC, still -0.1 V at 40 ns. It inflated out's swing
    (493 against 474 mV at ss_hot) and biased tune's first Kvco step (ratio 1.29 against 1.42 at
    ss_hot). Fix: .ic on the gates with the same swing about the divider's bias; the offset in the
    window is now under 1 mV (signoff sim out and tune at ss_hot). pn and cm read the tank and
    main starts from rest: unaffected.

## Benches: tuning memory, crossings, tail FM

The benches of the review's L3, L6, L8 and L9. Runs are `signoff sim` (schematic, kind models,
`--samples 0`) unless said otherwise; standalone runs (`make vtstep`, `make crossings`) go through
`signoff sim` on benches/standalone.toml, a configuration outside signoff/ with the same model
header, so nothing there is judged.

### gneg: the core's start-up bench at every corner (benches/gneg.spice, meas/gneg.tcl)

**Failure: the bench stopped at the slow corners.** The common-mode drive frequency was found by
`meas ac fcmv when dz=0 fall=1` (dZ/df = 0 over 1 to 7 GHz). The common-mode impedance is nearly
flat (Rcm damps it: 47 to 53 Ohm from 0.5 to 1.3 GHz at tt) and at ss its peak lies under 1 GHz
(0.71 GHz at ss_hot), so the search found no zero, `alterparam fcm=` received nothing and ngspice
voided the run. Fix: the common-mode drive sits at the largest common-mode impedance over 0.2 to
7 GHz, ends included (`zc ge vecmax(zc)` as a mask over the .ac frequencies: a maximum always
exists). The differential search stays a measure, the rising zero of Im Y across dp, dn, over a
sweep widened to 0.8 to 3.2 GHz (the tank spans 1.70 to 1.92 GHz over the corners at band 0,
0.9 V): below the tank's resonance Y is inductive and above it capacitive, so the crossing exists
whenever the tank does; with no tank it fails and voids the run, which is the right verdict. Each
run now lasts 36 drive periods with a maximum step of 1/222 period, so a low common-mode frequency
gets whole cycles.

The figure of the core's row is `g_start_ms` = -Re(I1 / V1) at 10 mV peak differential, in mS,
positive when the loop starts (meas/gneg.tcl checks that the smallest differential drive is 9 to
11 mV peak, else prints no figure). The sign-off's run (`.param gfull=0`) drives 10 mV
differential and 10 mV common mode only: 4.5 s of simulation a corner. `make gneg` sets gfull = 1
for the full sweep (8 differential and 5 common-mode levels, 34 s at tt).

Run: `signoff sim CFG gneg --corner C --samples 0` with CFG a scratch copy of
signoff/wing_tune.toml with the gneg bench added (build/, not committed); schematic, kind models.

| corner | f0 (GHz) | g_start_ms (mS) | common-mode drive (GHz) | common-mode G at 10 mV (mS) |
|---|---|---|---|---|
| tt | 1.804 | 2.56 | 1.150 | +34.2 |
| ss_hot | 1.707 | 1.68 | 0.710 | +31.5 |
| ss_cold | 1.755 | 2.93 | 0.975 | +32.6 |
| ff_cold | 1.915 | 3.38 | 1.695 | +31.9 |
| ff_hot | 1.848 | 2.22 | 1.350 | +34.9 |

The core's row (core_start, at least 1.0 mS) holds on the schematic at every corner; the least
margin is at ss_hot (1.68 mS). The drawn core's figure comes from signoff/core.toml on the
extracted core. `make gneg` at tt (standalone, kit's combined models) repeats the earlier table:
-2.60, -2.58, -2.52, -2.29, -1.42, -0.42, +0.38, +0.95 mS at 0.01 to 1 V differential, +34.3 to
+36.4 mS in common mode (1.145 GHz), f0 1.802 GHz.

### The tails' FM term in the pn estimate (L9; benches/pn.spice, meas/pn.tcl)

The tail current sets the swing, and the swing moves the frequency (the varactors' and the
junctions' large-signal C), so the tails' noise current at 1 MHz is FM. Per case (band, vtune) the
pn bench now adds:

- a third 45 ns transient with a test sink of 5 % of the tail current beside each tail (sp and sn
  to ground, 0 A in every other run): f1, and xmtp's average drain current. Only the tails move;
  stepping iref instead (the first try) also moves vg, vbuf and the vb taps, whose own effect on f
  would have been charged to the tails. The tail current I (one tail, both moving together) is read
  from the runs (xmtp's current plus the sink), df/dI = (f1 - f0) / (I1 - I0).
- the tail's noise current at 1 MHz: the gate line's noise, .noise of v(gt), times the
  transconductance from gt to the tail current (a two-point .dc of a 10 nA test sink on gt: the
  change of xmtp's current over the change of v(gt); for a degenerated tail that is gm / (1 + gm R),
  not the device's gm), common to both tails; and the tail's own noise (the contribution of its
  device xmtp and of its source resistor xrtp, if any, to v(sp) from a .noise dump, over |Z| at sp
  from .ac with 1 A into sp). One tail's own noise moves f half as much as both tails together:
  i_tail = sqrt(i_com^2 + i_own^2 / 2).
- the term leeson::fm(1 MHz, |df/dI|, i_tail), printed as `FM tail` in the pn log beside the others
  and added to the total as the vb term is. Known-answer tests in tests/pn.test (-48 MHz/mA x
  50 pA/rtHz = -115.41 dBc/Hz; the own part at 1/sqrt(2); the sink counted; the source resistor
  counted and the other tail's generators not; failures).

Run: signoff sim pn at tt and ff_cold, schematic of the first circuit (main at e22a100), bench at
daeb886:

| corner | df/dI (MHz/mA) | gm from gt (mS) | i_com (pA/rtHz) | i_own (pA/rtHz) | FM tail (dBc/Hz) | Leeson (dBc/Hz) | l1m_dbc_hz |
|---|---|---|---|---|---|---|---|
| tt | +16.6 to +24.9 | 26.9 | 496 | 71 | -104.7 to -101.2 | -110.4 to -110.7 | -100.64 (b1, 0.9 V) |
| ff_cold | +28.6 to +34.1 | 31.5 | 550 | 76 | -99.0 to -97.5 | -109.8 to -110.2 | -97.25 (b1, 1.4 V) |

(The first version of the term, with xmtp's gm at the operating point, 25.8 mS at tt, gave -100.96
at tt and -97.60 at ff_cold.)

**Failure found: the tails' gate line is loud at 1 MHz.** With the term added, phase_noise misses
by 7 dB (tt) to 11 dB (ff_cold); the tail term is 9 to 12 dB above the Leeson term. The gate line gt
carries 18.4 nV/rtHz at 1 MHz (tt; .noise of v(gt) by generator, a scratch deck in /tmp): the 34 kOhm
gate filter resistor xrt 68 % (its 23.7 nV/rtHz is cut only to 0.59 of itself at 1 MHz, the filter's
corner being 0.73 MHz), the reference device xmref 23 % (mostly flicker), the mirror master xmmc 8 %.
The tails' transconductance (26.9 mS) turns that into 496 pA/rtHz, common to both halves, against
71 pA/rtHz of the tail's own noise. Cause: the gate filter's time constant is bounded by R10 (0.25 us at most)
and its R was chosen large with a small C, so its thermal noise passes at 1 MHz. What would cure it
(circuit, not bench): the same time constant with R ten times smaller and C ten times larger
(noise density past the corner falls as sqrt(4kT/R) / (2 pi f C)), or a lower gm/Id in the tails
(source degeneration in res_high_po), or both. The gate noise also reaches vg through xmmc and the
pfet mirror (v(sp) at 1 MHz is mostly that path, not the tails): that path is in no term of the
estimate. Listed in signoff/pending (phase_noise) with these figures until the circuit is mended.

The mended circuit (branch circuit at 14262c8: the gate line filtered by 1 MOhm and MOS capacitors
with a fast-start bypass, tails degenerated by 46 Ohm), run with this bench (daeb886) in a scratch
copy (signoff sim pn at ff_cold, schematic): gate line 0.68 nV/rtHz at 1 MHz, transconductance from
gt 13.2 mS, i_com 9.0 pA/rtHz, i_own 33.5 pA/rtHz (device and source resistor), df/dI +44 to
+56 MHz/mA, FM tail -122.0 to -119.9 dBc/Hz, l1m_dbc_hz -110.89 (b1, 0.9 V): the term is 7 to 9 dB
below the Leeson term there, and phase_noise is met at ff_cold.

### Swing with iref 10 % low: the out90 bench and the swing_iref90 row (L9)

benches/out90.spice is the out deck with a second source beside the fixture's, taking 10 uA from its
node: 90 uA into the pin (89.25 uA read in the run: the fixture's 1 MOhm takes 0.75 uA, as at
100 uA) through the same 1 MOhm and 1 pF. meas/out.tcl measures it unchanged. The row swing_iref90
(out90.amp_diff_mv at least 400 mV, every corner) is a row of the project's own configuration,
signoff/wing_tune.toml (`signoff validate` accepts it; the lock is not touched).

Run: signoff sim out90 at each corner, schematic of the first circuit:

| corner | amp_diff_mv | phase_err_deg | power_mw |
|---|---|---|---|
| tt | 522.9 | 0.07 | 11.28 |
| ss_hot | 391.4 | 0.13 | 10.06 |
| ss_cold | 472.6 | 0.20 | 10.06 |
| ff_cold | 637.0 | 0.04 | 12.60 |
| ff_hot | 578.6 | 0.04 | 12.50 |

The row misses at ss_hot only (391.4 mV, 8.6 mV short; in pending with its figure). The review's
382 mV came from a power-up at band 0, 1.4 V; out90 starts near steady state and reads the last 20
cycles of each of its six runs, so the figures differ a little. The circuit is mended by its own
work; the row stays as it is. The mended circuit (branch circuit at 14262c8, 27x tails: 2.43 mA at
90 uA), run with out90 in a scratch copy: 455.7 mV at ss_hot (signoff sim out90, schematic), the
row met there; its pending row (signoff/pending) goes once the merged circuit's run at every
corner meets it.

### Tuning memory: the vtstep bench (L8; benches/vtstep.spice, meas/vtstep.tcl, make vtstep)

The whole circuit at its bias in band 1 (where |Kvco| peaks), vtune 0.85 V, started near steady
state; at 1 us vtune steps by +0.1 V with a 1 ns edge through the fixture's 2 kOhm (the loop
filter's source impedance); run to 11.05 us. A second run without the step is the reference: the
oscillation's own start from .ic moves the slow bias nodes too (vb1 drifts from 0.139 to 0.078 V
over the 11 us at tt in both runs), and the difference leaves the step's response alone. The
frequency is read over windows of 50 cycles every 50 ns; meas/vtstep.tcl fits
Df(t) = Df_end + A exp(-(t - t_step) / tau) from 0.3 us after the step (after the vtune pin's own
RC) and prints step_df_mhz (Df_end), tail_frac = -A / Df_end (positive: the frequency keeps moving
the way the step took it; negative: it overshoots and creeps back) and tail_tau_us. Two runs of
11 us at a 5 ps step with KLU: about 20 minutes each, both corners at once (`make vtstep`, not in
CI). Known-answer tests in tests/vtstep.test (a tail of either sign, twice the size, twice the time
constant, none; missing, garbled, failed-measure and short inputs).

Run: the commands of make vtstep, `signoff sim benches/standalone.toml vtstep --corner C --samples 0
--out build/vtstep/C` for tt and ff_cold at once (schematic of the first circuit, main at e22a100;
bench at ae9e0c5):

| corner | step_df_mhz | tail_frac | tail_tau_us | tail A (MHz) | fit residual (kHz rms) |
|---|---|---|---|---|---|
| tt | -14.63 | -0.076 | 7.09 | -1.12 | 1.6 |
| ff_cold | -18.83 | -0.113 | 4.09 | -2.13 | 6.7 |

The frequency falls 15.8 MHz (tt; 21.0 MHz at ff_cold) within 60 ns of the step, then creeps back by
1.1 MHz (2.1 MHz) with a time constant of 7 us (4 us): the step's final change is 7.6 % (11.3 %)
smaller than its first. Cause, from the window averages (step run minus reference, tt): the
varactor gates' step pushes charge through the sections' bias resistors into the vb taps, which
jump by +7.9 (vb1), +4.3 (vb2) and +1.8 mV (vb3) within 60 ns, and the middle section's node vx by
+4.4 mV; the taps then settle through their filters (1 MOhm, 5.1 pF, 5 us) not to their old levels
but to new ones (at 9.9 us vb1 +4.4, vb2 +2.7, vb3 -2.6 mV), since the oscillation's own
rectified charge into the taps changes with vtune. In a PLL this is a pole-zero doublet near
1 / (2 pi 7 us) = 22 kHz of about 8 % of the loop's step: a slow settling tail.

Before and after the circuit's cure (the varactor tap filters at 250 kOhm into 10 to 22 pF of MOS
capacitance instead of 1 MOhm into 5.1 pF of MIM: four times the charge on each tap), the same
bench (ae9e0c5, unchanged since) at tt and ff_cold; after: branch circuit at 14262c8 run
in a scratch copy with this branch's vtstep files (signoff sim on benches/standalone.toml, both
corners at once, schematic):

| corner | circuit | step_df_mhz | tail A (MHz) | tail_frac | tail_tau_us | fit residual (kHz rms) |
|---|---|---|---|---|---|---|
| tt | first (main e22a100) | -14.63 | -1.12 | -0.076 | 7.09 | 1.6 |
| tt | mended (circuit 14262c8) | -16.81 | -0.34 | -0.020 | 1.56 | 6.5 |
| ff_cold | first (main e22a100) | -18.83 | -2.13 | -0.113 | 4.09 | 6.7 |
| ff_cold | mended (circuit 14262c8) | -22.01 | -0.67 | -0.030 | 3.89 | 2.9 |

The tail is 3.8 times smaller at both corners (2.0 % and 3.0 % of the step). The taps' jump at the
step falls with the larger capacitance (tt, 60 ns after the step: vb1 +4.4, vb2 +1.6, vb3 +0.6 mV,
vx +1.7 mV, against +7.9, +4.3, +1.8 and +4.4 mV). At tt the mended tail is no longer one clean
exponential (residual 6.5 kHz rms on a 0.34 MHz tail: Df creeps back 0.29 MHz by 5 us and then
stands), so its 1.6 us is the fit's compromise between a faster and a slower part; the size is the
figure to read.

### Crossings (L6): make crossings

The specification's ranges (1.62 to 1.98 V, -40 to 105 C) allow corners that the lock's five do not
hold: slow transistors cold at the high supply, fast transistors hot at the low supply, and the
resistors and capacitors at the opposite end from the transistors. `make crossings` runs each
block's shortest bench once at each: bias (wt_bias alone), gneg (the core's conductance), out (the
buffer into the divider: swing, antiphase, power, stress), tune (varactor ranges and band
overlap) and main (the whole circuit from cold), through `signoff sim` on benches/standalone.toml
(its corners x_*: the kit's lib sections as the sign-off writes them), three runs at a time, not in
CI. Each run's folder and log are under build/crossings/; the target prints every figure and fails
if any run failed.

| crossing | process | vdd (V) | temp (C) | res, cap |
|---|---|---|---|---|
| x_ss_cold_hv | ss | 1.98 | -40 | typical |
| x_ff_hot_lv | ff | 1.62 | 105 | typical |
| x_ss_rclow | ss | 1.62 | 105 | low |
| x_ff_rchigh | ff | 1.98 | -40 | high |

Run: make crossings (schematic of the first circuit, main at e22a100; tune run alone afterwards with
the same command per corner):

| figure (row, limit) | x_ss_cold_hv | x_ff_hot_lv | x_ss_rclow | x_ff_rchigh |
|---|---|---|---|---|
| main.bands_ok (main_corners, >= 2) | 2 | 2 | 2 | 2 |
| main.t90_us (startup, <= 4) | 1.08 | 0.97 | 0.86 | 1.20 |
| main f_b0 / f_b1 (GHz) | 1.689 / 1.774 | 1.691 / 1.780 | 1.721 / 1.796 | 1.661 / 1.763 |
| gneg.g_start_ms (core_start, >= 1.0) | 3.07 | 2.08 | 1.86 | 3.31 |
| gneg common-mode G at 10 mV (mS, > 0) | +34.0 | +34.0 | +36.8 | +31.5 |
| out.amp_diff_mv (swing, >= 400) | 612.9 | 582.1 | 591.8 | 601.6 |
| out.phase_err_deg (antiphase, <= 5) | 0.07 | 0.09 | 0.04 | 0.21 |
| out.power_mw (power row at tt only) | 14.00 | 11.36 | 11.10 | 14.31 |
| out band switch max abs Vgs, Vgd (V; 1.95 planned) | 2.00 | 1.64 | 1.64 | 2.00 |
| out M1 max Vds (V) | 1.48 | 1.08 | 1.20 | 1.36 |
| tune.b0_range_mhz / b1_range_mhz (range rows, >= 80) | 128.2 / 153.2 | 125.3 / 149.9 | 122.5 / 142.1 | 120.2 / 148.5 |
| tune.overlap_mhz (overlap, >= 15) | 45.3 | 43.1 | 49.9 | 25.2 |
| tune.b0 / b1 kvco_ratio (kvco_flat rows, <= 4) | 2.13 / 2.06 | 1.51 / 1.54 | 1.68 / 1.69 | 1.83 / 1.79 |
| tune f_min / f_max (GHz; cover rows at tt only) | 1.702 / 1.938 | 1.701 / 1.933 | 1.733 / 1.948 | 1.683 / 1.926 |
| bias itail_ma | 2.466 | 2.498 | 2.460 | 2.494 |
| bias vg_v | 1.285 | 1.230 | 1.163 | 1.348 |
| bias vb1 / vb2 / vb3 (V) | 0.050 / 0.396 / 0.739 | 0.050 / 0.398 / 0.743 | 0.045 / 0.358 / 0.668 | 0.061 / 0.478 / 0.891 |
| bias t90_us (tail current after en) | 1.05 | 0.93 | 0.78 | 1.18 |
| bias ioff_ua (en = 0) | 0.0003 | 0.216 | 0.007 | 0.004 |

Every block works at every crossing, and every row that these benches judge holds there. The
least overlap is at x_ff_rchigh (25.2 MHz; capacitors high, as at ss_hot, the least overlap of
the lock's corners: 17.4 MHz in the last full run), which L2's target (25 MHz or more on the
extracted core) must cover too. One finding: at both 1.98 V crossings the band switch, on in band 0 with its gate at vdd, sees |Vgs| =
|Vgd| = 2.00 V, as at ff_cold and ff_hot (ratings_1v98, L4). x_ss_cold_hv shows that this is the
supply's doing, not the fast process's: the cure by bias (a positive on-level of vbank) must hold at
ss, 1.98 V, -40 C as well. Power is 14.0 to 14.3 mW at the 1.98 V crossings; the power row is set
at tt only (12.66 mW there).

### Failures met on these benches, causes and fixes

1. **vtstep wrote both runs into one file** (first make vtstep, tt and ff_cold): `vtstep_$run.dat`
   reads as the variable `run.dat` in ngspice's control language, so both runs wrote `vtstep_` and
   the second overwrote the first. Fix: `vtstep_{$run}.dat`. In the same runs `v(xdut.vtune)` did
   not exist (vtune is the top-level node that the fixture's 2 kOhm drives): saved as `v(vtune)`.
2. **vtstep's frequencies had a 10 ps grain** (the first tt run, salvaged: residual 124 kHz rms,
   steps of 70 to 690 kHz between windows): ngspice keeps a measure's result to 7 significant
   figures (it formats it with %e), so a crossing time near 10 us is known to 10 ps, 690 kHz on a
   50-cycle window of 27 ns. Fix: measure differences, the first crossing after the window start
   with `trig at=` and the span from the first to the 51st crossing, whose 7 figures leave a 10 fs
   grain (0.7 kHz). The figures of the salvaged first run (tail_frac -0.095, tau 10.2 us at tt) are
   not kept.
3. **The tails' df/dI from an iref step would also have counted vg, vbuf and the vb taps** (first
   pn try at tt: f fell 3.9 MHz with iref 5 % low, b0 0.4 V): iref feeds every bias line, and the
   vb taps move the varactors directly. Fix: test sinks beside the tails move the tail current
   alone (f rose 2.6 MHz for 5 % more tail current in that case).
4. **A degenerated tail's gate noise would be counted at the device's gm** (pn, the circuit's tails
   with 46 Ohm of source resistance, gm R about 1.4): the device's gm overstates the transconductance
   from the gate line to the tail current by 1 + gm R, and the source resistor's own noise belongs
   to the tail. Fix: the transconductance is read from two operating points, the second with 10 nA
   drawn from gt (the change of the tail current over the change of v(gt)); the tail's own noise
   counts its device and its source resistor (xmtp, xrtp).

## Corners with margin: circuit attempts

The review of the first circuit asked for margin on phase noise (L1), band overlap (L2), device
ratings at 1.98 V (L4), the slow tuning memory (L8) and swing at iref 90 uA (L9). Every figure
here is from `signoff sim signoff/wing_tune.toml BENCH --corner C --samples 0` on the schematic
(kind models), run on scratch copies of the project under build/ (not committed) while the design
moved, unless said otherwise. "pn+tail" is the pn estimate with the tails' FM term of the bench
work (benches/pn.spice and meas/pn.tcl as they stand on the bench branch, copied into the scratch
copy, not committed here); "pn" alone is the committed estimate without it.

### Phase noise (L1): what set it, and the attempts

Starting point (first circuit, ff_cold, band 1, vtune 0.9 V, pn): Leeson -109.9 (F 10.6, gain
devices' flicker corner 10.3 MHz at -40 C), FM of the vb nodes -115.6, of vtune -121.2, total
-108.6 dBc/Hz. With the tails' FM term (pn+tail) the same circuit gives -97.6 at ff_cold: the
tail gate line gt carried 17 nV/rtHz at 1 MHz (its 34 kOhm filter resistor, the reference's and the
mirror master's flicker), 530 pA/rtHz of tail current common to both halves, and the frequency
moves about 50 MHz per mA of tail current.

| step | change | ff_cold, b1 0.9 V: Leeson / FM vb / FM tail (dBc/Hz) | total |
|---|---|---|---|
| A | M1, M2 L 0.5 -> 0.75 um (W 1000), C2 MIM removed | -112.2 / -115.5 / - | pn -110.18 |
| B | A + varactor bias resistors 9.6 -> 4.9 kOhm | -112.0 / -116.9 / - | pn -110.40; pn+tail -93.5 |
| C | B + gt filter 250 kOhm with 23 pF of MOS capacitors and a fast-start bypass; tap filters 250 kOhm with 7 MOS capacitors; pgt filter +7 pF | -111.6 / -120.8 / -109.6 | pn+tail -107.2 |
| D | C + tails W=1000 L=1.6 over 50 Ohm, gt 1 MOhm | -111.0 / -121.0 / -113.8 | pn+tail -108.7 |
| E | C + tails W=500 L=0.8 over 50 Ohm, gt 1 MOhm, vg filter (250 kOhm, 24 pF) | -112.5 / -120.5 / -118.4 | pn+tail -110.61 |
| F | E with tails, reference and master at L = 1.2 | -112.1 / -120.6 / -120.6 | pn+tail -110.65 |
| G (kept) | E + tails 27x (2.7 mA), buffer sinks 0.6 mA, fixed MIM 0.054 pF | -112.6 / -120.1 / -118.3 | pn+tail -110.62 |

What each step found:

- **M1's flicker** (A): the device alone at 2.5 mA and Vds 1.2 V, ff_cold (.noise of its drain
  current, build/char, not committed): fc 7.5 MHz at L = 0.5 um, 4.6 at 0.75, 3.3 at 1.0; gm 46.7,
  41.8, 38.0 mS; Cgs 2.3, 3.5, 4.8 pF. At L = 0.75 the extra 1.2 pF of Cgs equals the C2 MIM's
  share of C2' (2 x 0.61 pF), so removing that MIM keeps n (about 0.43) and the frequency plan;
  L = 1.0 would add 2.5 pF and pull both bands down about 2.5 %, and cost 20 % of gm (start-up
  margin at ss_hot): not taken. pn reads fc 6.0 MHz in the circuit at ff_cold (10.3 before).
- **The vb term** (B, C): vx carries the bias resistor's own thermal noise whole at 1 MHz (vx has
  about 1.4 pF to AC ground, 110 kOhm at 1 MHz) plus the tap's. 9.6 -> 4.9 kOhm took vx from 10.7
  to 11.7 nV/rtHz down to 8.7 to 9.7 (ff_cold) at 0.25 dB of Leeson term. The taps themselves were
  6.3 to 7.1 nV/rtHz, and .noise of v(vb3) by generator showed why: not the 1 MOhm filter resistor
  (16 %) but the gate line gt (the 34 kOhm resistor 40 %, the reference 18 %, the mirror master
  10 %) reaching the taps through the tap legs. With gt quiet and the tap filters at 250 kOhm and
  20 pF (same corner, half the own noise) the taps read 2.0 to 2.4 nV/rtHz.
- **The gate line** (C): 34 kOhm and 6.4 pF (tau 0.22 us, R10) passes its resistor's noise at
  1 MHz. With 250 kOhm and about 27 pF, then 1 MOhm and about 30 pF (5 kHz), gt fell to
  1.9 nV/rtHz, and .noise of v(gt) then showed the rest coming from the pfet mirror and the vg
  replica: their noise on vg moves sp, and sp reaches gt through the tails' Cgd. A 250 kOhm and
  24 pF filter between the replica and vg (E) took gt to 0.7 nV/rtHz. R10 asked for a short
  gate-filter time constant for start-up; the one-shot that already shorted the tap filters for
  3 us after en now also shorts xrt and the vg filter (transmission gates: gt sits near 0.8 V and
  vg near 1.2 V, above what an nfet passes at ss_cold), so gt charges from iref in about 0.3 us.
- **The tails' own noise** (D to F): source degeneration in res_generic_po (res_high_po's contact
  heads alone are hundreds of ohms). At W = 1000, L = 1.6 (D) the own 1 MHz noise fell to
  9.5 pA/rtHz (xmtp alone) but the noise factor rose from 10.5 to 12.8 and both bands fell 45 MHz
  (the tail's drain and gate-drain capacitance sit on sp, in C2'). At W = 500, L = 0.8 over
  50 Ohm (E) the noise factor fell to 8.8: the tails' 2 pF of Cgs does not short 50 Ohm at f0,
  so the degeneration works at f0 too, while at L = 1.2 (F) the larger Cgs undoes part of it
  (F 9.5): F's 2.2 dB less tail FM term is eaten by the Leeson term (ss_cold: -111.2 for E,
  -110.9 for F). L stays 0.8.
- **Current** (G): the tails at 27x (2.7 mA) and the buffer sinks at 0.6 mA (for L9) moved
  Leeson by -0.1 dB and the tail term by +0.1 dB: power went to swing, not to the estimate.

What the pn+tail figures leave out or overstate (bench branch's estimate, read here, not edited):
its common part is xmtp's gm at the operating point times v(gt), which with 46 Ohm of degeneration
overstates the tail current's response to gt by 1 + gm R (about 2.4); its own part is xmtp's
contribution to v(sp) and leaves out the degeneration resistor (about 10 pA/rtHz against
31 pA/rtHz at ff_cold). Taken together the printed tail term is about 2 dB pessimistic at ff_cold.

### Band overlap (L2)

The overlap is the upper end of band 0 less the lower end of band 1, about a band's range less the
band step; at ss_hot the ranges shrink (97.6 MHz in band 0) while the step does not, which left
17.4 MHz. The bank MIMs went 0.40 -> 0.36 pF (w = 12.9 um; 0.357 pF at w = 13.2 gave 28.0 MHz at
ss_hot, one step short of 30), which lifts band 0 only; the fixed MIM across dp, dn went 0.12 ->
0.054 pF to put both bands back where M1's longer gate had pulled them (about 30 MHz down at tt
after step A). tune with the settled core: overlap 36.6 MHz at ss_hot (ranges 107.4 and 126.4 MHz)
and 60.1 MHz at tt, f_min 1.705 and f_max 1.937 GHz at tt (cover_low 15 MHz inside 1.72 GHz,
cover_high 57 MHz above 1.88 GHz; extraction adds capacitance, which moves f_min further in and
takes from f_max). A step in between (tails of W = 1000, L = 1.6 um) showed how much the tail's
drain capacitance on sp counts: both bands 45 MHz lower (tune at tt, f_max 1.878 GHz, a miss).

### Ratings at 1.98 V (L4)

The out bench prints M1's and the band switch's figures; a scratch copy (benches/outx.spice in
build/, not committed) adds the varactors (gate to vx), the followers, M1's drain to body, the sp
trough and vx below ground, over the same steady window (40 to 55 ns), six runs per corner.
Largest over the six runs, schematic:

| device, pair | ff_cold | ff_hot |
|---|---|---|
| M1 Vgs / Vgd / Vds (V) | 0.90 / 1.20 / 1.56 | 0.86 / 1.18 / 1.54 |
| band switch, on (band 0): gate to channel, vbank 0.15 V (V) | 1.88 | 1.88 |
| varactor gate (vtune) to vx (V) | 1.57 | 1.52 |
| follower Vds / Vgs / Vgd (V) | 1.33 / 0.87 / 0.42 | 1.31 / 0.84 / 0.37 |
| M1 drain to body (junction, V) | 2.40 | 2.35 |
| vx below ground, varactor junction forward (V) | 0.25 | 0.18 |

The band switch, on in band 0 with its gate at vdd, saw 2.00 V from gate to channel with vbank at
0 V (first circuit, out at ff_cold and ff_hot). vbank's on-level is now 0.15 V, taken from a
12 kOhm foot under the 0.9 V tap's resistor (v015, one MIM unit on it): 1.88 V. Its Ron rises
a little (Vgs 1.83 instead of 1.98 V at ff), and the bank's step and the overlap were measured with
it. Every gate, drain and source pair of the signal path's devices is then within 1.95 V at
ff_cold and ff_hot. Not within it: M1's drain to body, 2.40 V at ff_cold, a reverse-biased n+ to
p-well junction (the drain sits at vdd - 0.1 V and swings 0.45 V above it; the body is vss); a
junction's breakdown is far above this, but if the 1.95 V figure is read for every pair including
the body, M1 would need an isolated p-well with its body on the source (as the followers have),
which moves its Cgs, Csb and body effect: not done here. The static logic gates of wt_bias (enable,
one-shot, band inverters, vbank driver) sit across the whole supply, as every 1.8 V gate on the
chip does at the top of the supply range; so do the off switches and, with en = 0, the pfet legs.

### Swing at iref 90 uA (L9)

The tails went from 25 to 27 reference units (2.7 mA at 100 uA, 2.43 mA at 90 uA) and the buffer
sinks from 0.7 to 0.6 mA each, so the core gets 0.4 mA more for 0.2 mA less in the buffers. The
degenerated tails also hold their current better at the sp trough. out90 (the bench branch's
deck, 90 uA into the pin) at ss_hot: 455.7 mV against 391.4 mV in the first circuit; out at tt:
power 12.64 mW (limit of this work 13.3 mW), swing 666 mV.

### Worst figures over the corners (schematic, signoff sim, 2026-12-25)

Each of main, cm, tune, pn, out run once at every corner with `--samples 0` on the committed
schematic (ip/ at this section's commit; the project's committed benches), plus the bench branch's
out90 and pn with the tails' term (pn+tail) on a scratch copy. Worst over the corners, with its
corner (table by corner below).

| figure | worst | corner | limit |
|---|---|---|---|
| main: bands_ok | 2 | every corner | at least 2 |
| main: t90 (us) | 1.04 | ss_cold | at most 4 |
| cm: damping (dB) | 28.4 | ff_cold | at least 20 |
| tune: f_min / f_max at tt (GHz) | 1.706 / 1.938 | tt | at most 1.72 / at least 1.88 |
| tune: range band 0 / band 1 (MHz) | 107.6 / 126.8 | ss_hot | at least 80 (90 wanted) |
| tune: overlap (MHz) | 36.7 | ss_hot | at least 15 (30 wanted) |
| tune: Kvco ratio band 0 / band 1 | 2.34 / 2.32 | ff_hot | at most 4 (stretch 2.5) |
| pn: l1m (dBc/Hz), committed estimate | -111.42 | ff_cold | at most -108 (-110 wanted) |
| pn+tail: l1m (dBc/Hz) | -110.60 | ff_cold | (-110 wanted) |
| out: swing (mV) | 539 | ss_hot | at least 400 |
| out: antiphase (deg) | 0.026 | ff_cold | at most 5 |
| out: power at tt (mW) | 12.66 | tt | at most 14 (13.3 wanted) |
| out90: swing at iref 90 uA (mV) | 456.6 | ss_hot | at least 400 |

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| main: bands_ok / t90 (us) | 2 / 0.82 | 2 / 0.95 | 2 / 1.04 | 2 / 0.75 | 2 / 0.75 |
| cm: damping (dB) | 37.8 | 43.3 | 29.8 | 28.4 | 37.6 |
| tune: f_min / f_max (GHz) | 1.706 / 1.938 | 1.640 / 1.838 | 1.660 / 1.890 | 1.788 / 2.058 | 1.751 / 1.982 |
| tune: ranges (MHz) | 134.7 / 157.5 | 107.6 / 126.8 | 126.8 / 150.5 | 166.4 / 192.5 | 141.1 / 162.3 |
| tune: overlap (MHz) | 60.2 | 36.7 | 47.5 | 88.7 | 72.0 |
| tune: Kvco ratios | 1.50 / 1.51 | 1.35 / 1.37 | 1.65 / 1.67 | 1.78 / 1.81 | 2.34 / 2.32 |
| pn (dBc/Hz) | -112.04 | -112.16 | -111.72 | -111.42 | -112.11 |
| pn+tail (dBc/Hz) | -111.63 | -112.08 | -111.26 | -110.60 | -111.77 |
| out: swing (mV) / power (mW) | 667 / 12.66 | 539 / 11.47 | 604 / 11.42 | 776 / 13.85 | 733 / 13.84 |
| out90: swing (mV) | 587 | 457 | 536 | 696 | 640 |

The worst phase-noise case is band 1 at vtune 0.9 V at every corner, as before. pn+tail at
ff_cold: Leeson -112.59 (Q 9.0, Ps 0.97 mW, F 9.5, fc 6.4 MHz), FM vtune -121.4, FM vb -120.1,
FM tail -118.3 (df/dI 55 MHz/mA, 32 pA/rtHz). Against the target of -110.5 with the tail term,
ff_cold has 0.1 dB; the committed estimate (no tail term) has 1.4 dB against -110. The Kvco ratio
rose at ff_hot (1.80 -> 2.34; within the stretch row's 2.5): not analysed further here.

### Slow tuning memory (L8)

Cause, as the review found it: a vtune step changes the varactors' channel charge, which flows
through vx and the bias resistors into the vb taps; the tap filter (1 MOhm, 5.1 pF MIM) gives it
back with its own 5 us time constant. By hand the slow part is about (channel C of the sections on
a tap) / (filter C): 2 x 0.42 pF against 5.1 pF. The bench branch's vtstep bench (0.1 V step at
0.85 V, band 1, through 2 kOhm, frequency to 10 us) read tail_frac -0.076 with tau 7.1 us on the
first circuit at tt (its own run, build/vtstep/tt there). The cure here: the tap filters are now
250 kOhm and 20 to 22 pF of pfet accumulation capacitance at vb2 and vb3 (10 pF at vb1, whose
0.05 V leaves the capacitor less accumulated), the same corner and lower own noise, four times the
charge: by the same hand estimate a quarter of the tail, about 2 %. The bias resistors at 4.9 kOhm
return the charge to the tap in about 7 ns.

Run: the vtstep bench copied into a scratch copy at tt (`signoff sim` on the bench branch's
benches/standalone.toml). **Failure: it did not finish**: signoff stopped ngspice after 60 minutes
(the machine loaded by three workers; the step run alone took 27 minutes). The reference run
(dvt = 0) was then run alone from the same deck (ngspice -b, 32 minutes) and meas/vtstep.tcl read
both: its fit found no time constant within 0.02 to 50 us and printed no figure. The two runs do
not start from the same bias: at 0.2 us, before the step, vb3 sits at 0.725 V in the step run and
0.712 V in the separate reference run (vb2 0.397 against 0.391), and both still settle (tap corner
about 30 kHz), so their difference carries a drift of its own: the step's Df is -17.11 MHz at
1.2 us, -17.02 MHz at 3.2 us (0.5 % back, the sign of the old tail) and then drifts to -17.44 MHz
at 10.7 us as the two runs' taps settle differently. Not measured therefore: the tail's size with
the new filters; it needs both runs in one deck as the bench does them, with the time to finish
(about an hour at tt on this machine).

### Failures met in this work, causes and fixes

1. **No oscillation at ss_cold after enable** (main at ss_cold, bands_ok 0, amplitude 7 uV): with
   the new gate-line capacitance the fast-start bypass across xrt (an nfet W = 2 and a pfet W = 4
   with its n-well on vdd) could not pass current at ss_cold, where gt sits near 0.9 V: gt reached
   0.81 V 2 us after en against 0.98 V, the mirror and the pfet legs came up late, and vg was still
   at 0.06 V at 2.1 us (scratch deck with the node voltages, build/, 20 ps step). A pfet W = 40 with
   its n-well on vdd passes 4 uA with 0.18 V across at ss_cold, with its n-well on its source 29 uA
   (.op, device alone). Fix: the bypass pfets in their own n-wells tied to iref and vgr, wider (80
   and 40 um), the vg filter at 500 kOhm with half the capacitance, the 4 MOS capacitors on pgt
   removed: gt settles 0.6 us after en, and main at ss_cold gives bands_ok 2, t90 1.04 us.
2. **Both bands 45 MHz low with long tails** (tune at tt, tails W = 1000, L = 1.6 um): the tail's
   drain and gate-drain capacitance on sp sit in C2'. Not kept (see step D above).
3. **The noise factor rose with longer tails** (pn, step D: F 10.5 -> 12.8; step F: 8.8 -> 9.5):
   the tails' Cgs shorts their degeneration at f0. Tails stay at L = 0.8 um.
4. **A tap's noise came from upstream, not from its filter** (.noise of v(vb3) by generator, ff_cold):
   the gate line through the tap legs; fixed at the gate line (above).

### Findings in files this work does not own (benches, meas, signoff)

- pn+tail (bench branch's meas/pn.tcl): the common part uses xmtp's raw gm times v(gt); with the
  tails' 46 Ohm degeneration the tail current's response to gt is gm / (1 + gm R), about 2.4 times
  less. The own part counts only xmtp's contribution to v(sp) and leaves out the degeneration
  resistors' noise (about 10 pA/rtHz at ff_cold against 31 pA/rtHz). Net: the printed tail term is
  about 2 dB pessimistic at ff_cold; a term built from the .noise of the tail's drain current
  itself (all generators) would be exact. The tail current is read from xmtp and the gate line from
  xdut.xbias.gt: both names are kept in wt_bias.
- vtstep: at tt it needs more than signoff's 60 minutes on a loaded machine with this bias (the MOS
  filter capacitors slow each step); it needs a longer patience or a shorter window.
- out: its stress print covers M1 and the band switch; the varactors, the followers and M1's drain
  to body need the extra measures of the scratch outx deck (table under L4) if L4's figures are to
  be printed by the sign-off.
- signoff/pending, ratings_1v98: the band switch's 2.00 V is cured by bias (1.88 V at ff_cold and
  ff_hot); what remains at 1.98 V is the static logic of wt_bias across the supply, as every 1.8 V
  gate on the chip, and M1's drain-to-body junction at 2.35 to 2.40 V.

### The frequency plan for the extracted core: not done in this section (done in "The core re-centred on its extraction", below)

The settled core was centred on the bare schematic. Drawn and extracted (layout branch, its
figures: `signoff sim` with the extracted core, settled sizes), it runs about 0.75 pF per half
heavier: tune at tt f_min / f_max 1.551 / 1.701 GHz (cover_high missed by 179 MHz), ranges at
ss_hot 74.3 / 84.3 MHz (range_band0 missed), overlap 26.2 MHz at ss_hot, out swing 389 mV at
ss_hot; pn -112.0 (ff_cold) and -112.4 (tt) dBc/Hz with the tail term; core_start met (1.16 mS at
ss_hot). The extra capacitance: dp to vss 171 fF, dp to dn 104 fF (208 per half), dp to vg 75 fF,
dp to sp 375 fF in parallel with C1 (about 180 fF of it Magic counting metal 4 over metal 3 through
the MIM plates), sp to sn 102 fF. The core was not re-centred for it in this work. By hand, per
half: C1 8 -> 6 units takes about 0.36 pF out of the divider's series C (n falls to about 0.37,
start-up factor 4.6 against 4.0), the fixed MIM 0.11 pF, and that still leaves about 0.3 pF to
find (M1's width, whose drain junction and Cgs cost start-up margin, or the varactor coupling,
which costs range). It needs the extracted net-pair capacitances as explicit capacitors in a
scratch top cell, tune and gneg at tt and ss_hot, and a redraw.

One measured step toward it (tune at tt, schematic with the extracted net pairs above added as
explicit capacitors in a scratch top cell, build/vR*, not committed; the varactor nodes' pairs are
left out): with the settled sizes f_min / f_max 1.570 / 1.737 GHz (the real extraction gives
1.551 / 1.701: the scratch model is about 36 MHz high at the top); with C1 at 6 units and no fixed
MIM, 1.648 / 1.841 GHz, ranges 113.8 / 131.0 MHz, overlap 50.9 MHz. cover_high then still needs
about 80 MHz more on the scratch model (about 115 MHz on the extraction), and start-up (gneg at
ss_hot) and swing were not run for it.

## The core drawn and extracted

layout/core.tcl draws wt_core in Magic from the kit's generators (make layout: build/layout/,
not committed); doc/wt_core_layout.png is its picture (make picture, layout/picture.py, from the
GDS). Area 302.2 x 290.9 um = 87906 um2 (the sign-off's wt_core.area_um2). The dp and dn trunks are
metal 5, 52 um wide, 167.5 um from the top edge to the farthest tank tap: 3.22 squares, 0.093 Ohm
per side (limit 0.1 Ohm, S1), 1.9 mV at 20 mA peak, printed by make layout.

### The top cell around the drawn core (S1, S5)

No estimate of the top cell lay inside the core: its old loads were the routes between the blocks,
so they stay, restated from their geometry with the kit's Magic sheet figures (ip/wing_tune.spice):
dp and dn 21 fF each (30 x 60 um of metal 5 to the inductor, 40 um of metal 4 to the buffer), sp and
sn 7 fF each (60 um of metal 4, 4 um wide, to the tails), and on dp and dn a series 0.151 Ohm between
inductor and core: the core's metal-5 trunk (0.093 Ohm, farthest tap, printed by make layout) plus
the route (2.0 squares of metal 5, 0.058 Ohm). The trunk figure is the farthest tap's, an upper
bound: the tank's capacitors hang along the trunk, so the loss-equivalent resistance is lower.
On the schematic the 0.151 Ohm costs 0.15 mS of g_start_ms at ss_hot (1.68 to 1.53 mS, first
circuit, signoff sim gneg --schematic).

### Extraction and the merged netlist (S4)

Magic's extraction (`signoff extract`, capacitance only) gives 488 MOS fingers and 215
capacitors. layout/merge.tcl (make extract, tests/merge.test) merges parallel fingers into one
device each (10 devices: M1, M2, six varactors, the band switch, the gain row's dummies) with
junction areas and perimeters summed and every capacitor kept; both configurations sign off on it
(`extracted = "build/merged/wt_core.spice"`). signoff run signoff/core.toml (drawn checks) holds it
to the schematic: lvs and pex pass, 3254 fF of wiring capacitance.

Time of one corner of the main bench (signoff sim signoff/wing_tune.toml main --corner tt
--samples 0, one thread, two runs side by side on the shared machine, 2026-12-25):

| netlist of wt_core | time | bands_ok | f_b0 (GHz) | f_b1 (GHz) | amp_b0 (mV) | t90 (us) |
|---|---|---|---|---|---|---|
| schematic (--schematic) | 424 s | 2 | 1.6865 | 1.7732 | 592 | 1.03 |
| extracted layout, merged | 545 s | 1 | 1.5588 | 1.6215 | 518 | 1.11 |

The merged netlist costs 29% more time than the schematic. The extracted core runs 7.6% (band 0)
and 8.6% (band 1) lower in frequency, and band 1 leaves its window at tt: the layout's capacitance
on dp and dn (below) is not yet in the schematic's sizes.

### Findings

1. **Magic counts metal 4 over metal 3 through every MIM's top plate.** One cap_mim_m3_1 unit of
   15.6 um drawn and extracted alone (Magic, the kit's tech, cthresh 0; scratch in /tmp) gives
   22.17 fF of wiring capacitance from top to bottom plate besides the device; a 10 um unit gives
   9.49 fF. That is the tech's metal 4 to metal 3 overlap, 84.03 aF/um2 times the plate's area,
   plus 27.6 aF/um of edge: the capm plate lies between the two metals at metal 4's potential, so
   most of it is not physical (the kit's model holds the plate's own capacitance, area and
   perimeter: camimc w l + cpmimc 2 (w + l), 0.19 fF/um at typical). It adds
   4.5% to every 15.6 um unit: about 180 fF of the extracted dp to sp capacitance (8 C1 units),
   44 fF of each varactor section's dp to vx, and 18 fF on the bank's MIM. Kept as extracted at the
   time; since the noise-match release removed by layout/merge.tcl (M2, below). Kept as extracted
   (merge.tcl keeps Magic's capacitance): the extracted figures below err high by that much.
2. **The gain rows coupled dp to sn but not dn to sp.** The first drawing ran the row's metal-3
   lines as sp, sn | dp, dn in every row: sn and dp lie 0.5 um apart along the whole row, and the
   extraction gave dp to sn 37.6 fF against dn to sp 8.1 fF. Fix: odd rows run sn, sp | dn, dp;
   now dp to sn 22 fF and dn to sp 20 fF (make extract, Magic's netlist). DRC and LVS clean
   (signoff run signoff/core.toml --only drawn).
3. **The dummy MIM units floated.** Each dummy of the C1/C2 array had its plates shorted but tied
   to nothing: 24 nets with only capacitors, a singular matrix in every operating point of the
   extracted circuit (ngspice fell back to a transient operating point; the out bench at ss_hot,
   band 0, vtune 1.4 V gave 46 mV of swing). Fix: each dummy's bottom plate goes down by vias under
   its contact strip to a p-tap (vss); the extraction has no floating net left, DRC and LVS clean.

### The first circuit on its extracted core (before the core's retune)

Every bench at every corner on the extracted core (layout ccc0e3f, merged netlist), circuit
ip/wt_*.spice as it stood before the retune for extraction; signoff sim signoff/wing_tune.toml
BENCH --corner C --samples 0, 2026-12-25 04:00 to 04:45 UTC. Schematic figures in brackets are the
same command with --schematic and the same top cell (only where run).

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | worst |
|---|---|---|---|---|---|---|
| main.bands_ok (min 2) | 1 [2] | 0 | 0 | 2 | 2 | 0, ss_cold |
| main.t90_us (max 4) | 1.05 [1.03] | 1.14 | 1.25 | 0.96 | 0.87 | 1.25, ss_cold |
| main.f_b0_ghz | 1.554 [1.687] | 1.495 | 1.504 | 1.616 | 1.607 | |
| cm.damping_db (min 20) | 43.2 | 48.6 | 41.6 | 37.3 | 46.3 | 37.3, ff_cold |
| tune.f_min_ghz (tt: max 1.72) | 1.568 [1.703] | 1.517 | 1.521 | 1.623 | 1.614 | |
| tune.f_max_ghz (tt: min 1.88) | 1.725 [1.932] | 1.656 [1.832] | 1.672 | 1.805 | 1.779 | 1.725 at tt: missed |
| tune.b0_range_mhz (min 80) | 86.2 [123.0] | 69.4 [96.3] | 77.2 | 107.9 | 97.2 | 69.4, ss_hot |
| tune.b1_range_mhz (min 80) | 99.6 [147.5] | 80.6 [115.9] | 90.7 | 123.8 | 110.6 | 80.6, ss_hot |
| tune.overlap_mhz (min 15) | 28.3 [41.4] | 11.7 [17.3] | 17.5 | 49.7 | 42.3 | 11.7, ss_hot |
| tune kvco ratio b0 / b1 (max 4) | 1.69 / 1.70 | 1.39 / 1.42 | 1.90 / 1.90 | 2.01 / 1.95 | 1.82 / 1.81 | 2.01, ff_cold |
| pn.l1m_dbc_hz (max -108) | -109.15 [-109.27] | -107.60 | -108.26 | -109.07 [-108.39] | -109.77 | -107.60, ss_hot |
| out.amp_diff_mv (min 400) | 461.6 | 320.9 [439.4] | 430.3 | 569.9 | 490.6 | 320.9, ss_hot |
| out.phase_err_deg (max 5) | 0.18 | 0.11 | 0.13 | 0.25 | 0.22 | 0.25, ff_cold |
| out.power_mw (tt: max 14) | 12.48 | 11.16 | 11.14 | 13.90 | 13.80 | 12.48 at tt |
| gneg.g_start_ms (core, min 1) | 1.84 [2.43] | 0.95 [1.53] | 2.20 [2.79] | 2.66 [3.26] | 1.51 [2.10] | 0.95, ss_hot |

(pn on this branch has no tail FM term yet.) The layout adds about 0.7 to 0.8 pF per half to the
tank (from the shift of the resonance: gneg f0 and tune f_max at tt, L = 2.1 nH): the whole tuning
plan moves down by 8%, the ranges shrink with it (fixed capacitance in parallel with the varactors),
and the lower omega L lowers the tank's parallel resistance, so swing and start-up margin fall.

Extracted drain capacitance against the schematic's 0.59 pF estimate (make drain-cap, band 1):
Magic's netlist puts 930 fF of wiring on dp (941 on dn): 172 to vss, 86 across to dn (172 per half
in the differential mode), 57 to vg, 388 to sp (in parallel with C1, about 180 of it the MIM count
of finding 1), 22 to sn, 61 to each varactor's vx (about 44 of it the MIM count), 21 to the bank's
xbp. What sits where the estimate had its drain parasitic (to AC grounds and across the tank) is
0.40 pF more: about 0.99 pF per half against 0.59 pF (the budget was 0.8 pF). The feedback node
gains as well: sp to sn 109 fF (C2' + 0.22 pF), sp to vss 106 fF.

### The settled core redrawn

The core's sizes changed (M1, M2 at L = 0.75 um, no C2 MIM, varactor bias resistors 4.9 kOhm,
bank MIMs 12.9 um, fixed MIM 5.05 um): layout/core.tcl's size block follows ip/wt_core.spice, row C
of the array is all dummies now. One DRC failure on the way: the smaller fixed MIM moved its dn
strip to 0.46 um from the dp metal-5 block over the bank (met5.2, 1.6 um); the block now ends 1.8 um
short of the strip. DRC and LVS clean, 488 fingers into 10 devices as before (main not re-timed:
same device count), 3163 fF of wiring. The longer gain rows raise dp to dn from 86 to 104 fF and dp
to vg from 57 to 75 fF; drain parasitic in the schematic's sense now about 1.04 pF per half against
the 0.59 pF estimate.

core_start on the extracted core (signoff run signoff/core.toml, gneg): 2.09 mS at tt, 1.160 at
ss_hot, 2.57 at ss_cold, 2.97 at ff_cold, 1.65 at ff_hot: met at every corner (the sign-off still
counts the row as on the schematic while the other leaves are undrawn).

### Schematic against extracted, row by row (the settled core)

Every bench at every corner: extracted layout (layout 30298c0, merged netlist), signoff sim
signoff/wing_tune.toml BENCH --corner C --samples 0, 2026-12-25 04:50 to 05:35 UTC; schematic in
brackets, the same command with --schematic, 05:35 to 06:17 UTC; both with the circuit of branch
circuit 14262c8, the benches of branch bench (pn with the tails' FM term) and this top cell (dp, dn
straps 0.151 Ohm). Worst figure and its corner for each; cover_low, cover_high and power are judged
at tt only (extracted: 1.5509 GHz met, 1.7006 GHz missed, 12.61 mW met; schematic: 1.7008 met,
1.9287 met, 12.64 met).

| row (figure) | tt | ss_hot | ss_cold | ff_cold | ff_hot | worst extracted | worst schematic |
|---|---|---|---|---|---|---|---|
| main_typical (tt) / main_corners, min 2 (main.bands_ok) | 0 [2] | 0 [1] | 0 [0] | 1 [2] | 1 [2] | 0 (ss_cold) | 0 (ss_cold) |
| startup, max 4 us (main.t90_us) | 1.3647 [1.3233] | 1.4344 [1.3878] | 0.00242 [0] | 1.1256 [1.0953] | 1.1865 [1.1303] | 1.4344 (ss_hot) | 1.3878 (ss_hot) |
| main f_b0 (GHz) (main.f_b0_ghz) | 1.5237 [1.6634] | 1.4432 [1.5147] | 1.7274 [1.9339] | 1.5865 [1.7548] | 1.5764 [1.7297] | - | - |
| cm_stable, min 20 dB (cm.damping_db) | 46.495 [34.259] | 50.277 [40.867] | 41.142 [33.127] | 41.811 [30.162] | 67.827 [37.414] | 41.142 (ss_cold) | 30.162 (ff_cold) |
| cover_low (tt), max 1.72 GHz (tune.f_min_ghz) | 1.5509 [1.7008] | 1.5067 [1.6378] | 1.5144 [1.6551] | 1.6026 [1.7798] | 1.5872 [1.7457] | 1.6026 (ff_cold) | 1.7798 (ff_cold) |
| cover_high (tt), min 1.88 GHz (tune.f_max_ghz) | 1.7006 [1.9287] | 1.6391 [1.8319] | 1.6632 [1.881] | 1.7742 [2.0468] | 1.7365 [1.9728] | 1.6391 (ss_hot) | 1.8319 (ss_hot) |
| range_band0, min 80 MHz (tune.b0_range_mhz) | 89.889 [132.66] | 74.336 [106.01] | 84.555 [124.88] | 109.44 [164.94] | 94.58 [138.98] | 74.336 (ss_hot) | 106.01 (ss_hot) |
| range_band1, min 80 MHz (tune.b1_range_mhz) | 101.51 [155.28] | 84.307 [124.7] | 97.198 [148.56] | 122.71 [190.86] | 105.18 [159.81] | 84.307 (ss_hot) | 124.7 (ss_hot) |
| overlap, min 15 MHz (tune.overlap_mhz) | 41.68 [60.033] | 26.235 [36.631] | 32.903 [47.533] | 60.6 [88.821] | 50.378 [71.653] | 26.235 (ss_hot) | 36.631 (ss_hot) |
| kvco_flat_band0, max 4 (tune.b0_kvco_ratio) | 1.4986 [1.479] | 1.3392 [1.3273] | 1.6524 [1.628] | 1.689 [1.7741] | 2.3967 [2.3814] | 2.3967 (ff_hot) | 2.3814 (ff_hot) |
| kvco_flat_band1, max 4 (tune.b1_kvco_ratio) | 1.5059 [1.4801] | 1.3537 [1.3426] | 1.6538 [1.6522] | 1.6752 [1.8104] | 2.3723 [2.3627] | 2.3723 (ff_hot) | 2.3627 (ff_hot) |
| phase_noise, max -108 dBc/Hz (pn.l1m_dbc_hz) | -112.41 [-111.46] | -111.19 [-111.76] | -112.04 [-111.06] | -111.99 [-110.47] | -112.5 [-111.62] | -111.19 (ss_hot) | -110.47 (ff_cold) |
| swing, min 400 mV (out.amp_diff_mv) | 527.7 [636.21] | 389.1 [506.41] | 496.15 [578.53] | 635.61 [745.9] | 551.52 [695.34] | 389.1 (ss_hot) | 506.41 (ss_hot) |
| antiphase, max 5 deg (out.phase_err_deg) | 0.079305 [0.020384] | 0.041752 [0.0146] | 0.057464 [0.016169] | 0.123 [0.024256] | 0.093683 [0.020346] | 0.123 (ff_cold) | 0.024256 (ff_cold) |
| power (tt), max 14 mW (out.power_mw) | 12.611 [12.638] | 11.447 [11.461] | 11.401 [11.416] | 13.793 [13.823] | 13.775 [13.803] | 13.793 (ff_cold) | 13.823 (ff_cold) |

What the extraction moves: the whole band plan 140 to 270 MHz lower (f_max at tt 1.929 to 1.701
GHz), the ranges down by a third (fixed capacitance in parallel with the varactors: range_band0
misses at ss_hot, 74.3 MHz), the swing down by 80 to 145 mV (lower omega L, lower tank resistance:
389 mV at ss_hot, a miss), main's bands out of their windows at every corner. Overlap (26.2 MHz at
ss_hot, L2's 25 MHz target met), Kvco flatness, phase noise (-111.19 dBc/Hz worst, at ss_hot: the
lower f0 helps), antiphase, power and cm damping hold. main does not start at ss_cold on the
schematic either (amplitude under 0.03 mV in both bands), nor band 0 at ss_hot (0.07 mV): that is
the circuit's start-up, not the layout's. On the extracted core at ss_cold the divider's common mode
first moves at about 2.0 us, so its t90 (0.0024 us) is no figure.

## The core re-centred on its extraction (C1 8 -> 4 units per half)

The settled core (circuit 14262c8, 2e0ebaa) was centred on the bare schematic; drawn, it ran 8 %
low (cover_high 1.7006 GHz at tt, range_band0 74.3 MHz and swing 389 mV at ss_hot, above). The
layout's extra tank capacitance, about 0.75 to 0.83 pF per half, had to come out of the designed
capacitance; the inductor (2.1 nH) is the specification's. The largest designed part in the tank is
C1 in series with C2' (about 2.4 pF per half with 8 units and Magic's 0.38 pF of dp-sp wiring in
parallel), so the attempts changed C1, decided on the extracted netlist itself: the merged
extraction with C1 units taken out of it, simulated as a scratch schematic (build/, not committed).
Cause of the miss, for the record: the plan's drain-parasitic estimate (0.59 pF) left out the
drawn wiring, and the band was tuned before the layout existed.

| attempt (scratch, extracted netlist less C1 units) | gneg f0 at tt (GHz) | tune tt cover_low / cover_high (GHz) | note |
|---|---|---|---|
| 8 units, fixed MIM (as drawn) | 1.6251 | 1.5509 / 1.7006 (layout's run) | cover_high missed by 179 MHz |
| 6 units, fixed MIM | 1.6943 | - | |
| 6 units, no fixed MIM | 1.7150 | - | |
| 5 units, no fixed MIM | 1.7601 | 1.6631 / 1.8472 | cover_high missed by 33 MHz |
| 4 units, no fixed MIM | 1.8139 | 1.7087 / 1.9045 | both met; f_min 11 MHz inside |
| 4 units, fixed MIM kept (taken) | - | - | ss_hot: ranges 91.4 / 105.3 MHz, overlap 30.8 MHz; pn ff_cold -112.57 dBc/Hz; out ss_hot swing 658.8 mV; main ss_cold and ss_hot bands_ok 2 (t90 1.08, 1.02 us); out ff_cold 13.83 mW, M1 Vds 1.73 V, switch 1.88 V |

The taken core redrawn (layout/core.tcl with N_C1 = 4; the trunks keep the x of a 4-column array,
NCOLW, because with the narrower array's x they fell on the gain rows and every port shorted to the
substrate: signoff extract's LVS said so), DRC and LVS clean (signoff run signoff/core.toml --only
drawn), area unchanged. dp-sp wiring 375 -> 268 fF. On that extraction (signoff sim
signoff/wing_tune.toml BENCH --corner C --samples 0, 2026-12-25 06:10 to 06:30 UTC):

| bench, corner | figures |
|---|---|
| tune, tt | cover_low 1.7002 GHz, cover_high 1.8895 GHz, ranges 110.3 / 126.8 MHz, overlap 47.8 MHz, Kvco ratio 1.57 / 1.55 |
| pn, ff_cold | -112.56 dBc/Hz (tails' FM term included) |
| out, ss_hot | swing 676.2 mV, 11.44 mW, M1 Vds 1.19 V |
| out90, ss_hot | swing 553.7 mV with iref 90 uA |

The removed units' wiring left the band a little lower than the scratch attempt (f_max 1.8895
against 1.9045 GHz): the 9.5 MHz left above cover_high at tt is the thinnest margin of the design.
n = C1 / (C1 + C2') is now about 0.3; the noise-match sweep is flat from 0.28 to 0.46 (above), and
the drain swing grew (swing at ss_hot 389 -> 676 mV).

### Device stress at 1.98 V on the extracted core (L4)

The out bench now prints, besides M1's and the band switch's figures, the largest gate-to-channel
voltage of the varactors (|vtune - vx|, the three dp-side sections), the followers' |Vds|, |Vgs|,
|Vgd| and M1's drain to body (meas/out.tcl, tests/out.test out-stress). Run: signoff sim
signoff/wing_tune.toml out --corner ff_cold --samples 0, extracted core with C1 at 4 units
(2026-12-25 06:25 UTC): M1 Vgs 0.90, Vgd 1.32, Vds 1.74 V; band switch, on, gate to either
terminal 1.88 V (vbank's on-level 0.15 V); varactor gate to vx 1.65 V; followers Vds 1.50, Vgs
0.88, Vgd 0.70 V: every gate, drain and source pair within 1.95 V. M1's drain to body is 2.52 V:
the drain swings about 0.7 V above vdd by design (the inductor's supply end is at vdd - 0.1 V),
and the n+ drain to p-substrate junction is reverse-biased by that much. It is a junction, not an
oxide or a channel, and its breakdown lies far above; it is recorded here, and in the datasheet's
ratings when that is written, as the one pair above 1.95 V. The larger C1-to-drain swing of the
re-centred core (4 units) raised M1's Vds from 1.56 (schematic, 8 units) to 1.74 V. The full run's
figures at every corner are in the README's table.

### Failures met while bringing the parts together, causes and fixes

1. **The band was centred on the bare schematic.** The sizes were settled before the drawn core
   could be simulated; drawn, the band ran 8 % low (cause: 0.75 pF per half of drawn wiring that no
   estimate held). Fix: C1 4 units per half, decided on the extracted netlist (section above).
2. **A narrower C1 array shorted every port.** With N_C1 = 4, layout/core.tcl placed the trunks
   from the array's own width and they fell on the gain rows (signoff extract's LVS: every port
   shorted to the substrate's net). Fix: the trunks' x comes from a 4-column array (NCOLW).
3. **The planted faults went stale.** tail_ratio.patch no longer applied to the degenerated 27x
   tails (hunk failed), and c1_row_swapped.patch named the 8-unit array's counts. Both regenerated
   against the files as they stand; tail_ratio's copy draws 15.25 mW at tt (out, patched scratch
   copy), above the 14 mW row, and the full run catches it. rcm_short.patch still applies, to a
   schematic the benches no longer simulate (S2); the full run (CI of 2956dc4) shows what happens
   to such a slip: the sign-off compares the patched schematic with the extraction, finds Rcm's
   length differing (0.415 against 4.15 um) and voids every run of the copy, so no row goes from
   pass to fail (a listed miss in signoff/pending). The plan's review supposed that a mistyped
   resistor would pass unseen (S2); the sign-off's own comparison sees its size, as a void, not a
   row's failure.
4. **Two scratch runs of one bench in one configuration collided.** signoff sim empties its run
   folder: the second run's start removed the first's; signoff now refuses ("another run is using
   build/signoff/...; give another --out"). Fix: one configuration name (or --out) per run.

Drain capacitance of the re-centred core's extraction against the plan's 0.59 pF estimate (make
drain-cap, schematic): Magic's wiring on dp is 173 fF to vss, 102 fF to dn (204 fF per half in the
differential mode), 75 fF to vg, 268 fF to sp (in parallel with C1), 27 fF to sn, 61 fF to each
varactor's vx (build/merged/wt_core.spice of make extract at 2956dc4). What sits where the estimate
had its drain parasitic (to AC grounds and across the tank) is about 0.45 pF more than the
schematic's 0.59 pF: about 1.04 pF per half, as for the settled core before it (the C1 change moved
only the dp-sp wiring, 375 -> 268 fF).

### The re-centred core: schematic against extracted, row by row

Extracted: the full run (CI of 2956dc4, tails at 27x, values.csv and post logs; the 28x circuit's full run, CI of aab1bd0, is the README's: pn -112.64 dBc/Hz worst, overlap 30.7 MHz, swing 709 mV, swing_iref90 586 mV at ss_hot, power 13.01 mW at tt, core_start 1.32 mS). Schematic: the same circuit with
wt_core from ip/wt_core.spice, `signoff sim signoff/wing_tune.toml BENCH --corner C --samples 0
--schematic --out build/sch/BENCH.C` (2026-12-25 07:05 to 07:35 UTC; the top cell is the same,
so the schematic lacks the core's wiring). Worst over the five corners, with its corner.

| row (figure) | extracted | schematic |
|---|---|---|
| main_corners (bands_ok, min 2) | 2, every corner | 1 at ff_cold and ff_hot (band 1 above 2.0 GHz) |
| startup (t90, max 4 us) | 1.08 us, ss_cold | 1.03 us, ss_cold |
| cm_stable (min 20 dB) | 38.3 dB, ff_cold | 25.2 dB, ff_cold |
| cover_low (tt, max 1.72 GHz) | 1.700 GHz | 1.887 GHz (missed) |
| cover_high (tt, min 1.88 GHz) | 1.890 GHz | 2.186 GHz |
| range_band0 / band1 (min 80 MHz) | 92.9 / 107.2 MHz, ss_hot | 135.9 / 164.2 MHz, ss_hot |
| overlap (min 15 MHz) | 31.2 MHz, ss_hot | 41.3 MHz, ss_hot |
| Kvco ratio band 0 / band 1 (max 4) | 2.14 / 2.07, ff_hot | 1.98 / 1.89, ff_hot |
| phase_noise (max -108 dBc/Hz) | -112.56, ff_cold | -110.86, ff_cold |
| swing (min 400 mV) | 676 mV, ss_hot | 872 mV, ss_hot |
| swing_iref90 (min 400 mV) | 554 mV, ss_hot | 761 mV, ss_hot |
| antiphase (max 5 deg) | 0.22 deg, ff_cold | 0.035 deg, ff_cold |
| power (tt, max 14 mW) | 12.64 mW | 12.67 mW |

The sizes are set for the drawn core, so the bare schematic now runs 11 to 16 % high: the layout's
wiring is part of the design, and only the extracted column is the product's.

### Crossings on the re-centred, drawn core (L6)

The crossings of the release's circuit are in "The start-up margin at the weak end (N5)", below.
The tails carry 28 reference units (2.8 mA, degeneration 45 Ohm) since the crossing ss, res and cap
low, 1.62 V, 105 C read core_start 0.985 mS with 27 (slow, hot transistors at the low supply, and
the low-C passives raising f0 while the inductor's Q is fixed); 29 units gave 1.06 mS but 13.37 mW
at tt, above the power kept.

## The real-number model

model/wing_tune.sv is the VCO as equations, in real-number SystemVerilog (Icarus 13 runs it with
`iverilog -g2012`; `verilator --lint-only -Wall` accepts it). Its ports are the top cell's less
vdd, vss and iref, plus freq_hz and amp_v for a testbench:

    C(vtune, band) = c0 + cb (1 - band) + sum_{i=1..3} dc_i (1 + tanh((vtune - v_i) / w_i)) / 2
    f = 1 / (2 pi sqrt(L C)),   A = a0_bB + a1_bB (vtune - 0.9) + a2_bB (vtune - 0.9)^2
    envelope = A (1 - exp(-(t - t_en - td) / tau)) after t_en + td, 0 before
    outp, outn = vcm +- envelope/2 sin(phi),   dphi/dt = 2 pi f

With w_i > 0 and dc_i >= 0 each term grows with vtune, so Kvco is negative, as in the circuit (the
wrong-signed term of the plan's first law is review item S3). Every value comes from a parameter
file named by the module's PARFILE ("name value" a line, SI units, '#' comment lines, any order; 21
names); the file per corner is the model bench's, fitted from block runs of the transistors. The
model stops with $fatal on a missing file, a missing, repeated or unknown name, a line that is not
"name number" (a value such as "abc", or trailing text), a value that is not finite, or one out of
range: l_h, c0_f, w_i, tau_s <= 0; dc_i, cb_f, td_s < 0 (cb_f < 0 would put band 0 above band 1). A
negative A at the point in use, vtune not a number, en unknown after time 0 or band unknown while
enabled also stop it.

Choices: with en low, outp = outn = vcm, freq_hz = amp_v = 0; en falling takes effect at once (the
divider after the followers is AC-coupled, so only outp - outn matters). The phase restarts at 0
when en rises. Time step: 1/32 of the current period (17 ps at 1.8 GHz), timescale 1 ps / 1 fs; the
phase is brought up to date at every step and at every change of en, band or vtune with the
frequency that held since the last update, so a vtune or band step is phase-continuous and exact in
phase. The outputs hold between steps; the sampled peak of outp - outn is within 0.5 % of the
envelope (cos(pi/32)).

model/tb_wing_tune.sv runs a start-up first (band 0, vtune 1.4 V, en rising 1 ns in, run to td +
16 tau), takes the envelope of outp - outn from its half-period peaks (a parabola through each
peak's three samples) and t90 where it first reaches 90 % of the mean of the last 8 peaks; en stays
high for the sweep (band 0 then 1, vtune 0.4 + k 0.1 V, each point held 2 ns), and en falling is then
checked to zero the output. meas/model_sim.tcl compiles and runs it (modelsim::run) and lints it
(modelsim::lint, `make model-lint`).

Run: tests/model_sim.test (19 tests, tclsh, about 9 s), on parameters typed in the test (c0 2.9 pF,
cb 0.3 pF, dc 0.15/0.15/0.12 pF at 0.55/1.0/1.4 V, w 0.2/0.25/0.2 V, td 0.3 us, tau 0.5 us): the 22
frequencies match the equations within 3e-10 (the printed digits) and the amplitudes within
1.2e-7 (exp(-16) of the build left), t90 = 1.45121 us against td + tau ln 10 = 1.45129 us, and with
td and tau swapped in size 1.19080 us against 1.19078 us; each broken file fails. No corner's
parameters were run here: they come from the model bench. The tests were checked by breaking the
model on purpose, one slip at a time, then restoring it: the tanh's sign reversed (freq and Kvco
tests fail), td and tau read into each other (start-up tests), (0.9 - vtune) in the amplitude
(amplitude test), the band capacitor added in band 1 (freq and band-order tests).

Failures and tool facts met on the way:
- Icarus 13 cannot bind a `parameter string` that an instance sets from a parameter of its own
  ("Unable to bind variable"): PARFILE is declared untyped in the model and the testbench; an untyped
  parameter takes the string as given (iverilog -P tb_wing_tune.PARFILE="...").
- Icarus 13 has no string method getc; characters are read by index.
- vvp exits 1 after $fatal (checked on a missing file); modelsim::run also fails on any FATAL or ERROR
  text and on any output line it cannot parse, and on any text the compiler prints.
- Verilator warns ZERODLY on the time step `#(step_ps)` (a delay it cannot prove non-zero). The one
  waiver, in the source with its reason: step_ps = 1e12 / (32 f) with f finite and positive, since
  l_h, c0_f > 0 and dc_i, cb_f >= 0 are checked at time 0.
- The step process first waited for en itself, and could take its first step before update() had set
  step_ps (a zero delay, against the waiver's reason); it now waits for the state `on`, which update()
  sets together with step_ps.
- Speed: the first version took 13 us of CPU per time step (18.6 s for a sweep and a start-up, each
  settled 20 tau) because it computed f and A again at every step in automatic tasks; now f and A are
  computed only when band or vtune moves, the tasks are static, and the sweep runs on the oscillator
  that the start-up has settled: 3.3 s for the same parameters.
## Fitting the model's capacitance

meas/model_fit.tcl (namespace fit) holds the real-number model's tank law and its fit:
f = 1 / (2 pi sqrt(L C)), L = 2.1 nH, and
C = c0 + cb (1 - band) + sum_{i=1..3} dc_i (1 + tanh((vtune - v_i) / w_i)) / 2. fit::tanh3 takes
the large-signal capacitance at the bench's 24 points (vtune 0.35 to 1.45 V by 0.1 V, both bands)
and returns the 11 parameters. fit::kvco is the analytic df/dvtune; fit::poly2 a least-squares
parabola about a given x0.

How it fits: Levenberg-Marquardt on the relative residual (C_fit - C) / C, in the variables c0,
cb, sqrt(dc_i), v_i, ln(w_i), so that dc_i >= 0 and w_i > 0 hold by construction; internally in
pF. The variables stay in a box: w_i from 20 mV (a step narrower than a fifth of the 0.1 V point
spacing falls between two points, unseen) to 5 V, v_i within the points' span widened by 0.5 V
each way, dc_i at most the largest C. Starts: each triplet v1 < v2 < v3 of 0.3 to 1.7 V by 0.2 V
with w 0.15 or 0.3 V, c0, cb and dc_i from the linear least squares there; the 8 of lowest
residual of those 112 iterate. The fit fails, never returns a default, on bad or too few points,
a start not converged, a non-finite result or a largest residual above 2e-3 (0.1 % in frequency).

What was run (tclsh 8.6, meas/model_fit.tcl at the commit that adds this section; source: points
made from the law itself, no simulation):

- tests/model_fit.test (make test: 180 passed, 0 failed over all tests/*.test): two known sets
  come back to 1e-11 relative or better, rms 1e-16; the fit of 24 points takes 0.15 to 0.4 s.
- Exact points from 40 sets drawn at random over the typical ranges (c0 2.8 to 3.2 pF, cb 0.25
  to 0.4 pF, dc_i 0.1 to 0.2 pF, v1 0.4 to 0.7, v2 0.85 to 1.15, v3 1.25 to 1.55 V, w_i 0.1 to
  0.4 V): every parameter back to 7e-10 relative (v_i to 1 uV); slowest fit 0.8 s.
- The same ranges, 30 sets, each C multiplied by 1 + e with e uniform in +-1e-5 (+-1e-4): every
  fit passes; f back to 3.6e-5 (1.2e-4); a set's largest Kvco error over the 22 grid points 0.4
  to 1.4 V is 0.12 % median, 1.9 % worst (1.2 %, 5.2 %); Kvco always negative. The single v_i,
  w_i, dc_i are not: 12 vtune values per band carry 10 shape parameters, so noise of 1e-4 moves a centre by
  tens of mV while the law through the points stays within the noise. Read the fitted law, not a
  single section's parameters, and compare corners by f and Kvco.
- Wider ranges, 60 sets (v1 0.3 to 0.8, v3 1.2 to 1.7 V, w_i 0.08 to 0.45 V, dc_i 0.05 to
  0.25 pF), exact points: 58 back to 1e-6; 2 sets, each with v3 at 1.65 to 1.69 V, more than two
  widths beyond the top point, end on another law at the box's edge (v3 1.95 V) with rms 2e-5 to
  4e-5: that fit passes (below 2e-3) with the third section's parameters wrong; Kvco at the grid
  points to 3.4 % in the one looked at. 32 or all 112 starts do not recover it.

### Failures met in this work, causes and fixes

1. **A misfit took 11 to 17 s** (first cut, C alternating +-2 % or +-0.1 % point to point): the
   damping went up and down by 10, the normal equations were solved by elimination on nested
   lists, and a section ran without bound beyond the points (dc3 1.7 uF at v3 1.59 V, w3 15 mV,
   whose tail is an exponential that dc3 and v3 trade without end), so every start used its 2000
   iterations. Fix: the box above, Nielsen's damping update with the gain ratio, a Cholesky
   solve, and J'J from the Jacobian's columns; 8 starts of 150 iterations, the 3 lowest not
   converged then go on. Known answers now converge in 24 to 61 iterations a start and a misfit fails in
   0.2 s.
### The tied fit (fit::tanh3 -tie 1)

The three varactor sections are identical devices (same coupling MIMs, same varactor W/L) biased
at vb = 0.05, 0.40 and 0.75 V, so by design dc1 = dc2 = dc3 and w1 = w2 = w3, and the centres
sit near vb_i + Vth (about 0.55, 1.0, 1.4 V at tt). On the large-signal points of the model bench
the 11-parameter fit passes, but its sections wander from corner to corner: the swing averages the
three steps into one broad curve. `fit::tanh3 POINTS -tie 1` fits the tied law: one dc and one w
for the three sections, 7 variables (c0, cb, sqrt(dc), v1, v2, v3, ln(w)), the same box, damping,
checks, failures and 2e-3 bound; J'J and J'r of the tied variables are those of the 11 summed over
the variables each stands for. Starts: every triplet v1 < v2 < v3 of 0.2 to 1.8 V by 0.1 V at
least 0.15 V apart with each w of 0.1, 0.2, 0.3, 0.4, 0.6 V (2275 linear fits for c0, cb, dc); the
8 of lowest residual iterate. The returned dict has the 11 keys (the shared dc and w repeated) and
`tied` 1. The default stays -tie 0; the model bench (meas/model.tcl) calls the tied fit: the
sections are identical devices, and with dc and w shared the law's parameters no longer trade dc
against w from corner to corner (the residual is the same within 1e-4, below).

What was run (tclsh 8.6, meas/model_fit.tcl at the commit that adds this subsection):

- tests/model_fit.test (make test: 247 passed, 0 failed over all tests/*.test): two tied sets
  (w 0.2 and 0.35 V) come back to 2e-13 relative (v to 1e-13 V), in 8 to 23 iterations, 0.6 to
  1.0 s a fit; their Kvco is negative at the 22 grid points; the tied J'r matches a central
  difference to 1e-5; steps of 0.05, 0.3, 0.05 pF 80 mV wide pass the untied fit exactly and fail
  the tied one (max 5.2e-3 > 2e-3).
- The model bench's 24 fit points at tt, ff_cold and ss_hot (source: signoff sim, bench model,
  the drawn core's extraction, large-signal C per half; the C column of its fit-point table,
  typed into the test), fitted untied and tied:

  | corner  | fit    | c0 pF  | cb pF  | dc pF               | v V                | w V                | rms     | max     |
  |---------|--------|--------|--------|---------------------|--------------------|--------------------|---------|---------|
  | tt      | untied | 3.2537 | 0.2971 | 0.291/0.031/0.600   | 0.770/1.194/1.292  | 0.482/0.203/1.015  | 4.49e-4 | 7.58e-4 |
  | tt      | tied   | 3.3029 | 0.2971 | 0.2371              | 0.576/0.954/1.331  | 0.421              | 4.53e-4 | 7.79e-4 |
  | ff_cold | untied | 2.9873 | 0.2685 | 0.013/0.764/0.008   | 0.846/0.919/1.228  | 0.172/0.639/0.136  | 2.73e-4 | 4.70e-4 |
  | ff_cold | tied   | 3.0042 | 0.2685 | 0.2534              | 0.821/0.821/1.155  | 0.563              | 2.92e-4 | 4.99e-4 |
  | ss_hot  | untied | 3.3926 | 0.3215 | 0.270/0.045/0.629   | -0.150/0.608/1.136 | 0.887/0.232/0.687  | 4.98e-4 | 7.79e-4 |
  | ss_hot  | tied   | 3.5777 | 0.3215 | 0.3092              | 0.609/1.184/1.931  | 0.445              | 5.03e-4 | 8.67e-4 |

  Every tied fit converges (22 to 29 iterations, 0.5 s) with the residual of the untied one
  within 1e-4: the residual left (about 5e-4) is not the tie's. 60 starts instead of 8 end on the
  same tied fits. Between the tied and untied laws f differs by 8e-5 at most and Kvco by 1.9 % at
  most over the 22 grid points (0.4 to 1.4 V, both bands).
- Do the tied centres track the design? At tt yes: 0.58, 0.95, 1.33 V, 0.38 V apart (design about
  0.55, 1.0, 1.4 V, 0.4 to 0.45 V apart). At ff_cold no: two sections merge at 0.82 V and the third
  sits at 1.15 V. At ss_hot no: 0.61, 1.18, 1.93 V, 0.58 and 0.75 V apart, the third 0.48 V beyond
  the last point (1.45 V). Tying fixes dc and w from corner to corner but not the centres.
- Why: a scan of the tied law with its centres held vm - d, vm, vm + d (vm and w scanned, c0, cb,
  dc by least squares) gives the least rms 4.9e-4 at d = 0 (a single step, w 0.77 V), 4.8e-4 at
  d = 0.3 and 5.2e-4 at d = 0.4 V at tt; 3.4e-4 for d = 0 to 0.3 V and 1.3e-3 at d = 0.4 V at
  ff_cold; 5.4e-4 to 5.2e-4 for d = 0 to 0.5 V at ss_hot. The large-signal points bound the
  spread from above (at ff_cold below the design's 0.4 V) and not from below: they carry one broad
  step (height, centre, width), not three. The sections' centres are read from the small-signal
  C(vtune) or from the design, not from this fit; the tied fit gives a law whose parameters no
  longer trade dc against w, for use where that matters (a corner-to-corner comparison of dc, w).

### Failures met in this work (the tied fit)

1. **None in the tied fit itself.** Found on the way, untied and not changed: steps of 0.05, 0.3,
   0.05 pF at v 0.6, 0.95, 1.3 V, 50 mV wide (exact points) fail the untied fit (max 3.9e-3): it
   ends on another law from starts three to six times wider (w 0.15, 0.3 V). At 80 mV it passes
   exactly. Not a case of the bench (its fitted widths are 0.14 V or more).

## The model's command bench (bench model, row model_agreement)

meas/model.tcl is the model's command bench (signoff/wing_tune.toml, bench model, `command =
"tclsh meas/model.tcl"`, the four leaf cells): once per corner it fits model/wing_tune.sv's
parameters from block runs of the transistors, runs the model in Icarus, runs the transistors, and
prints f_err_pct. Every deck is written into the run's folder from $SIGNOFF_HEADER,
$SIGNOFF_NETLIST (the drawn core's extraction, the other leaves' schematics) and the circuit part of
a bench deck; one thread each, and the transistor staircase runs beside the fit (two at a time).

The fit (S3). A small-signal resonance (.ac) misses the oscillation by 3.5 % at tt here (1.878 GHz
.ac at band 0, 0.35 V, against 1.811 GHz driven), so the capacitance is taken large-signal. The
tank is driven across dp, dn by a sine through 1 mOhm each side (benches/model_drive.spice, the
gneg bench's drive), 35 periods at 1/111 of a period, fundamentals over the last 10. With the drive's
admittance Y = I1/V1, the inductors' own (their branch currents, and each half's R + j w L from its
voltage and current), the rest of the tank and core is Yr = Gr + j w Cr. The large-signal resonance
w0 solves w0 Cr = Im(1 / (2 (R + j w0 L))); the model's capacitance per half is C = 1 / (w0^2 2.1 nH),
the capacitance that resonates with the model's inductor where the driven circuit does. Each of 24
points (vtune 0.35 to 1.45 V by 0.1 V, off the judged grid, both bands) is solved in rounds: the
next drive frequency is the last w0, the next amplitude the secant zero of G = Gr + Re(YL) at w0. A
point converges when its drive is within 0.2 % of its w0 and the next amplitude step is under 3 %;
C and the output amplitude are then interpolated between its last two drives. Three drives a point
at tt (four for four band-1 points). Then fit::tanh3, the amplitude parabolas (fit::poly2), vcm.
tau = C / (-G_small) from a 10 mV drive at band 0, 1.4 V (the envelope's rate, -G / 2Cd with Cd =
C/2 across the halves); td from an enable run with the tank held by 20 Ohm across dp, dn: the tails'
current (the inductors' DC current) reaching 90 % of its final value.

Checks on the method (tt, band 1, 0.7 V; scratch decks in a temporary folder, the same netlist):
- The drive frequency: driven at 1.70, 1.77 and 1.90 GHz, Cr is 1.801, 1.812 and 1.828 pF (the rest
  is not a pure capacitor), so w0 moves 0.068 for each unit of drive offset; hence the rounds.
- Settling: w0 over successive 10-period windows falls by 1.7e-4 from periods 10-20 to 30-40 and
  by 5e-5 more to 400 periods; 35 periods keep it within 1e-4.
- Time step: 1/444 of a period gives w0 0.027 % above 1/111 (the trapezoidal rule's warping of L
  and Cr, (w h)^2 / 12, seen as L = 2.1006 nH); not corrected.

The gap to the transistors: the driven w0 runs 0.12 to 0.35 % below the free-running frequency at
the same vtune (tt: -0.17 % at band 0, 1.4 V; -0.35 % at band 1, 0.7 V). A free-running run at
band 1, 0.7 V (200 periods at 2.5 ps, .ic kick) oscillates at 1.85716 GHz, the staircase's
1.85727 within 6e-5, and its rest shows Cr = 1.7204 pF at 1.095 V, against 1.7307 pF driven at the
same amplitude: the rest presents 0.6 % less capacitance when free. Ruled out: the third harmonic
(1.6 % of the fundamental free-running; added to the drive at its free-running phase it moves w0 by
+0.033 %, in phase +-0.017 %), the settling and the step (above), the amplitude (the driven G = 0
amplitude is within 1 % of the free one; 15 % more amplitude moves C by 0.6 %). Not found. Over the
five corners (the release's CI run, bench model) the model runs 0.06 to 0.60 % low at every one of
the 110 points, most at ff_hot, band 1, 0.6 V (-0.599 %): the row holds with this gap, 0.4 % from
its limit.

Runs (signoff sim signoff/wing_tune.toml model --corner C --samples 0, extracted core, commit
9069a14's circuit):

| corner | f_err_pct | amp_err_pct | t90 model / transistors (us) | td (us) | tau (ns) | G_small (mS) | fit max residual | minutes |
|---|---|---|---|---|---|---|---|---|
| tt | 0.346 | 1.47 | 0.810 / 0.870 | 0.804 | 2.49 | -1.68 | 7.6e-4 | 12.3 |
| ss_hot | 0.384 | 0.39 | 0.887 / 1.009 | 0.878 | 3.94 | -1.13 | 7.8e-4 | |
| ff_cold | 0.319 | 2.20 | 0.760 / 0.787 | 0.756 | 1.84 | -2.12 | 4.7e-4 | |

The model's t90 is td + 2.3 tau (plus the testbench's envelope sampling) and runs 3 to 12 % short
of the transistors': the transistors' build from the tank's noise (about 10 e-folds from 35 uV) at
a rate that is still rising with the tails is not in the model's exponential build. Printed, not
judged. The transistors' t90 here (band 0, 1.4 V, 10 ps steps, to 1.4 us) is 0.8696 us at tt
against the main bench's 0.8690 us (2.5 ps).

The fitted law's single parameters wander between corners (untied fit: v = 0.77/1.19/1.29 V at tt,
-0.15/0.61/1.14 at ss_hot, 0.85/0.92/1.23 at ff_cold), as the fit's own section warns: the swing
averages the three steps into one broad curve.

With the tied fit (the bench's since this table's runs; the same drives refitted, the model run
again in Icarus and compared with the same staircase, scratch script): f_err_pct 0.349 (tt), 0.383
(ss_hot), 0.323 (ff_cold); tied law at tt c0 3.303, cb 0.297, dc 0.237 pF, v 0.576, 0.954, 1.331 V,
w 0.421 V.

### The planted bias fault and the model (tests/faults/vbuf_diode.patch)

The buffer's bias diode in wt_bias (W=5 L=0.5, one sink unit at 100 uA) typed w=0.5 for w=5: the
followers' sinks (six units each) then mirror its current sixty times in place of six. Runs on a
patched copy (signoff sim, tt, extracted core: the out bench and the model bench), against the
release's CI run (no slip):

| at tt | no slip | slip |
|---|---|---|
| out: power (row power, at most 14 mW) | 13.01 mW | 26.88 mW (missed) |
| out: swing at the divider's gates | 885.9 mV | 681.5 mV |
| model: amplitude law a0, a1 of band 0 (V, V/V) | 0.937, -0.095 | 0.720, -0.076 |
| model: amplitude law a0, a1 of band 1 | 1.015, -0.095 | 0.782, -0.075 |
| model: output level vcm | 0.862 V | 0.547 V |
| model: band 0 at 0.5 V | 1.7991 GHz | 1.7969 GHz |
| model: f_err_pct / amp_err_pct | 0.349 / 1.47 | 0.344 / 1.74 |

The slip takes a quarter off the model's amplitude and drops its output level by 0.32 V (the
followers' larger Vgs at several mA); the model follows the slipped circuit, so its own row holds.

The sign-off's fault check runs the power row (out bench at tt) on the patched copy: one run of
about 1.5 minutes.

The same diode typed ten times too wide (w=50) was planted first: the sinks carry about 60 uA, the
followers slew into the divider's input, and the swing falls to 411.6 mV at tt and 340.0 mV at
ss_hot (swing missed there); the model's amplitude law halves (band 0 a0 0.937 -> 0.429 V at tt,
0.767 -> 0.362 V at ss_hot) and its output level rises from 0.862 to 1.194 V (tt). Caught in CI (the
run of 220e93d: faults 2 of 3, the Rcm slip the listed miss), but the swing row runs at every
corner, the sign-off ran the fault's five out runs two or three at a time after every row (322 s),
and that CI took 2416 s against the 40 minutes. The power row runs at tt only.

### A vb tap slip against the model (planted and caught; not in CI)

The vb2 tap resistor typed a tenth of its value (l=6.673 for 66.73; a patch that was
tests/faults/vb_tap.patch): vb2 near 0.04 V, so the second section steps near the first. Runs on a
patched copy (signoff sim, tt, extracted core; the model's figures from the same drives refitted
tied, as above):

| at tt | without the slip | with it |
|---|---|---|
| tune: band 1 at 0.4 V (f_max) | 1.8908 GHz | 1.8706 GHz (cover_high, at least 1.88: missed) |
| tune: band 0 at 1.4 V (f_min) | 1.7013 GHz | 1.6962 GHz |
| tune: Kvco ratio band 0 / band 1 | 1.57 / 1.55 | 1.98 / 1.99 (held: the swing averages the two coinciding steps) |
| tune: Kvco peak | -128 (band 0) and -148 (band 1) MHz/V at 0.8 to 1.0 V | -129 and -143 MHz/V at 0.6 to 0.8 V |
| model: fitted centres v1, v2, v3 | 0.576, 0.954, 1.331 V | 0.512, 0.697, 1.518 V (v2 down 0.26 V) |
| model: dc, w | 0.237 pF, 0.421 V | 0.247 pF, 0.412 V |
| model: band 1 at 0.4 V | 1.8853 GHz | 1.8619 GHz |
| model: f_err_pct | 0.349 | 0.584 |

In CI this fault (fails = "spec:cover_high") was caught (the CI run of 846d52b: faults 2 of 3, the
Rcm slip the listed miss), but the sign-off runs faults after every row, and its tune run at tt
(386 s) was the last thing CI waited for: that run took 2539 s against the 40 minutes. The model's
row stays met with the slip (the model is refitted from the slipped circuit and follows it), so it
is not the row that catches it. CI's bias fault is the buffer's bias diode (above), caught by the
out bench at tt. With the untied fit the same drives give v 0.381, 0.724, 1.404 V against
0.770, 1.194, 1.293: the centres move too, but the untied sections also trade dc against w.

### The tuning path's slow tail on the extracted core (L8, make vtstep)

`make vtstep` (benches/standalone.toml, bench vtstep, tt and ff_cold at once, 51 minutes; extracted
core, ip/ as at commit 534a046, unchanged in the release): a 0.1 V step of vtune (0.85 to
0.95 V, band 0) through 2 kOhm; step_df_mhz -13.87 (tt) and -16.83 MHz (ff_cold); tail_frac
-0.032 and -0.055 (the frequency overshoots its settled change by 3.2 and 5.5 % and creeps back),
tail_tau_us 2.55 and 4.64 us. On the schematic (circuit 14262c8) the tail was -0.020 (tt) and
-0.030 (ff_cold). Why the drawn core's tail is larger was not run down (the extraction's wiring
capacitance on the varactor nodes is a likely part). The loop sees it as a slow pole-zero doublet
of 3 to 5.5 % at 35 to 60 kHz. Not changed here; in the datasheet.

### Failures met in this work, causes and fixes

1. **The first drive frequency from .ac was 3.5 % high**, and a point driven there came out 0.24 %
   off its own resonance: the rest's reactance moves with frequency. Fix: rounds that move the
   drive to the last w0 (converged within 0.2 %; 0.068 of that reaches w0).
2. **CI ran over its 40 minutes** with the model bench: 2539 s (the run of 846d52b). The sign-off
   starts the benches in the order of the rows, not of the [[bench]] entries (reordering them
   changed nothing), and model_agreement is the lock's last row, so the five model runs (12.3 min
   each alone) started 21 minutes in; the faults run after every row, and the vb tap slip's tune run
   at tt (386 s) came last. Fixes: the bench runs its transistor staircase beside its fit (6.7 min a
   corner alone); the bias fault moved to a row the out bench judges at tt only (the diode ten times
   too wide, on swing at every corner, still took 322 s of fault runs, two or three at a time: 2416 s
   for the run of 220e93d); the release's run is below 40 minutes (README).

## Datasheet plots and pushing

### The generators (doc/gen/)

- `make plots` (doc/gen/plots.tcl, gnuplot's pngcairo terminal; the target installs Debian's
  gnuplot-nox when gnuplot is missing) reads one sign-off run folder (SHEET_RUN, default
  build/signoff/wing_tune) and writes doc/plots/tune_freq.png, tune_kvco.png, phase_noise.png,
  startup.png and model.png (640 x 420, each under 60 kB or the run fails). It prints the run folder
  and every file each plot read, and fails on a missing corner, file or line; the five PNGs replace
  the ones in doc/plots/ only when all five were made. Data and gnuplot scripts go to build/plots/.
- model.png: the model's frequency error (f_model - f_tr) / f_tr in % against vtune, both bands,
  every corner of the limits, from spec/model/CORNER/command.log of the model bench (the 22 table
  lines after "model: band vtune/V ..." and "f_err_pct = X"), with the specification's limit lines
  (+-max of the model.f_err_pct row, 1 %). The reader (sheet::model_log) fails unless the table has
  22 lines, band 0 then 1 at vtune 0.4 to 1.4 V in order, each err equal to its two frequencies'
  (f_model - f_tr) / f_tr to 1e-3 %, and its largest |err| equal to f_err_pct to 1e-3 %.
- `make table` (doc/gen/table.tcl) prints the electrical-characteristics table in Markdown from
  spec/values.csv and the [[spec]] rows of signoff/wing_tune.limits.toml and signoff/wing_tune.toml:
  least, tt and greatest over the corners a row ran at (mismatch rows: least, mean, greatest over
  the samples), unit, limit, where from, source (SHEET_SOURCE), and a line naming the run
  (SHEET_COMMIT). It states figures and limits and does not judge them: the sign-off's
  spec/table.md does. A row with no value prints "not measured" (the model's row today).
- `make pushing` runs the tune bench at tt with vdd 1.7 and 1.9 V (both at once, build/pushing/)
  and prints the table below (doc/gen/pushing.tcl).
- tests/sheet.test (run by `make test`): 32 tcltest cases on known answers (the logs' readers,
  Leeson at 1 MHz, the table's least/tt/greatest and sample mean, pushing in MHz/V and its sign, the
  start-up envelope and t90 of a known ramped sine, the model log's 22 errors with its largest |err|
  negative in band 0 and, in the other order, positive in band 1) and on missing or garbled inputs
  (for the model log: f_err_pct 0.002 % or a factor of 2 off the table, no f_err_pct line, no
  header, a garbled number, 21 lines, a line cut out, a line out of order, an err of the wrong
  sign; the limit row missing or given twice).

### The committed plots

doc/plots/*.png: first made by `make plots SHEET_RUN=...` from the clean-clone CI run of commit
aab1bd0 (configuration signoff/wing_tune.toml: extracted wt_core, schematic wt_bias, wt_buf,
wt_ind; 2026-12-25), the figures below; the committed PNGs are made again, with model.png, from the
clean-clone CI run of commit d5b4529 (the run of the README's table; SHEET_RUN set to that clone's
build/signoff/wing_tune), whose transistor figures are the same as aab1bd0's.

- tune_freq.png, tune_kvco.png: spec/tune/CORNER/post.log, the five corners, both bands; K of each
  0.1 V step at its midpoint. Largest |K| 181 MHz/V (ff_cold, band 1, 0.85 and 0.95 V), smallest
  67 MHz/V (ff_hot, band 0, 1.35 V).
- phase_noise.png: the pn row's worst point, ff_cold, band 1, vtune 0.9 V (f0 1.8967 GHz, -40 C),
  total -112.64 dBc/Hz at 1 MHz. Leeson's curve from the log's Q 8.285, Ps 1.876 mW, F 12.1,
  fc 6.549 MHz through meas/leeson.tcl at 233.15 K gives -113.87 dBc/Hz at 1 MHz, the log's value
  (the generator fails beyond 0.05 dB). The FM terms (vtune -123.55, vb taps -122.22, tails
  -125.33 dBc/Hz at 1 MHz) are drawn as 1/fm^2 from those values: this assumes their noise white
  beyond the tap filters' 30 to 60 kHz corners, so below those offsets the FM curves are not an
  estimate. Leeson's term, 1/fm^3 up to its 6.5 MHz flicker corner, sets the total below 1 MHz
  (0.5 dB under it at 316 kHz, 1.2 dB at 1 MHz); above, the FM terms fall only as 1/fm^2 and lift
  the total 2.5 to 4.6 dB over Leeson's between 3 and 30 MHz (build/plots/pn.dat).
- startup.png: spec/main/tt and spec/main/ss_cold (the largest t90 of values.csv's startup row),
  peak differential amplitude (max - min) / 2 of v(gp) - v(gn) per cycle, band 0, from the enable
  edge, on a log axis: tt A0 861 mV, t90 0.869 us; ss_cold A0 800 mV, t90 1.078 us (both equal to
  values.csv to 1e-4, recomputed by meas/main.tcl's procedures). The bench seeds the tank with its
  thermal noise (main.spice's trrandom source, about 35 uV); the envelope stays at that floor
  (1 to 30 uV at the divider's gates) while the bias comes up, reaches 1 mV at 0.829 us (tt) and
  1.038 us (ss_cold), and goes from 1 mV to 90 % in 40 ns at both. t90 is set by the bias's start
  and the growth out of the seed, not by the last build-up.

model.png is not in doc/plots/ yet: the CI run of aab1bd0 has no model bench. It is made with the
others by `make plots` from a sign-off run holding spec/model/ at all five corners. A trial of the
generator (2026-12-25): a scratch run folder with the model bench's command.log of its `signoff sim`
runs at tt, ss_hot and ff_cold (extracted core), spec/tune, pn and main of the CI run of aab1bd0 at
those corners, and a copy of the limits with those three corners; all five PNGs made, model.png
39 kB, largest |err| 0.346 % (tt), 0.384 % (ss_hot), 0.319 % (ff_cold), each equal to its
f_err_pct; all five PNGs byte-identical on a second run. Every error is negative (the model low),
largest in band 1 at vtune 0.6 to 0.8 V. With the locked limits (five corners) the same folder fails
on spec/model/ss_cold/command.log, missing, and doc/plots/ is left as it was.

### Supply pushing (make pushing)

tune bench, tt (27 C), vdd 1.7 and 1.9 V (`signoff sim signoff/wing_tune.toml tune --corner tt
--at vdd=V --samples 0 --out build/pushing/vddV`, both at once, by `make pushing`), extracted
wt_core (build/merged/wt_core.spice), schematic wt_bias, wt_buf, wt_ind; the circuit of b2c33f6
(section 1 in its own p-well, n = 0.30). Pushing = (f(1.9 V) - f(1.7 V)) / 0.2 V.

| band | vtune (V) | f at 1.7 V (GHz) | f at 1.9 V (GHz) | pushing (MHz/V) |
|---|---|---|---|---|
| 0 | 0.4 | 1.81718 | 1.82091 | +18.7 |
| 0 | 0.9 | 1.76758 | 1.77122 | +18.2 |
| 0 | 1.4 | 1.71195 | 1.71520 | +16.3 |
| 1 | 0.4 | 1.90738 | 1.91225 | +24.4 |
| 1 | 0.9 | 1.84872 | 1.85345 | +23.7 |
| 1 | 1.4 | 1.78496 | 1.78917 | +21.1 |

The frequency rises with vdd, by 16 to 24 MHz/V: 0.15 to 0.29 of |Kvco| at the same point (band 0
at 0.9 V: 18.2 against 123 MHz/V), so 1 mV on vdd moves f as 0.15 to 0.3 mV on vtune does. Its
cause was not separated by a run; candidates: the tank's common mode is vdd - 0.1 V, so the
reverse-biased drain junctions at dp, dn lose capacitance as vdd rises, and the varactors' bias taps
may move with the supply.

### Failures met on the way (generators)

- pushing.tcl refused its first real input: the tune deck sets `.param vdd` twice (once for each
  band's part), and the first version required one line. Fixed: repeated lines must agree, two
  different values still fail (sheet.test pushing-two-supplies).
- plots.tcl read the point b1_v09 as the octal 09 (Tcl's expr) and stopped. Fixed: the case name
  is read by scan with %d.
- The PNGs came out at 56 to 58 kB with pngcairo and dotted grids; gnuplot's libgd png terminal
  was hardly smaller (45 against 57 kB on tune_kvco). Kept pngcairo with a light solid grid; the
  generator fails a PNG over 60 kB rather than writing it.

## The noise match on the extracted core (M1)

### The sweep at constant frequency (make noise-match)

benches/noise_match.spice on the drawn core's extraction with the MIM plate correction (M2), tt,
1.8 V, 27 C, band 0, vtune 0.9 V, run at commit 162251d (the core before this section: M1 1000 /
0.75 um, 4 C1 units of 15.6 um per half, no C2). make noise-match writes a copy of the merged
netlist whose M1, M2 take width and length from parameters and whose C1 units take their side from
one; per point the bench sets M1 and the C1 units and finds the C2 MIM between the sources that
brings the small-signal resonance within 1 MHz of point 1's (1.8255 GHz), then takes n, F and the
resonator's conductance from .ac and .noise at f0, the flicker corner from .noise at 1 MHz, and
the oscillation's frequency and amplitude from a 45 ns transient started near steady state, as the
pn bench does. meas/noise_match.tcl prints the table; start-up margin = -g_core / g_tank, the
core's small-signal gain over the tank's loss at f0; Leeson's term at 1 MHz (the pn bench's FM
terms are not in it). Tested by tests/noise_match.test. 27 points, 2 x 80 s on one thread each.

| point | M1 W / L (um) | C1 units per half | C2 (pF) | f0 (GHz) | f osc (GHz) | n | F | start-up margin | 1/(n(1-n)) | fc (MHz) | amplitude (V) | Q | Leeson at 1 MHz (dBc/Hz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1000 / 0.75 | 4.00 | 0.000 | 1.8255 | 1.7700 | 0.303 | 10.96 | 1.70 | 4.73 | 4.06 | 1.022 | 8.17 | -114.24 |
| 2 | 1000 / 0.75 | 3.75 | 0.217 | 1.8255 | 1.7741 | 0.276 | 11.55 | 1.62 | 5.00 | 4.06 | 1.055 | 8.11 | -114.21 |
| 3 | 1000 / 0.75 | 3.50 | 0.492 | 1.8252 | 1.7813 | 0.248 | 12.20 | 1.52 | 5.37 | 4.06 | 1.071 | 8.04 | -114.00 |
| 4 | 1000 / 0.80 | 3.50 | 0.244 | 1.8254 | 1.7787 | 0.258 | 12.31 | 1.56 | 5.22 | 3.74 | 1.093 | 8.07 | -114.46 |
| 5 | 1000 / 0.80 | 3.40 | 0.369 | 1.8253 | 1.7821 | 0.246 | 12.59 | 1.51 | 5.39 | 3.74 | 1.095 | 8.04 | -114.33 |
| 6 | 1000 / 0.80 | 3.00 | 1.066 | 1.8251 | 1.8030 | 0.194 | 13.81 | 1.26 | 6.40 | 3.74 | 0.999 | 7.87 | -112.85 |
| 7 | 1000 / 0.85 | 3.50 | 0.000 | 1.8258 | 1.7764 | 0.269 | 12.42 | 1.60 | 5.08 | 3.46 | 1.113 | 8.10 | -114.87 |
| 8 | 1000 / 0.85 | 3.30 | 0.251 | 1.8254 | 1.7830 | 0.244 | 12.99 | 1.50 | 5.42 | 3.46 | 1.120 | 8.03 | -114.63 |
| 9 | 1000 / 0.90 | 3.25 | 0.070 | 1.8255 | 1.7817 | 0.248 | 13.28 | 1.52 | 5.36 | 3.22 | 1.147 | 8.04 | -115.01 |
| 10 | 1000 / 0.90 | 3.10 | 0.302 | 1.8254 | 1.7889 | 0.228 | 13.74 | 1.43 | 5.69 | 3.22 | 1.134 | 7.98 | -114.66 |
| 11 | 1000 / 0.90 | 3.00 | 0.490 | 1.8253 | 1.7948 | 0.213 | 14.06 | 1.36 | 5.96 | 3.22 | 1.107 | 7.93 | -114.27 |
| 12 | 1000 / 0.90 | 2.50 | 2.492 | 1.8252 | 1.8286 | 0.127 | 15.67 | 0.84 | 9.02 | 3.22 | 0.033 | 7.59 | -82.75 |
| 13 | 1000 / 1.00 | 2.50 | 1.500 | 1.8264 | 1.8275 | 0.148 | 15.93 | 0.97 | 7.94 | 2.82 | 0.274 | 6.17 | -100.64 |
| 14 | 1000 / 1.00 | 2.00 | not found: no C2 within 1 MHz in 12 steps | | | | | | | | | | |
| 15 | 1000 / 1.20 | 2.00 | not found: no C2 within 1 MHz in 12 steps | | | | | | | | | | |
| 16 | 1000 / 1.20 | 1.50 | not found: no C2 within 1 MHz in 12 steps | | | | | | | | | | |
| 17 | 900 / 0.75 | 4.00 | 0.287 | 1.8254 | 1.7767 | 0.295 | 10.65 | 1.62 | 4.81 | 4.38 | 1.018 | 8.10 | -113.96 |
| 18 | 800 / 0.75 | 4.00 | 0.588 | 1.8251 | 1.7846 | 0.287 | 10.28 | 1.53 | 4.89 | 4.78 | 1.002 | 8.03 | -113.54 |
| 19 | 800 / 0.75 | 4.50 | 0.188 | 1.8255 | 1.7782 | 0.340 | 9.31 | 1.67 | 4.45 | 4.78 | 0.943 | 8.12 | -113.58 |
| 20 | 700 / 0.75 | 4.00 | 0.903 | 1.8249 | 1.7937 | 0.277 | 9.85 | 1.43 | 4.99 | 5.27 | 0.968 | 7.93 | -112.93 |
| 21 | 700 / 0.75 | 5.00 | 0.155 | 1.8255 | 1.7832 | 0.383 | 8.17 | 1.66 | 4.23 | 5.27 | 0.863 | 8.10 | -112.97 |
| 22 | 600 / 0.75 | 5.00 | 0.401 | 1.8252 | 1.7902 | 0.377 | 7.74 | 1.54 | 4.26 | 5.90 | 0.846 | 8.01 | -112.49 |
| 23 | 600 / 0.75 | 6.00 | out of reach: below the target with no C2 | | | | | | | | | | |
| 24 | 500 / 0.75 | 5.00 | 0.643 | 1.8248 | 1.7993 | 0.370 | 7.21 | 1.41 | 4.29 | 6.74 | 0.804 | 7.90 | -111.69 |
| 25 | 500 / 0.75 | 6.00 | 0.200 | 1.8254 | 1.7993 | 0.462 | 6.33 | 1.48 | 4.02 | 6.74 | 0.688 | 7.96 | -110.97 |
| 26 | 400 / 0.75 | 6.00 | 0.396 | 1.8251 | 1.8091 | 0.458 | 5.80 | 1.31 | 4.03 | 7.91 | 0.621 | 7.84 | -109.67 |
| 27 | 400 / 0.75 | 7.00 | 0.124 | 1.8255 | 1.8125 | 0.533 | 5.37 | 1.29 | 4.02 | 7.91 | 0.513 | 7.83 | -108.32 |

What the table says:

- At constant frequency F falls as n rises (10.96 at n = 0.30 to 5.37 at 0.53), as the .noise-only
  sweep of the first circuit found, but the tail current is fixed, so the amplitude falls as
  (1 - n) (1.02 V to 0.51 V) and Ps with its square: Leeson's term is best near n = 0.25 to 0.30
  (-114.0 to -114.2 at L = 0.75) and 0.3 to 6 dB worse above n = 0.34. The finding's F = 6.4 with
  C1 doubled was F alone, 171 MHz lower; at one frequency the lower F does not pay.
- The start-up margin peaks near n = 0.30 (1.70) and falls below it (1.62 at 0.28, 1.52 at 0.25,
  1.04 at 0.16 where the oscillation barely lives). Points 12 to 16 (longer M1 with few C1 units)
  start too weakly or not at all.
- A longer M1 (points 4 to 11) lowers the flicker corner (4.06 MHz at 0.75 um, 3.74 at 0.8, 3.22 at
  0.9) and lifts the amplitude: up to 0.8 dB better Leeson (-115.01 at L = 0.9, n = 0.25), at a
  start-up margin of 1.43 to 1.60.
- Narrower M1 (points 17 to 27) shrinks C2' so that n can rise at the same frequency, and only
  makes the term worse: gm falls with Cgs and the flicker corner rises (7.9 MHz at 400 um).

n is chosen from the table with the start-up row as the bound: core_start (gneg at 10 mV drive, at
least 1.0 mS at every corner) is tightest at ss_hot. L = 0.8 with n = 0.26 (point 4, C2 0.24 pF,
C1 14.58 um units) was drawn, extracted (DRC, LVS clean) and gave 0.909 mS at ss_hot (signoff sim
signoff/core.toml gneg --corner ss_hot): out. Point 1 is drawn: M1 1000 / 0.75 um, C1 4 units of
15.6 um per half, no C2 MIM; n = 0.30, Leeson's term -114.24 (point 2, n = 0.28 with a C2 MIM, was
drawn for a while and left the weak end of vtune short of start-up margin: N5). DRC and LVS clean
(signoff run signoff/core.toml --only drc,lvs).

### The stretch row (phase_noise_stretch, -115 dBc/Hz at tt): three attempts

pn at tt (signoff sim signoff/wing_tune.toml pn --corner tt, extracted core with the plate
correction; the worst of the six points is band 1, vtune 0.9 V, where Kvco is largest):

| attempt | change | b1, 0.9 V: Q / Ps / F / fc | Leeson / FM vtune / FM vb / FM tail | total, worst of six |
|---|---|---|---|---|
| 1 | divider from the sweep: n 0.28, C2 MIM (point 2) | 8.02 / 1.81 mW / 11.4 / 4.2 MHz | -114.44 / -124.48 / -122.75 / -132.61 | -113.43 |
| 2 | attempt 1's divider at L = 0.8 (point 4) | 8.00 / 1.94 mW / 12.1 / 3.9 MHz | -114.73 / -124.63 / -122.89 / -134.44 | -113.71 |
| 3 | attempt 1 with the varactor bias resistors halved (4.9 -> 2.45 kOhm) | 7.72 / 1.73 mW / 11.0 / 4.2 MHz | -114.06 / -124.55 / -124.71 / -133.44 | -113.31 |

Attempt 2 is the best figure, -113.71 dBc/Hz, but its core_start reads 0.909 mS at ss_hot: not
taken. Attempt 3 takes 2 dB off the vb term and loses more in Q (7.68 -> 7.42 at band 0). The
release's divider is point 1 (n = 0.30, no C2; N5), with section 1 of the varactors in its own
p-well (N4): -113.44 dBc/Hz at tt, the worst point band 1 at 0.9 V (pn, circuit of 6fb54d1). Why -115 is
out of reach here: with both FM terms gone the total would be Leeson's term alone, -114.44 at the
worst point; 1.6 dB more needs F / Ps 1.6 dB lower: about 20 % more tail current, Ps growing as its square
(power is 13.0 mW of 14 at tt, and 14 at 110 uA is a row now), a tank Q above the inductor model's 8.0 (the
specification's part), or the longer M1 of attempt 2 and more (L = 0.9 gives the Leeson term
-115.0 in the sweep) with the start-up margin that core_start then lacks. The row stays printed as
a stretch missed with its best figure.

## The review of the extracted core repaired (M2 to M10)

### MIM plate correction (M2; layout/merge.tcl, make mim-fit, make tune-magic)

The kit's Magic tech orders the MIM plane after the metals, so capm does not shield: Magic counts
metal 4 over metal 3 straight through each MIM's top plate. One cap_mim_m3_1 unit extracted alone,
with the kit's tech and with a copy whose plane order puts capm between metal 3 and metal 4, at 7
sizes (15.6, 10, 12.9, 5.05 um square, 15.6 x 10 both ways, 30 x 8; make mim-fit, Magic in batch):
the difference is dC = 84.03 aF/um2 w l - 4.338 aF/um (w + l) - 9.39 aF, residual under 0.04 aF;
20.30 of Magic's 22.17 fF at 15.6 um, 8.31 of 9.49 fF at 10 um. That field ends on the top plate,
whose own capacitance the kit's model holds, so merge.tcl subtracts dC per MIM from Magic's
capacitors on its plate pair (largest first, never below zero), prints what it took per pair and in
total, and fails when a pair has less than its MIMs' dC, when more than half of Magic's wiring
capacitance would go, or on a MIM without w or l or of another model. It keeps the fringe onto
metal 3 beyond capm (1.87 fF a 15.6 um unit, about 30 aF/um of edge): that field is real (the
generator's 0.2 um capm border, core.tcl's bottom-plate bars); whether the kit's perimeter term
already holds it is not documented (removing it too would lift f_min about 1.4 MHz more). On the
whole core extracted both ways the formula is within 0.7 fF of the difference on dp-sp, 0.5 fF on
each varactor pair, 0.16 fF on the bank; on vg-vss it is 10.6 fF short (203.0 against 213.6 fF),
not traced. On the core of this release: 678.8 of Magic's 2913.7 fF removed (77 % kept). Tests:
tests/merge.test (a one-unit known answer that a factor of 2, w w for w l or a flipped sign
fails; too little C; the half guard; garbled lines).

The tune bench at tt on both counts (before the core's re-centring: Magic's count 1.7013 / 1.8908
GHz, corrected 1.7161 / 1.9038: the correction lifts f_min 14.8 and f_max 13.0 MHz). The plan of
this release is centred on both (below, "The frequency plan").

### Benches start settled (M3; benches/start.spice)

Benches that start the tank from .ic also started the varactor taps at their DC levels. Within
20 ns the sections' charge lifted vb1 from 0.0488 to 0.0970 V (vb2 +9 mV, vb3 -1.7 mV; tt, band 1,
vtune 0.4 V). Cause: at a fixed charge vx's mean rises with the swing, since the channel's
capacitance is larger below it than above, and the 4.9 kOhm resistors return that charge into the
tap, which then decays over 2.5 us, long after every bench has measured (moving vx's .ic by
+-0.2 V changed the jump by 3.6 mV only: the antisymmetric MIM charge cancels at the shared tap).
Fix: benches/start.spice; each run takes an op, two 30 ns pre-runs and a secant step that starts
each tap (and vg, N1) lower by its jump, so that it lands on its DC level (tune tt: vb1 0.0497 V, vb2,
vb3 within 0.1 mV). In tune, out (and out90, out110), pn and cm. At tt, extracted core (before the
core change of M1): tune cover_high 1.890777 -> 1.885764 GHz, cover_low 1.701275 -> 1.700770,
ranges 110.12 / 126.52 -> 106.47 / 122.21 MHz, overlap 47.13 -> 43.69 MHz, Kvco ratios 1.567 /
1.551 -> 1.428 / 1.430; out var_vgx_max 1.6225 -> 1.6582 V (the jump hid 36 mV of gate stress),
swing 885.89 -> 885.13 mV, power 13.007 -> 12.992 mW; pn -113.26 -> -113.38 dBc/Hz (the worst
point's Kvco had been read with vb1 48 mV high); cm 40.37 -> 40.43 dB. CPU a run: tune 276 -> 340 s,
out 73 -> 110, pn 175 -> 262, cm 49 -> 61.

Reference (tune only, its first step, band 1, vtune 0.4 V, all at 5 ps): started 12.5 us later
(5 time constants of vb1, 2.3 of vb2, vb3) it reads 1.8861 GHz; the settled start 1.8854, the old
start 1.8904: the error goes from +4.3 to -0.7 MHz, 84 % of it removed, not within the 1 MHz
rounding: the taps settle, while oscillating, at a level that is not their DC one (vb1 0.0375 V at
12.55 us against DC 0.0488; that run was at reltol 1e-3, whose gate leak drifted vg: N1). The
reference for out, pn and cm is make late (N1, below); the model bench's drives start settled too
(The model's drives started settled, below).

*Failure:* the first settled tune deck wrote its data as tune_b{$b}.dat and saved the taps on the
.save v(gp) v(gn) line, which meas/model.tcl edits to build its staircase; fixed by one wrdata line
per band and a .save line of its own.

### Varactor junction and gate stress (M4, M5; out, make stress)

The out bench prints the lowest vx of the sections whose source and drain meet the substrate
(sections 2 and 3; vx_min_v) and the largest gate to vx of all six (var_vgx_max_v). Section 1,
whose trough is the deepest (vb1 0.05 V), sits in its own p-well with its body on vx and has no
junction on vx; the stretch of Kvco that a higher vb1 had cost is back (N4, below). make stress
runs the same print with vtune at 1.55 V, the datasheet's absolute maximum of vtune (N4).

### Buffer sinks' headroom (M7) and power at 110 uA (M6)

The out bench prints the sinks' lowest Vds and its margin over the BSIM4 Vdsat. With W = 30 sinks
at 0.6 mA (20 uA/um) the margin was -0.026 V at ss_cold and -0.065 V at ss_hot: the sinks left
saturation (the sink current dipped to 0.43 mA in band 1 at vtune 0.4 V). *Failure:* the buffer's
own bench, driven at 0.37 V peak, hid it: the whole circuit swings further. Fix: W = 90 L = 0.5
sinks at 0.45 mA, nine times a W = 10 diode fed 50 uA: margin 0.102 V (ss_cold), 0.107 (ss_hot),
0.261 (tt), 0.417 (ff_cold), 0.422 (ff_hot); the swing falls about 2 % (805 against 825 mV at
ss_cold). Tried at ss_cold: W = 45 at L = 0.5 left +0.039 V, W = 45 at L = 0.25 +0.085 V.

benches/out110.spice is out90's twin (a second 10 uA source adds current into irx); the project's
row power_iref110 (at most 14 mW at tt). *Failure:* 14.348 mW with the old bias. Fix: the buffer's
0.35 mA above, the tails (and the swing) unchanged: 13.747 mW; power at 100 uA 12.44 mW at tt;
swing_iref90 573.5 mV at ss_hot. The planted bias fault follows the diode (w = 1 for w = 10):
26.39 mW at tt on a patched copy, caught by power.

### The frequency after enable (M9; make settle, meas/main.tcl)

make settle runs the main bench's drive on to 6 us at tt and ss_cold (benches/settle.spice, 5 ps):

| figure | tt | ss_cold |
|---|---|---|
| frequency at 6 us | 1.75541 GHz | 1.717895 GHz |
| within 1 MHz of it from (after en) | 4.86 us | 4.99 us |
| the one-shot's end (after en) | 3.443 us | 3.994 us |
| step at the one-shot's end | 0.077 MHz | 0.074 MHz |
| band 1 drift, 2.0 to 2.5 us | 4.68 MHz | 6.31 MHz |
| slope over the last us | 0.89 MHz/us | 1.02 MHz/us |
| vb3 change after the one-shot | +24.4 mV | +20.0 mV |

(circuit before the merge with M1's divider; the frequency at 6 us is itself still moving, so the
time to 1 MHz is a lower bound.) Cause: vb2 and vb3 charge through the one-shot's bypass with
R_i C_i (60 kOhm x 22 pF for vb3: 1.2 us at tt, 1.5 us at ss_cold), starting when pg comes up, 0.5 us
after en at tt and 0.75 us at ss_cold. When the one-shot ends vb3 is still 90 mV short (0.637 V
against 0.726 at tt), and the rest settles through 250 kOhm x 22 pF. vb1 is settled within 0.5 us.

meas/main.tcl now judges a band steady against the 20 periods that end t_steady = 200 ns earlier
(frequency within 0.05 %, amplitude 5 %); tests/main.test: 0.1 % drift up and down in either band
fails, 0.025 % passes in both orders, a 0.12 % staircase that the old 10 + 10 rule passed fails,
a missing t_steady and an over-long span are refused. *Failure:* with it, main at tt (2.1 us) gave
band 0 +0.089 % and band 1 +0.112 %: bands_ok 0 (ss_cold +0.118 / +0.141 %).

*Attempt (not kept):* 7 copies (vb3) and 3 (vb2) of each tap's half leg and resistor joined the tap
while the one-shot lasted: band 1 became steady (+0.011 % at ss_cold, +0.004 % at tt), band 0 still
drifted (+0.51 % at ss_cold, +0.071 % at tt), t90 grew 1.08 -> 1.19 us at ss_cold (ten more leg
gates on pg), and a 0.9 to 1.1 MHz step appeared at the one-shot's end (the copies' resistors cut
off before their legs). A working fix needs the taps settled about 1.2 us after en: more boost, a
faster pg, the legs switched off before the resistors. Not done in this release: the drift stays.

That was the release's stop-gap: main judged band 0 after the one-shot had ended (band at
4.30005 us, stop 5 us, 5 ps; tt bands_ok 2, band 0 +0.009 %, band 1 +0.010 % over the last 200 ns,
t90 0.838 us; ss_cold +0.011 / +0.011 %, t90 1.042 us; about 840 s of CPU each).

**The fix: the taps boosted while the one-shot lasts (ip/wt_bias.spice, "tap boost").** Copies of
each tap's half leg and resistor (3 for vb1, vb2 and v09, 7 for vb3, the slowest with 22 pF at
0.75 V) join their taps through transmission gates (nfet 4, pfet 8 um, n-well on the tap) while fst
is high, so each filter charges about n + 1 times faster. The copies' legs sit on a gate line of
their own, pgc, made by two more quarter units on gt into two diode legs; pg keeps its load, so the
mirror's start-up is unchanged (the first attempt hung ten leg gates on pg: t90 1.08 -> 1.19 us at
ss_cold). When fst falls a pfet pulls pgc to vdd and the gates open together, and the copies'
resistors stay on their own nodes, so no tap sees a copy's resistor without its leg. A bias-only
bench (wt_bias with the core's tap loads, en at 10 ns, not committed) gave the time for each tap to
come within 0.5 % of its final level: before, vb3 10.8 us (tt) / 10.9 us (ss_cold), vb2 6.6 / 7.1,
vb1 2.1 / 2.7, v09 2.5 / 9.9 us; with the boost vb1 1.21 / 1.50, vb2 1.11 / 1.28, vb3 1.07 / 1.64,
v09 1.23 / 1.51 us (ff_hot 1.14 us at most); pg itself settles at 0.92 us (tt) and 1.22 us
(ss_cold), the floor. Supply current after the one-shot unchanged (6.87 mA at 40 us, tt).

*Failure met on the way:* at ff_hot the taps fell about 10 % after the one-shot (vb3 0.683 ->
0.616 V, v09 0.818 -> 0.736 V) and came back only 20 to 27 us later. Cause: pgt's off switch
(pfet W = 1 L = 0.15, on vdd) leaks, when off, into the 1 MOhm pgt filter: at 105 C enough to lift
pgt 13.5 mV above pg and cut every tap leg's current. Fix: that switch at W = 0.42 L = 1 (a few
percent of the leakage); pgt then equals pg and the taps hold at ff_hot (vb3 0.683 V). gt against
iref and vg against vgr differ by under 0.2 mV: no other filter leaks. This moved the hot corners'
tap levels up by about 10 % from the release's (tune and out at ss_hot, ff_hot re-run in CI).

make settle on the release's circuit (b2c33f6: the boost, pgt's switch, section 1 in its own
p-well, vb 0.05 / 0.39 / 0.65 V, n = 0.30; band 0 to 2.5 us, then band 1 to 6 us; the band-0 time
is against band 0's last block, the band-1 figures against the frequency at 6 us):

| figure | tt | ss_cold |
|---|---|---|
| band 0 at 2.5 us | 1.712189 GHz | 1.670159 GHz |
| band 0 within 1 MHz of it from (after en) | 0.99 us | 1.22 us |
| band 0 drift, 2.0 to 2.5 us | -0.004 MHz | -0.033 MHz |
| band 1 at 6 us | 1.785625 GHz | 1.749587 GHz |
| band 1 within 1 MHz of it | from the band change | from the band change |
| band 1 drift, 3.0 to 3.5 us | -0.080 MHz | 0.035 MHz |
| the one-shot's end (after en) | 3.444 us | 3.995 us |
| step at the one-shot's end | -0.083 MHz | -0.104 MHz |
| slope over the last us | 0.187 MHz/us | 0.109 MHz/us |
| vb3 change after the one-shot | -0.82 mV | -0.23 mV |

The main bench judged band 0 at 2.00005 us and band 1 to 2.6 us (from 4.30005 and 5 us), before
the one-shot ends (its step there is under 0.1 MHz), and then at 1.70005 and 2.2 us (the CI-time
section below). Against the 5 us run on the same circuit
(signoff sim main, the 5 us deck on a scratch copy): tt f_b0 1.709295 / 1.709288 GHz, f_b1 1.778823 /
1.778917 GHz (the 5 us run reads band 1 after the one-shot's step), amplitudes 887.0 / 886.7 and
981.9 / 984.6 mV, t90 0.8350971 / 0.8350968 us, bands_ok 2 / 2; ss_cold f_b0 1.663559 / 1.663644,
f_b1 1.737634 / 1.737695 GHz, amplitudes 834.5 / 832.9 and 917.3 / 917.3 mV, t90 1.038307 /
1.038306 us, bands_ok 2 / 2; steadiness over the last 200 ns +0.005 / +0.002 % (ss_cold, 2.6 us).
The judged figures (bands_ok, t90) are equal; frequencies within 0.1 MHz: taken.

### Maximum step of the out bench

out at tt, 2.5 ps against 5 ps (same deck, the release's circuit before the fixed MIM's last
change): swing 911.60 / 911.55 mV, antiphase 0.14893 / 0.14889 deg, power 12.435 / 12.438 mW,
every stress figure within 0.1 mV; 165 s against 123 s (the settled start's pre-runs already run at
5 ps). Taken: 5 ps for out, out90, out110 (one deck).

### The frequency plan on both counts (M2)

tune at tt with the settled start (M3), the noise-match divider (M1) and vb1 at 0.2 V (M4), on the
extraction with the plate correction and on Magic's count as it stands (make tune-magic):

| bank MIMs / fixed MIM (um) | corrected: cover_low / cover_high (GHz) | Magic's count: cover_low / cover_high (GHz) | overlap at tt (MHz) |
|---|---|---|---|
| 12.9 / 5.05 (before) | 1.7215 / 1.9105 | 1.7060 / 1.8966 | 52.9 |
| 12.9 / 5.85 | 1.7144 / 1.9003 | 1.6988 / 1.8861 | 52.3 |
| 13.55 / 5.05 | 1.7147 / 1.9101 | 1.6992 / 1.8962 | 44.8 |
| 13.85 / 5.05 (kept) | 1.7115 / 1.9099 | 1.6959 / 1.8960 | 41.0 |

The two counts sit about 14 MHz apart at both ends, so the condition is a span: Magic's cover_high
less the corrected cover_low at least 170 MHz (1.885 - 1.715 GHz). A larger fixed MIM moves both
bands down but compresses them (the span fell 175.1 -> 171.7 MHz); a larger bank step lowers band 0
alone (184.7 MHz with 13.85 um). Kept: 8.5 MHz inside cover_low on the corrected netlist, 11.0 MHz
above cover_high on Magic's count; overlap at ss_hot 26.4 MHz (tune ss_hot, 15 the limit), ranges
95.6 / 110.5 MHz there. DRC and LVS clean (signoff run signoff/core.toml --only drawn).

*Failure:* the fixed MIM was tried first (5.05 -> 5.85 um): cover_low came inside (1.7144 GHz) but
Magic's cover_high fell to 1.8861 GHz, 1.1 MHz of margin. Cause: extra fixed capacitance shrinks the
tuning ranges as it lowers the bands. Fix: the bank step instead.

### Other steps checked against the runs they replace

- The settled start's pre-runs at 10 ps (from 5): out at tt gives the same figures (swing 911.55 /
  911.56 mV, power 12.438 mW, every stress figure within 0.1 mV), tune at tt the same cover figures
  (1.7144 / 1.9003 GHz, Kvco ratio 1.9578 / 1.9581); out 123 -> 92 s.
- out's measuring run shortened from 55 to 35 ns (measured 20 to 35 ns): swing 911.8 against
  911.6 mV, but antiphase 0.126 against 0.149 deg, not within its rounding: not taken.
- The model bench's staircase at 5 ps (from 2.5): model at tt f_err 0.127 -> 0.110 % (the 156 ppm
  that 5 ps reads low), the fitted law and t90 unchanged: taken.
- KLU (option klu) on the tune deck, 200 ns at tt: 53.7 s of CPU with it against 54.6 without
  (under 2 %): not taken.
- Seen in that model run (tt, the release's circuit): the tied fit put all three section centres at
  0.9917 V with one width 0.571 V, one broad step instead of three (with vb1 at 0.05 V the centres
  were 0.61, 0.95, 1.31 V); model_agreement still reads 0.110 %. With vb1 at 0.2 V the first step
  moved up toward the second, and fit::tanh3 -tie 1 found the merged law closer; not looked into
  further in this release.

### Failures met in this work, causes and fixes (besides those above)

- **The CPU time was not in the runs' logs.** ngspice 45's rusage figures are wall-clock (8.68 s on a
  run held 3 s by SIGSTOP, against 5.5 s of user and system time from /usr/bin/time), and the decks
  quit without them. Fix: bash's time around make signoff for the total, and meas/cpu.tcl sampling
  /proc by run folder for each bench's share (a lower bound: signoff's own work, Magic and netgen
  outside spec/ and up to 0.5 s a process are not given to a bench).
- **The noise-match test wrote into the project's root.** Its first cut made its case folders with
  file mkdir under tcltest's temporaryDirectory, which is the working folder when the file is run
  alone. Fix: makeDirectory (tcltest removes them; tests/all.tcl gives each file its own -tmpdir).
- **The noise-match bench stopped at M1 wider than 1000 um.** The kit's nfet_01v8 bins end at
  1000 um of total width ("could not find a valid modelname"), and once one point failed to parse
  every later point had no circuit. Fix: C2' grows by M1's length instead of its width.

### M3's reference for out, pn and cm: make late (benches/late.spice)

Band 1, vtune 0.4 V (the largest tap jump), tt, all at 10 ps: the settled start as the benches take
it (op, two 20 ps pre-runs, the secant), measured over out's window 40 to 55 ns, against a start
from the taps' DC levels run to 12.5 us (5 time constants of vb1), measured over 12.54 to
12.555 us; each start again with cm's common-mode kick (30 ns after its start, damping over 20 ns
as meas/cm.tcl takes it). The run on the circuit as it stands is in N1, below.

### CI time: steps and windows checked against the runs they replace

The clean-clone CI run of eb0db48 (the tap boost, vb1 at 0.27 V, main to 2.6 us, the model's
start-up run beside its fit, the two configurations at once) took 1917 s: make signoff 13959 CPU s
in 1886 s elapsed (model 24.2 %, out 22.1 %, main 17.0 %, tune 15.6 %, pn 11.9 %, out90 3.5 %, cm
2.8 %). The model benches, last in the queue, ended it; the planted faults then took 92 s. Every
row met. Taken after it, each against that run's figure at tt (signoff sim, the same circuit,
CPU from bash's time around one run on a machine running 6 to 9 other runs):

- out: the measured run at 10 ps (from 5 ps) and the settled start's pre-runs at 20 ps (from
  10 ps). Swing 894.250 / 894.244 / 894.245 mV (5 ps / 10 ps / 10 ps with 20 ps pre-runs),
  antiphase 0.15994 / 0.15997 / 0.15996 deg, power 12.4287 / 12.4308 / 12.4308 mW, every stress
  figure, the sinks' margin and vx's lowest level within 0.4 mV; 88 / 68 / 53.5 s a run (35 out
  runs in CI, 5 out90, 1 out110 and the two power faults').
- pn: the three measured transients at 5 ps (from 2.5 ps), the pre-runs at 20 ps. l1m -113.2115 /
  -113.2176 / -113.2167 dBc/Hz (2.5 ps / 5 ps / 5 ps with 20 ps pre-runs); 332 / 210 / 179 s.
- tune: 2.5 ps kept at tt, where cover_low and cover_high judge the absolute frequency; 5 ps at the
  other corners (the deck reads the supply after an op: 2.5 ps at 1.8 V). At tt, 5 ps reads f_min
  0.31 MHz and f_max 0.44 MHz low (178 and 229 ppm); ranges 114.13 / 114.07 and 131.72 / 131.63 MHz,
  overlap 43.66 / 43.64 MHz, Kvco ratios 2.2842 / 2.2836 and 2.0784 / 2.0767. At ss_cold: ranges
  108.64 / 108.59 and 128.93 / 128.86 MHz, overlap 33.47 / 33.46 MHz, Kvco ratios 3.5221 / 3.5193 and
  2.9367 / 2.9342 (0.1 % at most); 437 / 234 s. The pre-runs at 20 ps: the tt figures within
  0.01 MHz and 0.0007 in the Kvco ratios (cover 1.712478 / 1.914661 GHz against 1.712479 /
  1.914671), no CPU saved.
- cm: pre-runs at 20 ps moved band 1's damping 45.18 -> 45.42 dB (band 0 47.26 -> 47.28): not taken,
  10 ps kept.
- model: its own start-up run (main's circuit to 1.4 us at 10 ps) dropped. In the eb0db48 run it
  gave t90 0.8351 / 0.9901 / 1.0383 / 0.7535 / 0.7792 us (tt, ss_hot, ss_cold, ff_cold, ff_hot)
  against the main bench's 0.8345 / 0.9900 / 1.0383 / 0.7535 / 0.7800 us: the same run; the main
  bench's t90 stands for the transistors' beside the model's t90_model_us. About 130 s a corner.
  Drives of 25 periods (from 35) were tried: f_err 0.1044 against 0.1206 %, the fitted centre v1
  9 mV and the widths 7 mV apart: not taken.
- main: band at 1.70005 us and stop at 2.2 us (from 2.00005 and 2.6 us). tt: bands_ok 2, t90
  0.8344873 us (equal), f_b0 1.71023 / 1.710232 GHz, f_b1 1.78003 / 1.780027 GHz; ss_cold: bands_ok 2,
  t90 1.038273 us (equal), f_b0 1.66444 / 1.664588 GHz (band 0 0.15 MHz short of its 2 us value,
  steady +0.013 % over its last 200 ns against the 0.05 % rule), f_b1 1.73899 / 1.739043 GHz,
  amplitudes within 0.3 mV; 405 / 473 s.
- .ci/run runs make test beside make layout extract and make signoff (one core for about 30 s).
- main at 10 ps (from 5 ps; taken with reltol 1e-4, circuit of 6fb54d1, tt, signoff sim): bands_ok
  2 / 2, t90 0.8178 / 0.8181 us, f_b0 1.71190 / 1.71085 GHz and f_b1 1.78489 / 1.78366 GHz (620
  and 690 ppm low; main's rows read only bands_ok and t90), amplitudes 882.8 / 882.3 and 966.5 /
  965.8 mV, steady -0.001 % in both; 355 / 218 s of CPU. It pays for most of the tighter
  tolerance's cost (N1).
- Tried and not taken: the model bench's staircase at 10 ps (from 5 ps): f_err 0.098 -> 0.120 % at
  tt, 86 s less CPU a corner, but no shorter a bench (its fit, run beside it, is the longer).

**The model's drives started settled (M3).** meas/model.tcl reads the taps' DC levels from an op in
its .ac deck (tt: 0.2634, 0.3890, 0.7263 V), starts each point's first drive there and every later
one lower by how far the last drive left each tap above it (benches/start.spice's .ic, one secant
step a round, no extra run), and prints drive_taps_mv, the largest distance of a tap from DC at the
end of the two drives that give each point's fit. model at tt: drive_taps_mv 1.95 mV (the
unsettled drives left vb1 about 48 mV high), four rounds as before; f_err 0.1093 -> 0.1206 %,
amp_err 1.410 -> 1.422 %; the tied fit moved from v1 = -0.15 V (its lower bound), v2 0.874,
v3 1.191 V, c0 2.964 pF to v1 0.712, v2 = v3 = 1.131 V, c0 3.241 pF (cb 0.3229 -> 0.3227 pF):
the law is not unique over the fit points, the frequency it gives is (502 s of CPU, without the
start-up run).

## Long runs, the varactors' wells and the weak end of vtune (N1 to N5)

### The tolerance that holds charge (N1)

Every configuration and benches/standalone.toml run ngspice at reltol 1e-4. At the default 1e-3
the MOS gates carry a false DC current in long transients: M1 alone, its gate behind 1 kOhm and
200 pF and its drain and source driven with the circuit's waveforms, reads +5 nA at 20 ps, +150 nA
at 5 ps and +410 nA at 2 ps at reltol 1e-3, under 3 nA at 1e-4 (the kit's nfet_01v8 has
igcmod = igbmod = 0, so a gate carries no DC). In the whole circuit that current flowed out of
wt_core's vg pin and back through xrvg, and vg rose 150 mV in 12 us: the drift of M3 was numerical.
make late, at 1e-5, holds every figure of the settled start within 0.2 % 12.5 us later, all but
vg and cm's damping (below).

make late (band 1, vtune 0.4 V, tt, all at 10 ps; the settled start as the benches take it, over
out's window 40 to 55 ns, against a start from the taps' DC levels run to 12.5 us, over 12.54 to
12.555 us; cm's kick 30 ns after each start), circuit of 6fb54d1, at the configurations' 1e-4 and
again at 1e-5 (a copy of benches/standalone.toml with reltol 1e-5; benches/late.spice now sets
1e-5 itself):

| figure | settled, 1e-4 | 12.5 us later, 1e-4 | difference | settled, 1e-5 | 12.5 us later, 1e-5 | difference |
|---|---|---|---|---|---|---|
| frequency | 1907.729 MHz | 1909.436 MHz | +1.71 MHz | 1909.233 MHz | 1909.979 MHz | +0.75 MHz |
| amplitude at the divider's gates | 1023.1 mV | 1032.9 mV | +9.8 mV | 1022.7 mV | 1024.5 mV | +1.8 mV |
| current from vdd | 6.855 mA | 6.911 mA | +0.055 mA | 6.854 mA | 6.864 mA | +0.010 mA |
| lowest vx (section 1) | -402.3 mV | -408.0 mV | -5.7 mV | -403.3 mV | -403.2 mV | +0.1 mV |
| vb1 / vb2 / vb3 (DC 48.8 / 389.0 / 652.3 mV) | 48.8 / 389.0 / 652.2 mV | 46.3 / 390.1 / 655.2 mV | -2.5 / +1.1 / +3.0 mV | 48.8 / 389.1 / 652.3 mV | 49.0 / 391.4 / 654.1 mV | +0.1 / +2.3 / +1.8 mV |
| vg (DC 1225.1 mV) | 1227.7 mV | 1252.5 mV | +24.8 mV | 1223.6 mV | 1234.0 mV | +10.4 mV |
| cm damping over 20 ns | 39.73 dB | 36.80 dB | -2.94 dB | 41.13 dB | 34.60 dB | -6.53 dB |

At 1e-4 the 12.5 us run still leaks: vg rises 25 mV, and the swing and the supply current follow
it. At 1e-5 vg's rise falls to 10 mV and every other figure but cm's damping holds within 0.2 %
(the frequency within 0.75 MHz, the swing within 1.8 mV, the taps within 2.3 mV). cm's damping
depends on the kick's phase: the settled start kicked at 30.00, 30.13, 30.26 and 30.39 ns (a
quarter period apart; a copy of the late deck, 1e-5) reads 41.13, 46.57, 41.84 and 46.09 dB; the
late start kicked at the same four phases (12.53000 to 12.53039 us; the kicked runs alone, copies
of the late deck at 1e-5, against the late start's run without a kick) reads 34.60, 37.34, 35.15 and
36.92 dB. The late state damps the common mode 6.5 to 9.2 dB less at every phase (means 43.9 and
36.0 dB): not the kick's phase, and not explained (vg's 10 mV and the taps' 2 mV are the state's
only differences found); the long-run figure is still 14.6 dB above the row's 20 dB, while the
cm_stable row, read from the settled start, reads the higher one (signoff/pending review:N1).
vg's remaining rise shrinks with the tolerance (about +147 mV at the default 1e-3, +25 at 1e-4, +10 at 1e-5), so
it is taken as the leak's remainder, not the circuit's; it is not shown converged (a 1e-6 run was
not made). The benches keep 1e-4: their runs are 55 ns to 2.2 us long, over which the leak moves vg
by a few mV at most (its rate at 1e-4 is about 2 mV per us). The tolerance also moves the 10 ps
frequency reading by 1.5 MHz (1907.7 against 1909.2 MHz settled, 0.08 %); the cover rows are read
by tune at tt at 2.5 ps and 1e-4, and how far 1e-5 would move them was not run (cover_low keeps
6.1 MHz, cover_high 17.2 MHz on Magic's count).

### The merged netlist counts a varactor's diffusion once (N2)

Where drain and source are one net, Magic writes half a strip as ad on every finger and the whole
node as as on the first; summing them counted the node one and a half times (XM3 on vxn1: ad 15.95,
as 31.9 um2, where 11 strips of 0.29 x 10 um are 31.9 um2). layout/merge.tcl (one_node) now takes
the whole-node count once and splits it as the schematic writes a 10-finger device (ad 14.5,
as 17.4 um2); it stops when the count cannot be told (tests/merge.test, cases tests/cases/merge/dos*).
The frequency plan is held on both counts at tt: cover_low 1.7139 GHz (6.1 MHz inside 1.72) with
the MIM plate correction (the release's run), 1.6990 GHz on Magic's count; cover_high 1.9104 GHz
corrected, 1.8972 GHz on Magic's count (17.2 MHz above 1.88; make tune-magic on the same circuit).

### Stress at 110 uA at every corner (N3)

out110 (iref 110 uA) runs at every corner for the project's row stress_iref110 (the largest device
pair voltage, at most 1.95 V). At ff_cold (the release's CI run of b2c33f6): pair_max_v 1.877 V
(the band switch's Vgs), varactor gate to vx 1.770 V, followers' Vds 1.549 V, M1's drain to body
2.624 V (a reverse-biased junction), the junction sections' lowest vx -0.208 V; stress_iref110 1.706
to 1.869 V at the other corners. The datasheet's stress and rating figures are taken from
out, out90, out110 at every corner in the release's CI run and from make stress.

### The varactors' wells and a flat Kvco (N4)

A section's nfet with its body on vx (an isolated p-well) is a different capacitor from the same
nfet with its body on the substrate (make varactor-cv, tt, vx at 0 V): with the body tied, the
depletion charge under the gate returns to vx, so in depletion it loads vx (146.6 fF at its least,
vg = 0.1 V) and in accumulation the capacitance rises again (281 fF at vg = -0.6 V); in inversion
419 fF. With the body on the substrate the depletion charge returns to ground and the channel's
depletion capacitance adds in inversion: 140.9 fF (the source-drain junction at 0 V included; less
at the taps' reverse bias) to 597 fF. A tied section swings 272 fF, a substrate one 456 fF, and
the tied one's swing turns back below vtune - vx = 0, where sections 2 and 3 sit at the bottom of
vtune.

*Failure:* all three sections in isolated p-wells (commit b8af016 with vb1 at 0.05 V, vb 0.05 /
0.39 / 0.73 V):
tune at tt read ranges 63.2 / 71.5 MHz (limit 80), overlap -9.4 MHz (limit 15), Kvco ratio 4.64 /
5.10 (limit 4); at ss_cold Kvco reversed sign at 0.4 to 0.5 V (+1.2 MHz/V): the accumulation of
sections 2 and 3. Four coupling units a section (branch run): 76.6 / 86.8 MHz, overlap 10.4 MHz,
ratio 4.71. A large-signal sweep of one section (its coupling MIM driven at 0.45 V peak, 1.75 GHz,
the fundamental current read as a capacitance, vtune and vb swept; a scratch deck, not committed;
it reproduced tune's Kvco at tt within 4 MHz/V) found no vb set with all three tied that met the
ranges, overlap and Kvco ratio together: at a Kvco ratio under 2.5 the least range over tt and
ss_cold was at most 66 MHz with two coupling units a section, 80 with four, 96 with eight (whose
48 MIM units a half would also lower the frequency by their least capacitance). With sections 1
and 2 isolated and section 3 on the substrate at vb3 0.6 V or more (its trough then above 0 V),
the sweep's sets kept 80 to 86 MHz of least range (Kvco ratio 1.85 to 2.38); the sweep read the
drawn circuit's ranges 6 to 9 % low, so about 86 to 93 MHz, short of the about 95 MHz a band that
cover_low, cover_high and a 15 MHz overlap need together: not drawn.

Fix: only section 1 (vb1 0.05 V, whose trough is the deepest) sits in an isolated p-well with its
body on vx; sections 2 and 3 keep the substrate (layout/core.tcl: NISO = 1; one deep n-well a
half). vb3 0.75 -> 0.65 V (xr3 126.09 -> 113.0 um and its boost copies), vb2 0.39 V, vb1 0.05 V
(xr1 7.37 um); the sweep put the flattest range-holding set there. tune (the release's clean-clone
CI run of b2c33f6, settled start):

| corner | Kvco ratio b0 / b1 | ranges (MHz) | overlap (MHz) | f_min / f_max (GHz) |
|---|---|---|---|---|
| tt | 1.74 / 1.68 | 105.6 / 122.9 | 32.0 | 1.7139 / 1.9104 |
| ss_hot | 1.73 / 1.65 | 89.5 / 104.7 | 17.2 | 1.6615 / 1.8384 |
| ss_cold | 2.30 / 2.15 | 102.8 / 122.6 | 23.0 | 1.6717 / 1.8741 |
| ff_cold | 1.78 / 1.70 | 122.9 / 140.9 | 48.6 | 1.7749 / 1.9901 |
| ff_hot | 1.80 / 1.73 | 103.9 / 118.0 | 36.8 | 1.7605 / 1.9456 |

Both Kvco stretch rows (at most 2.5) are met at every corner. The cost: overlap at ss_hot 17.2 MHz
(28.7 before, limit 15). The junctions left on vx are sections 2 and 3's, source-drain to
substrate: their trough is -0.208 V at ff_cold with iref 110 uA, -0.176 V with 90 uA (out110, out90,
ff_cold), under the plan's 0.3 V of forward bias but not none (signoff/pending review:N4).
Section 1's vx falls to -0.475 V (ff_cold, 110 uA) with no junction: its p-well to deep n-well
junction is reverse-biased by vdd - vx.

Gate stress: section 1's low vb1 raises its gate to vx at the top of vtune. make stress with vtune
at 1.55 V (both bands): 1.895 V at ff_cold, 1.877 V at ff_hot, under 1.95 V: the datasheet's
absolute maximum of vtune is 1.55 V (a loop filter that can pull vtune higher must clamp it).

The p-well to deep n-well junction: Magic extracts none, so layout/merge.tcl adds a capacitor from
each isolated vx to vdd, the kit's pw2dn at the drawn area and perimeter at 1.75 V reverse
(38.6 fF; signoff/pending extract:pwell_junction).

### The start-up margin at the weak end (N5)

The feedback divider goes back to n = 0.30: no C2 MIM, C1 4 units of 15.6 um per half (the
noise-match sweep's Leeson term is flat within 0.3 dB from 0.25 to 0.30, and its start-up margin
falls below 0.30). gneg at band 0, vtune 1.4 V (benches/gneg14.spice; the project's row
core_start_v14, at least 1.0 mS; the release's CI run of b2c33f6, signoff/core.toml): 1.651 (tt),
1.128 (ss_hot), 1.995 (ss_cold), 2.063 (ff_cold), 1.316 (ff_hot) mS; core_start at vtune 0.9 V:
1.93, 1.36, 2.35, 2.38, 1.52 mS. Phase noise at tt -113.43 dBc/Hz at the worst point (pn, band 1,
vtune 0.9 V; -113.22 before), -112.84 at worst (ff_cold).

make crossings (the release's circuit, b2c33f6): every bench runs at the four range crossings;
bands_ok 2 everywhere, t90 0.88 us at most, overlap 18.9 MHz at least (x_ff_rchigh), Kvco ratio
2.12 at most, swing 777 mV at least (x_ss_rclow), vx of the junction sections -0.139 V at least
(x_ss_cold_hv). gneg at vtune 0.9 V: 1.05 mS at least (x_ss_rclow). *Miss, listed:* gneg14 at
x_ss_rclow (ss, res and cap low, 1.62 V, 105 C) reads 0.880 mS against the row's 1.0 (1.128 at
ss_hot): the low MIM corner lowers C1 against M1's own C2' (n falls) and the low resistor corner
lowers the varactors' bias resistors, whose loss is largest with the sections in inversion; the two
were not separated by run (signoff/pending crossings:x_ss_rclow). The run before the p-well
stand-in's bias was corrected (6fb54d1, main at 5 ps) gave the same figures within 0.2 MHz and
0.002 mS.

| crossing | gneg 0.9 / 1.4 V (mS) | tune: ranges, overlap (MHz), Kvco ratio | out: swing (mV), power (mW), vx (V) | main: t90 (us) |
|---|---|---|---|---|
| x_ss_cold_hv | 2.295 / 1.949 | 110.8 / 129.0, 36.0, 2.10 | 917.1, 13.81, -0.139 | 0.844 |
| x_ff_hot_lv | 1.601 / 1.366 | 99.3 / 115.2, 26.9, 1.52 | 839.0, 11.11, -0.066 | 0.810 |
| x_ss_rclow | 1.052 / 0.880 | 98.5 / 110.3, 38.5, 2.11 | 777.3, 10.99, -0.109 | 0.879 |
| x_ff_rchigh | 2.732 / 2.369 | 108.5 / 130.7, 18.9, 2.12 | 895.9, 13.71, -0.058 | 0.823 |

### Failures met in this work, causes and fixes

- **pn failed at once when vg joined the settled start.** Its op read no vg: after `reset` the
  netlist's .save line (without vg) applied, not the .control's save. Fix: vg on pn's .save line
  (pn at tt then ran, -113.44 dBc/Hz).
- **The scratch large-signal sweep first read the sections 0.3 V off.** It started with uic and
  .ic on vx only, so the coupling MIM began uncharged and vx sat 0.31 V high after 12 ns (its
  RC is about 6 ns). Fix: an op before each transient; it then matched tune's Kvco at tt.
- **Isolating all three sections lost the frequency plan** (N4, above): cause, the tied body's C-V;
  fix, only section 1 isolated.

### The release's figures (clean-clone CI run of b2c33f6)

.ci/run on a fresh clone, 1197 s (make signoff 8517 CPU s in 1189 s elapsed; model 27.7 %, out
21.8 %, tune 13.6 %, main 11.2 %, pn 10.2 %, cm 3.9 %, out110 3.8 %, out90 3.2 %); make test 324
passed; both configurations SIGNOFF OPEN with only listed rows failing (the start-up rows' tool
rows; the Rcm fault's listed miss). The circuit: section 1 of the varactors in its own p-well,
vb 0.05 / 0.39 / 0.65 V (N4), n = 0.30 with no C2 MIM (N5), reltol 1e-4 (N1), the merged netlist
with each varactor's junction once (N2); extracted core with the MIM plate correction and the
p-well stand-in, wt_bias, wt_buf, wt_ind as schematics. Every row of the table met; worst figures:
startup 1.02 us (ss_cold), cm_stable 40.2 dB (ss_cold), cover_low 1.7139 GHz and cover_high
1.9104 GHz (tt; Magic's count 1.6990 / 1.8972 GHz, make tune-magic on the same circuit), ranges
89.5 / 104.7 MHz and overlap 17.2 MHz (ss_hot), Kvco ratio 2.30 / 2.15 (ss_cold; both stretch rows
met at every corner), phase noise -112.84 dBc/Hz (ff_cold; tt -113.43), swing 711 mV (ss_hot),
swing_iref90 589 mV (ss_hot), antiphase 0.22 deg (ff_cold), power 12.43 mW (tt), power_iref110
13.74 mW (tt), stress_iref110 1.877 V (ff_cold), under mismatch 845 mV / 0.36 deg / 12.83 mW,
model_agreement 0.086 to 0.133 %; core_start 1.36 mS and core_start_v14 1.13 mS (ss_hot). Missed:
the stretch row phase_noise_stretch (-113.43 at tt). Open, in signoff/pending: N1's remainder (vg
and cm's damping in make late), N4's junction sections, the crossing x_ss_rclow at vtune 1.4 V, the
p-well stand-in. The plots in doc/plots/ are made from this run (make plots SHEET_RUN=its folder).
