* wt_bias: bias, varactor taps, fast start and band logic of wing-tune

* One pfet mirror leg: 25 uA at tt. W=160 L=1 nf=32 (5 um fingers) runs at low density
* (Vdsat about 0.1 V) so the leg drops only 1.21 V at ss_cold and the master's nfet keeps 0.4 V;
* a leg still gives 98% of its current with 0.3 V across it (the vg leg at ss_cold). L=1 for
* matching and low flicker; 2 kOhm degeneration (0.05 V) lets the resistors share the ratio.
.subckt wt_bias_pleg d g vdd
xr vdd s vdd sky130_fd_pr__res_high_po w=1.41 l=7.47
xm d g s vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
.ends wt_bias_pleg

* Half leg: 12.5 uA at the same current density and the same 0.05 V degeneration drop.
.subckt wt_bias_phalf d g vdd
xr vdd s vdd sky130_fd_pr__res_high_po w=1.41 l=16.14
xm d g s vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
.ends wt_bias_phalf

* Varactor tap filter: 250 kOhm res_high_po (w=0.35) into 7 pfet capacitors in accumulation
* (W=40 L=10 nf=4, gate on the tap, the rest on vss; 1.5 pF each at 0.05 V, 2.9 at 0.4 V, 3.1 at
* 0.75 V, .op cgg at tt): 10 pF at vb1, 20 to 22 pF at vb2, vb3, a 31 to 65 kHz corner. Its own
* noise at 1 MHz, sqrt(4kT/R)/(2 pi f C) with R about 232 kOhm, is about 2 nV/rtHz at vb2, vb3.
* The large C holds the pull of a tap's varactor channels (2 x 0.42 pF) to 4 % of their step (the
* slow tuning memory). No DC current flows in it, so its value sets no voltage.
.subckt wt_bias_tapf a y vss
xrf a y vss sky130_fd_pr__res_high_po w=0.35 l=250
xc1 vss y vss vss sky130_fd_pr__pfet_01v8 w=40 l=10 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xc2 vss y vss vss sky130_fd_pr__pfet_01v8 w=40 l=10 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xc3 vss y vss vss sky130_fd_pr__pfet_01v8 w=40 l=10 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xc4 vss y vss vss sky130_fd_pr__pfet_01v8 w=40 l=10 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xc5 vss y vss vss sky130_fd_pr__pfet_01v8 w=40 l=10 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xc6 vss y vss vss sky130_fd_pr__pfet_01v8 w=40 l=10 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xc7 vss y vss vss sky130_fd_pr__pfet_01v8 w=40 l=10 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
.ends wt_bias_tapf

* The 0.9 V tap feeds only the bank's bias: 1 MOhm res_high_po and 3 MIMs 29 x 29 um (5.1 pF).
.subckt wt_bias_tapm a y vss
xrf a y vss sky130_fd_pr__res_high_po w=0.35 l=1002.6
xc1 y vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc2 y vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc3 y vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
.ends wt_bias_tapm

.subckt wt_bias vdd vss iref en band sp sn vg vb1 vb2 vb3 vbank vbuf bandb

* ---- enable logic (CMOS from vdd, L=0.15; drives only switch gates, a few fF)
* en = 0 pulls gt, vg and vbuf to vss and the pfet gate lines to vdd: only leakage remains, and the
* iref that still flows into the reference. Every gate here holds the whole supply at 1.98 V, as
* every 1.8 V gate on the chip does.
xienp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xienn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xie2p en2 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xie2n en2 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- reference and tails
* Reference unit on iref: W=20 L=0.8 nf=4 (5 um fingers) over 1.25 kOhm res_generic_po (0.125 V
* at 100 uA, the tails' degeneration times 28). At 100 uA its Vdsat is 0.16 V (0.20 V hot); L=0.8
* for matching and output resistance of the copies. Its gate is on iref and its drain 4.3 kOhm
* below (0.43 V at 100 uA), so its Vds (about 0.33 V) matches the tails' (0.45 V at sp less the
* 0.125 V of degeneration). A longer L lowers the tails' flicker but their larger Cgs shunts the
* degeneration at f0 and raises the noise factor: no net gain in phase noise (pn; design notes,
* phase noise attempts).
xrx iref dref vss sky130_fd_pr__res_high_po w=1.41 l=17.44
xmref dref iref sref vss sky130_fd_pr__nfet_01v8 w=20 l=0.8 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xrref sref vss sky130_fd_pr__res_generic_po w=1 l=25.93
* Tail gate filter: 1 MOhm res_high_po into gt; gt carries 2 MIMs 22 x 22 um (2 pF), 8 nfet MOS
* capacitors and the tails' gates (2 x 2.4 pF): about 30 pF, tau about 30 us, a 5 kHz corner. The
* capacitors are nfet W=40 L=10 nf=4 in inversion (gt sits at 0.8 V or more): about 2.9 pF each,
* 7 fF/um2, 3.5 times the MIM's density. The gate line's noise moves both tails together, and
* through the swing the frequency (about 50 MHz per mA of tail current, pn): the filter leaves
* sqrt(4kTR)/(2 pi f R C), about 0.7 nV/rtHz at 1 MHz. Start-up (R10) comes from the fast-start
* bypass across xrt (below): gt charges from iref in about 0.3 us.
xrt iref gt vss sky130_fd_pr__res_high_po w=0.35 l=1002.6
xct1 gt vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xct2 gt vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcgt1 vss gt vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcgt2 vss gt vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcgt3 vss gt vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcgt4 vss gt vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcgt5 vss gt vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcgt6 vss gt vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcgt7 vss gt vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcgt8 vss gt vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* Tails: 28 reference units each (W=560 L=0.8 nf=112), its own copy per half: 2.8 mA by ratio at
* 100 uA, 2.5 mA at 90 uA. 28 units: at the crossing ss, res and cap low, 1.62 V, 105 C the core's
* start-up conductance at vtune 0.9 V is 1.052 mS, 5 % over core_start's 1.0 mS (make crossings,
* circuit of b2c33f6), and falls with the tail current; a 29th adds about 0.2 mA and 0.4 mW at
* iref 110 uA to power_iref110's 13.74 mW of 14 (clean-clone CI run of b2c33f6). Each over 45 Ohm of
* res_generic_po (10 um wide for 2.8 mA; 0.125 V, the reference's 1.25 kOhm over 28): gm R about 1.4
* divides the tail's own channel noise by about 1 + gm R, and since the tails' Cgs (2 pF) does not
* short 46 Ohm at f0 the degeneration lowers the noise factor too. Headroom: sp sits at 0.45 V
* (0.38 V at res low) and does not swing below its DC level (outx, scratch copy of the out bench);
* the tail keeps 0.17 V or more against a Vdsat of 0.13 V at ff_cold.
xmtp sp gt stp vss sky130_fd_pr__nfet_01v8 w=560 l=0.8 nf=112 ad=81.2 as=82.65 pd=592.48 ps=603.06
xrtp stp vss sky130_fd_pr__res_generic_po w=10 l=9.26
xmtn sn gt stn vss sky130_fd_pr__nfet_01v8 w=560 l=0.8 nf=112 ad=81.2 as=82.65 pd=592.48 ps=603.06
xrtn stn vss sky130_fd_pr__res_generic_po w=10 l=9.26
* Tail gate off switch: pulls gt to vss when en = 0 (takes about 23 uA of iref through xrt then);
* released when en = 1, gt then charges through the filter.
xmgt gt enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- pfet mirror master: a quarter reference unit on gt sinks 25 uA from the pfet diode leg
* (same 5 um finger and L as the unit, over 5 kOhm res_generic_po, the reference's degeneration
* times 4; on gt so it starts and stops with the tails). Current from vdd at tt with en = 1, by
* design: master 25, replica 100, vbuf 50, taps 4 x 12.5 uA, 225 uA in all, besides the tails.
xmmc pg gt smc vss sky130_fd_pr__nfet_01v8 w=5.1 l=0.8 nf=1 ad=1.479 as=1.479 pd=10.78 ps=10.78
xrmc smc vss sky130_fd_pr__res_generic_po w=0.5 l=51.87
xpm pg pg vdd wt_bias_pleg
* Off switch: pulls the pfet gate line to vdd when en = 0.
xmpg pg en2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Gate line of the tap legs, pgt: pg through 1 MOhm res_high_po (no DC current) with 2 MIMs
* 29 x 29 um (3.4 pF) to vdd: a 47 kHz corner that keeps
* the flicker of the master's nfet and of the reference off the taps; to vdd so supply noise stays
* common to the legs' gate and source. Its own off switch, so the taps stop at once: L=1 at the
* smallest W, since its leakage into the 1 MOhm lifted pgt 13.5 mV and the taps 10 % at ff_hot.
xrg pg pgt vdd sky130_fd_pr__res_high_po w=0.35 l=1002.6
xcg1 pgt vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcg2 pgt vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xmpt pgt en2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- vg replica stack: 4 legs (100 uA) into a W/25 copy of M1 (W=40 L=0.75 nf=8, the same
* 5 um fingers and L as M1), diode-connected, above 4.5 kOhm res_high_po: the replica source sits
* at 0.45 V and vgr = 0.45 V + Vgs(M1) tracks M1 over corners. vgr reaches vg through 500 kOhm
* res_high_po with 4 nfet MOS capacitors on vg (about 12 pF, plus the core's 5 pF MIM): a 19 kHz
* corner (more capacitance slows vg's start at ss_cold). The pfet mirror's and the replica's noise
* on vg moves sp, and sp reaches gt through the tails' Cgd: unfiltered, it would set most of gt's
* noise at 1 MHz.
xpv1 vgr pg vdd wt_bias_pleg
xpv2 vgr pg vdd wt_bias_pleg
xpv3 vgr pg vdd wt_bias_pleg
xpv4 vgr pg vdd wt_bias_pleg
xm1r vgr vgr rsp vss sky130_fd_pr__nfet_01v8 w=40 l=0.75 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrvg vgr vg vss sky130_fd_pr__res_high_po w=0.35 l=500
xcvg1 vss vg vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcvg2 vss vg vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcvg3 vss vg vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcvg4 vss vg vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xrs rsp vss vss sky130_fd_pr__res_high_po w=1.41 l=18.3
* vg off switches (discharge vg and vgr when en = 0).
xmvg vg enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvgr vgr enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- vbuf: 2 legs (50 uA) into a diode-connected nfet W=10 L=0.5 nf=2 (5 um fingers, 5 uA per um):
* wt_buf's W=90 nf=18 sinks, nine times the diode, carry 0.45 mA each. The low current density
* keeps the sinks' Vdsat under their lowest Vds at the ss troughs (wt_buf), and the buffer's current
* low enough for power at iref 110 uA (row power_iref110).
xpb1 vbuf pg vdd wt_bias_pleg
xpb2 vbuf pg vdd wt_bias_pleg
xmbd vbuf vbuf vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 1 pF MIM holds vbuf against the sinks' drain-gate coupling at 1.8 GHz (1 ns with the diode).
xcbf vbuf vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmbf vbuf enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- varactor bias taps: one half leg (12.5 uA) into one res_high_po each, so each tap is set
* by one resistor: V = 12.5 uA x R (moves +-14% with the res corner, as the plan allows).
xp1 l1 pgt vdd wt_bias_phalf
xr1 l1 vss vss sky130_fd_pr__res_high_po w=0.69 l=7.37
* vb1 0.05 V: 4 kOhm; section 1 sits in its own p-well on vx, so its trough has no junction to hold
xp2 l2 pgt vdd wt_bias_phalf
xr2 l2 vss vss sky130_fd_pr__res_high_po w=0.69 l=66.73
* vb2 0.40 V: 32 kOhm
xp3 l3 pgt vdd wt_bias_phalf
xr3 l3 vss vss sky130_fd_pr__res_high_po w=0.69 l=113.0
* vb3 0.65 V: 54 kOhm; vb1..vb3 set Kvco's flatness (tune, every corner: ratio 2.30 at most,
* clean-clone CI run of b2c33f6)
xp9 l9 pgt vdd wt_bias_phalf
xr9 l9 v015 vss sky130_fd_pr__res_high_po w=0.69 l=126.1
xr9b v015 vss vss sky130_fd_pr__res_high_po w=0.69 l=24.2
xc015 v015 vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
* v09 0.90 V: 60 + 12 kOhm, supply of the vbank driver; the 12 kOhm foot gives v015 (0.15 V),
* vbank's low level (one MIM unit holds it)
xf1 l1 vb1 vss wt_bias_tapf
xf2 l2 vb2 vss wt_bias_tapf
xf3 l3 vb3 vss wt_bias_tapf
xf9 l9 v09 vss wt_bias_tapm

* ---- fast start: for about 3 us after en rises, fst = en AND NOT(en delayed) closes nfet
* switches across the filter resistors (xrg and the four tap filters; transmission gates across
* xrt and xrvg, whose nodes sit near 0.9 and 1.3 V at ss_cold: there an nfet with its gate at vdd
* barely conducts and a pfet with its n-well on vdd passes 4 uA at W = 40 um with 0.18 V across,
* so these pfets sit in their own n-wells tied to iref and vgr, which lowers their threshold: 29 uA
* at W = 40; gt then settles 0.6 us after en at ss_cold), so gt, vg, pgt and the taps
* settle in about 3 us (pg slews 1.1 V on about 15 pF of leg gates with the master's 25 uA, then
* the legs charge the tap MIMs and settle with R_i C) instead of 5 to 20 us; then
* the filters take over from the settled value. An nfet with its gate at vdd passes up to about
* 0.9 V (0.6 V at ss_cold): the rest of v09 and vb3 then settles through the filter.
* Delay: en2 through 2 MOhm res_high_po into 2 MIMs 29 x 29 (3.4 pF): 6.8 us, so ed crosses the
* first inverter's threshold about 3 us after en; enb resets ed at once when en falls.
xrd en2 ed vss sky130_fd_pr__res_high_po w=0.35 l=2005.8
xcd1 ed vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcd2 ed vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xmdr ed enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* first inverter on the slow ramp: L=1 keeps its crowbar current to a few uA
xd1p edb ed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n edb ed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2p edd edb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2n edd edb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* fst = NOR(enb, edd)
xf1p fx enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf2p fst edd fx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf1n fst enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xf2n fst edd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bypass switches of the 1 MOhm filters (pgt and the taps below): W=2 L=0.15, a few kOhm on, far
* below the 1 MOhm they short.
xsbg pg fst pgt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vg and gt bypasses: transmission gates, since vg (about 1.2 V) and gt (about 0.8 V) sit above what
* an nfet alone passes at ss_cold. Wide (nfet 10 / 40 um, pfet 40 / 80 um) because they must charge
* the filters' 12 pF (vg) and 30 pF (gt) within the one-shot's 3 us: with W = 2 um main at ss_cold
* did not start by 2.1 us (design notes). Each pfet's n-well is on its own source side (vgr, iref),
* not vdd, so its junctions stay off at every level those nodes take.
xsbvn vgr fst vg vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xsbvp vgr fstb vg vgr sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xsbtn iref fst gt vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xsbtp iref fstb gt iref sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
* fstb = NOT fst for the transmission gates' pfets: a minimum inverter (a few fF of gates to drive).
xfbp fstb fst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbn fstb fst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsb1 l1 fst vb1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb2 l2 fst vb2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb3 l3 fst vb3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb9 l9 fst v09 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- tap boost, while fst is high: the taps' filters (250 kOhm, 10 to 22 pF) would take 5.5 us.
* pgc: a gate line of its own (two more quarter units, copies of xmmc, into two diode legs), so
* pg and its start-up keep their load; pulled to vdd (copies off) when fst falls.
xmm2a pgcd gt smc2a vss sky130_fd_pr__nfet_01v8 w=5.1 l=0.8 nf=1 ad=1.479 as=1.479 pd=10.78 ps=10.78
xrm2a smc2a vss sky130_fd_pr__res_generic_po w=0.5 l=51.87
xmm2b pgcd gt smc2b vss sky130_fd_pr__nfet_01v8 w=5.1 l=0.8 nf=1 ad=1.479 as=1.479 pd=10.78 ps=10.78
xrm2b smc2b vss sky130_fd_pr__res_generic_po w=0.5 l=51.87
* opens the copy master when fst falls: W=4, a few tens of mV at its 50 uA
xsm2 pgc fst pgcd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 diode legs for 2 quarter units: 25 uA a leg, so pgc sits where pg does
xpca pgc pgc vdd wt_bias_pleg
xpcb pgc pgc vdd wt_bias_pleg
* pulls pgc to vdd when fst falls (copies off): W=2, as pg's off switch
xmpc pgc fst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copies: a tap's half leg and resistor each, n copies charging its filter about n+1 times faster
* (vb1, vb2, v09: 3; vb3: 7, its 22 pF and 0.65 V the slowest); joined by transmission gates,
* nfet 4 / pfet 8 um (the pfet for vb3 and v09, above what the nfet passes), n-well on the tap
xc1a c1 pgc vdd wt_bias_phalf
xc1b c1 pgc vdd wt_bias_phalf
xc1c c1 pgc vdd wt_bias_phalf
xk1a c1 vss vss sky130_fd_pr__res_high_po w=0.69 l=7.37
xk1b c1 vss vss sky130_fd_pr__res_high_po w=0.69 l=7.37
xk1c c1 vss vss sky130_fd_pr__res_high_po w=0.69 l=7.37
xs1n c1 fst vb1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1p c1 fstb vb1 vb1 sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xc2a c2 pgc vdd wt_bias_phalf
xc2b c2 pgc vdd wt_bias_phalf
xc2c c2 pgc vdd wt_bias_phalf
xk2a c2 vss vss sky130_fd_pr__res_high_po w=0.69 l=66.73
xk2b c2 vss vss sky130_fd_pr__res_high_po w=0.69 l=66.73
xk2c c2 vss vss sky130_fd_pr__res_high_po w=0.69 l=66.73
xs2n c2 fst vb2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2p c2 fstb vb2 vb2 sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xc3a c3 pgc vdd wt_bias_phalf
xc3b c3 pgc vdd wt_bias_phalf
xc3c c3 pgc vdd wt_bias_phalf
xc3d c3 pgc vdd wt_bias_phalf
xc3e c3 pgc vdd wt_bias_phalf
xc3f c3 pgc vdd wt_bias_phalf
xc3g c3 pgc vdd wt_bias_phalf
xk3a c3 vss vss sky130_fd_pr__res_high_po w=0.69 l=113.0
xk3b c3 vss vss sky130_fd_pr__res_high_po w=0.69 l=113.0
xk3c c3 vss vss sky130_fd_pr__res_high_po w=0.69 l=113.0
xk3d c3 vss vss sky130_fd_pr__res_high_po w=0.69 l=113.0
xk3e c3 vss vss sky130_fd_pr__res_high_po w=0.69 l=113.0
xk3f c3 vss vss sky130_fd_pr__res_high_po w=0.69 l=113.0
xk3g c3 vss vss sky130_fd_pr__res_high_po w=0.69 l=113.0
xs3n c3 fst vb3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3p c3 fstb vb3 vb3 sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xc9a c9 pgc vdd wt_bias_phalf
xc9b c9 pgc vdd wt_bias_phalf
xc9c c9 pgc vdd wt_bias_phalf
xk9a c9 c015 vss sky130_fd_pr__res_high_po w=0.69 l=126.1
xq9a c015 vss vss sky130_fd_pr__res_high_po w=0.69 l=24.2
xk9b c9 c015 vss sky130_fd_pr__res_high_po w=0.69 l=126.1
xq9b c015 vss vss sky130_fd_pr__res_high_po w=0.69 l=24.2
xk9c c9 c015 vss sky130_fd_pr__res_high_po w=0.69 l=126.1
xq9c c015 vss vss sky130_fd_pr__res_high_po w=0.69 l=24.2
xs9n c9 fst v09 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs9p c9 fstb v09 v09 sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* ---- band inverter: bandb = NOT band, CMOS from vdd; drives the core's band switch gate
* (about 0.1 pF): W 4/2 um at L=0.15 gives edges of a few hundred ps.
xibp bandb band vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xibn bandb band vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* band2 = NOT bandb, local copy of band at full swing for the vbank switch
xi2p band2 bandb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n band2 bandb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- vbank: inverter of bandb run from v09 and v015: 0.15 V when band = 0, v09 (0.9 V) when
* band = 1. The 0.15 V on-level keeps the on band switch (gate at vdd) under 1.95 V from gate to
* channel at 1.98 V: 1.88 V at ff_cold against 2.00 V with vbank at 0 V (outx, schematic).
* It drives only two res_high_po bias resistors (no DC current), so a transmission gate (both
* devices have only 0.9 V of drive from a 0.9 V source) is enough as the pull-up; the pfet sits in
* its own n-well on v09 so its threshold carries no body effect.
xvbp vbank bandb v09 v09 sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvbn v09 band2 vbank vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbd vbank bandb v015 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends wt_bias
