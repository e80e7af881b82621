# out.test -- meas/out.tcl: swing, antiphase and power over the six output runs.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here cases make_cases.tcl]
source [file join $here .. meas out.tcl]

proc near {x want tol} { expr {$x ne "" && abs($x - $want) <= $tol ? "ok" : "got '$x', want $want +- $tol"} }
proc fig {r name} { expr {[dict exists $r fig $name] ? [dict get $r fig $name] : ""} }
set par {t_meas0 1e-9 t_meas1 11e-9 vdd 1.8}

# out_ok: smallest swing b1_v09 (2 x 0.24 V x sin 90.5 deg), worst phase b1_v04 (176.5 deg),
# most power b1_v09 (1.8 V x 6 mA + 0.65 V x 100 uA)
test out-e2e-ok {the three figures of six known runs} -body {
    set r [cases::post out.tcl out_ok]
    list [dict get $r rc] [near [fig $r amp_diff_mv] [expr {480 * sin(90.5 * acos(-1) / 180)}] 2.4] \
        [near [fig $r phase_err_deg] 3.5 0.1] [near [fig $r power_mw] 10.865 1e-5]
} -result {0 ok ok ok}

test out-e2e-log {each file's values go to stderr} -body {
    set e [dict get [cases::post out.tcl out_ok] err]
    list [regexp -all {out: b[01]_v(04|09|14): amp_diff = [0-9.]+ mV, phase = [0-9.]+ deg \(error [0-9.]+\), power = [0-9.]+ mW} $e]
} -result 6

test out-e2e-missing {all six files must be present: each missing one named, no figure} -body {
    set r [cases::post out.tcl out_missing]
    list [dict get $r rc] [dict get $r out] [regexp -all {out_missing/out_b[01]_v(04|09|14)\.dat: missing file} [dict get $r err]]
} -result {1 {} 6}

test out-power-ramp {time average of a current ramp over a window between samples} -body {
    lassign [cases::out_wave 1.8e9 0.3 180 0 100e-6 0.65] t p n i ir vr
    # ivdd rising 1 mA per ns from 0: mean over [1, 11] ns = 6 mA
    set i [lmap x $t {expr {1e6 * $x}}]
    lassign [out::measure [list $t $p $n $i $ir $vr] $::par x.dat] r err
    list [near [dict get $r power] [expr {1.8 * 6e-3 + 0.65e-4}] 1e-9] $err
} -result {ok {}}

test out-power-sign {ivdd of the wrong sign is a failure, not a small power} -body {
    lassign [cases::out_wave 1.8e9 0.3 180 -5e-3 100e-6 0.65] t p n i ir vr
    lassign [out::measure [list $t $p $n $i $ir $vr] $::par x.dat] r err
    list [dict exists $r power] [string match "*x.dat: supply power -0.009 W is not positive*" $err]
} -result {0 1}

test out-phase-swapped {vgp and vgn swapped: the error stays 3.5 degrees} -body {
    lassign [cases::out_wave 1.8e9 0.3 176.5 5e-3 100e-6 0.65] t p n i ir vr
    lassign [out::measure [list $t $n $p $i $ir $vr] $::par x.dat] r err
    list [near [dict get $r phase] 183.5 0.1] [near [dict get $r err] 3.5 0.1]
} -result {ok ok}

test out-window {a power window past the data fails} -body {
    lassign [cases::out_wave 1.8e9 0.3 180 5e-3 100e-6 0.65] t p n i ir vr
    lassign [out::measure [list $t $p $n $i $ir $vr] {t_meas0 1e-9 t_meas1 20e-9 vdd 1.8} x.dat] r err
    list [dict exists $r power] [dict exists $r amp] [string match "*x.dat: data end at*" $err]
} -result {0 1 1}

test out-stress {the largest stress of each kind, wherever it sits (last run, or first for sw_vgd)} -body {
    set r [cases::post out.tcl out_ok]
    list [fig $r m1_vgs_max_v] [fig $r m1_vgd_max_v] [fig $r m1_vds_max_v] [fig $r sw_vgs_max_v] [fig $r sw_vgd_max_v] \
        [fig $r var_vgx_max_v] [fig $r fol_vds_max_v] [fig $r fol_vgs_max_v] [fig $r fol_vgd_max_v] [fig $r m1_vdb_max_v]
} -result {1.05 1.55 1.85 1.95 1.5 1.65 1.45 0.95 0.55 2.45}

test out-pair-max {the largest pair over every device but M1's drain to body, wherever it sits} -body {
    set a [cases::post out.tcl out_ok]
    set b [cases::post out.tcl out_pairfol]
    list [fig $a pair_max_v] [fig $b pair_max_v] [fig $b fol_vgd_max_v] [fig $b m1_vdb_max_v]
} -result {1.95 1.97 1.97 2.45}

test out-stress-low {the smallest of each lowest level, wherever it sits (last run, first run, a middle run; vx negative)} -body {
    set r [cases::post out.tcl out_ok]
    list [fig $r sink_vds_min_v] [fig $r sink_margin_min_v] [fig $r vx_min_v]
} -result {0.2 0.05 -0.35}

test out-stress-low-garbled {a garbled lowest level fails the run and prints no lowest level} -body {
    set r [cases::post out.tcl out_lowgarbled]
    list [dict get $r rc] [fig $r vx_min_v] [fig $r sink_vds_min_v] [fig $r pair_max_v] \
        [string match "*out_lowgarbled/stress.par: line * value of vx_b1_v04 is not a number: '-0.35x'*" [dict get $r err]]
} -result {1 {} {} {} 1}

test out-stress-low-missing {a missing lowest level fails the run and prints no lowest level} -body {
    set r [cases::post out.tcl out_lowmissing]
    list [dict get $r rc] [fig $r sink_margin_min_v] [fig $r vx_min_v] \
        [string match "*out_lowmissing/stress.par: required key 'sink_margin_b0_v09' missing*" [dict get $r err]]
} -result {1 {} {} 1}

cleanupTests
