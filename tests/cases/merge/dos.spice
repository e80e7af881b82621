* a device with drain on source (4 fingers, 5 strips of 0.29 x 5 um: 7.25 um2, 52.9 um) as Magic writes it: a share beside each finger as ad, the node's whole count as as on one finger; and an ordinary 2-finger device
.subckt t dp sp vg vx vt vss
X0 vx vt vx vx sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.5
X1 vx vt vx vx sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=7.25 ps=52.9 w=5 l=0.5
X2 dp vg sp vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X3 vx vt vx vx sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.5
X4 vx vt vx vx sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.5
X5 dp vg sp vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.5
Cw0 vx vss 2e-15
.ends t
