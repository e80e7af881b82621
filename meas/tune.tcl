# tune.tcl -- post script of the tuning bench: frequency against vtune in each band, and Kvco.
#
# Reads $SIGNOFF_DIR/tune_b0.dat and tune_b1.dat (time, vgp, vgn) and tune.par (t0, tstep, nsteps,
# v0, dv). Step j runs over [t0 + j tstep, t0 + (j+1) tstep] at vtune = v0 + j dv; its frequency is
# that of vd = vgp - vgn over the step's last 20 periods (rising crossings of 0). The plan must span
# 0.4 to 1.4 V. Prints f_min_ghz, f_max_ghz (both bands), b0_range_mhz, b1_range_mhz (max - min),
# overlap_mhz = min(max0, max1) - max(min0, min1) (negative when the bands do not meet), then
# b0_kvco_ratio, b1_kvco_ratio (kvco::ratio: 11 points, 0.1 V apart, every K negative and at least
# 0.5 MHz/V in size). A figure is printed only when every step it needs was measured; any failure
# is reported on stderr after the figures, with exit 1. Each band's f and K lists go to stderr.

source [file join [file dirname [file normalize [info script]]] wave.tcl]
source [file join [file dirname [file normalize [info script]]] kvco.tcl]

namespace eval tune {}

# Frequencies of one band's steps ("" where a step failed) and the failures.
proc tune::band {t vd par what} {
    dict with par {}
    set f {}
    set err {}
    for {set j 0} {$j < $nsteps} {incr j} {
        set a [expr {$t0 + $j * $tstep}]
        set b [expr {$t0 + ($j + 1) * $tstep}]
        if {[catch {
            wave::cover $t $a $b $what
            lappend f [wave::freq $t $vd $a $b 20]
        } msg]} {
            lappend f ""
            lappend err "$what: step $j (vtune [format %.4g [expr {$v0 + $j * $dv}]] V): $msg"
        }
    }
    list $f $err
}

proc tune::run {} {
    set dir [wave::dir]
    set err {}
    set fig {}
    if {[catch {
        set pfile [file join $dir tune.par]
        set par [dict filter [wave::read_par $pfile {t0 tstep nsteps v0 dv}] key t0 tstep nsteps v0 dv]
        dict with par {}
        if {$nsteps != round($nsteps) || $nsteps < 2 || !($tstep > 0) || !($dv > 0)} {
            wave::fail $pfile "need an integer nsteps >= 2, tstep > 0 and dv > 0"
        }
        set nsteps [expr {int(round($nsteps))}]
        dict set par nsteps $nsteps
        set vlast [expr {$v0 + ($nsteps - 1) * $dv}]
        if {abs($v0 - 0.4) > 1e-3 || abs($vlast - 1.4) > 1e-3} {
            wave::fail $pfile "vtune plan spans [format %.4g $v0] to [format %.4g $vlast] V, not 0.4 to 1.4 V"
        }
    } msg]} {
        puts stderr "tune: $msg"
        return 1
    }
    set vt {}
    for {set j 0} {$j < $nsteps} {incr j} { lappend vt [expr {$v0 + $j * $dv}] }
    set done {}
    set read {}
    foreach b {0 1} {
        set file [file join $dir tune_b$b.dat]
        if {[catch {lassign [wave::read_dat $file 3] t vgp vgn} msg]} {
            lappend err $msg
            set f$b [lrepeat $nsteps ""]
        } else {
            lappend read $b
            set vd [lmap p $vgp n $vgn {expr {$p - $n}}]
            lassign [band $t $vd $par $file] f$b e
            lappend err {*}$e
        }
        set fb [set f$b]
        puts stderr "tune: b$b vtune/V: [lmap v $vt {format %.3f $v}]"
        puts stderr "tune: b$b f/GHz:   [lmap x $fb {if {$x eq ""} {string cat --} else {format %.5f [expr {$x / 1e9}]}}]"
        if {[lsearch -exact $fb ""] < 0} {
            lappend done $b
            puts stderr "tune: b$b K/(MHz/V): [lmap k [kvco::steps $vt $fb] {format %.2f [expr {$k / 1e6}]}]"
            set min$b [tcl::mathfunc::min {*}$fb]
            set max$b [tcl::mathfunc::max {*}$fb]
        }
    }
    if {[llength $done] == 2} {
        lappend fig f_min_ghz [expr {min($min0, $min1) / 1e9}] f_max_ghz [expr {max($max0, $max1) / 1e9}]
    }
    foreach b $done { lappend fig b${b}_range_mhz [expr {([set max$b] - [set min$b]) / 1e6}] }
    if {[llength $done] == 2} {
        lappend fig overlap_mhz [expr {(min($max0, $max1) - max($min0, $min1)) / 1e6}]
    }
    foreach b $read {
        if {[catch {kvco::ratio $vt [set f$b]} r]} {
            lappend err "[file join $dir tune_b$b.dat]: band $b: $r"
        } else {
            lappend fig b${b}_kvco_ratio $r
        }
    }
    foreach {k v} $fig { puts "$k = [wave::fmt $v]" }
    foreach e $err { puts stderr "tune: $e" }
    expr {[llength $err] > 0}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [tune::run]
}
