# model.tcl -- the real-number model's command bench (bench "model", row model_agreement), once per
# corner: fits model/wing_tune.sv's parameters from block runs of the transistors at this corner,
# runs the model in Icarus, runs the transistors' vtune staircase, and compares them.
#
#   tclsh meas/model.tcl        from the project's root, under `signoff` (command bench): reads
#                               SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER
#
# Every simulation is a deck written here into SIGNOFF_DIR: a title, the sign-off's header (models,
# temperature, supply) and netlist (the four leaf cells as the sign-off simulates them: the drawn
# core's extraction, the others' schematics), then the circuit part of a bench deck with $ROOT set,
# then a .control section. One thread each ngspice; the staircase of step 3 runs beside the fit
# (two at a time: the sign-off starts this bench last).
#
# 1. Fit (benches/model_drive.spice), never reading the staircase of step 3:
#    a. .ac: the small-signal resonance at each fit point, the drives' first frequency;
#    b. drives: the tank driven across dp, dn by a sine of amplitude a at frequency fd, 35 periods,
#       step 1/111 period, fundamentals over the last 10 (wave::dft). With Y = I1 / V1 the drive's
#       admittance, YL = the two inductors' (their own currents), and each inductor's series
#       R + j w L read from its voltage and current, the rest of the tank and core is
#       Yr = Y - YL = Gr + j w Cr (differential). The large-signal resonance w0 solves
#       w0 Cr = Im of 1 / (2 (R + j w0 L)), and the conductance there is G = Gr + Re(...).
#       The model's capacitance per half is C = 1 / (w0^2 L_model), L_model = 2.1 nH: the
#       capacitance that, with the model's inductor, resonates where the driven circuit does
#       (it carries the inductor's series loss and the core's reactance with it).
#       Each point is solved in rounds: the next drive frequency is the last w0 / 2 pi, the next
#       amplitude the secant zero of G(a) (the first step 15 % up or down by G's sign). A point has
#       converged when its drive frequency is within 0.2 % of its w0 (its w0 then within about
#       1.4e-4 of the drive-free answer: w0 moves 0.068 of a drive offset) and the next amplitude
#       step is under 3 %; C and the output amplitude are then taken at the secant's amplitude, between the
#       last two drives. Not converged within 6 drives: a failure.
#       Fit points: vtune 0.35 to 1.45 V in 0.1 V steps (off the judged grid), both bands.
#       Settled start (benches/start.spice's .ic on the taps and vg): a point's first drive starts the taps
#       at their DC levels (an op in the .ac deck), each later one lower by how far the last drive
#       left them above it, so that the drive's charge lands them on DC (M3's jump).
#    c. the small drive: 10 mV at band 0, vtune 1.4 V (the start-up row's point), two runs at the
#       resonance: G_small, which must be negative (the loop starts); tau = C / (-G_small), the
#       envelope's time constant (dA/dt = -G A / (2 Cd) with Cd = C / 2 across the two halves);
#    d. the enable run: en rising at 10.05 ns with the tank held quiet (20 Ohm across dp, dn), 2.5 us
#       at 1 ns steps: the tails' current (the inductors' DC current) against time; td = its first
#       reach of 90 % of its final value, from the enable edge (the swing follows the tail current
#       once the loop has started, and the loop's own build is a few tau);
#    e. fits: C(vtune, band) by fit::tanh3 -tie 1 (meas/model_fit.tcl: the three sections are
#       identical devices, so they share one dc and one w; their centres are free), the output amplitude
#       (outp - outn, peak) of each band by fit::poly2 about 0.9 V, vcm the outputs' mean level.
#    The parameters go to $SIGNOFF_DIR/model.par (model/wing_tune.sv's format).
# 2. The model: modelsim::run (meas/model_sim.tcl) runs model/tb_wing_tune.sv in Icarus: its
#    frequency and amplitude at vtune 0.4 to 1.4 V in 0.1 V steps in both bands, and its t90.
# 3. The transistors: benches/tune.spice's staircase (its own run here at 5 ps, with the outputs saved as
#    well), each step's frequency over its last 20 periods as meas/tune.tcl takes it, and the
#    output amplitude over the same periods. (The transistors' start-up is the main bench's: its
#    t90_us, same circuit, drive and seed; this bench no longer runs a copy of it.)
# Prints, in this order:
#   f_err_pct      largest |f_model - f_transistors| / f_transistors x 100 over the 22 points (the row)
#   amp_err_pct    the same for the output amplitude (printed, not judged)
#   t90_model_us   the model's start-up to 90 % from en (printed, not judged; the transistors' is
#                  the main bench's t90_us at the same corner, the same circuit and drive)
#   v1_v v2_v v3_v w1_v w2_v w3_v c0_pf cb_pf   the fitted law (printed, not judged)
#   drive_taps_mv  the largest distance of the taps and vg from their DC levels at the end of the drives that
#                  gave the fit (printed, not judged: how settled the drives started)
# and the tables (fit points, parameters, the 22 points) on stderr. Exit 1 on any failure: a
# simulation that fails or leaves no data, a measure that fails, a fit or a point that does not
# converge, an Icarus run that fails.

set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here tune.tcl]
source [file join $here model_fit.tcl]
source [file join $here model_sim.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable lmodel 2.1e-9
    variable fitv {0.35 0.45 0.55 0.65 0.75 0.85 0.95 1.05 1.15 1.25 1.35 1.45}
    variable a_first 0.9
    variable maxdrives 6
    variable ncyc 35
    variable nwin 10
    variable ppp 111
    variable bg {}
}

proc model::fail {msg} { return -code error -errorcode {MODEL} $msg }

proc model::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set (run under signoff)" }
    return $::env($name)
}

# Write DIR/NAME.sp: title, header, netlist, the circuit part of DECK ($ROOT set, its own .control
# dropped when DROPCTL), then BODY (a .control section) and .end.
proc model::deck {name title deckfile body {dropctl 0}} {
    variable root
    set dir [env SIGNOFF_DIR]
    set fh [open $deckfile]
    set lines [split [read $fh] \n]
    close $fh
    set out [list "* $title (written by meas/model.tcl)" \
        ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]"]
    set inctl 0
    set nctl 0
    foreach line [lrange $lines 1 end] {
        set lc [string tolower [string trim $line]]
        if {$lc eq ".end"} break
        if {$dropctl && $lc eq ".control"} { set inctl 1; incr nctl; continue }
        if {$inctl} { if {$lc eq ".endc"} { set inctl 0 }; continue }
        # $ROOT in the circuit's lines only (a comment keeps its words)
        if {[string index [string trimleft $line] 0] eq "*"} {
            lappend out $line
        } else {
            lappend out [string map [list {$ROOT} $root] $line]
        }
    }
    if {$dropctl && $nctl != 1} { fail "$deckfile: expected one .control section, found $nctl" }
    lappend out {*}$body .end
    set fh [open [file join $dir $name.sp] w]
    puts $fh [join $out \n]
    close $fh
}

# Run DIR/NAME.sp; fail when ngspice fails or writes an error.
proc model::spice {name} {
    spice_finish $name [spice_start $name]
}

# Start ngspice on DIR/NAME.sp in the background (its log DIR/NAME.log); returns the channel.
proc model::spice_start {name} {
    variable bg
    set dir [env SIGNOFF_DIR]
    set here [pwd]
    cd $dir
    set rc [catch {open |[list sh -c "exec ngspice -b $name.sp > $name.log 2>&1"] r} chan]
    cd $here
    if {$rc} { fail "ngspice $name.sp could not start ($chan)" }
    lappend bg $chan
    return $chan
}

# Wait for it; fail when ngspice failed or wrote an error. Returns the log's text.
proc model::spice_finish {name chan} {
    variable bg
    set dir [env SIGNOFF_DIR]
    set log [file join $dir $name.log]
    set bg [lsearch -all -inline -not -exact $bg $chan]
    if {[catch {close $chan} msg]} { fail "ngspice $name.sp failed ($msg); see $log" }
    set fh [open $log]
    set text [read $fh]
    close $fh
    foreach pat {{(?m)^\s*Error\M} {(?mi)^\s*error:} {(?mi)fatal error} {(?mi)timestep too small} {(?mi)simulation\(s\) aborted}} {
        if {[regexp $pat $text m]} { fail "ngspice $name.sp: '$m' in $log" }
    }
    return $text
}

# Stop what still runs in the background (after a failure).
proc model::stop_all {} {
    variable bg
    foreach chan $bg {
        foreach pid [pid $chan] { catch {exec kill $pid} }
        catch {close $chan}
    }
    set bg {}
}

proc model::ctl_head {} {
    list .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=9"
}

# ---- 1a. small-signal resonances ------------------------------------------------------------
# pts: list of {band vtune}; returns a list of frequencies (Hz) in the same order.
proc model::ac_guess {pts} {
    set dir [env SIGNOFF_DIR]
    set body [ctl_head]
    lappend body "alterparam dmac=1" op \
        "echo \"d1 \$&v(xdut.vb1)\" > taps_dc.txt" "echo \"d2 \$&v(xdut.vb2)\" >> taps_dc.txt" \
        "echo \"d3 \$&v(xdut.vb3)\" >> taps_dc.txt" "echo \"d4 \$&v(xdut.vg)\" >> taps_dc.txt" "destroy all"
    set k 0
    foreach p $pts {
        lassign $p b v
        lappend body "alterparam bsel=$b" "alterparam vtv=$v" reset "ac lin 2401 0.8e9 3.2e9" \
            "let yi = imag(1 / (v(xdut.dp) - v(xdut.dn)))" "meas ac fr$k when yi=0 rise=1" \
            "echo \"$k \$&fr$k\" >> ac.txt" "destroy all"
        incr k
    }
    lappend body .endc
    file delete [file join $dir ac.txt] [file join $dir taps_dc.txt]
    deck model_ac "small-signal resonances at the fit points" [file join $::model::root benches model_drive.spice] $body
    spice model_ac
    set d [wave::read_par [file join $dir ac.txt] [lmap i [lsearch -all $pts *] {set i}]]
    set fs [lmap i [lsearch -all $pts *] {
        set f [dict get $d $i]
        if {!($f > 0.8e9 && $f < 3.2e9)} { fail "ac.txt: resonance of point $i out of the sweep: $f" }
        set f
    }]
    set dc [wave::read_par [file join $dir taps_dc.txt] {d1 d2 d3 d4}]
    set taps [list [dict get $dc d1] [dict get $dc d2] [dict get $dc d3] [dict get $dc d4]]
    foreach v $taps { if {!($v > 0.0 && $v < 1.8)} { fail "taps_dc.txt: a DC level of the taps or vg out of 0 to 1.8 V: $taps" } }
    list $fs $taps
}

# ---- 1b. drives -------------------------------------------------------------------------------
# Fundamentals of one drive file (time, dp, dn, vt, i(vdm), outp, outn, iLp, iLn) at fd.
proc model::drive_measure {file fd} {
    variable nwin
    variable lmodel
    lassign [wave::read_dat $file 9] t vp vn vt is vop von ilp iln
    set tb [lindex $t end]
    set ta [expr {$tb - $nwin / $fd}]
    set w [expr {2.0 * acos(-1) * $fd}]
    set vd [lmap a $vp b $vn {expr {$a - $b}}]
    set id [lmap x $is {expr {-$x}}]
    set il [lmap x $ilp {expr {-$x}}]
    set vb [lmap a $vp b $vt {expr {$a - $b}}]
    set vo [lmap a $vop b $von {expr {$a - $b}}]
    set vc [lmap a $vop b $von {expr {0.5 * ($a + $b)}}]
    lassign [wave::dft $t $vd $fd $ta $tb] vr vi
    lassign [wave::dft $t $id $fd $ta $tb] ir ii
    lassign [wave::dft $t $il $fd $ta $tb] lr li
    lassign [wave::dft $t $vb $fd $ta $tb] br bi
    lassign [wave::dft $t $vo $fd $ta $tb] or oi
    set m2 [expr {$vr * $vr + $vi * $vi}]
    set l2 [expr {$lr * $lr + $li * $li}]
    if {!($m2 > 0) || !($l2 > 0)} { wave::fail $file "no drive or no inductor current at $fd Hz" }
    # admittances over the differential voltage; the inductor's series impedance per half
    set yr [expr {(($ir - $lr) * $vr + ($ii - $li) * $vi) / $m2}]
    set yi [expr {(($ii - $li) * $vr - ($ir - $lr) * $vi) / $m2}]
    set zr [expr {($br * $lr + $bi * $li) / $l2}]
    set zi [expr {($bi * $lr - $br * $li) / $l2}]
    set lx [expr {$zi / $w}]
    set cr [expr {$yi / $w}]
    if {!($lx > 0) || !($cr > 0)} { wave::fail $file "inductor L $lx or rest's C $cr not positive" }
    set w02 [expr {($lx / (2.0 * $cr) - $zr * $zr) / ($lx * $lx)}]
    if {!($w02 > 0)} { wave::fail $file "no resonance (w0^2 = $w02)" }
    set w0 [expr {sqrt($w02)}]
    set g [expr {$yr + $zr / (2.0 * ($zr * $zr + $w02 * $lx * $lx))}]
    dict create a [expr {sqrt($m2)}] g $g f0 [expr {$w0 / (2.0 * acos(-1))}] \
        c [expr {1.0 / ($w02 * $lmodel)}] aout [expr {hypot($or, $oi)}] \
        vcm [wave::mean $t $vc $ta $tb] r $zr l $lx
}

# One round: run each {key band vtune a fd ic} in one ngspice (ic: the start levels of vb1 vb2 vb3
# and vg); returns dict key -> measure dict, with taps: their levels at the drive's end.
proc model::drive_round {name runs} {
    variable ncyc
    variable ppp
    set dir [env SIGNOFF_DIR]
    set body [ctl_head]
    lappend body "alterparam rdm=1e-3"
    foreach r $runs {
        lassign $r key b v a fd ic
        if {[llength $ic] != 4} { fail "drive $key: four start levels (three taps and vg) needed, got '$ic'" }
        set tstop [format %.6e [expr {$ncyc / $fd}]]
        set tmax [format %.6e [expr {1.0 / ($ppp * $fd)}]]
        lappend body "alterparam bsel=$b" "alterparam vtv=$v" "alterparam adm=[format %.6g $a]" \
            "alterparam fdm=[format %.9e $fd]"
        foreach p {ic_vb1 ic_vb2 ic_vb3 ic_vg} x $ic { lappend body "alterparam $p=[format %.9g $x]" }
        lappend body reset "tran $tmax $tstop 0 $tmax" \
            "wrdata ${name}_$key.dat v(xdut.dp) v(xdut.dn) v(xdut.vt) i(vdm) v(outp) v(outn) l.xdut.xlp.l1#branch l.xdut.xln.l1#branch" \
            "wrdata ${name}_${key}_taps.dat v(xdut.vb1) v(xdut.vb2) v(xdut.vb3) v(xdut.vg)" \
            "destroy all"
    }
    lappend body .endc
    foreach r $runs { file delete [file join $dir ${name}_[lindex $r 0].dat] [file join $dir ${name}_[lindex $r 0]_taps.dat] }
    deck $name "drives $name" [file join $::model::root benches model_drive.spice] $body
    spice $name
    set res {}
    foreach r $runs {
        lassign $r key b v a fd
        set m [drive_measure [file join $dir ${name}_$key.dat] $fd]
        set tf [file join $dir ${name}_${key}_taps.dat]
        lassign [wave::read_dat $tf 5] t v1 v2 v3 v4
        if {[llength $t] < 2} { wave::fail $tf "fewer than two samples" }
        dict set m taps [list [lindex $v1 end] [lindex $v2 end] [lindex $v3 end] [lindex $v4 end]]
        dict set res $key $m
    }
    return $res
}

# Solve every fit point: returns dict key -> {band vtune c aout vcm a f0 ...; tapres: the largest
# |tap - DC level| at the end of its last two drives}. TAPS: the DC levels {vb1 vb2 vb3 vg}. Each
# point's first drive starts its taps at TAPS; every later one lower by the last drive's rise above
# them (the settled start of benches/start.spice, one step a round), so that the drives' charge
# lands each tap on its DC level.
proc model::solve {pts f_ac taps} {
    variable a_first
    variable maxdrives
    set state {}
    set k 0
    foreach p $pts f $f_ac {
        dict set state p$k [dict create band [lindex $p 0] vtune [lindex $p 1] a $a_first fd $f hist {} done 0 \
            ic $taps res {}]
        incr k
    }
    for {set round 1} {$round <= $maxdrives} {incr round} {
        set runs {}
        dict for {key s} $state {
            if {![dict get $s done]} {
                lappend runs [list $key [dict get $s band] [dict get $s vtune] [dict get $s a] [dict get $s fd] [dict get $s ic]]
            }
        }
        if {[llength $runs] == 0} break
        set res [drive_round drive_r$round $runs]
        dict for {key m} $res {
            set s [dict get $state $key]
            set e [dict get $m taps]
            dict set s ic [lmap x [dict get $s ic] y $e d $taps {expr {$x - ($y - $d)}}]
            dict lappend s res [tcl::mathfunc::max {*}[lmap y $e d $taps {expr {abs($y - $d)}}]]
            set hist [dict get $s hist]
            lappend hist [list [dict get $s a] [dict get $s fd] $m]
            set a [dict get $s a]
            set g [dict get $m g]
            if {[llength $hist] == 1} {
                set anext [expr {$g < 0 ? 1.15 * $a : $a / 1.15}]
            } else {
                lassign [lindex $hist end-1] a1 - m1
                set g1 [dict get $m1 g]
                if {$g == $g1} { fail "point $key: G did not change between drives of $a1 and $a V" }
                set anext [expr {$a - $g * ($a - $a1) / ($g - $g1)}]
                set anext [expr {min(max($anext, 0.5 * $a), 1.5 * $a)}]
            }
            if {$anext < 0.05 || $anext > 2.0} { fail "point $key: amplitude $anext V out of 0.05 to 2 V" }
            set fd [dict get $s fd]
            set f0 [dict get $m f0]
            set fok [expr {abs($fd - $f0) <= 2e-3 * $f0}]
            set aok [expr {[llength $hist] >= 2 && abs($anext - $a) <= 0.03 * $a}]
            dict set s hist $hist
            if {$fok && $aok} {
                # between the last two drives, at the secant's amplitude
                lassign [lindex $hist end-1] a1 - m1
                set x [expr {($anext - $a1) / ($a - $a1)}]
                foreach q {c aout vcm f0} {
                    dict set s $q [expr {[dict get $m1 $q] + $x * ([dict get $m $q] - [dict get $m1 $q])}]
                }
                dict set s a $anext
                dict set s done 1
                dict set s tapres [tcl::mathfunc::max {*}[lrange [dict get $s res] end-1 end]]
            } else {
                dict set s a $anext
                dict set s fd $f0
            }
            dict set state $key $s
        }
    }
    dict for {key s} $state {
        if {![dict get $s done]} {
            fail "point $key (band [dict get $s band], vtune [dict get $s vtune] V): not converged in $maxdrives drives"
        }
    }
    return $state
}

# ---- 1c. small drive ---------------------------------------------------------------------------
proc model::small {f_ac taps} {
    set fd $f_ac
    foreach r {1 2} {
        set m [dict get [drive_round small_r$r [list [list s 0 1.4 0.01 $fd $taps]]] s]
        set fprev $fd
        set fd [dict get $m f0]
    }
    if {abs($fprev - $fd) > 1e-3 * $fd} { fail "small drive: frequency not settled ($fprev, $fd Hz)" }
    if {!([dict get $m g] < 0)} {
        fail "small drive: G = [dict get $m g] S at 10 mV, band 0, vtune 1.4 V: the loop does not start"
    }
    return $m
}

# ---- 1d. enable run ----------------------------------------------------------------------------
proc model::enable {} {
    set dir [env SIGNOFF_DIR]
    set body [ctl_head]
    lappend body "alterparam enpwl=1" "alterparam rq=20" "alterparam bsel=0" "alterparam vtv=1.4" reset \
        "tran 1n 2.5u 0 1n" "wrdata enable.dat l.xdut.xlp.l1#branch l.xdut.xln.l1#branch" .endc
    file delete [file join $dir enable.dat]
    deck model_enable "enable edge with the tank held quiet" [file join $::model::root benches model_drive.spice] $body
    spice model_enable
    enable_measure [file join $dir enable.dat] 10.05e-9
}

# The tails' rise in an enable run's data (time, iLp, iLn): td from the enable edge TEN to the first
# reach of 90 % of the final current (the mean of the last 100 ns), which must have settled (the mean
# of 300 to 200 ns before the end within 0.5 %).
proc model::enable_measure {file ten} {
    lassign [wave::read_dat $file 3] t ip in
    set it [lmap a $ip b $in {expr {0.5 * ($a + $b)}}]
    set tend [lindex $t end]
    if {$tend - 300e-9 <= $ten} { wave::fail $file "ends at $tend s, too soon after the enable edge" }
    set ifin [wave::mean $t $it [expr {$tend - 100e-9}] $tend]
    set iprev [wave::mean $t $it [expr {$tend - 300e-9}] [expr {$tend - 200e-9}]]
    if {!($ifin > 1e-4)} { wave::fail $file "the tails carry $ifin A at the end" }
    if {abs($ifin - $iprev) > 0.005 * $ifin} { wave::fail $file "the tail current still moves at the end ($iprev, $ifin A)" }
    set t90 [wave::first_reach $t $it $ten $tend [expr {0.9 * $ifin}]]
    dict create td [expr {$t90 - $ten}] itail $ifin
}

# ---- 3. transistors ----------------------------------------------------------------------------
# The tune bench's staircase, its own run, with the outputs saved too: started in the background
# (it takes as long as the fit, and shares nothing with it); returns the channel.
proc model::staircase {} {
    variable root
    set dir [env SIGNOFF_DIR]
    set src [file join $root benches tune.spice]
    set fh [open $src]
    set text [read $fh]
    close $fh
    set n 0
    incr n [regsub -all -line {^\.save v\(gp\) v\(gn\)$} $text {.save v(gp) v(gn) v(outp) v(outn)} text]
    incr n [regsub -all -line {^wrdata (tune_b[01]\.dat) v\(gp\) v\(gn\)$} $text {wrdata \1 v(gp) v(gn) v(outp) v(outn)} text]
    if {$n != 3} { fail "$src: expected one '.save v(gp) v(gn)' and two 'wrdata tune_bN.dat v(gp) v(gn)' lines, found $n" }
    # 5 ps maximum step here at every corner (the tune bench keeps 2.5 ps at tt for its cover rows):
    # the frequencies read about 156 ppm low (main at tt, 2.5 against 5 ps), 0.016 % of f_err_pct's
    # 1 %, at half the CPU
    if {[regsub -all -line {^( *)tran \$tmax 660n 0 \$tmax$} $text {\1tran 5p 660n 0 5p} text] != 1} {
        fail "$src: expected one 'tran \$tmax 660n 0 \$tmax' line"
    }
    set tmp [file join $dir tune_src.spice]
    set fh [open $tmp w]
    puts -nonewline $fh $text
    close $fh
    foreach f {tune_b0.dat tune_b1.dat tune.par} { file delete [file join $dir $f] }
    # the deck's own .control is kept: it runs both bands and writes tune.par
    deck model_tune "the tune bench's staircase, outputs saved" $tmp {}
    spice_start model_tune
}

# Its result, once it has run: {band vtune f amp} at the 22 points.
proc model::staircase_read {chan} {
    set dir [env SIGNOFF_DIR]
    spice_finish model_tune $chan
    set par [wave::read_par [file join $dir tune.par] {t0 tstep nsteps v0 dv}]
    dict with par {}
    set pts {}
    foreach b {0 1} {
        set file [file join $dir tune_b$b.dat]
        lassign [wave::read_dat $file 5] t vgp vgn vop von
        set vd [lmap p $vgp q $vgn {expr {$p - $q}}]
        set vo [lmap p $vop q $von {expr {$p - $q}}]
        lassign [tune::band $t $vd $par $file] fl err
        if {[llength $err]} { fail [join $err "; "] }
        for {set j 0} {$j < int(round($nsteps))} {incr j} {
            set ta [expr {$t0 + $j * $tstep}]
            set tb [expr {$t0 + ($j + 1) * $tstep}]
            set amp [wave::amp $t $vo $ta $tb 20]
            lappend pts [list $b [expr {$v0 + $j * $dv}] [lindex $fl $j] $amp]
        }
    }
    return $pts
}

# ---- the comparison ----------------------------------------------------------------------------
# Model points {band vtune f amp} against the transistors' (the same 22, in the same order):
# {largest |f error| % , largest |amplitude error| %, table lines}.
proc model::compare {mpts tr} {
    if {[llength $mpts] != 22 || [llength $tr] != 22} {
        fail "expected 22 points from the model and the transistors, got [llength $mpts] and [llength $tr]"
    }
    set ferr 0.0
    set aerr 0.0
    set lines [list "band vtune/V  f_model/GHz f_tr/GHz err/%   amp_model/V amp_tr/V err/%"]
    foreach m $mpts x $tr {
        if {[llength $m] != 4 || [llength $x] != 4} { fail "point '$m' or '$x' is not {band vtune f amp}" }
        lassign $m bm vm fm am
        lassign $x bx vx fx ax
        foreach q [list $bm $vm $fm $am $bx $vx $fx $ax] {
            if {![string is double -strict $q]} { fail "point '$m' or '$x': '$q' is not a number" }
        }
        if {$bm != $bx || abs($vm - $vx) > 1e-6} { fail "model point {$bm $vm} against transistor point {$bx $vx}" }
        if {!($fx > 0 && $ax > 0 && $fm > 0 && $am >= 0)} { fail "point {$bx $vx}: f or amplitude not positive" }
        set e [expr {($fm - $fx) / $fx * 100.0}]
        set ea [expr {($am - $ax) / $ax * 100.0}]
        set ferr [expr {max($ferr, abs($e))}]
        set aerr [expr {max($aerr, abs($ea))}]
        lappend lines [format "  b%d %.1f  %.6f %.6f %+.3f  %.4f %.4f %+.2f" $bm $vm [expr {$fm / 1e9}] [expr {$fx / 1e9}] \
            $e $am $ax $ea]
    }
    list $ferr $aerr $lines
}

# ---- the parameter file -------------------------------------------------------------------------
proc model::write_par {file p corner} {
    set names {l_h c0_f cb_f dc1_f v1_v w1_v dc2_f v2_v w2_v dc3_f v3_v w3_v
               a0_b0_v a1_b0_v a2_b0_v a0_b1_v a1_b1_v a2_b1_v vcm_v td_s tau_s}
    set fh [open $file w]
    puts $fh "# wing_tune model parameters at corner $corner, generated by meas/model.tcl from block runs"
    puts $fh "# of the transistors at that corner (the model's command bench); not to be edited."
    foreach n $names {
        if {![dict exists $p $n]} { close $fh; fail "parameter $n missing" }
        puts $fh [format "%s %.9e" $n [dict get $p $n]]
    }
    close $fh
}

proc model::run {} {
    variable fitv
    variable lmodel
    set dir [env SIGNOFF_DIR]
    set corner [env SIGNOFF_CORNER]
    env SIGNOFF_HEADER
    env SIGNOFF_NETLIST
    # 3 (started first). the transistors' staircase, in the background while the fit runs
    set stair [staircase]
    # 1. fit
    set pts {}
    foreach b {0 1} { foreach v $fitv { lappend pts [list $b $v] } }
    lassign [ac_guess [concat $pts {{0 1.4}}]] f_ac taps
    set sol [solve $pts [lrange $f_ac 0 end-1] $taps]
    set cpts {}
    set apts {{} {}}
    set vcms {}
    puts stderr [format "model: the DC levels of vb1, vb2, vb3 and vg %.4f %.4f %.4f %.4f V" {*}$taps]
    puts stderr "model: fit points (band, vtune/V, drive amplitude/V, f0/GHz, C/pF, output amplitude/V, taps' largest offset from DC at the last two drives' end/mV)"
    set tapworst 0.0
    dict for {key s} $sol {
        dict with s {}
        set tapworst [expr {max($tapworst, $tapres)}]
        lappend cpts [list $band $vtune $c]
        lset apts $band [concat [lindex $apts $band] [list [list $vtune $aout]]]
        lappend vcms $vcm
        puts stderr [format "model:   b%d %.2f %.4f %.6f %.5f %.4f %.2f" $band $vtune $a [expr {$f0 / 1e9}] [expr {$c * 1e12}] $aout [expr {$tapres * 1e3}]]
    }
    set fr [fit::tanh3 $cpts -tie 1]
    set p [dict get $fr params]
    set par [dict create l_h $lmodel]
    foreach k {c0 cb dc1 dc2 dc3} { dict set par ${k}_f [dict get $p $k] }
    foreach k {v1 v2 v3 w1 w2 w3} { dict set par ${k}_v [dict get $p $k] }
    foreach b {0 1} {
        lassign [fit::poly2 [lindex $apts $b] 0.9] a0 a1 a2
        dict set par a0_b${b}_v $a0
        dict set par a1_b${b}_v $a1
        dict set par a2_b${b}_v $a2
    }
    dict set par vcm_v [expr {[tcl::mathop::+ {*}$vcms] / [llength $vcms]}]
    set sm [small [lindex $f_ac end] $taps]
    set c14 [fit::cap $p 0 1.4]
    dict set par tau_s [expr {$c14 / (-[dict get $sm g])}]
    set en [enable]
    dict set par td_s [dict get $en td]
    puts stderr [format "model: fit of C: rms %.3g, max %.3g (relative), %s iterations; small drive G %.4g mS at %.5f GHz; tail %.4g mA" \
        [dict get $fr rms_rel] [dict get $fr max_rel] [dict get $fr iterations] [expr {1e3 * [dict get $sm g]}] \
        [expr {[dict get $sm f0] / 1e9}] [expr {1e3 * [dict get $en itail]}]]
    set pfile [file join $dir model.par]
    write_par $pfile $par $corner
    puts stderr "model: parameters ($pfile):"
    dict for {k v} $par { puts stderr [format "model:   %-8s %.6g" $k $v] }
    # 2. the model in Icarus
    set ms [modelsim::run $pfile [file join $dir icarus]]
    # 3. the transistors
    set tr [staircase_read $stair]
    # compare
    lassign [compare [dict get $ms points] $tr] ferr aerr lines
    foreach l $lines { puts stderr "model: $l" }
    puts "f_err_pct = [wave::fmt $ferr]"
    puts "amp_err_pct = [wave::fmt $aerr]"
    puts "t90_model_us = [wave::fmt [expr {[dict get $ms t90] * 1e6}]]"
    foreach k {v1 v2 v3 w1 w2 w3} { puts "${k}_v = [wave::fmt [dict get $p $k]]" }
    puts "c0_pf = [wave::fmt [expr {[dict get $p c0] * 1e12}]]"
    puts "cb_pf = [wave::fmt [expr {[dict get $p cb] * 1e12}]]"
    puts "drive_taps_mv = [wave::fmt [expr {$tapworst * 1e3}]]"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::run} rc]} {
        model::stop_all
        puts stderr "model: $rc"
        exit 1
    }
    exit $rc
}
