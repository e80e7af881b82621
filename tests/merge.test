# merge.test -- layout/merge.tcl: Magic's parallel fingers merged into one MOS per device.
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

cleanupTests
