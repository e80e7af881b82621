# tune.test -- meas/tune.tcl end to end: range, overlap and Kvco figures, and its failures.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here cases make_cases.tcl]
source [file join $here .. meas tune.tcl]

proc near {x want tol} { expr {$x ne "" && abs($x - $want) <= $tol ? "ok" : "got '$x', want $want +- $tol"} }
proc fig {r name} { expr {[dict exists $r fig $name] ? [dict get $r fig $name] : ""} }

# tune_ok: b0 1.800 -> 1.709 GHz (K -40 ... -160 MHz/V), b1 1.880 -> 1.792 GHz (K -60 ... -120 MHz/V)
test tune-e2e-ok {every figure of a known pair of bands} -body {
    set r [cases::post tune.tcl tune_ok]
    list [dict get $r rc] [near [fig $r f_min_ghz] 1.709 1e-6] [near [fig $r f_max_ghz] 1.880 1e-6] \
        [near [fig $r b0_range_mhz] 91 1e-3] [near [fig $r b1_range_mhz] 88 1e-3] [near [fig $r overlap_mhz] 8 1e-3] \
        [near [fig $r b0_kvco_ratio] 4 1e-4] [near [fig $r b1_kvco_ratio] 2 1e-4]
} -result {0 ok ok ok ok ok ok ok}

test tune-e2e-order {figures in the documented order} -body {
    dict keys [dict get [cases::post tune.tcl tune_ok] fig]
} -result {f_min_ghz f_max_ghz b0_range_mhz b1_range_mhz overlap_mhz b0_kvco_ratio b1_kvco_ratio}

test tune-e2e-log {each band's f and K lists go to stderr} -body {
    set e [dict get [cases::post tune.tcl tune_ok] err]
    list [string match "*b0 f/GHz:*1.80000 1.79600*1.70900*" $e] [string match "*b1 K/(MHz/V): -60.00 -70.00*" $e]
} -result {1 1}

test tune-e2e-flat {a flat step in band 1: its ratio is not printed, the rest is, exit 1} -body {
    set r [cases::post tune.tcl tune_flat]
    list [dict get $r rc] [fig $r b1_kvco_ratio] [near [fig $r b0_kvco_ratio] 4 1e-4] [near [fig $r b1_range_mhz] 79 1e-3] \
        [near [fig $r overlap_mhz] -1 1e-3] [string match "*tune_flat/tune_b1.dat: band 1: Kvco: zero step 0.7 -> 0.8 V*" [dict get $r err]]
} -result {1 {} ok ok ok 1}

test tune-e2e-span {a plan not spanning 0.4 to 1.4 V fails before any figure} -body {
    set r [cases::post tune.tcl tune_span]
    list [dict get $r rc] [dict get $r out] [string match "*tune_span/tune.par: vtune plan spans 0.5 to 1.5 V*" [dict get $r err]]
} -result {1 {} 1}

test tune-e2e-missing {missing files: failure naming them} -body {
    set r [cases::post tune.tcl bad]
    list [dict get $r rc] [dict get $r out] [string match "*bad/tune.par: missing file*" [dict get $r err]]
} -result {1 {} 1}

test tune-band-short {a step too short for 20 periods has no frequency, and says why} -body {
    # steps of 5 ns hold fewer than 21 rising crossings below 4.2 GHz
    lassign [cases::tune_wave 20e-9 15e-9 [cases::flist 1.8e9 {-40 -60 -80 -100 -120 -160 -140 -50 -70 -90}]] t p n
    set vd [lmap a $p b $n {expr {$a - $b}}]
    lassign [tune::band $t $vd {t0 20e-9 tstep 5e-9 nsteps 11 v0 0.4 dv 0.1} x.dat] f err
    list [llength $f] [lindex $f 0] [string match "x.dat: step 0 (vtune 0.4 V): *too few cycles*" [lindex $err 0]]
} -result {11 {} 1}

test tune-band-end {data ending early: the last steps fail, not measured on what is left} -body {
    lassign [cases::tune_wave 20e-9 15e-9 [cases::flist 1.8e9 {-40 -60 -80 -100 -120 -160 -140 -50 -70 -90}]] t p n
    set vd [lmap a $p b $n {expr {$a - $b}}]
    set k [wave::idx $t 150e-9]
    lassign [tune::band [lrange $t 0 $k] [lrange $vd 0 $k] {t0 20e-9 tstep 15e-9 nsteps 11 v0 0.4 dv 0.1} x.dat] f err
    list [lindex $f 8] [expr {[lindex $f 7] ne ""}] [string match "*step 8 *data end at*" $err] [llength $err]
} -result {{} 1 1 3}

cleanupTests
