* wing_tune: top cell, the blocks and the routes between them (hand-written).
.subckt wing_tune vdd vss iref en band vtune outp outn
* leaf cells: from the configuration, or ip/wt_*.spice included before this file

xcore vdd vt dp dn sp sn vg vtune vb1 vb2 vb3 bandb vbank vss wt_core
* The inductors stay outside the drawn core: supply ends joined at vt (R1).
xlp vt dpi vss wt_ind
xln vt dni vss wt_ind
xbias vdd vss iref en band sp sn vg vb1 vb2 vb3 vbank vbuf bandb wt_bias
xbuf dp dn outp outn vbuf vdd vss wt_buf

* ---- estimated wire loads (routes outside the drawn core, S5) -----------------------------------
* Sheet figures of the kit's Magic extraction table: metal 5 29 mOhm/sq, 6.32 aF/um2 and 38.85 aF/um
* of edge to the substrate; metal 4 47 mOhm/sq, 8.42 aF/um2 and 36.68 aF/um.
* dp, dn series R, 0.151 Ohm per side, between the inductor's end and the core's port (S1): the core's
*   metal-5 trunk, 52 um wide and 167.5 um from its top edge to the farthest tank tap (3.22 sq,
*   0.093 Ohm, printed by make layout), plus the route out to the inductor's port, metal 5, 30 um wide
*   and 60 um long (2.0 sq, 0.058 Ohm). Each 0.1 Ohm costs about 0.18 mS of the tank's conductance.
rwdp dpi dp 0.151
rwdn dni dn 0.151
* dp, dn: 21 fF each. Route to the inductor (above): 30 x 60 um of metal 5, 11.4 fF of area and
*   7.0 fF of edge (180 um); route to the buffer's gates: 40 um of metal 4, 1 um wide, 3.3 fF.
cwdp dp vss 21f
cwdn dn vss 21f
* sp, sn: 7 fF each. Route from the core's bottom edge to the tail in wt_bias: 60 um of metal 4,
*   4 um wide for the 2.5 mA, 2.0 fF of area and 4.7 fF of edge; its 0.7 Ohm in series with the tail's
*   high impedance is left out.
cwsp sp vss 7f
cwsn sn vss 7f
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
