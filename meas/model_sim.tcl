# model_sim.tcl -- runs the real-number model (model/wing_tune.sv) in Icarus and lints it with Verilator.
#
# modelsim::run parfile workdir
#   compiles model/wing_tune.sv and model/tb_wing_tune.sv with iverilog -g2012 into workdir (the
#   testbench's PARFILE set to parfile), runs vvp there and parses what the testbench prints. Returns
#   the dict {points {{band vtune f amp} ...} t90 S td S tau S}: 22 points, band 0 then band 1,
#   vtune 0.4 to 1.4 V in 0.1 V steps (V, Hz, V peak differential), t90, td and tau in seconds.
#   Raises a Tcl error, with the tool's message, when iverilog or vvp is missing, the compiler prints
#   anything or fails, vvp exits non-zero or runs over 10 minutes, a line says FATAL or ERROR, a line
#   cannot be parsed, the points are not exactly the 22 expected, or a line is missing or repeated.
#   vvp exits 1 after $fatal (Icarus 13); the FATAL text is an error here as well.
# modelsim::parse out ?rc?
#   the parsing step of run on the text vvp printed (and its exit code): the same dict or error.
# modelsim::lint
#   verilator --lint-only -Wall on model/wing_tune.sv alone, then on the model with its testbench
#   (top tb_wing_tune); raises a Tcl error on a non-zero exit or any line other than Verilator's report.
#   Verilator writes no file in lint mode. The model's one waiver (ZERODLY on its time step) is in the
#   source with its reason.
#
# As a script: tclsh meas/model_sim.tcl lint
#              tclsh meas/model_sim.tcl run PARFILE WORKDIR    (prints the points, t90, td, tau)
# Exits 1 with the error on stderr when either fails.

namespace eval modelsim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable npoints 22
    variable timeout_s 600
}

# The full path of a program, or an error naming it.
proc modelsim::tool {name} {
    set p [auto_execok $name]
    if {$p eq ""} { error "modelsim: $name is not installed (not on PATH)" }
    return [lindex $p 0]
}

# Runs a command in folder dir, stdout and stderr together; returns {exit-code output}.
proc modelsim::exec_in {dir args} {
    set here [pwd]
    cd $dir
    try {
        set rc 0
        if {[catch {exec {*}$args 2>@1} out opts]} {
            set ec [dict get $opts -errorcode]
            if {[lindex $ec 0] eq "CHILDSTATUS"} {
                set rc [lindex $ec 2]
                regsub {\n?child process exited abnormally$} $out {} out
            } else {
                error "modelsim: [lindex $args 0]: $out"
            }
        }
    } finally {
        cd $here
    }
    list $rc $out
}

proc modelsim::is_num {x} { expr {[string is double -strict $x] && $x == $x && abs($x) < 1e308} }

proc modelsim::run {parfile workdir} {
    variable root
    variable timeout_s
    set iverilog [tool iverilog]
    set vvp [tool vvp]
    set timeout [tool timeout]
    set parfile [file normalize $parfile]
    if {[regexp {["\\]} $parfile]} {
        error "modelsim: $parfile: a path with a quote or backslash cannot be passed to iverilog -P"
    }
    file mkdir $workdir
    set workdir [file normalize $workdir]
    set image [file join $workdir wing_tune.vvp]
    file delete $image
    set src [list [file join $root model wing_tune.sv] [file join $root model tb_wing_tune.sv]]
    lassign [exec_in $workdir $iverilog -g2012 -s tb_wing_tune -Ptb_wing_tune.PARFILE="$parfile" \
        -o $image {*}$src] rc out
    if {$rc != 0 || $out ne "" || ![file exists $image]} {
        error "modelsim: iverilog failed (exit $rc): [string trim $out]"
    }
    lassign [exec_in $workdir $timeout $timeout_s $vvp -n $image] rc out
    if {$rc == 124} { error "modelsim: vvp ran over $timeout_s s (stopped)" }
    parse $out $rc
}

# What the testbench printed (out) and vvp's exit code (rc) -> the dict that run returns.
proc modelsim::parse {out {rc 0}} {
    variable npoints
    set out [string trimright $out \n]
    foreach line [split $out \n] {
        if {[regexp {FATAL|ERROR} $line]} { error "modelsim: vvp: [string trim $out]" }
    }
    if {$rc != 0} { error "modelsim: vvp exited $rc: [string trim $out]" }

    set points {}
    set got {}
    set n 0
    foreach line [split $out \n] {
        incr n
        set where "vvp output line $n"
        if {[dict exists $got done]} {
            if {[regexp {^\S+:\d+: \$finish called at \d+ \(1fs\)$} $line]} continue
            error "modelsim: $where: after done: '$line'"
        }
        if {[regexp {^point ([01]) (\S+) (\S+) (\S+)$} $line -> b vt f a]} {
            foreach x [list $vt $f $a] {
                if {![is_num $x]} { error "modelsim: $where: not a number '$x': '$line'" }
            }
            lappend points [list $b $vt $f $a]
        } elseif {[regexp {^startup td (\S+) tau (\S+)$} $line -> td tau]} {
            if {[dict exists $got td]} { error "modelsim: $where: startup line repeated" }
            if {![is_num $td] || ![is_num $tau]} { error "modelsim: $where: not numbers: '$line'" }
            dict set got td $td
            dict set got tau $tau
        } elseif {[regexp {^t90 (\S+)$} $line -> t90]} {
            if {[dict exists $got t90]} { error "modelsim: $where: t90 line repeated" }
            if {![is_num $t90] || !($t90 > 0)} { error "modelsim: $where: t90 not a positive number: '$line'" }
            dict set got t90 $t90
        } elseif {$line eq "done"} {
            dict set got done 1
        } else {
            error "modelsim: $where: cannot parse '$line'"
        }
    }
    foreach key {td t90 done} {
        if {![dict exists $got $key]} { error "modelsim: vvp output has no '$key' line: [string trim $out]" }
    }
    if {[llength $points] != $npoints} {
        error "modelsim: [llength $points] points, not $npoints"
    }
    # band 0 then band 1, vtune 0.4 + k * 0.1 V, each frequency positive, each amplitude >= 0
    set i 0
    foreach p $points {
        lassign $p b vt f a
        set wb [expr {$i / 11}]
        set wv [expr {0.4 + ($i % 11) * 0.1}]
        if {$b != $wb || abs($vt - $wv) > 1e-9} {
            error "modelsim: point $i is band $b, vtune $vt V; expected band $wb, vtune [format %.1f $wv] V"
        }
        if {!($f > 0) || !($a >= 0)} { error "modelsim: point $i: frequency $f Hz, amplitude $a V" }
        incr i
    }
    dict create points $points t90 [dict get $got t90] td [dict get $got td] tau [dict get $got tau]
}

# One Verilator lint: error on a non-zero exit or any line that is not Verilator's closing report.
proc modelsim::lint_one {verilator args} {
    variable root
    lassign [exec_in $root $verilator --lint-only -Wall {*}$args] rc out
    set bad {}
    foreach line [split [string trimright $out \n] \n] {
        if {[regexp {^- (V e r i l a t i o n   R e p o r t|Verilator: )} $line]} continue
        lappend bad $line
    }
    if {$rc != 0 || [llength $bad] > 0} {
        error "modelsim: verilator --lint-only -Wall $args (exit $rc):\n[join $bad \n]"
    }
}

proc modelsim::lint {} {
    set verilator [tool verilator]
    lint_one $verilator model/wing_tune.sv
    lint_one $verilator --top-module tb_wing_tune model/wing_tune.sv model/tb_wing_tune.sv
    return ok
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set cmd [lindex $::argv 0]
    if {[catch {
        if {$cmd eq "lint" && [llength $::argv] == 1} {
            modelsim::lint
            puts "model lint: verilator --lint-only -Wall, no warning (model, and model with testbench)"
        } elseif {$cmd eq "run" && [llength $::argv] == 3} {
            set r [modelsim::run [lindex $::argv 1] [lindex $::argv 2]]
            foreach p [dict get $r points] { puts "point $p" }
            foreach k {t90 td tau} { puts "$k [dict get $r $k]" }
        } else {
            error "usage: tclsh meas/model_sim.tcl lint | run PARFILE WORKDIR"
        }
    } msg]} {
        puts stderr $msg
        exit 1
    }
}
