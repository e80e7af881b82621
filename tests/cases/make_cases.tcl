# make_cases.tcl -- generated every file under tests/cases/ (run: tclsh tests/cases/make_cases.tcl).
#
# Synthetic waveforms and parameter files, in the formats the benches write (ngspice wrdata with
# wr_singlescale and wr_vecnames; echo "name value"), with known answers for the measurement tests.
# Sourced by the tests (namespace cases), it only defines the generator procs; run as a script it
# rewrites the case folders. Sampling is uneven (a fixed pseudo-random sequence) unless a case says
# otherwise. Files stay at a few hundred lines.

namespace eval cases {
    variable seed 12345
    variable pi [expr {acos(-1)}]
    variable here [file dirname [file normalize [info script]]]
}

# Deterministic uniform numbers in [0, 1) (Park-Miller), independent of the Tcl build.
proc cases::rand {} {
    variable seed
    set seed [expr {($seed * 16807) % 2147483647}]
    expr {$seed / 2147483647.0}
}

# Sample times from t0 to t1 (both included), mean step dt, each step jittered by +-jit.
proc cases::times {t0 t1 dt {jit 0.25}} {
    set out [list $t0]
    set t $t0
    while 1 {
        set t [expr {$t + $dt * (1.0 + $jit * (2.0 * [rand] - 1.0))}]
        if {$t >= $t1 - 0.3 * $dt} break
        lappend out $t
    }
    lappend out $t1
}

# A tone made of segments {ts f a ai tau}: from ts on, frequency f (phase continuous), envelope
# min(a, ai exp((t - ts)/tau)) when tau > 0, else a. Zero before the first segment.
proc cases::tone {times segs} {
    variable pi
    # phase at the start of each segment
    set ph0 {}
    set ph 0.0
    set prev {}
    foreach s $segs {
        if {$prev ne ""} { set ph [expr {$ph + 2.0 * $pi * [lindex $prev 1] * ([lindex $s 0] - [lindex $prev 0])}] }
        lappend ph0 $ph
        set prev $s
    }
    set out {}
    foreach t $times {
        set v 0.0
        foreach s $segs p $ph0 {
            lassign $s ts f a ai tau
            if {$t < $ts} break
            set env [expr {$tau > 0 ? min($a, $ai * exp(($t - $ts) / $tau)) : $a}]
            set v [expr {$env * sin($p + 2.0 * $pi * $f * ($t - $ts))}]
        }
        lappend out $v
    }
    return $out
}

# The main bench's waveforms: {t vgp vgn}, vd split evenly about vcm.
proc cases::main_wave {t_en t_band t_stop segs {spc 10} {vcm 0.9}} {
    set t [times 0.0 $t_stop [expr {1.0 / (1.9e9 * $spc)}]]
    set vd [tone $t $segs]
    list $t [lmap v $vd {expr {$vcm + $v / 2}}] [lmap v $vd {expr {$vcm - $v / 2}}]
}

# One band of the tune bench: step j has frequency f_j; the sine is sampled only at +-60 degrees
# about each of its last 22 rising crossings (the crossings then fall exactly on the chords), plus
# one sample at the step start and one before t0.
proc cases::tune_wave {t0 tstep flist {a 0.3} {vcm 0.9}} {
    variable pi
    set t [list 0.0]
    set vd [list 0.0]
    set j 0
    foreach f $flist {
        set ts [expr {$t0 + $j * $tstep}]
        set te [expr {$ts + $tstep}]
        set T [expr {1.0 / $f}]
        # rising crossings at te - (k + 0.25) T
        lappend t $ts
        lappend vd [expr {$a * sin(2 * $pi * $f * ($ts - $te) + $pi / 2)}]
        for {set k 21} {$k >= 0} {incr k -1} {
            set tc [expr {$te - ($k + 0.25) * $T}]
            foreach d {-1 1} {
                lappend t [expr {$tc + $d * $T / 6.0}]
                lappend vd [expr {$d * $a * sin($pi / 3)}]
            }
        }
        incr j
    }
    lappend t [expr {$t0 + $j * $tstep}]
    lappend vd 0.0
    list $t [lmap v $vd {expr {$vcm + $v / 2}}] [lmap v $vd {expr {$vcm - $v / 2}}]
}

# The out bench: vgp = vcm + a sin(wt), vgn = vcm + a sin(wt - phi); constant currents.
proc cases::out_wave {f a phi ivdd iiref viref {ncyc 22} {spc 16} {vcm 1.2}} {
    variable pi
    set t [times 0.0 [expr {$ncyc / $f}] [expr {1.0 / ($f * $spc)}] 0.15]
    set w [expr {2 * $pi * $f}]
    set p [expr {$phi * $pi / 180.0}]
    list $t [lmap x $t {expr {$vcm + $a * sin($w * $x)}}] [lmap x $t {expr {$vcm + $a * sin($w * $x - $p)}}] \
        [lmap x $t {set ivdd}] [lmap x $t {set iiref}] [lmap x $t {set viref}]
}

# The cm bench, kick run: vcm = 0.9 + E0 exp(-(t - t_kick)/tau) cos(2 pi fr (t - tp)) after t_kick
# (0.9 before), with a differential tone on top that cancels in (vdp + vdn) / 2.
proc cases::cm_wave {t_stop dt {e0 0.0} {t_kick 0.0} {tau 1.0} {fr 2e9} {tp 0.0}} {
    variable pi
    set t [times 0.0 $t_stop $dt 0.2]
    set vcm [lmap x $t {expr {$x < $t_kick ? 0.9 : 0.9 + $e0 * exp(-($x - $t_kick) / $tau) * cos(2 * $pi * $fr * ($x - $tp))}}]
    set xd [lmap x $t {expr {0.3 * sin(2 * $pi * 1.8e9 * $x)}}]
    list $t [lmap c $vcm d $xd {expr {$c + $d}}] [lmap c $vcm d $xd {expr {$c - $d}}]
}

# The gneg bench: v = vamp sin(w t), i = g v + b vamp cos(w t) + 0.3 g vamp sin(2 w t + 1).
proc cases::gneg_wave {f0 vamp g b {ncyc 12.3} {spc 16}} {
    variable pi
    set w [expr {2 * $pi * $f0}]
    set t [times 0.0 [expr {$ncyc / $f0}] [expr {1.0 / ($f0 * $spc)}] 0.2]
    list $t [lmap x $t {expr {$vamp * sin($w * $x)}}] \
        [lmap x $t {expr {$g * $vamp * sin($w * $x) + $b * $vamp * cos($w * $x) + 0.3 * $g * $vamp * sin(2 * $w * $x + 1)}}]
}

proc cases::write_dat {file names cols} {
    file mkdir [file dirname $file]
    set fh [open $file w]
    puts $fh [join $names " "]
    set n [llength [lindex $cols 0]]
    for {set i 0} {$i < $n} {incr i} {
        set row [list [format %.12e [lindex $cols 0 $i]]]
        foreach c [lrange $cols 1 end] { lappend row [format %.9e [lindex $c $i]] }
        puts $fh " [join $row {  }]"
    }
    close $fh
}

proc cases::write_par {file pairs} {
    file mkdir [file dirname $file]
    set fh [open $file w]
    foreach {k v} $pairs { puts $fh "$k $v" }
    close $fh
}

proc cases::write_text {file text} {
    file mkdir [file dirname $file]
    set fh [open $file w]
    fconfigure $fh -translation lf
    puts -nonewline $fh $text
    close $fh
}

# Known-answer cases; each proc writes one folder under tests/cases/.
namespace eval cases {
    # main: band 0 at 1.80 GHz grows from 0.5 mV with tau = 1 ns to 0.5 V (t90 = 1 ns ln 900),
    # band 1 at F1 from 41 ns with full amplitude (or growing by GROW per ns when given); steadiness
    # is judged 15 ns before each band's end (t_steady).
    variable main_par {t_en 1e-9 t_band 41e-9 t_stop 75e-9 t_steady 15e-9}
}

proc cases::main_segs {f1 {a1 0.5} {grow 0}} {
    set s [list {1e-9 1.80e9 0.5 0.5e-3 1e-9}]
    if {$grow > 0} {
        lappend s [list 41e-9 $f1 10.0 [expr {$a1}] [expr {1e-9 / log(1 + $grow)}]]
    } else {
        lappend s [list 41e-9 $f1 $a1 $a1 0]
    }
    return $s
}

# Band 1 drifting: from 41 ns, the frequency moves by DPCT per cent every 5 ns (a staircase).
proc cases::main_drift {f1 dpct} {
    set s [list {1e-9 1.80e9 0.5 0.5e-3 1e-9}]
    for {set k 0} {$k < 7} {incr k} {
        lappend s [list [expr {41e-9 + 5e-9 * $k}] [expr {$f1 * (1 + $dpct / 100.0 * $k)}] 0.5 0.5 0]
    }
    return $s
}

proc cases::make_main {} {
    variable here
    variable main_par
    variable seed
    # the main cases draw from a seed of their own; the shared sequence then advances as the first
    # main cases (four runs to 34 ns) advanced it, so the cases written after these stay the same
    set shared $seed
    set seed 24680
    set names {time v(xdiv.gp) v(xdiv.gn)}
    dict with main_par {}
    foreach {dir segs} [list \
            main_ok     [main_segs 1.90e9] \
            main_b1low  [main_segs 1.74e9] \
            main_grow   [main_segs 1.90e9 0.3 0.03] \
            main_drift  [main_drift 1.90e9 0.04] \
            main_dead   [list [list 41e-9 1.90e9 0.5 0.5 0]]] {
        write_dat $here/$dir/main.dat $names [main_wave $t_en $t_band $t_stop $segs 8]
        write_par $here/$dir/main.par $main_par
    }
    # main.par without t_steady (written by the first main bench): refused
    file mkdir $here/main_nosteady
    file copy -force $here/main_ok/main.dat $here/main_nosteady/main.dat
    write_par $here/main_nosteady/main.par [dict remove $main_par t_steady]
    set seed $shared
    for {set k 0} {$k < 4} {incr k} { times 0.0 34e-9 [expr {1.0 / (1.9e9 * 8)}] }
}

# tune: b0 falls with K = -40 ... -160 MHz/V (ratio 4) from 1.800 GHz, b1 with K = -60 ... -120 MHz/V
# (ratio 2) from 1.880 GHz; tune_flat repeats b0 and puts a zero step into b1.
namespace eval cases {
    variable tune_par {t0 20e-9 tstep 15e-9 nsteps 11 v0 0.4 dv 0.1}
    variable k_b0 {-40 -60 -80 -100 -120 -160 -140 -50 -70 -90}
    variable k_b1 {-60 -70 -80 -90 -100 -110 -120 -100 -80 -70}
    variable k_flat {-60 -70 -80 0 -100 -110 -120 -100 -80 -70}
}

proc cases::flist {fstart klist {dv 0.1}} {
    set f $fstart
    set out [list $f]
    foreach k $klist { set f [expr {$f + $k * 1e6 * $dv}]; lappend out $f }
    return $out
}

proc cases::make_tune {} {
    variable here
    variable tune_par
    variable k_b0
    variable k_b1
    variable k_flat
    dict with tune_par {}
    set names {time v(xdiv.gp) v(xdiv.gn)}
    foreach {dir k1} [list tune_ok $k_b1 tune_flat $k_flat] {
        write_dat $here/$dir/tune_b0.dat $names [tune_wave $t0 $tstep [flist 1.800e9 $k_b0]]
        write_dat $here/$dir/tune_b1.dat $names [tune_wave $t0 $tstep [flist 1.880e9 $k1]]
        write_par $here/$dir/tune.par $tune_par
    }
    write_par $here/tune_span/tune.par {t0 20e-9 tstep 15e-9 nsteps 11 v0 0.5 dv 0.1}
}

# out: six files {name a phi ivdd}: amp_diff = 2 a sin(phi / 2), phase error |phi - 180|,
# power = 1.8 ivdd + 0.65 * 100 uA. Smallest amp: b1_v09; worst phase: b1_v04; most power: b1_v09.
namespace eval cases {
    variable out_set {
        b0_v04 0.30 180.0 5.0e-3
        b0_v09 0.28 178.0 5.2e-3
        b0_v14 0.26 183.0 5.4e-3
        b1_v04 0.25 176.5 5.6e-3
        b1_v09 0.24 181.0 6.0e-3
        b1_v14 0.27 179.0 5.8e-3
    }
    variable out_par {t_meas0 1e-9 t_meas1 11e-9 vdd 1.8}
}

proc cases::make_out {} {
    variable here
    variable out_set
    variable out_par
    foreach {name a phi ivdd} $out_set {
        write_dat $here/out_ok/out_$name.dat {time v(gp) v(gn) i(vdd) i(viref) v(iref)} \
            [out_wave 1.8e9 $a $phi $ivdd 100e-6 0.65]
    }
    write_par $here/out_ok/out.par $out_par
    write_par $here/out_missing/out.par $out_par
    # stress: the largest of each quantity sits in a different run, first and last among them
    set st {runs 6}
    set i 0
    foreach name {b0_v04 b0_v09 b0_v14 b1_v04 b1_v09 b1_v14} {
        foreach q {m1_vgs m1_vgd m1_vds sw_vgs sw_vgd var_vgx fol_vds fol_vgs fol_vgd m1_vdb} \
                base {1.0 1.5 1.8 1.9 1.2 1.6 1.4 0.9 0.5 2.4} {
            lappend st ${q}_$name [expr {$base + 0.01 * $i}]
        }
        incr i
    }
    lappend st sw_vgd_b0_v04 1.5
    # lowest levels: sink_vds falls run by run (smallest in the last), sink_margin rises (smallest in
    # the first), vx is negative with its lowest in b1_v04 (-0.35 V; a pick by magnitude or by the
    # largest would give -0.20 or -0.15)
    set i 0
    foreach name {b0_v04 b0_v09 b0_v14 b1_v04 b1_v09 b1_v14} vx {-0.20 -0.25 -0.30 -0.35 -0.15 -0.22} {
        lappend st sink_vds_$name [expr {0.30 - 0.02 * $i}] sink_margin_$name [expr {0.05 + 0.01 * $i}] vx_$name $vx
        incr i
    }
    set st [dict create {*}$st]
    write_par $here/out_ok/stress.par $st
    # out_lowgarbled, out_lowmissing: out_ok's out.par and stress.par with one lowest level garbled
    # (vx_b1_v04 "-0.35x") or missing (sink_margin_b0_v09); no .dat files
    write_par $here/out_lowgarbled/out.par $out_par
    write_par $here/out_lowgarbled/stress.par [dict replace $st vx_b1_v04 -0.35x]
    write_par $here/out_lowmissing/out.par $out_par
    write_par $here/out_lowmissing/stress.par [dict remove $st sink_margin_b0_v09]
    # out_pairfol: out_ok's stress.par with the followers' Vgd at 1.97 V in the first run, so the
    # largest pair is a late key in the first run (out_ok: sw_vgs, an early key, in the last run,
    # 1.95 V; m1_vdb at 2.45 V is no pair in either); no .dat files
    write_par $here/out_pairfol/out.par $out_par
    write_par $here/out_pairfol/stress.par [dict replace $st fol_vgd_b0_v04 1.97]
}

# stress: two runs b0_vhi, b1_vhi; each quantity's worst in b0_vhi for the first half of the keys and
# in b1_vhi for the rest, so a pick of the first or the last run misses half of them
proc cases::make_stress {} {
    variable here
    set st {runs 2 vtune_b0_vhi 1.7712 vtune_b1_vhi 1.7705}
    set k 0
    foreach q {m1_vgs m1_vgd m1_vds sw_vgs sw_vgd var_vgx fol_vds fol_vgs fol_vgd m1_vdb} \
            base {1.0 1.5 1.8 1.9 1.2 2.1 1.4 0.9 0.5 2.4} {
        set hi [expr {$k < 5 ? "b0_vhi" : "b1_vhi"}]
        set lo [expr {$k < 5 ? "b1_vhi" : "b0_vhi"}]
        lappend st ${q}_$hi $base ${q}_$lo [expr {$base - 0.1}]
        incr k
    }
    lappend st sink_vds_b0_vhi 0.31 sink_vds_b1_vhi 0.33 sink_margin_b0_vhi 0.19 sink_margin_b1_vhi 0.17 \
        vx_b0_vhi -0.12 vx_b1_vhi -0.26
    write_par $here/stress_ok/stress.par $st
    # stress_novtune: stress_ok without b1_vhi's vtune level
    write_par $here/stress_novtune/stress.par [dict remove $st vtune_b1_vhi]
}

# cm: |delta| peaks every quarter period of fr = 2 GHz, at t_after + 0.1 ns + m 0.25 ns; the peaks
# the two windows pick (2.6 ns and 21.1 ns, 18.5 ns apart) differ by 30 dB (band 0) and 36 dB (band 1).
namespace eval cases {
    variable cm_par {t_kick 2e-9 t_after 2.5e-9 t_win 20e-9}
}

proc cases::cm_tau {db} { expr {18.5e-9 / ($db / 20.0 * log(10))} }

proc cases::make_cm {} {
    variable here
    variable cm_par
    set names {time v(xcore.dp) v(xcore.dn)}
    foreach {b db} {0 30.0 1 36.0} {
        write_dat $here/cm_ok/cm_b${b}_kick.dat $names [cm_wave 22.5e-9 50e-12 0.02 2e-9 [cm_tau $db] 2e9 2.6e-9]
        write_dat $here/cm_ok/cm_b${b}_ref.dat $names [cm_wave 22.5e-9 63e-12]
        write_dat $here/cm_nokick/cm_b${b}_kick.dat $names [cm_wave 22.5e-9 1e-9]
        write_dat $here/cm_nokick/cm_b${b}_ref.dat $names [cm_wave 22.5e-9 1e-9]
    }
    write_par $here/cm_ok/cm.par $cm_par
    write_par $here/cm_nokick/cm.par $cm_par
}

# pn: b0_v04 is the check case (f0 1.8 GHz, Q 6.9, Ps 0.8 mW, F 4, fc 0: -121.52 dBc/Hz) with the
# vtune FM term Kv 100 MHz/V, 46 nV/rtHz (-109.76 dBc/Hz); b1_v14 is the worst (total -106.60).
namespace eval cases {
    variable pn_gp 2e-3
    variable pn_set {
        b0_v04 1.8e9 6.9 0.8e-3 4 0   100e6 46e-9 0
        b0_v09 1.8e9 8.0 1.0e-3 3 1e5 80e6  20e-9 10e-9
        b0_v14 1.7e9 8.0 1.0e-3 3 1e5 60e6  20e-9 10e-9
        b1_v04 1.9e9 7.0 0.9e-3 4 3e6 90e6  20e-9 10e-9
        b1_v09 1.85e9 7.0 0.9e-3 4 3e6 90e6 20e-9 10e-9
        b1_v14 1.8e9 6.9 0.8e-3 4 0   100e6 46e-9 46e-9
    }
}

# The bench gives pn.tcl the tank impedance and two .noise dumps per case, not gp, F and fc: the dumps
# are written here so that the passive part is 4 k T gp |Z|^2 (T = 300 K), the total F times that, the
# gain devices' 1/f and thermal parts in the ratio fc / 1 MHz; component columns (.id, _thermal) and an
# active bias device stand beside the totals, as in ngspice's dumps, and must not be counted twice.
proc cases::pn_dumps {dir name f0 gp f fc} {
    set k 1.380649e-23
    set zmag2 1e5
    set sp [expr {4.0 * $k * 300.0 * $gp * $zmag2}]
    set st [expr {$f * $sp}]
    # passive: inductor series R (0.7) and a varactor bias resistor (0.3); active: M1, M2 (0.9), a
    # bias mirror device (0.1)
    set act [expr {$st - $sp}]
    set cols [list frequency $f0 inoise_spectrum 1e-9 \
        onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8 [expr {sqrt(0.45 * $act)}] \
        onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.id [expr {sqrt(0.40 * $act)}] \
        onoise.m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8 [expr {sqrt(0.45 * $act)}] \
        onoise.m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8 [expr {sqrt(0.10 * $act)}] \
        onoise_r.xdut.xlp.r1 [expr {sqrt(0.35 * $sp)}] onoise_r.xdut.xlp.r1_thermal [expr {sqrt(0.35 * $sp)}] \
        onoise_r.xdut.xln.r1 [expr {sqrt(0.35 * $sp)}] \
        onoise_r.xdut.xcore.xrvp1.x0.rbody [expr {sqrt(0.30 * $sp)}] \
        onoise_spectrum [expr {sqrt($st)}]]
    write_noise $dir/pn_${name}_f0.txt $cols
    set th 1e-18
    set fl [expr {$th * $fc / 1e6}]
    set cols [list frequency 1e6 \
        onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8 [expr {sqrt($th + $fl)}] \
        onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.1overf [expr {sqrt($fl / 2)}] \
        onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.id [expr {sqrt($th / 2)}] \
        onoise.m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8.1overf [expr {sqrt($fl / 2)}] \
        onoise.m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8.id [expr {sqrt($th / 2)}] \
        onoise_spectrum [expr {sqrt($th + $fl)}]]
    write_noise $dir/pn_${name}_1m.txt $cols
    return $zmag2
}

# The tails' noise at sp (1 MHz): the tail's own noise is S_own = (i_own zsp)^2, 80 % from its
# device xmtp (with its .id and .1overf parts beside the total) and 20 % from its source resistor
# xrtp (both count); xmtn (the other tail's own noise), the other tail's resistor xrtn and the
# mirror device xmmc stand beside them and must not count. pn_tail: it0, it1, isink, f1 - f0, gm, zsp, vn_gt (make_pn).
namespace eval cases {
    variable pn_tail {it0_a 2.5e-3 it1_a 2.495e-3 isink_a 0.13e-3 df_hz -6e6 gm_tail_s 25e-3 zsp_ohm 25 vn_gt_v 1.2e-9}
    variable pn_iown [expr {40e-12 * sqrt(2)}]
}

proc cases::pn_spdump {file iown zsp} {
    set own [expr {pow($iown * $zsp, 2)}]
    set other 3e-18
    write_noise $file [list frequency 1e6 inoise_spectrum 1e-9 \
        onoise.m.xdut.xbias.xmtp.msky130_fd_pr__nfet_01v8 [expr {sqrt(0.8 * $own)}] \
        onoise.m.xdut.xbias.xmtp.msky130_fd_pr__nfet_01v8.1overf [expr {sqrt(0.56 * $own)}] \
        onoise.m.xdut.xbias.xmtp.msky130_fd_pr__nfet_01v8.id [expr {sqrt(0.24 * $own)}] \
        onoise_r.xdut.xbias.xrtp.r1 [expr {sqrt(0.2 * $own)}] \
        onoise_r.xdut.xbias.xrtp.r1_thermal [expr {sqrt(0.2 * $own)}] \
        onoise.m.xdut.xbias.xmtn.msky130_fd_pr__nfet_01v8 [expr {sqrt(0.01 * $own)}] \
        onoise_r.xdut.xbias.xrtn.r1 [expr {sqrt(0.01 * $own)}] \
        onoise.m.xdut.xbias.xmmc.msky130_fd_pr__nfet_01v8 [expr {sqrt($other)}] \
        onoise_r.xdut.xbias.xrt.rbody [expr {sqrt($other)}] \
        onoise_spectrum [expr {sqrt(1.02 * $own + 2 * $other)}]]
}

proc cases::write_noise {file cols} {
    set names {}
    set vals {}
    foreach {n v} $cols { lappend names $n; lappend vals [format %.9e $v] }
    write_text $file "[join $names " "]\n[join $vals " "]\n"
}

proc cases::make_pn {} {
    variable here
    variable pn_set
    variable pn_gp
    variable pn_tail
    variable pn_iown
    foreach dir {pn_ok pn_nokey pn_nodump pn_nosp pn_notail pn_still} { file delete -force $here/$dir }
    foreach {name f0 q ps f fc kv vt vb} $pn_set {
        set ad [expr {sqrt(2.0 * $ps / $pn_gp)}]
        set dbdw [expr {2.0 * $q * $pn_gp / (2.0 * acos(-1) * $f0)}]
        foreach dir {pn_ok pn_nokey pn_nodump pn_nosp pn_notail pn_still} {
            set zmag2 [pn_dumps $here/$dir $name $f0 $pn_gp $f $fc]
            pn_spdump $here/$dir/pn_${name}_sp.txt $pn_iown [dict get $pn_tail zsp_ohm]
        }
        # the tails: the sink of 0.13 mA moves the tail device by -5 uA, the tail current by
        # 0.125 mA, and f by -6 MHz: df/dI = -48 MHz/mA; i_com = 25 mS x 1.2 nV = 30 pA,
        # i_own = 56.6 pA: i_tail = sqrt(30^2 + 56.6^2 / 2) = 50 pA/rtHz
        set tail [list it0_a [dict get $pn_tail it0_a] f1_hz [expr {$f0 + [dict get $pn_tail df_hz]}] \
            it1_a [dict get $pn_tail it1_a] isink_a [dict get $pn_tail isink_a] gm_tail_s [dict get $pn_tail gm_tail_s] \
            zsp_ohm [dict get $pn_tail zsp_ohm] vn_gt_v [dict get $pn_tail vn_gt_v]]
        # vb2 carries the case's vb noise, vb1 and vb3 less: pn.tcl takes the largest; its tap is
        # louder than the node (all of vb2's noise counts as common), vb3's tap is silent (vb3's own
        # counts at 1/sqrt(2), below vb2's)
        set pairs [list f0_hz $f0 ad_v [format %.12g $ad] dbdw_f [format %.12g $dbdw] zmag2 $zmag2 \
            kv_hz_v $kv vn_tune_v $vt vn_vb1_v [expr {$vb / 3}] vn_vb2_v $vb vn_vb3_v [expr {$vb / 2}] \
            vn_tap1_v [expr {$vb / 3}] vn_tap2_v [expr {1.5 * $vb}] vn_tap3_v 0 {*}$tail]
        write_par $here/pn_ok/pn_$name.par $pairs
        write_par $here/pn_nodump/pn_$name.par $pairs
        write_par $here/pn_nosp/pn_$name.par $pairs
        # pn_still: in b0_v09 the tail current did not move (the sink's alter failed: 0 A)
        if {$name eq "b0_v09"} {
            write_par $here/pn_still/pn_$name.par [dict replace $pairs it1_a [dict get $pn_tail it0_a] isink_a 0]
        } else {
            write_par $here/pn_still/pn_$name.par $pairs
        }
        write_par $here/pn_notail/pn_$name.par $pairs
        if {$name eq "b1_v09"} { set pairs [lrange $pairs 0 end-2] }
        write_par $here/pn_nokey/pn_$name.par $pairs
    }
    file delete $here/pn_nodump/pn_b0_v14_1m.txt
    file delete $here/pn_nosp/pn_b1_v04_sp.txt
    # pn_notail: b1_v14's v(sp) dump without the tail device xmtp (its resistor alone)
    write_noise $here/pn_notail/pn_b1_v14_sp.txt [list frequency 1e6 \
        onoise.m.xdut.xbias.xmmc.msky130_fd_pr__nfet_01v8 3e-9 onoise_r.xdut.xbias.xrtp.r1 4e-9 onoise_spectrum 5e-9]
}

# gneg: {file vamp g b} in mS; the smallest drive of dm (10 mV) is in a1, of cm in a0. The dm drive
# is at f0 = 1.8 GHz, the cm drive at f0_cm = 3.1 GHz. gneg_ok: the loop starts (G = -3 mS at
# 10 mV, g_start_ms = +3); gneg_dead: it does not (G = +1.5 mS at 10 mV, g_start_ms = -1.5);
# gneg_nocm: no common-mode file; gneg_nodm: no differential file; gneg_no10: the smallest
# differential drive is 50 mV; gneg_trunc: a differential file cut mid-line; gneg_nof0cm: gneg.par
# without f0_cm.
namespace eval cases {
    variable gneg_set {
        dm_a0 0.20 -2.0 5.0
        dm_a1 0.010 -3.0 5.0
        dm_a2 0.80 -0.5 5.0
        cm_a0 0.05  0.8 -4.0
        cm_a1 0.40  1.2 -4.0
    }
    variable gneg_par {f0 1.8e9 f0_cm 3.1e9 ncyc 10 vdc 1.7}
}

proc cases::gneg_file {dir name vamp g b} {
    set f [expr {[string match cm* $name] ? 3.1e9 : 1.8e9}]
    write_dat $dir/gneg_$name.dat {time v i} [gneg_wave $f $vamp [expr {$g * 1e-3}] [expr {$b * 1e-3}]]
}

proc cases::make_gneg {} {
    variable here
    variable gneg_set
    variable gneg_par
    foreach dir {gneg_ok gneg_dead gneg_nocm gneg_nodm gneg_no10 gneg_trunc gneg_nof0cm} {
        file delete -force $here/$dir
    }
    foreach {name vamp g b} $gneg_set {
        gneg_file $here/gneg_ok $name $vamp $g $b
        if {[string match cm* $name]} { gneg_file $here/gneg_nodm $name $vamp $g $b }
    }
    write_par $here/gneg_ok/gneg.par $gneg_par
    write_par $here/gneg_nodm/gneg.par $gneg_par
    gneg_file $here/gneg_dead dm_a0 0.010 1.5 5.0
    gneg_file $here/gneg_dead dm_a1 0.20 2.5 5.0
    gneg_file $here/gneg_dead cm_a0 0.010 30.0 -4.0
    write_par $here/gneg_dead/gneg.par $gneg_par
    gneg_file $here/gneg_nocm dm_a0 0.010 -3.0 5.0
    write_par $here/gneg_nocm/gneg.par $gneg_par
    gneg_file $here/gneg_no10 dm_a0 0.05 -3.0 5.0
    gneg_file $here/gneg_no10 cm_a0 0.010 30.0 -4.0
    write_par $here/gneg_no10/gneg.par $gneg_par
    gneg_file $here/gneg_trunc dm_a0 0.010 -3.0 5.0
    gneg_file $here/gneg_trunc cm_a0 0.010 30.0 -4.0
    set fh [open $here/gneg_trunc/gneg_dm_a0.dat r]
    set text [read $fh]
    close $fh
    write_text $here/gneg_trunc/gneg_dm_a0.dat [string range $text 0 end-9]
    write_par $here/gneg_trunc/gneg.par $gneg_par
    gneg_file $here/gneg_nof0cm dm_a0 0.010 -3.0 5.0
    gneg_file $here/gneg_nof0cm cm_a0 0.010 30.0 -4.0
    write_par $here/gneg_nof0cm/gneg.par {f0 1.8e9 ncyc 10}
}

# vtstep: window files as the bench writes them (six figures, as ngspice's echo prints). The
# reference run drifts from f0 + 2 MHz down to f0 with 3 us (the oscillation's own start); the step
# at t_step = 1 us adds Df(x) = Df_end + A exp(-x / tau) + B exp(-x / 20 ns), x = t - t_step, with
# Df_end = -15 MHz, tau = 5 us, B = +3 MHz (the fast part, gone before the fit starts). vtstep_ok:
# A = +1.2 MHz (tail_frac +0.08, the frequency keeps falling); vtstep_neg: A = -1.2 MHz (-0.08);
# vtstep_a2: A = +2.4 MHz; vtstep_tau2: tau = 10 us; vtstep_none: A = 0; each window's frequency
# carries a pseudo-random error of up to +-1 kHz. vtstep_noref: no reference file; vtstep_garbled:
# a field of the step file unreadable; vtstep_failmeas: a window whose end crossing was not found
# (tb = -1); vtstep_rows: the reference file one window short.
namespace eval cases {
    variable vt_par {ncyc 50 t_step 1e-6 t_fit 0.3e-6}
    variable vt_f0 1.85e9
}

proc cases::vt_fref {t} {
    variable vt_f0
    expr {$vt_f0 + 2e6 * exp(-$t / 3e-6)}
}

proc cases::vt_fstep {a tau t} {
    set f [vt_fref $t]
    set x [expr {$t - 1e-6}]
    if {$x > 0} { set f [expr {$f - 15e6 + $a * exp(-$x / $tau) + 3e6 * exp(-$x / 20e-9)}] }
    return $f
}

# Rows {tw dta dspan vtune vb1 vb2 vb3 vx} for the frequency law FCMD (a command prefix taking t);
# span0 is the first window's span as printed. Returns {span0 rows}.
proc cases::vt_rows {fcmd {span0 ""} {vstep 0}} {
    set rows {}
    for {set k 0} {$k <= 215} {incr k} {
        set tw [expr {0.2e-6 + 50e-9 * $k}]
        set f [{*}$fcmd $tw]
        set dta [expr {(0.1 + 0.8 * [rand]) / $f}]
        # span: 50 cycles of the frequency at the window's middle (two passes)
        set sp [expr {50.0 / $f}]
        for {set i 0} {$i < 2} {incr i} {
            set fm [expr {[{*}$fcmd [expr {$tw + $dta + $sp / 2}]] + 2e3 * ([rand] - 0.5)}]
            set sp [expr {50.0 / $fm}]
        }
        if {$span0 eq ""} { set span0 [format %.6g $sp] }
        set on [expr {$tw > 1e-6 ? $vstep : 0.0}]
        set x [expr {max(0.0, $tw - 1e-6)}]
        lappend rows [list [format %.6g $tw] [format %.6g $dta] [format %.6g [expr {$sp - $span0}]] \
            [format %.6g [expr {0.85 + $on}]] [format %.6g [expr {0.05 + 0.1 * $on * exp(-$x / 5e-6)}]] \
            [format %.6g [expr {0.40 + 0.1 * $on * exp(-$x / 5e-6)}]] [format %.6g [expr {0.75 + 0.1 * $on * exp(-$x / 5e-6)}]] \
            [format %.6g [expr {0.40 + 0.2 * $on * exp(-$x / 5e-6)}]]]
    }
    list $span0 $rows
}

proc cases::vt_write {file rows} {
    set text "time dta dspan vtune vb1 vb2 vb3 vx\n"
    foreach r $rows { append text "[join $r { }]\n" }
    write_text $file $text
}

proc cases::make_vtstep {} {
    variable here
    variable vt_par
    # the windows' errors are pseudo-random: seeded, so the cases come out the same each time
    expr {srand(20261225)}
    foreach dir {vtstep_ok vtstep_neg vtstep_a2 vtstep_tau2 vtstep_none vtstep_noref vtstep_garbled vtstep_failmeas vtstep_rows} {
        file delete -force $here/$dir
    }
    foreach {dir a tau} {vtstep_ok 1.2e6 5e-6 vtstep_neg -1.2e6 5e-6 vtstep_a2 2.4e6 5e-6 vtstep_tau2 1.2e6 10e-6 vtstep_none 0 5e-6} {
        lassign [vt_rows cases::vt_fref] span0 ref
        lassign [vt_rows [list cases::vt_fstep $a $tau] $span0 0.1] - rows
        vt_write $here/$dir/vtstep_step.dat $rows
        vt_write $here/$dir/vtstep_ref.dat $ref
        write_par $here/$dir/vtstep.par [list {*}$vt_par span0 $span0]
        if {$dir eq "vtstep_ok"} {
            foreach d {vtstep_noref vtstep_garbled vtstep_failmeas vtstep_rows} {
                write_par $here/$d/vtstep.par [list {*}$vt_par span0 $span0]
                vt_write $here/$d/vtstep_step.dat $rows
                if {$d ne "vtstep_noref"} { vt_write $here/$d/vtstep_ref.dat $ref }
            }
            set bad $rows
            lset bad 100 2 "1.2e-1x"
            vt_write $here/vtstep_garbled/vtstep_step.dat $bad
            set bad $rows
            set tw [lindex $bad 120 0]
            set ta [expr {$tw + [lindex $bad 120 1]}]
            lset bad 120 2 [format %.6g [expr {-1 - $ta - $span0}]]
            vt_write $here/vtstep_failmeas/vtstep_step.dat $bad
            vt_write $here/vtstep_rows/vtstep_ref.dat [lrange $ref 0 end-1]
        }
    }
}

# A 1.83 GHz sine of 0.37 V peak about 0.6 V, 24 periods, about 18 samples a period, uneven.
proc cases::make_sine {} {
    variable here
    variable pi
    set f 1.83e9
    set t [times 0.0 [expr {24 / $f}] [expr {1.0 / ($f * 18)}] 0.3]
    write_dat $here/sine/sine.dat {time v(x)} [list $t [lmap x $t {expr {0.6 + 0.37 * sin(2 * $pi * $f * $x + 0.4)}}]]
}

# Damaged files for the readers, and a main folder whose main.dat is cut mid-number.
proc cases::make_bad {} {
    variable here
    set d $here/bad
    set good " 0.000000000000e+00  1.000000000e-01  2.000000000e-01\n 1.000000000000e-10  1.100000000e-01  2.100000000e-01\n 2.000000000000e-10  1.200000000e-01  2.200000000e-01\n"
    set head "time v(a) v(b)\n"
    write_text $d/good.dat $head$good
    write_text $d/trunc_mid.dat "$head$good 3.000000000000e-10  1.300000000e-01  2.3000"
    write_text $d/trunc_exp.dat "$head$good 3.000000000000e-10  1.300000000e-01  2.3e-"
    write_text $d/trunc_cols.dat "$head$good 3.000000000000e-10  1.300000000e-01\n"
    write_text $d/garbled.dat "$head 0.0  0.1  0.2\n 1e-10  0.11  abc\n 2e-10  0.12  0.22\n"
    write_text $d/nan.dat "$head 0.0  0.1  0.2\n 1e-10  nan  0.21\n 2e-10  0.12  0.22\n"
    write_text $d/ragged.dat "$head 0.0  0.1  0.2\n 1e-10  0.11  0.21  0.31\n 2e-10  0.12  0.22\n"
    write_text $d/split.dat "$head 0.0  0.1  0.2\n 1e-10  0.11.21\n 2e-10  0.12  0.22\n"
    write_text $d/back.dat "$head 0.0  0.1  0.2\n 2e-10  0.11  0.21\n 1e-10  0.12  0.22\n"
    write_text $d/dup.dat "$head 0.0  0.1  0.2\n 1e-10  0.11  0.21\n 1e-10  0.15  0.25\n 2e-10  0.12  0.22\n"
    write_text $d/header.dat $head
    write_text $d/empty.dat ""
    write_text $d/twocol.dat "time v(a)\n 0.0  0.1\n 1e-10  0.11\n"
    write_text $d/good.par "t_en 3.5E-09\n\nt_band 2e-8\n"
    write_text $d/nonl.par "t_en 3.5E-09\nt_band 2e-0"
    write_text $d/garbled.par "t_en 3.5E-09\nt_band 2e-8x\n"
    write_text $d/dupkey.par "t_en 3.5E-09\nt_en 4e-9\nt_band 2e-8\n"
    write_text $d/extra.par "t_en 3.5E-09 s\nt_band 2e-8\n"
    write_text $here/main_trunc/main.dat "time v(xdiv.gp) v(xdiv.gn)\n 0.0  0.9  0.9\n 1e-10  0.91  0.8"
    write_par $here/main_trunc/main.par {t_en 1e-9 t_band 41e-9 t_stop 75e-9 t_steady 15e-9}
}

# For the tests: run meas/SCRIPT on the case folder CASE (with CASE "", SIGNOFF_DIR is unset and the
# script runs in CWD). Returns {rc EXIT out STDOUT err STDERR fig {name value ...}}.
proc cases::post {script {case ""} {cwd ""}} {
    variable here
    set root [file dirname [file dirname $here]]
    set saved [array get ::env SIGNOFF_DIR]
    set savedt [array get ::env SIGNOFF_TEMP]
    set pwd [pwd]
    if {$case eq ""} { unset -nocomplain ::env(SIGNOFF_DIR) } else { set ::env(SIGNOFF_DIR) [file join $here $case] }
    # the run's temperature, as the sign-off sets it: 26.85 C is 300 K ("notemp" leaves it unset)
    if {$cwd eq "notemp"} { unset -nocomplain ::env(SIGNOFF_TEMP); set cwd "" } else { set ::env(SIGNOFF_TEMP) 26.85 }
    if {$cwd ne ""} { cd $cwd }
    lassign [chan pipe] rd wr
    set rc [catch {exec [info nameofexecutable] [file join $root meas $script] 2>@ $wr} out opts]
    close $wr
    set err [read $rd]
    close $rd
    cd $pwd
    unset -nocomplain ::env(SIGNOFF_DIR)
    unset -nocomplain ::env(SIGNOFF_TEMP)
    array set ::env $saved
    array set ::env $savedt
    set code 0
    if {$rc} {
        if {[lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} { return -options $opts $out }
        set code [lindex [dict get $opts -errorcode] 2]
        regsub {\n?child process exited abnormally$} $out "" out
    }
    set fig {}
    foreach line [split $out \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> k v]} { dict set fig $k $v }
    }
    dict create rc $code out $out err $err fig $fig
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    foreach p {make_bad make_sine make_main make_tune make_out make_stress make_cm make_pn make_gneg make_vtstep} { cases::$p }
}
