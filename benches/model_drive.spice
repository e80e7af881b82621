* model_drive: the whole circuit with its tank driven across dp, dn, for the model's fit (Hitko,
* section 4.2.4, as the gneg bench), the circuit part of every run deck of meas/model.tcl
*
* Not a sign-off deck of its own: meas/model.tcl (the model's command bench) writes each run deck
* as its title, the sign-off's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, this file with $ROOT set, and a
* .control section of its own (the .ac search, the drive rounds, the small drive, the enable run).
*
* The circuit runs at its bias (en high, the fixture's supply, iref and 2 kOhm on vtune) with band
* bsel and vtune vtv. Three uses, selected by the parameters:
*   .ac      an AC test current across dp, dn (dmac = 1): the rising zero of Im(1 / (v(dp) - v(dn)))
*            is the small-signal resonance, the first guess of each drive's frequency;
*   drive    a sine of adm V peak at fdm Hz across dp, dn through 1 mOhm each side (rdm = 1e-3):
*            the current it drives, the inductor currents and the voltages give the fundamental
*            admittance of the tank and core at that amplitude (meas/model.tcl);
*   enable   en from a PWL (enpwl = 1: low, then a 100 ps edge at 10.05 ns) with the tank held
*            quiet by rq (20 Ohm across dp, dn, 50 mS against a core of a few mS: no oscillation),
*            so that the tails' rise after en can be read from the inductors' DC currents with a
*            coarse step. rq is 1 TOhm otherwise.
* The drive is attached through 1 TOhm and carries no amplitude when not in use.
.param adm=0 fdm=1.8e9 rdm=1e12 dmac=0 vtv=0.9 bsel=0 enpwl=0 rq=1e12
.include $ROOT/ip/wing_tune.spice
.include $ROOT/benches/divider_load.spice
* en: a level {vdd} (enpwl = 0) or the enable edge (enpwl = 1)
venx enx 0 pwl(0 {vdd*(1-enpwl)} 10.05n {vdd*(1-enpwl)} 10.15n {vdd})
vbandx bandx 0 {vdd*bsel}
vvtx vtx 0 {vtv}
.include $ROOT/benches/fixture.spice
iacd xdut.dn xdut.dp dc 0 ac {dmac}
vdm dmx dmy sin(0 {adm} {fdm})
rdm1 dmx xdut.dp {rdm}
rdm2 dmy xdut.dn {rdm}
rqd xdut.dp xdut.dn {rq}
* the taps start where meas/model.tcl puts them (0 V, their level with en low, in the enable run)
.include $ROOT/benches/start.spice
.save v(xdut.dp) v(xdut.dn) v(xdut.vt) i(vdm) v(outp) v(outn) l.xdut.xlp.l1#branch l.xdut.xln.l1#branch v(xdut.vb1) v(xdut.vb2) v(xdut.vb3) v(xdut.vg)
