# settle.tcl -- post script of the settle bench (make settle): how long the frequency moves after en.
#
# Reads $SIGNOFF_DIR/settle.dat (time, vd = vgp - vgn, vb1, vb2, vb3, fst: the one-shot's output)
# and settle.par (t_en, t_band, t_stop). The frequency is taken over consecutive blocks of 20
# periods of vd (rising crossings of 0), from the first block after the band's start at full
# swing (amplitude at least 90 % of the band's last block) to the band's end; each block's time is
# its end. Prints, on stdout:
#   f_final_ghz      the last block's frequency (band 1 at t_stop)
#   t_1mhz_us        time after en from which every block stays within 1 MHz of f_final
#                    (band 1; its blocks start at t_band)
#   f_b0_ghz         band 0's last block before t_band
#   t0_1mhz_us       time after en from which every band-0 block stays within 1 MHz of f_b0
#   b0_drift_mhz     band 0: last block before t_band minus the block ending 500 ns earlier
#   b1_drift_mhz     band 1: the block at t_band + 500 ns minus the one 500 ns later (the same
#                    span as band 0's, where the main bench stops)
#   fst_end_us       time after en at which fst falls through vdd / 2 (the one-shot's end)
#   fst_step_mhz     the first block starting after that fall minus the last block ending before it
#   tail_mhz_us      band 1's frequency slope over the last microsecond (MHz per us), a least-
#                    squares line through its blocks
#   dvb1_mv .. dvb3_mv  each tap's change from the one-shot's end to t_stop (mV)
# and the block list (time, f) on stderr. Exit 1 on any missing or garbled input, on a run with no
# one-shot end inside it, and when band 1 never comes within 1 MHz of its final frequency.

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval settle {}

# Blocks of N periods in [t0, t1]: list of {t_end f}.
proc settle::blocks {t vd t0 t1 {n 20}} {
    set c [wave::crossings $t $vd 0.0 rise $t0 $t1]
    set out {}
    for {set i 0} {$i + $n < [llength $c]} {incr i $n} {
        set a [lindex $c $i]
        set b [lindex $c [expr {$i + $n}]]
        lappend out [list $b [expr {$n / double($b - $a)}]]
    }
    return $out
}

# Frequency of the block whose end is nearest to tq (blocks: list of {t f}).
proc settle::near {blocks tq} {
    set best {}
    foreach b $blocks {
        if {$best eq "" || abs([lindex $b 0] - $tq) < abs([lindex $best 0] - $tq)} { set best $b }
    }
    if {$best eq "" || abs([lindex $best 0] - $tq) > 30e-9} {
        wave::fail "settle" "no frequency block within 30 ns of [format %.4g $tq] s"
    }
    lindex $best 1
}

proc settle::measure {t vd vb1 vb2 vb3 fst par {what settle.dat}} {
    dict with par {}
    if {!($t_en < $t_band && $t_band < $t_stop)} { wave::fail $what "need t_en < t_band < t_stop" }
    wave::cover $t 0 $t_stop $what
    set b0 [blocks $t $vd $t_en $t_band]
    set b1 [blocks $t $vd $t_band $t_stop]
    if {[llength $b0] < 3 || [llength $b1] < 3} { wave::fail $what "too few 20-period blocks in a band" }
    set fin [lindex $b1 end 1]
    # t_1mhz: the end of the last band-1 block outside 1 MHz of the final frequency
    set tl $t_band
    foreach b $b1 { if {abs([lindex $b 1] - $fin) > 1e6} { set tl [lindex $b 0] } }
    if {$tl >= [lindex $b1 end 0]} { wave::fail $what "band 1 never within 1 MHz of its final frequency" }
    set fig [list f_final_ghz [expr {$fin / 1e9}] t_1mhz_us [expr {($tl - $t_en) * 1e6}]]
    # band 0 alike, against its last block before t_band
    set fin0 [lindex $b0 end 1]
    set tl0 $t_en
    foreach b $b0 { if {abs([lindex $b 1] - $fin0) > 1e6} { set tl0 [lindex $b 0] } }
    if {$tl0 >= [lindex $b0 end 0]} { wave::fail $what "band 0 never within 1 MHz of its last frequency" }
    lappend fig f_b0_ghz [expr {$fin0 / 1e9}] t0_1mhz_us [expr {($tl0 - $t_en) * 1e6}]
    set e0 [lindex $b0 end 0]
    lappend fig b0_drift_mhz [expr {([lindex $b0 end 1] - [near $b0 [expr {$e0 - 500e-9}]]) / 1e6}]
    set s1 [expr {$t_band + 500e-9}]
    lappend fig b1_drift_mhz [expr {([near $b1 [expr {$s1 + 500e-9}]] - [near $b1 $s1]) / 1e6}]
    # the one-shot's end: fst's last fall through half its high level
    set hi [tcl::mathfunc::max {*}$fst]
    if {!($hi > 0.5)} { wave::fail $what "fst never high: no one-shot in the run" }
    set fall [wave::crossings $t $fst [expr {$hi / 2}] fall $t_en $t_stop]
    if {[llength $fall] == 0} { wave::fail $what "fst does not fall before t_stop: the one-shot's end is not in the run" }
    set tf [lindex $fall end]
    set before {}
    set after {}
    foreach b [concat $b0 $b1] {
        set te [lindex $b 0]
        set tb [expr {$te - 20.0 / [lindex $b 1]}]
        if {$te <= $tf} { set before $b }
        if {$tb >= $tf && $after eq ""} { set after $b }
    }
    if {$before eq "" || $after eq ""} { wave::fail $what "no block on each side of the one-shot's end" }
    lappend fig fst_end_us [expr {($tf - $t_en) * 1e6}] fst_step_mhz [expr {([lindex $after 1] - [lindex $before 1]) / 1e6}]
    # band 1's slope over its last microsecond
    set xs {}; set ys {}
    foreach b $b1 { if {[lindex $b 0] >= $t_stop - 1e-6} { lappend xs [lindex $b 0]; lappend ys [lindex $b 1] } }
    if {[llength $xs] < 3} { wave::fail $what "too few blocks in the last microsecond" }
    set n [llength $xs]
    set mx [expr {[tcl::mathop::+ {*}$xs] / $n}]
    set my [expr {[tcl::mathop::+ {*}$ys] / $n}]
    set sxy 0.0; set sxx 0.0
    foreach x $xs y $ys { set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]; set sxx [expr {$sxx + ($x - $mx) ** 2}] }
    lappend fig tail_mhz_us [expr {$sxy / $sxx / 1e6 * 1e-6}]
    foreach k {1 2 3} {
        set v [set vb$k]
        lappend fig dvb${k}_mv [expr {([wave::at $t $v $t_stop] - [wave::at $t $v $tf]) * 1e3}]
    }
    dict create figures $fig blocks [concat $b0 $b1]
}

proc settle::run {} {
    set dir [wave::dir]
    if {[catch {
        set f [file join $dir settle.dat]
        lassign [wave::read_dat $f 6] t vd vb1 vb2 vb3 fst
        set par [dict filter [wave::read_par [file join $dir settle.par] {t_en t_band t_stop}] key t_en t_band t_stop]
        set r [measure $t $vd $vb1 $vb2 $vb3 $fst $par $f]
    } msg]} {
        puts stderr "settle: $msg"
        return 1
    }
    foreach b [dict get $r blocks] { puts stderr [format "settle: block %.4f us  %.4f MHz" [expr {[lindex $b 0] * 1e6}] [expr {[lindex $b 1] / 1e6}]] }
    foreach {k v} [dict get $r figures] { puts "$k = [wave::fmt $v]" }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [settle::run]
}
