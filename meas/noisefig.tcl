# noisefig.tcl -- noise factor, tank conductance and flicker corner from ngspice .noise dumps
# (namespace noisefig).
#
# Input: a file written by `wrdata FILE all` in a .noise plot made with pts_per_summary = 1 at one
# frequency (set wr_singlescale, wr_vecnames): a header of names (frequency first), one row of
# densities in V/rtHz: onoise_spectrum (the total) and one column per noise generator,
#   onoise.m.PATH.MODEL            a MOSFET's total, with components .id .1overf .rd .rs .rg ...
#   onoise_r.PATH                  a resistor's total, with components _thermal and _1overf
#   onoise_RNAME                   the same for a resistor at the top level (the bench's own)
#
#   noisefig::read FILE            -> dict {name density}; fails on a missing, short or garbled file
#   noisefig::totals D             -> dict {device-path S} of each device's total, S in V^2/Hz
#   noisefig::passive PATH         -> 1 when the device belongs to the resonator: the inductors
#                                     (xdut.xlp, xdut.xln) and every part of the core but the gain
#                                     devices xm1, xm2 (varactors, their bias resistors, the bank)
#   noisefig::factor D             -> {F S_total S_passive}: F = S_total / S_passive at the output
#   noisefig::gp D ZMAG2 T         -> passive conductance across the output, S_passive / (4 k T |Z|^2)
#   noisefig::part D PATTERN       -> S in V^2/Hz of the devices whose path matches PATTERN (string
#                                     match); fails when none matches or the totals do not add up
#   noisefig::corner D F           -> flicker corner of the gain devices: F x sum(1/f part) /
#                                     sum(channel thermal part) of xm1, xm2 (both reach the output
#                                     by the same path, so the ratio needs no transfer function)
# The sum of the device totals must equal onoise_spectrum^2 within 1 %: a mismatch means a
# generator was missed or counted twice, and fails.

namespace eval noisefig {
    variable k 1.380649e-23
    variable mosparts {id 1overf igb igd igs rbdb rbpb rbpd rbps rbsb rd rg rs}
}

proc noisefig::read {file} {
    if {![file readable $file]} { error "noisefig: $file: missing or unreadable" }
    set fh [open $file r]
    set lines [split [string trim [::read $fh]] \n]
    close $fh
    if {[llength $lines] != 2} { error "noisefig: $file: expected a header and one row, got [llength $lines] lines" }
    set names [lindex $lines 0]
    set vals [lindex $lines 1]
    if {[llength $names] != [llength $vals] || [llength $names] < 3} {
        error "noisefig: $file: [llength $names] names against [llength $vals] values"
    }
    set d {}
    foreach n $names v $vals {
        if {![string is double -strict $v]} { error "noisefig: $file: '$v' under $n is not a number" }
        dict set d $n $v
    }
    if {![dict exists $d onoise_spectrum]} { error "noisefig: $file: no onoise_spectrum column" }
    return $d
}

# a device's total: onoise.m.PATH.MODEL (no component suffix) or onoise_r.PATH (no _thermal/_1overf)
proc noisefig::totals {d} {
    variable mosparts
    set t {}
    dict for {n v} $d {
        if {[string match onoise.m.* $n]} {
            set rest [string range $n 9 end]
            if {[lsearch -exact $mosparts [lindex [split $rest .] end]] >= 0} continue
            dict set t $rest [expr {$v * $v}]
        } elseif {[string match onoise_* $n] && $n ne "onoise_spectrum"} {
            # a resistor: onoise_r.PATH inside a subcircuit, onoise_NAME at the top level
            if {[regexp {_(thermal|1overf)$} $n]} continue
            set rest [string range $n 7 end]
            if {[string match r.* $rest]} { set rest [string range $rest 2 end] }
            if {![string match {[rR]*} $rest] && ![string match x* $rest]} {
                error "noisefig: unknown generator column $n"
            }
            dict set t $rest [expr {$v * $v}]
        } elseif {[string match onoise* $n] && $n ne "onoise_spectrum"} {
            error "noisefig: unknown generator column $n"
        }
    }
    return $t
}

proc noisefig::passive {path} {
    if {[string match xdut.xlp.* $path] || [string match xdut.xln.* $path]} { return 1 }
    if {[string match xdut.xcore.* $path]} {
        return [expr {![string match xdut.xcore.xm1.* $path] && ![string match xdut.xcore.xm2.* $path]}]
    }
    return 0
}

proc noisefig::factor {d} {
    set tot [expr {pow([dict get $d onoise_spectrum], 2)}]
    set sum 0.0
    set pas 0.0
    dict for {p s} [totals $d] {
        set sum [expr {$sum + $s}]
        if {[passive $p]} { set pas [expr {$pas + $s}] }
    }
    if {$tot <= 0} { error "noisefig: total output noise is zero" }
    if {abs($sum - $tot) > 0.01 * $tot} {
        error "noisefig: device totals add to $sum, onoise_spectrum^2 is $tot"
    }
    if {$pas <= 0} { error "noisefig: no resonator noise found (no xdut.xlp, xdut.xln or core generator)" }
    list [expr {$tot / $pas}] $tot $pas
}

proc noisefig::gp {d zmag2 t} {
    variable k
    lassign [factor $d] f tot pas
    if {$zmag2 <= 0 || $t <= 0} { error "noisefig: |Z|^2 = $zmag2 and T = $t must be positive" }
    expr {$pas / (4.0 * $k * $t * $zmag2)}
}

proc noisefig::part {d pattern} {
    set tot [expr {pow([dict get $d onoise_spectrum], 2)}]
    set sum 0.0
    set s 0.0
    set seen 0
    dict for {p v} [totals $d] {
        set sum [expr {$sum + $v}]
        if {[string match $pattern $p]} { set s [expr {$s + $v}]; incr seen }
    }
    if {abs($sum - $tot) > 0.01 * $tot} {
        error "noisefig: device totals add to $sum, onoise_spectrum^2 is $tot"
    }
    if {$seen == 0} { error "noisefig: no generator matches $pattern" }
    return $s
}

proc noisefig::corner {d freq} {
    set fl 0.0
    set th 0.0
    set seen 0
    dict for {n v} $d {
        if {![regexp {^onoise\.m\.xdut\.xcore\.xm[12]\..*\.(1overf|id)$} $n -> part]} continue
        incr seen
        if {$part eq "1overf"} { set fl [expr {$fl + $v * $v}] } else { set th [expr {$th + $v * $v}] }
    }
    if {$seen != 4} { error "noisefig: expected the 1/f and thermal parts of xm1 and xm2, found $seen" }
    if {$th <= 0} { error "noisefig: zero channel thermal noise in xm1, xm2" }
    expr {$freq * $fl / $th}
}
