# wave.tcl -- waveform reading and measuring for the wing-tune post scripts (namespace wave).
#
# Reads what the benches write with ngspice `wrdata` (set wr_singlescale, set wr_vecnames) and
# `echo "name value" >> file`, and measures periodic waveforms on linear interpolation between
# samples. Every failure raises a Tcl error with errorcode {MEAS ...} and a message that starts
# with the file or quantity concerned; nothing is ever returned as zero or skipped.
#
#   wave::dir                          SIGNOFF_DIR, or "." when it is unset
#   wave::read_dat FILE NCOLS          -> list of NCOLS columns (lists of doubles). First line: NCOLS
#                                         names; every other line: NCOLS decimal numbers; the file
#                                         ends in a newline (else truncated); time rises strictly
#                                         (a row repeating the previous time exactly is dropped).
#   wave::read_par FILE KEYS           -> dict name -> value; lines "name value", blank lines
#                                         ignored; each key of KEYS present once and numeric.
#   wave::cover T T0 T1 WHAT           fails unless the samples span [T0, T1] (to 0.1% of it)
#   wave::crossings T Y ?LEVEL? ?DIR? ?T0? ?T1?
#                                      -> times where Y crosses LEVEL (DIR rise|fall), linear
#                                         interpolation; a rising crossing goes from < LEVEL to >= LEVEL
#   wave::cycles T Y T0 T1 ?N? ?LEVEL? -> the last N+1 rising crossings in [T0, T1] (N full periods);
#                                         fewer -> error {MEAS FEW}
#   wave::freq T Y T0 T1 ?N? ?LEVEL?   -> N / (t_last - t_first) over those crossings, Hz
#   wave::amp T Y T0 T1 ?N? ?LEVEL?    -> (max - min) / 2 over the span of those N periods
#   wave::extremes T Y TA TB           -> {min max} over [TA, TB]; an interior extreme sample is
#                                         refined by the parabola through it and its neighbours
#   wave::at T Y TQ                    -> Y interpolated at TQ (inside the data, to 1e-6 of its span)
#   wave::resample T Y TQLIST          -> Y interpolated at each of the sorted times TQLIST
#   wave::integral T Y TA TB           -> trapezoidal integral over [TA, TB] (ends interpolated)
#   wave::mean T Y TA TB               -> integral / (TB - TA)
#   wave::phase T A B T0 T1 ?N?        -> phase of B against A in degrees, [0, 360): each about its
#                                         own mean over the last N periods of A; 360 (tb - ta) / T
#                                         per period from each rising crossing of A to the next of
#                                         B, circular mean over the N periods
#   wave::antiphase_err PHASE          -> | PHASE - 180 |
#   wave::first_reach T Y T0 T1 LEVEL  -> first time in [T0, T1] where |Y| >= LEVEL (interpolated)
#   wave::dft T Y F0 TA TB             -> {re im}: fundamental phasor X at F0 over [TA, TB] (whole
#                                         cycles, rectangular window), Y ~ Re(X exp(j w (t - TA))),
#                                         exact for the piecewise-linear waveform
#   wave::fail WHAT MSG ?CODE?         raise a measurement error "WHAT: MSG"
#   wave::fmt X                        number as printed in figures (%.7g)

namespace eval wave {
    # one decimal number as ngspice writes it (no hex, no nan/inf)
    variable num {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc wave::fail {what msg {code {}}} {
    return -code error -errorcode [list MEAS {*}$code] "$what: $msg"
}

proc wave::fmt {x} { format %.7g $x }

proc wave::dir {} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} { return $::env(SIGNOFF_DIR) }
    return .
}

# Read a file whole; it must exist, hold something and end in a newline.
proc wave::slurp {file} {
    if {![file exists $file]} { fail $file "missing file" }
    if {![file readable $file]} { fail $file "file not readable" }
    set fh [open $file r]
    set text [read $fh]
    close $fh
    if {[string trim $text] eq ""} { fail $file "empty file" }
    if {[string index $text end] ne "\n"} {
        fail $file "truncated: the last line does not end in a newline"
    }
    return $text
}

# Open a data file: it must exist, hold something and end in a newline (else it was cut short).
proc wave::open_data {file} {
    if {![file exists $file]} { fail $file "missing file" }
    if {![file readable $file]} { fail $file "file not readable" }
    if {[file size $file] == 0} { fail $file "empty file" }
    set fh [open $file r]
    fconfigure $fh -translation binary
    seek $fh -1 end
    set last [read $fh 1]
    if {$last ne "\n"} {
        close $fh
        fail $file "truncated: the last line does not end in a newline"
    }
    seek $fh 0 start
    fconfigure $fh -translation auto -buffersize 1000000
    return $fh
}

# The file is read a line at a time by a loop written out for NCOLS columns (v0 v1 ...), so that
# Tcl compiles it. A line passes when it has NCOLS fields and scan reads NCOLS decimal numbers from
# it with nothing left (scan takes no nan or hex; inf is caught by the range check at the end).
# Blank lines may only close the file. A line refused is diagnosed by wave::bad.
proc wave::read_dat {file ncols} {
    set fh [open_data $file]
    set head [regexp -all -inline {\S+} [gets $fh]]
    if {[llength $head] == 0} { close $fh; fail $file "no header line" }
    if {[llength $head] != $ncols} {
        close $fh
        fail $file "header has [llength $head] column names, expected $ncols"
    }
    set vars {}
    set keep {}
    set cols {}
    set init {}
    for {set c 0} {$c < $ncols} {incr c} {
        lappend vars v$c
        append keep "lappend col$c \$v$c\n"
        lappend cols "\$col$c"
        append init "set col$c {}\n"
    }
    set body [string map [list @COUNT $ncols @FMT [string repeat "%g " $ncols]%s @VARS $vars \
            @KEEP $keep @COLS [join $cols " "] @INIT $init] {
        set lno 1
        set tprev -Inf
        set blank 0
        @INIT
        while {[gets $fh line] >= 0} {
            incr lno
            if {[llength $line] != @COUNT || [scan $line "@FMT" @VARS rest] != @COUNT} {
                if {[string is space $line]} { incr blank; continue }
                bad $file $lno $line @COUNT
            }
            if {$blank} { fail $file "line [expr {$lno - 1}]: blank line inside the data" }
            if {$v0 <= $tprev} {
                if {$v0 == $tprev} continue
                fail $file "line $lno: time goes back ($v0 after $tprev)"
            }
            set tprev $v0
            @KEEP
        }
        list @COLS
    }]
    set rc [catch {apply [list {fh file} $body [namespace current]] $fh $file} out opts]
    close $fh
    if {$rc} { return -options $opts $out }
    if {[llength [lindex $out 0]] < 2} { fail $file "fewer than two data lines" }
    set c 0
    foreach col $out {
        incr c
        if {!([tcl::mathfunc::max {*}$col] < 1e300 && [tcl::mathfunc::min {*}$col] > -1e300)} {
            fail $file "column $c: a value out of range"
        }
    }
    return $out
}

# Why a data line was refused: its field count, or its first field that is not a number.
proc wave::bad {file lno line ncols} {
    variable num
    set tok [regexp -all -inline {\S+} $line]
    if {[llength $tok] != $ncols} {
        fail $file "line $lno: [llength $tok] fields, expected $ncols (ragged or truncated)"
    }
    foreach x $tok {
        if {![regexp "^$num\$" $x]} { fail $file "line $lno: non-numeric field '$x'" }
    }
    fail $file "line $lno: unreadable '$line'"
}

proc wave::read_par {file keys} {
    variable num
    set d {}
    set lno 0
    foreach line [split [slurp $file] "\n"] {
        incr lno
        set tok [regexp -all -inline {\S+} $line]
        if {[llength $tok] == 0} continue
        if {[llength $tok] != 2} { fail $file "line $lno: expected 'name value', got '[string trim $line]'" }
        lassign $tok k v
        if {![regexp "^$num\$" $v] || !(abs(double($v)) < 1e300)} {
            fail $file "line $lno: value of $k is not a number: '$v'"
        }
        if {[dict exists $d $k]} { fail $file "line $lno: $k given twice" }
        dict set d $k [expr {double($v)}]
    }
    foreach k $keys {
        if {![dict exists $d $k]} { fail $file "required key '$k' missing" }
    }
    return $d
}

# Index of the last sample at or before tq (-1 if tq precedes the data).
proc wave::idx {t tq} { lsearch -sorted -real -bisect $t $tq }

proc wave::cover {t t0 t1 what} {
    set tol [expr {1e-3 * abs($t1 - $t0)}]
    if {!($t1 > $t0)} { fail $what "empty window \[$t0, $t1\]" }
    if {[lindex $t 0] > $t0 + $tol} { fail $what "data start at [lindex $t 0] s, after the window start $t0 s" }
    if {[lindex $t end] < $t1 - $tol} { fail $what "data end at [lindex $t end] s, before the window end $t1 s" }
}

proc wave::crossings {t y {level 0.0} {dir rise} {t0 -1e300} {t1 1e300}} {
    set i0 [expr {max(0, [idx $t $t0])}]
    set i1 [expr {min([llength $t] - 1, [idx $t $t1] + 1)}]
    set out {}
    set ta [lindex $t $i0]
    set ya [lindex $y $i0]
    foreach tb [lrange $t $i0+1 $i1] yb [lrange $y $i0+1 $i1] {
        if {$dir eq "rise" ? ($ya < $level && $yb >= $level) : ($ya > $level && $yb <= $level)} {
            set tc [expr {$ta + ($level - $ya) * ($tb - $ta) / double($yb - $ya)}]
            if {$tc >= $t0 && $tc <= $t1} { lappend out $tc }
        }
        set ta $tb
        set ya $yb
    }
    return $out
}

proc wave::cycles {t y t0 t1 {n 20} {level 0.0}} {
    set c [crossings $t $y $level rise $t0 $t1]
    if {[llength $c] < $n + 1} {
        fail "window \[$t0, $t1\] s" "too few cycles: [llength $c] rising crossings, need [expr {$n + 1}]" FEW
    }
    lrange $c end-$n end
}

proc wave::freq {t y t0 t1 {n 20} {level 0.0}} {
    set c [cycles $t $y $t0 $t1 $n $level]
    expr {$n / double([lindex $c end] - [lindex $c 0])}
}

proc wave::amp {t y t0 t1 {n 20} {level 0.0}} {
    set c [cycles $t $y $t0 $t1 $n $level]
    lassign [extremes $t $y [lindex $c 0] [lindex $c end]] lo hi
    expr {($hi - $lo) / 2.0}
}

# Vertex value of the parabola through samples i-1, i, i+1 (the sample itself if not a vertex there).
proc wave::vertex {t y i} {
    set y1 [lindex $y $i]
    if {$i < 1 || $i >= [llength $t] - 1} { return $y1 }
    set t1 [lindex $t $i]
    set d0 [expr {[lindex $t $i-1] - $t1}]
    set d2 [expr {[lindex $t $i+1] - $t1}]
    set s0 [expr {([lindex $y $i-1] - $y1) / double($d0)}]
    set s2 [expr {([lindex $y $i+1] - $y1) / double($d2)}]
    set c [expr {($s2 - $s0) / double($d2 - $d0)}]
    if {$c == 0} { return $y1 }
    set b [expr {$s2 - $c * $d2}]
    set x [expr {-$b / (2.0 * $c)}]
    if {$x < $d0 || $x > $d2} { return $y1 }
    expr {$y1 - $b * $b / (4.0 * $c)}
}

proc wave::extremes {t y ta tb} {
    set lo [at $t $y $ta]
    set hi $lo
    set ilo -1
    set ihi -1
    set yb [at $t $y $tb]
    if {$yb < $lo} { set lo $yb }
    if {$yb > $hi} { set hi $yb }
    set i0 [expr {[idx $t $ta] + 1}]
    set i1 [idx $t $tb]
    for {set i $i0} {$i <= $i1} {incr i} {
        set v [lindex $y $i]
        if {$v > $hi} { set hi $v; set ihi $i }
        if {$v < $lo} { set lo $v; set ilo $i }
    }
    if {$ihi >= 0} { set hi [expr {max($hi, [vertex $t $y $ihi])}] }
    if {$ilo >= 0} { set lo [expr {min($lo, [vertex $t $y $ilo])}] }
    list $lo $hi
}

# A time outside the data by less than 1e-6 of its span (a window end rounded) is taken at the end.
proc wave::clamp {t tq} {
    set first [lindex $t 0]
    set last [lindex $t end]
    set tol [expr {1e-6 * ($last - $first)}]
    if {$tq < $first - $tol || $tq > $last + $tol} {
        fail "interpolation" "time $tq s outside the data \[$first, $last\] s"
    }
    expr {min(max($tq, $first), $last)}
}

proc wave::at {t y tq} {
    set tq [clamp $t $tq]
    set i [idx $t $tq]
    if {$i == [llength $t] - 1} { return [lindex $y end] }
    set ta [lindex $t $i]
    set ya [lindex $y $i]
    expr {$ya + ([lindex $y $i+1] - $ya) * ($tq - $ta) / double([lindex $t $i+1] - $ta)}
}

proc wave::resample {t y tq} {
    set n [llength $t]
    set out {}
    set i 0
    foreach q $tq {
        set q [clamp $t $q]
        while {$i < $n - 2 && [lindex $t $i+1] < $q} { incr i }
        set ta [lindex $t $i]
        set ya [lindex $y $i]
        lappend out [expr {$ya + ([lindex $y $i+1] - $ya) * ($q - $ta) / double([lindex $t $i+1] - $ta)}]
    }
    return $out
}

proc wave::integral {t y ta tb} {
    if {!($tb > $ta)} { fail "integral" "empty window \[$ta, $tb\]" }
    set tp $ta
    set yp [at $t $y $ta]
    set s 0.0
    set i0 [expr {[idx $t $ta] + 1}]
    set i1 [idx $t $tb]
    foreach tc [lrange $t $i0 $i1] yc [lrange $y $i0 $i1] {
        set s [expr {$s + 0.5 * ($yp + $yc) * ($tc - $tp)}]
        set tp $tc
        set yp $yc
    }
    expr {$s + 0.5 * ($yp + [at $t $y $tb]) * ($tb - $tp)}
}

proc wave::mean {t y ta tb} { expr {[integral $t $y $ta $tb] / double($tb - $ta)} }

proc wave::phase {t a b t0 t1 {n 20}} {
    # first pass about the window's mean, then about the means over the last n whole periods
    set c [cycles $t $a $t0 $t1 $n [mean $t $a $t0 $t1]]
    set ma [mean $t $a [lindex $c 0] [lindex $c end]]
    set mb [mean $t $b [lindex $c 0] [lindex $c end]]
    set ca [cycles $t $a $t0 $t1 $n $ma]
    set cb [crossings $t $b $mb rise [lindex $ca 0] $t1]
    set sx 0.0
    set sy 0.0
    set j 0
    for {set k 0} {$k < $n} {incr k} {
        set ta [lindex $ca $k]
        set tn [lindex $ca $k+1]
        while {$j < [llength $cb] && [lindex $cb $j] < $ta} { incr j }
        if {$j >= [llength $cb] || [lindex $cb $j] >= $tn} {
            fail "phase" "no rising crossing of the second signal in the period starting at $ta s"
        }
        set ph [expr {2.0 * acos(-1) * ([lindex $cb $j] - $ta) / ($tn - $ta)}]
        set sx [expr {$sx + cos($ph)}]
        set sy [expr {$sy + sin($ph)}]
    }
    set deg [expr {atan2($sy, $sx) * 180.0 / acos(-1)}]
    if {$deg < 0} { set deg [expr {$deg + 360.0}] }
    if {$deg >= 360.0} { set deg 0.0 }
    return $deg
}

proc wave::antiphase_err {phase} { expr {abs($phase - 180.0)} }

proc wave::first_reach {t y t0 t1 level} {
    set i [expr {max(0, [idx $t $t0])}]
    set n [llength $t]
    if {[lindex $t $i] < $t0} { incr i }
    for {} {$i < $n && [lindex $t $i] <= $t1} {incr i} {
        set v [lindex $y $i]
        if {abs($v) >= $level} {
            if {$i == 0 || [lindex $t $i-1] < $t0} { return [lindex $t $i] }
            set l [expr {$v >= 0 ? $level : -$level}]
            set tp [lindex $t $i-1]
            set yp [lindex $y $i-1]
            return [expr {$tp + ($l - $yp) * ([lindex $t $i] - $tp) / double($v - $yp)}]
        }
    }
    fail "window \[$t0, $t1\] s" "|signal| never reaches $level"
}

proc wave::dft {t y f0 ta tb} {
    if {!($f0 > 0)} { fail "dft" "frequency $f0 must be positive" }
    cover $t $ta $tb "dft window"
    set w [expr {2.0 * acos(-1) * $f0}]
    set tp 0.0
    set yp [at $t $y $ta]
    set i0 [expr {[idx $t $ta] + 1}]
    set i1 [idx $t $tb]
    set ts [lmap x [lrange $t $i0 $i1] {expr {$x - $ta}}]
    set ys [lrange $y $i0 $i1]
    lappend ts [expr {$tb - $ta}]
    lappend ys [at $t $y $tb]
    set re 0.0
    set im 0.0
    foreach tc $ts yc $ys {
        if {$tc <= $tp} { set yp $yc; continue }
        # integral of the straight segment times exp(-j w tau), closed form
        set s [expr {($yc - $yp) / double($tc - $tp)}]
        set c1 [expr {cos($w * $tc)}]; set n1 [expr {sin($w * $tc)}]
        set c0 [expr {cos($w * $tp)}]; set n0 [expr {sin($w * $tp)}]
        set re [expr {$re + ($c1 * $s / ($w * $w) + $n1 * $yc / $w) - ($c0 * $s / ($w * $w) + $n0 * $yp / $w)}]
        set im [expr {$im + ($c1 * $yc / $w - $n1 * $s / ($w * $w)) - ($c0 * $yp / $w - $n0 * $s / ($w * $w))}]
        set tp $tc
        set yp $yc
    }
    set k [expr {2.0 / ($tb - $ta)}]
    list [expr {$k * $re}] [expr {$k * $im}]
}
