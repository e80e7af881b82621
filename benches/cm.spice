* cm: the common-mode loop's damping (R1): a common-mode current kick into both drains
*
* Both bands at vtune 0.9 V, started near steady state (.ic: 0.3 V differential on the tank; each
* varactor tap where the swing's start-up charge leaves it at its DC level: benches/start.spice, an
* op and two 30 ns pre-runs per band, shared by the band's two runs). At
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
.include $ROOT/benches/start.spice
ikp 0 xdut.dp pulse(0 {kamp} 30n 50p 50p 200p 1)
ikn 0 xdut.dn pulse(0 {kamp} 30n 50p 50p 200p 1)
.ic v(xdut.dp)={vdd-0.1+0.3} v(xdut.dn)={vdd-0.1-0.3}
.save v(xdut.dp) v(xdut.dn) v(xdut.vb1) v(xdut.vb2) v(xdut.vb3) v(xdut.vg)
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
 alterparam kamp=0
 * settled start (benches/start.spice): the taps' DC levels, two 30 ns pre-runs, the secant's start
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
 tran 10p 30n 0 10p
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
 tran 10p 30n 0 10p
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
