# pn.test -- meas/pn.tcl: the worst Leeson-plus-FM estimate over six cases.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here cases make_cases.tcl]
source [file join $here .. meas pn.tcl]

proc near {x want tol} { expr {$x ne "" && abs($x - $want) <= $tol ? "ok" : "got '$x', want $want +- $tol"} }
proc fig {r name} { expr {[dict exists $r fig $name] ? [dict get $r fig $name] : ""} }

# pn_ok: the worst case b1_v14 is the check case (f0 1.8 GHz, Q 6.9, Ps 0.8 mW, F 4, fc 0) with
# both FM terms at Kv 100 MHz/V x 46 nV/rtHz; written out here from the formulas.
set leeson [expr {2 * 4 * 1.380649e-23 * 300 / 0.8e-3 * (1 + pow(1.8e9 / (2 * 6.9 * 1e6), 2))}]
set fm [expr {pow(100e6 * 46e-9, 2) / (2 * 1e12)}]
set worst [expr {10 * log10($leeson + 2 * $fm)}]

test pn-e2e-ok {l1m_dbc_hz is the highest total (-106.60 dBc/Hz)} -body {
    set r [cases::post pn.tcl pn_ok]
    list [dict get $r rc] [near [fig $r l1m_dbc_hz] $worst 0.01] [near $worst -106.60 0.01]
} -result {0 ok ok}

test pn-e2e-log {each case's Q, Ps, F, fc and terms go to stderr} -body {
    set e [dict get [cases::post pn.tcl pn_ok] err]
    list [regexp -all {pn: b[01]_v(04|09|14): Q = [0-9.]+, Ps = [0-9.e+-]+ mW, F = \S+, fc = \S+ Hz; at 1 MHz: Leeson -?[0-9.]+, FM vtune \S+, FM vb \S+, total -?[0-9.]+ dBc/Hz} $e] \
        [string match "*b0_v04: Q = 6.900, Ps = 0.8 mW, F = 4, fc = 0 Hz; at 1 MHz: Leeson -121.52, FM vtune -109.76*" $e]
} -result {6 1}

test pn-e2e-nokey {a par file without vn_tap3_v: failure naming file and key, no figure} -body {
    set r [cases::post pn.tcl pn_nokey]
    list [dict get $r rc] [dict get $r out] [string match "*pn_nokey/pn_b1_v09.par: required key 'vn_tap3_v' missing*" [dict get $r err]]
} -result {1 {} 1}

test pn-vbnoise {bias-node FM noise: a half's own part counts at 1/sqrt(2), the common part fully} -body {
    list [near [pn::vbnoise {10e-9 0 0} {0 0 0}] [expr {10e-9 / sqrt(2)}] 1e-15] \
        [near [pn::vbnoise {10e-9 0 0} {10e-9 0 0}] 10e-9 1e-15] \
        [near [pn::vbnoise {10e-9 0 0} {20e-9 0 0}] 10e-9 1e-15] \
        [near [pn::vbnoise {4e-9 10e-9 0} {4e-9 0 0}] [expr {10e-9 / sqrt(2)}] 1e-15] \
        [near [pn::vbnoise {10e-9 4e-9 0} {0 4e-9 0}] [expr {10e-9 / sqrt(2)}] 1e-15]
} -result {ok ok ok ok ok}

test pn-e2e-nodump {a missing .noise dump: failure naming the file, no figure} -body {
    set r [cases::post pn.tcl pn_nodump]
    list [dict get $r rc] [dict get $r out] [string match "*pn_b0_v14_1m.txt: missing or unreadable*" [dict get $r err]]
} -result {1 {} 1}

test pn-e2e-notemp {without the run's temperature pn.tcl fails and prints no figure} -body {
    set r [cases::post pn.tcl pn_ok notemp]
    list [dict get $r rc] [dict get $r out] [string match "*SIGNOFF_TEMP*" [dict get $r err]]
} -result {1 {} 1}

test pn-derive {gp, F and fc come back from the dumps: 2 mS, 3, 1e5 Hz (b0_v09)} -body {
    set p [pn::derive [file join $here cases pn_ok] b0_v09 300.0]
    list [near [dict get $p gp_s] 2e-3 1e-9] [near [dict get $p f_noise] 3 1e-6] [near [dict get $p fc_hz] 1e5 1e-3] \
        [near [dict get $p vn_vb_v] 10e-9 1e-15]
} -result {ok ok ok ok}

test pn-case-check {the check case through pn::case: Q, Ps and the Leeson term} -body {
    set gp 2e-3
    set p [dict create f0_hz 1.8e9 ad_v [expr {sqrt(1.6e-3 / $gp)}] gp_s $gp dbdw_f [expr {2 * 6.9 * $gp / (2 * acos(-1) * 1.8e9)}] \
        f_noise 4 fc_hz 3e6 kv_hz_v 0 vn_tune_v 0 vn_vb_v 0]
    set r [pn::case $p x.par]
    list [near [dict get $r q] 6.9 1e-9] [near [dict get $r ps] 0.8e-3 1e-12] [near [dict get $r leeson] [expr {-121.52 + 6.02}] 0.01] \
        [near [dict get $r total] [dict get $r leeson] 1e-9]
} -result {ok ok ok ok}

test pn-case-bad {a noise factor below 1 is refused} -body {
    set p {f0_hz 1.8e9 ad_v 0.9 gp_s 2e-3 dbdw_f 2.4e-12 f_noise 0.5 fc_hz 0 kv_hz_v 1e8 vn_tune_v 1e-9 vn_vb_v 1e-9}
    list [catch {pn::case $p x.par} msg] $msg
} -result {1 {x.par: f_noise = 0.5: a noise factor is at least 1}}

cleanupTests
