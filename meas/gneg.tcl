# gneg.tcl -- post script of the Colpitts negative-conductance check (differential and common mode).
#
# Reads $SIGNOFF_DIR/gneg_MODE_aK.dat (MODE dm or cm, K an index; time, v: drive voltage across the
# tank terminals, i: current from the drive into the core) and gneg.par (f0 and f0_cm, the
# differential and common-mode drives' frequencies; ncyc). Per file: the fundamentals V1, I1 at the
# drive's frequency over the file's last ncyc whole cycles (wave::dft: rectangular window,
# exact for the piecewise-linear samples); G = Re(I1 / V1) (negative: the core delivers power).
# Prints a table "mode amp_v g_ms" (amp_v = |V1|), then the figures:
#   g_start_ms        -G at the smallest differential drive, in mS, positive when the loop starts
#                     (the core's start-up row); that drive must be 10 mV peak (9 to 11 mV)
#   gneg_cm_small_ms  G at the smallest common-mode drive, in mS (positive: the common mode is damped)
#   f0_ghz, f0_cm_ghz the drive frequencies
# A mode's figure is printed only when every file of that mode was measured.
# Exit 1 on any failure (no file of a mode is one).

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval gneg {}

# {t v i} columns -> {amp_v G}
proc gneg::measure {cols f0 ncyc what} {
    lassign $cols t v i
    set tb [lindex $t end]
    set ta [expr {$tb - $ncyc / $f0}]
    if {$ta < [lindex $t 0]} { wave::fail $what "shorter than the $ncyc cycles at f0 to be used" }
    lassign [wave::dft $t $v $f0 $ta $tb] vr vi
    lassign [wave::dft $t $i $f0 $ta $tb] ir ii
    set m2 [expr {$vr * $vr + $vi * $vi}]
    if {!($m2 > 0)} { wave::fail $what "no drive at f0" }
    list [expr {sqrt($m2)}] [expr {($ir * $vr + $ii * $vi) / $m2}]
}

proc gneg::run {} {
    set dir [wave::dir]
    if {[catch {
        set pfile [file join $dir gneg.par]
        set par [wave::read_par $pfile {f0 f0_cm ncyc}]
        set f0 [dict get $par f0]
        set ncyc [dict get $par ncyc]
        set fd(dm) $f0
        set fd(cm) [dict get $par f0_cm]
        if {!($f0 > 0 && $fd(cm) > 0) || $ncyc < 1 || $ncyc != round($ncyc)} {
            wave::fail $pfile "need f0 > 0, f0_cm > 0 and a whole ncyc >= 1"
        }
    } msg]} {
        puts stderr "gneg: $msg"
        return 1
    }
    set err {}
    set rows {}
    foreach mode {dm cm} {
        set files [lsort -dictionary [lsearch -all -inline -regexp \
            [lmap f [glob -nocomplain -directory $dir gneg_${mode}_a*.dat] {file tail $f}] "^gneg_${mode}_a\[0-9\]+\\.dat\$"]]
        if {[llength $files] == 0} {
            lappend err "[file join $dir gneg_${mode}_aK.dat]: missing file (no $mode drive level)"
            set ok($mode) 0
            continue
        }
        set ok($mode) 1
        foreach f $files {
            set path [file join $dir $f]
            if {[catch {measure [wave::read_dat $path 3] $fd($mode) $ncyc $path} r]} {
                lappend err $r
                set ok($mode) 0
            } else {
                lappend rows [list $mode {*}$r]
            }
        }
    }
    puts "mode amp_v g_ms"
    foreach r [lsort -index 0 -decreasing [lsort -index 1 -real $rows]] {
        lassign $r m a g
        puts [format "%s %.5g %.5g" $m $a [expr {$g * 1e3}]]
    }
    foreach mode {dm cm} {
        if {!$ok($mode)} continue
        lassign [lindex [lsort -index 1 -real [lsearch -all -inline -index 0 -exact $rows $mode]] 0] - a g
        if {$mode eq "cm"} {
            puts "gneg_cm_small_ms = [wave::fmt [expr {$g * 1e3}]]"
        } elseif {$a < 0.009 || $a > 0.011} {
            lappend err "[file join $dir gneg_dm_aK.dat]: smallest differential drive [format %.4g [expr {$a * 1e3}]] mV peak, not 10 mV: no g_start_ms"
        } else {
            puts "g_start_ms = [wave::fmt [expr {-$g * 1e3}]]"
        }
    }
    puts "f0_ghz = [wave::fmt [expr {$fd(dm) / 1e9}]]"
    puts "f0_cm_ghz = [wave::fmt [expr {$fd(cm) / 1e9}]]"
    foreach e $err { puts stderr "gneg: $e" }
    expr {[llength $err] > 0}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [gneg::run]
}
