* varactor_cv: one varactor section's nfet, C-V at 1.8 GHz with its body on vx and on vss (tt)
*
* The section's nfet (ip/wt_core.spice: W = 100, L = 0.5, nf = 10) alone, vx at 0 V DC and the
* gate swept; C = Im(I) / omega seen from vx, a 1 V AC source. Body on vx (an isolated p-well): the
* depletion charge under the gate returns to vx, so it loads the section in depletion and the C-V
* turns up again in accumulation (vg below about 0). Body on vss (the substrate): that charge
* returns to ground; the overlap and the source and drain junction (at 0 V here, reverse-biased by
* vb in the core) load vx in depletion. Run by `make varactor-cv` (tt).
* Not a bench of the IP: a device listing for the design notes.
vg g 0 dc 0
va a 0 dc 0 ac 1
vb b 0 dc 0 ac 1
xa a g a a sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xb b g b 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
.control
set num_threads=1
echo "varactor_cv: vg/V  C(body on vx)/fF  C(body on vss)/fF"
let cmin_vx = 1e6
let cmin_vss = 1e6
let cmax_vx = 0
let cmax_vss = 0
foreach v -0.6 -0.4 -0.2 0 0.1 0.2 0.3 0.4 0.5 0.6 0.8 1.0 1.2 1.4
 alter vg dc = $v
 ac lin 1 1.8e9 1.8e9
 let ca = -imag(i(va)) / (2 * pi * 1.8e9) * 1e15
 let cb = -imag(i(vb)) / (2 * pi * 1.8e9) * 1e15
 echo "varactor_cv: $v $&ca $&cb"
 let cmin_vx = cmin_vx * (ca ge cmin_vx) + ca * (ca lt cmin_vx)
 let cmin_vss = cmin_vss * (cb ge cmin_vss) + cb * (cb lt cmin_vss)
 let cmax_vx = cmax_vx * (ca le cmax_vx) + ca * (ca gt cmax_vx)
 let cmax_vss = cmax_vss * (cb le cmax_vss) + cb * (cb gt cmax_vss)
 destroy ac1
end
echo "cmin_body_vx_ff = $&cmin_vx"
echo "cmin_body_vss_ff = $&cmin_vss"
echo "cmax_body_vx_ff = $&cmax_vx"
echo "cmax_body_vss_ff = $&cmax_vss"
.endc
.end
