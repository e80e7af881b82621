# gneg.test -- meas/gneg.tcl: conductance of the core from drive voltage and current.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here cases make_cases.tcl]
source [file join $here .. meas gneg.tcl]

proc near {x want tol} { expr {$x ne "" && abs($x - $want) <= $tol ? "ok" : "got '$x', want $want +- $tol"} }
proc fig {r name} { expr {[dict exists $r fig $name] ? [dict get $r fig $name] : ""} }

# gneg_ok: dm drives 0.20, 0.010, 0.80 V at f0 = 1.8 GHz (G -2, -3, -0.5 mS), cm 0.05, 0.40 V at
# f0_cm = 3.1 GHz (G 0.8, 1.2 mS; measured at f0 they would come out wrong); every
# current also has a quadrature part (5 mS dm, -4 mS cm) and a second harmonic.
test gneg-e2e-ok {g_start_ms = -G at 10 mV (positive: the loop starts), cm G at its smallest drive} -body {
    set r [cases::post gneg.tcl gneg_ok]
    list [dict get $r rc] [near [fig $r g_start_ms] 3.0 0.06] [near [fig $r gneg_cm_small_ms] 0.8 0.016] \
        [fig $r f0_ghz] [fig $r f0_cm_ghz] [dict get $r err]
} -result {0 ok ok 1.8 3.1 {}}

test gneg-e2e-table {the table: a header and one row a file, by mode and drive} -body {
    set out [dict get [cases::post gneg.tcl gneg_ok] out]
    set rows [lsearch -all -inline -regexp [split $out \n] {^(dm|cm) }]
    list [lindex [split $out \n] 0] [lmap r $rows {lindex $r 0}] \
        [lmap r $rows want {0.010 0.20 0.80 0.05 0.40} {near [lindex $r 1] $want [expr {0.02 * $want}]}]
} -result {{mode amp_v g_ms} {dm dm dm cm cm} {ok ok ok ok ok}}

# gneg_dead: G = +1.5 mS at 10 mV (in a0; 2.5 mS at 0.2 V in a1): the loop does not start
test gneg-e2e-dead {a core that does not start: g_start_ms negative, -1.5 mS} -body {
    set r [cases::post gneg.tcl gneg_dead]
    list [dict get $r rc] [near [fig $r g_start_ms] -1.5 0.03] [near [fig $r gneg_cm_small_ms] 30.0 0.6]
} -result {0 ok ok}

test gneg-e2e-nocm {no cm file: failure, the dm figure still printed} -body {
    set r [cases::post gneg.tcl gneg_nocm]
    list [dict get $r rc] [near [fig $r g_start_ms] 3.0 0.06] [fig $r gneg_cm_small_ms] \
        [string match "*gneg_nocm/gneg_cm_aK.dat: missing file*" [dict get $r err]]
} -result {1 ok {} 1}

test gneg-e2e-nodm {no dm file: failure, no g_start_ms} -body {
    set r [cases::post gneg.tcl gneg_nodm]
    list [dict get $r rc] [fig $r g_start_ms] [near [fig $r gneg_cm_small_ms] 0.8 0.016] \
        [string match "*gneg_nodm/gneg_dm_aK.dat: missing file*" [dict get $r err]]
} -result {1 {} ok 1}

test gneg-e2e-no10 {smallest dm drive 50 mV, not 10 mV: failure, no g_start_ms} -body {
    set r [cases::post gneg.tcl gneg_no10]
    list [dict get $r rc] [fig $r g_start_ms] [string match "*gneg_dm_aK.dat: smallest differential drive 49.* mV peak, not 10 mV*" [dict get $r err]]
} -result {1 {} 1}

test gneg-e2e-trunc {a dm file cut mid-line: failure, no g_start_ms} -body {
    set r [cases::post gneg.tcl gneg_trunc]
    list [dict get $r rc] [fig $r g_start_ms] [string match "*gneg_dm_a0.dat: truncated*" [dict get $r err]]
} -result {1 {} 1}

test gneg-e2e-nof0cm {gneg.par without f0_cm: failure, no figure} -body {
    set r [cases::post gneg.tcl gneg_nof0cm]
    list [dict get $r rc] [dict get $r fig] [string match "*required key 'f0_cm' missing*" [dict get $r err]]
} -result {1 {} 1}

test gneg-e2e-nodir {an empty run folder: failure, no figure} -body {
    set d [makeDirectory gneg_empty]
    set r [cases::post gneg.tcl $d]
    removeDirectory gneg_empty
    list [dict get $r rc] [dict get $r fig]
} -result {1 {}}

test gneg-resistor {a 500 ohm load: G = +2 mS} -body {
    lassign [cases::gneg_wave 1.8e9 0.1 2e-3 0] t v i
    near [expr {[lindex [gneg::measure [list $t $v [lmap x $v {expr {$x / 500.0}}]] 1.8e9 10 x.dat] 1] * 1e3}] 2.0 1e-6
} -result ok

test gneg-capacitor {a pure quadrature current: G near 0 (below 1% of B)} -body {
    lassign [cases::gneg_wave 1.8e9 0.1 0 5e-3] t v i
    set g [lindex [gneg::measure [list $t $v $i] 1.8e9 10 x.dat] 1]
    expr {abs($g) < 0.05e-3 ? "ok" : $g}
} -result ok

test gneg-negative {a core delivering power: G negative, not its magnitude} -body {
    lassign [cases::gneg_wave 1.8e9 0.1 -1.5e-3 2e-3] t v i
    near [expr {[lindex [gneg::measure [list $t $v $i] 1.8e9 10 x.dat] 1] * 1e3}] -1.5 0.03
} -result ok

test gneg-short {a file shorter than ncyc cycles fails} -body {
    lassign [cases::gneg_wave 1.8e9 0.1 -1.5e-3 2e-3 5] t v i
    list [catch {gneg::measure [list $t $v $i] 1.8e9 10 x.dat} msg] $msg
} -result {1 {x.dat: shorter than the 10 cycles at f0 to be used}}

cleanupTests
