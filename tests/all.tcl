# all.tcl -- runs every tests/*.test (tcltest), each in its own tclsh: tclsh tests/all.tcl
#
# Counts passed and failed tests from tcltest's verbose output. A failing test listed in
# tests/known-misses.txt ("NAME reason", one a line, # comments) prints as "known miss: NAME" and does
# not count as failed; a test file that stops before its summary counts as one failure. Ends with
# the line "tests: N passed, N failed"; exits 1 when any unlisted test failed or no test ran.

set here [file dirname [file normalize [info script]]]

set known {}
if {[file exists [file join $here known-misses.txt]]} {
    set fh [open [file join $here known-misses.txt]]
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        regexp {^(\S+)\s*(.*)$} $line -> name why
        dict set known $name $why
    }
    close $fh
}

# Each test file runs with its own empty scratch folder as tcltest's temporary directory (outside the
# project), and must leave it empty: a file left behind counts as one failure. The folder is removed.
set tmproot [file join [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}] \
    wing-tune-tests-[pid]]
file delete -force $tmproot

set pass 0
set fail 0
set misses 0
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set tail [file tail $file]
    set tmp [file join $tmproot [file rootname $tail]]
    file mkdir $tmp
    catch {exec [info nameofexecutable] $file -verbose pe -tmpdir $tmp 2>@1} out
    set left [glob -nocomplain -directory $tmp *]
    if {[llength $left] > 0} {
        puts "$tail: left files in its temporary directory: [lmap f $left {file tail $f}]"
        incr fail
    }
    set block {}
    set inblock ""
    foreach line [split $out \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            incr pass
            if {[dict exists $known $name]} { puts "listed as a known miss but passes: $name" }
            continue
        }
        if {$inblock eq "" && [regexp {^==== (\S+) .*FAILED$} $line -> name]} {
            set inblock $name
            set block [list $line]
            continue
        }
        if {$inblock ne ""} {
            lappend block $line
            if {$line eq "==== $inblock FAILED"} {
                if {[dict exists $known $inblock]} {
                    puts "known miss: $inblock"
                    incr misses
                } else {
                    puts [join $block \n]
                    incr fail
                }
                set inblock ""
            }
        }
    }
    if {![regexp -line "^$tail:\\s+Total\\s+\\d+" $out]} {
        puts "$tail: stopped before its summary:\n$out"
        incr fail
    }
}
file delete -force $tmproot
puts "tests: $pass passed, $fail failed"
exit [expr {$fail > 0 || $pass + $misses == 0}]
