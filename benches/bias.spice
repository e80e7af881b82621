wt_bias bench: enable step, both bands, idle current, tap noise
* The sign-off supplies the models, .temp and .param vdd; the circuit is fed from {vdd}.
* Sequence: en = 0 until 1 us, en rises (tails start through the gate filter), band 0 until
* 36 us, band 1 until 61 us, en falls, leakage read from 85 to 90 us. DC figures are read when
* the 5 us tap filters have settled (35 us for band 0, 60 us for band 1).
* Loads as the core and buffer present them: M1 replicas (W=1000 L=0.25 nf=200, drain vdd,
* gate vg, source sp or sn) with 5 pF on vg; each vb tap 20 kOhm res_high_po into 1 pF MIM;
* vbank 2 x 20 kOhm res_high_po into the band switch's terminals (0.1 pF MIM each); bandb
* 0.1 pF MIM; vbuf one buffer sink (W=35 L=0.5 nf=7) from vdd.

vsup vdd 0 {vdd}
* ammeters: the block's own supply, each core half, the buffer sink
vib vdd vddb 0
vmp vdd dp 0
vmn vdd dn 0
vms vdd dbs 0

* iref: 100 uA into the pin from a source with 1 MOhm and 1 pF beside it
iiref 0 iref dc 100u ac 1
rirf iref 0 1meg
cirf iref 0 1p

* en and band: 1.8 V pulses, 100 ps edges, through 1 kOhm
ven enx 0 dc 0 pwl(0 0 1u 0 1.0001u 1.8 61u 1.8 61.0001u 0)
ren enx en 1k
vband bandx 0 dc 0 pwl(0 0 36u 0 36.0001u 1.8)
rband bandx band 1k

xbias vddb 0 iref en band sp sn vg vb1 vb2 vb3 vbank vbuf bandb wt_bias

* core-like loads
xm1p dp vg sp 0 sky130_fd_pr__nfet_01v8 w=1000 l=0.25 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
xm1n dn vg sn 0 sky130_fd_pr__nfet_01v8 w=1000 l=0.25 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
xcg1 vg 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcg2 vg 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcg3 vg 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xrl1 vb1 t1 0 sky130_fd_pr__res_high_po w=0.69 l=41.5
xcl1 t1 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrl2 vb2 t2 0 sky130_fd_pr__res_high_po w=0.69 l=41.5
xcl2 t2 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrl3 vb3 t3 0 sky130_fd_pr__res_high_po w=0.69 l=41.5
xcl3 t3 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrk1 vbank k1 0 sky130_fd_pr__res_high_po w=0.69 l=41.5
xck1 k1 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrk2 vbank k2 0 sky130_fd_pr__res_high_po w=0.69 l=41.5
xck2 k2 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcbb bandb 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xmsk dbs vbuf 0 0 sky130_fd_pr__nfet_01v8 w=35 l=0.5 nf=7 ad=4.35 as=5.8 pd=42.64 ps=53.32

.control
set num_threads=1
* ---------------------------------------------------------------- transient
tran 20n 90u 0 20n
* measured values start at a sentinel; a failed measure leaves the sentinel, which is not printed
let bad = 1e30
foreach nm vsp vsn ip itn vgx vb1x vb2x vb3x vbk0 vbk1 bb0 bb1 vbf isk ion0 ion1 ioff ipo t90 t63 igt tvb
  let $nm = bad
end
meas tran vsp avg v(sp) from=34u to=35u
meas tran vsn avg v(sn) from=34u to=35u
meas tran ip avg i(vmp) from=34u to=35u
meas tran itn avg i(vmn) from=34u to=35u
meas tran vgx avg v(vg) from=34u to=35u
meas tran vb1x avg v(vb1) from=34u to=35u
meas tran vb2x avg v(vb2) from=34u to=35u
meas tran vb3x avg v(vb3) from=34u to=35u
meas tran vbk0 avg v(vbank) from=34u to=35u
meas tran bb0 avg v(bandb) from=34u to=35u
meas tran vbf avg v(vbuf) from=34u to=35u
meas tran isk avg i(vms) from=34u to=35u
meas tran ion0 avg i(vib) from=34u to=35u
meas tran vbk1 avg v(vbank) from=59u to=60u
meas tran bb1 avg v(bandb) from=59u to=60u
meas tran ion1 avg i(vib) from=59u to=60u
meas tran ioff avg i(vib) from=85u to=90u
meas tran ipo avg i(vmp) from=85u to=90u
* start-up: en edge (1 us) to 90% of the settled tail current; gate time constant from the
* gate voltage reaching 63.2% of its settled value
meas tran igt avg v(xbias.gt) from=34u to=35u
let ip90 = 0.9*ip
let gt63 = 0.632*igt
if ip < bad
  meas tran t90 when i(vmp)=ip90 rise=1 from=1u
end
if igt < bad
  meas tran t63 when v(xbias.gt)=gt63 rise=1 from=1u
end
* taps: en edge to vb3 within 2% of its settled value
let vb398 = 0.98*vb3x
if vb3x < bad
  meas tran tvb when v(vb3)=vb398 rise=1 from=1u
end
if vsp < bad
  echo "vsrc_v = $&vsp"
end
if vsn < bad
  echo "vsrcn_v = $&vsn"
end
if ip < bad
  let x = ip*1e3
  echo "itail_ma = $&x"
end
if itn < bad
  let x = itn*1e3
  echo "itailn_ma = $&x"
end
if vgx < bad
  echo "vg_v = $&vgx"
end
if vb1x < bad
  echo "vb1_v = $&vb1x"
end
if vb2x < bad
  echo "vb2_v = $&vb2x"
end
if vb3x < bad
  echo "vb3_v = $&vb3x"
end
if vbk0 < bad
  echo "vbank0_v = $&vbk0"
end
if vbk1 < bad
  echo "vbank1_v = $&vbk1"
end
if bb0 < bad
  echo "bandb0_v = $&bb0"
end
if bb1 < bad
  echo "bandb1_v = $&bb1"
end
if vbf < bad
  echo "vbuf_v = $&vbf"
end
if isk < bad
  let x = isk*1e3
  echo "isink_ma = $&x"
end
if ion0 < bad
  let x = ion0*1e6
  echo "ion_ua = $&x"
end
if ion1 < bad
  let x = ion1*1e6
  echo "ion_band1_ua = $&x"
end
if ioff < bad
  let x = ioff*1e6
  echo "ioff_ua = $&x"
end
if ipo < bad
  let x = ipo*1e6
  echo "itail_off_ua = $&x"
end
if t90 < bad
  let x = (t90-1u)*1e6
  echo "t90_us = $&x"
end
if t63 < bad
  let x = (t63-1u)*1e6
  echo "tau_us = $&x"
end
if tvb < bad
  let x = (tvb-1u)*1e6
  echo "tvb3_us = $&x"
end
* ---------------------------------------------------------------- tap noise, en = 1, band = 0
* default matrix solver (KLU breaks .noise); decade points land on 100 kHz, 1 MHz and 10 MHz
alter ven dc = 1.8
noise v(vb1) iiref dec 10 10k 100meg
setplot previous
let f = frequency
let s = onoise_spectrum
if abs(f[10]/1e5-1) < 1e-6
  let x = s[10]*1e9
  echo "vb1_nv_100k = $&x"
end
if abs(f[20]/1e6-1) < 1e-6
  let x = s[20]*1e9
  echo "vb1_nv_1m = $&x"
end
if abs(f[30]/1e7-1) < 1e-6
  let x = s[30]*1e9
  echo "vb1_nv_10m = $&x"
end
destroy all
noise v(vb2) iiref dec 10 10k 100meg
setplot previous
let f = frequency
let s = onoise_spectrum
if abs(f[10]/1e5-1) < 1e-6
  let x = s[10]*1e9
  echo "vb2_nv_100k = $&x"
end
if abs(f[20]/1e6-1) < 1e-6
  let x = s[20]*1e9
  echo "vb2_nv_1m = $&x"
end
if abs(f[30]/1e7-1) < 1e-6
  let x = s[30]*1e9
  echo "vb2_nv_10m = $&x"
end
destroy all
noise v(vb3) iiref dec 10 10k 100meg
setplot previous
let f = frequency
let s = onoise_spectrum
if abs(f[10]/1e5-1) < 1e-6
  let x = s[10]*1e9
  echo "vb3_nv_100k = $&x"
end
if abs(f[20]/1e6-1) < 1e-6
  let x = s[20]*1e9
  echo "vb3_nv_1m = $&x"
end
if abs(f[30]/1e7-1) < 1e-6
  let x = s[30]*1e9
  echo "vb3_nv_10m = $&x"
end
destroy all
.endc
.end
