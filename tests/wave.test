# wave.test -- the readers and the waveform measures of meas/wave.tcl.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas wave.tcl]
source [file join $here cases make_cases.tcl]
set bad [file join $here cases bad]

proc fails {script pattern} {
    set rc [catch {uplevel 1 $script} msg opts]
    if {!$rc} { return "no failure: $msg" }
    if {[lindex [dict get $opts -errorcode] 0] ne "MEAS"} { return "not a measurement error: $msg" }
    if {![string match $pattern $msg]} { return "message '$msg' does not match '$pattern'" }
    return ok
}

# --- readers ---------------------------------------------------------------------------------
test wave-dat-good {three columns read by position} -body {
    lassign [wave::read_dat $bad/good.dat 3] t a b
    list $t $a $b
} -result {{0.0 1e-10 2e-10} {0.1 0.11 0.12} {0.2 0.21 0.22}}

test wave-dat-dup {a repeated time is dropped, the first row kept} -body {
    lassign [wave::read_dat $bad/dup.dat 3] t a
    list $t $a
} -result {{0.0 1e-10 2e-10} {0.1 0.11 0.12}}

test wave-dat-missing {missing file names the file} -body {
    fails {wave::read_dat $bad/nosuch.dat 3} "*bad/nosuch.dat: missing file"
} -result ok
test wave-dat-empty {empty file} -body { fails {wave::read_dat $bad/empty.dat 3} "*bad/empty.dat: empty file" } -result ok
test wave-dat-header {header only} -body {
    fails {wave::read_dat $bad/header.dat 3} "*bad/header.dat: fewer than two data lines"
} -result ok
test wave-dat-trunc-mid {last line cut mid-number (still a number)} -body {
    fails {wave::read_dat $bad/trunc_mid.dat 3} "*bad/trunc_mid.dat: truncated*"
} -result ok
test wave-dat-trunc-exp {last line cut inside an exponent} -body {
    fails {wave::read_dat $bad/trunc_exp.dat 3} "*bad/trunc_exp.dat: truncated*"
} -result ok
test wave-dat-trunc-cols {last line with fewer columns} -body {
    fails {wave::read_dat $bad/trunc_cols.dat 3} "*bad/trunc_cols.dat: line 5: 2 fields, expected 3*"
} -result ok
test wave-dat-garbled {non-numeric token} -body {
    fails {wave::read_dat $bad/garbled.dat 3} "*bad/garbled.dat: line 3: non-numeric field 'abc'"
} -result ok
test wave-dat-nan {nan is not a number here} -body {
    fails {wave::read_dat $bad/nan.dat 3} "*bad/nan.dat: line 3: non-numeric field 'nan'"
} -result ok
test wave-dat-ragged {a line with an extra column} -body {
    fails {wave::read_dat $bad/ragged.dat 3} "*bad/ragged.dat: line 3: 4 fields, expected 3*"
} -result ok
test wave-dat-split {two fields that read as three numbers (0.11.21)} -body {
    fails {wave::read_dat $bad/split.dat 3} "*bad/split.dat: line 3: 2 fields, expected 3*"
} -result ok
test wave-dat-back {time going back} -body {
    fails {wave::read_dat $bad/back.dat 3} "*bad/back.dat: line 4: time goes back*"
} -result ok
test wave-dat-cols {a missing column is caught at the header} -body {
    fails {wave::read_dat $bad/twocol.dat 3} "*bad/twocol.dat: header has 2 column names, expected 3"
} -result ok

test wave-par-good {par file, blank lines ignored} -body {
    wave::read_par $bad/good.par {t_en t_band}
} -result {t_en 3.5e-9 t_band 2e-8}
test wave-par-missing-key {required key missing} -body {
    fails {wave::read_par $bad/good.par {t_en t_band t_stop}} "*bad/good.par: required key 't_stop' missing"
} -result ok
test wave-par-nonl {par cut mid-number} -body {
    fails {wave::read_par $bad/nonl.par {t_en t_band}} "*bad/nonl.par: truncated*"
} -result ok
test wave-par-garbled {non-numeric value} -body {
    fails {wave::read_par $bad/garbled.par {t_en t_band}} "*bad/garbled.par: line 2: value of t_band is not a number: '2e-8x'"
} -result ok
test wave-par-dup {key given twice} -body {
    fails {wave::read_par $bad/dupkey.par {t_en t_band}} "*bad/dupkey.par: line 2: t_en given twice"
} -result ok
test wave-par-extra {three fields on a line} -body {
    fails {wave::read_par $bad/extra.par {t_en t_band}} "*bad/extra.par: line 1: expected 'name value'*"
} -result ok
test wave-par-file-missing {missing par file} -body {
    fails {wave::read_par $bad/nosuch.par {t_en}} "*bad/nosuch.par: missing file"
} -result ok

# --- crossings, frequency, amplitude ---------------------------------------------------------
test wave-cross-edges {rising and falling crossings are told apart} -body {
    set t {0 1 2 3 4}
    set y {-1 1 -1 1 -1}
    list [wave::crossings $t $y 0 rise] [wave::crossings $t $y 0 fall] [wave::crossings $t $y 0.5 rise]
} -result {{0.5 2.5} {1.5 3.5} {0.75 2.75}}

test wave-sine-freq {1.83 GHz sine about 0.6 V, uneven samples: f within 1e-4} -body {
    lassign [wave::read_dat $here/cases/sine/sine.dat 2] t y
    set m [wave::mean $t $y [lindex $t 0] [lindex $t end]]
    set f [wave::freq $t $y [lindex $t 0] [lindex $t end] 20 $m]
    expr {abs($f / 1.83e9 - 1) < 1e-4 ? "ok" : $f}
} -result ok

test wave-sine-amp {0.37 V peak within 1%} -body {
    lassign [wave::read_dat $here/cases/sine/sine.dat 2] t y
    set a [wave::amp $t $y [lindex $t 0] [lindex $t end] 20 0.6]
    expr {abs($a / 0.37 - 1) < 0.01 ? "ok" : $a}
} -result ok

test wave-sine-few {24 periods hold no 30 full ones: a failure, not a number} -body {
    lassign [wave::read_dat $here/cases/sine/sine.dat 2] t y
    list [catch {wave::freq $t $y [lindex $t 0] [lindex $t end] 30 0.6} msg opts] [dict get $opts -errorcode]
} -result {1 {MEAS FEW}}

test wave-sine-level0 {about 0 V the sine (0.23 to 0.97 V) has no crossings: failure} -body {
    lassign [wave::read_dat $here/cases/sine/sine.dat 2] t y
    fails {wave::freq $t $y [lindex $t 0] [lindex $t end]} "*too few cycles: 0 rising crossings*"
} -result ok

test wave-extremes-parabola {coarse samples: the peak is refined (8 samples a period: within 0.5%, the samples alone 1.8% low)} -body {
    set t {}
    for {set i 0} {$i <= 40} {incr i} { lappend t [expr {$i / 8.0 + 0.03}] }
    set y [lmap x $t {expr {sin(2 * acos(-1) * $x)}}]
    lassign [wave::extremes $t $y 0.5 4.5] lo hi
    expr {abs($hi - 1) < 5e-3 && abs($lo + 1) < 5e-3 ? "ok" : "$lo $hi"}
} -result ok

# --- phase ------------------------------------------------------------------------------------
proc pair {lag {n 24} {spc 40}} {
    set f 1.8e9
    set w [expr {2 * acos(-1) * $f}]
    set p [expr {$lag * acos(-1) / 180}]
    set t [cases::times 0.0 [expr {$n / $f}] [expr {1.0 / ($f * $spc)}] 0.25]
    list $t [lmap x $t {expr {0.9 + 0.3 * sin($w * $x)}}] [lmap x $t {expr {1.3 + 0.2 * sin($w * $x - $p)}}]
}

test wave-phase-172 {b lags a by 172 degrees (different means): error 8.0 within 0.1} -body {
    lassign [pair 172] t a b
    set ph [wave::phase $t $a $b [lindex $t 0] [lindex $t end]]
    set e [wave::antiphase_err $ph]
    expr {abs($ph - 172) < 0.1 && abs($e - 8) < 0.1 ? "ok" : "$ph $e"}
} -result ok

test wave-phase-swapped {the pair swapped: raw phase 188, error still 8} -body {
    lassign [pair 172] t a b
    set ph [wave::phase $t $b $a [lindex $t 0] [lindex $t end]]
    set e [wave::antiphase_err $ph]
    expr {abs($ph - 188) < 0.1 && abs($e - 8) < 0.1 ? "ok" : "$ph $e"}
} -result ok

test wave-phase-wrap {a phase next to 0/360 averages across the wrap (359.5)} -body {
    lassign [pair 359.5] t a b
    set ph [wave::phase $t $a $b [lindex $t 0] [lindex $t end]]
    expr {abs($ph - 359.5) < 0.1 ? "ok" : $ph}
} -result ok

# --- averages, interpolation, reach ---------------------------------------------------------
test wave-mean-ramp {trapezoidal mean of a ramp over a window between samples} -body {
    set t {0 1 2 3 4}
    set y {0 1 2 3 4}
    list [wave::mean $t $y 0.25 3.5] [wave::integral $t $y 1 2]
} -result {1.875 1.5}

test wave-at-outside {interpolation outside the data fails} -body {
    fails {wave::at {0 1} {0 1} 1.5} "interpolation: time 1.5 s outside the data*"
} -result ok

test wave-resample {resampling onto other times} -body {
    wave::resample {0 1 2} {0 10 0} {0 0.5 1 1.25 2}
} -result {0.0 5.0 10.0 7.5 0.0}

test wave-reach {first |y| >= level, interpolated, either sign} -body {
    list [wave::first_reach {0 1 2 3} {0 -0.5 -1.5 2} 0 3 1] [wave::first_reach {0 1 2 3} {0 0.2 0.4 2} 0 3 1]
} -result {1.5 2.375}

test wave-cover {data ending before a window end fail} -body {
    fails {wave::cover {0 1 2} 0 3 x.dat} "x.dat: data end at 2 s, before the window end 3 s"
} -result ok

cleanupTests
