* pn: phase-noise estimate at 1 MHz offset (ngspice has no periodic noise analysis: an estimate
* from .noise and Leeson's model, R5)
*
* Per band at vtune 0.4, 0.9 and 1.4 V:
*   - two short transients near steady state (.ic: 0.3 V differential on the tank): f0 and the
*     peak differential amplitude ad at the tank over 20 cycles after 30 ns; a second run 50 mV away
*     gives |Kvco| at that point;
*   - .ac with a 1 A differential current across dp, dn at f0 and f0 +- 0.5 %: the tank impedance
*     Z = v(dp) - v(dn) and the slope of its susceptance dB/domega;
*   - .noise of v(dp, dn) at f0 with every generator's contribution (file _f0.txt): meas/pn.tcl takes
*     F = total / passive (tank: inductors' loss, varactors and their bias resistors, bank) and the
*     passive conductance gp = S_passive / (4 k T |Z|^2), so Q = omega0 dB/domega / (2 gp);
*   - .noise of v(dp, dn) at 1 MHz (file _1m.txt): the flicker corner of the gain devices M1, M2 as
*     1 MHz x (1/f part) / (channel thermal part) of their own contributions;
*   - .noise at 1 MHz of vtune (the loop filter's 2 kOhm and all else), of the varactor bias nodes
*     vx1..vx3 of one half (ladder mirror, tap filters, bias resistors) and of the ladder's taps
*     vb1..vb3, which feed both halves: the FM terms, each times |Kvco| (meas/pn.tcl).
* The Leeson terms are summed and printed by meas/pn.tcl: l1m_dbc_hz, the worst of the six.
.param bsel=0 vt_v=0.9
.include $ROOT/ip/wing_tune.spice
.include $ROOT/benches/divider_load.spice
venx enx 0 {vdd}
vbandx bandx 0 {vdd*bsel}
vvtx vtx 0 {vt_v}
.include $ROOT/benches/fixture.spice
* differential test current for .ac and .noise (0 in the transients): into dp, out of dn
iac xdut.dn xdut.dp dc 0 ac 1
.ic v(xdut.dp)={vdd-0.1+0.3} v(xdut.dn)={vdd-0.1-0.3}
.save v(xdut.dp) v(xdut.dn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
foreach b 0 1
 foreach t 04 09 14
  let vv = $t / 10
  set par = pn_b{$b}_v{$t}
* transients save the tank only; .noise needs every vector saved (save all, below)
  delete all
  save v(xdut.dp) v(xdut.dn)
  alterparam bsel=$b
  alterparam vt_v=$&vv
  reset
  tran 2.5p 45n 0 2.5p
  let vd = v(xdut.dp) - v(xdut.dn)
  meas tran tper trig vd val=0 rise=1 td=30n targ vd val=0 rise=21 td=30n
  meas tran vmax max vd from=30n to=45n
  meas tran vmin min vd from=30n to=45n
  let f0 = 20 / tper
  let ad = (vmax - vmin) / 2
  set f0s = "$&f0"
  echo "f0_hz $&f0" > {$par}.par
  echo "ad_v $&ad" >> {$par}.par
  destroy all
* |Kvco| from a second run 50 mV inside the range
  if vv > 1.3
   let vv2 = vv - 0.05
  else
   let vv2 = vv + 0.05
  end
  alterparam vt_v=$&vv2
  reset
  tran 2.5p 45n 0 2.5p
  let vd = v(xdut.dp) - v(xdut.dn)
  meas tran tper trig vd val=0 rise=1 td=30n targ vd val=0 rise=21 td=30n
  let kv = abs(20 / tper - $f0s) / 0.05
  echo "kv_hz_v $&kv" >> {$par}.par
  destroy all
  alterparam vt_v=$&vv
  reset
  let fa = $f0s * 0.995
  let fb = $f0s * 1.005
  ac lin 3 $&fa $&fb
  let z = v(xdut.dp) - v(xdut.dn)
  let y = 1 / z
  let dbdw = (imag(y)[2] - imag(y)[0]) / (2 * pi * (fb - fa))
  let zm2 = mag(z)[1] * mag(z)[1]
  echo "dbdw_f $&dbdw" >> {$par}.par
  echo "zmag2 $&zm2" >> {$par}.par
  destroy all
  save all
  noise v(xdut.dp, xdut.dn) iac lin 1 $f0s $f0s 1
  wrdata {$par}_f0.txt all
  destroy all
  noise v(xdut.dp, xdut.dn) iac lin 1 1e6 1e6 1
  wrdata {$par}_1m.txt all
  destroy all
  noise v(vtune) iac lin 1 1e6 1e6
  let vn = onoise_spectrum
  echo "vn_tune_v $&vn" >> {$par}.par
  destroy all
  foreach k 1 2 3
   noise v(xdut.xcore.vxp{$k}) iac lin 1 1e6 1e6
   let vn = onoise_spectrum
   echo "vn_vb{$k}_v $&vn" >> {$par}.par
   destroy all
   noise v(xdut.vb{$k}) iac lin 1 1e6 1e6
   let vn = onoise_spectrum
   echo "vn_tap{$k}_v $&vn" >> {$par}.par
   destroy all
  end
 end
end
.endc
.end
