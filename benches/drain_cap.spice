* drain_cap: the tank's drain capacitance by device (R3), .ac at 1.8 GHz at the oscillator's DC levels
*
* Each device alone, its other terminals held at their DC levels (AC ground), the drain driven by a
* 1 V AC source: C = Im(I) / omega. A part across dp and dn counts twice per half in the differential
* mode (its far end is a virtual ground). Sizes as in ip/wt_core.spice. Run by `make drain-cap` (tt);
* the buffer's gate (11 fF) is from its own .ac, the wire (20 fF) and the inductor's end (20 fF) are
* the top cell's and wt_ind's estimates. Not a bench of the IP: a device listing for the design notes.
.param f=1.8e9
* M1: drain at 1.7 V, gate 1.2 V and source 0.45 V held (AC ground)
vd1 d1 0 dc 1.7 ac 1
vg1 g1 0 1.2
vs1 s1 0 0.45
xm1 d1 g1 s1 0 sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58
* bank off (band 1): dp - 0.44 pF - switch (gate 0, terminals 0.88 V) - 0.44 pF - dn (dn AC ground)
vd2 d2 0 dc 1.7 ac 1
xcbp d2 xbp sky130_fd_pr__cap_mim_m3_1 w=14.0 l=14.0
xsw xbp 0 xbn 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xcbn xbn 0 sky130_fd_pr__cap_mim_m3_1 w=14.0 l=14.0
rbp xbp vbk 20k
rbn xbn vbk 20k
vbk vbk 0 0.88
* bank on (band 0): same, gate 1.8 V, terminals 0 V
vd3 d3 0 dc 1.7 ac 1
xcbp3 d3 xbp3 sky130_fd_pr__cap_mim_m3_1 w=14.0 l=14.0
xsw3 xbp3 vgon xbn3 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xcbn3 xbn3 0 sky130_fd_pr__cap_mim_m3_1 w=14.0 l=14.0
rbp3 xbp3 0 20k
rbn3 xbn3 0 20k
vgon vgon 0 1.8
* fixed MIM across dp, dn (dn AC ground)
vd4 d4 0 dc 1.7 ac 1
xcfx d4 0 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
.control
ac lin 1 1.8e9 1.8e9
let w = 2*pi*1.8e9
let c1 = imag(-i(vd1))/w
let c2 = imag(-i(vd2))/w
let c3 = imag(-i(vd3))/w
let c4 = imag(-i(vd4))/w
let c2h = 2 * c2 * 1e12
let c3h = 2 * c3 * 1e12
let c4h = 2 * c4 * 1e12
let c1p = c1 * 1e12
echo "m1_drain_pf = $&c1p"
echo "bank_off_per_half_pf = $&c2h"
echo "bank_on_per_half_pf = $&c3h"
echo "fixed_per_half_pf = $&c4h"
.endc
.end
