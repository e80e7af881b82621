* tune: vtune staircase 0.4 to 1.4 V in 0.1 V steps, 60 ns a step, one run per band
*
* Started near steady state: .ic puts 0.3 V of differential swing on the tank, the bias settles
* from its operating point (en high from t = 0). vtune moves through the loop filter's 2 kOhm with
* 1 ns edges at t0 + j tstep; the frequency of each step is taken over its last 20 cycles by
* meas/tune.tcl (11 steps, 0.4 V first). Kvco is the slope between neighbouring steps (R8).
.param bsel=0
.include $ROOT/ip/wing_tune.spice
.include $ROOT/benches/divider_load.spice
venx enx 0 {vdd}
vbandx bandx 0 {vdd*bsel}
vvtx vtx 0 pwl(0 0.4 60n 0.4 61n 0.5 120n 0.5 121n 0.6 180n 0.6 181n 0.7 240n 0.7 241n 0.8
+ 300n 0.8 301n 0.9 360n 0.9 361n 1.0 420n 1.0 421n 1.1 480n 1.1 481n 1.2 540n 1.2 541n 1.3
+ 600n 1.3 601n 1.4)
.include $ROOT/benches/fixture.spice
.ic v(xdut.dp)={vdd-0.1+0.3} v(xdut.dn)={vdd-0.1-0.3}
* The divider's gates start with the same swing (0.3 V x the followers' 0.94), about its replica bias
* (1.10 to 1.13 V over corners): otherwise its 1 pF coupling caps charge to the tank's .ic offset
* and the gates carry a differential step of -0.56 V that decays with their 21 ns RC into the
* measuring window (seen in out at ss_hot: still -0.1 V at 40 ns).
.ic v(gp)={1.115+0.28} v(gn)={1.115-0.28}
.save v(gp) v(gn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 2.5p 660n 0 2.5p
wrdata tune_b0.dat v(gp) v(gn)
destroy all
alterparam bsel=1
reset
tran 2.5p 660n 0 2.5p
wrdata tune_b1.dat v(gp) v(gn)
echo "t0 0" > tune.par
echo "tstep 60e-9" >> tune.par
echo "nsteps 11" >> tune.par
echo "v0 0.4" >> tune.par
echo "dv 0.1" >> tune.par
.endc
.end
