# settle.test -- meas/settle.tcl: the settling figures of make settle, on synthetic runs made here.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here cases make_cases.tcl]
source [file join $here .. meas settle.tcl]

proc near {x want tol} { expr {$x ne "" && abs($x - $want) <= $tol ? "ok" : "got '$x', want $want +- $tol"} }

# A run of en at 10 ns, band change at 1.5 us, stop at 6 us, 16 samples a period (1.7 GHz): band 0 at
# 1.60 GHz; band 1 from the segments in B1 ({t f}: frequency f from t on); fst high from 20 ns to
# TF; the taps constant but vb3, which moves by DVB3 in a straight line over the microsecond after TF.
proc run {b1 tf dvb3 {b0 {{10e-9 1.60e9}}}} {
    set cases::seed 777
    set segs {}
    foreach s $b0 { lassign $s ts f; lappend segs [list $ts $f 0.5 0.5 0] }
    foreach s $b1 { lassign $s ts f; lappend segs [list $ts $f 0.5 0.5 0] }
    set t [cases::times 0.0 6e-6 [expr {1.0 / (1.7e9 * 16)}] 0.05]
    set vd [cases::tone $t $segs]
    set fst [lmap x $t {expr {$x >= 20e-9 && $x < $tf ? 1.8 : 0.0}}]
    set vb3 [lmap x $t {expr {0.75 + $dvb3 * min(1.0, max(0.0, ($x - $tf) / 1e-6))}}]
    set one [lmap x $t {expr {0.4}}]
    settle::measure $t $vd $one $one $vb3 $fst [dict create t_en 10e-9 t_band 1.50005e-6 t_stop 6e-6]
}
proc fig {r k} { dict get [dict get $r figures] $k }

# band 1 at 1.70 GHz, up 2 MHz at the one-shot's end (3.0 us), vb3 up 10 mV after it
test settle-step-up {a 2 MHz step at the one-shot's end: step, end time, time to 1 MHz, no drift} -body {
    set r [run {{1.50005e-6 1.700e9} {3.0e-6 1.702e9}} 3.0e-6 0.010]
    list [near [fig $r fst_step_mhz] 2.0 0.05] [near [fig $r fst_end_us] 2.99 0.001] \
        [near [fig $r t_1mhz_us] 2.99 0.015] [near [fig $r f_final_ghz] 1.702 5e-5] \
        [near [fig $r b1_drift_mhz] 0.0 0.05] [near [fig $r tail_mhz_us] 0.0 0.05] [near [fig $r dvb3_mv] 10.0 0.01]
} -result {ok ok ok ok ok ok ok}

# the same step downwards, and the one-shot ending at 4.0 us, vb3 down 20 mV (within 6 us)
test settle-step-down {a 2 MHz step down at 4.0 us} -body {
    set r [run {{1.50005e-6 1.702e9} {4.0e-6 1.700e9}} 4.0e-6 -0.020]
    list [near [fig $r fst_step_mhz] -2.0 0.05] [near [fig $r fst_end_us] 3.99 0.001] \
        [near [fig $r t_1mhz_us] 3.99 0.015] [near [fig $r dvb3_mv] -20.0 0.01]
} -result {ok ok ok ok}

# band 1 climbing 1.2 MHz every 100 ns from 1.5 to 2.5 us (12 MHz), then flat: drift over 2.0 to
# 2.5 us 6 MHz (to a step's 1.2); within 1 MHz of the end only from 2.5 us (t - t_en = 2.49 us)
test settle-drift {a climb of 12 MHz in 1 us: b1_drift 6 MHz, t_1mhz at its last step} -body {
    set b1 {}
    for {set k 0} {$k <= 10} {incr k} { lappend b1 [list [expr {1.50005e-6 + 100e-9 * $k}] [expr {1.688e9 + 1.2e6 * $k}]] }
    set r [run $b1 3.0e-6 0.0]
    list [near [fig $r b1_drift_mhz] 6.0 1.25] [near [fig $r t_1mhz_us] 2.49 0.015] [near [fig $r fst_step_mhz] 0.0 0.05]
} -result {ok ok ok}

# band 0 starting 10 MHz low, on its final 1.60 GHz from 0.8 us; and 3 MHz high, down at 1.1 us
test settle-band0-up {band 0 within 1 MHz from its step at 0.8 us, not before} -body {
    set r [run {{1.50005e-6 1.700e9}} 3.0e-6 0.0 {{10e-9 1.590e9} {0.8e-6 1.600e9}}]
    list [near [fig $r t0_1mhz_us] 0.795 0.015] [near [fig $r f_b0_ghz] 1.600 5e-5] [near [fig $r t_1mhz_us] 1.49 0.015]
} -result {ok ok ok}
test settle-band0-down {band 0 from above: 3 MHz high until 1.1 us} -body {
    set r [run {{1.50005e-6 1.700e9}} 3.0e-6 0.0 {{10e-9 1.603e9} {1.1e-6 1.600e9}}]
    list [near [fig $r t0_1mhz_us] 1.095 0.015] [near [fig $r f_b0_ghz] 1.600 5e-5]
} -result {ok ok}

test settle-no-fall {fst never falls inside the run: refused} -body {
    list [catch {run {{1.50005e-6 1.700e9}} 7e-6 0.0} msg] [string match "*one-shot's end is not in the run*" $msg]
} -result {1 1}

test settle-missing {no settle.dat: failure naming it, no figures} -body {
    set r [cases::post settle.tcl bad]
    list [dict get $r rc] [dict get $r out] [string match "*bad/settle.dat: missing file*" [dict get $r err]]
} -result {1 {} 1}

test settle-garbled {settle.dat cut mid-number: refused} -setup {
    makeDirectory sg
    makeFile "time vd vb1 vb2 vb3 fst\n0 0 0 0 0 0\n1e-9 0.1 0 0 0 1" sg/settle.dat
    makeFile "t_en 1e-8\nt_band 1.5e-6\nt_stop 6e-6" sg/settle.par
} -body {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] sg]
    set rc [catch {exec [info nameofexecutable] [file join $here .. meas settle.tcl]} msg]
    unset ::env(SIGNOFF_DIR); array set ::env $saved
    list $rc [string match "*settle.dat*" $msg]
} -cleanup { removeFile sg/settle.dat; removeFile sg/settle.par; removeDirectory sg } -result {1 1}

cleanupTests
