* noise_match: the feedback ratio n = C1 / (C1 + C2') chosen by .noise (Hitko, section 4.2.3)
*
* The whole circuit at its bias (en high, band 0, vtune 0.9 V). The core's own C1 (3.47 pF) and
* C2 (1.98 pF) are widened by extra MIMs across dp-sp, dn-sn (dc1) or sp-sn (dc2), which moves n
* from about 0.24 to 0.59. Per point: .ac with a 1 A differential current across the tank finds the
* small-signal resonance f0 (Im Y = 0), the ratio n = |v(sp, sn)| / |v(dp, dn)| there and the net
* conductance Re Y (negative: the core's gain exceeds the tank's loss); .noise at f0 dumps every
* generator's contribution to v(dp, dn), from which meas/noise_match.tcl takes the noise factor
* F = total / resonator and prints the table recorded in doc/design-notes.md.
* Run by `make noise-match` (typical corner), not by the sign-off.
.param dc1w=0.1 dc2w=0.1
.include $ROOT/ip/wing_tune.spice
.include $ROOT/benches/divider_load.spice
venx enx 0 {vdd}
vbandx bandx 0 0
vvtx vtx 0 0.9
.include $ROOT/benches/fixture.spice
iac xdut.dn xdut.dp dc 0 ac 1
* extra feedback capacitance (w = 0.1 um: 0.13 fF, i.e. none)
xdc1p xdut.dp xdut.sp sky130_fd_pr__cap_mim_m3_1 w={dc1w} l={dc1w}
xdc1n xdut.dn xdut.sn sky130_fd_pr__cap_mim_m3_1 w={dc1w} l={dc1w}
xdc2 xdut.sp xdut.sn sky130_fd_pr__cap_mim_m3_1 w={dc2w} l={dc2w}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* extra C1 and extra C2 per point, pF: from n near 0.24 up to 0.59
compose c1l values 0 0 0 0 1 2 4
compose c2l values 3 1.5 0.5 0 0 0 0
let npts = length(c1l)
echo "npts_planned 7" > nm.par
let i = 0
repeat $&npts
 let c1 = c1l[i]
 let c2 = c2l[i]
 let w1 = 0.1
 let w2 = 0.1
 if c1 > 0
  let w1 = sqrt(c1 * 1e-12 / 2e-15) - 0.15
 end
 if c2 > 0
  let w2 = sqrt(c2 * 1e-12 / 2e-15) - 0.15
 end
 let k = i + 1
 set k = "$&k"
 echo "dc1_pf_$k $&c1" >> nm.par
 echo "dc2_pf_$k $&c2" >> nm.par
 alterparam dc1w = $&w1
 alterparam dc2w = $&w2
 reset
 ac lin 401 1.4e9 2.4e9
 let z = v(xdut.dp) - v(xdut.dn)
 let y = 1 / z
 let yi = imag(y)
 let yr = real(y)
 let nr = mag(v(xdut.sp) - v(xdut.sn)) / mag(z)
 let zz = mag(z) * mag(z)
 meas ac f0 when yi=0 cross=1
 meas ac nn find nr at=f0
 meas ac gr find yr at=f0
 meas ac zm2 find zz at=f0
 echo "f0_$k $&f0" >> nm.par
 echo "n_$k $&nn" >> nm.par
 echo "gnet_$k $&gr" >> nm.par
 echo "zmag2_$k $&zm2" >> nm.par
 set f0s = "$&f0"
 destroy all
 noise v(xdut.dp, xdut.dn) iac lin 1 $f0s $f0s 1
 wrdata nm_{$k}.txt all
 destroy all
 let i = i + 1
end
echo "npts $&npts" >> nm.par
.endc
.end
