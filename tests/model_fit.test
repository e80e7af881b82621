# model_fit.test -- meas/model_fit.tcl: the capacitance law, its fit from known parameters, Kvco's
# sign and size, poly2, and the failures of each. Every input is made here from typed-in values;
# nothing is written.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set src [file join $here .. meas model_fit.tcl]
source $src

namespace eval mf {
    # known parameter sets: A (sections near their typical centres), B (unequal steps, the third
    # centred beyond the top fit point 1.45 V)
    variable A {c0 2.9e-12 cb 0.3e-12 dc1 0.15e-12 v1 0.55 w1 0.2 dc2 0.15e-12 v2 1.0 w2 0.25
                dc3 0.12e-12 v3 1.4 w3 0.2}
    variable B {c0 3.1e-12 cb 0.35e-12 dc1 0.1e-12 v1 0.45 w1 0.15 dc2 0.18e-12 v2 0.95 w2 0.3
                dc3 0.13e-12 v3 1.5 w3 0.25}
    variable pi 3.14159265358979323846
}

# the law written out here, independently of fit::cap
proc mf::law {p band vt} {
    dict with p {
        expr {$c0 + $cb * (1 - $band) + $dc1 * (1 + tanh(($vt - $v1) / $w1)) / 2
              + $dc2 * (1 + tanh(($vt - $v2) / $w2)) / 2 + $dc3 * (1 + tanh(($vt - $v3) / $w3)) / 2}
    }
}

# the bench's 24 fit points: vtune 0.35, 0.45, ..., 1.45 V in band 0, then band 1
proc mf::points {p} {
    set pts {}
    foreach band {0 1} {
        for {set k 0} {$k < 12} {incr k} {
            set vt [expr {0.35 + 0.1 * $k}]
            lappend pts [list $band $vt [law $p $band $vt]]
        }
    }
    return $pts
}

# each fitted parameter against the known one: v_i to 1 mV, the rest to 1e-3 relative
proc mf::compare {got want} {
    set bad {}
    foreach k {c0 cb dc1 v1 w1 dc2 v2 w2 dc3 v3 w3} {
        set g [dict get $got $k]
        set w [dict get $want $k]
        # v_i: absolute, V; the rest relative
        set err [expr {[string match v* $k] ? abs($g - $w) : abs($g / $w - 1)}]
        if {!($err <= 1e-3)} { lappend bad "$k $g (want $w)" }
    }
    expr {[llength $bad] ? $bad : "ok"}
}

# Kvco from KPROC against the central difference of FPROC (both {p band vtune}), 0.3 to 1.6 V by
# 0.05 V in both bands: "ok", or the points where the sign differs or the size is off by more than
# 1e-5 relative
proc mf::kvcheck {kproc fproc p} {
    set bad {}
    set h 1e-5
    foreach band {0 1} {
        for {set k 0} {$k <= 26} {incr k} {
            set vt [expr {0.3 + 0.05 * $k}]
            set fd [expr {([$fproc $p $band [expr {$vt + $h}]] - [$fproc $p $band [expr {$vt - $h}]]) / (2 * $h)}]
            set kv [$kproc $p $band $vt]
            if {$kv * $fd <= 0 || abs($kv / $fd - 1) > 1e-5} { lappend bad [list $band $vt $kv $fd] }
        }
    }
    expr {[llength $bad] ? $bad : "ok"}
}

# Kvco at the 11 grid points 0.4 .. 1.4 V of both bands: "ok" when every one is negative
proc mf::kvneg {kproc p} {
    set bad {}
    foreach band {0 1} {
        for {set k 0} {$k <= 10} {incr k} {
            set vt [expr {0.4 + 0.1 * $k}]
            if {!([$kproc $p $band $vt] < 0)} { lappend bad [list $band $vt] }
        }
    }
    expr {[llength $bad] ? $bad : "ok"}
}

proc mf::err {script} {
    if {![catch {uplevel 1 $script} msg opt]} { return "no error: $msg" }
    list [dict get $opt -errorcode] $msg
}

# ---- the law

test model-fit-cap {fit::cap is the law written out, in both bands, and rises with vtune} -body {
    set bad {}
    foreach p [list $mf::A $mf::B] {
        foreach band {0 1} {
            set last 0
            foreach vt {0 0.35 0.5 0.55 0.9 1.0 1.4 1.45 1.8} {
                set c [fit::cap $p $band $vt]
                if {abs($c / [mf::law $p $band $vt] - 1) > 1e-14 || $c <= $last} { lappend bad [list $band $vt $c] }
                set last $c
            }
        }
    }
    # at vtune = v2 of A: c0 + cb + dc1 (1 + tanh 2.25) / 2 + dc2 / 2 + dc3 (1 - tanh 2) / 2, band 0
    if {!(abs([fit::cap $mf::A 0 1.0] / 3.4255103038e-12 - 1) < 1e-10)} { lappend bad [fit::cap $mf::A 0 1.0] }
    set bad
} -result {}

test model-fit-cap-band {band 0 carries cb more than band 1, at every vtune} -body {
    lmap vt {0.4 0.9 1.4} { format %.6e [expr {[fit::cap $mf::B 0 $vt] - [fit::cap $mf::B 1 $vt]}] }
} -result {3.500000e-13 3.500000e-13 3.500000e-13}

test model-fit-freq {fit::freq is 1 / (2 pi sqrt(L C)), with L = 2.1 nH unless given} -body {
    set bad {}
    foreach p [list $mf::A $mf::B] {
        foreach band {0 1} {
            foreach vt {0.4 0.75 1.2 1.45} {
                set c [mf::law $p $band $vt]
                set f0 [expr {1 / (2 * $mf::pi * sqrt(2.1e-9 * $c))}]
                set f1 [expr {1 / (2 * $mf::pi * sqrt(1.9e-9 * $c))}]
                if {abs([fit::freq $p $band $vt] / $f0 - 1) > 1e-9} { lappend bad [list $band $vt L 2.1n] }
                if {abs([fit::freq $p $band $vt 1.9e-9] / $f1 - 1) > 1e-9} { lappend bad [list $band $vt L 1.9n] }
            }
        }
    }
    # no steps: band 1 holds c0 = 3 pF alone, 2.0051638064 GHz at 2.1 nH; band 0 3.3 pF at 1.9 nH
    set flat {c0 3e-12 cb 0.3e-12 dc1 0 v1 0.5 w1 0.2 dc2 0 v2 1 w2 0.2 dc3 0 v3 1.4 w3 0.2}
    list $bad [expr {abs([fit::freq $flat 1 0.9] / 2005163806.418 - 1) < 1e-9}] \
        [expr {abs([fit::freq $flat 0 0.9 1.9e-9] / 2009955124.614 - 1) < 1e-9}]
} -result {{} 1 1}

test model-fit-kvco-fd {fit::kvco has the sign and size of a finite difference of fit::freq} -body {
    list [mf::kvcheck fit::kvco fit::freq $mf::A] [mf::kvcheck fit::kvco fit::freq $mf::B] \
        [mf::kvneg fit::kvco $mf::A] [mf::kvneg fit::kvco $mf::B]
} -result {ok ok ok ok}

test model-fit-kvco-size {Kvco of A at vtune = v2, band 1: -f / (2 C) sum dc_i sech^2 z_i / (2 w_i), typed in} -body {
    # z = 2.25, 0, -2; f and C of band 1 at 1.0 V from the law written out here
    set c [mf::law $mf::A 1 1.0]
    set f [expr {1 / (2 * $mf::pi * sqrt(2.1e-9 * $c))}]
    set s [expr {0.15e-12 / cosh(2.25) ** 2 / 0.4 + 0.15e-12 / 0.5 + 0.12e-12 / cosh(2.0) ** 2 / 0.4}]
    expr {abs([fit::kvco $mf::A 1 1.0] / (-$f / (2 * $c) * $s) - 1) < 1e-12}
} -result 1

test model-fit-kvco-swap {the two checks above catch a swapped sign in the law's tanh argument} -body {
    # a copy of meas/model_fit.tcl in namespace fitswap, its law's tanh argument turned round
    set fh [open $src]
    set text [read $fh]
    close $fh
    set swapped [string map [list {tanh(($vtune - $v) / $w)} {tanh(($v - $vtune) / $w)}] $text]
    set swapped [string map [list fit:: fitswap:: {namespace eval fit } {namespace eval fitswap }] $swapped]
    eval $swapped
    list [expr {$swapped ne [string map [list fit:: fitswap:: {namespace eval fit } {namespace eval fitswap }] $text]}] \
        [expr {[fitswap::cap $mf::A 0 1.4] < [fitswap::cap $mf::A 0 0.4]}] \
        [expr {[mf::kvcheck fitswap::kvco fitswap::freq $mf::A] ne "ok"}] \
        [expr {[mf::kvneg fitswap::kvco $mf::A] eq "ok" && [mf::kvcheck fitswap::kvco fitswap::freq $mf::A] ne "ok"}]
} -cleanup {
    catch {namespace delete ::fitswap}
} -result {1 1 1 1}

test model-fit-param-bad {the law refuses a parameter set it cannot mean} -body {
    list [mf::err {fit::kvco [dict replace $mf::A w2 -0.25] 0 0.9}] \
        [mf::err {fit::cap [dict replace $mf::A dc3 -1e-14] 0 0.9}] \
        [mf::err {fit::freq [dict remove $mf::A c0] 1 0.9}] \
        [mf::err {fit::cap [dict replace $mf::A v1 abc] 1 0.9}] \
        [mf::err {fit::cap $mf::A 2 0.9}] \
        [mf::err {fit::freq $mf::A 0 0.9 0}]
} -result {{{MEAS FIT PARAM} {fit: parameters: w2 = -0.25 is not positive}} {{MEAS FIT PARAM} {fit: parameters: dc3 = -1e-14 is negative}} {{MEAS FIT PARAM} {fit: parameters: c0 missing}} {{MEAS FIT PARAM} {fit: parameters: v1 = 'abc' is not a finite number}} {{MEAS FIT POINT} {fit: band '2' is not 0 or 1}} {{MEAS FIT PARAM} {fit: inductance '0' is not a positive number}}}

# ---- the fit, known answers

test model-fit-known-a {A's 24 points: every parameter back, rms below 1e-6} -body {
    set r [fit::tanh3 [mf::points $mf::A]]
    list [mf::compare [dict get $r params] $mf::A] [expr {[dict get $r rms_rel] < 1e-6}] \
        [expr {[dict get $r max_rel] < 1e-6 && [dict get $r max_rel] >= [dict get $r rms_rel]}] \
        [expr {[dict get $r starts] >= 1 && [dict get $r iterations] >= 1}] \
        [dict keys $r] [dict keys [dict get $r params]] [dict get $r tied]
} -result {ok 1 1 1 {params rms_rel max_rel iterations starts tied} {c0 cb dc1 v1 w1 dc2 v2 w2 dc3 v3 w3} 0}

test model-fit-known-b-reversed {B's 24 points in reverse order: every parameter back} -body {
    set r [fit::tanh3 [lreverse [mf::points $mf::B]]]
    list [mf::compare [dict get $r params] $mf::B] [expr {[dict get $r rms_rel] < 1e-6}]
} -result {ok 1}

test model-fit-known-b-mixed {B's points with the bands interleaved: the same parameters} -body {
    set pts [mf::points $mf::B]
    set mixed {}
    foreach a [lrange $pts 0 11] b [lreverse [lrange $pts 12 end]] { lappend mixed $b $a }
    mf::compare [dict get [fit::tanh3 $mixed] params] $mf::B
} -result ok

test model-fit-sections-sorted {sections given out of order come back in the order of v_i} -body {
    # A's sections typed as 3, 1, 2
    set p {c0 2.9e-12 cb 0.3e-12 dc1 0.12e-12 v1 1.4 w1 0.2 dc2 0.15e-12 v2 0.55 w2 0.2
           dc3 0.15e-12 v3 1.0 w3 0.25}
    mf::compare [dict get [fit::tanh3 [mf::points $p]] params] $mf::A
} -result ok

test model-fit-kvco-fitted {Kvco of A's fit: negative at the 22 grid points, and A's own to 1e-4} -body {
    set q [dict get [fit::tanh3 [mf::points $mf::A]] params]
    set bad {}
    foreach band {0 1} {
        for {set k 0} {$k <= 10} {incr k} {
            set vt [expr {0.4 + 0.1 * $k}]
            if {abs([fit::kvco $q $band $vt] / [fit::kvco $mf::A $band $vt] - 1) > 1e-4} { lappend bad [list $band $vt] }
        }
    }
    list [mf::kvneg fit::kvco $q] $bad
} -result {ok {}}

test model-fit-speed {a fit of 24 points takes well under 10 s} -body {
    set t0 [clock milliseconds]
    fit::tanh3 [mf::points $mf::B]
    set ms [expr {[clock milliseconds] - $t0}]
    expr {$ms < 5000 ? "ok" : "$ms ms"}
} -result ok

# ---- the fit, failures

test model-fit-few {11 points: fails, naming the count} -body {
    mf::err {fit::tanh3 [lrange [mf::points $mf::A] 0 10]}
} -result {{MEAS FIT FEW} {fit::tanh3: 11 points, at least 12 needed (11 parameters)}}

test model-fit-one-band {12 points of band 0 alone: fails (cb unknown)} -body {
    mf::err {fit::tanh3 [lrange [mf::points $mf::A] 0 11]}
} -result {{MEAS FIT FEW} {fit::tanh3: no point in band 1: both bands needed (cb)}}

test model-fit-garbled {a garbled point, a short point, a band 2, a C of zero, a negative C, a C not finite} -body {
    set pts [mf::points $mf::A]
    lmap bad {abc {0 0.65} {2 0.65 3e-12} {0 0.65 0} {0 0.65 -3e-12} {0 0.65 Inf} {x 0.65 3e-12}} {
        lindex [mf::err {fit::tanh3 [lreplace $pts 3 3 $bad]}] 1
    }
} -result {{fit::tanh3: point 4 'abc' is not 3 numbers} {fit::tanh3: point 4 '0 0.65' is not 3 numbers} {fit::tanh3: point 4 '2 0.65 3e-12': band 2 is not 0 or 1} {fit::tanh3: point 4 '0 0.65 0': C = 0 is not positive} {fit::tanh3: point 4 '0 0.65 -3e-12': C = -3e-12 is not positive} {fit::tanh3: point 4 '0 0.65 Inf' is not 3 finite numbers} {fit::tanh3: point 4 'x 0.65 3e-12' is not 3 finite numbers}}

test model-fit-duplicate {the same band and vtune twice: fails, naming both points} -body {
    set pts [mf::points $mf::A]
    list [mf::err {fit::tanh3 [linsert $pts 20 {1 0.45 3.1e-12}]}] [lindex [mf::err {fit::tanh3 [lreplace $pts 0 0 {0 0.65 3e-12}]}] 1]
} -result {{{MEAS FIT POINT} {fit::tanh3: points 14 and 21: duplicate (band 1, vtune 0.45 V)}} {fit::tanh3: points 1 and 4: duplicate (band 0, vtune 0.65 V)}}

test model-fit-misfit {C alternating +-2 % from point to point: no tanh law fits, the fit fails} -body {
    set pts {}
    set k 0
    foreach pt [mf::points $mf::A] {
        lassign $pt band vt c
        lappend pts [list $band $vt [expr {$c * (1 + ($k % 2 ? 0.02 : -0.02))}]]
        incr k
    }
    set e [mf::err {fit::tanh3 $pts}]
    list [lindex $e 0] [regexp {^fit::tanh3: max relative residual (\S+) exceeds 2e-3 } [lindex $e 1] -> mx] \
        [expr {$mx > 0.01 && $mx < 0.03}]
} -result {{MEAS FIT MAXREL} 1 1}

# rms and largest |relative residual| of P over the points, from the law written out here
proc mf::resid {p pts} {
    set s 0.0
    set m 0.0
    foreach pt $pts {
        lassign $pt band vt c
        set r [expr {[law $p $band $vt] / $c - 1}]
        set s [expr {$s + $r * $r}]
        set m [expr {max($m, abs($r))}]
    }
    list [expr {sqrt($s / [llength $pts])}] $m
}

test model-fit-maxrel-option {one point 0.05 % high, first or last: rms and max as the law gives them, the default bound met, a tighter -maxrel failed} -body {
    set pts [mf::points $mf::A]
    # band 0 at 0.35 V: the largest residual of the fit falls on it (2.5e-4)
    lassign [lindex $pts 0] band vt c
    lset pts 0 [list $band $vt [expr {$c * 1.0005}]]
    set out {}
    foreach order [list $pts [lreverse $pts]] {
        set r [fit::tanh3 $order]
        lassign [mf::resid [dict get $r params] $order] rms mx
        lappend out [expr {$mx > 2e-4 && $mx < 3e-4 && abs([dict get $r max_rel] / $mx - 1) < 1e-9
                           && abs([dict get $r rms_rel] / $rms - 1) < 1e-9 && $rms < $mx}]
    }
    lappend out [lindex [mf::err {fit::tanh3 $pts -maxrel 1e-7}] 0]
} -result {1 1 {MEAS FIT MAXREL}}

test model-fit-no-converge {an iteration limit the best start cannot meet: fails, not a default} -body {
    lrange [mf::err {fit::tanh3 [mf::points $mf::A] -maxiter 3}] 0 0
} -result {{MEAS FIT CONVERGE}}

test model-fit-nonfinite {an iteration ending on an infinite width: fails, naming it} -setup {
    rename fit::lm fit::lm_kept
    # stand-in: every start ends converged with ln w2 infinite
    proc fit::lm {th args} { list [lreplace $th 7 7 Inf] 0.0 1 1 }
} -body {
    mf::err {fit::tanh3 [mf::points $mf::A]}
} -cleanup {
    rename fit::lm {}
    rename fit::lm_kept fit::lm
} -match glob -result {{MEAS FIT NONFINITE} {fit::tanh3: non-finite result: w* = Inf}}

test model-fit-option-bad {an unknown option, a -maxrel of zero} -body {
    list [lindex [mf::err {fit::tanh3 [mf::points $mf::A] -maxerr 1e-3}] 0] [lindex [mf::err {fit::tanh3 [mf::points $mf::A] -maxrel 0}] 0]
} -result {{MEAS FIT USAGE} {MEAS FIT USAGE}}

# ---- the tied fit (-tie 1: one dc and one w for the three sections)

namespace eval mf {
    # tied sets: T1 at the sections' typical centres, T2 wider steps spaced 0.45 and 0.5 V
    variable T1 {c0 3.0e-12 cb 0.3e-12 dc1 0.14e-12 v1 0.55 w1 0.2 dc2 0.14e-12 v2 1.0 w2 0.2
                 dc3 0.14e-12 v3 1.4 w3 0.2}
    variable T2 {c0 3.2e-12 cb 0.28e-12 dc1 0.2e-12 v1 0.5 w1 0.35 dc2 0.2e-12 v2 0.95 w2 0.35
                 dc3 0.2e-12 v3 1.45 w3 0.35}
    # large-signal C per half (pF) of the model bench's 24 fit points, vtune 0.35, 0.45, ..., 1.45 V,
    # band 0 then band 1: signoff sim, bench model, extracted core, at tt, ff_cold and ss_hot
    variable real {
        tt {3.67737 3.70961 3.74896 3.79508 3.84536 3.89902 3.95324 4.00751 4.06137 4.11244 4.15810 4.19776
            3.37646 3.40914 3.44858 3.49458 3.54609 3.60119 3.65690 3.71244 3.76706 3.81918 3.86609 3.90659}
        ff_cold {3.36769 3.40029 3.44028 3.48797 3.54303 3.60385 3.66649 3.72680 3.78368 3.83590 3.88035 3.91642
            3.09646 3.12982 3.17029 3.21826 3.27357 3.33468 3.39815 3.45945 3.51697 3.56942 3.61470 3.65137}
        ss_hot {3.98237 4.01477 4.05311 4.09732 4.14290 4.18939 4.23660 4.28497 4.33378 4.38038 4.42598 4.46693
            3.65649 3.68928 3.72797 3.77164 3.81853 3.86680 3.91572 3.96548 4.01561 4.06468 4.11035 4.15191}
    }
}

# the fit points {band vtune C} of a corner of mf::real
proc mf::realpoints {corner} {
    variable real
    set pts {}
    set k 0
    foreach c [dict get $real $corner] {
        lappend pts [list [expr {$k / 12}] [expr {0.35 + 0.1 * ($k % 12)}] [expr {$c * 1e-12}]]
        incr k
    }
    return $pts
}

# "ok" when the three sections of P share dc and w exactly and v1 < v2 < v3, else what is not
proc mf::tiedshape {p} {
    dict with p {
        set bad {}
        if {$dc1 != $dc2 || $dc2 != $dc3} { lappend bad "dc $dc1 $dc2 $dc3" }
        if {$w1 != $w2 || $w2 != $w3} { lappend bad "w $w1 $w2 $w3" }
        if {!($v1 <= $v2 && $v2 <= $v3)} { lappend bad "v $v1 $v2 $v3" }
    }
    expr {[llength $bad] ? $bad : "ok"}
}

test model-fit-tied-gradient {the tied fit's J'r is the gradient of half the sum of squares, by central differences} -body {
    # 24 points of a made-up C (pF), the tied variables {c0 cb sqrt(dc) v1 v2 v3 ln(w)} off any optimum
    set bs {}; set vs {}; set cs {}
    foreach b {0 1} {
        for {set k 0} {$k < 12} {incr k} {
            lappend bs $b; lappend vs [expr {0.35 + 0.1 * $k}]; lappend cs [expr {3.5 + 0.05 * $k - 0.3 * $b}]
        }
    }
    set th {3.1 0.3 0.4 0.6 1.0 1.35 -1.2}
    set g [lindex [fit::residt $th $bs $vs $cs 1] 2]
    set bad {}
    set h 1e-6
    for {set i 0} {$i < 7} {incr i} {
        set x [lindex $th $i]
        set up [fit::sumsq [fit::residt [lreplace $th $i $i [expr {$x + $h}]] $bs $vs $cs]]
        set dn [fit::sumsq [fit::residt [lreplace $th $i $i [expr {$x - $h}]] $bs $vs $cs]]
        set fd [expr {($up - $dn) / (4 * $h)}]
        if {!(abs([lindex $g $i] / $fd - 1) < 1e-5)} { lappend bad [list $i [lindex $g $i] $fd] }
    }
    set bad
} -result {}

test model-fit-tied-known {T1's and T2's (reversed) 24 points, tied: every parameter back, the shape tied, key tied 1} -body {
    set out {}
    foreach p [list $mf::T1 $mf::T2] order {0 1} {
        set pts [mf::points $p]
        if {$order} { set pts [lreverse $pts] }
        set r [fit::tanh3 $pts -tie 1]
        lappend out [mf::compare [dict get $r params] $p] [mf::tiedshape [dict get $r params]] \
            [expr {[dict get $r max_rel] < 1e-6}] [dict get $r tied]
    }
    lappend out [dict keys $r] [dict keys [dict get $r params]]
} -result {ok ok 1 1 ok ok 1 1 {params rms_rel max_rel iterations starts tied} {c0 cb dc1 v1 w1 dc2 v2 w2 dc3 v3 w3}}

test model-fit-tied-sorted {T1's sections typed 3, 1, 2 (v 1.4, 0.55, 1.0): back in the order of v} -body {
    set p [dict replace $mf::T1 v1 1.4 v2 0.55 v3 1.0]
    mf::compare [dict get [fit::tanh3 [mf::points $p] -tie 1] params] $mf::T1
} -result ok

test model-fit-tied-kvco {Kvco of T1's tied fit: negative at the 22 grid points, and T1's own to 1e-4} -body {
    set q [dict get [fit::tanh3 [mf::points $mf::T1] -tie 1] params]
    set bad {}
    foreach band {0 1} {
        for {set k 0} {$k <= 10} {incr k} {
            set vt [expr {0.4 + 0.1 * $k}]
            if {abs([fit::kvco $q $band $vt] / [fit::kvco $mf::T1 $band $vt] - 1) > 1e-4} { lappend bad [list $band $vt] }
        }
    }
    list [mf::kvneg fit::kvco $q] $bad
} -result {ok {}}

test model-fit-tied-untied-data {A (unequal dc and w): the tied fit returns one dc and one w, not A's three} -body {
    # A's law is no tied law: its fit passes or fails the bound, but never gives back A's sections
    if {[catch {fit::tanh3 [mf::points $mf::A] -tie 1} r]} { return "failed: $r" }
    list [mf::tiedshape [dict get $r params]] [expr {[mf::compare [dict get $r params] $mf::A] ne "ok"}]
} -result {ok 1}

test model-fit-tied-real {the bench's points at tt, ff_cold, ss_hot, tied: converged, max_rel 1e-4 to 2e-3, the shape tied, Kvco negative} -body {
    set out {}
    foreach corner {tt ff_cold ss_hot} {
        set pts [mf::realpoints $corner]
        set r [fit::tanh3 $pts -tie 1]
        set p [dict get $r params]
        lassign [mf::resid $p $pts] rms mx
        lappend out $corner [mf::tiedshape $p] [expr {$mx > 1e-4 && $mx < 2e-3 && abs([dict get $r max_rel] / $mx - 1) < 1e-9}] \
            [mf::kvneg fit::kvco $p]
    }
    set out
} -result {tt ok 1 ok ff_cold ok 1 ok ss_hot ok 1 ok}

test model-fit-tied-real-tt {tt's points, tied: the centres 0.58, 0.95, 1.33 V, the width 0.42 V, dc 0.237 pF (to 10 mV, 10 mV, 2 fF)} -body {
    set p [dict get [fit::tanh3 [mf::realpoints tt] -tie 1] params]
    set bad {}
    foreach k {v1 v2 v3 w1} want {0.576 0.954 1.331 0.421} {
        if {!(abs([dict get $p $k] - $want) < 0.01)} { lappend bad "$k [dict get $p $k]" }
    }
    if {!(abs([dict get $p dc1] - 0.237e-12) < 2e-15)} { lappend bad "dc1 [dict get $p dc1]" }
    set bad
} -result {}

test model-fit-tied-misfit {steps 0.05, 0.3, 0.05 pF, 80 mV wide: the untied fit passes, the tied one fails the bound} -body {
    set p {c0 3.0e-12 cb 0.3e-12 dc1 0.05e-12 v1 0.6 w1 0.08 dc2 0.3e-12 v2 0.95 w2 0.08
           dc3 0.05e-12 v3 1.3 w3 0.08}
    set pts [mf::points $p]
    set e [mf::err {fit::tanh3 $pts -tie 1}]
    list [mf::compare [dict get [fit::tanh3 $pts] params] $p] [lindex $e 0] \
        [regexp {^fit::tanh3: max relative residual (\S+) exceeds 2e-3 } [lindex $e 1] -> mx] [expr {$mx > 3e-3 && $mx < 1e-2}]
} -result {ok {MEAS FIT MAXREL} 1 1}

test model-fit-tied-option {-tie 0 is the untied fit (A's parameters, tied 0); -tie 2 or x fails; 11 points tied fail} -body {
    set r [fit::tanh3 [mf::points $mf::A] -tie 0]
    list [mf::compare [dict get $r params] $mf::A] [dict get $r tied] \
        [mf::err {fit::tanh3 [mf::points $mf::A] -tie 2}] [lindex [mf::err {fit::tanh3 [mf::points $mf::A] -tie x}] 0] \
        [mf::err {fit::tanh3 [lrange [mf::points $mf::T1] 0 10] -tie 1}]
} -result {ok 0 {{MEAS FIT USAGE} {fit::tanh3: option -tie '2' is not 0 or 1}} {MEAS FIT USAGE} {{MEAS FIT FEW} {fit::tanh3: 11 points, at least 12 needed (7 parameters tied, the untied fit's floor kept)}}}

test model-fit-tied-speed {a tied fit of 24 points takes well under 10 s} -body {
    set t0 [clock milliseconds]
    fit::tanh3 [mf::points $mf::T2] -tie 1
    set ms [expr {[clock milliseconds] - $t0}]
    expr {$ms < 5000 ? "ok" : "$ms ms"}
} -result ok

# ---- poly2

test model-fit-poly2-exact {an exact quadratic, unequal spacing, in both orders: its coefficients about x0} -body {
    # y = 2 - 3 (x - 0.9) + 5 (x - 0.9)^2
    set pts [lmap x {0.4 0.5 0.75 0.9 1.2 1.4} { list $x [expr {2 - 3 * ($x - 0.9) + 5 * ($x - 0.9) ** 2}] }]
    set bad {}
    foreach q [list [fit::poly2 $pts 0.9] [fit::poly2 [lreverse $pts] 0.9]] {
        foreach a $q want {2 -3 5} { if {abs($a - $want) > 1e-9} { lappend bad $q } }
    }
    set bad
} -result {}

test model-fit-poly2-ls {least squares of 5 points, about x0 = 0 and x0 = 2 (23/35 -71/70 13/14; 82/35 27/10 13/14)} -body {
    set pts {{0 1} {1 0} {2 2} {3 7} {4 11}}
    set bad {}
    foreach x0 {0 2} want {{0.657142857142857 -1.01428571428571 0.928571428571429} {2.34285714285714 2.7 0.928571428571429}} {
        foreach a [fit::poly2 $pts $x0] w $want { if {abs($a - $w) > 1e-9} { lappend bad [list $x0 $a $w] } }
    }
    set bad
} -result {}

test model-fit-poly2-bad {poly2's failures: 2 points, a non-number, a short point, 2 distinct x, x0 not a number} -body {
    list [mf::err {fit::poly2 {{1 2} {2 3}} 1}] \
        [lindex [mf::err {fit::poly2 {{1 2} {2 x} {3 4}} 1}] 1] \
        [lindex [mf::err {fit::poly2 {{1 2} {2} {3 4}} 1}] 1] \
        [mf::err {fit::poly2 {{1 2} {2 3} {2 4} {1 5}} 1}] \
        [lindex [mf::err {fit::poly2 {{1 2} {2 3} {3 4}} abc}] 0]
} -result {{{MEAS FIT FEW} {fit::poly2: 2 points, at least 3 needed}} {fit::poly2: point 2 '2 x' is not 2 finite numbers} {fit::poly2: point 2 '2' is not 2 finite numbers} {{MEAS FIT SINGULAR} {fit::poly2: singular system (fewer than 3 distinct x)}} {MEAS FIT USAGE}}

cleanupTests
