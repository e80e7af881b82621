* wt_ind: lumped model of the 2.1 nH tank inductor (one per half; not a kit device, never drawn)

* The only non-kit elements of the design; they stand for a passive part, not a source or an
* amplifier. 2.1 nH with 2.97 Ohm in series: Q = 2 pi 1.8 GHz 2.1 nH / 2.97 Ohm = 8.0, a parallel
* loss of about 190 Ohm. The series R makes thermal noise in .noise and sets the loss; it carries no
* temperature coefficient. 20 fF to vss at each end stands for the winding's capacitance to the
* substrate; the ends are interchangeable.
.subckt wt_ind a b vss
L1 a m 2.1n
R1 m b 2.97
C1 a vss 20f
C2 b vss 20f
.ends wt_ind
