* settle: the main bench's drive run on to 6 us: how long the frequency takes to settle after enable
* main's drive (en 10.05 ns, vtune 1.4 V) with band 0 to 2.5 us, run to 6 us past the one-shot's end
* 5 ps step, KLU (main runs 5 ps too); make settle only; meas/settle.tcl prints the figures
.param t_en=10.05n t_band=2.50005u vt_v=1.4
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
echo "t_band 2.50005e-6" >> settle.par
echo "t_stop 6e-6" >> settle.par
.endc
.end
