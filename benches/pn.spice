* pn: phase-noise estimate at 1 MHz offset (ngspice has no periodic noise analysis: an estimate
* from .noise and Leeson's model, R5)
*
* Per band at vtune 0.4, 0.9 and 1.4 V:
*   - two short transients near steady state (.ic: 0.3 V differential on the tank; each varactor tap
*     where the swing's start-up charge leaves it at its DC level: benches/start.spice, an op and
*     two 30 ns pre-runs before each of the two, the first's start reused by the tails' run): f0 and the
*     peak differential amplitude ad at the tank over 20 cycles after 30 ns (5 ps maximum step,
*     checked against 2.5 ps at tt in the design notes); a second run 50 mV away gives |Kvco| at
*     that point;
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
*   - the tails' FM term: a third transient with 5 % more current drawn from each of sp and sn
*     (test sinks beside the tails, 0 A in every other run) gives f1; the tail current is read from
*     the runs (average drain current of xmtp over the measuring window, plus the sink), so
*     df/dI = (f1 - f0) / (I1 - I0) (I: one tail's current, both tails moving together). Only the
*     tails move: iref itself would also move vg, vbuf and the vb taps. The tail's noise current at
*     1 MHz is its own noise (the contribution of its device xmtp and of its source resistor xrtp,
*     if any, to v(sp) in a .noise dump, file _sp.txt, over |Z| at sp from .ac with 1 A into sp)
*     and the noise of its gate line gt times the transconductance from gt to the tail current
*     (.noise of v(gt); the transconductance from a two-point .dc of a test sink on gt, 0 and
*     10 nA: the change of xmtp's current over the change of v(gt), so a degenerated tail counts
*     at its own, lower value): the gate part is common to both tails, the own part is each
*     tail's (meas/pn.tcl).
* The Leeson terms are summed and printed by meas/pn.tcl: l1m_dbc_hz, the worst of the six.
.param bsel=0 vt_v=0.9
.include $ROOT/ip/wing_tune.spice
.include $ROOT/benches/divider_load.spice
venx enx 0 {vdd}
vbandx bandx 0 {vdd*bsel}
vvtx vtx 0 {vt_v}
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/start.spice
* differential test current for .ac and .noise (0 in the transients): into dp, out of dn
iac xdut.dn xdut.dp dc 0 ac 1
* test sinks beside the tails: dc for df/dI (0 but in that run), ac 1 A into sp for |Z| at sp (0 but
* in that .ac)
itsp xdut.sp 0 dc 0 ac 0
itsn xdut.sn 0 dc 0
* test sink on the tails' gate line: 0 but in the second operating point
itgt xdut.xbias.gt 0 dc 0
.ic v(xdut.dp)={vdd-0.1+0.3} v(xdut.dn)={vdd-0.1-0.3}
.save v(xdut.dp) v(xdut.dn) v(xdut.sp) @m.xdut.xbias.xmtp.msky130_fd_pr__nfet_01v8[id]
+ v(xdut.vb1) v(xdut.vb2) v(xdut.vb3) v(xdut.vg)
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
  save v(xdut.dp) v(xdut.dn) v(xdut.sp) @m.xdut.xbias.xmtp.msky130_fd_pr__nfet_01v8[id] v(xdut.vb1) v(xdut.vb2) v(xdut.vb3) v(xdut.vg)
  alterparam bsel=$b
  alterparam vt_v=$&vv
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
  set k1 = $c1
  set k2 = $c2
  set k3 = $c3
  tran 5p 45n 0 5p
  let vd = v(xdut.dp) - v(xdut.dn)
  meas tran tper trig vd val=0 rise=1 td=30n targ vd val=0 rise=21 td=30n
  meas tran vmax max vd from=30n to=45n
  meas tran vmin min vd from=30n to=45n
  let it0 = -1
  meas tran it0 avg @m.xdut.xbias.xmtp.msky130_fd_pr__nfet_01v8[id] from=30n to=45n
  let f0 = 20 / tper
  let ad = (vmax - vmin) / 2
  set f0s = "$&f0"
  echo "f0_hz $&f0" > {$par}.par
  echo "ad_v $&ad" >> {$par}.par
  echo "it0_a $&it0" >> {$par}.par
  set it0s = "$&it0"
  destroy all
* |Kvco| from a second run 50 mV inside the range
  if vv > 1.3
   let vv2 = vv - 0.05
  else
   let vv2 = vv + 0.05
  end
  alterparam vt_v=$&vv2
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
  tran 5p 45n 0 5p
  let vd = v(xdut.dp) - v(xdut.dn)
  meas tran tper trig vd val=0 rise=1 td=30n targ vd val=0 rise=21 td=30n
  let kv = abs(20 / tper - $f0s) / 0.05
  echo "kv_hz_v $&kv" >> {$par}.par
  destroy all
  alterparam vt_v=$&vv
  alterparam ic_vb1=$k1
  alterparam ic_vb2=$k2
  alterparam ic_vb3=$k3
  reset
* the tails' df/dI: 5 % more current from each tail node (reset takes the sinks back to 0)
  let isk = $it0s * 0.05
  alter @itsp[dc] = $&isk
  alter @itsn[dc] = $&isk
  tran 5p 45n 0 5p
  let vd = v(xdut.dp) - v(xdut.dn)
  let tper = -1
  let it1 = -1
  meas tran tper trig vd val=0 rise=1 td=30n targ vd val=0 rise=21 td=30n
  meas tran it1 avg @m.xdut.xbias.xmtp.msky130_fd_pr__nfet_01v8[id] from=30n to=45n
  let f1 = 20 / tper
  echo "f1_hz $&f1" >> {$par}.par
  echo "it1_a $&it1" >> {$par}.par
  echo "isink_a $&isk" >> {$par}.par
  destroy all
  reset
* the transconductance from gt to the tail current: two operating points, 0 and 10 nA from gt
  save v(xdut.xbias.gt) @m.xdut.xbias.xmtp.msky130_fd_pr__nfet_01v8[id]
  dc itgt 0 10n 10n
  let gtv = v(xdut.xbias.gt)
  let idv = @m.xdut.xbias.xmtp.msky130_fd_pr__nfet_01v8[id]
  let gmt = (idv[0] - idv[1]) / (gtv[0] - gtv[1])
  echo "gm_tail_s $&gmt" >> {$par}.par
  destroy all
  alter @iac[acmag] = 0
  alter @itsp[acmag] = 1
  ac lin 1 1e6 1e6
  let zsp = mag(v(xdut.sp))
  echo "zsp_ohm $&zsp" >> {$par}.par
  destroy all
  alter @itsp[acmag] = 0
  alter @iac[acmag] = 1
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
  noise v(xdut.sp) iac lin 1 1e6 1e6 1
  wrdata {$par}_sp.txt all
  destroy all
  noise v(xdut.xbias.gt) iac lin 1 1e6 1e6
  let vn = onoise_spectrum
  echo "vn_gt_v $&vn" >> {$par}.par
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
