* vtstep: the tuning path's slow memory: frequency after a 0.1 V vtune step, to 10 us
*
* The whole circuit at its bias (en high from t = 0, band 1, where |Kvco| peaks), started near
* steady state as in tune (.ic on the tank and the divider's gates). vtune moves from vt0 to
* vt0 + dvt at t_step with a 1 ns edge through the fixture's 2 kOhm (the loop filter's source
* impedance). A second run with dvt = 0 is the reference: the oscillation's own start from .ic
* also moves the slow bias nodes, and the difference of the two runs leaves only the step's
* response. Frequency is taken over windows of ncyc = 50 rising zero crossings of v(gp) - v(gn),
* one starting at each of tw = 0.2, 0.25, ... us (50 ns apart, to t_step + 9.95 us); with each
* window the averages of vtune, vb1, vb2, vb3 and vx of the middle varactor section (vxp2).
* meas/vtstep.tcl fits Df(t) = Df_end + A exp(-(t - t_step) / tau) to the difference from
* t_step + 0.3 us on (after the fast part: the vtune pin's and the varactor nodes' RC, tens of ns)
* and prints tail_frac = -A / Df_end (the part of the final change that arrives slowly; positive:
* the frequency keeps moving the way the step took it) and tail_tau_us.
* Written data stay small: per window the start time (tw, the nominal), dta = first crossing - tw,
* and dspan = (50th crossing after it - first) - span0, span0 the first window's span as printed
* in vtstep.par: differences keep the digits that `echo` would cut (six figures). A measure's
* result keeps only 7 significant figures (ngspice formats it with %e): an absolute crossing time
* near 10 us then has a 10 ps grain, 690 kHz on a 50-cycle window, as the first runs showed. So
* dta and the span are measured as differences (trig/targ: trig at tw; first crossing to the 51st),
* whose 7 figures leave a 10 fs grain on the span (0.7 kHz). A failed measure leaves -1 (each is
* preset), which the script refuses.
* Cost: two runs of t_step + 10.05 us at a 5 ps maximum step (about 110 points a period) with the
* KLU solver, about 15 minutes each at tt. Against 2.5 ps (the other benches' step) the 5 ps step
* reads the frequency 212 ppm low over 50 cycles (tt, 40 ns run): a scale error common to both runs,
* so it moves the difference Df by 212 ppm of itself, nothing at the size of the tail.
.param vt0=0.85 dvt=0.1 bsel=1
.include $ROOT/ip/wing_tune.spice
.include $ROOT/benches/divider_load.spice
venx enx 0 {vdd}
vbandx bandx 0 {vdd*bsel}
* t_step = 1 us, also in .control (tend, vtstep.par): keep them in step
vvtx vtx 0 pwl(0 {vt0} 1u {vt0} 1.001u {vt0+dvt})
.include $ROOT/benches/fixture.spice
.ic v(xdut.dp)={vdd-0.1+0.3} v(xdut.dn)={vdd-0.1-0.3}
.ic v(gp)={1.115+0.28} v(gn)={1.115-0.28}
.save v(gp) v(gn) v(vtune) v(xdut.vb1) v(xdut.vb2) v(xdut.vb3) v(xdut.xcore.vxp2)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
option klu
set first = 1
foreach run step ref
 tran 5p 11.05u 0 5p
 let vd = v(gp) - v(gn)
 compose tws start=0.2e-6 stop=10.95e-6 step=50e-9
 let nw = length(tws)
 let k = 0
 echo "time dta dspan vtune vb1 vb2 vb3 vx" > vtstep_{$run}.dat
 while k < nw
  let tw = tws[k]
  let dta = -1
  let spw = -1
  meas tran dta trig at=$&tw targ vd val=0 rise=1 td=$&tw
  meas tran spw trig vd val=0 rise=1 td=$&tw targ vd val=0 rise=51 td=$&tw
  if $first > 0
   set spn = "$&spw"
   set first = 0
  end
  let dsp = spw - $spn
  let ta = tw + dta
  let tb = ta + spw
  let vtw = -1
  let vb1w = -1
  let vb2w = -1
  let vb3w = -1
  let vxw = -1
  meas tran vtw avg v(vtune) from=$&ta to=$&tb
  meas tran vb1w avg v(xdut.vb1) from=$&ta to=$&tb
  meas tran vb2w avg v(xdut.vb2) from=$&ta to=$&tb
  meas tran vb3w avg v(xdut.vb3) from=$&ta to=$&tb
  meas tran vxw avg v(xdut.xcore.vxp2) from=$&ta to=$&tb
  echo "$&tw $&dta $&dsp $&vtw $&vb1w $&vb2w $&vb3w $&vxw" >> vtstep_{$run}.dat
  let k = k + 1
 end
 destroy all
 alterparam dvt = 0
 reset
end
echo "ncyc 50" > vtstep.par
echo "span0 $spn" >> vtstep.par
echo "t_step 1e-6" >> vtstep.par
echo "t_fit 0.3e-6" >> vtstep.par
.endc
.end
