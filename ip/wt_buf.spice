* wt_buf: source-follower buffer from the tank drains to the divider

.subckt wt_buf dp dn outp outn vbuf vdd vss

* followers: nfet DC-coupled to dp, dn (drain on vdd), each in its own isolated p-well on a deep
* n-well at vdd with its body on its source: no body effect, the gain set by gm against the output
* conductances and the load. The p-well's junction to the deep n-well (output to vdd) is in neither
* the kit's 4-terminal model nor this netlist (signoff/pending). Output common mode
* vdd - 0.1 V - Vgs; the divider AC-couples it.
* W=36 L=0.18 nf=8 (4.5 um fingers), 0.45 mA each. From a W and L sweep at tt and ss into the
* divider load (.ac at 1.8 GHz): at L=0.15 the output conductance (DIBL) holds the gain near 0.91
* whatever the width; at L=0.18 gds halves and the gain dp->gp is 0.93 to 0.95 over corners. The
* width is set by headroom, not gain: a wider device has a smaller Vgs (0.84 V at tt, 0.86 V at
* ss_hot, 0.88 V at ss_cold), which lifts the output and the sink's headroom at the ss troughs (the
* buffer's own bench, 0.37 V in: W=24 put the trough 10 mV under the sink's saturation voltage at
* ss_hot, W=36 left 30 mV; the whole circuit swings further, and the sinks below carry that
* margin). Input capacitance Cgd + Cgs(1 - A) is 10 to 12 fF, a third of the 0.03 pF budget at
* each drain. nf even puts the drain, whose junction hangs on the output through the body tie, on
* the fewer strips.
XMFP vdd dp outp outp sky130_fd_pr__nfet_01v8 w=36 l=0.18 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9
XMFN vdd dn outn outn sky130_fd_pr__nfet_01v8 w=36 l=0.18 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9

* sinks: nine times the W=10 L=0.5 nf=2 bias diode in wt_bias (W=90 nf=18, 5 um fingers),
* 9 x 50 uA = 0.45 mA each, at 5 uA per um. Headroom: the output's trough (dp's trough less the
* follower's Vgs) is the sink's lowest Vds, and it must stay above the sink's Vdsat; the low density
* keeps Vdsat small (the design notes give the margin by corner, M7). The sinks' current is taken
* where it buys the least swing, not from the tails, which keeps power within 14 mW at iref 110 uA
* (row power_iref110). L=0.5 for the mirror's accuracy (the output's Vds against the diode's sets
* the error).
XMSP outp vbuf vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
XMSN outn vbuf vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8

.ends wt_buf
