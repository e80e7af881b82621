# noise_match.tcl DIR -- the constant-frequency feedback-ratio sweep's table (make noise-match).
#
# Reads DIR/nm_p0.par and DIR/nm_p1.par (the two parts of benches/noise_match.spice: npts_planned,
# f_target, done, and per point k: m1w_k, nc1_k, c2_pf_k, found_k, dead_k, and for a point found
# f0_k, n_k, gnet_k, zmag2_k, dbdw_k, fl_k, ad_k) and DIR/nm_k_f0.txt, DIR/nm_k_1m.txt (the .noise
# dumps at f0 and at 1 MHz). Every point of the grid must be in exactly one part. Per point it prints
# M1's width, C1 units per half, the C2 MIM found, the small-signal resonance and the large-signal
# frequency, n, the noise factor F = total / resonator (meas/noisefig.tcl), the start-up margin
# -g_core / g_tank = (g_tank - Gnet) / g_tank (g_tank the resonator's conductance from its noise,
# Gnet = Re Y across the tank at f0; the core's small-signal gain over the tank's loss, at least 1 to
# start), the start-up factor 1 / (n (1 - n)), the gain devices' flicker corner fc, the peak
# differential amplitude, Q and Leeson's term at 1 MHz (27 C; the FM terms of the pn bench are not
# in it). Points out of reach (resonance below the target with no C2) and points whose C2 was not
# found (the bench's search did not end within 1 MHz) are listed as such; neither is ranked.
# Any missing or garbled input fails (exit 1).
source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] noisefig.tcl]
source [file join [file dirname [info script]] leeson.tcl]

namespace eval nm {}

# Both parts' parameters merged into one dict; each part must have ended (done) and planned the same grid.
proc nm::read_parts {dir} {
    set all {}
    set planned {}
    foreach part {0 1} {
        set file [file join $dir nm_p$part.par]
        set p [wave::read_par $file {npts_planned f_target done}]
        if {$planned ne "" && [dict get $p npts_planned] != $planned} {
            wave::fail $file "npts_planned [dict get $p npts_planned], the other part $planned"
        }
        set planned [dict get $p npts_planned]
        dict for {k v} $p {
            if {$k in {npts_planned f_target done}} {
                if {$k eq "f_target"} { dict set all f_target_$part $v }
                continue
            }
            if {[dict exists $all $k]} { wave::fail $file "$k is in both parts" }
            dict set all $k $v
        }
    }
    if {abs([dict get $all f_target_0] - [dict get $all f_target_1]) > 1e3} {
        error "the parts' targets differ: [dict get $all f_target_0], [dict get $all f_target_1]"
    }
    dict set all npts [expr {int($planned)}]
    return $all
}

# One point found -> dict of its figures (T in K).
proc nm::point {dir p k tk} {
    foreach key {m1w m1l nc1 c2_pf f0 n gnet zmag2 dbdw fl ad} {
        if {![dict exists $p ${key}_$k]} { error "point $k: no ${key}_$k" }
        set $key [dict get $p ${key}_$k]
    }
    foreach key {f0 zmag2 dbdw fl ad n} {
        if {!([set $key] > 0)} { error "point $k: ${key}_$k = [set $key] must be positive" }
    }
    set d0 [noisefig::read [file join $dir nm_${k}_f0.txt]]
    lassign [noisefig::factor $d0] f
    set gp [noisefig::gp $d0 $zmag2 $tk]
    set fc [noisefig::corner [noisefig::read [file join $dir nm_${k}_1m.txt]] 1e6]
    set q [leeson::q $f0 $dbdw $gp]
    set ps [leeson::ps $ad $gp]
    set margin [expr {($gp - $gnet) / $gp}]
    set l [leeson::leeson 1e6 $fl $q $ps $f $fc]
    dict create m1w $m1w m1l $m1l nc1 $nc1 c2_pf $c2_pf f0 $f0 fl $fl n $n f $f margin $margin \
        sf [expr {1.0 / ($n * (1.0 - $n))}] fc $fc ad $ad q $q leeson $l
}

proc nm::run {dir} {
    set tk 300.15
    set leeson::T $tk
    set p [read_parts $dir]
    set npts [dict get $p npts]
    if {$npts < 3} { error "only $npts points" }
    puts [format "target: the small-signal resonance of point 1 (the core before the sweep), %.4f GHz (band 0, vtune 0.9 V, tt)" \
        [expr {[dict get $p f_target_0] / 1e9}]]
    puts [format "%-3s %6s %5s %4s %7s %8s %8s %6s %6s %7s %7s %6s %6s %5s %8s" \
        k M1_W M1_L C1_u C2_pF f0_GHz fl_GHz n F margin 1/n(1-n) fc_MHz ad_V Q L1M_dBc]
    set best {}
    for {set k 1} {$k <= $npts} {incr k} {
        foreach key {m1w m1l nc1 found dead} {
            if {![dict exists $p ${key}_$k]} { error "point $k is in neither part (no ${key}_$k)" }
        }
        set m1w [dict get $p m1w_$k]
        set nc1 [dict get $p nc1_$k]
        set m1l [dict get $p m1l_$k]
        if {[dict get $p dead_$k] == 1} {
            puts [format "%-3d %6.0f %5.2f %4.2f   out of reach: below the target with no C2" $k $m1w $m1l $nc1]
            continue
        }
        if {[dict get $p found_$k] != 1} {
            puts [format "%-3d %6.0f %5.2f %4.2f   not found: no C2 within 1 MHz of the target in 12 steps" $k $m1w $m1l $nc1]
            continue
        }
        set r [point $dir $p $k $tk]
        dict with r {
            puts [format "%-3d %6.0f %5.2f %4.2f %7.3f %8.4f %8.4f %6.3f %6.2f %7.2f %7.2f %6.2f %6.3f %5.2f %8.2f" \
                $k $m1w $m1l $nc1 $c2_pf [expr {$f0 / 1e9}] [expr {$fl / 1e9}] $n $f $margin $sf \
                [expr {$fc / 1e6}] $ad $q $leeson]
        }
        if {$best eq "" || [dict get $r leeson] < [dict get $best leeson]} { set best [dict merge $r [dict create k $k]] }
    }
    if {$best eq ""} { error "no point was reached" }
    dict with best {
        puts [format "least Leeson term: %.2f dBc/Hz at n = %.3f (point %d: M1 %.0f / %.2f um, %.2f C1 units, C2 %.3f pF; F %.2f)" \
            $leeson $n $k $m1w $m1l $nc1 $c2_pf $f]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "noise_match.tcl"} {
    if {[llength $argv] != 1} { puts stderr "usage: tclsh meas/noise_match.tcl DIR"; exit 2 }
    if {[catch {nm::run [lindex $argv 0]} msg]} {
        puts stderr "noise_match: $msg"
        exit 1
    }
}
