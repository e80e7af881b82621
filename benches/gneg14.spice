* gneg14: the gneg bench (benches/gneg.spice, included whole) at vtune 1.4 V, band 0
*
* vtune 1.4 V puts every varactor section in inversion: the most tank capacitance, the lowest tank
* impedance at resonance, so the least start-up margin of band 0 (the project's row
* core_start_v14). meas/gneg.tcl reads the runs as for gneg. The .param below follows the included
* deck's default and so replaces it; vtune_v is printed from the circuit, to show it took.
.include $ROOT/benches/gneg.spice
.param vtune_v=1.4
.control
save v(vtune)
op
let vtop = v(vtune)
echo "vtune_v = $&vtop"
.endc
