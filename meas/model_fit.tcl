# model_fit.tcl -- the capacitance law of the real-number model and its fit (namespace fit).
#
# The model's tank:
#     f = 1 / (2 pi sqrt(L C(vtune, band)))
#     C = c0 + cb (1 - band) + sum_{i=1..3} dc_i (1 + tanh((vtune - v_i) / w_i)) / 2,  w_i > 0, dc_i >= 0
# A parameter dict P holds the 11 keys c0 cb dc1 v1 w1 dc2 v2 w2 dc3 v3 w3, in SI units (F, V).
#
#   fit::cap P BAND VTUNE        -> C, F
#   fit::freq P BAND VTUNE ?L?   -> f, Hz (L = 2.1 nH)
#   fit::kvco P BAND VTUNE ?L?   -> df/dvtune, Hz/V, the analytic derivative:
#                                   -f / (2 C) * sum dc_i (1 - tanh^2 z_i) / (2 w_i), z_i = (vtune - v_i) / w_i
#                                These three fail (message "fit: ...") on a key missing or not a
#                                finite number, a w_i <= 0 or dc_i < 0 (PARAM), a band other than
#                                0 or 1 or a vtune not finite (POINT), L not positive, C <= 0 (PARAM).
#   fit::tanh3 POINTS ?-maxrel R? ?-maxiter N? ?-vgrid VS? ?-wgrid WS? ?-keep K? ?-tie T?
#                                -> dict: params (P), rms_rel, max_rel, iterations, starts, tied (T).
#                                   POINTS: list of {band vtune C}, in any order. Levenberg-Marquardt
#                                   on the relative residual (C_fit - C) / C, in the variables c0,
#                                   cb, sqrt(dc_i), v_i and ln(w_i) (so dc_i >= 0 and w_i > 0 by
#                                   construction), inside a box: w_i 20 mV to 5 V, v_i within the
#                                   points' vtune span widened by 0.5 V, dc_i at most the largest C.
#                                   Starts: every triplet v1 < v2 < v3 of VS (0.3 to 1.7 V by 0.2 V)
#                                   with each w of WS (0.15, 0.3 V) for all three; c0, cb and dc_i
#                                   of a start from the linear least squares at those v_i, w_i
#                                   (dc_i < 0 raised to 1 fF). The K (8) starts of lowest residual
#                                   run 150 iterations; the 3 lowest of those not converged go on to
#                                   N (2000) in all; the lowest end is kept. Sections are returned
#                                   in the order of v_i. iterations: those of the kept start;
#                                   starts: how many starts were iterated.
#                                   Fails (Tcl error, errorcode {MEAS FIT code}, message "fit::tanh3:
#                                   why") on: fewer than 12 points or a band without points (FEW),
#                                   a point that is not 3 finite numbers, a band other than 0 or 1,
#                                   a C not positive, two points with the same band and vtune to
#                                   1 uV (POINT), an unknown option or bad value (USAGE); the kept
#                                   start not converged within N iterations (CONVERGE); a dc_i or
#                                   w_i not finite (NONFINITE); max |relative residual| above R
#                                   (2e-3, 0.1 % in frequency) (MAXREL).
#                                   -tie 1 (T, default 0): the tied law, the three sections with one
#                                   dc and one w (identical sections at three biases): 7 variables
#                                   c0, cb, sqrt(dc), v1, v2, v3, ln(w), the same box, steps, checks
#                                   and failures (12 points or more); params holds the 11 keys with
#                                   dc1 = dc2 = dc3 and w1 = w2 = w3. Its starts, unless VS and WS
#                                   are given: every triplet v1 < v2 < v3 of 0.2 to 1.8 V by 0.1 V
#                                   at least 0.15 V apart, with each w of 0.1, 0.2, 0.3, 0.4, 0.6 V;
#                                   c0, cb and dc of a start from the linear least squares there.
#   fit::poly2 POINTS X0         -> {a0 a1 a2}: least squares y = a0 + a1 (x - X0) + a2 (x - X0)^2
#                                   over POINTS {x y}. Fails on fewer than 3 points, a point that
#                                   is not 2 finite numbers, a singular system (fewer than 3
#                                   distinct x).
#
# Pure Tcl 8.6; the fit runs internally in pF so that its variables are of order 1.

namespace eval fit {
    variable keys {c0 cb dc1 v1 w1 dc2 v2 w2 dc3 v3 w3}
    variable pi 3.14159265358979323846
    # ln w bounds of the fit's box (fit::admissible): w from 20 mV (a step narrower than a fifth of
    # the bench's 0.1 V point spacing falls between two points, unseen) to 5 V
    variable umin [expr {log(0.02)}]
    variable umax [expr {log(5.0)}]
}

# raise "WHERE: MSG" with errorcode {MEAS FIT CODE}
proc fit::fail {where msg {code {}}} {
    return -code error -errorcode [list MEAS FIT {*}$code] "$where: $msg"
}

proc fit::finite {x} { expr {[string is double -strict $x] && abs($x) < 1e300} }

# The 11 values of a parameter dict, in the order of fit::keys, checked.
proc fit::values {p} {
    variable keys
    if {[catch {dict size $p}]} { fail fit "parameters '$p' are not a dict" PARAM }
    set out {}
    set bad {}
    foreach k $keys {
        if {![dict exists $p $k]} { lappend bad "$k missing"; continue }
        set x [dict get $p $k]
        if {![finite $x]} { lappend bad "$k = '$x' is not a finite number"; continue }
        if {[string match w* $k] && $x <= 0} { lappend bad "$k = $x is not positive" }
        if {[string match dc* $k] && $x < 0} { lappend bad "$k = $x is negative" }
        lappend out $x
    }
    if {[llength $bad]} { fail fit "parameters: [join $bad {; }]" PARAM }
    return $out
}

proc fit::checkpoint {band vtune} {
    if {![finite $band] || ($band != 0 && $band != 1)} { fail fit "band '$band' is not 0 or 1" POINT }
    if {![finite $vtune]} { fail fit "vtune '$vtune' is not a finite number" POINT }
}

proc fit::cap {p band vtune} {
    lassign [values $p] c0 cb dc1 v1 w1 dc2 v2 w2 dc3 v3 w3
    checkpoint $band $vtune
    set c [expr {$c0 + $cb * (1.0 - $band)}]
    foreach dc [list $dc1 $dc2 $dc3] v [list $v1 $v2 $v3] w [list $w1 $w2 $w3] {
        set c [expr {$c + $dc * (1.0 + tanh(($vtune - $v) / $w)) / 2.0}]
    }
    return $c
}

proc fit::checkL {L} {
    if {![finite $L] || $L <= 0} { fail fit "inductance '$L' is not a positive number" PARAM }
}

proc fit::freq {p band vtune {L 2.1e-9}} {
    variable pi
    checkL $L
    set c [cap $p $band $vtune]
    if {$c <= 0} { fail fit "C = $c F at band $band, vtune $vtune V is not positive" PARAM }
    expr {1.0 / (2.0 * $pi * sqrt($L * $c))}
}

proc fit::kvco {p band vtune {L 2.1e-9}} {
    set f [freq $p $band $vtune $L]
    set c [cap $p $band $vtune]
    lassign [values $p] c0 cb dc1 v1 w1 dc2 v2 w2 dc3 v3 w3
    set dcdv 0.0
    foreach dc [list $dc1 $dc2 $dc3] v [list $v1 $v2 $v3] w [list $w1 $w2 $w3] {
        set t [expr {tanh(($vtune - $v) / $w)}]
        set dcdv [expr {$dcdv + $dc * (1.0 - $t * $t) / (2.0 * $w)}]
    }
    expr {-$f / (2.0 * $c) * $dcdv}
}

# Solve A x = b (A: list of rows) by Gaussian elimination with partial pivoting. Returns x, or ""
# when a pivot falls below TOL times the largest |entry| of A.
proc fit::solve {a b {tol 1e-14}} {
    set n [llength $b]
    set big 0.0
    foreach row $a { foreach x $row { if {abs($x) > $big} { set big [expr {abs($x)}] } } }
    if {$big == 0} { return "" }
    for {set i 0} {$i < $n} {incr i} { lset a $i [concat [lindex $a $i] [lindex $b $i]] }
    for {set k 0} {$k < $n} {incr k} {
        set p $k
        set pv [expr {abs([lindex $a $k $k])}]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $a $i $k]) > $pv} { set p $i; set pv [expr {abs([lindex $a $i $k])}] }
        }
        if {!($pv > $tol * $big)} { return "" }
        if {$p != $k} {
            set t [lindex $a $k]; lset a $k [lindex $a $p]; lset a $p $t
        }
        set rk [lindex $a $k]
        set akk [lindex $rk $k]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set ri [lindex $a $i]
            set m [expr {[lindex $ri $k] / $akk}]
            if {$m == 0} continue
            for {set j $k} {$j <= $n} {incr j} {
                lset ri $j [expr {[lindex $ri $j] - $m * [lindex $rk $j]}]
            }
            lset a $i $ri
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set ri [lindex $a $i]
        set s [lindex $ri $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} { set s [expr {$s - [lindex $ri $j] * [lindex $x $j]}] }
        lset x $i [expr {$s / [lindex $ri $i]}]
    }
    return $x
}

# Relative residuals of the internal variables TH = {c0 cb s1 v1 u1 s2 v2 u2 s3 v3 u3} (pF, V, ln V)
# at the points (lists B, V, C in pF); with GRAD 1 also the normal matrix J'J (list of rows) and J'r.
proc fit::resid {th bs vs cs {grad 0}} {
    lassign $th c0 cb s1 v1 u1 s2 v2 u2 s3 v3 u3
    set w1 [expr {exp($u1)}]; set w2 [expr {exp($u2)}]; set w3 [expr {exp($u3)}]
    set d1 [expr {$s1 * $s1}]; set d2 [expr {$s2 * $s2}]; set d3 [expr {$s3 * $s3}]
    set r {}
    set J0 {}; set J1 {}; set J2 {}; set J3 {}; set J4 {}; set J5 {}; set J6 {}; set J7 {}; set J8 {}; set J9 {}; set J10 {}
    foreach b $bs v $vs c $cs {
        set z1 [expr {($v - $v1) / $w1}]; set t1 [expr {tanh($z1)}]
        set z2 [expr {($v - $v2) / $w2}]; set t2 [expr {tanh($z2)}]
        set z3 [expr {($v - $v3) / $w3}]; set t3 [expr {tanh($z3)}]
        lappend r [expr {($c0 + $cb * (1.0 - $b) + $d1 * (1.0 + $t1) / 2.0 + $d2 * (1.0 + $t2) / 2.0 \
            + $d3 * (1.0 + $t3) / 2.0) / $c - 1.0}]
        if {!$grad} continue
        set ic [expr {1.0 / $c}]
        set q1 [expr {$d1 * (1.0 - $t1 * $t1) / 2.0 * $ic}]
        set q2 [expr {$d2 * (1.0 - $t2 * $t2) / 2.0 * $ic}]
        set q3 [expr {$d3 * (1.0 - $t3 * $t3) / 2.0 * $ic}]
        lappend J0 $ic
        lappend J1 [expr {(1.0 - $b) * $ic}]
        lappend J2 [expr {$s1 * (1.0 + $t1) * $ic}]
        lappend J3 [expr {-$q1 / $w1}]
        lappend J4 [expr {-$q1 * $z1}]
        lappend J5 [expr {$s2 * (1.0 + $t2) * $ic}]
        lappend J6 [expr {-$q2 / $w2}]
        lappend J7 [expr {-$q2 * $z2}]
        lappend J8 [expr {$s3 * (1.0 + $t3) * $ic}]
        lappend J9 [expr {-$q3 / $w3}]
        lappend J10 [expr {-$q3 * $z3}]
    }
    if {!$grad} { return $r }
    # J'r, and J'J's upper triangle mirrored
    set cols [list $J0 $J1 $J2 $J3 $J4 $J5 $J6 $J7 $J8 $J9 $J10]
    set a [lrepeat 11 [lrepeat 11 0.0]]
    set g {}
    set i 0
    foreach ci $cols {
        set s 0.0
        foreach x $ci y $r { set s [expr {$s + $x * $y}] }
        lappend g $s
        for {set j $i} {$j < 11} {incr j} {
            set s 0.0
            foreach x $ci y [lindex $cols $j] { set s [expr {$s + $x * $y}] }
            lset a $i $j $s
            lset a $j $i $s
        }
        incr i
    }
    list $r $a $g
}

# The tied fit's variables TH = {c0 cb s v1 v2 v3 u} (one sqrt(dc) and one ln(w) for the three
# sections) as the 11 of fit::resid.
proc fit::untie {th} {
    lassign $th c0 cb s v1 v2 v3 u
    list $c0 $cb $s $v1 $u $s $v2 $u $s $v3 $u
}

# fit::resid of the tied variables: with GRAD 1, J'J and J'r summed over the variables each tied
# variable stands for (J_s = J_s1 + J_s2 + J_s3, J_u likewise; J'J becomes T' J'J T).
proc fit::residt {th bs vs cs {grad 0}} {
    set out [resid [untie $th] $bs $vs $cs $grad]
    if {!$grad} { return $out }
    lassign $out r a g
    # the tied variable each of the 11 stands for
    set map {0 1 2 3 6 2 4 6 2 5 6}
    set at [lrepeat 7 [lrepeat 7 0.0]]
    set gt [lrepeat 7 0.0]
    foreach i $map ai $a gi $g {
        lset gt $i [expr {[lindex $gt $i] + $gi}]
        foreach j $map x $ai { lset at $i $j [expr {[lindex $at $i $j] + $x}] }
    }
    list $r $at $gt
}

proc fit::sumsq {r} {
    set s 0.0
    foreach x $r { set s [expr {$s + $x * $x}] }
    return $s
}

# Bounds a trial point may not leave (BOX: {vlo vhi dcmax}, V and pF): every value finite, w_i from
# 20 mV to 5 V, v_i within vlo..vhi (the points' vtune span widened by 0.5 V each way), dc_i at most
# dcmax (the largest C: beyond these the law has no meaning, and a step far outside the points
# trades dc_i against v_i without end).
proc fit::admissible {th box} {
    variable umin
    variable umax
    lassign $box vlo vhi dcmax
    foreach x $th { if {!(abs($x) < 1e300)} { return 0 } }
    foreach {s v u} [lrange $th 2 end] {
        if {$u < $umin || $u > $umax || $v < $vlo || $v > $vhi || $s * $s > $dcmax} { return 0 }
    }
    return 1
}

# Solve (A + MU diag(A)) x = B for symmetric A (list of rows) by Cholesky. "" when not positive
# definite to working precision.
proc fit::damped {a mu b} {
    set n [llength $b]
    set L {}
    for {set i 0} {$i < $n} {incr i} {
        set ai [lindex $a $i]
        set li {}
        for {set j 0} {$j < $i} {incr j} {
            set lj [lindex $L $j]
            set s [lindex $ai $j]
            foreach x $li y [lrange $lj 0 end-1] { set s [expr {$s - $x * $y}] }
            lappend li [expr {$s / [lindex $lj $j]}]
        }
        set d [lindex $ai $i]
        set s [expr {$d + $mu * $d + 1e-300}]
        foreach x $li { set s [expr {$s - $x * $x}] }
        if {!($s > 1e-15 * ($d + 1e-300))} { return "" }
        lappend li [expr {sqrt($s)}]
        lappend L $li
    }
    # L y = b, then L' x = y
    set y {}
    for {set i 0} {$i < $n} {incr i} {
        set li [lindex $L $i]
        set s [lindex $b $i]
        foreach x $li yy $y { if {$yy eq ""} break; set s [expr {$s - $x * $yy}] }
        lappend y [expr {$s / [lindex $li $i]}]
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set s [lindex $y $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} { set s [expr {$s - [lindex $L $j $i] * [lindex $x $j]}] }
        lset x $i [expr {$s / [lindex $L $i $i]}]
    }
    return $x
}

# Levenberg-Marquardt from TH within BOX, at most MAXITER iterations (Marquardt's scaling diag(J'J),
# Nielsen's damping update). Returns {th cost iterations converged}. Converged: a step below 1e-10 in
# every variable (pF, V, ln V; relative where the variable exceeds 1), or the cost (sum of squared
# relative residuals) below 1e-26, or the gradient's largest cosine with the residual below 1e-10,
# or no descent left at a damping of 1e12 (a stationary point to working precision).
proc fit::lm {th bs vs cs box maxiter {tied 0}} {
    set rp [expr {$tied ? "residt" : "resid"}]
    set mu 1e-3
    set nu 2.0
    lassign [$rp $th $bs $vs $cs 1] r a g
    set cost [sumsq $r]
    for {set it 1} {$it <= $maxiter} {incr it} {
        if {$cost < 1e-26} { return [list $th $cost [expr {$it - 1}] 1] }
        set gmax 0.0
        set i 0
        foreach gi $g {
            set gmax [expr {max($gmax, abs($gi) / sqrt([lindex $a $i $i] * $cost + 1e-300))}]
            incr i
        }
        if {$gmax < 1e-10} { return [list $th $cost [expr {$it - 1}] 1] }
        set mg [lmap x $g {expr {-$x}}]
        while 1 {
            set step [damped $a $mu $mg]
            if {$step ne ""} {
                set trial [lmap x $th d $step {expr {$x + $d}}]
                if {[admissible [expr {$tied ? [untie $trial] : $trial}] $box]} {
                    set ct [sumsq [$rp $trial $bs $vs $cs]]
                    # predicted decrease of cost/2: step' (mu diag(A) step - g) / 2
                    set pred 0.0
                    set i 0
                    foreach d $step gi $g {
                        set pred [expr {$pred + $d * ($mu * [lindex $a $i $i] * $d - $gi)}]
                        incr i
                    }
                    set rho [expr {$pred > 0 ? ($cost - $ct) / $pred : -1.0}]
                    if {$rho > 0 && $ct < $cost} break
                }
            }
            set mu [expr {$mu * $nu}]
            set nu [expr {$nu * 2.0}]
            if {$mu > 1e12} { return [list $th $cost $it 1] }
        }
        set small 1
        foreach x $th d $step {
            if {abs($d) > 1e-10 * max(1.0, abs($x))} { set small 0; break }
        }
        set th $trial
        set mu [expr {max($mu * max(1.0 / 3.0, 1.0 - (2.0 * $rho - 1.0) ** 3), 1e-15)}]
        set nu 2.0
        lassign [$rp $th $bs $vs $cs 1] r a g
        set cost [sumsq $r]
        if {$small} { return [list $th $cost $it 1] }
    }
    list $th $cost $maxiter 0
}

proc fit::tanh3 {points args} {
    set opt [dict create -maxrel 2e-3 -maxiter 2000 -vgrid {0.3 0.5 0.7 0.9 1.1 1.3 1.5 1.7} \
        -wgrid {0.15 0.3} -keep 8 -tie 0]
    set given {}
    foreach {k v} $args {
        if {![dict exists $opt $k]} { fail fit::tanh3 "unknown option '$k' (known: [join [dict keys $opt] {, }])" USAGE }
        dict set opt $k $v
        lappend given $k
    }
    if {[llength $args] % 2} { fail fit::tanh3 "option '[lindex $args end]' has no value" USAGE }
    set tied [dict get $opt -tie]
    if {$tied ne "0" && $tied ne "1"} { fail fit::tanh3 "option -tie '$tied' is not 0 or 1" USAGE }
    # the tied fit's own start grid, unless given: centres 0.2 to 1.8 V by 0.1 V, widths 0.1 to 0.6 V
    if {$tied} {
        if {"-vgrid" ni $given} { dict set opt -vgrid {0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8} }
        if {"-wgrid" ni $given} { dict set opt -wgrid {0.1 0.2 0.3 0.4 0.6} }
    }
    foreach k {-maxrel -maxiter -keep} {
        set x [dict get $opt $k]
        if {![finite $x] || $x <= 0} { fail fit::tanh3 "option $k '$x' is not a positive number" USAGE }
    }
    foreach k {-vgrid -wgrid} {
        foreach x [dict get $opt $k] {
            if {![finite $x] || ($k eq "-wgrid" && $x <= 0)} { fail fit::tanh3 "option $k: '$x' is not a valid value" USAGE }
        }
    }

    # the points
    set bs {}; set vs {}; set cs {}
    set bad {}
    set seen {}
    set i 0
    foreach pt $points {
        incr i
        if {[catch {llength $pt} np] || $np != 3} { lappend bad "point $i '$pt' is not 3 numbers"; continue }
        lassign $pt b v c
        if {![finite $b] || ![finite $v] || ![finite $c]} { lappend bad "point $i '$pt' is not 3 finite numbers"; continue }
        if {$b != 0 && $b != 1} { lappend bad "point $i '$pt': band $b is not 0 or 1"; continue }
        if {$c <= 0} { lappend bad "point $i '$pt': C = $c is not positive"; continue }
        set key [expr {int($b)}]/[expr {round($v * 1e6)}]
        if {[dict exists $seen $key]} {
            lappend bad "points [dict get $seen $key] and $i: duplicate (band [expr {int($b)}], vtune $v V)"
            continue
        }
        dict set seen $key $i
        lappend bs [expr {double($b)}]; lappend vs [expr {double($v)}]; lappend cs [expr {$c * 1e12}]
    }
    if {[llength $bad]} { fail fit::tanh3 [join $bad {; }] POINT }
    if {[llength $cs] < 12} {
        fail fit::tanh3 "[llength $cs] points, at least 12 needed ([expr {$tied ? "7 parameters tied, the untied fit's floor kept" : "11 parameters"}])" FEW
    }
    foreach band {0 1} {
        if {[lsearch -exact $bs [expr {double($band)}]] < 0} { fail fit::tanh3 "no point in band $band: both bands needed (cb)" FEW }
    }

    # the box the variables stay in (see fit::admissible)
    set vlo [expr {[tcl::mathfunc::min {*}$vs] - 0.5}]
    set vhi [expr {[tcl::mathfunc::max {*}$vs] + 0.5}]
    set box [list $vlo $vhi [tcl::mathfunc::max {*}$cs]]

    # starts: c0, cb, dc_i by weighted linear least squares at each v, w of the grid
    set starts {}
    set vg [lsort -real -unique [dict get $opt -vgrid]]
    set nv [llength $vg]
    foreach w [dict get $opt -wgrid] {
        for {set i 0} {$i < $nv} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $nv} {incr j} {
                for {set k [expr {$j + 1}]} {$k < $nv} {incr k} {
                    set vt [list [lindex $vg $i] [lindex $vg $j] [lindex $vg $k]]
                    if {$tied} {
                        # tied: centres at least 0.15 V apart (closer, two sections act as one)
                        if {[lindex $vt 1] - [lindex $vt 0] < 0.15 - 1e-9 || [lindex $vt 2] - [lindex $vt 1] < 0.15 - 1e-9} continue
                        set th [linstartt $vt $w $bs $vs $cs]
                        if {$th eq "" || ![admissible [untie $th] $box]} continue
                    } else {
                        set th [linstart $vt $w $bs $vs $cs]
                        if {$th eq "" || ![admissible $th $box]} continue
                    }
                    lappend starts [list [sumsq [resid [expr {$tied ? [untie $th] : $th}] $bs $vs $cs]] $th]
                }
            }
        }
    }
    if {[llength $starts] == 0} { fail fit::tanh3 "no start point: every linear fit on the grid was singular" START }
    set starts [lrange [lsort -real -index 0 $starts] 0 [expr {int([dict get $opt -keep]) - 1}]]

    # every kept start for at most 150 iterations, then the 3 lowest still moving to -maxiter
    set maxiter [expr {int([dict get $opt -maxiter])}]
    set n1 [expr {min(150, $maxiter)}]
    set ends {}
    foreach s $starts {
        lappend ends [lm [lindex $s 1] $bs $vs $cs $box $n1 $tied]
    }
    set ends [lsort -real -index 1 $ends]
    set more 0
    set k 0
    foreach e $ends {
        if {[lindex $e 3] || $more >= 3} { incr k; continue }
        lassign $e th cost iters
        set e2 [lm $th $bs $vs $cs $box [expr {$maxiter - $iters}] $tied]
        lset ends $k [list [lindex $e2 0] [lindex $e2 1] [expr {$iters + [lindex $e2 2]}] [lindex $e2 3]]
        incr more
        incr k
    }
    set best [lindex [lsort -real -index 1 $ends] 0]
    lassign $best th cost iters conv
    if {$tied} { set th [untie $th] }

    # sections in the order of v_i, back to SI
    lassign $th c0 cb
    set secs {}
    foreach i {2 5 8} {
        lassign [lrange $th $i [expr {$i + 2}]] s v u
        lappend secs [list $v [expr {$s * $s * 1e-12}] [expr {exp($u)}]]
    }
    set secs [lsort -real -index 0 $secs]
    set p [dict create c0 [expr {$c0 * 1e-12}] cb [expr {$cb * 1e-12}]]
    set n 0
    foreach sec $secs {
        incr n
        lassign $sec v dc w
        dict set p dc$n $dc
        dict set p v$n $v
        dict set p w$n $w
    }
    set r [resid $th $bs $vs $cs]
    set rms [expr {sqrt([sumsq $r] / [llength $r])}]
    set mx 0.0
    foreach x $r { if {abs($x) > $mx} { set mx [expr {abs($x)}] } }

    set nonfin {}
    dict for {k x} $p { if {[regexp {^(dc|w)} $k] && !(abs($x) < 1e300)} { lappend nonfin "$k = $x" } }
    if {[llength $nonfin]} { fail fit::tanh3 "non-finite result: [join $nonfin {, }]" NONFINITE }
    if {!$conv} {
        fail fit::tanh3 "not converged: the best of [llength $starts] starts still moving after $iters iterations (rms [format %.3g $rms])" CONVERGE
    }
    if {!($mx <= [dict get $opt -maxrel])} {
        fail fit::tanh3 "max relative residual [format %.3g $mx] exceeds [dict get $opt -maxrel] (rms [format %.3g $rms]): no tanh law fits these points" MAXREL
    }
    dict create params $p rms_rel $rms max_rel $mx iterations $iters starts [llength $starts] tied $tied
}

# Adds one row r of a least-squares system with target 1 to its normal equations A x = y:
# A += r r', y += r (A and y named in the caller).
proc fit::normal_add {aname yname row} {
    upvar 1 $aname a $yname y
    set n [llength $row]
    for {set i 0} {$i < $n} {incr i} {
        set ri [lindex $row $i]
        lset y $i [expr {[lindex $y $i] + $ri}]
        for {set j 0} {$j < $n} {incr j} { lset a $i $j [expr {[lindex $a $i $j] + $ri * [lindex $row $j]}] }
    }
}

# The internal start vector at section centres VT (3) and common width W: c0, cb, dc_i from the
# least squares of sum ((c0 + cb (1-b) + sum dc_i h_i) / C - 1)^2; a negative dc_i is raised to 1 fF.
# "" when that system is singular.
proc fit::linstart {vt w bs vs cs} {
    set n 5
    set a [lrepeat $n [lrepeat $n 0.0]]
    set y [lrepeat $n 0.0]
    foreach b $bs v $vs c $cs {
        set row [list [expr {1.0 / $c}] [expr {(1.0 - $b) / $c}]]
        foreach vi $vt { lappend row [expr {(1.0 + tanh(($v - $vi) / $w)) / 2.0 / $c}] }
        normal_add a y $row
    }
    set x [solve $a $y 1e-12]
    if {$x eq ""} { return "" }
    lassign $x c0 cb
    set th [list $c0 $cb]
    foreach vi $vt d [lrange $x 2 4] { lappend th [expr {sqrt(max($d, 1e-3))}] $vi [expr {log($w)}] }
    return $th
}

# fit::linstart for the tied law: one dc for the three sections, c0, cb and dc from the least
# squares of sum ((c0 + cb (1-b) + dc sum_i h_i) / C - 1)^2; the tied variables {c0 cb s v1 v2 v3 u}.
proc fit::linstartt {vt w bs vs cs} {
    set n 3
    set a [lrepeat $n [lrepeat $n 0.0]]
    set y [lrepeat $n 0.0]
    foreach b $bs v $vs c $cs {
        set h 0.0
        foreach vi $vt { set h [expr {$h + (1.0 + tanh(($v - $vi) / $w)) / 2.0}] }
        set row [list [expr {1.0 / $c}] [expr {(1.0 - $b) / $c}] [expr {$h / $c}]]
        normal_add a y $row
    }
    set x [solve $a $y 1e-12]
    if {$x eq ""} { return "" }
    lassign $x c0 cb d
    concat [list $c0 $cb [expr {sqrt(max($d, 1e-3))}]] $vt [list [expr {log($w)}]]
}

proc fit::poly2 {points x0} {
    if {![finite $x0]} { fail fit::poly2 "x0 '$x0' is not a finite number" USAGE }
    set xs {}; set ys {}
    set i 0
    foreach pt $points {
        incr i
        if {[catch {llength $pt} np] || $np != 2 || ![finite [lindex $pt 0]] || ![finite [lindex $pt 1]]} {
            fail fit::poly2 "point $i '$pt' is not 2 finite numbers" POINT
        }
        lappend xs [expr {double([lindex $pt 0]) - $x0}]
        lappend ys [expr {double([lindex $pt 1])}]
    }
    if {[llength $xs] < 3} { fail fit::poly2 "[llength $xs] points, at least 3 needed" FEW }
    # scaled columns 1, t/s, (t/s)^2; modified Gram-Schmidt QR; rank loss below 1e-9 of a column
    set s 0.0
    foreach t $xs { if {abs($t) > $s} { set s [expr {abs($t)}] } }
    if {$s == 0} { fail fit::poly2 "singular system (every x equal)" SINGULAR }
    set cols [list [lmap t $xs {expr {1.0}}] [lmap t $xs {expr {$t / $s}}] [lmap t $xs {expr {($t / $s) ** 2}}]]
    set q {}
    set r [lrepeat 3 [lrepeat 3 0.0]]
    for {set j 0} {$j < 3} {incr j} {
        set a [lindex $cols $j]
        set n0 [expr {sqrt([sumsq $a])}]
        for {set k 0} {$k < $j} {incr k} {
            set qk [lindex $q $k]
            set d 0.0
            foreach x $qk y $a { set d [expr {$d + $x * $y}] }
            lset r $k $j $d
            set a [lmap x $a y $qk {expr {$x - $d * $y}}]
        }
        set nn [expr {sqrt([sumsq $a])}]
        if {!($nn > 1e-9 * $n0)} { fail fit::poly2 "singular system (fewer than 3 distinct x)" SINGULAR }
        lset r $j $j $nn
        lappend q [lmap x $a {expr {$x / $nn}}]
    }
    set qy {}
    foreach qk $q {
        set d 0.0
        foreach x $qk y $ys { set d [expr {$d + $x * $y}] }
        lappend qy $d
    }
    set c [lrepeat 3 0.0]
    for {set i 2} {$i >= 0} {incr i -1} {
        set v [lindex $qy $i]
        for {set j [expr {$i + 1}]} {$j < 3} {incr j} { set v [expr {$v - [lindex $r $i $j] * [lindex $c $j]}] }
        lset c $i [expr {$v / [lindex $r $i $i]}]
    }
    lassign $c c0 c1 c2
    list $c0 [expr {$c1 / $s}] [expr {$c2 / ($s * $s)}]
}
