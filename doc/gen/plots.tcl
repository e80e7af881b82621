# plots.tcl -- generates the datasheet's plots, doc/plots/*.png, from one sign-off run folder.
#
#   tclsh doc/gen/plots.tcl ?--run DIR? ?--out DIR? ?--work DIR? ?--label TEXT? ?--limits FILE?
#
# DIR defaults: --run build/signoff/wing_tune (a run of signoff/wing_tune.toml), --out doc/plots,
# --work build/plots (the data and gnuplot scripts, not committed); --label names the run in each
# plot's footer (default: the run folder); --limits gives the corners (default
# signoff/wing_tune.limits.toml). `make plots` runs it (and installs gnuplot-nox when gnuplot is
# missing). The PNGs it writes are generated files, committed as the datasheet's curves:
#
#   tune_freq.png    frequency against vtune, both bands, every corner: spec/tune/CORNER/post.log,
#                    the lines "tune: bN vtune/V:" and "tune: bN f/GHz:" (meas/tune.tcl)
#   tune_kvco.png    Kvco against vtune, both bands, every corner: the lines "tune: bN K/(MHz/V):",
#                    each K (the slope between two neighbouring steps) at the steps' midpoint
#   phase_noise.png  the phase-noise estimate against offset, 10 kHz to 100 MHz, at the worst corner
#                    and point of the pn row (highest "total" over spec/pn/CORNER/post.log): Leeson's
#                    curve from that line's Q, Ps, F, fc and f0 (f0_hz of spec/pn/CORNER/pn_CASE.par,
#                    the figure meas/pn.tcl reads) through meas/leeson.tcl at the corner's temperature;
#                    each FM term (vtune, vb taps, tail) scaled as 1/fm^2 from its 1 MHz value, which
#                    assumes their noise white beyond the tap filters' 30 to 60 kHz corners (below
#                    those corners the curves overstate the FM terms' slope); their power sum; the
#                    specification's -108 dBc/Hz at 1 MHz. Leeson's value at 1 MHz recomputed here
#                    must agree with the log's to 0.05 dB (the log prints F to 3 digits), else it fails.
#   startup.png      the start-up envelope: the peak differential amplitude (max - min) / 2 of
#                    v(gp) - v(gn) in each cycle (between rising zero crossings) against time from
#                    the enable edge (log amplitude axis: the growth from the bench's thermal seed
#                    shows as a line), spec/main/CORNER/main.dat and main.par (t_en, t_band), band 0
#                    ([t_en, t_band]), at tt and at the corner with the largest t90 of values.csv's
#                    startup row; with each corner's 90 % line (0.9 A0, A0 = band 0's final amplitude,
#                    meas/main.tcl) and its t90, which must agree with values.csv to 1e-4.
#   model.png        the real-number model's frequency error (f_model - f_tr) / f_tr in % against
#                    vtune, both bands, every corner: the model (model/wing_tune.sv in Icarus) against
#                    the transistors' tune staircase (the sign-off's netlist: the extracted core),
#                    spec/model/CORNER/command.log, its 22 lines "model:   bN V.V ..." after the
#                    table's header and its line "f_err_pct = X" (meas/model.tcl, read by
#                    sheet::model_log: 22 lines in order, each err equal to its two frequencies' and
#                    the largest |err| equal to f_err_pct, to 1e-3 %); with the specification's limit
#                    lines +-max of the row whose figure is model.f_err_pct (from --limits).
#
# Each plot prints the run folder and the files it read. Any missing corner, file or line, or a
# garbled one, fails the whole run (exit 1) before gnuplot is called for that plot; a PNG over
# 60 kB fails too. The PNGs are made in --work and copied to --out only when all five were made.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here sheet.tcl]
source [file join $root meas leeson.tcl]
source [file join $root meas main.tcl]

namespace eval plots {
    variable opt [dict create run build/signoff/wing_tune out doc/plots work build/plots label "" \
        limits signoff/wing_tune.limits.toml]
    variable colour {tt "#000000" ss_hot "#c0392b" ss_cold "#2c6fbb" ff_cold "#16a085" ff_hot "#e67e22"}
    variable maxbytes 60000
    variable pngs {tune_freq.png tune_kvco.png phase_noise.png startup.png model.png}
    variable term {set terminal pngcairo size 640,420 font "Sans,9" noenhanced}
}

proc plots::colour {c} {
    variable colour
    if {[dict exists $colour $c]} { return [dict get $colour $c] }
    return "#7f7f7f"
}

proc plots::write {file text} {
    file mkdir [file dirname $file]
    set fh [open $file w]
    puts -nonewline $fh $text
    close $fh
}

proc plots::q {s} { string cat \" [string map {\\ \\\\ \" \\\"} $s] \" }

# Run gnuplot on SCRIPT (written to WORK/NAME.gp) and check the PNG it makes.
proc plots::gnuplot {name script png} {
    variable opt
    variable maxbytes
    variable term
    set gp [file join [dict get $opt work] $name.gp]
    file delete -force $png
    write $gp "$term\nset output [q $png]\n$script\nset output\n"
    if {[catch {exec gnuplot $gp 2>@1} msg]} { error "gnuplot $gp: $msg" }
    if {![file exists $png] || [file size $png] == 0} { error "gnuplot $gp: no PNG written ($png)" }
    if {[file size $png] > $maxbytes} { error "$png: [file size $png] bytes, over $maxbytes" }
    puts "plots: wrote $png ([file size $png] bytes)"
}

proc plots::footer {} {
    variable opt
    set l [dict get $opt label]
    if {$l eq ""} { set l [dict get $opt run] }
    return "set label 99 [q "run: $l"] at screen 0.01, screen 0.02 font \"Sans,7\" textcolor rgb \"#555555\""
}

proc plots::read_note {what files} {
    variable opt
    puts "plots: $what: run folder [dict get $opt run]; read:"
    foreach f $files { puts "plots:   [string map [list [dict get $opt run]/ {}] $f]" }
}

# Each corner's RUN/spec/BENCH/CORNER/FILE through READER: dict corner -> its result; notes which
# files were read for PLOT (read_note).
proc plots::read_corners {run bench file reader corners plot} {
    set logs {}
    set d {}
    foreach c $corners {
        set f [file join $run spec $bench $c $file]
        lappend logs $f
        dict set d $c [$reader $f]
    }
    read_note $plot $logs
    return $d
}

# Frequency and Kvco against vtune, both bands, every corner.
proc plots::tune {corners} {
    variable opt
    set run [dict get $opt run]
    set work [dict get $opt work]
    set d [read_corners $run tune post.log sheet::tune_log $corners "tune_freq.png, tune_kvco.png"]
    set pf {}
    set pk {}
    foreach c $corners {
        foreach b {0 1} {
            lassign [dict values [dict get $d $c b$b]] vt f k
            set ff [file join $work tune_${c}_b$b.dat]
            set fk [file join $work kvco_${c}_b$b.dat]
            write $ff [join [lmap v $vt x $f {format "%.4f %.6f" $v [expr {$x / 1e9}]}] \n]\n
            set mid [lmap a [lrange $vt 0 end-1] b2 [lrange $vt 1 end] {expr {($a + $b2) / 2.0}}]
            write $fk [join [lmap v $mid x $k {format "%.4f %.3f" $v [expr {$x / 1e6}]}] \n]\n
            set dt [expr {$b ? 2 : 1}]
            set pt [expr {$b ? 9 : 7}]
            set tt [expr {$b ? "notitle" : "title [q $c]"}]
            lappend pf "[q $ff] using 1:2 with linespoints lw 1.5 dt $dt pt $pt ps 0.6 lc rgb [q [colour $c]] $tt"
            lappend pk "[q $fk] using 1:2 with linespoints lw 1.5 dt $dt pt $pt ps 0.6 lc rgb [q [colour $c]] $tt"
        }
    }
    set bands {NaN with linespoints lw 1.5 dt 1 pt 7 lc rgb "#555555" title "band 0 (solid)"}
    append bands ", " {NaN with linespoints lw 1.5 dt 2 pt 9 lc rgb "#555555" title "band 1 (dashed)"}
    set common "[footer]\nset grid lt 1 lw 0.5 lc rgb \"#dddddd\"\nset xrange \[0.35:1.45\]\nset xlabel \"vtune (V)\"\nset key outside right top\nset bmargin 4.5\n"
    gnuplot tune_freq "$common
set title \"Frequency against vtune, both bands, every corner (tune bench)\"
set ylabel \"frequency (GHz)\"
plot [join $pf {, }], $bands" [file join [dict get $opt work] tune_freq.png]
    gnuplot tune_kvco "$common
set title \"Kvco against vtune: slope of each 0.1 V step, at its midpoint (tune bench)\"
set ylabel \"Kvco (MHz/V)\"
plot [join $pk {, }], $bands" [file join [dict get $opt work] tune_kvco.png]
}

# The worst corner and point of the pn row, its estimate against offset.
proc plots::pn {cornerdicts} {
    variable opt
    set run [dict get $opt run]
    set logs {}
    set worst {}
    foreach cd $cornerdicts {
        set c [dict get $cd name]
        set f [file join $run spec pn $c post.log]
        lappend logs $f
        dict for {k r} [sheet::pn_log $f] {
            if {$worst eq "" || [dict get $r total] > [lindex $worst 2]} {
                set worst [list $c $k [dict get $r total] $r [dict get $cd temp]]
            }
        }
    }
    lassign $worst c k tot r temp
    set par [file join $run spec pn $c pn_$k.par]
    lappend logs $par
    read_note "phase_noise.png" $logs
    set f0 [dict get [wave::read_par $par f0_hz] f0_hz]
    set leeson::T [expr {$temp + 273.15}]
    dict with r {}
    set l1 [leeson::leeson 1e6 $f0 $q $ps_w $f $fc_hz]
    if {abs($l1 - $leeson) > 0.05} {
        error "$c $k: Leeson at 1 MHz from the log's Q, Ps, F, fc and f0 = $f0 Hz at $temp C is [format %.2f $l1] dBc/Hz, the log says $leeson"
    }
    puts [format "plots: worst of the pn row: %s %s, total %.2f dBc/Hz at 1 MHz (f0 %.5f GHz, %g C)" $c $k $tot [expr {$f0 / 1e9}] $temp]
    set rows {}
    for {set i 0} {$i <= 80} {incr i} {
        set fm [expr {1e4 * pow(10.0, $i / 20.0)}]
        set s [expr {20.0 * log10($fm / 1e6)}]
        set le [leeson::leeson $fm $f0 $q $ps_w $f $fc_hz]
        set terms [list $le [expr {$fm_tune - $s}] [expr {$fm_vb - $s}] [expr {$fm_tail - $s}]]
        lappend rows [format "%.6g %.3f %.3f %.3f %.3f %.3f" $fm {*}$terms [leeson::total {*}$terms]]
    }
    set dat [file join [dict get $opt work] pn.dat]
    write $dat [join $rows \n]\n
    set lim [file join [dict get $opt work] pn_limit.dat]
    write $lim "1e6 -108\n"
    if {[scan $k "b%d_v%d%s" band v10 rest] != 2} { error "$c: case name '$k' is not bB_vVV" }
    set vt [format %.1f [expr {$v10 / 10.0}]]
    gnuplot phase_noise "[footer]
set title [q [format "Phase-noise estimate, pn bench's worst: %s, band %s, vtune %s V, f0 %.4f GHz" $c $band $vt [expr {$f0 / 1e9}]]]
set label 1 \"FM terms: 1/fm^2 from their 1 MHz values (white noise assumed beyond the tap filters' 30-60 kHz corners)\" at graph 0.01, graph 0.04 font \"Sans,7.5\"
set logscale x
set xrange \[1e4:1e8\]
set format x \"%.0s%c\"
set xlabel \"offset from the carrier (Hz)\"
set ylabel \"L(fm) (dBc/Hz)\"
set grid lt 1 lw 0.5 lc rgb \"#dddddd\"
set bmargin 4.5
set key top right
plot [q $dat] using 1:6 with lines lw 2.5 lc rgb \"#000000\" title \"total (power sum)\", \
  [q $dat] using 1:2 with lines lw 1.5 lc rgb \"#2c6fbb\" title [q [format "Leeson (Q %.2f, Ps %.3g mW, F %.3g, fc %.3g MHz)" $q [expr {$ps_w * 1e3}] $f [expr {$fc_hz / 1e6}]]], \
  [q $dat] using 1:3 with lines lw 1.5 dt 2 lc rgb \"#16a085\" title \"FM of vtune (1/fm^2)\", \
  [q $dat] using 1:4 with lines lw 1.5 dt 3 lc rgb \"#e67e22\" title \"FM of the vb taps (1/fm^2)\", \
  [q $dat] using 1:5 with lines lw 1.5 dt 4 lc rgb \"#8e44ad\" title \"FM of the tails' current (1/fm^2)\", \
  [q $lim] using 1:2 with points pt 9 ps 1.6 lc rgb \"#c0392b\" title \"specification: at most -108 dBc/Hz at 1 MHz\"" \
        [file join [dict get $opt work] phase_noise.png]
}

# One corner's envelope: {t90_s a0_v rows} with rows "t_us amp_mv" per cycle.
proc plots::envelope {dir} {
    set dat [file join $dir main.dat]
    set parf [file join $dir main.par]
    lassign [wave::read_dat $dat 3] t vgp vgn
    set par [dict filter [wave::read_par $parf {t_en t_band t_stop t_steady}] key t_en t_band t_stop t_steady]
    set m [main::measure $t $vgp $vgn $par $dat]
    if {[llength [dict get $m errors]]} { error "$dat: [join [dict get $m errors] {; }]" }
    set fig [dict get $m figures]
    if {![dict exists $fig t90_us]} { error "$dat: no t90" }
    dict with par {}
    set vd [lmap p $vgp n $vgn {expr {$p - $n}}]
    set b0 [main::band $t $vd $t_en $t_band $t_steady]
    set a0 [dict get $b0 amp]
    set cr [wave::crossings $t $vd 0.0 rise $t_en $t_band]
    if {[llength $cr] < 21} { error "$dat: [llength $cr] rising crossings after the enable edge" }
    set rows {}
    foreach ta [lrange $cr 0 end-1] tb [lrange $cr 1 end] {
        lassign [wave::extremes $t $vd $ta $tb] lo hi
        lappend rows [format "%.5f %.4g" [expr {(($ta + $tb) / 2.0 - $t_en) * 1e6}] [expr {($hi - $lo) / 2.0 * 1e3}]]
    }
    list [expr {[dict get $fig t90_us] * 1e-6}] $a0 $rows [expr {($t_band - $t_en) * 1e6}]
}

proc plots::startup {corners} {
    variable opt
    set run [dict get $opt run]
    set csv [file join $run spec values.csv]
    set t90 {}
    foreach r [sheet::values_csv $csv] {
        lassign $r row where value
        if {$row ne "startup"} continue
        if {$where ni $corners} { error "$csv: startup at '$where', not a corner of the limits" }
        if {$value eq ""} { error "$csv: startup at $where has no value" }
        if {[dict exists $t90 $where]} { error "$csv: startup at $where given twice" }
        dict set t90 $where $value
    }
    foreach c $corners {
        if {![dict exists $t90 $c]} { error "$csv: no startup value at $c" }
    }
    set slow [lindex [lsort -real -decreasing -stride 2 -index 1 $t90] 0]
    set show [lsort -unique [list tt $slow]]
    if {"tt" in $show} { set show [concat tt [lsearch -all -inline -not $show tt]] }
    set files [list $csv]
    foreach c $show { lappend files [file join $run spec main $c main.dat] [file join $run spec main $c main.par] }
    read_note "startup.png (tt and $slow, the largest t90)" $files
    set plot {}
    set arrows {}
    set n 0
    foreach c $show {
        lassign [envelope [file join $run spec main $c]] t90s a0 rows span
        set want [dict get $t90 $c]
        if {abs($t90s * 1e6 - $want) > 1e-4 * $want} {
            error "$c: t90 from main.dat [format %.6g [expr {$t90s * 1e6}]] us, values.csv $want us"
        }
        set dat [file join [dict get $opt work] startup_$c.dat]
        write $dat [join $rows \n]\n
        incr n
        set col [colour $c]
        lappend plot "[q $dat] using 1:2 with lines lw 1.5 lc rgb [q $col] title [q [format "%s: A0 %.0f mV, t90 %.3f us" $c [expr {$a0 * 1e3}] [expr {$t90s * 1e6}]]]"
        lappend plot "[format %.3f [expr {0.9 * $a0 * 1e3}]] with lines dt 2 lc rgb [q $col] title [q "$c: 90 % of A0"]"
        lappend arrows "set arrow $n from [format %.5f [expr {$t90s * 1e6}]], graph 0 to [format %.5f [expr {$t90s * 1e6}]], graph 1 nohead dt 3 lc rgb [q $col]"
    }
    gnuplot startup "[footer]
set title \"Start-up from enable (main bench, band 0): amplitude per cycle at the divider's gates\"
set xlabel \"time from the enable edge (us)\"
set ylabel \"peak differential amplitude (mV, log scale)\"
set logscale y
set format y \"%g\"
set xrange \[0:[format %.3f $span]\]
set yrange \[1e-3:3000\]
set grid lt 1 lw 0.5 lc rgb \"#dddddd\"
set bmargin 4.5
set key left top at graph 0.01, graph 0.72 opaque samplen 2 width -3
[join $arrows \n]
plot [join $plot {, }]" [file join [dict get $opt work] startup.png]
}

# The specification's limit on the model's frequency error: max of the one [[spec]] whose figure is
# model.f_err_pct, in %.
proc plots::model_limit {limits} {
    set hit {}
    foreach t [sheet::toml_tables $limits spec] {
        set d [lindex $t 1]
        if {[dict exists $d figure] && [dict get $d figure] eq "model.f_err_pct"} { lappend hit $d }
    }
    if {[llength $hit] != 1} {
        error "$limits: [llength $hit] \[\[spec\]\] with figure model.f_err_pct, expected one"
    }
    set d [lindex $hit 0]
    if {![dict exists $d max] || [dict exists $d min] || ![dict exists $d unit] || [dict get $d unit] ne "%"} {
        error "$limits: the model.f_err_pct row is not a max in %"
    }
    set m [dict get $d max]
    if {!($m > 0)} { error "$limits: the model.f_err_pct row's max $m is not positive" }
    return $m
}

# The model's frequency error against vtune, both bands, every corner, with the limit lines +-LIM %.
proc plots::model {corners lim} {
    variable opt
    set run [dict get $opt run]
    set work [dict get $opt work]
    set d [read_corners $run model command.log sheet::model_log $corners "model.png"]
    set pl {}
    set top $lim
    foreach c $corners {
        set fe [dict get $d $c f_err_pct]
        puts [format "plots: model at %s: largest |err| %.3f %%, f_err_pct %s %%" $c [dict get $d $c max_err] $fe]
        set top [expr {max($top, [dict get $d $c max_err])}]
        foreach b {0 1} {
            set fd [file join $work model_${c}_b$b.dat]
            write $fd [join [lmap v [dict get $d $c b$b vt] e [dict get $d $c b$b err] {format "%.4f %.4f" $v $e}] \n]\n
            set dt [expr {$b ? 2 : 1}]
            set pt [expr {$b ? 9 : 7}]
            set tt [expr {$b ? "notitle" : "title [q [format "%s: largest %.3f %%" $c $fe]]"}]
            lappend pl "[q $fd] using 1:2 with linespoints lw 1.5 dt $dt pt $pt ps 0.6 lc rgb [q [colour $c]] $tt"
        }
    }
    set ylim [format %.3f [expr {1.2 * $top}]]
    set l [format %.6g $lim]
    lappend pl "$l with lines lw 2 lc rgb \"#c0392b\" title [q "specification: |err| at most $l %"]" \
        "-$l with lines lw 2 lc rgb \"#c0392b\" notitle"
    lappend pl {NaN with linespoints lw 1.5 dt 1 pt 7 lc rgb "#555555" title "band 0 (solid)"} \
        {NaN with linespoints lw 1.5 dt 2 pt 9 lc rgb "#555555" title "band 1 (dashed)"}
    gnuplot model "[footer]
set title \"Model's frequency error against vtune, both bands, every corner (model bench):\\nthe real-number model in Icarus against the transistors' tune staircase (extracted core)\"
set xlabel \"vtune (V)\"
set ylabel \"(f_model - f_transistors) / f_transistors (%)\"
set grid lt 1 lw 0.5 lc rgb \"#dddddd\"
set xrange \[0.35:1.45\]
set yrange \[-$ylim:$ylim\]
set key right top at graph 0.98, graph 0.88 opaque samplen 2
set bmargin 4.5
plot [join $pl {, }]" [file join $work model.png]
}

proc plots::main {argv} {
    variable opt
    foreach {k v} $argv {
        if {$k ni {--run --out --work --label --limits} || $v eq ""} {
            error "usage: tclsh doc/gen/plots.tcl ?--run DIR? ?--out DIR? ?--work DIR? ?--label TEXT? ?--limits FILE?"
        }
        dict set opt [string range $k 2 end] $v
    }
    dict set opt run [sheet::run_dir [dict get $opt run]]
    dict set opt out [file normalize [dict get $opt out]]
    dict set opt work [file normalize [dict get $opt work]]
    file mkdir [dict get $opt out] [dict get $opt work]
    set cd [sheet::corners [dict get $opt limits]]
    set corners [lmap d $cd {dict get $d name}]
    puts "plots: corners [join $corners {, }] ([dict get $opt limits])"
    foreach f $plots::pngs { file delete -force [file join [dict get $opt work] $f] }
    tune $corners
    pn $cd
    startup $corners
    model $corners [model_limit [dict get $opt limits]]
    # all five made: only now do they replace the ones in --out
    foreach f $plots::pngs {
        file copy -force [file join [dict get $opt work] $f] [file join [dict get $opt out] $f]
        puts "plots: copied to [file join [dict get $opt out] $f]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $::argv} msg]} {
        puts stderr "plots: $msg"
        exit 1
    }
}
