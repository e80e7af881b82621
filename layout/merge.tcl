# merge.tcl -- merge the parallel fingers of Magic's extracted wt_core into one MOS per device, as
# the schematic writes it (w = the fingers' total, nf = their count, junction areas and perimeters
# summed), and take out of Magic's wiring capacitance the part it counts through each MIM's top
# plate; every other line (MIMs, resistors, the other wiring capacitances) is kept as extracted.
#   tclsh layout/merge.tcl ?-magic? build/extracted/wt_core.spice build/merged/wt_core.spice
# -magic keeps Magic's capacitances as they stand (fingers merged only).
# Fingers are parallel when they share model, l, gate, bulk and the pair of source/drain nets (in
# either order); a finger drawn the other way round adds its source area to the drain and back.
# The merged netlist has a tenth of the devices, so the transient benches run in time (S4).
# Every line must be one that Magic writes: a comment, .subckt/.ends, a capacitor (C name n1 n2
# value), a MOS (4 nets, model *fet*, w l ad as pd ps [nf]), a MIM (2 nets) or a poly resistor
# (2 or 3 nets). Anything else, or a missing or non-numeric size, stops the merge (exit 1), so that a
# garbled extraction is never simulated.
#
# The MIM plate correction (M2). The kit's Magic tech orders the MIM plane (cap1) after all metals
# ("put out of order" in its extract section), so capm does not shield: Magic counts metal 4 over
# metal 3 at 84.03 aF/um2 (defaultoverlap allm4 allm3) straight through the top plate, and the
# fringe of the plate's metal 4 edge onto the metal 3 under capm's border. capm lies on metal 3
# at metal 4's potential, so that count ends on the top plate: the field is the device's own, and
# the kit's model (area and perimeter, camimc and cpmimc) already holds it. What Magic finds
# beyond capm (the fringe onto metal 3 outside the plate, other nets' wires) is physical and kept.
# A cap_mim_m3_1 unit of w x l um (the kit's generator, drawn alone, 5.05 to 30 um and w != l both
# ways) differs between Magic with the kit's tech and with a copy whose plane order puts cap1
# between metal 3 and metal 4 by
#     dC = 84.03 aF/um2 * w l - 4.338 aF/um * (w + l) - 9.39 aF
# to within 0.04 aF (15.6 um: 20.30 of Magic's 22.17 fF; 10 um: 8.31 of 9.49 fF). For every MIM
# the merge takes dC (never below zero) from the wiring capacitance that Magic put between its two
# plate nets, and prints what it took per net pair and in total. It stops (exit 1) when a pair has
# less Magic capacitance than its MIMs' dC (the input is not the extraction it was derived on), or
# when the correction would take more than half of Magic's wiring capacitance.

# Parse one line; returns {kind fields...} or raises an error naming the line.
proc parse_line {l n} {
    set w [regexp -inline -all {\S+} $l]
    set first [lindex $w 0]
    if {$first eq "" || [string index $first 0] eq "*"} { return [list keep] }
    if {[regexp -nocase {^\.(subckt|ends)$} $first]} { return [list keep] }
    if {[regexp -nocase {^c} $first]} {
        if {[llength $w] != 4 || ![string is double -strict [lindex $w 3]]} {
            error "line $n: not a capacitor (C name n1 n2 value): $l"
        }
        return [list keep]
    }
    if {![regexp -nocase {^x} $first]} { error "line $n: unknown element: $l" }
    set mi [lsearch -regexp $w {^sky130_fd_pr__}]
    if {$mi < 0} { error "line $n: no kit model: $l" }
    set model [lindex $w $mi]
    set nets [lrange $w 1 [expr {$mi-1}]]
    set p [dict create]
    foreach kv [lrange $w [expr {$mi+1}] end] {
        if {![regexp {^([a-z]+)=(\S+)$} $kv -> k v] || ![string is double -strict $v]} {
            error "line $n: not key=number: '$kv' in: $l"
        }
        dict set p $k $v
    }
    if {[string match "*fet_*" $model]} {
        if {[llength $nets] != 4} { error "line $n: a MOS needs 4 nets: $l" }
        foreach k {w l ad as pd ps} {
            if {![dict exists $p $k]} { error "line $n: [lindex $w 0] has no $k" }
        }
        foreach k [dict keys $p] {
            if {$k ni {w l ad as pd ps nf}} { error "line $n: [lindex $w 0]: unknown size $k" }
        }
        return [list mos [lindex $w 0] {*}$nets $model $p]
    }
    if {[string match "*cap_mim*" $model] && [llength $nets] == 2} { return [list keep] }
    if {[string match "*res_*" $model] && [llength $nets] in {2 3}} { return [list keep] }
    error "line $n: unknown device or net count: $l"
}

# Merge the text of an extracted netlist; returns {merged_text nfingers ndevices}.
proc merge_netlist {text src} {
    # join continuation lines
    set lines {}
    foreach l [split $text \n] {
        if {[string match "+*" $l] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else { lappend lines $l }
    }
    set out {}; set order {}; set nmos 0; set n 0
    foreach l $lines {
        incr n
        set r [parse_line $l $n]
        if {[lindex $r 0] eq "keep"} { lappend out $l; continue }
        lassign $r - name d g s b model p
        set nf [expr {[dict exists $p nf] ? int([dict get $p nf]) : 1}]
        set key [list $model [dict get $p l] $g $b [lsort [list $d $s]]]
        if {![info exists dev($key)]} {
            lappend order $key
            set dev($key) [list $d $s 0.0 0 0.0 0.0 0.0 0.0]
            lappend out "@MOS [llength $order]"
        }
        lassign $dev($key) d0 s0 W N AD AS PD PS
        if {$d eq $d0} {
            lassign [lmap k {ad as pd ps} {dict get $p $k}] ad as pd ps
        } else {
            lassign [lmap k {as ad ps pd} {dict get $p $k}] ad as pd ps
        }
        set dev($key) [list $d0 $s0 [expr {$W + [dict get $p w]}] [expr {$N + $nf}] \
            [expr {$AD + $ad}] [expr {$AS + $as}] [expr {$PD + $pd}] [expr {$PS + $ps}]]
        incr nmos
    }
    if {$nmos == 0} { error "no MOS in $src" }
    set res {}
    lappend res "* wt_core: Magic's extraction with the parallel fingers merged by layout/merge.tcl (generated)"
    lappend res "* from $src: $nmos MOS fingers into [llength $order] devices"
    foreach l $out {
        if {[regexp {^@MOS (\d+)$} $l -> i]} {
            set key [lindex $order [expr {$i-1}]]
            lassign $key model L g b
            lassign $dev($key) d s W N AD AS PD PS
            lappend res [format "XM%d %s %s %s %s %s w=%.6g l=%s nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
                $i $d $g $s $b $model $W $L $N $AD $AS $PD $PS]
        } else { lappend res $l }
    }
    list [join $res \n]\n $nmos [llength $order]
}

# The metal 4 to metal 3 capacitance (F) that Magic counts through one MIM's top plate (w, l in um).
set MIM_A 84.03   ;# aF/um2: the tech's metal4 over metal3 overlap
set MIM_B 4.338   ;# aF/um: fitted (lone units, kit's tech against capm shielding)
set MIM_C 9.39    ;# aF: fitted
proc mim_dc {w l} {
    expr {max(0.0, ($::MIM_A*$w*$l - $::MIM_B*($w + $l) - $::MIM_C) * 1e-18)}
}

# Take each MIM's dC out of Magic's capacitance between its plate nets, in a netlist written by
# merge_netlist (one element a line). Returns {text report removed total}: report lists
# {n1 n2 units magic removed} per plate pair, removed and total (Magic's wiring capacitance) in F.
proc mim_correct {text} {
    set lines [split $text \n]
    set corr [dict create]; set units [dict create]; set total 0.0; set same 0
    foreach l $lines {
        set w [regexp -inline -all {\S+} $l]
        set first [lindex $w 0]
        if {[regexp -nocase {^c} $first]} {
            set v [lindex $w 3]
            if {[llength $w] != 4 || ![string is double -strict $v] || $v < 0} {
                error "not a capacitor (C name n1 n2 value >= 0): $l"
            }
            set total [expr {$total + $v}]
            continue
        }
        if {![regexp -nocase {^x} $first]} continue
        set mi [lsearch -regexp $w {^sky130_fd_pr__cap_mim}]
        if {$mi < 0} continue
        set model [lindex $w $mi]
        if {$model ne "sky130_fd_pr__cap_mim_m3_1"} {
            error "no plate correction derived for $model: $l"
        }
        if {$mi != 3} { error "a MIM needs 2 nets: $l" }
        set p [dict create]
        foreach kv [lrange $w 4 end] {
            if {![regexp {^([a-z]+)=(\S+)$} $kv -> k v] || ![string is double -strict $v]} {
                error "not key=number: '$kv' in: $l"
            }
            dict set p $k $v
        }
        foreach k {w l} {
            if {![dict exists $p $k] || [dict get $p $k] <= 0} { error "$first has no $k > 0: $l" }
        }
        lassign [lrange $w 1 2] a b
        if {$a eq $b} { incr same; continue }
        set key [lsort [list $a $b]]
        dict incr units $key
        set dc [mim_dc [dict get $p w] [dict get $p l]]
        dict set corr $key [expr {([dict exists $corr $key] ? [dict get $corr $key] : 0.0) + $dc}]
    }
    # Magic's capacitors on each corrected pair, largest first
    set onpair [dict create]
    set i 0
    foreach l $lines {
        set w [regexp -inline -all {\S+} $l]
        if {[regexp -nocase {^c} [lindex $w 0]]} {
            set key [lsort [lrange $w 1 2]]
            if {[dict exists $corr $key]} { dict lappend onpair $key [list $i [lindex $w 3]] }
        }
        incr i
    }
    set removed 0.0; set report {}
    foreach key [lsort [dict keys $corr]] {
        set dc [dict get $corr $key]
        set caps [expr {[dict exists $onpair $key] ? [lsort -real -decreasing -index 1 [dict get $onpair $key]] : {}}]
        set have 0.0
        foreach c $caps { set have [expr {$have + [lindex $c 1]}] }
        if {$have < $dc} {
            error [format "MIM plates %s-%s: Magic gives %.4g fF between them, less than the %.4g fF to remove (%d units): not the extraction the correction was derived on" \
                {*}$key [expr {$have*1e15}] [expr {$dc*1e15}] [dict get $units $key]]
        }
        set left $dc
        foreach c $caps {
            lassign $c i v
            set take [expr {min($v, $left)}]
            set left [expr {$left - $take}]
            set w [regexp -inline -all {\S+} [lindex $lines $i]]
            lset lines $i [format "%s %s %s %.6g" {*}[lrange $w 0 2] [expr {max(0.0, $v - $take)}]]
            if {$left <= 0} break
        }
        set removed [expr {$removed + $dc}]
        lappend report [list {*}$key [dict get $units $key] $have $dc]
    }
    if {$removed > 0.5 * $total} {
        error [format "the MIM plate correction would remove %.4g fF of Magic's %.4g fF wiring capacitance, more than half" \
            [expr {$removed*1e15}] [expr {$total*1e15}]]
    }
    set note [format "* MIM plate correction: %.4g fF of Magic's %.4g fF wiring capacitance removed (metal 4 over metal 3 through the top plates of %d MIM units; %d with both plates on one net)" \
        [expr {$removed*1e15}] [expr {$total*1e15}] [::tcl::mathop::+ 0 {*}[dict values $units]] $same]
    set lines [linsert $lines 2 $note]
    list [join $lines \n] $report $removed $total
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set magic 0
    if {[lindex $argv 0] eq "-magic"} { set magic 1; set argv [lrange $argv 1 end] }
    if {[llength $argv] != 2} { puts stderr "usage: tclsh merge.tcl ?-magic? EXTRACTED MERGED"; exit 2 }
    lassign $argv src dst
    if {[catch {
        set f [open $src]; set text [read $f]; close $f
        lassign [merge_netlist $text $src] merged nmos ndev
        if {$magic} {
            set lines [split $merged \n]
            set merged [join [linsert $lines 2 "* capacitances as Magic extracted them (-magic: no MIM plate correction)"] \n]
        } else {
            lassign [mim_correct $merged] merged report removed total
        }
    } e]} { puts stderr "merge: $e"; exit 1 }
    file mkdir [file dirname $dst]
    set f [open $dst w]; puts -nonewline $f $merged; close $f
    puts "merge: $nmos MOS fingers into $ndev devices, written to $dst"
    if {$magic} {
        puts "merge: -magic: Magic's capacitances kept as extracted"
    } else {
        foreach r $report {
            lassign $r a b u have dc
            puts [format "merge: MIM plates %-6s %-6s %2d units: Magic %8.3f fF, removed %8.3f fF, kept %8.3f fF" \
                $a $b $u [expr {$have*1e15}] [expr {$dc*1e15}] [expr {($have-$dc)*1e15}]]
        }
        puts [format "merge: MIM plate correction removed %.3f fF of Magic's %.3f fF wiring capacitance (%.1f %%)" \
            [expr {$removed*1e15}] [expr {$total*1e15}] [expr {$total > 0 ? 100.0*$removed/$total : 0.0}]]
    }
}
