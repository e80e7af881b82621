# merge.tcl -- merge the parallel fingers of Magic's extracted wt_core into one MOS per device, as
# the schematic writes it (w = the fingers' total, nf = their count, junction areas and perimeters
# summed), and take out of Magic's wiring capacitance the part it counts through each MIM's top
# plate; every other line (MIMs, resistors, the other wiring capacitances) is kept as extracted.
#   tclsh layout/merge.tcl ?-magic? ?-pwell build/layout/pwell.txt? build/extracted/wt_core.spice build/merged/wt_core.spice
# -magic keeps Magic's capacitances as they stand (fingers merged only). -pwell adds the isolated
# p-wells' junctions that Magic does not extract (pwell_caps below), with or without -magic.
# Fingers are parallel when they share model, l, gate, bulk and the pair of source/drain nets (in
# either order); a finger drawn the other way round adds its source area to the drain and back. A
# device with drain on source has its node's junction counted once (one_node below).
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

# A device with drain on source (a varactor, a dummy): its junction on that one net, counted once.
# Magic writes each finger's drain from the extractor's own share of the diffusion beside it, and
# its source from the node as a whole: the node's whole diffusion on the first finger that meets
# it, nothing on the rest. Summing both columns, as for any other device, counts the node once in
# full and once more in shares (the varactors: 15.95 + 31.9 um2 of 31.9 drawn). So the column that
# holds the whole node (the larger; at most one finger non-zero in it) is the node's junction, the
# other is dropped, whichever order ext2spice wrote them in. Any other pattern (the node's count on
# two fingers, or spread as shares only, when another device met the node first) stops the merge:
# the junction cannot be told from it. The node is then split as N fingers in one row split it:
# N+1 equal strips, the outer two on the source, floor((N+1)/2) strips to the drain (N = 10:
# 5 and 6, ad=14.5 as=17.4 of 31.9 um2, as the schematic writes the varactors).
# fingers: {name ad as pd ps} each; returns {ad as pd ps}.
proc one_node {fingers N what} {
    foreach c {0 1} {
        set A($c) 0.0; set P($c) 0.0; set nz($c) 0
        foreach f $fingers {
            set a [lindex $f [expr {1+$c}]]; set p [lindex $f [expr {3+$c}]]
            set A($c) [expr {$A($c) + $a}]; set P($c) [expr {$P($c) + $p}]
            if {$a != 0 || $p != 0} { incr nz($c) }
        }
    }
    set x [expr {$A(1) >= $A(0) ? 1 : 0}]
    if {$nz($x) > 1} {
        error [format "drain on source, %s: the larger junction column (%s, %.6g um2) is non-zero on %d fingers, not the node's whole count on one: its junction cannot be told" \
            $what [expr {$x ? "as" : "ad"}] $A($x) $nz($x)]
    }
    if {$A($x) <= 0 && $A([expr {1-$x}]) > 0} { error "drain on source, $what: no whole-node count" }
    if {$P($x) < $P([expr {1-$x}])} {
        error [format "drain on source, %s: the whole node's perimeter (%.6g um) is less than the shares' (%.6g um)" \
            $what $P($x) $P([expr {1-$x}])]
    }
    set nd [expr {($N + 1) / 2}]
    set k [expr {double($nd) / ($N + 1)}]
    list [expr {$A($x)*$k}] [expr {$A($x)*(1-$k)}] [expr {$P($x)*$k}] [expr {$P($x)*(1-$k)}]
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
        lappend fin($key) [list $name $ad $as $pd $ps]
        incr nmos
    }
    if {$nmos == 0} { error "no MOS in $src" }
    # drain on source: the node's diffusion counted once, split as a row of N fingers splits it
    foreach key $order {
        lassign $dev($key) d s W N
        if {$d ne $s} continue
        lassign [one_node $fin($key) $N "$d (fingers [lindex $fin($key) 0 0] ...)"] AD AS PD PS
        set dev($key) [list $d $s $W $N $AD $AS $PD $PS]
    }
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

# The isolated p-wells' junctions. A varactor section in an isolated p-well (body on its vx) sits
# over a deep n-well on vdd. Magic's sky130A tech extracts no p-well to deep n-well diode, and
# the sign-off's LVS refuses a device that the schematic lacks, so the junction stands in as one
# plain capacitor per p-well net, Cpw_<net> <net> vdd, at the kit's pw2dn junction biased 1.75 V in
# reverse (vx at 0.05 V, vdd 1.8 V), from the area and perimeter that layout/core.tcl drew
# (build/layout/pwell.txt: net, area um2, perimeter um, a line each). The kit's pw2dn, as the
# sign-off loads it (libs.tech/combined/continuous/models_diodes.spice, subckt
# sky130_fd_pr__model__parasitic__diode_pw2dn; cj = sw_pw_dnw_cj, 3.824e-4 F/m2 at tt in
# parameters_fet_tt.spice):
set PW_CJ 3.824e-4     ;# F/m2, bottom (p-well over deep n-well)
set PW_MJ 0.33982
set PW_PB 0.58758      ;# V
set PW_CJSW 3.743e-10  ;# F/m, side (p-well against the n-well frame)
set PW_MJSW 0.23357
set PW_PHP 0.5348      ;# V
set PW_VR 1.75         ;# V reverse: vdd 1.8 V less vb1's 0.05 V (section 1's vx)
set PW_NWELL vdd       ;# the deep n-well's net
set SUBSTRATE vss      ;# the substrate's net: an nfet body elsewhere is an isolated p-well
# The junction capacitance (F) of a p-well of area a (um2) and perimeter p (um), at PW_VR.
proc pw_cap {a p} {
    expr {$::PW_CJ*$a*1e-12 * pow(1.0 + $::PW_VR/$::PW_PB, -$::PW_MJ)
        + $::PW_CJSW*$p*1e-6 * pow(1.0 + $::PW_VR/$::PW_PHP, -$::PW_MJSW)}
}

# Add a Cpw line per p-well (pwtext: the lines of pwell.txt; "" when there is none) to a merged
# netlist. Every p-well must name the body of an nfet in the netlist, and every nfet body off the
# substrate must have its p-well: the merge stops otherwise. Returns {text report}, report a list of
# {net area perimeter C}.
proc pwell_caps {text pwtext src} {
    set lines [split $text \n]
    set bodies [dict create]; set nets [dict create]
    foreach l $lines {
        set w [regexp -inline -all {\S+} $l]
        if {[regexp -nocase {^\.subckt$} [lindex $w 0]]} { foreach n [lrange $w 2 end] { dict set nets $n 1 } }
        if {[regexp {^XM} [lindex $w 0]]} {
            foreach n [lrange $w 1 4] { dict set nets $n 1 }
            if {[string match "*nfet*" [lindex $w 5]] && [lindex $w 4] ne $::SUBSTRATE} { dict set bodies [lindex $w 4] 1 }
        }
    }
    set pw [dict create]; set n 0
    foreach l [split $pwtext \n] {
        incr n
        if {[string trim $l] eq ""} continue
        set w [regexp -inline -all {\S+} $l]
        lassign $w net a p
        if {[llength $w] != 3 || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]
            || ![string is double -strict $a] || ![string is double -strict $p] || $a <= 0 || $p <= 0} {
            error "$src line $n: not 'net area_um2 perimeter_um': $l"
        }
        if {[dict exists $pw $net]} { error "$src line $n: $net twice" }
        if {![dict exists $bodies $net]} {
            error "$src line $n: $net is no nfet's body in the netlist ([expr {[dict exists $nets $net] ? "a net, not a body" : "no such net"}])"
        }
        dict set pw $net [list $a $p]
    }
    foreach b [dict keys $bodies] {
        if {![dict exists $pw $b]} { error "nfet body $b is off the substrate ($::SUBSTRATE), an isolated p-well, and has no line in $src" }
    }
    if {![dict size $pw]} { return [list $text {}] }
    if {![dict exists $nets $::PW_NWELL]} { error "no net $::PW_NWELL (the deep n-wells) in the netlist" }
    set add {}; set report {}
    foreach net [lsort [dict keys $pw]] {
        lassign [dict get $pw $net] a p
        set c [pw_cap $a $p]
        lappend add [format "Cpw_%s %s %s %.6g" $net $net $::PW_NWELL $c]
        lappend report [list $net $a $p $c]
    }
    set e [lsearch -regexp $lines {^\.(ends|ENDS)}]
    if {$e < 0} { error "no .ends in the netlist" }
    set lines [linsert $lines $e {*}$add]
    set note [format "* p-well to deep n-well junctions (Magic extracts none): %d capacitors Cpw_<net> <net> %s, the kit's pw2dn at tt, %.2f V reverse, at the drawn area and perimeter (%s)" \
        [llength $add] $::PW_NWELL $::PW_VR $src]
    set lines [linsert $lines 2 $note]
    list [join $lines \n] $report
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set magic 0; set pwfile ""
    while {[string match -* [lindex $argv 0]]} {
        switch -- [lindex $argv 0] {
            -magic { set magic 1; set argv [lrange $argv 1 end] }
            -pwell { set pwfile [lindex $argv 1]; set argv [lrange $argv 2 end]
                     if {$pwfile eq ""} { puts stderr "merge: -pwell needs a file"; exit 2 } }
            default { puts stderr "merge: unknown option [lindex $argv 0]"; exit 2 }
        }
    }
    if {[llength $argv] != 2} { puts stderr "usage: tclsh merge.tcl ?-magic? ?-pwell PWELL.txt? EXTRACTED MERGED"; exit 2 }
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
        set pwtext ""
        if {$pwfile ne ""} { set f [open $pwfile]; set pwtext [read $f]; close $f
            if {[string trim $pwtext] eq ""} { error "$pwfile is empty" } }
        lassign [pwell_caps $merged $pwtext [expr {$pwfile eq "" ? "(no -pwell file)" : $pwfile}]] merged pwreport
    } e]} { puts stderr "merge: $e"; exit 1 }
    file mkdir [file dirname $dst]
    set f [open $dst w]; puts -nonewline $f $merged; close $f
    puts "merge: $nmos MOS fingers into $ndev devices, written to $dst"
    foreach l [split $merged \n] {
        set w [regexp -inline -all {\S+} $l]
        if {[regexp {^XM} [lindex $w 0]] && [lindex $w 1] eq [lindex $w 3]} {
            puts "merge: drain on source, [lindex $w 0] on [lindex $w 1]: its diffusion counted once, [join [lrange $w 8 end]]"
        }
    }
    foreach r $pwreport {
        lassign $r net a p c
        puts [format "merge: p-well %-6s %9.3f um2 %8.3f um: Cpw_%s %s %s %.3f fF (pw2dn at tt, %.2f V reverse)" \
            $net $a $p $net $net $::PW_NWELL [expr {$c*1e15}] $::PW_VR]
    }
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
