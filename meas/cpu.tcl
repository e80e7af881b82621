# cpu.tcl -- the CPU time of a sign-off run, by bench, for CI's log.
#
# ngspice 45 here prints no CPU time: its rusage lines ("Total analysis time", "Total elapsed time")
# are wall-clock (a run held 3 s by SIGSTOP counts the 3 s), and the benches' run.log and the
# sign-off's run folders carry no time at all. So the time is read from the kernel:
#
#   tclsh meas/cpu.tcl watch ROOT OUT
#       every 0.5 s, the CPU time (user + system, /proc/PID/stat, in clock ticks) of each process
#       that works for a folder under ROOT: its working directory is there (the decks' ngspice runs
#       in its run folder) or its SIGNOFF_DIR names it (post scripts, command benches and their
#       ngspice, Icarus and Verilator children). Writes OUT, one line a process, its last sample:
#       "cpu FOLDER PID START SECONDS" (tab-separated; FOLDER relative to ROOT; START is the process's
#       start tick, so that a reused PID is another process). Stops when OUT.stop exists, after a
#       last sample.
#       A process's time after its last sample is lost (at most 0.5 s each): the per-bench figures
#       are lower bounds. Only the processes that CI starts under ROOT are read.
#
#   tclsh meas/cpu.tcl table OUT TIMEFILE ROOT NAME...
#       TIMEFILE: "user U sys S real R" (bash's time around `make signoff`, TIMEFORMAT 'user %3U
#       sys %3S real %3R'): the CPU that make signoff used, all of it (signoff itself, Magic, netgen,
#       every bench). Each NAME is one configuration's folder under ROOT (build/signoff/NAME); its run
#       folders are the directories under NAME/spec holding a run.log or a command line that signoff
#       wrote (*.log.cmd: run.log.cmd, post.log.cmd), the bench being the first name under spec/. Prints a table: bench (NAME/BENCH), runs, CPU s, share % of the
#       total; the processes under NAME outside spec/, by the folder they work in (NAME/cells/: the
#       drawn checks' Magic and netgen; the planted faults' runs); the rest of the total not read from
#       a process (signoff's own work, the kit's .lib, the time lost after last samples); the total.
#       Fails (exit 1, naming what) on a missing or garbled OUT or TIMEFILE, a run folder with no CPU
#       figure, a NAME with no run folder, or samples adding up to more than the total.

namespace eval cpu {}

# One process's /proc/PID/stat: {start_ticks cpu_ticks}, or "" when it has gone.
proc cpu::stat {pid} {
    if {[catch {set f [open /proc/$pid/stat]; set s [read $f]; close $f}]} { return "" }
    # the command name may hold spaces: fields count from after its closing parenthesis
    set rest [regexp -inline -all {\S+} [string range $s [expr {[string last ")" $s] + 1}] end]]
    # fields 14 utime, 15 stime, 22 starttime (1-based over the whole line; rest starts at field 3)
    list [lindex $rest 19] [expr {[lindex $rest 11] + [lindex $rest 12]}]
}

# The folder under root that a process works for (relative to root), or "": its working directory,
# else the SIGNOFF_DIR of its environment (read once a process: envs is the cache).
proc cpu::folder {pid key root envsVar} {
    upvar $envsVar envs
    set dirs {}
    if {![catch {file readlink /proc/$pid/cwd} cwd]} { lappend dirs $cwd }
    if {![dict exists $envs $key]} {
        set sd ""
        if {![catch {set f [open /proc/$pid/environ]; fconfigure $f -translation binary; set e [read $f]; close $f}]} {
            foreach kv [split $e \0] {
                if {[string match SIGNOFF_DIR=* $kv]} { set sd [file normalize [string range $kv 12 end]] }
            }
        }
        dict set envs $key $sd
    }
    lappend dirs [dict get $envs $key]
    foreach d $dirs {
        if {$d eq $root} { return . }
        if {$d ne "" && [string first $root/ $d] == 0} { return [string range $d [string length $root/] end] }
    }
    return ""
}

proc cpu::write_samples {out root tck recs} {
    set f [open $out.tmp w]
    puts $f "# cpu.tcl watch: $root, CLK_TCK $tck, a sample every 0.5 s"
    dict for {key r} $recs {
        lassign $key pid start
        lassign $r dir ticks
        puts $f [join [list cpu $dir $pid $start [format %.2f [expr {double($ticks) / $tck}]]] \t]
    }
    close $f
    file rename -force $out.tmp $out
}

proc cpu::watch {root out} {
    set root [file normalize $root]
    set out [file normalize $out]
    set tck [string trim [exec getconf CLK_TCK]]
    if {![string is integer -strict $tck] || $tck <= 0} { error "getconf CLK_TCK gave '$tck'" }
    if {![file isdirectory /proc/self]} { error "no /proc: the CPU time cannot be read" }
    file mkdir [file dirname $out]
    file delete $out.stop
    set me [pid]
    set recs [dict create]
    set where [dict create]
    set envs [dict create]
    set n 0
    while 1 {
        set last [file exists $out.stop]
        foreach p [glob -nocomplain -directory /proc -tails {[0-9]*}] {
            if {$p == $me} continue
            set st [stat $p]
            if {$st eq ""} continue
            lassign $st start ticks
            set key [list $p $start]
            # a process keeps the folder it was first seen working for (its time is that run's)
            if {![dict exists $where $key]} {
                set dir [folder $p $key $root envs]
                if {$dir eq ""} continue
                dict set where $key $dir
            }
            set dir [dict get $where $key]
            dict set recs $key [list $dir $ticks]
        }
        if {$last} break
        if {[incr n] % 4 == 0} { write_samples $out $root $tck $recs }
        after 500
    }
    write_samples $out $root $tck $recs
    file delete $out.stop
}

# OUT's records: list of {folder seconds}.
proc cpu::read_samples {out} {
    if {![file exists $out]} { error "$out: no CPU samples (was meas/cpu.tcl watch running?)" }
    set f [open $out]; set text [read $f]; close $f
    set recs {}
    set n 0
    foreach l [split $text \n] {
        incr n
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        set w [split $l \t]
        if {[llength $w] != 5 || [lindex $w 0] ne "cpu" || ![string is integer -strict [lindex $w 2]]
            || ![string is integer -strict [lindex $w 3]] || ![string is double -strict [lindex $w 4]]
            || [lindex $w 4] < 0} {
            error "$out: line $n: not 'cpu FOLDER PID START SECONDS': $l"
        }
        lappend recs [list [lindex $w 1] [lindex $w 4]]
    }
    return $recs
}

# TIMEFILE -> {cpu_s real_s}
proc cpu::read_time {tf} {
    if {![file exists $tf]} { error "$tf: no time of make signoff" }
    set f [open $tf]; set text [string trim [read $f]]; close $f
    set num {([0-9]+(?:\.[0-9]+)?)}
    if {![regexp "^user $num sys $num real $num\$" [lindex [split $text \n] end] -> u s r]} {
        error "$tf: not 'user U sys S real R': [lindex [split $text \n] end]"
    }
    list [expr {$u + $s}] $r
}

# The run folders under root/name/spec: dict folder (relative to root) -> bench.
proc cpu::runs {root name} {
    set found [dict create]
    set todo [lmap d [glob -nocomplain -directory [file join $root $name spec] -types d -tails *] {file join $name spec $d}]
    while {[llength $todo]} {
        set d [lindex $todo 0]; set todo [lrange $todo 1 end]
        set full [file join $root $d]
        if {[file exists [file join $full run.log]] || [llength [glob -nocomplain -directory $full *.log.cmd]]} {
            dict set found $d [lindex [file split $d] 2]
        }
        lappend todo {*}[lmap e [glob -nocomplain -directory $full -types d -tails *] {file join $d $e}]
    }
    return $found
}

# The table's rows: {rows cpu_total real_s}; rows are {label runs seconds}, benches by CPU
# (largest first), then each DIR's other processes, then the rest not read from a process.
proc cpu::table {out tf root names} {
    lassign [read_time $tf] total real
    set recs [read_samples $out]
    set sum 0.0
    set rows {}
    foreach name $names {
        set dir $name
        set runs [runs $root $name]
        if {[dict size $runs] == 0} { error "[file join $root $name]: no run folder under spec/" }
        set bench [dict create]; set nrun [dict create]; set got [dict create]; set other [dict create]
        dict for {d b} $runs { dict incr nrun $b; dict set bench $b 0.0 }
        foreach r $recs {
            lassign $r folder s
            if {$folder ne $dir && [string first $dir/ $folder] != 0} continue
            # the longest run folder holding the process's folder
            set best ""
            dict for {d b} $runs {
                if {($folder eq $d || [string first $d/ $folder] == 0) && [string length $d] > [string length $best]} { set best $d }
            }
            if {$best eq ""} {
                set part [expr {$folder eq $dir ? "" : [lindex [file split $folder] 1]}]
                dict set other $part [expr {([dict exists $other $part] ? [dict get $other $part] : 0.0) + $s}]
                continue
            }
            set b [dict get $runs $best]
            dict set bench $b [expr {[dict get $bench $b] + $s}]
            dict set got $best 1
        }
        dict for {d b} $runs {
            if {![dict exists $got $d]} { error "[file join $root $d]: no CPU figure for this run folder in $out" }
        }
        set brows {}
        dict for {b s} $bench { lappend brows [list $name/$b [dict get $nrun $b] $s]; set sum [expr {$sum + $s}] }
        lappend rows {*}[lsort -real -decreasing -index 2 $brows]
        foreach part [lsort [dict keys $other]] {
            lappend rows [list "$name/[expr {$part eq "" ? "" : "$part/"}] (outside spec/)" - [dict get $other $part]]
            set sum [expr {$sum + [dict get $other $part]}]
        }
    }
    if {$sum > $total * 1.01 + 1.0} {
        error [format "the samples add up to %.1f CPU s, more than the %.1f s that make signoff used: not the same run" $sum $total]
    }
    lappend rows [list "not read from a process (signoff, the kit's .lib, last samples)" - [expr {max(0.0, $total - $sum)}]]
    list $rows $total $real
}

proc cpu::print {rows total real} {
    puts [format "%-64s %5s %10s %7s" bench runs "CPU s" "share %"]
    foreach r $rows {
        lassign $r label n s
        puts [format "%-64s %5s %10.1f %7.1f" $label $n $s [expr {$total > 0 ? 100.0 * $s / $total : 0.0}]]
    }
    puts [format "%-64s %5s %10.1f %7.1f" total "" $total 100.0]
    puts [format "ci: make signoff used %.0f CPU s (user + system) in %.0f s elapsed" $total $real]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set cmd [lindex $argv 0]
    if {[catch {
        switch -- $cmd {
            watch {
                if {[llength $argv] != 3} { error "usage: tclsh meas/cpu.tcl watch ROOT OUT" }
                cpu::watch [lindex $argv 1] [lindex $argv 2]
            }
            table {
                if {[llength $argv] < 5} { error "usage: tclsh meas/cpu.tcl table OUT TIMEFILE ROOT NAME..." }
                cpu::print {*}[cpu::table [lindex $argv 1] [lindex $argv 2] [lindex $argv 3] [lrange $argv 4 end]]
            }
            default { error "usage: tclsh meas/cpu.tcl watch ROOT OUT | table OUT TIMEFILE ROOT NAME..." }
        }
    } e]} { puts stderr "cpu: $e"; exit 1 }
}
