* a MOS line cut short by a garbled write: its widths run together
.subckt t dp sp vg vss
X0 dp vg sp vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X1 dp vg sp vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w5l=0.5
.ends t
