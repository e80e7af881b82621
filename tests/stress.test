# stress.test -- meas/stress.tcl: the out bench's stress print over the two runs at vtune vdd - 0.2 V.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here cases make_cases.tcl]

proc fig {r name} { expr {[dict exists $r fig $name] ? [dict get $r fig $name] : ""} }

# stress_ok: the first five quantities' largest in b0_vhi, the other five in b1_vhi (the other run
# 0.1 V lower); sink_vds smallest in b0_vhi, sink_margin and vx in b1_vhi
test stress-e2e-ok {the worst of each quantity over the two runs, wherever it sits} -body {
    set r [cases::post stress.tcl stress_ok]
    list [dict get $r rc] [fig $r vtune_v] [fig $r m1_vgs_max_v] [fig $r sw_vgd_max_v] [fig $r var_vgx_max_v] \
        [fig $r m1_vdb_max_v] [fig $r sink_vds_min_v] [fig $r sink_margin_min_v] [fig $r vx_min_v]
} -result {0 1.7705 1 1.2 2.1 2.4 0.31 0.17 -0.26}

test stress-novtune {a missing vtune level fails with its key named and prints nothing} -body {
    set r [cases::post stress.tcl stress_novtune]
    list [dict get $r rc] [dict get $r out] \
        [string match "*stress_novtune/stress.par: required key 'vtune_b1_vhi' missing*" [dict get $r err]]
} -result {1 {} 1}

test stress-nofile {no stress.par: fails} -body {
    set r [cases::post stress.tcl out_missing]
    list [dict get $r rc] [dict get $r out] [string match "*out_missing/stress.par*" [dict get $r err]]
} -result {1 {} 1}

cleanupTests
