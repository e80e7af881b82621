# stress.tcl -- post script of the stress bench (benches/stress.spice): the out bench's stress print
# with vtune at 1.55 V, the datasheet's absolute maximum of vtune, both bands.
#
# Reads $SIGNOFF_DIR/stress.par (per run b0_vhi, b1_vhi: the keys of meas/out.tcl's stress print, and
# vtune_vhi, the level vtune reached at the pin) and prints, as meas/out.tcl does, each NAME_max_v
# (the largest over the two runs) and NAME_min_v (the smallest), and vtune_v (the lower of the two
# runs' vtune). Exit 1 on a missing or garbled file or key, after the figures read so far.

source [file join [file dirname [file normalize [info script]]] out.tcl]

namespace eval stress {
    variable cases {b0_vhi b1_vhi}
}

proc stress::run {} {
    variable cases
    set sfile [file join [wave::dir] stress.par]
    if {[catch {
        set sp [wave::read_par $sfile [lmap c $cases {string cat vtune_ $c}]]
        puts "vtune_v = [wave::fmt [tcl::mathfunc::min {*}[lmap c $cases {dict get $sp vtune_$c}]]]"
        out::stress $sfile $cases
    } msg]} {
        puts stderr "stress: $msg"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [stress::run]
}
