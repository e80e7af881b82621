# vtstep.tcl -- post script of the vtune step bench: the size and time constant of the slow tail.
#
# Reads $SIGNOFF_DIR/vtstep.par (ncyc, span0, t_step, t_fit) and two window files, vtstep_step.dat
# (vtune stepped at t_step) and vtstep_ref.dat (the same run without the step), each with the
# columns time dta dspan vtune vb1 vb2 vb3 vx: one row a window, time = its nominal start tw,
# dta = its first rising zero crossing - tw, dspan = (the crossing ncyc later - the first) - span0;
# the voltages are averages over the window. A window's frequency is ncyc / (span0 + dspan), its
# time the middle of its span. Both files must hold the same windows (same tw, row by row); a
# window is refused when its first crossing is not within 1.5 periods after tw or its span departs
# from span0 by more than 20 % (a failed measure leaves -1 in the bench), or a voltage is under
# -0.5 V (likewise).
#
# Df(t) = f_step - f_ref, window by window. Over the windows that start at t_step + t_fit or later,
# Df(t) = Df_end + A exp(-(t - t_step) / tau) is fitted (least squares; tau searched from 0.02 to
# 50 us, Df_end and A solved for each tau). Prints
#   step_df_mhz   Df_end, the step's settled frequency change, in MHz (signed)
#   tail_frac     -A / Df_end: the part of the settled change that arrives with tau; positive when
#                 the frequency keeps moving the way the step took it (a slow completion), negative
#                 when it overshoots and creeps back
#   tail_tau_us   tau in us, only when the tail is resolved (|A| at least 5 times the fit's residual
#                 rms); an unresolved tail prints tail_frac and says so on stderr
# On stderr: the windows before the step (Df there, which should be nil), the residual rms, and a
# table of Df and the differences of vtune, vb1..vb3 and vx (step run - reference) at a few times.
# Fails (exit 1, no figure) on a missing or garbled file or key, unequal windows, fewer than 10
# windows in the fit, a step under 10 times the residual rms, or a resolved tau at a search bound.

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval vtstep {
    variable tau_lo 0.02e-6
    variable tau_hi 50e-6
}

# One file's windows -> list of {tw tmid f vtune vb1 vb2 vb3 vx}.
proc vtstep::windows {file ncyc span0} {
    set cols [wave::read_dat $file 8]
    set per [expr {$span0 / $ncyc}]
    set out {}
    set row 1
    foreach tw [lindex $cols 0] dta [lindex $cols 1] dsp [lindex $cols 2] vt [lindex $cols 3] \
            b1 [lindex $cols 4] b2 [lindex $cols 5] b3 [lindex $cols 6] vx [lindex $cols 7] {
        incr row
        set span [expr {$span0 + $dsp}]
        if {!($dta >= 0 && $dta < 1.5 * $per)} {
            wave::fail $file "line $row: first crossing [format %.4g $dta] s after the window start, not within 1.5 periods (a failed measure?)"
        }
        if {!(abs($dsp) < 0.2 * $span0)} {
            wave::fail $file "line $row: window span departs from span0 by [format %.4g $dsp] s (a failed measure?)"
        }
        foreach v [list $vt $b1 $b2 $b3 $vx] {
            if {!($v > -0.5)} { wave::fail $file "line $row: a window average of $v V (a failed measure?)" }
        }
        lappend out [list $tw [expr {$tw + $dta + $span / 2.0}] [expr {$ncyc / $span}] $vt $b1 $b2 $b3 $vx]
    }
    return $out
}

# Least squares of y = d + a exp(-x / tau) at fixed tau -> {d a sse}.
proc vtstep::solve {x y tau} {
    set n 0; set se 0.0; set see 0.0; set sy 0.0; set sey 0.0
    set es {}
    foreach xi $x yi $y {
        set e [expr {exp(-$xi / $tau)}]
        lappend es $e
        incr n
        set se [expr {$se + $e}]
        set see [expr {$see + $e * $e}]
        set sy [expr {$sy + $yi}]
        set sey [expr {$sey + $e * $yi}]
    }
    set det [expr {$n * $see - $se * $se}]
    if {!($det > 1e-12 * $n * $see)} { return [list 0.0 0.0 Inf] }
    set d [expr {($see * $sy - $se * $sey) / $det}]
    set a [expr {($n * $sey - $se * $sy) / $det}]
    set sse 0.0
    foreach e $es yi $y { set sse [expr {$sse + ($yi - $d - $a * $e) ** 2}] }
    list $d $a $sse
}

# Fit y(x) = d + a exp(-x / tau): tau on a log grid over [tau_lo, tau_hi], then golden-section
# refinement between the best point's neighbours. -> dict d a tau rms at_bound
proc vtstep::fit {x y} {
    variable tau_lo
    variable tau_hi
    set n [llength $x]
    if {$n < 10} { wave::fail "fit" "only $n windows in the fit, need 10" }
    set ng 160
    set r [expr {log($tau_hi / $tau_lo)}]
    set best -1
    set bsse Inf
    for {set i 0} {$i <= $ng} {incr i} {
        set tau [expr {$tau_lo * exp($r * $i / $ng)}]
        lappend grid $tau
        set sse [lindex [solve $x $y $tau] 2]
        if {$sse < $bsse} { set bsse $sse; set best $i }
    }
    set lo [lindex $grid [expr {max(0, $best - 1)}]]
    set hi [lindex $grid [expr {min($ng, $best + 1)}]]
    # golden section on log tau
    set g [expr {(sqrt(5.0) - 1) / 2}]
    set a [expr {log($lo)}]
    set b [expr {log($hi)}]
    set c [expr {$b - $g * ($b - $a)}]
    set d [expr {$a + $g * ($b - $a)}]
    set fc [lindex [solve $x $y [expr {exp($c)}]] 2]
    set fd [lindex [solve $x $y [expr {exp($d)}]] 2]
    for {set k 0} {$k < 60} {incr k} {
        if {$fc < $fd} {
            set b $d; set d $c; set fd $fc
            set c [expr {$b - $g * ($b - $a)}]
            set fc [lindex [solve $x $y [expr {exp($c)}]] 2]
        } else {
            set a $c; set c $d; set fc $fd
            set d [expr {$a + $g * ($b - $a)}]
            set fd [lindex [solve $x $y [expr {exp($d)}]] 2]
        }
    }
    set tau [expr {exp(($a + $b) / 2)}]
    lassign [solve $x $y $tau] dd aa sse
    if {$sse > $bsse} {
        set tau [lindex $grid $best]
        lassign [solve $x $y $tau] dd aa sse
    }
    set rms [expr {sqrt($sse / max(1, $n - 3))}]
    dict create d $dd a $aa tau $tau rms $rms at_bound [expr {$best == 0 || $best == $ng}]
}

proc vtstep::run {} {
    set dir [wave::dir]
    if {[catch {
        set pfile [file join $dir vtstep.par]
        set par [wave::read_par $pfile {ncyc span0 t_step t_fit}]
        dict with par {}
        if {!($ncyc >= 1 && $ncyc == round($ncyc) && $span0 > 0 && $t_step > 0 && $t_fit >= 0)} {
            wave::fail $pfile "need a whole ncyc >= 1, span0 > 0, t_step > 0 and t_fit >= 0"
        }
        set ws [windows [file join $dir vtstep_step.dat] $ncyc $span0]
        set wr [windows [file join $dir vtstep_ref.dat] $ncyc $span0]
        if {[llength $ws] != [llength $wr]} {
            wave::fail [file join $dir vtstep_ref.dat] "[llength $wr] windows against [llength $ws] in vtstep_step.dat"
        }
        set x {}; set y {}; set pre {}; set rows {}
        foreach s $ws r $wr {
            if {abs([lindex $s 0] - [lindex $r 0]) > 1e-3 * $span0} {
                wave::fail [file join $dir vtstep_ref.dat] "window at [lindex $r 0] s against [lindex $s 0] s in vtstep_step.dat"
            }
            set tm [lindex $s 1]
            set df [expr {[lindex $s 2] - [lindex $r 2]}]
            set dv [lmap a [lrange $s 3 7] b [lrange $r 3 7] {expr {$a - $b}}]
            lappend rows [list [expr {$tm - $t_step}] $df {*}$dv]
            if {$tm + $span0 / 2 < $t_step} { lappend pre $df }
            if {[lindex $s 0] >= $t_step + $t_fit - 1e-3 * $span0} {
                lappend x [expr {$tm - $t_step}]
                lappend y $df
            }
        }
        set ft [fit $x $y]
        dict with ft {}
        if {!(abs($d) > 10 * $rms)} {
            wave::fail "fit" "settled step [format %.4g [expr {$d / 1e6}]] MHz is under 10 times the residual rms [format %.3g [expr {$rms / 1e3}]] kHz: no step"
        }
        set resolved [expr {abs($a) >= 5 * $rms}]
        if {$resolved && $at_bound} {
            wave::fail "fit" "tau at the search bound ([format %.4g [expr {$tau * 1e6}]] us): no time constant within 0.02 to 50 us"
        }
    } msg]} {
        puts stderr "vtstep: $msg"
        return 1
    }
    puts "step_df_mhz = [wave::fmt [expr {$d / 1e6}]]"
    puts "tail_frac = [wave::fmt [expr {-$a / $d}]]"
    if {$resolved} {
        puts "tail_tau_us = [wave::fmt [expr {$tau * 1e6}]]"
    } else {
        puts stderr "vtstep: tail not resolved (|A| = [format %.3g [expr {abs($a) / 1e3}]] kHz, under 5 times the residual rms [format %.3g [expr {$rms / 1e3}]] kHz): tail_tau_us not printed"
    }
    if {[llength $pre]} {
        puts stderr [format "vtstep: before the step, %d windows: Df from %.2f to %.2f kHz" [llength $pre] \
            [expr {[tcl::mathfunc::min {*}$pre] / 1e3}] [expr {[tcl::mathfunc::max {*}$pre] / 1e3}]]
    }
    puts stderr [format "vtstep: fit over %d windows from %.3f us: Df_end %.4f MHz, A %.4f MHz, tau %.4g us, residual rms %.3f kHz" \
        [llength $x] [expr {[lindex $x 0] * 1e6}] [expr {$d / 1e6}] [expr {$a / 1e6}] [expr {$tau * 1e6}] [expr {$rms / 1e3}]]
    puts stderr "vtstep: t-t_step/us Df/kHz dvtune/mV dvb1/mV dvb2/mV dvb3/mV dvx/mV (step run - reference)"
    foreach want {-0.5e-6 0.02e-6 0.05e-6 0.1e-6 0.3e-6 1e-6 2e-6 5e-6 9.9e-6} {
        set bestr {}
        foreach r $rows {
            if {$bestr eq "" || abs([lindex $r 0] - $want) < abs([lindex $bestr 0] - $want)} { set bestr $r }
        }
        lassign $bestr tx df dvt d1 d2 d3 dx
        puts stderr [format "vtstep: %8.3f %10.2f %8.3f %8.3f %8.3f %8.3f %8.3f" [expr {$tx * 1e6}] [expr {$df / 1e3}] \
            [expr {$dvt * 1e3}] [expr {$d1 * 1e3}] [expr {$d2 * 1e3}] [expr {$d3 * 1e3}] [expr {$dx * 1e3}]]
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [vtstep::run]
}
