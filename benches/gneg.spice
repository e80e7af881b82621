* gneg: the core's conductance against drive amplitude, differential and common mode (Hitko,
* section 4.2.4): the start-up margin shown in transient
*
* The whole circuit at its bias (en high, band 0, vtune 0.9 V). Differential: a sine source across
* dp, dn at the small-signal resonance (.ac, Im Y = 0), peak amplitudes 10 mV to 1 V; the current
* it drives into dp against its voltage gives G = Re(I1 / V1) of tank and core together: negative
* at small amplitude (the loop starts), crossing zero near the steady amplitude. Common mode: dp
* and dn tied to one source at their DC level plus a sine at the peak of the common-mode impedance
* (.ac with equal currents into both drains): G must stay positive (R1: the common-mode loop cannot start).
* meas/gneg.tcl takes the fundamentals over the last 10 cycles of each 20 ns run.
* Run by `make gneg` (typical corner), not by the sign-off.
.param adm=0 fdm=1.8e9 rdm=1e12 acm=0 fcm=3e9 vdc=1.7 rcm=1e12 dmac=0 cmac=0
.include $ROOT/ip/wing_tune.spice
.include $ROOT/benches/divider_load.spice
venx enx 0 {vdd}
vbandx bandx 0 0
vvtx vtx 0 0.9
.include $ROOT/benches/fixture.spice
* ac-only test currents that find the resonances (dmac, cmac select; 0 in the transients)
iacd xdut.dn xdut.dp dc 0 ac {dmac}
iacp 0 xdut.dp dc 0 ac {cmac}
iacn 0 xdut.dn dc 0 ac {cmac}
* the drives, attached through 1 mOhm when in use and 1 TOhm when not
vdm dmx dmy sin(0 {adm} {fdm})
rdm1 dmx xdut.dp {rdm}
rdm2 dmy xdut.dn {rdm}
vcm cmx 0 sin({vdc} {acm} {fcm})
rcm1 cmx xdut.dp {rcm}
rcm2 cmx xdut.dn {rcm}
.save v(xdut.dp) v(xdut.dn) i(vdm) i(vcm) v(cmx)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let vdcv = v(xdut.dp)
set vdcs = "$&vdcv"
destroy all
alterparam vdc = $vdcs
alterparam dmac = 1
reset
ac lin 401 1.2e9 2.4e9
let yi = imag(1 / (v(xdut.dp) - v(xdut.dn)))
meas ac fdmv when yi=0 cross=1
set fdms = "$&fdmv"
destroy all
alterparam dmac = 0
alterparam cmac = 1
reset
ac lin 601 1e9 7e9
* the common-mode impedance has no clean Im Y = 0 crossing (Rcm damps it): drive at its peak
let zc = mag(v(xdut.dp) + v(xdut.dn)) / 2
let dz = deriv(zc)
meas ac fcmv when dz=0 fall=1
set fcms = "$&fcmv"
destroy all
alterparam cmac = 0
echo "f0 $fdms" > gneg.par
echo "f0_cm $fcms" >> gneg.par
echo "ncyc 10" >> gneg.par
echo "vdc $vdcs" >> gneg.par
* differential
alterparam fdm = $fdms
alterparam rdm = 1e-3
alterparam rcm = 1e12
foreach k 1 2 3 4 5 6 7 8
 compose amps values 0.01 0.05 0.1 0.2 0.4 0.6 0.8 1.0
 let a = amps[$k - 1]
 alterparam adm = $&a
 reset
 tran 2.5p 20n 0 2.5p
 let vdrv = v(xdut.dp) - v(xdut.dn)
 let idrv = -i(vdm)
 wrdata gneg_dm_a{$k}.dat vdrv idrv
 destroy all
end
* common mode
alterparam adm = 0
alterparam rdm = 1e12
alterparam rcm = 1e-3
alterparam fcm = $fcms
foreach k 1 2 3 4 5
 compose amps values 0.01 0.05 0.1 0.2 0.3
 let a = amps[$k - 1]
 alterparam acm = $&a
 reset
 tran 2.5p 20n 0 2.5p
 let vdrv = v(cmx) - $vdcs
 let idrv = -i(vcm)
 wrdata gneg_cm_a{$k}.dat vdrv idrv
 destroy all
end
.endc
.end
