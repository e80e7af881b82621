* out110: the out bench with iref 10 % high (110 uA into the pin), the high end of iref's tolerance
*
* Every current of the IP is mirrored from iref (tails, buffer sinks, bias legs), so power is
* largest at the top of iref's range: swing, antiphase and power are taken as in benches/out.spice
* (both bands at vtune 0.4, 0.9 and 1.4 V, started near steady state, measured by meas/out.tcl),
* with a second real source beside the fixture's 100 uA that adds 10 uA into its node irx, so
* 110 uA flows into the pin through the same 1 MOhm and 1 pF (a real source impedance).
* Row power_iref110 judges out110.power_mw (the largest power over the six runs) at tt.
* The line below must come before the include: the out deck ends with its own .end.
iihigh 0 irx 10u
.include $ROOT/benches/out.spice
