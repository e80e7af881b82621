# kvco.test -- the Kvco steps and flatness rules of meas/kvco.tcl.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas kvco.tcl]
source [file join $here cases make_cases.tcl]

set vt {}
for {set j 0} {$j < 11} {incr j} { lappend vt [expr {0.4 + 0.1 * $j}] }
# K in MHz/V for the ten steps -> frequencies from 1.8 GHz
proc fk {klist} { cases::flist 1.8e9 $klist }
proc ratio {klist} { kvco::ratio $::vt [fk $klist] }
proc fails {script pattern} {
    set rc [catch {uplevel 1 $script} msg opts]
    if {!$rc} { return "no failure: $msg" }
    if {[dict get $opts -errorcode] ne {MEAS KVCO}} { return "not a Kvco failure: $msg" }
    if {![string match $pattern $msg]} { return "message '$msg' does not match '$pattern'" }
    return ok
}
proc near {x want {tol 1e-9}} { expr {abs($x - $want) <= $tol ? "ok" : $x} }

test kvco-steps {K per step in Hz/V} -body {
    lmap k [kvco::steps $vt [fk {-40 -60 -80 -100 -120 -160 -140 -50 -70 -90}]] {expr {round($k / 1e3)}}
} -result {-40000 -60000 -80000 -100000 -120000 -160000 -140000 -50000 -70000 -90000}

test kvco-ratio-4 {falling curve, K from -40 to -160 MHz/V in mixed order: ratio 4} -body {
    near [ratio {-40 -60 -80 -100 -120 -160 -140 -50 -70 -90}] 4.0
} -result ok
test kvco-largest-first {largest |K| on the first step} -body {
    near [ratio {-160 -60 -80 -100 -120 -40 -140 -50 -70 -90}] 4.0
} -result ok
test kvco-largest-last {largest |K| on the last step} -body {
    near [ratio {-90 -60 -80 -100 -120 -40 -140 -50 -70 -160}] 4.0
} -result ok
test kvco-smallest-first {smallest |K| on the first step} -body {
    near [ratio {-40 -60 -80 -100 -120 -160 -140 -50 -70 -90}] 4.0
} -result ok
test kvco-smallest-last {smallest |K| on the last step} -body {
    near [ratio {-90 -60 -80 -100 -120 -160 -140 -50 -70 -40}] 4.0
} -result ok
test kvco-ratio-2 {a different curve: ratio 2, not 4 (catches a factor of 2)} -body {
    near [ratio {-60 -70 -80 -90 -100 -110 -120 -100 -80 -70}] 2.0
} -result ok

test kvco-flat {a flat step fails} -body {
    fails {ratio {-40 -60 -80 0 -120 -160 -140 -50 -70 -90}} "*zero step 0.7 -> 0.8 V: K = 0.000 MHz/V*"
} -result ok
test kvco-below-resolution {|K| of 0.3 MHz/V counts as zero} -body {
    fails {ratio {-40 -60 -80 -0.3 -120 -160 -140 -50 -70 -90}} "*zero step 0.7 -> 0.8 V*"
} -result ok
test kvco-reversal {a positive K fails} -body {
    fails {ratio {-40 -60 -80 -100 25 -160 -140 -50 -70 -90}} "*reversal 0.8 -> 0.9 V: K = +25.000 MHz/V*"
} -result ok
test kvco-all-positive {a rising curve (band pin reversed) fails} -body {
    fails {ratio {40 60 80 100 120 160 140 50 70 90}} "Kvco: reversal 0.4 -> 0.5 V*"
} -result ok
test kvco-missing-point {ten points instead of eleven} -body {
    fails {kvco::ratio [lrange $vt 0 9] [lrange [fk {-40 -60 -80 -100 -120 -160 -140 -50 -70 -90}] 0 9]} \
        "*missing step: 10 points, expected 11*"
} -result ok
test kvco-unmeasured {a frequency that could not be measured} -body {
    fails {kvco::ratio $vt [lreplace [fk {-40 -60 -80 -100 -120 -160 -140 -50 -70 -90}] 5 5 ""]} \
        "*missing step: no frequency at vtune = 0.9 V*"
} -result ok
test kvco-gap {a vtune gap (0.8 missing, 1.5 added)} -body {
    set v [concat [lrange $vt 0 3] [lrange $vt 5 end] 1.5]
    fails {kvco::ratio $v [fk {-40 -60 -80 -100 -120 -160 -140 -50 -70 -90}]} "*missing step: vtune gap 0.7 -> 0.9 V*"
} -result ok
test kvco-uneven {a non-uniform vtune step} -body {
    fails {kvco::ratio [lreplace $vt 3 3 0.72] [fk {-40 -60 -80 -100 -120 -160 -140 -50 -70 -90}]} "*non-uniform vtune step 0.6 -> 0.72 V*"
} -result ok
test kvco-unsorted {vtune not rising} -body {
    fails {kvco::ratio [lreverse $vt] [fk {-40 -60 -80 -100 -120 -160 -140 -50 -70 -90}]} "*vtune unsorted at step 0 (1.4 -> 1.3 V)*"
} -result ok

cleanupTests
