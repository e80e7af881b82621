# leeson.tcl -- phase-noise estimate from Leeson's model and FM of the tuning nodes (namespace leeson).
#
#   leeson::q F0 DBDW GP        -> loaded Q = (w0 / 2 G) dB/dw = 2 pi F0 DBDW / (2 GP)
#   leeson::ps AD GP            -> signal power in the tank conductance, AD^2 GP / 2 (W; AD peak V)
#   leeson::leeson FM F0 Q PS F FC
#                               -> 10 log10[(2 F k T / PS)(1 + (F0 / (2 Q FM))^2)(1 + FC / FM)], dBc/Hz,
#                                  T = leeson::T, the temperature in K: 300 K is only the
#                                  default; each run sets it to its own (meas/pn.tcl: SIGNOFF_TEMP)
#   leeson::fm FM KV VN         -> 10 log10[(KV VN)^2 / (2 FM^2)], dBc/Hz: narrow-band FM by a noise
#                                  density VN (V/rtHz) on a node of gain KV (Hz/V); -Inf for KV VN = 0
#   leeson::total L...          -> 10 log10 of the sum of the terms' powers, dBc/Hz

namespace eval leeson {
    variable k 1.380649e-23
    variable T 300.0  ;# default only: meas/pn.tcl sets the run's temperature before any estimate
}

proc leeson::db {p} { expr {$p > 0 ? 10.0 * log10($p) : "-Inf"} }

proc leeson::q {f0 dbdw gp} { expr {2.0 * acos(-1) * $f0 * $dbdw / (2.0 * $gp)} }

proc leeson::ps {ad gp} { expr {$ad * $ad * $gp / 2.0} }

proc leeson::leeson {fm f0 q ps f fc} {
    variable k
    variable T
    db [expr {(2.0 * $f * $k * $T / $ps) * (1.0 + pow($f0 / (2.0 * $q * $fm), 2)) * (1.0 + $fc / $fm)}]
}

proc leeson::fm {fm kv vn} { db [expr {pow($kv * $vn, 2) / (2.0 * $fm * $fm)}] }

proc leeson::total {args} {
    set p 0.0
    foreach l $args { set p [expr {$p + pow(10.0, $l / 10.0)}] }
    db $p
}
