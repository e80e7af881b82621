# leeson.test -- known answers of meas/leeson.tcl.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas leeson.tcl]
proc near {x want tol} { expr {abs($x - $want) <= $tol ? "ok" : $x} }

test leeson-check {f0 1.8 GHz, Q 6.9, Ps 0.8 mW, F 4, fc 0: -121.5 dBc/Hz at 1 MHz} -body {
    near [leeson::leeson 1e6 1.8e9 6.9 0.8e-3 4 0] -121.52 0.01
} -result ok
test leeson-flicker {fc = 3 MHz adds 6.02 dB} -body {
    near [expr {[leeson::leeson 1e6 1.8e9 6.9 0.8e-3 4 3e6] - [leeson::leeson 1e6 1.8e9 6.9 0.8e-3 4 0]}] 6.02 0.005
} -result ok
test leeson-fm {Kv 100 MHz/V, 46 nV/rtHz: -109.7 dBc/Hz} -body {
    near [leeson::fm 1e6 100e6 46e-9] -109.755 0.01
} -result ok
test leeson-fm-zero {no noise: no term} -body { leeson::fm 1e6 100e6 0 } -result -Inf
test leeson-total {two equal terms add 3.01 dB; a -Inf term adds nothing} -body {
    list [near [leeson::total -120 -120] -116.99 0.005] [near [leeson::total -120 -Inf] -120 1e-9]
} -result {ok ok}
test leeson-q-ps {Q and Ps of a parallel RLC: Q = w0 C R, Ps = A^2 / (2 R)} -body {
    # R = 500 ohm, C = 1 pF at 1.8 GHz: dB/dw = 2 C
    list [near [leeson::q 1.8e9 2e-12 2e-3] [expr {2 * acos(-1) * 1.8e9 * 1e-12 * 500}] 1e-9] \
         [near [leeson::ps 1.0 2e-3] 1e-3 1e-15]
} -result {ok ok}
test leeson-q-scaling {doubling Q lowers the Leeson term by 6.02 dB far inside the tank bandwidth} -body {
    near [expr {[leeson::leeson 1e6 1.8e9 6.9 0.8e-3 4 0] - [leeson::leeson 1e6 1.8e9 13.8 0.8e-3 4 0]}] 6.02 0.01
} -result ok

test leeson-temp {the run's temperature counts: 378.15 K (105 C) is 1.00 dB above 300.15 K (27 C)} -body {
    set leeson::T 300.15
    set a [leeson::leeson 1e6 1.8e9 6.9 0.8e-3 4 3e6]
    set leeson::T 378.15
    set b [leeson::leeson 1e6 1.8e9 6.9 0.8e-3 4 3e6]
    set leeson::T 300.0
    near [expr {$b - $a}] [expr {10.0 * log10(378.15 / 300.15)}] 1e-9
} -result ok
test leeson-temp-value {+1.0 dB from 27 C to 105 C, not 0 and not twice (a T left at 300 K would give 0)} -body {
    set leeson::T 300.15
    set a [leeson::leeson 1e6 1.8e9 6.9 0.8e-3 4 0]
    set leeson::T 378.15
    set b [leeson::leeson 1e6 1.8e9 6.9 0.8e-3 4 0]
    set leeson::T 300.0
    near [expr {$b - $a}] 1.00 0.01
} -result ok

cleanupTests
