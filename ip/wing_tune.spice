* wing_tune: top cell of the dual-band 1.8 GHz differential common-gate Colpitts VCO (hand-written).
*
* Pins: vdd vss iref en band vtune outp outn
*   iref  100 uA into the pin (the synthesizer's bias)
*   en    1 runs the VCO, 0 leaves leakage only
*   band  1 upper band (bank out), 0 lower band (bank in)
*   vtune 0.4 to 1.4 V, Kvco negative
*   outp, outn  source-follower outputs, common mode vdd - 0.1 V - Vgs (0.7 to 1.45 V over corners):
*         the divider AC-couples them
* The leaf cells (wt_core, wt_bias, wt_buf, wt_ind) are not included here: the sign-off supplies
* them, and standalone decks include ip/wt_*.spice before this file.
* Wire loads are estimates for the routing between the blocks (plain C: parasitics, not devices);
* once wt_core is drawn its extraction carries the ones on dp, dn, sp, sn.

.subckt wing_tune vdd vss iref en band vtune outp outn

xcore vdd vt dp dn sp sn vg vtune vb1 vb2 vb3 bandb vbank vss wt_core
* The inductors stay outside the drawn core: supply ends joined at vt (R1).
xlp vt dp vss wt_ind
xln vt dn vss wt_ind
xbias vdd vss iref en band sp sn vg vb1 vb2 vb3 vbank vbuf bandb wt_bias
xbuf dp dn outp outn vbuf vdd vss wt_buf

* ---- estimated wire loads ----------------------------------------------------------------------
* dp, dn: 20 fF each (tank to buffer and inductor ports, about 150 um of wide metal 4/5)
cwdp dp vss 20f
cwdn dn vss 20f
* sp, sn: 10 fF each (core to tail, about 60 um)
cwsp sp vss 10f
cwsn sn vss 10f
* outputs: 30 fF each (buffer to the divider, about 250 um)
cwop outp vss 30f
cwon outn vss 30f

* ---- supply decoupling -------------------------------------------------------------------------
* 20 units of 0.496 pF = 9.9 pF MIM from vdd to vss next to the core: carries the 2 f0 ripple of
* the core and buffer currents (about 1 mA peak) with under 10 mV on vdd.
xcd1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcd2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcd3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcd4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcd5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcd6 vdd vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcd7 vdd vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcd8 vdd vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcd9 vdd vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcd10 vdd vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcd11 vdd vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcd12 vdd vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcd13 vdd vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcd14 vdd vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcd15 vdd vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcd16 vdd vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcd17 vdd vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcd18 vdd vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcd19 vdd vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcd20 vdd vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

.ends wing_tune
