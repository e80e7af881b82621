# cm.test -- meas/cm.tcl: damping of a common-mode kick against a reference run.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here cases make_cases.tcl]
source [file join $here .. meas cm.tcl]

proc near {x want tol} { expr {$x ne "" && abs($x - $want) <= $tol ? "ok" : "got '$x', want $want +- $tol"} }
proc fig {r name} { expr {[dict exists $r fig $name] ? [dict get $r fig $name] : ""} }
set par {t_kick 2e-9 t_after 2.5e-9 t_win 20e-9}

# cm_ok: the decaying ring falls 30 dB (band 0) and 36 dB (band 1) between the peaks the two
# windows pick; the drains also carry a 0.3 V differential tone that cancels in the common mode.
test cm-e2e-ok {damping_db = the smaller band, 30 dB within 0.5 dB} -body {
    set r [cases::post cm.tcl cm_ok]
    list [dict get $r rc] [near [fig $r damping_db] 30 0.5] [regexp {band 1:[^\n]*damping = ([0-9.]+) dB} [dict get $r err] -> d1] [near $d1 36 0.5]
} -result {0 ok 1 ok}

test cm-e2e-nokick {no kick arrives: failure, no figure} -body {
    set r [cases::post cm.tcl cm_nokick]
    list [dict get $r rc] [dict get $r out] [string match "*cm_nokick/cm_b0_kick.dat: E_start = * below 1 uV: the kick did not arrive*" [dict get $r err]]
} -result {1 {} 1}

test cm-e2e-missing {missing files: failure naming them} -body {
    set r [cases::post cm.tcl bad]
    list [dict get $r rc] [string match "*bad/cm.par: missing file*" [dict get $r err]]
} -result {1 1}

test cm-undecided {a ring that is exactly 0 at the end is undecided, not infinite damping} -body {
    set kick [cases::cm_wave 22.5e-9 50e-12 0.02 2e-9 [cases::cm_tau 30] 2e9 2.6e-9]
    set t [lindex $kick 0]
    set cut [wave::idx $t 15e-9]
    set p [concat [lrange [lindex $kick 1] 0 $cut] [lmap x [lrange $t $cut+1 end] {expr {0.9 + 0.3 * sin(2 * acos(-1) * 1.8e9 * $x)}}]]
    set n [concat [lrange [lindex $kick 2] 0 $cut] [lmap x [lrange $t $cut+1 end] {expr {0.9 - 0.3 * sin(2 * acos(-1) * 1.8e9 * $x)}}]]
    set ref [list $t [lmap x $t {expr {0.9 + 0.3 * sin(2 * acos(-1) * 1.8e9 * $x)}}] [lmap x $t {expr {0.9 - 0.3 * sin(2 * acos(-1) * 1.8e9 * $x)}}]]
    list [catch {cm::band [list $t $p $n] $ref $::par k.dat} msg] $msg
} -result {1 {k.dat: E_end = 0: the decay is undecided}}

test cm-ref-interp {the reference on its own time grid is interpolated onto the kick's} -body {
    set kick [cases::cm_wave 22.5e-9 40e-12 0.02 2e-9 [cases::cm_tau 24] 2e9 2.6e-9]
    set ref [cases::cm_wave 22.5e-9 170e-12]
    near [lindex [cm::band $kick $ref $::par k.dat] 2] 24 0.5
} -result ok

test cm-window {a run ending before t_kick + t_win fails} -body {
    set kick [cases::cm_wave 20e-9 50e-12 0.02 2e-9 [cases::cm_tau 30] 2e9 2.6e-9]
    set ref [cases::cm_wave 22.5e-9 50e-12]
    list [catch {cm::band $kick $ref $::par k.dat} msg] [string match "k.dat: data end at*" $msg]
} -result {1 1}

cleanupTests
