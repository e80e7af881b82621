# merge.test -- layout/merge.tcl: Magic's parallel fingers merged into one MOS per device, and the
# metal 4 to metal 3 capacitance that Magic counts through each MIM's top plate taken out (M2); a
# drain-on-source device's junction counted once (N2); the isolated p-wells' junctions added.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases merge]
set script [file join $here .. layout merge.tcl]
source $script

proc merged {name} {
    set f [open [file join $::cases $name.spice]]; set t [read $f]; close $f
    lindex [merge_netlist $t $name.spice] 0
}
# the merged MOS lines as {d g s b model {k v ...}}
proc moslines {text} {
    set r {}
    foreach l [split $text \n] {
        if {![string match XM* $l]} continue
        set w [regexp -inline -all {\S+} $l]
        set p {}
        foreach kv [lrange $w 6 end] { lassign [split $kv =] k v; lappend p $k $v }
        lappend r [list {*}[lrange $w 1 5] $p]
    }
    return $r
}
proc near {x want} { expr {abs($x - $want) <= 1e-9 * max(1.0, abs($want)) ? "ok" : "got $x, want $want"} }
proc sizes {p want} { lmap {k v} $want { near [dict get $p $k] $v } }

test merge-two {two fingers into one device: widths, count, areas and perimeters summed; C kept} -body {
    set t [merged two]
    set m [moslines $t]
    lassign [lindex $m 0] d g s b model p
    list [llength $m] $d $g $s $b [sizes $p {w 10 l 0.5 nf 2 ad 2.175 as 1.45 pd 15.87 ps 10.58}] \
        [regexp -line {^Cw0 dp vss 1.5e-15$} $t]
} -result {1 dp vg sp vss {ok ok ok ok ok ok ok} 1}

test merge-flipped {a finger drawn the other way round: its source area counts as drain and back} -body {
    set m [moslines [merged flipped]]
    lassign [lindex $m 0] d g s b model p
    list [llength $m] $d $s [sizes $p {w 10 nf 2 ad 21 as 12 pd 43 ps 34}]
} -result {1 dp sp {ok ok ok ok ok ok}}

test merge-apart {other nets, gate or length stay apart; equal ones merge; MIM, resistor, C verbatim} -body {
    set t [merged apart]
    set m [moslines $t]
    set first [lindex $m 0]
    list [llength $m] [lmap x $m {lrange $x 0 3}] [lmap x $m {dict get [lindex $x 5] l}] \
        [sizes [lindex $first 5] {w 8 nf 2 ad 18 as 22 pd 20 ps 24}] \
        [regexp -line {^X4 dp sp sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6$} $t] \
        [regexp -line {^X5 vb dn vss sky130_fd_pr__res_high_po_0p35 l=10$} $t] \
        [regexp -line {^Cw1 dp dn 8.5e-14$} $t]
} -result {4 {{dp vg sp vss} {dn vg sn vss} {dp vb sp vss} {dp vg sp vss}} {0.5 0.5 0.5 0.15} {ok ok ok ok ok ok} 1 1 1}

test merge-garbled {a garbled size fails and names the line} -body {
    list [catch {merged garbled} e] [string match "line 4: not key=number: 'w5l=0.5'*" $e]
} -result {1 1}

test merge-nokey {a MOS with no drain area fails} -body {
    list [catch {merged nokey} e] $e
} -result {1 {line 4: X1 has no ad}}

test merge-unknown {an element that Magic does not write fails} -body {
    list [catch {merged unknown} e] [string match "line 4: unknown element*" $e]
} -result {1 1}

test merge-script {as a script: writes the merged file, exit 0; a garbled input exits 1 and writes nothing} -body {
    set dir [temporaryDirectory]
    set ok [file join $dir ok.spice]; set bad [file join $dir bad.spice]
    set rc1 [catch {exec [info nameofexecutable] $script [file join $cases two.spice] $ok} out1]
    set t [viewFile $ok]
    set rc2 [catch {exec [info nameofexecutable] $script [file join $cases garbled.spice] $bad} out2]
    set r [list $rc1 [string match "merge: 2 MOS fingers into 1 devices*" $out1] \
        [string match "*(generated)*" $t] [llength [moslines $t]] $rc2 [file exists $bad]]
    file delete $ok $bad
    set r
} -result {0 1 1 1 1 0}

test merge-dos {drain on source: the node's 7.25 um2, 52.9 um counted once (not the sum 11.6, nor it over 1.5 or 2), split 2 of 5 strips to the drain; the ordinary device's sums unchanged} -body {
    set m [moslines [merged dos]]
    set r {}
    foreach x $m {
        lassign $x d g s b model p
        if {$d eq "vx"} {
            lappend r [list $d $g $s $b [sizes $p {w 20 l 0.5 nf 4 ad 2.9 as 4.35 pd 21.16 ps 31.74}]]
        } else {
            lappend r [list $d $g $s $b [sizes $p {w 10 l 0.5 nf 2 ad 2.175 as 1.45 pd 15.87 ps 10.58}]]
        }
    }
    list [llength $m] {*}$r
} -result {2 {vx vt vx vx {ok ok ok ok ok ok ok}} {dp vg sp vss {ok ok ok ok ok ok ok}}}

test merge-dos-split {drain on source, one finger: the node split in two halves; nf odd splits evenly, nf even gives the outer strip to the source} -body {
    list [one_node {{X0 1.45 2.9 5.29 10.58}} 1 t] [one_node {{X0 0.5 3.0 1 6.0} {X1 0.5 0 1 0}} 2 t]
} -result {{1.45 1.45 5.29 5.29} {1.0 2.0 2.0 4.0}}

test merge-dos-spread {drain on source with the whole-node count on two fingers fails and names the net} -body {
    list [catch {merged dos_spread} e] [string match "drain on source, vx (fingers X0 ...): the larger junction column (as, 14.5 um2) is non-zero on 2 fingers*" $e]
} -result {1 1}

# the MIM plate correction on a merged case: {text report removed total}
proc corrected {name} { mim_correct [merged $name] }
# a capacitor's value in fF from a netlist's text
proc cap_ff {text name} {
    foreach l [split $text \n] {
        set w [regexp -inline -all {\S+} $l]
        if {[lindex $w 0] eq $name} { return [expr {[lindex $w 3] * 1e15}] }
    }
    error "no $name"
}
proc near_ff {x want} { expr {abs($x - $want) <= 1e-4 ? "ok" : "got $x fF, want $want fF"} }

test merge-mim-dc {dC of one unit: Magic's lone-unit figures less its count with capm shielding} -body {
    # 15.6 um: 22173.1 - 1868.28 aF; 10 um: 9487.27 - 1180.42 aF; 15.6 x 10 either way: 12988.25 aF
    list [near_ff [expr {[mim_dc 15.6 15.6]*1e15}] 20.3048] [near_ff [expr {[mim_dc 10 10]*1e15}] 8.30685] \
        [near_ff [expr {[mim_dc 15.6 10]*1e15}] 12.98824] [near_ff [expr {[mim_dc 10 15.6]*1e15}] 12.98824] \
        [mim_dc 0.1 0.1]
} -result {ok ok ok ok 0.0}

test merge-mim-one {one 15.6 x 10 um unit: 12.988 fF taken from the larger of its plates' two capacitors; the rest kept} -body {
    lassign [corrected mim_one] t report removed total
    list [near_ff [cap_ff $t Cw0] 2.01176] [near_ff [cap_ff $t Cw1] 5.0] [near_ff [cap_ff $t Cw2] 40.0] \
        [near_ff [expr {$removed*1e15}] 12.98824] [near_ff [expr {$total*1e15}] 60.0] \
        [lmap r $report {lrange $r 0 2}] [near_ff [expr {[lindex $report 0 3]*1e15}] 20.0] \
        [regexp -line {^X2 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6$} $t] \
        [regexp -line {^\* MIM plate correction: 12.99 fF of Magic's 60 fF .* 1 MIM units; 1 with both plates on one net\)$} $t]
} -result {ok ok ok ok ok {{dp sp 1}} ok 1 1}

test merge-mim-short {a plate pair with less Magic capacitance (10 fF) than its MIM's dC (20.30 fF) fails} -body {
    list [catch {corrected mim_short} e] [string match "MIM plates dp-sp: Magic gives 10 fF between them, less than the 20.3 fF to remove (1 units)*" $e]
} -result {1 1}

test merge-mim-half {the correction may take at most half of Magic's capacitance: 20.30 of 35 fF fails, of 41 fF passes} -body {
    set bad [list [catch {corrected mim_half} e] [string match "*would remove 20.3 fF of Magic's 35 fF wiring capacitance, more than half" $e]]
    lassign [corrected mim_half_ok] t report removed total
    list {*}$bad [near_ff [cap_ff $t Cw0] 4.6952] [near_ff [cap_ff $t Cw1] 16.0]
} -result {1 1 ok ok}

test merge-mim-garbled {a MIM with no w, and a MIM of a kind with no derived correction, fail} -body {
    list [catch {corrected mim_now} e1] $e1 [catch {corrected mim_m32} e2] [string match "no plate correction derived for sky130_fd_pr__cap_mim_m3_2: X1 dp sp *" $e2]
} -result {1 {X1 has no w > 0: X1 dp sp sky130_fd_pr__cap_mim_m3_1 l=15.6} 1 1}

test merge-mim-script {as a script: corrects by default and prints per pair and total; -magic keeps Magic's count; a MIM with no capacitance between its plates, or no input, exits 1 and writes nothing} -body {
    set dir [temporaryDirectory]
    set c [file join $dir c.spice]; set m [file join $dir m.spice]; set bad [file join $dir bad.spice]
    set rc1 [catch {exec [info nameofexecutable] $script [file join $cases mim_one.spice] $c} out1]
    set rc2 [catch {exec [info nameofexecutable] $script -magic [file join $cases mim_one.spice] $m} out2]
    set tc [viewFile $c]; set tm [viewFile $m]
    set rc3 [catch {exec [info nameofexecutable] $script [file join $cases apart.spice] $bad} out3]
    set rc4 [catch {exec [info nameofexecutable] $script [file join $cases nosuch.spice] $bad} out4]
    set r [list $rc1 [regexp -line {^merge: MIM plates dp +sp +1 units: Magic +20.000 fF, removed +12.988 fF, kept +7.012 fF$} $out1] \
        [regexp -line {^merge: MIM plate correction removed 12.988 fF of Magic's 60.000 fF wiring capacitance \(21.6 %\)$} $out1] \
        [near_ff [cap_ff $tc Cw0] 2.01176] \
        $rc2 [string match "*-magic: Magic's capacitances kept as extracted*" $out2] [near_ff [cap_ff $tm Cw0] 15.0] \
        [string match "*(-magic: no MIM plate correction)*" $tm] \
        $rc3 [string match "*MIM plates dp-sp: Magic gives 0 fF*" $out3] $rc4 [string match "merge: *nosuch.spice*" $out4] \
        [file exists $bad]]
    file delete $c $m
    set r
} -result {0 1 1 ok 0 1 ok 1 1 1 1 1 0}

# the p-well junctions on the merged dos case (the drain-on-source device's body is vx)
proc pwcase {name} { set f [open [file join $::cases $name]]; set t [read $f]; close $f; return $t }
test merge-pwell {one p-well of 100 um2, 40 um: Cpw_vx vx vdd 34.584 fF (kit pw2dn at tt, 1.75 V reverse) before .ends} -body {
    set t [string map {".subckt t dp" ".subckt t vdd dp"} [merged dos]]
    lassign [pwell_caps $t [pwcase pwell_ok.txt] pwell_ok.txt] t2 report
    set lines [split $t2 \n]
    set i [lsearch -regexp $lines {^Cpw_vx }]
    list [near_ff [expr {[pw_cap 100 40]*1e15}] 34.58358] [lrange [lindex $lines $i] 0 2] \
        [near_ff [cap_ff $t2 Cpw_vx] 34.58358] [string match .ends* [lindex $lines [expr {$i+1}]]] \
        [list [lindex $report 0 0] {*}[lmap x [lrange [lindex $report 0] 1 end] {format %.6g $x}]]
} -result {ok {Cpw_vx vx vdd} ok 1 {vx 100 40 3.45836e-14}}

test merge-pwell-bad {p-wells: a garbled line, a net that is no body, a body with no p-well, no vdd: each fails} -body {
    set t [string map {".subckt t dp" ".subckt t vdd dp"} [merged dos]]
    list [catch {pwell_caps $t [pwcase pwell_garbled.txt] g.txt} e1] [string match "g.txt line 1: not 'net area_um2 perimeter_um': vx 100" $e1] \
        [catch {pwell_caps $t [pwcase pwell_nonet.txt] n.txt} e2] [string match "n.txt line 2: vq is no nfet's body in the netlist (no such net)" $e2] \
        [catch {pwell_caps $t "" none} e3] [string match "nfet body vx is off the substrate (vss), an isolated p-well, and has no line in none" $e3] \
        [catch {pwell_caps [merged dos] [pwcase pwell_ok.txt] ok.txt} e4] [string match "no net vdd *" $e4] \
        [catch {pwell_caps $t "vx 100 40\nvx 100 40\n" d.txt} e5] [string match "d.txt line 2: vx twice" $e5]
} -result {1 1 1 1 1 1 1 1 1 1}

test merge-pwell-script {as a script: -pwell adds and prints the p-well capacitors; a missing or garbled p-well file exits 1 and writes nothing} -body {
    set dir [temporaryDirectory]
    set in [file join $dir dos_vdd.spice]; set out [file join $dir pw.spice]; set bad [file join $dir pwbad.spice]
    set f [open $in w]; puts -nonewline $f [string map {".subckt t dp" ".subckt t vdd dp"} [pwcase dos.spice]]; close $f
    set rc1 [catch {exec [info nameofexecutable] $script -magic -pwell [file join $cases pwell_ok.txt] $in $out} out1]
    set t [viewFile $out]
    set rc2 [catch {exec [info nameofexecutable] $script -magic -pwell [file join $cases nosuch.txt] $in $bad} out2]
    set rc3 [catch {exec [info nameofexecutable] $script -magic -pwell [file join $cases pwell_garbled.txt] $in $bad} out3]
    set rc4 [catch {exec [info nameofexecutable] $script -magic $in $bad} out4]
    set r [list $rc1 [regexp -line {^merge: p-well vx +100.000 um2 +40.000 um: Cpw_vx vx vdd 34.584 fF} $out1] \
        [regexp -line {^merge: drain on source, XM\d+ on vx: .* ad=2.9 as=4.35 pd=21.16 ps=31.74$} $out1] \
        [near_ff [cap_ff $t Cpw_vx] 34.58358] $rc2 [string match "merge: *nosuch.txt*" $out2] \
        $rc3 [string match "merge: *line 1: not 'net area_um2*" $out3] $rc4 [string match "merge: nfet body vx *" $out4] [file exists $bad]]
    file delete $in $out
    set r
} -result {0 1 1 ok 1 1 1 1 1 1 0}

cleanupTests
