* out: steady oscillation into the divider load, both bands at vtune 0.4, 0.9 and 1.4 V
*
* Six runs in one deck (a mismatch sample costs one deck): each starts near steady state (.ic puts
* 0.3 V of differential swing on the tank, bias from its operating point, each varactor tap where the
* swing's start-up charge leaves it at its DC level: benches/start.spice, an op and two 30 ns
* pre-runs per run), settles 40 ns (10 ps maximum step, checked against 5 ps at tt in the design
* notes), and is
* measured by meas/out.tcl over its last 20 cycles (swing at the divider's gates gp, gn, antiphase
* of gn against gp) and over 40 to 55 ns (power from the supply and the iref pin).
* Also printed here, for the design notes (R6, L4): the largest |Vgs|, |Vgd|, |Vds| of M1 and of the
* band switch, the largest |vtune - vx| of the six varactor sections (gate to channel, both halves),
* the followers' |Vds|, |Vgs|, |Vgd| (dp side: drain on vdd, gate on dp, source on outp) and M1's
* drain to body (dp to vss, a reverse-biased junction), per run, into stress.par (meas/out.tcl
* prints the largest). Per run too, for the lowest levels (meas/out.tcl prints the smallest): the
* buffer sinks' drain-source voltage and its margin over the sink's own saturation voltage (BSIM4
* vdsat, both sinks, M7), and the lowest level of the varactor nodes that carry a junction to the
* substrate (vx of sections 2 and 3, both halves: a level below ground forward-biases their
* source-drain junction, M4); section 1 sits in its own p-well on vx and has none.
.param bsel=0 vt_v=0.9
.include $ROOT/ip/wing_tune.spice
.include $ROOT/benches/divider_load.spice
venx enx 0 {vdd}
vbandx bandx 0 {vdd*bsel}
vvtx vtx 0 {vt_v}
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/start.spice
.ic v(xdut.dp)={vdd-0.1+0.3} v(xdut.dn)={vdd-0.1-0.3}
* The divider's gates start with the same swing (0.3 V x the followers' 0.94), about its replica bias
* (1.10 to 1.13 V over corners): otherwise its 1 pF coupling caps charge to the tank's .ic offset
* and the gates carry a differential step of -0.56 V that decays with their 21 ns RC into the
* measuring window (seen in out at ss_hot: still -0.1 V at 40 ns).
.ic v(gp)={1.115+0.28} v(gn)={1.115-0.28}
.save v(gp) v(gn) i(vsup) i(vsiref) v(iref) v(xdut.dp) v(xdut.dn) v(xdut.vg) v(xdut.sp) v(xdut.sn)
+ v(xdut.bandb) v(xdut.xcore.xbp) v(xdut.xcore.xbn) v(vsx)
+ v(vtune) v(xdut.xcore.vxp1) v(xdut.xcore.vxp2) v(xdut.xcore.vxp3) v(outp) v(vdd)
+ v(xdut.xcore.vxn1) v(xdut.xcore.vxn2) v(xdut.xcore.vxn3)
+ @m.xdut.xbuf.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbuf.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbuf.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbuf.xmsn.msky130_fd_pr__nfet_01v8[vdsat]
+ v(xdut.vb1) v(xdut.vb2) v(xdut.vb3)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
echo "t_meas0 40e-9" > out.par
echo "t_meas1 55e-9" >> out.par
op
let vddv = v(vsx)
echo "vdd $&vddv" >> out.par
destroy all
echo "runs 6" > stress.par
foreach b 0 1
 foreach t 04 09 14
  let vv = $t / 10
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
  tran 10p 55n 0 10p
  let ivdd = -i(vsup)
  let iiref = i(vsiref)
  wrdata out_b{$b}_v{$t}.dat v(gp) v(gn) ivdd iiref v(iref)
  let a1 = abs(v(xdut.vg) - v(xdut.sp))
  let a2 = abs(v(xdut.vg) - v(xdut.dp))
  let a3 = abs(v(xdut.dp) - v(xdut.sp))
  let a4 = abs(v(xdut.bandb) - v(xdut.xcore.xbn))
  let a5 = abs(v(xdut.bandb) - v(xdut.xcore.xbp))
  meas tran x1 max a1 from=40n to=55n
  meas tran x2 max a2 from=40n to=55n
  meas tran x3 max a3 from=40n to=55n
  meas tran x4 max a4 from=40n to=55n
  meas tran x5 max a5 from=40n to=55n
  let a6p = max(max(abs(v(vtune) - v(xdut.xcore.vxp1)), abs(v(vtune) - v(xdut.xcore.vxp2))), abs(v(vtune) - v(xdut.xcore.vxp3)))
  let a6n = max(max(abs(v(vtune) - v(xdut.xcore.vxn1)), abs(v(vtune) - v(xdut.xcore.vxn2))), abs(v(vtune) - v(xdut.xcore.vxn3)))
  let a6 = max(a6p, a6n)
  let a7 = abs(v(vdd) - v(outp))
  let a8 = abs(v(xdut.dp) - v(outp))
  let a9 = abs(v(xdut.dp) - v(vdd))
  let a10 = abs(v(xdut.dp))
  meas tran x6 max a6 from=40n to=55n
  meas tran x7 max a7 from=40n to=55n
  meas tran x8 max a8 from=40n to=55n
  meas tran x9 max a9 from=40n to=55n
  meas tran x10 max a10 from=40n to=55n
  echo "m1_vgs_b{$b}_v{$t} $&x1" >> stress.par
  echo "m1_vgd_b{$b}_v{$t} $&x2" >> stress.par
  echo "m1_vds_b{$b}_v{$t} $&x3" >> stress.par
  echo "sw_vgs_b{$b}_v{$t} $&x4" >> stress.par
  echo "sw_vgd_b{$b}_v{$t} $&x5" >> stress.par
  echo "var_vgx_b{$b}_v{$t} $&x6" >> stress.par
  echo "fol_vds_b{$b}_v{$t} $&x7" >> stress.par
  echo "fol_vgs_b{$b}_v{$t} $&x8" >> stress.par
  echo "fol_vgd_b{$b}_v{$t} $&x9" >> stress.par
  echo "m1_vdb_b{$b}_v{$t} $&x10" >> stress.par
  let sdp = @m.xdut.xbuf.xmsp.msky130_fd_pr__nfet_01v8[vds]
  let sdn = @m.xdut.xbuf.xmsn.msky130_fd_pr__nfet_01v8[vds]
  let smp = sdp - @m.xdut.xbuf.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
  let smn = sdn - @m.xdut.xbuf.xmsn.msky130_fd_pr__nfet_01v8[vdsat]
  let vxl = min(min(v(xdut.xcore.vxp2), v(xdut.xcore.vxp3)), min(v(xdut.xcore.vxn2), v(xdut.xcore.vxn3)))
  meas tran y1 min sdp from=40n to=55n
  meas tran y2 min sdn from=40n to=55n
  meas tran y3 min smp from=40n to=55n
  meas tran y4 min smn from=40n to=55n
  meas tran y5 min vxl from=40n to=55n
  let y12 = min(y1, y2)
  let y34 = min(y3, y4)
  echo "sink_vds_b{$b}_v{$t} $&y12" >> stress.par
  echo "sink_margin_b{$b}_v{$t} $&y34" >> stress.par
  echo "vx_b{$b}_v{$t} $&y5" >> stress.par
  destroy all
 end
end
.endc
.end
