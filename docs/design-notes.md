# wing-tune: design notes

What was designed, why, what failed and how it was fixed. Every figure names its run and its
source. Unless said otherwise the source is the schematic (ip/*.spice, kind models, no layout) and
the corner is tt (1.80 V, 27 C). "signoff sim BENCH" stands for
`signoff sim signoff/wing_tune.toml BENCH --corner tt`; "the full run" for
`signoff run signoff/wing_tune.toml` (build/signoff/wing_tune/, spec/table.md).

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

## Corners (the full run)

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

## Device stress (R6)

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

### Not done: the frequency plan for the extracted core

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
