# kvco.tcl -- tuning-gain steps of one band and their flatness (namespace kvco).
#
#   kvco::steps VT F            -> K_j = (f_{j+1} - f_j) / (v_{j+1} - v_j), Hz/V, one per step
#   kvco::ratio VT F ?N? ?V0? ?DV? ?KMIN?
#                               -> max |K| / min |K| over the band. VT, F: vtune (V) and frequency
#                                  (Hz) of the band's points; an unmeasured frequency is "". Fails
#                                  (errorcode MEAS KVCO) on: a point count other than N (11), a
#                                  frequency that is not a number, vtune unsorted, not starting at
#                                  V0 (0.4 V), a gap or an uneven step (DV = 0.1 V, to 1 mV), a step
#                                  with |K| < KMIN (0.5 MHz/V: below the resolution, "zero"), a
#                                  step with K > 0 (a reversal: frequency must fall as vtune rises).
#                                  Every offending step is named in the message.

namespace eval kvco {}

# a vtune value as printed in messages
proc kvco::v {x} { expr {[string is double -strict $x] ? [format %.4g $x] : $x} }

proc kvco::steps {vt f} {
    set k {}
    foreach v0 [lrange $vt 0 end-1] v1 [lrange $vt 1 end] f0 [lrange $f 0 end-1] f1 [lrange $f 1 end] {
        lappend k [expr {($f1 - $f0) / double($v1 - $v0)}]
    }
    return $k
}

proc kvco::ratio {vt f {n 11} {v0 0.4} {dv 0.1} {kmin 0.5e6}} {
    set bad {}
    if {[llength $vt] != [llength $f]} {
        lappend bad "[llength $vt] vtune values but [llength $f] frequencies"
    } elseif {[llength $f] != $n} {
        lappend bad "missing step: [llength $f] points, expected $n"
    }
    foreach v $vt x $f {
        if {$v ne "" && ![string is double -strict $v]} { lappend bad "vtune '$v' is not a number" }
        if {$x eq "" || ![string is double -strict $x] || !(abs($x) < 1e300)} {
            lappend bad "missing step: no frequency at vtune = [v $v] V"
        }
    }
    if {[llength $bad] == 0} {
        if {abs([lindex $vt 0] - $v0) > 1e-3} { lappend bad "vtune starts at [v [lindex $vt 0]] V, expected $v0 V" }
        set j 0
        foreach a [lrange $vt 0 end-1] b [lrange $vt 1 end] {
            set d [expr {$b - $a}]
            if {$d <= 0} {
                lappend bad "vtune unsorted at step $j ([v $a] -> [v $b] V)"
            } elseif {$d > 1.5 * $dv} {
                lappend bad "missing step: vtune gap [v $a] -> [v $b] V"
            } elseif {abs($d - $dv) > 1e-3} {
                lappend bad "non-uniform vtune step [v $a] -> [v $b] V (expected $dv V)"
            }
            incr j
        }
    }
    if {[llength $bad] == 0} {
        set k [steps $vt $f]
        foreach kj $k a [lrange $vt 0 end-1] b [lrange $vt 1 end] {
            set m [format %.3f [expr {$kj / 1e6}]]
            if {abs($kj) < $kmin} {
                lappend bad "zero step [v $a] -> [v $b] V: K = $m MHz/V, below [expr {$kmin / 1e6}] MHz/V"
            } elseif {$kj > 0} {
                lappend bad "reversal [v $a] -> [v $b] V: K = +$m MHz/V (frequency must fall as vtune rises)"
            }
        }
    }
    if {[llength $bad]} {
        return -code error -errorcode {MEAS KVCO} "Kvco: [join $bad {; }]"
    }
    set ak [lmap x $k {expr {abs($x)}}]
    expr {[tcl::mathfunc::max {*}$ak] / [tcl::mathfunc::min {*}$ak]}
}
