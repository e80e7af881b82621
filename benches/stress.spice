* stress: device stress with vtune at 1.55 V, the datasheet's absolute maximum of vtune
*
* The out bench's stress print (benches/out.spice, meas/out.tcl's NAME_max_v and NAME_min_v: M1, the
* band switch, the six varactor sections' gate to vx, the followers, M1's drain to body; the sinks'
* lowest Vds and margin, vx's lowest level) at one tuning voltage above the tuning range: vtune's
* source at 1.55 V through the loop filter's 2 kOhm, band 0 and band 1, each started near steady
* state as out is and taken over 40 to 55 ns. Not a row: run by `make stress` at ff_cold and ff_hot
* (benches/standalone.toml), where the supply and so vtune's reach are highest, for the datasheet's
* absolute maximum of vtune. Post: meas/stress.tcl (also prints vtune_v, the level at the pin).
.param bsel=0 vt_v=1.55
.include $ROOT/ip/wing_tune.spice
.include $ROOT/benches/divider_load.spice
venx enx 0 {vdd}
vbandx bandx 0 {vdd*bsel}
vvtx vtx 0 {vt_v}
.include $ROOT/benches/fixture.spice
.ic v(xdut.dp)={vdd-0.1+0.3} v(xdut.dn)={vdd-0.1-0.3}
.ic v(gp)={1.115+0.28} v(gn)={1.115-0.28}
.save v(xdut.dp) v(xdut.dn) v(xdut.vg) v(xdut.sp) v(xdut.sn)
+ v(xdut.bandb) v(xdut.xcore.xbp) v(xdut.xcore.xbn)
+ v(vtune) v(xdut.xcore.vxp1) v(xdut.xcore.vxp2) v(xdut.xcore.vxp3) v(outp) v(vdd)
+ v(xdut.xcore.vxn1) v(xdut.xcore.vxn2) v(xdut.xcore.vxn3)
+ @m.xdut.xbuf.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbuf.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbuf.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbuf.xmsn.msky130_fd_pr__nfet_01v8[vdsat]
.control
set num_threads=1
option numdgt=9
echo "runs 2" > stress.par
foreach b 0 1
  alterparam bsel=$b
  reset
  tran 2.5p 55n 0 2.5p
  meas tran vtm avg v(vtune) from=40n to=55n
  echo "vtune_b{$b}_vhi $&vtm" >> stress.par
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
  echo "m1_vgs_b{$b}_vhi $&x1" >> stress.par
  echo "m1_vgd_b{$b}_vhi $&x2" >> stress.par
  echo "m1_vds_b{$b}_vhi $&x3" >> stress.par
  echo "sw_vgs_b{$b}_vhi $&x4" >> stress.par
  echo "sw_vgd_b{$b}_vhi $&x5" >> stress.par
  echo "var_vgx_b{$b}_vhi $&x6" >> stress.par
  echo "fol_vds_b{$b}_vhi $&x7" >> stress.par
  echo "fol_vgs_b{$b}_vhi $&x8" >> stress.par
  echo "fol_vgd_b{$b}_vhi $&x9" >> stress.par
  echo "m1_vdb_b{$b}_vhi $&x10" >> stress.par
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
  echo "sink_vds_b{$b}_vhi $&y12" >> stress.par
  echo "sink_margin_b{$b}_vhi $&y34" >> stress.par
  echo "vx_b{$b}_vhi $&y5" >> stress.par
  destroy all
end
.endc
.end
