# model_sim.test -- the real-number model (model/wing_tune.sv) run in Icarus through meas/model_sim.tcl:
# its frequencies and amplitudes against the equations computed here, the sign of Kvco, a known-answer
# start-up, the parameter file's failures, the output parser's failures and the Verilator lint.
# Parameter files and the simulator's work folders are made in tcltest's temporary directory and removed.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas model_sim.tcl]

# Known parameters (SI). Both bands' amplitude polynomials differ in every coefficient, so a swapped
# band or a sign slip in (vtune - 0.9) shows.
set known {
    l_h 2.1e-9 c0_f 2.9e-12 cb_f 0.3e-12
    dc1_f 0.15e-12 v1_v 0.55 w1_v 0.2
    dc2_f 0.15e-12 v2_v 1.0 w2_v 0.25
    dc3_f 0.12e-12 v3_v 1.4 w3_v 0.2
    a0_b0_v 0.9 a1_b0_v -0.1 a2_b0_v 0.05
    a0_b1_v 0.8 a1_b1_v 0.08 a2_b1_v -0.04
    vcm_v 1.1 td_s 0.3e-6 tau_s 0.5e-6
}

# The parameter file of dict p, in reverse order, with a comment line at its head and one inside.
proc parfile {name p} {
    set lines [list "# test parameters, known answers"]
    set keys [lreverse [dict keys $p]]
    foreach k $keys {
        lappend lines "$k [dict get $p $k]"
        if {$k eq "w2_v"} { lappend lines "# a comment between names" }
    }
    makeFile [join $lines \n] $name
}

# Runs the model on dict p (or on the raw text given with -text); removes its files afterwards.
proc model_run {name p {raw ""}} {
    if {$raw ne ""} { set f [makeFile $raw $name.par] } else { set f [parfile $name.par $p] }
    set w [file join [temporaryDirectory] $name.work]
    try {
        return [modelsim::run $f $w]
    } finally {
        removeFile $name.par
        file delete -force $w
    }
}

# The equations, here in Tcl.
proc cap {p band vt} {
    dict with p {}
    set c [expr {$c0_f + $cb_f * (1 - $band)}]
    foreach i {1 2 3} {
        set c [expr {$c + [set dc${i}_f] * (1.0 + tanh(($vt - [set v${i}_v]) / [set w${i}_v])) / 2.0}]
    }
    return $c
}
proc freq {p band vt} { expr {1.0 / (2.0 * acos(-1) * sqrt([dict get $p l_h] * [cap $p $band $vt]))} }
proc amp {p band vt} {
    set d [expr {$vt - 0.9}]
    expr {[dict get $p a0_b${band}_v] + [dict get $p a1_b${band}_v] * $d + [dict get $p a2_b${band}_v] * $d * $d}
}
proc rel {x want} { expr {abs($x - $want) / abs($want)} }

# The known-parameter run, made once.
set res ""
proc res {} {
    global res known
    if {$res eq ""} { set res [model_run known $known] }
    return $res
}

test model-freq {each of the 22 frequencies is the equation's within 1e-6} -body {
    set bad {}
    foreach pt [dict get [res] points] {
        lassign $pt b vt f a
        if {[rel $f [freq $known $b $vt]] > 1e-6} { lappend bad "$b $vt: $f, want [freq $known $b $vt]" }
    }
    list [llength [dict get [res] points]] $bad
} -result {22 {}}

test model-amp {each of the 22 amplitudes is the polynomial's within 1e-6} -body {
    set bad {}
    foreach pt [dict get [res] points] {
        lassign $pt b vt f a
        if {[rel $a [amp $known $b $vt]] > 1e-6} { lappend bad "$b $vt: $a, want [amp $known $b $vt]" }
    }
    set bad
} -result {}

test model-grid {band 0 then band 1, vtune 0.4 to 1.4 V in 0.1 V steps} -body {
    lmap pt [dict get [res] points] { format "%d %.3f" [lindex $pt 0] [lindex $pt 1] }
} -result [concat [lmap k {0 1 2 3 4 5 6 7 8 9 10} { format "0 %.3f" [expr {0.4 + $k * 0.1}] }] \
               [lmap k {0 1 2 3 4 5 6 7 8 9 10} { format "1 %.3f" [expr {0.4 + $k * 0.1}] }]]

test model-kvco-sign {frequency falls at every 0.1 V step in both bands (Kvco < 0)} -body {
    set pts [dict get [res] points]
    set bad {}
    for {set i 0} {$i < 22} {incr i} {
        if {$i % 11 == 0} continue
        set f0 [lindex $pts $i-1 2]
        set f1 [lindex $pts $i 2]
        if {!($f1 < $f0)} { lappend bad "point $i: $f0 -> $f1" }
    }
    set bad
} -result {}

test model-band-order {band 1 is above band 0 at every vtune (by the band capacitor's share)} -body {
    set pts [dict get [res] points]
    set bad {}
    for {set k 0} {$k < 11} {incr k} {
        set f0 [lindex $pts $k 2]
        set f1 [lindex $pts $k+11 2]
        # cb = 0.3 pF of about 3.2 pF: band 1 sits 4 to 5 % higher
        set r [expr {$f1 / $f0 - 1.0}]
        if {!($r > 0.03 && $r < 0.06)} { lappend bad "vtune [lindex $pts $k 1]: b1/b0 - 1 = $r" }
    }
    set bad
} -result {}

test model-startup {t90 is td + tau ln 10 within 2 %; td and tau as read} -body {
    set want [expr {0.3e-6 + 0.5e-6 * log(10.0)}]
    list [expr {[rel [dict get [res] t90] $want] < 0.02}] [dict get [res] td] [dict get [res] tau]
} -result {1 3.000000000e-07 5.000000000e-07}

test model-startup-swap {td and tau swapped in size: t90 is the new sum, apart from the first one} -body {
    set p [dict replace $known td_s 0.5e-6 tau_s 0.3e-6]
    set r [model_run swap $p]
    set t90 [dict get $r t90]
    set want [expr {0.5e-6 + 0.3e-6 * log(10.0)}]
    set other [expr {0.3e-6 + 0.5e-6 * log(10.0)}]
    list [expr {[rel $t90 $want] < 0.02}] [expr {[rel $t90 $other] > 0.1}] [dict get $r td] [dict get $r tau]
} -result {1 1 5.000000000e-07 3.000000000e-07}

# Parameter files that must stop the model ($fatal) and so make modelsim::run raise.
proc must_fail {name p raw pattern} {
    if {![catch {model_run $name $p $raw} msg]} { return "no error" }
    expr {[string match $pattern $msg] ? "error" : "wrong error: $msg"}
}

test model-fail-missing {a missing parameter file} -body {
    set w [file join [temporaryDirectory] missing.work]
    set rc [catch {modelsim::run [file join [temporaryDirectory] nofile.par] $w} msg]
    file delete -force $w
    list $rc [string match "*FATAL*nofile.par: cannot open the parameter file*" $msg]
} -result {1 1}

test model-fail-garbled {a value that is not a number} -body {
    must_fail garbled [dict replace $known c0_f abc] "" "*FATAL*c0_f has no number*"
} -result error

test model-fail-trailing {a value followed by more text} -body {
    must_fail trailing [dict replace $known td_s "0.3e-6 s"] "" "*FATAL*more than \"name number\"*td_s*"
} -result error

test model-fail-no-name {a name left out} -body {
    must_fail noname [dict remove $known v2_v] "" "*FATAL*v2_v is missing*"
} -result error

test model-fail-twice {a name given twice} -body {
    set text "[join [lmap {k v} $known {string cat $k " " $v}] \n]\ntau_s 1e-6"
    must_fail twice {} $text "*FATAL*tau_s given twice*"
} -result error

test model-fail-unknown {an unknown name} -body {
    must_fail unknown [dict replace $known w4_v 0.2] "" "*FATAL*unknown name w4_v*"
} -result error

test model-fail-w-negative {w1_v negative} -body {
    must_fail wneg [dict replace $known w1_v -0.2] "" "*FATAL*w1_v = -0.2, must be > 0*"
} -result error

test model-fail-ranges {dc2_f < 0, tau_s = 0, td_s < 0, l_h = 0: each stops the model} -body {
    list [must_fail dcneg [dict replace $known dc2_f -1e-15] "" "*FATAL*dc2_f = *must be >= 0*"] \
        [must_fail tau0 [dict replace $known tau_s 0] "" "*FATAL*tau_s = 0, must be > 0*"] \
        [must_fail tdneg [dict replace $known td_s -1e-9] "" "*FATAL*td_s = *must be >= 0*"] \
        [must_fail l0 [dict replace $known l_h 0] "" "*FATAL*l_h = 0, must be > 0*"]
} -result {error error error error}

# The parser on made-up output: the known run's lines, then each one broken.
proc good_out {} {
    set lines {}
    foreach b {0 1} {
        for {set k 0} {$k <= 10} {incr k} {
            lappend lines [format "point %d %.9e %.9e %.9e" $b [expr {0.4 + $k * 0.1}] [expr {1.9e9 - $k * 1e7}] 0.8]
        }
    }
    lappend lines "startup td 3.000000000e-07 tau 5.000000000e-07" "t90 1.451210079e-06" "done" \
        {model/tb_wing_tune.sv:131: $finish called at 8345013863 (1fs)}
}
proc parse_err {lines {rc 0}} {
    if {[catch {modelsim::parse [join $lines \n] $rc} msg]} { return $msg }
    return "no error"
}

test model-parse-ok {the parser takes the testbench's lines} -body {
    set r [modelsim::parse [join [good_out] \n]]
    list [llength [dict get $r points]] [lindex [dict get $r points] 12] [dict get $r t90] [dict get $r tau]
} -result {22 {1 5.000000000e-01 1.890000000e+09 8.000000000e-01} 1.451210079e-06 5.000000000e-07}

test model-parse-fail {21 points, 23, no done, a garbled number, a garbled line, FATAL text, exit 1, a point out of place} -body {
    set g [good_out]
    list [string match "*21 points, not 22*" [parse_err [lreplace $g 21 21]]] \
        [string match "*23 points, not 22*" [parse_err [linsert $g 0 [lindex $g 0]]]] \
        [string match "*no 'done' line*" [parse_err [lreplace $g 24 25]]] \
        [string match "*not a number 'abc'*" [parse_err [lreplace $g 0 0 "point 0 4.0e-01 abc 0.8"]]] \
        [string match "*cannot parse 'pointe 0 0.4 1e9 0.8'*" [parse_err [lreplace $g 0 0 "pointe 0 0.4 1e9 0.8"]]] \
        [string match "modelsim: vvp:*FATAL: x*" [parse_err [linsert $g 3 "FATAL: x"]]] \
        [string match "*vvp exited 1*" [parse_err $g 1]] \
        [string match "*point 0 is band 0, vtune 5.0*e-01 V; expected band 0, vtune 0.4 V*" [parse_err [lreplace $g 0 0 [lindex $g 1]]]]
} -result {1 1 1 1 1 1 1 1}

test model-lint {verilator --lint-only -Wall accepts the model, and the model with its testbench} -body {
    modelsim::lint
} -result ok

test model-lint-catches {the lint fails on a source with a warning (an unused signal)} -body {
    set f [makeFile "module lint_probe (input logic a, output logic y);\n    logic u;\n    assign y = a;\nendmodule" lint_probe.sv]
    set rc [catch {modelsim::lint_one [modelsim::tool verilator] $f} msg]
    removeFile lint_probe.sv
    list $rc [string match "*UNUSEDSIGNAL*" $msg]
} -result {1 1}

cleanupTests
