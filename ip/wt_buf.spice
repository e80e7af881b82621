* wt_buf: source-follower buffer from the tank drains to the divider
*
* Two nfet_01v8 followers DC-coupled to the tank drains dp, dn (drain on vdd), each in its own isolated p-well
* (deep n-well on vdd) with its body tied to its source, so there is no body effect and the gain is set by
* gm against the output conductances and the load; 0.6 mA nfet sinks mirrored from vbuf.
* Output common mode: vdd - 0.1 V - Vgs, 0.64 to 1.10 V at the five corners (Vgs 0.78 to 0.88 V);
* the divider AC-couples it.
* The kit's 4-terminal model carries the body tie (body = source); the isolated well's p-well to deep n-well
* junction, which adds capacitance from each output to vdd, is not in it and is taken from the drawn cell.
*
* Ports: dp dn    tank drains, at about vdd - 0.1 V, 0.37 V peak per half (0.29 V at ss_hot), antiphase
*        outp outn  follower outputs to the divider
*        vbuf   gate voltage of a diode-connected unit nfet W=5 L=0.5 at 100 uA (made in wt_bias)
*        vdd vss

.subckt wt_buf dp dn outp outn vbuf vdd vss

* followers: W=36 L=0.18 nf=8 (4.5 um fingers), 0.6 mA each (sized at 0.7 mA). From a W and L sweep at tt and ss into the
* divider load (.ac at 1.8 GHz): at L=0.15 the output conductance (DIBL) holds the gain near 0.91 whatever the
* width; at L=0.18 gds halves and the gain dp->gp is 0.93 to 0.95 over corners. The width is set by headroom,
* not gain: a wider device has a smaller Vgs (0.84 V at tt, 0.86 V at ss_hot, 0.88 V at ss_cold), which lifts
* the output and keeps the sink saturated at the ss troughs (W=24 put the trough 10 mV under the sink's
* saturation voltage at ss_hot with 0.37 V in; W=36 leaves 30 mV). Input capacitance Cgd + Cgs(1 - A) is
* 10 to 12 fF, a third of the 0.03 pF budget at each drain. nf even puts the drain, whose junction hangs on
* the output through the body tie, on the fewer strips.
XMFP vdd dp outp outp sky130_fd_pr__nfet_01v8 w=36 l=0.18 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9
XMFN vdd dn outn outn sky130_fd_pr__nfet_01v8 w=36 l=0.18 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9

* sinks: six units of the W=5 L=0.5 bias diode (W=30 nf=6), 6 x 100 uA = 0.6 mA each: 0.1 mA per side
* went to the core's tails (27x, now 28x), which buys more swing per mA than the followers lose (out, out90).
* Before: seven units, 0.7 mA each (0.71 to 0.75 mA
* over corners; the model's width-dependent threshold and the output's Vds against the diode's set the error).
* L=0.5 for the mirror's accuracy; saturation voltage 0.17 to 0.28 V, under the output's lowest trough
* (0.28 V at ss_cold, 0.31 V at ss_hot, with 0.37 V in).
XMSP outp vbuf vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XMSN outn vbuf vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

.ends wt_buf
