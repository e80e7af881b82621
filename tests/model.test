# model.test -- meas/model.tcl, the model's command bench: its measures on known answers (the drive's
# admittance and resonance, the tails' rise, the comparison), its rounds on a stand-in for the drive
# runs, its parameter file through the model in Icarus, and its failures on missing or garbled input.
# No ngspice run here: the bench's simulations are the sign-off's (bench model).
package require tcltest 2.5
namespace import ::tcltest::*
eval configure $argv
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas model.tcl]

proc near {x want tol} { expr {$x ne "" && abs($x - $want) <= $tol ? "ok" : "got '$x', want $want +- $tol"} }
proc rel {x want tol} { expr {$x ne "" && abs($x - $want) <= $tol * abs($want) ? "ok" : "got '$x', want $want (rel $tol)"} }

# A drive file as the bench writes it (time, dp, dn, vt, i(vdm), outp, outn, iLp, iLn), 35 periods
# at fd, 111 samples a period, for a tank whose inductor half is R + j w L and whose rest is
# Gr + j w Cr across dp, dn, driven at a V peak; outputs aout peak differential about vcm, lagging
# by 20 degrees. SIGN = -1 writes the inductor currents with the wrong sign (a planted slip).
proc drivefile {name fd a R L Gr Cr aout vcm {sign 1}} {
    set w [expr {2.0 * acos(-1) * $fd}]
    # inductor half current (from dp into the inductor) for V/2 across it: (a/2) / (R + j w L)
    set zm2 [expr {$R * $R + $w * $w * $L * $L}]
    set ilr [expr {0.5 * $a * $R / $zm2}]
    set ili [expr {-0.5 * $a * $w * $L / $zm2}]
    # drive current: (Y_rest + Y_L) a, Y_L = 1 / (2 (R + j w L))
    set yr [expr {$Gr + $R / (2.0 * $zm2)}]
    set yi [expr {$w * $Cr - $w * $L / (2.0 * $zm2)}]
    set ph [expr {-20.0 * acos(-1) / 180.0}]
    set n [expr {35 * 111}]
    set fh [open [makeFile {} $name] w]
    puts $fh "time v(xdut.dp) v(xdut.dn) v(xdut.vt) i(vdm) v(outp) v(outn) iLp iLn"
    for {set k 0} {$k <= $n} {incr k} {
        set t [expr {$k / (111.0 * $fd)}]
        set c [expr {cos($w * $t)}]
        set s [expr {sin($w * $t)}]
        set vd [expr {$a * $c}]
        set id [expr {$a * ($yr * $c - $yi * $s)}]
        set il [expr {$ilr * $c - $ili * $s}]
        set vo [expr {$aout * cos($w * $t + $ph)}]
        puts $fh [format "%.12e %.12e %.12e %.12e %.12e %.12e %.12e %.12e %.12e" $t \
            [expr {1.7 + 0.5 * $vd}] [expr {1.7 - 0.5 * $vd}] 1.7 [expr {-$id}] \
            [expr {$vcm + 0.5 * $vo}] [expr {$vcm - 0.5 * $vo}] \
            [expr {2.8e-3 - $sign * $il}] [expr {2.8e-3 + $sign * $il}]]
    }
    close $fh
    file join [temporaryDirectory] $name
}

# the resonance and conductance of that tank, as the bench defines them
proc expect {R L Gr Cr} {
    set w02 [expr {($L / (2.0 * $Cr) - $R * $R) / ($L * $L)}]
    list [expr {sqrt($w02) / (2.0 * acos(-1))}] [expr {1.0 / ($w02 * 2.1e-9)}] \
        [expr {$Gr + $R / (2.0 * ($R * $R + $w02 * $L * $L))}]
}

test model-drive-known {admittance, resonance, C, G, amplitudes and output level of a known tank} -body {
    set f [drivefile d1.dat 1.77e9 0.9 3.12 2.1e-9 -1.2e-3 1.81e-12 0.85 0.86]
    set m [model::drive_measure $f 1.77e9]
    lassign [expect 3.12 2.1e-9 -1.2e-3 1.81e-12] f0 c g
    removeFile d1.dat
    list [rel [dict get $m f0] $f0 1e-7] [rel [dict get $m c] $c 1e-7] [near [dict get $m g] $g 1e-9] \
        [rel [dict get $m a] 0.9 1e-3] [rel [dict get $m aout] 0.85 1e-3] [near [dict get $m vcm] 0.86 1e-6] \
        [rel [dict get $m r] 3.12 1e-6] [rel [dict get $m l] 2.1e-9 1e-6]
} -result {ok ok ok ok ok ok ok ok}

# the same tank driven 4 % off its resonance gives the same resonance (the inductor is taken out exactly)
test model-drive-offtune {the resonance does not depend on the drive frequency for a fixed tank} -body {
    set f [drivefile d2.dat 1.70e9 0.9 3.12 2.1e-9 -1.2e-3 1.81e-12 0.85 0.86]
    set m [model::drive_measure $f 1.70e9]
    lassign [expect 3.12 2.1e-9 -1.2e-3 1.81e-12] f0 c g
    removeFile d2.dat
    list [rel [dict get $m f0] $f0 1e-7] [near [dict get $m g] $g 1e-9]
} -result {ok ok}

# a factor of 2 in Cr moves f0 by sqrt 2; a positive G stays positive
test model-drive-factor2 {twice the rest's capacitance, positive conductance} -body {
    set f [drivefile d3.dat 1.3e9 0.5 3.12 2.1e-9 2.0e-3 3.62e-12 0.45 0.80]
    set m [model::drive_measure $f 1.3e9]
    lassign [expect 3.12 2.1e-9 2.0e-3 3.62e-12] f0 c g
    removeFile d3.dat
    list [rel [dict get $m f0] $f0 1e-7] [near [dict get $m g] $g 1e-9] [expr {[dict get $m g] > 0}] \
        [rel [dict get $m c] [expr {2.0 * [lindex [expect 3.12 2.1e-9 0 1.81e-12] 1]}] 0.03]
} -result {ok ok 1 ok}

test model-drive-sign {inductor currents of the wrong sign: no resonance, a failure} -body {
    set f [drivefile d4.dat 1.77e9 0.9 3.12 2.1e-9 -1.2e-3 1.81e-12 0.85 0.86 -1]
    set r [catch {model::drive_measure $f 1.77e9} msg]
    removeFile d4.dat
    list $r [string match "*not positive*" $msg]
} -result {1 1}

test model-drive-missing {a missing drive file fails} -body {
    list [catch {model::drive_measure [file join [temporaryDirectory] none.dat] 1.77e9} msg] [string match "*missing*" $msg]
} -result {1 1}

test model-drive-garbled {a drive file with a column short or a word in it fails} -body {
    set f [makeFile "time a b c d e f g h\n0 1 2 3 4 5 6 7\n" d5.dat]
    set r1 [catch {model::drive_measure $f 1.77e9}]
    set f [makeFile "time a b c d e f g h\n0 1 2 3 4 5 6 7 x\n" d5.dat]
    set r2 [catch {model::drive_measure $f 1.77e9}]
    removeFile d5.dat
    list $r1 $r2
} -result {1 1}

# ---- rounds on a stand-in for the drive runs ------------------------------------------------------
# G(a) = g0 + k a (zero at -g0/k), f0 = fr + 0.07 (fd - fr) (the rest's reactance moves a little with
# the drive frequency), C and the output amplitude linear in a; each tap ends its drive where it
# started plus a jump of 50, 10, -2 and 19 mV per volt of drive (vb1, vb2, vb3, vg).
proc standin {g0 k fr} {
    proc model::drive_round {name runs} [string map [list G0 $g0 K $k FR $fr] {
        set res {}
        foreach r $runs {
            lassign $r key b v a fd ic
            set fr [expr {FR * (1.0 - 0.04 * $v)}]
            set e [lmap x $ic j {0.05 0.01 -0.002 0.019} {expr {$x + $j * $a}}]
            dict set res $key [dict create a $a g [expr {G0 + K * $a}] f0 [expr {$fr + 0.07 * ($fd - $fr)}] \
                c [expr {3.7e-12 * (1.0 + 0.02 * $a)}] aout [expr {0.94 * $a}] vcm 0.86 r 3.12 l 2.1e-9 taps $e]
            lappend ::calls $key
            lappend ::ics [list $key $a $ic]
        }
        return $res
    }]
}
set dc {0.27 0.40 0.75 1.225}

test model-solve-converges {every point converges near G's zero and the resonance} -setup {
    rename model::drive_round saved_drive_round
    set ::calls {}
} -body {
    standin -2.0e-3 2.0e-3 1.80e9
    set s [model::solve {{0 0.35} {1 1.45}} {1.86e9 1.90e9} $dc]
    set out {}
    foreach key {p0 p1} v {0.35 1.45} {
        set fr [expr {1.80e9 * (1.0 - 0.04 * $v)}]
        lappend out [rel [dict get $s $key a] 1.0 0.01] [rel [dict get $s $key f0] $fr 2e-4] \
            [rel [dict get $s $key c] [expr {3.7e-12 * 1.02}] 2e-4] [rel [dict get $s $key aout] 0.94 0.01]
    }
    list {*}$out [expr {[llength $::calls] <= 8}]
} -cleanup {
    rename model::drive_round {}
    rename saved_drive_round model::drive_round
} -result {ok ok ok ok ok ok ok ok 1}

test model-solve-taps {first drive from the DC levels, the next lower by the last jump, the last two near DC} -setup {
    rename model::drive_round saved_drive_round
    set ::calls {}
    set ::ics {}
} -body {
    standin -2.0e-3 2.0e-3 1.80e9
    set s [model::solve {{0 0.35}} {1.86e9} $dc]
    lassign [lindex $::ics 0] - a1 ic1
    lassign [lindex $::ics 1] - - ic2
    set want2 [lmap d $dc j {0.05 0.01 -0.002 0.019} {expr {$d - $j * $a1}}]
    list [expr {$ic1 eq $dc}] {*}[lmap x $ic2 w $want2 {rel $x $w 1e-9}] \
        [expr {[dict get $s p0 tapres] < 0.3 * 0.05 * $a1}] [expr {[dict get $s p0 tapres] > 0}]
} -cleanup {
    rename model::drive_round {}
    rename saved_drive_round model::drive_round
} -result {1 ok ok ok ok 1 1}

test model-drive-noic {a drive without four start levels (taps and vg) fails before any run} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [makeDirectory noic]
} -body {
    list [catch {model::drive_round dx {{p0 0 0.9 0.9 1.8e9 {0.27 0.4}}}} msg] [string match "*four start levels*" $msg] \
        [glob -nocomplain -directory $::env(SIGNOFF_DIR) *]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    removeDirectory noic
} -result {1 1 {}}

test model-solve-never {a G that never crosses zero does not converge: a failure} -setup {
    rename model::drive_round saved_drive_round
    set ::calls {}
} -body {
    standin -2.0e-3 1.0e-4 1.80e9
    list [catch {model::solve {{0 0.35}} {1.86e9} $::dc} msg] [string match "*out of 0.05 to 2 V*" $msg]
} -cleanup {
    rename model::drive_round {}
    rename saved_drive_round model::drive_round
} -result {1 1}

test model-solve-flat {a G that does not move with the drive is a failure, not a default} -setup {
    rename model::drive_round saved_drive_round
} -body {
    standin -2.0e-3 0.0 1.80e9
    list [catch {model::solve {{0 0.35}} {1.86e9} $::dc} msg] [string match "*did not change*" $msg]
} -cleanup {
    rename model::drive_round {}
    rename saved_drive_round model::drive_round
} -result {1 1}

# ---- the tails' rise ------------------------------------------------------------------------------
proc enablefile {name tau tend} {
    set fh [open [makeFile {} $name] w]
    puts $fh "time iLp iLn"
    for {set t 0.0} {$t <= $tend + 1e-15} {set t [expr {$t + 1e-9}]} {
        set i [expr {$t < 10.05e-9 ? 0.0 : 2.8e-3 * (1.0 - exp(-($t - 10.05e-9) / $tau))}]
        puts $fh [format "%.9e %.9e %.9e" $t $i $i]
    }
    close $fh
    file join [temporaryDirectory] $name
}

test model-enable-known {td is tau ln 10 for an exponential rise; twice tau gives twice td} -body {
    set f [enablefile e1.dat 100e-9 2.5e-6]
    set a [model::enable_measure $f 10.05e-9]
    set f [enablefile e1.dat 200e-9 2.5e-6]
    set b [model::enable_measure $f 10.05e-9]
    removeFile e1.dat
    list [rel [dict get $a td] [expr {100e-9 * log(10)}] 0.01] [rel [dict get $b td] [expr {200e-9 * log(10)}] 0.01] \
        [rel [dict get $a itail] 2.8e-3 1e-4]
} -result {ok ok ok}

test model-enable-unsettled {a tail current still rising at the end is a failure} -body {
    set f [enablefile e2.dat 1e-6 2.5e-6]
    set r [catch {model::enable_measure $f 10.05e-9} msg]
    removeFile e2.dat
    list $r [string match "*still moves*" $msg]
} -result {1 1}

test model-enable-missing {a missing enable file fails} -body {
    catch {model::enable_measure [file join [temporaryDirectory] none.dat] 10.05e-9}
} -result 1

# ---- the comparison -------------------------------------------------------------------------------
proc pts {f0 fstep a0} {
    set out {}
    foreach b {0 1} {
        for {set k 0} {$k <= 10} {incr k} {
            lappend out [list $b [expr {0.4 + 0.1 * $k}] [expr {$f0 + $b * 80e6 - $k * $fstep}] $a0]
        }
    }
    return $out
}

test model-compare-known {the worst frequency and amplitude errors, either sign, in both orders} -body {
    set tr [pts 1.8e9 10e6 0.9]
    set m $tr
    lset m 3 2 [expr {[lindex $tr 3 2] * 1.004}]
    lset m 15 2 [expr {[lindex $tr 15 2] * (1 - 0.007)}]
    lset m 20 3 [expr {0.9 * 1.05}]
    lassign [model::compare $m $tr] f1 a1
    set m $tr
    lset m 3 2 [expr {[lindex $tr 3 2] * (1 - 0.007)}]
    lset m 15 2 [expr {[lindex $tr 15 2] * 1.004}]
    lassign [model::compare $m $tr] f2 a2
    list [near $f1 0.7 1e-9] [near $a1 5.0 1e-9] [near $f2 0.7 1e-9] [near $a2 0.0 1e-12]
} -result {ok ok ok ok}

test model-compare-mismatch {points that are not the same 22, or garbled, fail} -body {
    set tr [pts 1.8e9 10e6 0.9]
    set r1 [catch {model::compare [lrange $tr 0 20] $tr}]
    set m $tr
    lset m 5 1 0.95
    set r2 [catch {model::compare $m $tr}]
    set m $tr
    lset m 5 2 abc
    set r3 [catch {model::compare $m $tr}]
    set m $tr
    lset m 12 0 0
    set r4 [catch {model::compare $m $tr}]
    list $r1 $r2 $r3 $r4
} -result {1 1 1 1}

# ---- the parameter file, through the model ---------------------------------------------------------
set law {c0 2.9e-12 cb 0.3e-12 dc1 0.15e-12 v1 0.55 w1 0.2 dc2 0.15e-12 v2 1.0 w2 0.25 dc3 0.12e-12 v3 1.4 w3 0.2}

test model-par-icarus {the bench's parameter file is the model's: Icarus gives fit::freq at all 22 points} -body {
    set p [dict create l_h 2.1e-9 vcm_v 0.86 td_s 0.8e-6 tau_s 2.5e-9 \
        a0_b0_v 0.94 a1_b0_v -0.09 a2_b0_v 0.0 a0_b1_v 1.02 a1_b1_v -0.09 a2_b1_v 0.0]
    foreach k {c0 cb dc1 dc2 dc3} { dict set p ${k}_f [dict get $law $k] }
    foreach k {v1 v2 v3 w1 w2 w3} { dict set p ${k}_v [dict get $law $k] }
    set pf [file join [temporaryDirectory] m.par]
    model::write_par $pf $p tt
    set work [file join [temporaryDirectory] icarus]
    set r [modelsim::run $pf $work]
    file delete -force $work $pf
    set worst 0.0
    foreach q [dict get $r points] {
        lassign $q b v f a
        set worst [expr {max($worst, abs($f / [fit::freq $law $b $v] - 1.0))}]
    }
    list [llength [dict get $r points]] [expr {$worst < 1e-6}]
} -result {22 1}

test model-par-missing {a parameter missing from the dict is not written} -body {
    set pf [file join [temporaryDirectory] m.par]
    set r [catch {model::write_par $pf {l_h 2.1e-9} tt} msg]
    file delete $pf
    list $r [string match "*missing*" $msg]
} -result {1 1}

# ---- decks ------------------------------------------------------------------------------------------
test model-deck-noctl {a deck whose .control the bench must replace, without one, fails} -setup {
    set ::env(SIGNOFF_DIR) [temporaryDirectory]
    set ::env(SIGNOFF_HEADER) h.spice
    set ::env(SIGNOFF_NETLIST) n.spice
} -body {
    set d [makeFile "* title\nr1 a 0 1\n.end\n" nc.spice]
    set r [catch {model::deck x "t" $d {.control .endc} 1} msg]
    removeFile nc.spice
    list $r [string match "*one .control*" $msg]
} -cleanup {
    file delete [file join [temporaryDirectory] x.sp]
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
} -result {1 1}

test model-deck-root {$ROOT is set, the title and the sign-off's files come first, the old .control goes} -setup {
    set ::env(SIGNOFF_DIR) [temporaryDirectory]
    set ::env(SIGNOFF_HEADER) /h.spice
    set ::env(SIGNOFF_NETLIST) /n.spice
} -body {
    set d [makeFile "* title\n.include \$ROOT/x.spice\n.control\ntran 1n 1u\n.endc\n.end\n" rc.spice]
    model::deck y "my title" $d {.control "op" .endc} 1
    set fh [open [file join [temporaryDirectory] y.sp]]
    set txt [read $fh]
    close $fh
    removeFile rc.spice
    list [lindex [split $txt \n] 0] [lindex [split $txt \n] 1] [lindex [split $txt \n] 2] \
        [string match "*.include $model::root/x.spice*" $txt] [string match "*tran*" $txt] [string match "*\nop\n*" $txt]
} -cleanup {
    file delete [file join [temporaryDirectory] y.sp]
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
} -result {{* my title (written by meas/model.tcl)} {.include /h.spice} {.include /n.spice} 1 0 1}

test model-staircase-lines {a tune deck without the lines the bench extends fails before any run} -setup {
    set ::env(SIGNOFF_DIR) [temporaryDirectory]
    set ::env(SIGNOFF_HEADER) /h.spice
    set ::env(SIGNOFF_NETLIST) /n.spice
    set saved $model::root
    set model::root [file join [temporaryDirectory] proj]
    file mkdir [file join $model::root benches]
    set fh [open [file join $model::root benches tune.spice] w]
    puts $fh "* tune\n.save v(gp)\n.control\nwrdata tune_b0.dat v(gp) v(gn)\n.endc\n.end"
    close $fh
} -body {
    list [catch {model::staircase} msg] [string match "*expected one*found 1*" $msg]
} -cleanup {
    file delete -force $model::root
    set model::root $saved
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
} -result {1 1}

# ---- ngspice runs ----------------------------------------------------------------------------------
test model-spice-fails {a deck that ngspice refuses fails the run, in the foreground and the background} -setup {
    set ::env(SIGNOFF_DIR) [temporaryDirectory]
} -body {
    set fh [open [file join [temporaryDirectory] bad.sp] w]
    puts $fh "* a deck with a missing include\n.include [file join [temporaryDirectory] none.spice]\n.end"
    close $fh
    set r1 [catch {model::spice bad} m1]
    set chan [model::spice_start bad]
    set r2 [catch {model::spice_finish bad $chan} m2]
    list $r1 $r2 [string match "*bad.sp*" $m1] [llength $model::bg]
} -cleanup {
    file delete [file join [temporaryDirectory] bad.sp] [file join [temporaryDirectory] bad.log]
    unset ::env(SIGNOFF_DIR)
} -result {1 1 1 0}

test model-spice-ok {a deck that runs gives its log} -setup {
    set ::env(SIGNOFF_DIR) [temporaryDirectory]
} -body {
    set fh [open [file join [temporaryDirectory] ok.sp] w]
    puts $fh "* a divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end"
    close $fh
    set log [model::spice ok]
    regexp {v\(b\) = ([0-9.e+-]+)} $log -> vb
    list [near $vb 0.5 1e-9] [llength $model::bg]
} -cleanup {
    file delete [file join [temporaryDirectory] ok.sp] [file join [temporaryDirectory] ok.log]
    unset ::env(SIGNOFF_DIR)
} -result {ok 0}

cleanupTests
