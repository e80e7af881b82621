* two fingers of one device, the second drawn the other way round (source and drain exchanged)
.subckt t dp sp vg vss
X0 dp vg sp vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=5 l=0.5
X1 sp vg dp vss sky130_fd_pr__nfet_01v8 ad=10 pd=30 as=20 ps=40 w=5
+ l=0.5
.ends t
