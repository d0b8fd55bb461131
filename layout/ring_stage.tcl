# ring_stage: layout of the pseudo-differential current-starved delay stage of coreclk's ring.
# Magic Tcl, run by `make layout` in build/layout with the kit's sky130A rc file; writes
# ring_stage.gds in its working folder and quits. Devices are the kit's own generated MOSFETs;
# every wire is drawn below by explicit box and paint commands.
#
# Floorplan (x to the right, y up; the cell's centre line is x = 0):
#
#    vdd rail (metal 1) over an n-tap strip ..................................... top edge
#    PMOS row:  MSPp | MPp | MPLp | MSPL | MPLn | MPn | MSPn     (one n-well, tapped to vdd)
#    channel:   metal 2 tracks: the cross wire outn -> left latch, vsp, vsn (vsp and vsn edge
#               to edge), the cross wire outp -> right latch; metal 1 verticals
#    NMOS row:  MSNp | MNp | MNLp | MSNL | MNLn | MNn | MSNn
#    vss rail (metal 1) over a p-tap strip ...................................... bottom edge
#
# Why:
#  - The two sides are mirror images about x = 0 (the right-hand devices are the left-hand ones
#    flipped), so that the two loops of the ring see the same wiring, the same junctions and the
#    same coupling: the stage stays differential.
#  - The output nodes are the ring's speed: each side's four drains (inverter and latch, PMOS and
#    NMOS) sit in two adjacent columns and meet on one short metal-1 vertical between them; the
#    inverter's drain is the middle, shared diffusion of its two fingers, as the schematic's areas
#    assume. The latch is in the middle, so its cross wires to the other side are a few microns,
#    and the two cross wires run on either side of the bias tracks, which shield outp from outn
#    (coupling between the two outputs costs the ring twice its value).
#  - Each starve device sits beside the inverter device it feeds, at the outer edge, so that vtp
#    and vbp (the starved rails) are short metal-2 straps; its source fingers run straight into the
#    supply rail and its gates into a bar under the row. The latch's shared starve devices (MSPL,
#    MSNL) sit on the centre line between the two latch halves, symmetric to both.
#  - vsp and vsn run through the whole cell on metal 2 and the rails on metal 1, edge to edge, so
#    three stages abut side by side and share bias lines and rails with no extra wiring.
#  - Gates face the channel (PMOS gates below their row, NMOS gates above theirs), sources face the
#    rails: inputs, outputs and bias lines meet in the channel without crossing the rails.
#  - A continuous n-tap under vdd and p-tap under vss, within a few microns of every device, tie
#    the n-well and the substrate (all PMOS bodies on vdd, all NMOS bodies on vss).
#
# Ports are labelled on metal in the top cell, in the schematic's order:
#   inp inn outp outn vsn vsp vdd vss

# ---- Device sizes (the schematic's; W is the total width, NF the fingers) ---------------------
set L_ST   0.3     ;# starve devices' length
set L_SW   0.15    ;# inverter and latch devices' length
set W_SP   32.0 ; set NF_SP  8   ;# MSPp/MSPn: starve PMOS on vsp
set W_SN   16.0 ; set NF_SN  4   ;# MSNp/MSNn: starve NMOS on vsn
set W_P    6.0  ; set NF_P   2   ;# MPp/MPn:   inverter PMOS
set W_N    3.0  ; set NF_N   1   ;# MNp/MNn:   inverter NMOS
set W_PL   3.0  ; set NF_PL  1   ;# MPLp/MPLn: latch PMOS
set W_NL   1.5  ; set NF_NL  1   ;# MNLp/MNLn: latch NMOS
set W_SPL  9.6  ; set NF_SPL 2   ;# MSPL: the latch's shared starve PMOS
set W_SNL  4.8  ; set NF_SNL 2   ;# MSNL: the latch's shared starve NMOS (schematic nf=1; drawn as
                                 ;# two fingers of 2.4 um, the same 4.8 um once merged, so that it
                                 ;# is symmetric about the centre line)

# ---- Procedures ---------------------------------------------------------------------------------
# Coordinates are in microns; Magic works here in internal units of 5 nm.
proc iu {v} { return [expr {int(round($v * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}
# via1 centred at (x, y), with metal 1 and metal 2 landings (0.03 um beyond the cut area on two
# opposite sides, as the rules ask)
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1   [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}
# a horizontal metal-2 strap at y from x1 to x2, 0.36 um wide (a via1's landing)
proc strap {x1 x2 y} { rect m2 [expr {$x1 - 0.13}] [expr {$y - 0.18}] [expr {$x2 + 0.13}] [expr {$y + 0.18}] }
# a vertical metal-1 wire at x from y1 to y2, width w
proc vwire {x y1 y2 {w 0.36}} { rect m1 [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }

# Finger pitch of the generator's devices: the gate length plus a contacted diffusion (0.29 um);
# short multi-finger gates are spaced as for 0.19 um.
proc pitch {l nf} {
    if {$nf > 1 && $l < 0.185} { return 0.48 }
    return [expr {$l + 0.29}]
}
# x of source/drain strip k (0 .. nf, left to right) of a device centred at x = 0
proc sdx {l nf k} { return [expr {($k - $nf / 2.0) * [pitch $l $nf]}] }
# x of gate j (0 .. nf-1)
proc gx {l nf j} { return [expr {($j - ($nf - 1) / 2.0) * [pitch $l $nf]}] }

# Place one kit MOSFET: its gates centred on x = cx; its diffusion's bottom (edge = "b") or top
# (edge = "t") at y; mirrored left to right when mirror = 1. Extra generator parameters in extra.
proc device {name type w nf l cx edge y mirror extra} {
    set p [sky130::${type}_defaults]
    dict set p w [expr {$w / $nf}]
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    foreach {k v} $extra { dict set p $k $v }
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$p
    # the device's own bounding box and the extent of its gates, in its own coordinates
    set cell [instance list celldef $name]
    pushstack $cell
    select top cell
    set own [box values]
    if {[string match *nfet* $type]} { select area nfet } else { select area pfet }
    set gate [select bbox]
    select clear
    popstack
    set gcx [expr {([lindex $gate 0] + [lindex $gate 2]) / 2}]
    set gy [expr {$edge eq "b" ? [lindex $gate 1] : [lindex $gate 3]}]
    select cell $name
    if {$mirror} {
        sideways
        set tx [expr {[iu $cx] + $gcx}]
        set llx [expr {$tx - [lindex $own 2]}]
    } else {
        set tx [expr {[iu $cx] - $gcx}]
        set llx [expr {$tx + [lindex $own 0]}]
    }
    set ty [expr {[iu $y] - $gy}]
    move to $llx [expr {$ty + [lindex $own 1]}]
    select clear
}

# ---- Cell ---------------------------------------------------------------------------------------
load ring_stage
select top cell
edit
units internal
snap internal

# Rows. Diffusion heights (a finger's width) of each row's devices.
set hSP  [expr {$W_SP / $NF_SP}]
set hP   [expr {$W_P / $NF_P}]
set hPL  [expr {$W_PL / $NF_PL}]
set hSPL [expr {$W_SPL / $NF_SPL}]
set hSN  [expr {$W_SN / $NF_SN}]
set hN   [expr {$W_N / $NF_N}]
set hNL  [expr {$W_NL / $NF_NL}]
set hSNL [expr {$W_SNL / $NF_SNL}]
set hProw [expr {max($hSP, $hP, $hPL, $hSPL)}]
set hNrow [expr {max($hSN, $hN, $hNL, $hSNL)}]

# y: vss rail and p-tap at the bottom; NMOS diffusions aligned at their tops (gates above them);
# the channel's metal-2 tracks; PMOS diffusions aligned at their bottoms (gates below); vdd rail.
set yRailN  0.6                          ;# top of the vss rail (0 .. 0.6)
set yNt     [expr {1.0 + $hNrow}]        ;# top of every NMOS diffusion
set yX1     [expr {$yNt + 0.70}]         ;# outp to the right-hand latch gates (metal 2)
set yVSN    [expr {$yNt + 1.25}]         ;# vsn track (metal 2)
set yVSP    [expr {$yNt + 1.80}]         ;# vsp track (metal 2)
set yX2     [expr {$yNt + 2.35}]         ;# outn to the left-hand latch gates (metal 2)
set yPb     [expr {$yNt + 3.00}]         ;# bottom of every PMOS diffusion
set yRailP  [expr {$yPb + $hProw + 0.40}] ;# bottom of the vdd rail (0.6 um)
set yTop    [expr {$yRailP + 0.60}]
# gate pads: the generator puts them 0.16 .. 0.39 um beyond an NMOS diffusion and 0.205 .. 0.435
# um beyond a PMOS one
set yNpad   [expr {$yNt + 0.275}]        ;# centre of an NMOS gate pad
set yPpad   [expr {$yPb - 0.32}]         ;# centre of a PMOS gate pad
# metal-2 straps inside the rows
set yOutP   [expr {$yPb + 0.80}]         ;# outp/outn at the PMOS drains
set yVtp    [expr {$yPb + 2.20}]         ;# vtp and vtl
set yOutN   [expr {$yNt - 0.40}]         ;# outp/outn at the NMOS drains
set yVbl    [expr {$yNt - 1.10}]         ;# vbl
set yVbp    [expr {$yNt - 2.20}]         ;# vbp

# x (distance from the centre line): latch column, output vertical, inverter column, starve column.
set dL    1.45                                   ;# latch devices' gate
set dO    2.20                                   ;# the output's metal-1 vertical
set dP    3.25                                   ;# inverter PMOS's middle (drain) strip
set dG    [expr {$dP - [gx $L_SW $NF_P 0]}]      ;# inverter gate pad (finger 0, outer) and NMOS gate
set halfSP [expr {$NF_SP * [pitch $L_ST $NF_SP] / 2.0 + 0.145}]
set halfSN [expr {$NF_SN * [pitch $L_ST $NF_SN] / 2.0 + 0.145}]
set dS    [expr {$dP + 0.625 + 0.40 + $halfSP}]  ;# starve devices' centre
set dEdge [expr {$dS + $halfSP + 0.245}]         ;# the cell's half width

# ---- Devices --------------------------------------------------------------------------------------
set pf sky130_fd_pr__pfet_01v8
set nf sky130_fd_pr__nfet_01v8
set gbot {topc 0 botc 1}
set gtop {topc 1 botc 0}
device MSPL $pf $W_SPL $NF_SPL $L_ST 0 b $yPb 0 $gbot
device MSNL $nf $W_SNL $NF_SNL $L_ST 0 t $yNt 0 $gtop
foreach {s side} {-1 p 1 n} {
    set m [expr {$s > 0}]
    device MSP$side $pf $W_SP $NF_SP $L_ST [expr {$s * $dS}] b $yPb $m $gbot
    device MP$side  $pf $W_P  $NF_P  $L_SW [expr {$s * $dP}] b $yPb $m {}
    device MPL$side $pf $W_PL $NF_PL $L_SW [expr {$s * $dL}] b $yPb $m $gbot
    device MSN$side $nf $W_SN $NF_SN $L_ST [expr {$s * $dS}] t $yNt $m $gtop
    device MN$side  $nf $W_N  $NF_N  $L_SW [expr {$s * $dG}] t $yNt $m $gtop
    device MNL$side $nf $W_NL $NF_NL $L_SW [expr {$s * $dL}] t $yNt $m $gtop
}

# ---- Wells, taps and rails ------------------------------------------------------------------------
rect nwell -$dEdge [expr {$yPb - 1.0}] $dEdge [expr {$yTop + 0.08}]
foreach {yb sub cont} [list $yRailP nsubdiff nsc 0 psubdiff psc] {
    set yt [expr {$yb + 0.6}]
    rect $sub  [expr {-$dEdge + 0.18}] [expr {$yb + 0.1}] [expr {$dEdge - 0.18}] [expr {$yt - 0.1}]
    rect $cont [expr {-$dEdge + 0.32}] [expr {$yb + 0.215}] [expr {$dEdge - 0.32}] [expr {$yt - 0.215}]
    rect li   [expr {-$dEdge + 0.22}] [expr {$yb + 0.13}] [expr {$dEdge - 0.22}] [expr {$yt - 0.13}]
    rect mcon [expr {-$dEdge + 0.32}] [expr {$yb + 0.215}] [expr {$dEdge - 0.32}] [expr {$yt - 0.215}]
    rect m1   -$dEdge $yb $dEdge $yt
}

# ---- Wiring, one side at a time (s = -1 left, +1 right), mirrored ---------------------------------
# centre devices: MSPL sources (outer strips) up to vdd; its drain (middle strip) to vtl; gates
# to vsp. MSNL likewise with vss, vbl, vsn.
foreach k {0 2} {
    vwire [sdx $L_ST $NF_SPL $k] [expr {$yPb + $hSPL}] $yRailP 0.23
    vwire [sdx $L_ST $NF_SNL $k] $yRailN [expr {$yNt - $hSNL}] 0.23
}
rect m1 [gx $L_ST $NF_SPL 0] [expr {$yPpad - 0.115}] [gx $L_ST $NF_SPL 1] [expr {$yPpad + 0.115}]
vwire 0 [expr {$yVSP - 0.13}] [expr {$yPpad + 0.115}] 0.36
via1 0 $yVSP
rect m1 [gx $L_ST $NF_SNL 0] [expr {$yNpad - 0.115}] [gx $L_ST $NF_SNL 1] [expr {$yNpad + 0.115}]
vwire 0 [expr {$yNpad - 0.115}] [expr {$yVSN + 0.13}] 0.36
via1 0 $yVSN
via1 0 $yVtp
via1 0 $yVbl

foreach s {-1 1} {
    # starve PMOS: sources (even strips) up to vdd, drains (odd strips) to the vtp strap, gates to
    # a bar and to vsp
    for {set k 0} {$k <= $NF_SP} {incr k} {
        set x [expr {$s * ($dS - [sdx $L_ST $NF_SP $k])}]
        if {$k % 2 == 0} {
            vwire $x [expr {$yPb + $hSP}] $yRailP 0.23
        } else {
            via1 $x $yVtp
        }
    }
    rect m1 [expr {$s * ($dS - [gx $L_ST $NF_SP 0] + 0.145)}] [expr {$yPpad - 0.115}] \
            [expr {$s * ($dS - [gx $L_ST $NF_SP [expr {$NF_SP - 1}]] - 0.145)}] [expr {$yPpad + 0.115}]
    vwire [expr {$s * $dS}] [expr {$yVSP - 0.13}] [expr {$yPpad + 0.115}]
    via1 [expr {$s * $dS}] $yVSP
    # starve NMOS: sources to vss, drains to the vbp strap, gates to a bar and to vsn
    for {set k 0} {$k <= $NF_SN} {incr k} {
        set x [expr {$s * ($dS - [sdx $L_ST $NF_SN $k])}]
        if {$k % 2 == 0} {
            vwire $x $yRailN [expr {$yNt - $hSN}] 0.23
        } else {
            via1 $x $yVbp
        }
    }
    rect m1 [expr {$s * ($dS - [gx $L_ST $NF_SN 0] + 0.145)}] [expr {$yNpad - 0.115}] \
            [expr {$s * ($dS - [gx $L_ST $NF_SN [expr {$NF_SN - 1}]] - 0.145)}] [expr {$yNpad + 0.115}]
    vwire [expr {$s * $dS}] [expr {$yNpad - 0.115}] [expr {$yVSN + 0.13}]
    via1 [expr {$s * $dS}] $yVSN
    # A device's strip k (0 .. nf, the generator's left to right) lies at s * (d - sdx k) on both
    # sides (the right-hand devices are mirrored), so strip 0 is the outermost one.
    # vtp: the starve PMOS's drains to the inverter PMOS's two outer strips (its sources)
    set xpo [expr {$s * ($dP - [sdx $L_SW $NF_P 0])}]
    set xpi [expr {$s * ($dP - [sdx $L_SW $NF_P $NF_P])}]
    via1 $xpo $yVtp
    via1 $xpi $yVtp
    strap $xpi [expr {$s * ($dS - [sdx $L_ST $NF_SP 1])}] $yVtp
    # vbp: the starve NMOS's drains to the inverter NMOS's source (its outer strip)
    set xns [expr {$s * ($dG - [sdx $L_SW $NF_N 0])}]
    set xnd [expr {$s * ($dG - [sdx $L_SW $NF_N 1])}]
    via1 $xns $yVbp
    strap $xns [expr {$s * ($dS - [sdx $L_ST $NF_SN 1])}] $yVbp
    # vtl and vbl: the centre starve drains to the latch devices' inner strips (their sources)
    set xli [expr {$s * ($dL - [sdx $L_SW $NF_PL 1])}]
    set xlo [expr {$s * ($dL - [sdx $L_SW $NF_PL 0])}]
    via1 $xli $yVtp
    strap 0 $xli $yVtp
    via1 $xli $yVbl
    strap 0 $xli $yVbl
    # the output: the inverter PMOS's middle strip, the inverter NMOS's inner strip and the latch
    # devices' outer strips (the drains), on two straps, onto the metal-1 vertical at dO
    set xo [expr {$s * $dO}]
    via1 [expr {$s * $dP}] $yOutP
    via1 $xlo $yOutP
    via1 $xo $yOutP
    strap $xlo [expr {$s * $dP}] $yOutP
    via1 $xnd $yOutN
    via1 $xlo $yOutN
    via1 $xo $yOutN
    strap $xlo $xnd $yOutN
    vwire $xo [expr {$yOutN - 0.18}] [expr {$yOutP + 0.18}]
    # the input: the inverter PMOS's gate pad (finger 0, joined to finger 1 by a poly bar under
    # the row) down to the inverter NMOS's gate pad
    set xg [expr {$s * $dG}]
    set g1 [expr {$s * ($dP - [gx $L_SW $NF_P 1])}]
    rect poly $xg [expr {$yPb - 0.485}] [expr {$g1 - $s * 0.075}] [expr {$yPb - 0.13}]
    vwire $xg [expr {$yNpad - 0.115}] [expr {$yPpad + 0.115}] 0.29
    # finger 1's own pad, above the row, is left as the generator drew it, grown to metal 1's
    # minimum area
    rect m1 [expr {$g1 - 0.145}] [expr {$yPb + $hP + 0.205}] [expr {$g1 + 0.145}] [expr {$yPb + $hP + 0.565}]
    # the latch gates: the latch PMOS's pad down to the latch NMOS's pad; the other side's output
    # reaches them on a cross wire
    vwire [expr {$s * $dL}] [expr {$yNpad - 0.115}] [expr {$yPpad + 0.115}] 0.29
}
# cross wires: outp (left vertical) to the right-hand latch gates, outn (right) to the left ones
via1 [expr {-$dO}] $yX1
via1 $dL $yX1
strap [expr {-$dO}] $dL $yX1
via1 $dO $yX2
via1 [expr {-$dL}] $yX2
strap [expr {-$dL}] $dO $yX2
# bias lines through the cell, edge to edge
rect m2 -$dEdge [expr {$yVSN - 0.18}] $dEdge [expr {$yVSN + 0.18}]
rect m2 -$dEdge [expr {$yVSP - 0.18}] $dEdge [expr {$yVSP + 0.18}]

# ---- Ports (the schematic's order) ------------------------------------------------------------------
proc pin {name idx layer x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    label $name c $layer
    port make $idx
}
pin inp  1 m1 [expr {-$dG - 0.145}] [expr {$yNt + 0.50}] [expr {-$dG + 0.145}] [expr {$yPb - 0.50}]
pin inn  2 m1 [expr {$dG - 0.145}]  [expr {$yNt + 0.50}] [expr {$dG + 0.145}]  [expr {$yPb - 0.50}]
pin outp 3 m1 [expr {-$dO - 0.18}]  [expr {$yPb}]          [expr {-$dO + 0.18}] [expr {$yOutP - 0.2}]
pin outn 4 m1 [expr {$dO - 0.18}]   [expr {$yPb}]          [expr {$dO + 0.18}]  [expr {$yOutP - 0.2}]
pin vsn  5 m2 -$dEdge [expr {$yVSN - 0.18}] $dEdge [expr {$yVSN + 0.18}]
pin vsp  6 m2 -$dEdge [expr {$yVSP - 0.18}] $dEdge [expr {$yVSP + 0.18}]
pin vdd  7 m1 -$dEdge $yRailP $dEdge $yTop
pin vss  8 m1 -$dEdge 0 $dEdge $yRailN

select top cell
gds write ring_stage.gds
quit -noprompt
