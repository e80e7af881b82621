# main.test -- meas/main.tcl: band rules and t90, end to end on case folders and on its procs.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here cases make_cases.tcl]
source [file join $here .. meas main.tcl]

proc near {x want tol} { expr {$x ne "" && abs($x - $want) <= $tol ? "ok" : "got '$x', want $want +- $tol"} }
proc fig {r name} { expr {[dict exists $r fig $name] ? [dict get $r fig $name] : ""} }
# run main::measure on a synthetic run: band 0 from 1 ns, band 1 from 21 ns, end 34 ns
proc judge {segs {t_en 1e-9} {t_band 21e-9} {t_stop 34e-9} {spc 12}} {
    set cases::seed 4242
    lassign [cases::main_wave $t_en $t_band $t_stop $segs $spc] t vgp vgn
    main::measure $t $vgp $vgn [dict create t_en $t_en t_band $t_band t_stop $t_stop]
}
proc okcount {r} { dict get [dict get $r figures] bands_ok }
# both bands at full amplitude from their start
proc flat {f0 a0 f1 a1} { list [list 1e-9 $f0 $a0 $a0 0] [list 21e-9 $f1 $a1 $a1 0] }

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
    set r [judge [list {1e-9 1.8e9 0.5 0.5e-4 100e-9} {951e-9 1.9e9 0.5 0.5 0}] 1e-9 951e-9 965e-9]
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
test main-f-drift {band 1 moving by 0.5% between its two 10-period blocks is not steady} -body {
    okcount [judge [list {1e-9 1.8e9 0.5 0.5 0} {21e-9 1.9e9 0.5 0.5 0} {28.5e-9 1.9095e9 0.5 0.5 0}]]
} -result 1

cleanupTests
