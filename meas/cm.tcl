# cm.tcl -- post script of the common-mode stability bench: decay of a common-mode kick.
#
# Reads $SIGNOFF_DIR/cm_bB_kick.dat and cm_bB_ref.dat for B in {0,1} (time, vdp, vdn: the drains;
# the same run with and without a common-mode current kick) and cm.par (t_kick, t_after = end of the
# kick pulse, t_win). vcm = (vdp + vdn) / 2; delta(t) = vcm_kick(t) - vcm_ref(t), the reference
# interpolated onto the kick run's times. E_start = max |delta| over [t_after, t_after + 1 ns],
# E_end = max |delta| over [t_kick + t_win - 1 ns, t_kick + t_win] (an interior extreme refined by a
# parabola); damping = 20 log10(E_start / E_end) dB. E_end = 0 (undecided) and E_start < 1 uV (no
# kick) are failures. Prints damping_db, the smaller of the two bands, when both were measured;
# each band's E_start, E_end and damping go to stderr. Exit 1 on any failure.

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval cm {}

proc cm::vcm {cols} { lmap p [lindex $cols 1] n [lindex $cols 2] {expr {0.5 * ($p + $n)}} }

# max |delta| over [a, b]; delta is given on times tk
proc cm::emax {tk delta a b} {
    lassign [wave::extremes $tk $delta $a $b] lo hi
    expr {max(abs($lo), abs($hi))}
}

# kick and ref: {t vdp vdn} columns; WHAT, RWHAT name them. Returns {E_start E_end damping_db}.
proc cm::band {kick ref par what {rwhat reference}} {
    dict with par {}
    set a0 $t_after
    set a1 [expr {$t_after + 1e-9}]
    set b0 [expr {$t_kick + $t_win - 1e-9}]
    set b1 [expr {$t_kick + $t_win}]
    if {!($t_after >= $t_kick && $b0 > $a1)} { wave::fail cm.par "need t_kick <= t_after and t_after + 1 ns < t_kick + t_win - 1 ns" }
    set tk [lindex $kick 0]
    set tr [lindex $ref 0]
    wave::cover $tk $a0 $b1 $what
    wave::cover $tr $a0 $b1 $rwhat
    # delta on the kick run's samples inside the reference's span
    set i0 [expr {max(0, [wave::idx $tk [lindex $tr 0]])}]
    if {[lindex $tk $i0] < [lindex $tr 0]} { incr i0 }
    set i1 [wave::idx $tk [lindex $tr end]]
    set ts [lrange $tk $i0 $i1]
    set vr [wave::resample $tr [cm::vcm $ref] $ts]
    set delta [lmap k [lrange [cm::vcm $kick] $i0 $i1] r $vr {expr {$k - $r}}]
    set es [emax $ts $delta $a0 $a1]
    set ee [emax $ts $delta $b0 $b1]
    if {$es < 1e-6} { wave::fail $what "E_start = [format %.3g $es] V below 1 uV: the kick did not arrive" }
    if {$ee == 0} { wave::fail $what "E_end = 0: the decay is undecided" }
    list $es $ee [expr {20.0 * log10($es / $ee)}]
}

proc cm::run {} {
    set dir [wave::dir]
    set err {}
    set dmp {}
    if {[catch {
        set pfile [file join $dir cm.par]
        set par [dict filter [wave::read_par $pfile {t_kick t_after t_win}] key t_kick t_after t_win]
    } msg]} {
        puts stderr "cm: $msg"
        return 1
    }
    foreach b {0 1} {
        if {[catch {
            set kfile [file join $dir cm_b${b}_kick.dat]
            set rfile [file join $dir cm_b${b}_ref.dat]
            set kick [wave::read_dat $kfile 3]
            set ref [wave::read_dat $rfile 3]
            lassign [band $kick $ref $par $kfile $rfile] es ee db
            puts stderr [format "cm: band %d: E_start = %.4g V, E_end = %.4g V, damping = %.2f dB" $b $es $ee $db]
            lappend dmp $db
        } msg]} {
            lappend err $msg
        }
    }
    if {[llength $dmp] == 2} { puts "damping_db = [wave::fmt [tcl::mathfunc::min {*}$dmp]]" }
    foreach e $err { puts stderr "cm: $e" }
    expr {[llength $err] > 0}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [cm::run]
}
