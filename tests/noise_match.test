# noise_match.test -- meas/noise_match.tcl: the constant-frequency sweep's table from the bench's two
# parts (known answers; the .noise dumps are pn_ok's, F = 4 with gp 2 mS at 300 K for |Z|^2 = 1e5,
# and fc = 3 MHz; cases written here under tcltest's temporary directory).
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. meas noise_match.tcl]
set ok [file join $here cases pn_ok]

proc near {x want tol} { expr {$x ne "" && abs($x - $want) <= $tol ? "ok" : "got '$x', want $want +- $tol"} }
# A case folder: parts p0, p1 (text), and the dumps of points found.
proc mkcase {name p0 p1 found} {
    set d [makeDirectory $name]
    foreach part {0 1} text [list $p0 $p1] {
        if {$text ne "-"} { set f [open [file join $d nm_p$part.par] w]; puts -nonewline $f $text; close $f }
    }
    foreach k $found {
        file copy [file join $::ok pn_b0_v04_f0.txt] [file join $d nm_${k}_f0.txt]
        file copy [file join $::ok pn_b1_v04_1m.txt] [file join $d nm_${k}_1m.txt]
    }
    return $d
}
# A point found: Q from dbdw (Q = 2 pi f0 dbdw / (2 gp)), amplitude ad
proc pt {k q ad} {
    set dbdw [expr {$q == 10 ? 3.535009008648905e-12 : 2.828007206919124e-12}]
    return "m1w_$k 1000\nm1l_$k 0.75\nnc1_$k 4\nc2_pf_$k 0.5\nfound_$k 1\ndead_$k 0\nf0_$k 1.8e9\nn_$k 0.3\ngnet_$k -0.002\nzmag2_$k 1e5\ndbdw_$k $dbdw\nfl_$k 1.8e9\nad_$k $ad\n"
}
set head "npts_planned 3\nf_target 1.8e9\n"
set dead3 "m1w_3 400\nm1l_3 0.75\nnc1_3 8\nc2_pf_3 0\nfound_3 0\ndead_3 1\n"
proc run {d} {
    set rc [catch {exec tclsh $::script $d 2>@1} out]
    list $rc $out
}
# Leeson at 1 MHz, 300.15 K: Q 10, ad 1 V: -119.69 dBc/Hz; Q 8, ad 0.5 V: -111.73 (6 dB from the
# amplitude, 1.9 from Q)
proc leeson_of {out k} {
    foreach line [split $out \n] {
        if {[regexp "^$k +" $line]} { return [lindex $line end] }
    }
    return ""
}

test nm-known {two points and one out of reach: Leeson, margin (1 - Gnet / gp) and F known} -body {
    set d [mkcase known "$head[pt 1 10 1.0]${dead3}done 1\n" "$head[pt 2 8 0.5]done 1\n" {1 2}]
    lassign [run $d] rc out
    set l1 [leeson_of $out 1]; set l2 [leeson_of $out 2]
    set line1 [lsearch -inline -regexp [split $out \n] {^1 }]
    list $rc [near $l1 -119.69 0.01] [near $l2 -111.73 0.01] [near [lindex $line1 8] 4.0 0.01] \
        [near [lindex $line1 9] [expr {1 + 0.002 / (2e-3 * 300.0 / 300.15)}] 0.01] \
        [string match "*3 *out of reach*" $out] [string match "*least Leeson term: -119.69 *point 1:*" $out]
} -result {0 ok ok ok ok 1 1}

test nm-swapped {the same two points in the other order: the least is point 2} -body {
    set d [mkcase swapped "$head[pt 1 8 0.5]${dead3}done 1\n" "$head[pt 2 10 1.0]done 1\n" {1 2}]
    lassign [run $d] rc out
    list $rc [string match "*least Leeson term: -119.69 *point 2:*" $out]
} -result {0 1}

test nm-missing-part {a missing part fails} -body {
    set d [mkcase nopart "$head[pt 1 10 1.0]${dead3}done 1\n" - {1}]
    lassign [run $d] rc out
    list $rc [string match "*nm_p1.par*" $out]
} -result {1 1}

test nm-unfinished {a part that did not end (no done) fails} -body {
    set d [mkcase undone "$head[pt 1 10 1.0]${dead3}done 1\n" "$head[pt 2 8 0.5]" {1 2}]
    lassign [run $d] rc out
    list $rc [string match "*done*" $out]
} -result {1 1}

test nm-lost-point {a point in neither part fails} -body {
    set d [mkcase lost "$head[pt 1 10 1.0]done 1\n" "$head[pt 2 8 0.5]done 1\n" {1 2}]
    lassign [run $d] rc out
    list $rc [string match "*point 3 is in neither part*" $out]
} -result {1 1}

test nm-garbled {a garbled value fails} -body {
    set d [mkcase garbled "$head[string map {{ad_1 1.0} {ad_1 x1.0}} [pt 1 10 1.0]]${dead3}done 1\n" "$head[pt 2 8 0.5]done 1\n" {1 2}]
    lassign [run $d] rc out
    list $rc [string match "*not a number*" $out]
} -result {1 1}

test nm-nodump {a point found without its .noise dump fails} -body {
    set d [mkcase nodump "$head[pt 1 10 1.0]${dead3}done 1\n" "$head[pt 2 8 0.5]done 1\n" {1}]
    lassign [run $d] rc out
    list $rc [string match "*nm_2_f0.txt*" $out]
} -result {1 1}

cleanupTests
