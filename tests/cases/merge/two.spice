* two fingers of one device, drawn the same way round, unequal junctions (Magic gives a shared strip to one)
.subckt t dp sp vg vss
X0 dp vg sp vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X1 dp vg sp vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.5
Cw0 dp vss 1.5e-15
.ends t
