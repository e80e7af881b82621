# late.tcl -- make late's post script: the settled start against a start 12.5 us later (M3)
# prints NAME_settled, NAME_late, NAME_diff for f, amp, isup, vxl, taps and cm's damping; fails on bad input

# Inputs in $SIGNOFF_DIR: settled.dat and late.dat (time, vd = vgp - vgn, isup from vdd, vxl the
# lowest varactor node, vb1, vb2, vb3, vg, vdp, vdn), settled_kick.dat and late_kick.dat (time, vdp,
# vdn: the same starts with cm's kick), late.par (t_s0 t_s1, t_l0 t_l1: the windows, the out
# bench's; t_kick_s, t_kick_l; dc1..dc3: the taps' DC levels, dc4: vg's). Over each window: f over the last 20
# periods of vd, amp half of vd's peak to peak over them, isup's mean, vxl's lowest, the taps and vg at
# the window's end; cm_db as meas/cm.tcl takes it (cm::band, t_after 0.3 ns after the kick, 20 ns).

source [file join [file dirname [file normalize [info script]]] wave.tcl]
source [file join [file dirname [file normalize [info script]]] cm.tcl]

namespace eval late {}

# {f amp isup vxl vb1 vb2 vb3 vg} over [t0, t1], SI units.
proc late::window {cols t0 t1 what} {
    lassign $cols t vd is vx v1 v2 v3 vg -
    wave::cover $t $t0 $t1 $what
    set c [wave::cycles $t $vd $t0 $t1 20]
    set f [expr {20.0 / ([lindex $c end] - [lindex $c 0])}]
    lassign [wave::extremes $t $vd [lindex $c 0] [lindex $c end]] lo hi
    lassign [wave::extremes $t $vx $t0 $t1] xlo -
    list $f [expr {($hi - $lo) / 2.0}] [wave::mean $t $is $t0 $t1] $xlo \
        [wave::at $t $v1 $t1] [wave::at $t $v2 $t1] [wave::at $t $v3 $t1] [wave::at $t $vg $t1]
}

# cm's damping (dB) of a kick run against its run without the kick, from columns {t ...  vdp vdn}.
proc late::cm_db {kick run tk what} {
    set ref [list [lindex $run 0] [lindex $run end-1] [lindex $run end]]
    set p [dict create t_kick $tk t_after [expr {$tk + 0.3e-9}] t_win 20e-9]
    lindex [cm::band $kick $ref $p $what] 2
}

proc late::measure {settled late skick lkick par} {
    dict with par {}
    set a [window $settled $t_s0 $t_s1 settled.dat]
    set b [window $late $t_l0 $t_l1 late.dat]
    lappend a [cm_db $skick $settled $t_kick_s settled_kick.dat]
    lappend b [cm_db $lkick $late $t_kick_l late_kick.dat]
    set fig {}
    foreach name {f_mhz amp_mv isup_ma vxl_mv vb1_mv vb2_mv vb3_mv vg_mv cm_db} scale {1e-6 1e3 1e3 1e3 1e3 1e3 1e3 1e3 1} x $a y $b {
        lappend fig ${name}_settled [expr {$x * $scale}] ${name}_late [expr {$y * $scale}] ${name}_diff [expr {($y - $x) * $scale}]
    }
    foreach k {1 2 3 4} { lappend fig dc${k}_mv [expr {[set dc$k] * 1e3}] }
    return $fig
}

proc late::run {} {
    set dir [wave::dir]
    if {[catch {
        set s [wave::read_dat [file join $dir settled.dat] 10]
        set l [wave::read_dat [file join $dir late.dat] 10]
        set sk [wave::read_dat [file join $dir settled_kick.dat] 3]
        set lk [wave::read_dat [file join $dir late_kick.dat] 3]
        set keys {t_s0 t_s1 t_l0 t_l1 t_kick_s t_kick_l dc1 dc2 dc3 dc4}
        set par [dict filter [wave::read_par [file join $dir late.par] $keys] key {*}$keys]
        set fig [measure $s $l $sk $lk $par]
    } msg]} {
        puts stderr "late: $msg"
        return 1
    }
    foreach {k v} $fig { puts "$k = [wave::fmt $v]" }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [late::run]
}
