# pn.tcl -- post script of the phase-noise estimate: Leeson's model plus FM of the tuning nodes.
#
# Reads, for B in {0,1} and VV in {04,09,14}, from $SIGNOFF_DIR:
#   pn_bB_vVV.par    f0_hz, ad_v (peak differential amplitude at the tank), kv_hz_v (|Kvco| there),
#                    dbdw_f (dB/dw of the differential tank admittance), zmag2 (|Z|^2 at f0),
#                    vn_tune_v, vn_vb1_v .. vn_vb3_v, vn_tap1_v .. vn_tap3_v (V/rtHz at 1 MHz on the
#                    varactor gates, on one half's three varactor bias nodes vx_k, and on the
#                    ladder's taps vb_k that feed both halves);
#   pn_bB_vVV_f0.txt the .noise dump of v(dp, dn) at f0: F = total / resonator and the resonator's
#                    conductance gp = S_passive / (4 k T |Z|^2) (meas/noisefig.tcl);
#                    it0_a, f1_hz, it1_a, isink_a (the tail xmtp's average current in the f0 run;
#                    the frequency and xmtp's current of a run with a test sink of isink_a beside
#                    each tail, about 5 % of it0_a), gm_tail_s (xmtp's gm at
#                    the operating point), zsp_ohm (|Z| at sp at 1 MHz), vn_gt_v (V/rtHz at 1 MHz on
#                    the tails' gate line gt);
#   pn_bB_vVV_1m.txt the .noise dump at 1 MHz: the gain devices' flicker corner fc;
#   pn_bB_vVV_sp.txt the .noise dump of v(sp) at 1 MHz: the tail's own noise current, the
#                    contribution of xdut.xbias.xmtp over zsp_ohm (pn::tailnoise).
# T is the run's temperature, SIGNOFF_TEMP (C), which must be set. Per case: Q = 2 pi f0 dbdw / (2 gp),
# Ps = ad^2 gp / 2; at fm = 1 MHz the terms Leeson(F, fc), FM of vtune (Kv vn_tune), FM of the vb
# ladder (Kv times the largest vn_vbK: an upper bound, the sections' slopes add up to Kv) and their
# power sum, all in dBc/Hz, go to stderr. The vb term: the noise on vx_k is a part c_k common to both
# halves (the tap, at most min(tap_k, vx_k)) and a part r_k of each half's own (its bias resistor),
# vx_k^2 = c_k^2 + r_k^2; section k's slope K_k moves f by K_k c_k and each half's own part by
# K_k r_k / 2, so the FM power is sum_k K_k^2 (c_k^2 + r_k^2 / 2) <= Kv^2 max_k (vx_k^2 + c_k^2) / 2,
# the sections' slopes having one sign and summing to Kv: an upper bound (pn::vbnoise).
# The tails' FM term: the tail current I (one tail; both moved together by test sinks) moves f by
# df/dI = (f1 - f0) / (it1 + isink - it0); its noise at 1 MHz is a part common to both tails, gm_tail vn_gt
# from the gate line, and each tail's own channel noise i_own (sqrt of xmtp's contribution to v(sp),
# over zsp_ohm); one tail's own part moves f by half as much, so the FM power is
# (df/dI)^2 (i_com^2 + i_own^2 / 2), the term leeson::fm(fm, |df/dI|, i_tail) with
# i_tail = sqrt(i_com^2 + i_own^2 / 2) (pn::tailnoise). It is added to the total as the vb term is.
# Prints l1m_dbc_hz = the highest total over the six cases, only when all six were read. Exit 1 on
# any failure.

source [file join [file dirname [file normalize [info script]]] wave.tcl]
source [file join [file dirname [file normalize [info script]]] leeson.tcl]
source [file join [file dirname [file normalize [info script]]] noisefig.tcl]

namespace eval pn {
    variable cases {b0_v04 b0_v09 b0_v14 b1_v04 b1_v09 b1_v14}
    variable keys {f0_hz ad_v gp_s dbdw_f f_noise fc_hz kv_hz_v vn_tune_v vn_vb_v dfdi_hz_a in_tail_a}
    variable inkeys {f0_hz ad_v kv_hz_v dbdw_f zmag2 vn_tune_v vn_vb1_v vn_vb2_v vn_vb3_v
        vn_tap1_v vn_tap2_v vn_tap3_v it0_a f1_hz it1_a isink_a gm_tail_s zsp_ohm vn_gt_v}
}

# One case's parameters -> dict q ps leeson fm_tune fm_vb fm_tail total (dBc/Hz at FM).
proc pn::case {p what {fm 1e6}} {
    dict with p {}
    foreach k {f0_hz ad_v gp_s dbdw_f} {
        if {!([set $k] > 0)} { wave::fail $what "$k = [set $k] must be positive" }
    }
    foreach k {fc_hz kv_hz_v vn_tune_v vn_vb_v in_tail_a} {
        if {!([set $k] >= 0)} { wave::fail $what "$k = [set $k] must not be negative" }
    }
    if {![string is double -strict $dfdi_hz_a]} { wave::fail $what "dfdi_hz_a = '$dfdi_hz_a' is not a number" }
    if {$f_noise < 1} { wave::fail $what "f_noise = $f_noise: a noise factor is at least 1" }
    set q [leeson::q $f0_hz $dbdw_f $gp_s]
    set ps [leeson::ps $ad_v $gp_s]
    set l [leeson::leeson $fm $f0_hz $q $ps $f_noise $fc_hz]
    set lt [leeson::fm $fm $kv_hz_v $vn_tune_v]
    set lb [leeson::fm $fm $kv_hz_v $vn_vb_v]
    set li [leeson::fm $fm [expr {abs($dfdi_hz_a)}] $in_tail_a]
    dict create q $q ps $ps leeson $l fm_tune $lt fm_vb $lb fm_tail $li total [leeson::total $l $lt $lb $li]
}

# The tails' sensitivity and noise current -> {dfdi_hz_a in_tail_a i_com i_own}. p: the par dict;
# dsp: the .noise dump of v(sp) at 1 MHz (noisefig::read). Fails on a tail current that did not move,
# a missing tail generator in the dump, or a non-positive |Z|, gm or density.
proc pn::tailnoise {p dsp} {
    dict with p {}
    foreach k {it0_a it1_a f1_hz gm_tail_s zsp_ohm} {
        if {!([set $k] > 0)} { error "$k = [set $k] must be positive (a failed measure?)" }
    }
    foreach k {vn_gt_v isink_a} {
        if {!([set $k] >= 0)} { error "$k = [set $k] must not be negative" }
    }
    set di [expr {$it1_a + $isink_a - $it0_a}]
    if {!(abs($di) > 1e-3 * $it0_a)} {
        error "the tail current moved [format %.3g $di] A: no df/dI"
    }
    set dfdi [expr {($f1_hz - $f0_hz) / $di}]
    set own [noisefig::part $dsp xdut.xbias.xmtp.*]
    set iown [expr {sqrt($own) / $zsp_ohm}]
    set icom [expr {$gm_tail_s * $vn_gt_v}]
    list $dfdi [expr {sqrt($icom * $icom + $iown * $iown / 2.0)}] $icom $iown
}

# Equivalent FM noise of the varactor bias nodes: sqrt(max_k (vx_k^2 + c_k^2) / 2), c_k = min(tap_k, vx_k).
proc pn::vbnoise {vx tap} {
    set x 0.0
    foreach v $vx t $tap {
        if {$v < 0 || $t < 0} { error "negative noise density" }
        set c [expr {min($t, $v)}]
        set x [expr {max($x, ($v * $v + $c * $c) / 2.0)}]
    }
    expr {sqrt($x)}
}

# One case's bench outputs -> the dict of keys that pn::case takes.
proc pn::derive {dir c tk} {
    variable inkeys
    set file [file join $dir pn_$c.par]
    set p [wave::read_par $file $inkeys]
    set f0 [dict get $p f0_hz]
    if {[catch {
        set d0 [noisefig::read [file join $dir pn_${c}_f0.txt]]
        lassign [noisefig::factor $d0] f
        set gp [noisefig::gp $d0 [dict get $p zmag2] $tk]
        set fc [noisefig::corner [noisefig::read [file join $dir pn_${c}_1m.txt]] 1e6]
        lassign [tailnoise $p [noisefig::read [file join $dir pn_${c}_sp.txt]]] dfdi itail icom iown
    } msg]} { wave::fail $file $msg }
    set vb [vbnoise [lmap k {1 2 3} {dict get $p vn_vb${k}_v}] [lmap k {1 2 3} {dict get $p vn_tap${k}_v}]]
    dict create f0_hz $f0 ad_v [dict get $p ad_v] gp_s $gp dbdw_f [dict get $p dbdw_f] f_noise $f \
        fc_hz $fc kv_hz_v [dict get $p kv_hz_v] vn_tune_v [dict get $p vn_tune_v] vn_vb_v $vb \
        dfdi_hz_a $dfdi in_tail_a $itail i_com_a $icom i_own_a $iown
}

proc pn::run {} {
    variable cases
    set dir [wave::dir]
    set err {}
    set tot {}
    if {![info exists ::env(SIGNOFF_TEMP)] || ![string is double -strict $::env(SIGNOFF_TEMP)]} {
        puts stderr "pn: SIGNOFF_TEMP (the run's temperature in C) is not set"
        return 1
    }
    set tk [expr {$::env(SIGNOFF_TEMP) + 273.15}]
    set leeson::T $tk
    foreach c $cases {
        if {[catch {
            set p [derive $dir $c $tk]
            set r [case $p [file join $dir pn_$c.par]]
            puts stderr [format "pn: %s: Q = %.3f, Ps = %.4g mW, F = %.3g, fc = %.4g Hz; at 1 MHz: Leeson %.2f, FM vtune %.2f, FM vb %.2f, FM tail %.2f, total %.2f dBc/Hz" \
                $c [dict get $r q] [expr {[dict get $r ps] * 1e3}] [dict get $p f_noise] [dict get $p fc_hz] \
                [dict get $r leeson] [dict get $r fm_tune] [dict get $r fm_vb] [dict get $r fm_tail] [dict get $r total]]
            puts stderr [format "pn: %s: tail: df/dI = %.4g MHz/mA, noise at 1 MHz %.4g pA/rtHz (gate line, common %.4g; own %.4g)" \
                $c [expr {[dict get $p dfdi_hz_a] * 1e-9}] [expr {[dict get $p in_tail_a] * 1e12}] \
                [expr {[dict get $p i_com_a] * 1e12}] [expr {[dict get $p i_own_a] * 1e12}]]
            lappend tot [dict get $r total]
        } msg]} {
            lappend err $msg
        }
    }
    if {[llength $tot] == [llength $cases]} { puts "l1m_dbc_hz = [wave::fmt [tcl::mathfunc::max {*}$tot]]" }
    foreach e $err { puts stderr "pn: $e" }
    expr {[llength $err] > 0}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [pn::run]
}
