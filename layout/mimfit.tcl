# mimfit.tcl -- derives the MIM plate correction of layout/merge.tcl (make mim-fit; not in CI).
#   tclsh layout/mimfit.tcl WORKDIR
# Draws one sky130_fd_pr__cap_mim_m3_1 unit alone from the kit's generator at each size below and
# extracts it in Magic twice: with the kit's tech, and with a copy of it (WORKDIR/shield.tech) whose
# extract plane order puts cap1 (capm) between metal 3 and metal 4, so that capm shields metal 4 from
# metal 3 as it does on silicon. The difference between Magic's top-to-bottom-plate capacitance
# in the two is what Magic counts through the top plate; it is fitted as
#     dC = A w l - B (w + l) - C      (aF, w l in um)
# by least squares, printed with each size's figures and residual, and compared with the constants
# in layout/merge.tcl (exit 1 when they differ from the fit by more than 0.1 aF at any size).

set here [file dirname [file normalize [info script]]]
source [file join $here merge.tcl]

set sizes {{15.6 15.6} {10 10} {12.9 12.9} {5.05 5.05} {15.6 10} {10 15.6} {30 8}}

proc fail {msg} { puts stderr "mimfit: $msg"; exit 1 }

if {[llength $argv] != 1} { puts stderr "usage: tclsh layout/mimfit.tcl WORKDIR"; exit 2 }
if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set work [file normalize [lindex $argv 0]]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set tech [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
file mkdir $work

# the shielding copy: cap1 moved from after the metals to between metal3 and metal4
set f [open $tech]; set t [read $f]; close $f
set re {( planeorder metal3\s+6\n) planeorder metal4\s+7\n planeorder metal5\s+8\n planeorder metali\s+9\n planeorder block\s+10\n planeorder comment\s+11\n planeorder cap1\s+12\n}
set new "\\1 planeorder cap1 7\n planeorder metal4 8\n planeorder metal5 9\n planeorder metali 10\n planeorder block 11\n planeorder comment 12\n"
if {[regsub -all $re $t $new t] != 1} { fail "$tech: the extract plane order is not the one this script knows" }
set f [open [file join $work shield.tech] w]; puts -nonewline $f $t; close $f

# Magic's capacitance (aF) between the two plates of one unit w x l, with tech "" (the kit's) or a file
proc unit_cap {work kind techfile w l} {
    set dir [file join $work ${kind}_${w}x$l]
    file delete -force $dir; file mkdir $dir
    set f [open [file join $dir unit.tcl] w]
    puts $f [string map [list @TECH@ $techfile @W@ $w @L@ $l] {
if {[catch {
    if {"@TECH@" ne ""} { tech load @TECH@ }
    units microns
    snap internal
    load unit
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc w @W@ l @L@
    select top cell
    extract style ngspice
    extract all
    ext2spice cthresh 0
    ext2spice
} e]} { puts stderr "unit.tcl: $e"; quit -noprompt; exit 3 }
quit -noprompt
}]
    close $f
    set wd [pwd]; cd $dir
    set rc [catch {exec magic -dnull -noconsole -rcfile $::magicrc unit.tcl < /dev/null > magic.log 2>@1} e]
    cd $wd
    if {$rc} { fail "$dir: magic failed: $e" }
    if {![file exists [file join $dir unit.spice]]} { fail "$dir: no unit.spice (see magic.log)" }
    set f [open [file join $dir unit.spice]]; set s [read $f]; close $f
    set mim [regexp -inline -line {^X\S* (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 .*$} $s]
    if {$mim eq ""} { fail "$dir/unit.spice: no MIM" }
    set pair [lsort [lrange $mim 1 2]]
    set c 0.0; set n 0
    foreach {- a b v u} [regexp -inline -all -line {^C\S* (\S+) (\S+) ([0-9.eE+-]+)([fa]?)$} $s] {
        if {[lsort [list $a $b]] ne $pair} continue
        set c [expr {$c + $v * ($u eq "f" ? 1000.0 : ($u eq "a" ? 1.0 : 1e18))}]
        incr n
    }
    if {$n == 0} { fail "$dir/unit.spice: no capacitance between the plates" }
    return $c
}

# least squares for dC = A wl - B (w + l) - C: columns wl, -(w + l), -1
set rows {}
foreach s $sizes {
    lassign $s w l
    set k [unit_cap $work kit "" $w $l]
    set h [unit_cap $work shield [file join $work shield.tech] $w $l]
    lappend rows [list $w $l $k $h [expr {$k - $h}]]
}
set ata [lrepeat 3 [lrepeat 3 0.0]]; set aty [lrepeat 3 0.0]
foreach r $rows {
    lassign $r w l k h d
    set x [list [expr {$w*$l}] [expr {-($w+$l)}] -1.0]
    for {set i 0} {$i < 3} {incr i} {
        lset aty $i [expr {[lindex $aty $i] + [lindex $x $i]*$d}]
        for {set j 0} {$j < 3} {incr j} { lset ata $i $j [expr {[lindex $ata $i $j] + [lindex $x $i]*[lindex $x $j]}] }
    }
}
# Gaussian elimination, partial pivoting
set m {}
for {set i 0} {$i < 3} {incr i} { lappend m [concat [lindex $ata $i] [lindex $aty $i]] }
for {set c 0} {$c < 3} {incr c} {
    set p $c
    for {set i [expr {$c+1}]} {$i < 3} {incr i} { if {abs([lindex $m $i $c]) > abs([lindex $m $p $c])} { set p $i } }
    set tmp [lindex $m $c]; lset m $c [lindex $m $p]; lset m $p $tmp
    if {abs([lindex $m $c $c]) < 1e-12} { fail "the fit is singular" }
    for {set i 0} {$i < 3} {incr i} {
        if {$i == $c} continue
        set q [expr {[lindex $m $i $c] / [lindex $m $c $c]}]
        for {set j $c} {$j < 4} {incr j} { lset m $i $j [expr {[lindex $m $i $j] - $q*[lindex $m $c $j]}] }
    }
}
lassign [lmap i {0 1 2} {expr {[lindex $m $i 3] / [lindex $m $i $i]}}] A B C

puts [format "mimfit: dC = %.4f aF/um2 w l - %.4f aF/um (w + l) - %.4f aF (layout/merge.tcl: %s, %s, %s)" \
    $A $B $C $MIM_A $MIM_B $MIM_C]
puts [format "%8s %8s %12s %12s %12s %10s %12s" w l "kit (aF)" "shield (aF)" "dC (aF)" "fit res" "merge.tcl res"]
set worst 0.0
foreach r $rows {
    lassign $r w l k h d
    set fit [expr {$A*$w*$l - $B*($w+$l) - $C}]
    set mt [expr {[mim_dc $w $l] * 1e18}]
    set worst [expr {max($worst, abs($mt - $d))}]
    puts [format "%8s %8s %12.2f %12.2f %12.2f %10.3f %12.3f" $w $l $k $h $d [expr {$d - $fit}] [expr {$d - $mt}]]
}
if {$worst > 0.1} { fail [format "layout/merge.tcl's constants miss Magic's dC by %.3f aF" $worst] }
puts [format "mimfit: layout/merge.tcl's dC within %.3f aF of Magic's at every size" $worst]
