# sheet.test -- the datasheet generators' readers and arithmetic (doc/gen/sheet.tcl, table.tcl,
# pushing.tcl, plots.tcl's envelope and the model plot's limit) on known answers, and their failures on
# missing or garbled input.
#   tclsh tests/sheet.test ?-tmpdir DIR?   (run by make test)
# Every input is written here into tcltest's temporary folder and removed at the end.
package require tcltest 2.5
namespace import ::tcltest::*
eval configure $argv
set here [file join [file dirname [file dirname [file normalize [info script]]]] doc gen]
source [file join $here table.tcl]
source [file join $here pushing.tcl]
source [file join $here plots.tcl]

proc near {x want tol} { expr {$x ne "" && abs($x - $want) <= $tol ? "ok" : "got '$x', want $want +- $tol"} }
proc err {script} { if {[catch {uplevel 1 $script} m]} { return $m } ; return "no error" }

# A tune post log: band 0 falls 20 MHz a step from 1.80 GHz, band 1 falls 10 MHz a step from 1.90 GHz.
proc tunelog {name {f0 1.80} {f1 1.90} {drop {}}} {
    set vt {0.400 0.500 0.600 0.700 0.800 0.900 1.000 1.100 1.200 1.300 1.400}
    set text ""
    foreach b {0 1} base [list $f0 $f1] step {0.020 0.010} {
        set f [lmap i [lsearch -all $vt *] {format %.5f [expr {$base - $i * $step}]}]
        set k [lrepeat 10 [format %.2f [expr {-$step * 1e4}]]]
        foreach l [list "tune: b$b vtune/V: $vt" "tune: b$b f/GHz:   $f" "tune: b$b K/(MHz/V): $k"] {
            if {[string first $drop $l] == 0 && $drop ne ""} continue
            append text $l\n
        }
    }
    append text "f_min_ghz = 1.6\n"
    makeFile $text $name
}

test tune-log-known {f in Hz, K in Hz/V, vtune as given} -body {
    set d [sheet::tune_log [tunelog t1.log]]
    list [near [lindex [dict get $d b0 f] 5] 1.70e9 1] [near [lindex [dict get $d b1 f] end] 1.80e9 1] \
        [near [lindex [dict get $d b0 k] 0] -200e6 1] [near [lindex [dict get $d b1 k] 9] -100e6 1] \
        [llength [dict get $d b1 vt]]
} -result {ok ok ok ok 11} -cleanup { removeFile t1.log }

test tune-log-missing-line {a band's f line missing fails, naming it} -body {
    err { sheet::tune_log [tunelog t2.log 1.80 1.90 "tune: b1 f/GHz:"] }
} -match glob -result {*t2.log: no line 'tune: b1 f/GHz:'} -cleanup { removeFile t2.log }

test tune-log-failed-step {a step that failed ("--") fails} -body {
    set f [tunelog t3.log]
    set fh [open $f]; set t [read $fh]; close $fh
    makeFile [string map {"1.70000" "--"} [string trimright $t \n]] t3.log
    err { sheet::tune_log $f }
} -match glob -result {*t3.log: b0 f: '--' is not a number} -cleanup { removeFile t3.log }

test tune-log-missing-file {a missing log fails} -body {
    err { sheet::tune_log [file join [temporaryDirectory] none.log] }
} -match glob -result {*none.log: missing file}

set pnline {pn: %s: Q = 8.000, Ps = 2.000 mW, F = 10.0, fc = 1e+06 Hz; at 1 MHz: Leeson -114.00, FM vtune -125.00, FM vb %s, FM tail -127.00, total %s dBc/Hz}
proc pnlog {name skip {garble 0}} {
    global pnline
    set t ""
    foreach c {b0_v04 b0_v09 b0_v14 b1_v04 b1_v09 b1_v14} tot {-113.1 -112.9 -113.5 -113.2 -112.6 -113.3} {
        if {$c eq $skip} continue
        set vb -123.00
        if {$garble && $c eq "b1_v14"} { set vb nan }
        append t [format $pnline $c $vb $tot]\n
    }
    makeFile $t $name
}

test pn-log-known {a case's figures, Ps in W} -body {
    set d [dict get [sheet::pn_log [pnlog p1.log none]] b1_v09]
    list [dict get $d q] [near [dict get $d ps_w] 2e-3 1e-12] [dict get $d fc_hz] [dict get $d fm_vb] [dict get $d total]
} -result {8.000 ok 1e+06 -123.00 -112.6} -cleanup { removeFile p1.log }

test pn-log-missing-case {a case missing fails} -body {
    err { sheet::pn_log [pnlog p2.log b0_v14] }
} -match glob -result {*p2.log: no line 'pn: b0_v14: Q = ...'} -cleanup { removeFile p2.log }

test pn-log-garbled {a garbled case line fails} -body {
    err { sheet::pn_log [pnlog p3.log none 1] }
} -match glob -result {*p3.log: garbled line 'pn: b1_v14:*} -cleanup { removeFile p3.log }

# Leeson through meas/leeson.tcl at 1 MHz: Q 8, Ps 2 mW, F 10, fc 1 MHz, f0 1.8 GHz, 300 K:
# 10 log10(2 * 10 * k * 300 / 2e-3 * (1 + (1.8e9 / 16e6)^2) * 2) = 10 log10(4.1419e-17 * 12657.25 * 2)
# = -119.79 dBc/Hz
test leeson-known {the equation the phase-noise plot uses} -body {
    set leeson::T 300.0
    near [leeson::leeson 1e6 1.8e9 8.0 2e-3 10.0 1e6] -119.79 0.01
} -result ok

# A values.csv and limits: unequal values in both orders, a mismatch row, an unmeasured row.
set limits {kind = "models"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[[spec]]
name = "swing"
figure = "out.amp_diff_mv"
min = 400
unit = "mV"
about = "smallest swing"
[[spec]]
name = "noise"
figure = "pn.l1m_dbc_hz"
max = -108
unit = "dBc/Hz"
about = "phase noise | at 1 MHz"
[[spec]]
name = "swing_mismatch"
figure = "out.amp_diff_mv"
min = 400
unit = "mV"
about = "swing under mismatch"
samples = 30
[[spec]]
name = "ratio_stretch"
figure = "tune.r"
max = 2.5
unit = ""
about = "stretch ratio"
stretch = true
[[spec]]
name = "model"
figure = "model.err"
max = 1
unit = "%"
about = "model error"
}
proc run_with {csv} {
    global limits
    makeDirectory r/spec
    makeFile $csv r/spec/values.csv
    makeFile $limits lim.toml
    dict set table::opt run [file join [temporaryDirectory] r]
    dict set table::opt limits [list [file join [temporaryDirectory] lim.toml]]
    dict set table::opt commit abc1234
    table::build
}
proc table_cleanup {} { removeFile r/spec/values.csv; removeDirectory r/spec; removeDirectory r; removeFile lim.toml }
proc row {t name} { lsearch -inline [split $t \n] "*| $name |*" }

set csv "row,where,value,unit,netlist
swing,tt,800,mV,schematic
swing,ss_hot,700.5,mV,schematic
swing,ff_cold,900,mV,schematic
noise,tt,-113,dBc/Hz,schematic
noise,ss_hot,-112.5,dBc/Hz,schematic
noise,ff_cold,-113.25,dBc/Hz,schematic
swing_mismatch,tt sample 1,850,mV,schematic
swing_mismatch,tt sample 2,870,mV,schematic
swing_mismatch,tt sample 3,820,mV,schematic
ratio_stretch,tt,1.5,,schematic
ratio_stretch,ff_hot,2.1,,schematic
"

test table-known {min, tt and max over corners; mean over samples; limits in words; run line} -body {
    set t [run_with $csv]
    list [row $t swing] [row $t noise] [row $t swing_mismatch] [row $t ratio_stretch] [row $t model] \
        [string match "Run: */r, commit abc1234 *" [lindex [split $t \n] 0]]
} -result [list \
    {| smallest swing | swing | 700.5 | 800 | 900 | mV | at least 400 | 3 corners | extracted core |} \
    {| phase noise \| at 1 MHz | noise | -113.25 | -113 | -112.5 | dBc/Hz | at most -108 | 3 corners | extracted core |} \
    {| swing under mismatch | swing_mismatch | 820 | 846.67 (mean) | 870 | mV | at least 400 | 3 samples at tt | extracted core |} \
    {| stretch ratio | ratio_stretch | 1.5 | 1.5 | 2.1 |  | stretch: at most 2.5 | 2 corners | extracted core |} \
    {| model error | model | not measured | | | % | at most 1 | | extracted core |} 1] -cleanup table_cleanup

test table-unknown-row {a values.csv row that no limits file names fails} -body {
    err { run_with "${csv}bogus,tt,1,mV,schematic\n" }
} -match glob -result {*values.csv: row 'bogus' is in no limits file*} -cleanup table_cleanup

test table-unit {a unit other than the row's fails} -body {
    err { run_with [string map {swing,ss_hot,700.5,mV swing,ss_hot,700.5,V} $csv] }
} -match glob -result {*row swing at ss_hot in 'V', the specification's unit is 'mV'} -cleanup table_cleanup

test table-garbled {a non-numeric value fails} -body {
    err { run_with [string map {-112.5 x112} $csv] }
} -match glob -result {*values.csv: line 6: value 'x112' is not a number} -cleanup table_cleanup

test table-twice {a corner given twice fails} -body {
    err { run_with "${csv}swing,tt,801,mV,schematic\n" }
} -match glob -result {*row swing at 'tt' given twice} -cleanup table_cleanup

# Pushing: at 1.7 V band 0 from 1.80 GHz, band 1 from 1.90 GHz; at 1.9 V 1 and 3 MHz higher
# (so +5.0 and +15.0 MHz/V). A swapped pair of folders must fail.
proc pushrun {dir vdd f0 f1} {
    makeDirectory $dir/spec/tune/tt_vdd_$vdd
    makeFile "* title\n.temp 27\n.param vdd=$vdd\n* band 1\n.param vdd=$vdd\n" $dir/spec/tune/tt_vdd_$vdd/run.sp
    makeFile "* The cells of bench tune\n* wt_core, extracted by the project\n" $dir/spec/tune/tt_vdd_$vdd/cells.spice
    set log [tunelog x.log $f0 $f1]
    file rename -force $log [file join [temporaryDirectory] $dir/spec/tune/tt_vdd_$vdd/post.log]
    file join [temporaryDirectory] $dir
}
proc push_cleanup {} { file delete -force [file join [temporaryDirectory] lo] [file join [temporaryDirectory] hi] }

test pushing-known {(f(1.9) - f(1.7)) / 0.2 V at 0.4, 0.9, 1.4 V, both bands} -body {
    set lo [pushrun lo 1.7 1.800 1.900]
    set hi [pushrun hi 1.9 1.801 1.903]
    set out [exec [info nameofexecutable] [file join $here pushing.tcl] $lo $hi]
    list [row $out 0] [lsearch -inline [split $out \n] "| 1 | 1.4 *"] [string match "*wt_core extracted*" $out]
} -result {{| 0 | 0.4 | 1.80000 | 1.80100 | +5.0 |} {| 1 | 1.4 | 1.80000 | 1.80300 | +15.0 |} 1} -cleanup push_cleanup

test pushing-swapped {the high supply first fails} -body {
    set lo [pushrun lo 1.7 1.800 1.900]
    set hi [pushrun hi 1.9 1.801 1.903]
    err { pushing::main [list $hi $lo] }
} -match glob -result {the high run's vdd 1.7 V is not above the low run's 1.9 V} -cleanup push_cleanup

test pushing-two-supplies {a deck that sets vdd to two values fails} -body {
    set lo [pushrun lo 1.7 1.800 1.900]
    set hi [pushrun hi 1.9 1.801 1.903]
    makeFile "* title\n.temp 27\n.param vdd=1.7\n.param vdd=1.8\n" lo/spec/tune/tt_vdd_1.7/run.sp
    err { pushing::main [list $lo $hi] }
} -match glob -result {*run.sp: vdd not set, set to different values or not a number: '1.7 1.8'} -cleanup push_cleanup

test pushing-no-run {a folder without a tune run fails} -body {
    makeDirectory lo/spec
    err { pushing::main [list [file join [temporaryDirectory] lo] [file join [temporaryDirectory] lo]] }
} -match glob -result {*lo: 0 run folders under spec/tune, expected one} -cleanup push_cleanup

# The start-up envelope: en at 10 ns, a 1 GHz sine whose amplitude is 0 before 20 ns, then rises
# linearly to 0.5 V at 120 ns and stays; t_band 300 ns. Cycle amplitudes: 0.5 V (500 mV) at the end,
# about 0.25 V near 70 ns; t90 where 0.45 V is first reached, 110 ns after... 0.45 V at 110 ns
# (rising ramp), a peak near 110.25 ns: t90 about 0.100 us after en.
test envelope-known {per-cycle amplitude and t90 from main.dat} -body {
    makeDirectory m
    set rows {}
    for {set i 0} {$i <= 12000} {incr i} {
        set t [expr {$i * 25e-12}]
        set a [expr {$t < 20e-9 ? 0.0 : min(0.5, 0.5 * ($t - 20e-9) / 100e-9)}]
        set v [expr {$a * sin(2 * acos(-1) * 1e9 * $t + 0.3)}]
        lappend rows [format "%.6e %.9f %.9f" $t [expr {1.0 + $v / 2}] [expr {1.0 - $v / 2}]]
    }
    makeFile "time v(gp) v(gn)\n[join $rows \n]" m/main.dat
    makeFile "t_en 10e-9\nt_band 200e-9\nt_stop 300e-9\nt_steady 50e-9" m/main.par
    lassign [plots::envelope [file join [temporaryDirectory] m]] t90 a0 envl span
    set last [lindex $envl end]
    set mid [lsearch -inline -glob $envl "0.06*"]
    list [near $a0 0.5 1e-3] [near [lindex $last 1] 500 1] [near [lindex $mid 1] 250 8] [near [expr {$t90 * 1e6}] 0.100 0.0015] \
        [near $span 0.19 1e-9]
} -result {ok ok ok ok ok} -cleanup { removeFile m/main.dat; removeFile m/main.par; removeDirectory m }

test envelope-truncated {a main.dat cut short fails} -body {
    makeDirectory m
    set fh [open [file join [temporaryDirectory] m main.dat] w]; puts -nonewline $fh "time v(gp) v(gn)\n0 1 1\n1e-9 1 1"; close $fh
    makeFile "t_en 10e-9\nt_band 200e-9\nt_stop 300e-9\nt_steady 50e-9" m/main.par
    err { plots::envelope [file join [temporaryDirectory] m] }
} -match glob -result {*main.dat: truncated*} -cleanup { removeFile m/main.dat; removeFile m/main.par; removeDirectory m }

# The model bench's command.log (meas/model.tcl): fit-point lines first (also "model:   bN ..."), the
# table's header, 22 lines, then the figures. Transistors: band 0 from 1.800 GHz, band 1 from
# 1.900 GHz, 10 MHz lower a 0.1 V step; the model off by ERRS (22 values, %), printed as model::compare
# prints them (err from the printed frequencies, 3 decimals). EDIT maps line text to new text.
proc modellog {name errs fe {edit {}}} {
    set t "model: fit points (band, vtune/V, drive amplitude/V, f0/GHz, C/pF, output amplitude/V)\n"
    append t "model:   b0 0.35 1.0436 1.811096 3.67737 0.9895\nmodel:   b1 1.45 1.0214 1.757162 3.90659 0.9690\n"
    append t "model: band vtune/V  f_model/GHz f_tr/GHz err/%   amp_model/V amp_tr/V err/%\n"
    set i 0
    foreach e $errs {
        set b [expr {$i / 11}]
        set v [expr {0.4 + 0.1 * ($i % 11)}]
        set ftr [format %.6f [expr {1.8 + 0.1 * $b - 0.01 * ($i % 11)}]]
        set fm [format %.6f [expr {$ftr * (1 + $e / 100.0)}]]
        append t [format "model:   b%d %.1f  %s %s %+.3f  %.4f %.4f %+.2f" $b $v $fm $ftr \
            [expr {($fm - $ftr) / $ftr * 100.0}] 0.9800 0.9900 -1.01]\n
        incr i
    }
    append t "f_err_pct = $fe\namp_err_pct = 1.01\nt90_model_us = 0.81\n"
    makeFile [string map $edit $t] $name
}
# Band 0: -0.2 % at 0.4 V, -0.6 % at 1.0 V (the largest |err|, negative); band 1: +0.1 to +0.5 %.
set merr0 {-0.200 -0.210 -0.220 -0.230 -0.240 -0.250 -0.600 -0.270 -0.280 -0.290 -0.300}
set merr1 {0.100 0.140 0.180 0.220 0.260 0.300 0.340 0.380 0.420 0.460 0.500}

test model-log-known {22 lines: vtune, err in %, each band; largest |err| negative} -body {
    set d [sheet::model_log [modellog m1.log [concat $merr0 $merr1] 0.6000123]]
    list [dict get $d b0 vt] [lindex [dict get $d b0 err] 0] [lindex [dict get $d b0 err] 6] \
        [lindex [dict get $d b1 err] end] [llength [dict get $d b1 vt]] [near [dict get $d max_err] 0.6 1e-9] \
        [dict get $d f_err_pct]
} -result {{0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4} -0.2 -0.6 0.5 11 ok 0.6000123} \
    -cleanup { removeFile m1.log }

test model-log-known-positive {largest |err| positive, in band 1: the other order} -body {
    set e1 [lreplace $merr1 end end 0.800]
    near [dict get [sheet::model_log [modellog m2.log [concat $merr0 $e1] 0.80004]] max_err] 0.8 1e-9
} -result ok -cleanup { removeFile m2.log }

test model-log-mismatch {f_err_pct 2e-3 off the table's largest |err| fails} -body {
    err { sheet::model_log [modellog m3.log [concat $merr0 $merr1] 0.602] }
} -match glob -result {*m3.log: largest |err| of the table 0.600 % against f_err_pct = 0.602 %} \
    -cleanup { removeFile m3.log }

test model-log-mismatch-half {f_err_pct half the largest |err| (a factor of 2) fails} -body {
    err { sheet::model_log [modellog m4.log [concat $merr0 $merr1] 0.3] }
} -match glob -result {*m4.log: largest |err| of the table 0.600 % against f_err_pct = 0.3 %} \
    -cleanup { removeFile m4.log }

test model-log-no-figure {the line f_err_pct missing fails} -body {
    err { sheet::model_log [modellog m5.log [concat $merr0 $merr1] 0.6 {"f_err_pct = 0.6\n" ""}] }
} -match glob -result {*m5.log: no line 'f_err_pct = '} -cleanup { removeFile m5.log }

test model-log-no-header {the table's header line missing fails} -body {
    err { sheet::model_log [modellog m6.log [concat $merr0 $merr1] 0.6 {"model: band vtune/V" "model: band vtune"}] }
} -match glob -result {*m6.log: the table's header line 'model: band vtune/V *' appears 0 times, expected once} \
    -cleanup { removeFile m6.log }

test model-log-garbled {a garbled number in a line fails} -body {
    err { sheet::model_log [modellog m7.log [concat $merr0 $merr1] 0.6 {" 1.900000 " " 1.9OOOOO "}] }
} -match glob -result {*m7.log: garbled line 'model:   b1 0.4  * 1.9OOOOO +0.100 *'} -cleanup { removeFile m7.log }

test model-log-21-lines {a 21-line table (band 1 at 1.4 V missing) fails} -body {
    err { sheet::model_log [modellog m8.log [concat $merr0 [lrange $merr1 0 end-1]] 0.6] }
} -match glob -result {*m8.log: 21 lines in the model's table, expected 22 *} -cleanup { removeFile m8.log }

test model-log-missing-line {a line cut out of the middle (band 0, 0.9 V) fails} -body {
    set f [modellog m9.log [concat $merr0 $merr1] 0.6]
    set fh [open $f]; set t [read $fh]; close $fh
    set t [join [lsearch -all -inline -not -glob [split $t \n] "model:   b0 0.9 *"] \n]
    makeFile [string trimright $t \n] m9.log
    err { sheet::model_log $f }
} -match glob -result {*m9.log: 21 lines in the model's table, expected 22 *} -cleanup { removeFile m9.log }

test model-log-order {a band 1 line in band 0's place fails} -body {
    err { sheet::model_log [modellog m10.log [concat $merr0 $merr1] 0.6 {"model:   b0 1.4 " "model:   b1 1.4 "}] }
} -match glob -result {*m10.log: line 11 of the table is band 1, vtune 1.4 V; expected band 0, vtune 1.4 V:*} \
    -cleanup { removeFile m10.log }

test model-log-sign {an err whose sign disagrees with its two frequencies fails} -body {
    err { sheet::model_log [modellog m11.log [concat $merr0 $merr1] 0.6 {" +0.500 " " -0.500 "}] }
} -match glob -result {*m11.log: band 1, vtune 1.4 V: err -0.500 % is not (f_model - f_tr) / f_tr = +0.5* %} \
    -cleanup { removeFile m11.log }

test model-log-missing-file {a corner without its command.log fails} -body {
    err { sheet::model_log [file join [temporaryDirectory] none.log] }
} -match glob -result {*none.log: missing file}

test model-limit {the plot's limit lines: max of the model.f_err_pct row, one row only} -body {
    set head "kind = \"models\"\n\[\[spec\]\]\nname = \"a\"\nfigure = \"tune.f\"\nmax = 5\nunit = \"%\"\n"
    set row "\[\[spec\]\]\nname = \"model_agreement\"\nfigure = \"model.f_err_pct\"\nmax = 1\nunit = \"%\"\n"
    set one [plots::model_limit [makeFile "$head$row" l1.toml]]
    list $one [err { plots::model_limit [makeFile "$head$row$row" l1.toml] }] [err { plots::model_limit [makeFile $head l1.toml] }]
} -result {1.0 {*l1.toml: 2 \[\[spec\]\] with figure model.f_err_pct, expected one} {*l1.toml: 0 \[\[spec\]\] with figure model.f_err_pct, expected one}} \
    -match glob -cleanup { removeFile l1.toml }

cleanupTests
