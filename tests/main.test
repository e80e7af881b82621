# main.test -- meas/main.tcl: band rules and t90, end to end on case folders and on its procs.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here cases make_cases.tcl]
source [file join $here .. meas main.tcl]

proc near {x want tol} { expr {$x ne "" && abs($x - $want) <= $tol ? "ok" : "got '$x', want $want +- $tol"} }
proc fig {r name} { expr {[dict exists $r fig $name] ? [dict get $r fig $name] : ""} }
# run main::measure on a synthetic run: band 0 from 1 ns, band 1 from 41 ns, end 75 ns, steadiness
# judged 15 ns before each band's end
proc judge {segs {t_en 1e-9} {t_band 41e-9} {t_stop 75e-9} {spc 12} {t_steady 15e-9}} {
    set cases::seed 4242
    lassign [cases::main_wave $t_en $t_band $t_stop $segs $spc] t vgp vgn
    main::measure $t $vgp $vgn [dict create t_en $t_en t_band $t_band t_stop $t_stop t_steady $t_steady]
}
proc okcount {r} { dict get [dict get $r figures] bands_ok }
# both bands at full amplitude from their start
proc flat {f0 a0 f1 a1} { list [list 1e-9 $f0 $a0 $a0 0] [list 41e-9 $f1 $a1 $a1 0] }
# segments from TS to TE at full amplitude 0.5 V: frequency F moving by DPCT per cent every 15 ns
# (a staircase of 1 ns steps)
proc ramp {ts te f dpct} {
    set s {}
    for {set x $ts} {$x < $te - 1e-12} {set x [expr {$x + 1e-9}]} {
        lappend s [list $x [expr {$f * (1 + $dpct / 100.0 * ($x - $ts) / 15e-9)}] 0.5 0.5 0]
    }
    return $s
}

test main-e2e-ok {both bands steady, 0.5 V, 1.8 and 1.9 GHz; t90 = 1 ns ln 900 = 6.80 ns within a period} -body {
    set r [cases::post main.tcl main_ok]
    list [dict get $r rc] [fig $r bands_ok] [near [fig $r f_b0_ghz] 1.8 1e-3] [near [fig $r f_b1_ghz] 1.9 1e-3] \
        [near [fig $r amp_b0_mv] 500 5] [near [fig $r amp_b1_mv] 500 5] [near [fig $r t90_us] 6.802e-3 0.55e-3]
} -result {0 2 ok ok ok ok ok}

test main-e2e-b1low {band 1 60 MHz below band 0: only band 0 counts} -body {
    set r [cases::post main.tcl main_b1low]
    list [dict get $r rc] [fig $r bands_ok] [near [fig $r f_b1_ghz] 1.74 1e-3] [string match "*60.* MHz above band 0*not ok*" [dict get $r err]]
} -result {0 1 ok 1}

test main-e2e-grow {band 1 still growing 3%/ns: not steady, only band 0 counts} -body {
    set r [cases::post main.tcl main_grow]
    list [dict get $r rc] [fig $r bands_ok] [string match "*band 1:*not steady*" [dict get $r err]]
} -result {0 1 1}

test main-e2e-dead {band 0 dead: bands_ok 0, no f_b0 nor t90, exit 1} -body {
    set r [cases::post main.tcl main_dead]
    list [dict get $r rc] [fig $r bands_ok] [fig $r f_b0_ghz] [fig $r t90_us] [near [fig $r f_b1_ghz] 1.9 1e-3] \
        [string match "*main_dead/main.dat: band 0 never oscillates*" [dict get $r err]]
} -result {1 0 {} {} ok 1}

test main-e2e-trunc {main.dat cut mid-number: no figures, the file named} -body {
    set r [cases::post main.tcl main_trunc]
    list [dict get $r rc] [dict get $r out] [string match "*main_trunc/main.dat: truncated*" [dict get $r err]]
} -result {1 {} 1}

test main-e2e-missing {no main.dat: failure naming it} -body {
    set r [cases::post main.tcl bad]
    list [dict get $r rc] [dict get $r out] [string match "*bad/main.dat: missing file*" [dict get $r err]]
} -result {1 {} 1}

test main-e2e-cwd {SIGNOFF_DIR unset: the current folder} -body {
    set r [cases::post main.tcl "" [file join $here cases main_b1low]]
    list [dict get $r rc] [fig $r bands_ok]
} -result {0 1}

test main-t90 {t90 of a sine growing from 50 uV with tau = 100 ns to 0.5 V: 100 ns ln 9000 within 1%} -body {
    set r [judge [list {1e-9 1.8e9 0.5 0.5e-4 100e-9} {951e-9 1.9e9 0.5 0.5 0}] 1e-9 951e-9 1001e-9]
    list [okcount $r] [near [dict get [dict get $r figures] t90_us] [expr {100e-3 * log(9000)}] [expr {1e-2 * 100e-3 * log(9000)}]]
} -result {2 ok}

test main-b1-30mhz {band 1 only 30 MHz above band 0 does not count} -body {
    okcount [judge [flat 1.80e9 0.5 1.83e9 0.5]]
} -result 1
test main-b1-50mhz {band 1 50 MHz above band 0 counts} -body {
    okcount [judge [flat 1.80e9 0.5 1.85e9 0.5]]
} -result 2
test main-f-low {band 0 at 1.55 GHz is out of range; band 1 at 1.70 GHz counts} -body {
    okcount [judge [flat 1.55e9 0.5 1.70e9 0.5]]
} -result 1
test main-f-high {band 1 at 2.05 GHz is out of range} -body {
    okcount [judge [flat 1.90e9 0.5 2.05e9 0.5]]
} -result 1
test main-amp-low {band 0 at 0.39 V peak is too small} -body {
    okcount [judge [flat 1.80e9 0.39 1.90e9 0.5]]
} -result 1
test main-amp-ok {band 0 at 0.41 V peak is enough} -body {
    okcount [judge [flat 1.80e9 0.41 1.90e9 0.5]]
} -result 2
test main-f-step {band 1 stepping up by 0.5% 7 ns before its end is not steady} -body {
    okcount [judge [list {1e-9 1.8e9 0.5 0.5 0} {41e-9 1.9e9 0.5 0.5 0} {68e-9 1.9095e9 0.5 0.5 0}]]
} -result 1

test main-e2e-drift {band 1 climbing 0.04% every 5 ns: 0.12% over the 15 ns span, not steady (10 + 10 periods side by side differ by 0.04%)} -body {
    set r [cases::post main.tcl main_drift]
    list [dict get $r rc] [fig $r bands_ok] [string match "*band 1:*(+0.1*%)*not steady*" [dict get $r err]] \
        [string match "*band 0:*steady -> ok*" [dict get $r err]]
} -result {0 1 1 1}

test main-e2e-nosteady {main.par without t_steady: refused, no figures} -body {
    set r [cases::post main.tcl main_nosteady]
    list [dict get $r rc] [dict get $r out] [string match "*main.par: required key 't_steady' missing*" [dict get $r err]]
} -result {1 {} 1}

# drift over the span: 0.1 % (twice the 0.05 % allowed) fails rising or falling, in either band;
# 0.025 % (half) passes rising or falling
test main-drift-b1-up {band 1 rising 0.1% per 15 ns is not steady} -body {
    okcount [judge [concat [list {1e-9 1.8e9 0.5 0.5 0}] [ramp 41e-9 75e-9 1.9e9 0.1]]]
} -result 1
test main-drift-b1-down {band 1 falling 0.1% per 15 ns is not steady} -body {
    okcount [judge [concat [list {1e-9 1.8e9 0.5 0.5 0}] [ramp 41e-9 75e-9 1.9e9 -0.1]]]
} -result 1
test main-drift-b0-up {band 0 rising 0.1% per 15 ns is not steady, band 1 steady counts} -body {
    set r [judge [concat [ramp 1e-9 41e-9 1.8e9 0.1] [list {41e-9 1.9e9 0.5 0.5 0}]]]
    list [okcount $r] [string match "*band 0:*not steady*" [dict get $r log]] [string match "*band 1:*steady -> ok*" [dict get $r log]]
} -result {1 1 1}
test main-drift-b0-down {band 0 falling 0.1% per 15 ns is not steady} -body {
    okcount [judge [concat [ramp 1e-9 41e-9 1.8e9 -0.1] [list {41e-9 1.9e9 0.5 0.5 0}]]]
} -result 1
test main-drift-slow {both bands moving 0.025% per 15 ns, one up and one down: both steady} -body {
    list [okcount [judge [concat [ramp 1e-9 41e-9 1.8e9 0.025] [ramp 41e-9 75e-9 1.9e9 -0.025]]]] \
        [okcount [judge [concat [ramp 1e-9 41e-9 1.8e9 -0.025] [ramp 41e-9 75e-9 1.9e9 0.025]]]]
} -result {2 2}
test main-band-nospan {without a span (the model's start-up check) the 10 + 10 period rule: a 0.5% step 3 ns before the end is not steady, a ramp of 0.1% per 15 ns is} -body {
    set cases::seed 4242
    set r {}
    foreach segs [list [list {1e-9 1.8e9 0.5 0.5 0} {72e-9 1.809e9 0.5 0.5 0}] [ramp 1e-9 75e-9 1.8e9 0.1]] {
        lassign [cases::main_wave 1e-9 41e-9 75e-9 $segs 12] t vgp vgn
        set vd [lmap p $vgp n $vgn {expr {$p - $n}}]
        lappend r [dict get [main::band $t $vd 1e-9 75e-9] steady]
    }
    set r
} -result {0 1}
test main-steady-late {band 1 with fewer than 20 periods before its end less t_steady is not steady} -body {
    okcount [judge [flat 1.80e9 0.5 1.90e9 0.5] 1e-9 41e-9 75e-9 12 25e-9]
} -result 1
test main-steady-span {t_steady at or beyond band 1's window is refused} -body {
    dict get [judge [flat 1.80e9 0.5 1.90e9 0.5] 1e-9 41e-9 75e-9 12 34e-9] errors
} -result {{main.par: need 0 < t_steady < t_stop - t_band}}

cleanupTests
