* a device with drain on source whose larger junction column is non-zero on two fingers (not the node's whole count on one): garbled
.subckt t vx vt vss
X0 vx vt vx vx sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=7.25 ps=52.9 w=5 l=0.5
X1 vx vt vx vx sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.5
X2 vx vt vx vx sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=7.25 ps=52.9 w=5 l=0.5
X3 vx vt vx vx sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.5
.ends t
