# noisefig.test -- meas/noisefig.tcl: noise factor, resonator conductance and flicker corner from
# ngspice .noise dumps (cases written by tests/cases/make_cases.tcl, pn_ok).
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas noisefig.tcl]

proc near {x want tol} { expr {$x ne "" && abs($x - $want) <= $tol ? "ok" : "got '$x', want $want +- $tol"} }
# A scratch dump: makeFile writes it under tcltest's temporary directory, and cleanupTests removes it.
proc dump {name text} { makeFile [string trimright $text \n] $name }
set ok [file join $here cases pn_ok]

test noisefig-factor {F = 4 in b0_v04 (passive: inductors and a core resistor; components not counted)} -body {
    lassign [noisefig::factor [noisefig::read [file join $ok pn_b0_v04_f0.txt]]] f
    near $f 4.0 1e-6
} -result ok

test noisefig-gp {gp = 2 mS at 300 K, and half of it at 600 K (a factor of 2 in T shows)} -body {
    set d [noisefig::read [file join $ok pn_b0_v04_f0.txt]]
    list [near [noisefig::gp $d 1e5 300.0] 2e-3 1e-9] [near [noisefig::gp $d 1e5 600.0] 1e-3 1e-9]
} -result {ok ok}

test noisefig-corner {fc = 3 MHz from the gain devices' own parts (b1_v04)} -body {
    near [noisefig::corner [noisefig::read [file join $ok pn_b1_v04_1m.txt]] 1e6] 3e6 1.0
} -result ok

test noisefig-passive {the resonator: inductors and core parts but the gain devices} -body {
    lmap p {xdut.xlp.r1 xdut.xln.l1 xdut.xcore.xrvp1.x0.rbody xdut.xcore.xvp2.msky xdut.xcore.xm1.msky
            xdut.xcore.xm2.msky xdut.xbias.xmref.msky xdut.xbuf.xmfp.msky rvt} { noisefig::passive $p }
} -result {1 1 1 1 0 0 0 0 0}

test noisefig-sum {device totals that miss the total by more than 1 % fail} -body {
    set f [dump sum.txt "frequency onoise_r.xdut.xlp.r1 onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8 onoise_spectrum\n1e9 1e-9 1e-9 1e-9\n"]
    list [catch {noisefig::factor [noisefig::read $f]} msg] [string match "*add to*" $msg]
} -result {1 1}

test noisefig-unknown {a generator column of an unknown kind fails} -body {
    set f [dump unk.txt "frequency onoise_q.xdut.q1 onoise_spectrum\n1e9 1e-9 1e-9\n"]
    list [catch {noisefig::factor [noisefig::read $f]} msg] [string match "*unknown generator*" $msg]
} -result {1 1}

test noisefig-garbled {a non-numeric density fails, naming the file} -body {
    set f [dump garb.txt "frequency onoise_r.xdut.xlp.r1 onoise_spectrum\n1e9 abc 1e-9\n"]
    list [catch {noisefig::read $f} msg] [string match "*garb.txt*not a number*" $msg]
} -result {1 1}

test noisefig-missing {a missing dump fails} -body {
    list [catch {noisefig::read [file join $ok nosuch.txt]} msg] [string match "*missing*" $msg]
} -result {1 1}

test noisefig-nopassive {no resonator generator: F is undecided and fails} -body {
    set f [dump nop.txt "frequency onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8 onoise_spectrum\n1e9 1e-9 1e-9\n"]
    list [catch {noisefig::factor [noisefig::read $f]} msg] [string match "*no resonator noise*" $msg]
} -result {1 1}

cleanupTests
