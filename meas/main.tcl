# main.tcl -- post script of the whole-circuit bench: enable from cold in band 0, then band 1.
#
# Reads $SIGNOFF_DIR/main.dat (time, vgp, vgn: the divider-input gates of the two halves) and
# main.par (t_en, t_band, t_stop, t_steady). vd = vgp - vgn. Band 0 is judged over [t_en, t_band],
# band 1 over [t_band, t_stop], each on the last 20 periods of vd (rising crossings of 0):
#   frequency f = 20 / (span of the 20 periods), amplitude = (max - min) / 2 over that span;
#   steady = against the 20 periods that end t_steady before the band's end (inside the band), the
#   frequency within 0.05 % and the amplitude within 5 %. t_steady is the bench's (200 ns in
#   benches/main.spice): a drift of 1 MHz per 100 ns, as the taps' settling gave at ss_cold
#   (0.12 % over 200 ns at 1.63 GHz), fails; two 10-period blocks side by side (the first rule,
#   5.5 ns apart, 0.2 %) could not see it;
#   ok = steady, amplitude >= 0.400 V, 1.6 GHz <= f <= 2.0 GHz; band 1 also needs f1 >= f0 + 40 MHz.
# A band with fewer than 21 rising crossings does not oscillate: it is not ok (not a failure); one
# with too few periods before its end less t_steady is not steady.
# t90 = first time after t_en with |vd| >= 0.9 A0 (A0: band 0's amplitude), minus t_en.
# Prints bands_ok, f_b0_ghz, f_b1_ghz, amp_b0_mv, amp_b1_mv (where measured), t90_us.
# Exit 1, after the figures, on any failure, and when band 0 does not oscillate (no t90).

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval main {}

# One band: {osc 0} with too few cycles, else {osc 1 f F amp A steady 0|1 fs {FA FB} as {AA AB}}
# (FA, AA: the 20 periods ending SPAN before T1, empty when there are too few; FB, AB: the last 20).
# Without SPAN (meas/model.tcl's start-up check), the first rule: the last 10 periods against the
# 10 before, frequency within 0.2 % and amplitude within 5 % (FA, AA and FB, AB those blocks').
proc main::band {t vd t0 t1 {span ""}} {
    if {[catch {wave::cycles $t $vd $t0 $t1 20} c opts]} {
        if {[lindex [dict get $opts -errorcode] 1] eq "FEW"} { return {osc 0} }
        return -options $opts $c
    }
    lassign [wave::extremes $t $vd [lindex $c 0] [lindex $c end]] lo hi
    set a20 [expr {($hi - $lo) / 2.0}]
    set f20 [expr {20.0 / ([lindex $c end] - [lindex $c 0])}]
    if {$span eq ""} {
        lassign [list [lindex $c 0] [lindex $c 10] [lindex $c 20]] c0 c10 c20
        set amp {}
        foreach {a b} [list $c0 $c10 $c10 $c20] {
            lassign [wave::extremes $t $vd $a $b] lo hi
            lappend amp [expr {($hi - $lo) / 2.0}]
        }
        lassign $amp aa ab
        set fa [expr {10.0 / ($c10 - $c0)}]
        set fb [expr {10.0 / ($c20 - $c10)}]
        set steady [expr {abs($ab - $aa) <= 0.05 * $aa && abs($fb - $fa) <= 0.002 * $fa}]
        return [dict create osc 1 f $f20 amp $a20 steady $steady fs [list $fa $fb] as [list $aa $ab]]
    }
    if {[catch {wave::cycles $t $vd $t0 [expr {$t1 - $span}] 20} e opts]} {
        if {[lindex [dict get $opts -errorcode] 1] ne "FEW"} { return -options $opts $e }
        return [dict create osc 1 f $f20 amp $a20 steady 0 fs [list {} $f20] as [list {} $a20]]
    }
    lassign [wave::extremes $t $vd [lindex $e 0] [lindex $e end]] lo hi
    set aa [expr {($hi - $lo) / 2.0}]
    set fa [expr {20.0 / ([lindex $e end] - [lindex $e 0])}]
    set steady [expr {abs($a20 - $aa) <= 0.05 * $aa && abs($f20 - $fa) <= 5e-4 * $fa}]
    dict create osc 1 f $f20 amp $a20 steady $steady fs [list $fa $f20] as [list $aa $a20]
}

# Judge the run. Returns {figures {name value ...} errors {...} log {...}}; WHAT names the data.
proc main::measure {t vgp vgn par {what main.dat}} {
    set fig {}
    set err {}
    set log {}
    dict with par {}
    if {!($t_en < $t_band && $t_band < $t_stop)} {
        return [dict create figures {} errors [list "main.par: need t_en < t_band < t_stop"] log {}]
    }
    if {!($t_steady > 0 && $t_steady < $t_stop - $t_band)} {
        return [dict create figures {} errors [list "main.par: need 0 < t_steady < t_stop - t_band"] log {}]
    }
    if {[catch {wave::cover $t $t_en $t_stop $what} msg]} {
        return [dict create figures {} errors [list $msg] log {}]
    }
    set vd [lmap p $vgp n $vgn {expr {$p - $n}}]
    set b0 [band $t $vd $t_en $t_band $t_steady]
    set b1 [band $t $vd $t_band $t_stop $t_steady]
    set ok 0
    foreach b {0 1} w [list "\[$t_en, $t_band\]" "\[$t_band, $t_stop\]"] {
        set d [set b$b]
        if {![dict get $d osc]} {
            set bok 0
            lappend log "band $b: no oscillation in $w s (fewer than 21 rising crossings of vd)"
        } else {
            set f [dict get $d f]
            set a [dict get $d amp]
            set bok [expr {[dict get $d steady] && $a >= 0.400 && $f >= 1.6e9 && $f <= 2.0e9}]
            set why ""
            if {$b == 1} {
                if {![dict get $b0 osc]} {
                    set bok 0
                    set why ", band 0 has no frequency to compare"
                } elseif {$f - [dict get $b0 f] < 40e6} {
                    set bok 0
                    set why ", only [format %.1f [expr {($f - [dict get $b0 f]) / 1e6}]] MHz above band 0"
                }
            }
            lassign [dict get $d fs] fa fb
            lassign [dict get $d as] aa ab
            if {$fa eq ""} {
                set over [format "fewer than 20 periods before %.4g ns from the end" [expr {$t_steady * 1e9}]]
            } else {
                set over [format "%.4g ns before the end: f %.5f GHz (%+.3f %%), amp %.1f mV" \
                    [expr {$t_steady * 1e9}] [expr {$fa / 1e9}] [expr {($fb - $fa) / $fa * 100}] [expr {$aa * 1e3}]]
            }
            lappend log [format "band %d: f = %.5f GHz, amp = %.1f mV; %s; %s%s -> %s" \
                $b [expr {$f / 1e9}] [expr {$a * 1e3}] $over \
                [expr {[dict get $d steady] ? "steady" : "not steady"}] $why [expr {$bok ? "ok" : "not ok"}]]
        }
        incr ok $bok
    }
    lappend fig bands_ok $ok
    foreach b {0 1} { if {[dict get [set b$b] osc]} { lappend fig f_b${b}_ghz [expr {[dict get [set b$b] f] / 1e9}] } }
    foreach b {0 1} { if {[dict get [set b$b] osc]} { lappend fig amp_b${b}_mv [expr {[dict get [set b$b] amp] * 1e3}] } }
    if {![dict get $b0 osc]} {
        lappend err "$what: band 0 never oscillates in \[$t_en, $t_band\] s: no t90"
    } elseif {[catch {wave::first_reach $t $vd $t_en $t_band [expr {0.9 * [dict get $b0 amp]}]} t90]} {
        lappend err "$what: t90: $t90"
    } else {
        lappend fig t90_us [expr {($t90 - $t_en) * 1e6}]
    }
    dict create figures $fig errors $err log $log
}

proc main::run {} {
    set dir [wave::dir]
    if {[catch {
        lassign [wave::read_dat [file join $dir main.dat] 3] t vgp vgn
        set par [wave::read_par [file join $dir main.par] {t_en t_band t_stop t_steady}]
        set r [measure $t $vgp $vgn [dict filter $par key t_en t_band t_stop t_steady] [file join $dir main.dat]]
    } msg]} {
        puts stderr "main: $msg"
        return 1
    }
    foreach l [dict get $r log] { puts stderr "main: $l" }
    foreach {k v} [dict get $r figures] { puts "$k = [wave::fmt $v]" }
    foreach e [dict get $r errors] { puts stderr "main: $e" }
    expr {[llength [dict get $r errors]] > 0}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [main::run]
}
