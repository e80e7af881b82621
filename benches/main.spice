* main: whole wing-tune from cold: en rises, band 0 settles, band switches to 1 and settles
*
* The edges sit off the seed's 100 ps grid: a PWL corner a rounding error away from a trrandom
* breakpoint stopped the run with "timestep too small" at the band edge (design notes).
* vtune 1.4 V: band 0's lowest frequency and least tank resistance, the weakest point for start-up
* and swing; band 1 is then compared with band 0 at the same vtune. en rises at 10.05 ns with a 100 ps
* edge; band rises at 1.70005 us; the run stops at 2.2 us (within the 6 us the plan allows). The
* bias's one-shot settles the taps with it (make settle: band 0 within 1 MHz of its final frequency
* from 1.3 us after en at ss_cold), so band 0 is judged 0.4 us later. Maximum step 10 ps: against
* 5 ps at tt bands_ok equal, t90 0.8181 against 0.8178 us, frequencies 620 to 690 ppm low (no row
* reads them), amplitudes within 0.1 %, 39 % less CPU (design notes, CI time).
* Seed: the tank's thermal noise, as a seeded random differential current across dp, dn
* (trrandom repeats run to run): 0.37 uA rms held 100 ps gives 2 sigma^2 ts = 2.7e-23 A^2/Hz,
* which on the tank (330 Ohm differential, 1.85 pF) is v^2 = S R / 4C = (35 uV)^2, its kT/C.
* Post: meas/main.tcl prints bands_ok and t90_us from main.dat and main.par; it judges a band steady
* against the 20 periods that end t_steady = 200 ns before the band's end (a drift of 1 MHz per
* 100 ns fails there).
* times also in .control (tran, main.par): keep them in step
.param t_en=10.05n t_band=1.70005u vt_v=1.4
.include $ROOT/ip/wing_tune.spice
.include $ROOT/benches/divider_load.spice
venx enx 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
vbandx bandx 0 pwl(0 0 {t_band} 0 {t_band+100p} {vdd})
vvtx vtx 0 {vt_v}
.include $ROOT/benches/fixture.spice
iseed xdut.dp xdut.dn trrandom(1 100p 0 0.37u 0)
.save v(gp) v(gn)
.control
set num_threads=1
tran 10p 2.2u 0 10p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata main.dat v(gp) v(gn)
echo "t_en 10.05e-9" > main.par
echo "t_band 1.70005e-6" >> main.par
echo "t_stop 2.2e-6" >> main.par
echo "t_steady 200e-9" >> main.par
.endc
.end
