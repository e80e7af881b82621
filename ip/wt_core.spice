* wt_core: the differential common-gate Colpitts core of wing-tune (hand-written).
*
* Per half: M1 (M2) common gate, gate on vg (MIM-decoupled here), source on sp (sn) fed by the
* tail in wt_bias, drain on the tank (dp, dn) through the off-core inductors wt_ind from vt.
* Feedback divider: C1 drain to source in each half, C2 between the two sources (in the
* differential half-circuit C2 counts twice: C2' = 2 C2 + Cgs + Csb + tail Cdb).
* Tuning: k = 3 MOS varactor sections per half, gate on vtune, source and drain tied and coupled
* to the drain by a MIM, biased from vb1..vb3 through res_high_po (R2, R5). Kvco is negative.
* Band bank: dp - MIM - nfet switch - MIM - dn; switch gate on bandb (band = 1: bandb = 0, bank
* out, upper band); switch terminals biased from vbank (0 V on, about 0.9 V off, R6).
* Rcm from vdd to vt, the inductors' joined supply end, with no decoupling on vt: it damps the
* common-mode Colpitts loop (R1) while the differential mode sees vt as ground. (The loop of this
* core stays damped without it too: cm_stable 39.6 dB or more with Rcm at 2 Ohm; it is kept as margin.)
*
* MIM unit: sky130_fd_pr__cap_mim_m3_1 w=l=15.6 um, (15.6+0.15)^2 x 2 fF/um^2 = 0.496 pF; larger
* values are repeated units (ready for a common-centroid array).
* MOS junctions: xschem's sky130 rules, finger width Wf = W/nf, 0.29 um diffusion:
*   AD = int((nf+1)/2) Wf 0.29, AS = int((nf+2)/2) Wf 0.29,
*   PD = 2 int((nf+1)/2) (Wf + 0.29), PS = 2 int((nf+2)/2) (Wf + 0.29).
* Wire loads on dp, dn, sp, sn are carried by the top cell (wing_tune.spice).

.subckt wt_core vdd vt dp dn sp sn vg vtune vb1 vb2 vb3 bandb vbank vss

* ---- common-mode damping (R1) -------------------------------------------------------------
* 20 Ohm: 48.2 Ohm/sq x 4.15/10; 10 um wide for the 5 mA of both halves; drop 0.1 V.
xrcm vdd vt sky130_fd_pr__res_generic_po w=10 l=4.15

* ---- gain devices ------------------------------------------------------------------------
* W = 1000 um, L = 0.5 um, 200 fingers of 5 um: gm about 40 mS at 2.5 mA (gm/Id about 16,
* moderate inversion). L sets the flicker corner that enters the Leeson estimate (R5): the device
* alone (.noise, build/scratch char2.sh, tt) gives 30 MHz at L = 0.15, 13 MHz at 0.25, 6 MHz at 0.5;
* pn at tt with L = 0.25 gave -107.3 dBc/Hz with an 11.6 MHz corner, so L = 0.5. Its 2.2 pF of Cgs
* sits in C2' (C2 is cut to match); its 0.48 pF of drain junction and overlap is in the tank
* (make drain-cap).
xm1 dp vg sp vss sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
xm2 dn vg sn vss sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58

* vg decoupling: 10 units, 5 pF; keeps the gate an AC ground well below 1 GHz.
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
* C1 = 8 units = 3.97 pF drain to source per half.
xc1p1 dp sp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xc1p2 dp sp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xc1p3 dp sp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xc1p4 dp sp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xc1p5 dp sp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xc1p6 dp sp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xc1p7 dp sp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xc1p8 dp sp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xc1n1 dn sn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xc1n2 dn sn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xc1n3 dn sn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xc1n4 dn sn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xc1n5 dn sn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xc1n6 dn sn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xc1n7 dn sn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xc1n8 dn sn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
* C2 = 1 MIM of 17.3 x 17.3 um = 0.61 pF source to source. The source node's own capacitance
* (Cgs and Csb of M1, the tail's drain) is about 3.4 pF with M1 at L = 0.5 (2.8 pF at L = 0.25),
* so C2' = 2 x 0.61 + 3.4 = 4.6 pF and n = C1 / (C1 + C2') = 0.465 as make noise-match measures it
* from the .ac (tt): the start-up factor 1 / (n (1 - n)) is at its least (4.0), the small-signal
* net conductance near its most negative, and the noise factor F (8.4) on the flat part of the
* sweep; F falls further only as C1 grows and pulls f0 below the band (table in the design notes).
xc21 sp sn sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3

* ---- varactors: 3 sections per half --------------------------------------------------------
* Section: coupling MIM 2 units (0.99 pF) from the drain to vx; nfet_01v8 W = 100 um, L = 0.5 um,
* 10 fingers (Cox W L = 0.42 pF in inversion, about 0.1 pF of overlap in depletion): the series C
* swings 0.10 to 0.37 pF small-signal (.ac, build/core/cv.sp, tt). Step centre at
* vtune = vb_i + Vth(vb_i): 0.55, 1.0, 1.4 V for vb_i = 0.05, 0.4, 0.75 V. Bias resistor
* res_high_po 0.35 um x 10 um = 9.6 kOhm (5 to 20 kOhm, R5): Q of a section 14 in depletion,
* 60 in inversion; its own RC corner (with about 0.5 pF) is 30 MHz, far above the loop.
xcvp1a dp vxp1 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcvp1b dp vxp1 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xvp1 vxp1 vtune vxp1 vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xrvp1 vb1 vxp1 vss sky130_fd_pr__res_high_po_0p35 l=10
xcvp2a dp vxp2 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcvp2b dp vxp2 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xvp2 vxp2 vtune vxp2 vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xrvp2 vb2 vxp2 vss sky130_fd_pr__res_high_po_0p35 l=10
xcvp3a dp vxp3 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcvp3b dp vxp3 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xvp3 vxp3 vtune vxp3 vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xrvp3 vb3 vxp3 vss sky130_fd_pr__res_high_po_0p35 l=10
xcvn1a dn vxn1 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcvn1b dn vxn1 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xvn1 vxn1 vtune vxn1 vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xrvn1 vb1 vxn1 vss sky130_fd_pr__res_high_po_0p35 l=10
xcvn2a dn vxn2 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcvn2b dn vxn2 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xvn2 vxn2 vtune vxn2 vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xrvn2 vb2 vxn2 vss sky130_fd_pr__res_high_po_0p35 l=10
xcvn3a dn vxn3 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcvn3b dn vxn3 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xvn3 vxn3 vtune vxn3 vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xrvn3 vb3 vxn3 vss sky130_fd_pr__res_high_po_0p35 l=10
* vtune: 2 units (0.99 pF) to vss inside the core; the varactor gates' differential currents
* cancel on vtune, this takes their common-mode (2 f0) part.
xct1 vtune vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xct2 vtune vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* ---- band bank -------------------------------------------------------------------------------
* Two MIMs of 0.40 pF (w = l = 14.0 um) in series across dp, dn: about 0.2 pF per half when in, a
* band step of about 100 MHz (tune at tt: 0.66 pF MIMs stepped 164 MHz and left a 23 MHz gap;
* 0.44 pF MIMs stepped 111 MHz and left 10 MHz of overlap at ss_hot, where the ranges shrink).
* The capacitance that the smaller bank leaves out of band 0 is put back as a fixed MIM across
* dp, dn (0.12 pF differential, 0.24 pF per half): band 0 stays, band 1 comes down.
xcfx dp dn sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
* Switch nfet_01v8 W = 60 um, L = 0.15, 12 fingers: Ron about 10 Ohm at Vgs 1.8 V keeps the
* bank's Q above 40; off, its 0.04 pF of junction per side sits in series with the MIMs.
* Terminals biased from vbank through 20 kOhm res_high_po (0.35 x 21 um): RC far below f0.
xcbp dp xbp sky130_fd_pr__cap_mim_m3_1 w=14.0 l=14.0
xsw xbp bandb xbn vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xcbn xbn dn sky130_fd_pr__cap_mim_m3_1 w=14.0 l=14.0
xrbp vbank xbp vss sky130_fd_pr__res_high_po_0p35 l=21
xrbn vbank xbn vss sky130_fd_pr__res_high_po_0p35 l=21

.ends wt_core
