* a 15.6 um MIM on dp-sp with 10 fF of Magic capacitance between its plates, less than the 20.30 fF to remove
.subckt t dp sp vss
X0 dp vss sp vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.5
X1 dp sp sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
Cw0 dp sp 1e-14
Cw1 dp vss 9e-14
.ends t
