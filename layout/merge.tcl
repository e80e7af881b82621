# merge.tcl -- merge the parallel fingers of Magic's extracted wt_core into one MOS per device, as
# the schematic writes it (w = the fingers' total, nf = their count, junction areas and perimeters
# summed), and keep every other line (MIMs, resistors, Magic's wiring capacitances) as extracted.
#   tclsh layout/merge.tcl build/extracted/wt_core.spice build/merged/wt_core.spice
# Fingers are parallel when they share model, l, gate, bulk and the pair of source/drain nets (in
# either order); a finger drawn the other way round adds its source area to the drain and back.
# The merged netlist has a tenth of the devices, so the transient benches run in time (S4).
# Every line must be one that Magic writes: a comment, .subckt/.ends, a capacitor (C name n1 n2
# value), a MOS (4 nets, model *fet*, w l ad as pd ps [nf]), a MIM (2 nets) or a poly resistor
# (2 or 3 nets). Anything else, or a missing or non-numeric size, stops the merge (exit 1), so that a
# garbled extraction is never simulated.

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
    lappend res "* from $src: $nmos MOS fingers into [llength $order] devices; capacitances as extracted"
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

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} { puts stderr "usage: tclsh merge.tcl EXTRACTED MERGED"; exit 2 }
    lassign $argv src dst
    if {[catch {
        set f [open $src]; set text [read $f]; close $f
        lassign [merge_netlist $text $src] merged nmos ndev
    } e]} { puts stderr "merge: $e"; exit 1 }
    file mkdir [file dirname $dst]
    set f [open $dst w]; puts -nonewline $f $merged; close $f
    puts "merge: $nmos MOS fingers into $ndev devices, written to $dst"
}
