* wt_core: differential common-gate Colpitts core of wing-tune, drawn by layout/core.tcl

.subckt wt_core vdd vt dp dn sp sn vg vtune vb1 vb2 vb3 bandb vbank vss

* ---- common-mode damping (R1) -------------------------------------------------------------
* Rcm from vdd to vt, the inductors' joined supply end, with no decoupling on vt: the differential
* mode sees vt as ground, the common-mode Colpitts loop sees the resistor. The loop is damped
* without it too (design notes, R1); it is kept as margin.
* 20 Ohm: 48.2 Ohm/sq x 4.15/10; 10 um wide for the 5 mA of both halves; drop 0.1 V.
xrcm vdd vt sky130_fd_pr__res_generic_po w=10 l=4.15

* ---- gain devices ------------------------------------------------------------------------
* Common gate: gate on vg, source on sp (sn) fed by the tail in wt_bias, drain on the tank.
* W = 1000 um, L = 0.75 um, 200 fingers of 5 um, 2.7 mA a half: moderate inversion. L = 0.75 keeps
* the flicker corner, which enters the Leeson estimate (R5), near 4 MHz (make noise-match, extracted
* core, tt); a longer M1 cut core_start below 1.0 mS at ss_hot (gneg, L = 0.8; design notes). W
* stays at 1000 um: the kit's nfet_01v8 bins end there (ngspice bins on total W). Drain junction and
* overlap 0.48 pF (make drain-cap).
xm1 dp vg sp vss sky130_fd_pr__nfet_01v8 w=1000 l=0.75 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
xm2 dn vg sn vss sky130_fd_pr__nfet_01v8 w=1000 l=0.75 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58

* vg decoupling: 10 MIM units of 15.6 um (0.496 pF each), 5 pF; keeps the gate an AC ground well
* below 1 GHz. Larger MIM values here are repeated units.
xcg1 vg vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcg2 vg vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcg3 vg vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcg4 vg vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcg5 vg vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcg6 vg vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcg7 vg vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcg8 vg vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcg9 vg vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcg10 vg vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* ---- feedback divider --------------------------------------------------------------------
* n = 0.30 from the constant-frequency noise-match sweep (make noise-match, tt, band 0, vtune 0.9 V):
* Leeson's term flat within 0.3 dB from n = 0.25 to 0.30, worse above 0.34; the start-up margin
* falls below 0.30, and the weak end of vtune (1.4 V, ss_hot) needs it (gneg14 1.13 mS, limit 1.0).
* n = C1 / (C1 + C2'); C1 = 4 units of 15.6 um per half (1.99 pF) from drain to source; C2' is
* M1's Cgs and Csb and the tail's drain at the source, with no MIM of its own.
xc1p1 dp sp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xc1p2 dp sp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xc1p3 dp sp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xc1p4 dp sp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xc1n1 dn sn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xc1n2 dn sn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xc1n3 dn sn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xc1n4 dn sn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* ---- varactors: 3 sections per half --------------------------------------------------------
* Gate on vtune, source and drain tied on vx, AC-coupled to the drain and biased from vb1..vb3
* (R2, R5): each section steps near vb_i + Vth. Kvco is negative.
* Section: coupling MIM 2 units (0.99 pF) from the drain to vx; nfet_01v8 W = 100 um, L = 0.5 um,
* 10 fingers (Cox W L = 0.42 pF in inversion).
* Section 1, vb1 = 0.05 V: in an isolated p-well (deep n-well on vdd), body on vx, so no junction
* on vx forward-biases at its trough, the lowest of the three. Its p-well to deep n-well junction
* is not in this schematic: Magic extracts none, and layout/merge.tcl adds it to the merged netlist
* (38.6 fF to vdd). The tied body's C-V is 0.15 pF at its least and rises again in accumulation (make
* varactor-cv).
* Sections 2 and 3, vb2 = 0.39 V and vb3 = 0.65 V: body on the substrate, where the depletion
* charge returns to ground, which keeps the tuning range (design notes); troughs above -0.21 V
* (out110, ff_cold, clean-clone CI run of b2c33f6).
* Bias resistor res_high_po 0.35 um x 4.9 um = 4.9 kOhm (5 to 20 kOhm planned, R5): its thermal
* noise on vx is most of the vb FM term; its RC corner is about 25 MHz, far above the loop.
xcvp1a dp vxp1 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcvp1b dp vxp1 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xvp1 vxp1 vtune vxp1 vxp1 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xrvp1 vb1 vxp1 vss sky130_fd_pr__res_high_po_0p35 l=4.9
xcvp2a dp vxp2 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcvp2b dp vxp2 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xvp2 vxp2 vtune vxp2 vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xrvp2 vb2 vxp2 vss sky130_fd_pr__res_high_po_0p35 l=4.9
xcvp3a dp vxp3 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcvp3b dp vxp3 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xvp3 vxp3 vtune vxp3 vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xrvp3 vb3 vxp3 vss sky130_fd_pr__res_high_po_0p35 l=4.9
xcvn1a dn vxn1 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcvn1b dn vxn1 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xvn1 vxn1 vtune vxn1 vxn1 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xrvn1 vb1 vxn1 vss sky130_fd_pr__res_high_po_0p35 l=4.9
xcvn2a dn vxn2 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcvn2b dn vxn2 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xvn2 vxn2 vtune vxn2 vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xrvn2 vb2 vxn2 vss sky130_fd_pr__res_high_po_0p35 l=4.9
xcvn3a dn vxn3 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcvn3b dn vxn3 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xvn3 vxn3 vtune vxn3 vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xrvn3 vb3 vxn3 vss sky130_fd_pr__res_high_po_0p35 l=4.9
* vtune: 2 units (0.99 pF) to vss inside the core; the varactor gates' differential currents
* cancel on vtune, this takes their common-mode (2 f0) part.
xct1 vtune vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xct2 vtune vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* ---- band bank -------------------------------------------------------------------------------
* dp - MIM - nfet switch - MIM - dn; switch gate on bandb (band = 1: bandb = 0, bank out, upper
* band); switch terminals biased from vbank (0.15 V on, about 0.9 V off; R6, L4).
* Two MIMs of 13.85 um (about 0.41 pF) in series across dp, dn. The step sets the span that the two
* bands cover together: at tt cover_low and cover_high must keep 5 MHz both on the extraction with the
* MIM plate correction (the sign-off's netlist) and on Magic's count as it stands (make tune-magic),
* which sits about 14 MHz lower, so Magic's f_max less the corrected f_min must be 170 MHz or more.
* A fixed MIM across dp, dn (5.05 um, 0.054 pF differential, 0.11 pF per half) places both bands.
xcfx dp dn sky130_fd_pr__cap_mim_m3_1 w=5.05 l=5.05
* Switch nfet_01v8 W = 60 um, L = 0.15, 12 fingers: Ron about 10 Ohm at Vgs 1.8 V keeps the
* bank's Q above 40; off, its 0.04 pF of junction per side sits in series with the MIMs.
* Terminals biased from vbank through 20 kOhm res_high_po (0.35 x 21 um): RC far below f0.
xcbp dp xbp sky130_fd_pr__cap_mim_m3_1 w=13.85 l=13.85
xsw xbp bandb xbn vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xcbn xbn dn sky130_fd_pr__cap_mim_m3_1 w=13.85 l=13.85
xrbp vbank xbp vss sky130_fd_pr__res_high_po_0p35 l=21
xrbn vbank xbn vss sky130_fd_pr__res_high_po_0p35 l=21

.ends wt_core
