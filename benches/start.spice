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
* the measured run from the secant's start, which lands each tap on d_k after the jump (tune, tt:
* vb1 0.0497 and 0.0498 V 55 ns in against d_1 = 0.0488 V, vb2 and vb3 within 0.1 mV). The
* pre-runs use a 20 ps step in out, pn and tune (the charge, not the frequency, is what they read:
* out at tt gives the same figures as with 10 ps, within 0.03 mV; design notes) and 10 ps in cm
* (20 ps moved its damping 0.24 dB). The decks set the
* three parameters below before every run; .ic holds them at t = 0 only, and vx follows its tap
* at the operating point.
* Left over: the taps' level while oscillating is not quite their DC level. The same step (band 1,
* vtune 0.4 V, tt) started as before and run 12.5 us (5 time constants of vb1, 2.3 of vb2, vb3)
* ends with vb1 at 0.0375 V, vb2 -0.8 mV and vb3 +6.5 mV from DC, and reads 1.8861 GHz against
* 1.8854 GHz from this start and 1.8904 GHz from the old one (all at 5 ps, a scratch deck with
* the tune circuit and one vtune): this start takes out 84 % of the old error (+4.3 MHz); -0.7 MHz remains.
* vg, M1's gate line (500 kOhm from its replica, 17 pF), takes a real step of about +19 mV as
* the swing builds and returns with about 9 us: the same secant starts it lower by that step.
.param ic_vb1=0 ic_vb2=0 ic_vb3=0 ic_vg=0
.ic v(xdut.vb1)={ic_vb1} v(xdut.vb2)={ic_vb2} v(xdut.vb3)={ic_vb3} v(xdut.vg)={ic_vg}
