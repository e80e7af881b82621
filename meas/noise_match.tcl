# noise_match.tcl DIR -- the feedback-ratio sweep's table (make noise-match).
#
# Reads DIR/nm.par (per point k: dc1_pf_k, dc2_pf_k, f0_k, n_k, gnet_k, zmag2_k; npts) and DIR/nm_k.txt
# (the .noise dump at f0). Prints, per point: the extra C1 and C2, the small-signal resonance, the
# ratio n measured from the .ac, the net conductance across the tank (negative: the core's gain
# exceeds the tank's loss), the noise factor F = total / resonator (meas/noisefig.tcl), and the
# start-up factor 1 / (n (1 - n)) that gm R must exceed. Any missing or garbled input fails.
source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] noisefig.tcl]

if {[llength $argv] != 1} { puts stderr "usage: tclsh meas/noise_match.tcl DIR"; exit 2 }
set dir [lindex $argv 0]
if {[catch {
    set p [wave::read_par [file join $dir nm.par] npts]
    set npts [expr {int([dict get $p npts])}]
    if {$npts < 3} { error "only $npts points" }
    puts [format "%-3s %8s %8s %8s %6s %9s %6s %7s" k dC1_pF dC2_pF f0_GHz n Gnet_mS F 1/n(1-n)]
    set best {}
    for {set k 1} {$k <= $npts} {incr k} {
        foreach key {dc1_pf dc2_pf f0 n gnet} { set $key [dict get $p ${key}_$k] }
        set d [noisefig::read [file join $dir nm_$k.txt]]
        lassign [noisefig::factor $d] f tot pas
        set sf [expr {1.0 / ($n * (1.0 - $n))}]
        puts [format "%-3d %8.2f %8.2f %8.4f %6.3f %9.3f %6.2f %7.2f" $k $dc1_pf $dc2_pf [expr {$f0 / 1e9}] $n [expr {$gnet * 1e3}] $f $sf]
        if {$best eq "" || $f < [lindex $best 1]} { set best [list $n $f $k] }
    }
    lassign $best n f k
    puts [format "least F: %.2f at n = %.3f (point %d)" $f $n $k]
} msg]} {
    puts stderr "noise_match: $msg"
    exit 1
}
