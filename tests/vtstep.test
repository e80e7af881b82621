# vtstep.test -- meas/vtstep.tcl: the slow tail after a vtune step, from window files.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here cases make_cases.tcl]
source [file join $here .. meas vtstep.tcl]

proc near {x want tol} { expr {$x ne "" && abs($x - $want) <= $tol ? "ok" : "got '$x', want $want +- $tol"} }
proc fig {r name} { expr {[dict exists $r fig $name] ? [dict get $r fig $name] : ""} }

# The cases (tests/cases/make_cases.tcl): the reference drifts 2 MHz with 3 us; the step gives
# Df_end = -15 MHz, a fast part of +3 MHz with 20 ns, and a tail A exp(-x / tau); windows of 50
# cycles every 50 ns, each frequency off by up to +-1 kHz.
test vtstep-e2e-ok {A = +1.2 MHz, tau = 5 us: tail_frac +0.08 (keeps falling), tau 5 us, step -15 MHz} -body {
    set r [cases::post vtstep.tcl vtstep_ok]
    list [dict get $r rc] [near [fig $r step_df_mhz] -15.0 0.02] [near [fig $r tail_frac] 0.08 0.002] \
        [near [fig $r tail_tau_us] 5.0 0.1]
} -result {0 ok ok ok}

test vtstep-e2e-neg {A = -1.2 MHz: the overshoot that creeps back comes out with its sign, -0.08} -body {
    set r [cases::post vtstep.tcl vtstep_neg]
    list [dict get $r rc] [near [fig $r tail_frac] -0.08 0.002] [near [fig $r tail_tau_us] 5.0 0.1]
} -result {0 ok ok}

test vtstep-e2e-a2 {twice the tail: tail_frac 0.16, tau unchanged} -body {
    set r [cases::post vtstep.tcl vtstep_a2]
    list [dict get $r rc] [near [fig $r tail_frac] 0.16 0.004] [near [fig $r tail_tau_us] 5.0 0.1]
} -result {0 ok ok}

test vtstep-e2e-tau2 {twice the time constant: tau 10 us, tail_frac unchanged} -body {
    set r [cases::post vtstep.tcl vtstep_tau2]
    list [dict get $r rc] [near [fig $r tail_frac] 0.08 0.003] [near [fig $r tail_tau_us] 10.0 0.3]
} -result {0 ok ok}

test vtstep-e2e-none {no tail: tail_frac near 0, no tail_tau_us, said on stderr} -body {
    set r [cases::post vtstep.tcl vtstep_none]
    list [dict get $r rc] [near [fig $r tail_frac] 0.0 0.001] [fig $r tail_tau_us] \
        [string match "*tail not resolved*" [dict get $r err]]
} -result {0 ok {} 1}

test vtstep-e2e-noref {no reference file: failure, no figure} -body {
    set r [cases::post vtstep.tcl vtstep_noref]
    list [dict get $r rc] [dict get $r fig] [string match "*vtstep_ref.dat: missing file*" [dict get $r err]]
} -result {1 {} 1}

test vtstep-e2e-garbled {an unreadable field: failure, no figure} -body {
    set r [cases::post vtstep.tcl vtstep_garbled]
    list [dict get $r rc] [dict get $r fig] [string match "*vtstep_step.dat: line 102: non-numeric field*" [dict get $r err]]
} -result {1 {} 1}

test vtstep-e2e-failmeas {a window whose end crossing was not found (-1 left by the bench): failure} -body {
    set r [cases::post vtstep.tcl vtstep_failmeas]
    list [dict get $r rc] [dict get $r fig] [string match "*vtstep_step.dat: line 122: window span departs*" [dict get $r err]]
} -result {1 {} 1}

test vtstep-e2e-rows {the reference one window short: failure} -body {
    set r [cases::post vtstep.tcl vtstep_rows]
    list [dict get $r rc] [dict get $r fig] [string match "*215 windows against 216*" [dict get $r err]]
} -result {1 {} 1}

test vtstep-e2e-nopar {an empty run folder: failure, no figure} -body {
    set d [makeDirectory vtstep_empty]
    set r [cases::post vtstep.tcl $d]
    removeDirectory vtstep_empty
    list [dict get $r rc] [dict get $r fig] [string match "*vtstep.par: missing file*" [dict get $r err]]
} -result {1 {} 1}

# The fit alone, on exact data: y = d + a exp(-x / tau) comes back; a rising step too.
test vtstep-fit-exact {fit returns d, a and tau of an exact exponential} -body {
    set x {}; set y {}
    for {set k 0} {$k < 100} {incr k} {
        set xi [expr {0.3e-6 + 0.1e-6 * $k}]
        lappend x $xi
        lappend y [expr {8e6 - 0.5e6 * exp(-$xi / 1.5e-6)}]
    }
    set f [vtstep::fit $x $y]
    list [near [dict get $f d] 8e6 1] [near [dict get $f a] -0.5e6 1] [near [dict get $f tau] 1.5e-6 1e-10]
} -result {ok ok ok}

test vtstep-fit-few {fewer than 10 windows: failure} -body {
    list [catch {vtstep::fit {1 2 3} {1 2 3}} msg] $msg
} -result {1 {fit: only 3 windows in the fit, need 10}}

test vtstep-fit-nostep {a step run equal to its reference: failure (no step)} -body {
    set d [makeDirectory vtstep_nostep]
    foreach f {vtstep.par vtstep_ref.dat} { file copy -force [file join $here cases vtstep_ok $f] $d }
    file copy -force [file join $here cases vtstep_ok vtstep_ref.dat] [file join $d vtstep_step.dat]
    set r [cases::post vtstep.tcl $d]
    removeDirectory vtstep_nostep
    list [dict get $r rc] [dict get $r fig] [string match "*no step*" [dict get $r err]]
} -result {1 {} 1}

cleanupTests
