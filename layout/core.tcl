# wt_core drawn in Magic from the kit's device generators (sky130A). Run by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc core.tcl
# from build/layout; writes wt_core.mag (with its generated subcells) and wt_core.gds.
# Floorplan, top to bottom: vdd, vt (Rcm) on the axis; the band switch and its bias resistors; the
# bank and fixed MIMs; the C1 array (rows P N C N P, ABBA in y, a ring of dummy units; row C holds
# C2 when the core has one, else dummies) with the varactor sections mirrored left (dp side) and
# right (dn side) under the dp and dn trunks; M1/M2
# in groups of fingers in common centroid in one guard ring; the vg and vtune MIMs; the bias buses.
# dp and dn leave at the top on metal 5, sp and sn at the bottom on metal 4.

# ---- device sizes: each mirrors a line of ip/wt_core.spice ------------------------------------
set L_M   0.75   ;# xm1, xm2: l=0.75
set W_F   5.0    ;# xm1, xm2: w=1000 nf=200, finger width w/nf
set NF_M  200    ;# xm1, xm2: nf=200
set NF_G  20     ;# fingers per group (layout: 10 groups a device, 4 rows)
set U     15.6   ;# MIM unit w = l: xc1p*, xc1n*, xcv*, xcg*, xct*
set N_C1  4      ;# xc1p1..xc1p4 (and xc1n1..xc1n4): C1 units per half
set U_C1  15.6   ;# xc1p1..4, xc1n1..4: w=l=15.6
set W_C2  0      ;# no C2 MIM (xc21 absent): row C holds dummies
set N_CG  10     ;# xcg1..xcg10: vg decoupling units
set N_CT  2      ;# xct1, xct2: vtune units
set N_CV  2      ;# xcvp1a, xcvp1b: coupling units per varactor section
set W_V   10.0   ;# xvp1..xvn3: w=100 nf=10, finger width
set NF_V  10     ;# xvp1..xvn3: nf=10
set L_V   0.5    ;# xvp1..xvn3: l=0.5
set L_RV  4.9    ;# xrvp1..xrvn3: res_high_po_0p35 l=4.9
set W_CB  13.85  ;# xcbp, xcbn: w=l=13.85
set W_CF  5.05   ;# xcfx: w=l=5.05
set W_SW  5.0    ;# xsw: w=60 nf=12, finger width
set NF_SW 12     ;# xsw: nf=12
set L_SW  0.15   ;# xsw: l=0.15
set L_RB  21     ;# xrbp, xrbn: res_high_po_0p35 l=21
set W_RCM 10     ;# xrcm: res_generic_po w=10
set L_RCM 4.15   ;# xrcm: l=4.15

# ---- layout choices -----------------------------------------------------------------------------
set UPX 19.0     ;# MIM unit pitch in x (m3 plates 1.5 um apart)
set UPY 20.0     ;# MIM unit pitch in y (4 um gaps carry the bottom-plate bars)
set RS5 0.029    ;# metal5 sheet resistance, Ohm/sq (the kit's Magic extraction table)
set I_PK 20e-3   ;# tank current the dp/dn straps are sized for, peak (S1)
set R_MAX 0.1    ;# strap resistance allowed per side, Ohm (S1)
set PWG 0.02     ;# n-well hole beyond a varactor's cell box (its p-tap + 0.18 um): psd to nwell 0.13
set DNW_IN 1.1   ;# deep n-well beyond the holes (nwell.6: 1.03)
set DNW_OUT 0.5  ;# n-well beyond the deep n-well (nwell.5a: 0.4)

proc rect {l x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $l
}
# a via of level n (1..4) with its two metals
proc via {n x1 y1 x2 y2 {gx 0.06} {gy 0.06}} {
    set a [expr {min($x1,$x2)}]; set b [expr {min($y1,$y2)}]; set c [expr {max($x1,$x2)}]; set d [expr {max($y1,$y2)}]
    set g5 [expr {$n == 4 ? 0.13 : 0}]
    rect m$n [expr {$a-$gx}] [expr {$b-$gy}] [expr {$c+$gx}] [expr {$d+$gy}]
    rect m[expr {$n+1}] [expr {$a-$gx-$g5}] [expr {$b-$gy-$g5}] [expr {$c+$gx+$g5}] [expr {$d+$gy+$g5}]
    rect via$n $a $b $c $d
}
# vias from metal lo up to metal hi, stepping 2.2 um in x by direction d (+1 or -1), from (x, y)
proc stack {x y lo hi d} {
    for {set n $lo} {$n < $hi} {incr n} {
        set a [expr {$x + $d*($n-$lo)*2.2}]
        via $n $a $y [expr {$a + $d*1.6}] [expr {$y + 1.6}]
        if {$n+1 < $hi} { rect m[expr {$n+1}] $a $y [expr {$a + $d*3.8}] [expr {$y + 1.6}] }
    }
    return [expr {$x + $d*(($hi-$lo-1)*2.2)}]
}
# a generated device with its bounding-box centre (= the cell's origin) at cx cy
proc gen {name dev cx cy args} {
    box values 0 0 0 0
    magic::gencell sky130::$dev $name {*}$args
    select cell $name
    set bb [select bbox]
    move to [expr {$cx - ([lindex $bb 2]-[lindex $bb 0])/2.0}] [expr {$cy - ([lindex $bb 3]-[lindex $bb 1])/2.0}]
    select clear
}
proc genr {name dev cx cy rot args} {
    box values 0 0 0 0
    magic::gencell sky130::$dev $name {*}$args
    select cell $name
    if {$rot} { clockwise $rot }
    set bb [select bbox]
    move to [expr {$cx - ([lindex $bb 2]-[lindex $bb 0])/2.0}] [expr {$cy - ([lindex $bb 3]-[lindex $bb 1])/2.0}]
    select clear
}
# a MIM of side w at centre cx cy (flip: mirrored in x); returns {top plate} {bottom-plate strip}
proc mim {name w cx cy {flip 0}} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    select cell $name
    move to [expr {$cx - $w/2.0 - 0.93}] [expr {$cy - $w/2.0 - 0.2}]
    set s 1
    if {$flip} { sideways; set s -1 }
    select clear
    set h [expr {$w/2.0}]
    set top [list [expr {$cx + $s*(-$h-0.535)}] [expr {$cy-$h+0.2}] [expr {$cx + $s*($h-0.925)}] [expr {$cy+$h-0.2}]]
    set str [list [expr {$cx + $s*($h+0.43)}] [expr {$cy-$h-0.14}] [expr {$cx + $s*($h+0.91)}] [expr {$cy+$h+0.14}]]
    # the top plate is reached by a via4 beside it (Magic stacks no via4 on the MIM contact)
    set xl [expr {$cx + $s*(-$h-0.535)}]
    set tab [list [expr {$xl - $s*1.415}] [expr {$cy-$h+1.2}] [expr {$xl - $s*0.115}] [expr {$cy+$h-1.2}] $s]
    return [list $top $str $tab]
}
proc topvia {tab} {
    lassign $tab x1 y1 x2 y2 s
    rect m4 [expr {$x1 - $s*0.06}] [expr {$y1-0.06}] [expr {$x2 + $s*1.0}] [expr {$y2+0.06}]
    via 4 $x1 $y1 $x2 $y2
}
proc pin {name layer x y} {
    set h [expr {$layer eq "m5" ? 0.9 : 0.15}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    box values $x $y $x $y
    label $name center $layer
    port make
}
# a p-tap bar (ground) from x1 to x2 at y (horizontal) or from y1 to y2 at x (vertical): tap,
# local interconnect, metal 1
proc tapbar {x1 y1 x2 y2 {diff psd} {cont psc}} {
    rect $diff $x1 $y1 $x2 $y2
    set hx [expr {abs($x2-$x1) > abs($y2-$y1)}]
    if {$hx} { set cy [expr {($y1+$y2)/2.0}]; set a [list [expr {$x1+0.2}] [expr {$cy-0.085}] [expr {$x2-0.2}] [expr {$cy+0.085}]]
    } else   { set cx [expr {($x1+$x2)/2.0}]; set a [list [expr {$cx-0.085}] [expr {$y1+0.2}] [expr {$cx+0.085}] [expr {$y2-0.2}]] }
    rect li {*}[lmap v $a d {-0.08 -0.08 0.08 0.08} {expr {$v+$d}}]
    rect $cont {*}$a
    rect m1 {*}[lmap v $a d {-0.1 -0.1 0.1 0.1} {expr {$v+$d}}]
    rect mcon {*}$a
}

# an n-tap bar (vdd, in an n-well), drawn as tapbar draws a p-tap
proc ntapbar {x1 y1 x2 y2} { tapbar $x1 $y1 $x2 $y2 nsd nsc }

units microns
snap internal
load wt_core
cellname rename wt_core wt_core

# ---- derived geometry ---------------------------------------------------------------------------
set NCOL [expr {$N_C1/2}]                     ;# C1 units in a row (rows P N C2 N P, 2 rows each half)
set NCOLW 4                                    ;# the trunks stand where a 4-column array would end: the gain
                                              ;# rows below are that wide, and the trunks run down past them
set XA   [expr {(max($NCOL,$NCOLW)/2.0 + 0.5)*$UPX + $U/2 + 0.93}]   ;# outer m3 edge for the trunks
set XS0  [expr {$XA + 1.8}]                   ;# sp/sn trunk (metal 4), inner edge
set XS1  [expr {$XS0 + 3.0}]
set XT0  [expr {$XS1 + 2.0}]                  ;# dp/dn trunk (metal 5), inner edge
set NSEC 3                                    ;# varactor sections per half (xvp1..3)
set NISO 1                                    ;# of them in an isolated p-well, body on vx (xvp1, xvn1)
set XV1  [expr {$XT0 + 0.8 + $U/2 + 0.93}]    ;# varactor coupling units: inner column
set XV2  [expr {$XV1 + $UPX}]
set PF   [expr {$L_M + 0.29}]                 ;# finger pitch of the gain devices (contact limited)
set WG   [expr {$NF_G*$PF + 0.29}]            ;# a group's width
set GP   [expr {$WG + 2.0}]                   ;# group pitch (a p-tap in each gap)
set NG   [expr {$NF_M/$NF_G}]                 ;# groups a device
set NCM  [expr {$NG/2}]                       ;# groups in a row (4 rows)
set RP   9.5                                  ;# row pitch of the groups

# rows of the C1 array, top (k = 0, dummies) to bottom (k = 6, dummies)
set YA 0.0
proc yk {k} { global YA UPY; expr {$YA - $k*$UPY} }
proc xc {c} { global NCOL UPX; expr {($c - ($NCOL+1)/2.0)*$UPX} }

set yB  [expr {[yk 0] + $UPY}]                ;# bank and fixed MIMs
set yS  [expr {$yB + 17.0}]                   ;# band switch and its resistors
set yR  [expr {$yS + 17.0}]                   ;# Rcm
set yTop [expr {$yR + $L_RCM/2 + 3.6}]        ;# top edge: dp, dn, vdd, vt leave here
set yMos [expr {[yk 6] - $UPY/2 - 8.0}]       ;# first row of gain-device groups (diffusion middle)
set ringB [expr {$yMos - 3*$RP - $W_F/2 - 1.13 - 0.6}]   ;# bottom of the guard ring
set yg1  [expr {$ringB - 14.0}]               ;# vg decoupling rows
set yg2  [expr {$yg1 - $UPY}]
set ybv  [expr {$yg2 - 17.0}]                 ;# bias buses: vtune, then vb1..vb3 below
set yBot [expr {$ybv - 3*2.5 - 2.0}]

# ---- C1 / C2 array ------------------------------------------------------------------------------
set rowType {D P N C N P D}
set dn 0
for {set k 0} {$k <= 6} {incr k} {
    set t [lindex $rowType $k]; set y [yk $k]
    for {set c 0} {$c <= $NCOL+1} {incr c} {
        set x [xc $c]
        set dum [expr {$t eq "D" || $t eq "C" || $c == 0 || $c == $NCOL+1}]
        if {$t eq "C" && $W_C2 > 0 && abs($x) < $W_C2/2 + $U/2 + 3.5} { continue }
        if {$dum} {
            lassign [mim dum[incr dn] $U $x $y] top str
            # a dummy's plates shorted (dropped by LVS) and tied to vss: from its bottom plate under
            # the strip, vias down to a p-tap (a floating dummy is a node with no DC path)
            rect m4 [expr {[lindex $top 2]-0.2}] [expr {$y-1}] [expr {[lindex $str 0]+0.2}] [expr {$y+1}]
            set xq [expr {([lindex $str 0] + [lindex $str 2])/2.0}]
            tapbar [expr {$xq-0.3}] [expr {$y-5.5}] [expr {$xq+0.3}] [expr {$y-1.5}]
            via 1 [expr {$xq-0.15}] [expr {$y-5.0}] [expr {$xq+0.15}] [expr {$y-2.0}] 0.06 0.09
            via 2 [expr {$xq-0.15}] [expr {$y-5.0}] [expr {$xq+0.15}] [expr {$y-2.0}] 0.07 0.09
            continue
        }
        set h [expr {$t eq "P" ? "p" : "n"}]
        set i [incr cnt($h)]
        lassign [mim xc1$h$i $U_C1 $x $y] top str tab
        # top plate to the row's metal 5 (dp or dn)
        topvia $tab
        # bottom plate: strip down (k = 5, 4) or up (k = 1, 2) to the row's bar in the gap
        set up [expr {$k <= 2}]
        set yb [expr {$up ? $y + $UPY/2 + 0.8 : $y - $UPY/2 - 0.8}]
        rect m4 [lindex $str 0] [expr {$up ? [lindex $str 1] : [lindex $str 3]}] [lindex $str 2] $yb
        lappend strips($k) [lindex $str 0] [lindex $str 2]
    }
    if {$t eq "P" || $t eq "N"} {
        set up [expr {$k <= 2}]
        set yb [expr {$up ? $y + $UPY/2 : $y - $UPY/2}]
        set xs [lsort -real $strips($k)]
        if {$t eq "P"} {
            rect m4 [expr {-$XS1}] [expr {$yb-0.8}] [lindex $xs end] [expr {$yb+0.8}]
            rect m5 [expr {-$XT0-1}] [expr {$y-$U/2+1}] [expr {[xc $NCOL] + $U/2 - 1.5}] [expr {$y+$U/2-1}]
        } else {
            rect m4 [lindex $xs 0] [expr {$yb-0.8}] $XS1 [expr {$yb+0.8}]
            rect m5 [expr {[xc 1] - $U/2 - 0.5}] [expr {$y-$U/2+1}] [expr {$XT0+1}] [expr {$y+$U/2-1}]
        }
    }
}
# C2, if any, in the middle of row k = 3: top plate (sp) up to a bar to the left, strip (sn) down
# and right
if {$W_C2 > 0} {
    set y3 [yk 3]
    lassign [mim xc21 $W_C2 0 $y3] top str
    rect m4 -2 [lindex $top 3] 2 [expr {$y3 + $UPY/2 + 0.8}]
    rect m4 [expr {-$XS1}] [expr {$y3 + $UPY/2 - 0.8}] 2 [expr {$y3 + $UPY/2 + 0.8}]
    rect m4 [lindex $str 0] [lindex $str 1] [lindex $str 2] [expr {$y3 - $UPY/2 - 0.8}]
    rect m4 [lindex $str 0] [expr {$y3 - $UPY/2 - 0.8}] $XS1 [expr {$y3 - $UPY/2 + 0.8}]
}

# ---- trunks -------------------------------------------------------------------------------------
# dp and dn: metal 5 from the top edge down to the last row of gain devices; width from S1
set yT1 [expr {$yMos - 3*$RP - 3.5}]
set yFar [expr {[yk 5] - $U/2}]               ;# farthest tank tap: the last C1 row
set lenT [expr {$yTop - $yFar}]
set WT [expr {max(2*$UPX + 2.0, ceil($RS5*$lenT/($R_MAX*0.95)))}]
set XT1 [expr {$XT0 + $WT}]
foreach s {-1 1} {
    rect m5 [expr {$s*$XT0}] $yT1 [expr {$s*$XT1}] $yTop
    rect m4 [expr {$s*$XS0}] [expr {[yk 1] + $UPY/2 + 0.8}] [expr {$s*$XS1}] $yBot
}
set rStrap [expr {$RS5*$lenT/$WT}]
puts [format "STRAP dp/dn: metal 5, %.1f um wide, %.1f um from the top edge to the farthest tank tap: %.2f squares, %.3f Ohm per side (limit %.2f), %.1f mV at %.0f mA peak" \
    $WT $lenT [expr {$lenT/$WT}] $rStrap $R_MAX [expr {$rStrap*$I_PK*1e3}] [expr {$I_PK*1e3}]]

# ---- varactor sections, mirrored: left dp (flipped units), right dn -------------------------------
set XCH [expr {$XT1 + 28.0}]                  ;# bias channel lines (metal 3): vtune, vb1, vb2, vb3
foreach s {-1 1} h {p n} {
    for {set j 1} {$j <= $NSEC} {incr j} {
        set y [yk $j]
        set xs {}
        foreach x [list $XV1 $XV2] u {a b} {
            lassign [mim xcv$h$j$u $U [expr {$s*$x}] $y [expr {$s < 0}]] top str tab
            topvia $tab
            rect m4 [lindex $str 0] [lindex $str 1] [lindex $str 2] [expr {$y - $UPY/2 - 0.8}]
        }
        # vx: the strips to a bar in the gap below, out to the varactor and its resistor
        set yv [expr {$y - $UPY/2}]
        set xo [expr {$s*($XT1 + 1.0)}]
        rect m4 [expr {$s*($XV1 + $U/2 - 0.5)}] [expr {$yv-0.8}] [expr {$xo + $s*3.8}] [expr {$yv+0.8}]
        stack $xo [expr {$yv-0.8}] 2 4 $s
        set cxv [expr {$s*($XT1 + 11.0)}]
        set iso [expr {$j <= $NISO}]
        if {$iso} {
            # guard ring with metal 1 on its sides (viagl, viagr): the p-tap of the section's own p-well
            gen xv$h$j sky130_fd_pr__nfet_01v8 $cxv $yv w $W_V l $L_V nf $NF_V topc 1 botc 0 guard 1 viagl 100 viagr 100
        } else {
            # body on the substrate (vss) through its guard ring
            gen xv$h$j sky130_fd_pr__nfet_01v8 $cxv $yv w $W_V l $L_V nf $NF_V topc 1 botc 0 guard 1
        }
        select cell xv$h$j; lassign [select bbox] bx1 by1 bx2 by2; select clear
        set hole($h$j) [list [expr {$bx1-$PWG}] [expr {$by1-$PWG}] [expr {$bx2+$PWG}] [expr {$by2+$PWG}]]
        set p [expr {$L_V + 0.29}]
        set yd0 [expr {$yv - $W_V/2 - 0.155}]
        for {set i 0} {$i <= $NF_V} {incr i} {
            set xi [expr {$cxv + ($i - $NF_V/2.0)*$p}]
            via 1 [expr {$xi-0.13}] [expr {$yd0+3.0}] [expr {$xi+0.13}] [expr {$yd0+7.0}] 0
        }
        set xL [expr {$cxv - $NF_V/2.0*$p - 0.2}]; set xR [expr {$cxv + $NF_V/2.0*$p + 0.2}]
        rect m2 $xL [expr {$yd0+3.0}] $xR [expr {$yd0+7.0}]
        # m2 from the nfet bar to the stack from the vx bar
        rect m2 [expr {$s < 0 ? $xR : $xL}] [expr {$yv-0.8}] $xo [expr {$yv+0.8}]
        # gate pads to one metal-1 bar, out to vtune on metal 2
        set yg [expr {$yd0 + $W_V + 0.16}]
        rect m1 [expr {$xL+0.1}] $yg [expr {$xR-0.1}] [expr {$yg+0.34}]
        set xg [expr {$s < 0 ? $xL+0.3 : $xR-0.3}]
        rect m1 [expr {$xg-0.2}] $yg [expr {$xg+0.2}] [expr {$yg+0.6}]
        via 1 [expr {$xg-0.15}] [expr {$yg+0.2}] [expr {$xg+0.15}] [expr {$yg+0.5}]
        rect m2 [expr {$xg-0.2}] [expr {$yg+0.1}] [expr {$s*($XCH+0.5)}] [expr {$yg+0.6}]
        via 2 [expr {$s*($XCH)}] [expr {$yg+0.1}] [expr {$s*($XCH+1.0)}] [expr {$yg+0.6}]
        # the bias resistor, vertical, its top end on the vx bar, its bottom end to vb_j
        set cxr [expr {$s*($XT1 + 20.0)}]
        set cyr [expr {$yv - $L_RV/2.0 - 1.0}]
        gen xrv$h$j sky130_fd_pr__res_high_po_0p35 $cxr $cyr l $L_RV guard 1
        set yt [expr {$cyr + $L_RV/2.0 + 1.0}]
        via 1 [expr {$cxr-0.15}] [expr {$yt-0.6}] [expr {$cxr+0.15}] [expr {$yt+0.6}]
        rect m2 [expr {$cxr+$s*0.3}] [expr {$yv-0.8}] [expr {$s < 0 ? $xL : $xR}] [expr {$yv+0.8}]
        # the p-tap ring (the body) to vx: via 1 where the two m2 bars cross its sides
        if {$iso} {
            foreach xt [list [expr {$bx1+0.265}] [expr {$bx2-0.265}]] {
                via 1 [expr {$xt-0.13}] [expr {$yv-0.5}] [expr {$xt+0.13}] [expr {$yv+0.5}]
            }
        }
        set ybt [expr {$cyr - $L_RV/2.0 - 1.0}]
        via 1 [expr {$cxr-0.15}] [expr {$ybt-0.6}] [expr {$cxr+0.15}] [expr {$ybt+0.6}]
        set xl [expr {$s*($XCH + 2.5*$j)}]
        rect m2 [expr {$cxr-0.3*$s}] [expr {$ybt-0.3}] [expr {$xl+0.5*$s}] [expr {$ybt+0.3}]
        via 2 [expr {$xl-0.5}] [expr {$ybt-0.3}] [expr {$xl+0.5}] [expr {$ybt+0.3}]
    }
}
# isolated p-wells: each half's first NISO sections over one deep n-well on vdd; an n-well frame on
# its edge and a strip between sections (n-tap and metal 1 along each) leave each such section's
# nfet and p-tap ring alone in a hole of the n-well, its own p-well, whose area and perimeter go to
# pwell.txt (layout/merge.tcl adds the p-well to deep n-well junction from them: Magic extracts none)
set pwf [open pwell.txt w]
foreach s {-1 1} h {p n} {
    lassign $hole(${h}1) x1 - x2 yt
    set yb [lindex $hole(${h}$NISO) 1]
    set d [list [expr {$x1-$DNW_IN}] [expr {$yb-$DNW_IN}] [expr {$x2+$DNW_IN}] [expr {$yt+$DNW_IN}]]
    rect dnwell {*}$d
    lassign $d dx1 dy1 dx2 dy2
    rect nwell [expr {$dx1-$DNW_OUT}] [expr {$dy1-$DNW_OUT}] [expr {$dx2+$DNW_OUT}] [expr {$dy2+$DNW_OUT}]
    for {set j 1} {$j <= $NISO} {incr j} {
        lassign $hole($h$j) a b c e
        box values $a $b $c $e
        erase nwell
        puts $pwf [format "vx%s%d %.4f %.4f" $h $j [expr {($c-$a)*($e-$b)}] [expr {2*($c-$a+$e-$b)}]]
        # n-tap along the strip below this section (the frame's bottom side after the last)
        set yn [expr {$j < $NISO ? ($b + [lindex $hole($h[expr {$j+1}]) 3])/2.0 : $dy1+0.4}]
        ntapbar [expr {$dx1+0.1}] [expr {$yn-0.3}] [expr {$dx2-0.1}] [expr {$yn+0.3}]
    }
    ntapbar [expr {$dx1+0.1}] [expr {$dy2-0.7}] [expr {$dx2-0.1}] [expr {$dy2-0.1}]
    ntapbar [expr {$dx1+0.1}] [expr {$dy1+0.1}] [expr {$dx1+0.7}] [expr {$dy2-0.1}]
    ntapbar [expr {$dx2-0.7}] [expr {$dy1+0.1}] [expr {$dx2-0.1}] [expr {$dy2-0.1}]
    # vdd comes down on metal 2 to the frame's top side
    set xw($s) [expr {($dx1+$dx2)/2.0}]
    set yw($s) [expr {$dy2-0.7}]
    via 1 [expr {$xw($s)-0.4}] [expr {$dy2-0.6}] [expr {$xw($s)+0.4}] [expr {$dy2-0.2}] 0.06 0.1
}
close $pwf
# the bias channel lines, down to their buses at the bottom (metal 3)
foreach s {-1 1} {
    set ytop [expr {[yk 1] - $UPY/2 + $W_V/2 + 1.0}]
    rect m3 [expr {$s*$XCH}] $ytop [expr {$s*($XCH+1.0)}] [expr {$ybv-0.5}]
    for {set j 1} {$j <= $NSEC} {incr j} {
        set xl [expr {$s*($XCH + 2.5*$j)}]
        rect m3 [expr {$xl-0.5}] [expr {[yk 1] - $UPY/2 - $L_RV - 1.5}] [expr {$xl+0.5}] [expr {$ybv - 2.5*$j - 0.5}]
    }
}
rect m3 [expr {-$XCH-1.0}] [expr {$ybv-0.5}] [expr {$XCH+1.0}] [expr {$ybv+0.5}]
for {set j 1} {$j <= $NSEC} {incr j} {
    set y [expr {$ybv - 2.5*$j}]
    rect m3 [expr {-$XCH-2.5*$j-0.5}] [expr {$y-0.5}] [expr {$XCH+2.5*$j+0.5}] [expr {$y+0.5}]
}

# ---- band bank and fixed MIM (on the axis) -------------------------------------------------------
set XB 22.0
lassign [mim xcfx $W_CF 0 $yB] tF sF bF
lassign [mim xcbp $W_CB [expr {-$XB}] $yB] tP sP bP
lassign [mim xcbn $W_CB $XB $yB] tN sN
set hb [expr {$W_CB/2}]
# dp: one metal-5 block over xcbp's and xcfx's top plates, to the left trunk
rect m5 [expr {-$XT0-1}] [expr {$yB-$hb+0.5}] [expr {[lindex $sF 0] - 1.8}] [expr {$yB+$hb-0.5}]
topvia $bP
topvia $bF
# dn: xcbn's and xcfx's strips (widened) up to metal 5, joined below the bank to the right trunk
rect m4 [lindex $sF 0] [expr {$yB-3.9}] [expr {[lindex $sF 0]+2.4}] [expr {$yB+3.9}]
via 4 [expr {[lindex $sF 0]+0.6}] [expr {$yB-3.0}] [expr {[lindex $sF 0]+2.2}] [expr {$yB+3.0}]
rect m4 [lindex $sN 0] [expr {$yB-$hb}] [expr {[lindex $sN 0]+2.4}] [expr {$yB+$hb}]
via 4 [expr {[lindex $sN 0]+0.6}] [expr {$yB-$hb+0.5}] [expr {[lindex $sN 0]+2.2}] [expr {$yB+$hb-0.5}]
rect m5 [expr {[lindex $sF 0]-0.1}] [expr {$yB-$hb-4.0}] [expr {[lindex $sF 0]+2.6}] [expr {$yB+3.5}]
rect m5 [expr {[lindex $sN 0]-0.1}] [expr {$yB-$hb-4.0}] [expr {$XT0+1}] [expr {$yB+$hb-0.5}]
rect m5 [expr {[lindex $sF 0]-0.1}] [expr {$yB-$hb-4.0}] [expr {$XT0+1}] [expr {$yB-$hb-1.6}]

# ---- band switch xsw and its bias resistors ------------------------------------------------------
gen xsw sky130_fd_pr__nfet_01v8 0 $yS w $W_SW l $L_SW nf $NF_SW topc 1 botc 1 guard 1
set ps 0.48
set x0 [expr {-$NF_SW/2.0*$ps}]
for {set i 0} {$i <= $NF_SW} {incr i} {
    set xi [expr {$x0 + $i*$ps}]
    if {$i % 2 == 0} { via 1 [expr {$xi-0.13}] [expr {$yS-2.2}] [expr {$xi+0.13}] [expr {$yS-0.3}] 0
    } else           { via 1 [expr {$xi-0.13}] [expr {$yS+0.3}] [expr {$xi+0.13}] [expr {$yS+2.2}] 0 }
}
# xbp on the lower half, out to the left; xbn on the upper half, out to the right
rect m2 -9.6 [expr {$yS-2.3}] [expr {-$x0+0.2}] [expr {$yS-0.2}]
rect m2 [expr {$x0-0.2}] [expr {$yS+0.2}] 9.6 [expr {$yS+2.3}]
stack -8.0 [expr {$yS-2.2}] 2 4 -1
stack 8.0 [expr {$yS+0.6}] 2 4 1
rect m4 [lindex $sP 0] [expr {$yS-2.2}] -10.2 [expr {$yS-0.6}]
rect m4 [lindex $sP 0] [lindex $sP 3] [lindex $sP 2] [expr {$yS-0.6}]
rect m4 10.2 [expr {$yS+0.6}] [expr {[lindex $tN 0]+2.0}] [expr {$yS+2.2}]
rect m4 [expr {[lindex $tN 0]+0.3}] [expr {[lindex $tN 3]-0.5}] [expr {[lindex $tN 0]+2.0}] [expr {$yS+2.2}]
# gate pads alternate top and bottom: two metal-1 bars joined on the right (bandb)
rect m1 [expr {$x0-0.1}] [expr {$yS+$W_SW/2+0.16}] 4.9 [expr {$yS+$W_SW/2+0.45}]
rect m1 [expr {$x0-0.1}] [expr {$yS-$W_SW/2-0.45}] 4.9 [expr {$yS-$W_SW/2-0.16}]
rect m1 4.4 [expr {$yS-$W_SW/2-0.45}] 4.9 [expr {$yS+$W_SW/2+0.45}]
# the bias resistors, horizontal, above: inner ends to xbp / xbn, outer ends to vbank
set yRb [expr {$yS + 6.5}]
set cxb [expr {$L_RB/2.0 + 5.5}]
foreach s {-1 1} n {p n} {
    genr xrb$n sky130_fd_pr__res_high_po_0p35 [expr {$s*$cxb}] $yRb 90 l $L_RB guard 1
    set xi [expr {$s*($cxb - $L_RB/2.0 - 1.0)}]
    set xo [expr {$s*($cxb + $L_RB/2.0 + 1.0)}]
    via 1 [expr {$xi-0.6}] [expr {$yRb-0.15}] [expr {$xi+0.6}] [expr {$yRb+0.15}]
    rect m2 [expr {$xi-0.3}] $yRb [expr {$xi+0.3}] [expr {$s < 0 ? $yS-1.2 : $yS+1.2}]
    via 1 [expr {$xo-0.6}] [expr {$yRb-0.15}] [expr {$xo+0.6}] [expr {$yRb+0.15}]
    rect m2 [expr {$xo-0.3}] $yRb [expr {$xo+0.3}] [expr {$yRb+3.3}]
}
rect m2 [expr {-$cxb-$L_RB/2.0-1.3}] [expr {$yRb+2.7}] [expr {$cxb+$L_RB/2.0+1.3}] [expr {$yRb+3.3}]

# ---- Rcm, on the axis at the vt end ------------------------------------------------------------------
gen xrcm sky130_fd_pr__res_generic_po 0 $yR w $W_RCM l $L_RCM guard 1
set yVdd [expr {$yR + $L_RCM/2 + 1.1}]
# vdd to the varactors' n-wells: metal 2 out from Rcm's vdd end and down each side
via 1 -0.4 [expr {$yVdd-0.13}] 0.4 [expr {$yVdd+0.13}]
rect m2 [expr {$xw(-1)-0.5}] [expr {$yVdd-0.4}] [expr {$xw(1)+0.5}] [expr {$yVdd+0.4}]
foreach s {-1 1} { rect m2 [expr {$xw($s)-0.5}] $yw($s) [expr {$xw($s)+0.5}] [expr {$yVdd+0.4}] }
set yVt  [expr {$yR - $L_RCM/2 - 1.1}]

# ---- gain devices: groups of fingers in common centroid, dummies at the row ends, one guard ring ----
set gx0 [expr {-($NCM-1)/2.0*$GP}]
set WD  [expr {2*$PF + 0.29}]
set xD  [expr {-$gx0 + $WG/2 + 2.0 + $WD/2}]
set xR0 [expr {$xD + $WD/2 + 1.0}]
set spines [list [expr {-$GP/2}] [expr {$GP/2}]]
for {set r 0} {$r < 4} {incr r} {
    set ym [expr {$yMos - $r*$RP}]
    set yb [expr {$ym - $W_F/2}]; set yt [expr {$ym + $W_F/2}]
    # metal-3 line order within the row: sp sn | dp dn, and sn sp | dn dp in odd rows, so that the
    # coupling between the source line of one half and the drain line of the other (0.5 um apart)
    # falls on both halves alike
    set sw [expr {$r % 2}]
    set ysA [expr {$sw ? 1.45 : 0.3}]; set ysB [expr {$sw ? 0.3 : 1.45}]
    set ydA [expr {$sw ? 3.95 : 2.8}]; set ydB [expr {$sw ? 2.8 : 3.95}]
    for {set c 0} {$c < $NCM} {incr c} {
        set gx [expr {$gx0 + $c*$GP}]
        set A [expr {(($c % 2) == 0) != ($r == 1 || $r == 2)}]
        set nm [expr {$A ? "xm1_$r$c" : "xm2_$r$c"}]
        gen $nm sky130_fd_pr__nfet_01v8 $gx [expr {$ym + 0.155}] w $W_F l $L_M nf $NF_G topc 1 botc 0 guard 0
        set xs [expr {$gx - $NF_G/2.0*$PF}]
        for {set i 0} {$i <= $NF_G} {incr i} {
            set xi [expr {$xs + $i*$PF}]
            if {$i % 2 == 0} { via 1 [expr {$xi-0.13}] [expr {$yb+0.3}] [expr {$xi+0.13}] [expr {$yb+2.2}] 0
            } else           { via 1 [expr {$xi-0.13}] [expr {$yb+2.8}] [expr {$xi+0.13}] [expr {$yb+4.7}] 0 }
            if {$i < $NF_G && $i % 2 == 0} {
                set xm [expr {$xi + $PF/2}]
                set ys [expr {$yb + ($A ? $ysA : $ysB)}]
                set yd [expr {$yb + ($A ? $ydA : $ydB)}]
                via 2 [expr {$xm-0.15}] $ys [expr {$xm+0.15}] [expr {$ys+0.75}] 0.06 0
                via 2 [expr {$xm-0.15}] $yd [expr {$xm+0.15}] [expr {$yd+0.75}] 0.06 0
            }
        }
        rect m2 [expr {$xs-0.2}] [expr {$yb+0.15}] [expr {-$xs+2*$gx+0.2}] [expr {$yb+2.35}]
        rect m2 [expr {$xs-0.2}] [expr {$yb+2.65}] [expr {-$xs+2*$gx+0.2}] [expr {$yb+4.85}]
    }
    # p-taps in the gaps between groups and next to the dummies (no metal: the substrate is vss)
    for {set c 0} {$c <= $NCM} {incr c} {
        set xg [expr {$gx0 + ($c-0.5)*$GP}]
        if {$c == 0} { set xg [expr {$gx0 - $WG/2 - 1.0}] }
        if {$c == $NCM} { set xg [expr {-$gx0 + $WG/2 + 1.0}] }
        rect psd [expr {$xg-0.25}] [expr {$yb+0.1}] [expr {$xg+0.25}] [expr {$yt-0.1}]
        rect li [expr {$xg-0.165}] [expr {$yb+0.2}] [expr {$xg+0.165}] [expr {$yt-0.2}]
        rect psc [expr {$xg-0.085}] [expr {$yb+0.3}] [expr {$xg+0.085}] [expr {$yt-0.3}]
    }
    # source and drain lines (metal 3) along the row, to the trunks
    set xe [expr {-$gx0 + $WG/2}]
    rect m3 [expr {-$XS1}] [expr {$yb+$ysA-0.05}] $xe [expr {$yb+$ysA+0.8}]
    rect m3 [expr {-$xe}] [expr {$yb+$ysB-0.05}] $XS1 [expr {$yb+$ysB+0.8}]
    rect m3 [expr {-$XT0-0.5}] [expr {$yb+$ydA-0.05}] $xe [expr {$yb+$ydA+0.8}]
    rect m3 [expr {-$xe}] [expr {$yb+$ydB-0.05}] [expr {$XT0+0.5}] [expr {$yb+$ydB+0.8}]
    via 3 [expr {-$XS1+0.1}] [expr {$yb+$ysA}] [expr {-$XS0-0.1}] [expr {$yb+$ysA+0.75}] 0.06 0
    via 3 [expr {$XS0+0.1}] [expr {$yb+$ysB}] [expr {$XS1-0.1}] [expr {$yb+$ysB+0.75}] 0.06 0
    foreach s {-1 1} {
        rect m3 [expr {$s*($XT0+0.5)}] [expr {$yb+0.2}] [expr {$s*($XT0+9)}] [expr {$yb+4.8}]
        via 3 [expr {$s*($XT0+0.5)}] [expr {$yb+0.5}] [expr {$s*($XT0+2.1)}] [expr {$yb+4.5}]
        rect m4 [expr {$s*($XT0+0.5)}] [expr {$yb+0.5}] [expr {$s*($XT0+9)}] [expr {$yb+4.5}]
        via 4 [expr {$s*($XT0+3.0)}] [expr {$yb+0.6}] [expr {$s*($XT0+8.8)}] [expr {$yb+4.4}]
    }
    # gates: one metal-1 bar over the pads of the row, tapped by the vg spines (metal 2)
    set xg [expr {-$gx0 + ($NF_G/2.0-0.5)*$PF + 0.23}]
    rect m1 [expr {-$xg}] [expr {$yt+0.16}] $xg [expr {$yt+0.7}]
    foreach xsp $spines { via 1 [expr {$xsp-0.15}] [expr {$yt+0.25}] [expr {$xsp+0.15}] [expr {$yt+0.6}] 0.06 0 }
    # dummies, every terminal on the ring
    foreach s {-1 1} {
        gen xdum$r[expr {$s>0}] sky130_fd_pr__nfet_01v8 [expr {$s*$xD}] [expr {$ym + 0.155}] w $W_F l $L_M nf 2 topc 1 botc 0 guard 0
        rect m1 [expr {$s*($xD-$WD/2)}] [expr {$yb}] [expr {$s*($xD+$WD/2)}] [expr {$yt+0.4}]
        rect m1 [expr {$s*$xD}] [expr {$ym-1}] [expr {$s*($xR0+0.3)}] [expr {$ym+1}]
    }
}
set ringT [expr {$yMos + $W_F/2 + 1.7}]
foreach s {-1 1} { tapbar [expr {$s*$xR0}] $ringB [expr {$s*($xR0+0.6)}] [expr {$ringT+0.6}] }
tapbar [expr {-$xR0}] $ringB $xR0 [expr {$ringB+0.6}]
tapbar [expr {-$xR0}] $ringT $xR0 [expr {$ringT+0.6}]
foreach xsp $spines {
    rect m2 [expr {$xsp-0.25}] [expr {$yg1+10.0}] [expr {$xsp+0.25}] [expr {$yMos+$W_F/2+0.7}]
    set d [expr {$xsp > 0 ? 1 : -1}]
    set xe [stack [expr {$xsp-$d*0.25}] [expr {$yg1+10.0}] 2 5 $d]
    rect m5 $xe [expr {$yg1+5.0}] [expr {$xe+$d*1.6}] [expr {$yg1+10.6}]
}

# ---- vg and vtune MIMs: two rows of six below the gain devices ------------------------------------
set ig 0
foreach y [list $yg1 $yg2] row {1 2} {
    foreach c {-2.5 -1.5 -0.5 0.5 1.5 2.5} {
        set x [expr {$c*$UPX}]
        set isT [expr {$row == 2 && abs($c) > 2}]
        set nm [expr {$isT ? "xct[expr {$c > 0 ? 2 : 1}]" : "xcg[incr ig]"}]
        lassign [mim $nm $U $x $y] top str tab
        topvia $tab
        rect m4 [lindex $str 0] [lindex $str 1] [lindex $str 2] [expr {$y - $UPY/2 - 0.8}]
        if {$isT} {
            # vtune: a metal-5 pad, down to the vtune bus
            set xv [expr {$c > 0 ? $x - 4.0 : $x - 2.0}]
            rect m5 [expr {$x-10}] [expr {$y-5}] [expr {$x+4}] [expr {$y+5}]
            rect m5 [expr {$xv}] [expr {$ybv+0.5}] [expr {$xv+6.0}] [expr {$y}]
            stack [expr {$xv+6.0}] [expr {$ybv-0.5}] 3 5 -1
        }
    }
    rect m4 [expr {-2.5*$UPX-8}] [expr {$y-$UPY/2-0.8}] [expr {2.5*$UPX+8.8}] [expr {$y-$UPY/2+0.8}]
}
rect m5 [expr {-2.5*$UPX-10}] [expr {$yg1-6.9}] [expr {2.5*$UPX+6}] [expr {$yg1+6.9}]
rect m5 [expr {-1.5*$UPX-10}] [expr {$yg2-6.9}] [expr {1.5*$UPX+6}] [expr {$yg2+6.9}]
rect m5 -2 $yg2 2 $yg1
# vss: each bottom-plate bar tapped to the substrate (between the rows, and below)
tapbar -2.6 [expr {$yg1-$UPY/2-0.3}] -0.4 [expr {$yg1-$UPY/2+0.3}]
rect m1 -2.6 [expr {$yg1-$UPY/2-0.8}] 1.6 [expr {$yg1-$UPY/2+0.8}]
stack 0.0 [expr {$yg1-$UPY/2-0.8}] 1 4 1
set yTap [expr {$yg2 - $UPY/2 - 3.0}]
tapbar [expr {-2.5*$UPX}] [expr {$yTap-0.3}] [expr {2.5*$UPX}] [expr {$yTap+0.3}]
foreach x [list [expr {-2*$UPX}] [expr {-$UPX}] [expr {$UPX}] [expr {2*$UPX}]] {
    rect m1 $x [expr {$yTap-0.2}] [expr {$x+1.6}] [expr {$yTap+1.2}]
    stack $x [expr {$yTap+0.6}] 1 4 1
    rect m4 [expr {$x+4.4}] [expr {$yTap+0.6}] [expr {$x+6.0}] [expr {$yg2-$UPY/2}]
}

# ---- ports, in the schematic's order --------------------------------------------------------------
pin vdd m1 0 $yVdd
pin vt m1 0 $yVt
pin dp m5 [expr {-$XT0-$WT/2}] [expr {$yTop-1}]
pin dn m5 [expr {$XT0+$WT/2}] [expr {$yTop-1}]
pin sp m4 [expr {-($XS0+$XS1)/2}] [expr {$yBot+0.5}]
pin sn m4 [expr {($XS0+$XS1)/2}] [expr {$yBot+0.5}]
pin vg m5 0 [expr {($yg1+$yg2)/2}]
pin vtune m3 0 $ybv
pin vb1 m3 0 [expr {$ybv-2.5}]
pin vb2 m3 0 [expr {$ybv-5.0}]
pin vb3 m3 0 [expr {$ybv-7.5}]
pin bandb m1 4.65 $yS
pin vbank m2 0 [expr {$yRb+3.0}]
pin vss m1 0 $yTap

# ---- outputs (the sign-off runs DRC, extraction and LVS on the saved layout) ----------------------
select top cell
set bb [box values]
set wx [expr {[lindex $bb 2]-[lindex $bb 0]}]; set wy [expr {[lindex $bb 3]-[lindex $bb 1]}]
puts [format "AREA %.1f x %.1f um = %.0f um2" $wx $wy [expr {$wx*$wy}]]
writeall force
gds write wt_core.gds
