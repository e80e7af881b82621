* devices that must stay apart: other nets, other gate, other length; a MIM, a resistor and a C kept as written
.subckt t dp dn sp sn vg vb vss
X0 dp vg sp vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.5
X1 dn vg sn vss sky130_fd_pr__nfet_01v8 ad=5 pd=6 as=7 ps=8 w=5 l=0.5
X2 dp vb sp vss sky130_fd_pr__nfet_01v8 ad=9 pd=10 as=11 ps=12 w=5 l=0.5
X3 dp vg sp vss sky130_fd_pr__nfet_01v8 ad=13 pd=14 as=15 ps=16 w=5 l=0.15
X4 dp sp sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X5 vb dn vss sky130_fd_pr__res_high_po_0p35 l=10
X6 dp vg sp vss sky130_fd_pr__nfet_01v8 ad=17 pd=18 as=19 ps=20 w=3 l=0.5
Cw1 dp dn 8.5e-14
.ends t
