* start: the settled start of the benches that begin near steady state (tune, out, pn, cm; hand-written)
*
* Why: those benches start the tank from .ic (0.3 V differential) with the bias at its operating
* point, so the varactor taps vb1..vb3 start at their DC levels. As the swing builds, each section's
* node vx (MIM to the drain, varactor channel to vtune) keeps its charge for a few ns while its mean
* voltage rises with the swing (the channel's capacitance is larger below vx's mean than above it),
* so the charge that the sections' 4.9 kOhm bias resistors then return (about 7 ns) lands on the
* tap's filter capacitance: vb1 jumps from 0.049 to 0.097 V within 20 ns (tt, band 1, vtune 0.4 V)
* and decays with the 250 kOhm filter (2.5 to 5.5 us), long after every bench has measured.
* vb2 moves +9 mV, vb3 -2 mV. The jump is the same in the chip; there the one-shot's bypass
* returns it to the tap legs during start-up, and the tap comes back to its DC level (no DC current
* flows in the filter) plus the small rectified term of the sections' junctions.
* Fix: the deck starts each tap lower by its jump, so the jump lands it on its DC level. Its
* .control runs, per configuration (band, vtune): op (the taps' DC levels d_k); a 30 ns pre-run from
* .ic with the taps at d_k (end level a_k); a second from d_k - (a_k - d_k) (end level b_k); then
* the measured run from the secant's start d_k - (a_k - d_k) - (b_k - d_k) (d_k - (a_k - d_k) - d_k)
* / (b_k - a_k), which puts the tap's level after the jump on d_k to about 1 mV (tt, band 1,
* vtune 0.4 V: vb1 within +0.4 mV of d_1 over 30 to 150 ns). The pre-runs use a 5 ps step (the
* charge, not the frequency, is what they read). The decks set the three parameters below before
* every run; .ic holds them at t = 0 only, and vx follows its tap at the operating point.
.param ic_vb1=0 ic_vb2=0 ic_vb3=0
.ic v(xdut.vb1)={ic_vb1} v(xdut.vb2)={ic_vb2} v(xdut.vb3)={ic_vb3}
