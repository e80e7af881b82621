# pn.test -- meas/pn.tcl: the worst Leeson-plus-FM estimate over six cases.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here cases make_cases.tcl]
source [file join $here .. meas pn.tcl]

proc near {x want tol} { expr {$x ne "" && abs($x - $want) <= $tol ? "ok" : "got '$x', want $want +- $tol"} }
proc fig {r name} { expr {[dict exists $r fig $name] ? [dict get $r fig $name] : ""} }

# pn_ok: the worst case b1_v14 is the check case (f0 1.8 GHz, Q 6.9, Ps 0.8 mW, F 4, fc 0) with
# both FM terms at Kv 100 MHz/V x 46 nV/rtHz, and in every case the tails' term: df/dI -48 MHz/mA
# x 50 pA/rtHz (-115.41 dBc/Hz); written out here from the formulas.
set leeson [expr {2 * 4 * 1.380649e-23 * 300 / 0.8e-3 * (1 + pow(1.8e9 / (2 * 6.9 * 1e6), 2))}]
set fm [expr {pow(100e6 * 46e-9, 2) / (2 * 1e12)}]
set fmtail [expr {pow(48e9 * 50e-12, 2) / (2 * 1e12)}]
set worst [expr {10 * log10($leeson + 2 * $fm + $fmtail)}]

test pn-e2e-ok {l1m_dbc_hz is the highest total, tail term included (-106.07 dBc/Hz; -106.60 without it)} -body {
    set r [cases::post pn.tcl pn_ok]
    list [dict get $r rc] [near [fig $r l1m_dbc_hz] $worst 0.01] [near $worst -106.07 0.01] \
        [near [expr {10 * log10($fmtail)}] -115.41 0.01]
} -result {0 ok ok ok}

test pn-e2e-log {each case's Q, Ps, F, fc and terms, the tail's term among them, go to stderr} -body {
    set e [dict get [cases::post pn.tcl pn_ok] err]
    list [regexp -all {pn: b[01]_v(04|09|14): Q = [0-9.]+, Ps = [0-9.e+-]+ mW, F = \S+, fc = \S+ Hz; at 1 MHz: Leeson -?[0-9.]+, FM vtune \S+, FM vb \S+, FM tail \S+, total -?[0-9.]+ dBc/Hz} $e] \
        [string match "*b0_v04: Q = 6.900, Ps = 0.8 mW, F = 4, fc = 0 Hz; at 1 MHz: Leeson -121.52, FM vtune -109.76, FM vb -inf, FM tail -115.41,*" $e] \
        [regexp -all {pn: b[01]_v(04|09|14): tail: df/dI = -48 MHz/mA, noise at 1 MHz 50 pA/rtHz \(gate line, common 30; own 56.57\)} $e]
} -result {6 1 6}

test pn-e2e-nokey {a par file without vn_gt_v: failure naming file and key, no figure} -body {
    set r [cases::post pn.tcl pn_nokey]
    list [dict get $r rc] [dict get $r out] [string match "*pn_nokey/pn_b1_v09.par: required key 'vn_gt_v' missing*" [dict get $r err]]
} -result {1 {} 1}

test pn-e2e-nosp {a missing v(sp) dump: failure naming the file, no figure} -body {
    set r [cases::post pn.tcl pn_nosp]
    list [dict get $r rc] [dict get $r out] [string match "*pn_b1_v04_sp.txt: missing or unreadable*" [dict get $r err]]
} -result {1 {} 1}

test pn-e2e-notail {a v(sp) dump without the tail device: failure, no figure} -body {
    set r [cases::post pn.tcl pn_notail]
    list [dict get $r rc] [dict get $r out] [string match "*pn_b1_v14.par: noisefig: no generator matches xdut.xbias.xmtp.*" [dict get $r err]]
} -result {1 {} 1}

test pn-e2e-still {a tail current that did not move (no sink, the device unmoved): failure, no figure} -body {
    set r [cases::post pn.tcl pn_still]
    list [dict get $r rc] [dict get $r out] [string match "*pn_b0_v09.par: the tail current moved 0 A: no df/dI*" [dict get $r err]]
} -result {1 {} 1}

# The tails' sensitivity and noise alone: a common part counts fully, an own part at 1/sqrt(2); the
# sink adds to the device's current; the sign of df/dI follows the runs.
proc tailp {args} {
    dict merge {f0_hz 1.8e9 f1_hz 1.794e9 it0_a 2.5e-3 it1_a 2.495e-3 isink_a 0.13e-3 gm_tail_s 25e-3 zsp_ohm 25 vn_gt_v 1.2e-9} $args
}
proc spd {iown zsp} {
    set s [expr {pow($iown * $zsp, 2)}]
    dict create onoise_spectrum [expr {sqrt(2 * $s)}] onoise.m.xdut.xbias.xmtp.msky130_fd_pr__nfet_01v8 [expr {sqrt($s)}] \
        onoise.m.xdut.xbias.xmtp.msky130_fd_pr__nfet_01v8.id [expr {sqrt($s)}] \
        onoise.m.xdut.xbias.xmmc.msky130_fd_pr__nfet_01v8 [expr {sqrt($s)}]
}
test pn-tailnoise {df/dI, common and own parts of the tail noise} -body {
    lassign [pn::tailnoise [tailp] [spd 40e-12 25]] dfdi itail icom iown
    lassign [pn::tailnoise [tailp vn_gt_v 0] [spd 40e-12 25]] - itown
    lassign [pn::tailnoise [tailp] [spd 0 25]] - itcom
    lassign [pn::tailnoise [tailp it1_a 2.375e-3 isink_a 0 zsp_ohm 50] [spd 40e-12 50]] dfdi2 - - iown2
    lassign [pn::tailnoise [tailp f1_hz 1.806e9] [spd 40e-12 25]] dfdi3
    lassign [pn::tailnoise [tailp it1_a 2.5e-3 isink_a 0.25e-3] [spd 40e-12 25]] dfdi4
    list [near $dfdi -48e9 1] [near $icom 30e-12 1e-18] [near $iown 40e-12 1e-18] \
        [near $itown [expr {40e-12 / sqrt(2)}] 1e-18] [near $itcom 30e-12 1e-18] \
        [near $itail [expr {sqrt(900 + 800) * 1e-12}] 1e-18] [near $dfdi2 48e9 1] [near $iown2 40e-12 1e-18] \
        [near $dfdi3 48e9 1] [near $dfdi4 -24e9 1]
} -result {ok ok ok ok ok ok ok ok ok ok}

test pn-tailnoise-bad {a failed measure (-1) or a zero |Z| is refused} -body {
    list [catch {pn::tailnoise [tailp it1_a -1] [spd 40e-12 25]} m1] [string match "it1_a = -1 must be positive*" $m1] \
        [catch {pn::tailnoise [tailp zsp_ohm 0] [spd 40e-12 25]} m2] [string match "zsp_ohm = 0 must be positive*" $m2]
} -result {1 1 1 1}

test pn-case-tail {the tails' term alone through pn::case: df/dI 48 MHz/mA x 50 pA/rtHz is -115.41 dBc/Hz, either sign} -body {
    set gp 2e-3
    set p [dict create f0_hz 1.8e9 ad_v [expr {sqrt(1.6e-3 / $gp)}] gp_s $gp dbdw_f [expr {2 * 6.9 * $gp / (2 * acos(-1) * 1.8e9)}] \
        f_noise 4 fc_hz 0 kv_hz_v 0 vn_tune_v 0 vn_vb_v 0 dfdi_hz_a 48e9 in_tail_a 50e-12]
    set r [pn::case $p x.par]
    set r2 [pn::case [dict replace $p dfdi_hz_a -48e9] x.par]
    set r3 [pn::case [dict replace $p dfdi_hz_a 96e9] x.par]
    list [near [dict get $r fm_tail] -115.41 0.01] [near [dict get $r2 fm_tail] -115.41 0.01] \
        [near [dict get $r3 fm_tail] [expr {-115.41 + 6.02}] 0.01] \
        [near [dict get $r total] [expr {10 * log10(pow(10, [dict get $r leeson] / 10) + pow(10, -11.541))}] 0.01]
} -result {ok ok ok ok}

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
        f_noise 4 fc_hz 3e6 kv_hz_v 0 vn_tune_v 0 vn_vb_v 0 dfdi_hz_a 0 in_tail_a 0]
    set r [pn::case $p x.par]
    list [near [dict get $r q] 6.9 1e-9] [near [dict get $r ps] 0.8e-3 1e-12] [near [dict get $r leeson] [expr {-121.52 + 6.02}] 0.01] \
        [near [dict get $r total] [dict get $r leeson] 1e-9]
} -result {ok ok ok ok}

test pn-case-bad {a noise factor below 1 is refused} -body {
    set p {f0_hz 1.8e9 ad_v 0.9 gp_s 2e-3 dbdw_f 2.4e-12 f_noise 0.5 fc_hz 0 kv_hz_v 1e8 vn_tune_v 1e-9 vn_vb_v 1e-9 dfdi_hz_a 0 in_tail_a 0}
    list [catch {pn::case $p x.par} msg] $msg
} -result {1 {x.par: f_noise = 0.5: a noise factor is at least 1}}

cleanupTests
