* settle: the main bench's drive run on to 6 us: how long the frequency takes to settle after enable
*
* The same circuit, fixture, edges and seed as benches/main.spice (en at 10.05 ns, band 0 to
* 1.50005 us, then band 1; vtune 1.4 V), run to 6 us, past the bias's one-shot (about 3 us after
* en), which shorts the tap and gate-line filters while it lasts. Not a sign-off deck: make settle
* runs it at tt and ss_cold through signoff sim on benches/standalone.toml, and meas/settle.tcl
* prints the frequency against time (windows of 20 periods), the time after en from which it stays
* within 1 MHz of its final value (the last window's), the step across the one-shot's end (the
* window before fst falls against the one after) and the drift over band 0's and band 1's spans.
* Step: 5 ps maximum with KLU, as the vtstep bench (main itself runs 2.5 ps; the 5 ps step reads the
* frequency about 0.02 % low, a scale common to every window, so differences and the time to
* settle keep their size).
.param t_en=10.05n t_band=1.50005u vt_v=1.4
.include $ROOT/ip/wing_tune.spice
.include $ROOT/benches/divider_load.spice
venx enx 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
vbandx bandx 0 pwl(0 0 {t_band} 0 {t_band+100p} {vdd})
vvtx vtx 0 {vt_v}
.include $ROOT/benches/fixture.spice
iseed xdut.dp xdut.dn trrandom(1 100p 0 0.37u 0)
.save v(gp) v(gn) v(xdut.vb1) v(xdut.vb2) v(xdut.vb3) v(xdut.xbias.fst)
.control
set num_threads=1
option klu
tran 5p 6u 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=9
let vd = v(gp) - v(gn)
wrdata settle.dat vd v(xdut.vb1) v(xdut.vb2) v(xdut.vb3) v(xdut.xbias.fst)
echo "t_en 10.05e-9" > settle.par
echo "t_band 1.50005e-6" >> settle.par
echo "t_stop 6e-6" >> settle.par
.endc
.end
