* tune: vtune staircase 0.4 to 1.4 V in 0.1 V steps, 60 ns a step, one run per band
*
* Started near steady state: .ic puts 0.3 V of differential swing on the tank, the bias settles
* from its operating point (en high from t = 0), and each varactor tap starts where the swing's
* start-up charge leaves it at its DC level (benches/start.spice: an op and two 30 ns pre-runs per
* band; tt, band 1, vtune 0.4 V: vb1 0.097 V 55 ns in before, 0.0498 V against its DC level 0.0488 V
* now; vb2, vb3 within 0.1 mV). vtune moves through the loop filter's 2 kOhm with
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
.include $ROOT/benches/start.spice
.ic v(xdut.dp)={vdd-0.1+0.3} v(xdut.dn)={vdd-0.1-0.3}
* The divider's gates start with the same swing (0.3 V x the followers' 0.94), about its replica bias
* (1.10 to 1.13 V over corners): otherwise its 1 pF coupling caps charge to the tank's .ic offset
* and the gates carry a differential step of -0.56 V that decays with their 21 ns RC into the
* measuring window (seen in out at ss_hot: still -0.1 V at 40 ns).
.ic v(gp)={1.115+0.28} v(gn)={1.115-0.28}
.save v(gp) v(gn)
* the taps, for the settled start's pre-runs (meas/model.tcl adds the outputs to the line above)
.save v(xdut.vb1) v(xdut.vb2) v(xdut.vb3) v(xdut.vg) v(vsx)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* maximum step: 2.5 ps at tt's 1.8 V, where cover_low and cover_high judge the absolute frequency;
* 5 ps elsewhere, whose rows are differences (ranges, overlap, Kvco: 5 ps reads every step about
* 180 ppm low, design notes)
op
let vddv = v(vsx)
set tmax = 5p
if abs(vddv - 1.8) < 0.01
 set tmax = 2.5p
end
destroy all
foreach b 0 1
 alterparam bsel=$b
* settled start (benches/start.spice): the taps' DC levels, two pre-runs, the secant's start
 reset
 op
 set d1 = "$&v(xdut.vb1)"
 set d2 = "$&v(xdut.vb2)"
 set d3 = "$&v(xdut.vb3)"
 set d4 = "$&v(xdut.vg)"
 destroy all
 alterparam ic_vb1=$d1
 alterparam ic_vb2=$d2
 alterparam ic_vb3=$d3
 alterparam ic_vg=$d4
 reset
 tran 20p 30n 0 20p
 let n = length(time) - 1
 let a1 = v(xdut.vb1)[n]
 let a2 = v(xdut.vb2)[n]
 let a3 = v(xdut.vb3)[n]
 let a4 = v(xdut.vg)[n]
 let i1 = 2 * $d1 - a1
 let i2 = 2 * $d2 - a2
 let i3 = 2 * $d3 - a3
 let i4 = 2 * $d4 - a4
 set a1 = "$&a1"
 set a2 = "$&a2"
 set a3 = "$&a3"
 set a4 = "$&a4"
 set i1 = "$&i1"
 set i2 = "$&i2"
 set i3 = "$&i3"
 set i4 = "$&i4"
 destroy all
 alterparam ic_vb1=$i1
 alterparam ic_vb2=$i2
 alterparam ic_vb3=$i3
 alterparam ic_vg=$i4
 reset
 tran 20p 30n 0 20p
 let n = length(time) - 1
 let c1 = $i1
 let c2 = $i2
 let c3 = $i3
 let c4 = $i4
 if abs(v(xdut.vb1)[n] - $a1) > 1e-6
  let c1 = $i1 - (v(xdut.vb1)[n] - $d1) * ($i1 - $d1) / (v(xdut.vb1)[n] - $a1)
 end
 if abs(v(xdut.vb2)[n] - $a2) > 1e-6
  let c2 = $i2 - (v(xdut.vb2)[n] - $d2) * ($i2 - $d2) / (v(xdut.vb2)[n] - $a2)
 end
 if abs(v(xdut.vb3)[n] - $a3) > 1e-6
  let c3 = $i3 - (v(xdut.vb3)[n] - $d3) * ($i3 - $d3) / (v(xdut.vb3)[n] - $a3)
 end
 if abs(v(xdut.vg)[n] - $a4) > 1e-6
  let c4 = $i4 - (v(xdut.vg)[n] - $d4) * ($i4 - $d4) / (v(xdut.vg)[n] - $a4)
 end
 set c1 = "$&c1"
 set c2 = "$&c2"
 set c3 = "$&c3"
 set c4 = "$&c4"
 destroy all
 alterparam ic_vb1=$c1
 alterparam ic_vb2=$c2
 alterparam ic_vb3=$c3
 alterparam ic_vg=$c4
 reset
 tran $tmax 660n 0 $tmax
* one wrdata line per band, at the line's start: meas/model.tcl finds them and adds the outputs
 if $b = 0
wrdata tune_b0.dat v(gp) v(gn)
 else
wrdata tune_b1.dat v(gp) v(gn)
 end
 echo "taps band $b: DC $d1 $d2 $d3 V; start $c1 $c2 $c3 V"
 destroy all
end
echo "t0 0" > tune.par
echo "tstep 60e-9" >> tune.par
echo "nsteps 11" >> tune.par
echo "v0 0.4" >> tune.par
echo "dv 0.1" >> tune.par
.endc
.end
