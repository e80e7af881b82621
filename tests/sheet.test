# sheet.test -- the datasheet generators' readers and arithmetic (docs/gen/sheet.tcl, table.tcl,
# pushing.tcl, plots.tcl's envelope) on known answers, and their failures on missing or garbled input.
#   tclsh tests/sheet.test ?-tmpdir DIR?   (run by make test)
# Every input is written here into tcltest's temporary folder and removed at the end.
package require tcltest 2.5
namespace import ::tcltest::*
eval configure $argv
set here [file join [file dirname [file dirname [file normalize [info script]]]] docs gen]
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
    makeFile "t_en 10e-9\nt_band 200e-9\nt_stop 300e-9" m/main.par
    lassign [plots::envelope [file join [temporaryDirectory] m]] t90 a0 envl span
    set last [lindex $envl end]
    set mid [lsearch -inline -glob $envl "0.06*"]
    list [near $a0 0.5 1e-3] [near [lindex $last 1] 500 1] [near [lindex $mid 1] 250 8] [near [expr {$t90 * 1e6}] 0.100 0.0015] \
        [near $span 0.19 1e-9]
} -result {ok ok ok ok ok} -cleanup { removeFile m/main.dat; removeFile m/main.par; removeDirectory m }

test envelope-truncated {a main.dat cut short fails} -body {
    makeDirectory m
    set fh [open [file join [temporaryDirectory] m main.dat] w]; puts -nonewline $fh "time v(gp) v(gn)\n0 1 1\n1e-9 1 1"; close $fh
    makeFile "t_en 10e-9\nt_band 200e-9\nt_stop 300e-9" m/main.par
    err { plots::envelope [file join [temporaryDirectory] m] }
} -match glob -result {*main.dat: truncated*} -cleanup { removeFile m/main.dat; removeFile m/main.par; removeDirectory m }

cleanupTests
