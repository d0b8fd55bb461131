# isobuf: the differential isolation buffer between the ring and the sampler, drawn in Magic.
# Ports (the schematic's order): inp inn outp outn en vdd vss.
#
# Floorplan (x = 0 is the centre line; units um; y up):
# - Input pair M1/M2 in the middle, each split in two halves of W/2 in one row, A B B A (A = M1,
#   B = M2): common centroid in x, so a gradient across the row shifts both sides alike. The halves
#   right of the centre are the mirror of those on the left (drains face the same way about x = 0).
#   The four sit in their own n-well, tied by an n-tap ring to the tail node (the pair's body is its
#   source, as in the schematic), so the body moves with the sources and no body effect splits them.
#   Source, outn and outp run as three metal-2 bars across the row; ga reaches the A gates from the top,
#   gb the B gates from the bottom (the row is point-symmetric about its centre).
# - Tail M3 (8 units) with its mirror M4 in the middle of the same row, M3 M3 M3 M3 M4 M3 M3 M3 M3,
#   above the pair in the vdd n-well with its own n-tap ring: the mirror sees the tail's average; the
#   tail bus runs under the row and drops to the pair's source bar on the centre line, short and
#   symmetric. The enable device M6 ends the row; the reference resistor R3 and the enable M5 sit to the
#   upper left, out of the signal path.
# - The load resistors R4/R5 below the pair, symmetric about the centre line, each straight under its
#   drain bar: outputs short and equal, their metal-3 drops the same on both sides but for the
#   0.65 um between the two drain bars.
# - The coupling capacitors C1/C2 and the gate resistors R1/R2 mirror each other left and right of the
#   pair, the inputs entering from the two sides on the capacitors' bottom plates (metal 3, toward the
#   low-impedance ring) and the top plates (metal 4) on the gates.
# - A p-tap guard ring at vss around the pair and the load resistors, where the sampler's kick-back
#   comes in on the outputs, and a p-tap strip along the bottom (the vss bus); n-tap rings in both
#   n-wells.
# Every device is the kit's own generator (magic::gencell_makecell with sky130::*_defaults); every
# wire is an explicit box painted below. Writes isobuf.gds in the working folder and quits.

# ---- sizes (the schematic's) -----------------------------------------------------------------
set pair_w   2.5     ;# M1/M2 half (W = 5 drawn as two parallel halves)
set pair_l   0.15
set tail_w   10      ;# M3 unit (8 units) and M4, pfet_01v8_lvt
set tail_l   0.5
set tail_n   8
set en_n_w   2       ;# M5 nfet
set en_p_w   0.42    ;# M6 pfet
set en_l     0.15
set cap_wl   4.2     ;# C1/C2 cap_mim_m3_1
set rg_l     10.73   ;# R1/R2 res_high_po_0p35: 5 segments (L = 50 as extracted: the bends count less)
set rg_n     5
set rr_l     10.4    ;# R3 res_high_po_1p41: 4 segments (L = 40 as extracted)
set rr_n     4
set rl_l     6       ;# R4/R5 res_high_po_1p41 L = 6

# ---- placement (centres, um) ---------------------------------------------------------------
set yp 16.0          ;# pair row (diffusion centre)
set px {-2.4 -0.8 0.8 2.4}
set yt 27.0          ;# tail row (diffusion centre)
set tpitch 2.0
set xrl 1.6          ;# load resistors at -xrl (R5, outn) and +xrl (R4, outp)
set yrl 7.3
set xrg 7.5          ;# gate resistors
set yrg 8.0
set xc 9.6           ;# coupling capacitors
set yc 17.2

drc off
load isobuf

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one kit device, its origin (the generator's centre) at x y
proc dev {inst gen x y params {orient 0}} {
    set p [dict merge [sky130::${gen}_defaults] $params]
    set g [magic::gencell_makecell sky130::$gen {*}$p]
    load isobuf
    getcell $g $orient child 0 0 parent ${x}um ${y}um
    identify $inst
}

# a tap ring: outer box x1 y1 x2 y2, width w, of tap type, licon strips of ctype, local interconnect
proc tapring {x1 y1 x2 y2 w type ctype} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}]  $x1 [expr {$y2 - $w}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $w}] $y2  [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect $type $a $b $c $d
        rect li $a $b $c $d
    }
    set h [expr {$w / 2.0}]
    set e 0.25
    rect $ctype [expr {$x1 + $e}] [expr {$y1 + $h - 0.085}] [expr {$x2 - $e}] [expr {$y1 + $h + 0.085}]
    rect $ctype [expr {$x1 + $e}] [expr {$y2 - $h - 0.085}] [expr {$x2 - $e}] [expr {$y2 - $h + 0.085}]
    rect $ctype [expr {$x1 + $h - 0.085}] [expr {$y1 + $e}] [expr {$x1 + $h + 0.085}] [expr {$y2 - $e}]
    rect $ctype [expr {$x2 - $h - 0.085}] [expr {$y1 + $e}] [expr {$x2 - $h + 0.085}] [expr {$y2 - $e}]
}

# via1 (metal 1 to 2) centred at x y, with metal pads round it
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2c [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
# via2 (metal 2 to 3)
proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3c [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
# via3 (metal 3 to 4)
proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
# mcon (local interconnect to metal 1) over a box
proc mcon {x1 y1 x2 y2} {
    rect li $x1 $y1 $x2 $y2
    rect mcon $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
}
proc pin {name index layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# ==== input pair: A B B A ======================================================================
# A (M1: gate ga, drain outn) gate contact on top; B (M2: gate gb, drain outp) at the bottom. The
# generator moves the diffusion 0.18 off the origin toward the missing contact, hence the offsets.
set pfet sky130_fd_pr__pfet_01v8
dev XM1a $pfet [lindex $px 0] [expr {$yp + 0.18}] [list w $pair_w l $pair_l nf 1 guard 0 topc 1 botc 0]
dev XM2a $pfet [lindex $px 1] [expr {$yp - 0.18}] [list w $pair_w l $pair_l nf 1 guard 0 topc 0 botc 1]
dev XM2b $pfet [lindex $px 2] [expr {$yp - 0.18}] [list w $pair_w l $pair_l nf 1 guard 0 topc 0 botc 1]
dev XM1b $pfet [lindex $px 3] [expr {$yp + 0.18}] [list w $pair_w l $pair_l nf 1 guard 0 topc 1 botc 0]

# source and drain strips: x of each (left of centre: source left, drain right; mirrored right)
set s_pair {}
set d_outn {}
set d_outp {}
foreach x $px k {0 1 2 3} {
    if {$x < 0} { set s [expr {$x - 0.22}]; set d [expr {$x + 0.22}] } else { set s [expr {$x + 0.22}]; set d [expr {$x - 0.22}] }
    lappend s_pair $s
    if {$k == 0 || $k == 3} { lappend d_outn $d } else { lappend d_outp $d }
}
# metal-2 bars: outn (lowest), outp, tail (highest)
set y_outn [expr {$yp - 0.6}]
set y_outp [expr {$yp + 0.05}]
set y_tail [expr {$yp + 0.7}]
rect m2 -2.5 [expr {$y_outn - 0.2}] 2.5 [expr {$y_outn + 0.2}]
rect m2 -2.0 [expr {$y_outp - 0.2}] 2.0 [expr {$y_outp + 0.2}]
rect m2 -2.9 [expr {$y_tail - 0.2}] 2.9 [expr {$y_tail + 0.2}]
foreach x $d_outn { via1 $x $y_outn }
foreach x $d_outp { via1 $x $y_outp }
foreach x $s_pair { via1 $x $y_tail }

# gate bars (metal 1): ga over the top pads of the A halves, out to the left; gb under the B halves,
# out to the right
set yga [expr {$yp + 1.57}]
set ygb [expr {$yp - 1.57}]
rect m1 -6.01 [expr {$yga - 0.115}] 2.545 [expr {$yga + 0.115}]
rect m1 -0.945 [expr {$ygb - 0.115}] 6.01 [expr {$ygb + 0.115}]

# the pair's n-well and its n-tap ring (tail)
rect nwell -3.9 [expr {$yp - 2.8}] 3.9 [expr {$yp + 2.8}]
tapring -3.7 [expr {$yp - 2.6}] 3.7 [expr {$yp + 2.6}] 0.5 nsubdiff nsc
# tail riser on the centre line: the pair's source bar up to the tail bus; the ring tied on its way
set y_ntop [expr {$yp + 2.35}]
rect m2 -0.3 [expr {$y_tail - 0.2}] 0.3 21.6
mcon -0.5 [expr {$y_ntop - 0.085}] -0.33 [expr {$y_ntop + 0.085}]
mcon 0.33 [expr {$y_ntop - 0.085}] 0.5 [expr {$y_ntop + 0.085}]
rect m1 -0.6 [expr {$y_ntop - 0.2}] 0.6 [expr {$y_ntop + 0.2}]
via1 0 $y_ntop

# ==== load resistors and outputs ==============================================================
set rl sky130_fd_pr__res_high_po_1p41
dev XR5 $rl [expr {-$xrl}] $yrl [list w 1.41 l $rl_l guard 0]
dev XR4 $rl $xrl $yrl [list w 1.41 l $rl_l guard 0]
# metal-3 drops from each drain bar to its resistor's top contact, the same on both sides
set ytop [expr {$yrl + 4.0}]
foreach {x ybar} [list [expr {-$xrl}] $y_outn $xrl $y_outp] {
    via2 $x $ybar
    rect m3 [expr {$x - 0.3}] [expr {$ytop + 0.3}] [expr {$x + 0.3}] [expr {$ybar + 0.2}]
    via2 $x [expr {$ytop + 0.55}]
    rect m2 [expr {$x - 0.35}] [expr {$ytop - 0.3}] [expr {$x + 0.35}] [expr {$ytop + 0.8}]
    via1 $x [expr {$ytop - 0.3}]
    # bottom contact down to the vss bus
    rect m1 [expr {$x - 0.6}] 1.0 [expr {$x + 0.6}] [expr {$yrl - 3.0}]
}

# guard ring (vss) round the pair and the loads, and the vss bus with its p-tap strip along the bottom
tapring -4.8 1.0 4.8 19.7 0.5 psubdiff psc
rect psubdiff -21.0 0.0 13.4 1.5
rect li -21.0 0.0 13.4 1.5
rect m1 -21.0 0.0 13.4 1.5
rect psc -20.75 0.2 13.15 0.37
rect mcon -20.75 0.6 13.15 0.77

# ==== gate resistors and coupling capacitors, mirrored =======================================
set rg sky130_fd_pr__res_high_po_0p35
dev XR1 $rg [expr {-$xrg}] $yrg [list w 0.35 l $rg_l nx $rg_n snake 1 guard 0]
dev XR2 $rg $xrg $yrg [list w 0.35 l $rg_l nx $rg_n snake 1 guard 0] h
set cap sky130_fd_pr__cap_mim_m3_1
dev XC1 $cap [expr {-$xc}] $yc [list w $cap_wl l $cap_wl] h
dev XC2 $cap $xc $yc [list w $cap_wl l $cap_wl]
foreach s {-1 1} {
    # the resistor's end near the pair: its top contact, up to the gate bar and the capacitor
    set xg [expr {$s * 5.85}]
    mcon [expr {$xg - 0.085}] [expr {$yrg + 3.5}] [expr {$xg + 0.085}] [expr {$yrg + 5.0}]
    rect m1 [expr {$xg - 0.16}] [expr {$yrg + 3.3}] [expr {$xg + 0.16}] 18.4
    via1 $xg 18.15
    # over to the stack to metal 4, which keeps 1.34 um from the capacitor (capm.11)
    set xk [expr {$s * 4.95}]
    if {$s < 0} { rect m2 -6.1 17.95 -4.75 18.35 } else { rect m2 4.75 17.95 6.1 18.35 }
    via2 $xk 18.15
    rect m3 [expr {$xk - 0.3}] 16.3 [expr {$xk + 0.3}] 18.4
    via3 $xk 16.7
    # the capacitor's top plate (metal 4) out to the via
    if {$s < 0} { rect m4 -7.2 16.4 -4.7 17.0 } else { rect m4 4.7 16.4 7.2 17.0 }
    # the far end (vss) down to the bus
    set xv [expr {$s * ($xrg + 1.66)}]
    mcon [expr {$xv - 0.085}] [expr {$yrg - 5.0}] [expr {$xv + 0.085}] [expr {$yrg - 3.5}]
    rect m1 [expr {$xv - 0.16}] 1.0 [expr {$xv + 0.16}] [expr {$yrg - 3.3}]
}
# input stubs on the capacitors' bottom plates (metal 3)
rect m3 -13.4 16.7 -12.4 17.7
rect m3 12.4 16.7 13.4 17.7

# ==== tail and mirror row =====================================================================
set lvt sky130_fd_pr__pfet_01v8_lvt
set xs {}
for {set k 0} {$k <= $tail_n} {incr k} {
    set x [expr {($k - $tail_n / 2) * $tpitch}]
    lappend xs $x
    if {$k == $tail_n / 2} { set nm XM4 } else { set nm XM3_$k }
    dev $nm $lvt $x [expr {$yt + 0.18}] [list w $tail_w l $tail_l nf 1 guard 0 topc 1 botc 0]
}
set ydb [expr {$yt - 5.0}]
set ydt [expr {$yt + 5.0}]
# tail bus under the row: every M3 drain (right strip) down to it; not M4's
rect m1 -8.6 21.0 8.6 21.6
foreach x $xs {
    if {$x == 0} {
        # M4: drain up into the gate bar (diode)
        rect m1 [expr {$x + 0.28}] [expr {$ydt - 0.2}] [expr {$x + 0.51}] [expr {$ydt + 0.3}]
    } else {
        rect m1 [expr {$x + 0.28}] 21.3 [expr {$x + 0.51}] [expr {$ydb + 0.2}]
    }
}
via1 0 21.3
# vdd bar (metal 2) over the upper half of the row, a column of vias on every source (left strip)
rect m2 -11.3 27.5 9.5 31.3
foreach x $xs {
    rect m1 [expr {$x - 0.525}] 27.7 [expr {$x - 0.265}] 31.1
    rect m2c [expr {$x - 0.525}] 27.75 [expr {$x - 0.265}] 31.05
}
# pb: the gate bar over every gate contact, out to M6's drain and R3
rect m1 -13.9 [expr {$ydt + 0.205}] 8.3 [expr {$ydt + 0.6}]

# M6 (en low pulls pb to vdd) at the row's left end, its source to the vdd bar
set xm6 -10.0
set ym6 31.4
dev XM6 $pfet $xm6 [expr {$ym6 - 0.18}] [list w $en_p_w l $en_l nf 1 guard 0 topc 0 botc 1]
via1 [expr {$xm6 - 0.22}] [expr {$ym6 + 0.0}]
rect m2 [expr {$xm6 - 0.6}] 31.0 [expr {$xm6 + 0.1}] [expr {$ym6 + 0.16}]
rect m1 [expr {$xm6 + 0.105}] [expr {$ym6}] [expr {$xm6 + 0.335}] [expr {$ydt + 0.4}]

# the vdd n-well, its n-tap ring, tied to the vdd bar on both sides
rect nwell -11.48 20.1 9.68 33.68
tapring -11.3 20.28 9.5 33.5 0.5 nsubdiff nsc
foreach x {-11.05 9.25} {
    mcon [expr {$x - 0.085}] 28.0 [expr {$x + 0.085}] 30.3
    rect m1 [expr {$x - 0.2}] 27.9 [expr {$x + 0.2}] 30.4
    rect m2c [expr {$x - 0.13}] 28.0 [expr {$x + 0.13}] 30.3
}

# ==== reference resistor R3 and the enable M5 =================================================
set xr3 -16.2
set yr3 26.0
dev XR3 $rl $xr3 $yr3 [list w 1.41 l $rr_l nx $rr_n snake 1 guard 0] v
# its right end to pb
mcon -13.8 30.5 -12.9 32.0
rect m1 -13.9 30.4 -12.8 [expr {$ydt + 0.6}]
# its left end (nr) up to M5's drain
mcon -19.5 30.5 -18.6 32.0
rect m1 -19.6 30.4 -18.5 32.2
set nfet sky130_fd_pr__nfet_01v8
set xm5 -19.0
set ym5 34.9
dev XM5 $nfet $xm5 $ym5 [list w $en_n_w l $en_l nf 1 guard 1 topc 1 botc 0]
rect m1 [expr {$xm5 + 0.105}] 32.1 [expr {$xm5 + 0.335}] [expr {$ym5 - 1.0}]
# its source and its guard ring to the vss strap on the left edge
rect m1 -21.0 [expr {$ym5 - 0.45}] [expr {$xm5 - 0.105}] [expr {$ym5 - 0.05}]
mcon [expr {$xm5 - 0.875}] [expr {$ym5 - 0.35}] [expr {$xm5 - 0.705}] [expr {$ym5 - 0.15}]
rect m1 -21.0 0.0 -20.4 [expr {$ym5 - 0.05}]
# en: M6's gate (bottom contact) and M5's gate (top contact)
rect m1 -12.0 [expr {$ym6 - 0.68}] [expr {$xm6 + 0.1}] [expr {$ym6 - 0.4}]
via1 -11.85 [expr {$ym6 - 0.54}]
rect m2 -12.0 [expr {$ym6 - 0.7}] -11.7 36.5
rect m1 [expr {$xm5 - 0.15}] [expr {$ym5 + 1.0}] [expr {$xm5 + 0.15}] [expr {$ym5 + 1.55}]
via1 $xm5 [expr {$ym5 + 1.4}]
rect m2 [expr {$xm5 - 0.2}] 36.1 -11.7 36.5

# ==== ports, in the schematic's order ==========================================================
pin inp 1 metal3 -13.4 16.7 -12.4 17.7
pin inn 2 metal3 12.4 16.7 13.4 17.7
pin outp 3 metal3 [expr {$xrl - 0.3}] 12.5 [expr {$xrl + 0.3}] 13.5
pin outn 4 metal3 [expr {-$xrl - 0.3}] 12.5 [expr {-$xrl + 0.3}] 13.5
pin en 5 metal2 -16.0 36.1 -15.0 36.5
pin vdd 6 metal2 -6.0 29.0 -5.0 30.0
pin vss 7 metal1 -18.0 0.0 -17.0 1.5

select top cell
gds write isobuf.gds
quit -noprompt
