# cpu.test -- meas/cpu.tcl: the sign-off's CPU seconds by bench (table on known records; watch on a
# live process).
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases cpu]
set script [file join $here .. meas cpu.tcl]
source $script

proc tab {name} {
    set d [file join $::cases $name]
    cpu::table [file join $d samples.txt] [file join $d time.txt] [file join $d signoff] {wing_tune core}
}
proc near {x want} { expr {abs($x - $want) <= 1e-6 ? "ok" : "got $x, want $want"} }
# rows as {label runs seconds-check}
proc rows {r want} {
    lassign $r rows total
    set out {}
    foreach row $rows w $want {
        lassign $row label n s
        lappend out [list $label $n [near $s $w]]
    }
    list $out [llength $rows] [llength $want]
}

test cpu-two {two benches, tune above pn: runs, seconds summed per bench (post script included), the rest of the total} -body {
    set r [tab two]
    list [rows $r {152.5 30 5 10 1 11.5}] [near [lindex $r 1] 210] [near [lindex $r 2] 120.5] \
        [lmap x [lindex $r 0] {lindex $x 0}] [lmap x [lindex $r 0] {lindex $x 1}]
} -result {{{{wing_tune/tune 2 ok} {wing_tune/pn 1 ok} {{wing_tune/cells/ (outside spec/)} - ok} {core/gneg 1 ok} {{core/ (outside spec/)} - ok} {{not read from a process (signoff, the kit's .lib, last samples)} - ok}} 6 6} ok ok {wing_tune/tune wing_tune/pn {wing_tune/cells/ (outside spec/)} core/gneg {core/ (outside spec/)} {not read from a process (signoff, the kit's .lib, last samples)}} {2 1 - 1 - -}}

test cpu-two-rev {the same tree with pn above tune: pn first} -body {
    set r [tab two_rev]
    list [lmap x [lrange [lindex $r 0] 0 1] {lindex $x 0}] [near [lindex $r 0 0 2] 140] [near [lindex $r 0 1 2] 32.5] \
        [near [lindex $r 0 end 2] 21.5]
} -result {{wing_tune/pn wing_tune/tune} ok ok ok}

test cpu-print {the printed table: shares of the total and the closing line} -body {
    set d [file join $cases two]
    set out [exec [info nameofexecutable] $script table [file join $d samples.txt] [file join $d time.txt] [file join $d signoff] wing_tune core]
    list [regexp -line {^wing_tune/tune +2 +152.5 +72.6$} $out] [regexp -line {^wing_tune/pn +1 +30.0 +14.3$} $out] \
        [regexp -line {^core/gneg +1 +10.0 +4.8$} $out] [regexp -line {^total +210.0 +100.0$} $out] \
        [regexp -line {^ci: make signoff used 210 CPU s \(user \+ system\) in 120 s elapsed$} $out]
} -result {1 1 1 1 1}

test cpu-missing {a run folder with no CPU figure fails, naming it} -body {
    list [catch {tab missing} e] [string match "*wing_tune/spec/out/tt: no CPU figure for this run folder in *" $e]
} -result {1 1}

test cpu-garbled {a garbled record fails, naming its line} -body {
    list [catch {tab garbled} e] [string match "*samples.txt: line 5: not 'cpu FOLDER PID START SECONDS': cpu*3O.00" $e]
} -result {1 1}

test cpu-over {records adding up to more than make signoff's time fail} -body {
    list [catch {tab over} e] [string match "the samples add up to 198.5 CPU s, more than the 160.0 s *" $e]
} -result {1 1}

test cpu-time {no time file, or one without its sys field, fails} -body {
    list [catch {tab notime} e1] [string match "*time.txt: no time of make signoff" $e1] \
        [catch {tab badtime} e2] [string match "*time.txt: not 'user U sys S real R': user 200.000 real 120.500" $e2]
} -result {1 1 1 1}

test cpu-script-fail {as a script: no samples file exits 1; no run folder under a configuration exits 1} -body {
    set d [file join $cases two]
    set rc1 [catch {exec [info nameofexecutable] $script table [file join $d nosuch.txt] [file join $d time.txt] [file join $d signoff] wing_tune} e1]
    set rc2 [catch {exec [info nameofexecutable] $script table [file join $d samples.txt] [file join $d time.txt] [file join $d signoff] nosuch} e2]
    list $rc1 [string match "cpu: *nosuch.txt: no CPU samples*" $e1] $rc2 [string match "cpu: *nosuch: no run folder under spec/" $e2]
} -result {1 1 1 1}

# A live process: about 1.2 s of CPU in a run folder under a scratch root; watch reads 1.0 to 1.6 s.
test cpu-watch {watch reads a process's CPU time by its working directory} -body {
    set root [file join [temporaryDirectory] root]
    set run [file join $root cfg spec b tt]
    file mkdir $run
    set out [file join [temporaryDirectory] samples.txt]
    set w [open |[list [info nameofexecutable] $script watch $root $out] r]
    set busy [file join [temporaryDirectory] busy.tcl]
    set f [open $busy w]
    # busy until its own CPU time (its /proc/self/stat, in ticks) reaches 1.2 s, then idle for the samples
    puts $f {after 700; cd [lindex $argv 0]; set tck [exec getconf CLK_TCK]
        proc own {} { set f [open /proc/self/stat]; set s [read $f]; close $f
            set r [regexp -inline -all {\S+} [string range $s [expr {[string last ")" $s] + 1}] end]]
            expr {[lindex $r 11] + [lindex $r 12]} }
        while {[own] < 1.2 * $tck} { for {set i 0} {$i < 10000} {incr i} {} }
        after 1500}
    close $f
    exec [info nameofexecutable] $busy $run
    close [open $out.stop w]
    close $w
    set recs [cpu::read_samples $out]
    file delete -force $root $out $busy
    set s [lindex $recs 0 1]
    list [llength $recs] [lindex $recs 0 0] [expr {$s >= 1.0 && $s <= 1.6 ? "ok" : "got $recs"}]
} -result {1 cfg/spec/b/tt ok}

cleanupTests
