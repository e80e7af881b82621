* out90: the out bench with iref 10 % low (90 uA into the pin), the low end of iref's tolerance
*
* The synthesizer's bias current may be 10 % low: swing, antiphase and power are taken as in
* benches/out.spice (both bands at vtune 0.4, 0.9 and 1.4 V, started near steady state, measured by
* meas/out.tcl), with a second source beside the fixture's ideal 100 uA that takes 10 uA from its
* node irx, so 90 uA flows into the pin through the same 1 MOhm and 1 pF (a real source impedance).
* Row swing_iref90 judges out90.amp_diff_mv (the smallest swing over the six runs) at every corner.
* The line below must come before the include: the out deck ends with its own .end.
iilow irx 0 10u
.include $ROOT/benches/out.spice
