* one MIM unit of 15.6 x 10 um on dp-sp (Magic's count between its plates split over two capacitors, written sp dp), a MIM with both plates on vss, and a capacitor elsewhere
.subckt t dp sp vss
X0 dp vss sp vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.5
X1 dp sp sky130_fd_pr__cap_mim_m3_1 l=10 w=15.6
X2 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
Cw0 sp dp 1.5e-14
Cw1 dp sp 5e-15
Cw2 dp vss 4e-14
.ends t
