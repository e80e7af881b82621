* cm: the common-mode loop's damping (R1): a common-mode current kick into both drains
*
* Both bands at vtune 0.9 V, started near steady state (.ic: 0.3 V differential on the tank). At
* 30 ns equal 1 mA pulses (50 ps edges, 200 ps wide, 0.2 pC) enter dp and dn; each band runs twice,
* with and without the kick, so meas/cm.tcl can take the kick's own response as the difference of
* the two drain common modes (the steady 2 f0 ripple of the differential oscillation cancels) and
* its fall over the 20 ns after the kick.
.param bsel=0 kamp=0
.include $ROOT/ip/wing_tune.spice
.include $ROOT/benches/divider_load.spice
venx enx 0 {vdd}
vbandx bandx 0 {vdd*bsel}
vvtx vtx 0 0.9
.include $ROOT/benches/fixture.spice
ikp 0 xdut.dp pulse(0 {kamp} 30n 50p 50p 200p 1)
ikn 0 xdut.dn pulse(0 {kamp} 30n 50p 50p 200p 1)
.ic v(xdut.dp)={vdd-0.1+0.3} v(xdut.dn)={vdd-0.1-0.3}
.save v(xdut.dp) v(xdut.dn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
echo "t_kick 30e-9" > cm.par
echo "t_after 30.3e-9" >> cm.par
echo "t_win 20e-9" >> cm.par
foreach b 0 1
 alterparam bsel=$b
 alterparam kamp=1m
 reset
 tran 2.5p 50n 0 2.5p
 wrdata cm_b{$b}_kick.dat v(xdut.dp) v(xdut.dn)
 destroy all
 alterparam kamp=0
 reset
 tran 2.5p 50n 0 2.5p
 wrdata cm_b{$b}_ref.dat v(xdut.dp) v(xdut.dn)
 destroy all
end
.endc
.end
