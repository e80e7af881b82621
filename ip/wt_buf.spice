* wt_buf: source-follower buffer from the tank drains to the divider
*
* Two nfet_01v8 followers DC-coupled to the tank drains dp, dn (drain on vdd), each in its own isolated p-well
* (deep n-well on vdd) with its body tied to its source, so there is no body effect and the gain is set by
* gm against the output conductances and the load; 0.45 mA nfet sinks mirrored from vbuf.
* Output common mode: vdd - 0.1 V - Vgs, 0.64 to 1.10 V at the five corners (Vgs 0.78 to 0.88 V);
* the divider AC-couples it.
* The kit's 4-terminal model carries the body tie (body = source); the isolated well's p-well to deep n-well
* junction, which adds capacitance from each output to vdd, is not in it and is taken from the drawn cell.
*
* Ports: dp dn    tank drains, at about vdd - 0.1 V, 0.37 V peak per half (0.29 V at ss_hot), antiphase
*        outp outn  follower outputs to the divider
*        vbuf   gate voltage of a diode-connected nfet W=10 L=0.5 nf=2 at 50 uA (made in wt_bias)
*        vdd vss

.subckt wt_buf dp dn outp outn vbuf vdd vss

* followers: W=36 L=0.18 nf=8 (4.5 um fingers), 0.45 mA each (sized at 0.7 mA). From a W and L sweep at tt and ss into the
* divider load (.ac at 1.8 GHz): at L=0.15 the output conductance (DIBL) holds the gain near 0.91 whatever the
* width; at L=0.18 gds halves and the gain dp->gp is 0.93 to 0.95 over corners. The width is set by headroom,
* not gain: a wider device has a smaller Vgs (0.84 V at tt, 0.86 V at ss_hot, 0.88 V at ss_cold), which lifts
* the output and the sink's headroom at the ss troughs (the buffer's own bench, 0.37 V in: W=24 put the
* trough 10 mV under the sink's saturation voltage at ss_hot, W=36 left 30 mV; the whole circuit swings
* further, and the sinks below carry that margin). Input capacitance Cgd + Cgs(1 - A) is
* 10 to 12 fF, a third of the 0.03 pF budget at each drain. nf even puts the drain, whose junction hangs on
* the output through the body tie, on the fewer strips.
XMFP vdd dp outp outp sky130_fd_pr__nfet_01v8 w=36 l=0.18 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9
XMFN vdd dn outn outn sky130_fd_pr__nfet_01v8 w=36 l=0.18 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9

* sinks: nine times the W=10 L=0.5 nf=2 bias diode (W=90 nf=18, 5 um fingers), 9 x 50 uA = 0.45 mA
* each, at 5 uA per um. Headroom: the output's trough (dp's trough less the follower's Vgs) is the
* sink's lowest Vds, and it must stay above the sink's Vdsat. With W=30 nf=6 at 0.6 mA (20 uA per um)
* it did not: lowest Vds 0.144 V against Vdsat 0.17 V at ss_cold (out, band 1, vtune 0.4 V; the
* sink's current dipped to 0.43 mA), margin -0.026 V there and -0.065 V at ss_hot. A quarter of the
* density roughly halves Vdsat, and 0.15 mA less lifts the output by a few mV (the followers' Vgs):
* the smallest margin (Vds - Vdsat, BSIM4, both sinks, six runs, 40 to 55 ns) is now 0.102 V at
* ss_cold, 0.107 V at ss_hot, 0.26 V at tt, 0.42 V at ff_cold and ff_hot (out, each corner).
* Tried at ss_cold (out): W=45 nf=9 at L=0.5 (10 uA per um) left +0.039 V; W=45 at L=0.25 (W/L as
* here) +0.085 V with a shorter mirror; W=90 at L=0.5 +0.104 V. Its 60 fF more drain on each
* output costs about 2 % of the swing (out: 805 against 825 mV at ss_cold, 694 against 709 mV at
* ss_hot). The sinks'
* 0.3 mA less (and the bias leg's 0.05 mA) is most of what keeps power within 14 mW at iref 110 uA
* (out110, tt: 14.35 -> 13.75 mW): current taken where it buys the least swing, not from the tails.
* L=0.5 for the mirror's accuracy (the output's Vds against the diode's sets the error).
XMSP outp vbuf vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
XMSN outn vbuf vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8

.ends wt_buf
