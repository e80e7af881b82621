# late.test -- meas/late.tcl: the settled start against the late start, on synthetic runs made here.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here cases make_cases.tcl]
source [file join $here .. meas late.tcl]

proc near {x want tol} { expr {$x ne "" && abs($x - $want) <= $tol ? "ok" : "got '$x', want $want +- $tol"} }

# One run from T0 to T1: vd a tone of F and amplitude A, isup I, vxl a sine of 0.1 V about VX, the
# taps constant at V1 V2 V3, vg constant at VG, the drains 0.9 V +- 0.3 V at 1.8 GHz.
proc run {t0 t1 f a i vx v1 v2 v3 {vg 1.225}} {
    set cases::seed 4242
    set t [cases::times $t0 $t1 [expr {1.0 / ($f * 24)}] 0.2]
    set vd [cases::tone $t [list [list $t0 $f $a $a 0]]]
    list $t $vd [lmap x $t {set i}] [lmap x $t {expr {$vx + 0.1 * sin(2e9 * $x)}}] \
        [lmap x $t {set v1}] [lmap x $t {set v2}] [lmap x $t {set v3}] [lmap x $t {set vg}] \
        [lmap x $t {expr {0.9 + 0.3 * sin(2 * acos(-1) * 1.8e9 * $x)}}] \
        [lmap x $t {expr {0.9 - 0.3 * sin(2 * acos(-1) * 1.8e9 * $x)}}]
}
# The kick run: the drains as above, their mean 20 mV up at TK, decaying by DB over cm's 18.5 ns.
proc kick {t0 t1 tk db} {
    set cases::seed 999
    set tau [cases::cm_tau $db]
    set t [cases::times $t0 $t1 20e-12 0.2]
    set cm [lmap x $t {expr {$x < $tk ? 0.0 : 0.02 * exp(-($x - $tk) / $tau) * cos(2 * acos(-1) * 2e9 * ($x - $tk))}}]
    list $t [lmap x $t c $cm {expr {0.9 + $c + 0.3 * sin(2 * acos(-1) * 1.8e9 * $x)}}] \
        [lmap x $t c $cm {expr {0.9 + $c - 0.3 * sin(2 * acos(-1) * 1.8e9 * $x)}}]
}
set par {t_s0 40e-9 t_s1 55e-9 t_l0 12.54e-6 t_l1 12.555e-6 t_kick_s 30e-9 t_kick_l 12.53e-6 dc1 0.27 dc2 0.40 dc3 0.75 dc4 1.225}
set sk30 [kick 0 55e-9 30e-9 30.0]
set lk36 [kick 12.5e-6 12.555e-6 12.53e-6 36.0]
proc fig {r k} { dict get $r $k }

test late-known {late 2 MHz and 10 mV up: each figure, its difference and the DC levels} -body {
    set s [run 0 60e-9 1.880e9 0.45 7.0e-3 -0.20 0.27 0.40 0.75 1.225]
    set l [run 12.5e-6 12.56e-6 1.882e9 0.46 7.2e-3 -0.22 0.26 0.41 0.75 1.240]
    set r [late::measure $s $l $::sk30 $::lk36 $par]
    list [near [fig $r f_mhz_settled] 1880.0 0.05] [near [fig $r f_mhz_diff] 2.0 0.05] \
        [near [fig $r amp_mv_diff] 10.0 0.5] [near [fig $r isup_ma_late] 7.2 1e-6] \
        [near [fig $r vxl_mv_settled] -300.0 1.0] [near [fig $r vxl_mv_diff] -20.0 1.0] \
        [near [fig $r vb1_mv_diff] -10.0 1e-6] [near [fig $r dc3_mv] 750.0 1e-9] \
        [near [fig $r cm_db_settled] 30.0 0.5] [near [fig $r cm_db_diff] 6.0 0.7] \
        [near [fig $r vg_mv_diff] 15.0 1e-6] [near [fig $r dc4_mv] 1225.0 1e-9]
} -result {ok ok ok ok ok ok ok ok ok ok ok ok}

test late-swapped {the same runs the other way round: every difference changes sign} -body {
    set s [run 0 60e-9 1.882e9 0.46 7.2e-3 -0.22 0.26 0.41 0.75 1.240]
    set l [run 12.5e-6 12.56e-6 1.880e9 0.45 7.0e-3 -0.20 0.27 0.40 0.75 1.225]
    set r [late::measure $s $l $::sk30 $::lk36 $par]
    list [near [fig $r f_mhz_diff] -2.0 0.05] [near [fig $r amp_mv_diff] -10.0 0.5] [near [fig $r vb1_mv_diff] 10.0 1e-6] \
        [near [fig $r vg_mv_diff] -15.0 1e-6]
} -result {ok ok ok ok}

test late-kick-swapped {the kicks the other way round: 36 dB settled, 30 late} -body {
    set s [run 0 60e-9 1.880e9 0.45 7.0e-3 -0.20 0.27 0.40 0.75]
    set l [run 12.5e-6 12.56e-6 1.882e9 0.46 7.2e-3 -0.22 0.26 0.41 0.75]
    set r [late::measure $s $l [kick 0 55e-9 30e-9 36.0] [kick 12.5e-6 12.555e-6 12.53e-6 30.0] $par]
    list [near [fig $r cm_db_settled] 36.0 0.5] [near [fig $r cm_db_late] 30.0 0.5] [near [fig $r cm_db_diff] -6.0 0.7]
} -result {ok ok ok}

test late-nokick {a kick run without the kick: refused, as cm refuses it} -body {
    set s [run 0 60e-9 1.880e9 0.45 7.0e-3 -0.20 0.27 0.40 0.75]
    set l [run 12.5e-6 12.56e-6 1.882e9 0.46 7.2e-3 -0.22 0.26 0.41 0.75]
    set flat [kick 12.5e-6 12.555e-6 1.0 30.0]
    list [catch {late::measure $s $l $::sk30 $flat $par} msg] [string match "*late_kick.dat*did not arrive*" $msg]
} -result {1 1}

test late-short {a late run that ends before its window: refused} -body {
    set s [run 0 60e-9 1.880e9 0.45 7.0e-3 -0.20 0.27 0.40 0.75]
    set l [run 12.5e-6 12.53e-6 1.880e9 0.45 7.0e-3 -0.20 0.27 0.40 0.75]
    list [catch {late::measure $s $l $::sk30 $::lk36 $par} msg] [string match "*late.dat*before the window end*" $msg]
} -result {1 1}

test late-missing {no settled.dat: failure naming it, no figures} -body {
    set r [cases::post late.tcl bad]
    list [dict get $r rc] [dict get $r out] [string match "*bad/settled.dat: missing file*" [dict get $r err]]
} -result {1 {} 1}

test late-garbled {late.par with a word for a number: refused} -setup {
    makeDirectory lg
    set t [lindex [run 0 60e-9 1.880e9 0.45 7.0e-3 -0.20 0.27 0.40 0.75] 0]
    set rows "time vd isup vxl vb1 vb2 vb3 vg vdp vdn\n"
    set krows "time vdp vdn\n"
    foreach x [lindex [run 0 60e-9 1.880e9 0.45 7.0e-3 -0.20 0.27 0.40 0.75] 0] y [lindex [run 0 60e-9 1.880e9 0.45 7.0e-3 -0.20 0.27 0.40 0.75] 1] {
        append rows "$x $y 7e-3 -0.2 0.27 0.4 0.75 1.225 0.9 0.9\n"
        append krows "$x 0.9 0.9\n"
    }
    makeFile $rows lg/settled.dat
    makeFile $rows lg/late.dat
    makeFile $krows lg/settled_kick.dat
    makeFile $krows lg/late_kick.dat
    makeFile "t_s0 40e-9\nt_s1 55e-9\nt_l0 forty\nt_l1 55e-9\nt_kick_s 30e-9\nt_kick_l 12.53e-6\ndc1 0.27\ndc2 0.4\ndc3 0.75\ndc4 1.225" lg/late.par
} -body {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] lg]
    set rc [catch {exec [info nameofexecutable] [file join $here .. meas late.tcl]} msg]
    unset ::env(SIGNOFF_DIR); array set ::env $saved
    list $rc [string match "*late.par*not a number*" $msg]
} -cleanup { foreach f {settled.dat late.dat settled_kick.dat late_kick.dat late.par} { removeFile lg/$f }; removeDirectory lg } -result {1 1}

cleanupTests
