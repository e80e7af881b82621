# out.tcl -- post script of the output bench: swing, antiphase and power at the divider input.
#
# Reads $SIGNOFF_DIR/out_bB_vVV.dat for B in {0,1}, VV in {04,09,14} (time, vgp, vgn, ivdd, iiref,
# viref; ivdd: current drawn from the supply, positive; iiref: current into the iref pin) and out.par
# (t_meas0, t_meas1, vdd). Per file, over the file's last 20 periods of vgp:
#   amplitude of vd = vgp - vgn, (max - min) / 2;
#   antiphase error | phase(vgn against vgp) - 180 | (wave::phase, each about its own mean);
#   power = time average over [t_meas0, t_meas1] of vdd ivdd + viref iiref (trapezoidal);
#   the supply's share must come out positive (a sign slip in ivdd is a failure).
# Prints amp_diff_mv (smallest), phase_err_deg (largest), power_mw (largest), each only when all
# six files gave it; per-file values go to stderr. Exit 1 on any failure, after the figures.

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval out {
    variable cases {b0_v04 b0_v09 b0_v14 b1_v04 b1_v09 b1_v14}
    variable stress_keys {m1_vgs m1_vgd m1_vds sw_vgs sw_vgd var_vgx fol_vds fol_vgs fol_vgd m1_vdb}
    # lowest levels: the buffer sinks' Vds and its margin over their Vdsat (M7), the varactor nodes vx (M4)
    variable low_keys {sink_vds sink_margin vx}
}

# One file's columns -> dict amp phase err power (keys of failed quantities absent) and errors.
proc out::measure {cols par what} {
    lassign $cols t vgp vgn ivdd iiref viref
    dict with par {}
    set r {}
    set err {}
    set t0 [lindex $t 0]
    set t1 [lindex $t end]
    if {[catch {
        set vd [lmap p $vgp n $vgn {expr {$p - $n}}]
        dict set r amp [wave::amp $t $vd $t0 $t1 20]
    } msg]} { lappend err "$what: amplitude: $msg" }
    if {[catch {
        set ph [wave::phase $t $vgp $vgn $t0 $t1 20]
        dict set r phase $ph
        dict set r err [wave::antiphase_err $ph]
    } msg]} { lappend err "$what: phase: $msg" }
    if {[catch {
        wave::cover $t $t_meas0 $t_meas1 $what
        set psup [wave::mean $t [lmap i $ivdd {expr {$vdd * $i}}] $t_meas0 $t_meas1]
        set pref [wave::mean $t [lmap i $iiref v $viref {expr {$v * $i}}] $t_meas0 $t_meas1]
        if {!($psup > 0)} {
            wave::fail $what "supply power [format %.4g $psup] W is not positive (ivdd must be the current drawn, > 0)"
        }
        dict set r power [expr {$psup + $pref}]
    } msg]} { lappend err "power: $msg" }
    list $r $err
}

# Also reads stress.par (per run: m1_vgs_C, m1_vgd_C, m1_vds_C, sw_vgs_C, sw_vgd_C, var_vgx_C, fol_vds_C,
# fol_vgs_C, fol_vgd_C, m1_vdb_C, volts) and prints each as NAME_max_v, the largest over the runs,
# and pair_max_v, the largest of them all but m1_vdb (a junction); and sink_vds_C, sink_margin_C,
# vx_C (lowest levels in the run, volts, may be negative), printed as NAME_min_v, the smallest over
# the runs.
proc out::run {} {
    variable cases
    set dir [wave::dir]
    if {[catch {
        set pfile [file join $dir out.par]
        set par [dict filter [wave::read_par $pfile {t_meas0 t_meas1 vdd}] key t_meas0 t_meas1 vdd]
        if {!([dict get $par t_meas1] > [dict get $par t_meas0])} { wave::fail $pfile "need t_meas1 > t_meas0" }
    } msg]} {
        puts stderr "out: $msg"
        return 1
    }
    set err {}
    set all {}
    foreach c $cases {
        set file [file join $dir out_$c.dat]
        if {[catch {wave::read_dat $file 6} cols]} {
            lappend err $cols
            continue
        }
        lassign [measure $cols $par $file] r e
        lappend err {*}$e
        dict set all $c $r
        set line "out: $c:"
        if {[dict exists $r amp]} { append line [format " amp_diff = %.2f mV" [expr {[dict get $r amp] * 1e3}]] }
        if {[dict exists $r phase]} { append line [format ", phase = %.3f deg (error %.3f)" [dict get $r phase] [dict get $r err]] }
        if {[dict exists $r power]} { append line [format ", power = %.4f mW" [expr {[dict get $r power] * 1e3}]] }
        puts stderr $line
    }
    foreach {name key pick scale} {amp_diff_mv amp min 1e3 phase_err_deg err max 1 power_mw power max 1e3} {
        set v {}
        foreach c $cases {
            if {[dict exists $all $c $key]} { lappend v [dict get $all $c $key] }
        }
        if {[llength $v] == [llength $cases]} {
            puts "$name = [wave::fmt [expr {[tcl::mathfunc::$pick {*}$v] * $scale}]]"
        }
    }
    # device stress (R6, L4): stress.par holds, per run, the largest |V| of M1 (gate-source,
    # gate-drain, drain-source, drain-body), of the band switch (gate to each terminal), of the
    # varactors (gate to vx) and of the followers (drain-source, gate-source, gate-drain), and the
    # lowest levels (the sinks' Vds and its margin over Vdsat, vx); print the worst of each
    if {[catch { stress [file join $dir stress.par] $cases } msg]} {
        lappend err $msg
    }
    foreach e $err { puts stderr "out: $e" }
    expr {[llength $err] > 0}
}

# The stress print of one stress.par over the runs CASES: each of stress_keys as NAME_max_v (the largest
# over the runs), each of low_keys as NAME_min_v (the smallest). An error on a missing or garbled file
# or key, after the figures read so far.
proc out::stress {sfile cases} {
    variable stress_keys
    variable low_keys
    foreach {qs pick suffix} [list $stress_keys max max $low_keys min min] {
        set keys {}
        foreach q $qs { foreach c $cases { lappend keys ${q}_$c } }
        set sp [wave::read_par $sfile $keys]
        foreach q $qs {
            set v [lmap c $cases {dict get $sp ${q}_$c}]
            set worst($q) [tcl::mathfunc::$pick {*}$v]
            puts "${q}_${suffix}_v = [wave::fmt $worst($q)]"
        }
    }
    # the largest gate, drain and source pair of any device, the figure held to the plan's 1.95 V
    # (M1's drain to body is a reverse junction, not a pair, and stays out)
    set pairs {}
    foreach q $stress_keys { if {$q ne "m1_vdb"} { lappend pairs $worst($q) } }
    puts "pair_max_v = [wave::fmt [tcl::mathfunc::max {*}$pairs]]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [out::run]
}
