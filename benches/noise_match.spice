* noise_match: the feedback ratio n = C1 / (C1 + C2') chosen by .noise at constant frequency (Hitko, section 4.2.3)
*
* The whole circuit at its bias (en high, band 0, vtune 0.9 V) with the drawn core's extraction
* (build/merged/wt_core.spice, the sign-off's netlist; make noise-match writes a copy whose gain
* devices M1, M2 take their width and length from the parameters m1w and m1l, junction areas and
* perimeters scaled with the width, whose 4 C1 units per half take their side from c1u (k units per
* half are 4 MIMs of (15.75 sqrt(k / 4) - 0.15) um) and whose C2 MIM between sp and sn, if drawn,
* takes its side from c2w; the wiring stays as drawn). C1 and C2' are traded at constant frequency:
* per point M1's width or length (C2' = 2 C2 + Cgs + Csb + the tail's drain; the kit's nfet_01v8
* bins end at 1000 um of total width, so C2' grows by L) and the C1 units per half are set, and the
* C2 MIM between sp and sn is found (regula falsi on 1/f^2) that puts the small-signal resonance of
* the tank (.ac, 1 A differential current, Im Y = 0) within 1 MHz of that of point 1, the core
* before the sweep (M1 1000 / 0.75 um, 4 C1 units of 15.6 um, no C2), which the deck measures first.
* A point whose resonance is already below the target with no C2 is printed as out of reach, one not
* brought within 1 MHz in 12 steps as not found. At the point found:
*   - .ac at f0 and f0 +- 0.5 %: n = |v(sp, sn)| / |v(dp, dn)|, the net conductance Re Y (negative:
*     the core's gain exceeds the tank's loss), |Z|^2 and dB/domega (for Q);
*   - a transient near steady state (.ic 0.3 V differential on the tank, 45 ns, as the pn bench):
*     the large-signal frequency and the peak differential amplitude at the tank;
*   - .noise of v(dp, dn) at f0 (dump nm_K_f0.txt: F, the resonator's conductance) and at 1 MHz
*     (nm_K_1m.txt: the gain devices' flicker corner).
* meas/noise_match.tcl prints the table (F, start-up margin, fc, Leeson's term at 1 MHz).
* The grid is split in two parts run at once (psel 0 and 1: the points of even and odd index).
.param m1w=1000 m1l=0.75 c1u=15.6 c2w=0.1 psel=0
.include $ROOT/ip/wing_tune.spice
.include $ROOT/benches/divider_load.spice
venx enx 0 {vdd}
vbandx bandx 0 0
vvtx vtx 0 0.9
.include $ROOT/benches/fixture.spice
iac xdut.dn xdut.dp dc 0 ac 1
* the C2 MIM between the sources (w = 0.1 um: 0.13 fF, i.e. none)
xc2 xdut.sp xdut.sn sky130_fd_pr__cap_mim_m3_1 w={c2w} l={c2w}
* the part of the grid this run takes, read in .control as a resistance
rpsel xpsel 0 {1 + psel}
.ic v(xdut.dp)={vdd-0.1+0.3} v(xdut.dn)={vdd-0.1-0.3}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* the grid: M1's width (um, 200 fingers) and C1 units per half; point 1 is the drawn core
compose wl values 1000 1000 1000 1000 1000 1000 1000 1000 1000 1000 1000 1000 1000 1000 1000 1000 900  800  800  700  700  600  600  500  500  400  400
compose ll values 0.75 0.75 0.75 0.8  0.8  0.8  0.85 0.85 0.9  0.9  0.9  0.9  1.0  1.0  1.2  1.2  0.75 0.75 0.75 0.75 0.75 0.75 0.75 0.75 0.75 0.75 0.75
compose nl values 4    3.75 3.5  3.5  3.4  3    3.5  3.3  3.25 3.1  3    2.5  2.5  2    2    1.5  4    4    4.5  4    5    5    6    5    6    6    7
let npts = length(wl)
op
let part = @rpsel[resistance] - 1
set part = "$&part"
destroy all
setplot const
* ---- point 1's resonance: the target
alterparam m1w = 1000
alterparam m1l = 0.75
alterparam c1u = 15.6
alterparam c2w = 0.1
reset
ac lin 201 1.4e9 2.4e9
let yi = imag(1 / (v(xdut.dp) - v(xdut.dn)))
meas ac ft when yi=0 cross=1
set fts = "$&ft"
destroy all
setplot const
echo "npts_planned $&npts" > nm_p{$part}.par
echo "f_target $fts" >> nm_p{$part}.par
let i = 0
repeat $&npts
 let k = i + 1
 set k = "$&k"
 let odd = i - 2 * floor(i / 2)
 if odd = $part
  let mw = wl[i]
  let nk = nl[i]
  let ml = ll[i]
  alterparam m1w = $&mw
  alterparam m1l = $&ml
  let w1 = sqrt(nk / 4) * 15.75 - 0.15
  alterparam c1u = $&w1
  echo "m1w_$k $&mw" >> nm_p{$part}.par
  echo "m1l_$k $&ml" >> nm_p{$part}.par
  echo "nc1_$k $&nk" >> nm_p{$part}.par
* ---- regula falsi on x = 1/f^2 against C2 (pF, differential), every third step a bisection once
*      bracketed, 12 steps at most
  let c2 = 0
  let ca = -1
  let xa = 0
  let cb = -1
  let xb = 0
  let xt = 1 / ($fts * $fts)
  let it = 0
  let found = 0
  let dead = 0
  while it < 12
   let w2 = 0.1
   if c2 > 0
    let w2 = sqrt(c2 * 1e-12 / 2e-15) - 0.15
   end
   alterparam c2w = $&w2
   reset
   ac lin 201 1.4e9 2.4e9
   let yi = imag(1 / (v(xdut.dp) - v(xdut.dn)))
   let fc = -1
   meas ac fc when yi=0 cross=1
   set fcs = "$&fc"
   destroy all
   setplot const
   let fv = $fcs
   let x = 1 / (fv * fv)
   let it = it + 1
   if abs(fv - $fts) < 1e6
    let found = 1
    break
   end
   if c2 = 0
    if fv < $fts
     let dead = 1
     break
    end
   end
   if fv > $fts
    let ca = c2
    let xa = x
   else
    let cb = c2
    let xb = x
   end
   if cb < 0
    let c2 = c2 + 1.5
   else
    if it - 3 * floor(it / 3) = 0
     let c2 = (ca + cb) / 2
    else
     let c2 = ca + (cb - ca) * (xt - xa) / (xb - xa)
    end
   end
  end
  echo "c2_pf_$k $&c2" >> nm_p{$part}.par
  echo "found_$k $&found" >> nm_p{$part}.par
  echo "dead_$k $&dead" >> nm_p{$part}.par
  if found = 1
* ---- the point found: .ac at f0 and +- 0.5 %
   let fa = $fts * 0.995
   let fb = $fts * 1.005
   ac lin 201 1.4e9 2.4e9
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
   echo "f0_$k $&f0" >> nm_p{$part}.par
   echo "n_$k $&nn" >> nm_p{$part}.par
   echo "gnet_$k $&gr" >> nm_p{$part}.par
   echo "zmag2_$k $&zm2" >> nm_p{$part}.par
   set f0s = "$&f0"
   destroy all
   setplot const
   let fa = $f0s * 0.995
   let fb = $f0s * 1.005
   ac lin 3 $&fa $&fb
   let y = 1 / (v(xdut.dp) - v(xdut.dn))
   let dbdw = (imag(y)[2] - imag(y)[0]) / (2 * pi * (fb - fa))
   echo "dbdw_$k $&dbdw" >> nm_p{$part}.par
   destroy all
   setplot const
* ---- large signal: frequency and amplitude near steady state
   tran 2.5p 45n 0 2.5p
   let vd = v(xdut.dp) - v(xdut.dn)
   meas tran tper trig vd val=0 rise=1 td=30n targ vd val=0 rise=21 td=30n
   meas tran vmax max vd from=30n to=45n
   meas tran vmin min vd from=30n to=45n
   let fl = 20 / tper
   let ad = (vmax - vmin) / 2
   echo "fl_$k $&fl" >> nm_p{$part}.par
   echo "ad_$k $&ad" >> nm_p{$part}.par
   destroy all
   setplot const
* ---- .noise at f0 and at 1 MHz
   noise v(xdut.dp, xdut.dn) iac lin 1 $f0s $f0s 1
   wrdata nm_{$k}_f0.txt all
   destroy all
   setplot const
   noise v(xdut.dp, xdut.dn) iac lin 1 1e6 1e6 1
   wrdata nm_{$k}_1m.txt all
   destroy all
   setplot const
  end
 end
 let i = i + 1
end
echo "done 1" >> nm_p{$part}.par
.endc
.end
