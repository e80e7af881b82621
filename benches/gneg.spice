* gneg: the core's conductance against drive amplitude, differential and common mode (Hitko,
* section 4.2.4): the start-up margin shown in transient
*
* The whole circuit at its bias (en high, band 0, vtune from .param vtune_v: 0.9 V here; the gneg14
* deck includes this one and sets 1.4 V, the last .param winning). Differential: a sine source across
* dp, dn at the small-signal resonance; the current it drives into dp against its voltage gives
* G = Re(I1 / V1) of tank and core together: negative at small amplitude (the loop starts), crossing
* zero near the steady amplitude. Common mode: dp and dn tied to one source at their DC level plus a
* sine at the peak of the common-mode impedance: G must stay positive (R1: the common-mode loop
* cannot start). meas/gneg.tcl takes the fundamentals over the last 10 of 36 cycles of each run and
* prints g_start_ms = -G at 10 mV peak differential (positive when the loop starts), the figure of
* the core's start-up row.
*
* The drive frequencies are found so that the search cannot come up empty:
*   differential: the rising zero of Im Y across dp, dn (inductive below, capacitive above) over
*     0.8 to 3.2 GHz, far wider than the tank's corner spread (1.70 to 1.86 GHz at band 0, 0.9 V);
*     with no resonance at all there the measure fails and the run is void, as it should be;
*   common mode: the frequency of the largest common-mode impedance over 0.2 to 7 GHz, ends
*     included (a maximum over a vector always exists). This impedance is nearly flat (Rcm damps
*     it: 47 to 53 Ohm from 0.5 to 1.3 GHz at tt) and its peak moves from 1.15 GHz at tt to
*     0.71 GHz at ss_hot, under the first sweep's 1 GHz start, where a search for dZ/df = 0 found
*     nothing and voided the run.
* Each run lasts 36 drive periods with a maximum step of 1/222 of a period (2.5 ps at 1.8 GHz).
*
* gfull = 0 (the sign-off's run, five corners): 10 mV differential and 10 mV common mode only.
* gfull = 1 (`make gneg`): differential 10 mV to 1 V in 8 levels, common mode 10 to 300 mV in 5.
.param gfull=0
* vtune of the run: 0.9 V, the locked row's point (core_start)
.param vtune_v=0.9
.csparam gfull={gfull}
.param adm=0 fdm=1.8e9 rdm=1e12 acm=0 fcm=3e9 vdc=1.7 rcm=1e12 dmac=0 cmac=0
.include $ROOT/ip/wing_tune.spice
.include $ROOT/benches/divider_load.spice
venx enx 0 {vdd}
vbandx bandx 0 0
vvtx vtx 0 {vtune_v}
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
if gfull > 0.5
 set dmk = ( 1 2 3 4 5 6 7 8 )
 set cmk = ( 1 2 3 4 5 )
else
 set dmk = ( 1 )
 set cmk = ( 1 )
end
op
let vdcv = v(xdut.dp)
set vdcs = "$&vdcv"
destroy all
alterparam vdc = $vdcs
alterparam dmac = 1
reset
ac lin 2401 0.8e9 3.2e9
let yi = imag(1 / (v(xdut.dp) - v(xdut.dn)))
meas ac fdmv when yi=0 rise=1
set fdms = "$&fdmv"
let tsd = 36 / fdmv
let tmd = 1 / (222 * fdmv)
set tsds = "$&tsd"
set tmds = "$&tmd"
destroy all
alterparam dmac = 0
alterparam cmac = 1
reset
ac lin 1361 0.2e9 7e9
let zc = mag(v(xdut.dp) + v(xdut.dn)) / 2
let fr = real(frequency)
let pk = zc ge vecmax(zc)
let fcmv = mean(fr * pk) / mean(pk)
let zcmax = vecmax(zc)
set fcms = "$&fcmv"
let tsc = 36 / fcmv
let tmc = 1 / (222 * fcmv)
set tscs = "$&tsc"
set tmcs = "$&tmc"
echo "common-mode impedance peak $&zcmax Ohm at $fcms Hz"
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
foreach k $dmk
 compose amps values 0.01 0.05 0.1 0.2 0.4 0.6 0.8 1.0
 let a = amps[$k - 1]
 alterparam adm = $&a
 reset
 tran $tmds $tsds 0 $tmds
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
foreach k $cmk
 compose amps values 0.01 0.05 0.1 0.2 0.3
 let a = amps[$k - 1]
 alterparam acm = $&a
 reset
 tran $tmcs $tscs 0 $tmcs
 let vdrv = v(cmx) - $vdcs
 let idrv = -i(vcm)
 wrdata gneg_cm_a{$k}.dat vdrv idrv
 destroy all
end
.endc
.end
