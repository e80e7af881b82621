* late: M3's reference at the out bench's largest tap jump, started settled and 12.5 us later
* band 1, vtune 0.4 V, each start with and without cm's kick; all at 10 ps; meas/late.tcl compares
* reltol 1e-5 over the configuration's 1e-4: over 12.5 us the MOS gates' residual false current at
* 1e-4 lifts vg by 25 mV (10 mV at 1e-5; design notes, N1)
.option reltol=1e-5
.param bsel=1 vt_v=0.4 kamp=0 tk=30n
.include $ROOT/ip/wing_tune.spice
.include $ROOT/benches/divider_load.spice
venx enx 0 {vdd}
vbandx bandx 0 {vdd*bsel}
vvtx vtx 0 {vt_v}
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/start.spice
ikp 0 xdut.dp pulse(0 {kamp} {tk} 50p 50p 200p 1)
ikn 0 xdut.dn pulse(0 {kamp} {tk} 50p 50p 200p 1)
.ic v(xdut.dp)={vdd-0.1+0.3} v(xdut.dn)={vdd-0.1-0.3}
.ic v(gp)={1.115+0.28} v(gn)={1.115-0.28}
.save v(gp) v(gn) i(vsup) v(xdut.vb1) v(xdut.vb2) v(xdut.vb3) v(xdut.vg)
+ v(xdut.xcore.vxp1) v(xdut.xcore.vxp2) v(xdut.xcore.vxp3)
+ v(xdut.xcore.vxn1) v(xdut.xcore.vxn2) v(xdut.xcore.vxn3) v(xdut.dp) v(xdut.dn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
echo "t_s0 40e-9" > late.par
echo "t_s1 55e-9" >> late.par
echo "t_l0 12.54e-6" >> late.par
echo "t_l1 12.555e-6" >> late.par
echo "t_kick_s 30e-9" >> late.par
echo "t_kick_l 12.53e-6" >> late.par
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
tran 10p 60n 0 10p
let vd = v(gp) - v(gn)
let isup = -i(vsup)
let vxl = min(min(min(v(xdut.xcore.vxp1), v(xdut.xcore.vxp2)), min(v(xdut.xcore.vxp3), v(xdut.xcore.vxn1))), min(v(xdut.xcore.vxn2), v(xdut.xcore.vxn3)))
wrdata settled.dat vd isup vxl v(xdut.vb1) v(xdut.vb2) v(xdut.vb3) v(xdut.vg) v(xdut.dp) v(xdut.dn)
destroy all
alterparam kamp=1m
reset
tran 10p 55n 0 10p
wrdata settled_kick.dat v(xdut.dp) v(xdut.dn)
destroy all
alterparam kamp=0
* late: the taps from their DC levels (the start before the settled one), 12.5 us (5 time
* constants of vb1), data kept from 12.5 us on
alterparam ic_vb1=$d1
alterparam ic_vb2=$d2
alterparam ic_vb3=$d3
alterparam ic_vg=$d4
reset
tran 10p 12.56u 12.5u 10p
let vd = v(gp) - v(gn)
let isup = -i(vsup)
let vxl = min(min(min(v(xdut.xcore.vxp1), v(xdut.xcore.vxp2)), min(v(xdut.xcore.vxp3), v(xdut.xcore.vxn1))), min(v(xdut.xcore.vxn2), v(xdut.xcore.vxn3)))
wrdata late.dat vd isup vxl v(xdut.vb1) v(xdut.vb2) v(xdut.vb3) v(xdut.vg) v(xdut.dp) v(xdut.dn)
destroy all
alterparam kamp=1m
alterparam tk=12.53e-6
reset
tran 10p 12.555u 12.5u 10p
wrdata late_kick.dat v(xdut.dp) v(xdut.dn)
echo "dc1 $d1" >> late.par
echo "dc2 $d2" >> late.par
echo "dc3 $d3" >> late.par
echo "dc4 $d4" >> late.par
.endc
.end
