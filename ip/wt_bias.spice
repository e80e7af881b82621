* wt_bias: bias block of wing-tune (SKY130, 1.62 to 1.98 V, -40 to 105 C)
*
* iref (100 uA in) -> degenerated nfet reference unit (gate on iref) -> 1 MOhm res_high_po and
* about 30 pF of MOS and MIM (gt) -> one degenerated 28x tail per half on sp, sn, and a quarter
* unit that feeds the pfet mirror (pg). The pfet mirror (degenerated unit legs of 25 uA) feeds the
* vg replica stack (100 uA, then a 250 kOhm and MOS filter to vg) and the vbuf diode (100 uA);
* four 12.5 uA legs on a filtered copy of the gate line (pgt), one per tap, each into its own
* res_high_po (one resistor sets one tap), each varactor tap then filtered by 250 kOhm res_high_po
* and MOS accumulation capacitors (10 to 22 pF).
* A one-shot after en shorts the filter resistors (gt, vg, pgt, taps) for 3.4 to 4 us, so the
* bias starts as fast as the earlier 0.25 us gate filter allowed (R10); while it lasts, copies of the
* tap legs (3, 3, 7, 3 per tap, on their own gate line pgc) join the taps, which settle in 1.5 us.
* vbank switches between 0.15 V and the filtered 0.9 V tap; bandb = NOT band, CMOS from vdd.
* Every logic gate here runs from vdd: at the top of the supply range (1.98 V) it holds the whole
* supply across its devices, as every 1.8 V gate on the chip does.
* en = 0 pulls gt, vg and vbuf to vss and the pfet gate lines to vdd: only leakage remains
* (iref still flows into the reference, about a quarter of it through the filter to the switch).
*
* Current from vdd at tt (en = 1): pfet master 25 uA, replica 100 uA, vbuf 50 uA, taps
* 4 x 12.5 uA = 225 uA by design; plus the two tails (2 x 2.8 mA, from the core).
* MOS capacitors (filters only, no signal): nfet or pfet W=40 L=10 nf=4 (400 um2), gate on the
* node. nfet in inversion to vss where the node sits at 0.8 V or more (gt, vg: about 2.9 pF each,
* 7 fF/um2, 3.5 times the MIM's density); pfet in accumulation, gate on the tap and source, drain
* and n-well on vss, for the varactor taps at 0.05 to 0.65 V (1.5 pF each at 0.05 V, 2.9 at
* 0.4 V, 3.1 at 0.75 V, .op cgg at tt); 4 pfet capacitors on pgt
* slowed the mirror's start at ss_cold and were taken out.
*
* MOS junctions: wf = W/nf; ad = floor((nf+1)/2) wf 0.29, as = floor((nf+2)/2) wf 0.29,
* pd = 2 floor((nf+1)/2) (wf + 0.29), ps = 2 floor((nf+2)/2) (wf + 0.29).
* res_high_po: R = 325 (l + 0.247)/w + head (about 0.36 to 0.72 kOhm), w and l in um.
* cap_mim_m3_1: 2 fF/um2 on (w + 0.15)(l + 0.15).
*
* Wire loads (estimates, carried by the top cell, not here): gt 15 fF; pg 10 fF; vg 15 fF;
* each tap vb1..vb3 and vbank 10 fF; vbuf 20 fF (runs to wt_buf); bandb 20 fF; sp, sn are in the
* top cell's 10 fF each.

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

* Varactor tap filter: 250 kOhm res_high_po (w=0.35) then 7 pfet accumulation capacitors, 10 pF
* at vb1 (0.05 V) and 20 to 22 pF at vb2, vb3: corner 30 to 60 kHz. At 1 MHz its own noise is
* sqrt(4kT/R)/(2 pi f C), 1.4 nV/rtHz at vb2, vb3 against 4 nV/rtHz with the earlier 1 MOhm and
* 5.1 pF MIM, and the tap holds four times the charge: the varactor channels of a tap (2 x 0.42 pF)
* pull it by 4 % of their step instead of 16 % (the slow tuning memory). The taps read 2.0 to
* 2.4 nV/rtHz at 1 MHz (pn, ff_cold) against 6.3 to 7.1 before. No DC current flows in it, so its
* value sets no voltage.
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

* The 0.9 V tap keeps the 1 MOhm and 5.1 pF MIM filter (it feeds only the bank's bias).
.subckt wt_bias_tapm a y vss
xrf a y vss sky130_fd_pr__res_high_po w=0.35 l=1002.6
xc1 y vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc2 y vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc3 y vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
.ends wt_bias_tapm

.subckt wt_bias vdd vss iref en band sp sn vg vb1 vb2 vb3 vbank vbuf bandb

* ---- enable logic (CMOS from vdd, L=0.15; drives only switch gates, a few fF)
xienp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xienn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xie2p en2 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xie2n en2 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- reference and tails
* Reference unit on iref: W=20 L=0.8 nf=4 (5 um fingers) over 1.25 kOhm res_generic_po (0.125 V
* at 100 uA, the tails' degeneration times 28). At 100 uA its Vdsat is 0.16 V (0.20 V hot); L=0.8
* for matching and output resistance of the copies. Its gate is on iref and its drain 4.3 kOhm
* below (0.43 V at 100 uA), so its Vds (about 0.33 V) matches the tails' (0.45 V at sp less the
* 0.125 V of degeneration). L = 1.2 for the reference, tails and master gave 2.2 dB less tail FM
* noise but a larger noise factor (the tails' Cgs shunts their degeneration at f0): -110.9 against
* -111.2 dBc/Hz at ss_cold, -110.65 against -110.61 at ff_cold (pn), so L stays 0.8.
xrx iref dref vss sky130_fd_pr__res_high_po w=1.41 l=17.44
xmref dref iref sref vss sky130_fd_pr__nfet_01v8 w=20 l=0.8 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xrref sref vss sky130_fd_pr__res_generic_po w=1 l=25.93
* Tail gate filter: 1 MOhm res_high_po into gt; gt carries 2 MIMs 22 x 22 um (2 pF), 8 nfet MOS
* capacitors (about 23 pF) and the tails' gates (2 x 2.4 pF): about 30 pF, tau about 30 us, a
* 5 kHz corner. The gate line's noise moves both tails together, and through the swing the
* frequency (about 50 MHz per mA of tail current, pn): with 34 kOhm and 6.4 pF (tau 0.22 us, R10)
* gt carried 17 nV/rtHz at 1 MHz, 530 pA/rtHz of tail current at ff_cold and an FM term of
* -94 dBc/Hz (pn with the tail term); now 0.7 nV/rtHz and about 20 pA/rtHz. R10's aim, start-up,
* is kept by the fast-start bypass across xrt (below): gt charges from iref in about 0.3 us.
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
* 100 uA, 2.5 mA at 90 uA. 28 and not 27: at the crossing ss, res and cap low, 1.62 V, 105 C the
* core's start-up conductance was 0.985 mS at 27x (make crossings, drawn core) and is 1.024 mS at
* 28x, against core_start's 1.0 mS; 29x gave 1.06 mS but 13.37 mW at tt, above the 13.3 mW kept
* for power (out, tt). Each over 45 Ohm of res_generic_po (10 um wide for 2.8 mA; 0.125 V, the
* reference's 1.25 kOhm over 28): gm R about 1.4, so the tail's own channel noise
* at 1 MHz falls from 76 to 31 pA/rtHz (pn, ff_cold, xmtp alone; the resistor adds about
* 10 pA/rtHz) and, since the tails' Cgs (2 pF) does not short 46 Ohm at f0, the noise factor falls
* from 10.5 to 8.8. Headroom: sp sits at 0.45 V (0.38 V at res low) and does not swing below its
* DC level (outx, scratch copy of the out bench); the tail keeps 0.17 V or more against a Vdsat
* of 0.13 V at ff_cold.
xmtp sp gt stp vss sky130_fd_pr__nfet_01v8 w=560 l=0.8 nf=112 ad=81.2 as=82.65 pd=592.48 ps=603.06
xrtp stp vss sky130_fd_pr__res_generic_po w=10 l=9.26
xmtn sn gt stn vss sky130_fd_pr__nfet_01v8 w=560 l=0.8 nf=112 ad=81.2 as=82.65 pd=592.48 ps=603.06
xrtn stn vss sky130_fd_pr__res_generic_po w=10 l=9.26
* Tail gate off switch: pulls gt to vss when en = 0 (takes about 23 uA of iref through xrt then);
* released when en = 1, gt then charges through the filter.
xmgt gt enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- pfet mirror master: a quarter reference unit on gt sinks 25 uA from the pfet diode leg
* (same 5 um finger and L as the unit, over 5 kOhm res_generic_po, the reference's degeneration
* times 4; on gt so it starts and stops with the tails).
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
* corner (8 capacitors at 250 kOhm slowed vg's start at ss_cold to 1.5 us). The pfet mirror's and the replica's noise on vg moves sp, and sp reaches gt through the
* tails' Cgd: without this filter it set most of gt's noise at 1 MHz (1.9 nV/rtHz, pn, ff_cold).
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
* wt_buf's W=90 nf=18 sinks, nine times the diode, then carry 0.45 mA each. Was 4 legs (100 uA) into
* W=5 nf=1 and W=30 sinks at 0.6 mA (20 uA per um): the sinks' Vdsat then exceeded their lowest
* Vds (out, margin -0.026 V at ss_cold, -0.065 V at ss_hot), and the 1.2 mA of the two sinks plus
* this leg took the power to 14.35 mW at tt with iref 110 uA (out110). Quarter the current density
* gives a Vdsat about half, and 0.35 mA less from vdd: 13.75 mW at 110 uA (out110, tt).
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
* vb3 0.65 V: 54 kOhm; vb1..vb3 set Kvco's flatness (tune: ratio 2.31 at most, every corner)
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
