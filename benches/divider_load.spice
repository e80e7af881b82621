* divider_load: input of the CML divide-by-2 latch that follows the VCO buffer (bench fixture, not part of the IP)
*
* Each side is AC-coupled by a 1 pF MIM into the gate of the latch's clock pair; the gates are biased through
* res_high_po from the divider's own replica, so the follower's output common mode (vdd - 0.1 V - Vgs, 0.64
* to 1.10 V over corners) does not reach the pair. The swing is taken at gp, gn (the pair's gates).
* Kit devices only: nfet_01v8, cap_mim_m3_1, res_high_po. Junction areas follow the usual finger geometry
* (0.29 um source/drain strips). The MIM's bottom-plate (met3) parasitic to substrate is not in the kit's
* model; the bottom plate faces the driven side (inp, inn), where the follower's low output resistance swamps it.
*
* Ports: inp inn  from the buffer outputs
*        gp gn    the clock pair's gates (swing measured here)
*        vdd vss

.subckt divider_load inp inn gp gn vdd vss

* coupling: 22.2 x 22.2 um at 2 fF/um2 = 1.0 pF; against the 11 to 18 fF at the gate it keeps 98 to 99%;
* with the 20.9 kOhm bias below the high-pass corner is 1/(2 pi 20.9k 1p) = 7.6 MHz, far below 1.7 GHz.
* c1 is the bottom plate (met3), c0 the top plate.
XCCP gp inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCCN gn inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* gate bias: 0.35 x 20 um res_high_po, 20.9 kOhm each (tt): its shunt load at 1.8 GHz is 20.9k against the
* 88 Ohm of the coupling cap, negligible; both return to the replica node vrep, where the antiphase signals cancel.
XRBP gp vrep vss sky130_fd_pr__res_high_po w=0.35 l=20
XRBN gn vrep vss sky130_fd_pr__res_high_po w=0.35 l=20

* replica of the pair device (same L = 0.15), diode-connected and fed from vdd by res_high_po. It runs at
* about 6 times the pair's current density (0.42 um at 46 uA against 8 um at 0.13 mA a side at tt), so its
* Vgs, 1.12 V at tt (1.10 to 1.13 V over corners), sits above the pair's Vgs (0.81 V with body effect) by the
* tail's headroom, and tracks the pair's threshold over corners. With this kit's thresholds a 1.0 V gate
* bias would leave the tail about 0.2 V; 1.1 V gives it 0.26 to 0.36 V. 0.35 x 14 um res_high_po, 15 kOhm.
XRR vdd vrep vss sky130_fd_pr__res_high_po w=0.35 l=14
XMR vrep vrep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail mirror: a unit diode W=5 L=0.5 fed from vdd by res_high_po (0.35 x 20.7 um, about 21.6 kOhm:
* 46 uA at tt), and the tail, six units (W=30 L=0.5 nf=6): 0.27 mA at tt, 0.20 to 0.36 mA over corners as the
* feed follows vdd and the resistor. L = 0.5 for the mirror's accuracy; the tail's saturation voltage, 0.12
* to 0.22 V, stays under its Vds (0.26 to 0.36 V).
XRT vdd vtl vss sky130_fd_pr__res_high_po w=0.35 l=20.7
XMTR vtl vtl vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT cs vtl vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* clock pair: W=8 L=0.15 nf=4 (2 um fingers), 0.13 mA a side at balance at tt, about 17 uA/um, a usual
* density for a 1.8 GHz CML clock pair in this kit; its gate (with Miller) is the load the coupling cap sees.
XM1 dpo gp cs vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XM2 dno gn cs vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* loads: res_high_po 1 x 2.6 um, about 1.2 kOhm: 0.32 V when the tail is fully steered at tt; the lowest
* drain stays above the gates' peak (1.47 V) less a threshold, so the pair stays in saturation.
XRLP vdd dpo vss sky130_fd_pr__res_high_po w=1 l=2.6
XRLN vdd dno vss sky130_fd_pr__res_high_po w=1 l=2.6

.ends divider_load
