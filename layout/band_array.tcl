# band_array: the 5-bit band current array, its dummy LSB cell, the base current, the array's own
# Vgs/R reference and the V-to-I of vctrl (cells/band_array), drawn with the kit's devices.
#
# Floorplan (197 x 142.8 um inside its guard ring; 199.2 x 145.6 um drawn, 28991 um2, with the band
# inputs above the ring and the vsn and vsp port lines right of it), left to right:
#   REFERENCE (left of the grid, a stack as tall as the grid). MR2 (four rows of 16 fingers of 5/0.5)
#   and MR1 (eight rows of 4 fingers of 2/2) at the top, where the y and pr buses and RREF are
#   nearest, then the start-up (MSU, MSN, MSD, MSP), the enable pull-downs MXD and MYD (2/0.15), the
#   pull-up MRPU (2/0.15) and the inverter MIP/MIN that makes enb; p-taps between the NMOS groups
#   (every two MR2 rows and every four MR1 rows), the three PMOS in their own tapped well at the foot.
#   RREF, one straight res_high_po_5p73 (44.6 um), beside it.
#   Every device is hooked in metal 2 to one metal-3 trunk a net on either side of the stack.
#   MIRROR GRID (n-well, middle). Every lvt PMOS 4/2 unit on the gate line pr sits in one grid of
#   18 x 32 units: the reference diode MREF and MR4 (128 each), the base MBASE, the band cells
#   MCB4..MCB0 and the dummy LSB cell MCBD, so that the band units copy MREF with the reference's own
#   gradients.
#   One unit cell placed by a loop, with a ring of dummy units (gate, source and drain on vdd) so
#   that every active unit sees the same neighbours. The assignment map is computed below from the
#   unit counts: cells are taken in pairs about the grid's centre (point symmetry: each weight's
#   centroid is the centre, so a linear gradient of threshold or oxide in any direction cancels),
#   and the pairs are dealt to the weights in order of distance from the centre, each weight kept at
#   its share of the pairs dealt so far, so that every weight spreads over every radius. Rows
#   alternate in orientation: two rows face each other across one gate rail (pr, metal 1) or one
#   n-tap rail (vdd, metal 1 over a continuous n-tap: the well is tapped every two rows). Each row
#   carries one metal-2 track a drain net over its diffusion; each unit drops one via on its net's
#   track; the tracks end on metal-3 buses, pr and y on the grid's left, the others on its right.
#   The caps ride over the grid's lower rows in metal 3/4, since the grid's wiring stays in metal 1
#   and 2: CPR (28.3 um) at the left beside the pr bus, CFP and CFN at the right beside the vsn bus.
#   SWITCH COLUMN (right of the buses). One row a band: MSBk (to vsn) and MDBk (to vss) share the
#   line dbk, which runs to its bus in a free lane between two grid rows, so the drain nodes are short
#   and no switch current runs in the grid. Their widths (4, 2, 1, 1, 1, 1 um, 8 each) do not tile
#   with the unit, so they sit in a column of their own, the trim pairs MTS4/MTD4 and MTS3/MTD3 in the
#   band4 and band3 rows on the same gate lines, the inverter MIkP/MIkN at the end of each row; n-taps
#   between the switches, a p-tap beside the inverters' NMOS. The band inputs leave at the top.
#   V-TO-I (below the column). MPV, MT0, MT4 and MT3 (lvt 2/1 units) in a second common-centroid
#   grid of the same kind, its vsn, t4 and t3 buses straight up to the column; MV, MVEN and MPVPU
#   in a stack at its left, so that pv is one short bus; RV straight along the block's foot.
#   OUTPUT DIODES (right edge, right of the band inputs' trunks), beside the vsn and vsp ports, on the
#   side where the ring stages sit. Above the port lines, MDN and MDM (nfet 4.6/1.2 x 16 each, for the
#   ring's flicker noise) as four alike rows of 8 fingers, MDN MDM | MDM MDN from the top (a common
#   centroid in y), p-taps above, between and below the pairs, in a field about 13 x 30 um. Below the
#   port lines, the pull-down MVSNPD, the pull-up MVSPPU and MDP in a stack.
#   vdd, en and enb run in metal 4 along the bottom; a p-tap guard ring on vss runs round the block.
# Ports, in the schematic's order: vctrl band4 band3 band2 band1 band0 dlsb en vsn vsp vdd vss.
# Run by `make layout` in build/layout: writes band_array.gds there and quits.

# ---- Unit counts (lvt PMOS 4/2 units on the gate line pr) ----------------------------------------
set N_REF  128                  ;# MREF, the reference diode (drain pr)
set N_R4   128                  ;# MR4, MR1's feed (drain y)
set N_BASE 64                   ;# MBASE, the base current (drain vsn)
set N_BAND {128 64 32 16 8}     ;# MCB4..MCB0 (drains db4..db0)
set N_DUM  8                    ;# MCBD, the dummy LSB cell (drain dbd)
set ROWS 18                     ;# active rows of the mirror grid
set N_PV 40                     ;# MPV, the V-to-I diode (lvt PMOS 2/1 units, drain pv)
set N_T0 40                     ;# MT0, the V-to-I copy into vsn
set N_T4 16                     ;# MT4, the gain trim of band4 (drain t4)
set N_T3 8                      ;# MT3, the gain trim of band3 (drain t3)
set COLS 32                     ;# active columns

# ---- Drawing procs (um) --------------------------------------------------------------------------
proc g {v} { expr {round($v * 200.0) / 200.0} }
proc r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
# a rectangle of half sizes hx, hy about (x, y)
proc c {layer x y hx hy} { r $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}] }
# via1 at (x, y) with its metal-1 and metal-2 pads (half sizes)
proc v1 {x y {m1x 0.16} {m1y 0.16} {m2x 0.16} {m2y 0.16}} {
    c metal1 $x $y $m1x $m1y; c metal2 $x $y $m2x $m2y; c via1 $x $y 0.13 0.13
}
# via2 at (x, y) with its metal-2 and metal-3 pads
proc v2 {x y {m2x 0.185} {m2y 0.14} {m3x 0.165} {m3y 0.165}} {
    c metal2 $x $y $m2x $m2y; c metal3 $x $y $m3x $m3y; c via2 $x $y 0.14 0.14
}

drc off
load band_array
box 0 0 0 0

# One kit device a parameter set: the first call makes the cell, later ones place it by origin.
proc dev {type pars x y {orient 0}} {
    global DEVS
    set key "$type $pars"
    if {![info exists DEVS($key)]} {
        set p [dict merge [sky130::${type}_defaults] $pars]
        box 0 0 0 0
        magic::gencell sky130::$type tmp_inst {*}$p
        set DEVS($key) [instance list celldef tmp_inst]
        select cell tmp_inst
        delete
    }
    box 0 0 0 0
    getcell $DEVS($key) $orient child 0 0 parent [g $x]um [g $y]um
}

# fet NAME TYPE W L NF X Y ?key value ...?: NF fingers of W/L (the kit's generator, no ring) with the
# diffusion centred at (X, Y). Even contact strips ("a") are joined by a metal-2 line at ya, odd ones
# ("b") at yb (both at Y for one finger; for narrow fingers the b strips join in metal 1 below the
# device); the gate contacts by metal-1 rails, brought up to a metal-2 pad above the device. Keys al
# ar bl br stretch the a and b lines past their outer strips (left, right). Pins for a via2, in
# F(NAME,pin) = {x y}: g, al, ar, bl, br (the ends of the lines).
proc fet {name type W L nf X Y args} {
    global F
    set o [dict merge {al 0.9 ar 0.13 bl 0.13 br 0.9} $args]
    set pmos [string match *pfet* $type]
    set il [expr {$nf > 1 && $L < 0.26}]
    set off [expr {$il ? 0 : ($pmos ? -0.18 : -0.155)}]
    dev sky130_fd_pr__$type [list w $W l $L nf $nf m 1 guard 0 topc 1 botc $il] $X [expr {$Y - $off}]
    set gpc [expr {$pmos ? 0.32 : 0.275}]
    set p [expr {$nf == 1 || $L >= 0.185 ? $L + 0.29 : 0.48}]
    for {set k 0} {$k <= $nf} {incr k} { set xs($k) [expr {$X + ($k - $nf / 2.0) * $p}] }
    set yg [expr {$Y + $W / 2.0 + $gpc}]
    if {$nf > 1} { r metal1 $xs(0) [expr {$yg - 0.115}] $xs($nf) [expr {$yg + 0.115}] }
    if {$il} {
        set yq [expr {$Y - $W / 2.0 - $gpc}]
        r metal1 [expr {$xs(0) - 0.63}] [expr {$yq - 0.115}] $xs($nf) [expr {$yq + 0.115}]
        r metal1 [expr {$xs(0) - 0.63}] [expr {$yg - 0.115}] $xs(0) [expr {$yg + 0.115}]
        r metal1 [expr {$xs(0) - 0.63}] [expr {$yq - 0.115}] [expr {$xs(0) - 0.37}] [expr {$yg + 0.115}]
    }
    c metal1 $X $yg 0.16 0.13
    c via1 $X $yg 0.13 0.13
    r metal2 [expr {$X - 0.16}] [expr {$yg - 0.13}] [expr {$X + 0.16}] [expr {$yg + 0.6}]
    set F($name,g) [list $X [expr {$yg + 0.45}]]
    set narrow [expr {$nf > 1 && $W < 0.99}]
    if {$nf == 1 || $narrow} { set ya $Y; set yb $Y } else { set ya [expr {$Y + $W / 4.0}]; set yb [expr {$Y - $W / 4.0}] }
    if {$narrow} { set yb [expr {$Y - $W / 2.0 - 0.6}] }
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0 || !$narrow} {
            set yv [expr {$k % 2 == 0 ? $ya : $yb}]
            c metal1 $xs($k) $yv 0.13 0.16
            c via1 $xs($k) $yv 0.13 0.13
            c metal2 $xs($k) $yv 0.13 0.16
        } else {
            r metal1 [expr {$xs($k) - 0.115}] [expr {$Y - $W / 2.0 + 0.05}] [expr {$xs($k) + 0.115}] $yb
        }
    }
    set a0 $xs(0); set a1 $xs([expr {$nf - $nf % 2}]); set b0 $xs(1); set b1 $xs([expr {$nf - 1 + $nf % 2}])
    set xal [expr {$a0 - [dict get $o al]}]; set xar [expr {$a1 + [dict get $o ar]}]
    set xbl [expr {$b0 - [dict get $o bl]}]; set xbr [expr {$b1 + [dict get $o br]}]
    r metal2 $xal [expr {$ya - 0.14}] $xar [expr {$ya + 0.14}]
    if {$narrow} {
        r metal1 $xbl [expr {$yb - 0.14}] $xbr [expr {$yb + 0.14}]
        v1 [expr {$xbr - 0.16}] $yb 0.16 0.14 0.16 0.14
    }
    r metal2 $xbl [expr {$yb - 0.14}] $xbr [expr {$yb + 0.14}]
    set F($name,al) [list [expr {$xal + 0.19}] $ya]
    set F($name,ar) [list [expr {$xar - 0.19}] $ya]
    set F($name,bl) [list [expr {$xbl + 0.19}] $yb]
    set F($name,br) [list [expr {$xbr - 0.19}] $yb]
    set F($name,x0) [expr {$xs(0) - 0.15}]
    set F($name,x1) [expr {$xs($nf) + 0.15}]
    set F($name,y0) [expr {$Y - $W / 2.0}]
    set F($name,y1) [expr {$Y + $W / 2.0}]
}
# metal-3 run from pin or point P to height y (via2 at both ends)
proc up {P y} {
    lassign $P x y0
    v2 $x $y0
    v2 $x $y
    r metal3 [expr {$x - 0.165}] [expr {min($y0, $y) - 0.165}] [expr {$x + 0.165}] [expr {max($y0, $y) + 0.165}]
}
# metal-2 line at height y from x0 to x1
proc h2 {x0 x1 y} { r metal2 [expr {min($x0, $x1) - 0.185}] [expr {$y - 0.14}] [expr {max($x0, $x1) + 0.185}] [expr {$y + 0.14}] }
proc px {P} { lindex $P 0 }
proc py {P} { lindex $P 1 }
# via3 at (x, y) with its metal-3 and metal-4 pads
proc v3 {x y} { c metal3 $x $y 0.19 0.19; c metal4 $x $y 0.2 0.2; c via3 $x $y 0.16 0.16 }
# hook P x NET: the metal-2 line from pin P on to the trunk of NET at x (a via2 there)
proc hook {P x net} {
    global HY
    lassign $P x0 y
    h2 $x0 $x $y
    v2 $x $y
    lappend HY($net,$x) $y
}
# trunk NET x ?y ...?: the metal-3 line through every hook of NET at x and the heights given
proc trunk {net x args} {
    global HY
    set ys $args
    if {[info exists HY($net,$x)]} { set ys [concat $ys $HY($net,$x)] }
    set ys [lsort -real $ys]
    r metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.165}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.165}]
}
# the lowest hook on a trunk
proc tlow {net x} { global HY; lindex [lsort -real $HY($net,$x)] 0 }
# a tap strip (n: n-tap in a well, p: p-tap) from (x0, y0) to (x1, y1), with its metal 1
proc tap {kind x0 y0 x1 y1} {
    set d [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set vert [expr {$y1 - $y0 > $x1 - $x0}]
    r $d $x0 $y0 $x1 $y1
    set i1 [expr {$vert ? 0.12 : 0.19}]; set i2 [expr {$vert ? 0.19 : 0.12}]
    r ${d}cont [expr {$x0 + $i1}] [expr {$y0 + $i2}] [expr {$x1 - $i1}] [expr {$y1 - $i2}]
    r locali [expr {$x0 + $i1 - ($vert ? 0 : 0.08)}] [expr {$y0 + $i2 - ($vert ? 0.08 : 0)}] \
        [expr {$x1 - $i1 + ($vert ? 0 : 0.08)}] [expr {$y1 - $i2 + ($vert ? 0.08 : 0)}]
    r viali [expr {$x0 + $i1}] [expr {$y0 + $i2}] [expr {$x1 - $i1}] [expr {$y1 - $i2}]
    r metal1 $x0 $y0 $x1 $y1
}
# sfet NAME TYPE W L NF X ?key value ...?: the next device of a stack, hung from the cursor SY
proc sfet {name type W L nf X args} {
    global SY
    set gpc [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
    set Y [expr {$SY - $W / 2.0 - $gpc - 0.75}]
    fet $name $type $W $L $nf $X $Y {*}$args
    set bot [expr {$nf > 1 && $L < 0.26 ? $gpc + 0.115 : ($nf > 1 && $W < 0.99 ? 0.74 : 0.2)}]
    set SY [expr {$Y - $W / 2.0 - $bot - 0.7}]
}
# stap KIND X0 X1 NET x: a tap strip across the stack at the cursor, tied to the trunk of NET at x
proc stap {kind X0 X1 net x} {
    global SY
    set y [expr {$SY - 0.3}]
    tap $kind $X0 [expr {$y - 0.205}] $X1 [expr {$y + 0.205}]
    v1 [expr {$X0 + 0.2}] $y 0.16 0.16 0.16 0.14
    hook [list [expr {$X0 + 0.2}] $y] $x $net
    set SY [expr {$y - 0.205 - 0.7}]
}
# hang NAME {pin net side ...}: hooks of a device's pins to the trunks in RT (side l or r)
proc hang {name spec} {
    global F RT
    foreach {pin net} $spec { hook $F($name,$pin) $RT($net) $net }
}

# ---- Mirror grids ----------------------------------------------------------------------------------
# mirror NAME W L ROWS COLS NETS COUNTS X0 Y0 LEFT: a grid of lvt PMOS W/L units with a dummy ring.
# NETS are the drain nets, the first one the gate line (its units are the diode); COUNTS the units of
# each; LEFT the nets whose buses run on the grid's left (the others on its right). Unit (0, 0) of the
# ring sits at (X0, Y0). Results in M(NAME,...): bus x, bus ends, the outline.
proc mirror {name W L ROWS COLS NETS COUNTS X0 Y0 LEFT} {
    global M
    set unit [list w $W l $L nf 1 m 1 guard 0 topc 0 botc 1]
    set ux [expr {$L + 1.0}]
    set sx [expr {$L / 2.0 + 0.145}]
    set n [llength $NETS]
    set gate [lindex $NETS 0]
    set total 0
    foreach k $COUNTS { incr total $k; if {$k % 2} { error "band_array: $name has an odd unit count" } }
    if {$total > $ROWS * $COLS} { error "band_array: $total units do not fit $name's $ROWS x $COLS grid" }
    set nets $NETS
    if {$total < $ROWS * $COLS} { lappend nets dummy; lappend COUNTS [expr {$ROWS * $COLS - $total}] }
    for {set c 0} {$c <= $COLS + 1} {incr c} { set X($c) [expr {$X0 + $c * $ux}] }
    set y $Y0
    for {set pr 0} {$pr <= $ROWS + 1} {incr pr} {
        set RY($pr) $y
        set y [expr {$y + ($pr % 2 == 0 ? $W + 1.37 : $W + 0.9)}]
    }
    # the assignment map: point-symmetric pairs dealt in order of distance from the centre
    set cells {}
    set half [expr {$ROWS * $COLS / 2}]
    for {set ar 0} {$ar < $ROWS} {incr ar} {
        for {set ac 0} {$ac < $COLS} {incr ac} {
            if {$ar * $COLS + $ac >= $half} continue
            set dx [expr {($ac - ($COLS - 1) / 2.0) * $ux}]
            set dy [expr {($ar - ($ROWS - 1) / 2.0) * ($W + 1.135)}]
            lappend cells [list [format %.4f [expr {hypot($dx, $dy)}]] [expr {atan2($dy, $dx)}] $ar $ac]
        }
    }
    set cells [lsort -real -index 0 [lsort -real -index 1 $cells]]
    foreach net $nets { set dealt($net) 0 }
    set s 0
    foreach cell $cells {
        incr s
        set best ""
        foreach net $nets k $COUNTS {
            set need [expr {$k / 2.0 * $s / $half - $dealt($net)}]
            if {$dealt($net) < $k / 2 && ($best eq "" || $need > $bneed)} { set best $net; set bneed $need }
        }
        incr dealt($best)
        lassign $cell - - ar ac
        set MAP($ar,$ac) $best
        set MAP([expr {$ROWS - 1 - $ar}],[expr {$COLS - 1 - $ac}]) $best
    }
    for {set ar [expr {$ROWS - 1}]} {$ar >= 0} {incr ar -1} {
        set line ""
        for {set ac 0} {$ac < $COLS} {incr ac} { append line [format %-4s $MAP($ar,$ac)] }
        puts "$name map: $line"
    }
    # bus x of each net
    set jl 0; set jr 0
    foreach net $NETS {
        if {[lsearch $LEFT $net] >= 0} {
            set M($name,bus,$net) [expr {$X(0) - $L / 2.0 - 2.2 - $jl * 0.8}]; incr jl
        } else {
            set M($name,bus,$net) [expr {$X([expr {$COLS + 1}]) + $L / 2.0 + 2.2 + $jr * 0.8}]; incr jr
        }
    }
    set xa [expr {$X(0) - $L / 2.0 - 0.5}]
    set xb [expr {$X([expr {$COLS + 1}]) + $L / 2.0 + 0.5}]
    # units, source and drain ties, drain vias, tracks
    for {set pr 0} {$pr <= $ROWS + 1} {incr pr} {
        set s [expr {$pr % 2 == 0 ? 1 : -1}]
        set y0 $RY($pr)
        set yd [expr {$y0 + $s * 0.18}]
        set used [list $gate]
        for {set col 0} {$col <= $COLS + 1} {incr col} {
            set x $X($col)
            dev sky130_fd_pr__pfet_01v8_lvt $unit $x $y0 [expr {$s > 0 ? 0 : "v"}]
            set net dummy
            if {$pr >= 1 && $pr <= $ROWS && $col >= 1 && $col <= $COLS} {
                set net $MAP([expr {$pr - 1}],[expr {$col - 1}])
            }
            set ya [expr {$y0 + $s * ($W / 2.0 - 0.1)}]
            set yb [expr {$y0 + $s * ($W / 2.0 + 0.89)}]
            r metal1 [expr {$x - $sx - 0.115}] $ya [expr {$x - $sx + 0.115}] $yb
            if {$net eq "dummy"} {
                r metal1 [expr {$x + $sx - 0.115}] $ya [expr {$x + $sx + 0.115}] $yb
                r metal1 [expr {$x - $sx - 0.115}] [expr {$y0 - $s * ($W / 2.0 - 0.3)}] \
                    [expr {$x - $L / 2.0 + 0.02}] [expr {$y0 - $s * ($W / 2.0 + 0.255)}]
            } else {
                set ty [expr {$yd + $s * ([lsearch $NETS $net] - ($n - 1) / 2.0) * 0.42}]
                c metal1 [expr {$x + $sx}] $ty 0.13 0.16
                c metal2 [expr {$x + $sx}] $ty 0.16 0.14
                c via1 [expr {$x + $sx}] $ty 0.13 0.13
                if {[lsearch $used $net] < 0} { lappend used $net }
            }
        }
        set M($name,row,$pr,bot) [expr {$yd - ($n - 1) / 2.0 * 0.42 - 0.14}]
        set M($name,row,$pr,top) [expr {$yd + ($n - 1) / 2.0 * 0.42 + 0.14}]
        if {$pr < 1 || $pr > $ROWS} continue
        foreach net $used {
            set ty [expr {$yd + $s * ([lsearch $NETS $net] - ($n - 1) / 2.0) * 0.42}]
            set bx $M($name,bus,$net)
            if {$bx < $xa} {
                r metal2 [expr {$bx - 0.25}] [expr {$ty - 0.14}] $xb [expr {$ty + 0.14}]
            } else {
                r metal2 $xa [expr {$ty - 0.14}] [expr {$bx + 0.25}] [expr {$ty + 0.14}]
            }
            v2 $bx $ty
            set TY($pr,$net) $ty
            lappend YS($net) $ty
        }
    }
    # n-tap rails (vdd) between rows 2i and 2i+1, joined by metal-1 buses at both sides
    set tx0 [expr {$X(0) - $L / 2.0 - 0.29}]
    set tx1 [expr {$X([expr {$COLS + 1}]) + $L / 2.0 + 0.29}]
    set xl [expr {$X(0) - $L / 2.0 - 1.4}]
    set xr [expr {$X([expr {$COLS + 1}]) + $L / 2.0 + 1.4}]
    for {set pr 0} {$pr <= $ROWS} {incr pr 2} {
        set yc [expr {$RY($pr) + $W / 2.0 + 0.685}]
        r nsubdiff $tx0 [expr {$yc - 0.205}] $tx1 [expr {$yc + 0.205}]
        r nsubdiffcont [expr {$tx0 + 0.19}] [expr {$yc - 0.085}] [expr {$tx1 - 0.19}] [expr {$yc + 0.085}]
        r locali [expr {$tx0 + 0.11}] [expr {$yc - 0.085}] [expr {$tx1 - 0.11}] [expr {$yc + 0.085}]
        r viali [expr {$tx0 + 0.19}] [expr {$yc - 0.085}] [expr {$tx1 - 0.19}] [expr {$yc + 0.085}]
        r metal1 $xl [expr {$yc - 0.205}] $xr [expr {$yc + 0.205}]
        lappend rails $yc
    }
    set M($name,vddlo) [expr {[lindex $rails 0] - 0.205}]
    set M($name,vddhi) [expr {[lindex $rails end] + 0.205}]
    r metal1 $xl $M($name,vddlo) [expr {$xl + 0.8}] $M($name,vddhi)
    r metal1 [expr {$xr - 0.8}] $M($name,vddlo) $xr $M($name,vddhi)
    set M($name,vddl) [expr {$xl + 0.4}]
    set M($name,vddr) [expr {$xr - 0.4}]
    # gate rails between rows 2i+1 and 2i+2, tied to both rows' gate-net tracks every other gap
    for {set pr 1} {$pr < $ROWS} {incr pr 2} {
        set ya [expr {$RY($pr) + $W / 2.0 + 0.025}]
        set yb [expr {$RY([expr {$pr + 1}]) - $W / 2.0 - 0.025}]
        r metal1 [expr {$X(1) - $L / 2.0 + 0.02}] $ya [expr {$X($COLS) + $L / 2.0 - 0.02}] $yb
        for {set col 1} {$col < $COLS} {incr col 2} {
            set xs [expr {$X($col) + $ux / 2.0}]
            c via1 $xs [expr {($ya + $yb) / 2.0}] 0.13 0.13
            r metal2 [expr {$xs - 0.14}] [expr {$TY($pr,$gate) - 0.14}] [expr {$xs + 0.14}] [expr {$TY([expr {$pr + 1}],$gate) + 0.14}]
        }
    }
    # the n-well over the whole grid, and the buses
    set M($name,x0) [expr {$X(0) - $L / 2.0 - 0.6}]
    set M($name,x1) [expr {$X([expr {$COLS + 1}]) + $L / 2.0 + 0.6}]
    set M($name,y0) [expr {$RY(0) - $W / 2.0 - 0.42}]
    set M($name,y1) [expr {$RY([expr {$ROWS + 1}]) + $W / 2.0 + 0.42}]
    r nwell $M($name,x0) $M($name,y0) $M($name,x1) $M($name,y1)
    foreach net $NETS {
        set ys [lsort -real $YS($net)]
        set M($name,lo,$net) [lindex $ys 0]
        set M($name,hi,$net) [lindex $ys end]
        set bx $M($name,bus,$net)
        r metal3 [expr {$bx - 0.2}] [expr {[lindex $ys 0] - 0.165}] [expr {$bx + 0.2}] [expr {[lindex $ys end] + 0.165}]
    }
}

set NETS [list pr y vsn db4 db3 db2 db1 db0 dbd]
set COUNT [concat $N_REF $N_R4 $N_BASE $N_BAND $N_DUM]
mirror main 4 2 $ROWS $COLS $NETS $COUNT 0 0 {pr y}

# ---- Switch column, right of the buses ---------------------------------------------------------------
# One row a band: MSBk (vsn side) and MDBk (vss side) share the line dbk, which runs left in a free
# lane between two array rows to its bus; the trim pairs MTS4/MTD4 and MTS3/MTD3 sit in the band4 and
# band3 rows, on the same gate lines; then the inverter MIkP/MIkN. The gate lines run above each row.
# Lanes: the middle of the gaps between the array rows' tracks (every other one is used).
set SXM 110.5                   ;# MSB centre
set SXD [expr {$SXM + 5.34}]    ;# MDB
set SXT [expr {$SXD + 6.0}]     ;# MTS (band4 and band3 rows)
set SXU [expr {$SXT + 5.34}]    ;# MTD
set SXP [expr {$SXU + 4.2}]     ;# inverter PMOS
set SXN [expr {$SXP + 3.4}]     ;# inverter NMOS
set SXNT [expr {$SXP + 1.75}]   ;# n-tap strip
set SXPT [expr {$SXN + 1.75}]   ;# p-tap strip
proc lane {pr} { global M; expr {($M(main,row,$pr,top) + $M(main,row,[expr {$pr + 1}],bot)) / 2.0} }
set ROWSW {
    4 4 10 band4 nb4 MSB4 MDB4 MI4P MI4N
    3 2 8  band3 nb3 MSB3 MDB3 MI3P MI3N
    2 1 6  band2 nb2 MSB2 MDB2 MI2P MI2N
    1 1 4  band1 nb1 MSB1 MDB1 MI1P MI1N
    0 1 2  band0 nb0 MSB0 MDB0 MI0P MI0N
    d 1 0  dlsb  ndl MSBD MDBD MIDP MIDN
}
set SWTOP 0; set SWBOT 1e9
foreach {k W pr bnet nnet msb mdb mip min} $ROWSW {
    set z [expr {$pr > 0 ? [lane $pr] : $M(main,row,1,bot) - 1.2}]
    set y [expr {$z - $W / 4.0}]
    set dnet [expr {$k eq "d" ? "dbd" : "db$k"}]
    fet $msb pfet_01v8 $W 0.15 8 $SXM $y al [expr {$SXM - 1.92 - $M(main,bus,$dnet)}] bl 0.9 br 0.13
    fet $mdb pfet_01v8 $W 0.15 8 $SXD $y
    h2 [expr {$SXM + 1.92}] [expr {$SXD - 1.92}] [expr {$y + $W / 4.0}]
    set yc $y
    fet $mip pfet_01v8 0.84 0.15 1 $SXP $yc br [expr {$SXNT + 0.16 - $SXP - 0.22}]
    v1 $SXNT $yc
    fet $min nfet_01v8 0.42 0.15 1 $SXN $yc br [expr {$SXPT + 0.16 - $SXN - 0.22}]
    v1 $SXPT $yc
    set ybd [expr {$z + $W / 4.0 + 1.25}]
    set ynb [expr {$ybd + 0.6}]
    set gl [list $F($mdb,g) $F($mip,g) $F($min,g)]
    set nl [list $F($msb,g) $F($mip,al) $F($min,al)]
    if {$k eq "4" || $k eq "3"} {
        fet MTS$k pfet_01v8 1 0.15 8 $SXT $y bl 0.13 br 0.9
        fet MTD$k pfet_01v8 1 0.15 8 $SXU $y bl 0.9 br 0.13 ar 0.7
        h2 [expr {$SXT + 1.92}] [expr {$SXU - 1.92}] [expr {$y + 0.25}]
        lappend gl $F(MTD$k,g)
        lappend nl $F(MTS$k,g)
        set T$k [expr {$k eq "4" ? $F(MTS$k,al) : $F(MTD$k,ar)}]
        set VSN2($k) $F(MTS$k,br)
        set VSS2($k) $F(MTD$k,bl)
    }
    foreach P $gl { up $P $ybd }
    foreach P $nl { up $P $ynb }
    set SWIN($bnet) $ybd
    h2 [px $F($mdb,g)] [px $F($min,g)] $ybd
    h2 [px $F($msb,g)] [px $F($min,al)] $ynb
    set VSN1($k) $F($msb,bl)
    set VSS1($k) $F($mdb,br)
    set SWTOP [expr {max($SWTOP, $ynb + 0.5)}]
    set SWBOT [expr {min($SWBOT, $y - $W * 0.75 - 0.6)}]
    # the bus reaches the lane
    set bx $M(main,bus,$dnet)
    v2 $bx $z
    r metal3 [expr {$bx - 0.2}] [expr {min($z, $M(main,lo,$dnet)) - 0.165}] [expr {$bx + 0.2}] [expr {max($z, $M(main,hi,$dnet)) + 0.165}]
}

# the column's n-well with three n-tap strips (vdd, tied to the array's vdd bus above the rows) and
# the p-tap strip of the inverters' NMOS (vss)
proc tapstrip {kind x y0 y1} {
    set d [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    r $d [expr {$x - 0.205}] $y0 [expr {$x + 0.205}] $y1
    r ${d}cont [expr {$x - 0.085}] [expr {$y0 + 0.19}] [expr {$x + 0.085}] [expr {$y1 - 0.19}]
    r locali [expr {$x - 0.085}] [expr {$y0 + 0.11}] [expr {$x + 0.085}] [expr {$y1 - 0.11}]
    r viali [expr {$x - 0.085}] [expr {$y0 + 0.19}] [expr {$x + 0.085}] [expr {$y1 - 0.19}]
    r metal1 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
}
set SXT1 [expr {$SXM - 3.2}]
set SXT2 [expr {$SXD + 2.75}]
r nwell [expr {$SXT1 - 0.4}] $SWBOT [expr {$SXNT + 0.4}] $SWTOP
foreach x [list $SXT1 $SXT2 $SXNT] {
    tapstrip n $x [expr {$SWBOT + 0.3}] [expr {$SWTOP - 0.3}]
    r metal1 [expr {$x - 0.2}] [expr {$SWTOP - 0.5}] [expr {$x + 0.2}] [expr {$SWTOP + 0.5}]
}
r metal1 $M(main,vddr) [expr {$SWTOP + 0.1}] [expr {$SXNT + 0.2}] [expr {$SWTOP + 0.5}]
tapstrip p $SXPT [expr {$SWBOT + 0.3}] [expr {$SWTOP - 0.3}]


# ---- Reference, start-up and enable: a stack left of the array ----------------------------------------
# MR2 and MR1 at the top (their nodes x and y short to RREF and the y bus), the start-up and the enable
# pull-downs below, the three PMOS (MIP, MRPU, MSP) at the bottom in their own well. Trunks: vss, vdd
# and en on the left; enb, st, x, y and pr on the right, pr and y joined to the array's buses.
set RX -17.0
array set RT {vss -28.0 vdd -27.2 en -26.4 enb -8.8 st -8.0 x -7.2 y -6.4 pr -5.6}
set SY [expr {$M(main,y1) - 2.0}]
# p-taps every two MR2 and every four MR1, so that no n-diffusion is 15 um from a tap (LU.2)
foreach nm {MR2a MR2b - MR2c MR2d - MR1a MR1b MR1c MR1d - MR1e MR1f MR1g MR1h -} {
    if {$nm eq "-"} { stap p [expr {$RX - 6.5}] [expr {$RX + 6.5}] vss $RT(vss); continue }
    if {[string match MR2* $nm]} {
        sfet $nm nfet_01v8_lvt 5 0.5 16 $RX
        hang $nm {ar x br pr g y}
    } else {
        sfet $nm nfet_01v8_lvt 2 2 4 $RX
        hang $nm {al vss br y g x}
    }
}
foreach nm {MSUa MSUb MSUc MSUd} {
    sfet $nm nfet_01v8 0.42 4 2 $RX
    hang $nm {al vss br pr g st}
}
stap p [expr {$RX - 6.5}] [expr {$RX + 6.5}] vss $RT(vss)
sfet MSN nfet_01v8_lvt 1 1 1 $RX;   hang MSN {al vss br st g x}
sfet MSD nfet_01v8 0.5 0.15 1 $RX;  hang MSD {al vss br st g enb}
sfet MXD nfet_01v8 2 0.15 1 $RX;    hang MXD {al vss br x g enb}
sfet MYD nfet_01v8 2 0.15 1 $RX;    hang MYD {al vss br y g enb}
sfet MIN nfet_01v8 0.5 0.15 1 $RX;  hang MIN {al vss br enb g en}
stap p [expr {$RX - 6.5}] [expr {$RX + 6.5}] vss $RT(vss)
set RWELL [expr {$SY + 0.3}]
set SY [expr {$SY - 0.6}]
sfet MIP pfet_01v8 1 0.15 1 $RX;    hang MIP {al vdd br enb g en}
sfet MRPU pfet_01v8 2 0.15 1 $RX;   hang MRPU {al vdd br pr g en}
sfet MSP pfet_01v8 0.42 8 1 $RX;    hang MSP {al vdd br st g enb}
stap n [expr {$RX - 6.5}] [expr {$RX + 6.5}] vdd $RT(vdd)
r nwell [expr {$RX - 6.9}] [expr {$SY + 0.4}] [expr {$RX + 6.9}] $RWELL
set RBOT $SY
puts "reference stack bottom $RBOT"

# RREF, one straight resistor (L as in the schematic, so no extra heads) beside the stack: its foot
# is x, hooked to the x trunk below the stack; its head goes to the guard ring (vss)
set RRL 44.6
set RRY [expr {$RBOT - 1.55 + $RRL / 2.0 + 1.0}]
set RRX -31.3
dev sky130_fd_pr__res_high_po_5p73 [list l $RRL nx 1 guard 0] $RRX $RRY
v1 $RRX [expr {$RRY - $RRL / 2.0 - 1.0}]
hook [list $RRX [expr {$RRY - $RRL / 2.0 - 1.0}]] $RT(x) x
set RREFVSS [list $RRX [expr {$RRY + $RRL / 2.0 + 1.0}]]
# pr and y trunks join the array's buses in free lanes
foreach {net li} {pr 3 y 5} {
    set yl [lane $li]
    hook [list $RT($net) $yl] $M(main,bus,$net) $net
    v2 $RT($net) $yl
    lappend HY($net,$RT($net)) $yl
}
foreach net {vss vdd en enb st x y pr} { trunk $net $RT($net) }
set REN $RT(en); set RENB $RT(enb); set RVDD $RT(vdd); set RVSS $RT(vss)

# ---- The column's trunks, its input lines and its collectors below the rows ---------------------------
set SWIN_X [expr {$SXPT + 1.5}]
set YTOP [expr {$M(main,y1) + 4.0}]
set i 0
foreach {k W pr bnet nnet msb mdb mip min} $ROWSW {
    set xin [expr {$SWIN_X + $i * 0.8}]
    hook [list [px $F($min,g)] $SWIN($bnet)] $xin $bnet
    trunk $bnet $xin $YTOP
    set PORT($bnet) [list $xin $YTOP]
    incr i
}
set YC1 [expr {$SWBOT - 0.6}]
set YC2 [expr {$YC1 - 0.6}]
set YC3 [expr {$YC2 - 0.6}]
set YC4 [expr {$YC3 - 0.6}]
foreach {arr net yc} {VSN1 vsn YC1 VSS1 vss YC2 VSN2 vsn YC1 VSS2 vss YC2} {
    set ys [list [set $yc]]
    foreach k [array names $arr] { set P [set ${arr}($k)]; v2 [px $P] [py $P]; lappend ys [py $P] }
    set x [px $P]
    v2 $x [set $yc]
    r metal3 [expr {$x - 0.2}] [expr {[set $yc] - 0.165}] [expr {$x + 0.2}] [expr {[lindex [lsort -real $ys] end] + 0.165}]
}
v2 [px $T4] [py $T4]; v2 [px $T4] $YC3
r metal3 [expr {[px $T4] - 0.2}] [expr {$YC3 - 0.165}] [expr {[px $T4] + 0.2}] [expr {[py $T4] + 0.165}]
v2 [px $T3] [py $T3]; v2 [px $T3] $YC4
r metal3 [expr {[px $T3] - 0.2}] [expr {$YC4 - 0.165}] [expr {[px $T3] + 0.2}] [expr {[py $T3] + 0.165}]

# ---- V-to-I grid below the column ---------------------------------------------------------------
mirror vtoi 2 1 8 13 {pv vsn t4 t3} [list $N_PV $N_T0 $N_T4 $N_T3] 112 -33 {pv}
set XDN 146.0                   ;# the diode stack's vsn trunk (left field)
h2 $M(main,bus,vsn) $XDN $YC1
foreach x [list $M(main,bus,vsn) $M(vtoi,bus,vsn) $XDN] { v2 $x $YC1 }
h2 [px $VSS1(4)] 156.5 $YC2
v2 156.5 $YC2
h2 [px $T4] $M(vtoi,bus,t4) $YC3
v2 $M(vtoi,bus,t4) $YC3
h2 [px $T3] $M(vtoi,bus,t3) $YC4
v2 $M(vtoi,bus,t3) $YC4
foreach {net yc} {vsn YC1 t4 YC3 t3 YC4} {
    set bx $M(vtoi,bus,$net)
    r metal3 [expr {$bx - 0.2}] $M(vtoi,hi,$net) [expr {$bx + 0.2}] [expr {[set $yc] + 0.165}]
}
set bx $M(main,bus,vsn)
r metal3 [expr {$bx - 0.2}] -4.765 [expr {$bx + 0.2}] $M(main,lo,vsn)

# ---- V-to-I drivers: MV, MVEN, MPVPU and RV, a stack left of the V-to-I grid ------------------------
# MV's drain pv runs straight into the grid's pv bus; RV (below) joins MV's source vr and MVEN's
# drain nv.
array set RT [list vctrl 90.4 vss 91.2 nv 92.0 vr 92.8 vdd 93.6 en 107.7 pv $M(vtoi,bus,pv)]
set VX 99.5
set SY -4.2
stap p [expr {$VX - 4.5}] [expr {$VX + 4.5}] vss $RT(vss)
foreach nm {MVa MVb} {
    sfet $nm nfet_01v8_lvt 4 0.5 8 $VX
    hang $nm {al vr br pv g vctrl}
}
sfet MVEN nfet_01v8 4 0.15 8 $VX; hang MVEN {al vss bl nv g en}
stap p [expr {$VX - 4.5}] [expr {$VX + 4.5}] vss $RT(vss)
set VWELL [expr {$SY + 0.3}]
set SY [expr {$SY - 0.6}]
sfet MPVPU pfet_01v8 0.5 0.15 1 $VX; hang MPVPU {al vdd br pv g en}
stap n [expr {$VX - 4.5}] [expr {$VX + 4.5}] vdd $RT(vdd)
r nwell [expr {$VX - 4.9}] [expr {$SY + 0.4}] [expr {$VX + 4.9}] $VWELL
# RV, one straight resistor along the foot of the block, its ends hooked to the vr and nv trunks
set RVL 42.5
set RVX [expr {84.0 - $RVL / 2.0 - 1.0}]
set RVY -33.0
dev sky130_fd_pr__res_high_po_1p41 [list l $RVL nx 1 guard 0] $RVX $RVY 90
set xe [expr {$RVX + $RVL / 2.0 + 1.0}]
set xw [expr {$RVX - $RVL / 2.0 - 1.0}]
v1 $xe [expr {$RVY + 0.25}]; hook [list $xe [expr {$RVY + 0.25}]] $RT(vr) vr
v1 $xw [expr {$RVY - 0.25}]; hook [list $xw [expr {$RVY - 0.25}]] $RT(nv) nv
puts "driver stack bottom $SY"
set YBOT -41.0
foreach net {vss nv vr vdd en pv} { trunk $net $RT($net) }
trunk vctrl $RT(vctrl) $YBOT
set PORT(vctrl) [list $RT(vctrl) $YBOT]
set VEN $RT(en); set VVDD $RT(vdd); set VVSS $RT(vss)

# ---- Output diodes and the vsn/vsp pull-down and pull-up: two stacks at the right edge --------------
# MDN and MDM (16 fingers of 4.6/1.2 each) are each drawn as two rows of 8 fingers, in the order
# MDN MDM | MDM MDN from the top (a common centroid in y: both pairs centre on the middle p-tap), in
# the free field above the vsn and vsp port lines; p-taps above, between and below the pairs. Every
# row is the same device, hooked alike to the vsn, vsp and vss trunks that run up through the field.
# The pull-down, the pull-up and MDP hang in the stack below the port lines.
array set RT [list vsn $XDN vsp 146.8 en 147.6 enb 148.4 vss 156.5 vdd 157.3]
set DX 153.0
set SY 28.0
stap p [expr {$DX - 6.5}] [expr {$DX + 6.5}] vss $RT(vss)
foreach {nm d} {MDNa vsn MDMa vsp - - MDMb vsp MDNb vsn} {
    if {$nm eq "-"} { stap p [expr {$DX - 6.5}] [expr {$DX + 6.5}] vss $RT(vss); continue }
    sfet $nm nfet_01v8 4.6 1.2 8 $DX al 0.13 br 0.13
    hang $nm [list ar vss bl $d g vsn]
}
stap p [expr {$DX - 6.5}] [expr {$DX + 6.5}] vss $RT(vss)
puts "diode pairs bottom $SY"
if {$SY < -2.0} { error "band_array: the MDN/MDM pairs reach the port lines ($SY)" }
set SY -4.2
sfet MVSNPD nfet_01v8 1 0.15 1 $DX; hang MVSNPD {al vsn br vss g enb}
stap p [expr {$DX - 5.5}] [expr {$DX + 5.5}] vss $RT(vss)
set DWELL [expr {$SY + 0.3}]
set SY [expr {$SY - 0.6}]
sfet MVSPPU pfet_01v8 1 0.15 1 $DX; hang MVSPPU {al vsp br vdd g en}
sfet MDP pfet_01v8 4 0.3 16 $DX;    hang MDP {ar vdd bl vsp g vsp}
stap n [expr {$DX - 5.5}] [expr {$DX + 5.5}] vdd $RT(vdd)
r nwell [expr {$DX - 5.9}] [expr {$SY + 0.4}] [expr {$DX + 5.9}] $DWELL
puts "diode stack bottom $SY"
foreach net {en enb vdd} { trunk $net $RT($net) }
trunk vsn $RT(vsn) $YC1
trunk vss $RT(vss) $YC2
trunk vsp $RT(vsp) 54.0
set DEN $RT(en); set DENB $RT(enb); set DVDD $RT(vdd); set DVSS $RT(vss)

# ---- Filter and hold caps in metal 3/4 over the mirror grid (whose wiring stays in metal 1 and 2) -----
# CPR's bottom plate (pr) reaches the pr bus in metal 3; the vdd top plates of CPR and CFP are joined
# in metal 4 over the top (clear of CPR's bottom-plate strip) and drop to the vdd line; CFP's bottom (vsp) runs in metal 4 to the vsp trunk, CFN's top
# (vsn) to the vsn bus and its bottom (vss) to the drivers' vss trunk, under the array.
set MIM sky130_fd_pr__cap_mim_m3_1
dev $MIM {w 28.3 l 28.3 bconnect 0} 17.5 50.5
r metal3 -3.4 49.8 3.0 50.2
dev $MIM {w 16 l 16} 88.0 54.0
dev $MIM {w 16 l 16} 88.0 20.0
r metal4 20.0 64.0 20.6 66.6
r metal4 20.0 66.0 85.6 66.6
r metal4 85.0 61.0 85.6 66.6
r metal4 96.43 53.8 147.0 54.2
v3 146.8 54.0
r metal4 82.0 -4.8 82.6 13.0
r metal4 82.0 -4.8 102.4 -4.4
v3 102.2 -4.6
r metal4 96.43 -4.0 96.91 12.5
r metal4 91.0 -4.0 96.91 -3.6
v3 91.2 -3.8
r metal3 91.0 -4.5 91.4 -3.8

# ---- vdd, en and enb lines in metal 4 along the bottom; the p-tap guard ring (vss) --------------------
set YV4 -37.0; set YE4 -37.8; set YEB4 -38.6
set XGL -36.5; set XGR 160.5; set YGB -40.5; set YGT [expr {$M(main,y1) + 2.1}]
r metal4 [expr {$XGL - 0.5}] [expr {$YV4 - 0.2}] $DVDD [expr {$YV4 + 0.2}]
r metal4 [expr {$XGL - 0.5}] [expr {$YE4 - 0.2}] $DEN [expr {$YE4 + 0.2}]
r metal4 $RENB [expr {$YEB4 - 0.2}] $DENB [expr {$YEB4 + 0.2}]
r metal4 3.0 $YV4 3.6 36.8
# a trunk (metal 3) down to a metal-4 line
proc drop {x y0 y} { r metal3 [expr {$x - 0.2}] [expr {$y - 0.19}] [expr {$x + 0.2}] $y0; v3 $x $y }
foreach {net x y} [list vdd $RVDD $YV4 vdd $VVDD $YV4 vdd $DVDD $YV4 en $REN $YE4 en $VEN $YE4 en $DEN $YE4 \
                      enb $RENB $YEB4 enb $DENB $YEB4] {
    drop $x [tlow $net $x] $y
}
# vdd of the grids: their metal-1 side buses down to the vdd line, then via1, via2, via3 side by side
proc m1up {x y} {
    v1 $x $y; h2 $x [expr {$x + 0.7}] $y; v2 [expr {$x + 0.7}] $y
    r metal3 [expr {$x + 0.5}] [expr {$y - 0.19}] [expr {$x + 1.6}] [expr {$y + 0.19}]; v3 [expr {$x + 1.4}] $y
}
foreach g {main vtoi} {
    set x $M($g,vddl)
    r metal1 [expr {$x - 0.4}] $YV4 [expr {$x + 0.4}] $M($g,vddlo)
    m1up $x $YV4
}
# the ring
set RW 0.41
tap p $XGL $YGB $XGR [expr {$YGB + $RW}]
tap p $XGL [expr {$YGT - $RW}] $XGR $YGT
tap p $XGL $YGB [expr {$XGL + $RW}] $YGT
tap p [expr {$XGR - $RW}] $YGB $XGR $YGT
set YR [expr {$YGB + $RW / 2.0}]
proc ring {x y} { v2 $x $y; h2 $x [expr {$x + 0.7}] $y; v1 [expr {$x + 0.7}] $y }
foreach x [list $RVSS $VVSS $DVSS] {
    r metal3 [expr {$x - 0.2}] [expr {$YR - 0.19}] [expr {$x + 0.2}] [tlow vss $x]
    ring $x $YR
}
r metal1 $XGL [expr {[py $RREFVSS] - 0.2}] [px $RREFVSS] [expr {[py $RREFVSS] + 0.2}]
r metal1 [expr {$SXPT - 0.2}] [expr {$SWTOP - 0.5}] [expr {$SXPT + 0.2}] $YGT

# ---- Ports, in the schematic's order ------------------------------------------------------------
h2 $XDN 162.0 -2.4;  v2 $XDN -2.4
h2 146.8 162.0 -3.0; v2 146.8 -3.0
proc pin {n name layer x0 y0 x1 y1} {
    box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    label $name c $layer
    port make $n
}
pin 1 vctrl metal3 [expr {[px $PORT(vctrl)] - 0.2}] [expr {$YBOT - 0.16}] [expr {[px $PORT(vctrl)] + 0.2}] [expr {$YBOT + 0.3}]
set n 2
foreach b {band4 band3 band2 band1 band0 dlsb} {
    set x [px $PORT($b)]
    pin $n $b metal3 [expr {$x - 0.2}] [expr {$YTOP - 0.3}] [expr {$x + 0.2}] [expr {$YTOP + 0.16}]
    incr n
}
pin 8 en metal4 [expr {$XGL - 0.5}] [expr {$YE4 - 0.2}] [expr {$XGL + 0.3}] [expr {$YE4 + 0.2}]
pin 9 vsn metal2 161.5 -2.54 162.1 -2.26
pin 10 vsp metal2 161.5 -3.14 162.1 -2.86
pin 11 vdd metal4 [expr {$XGL - 0.5}] [expr {$YV4 - 0.2}] [expr {$XGL + 0.3}] [expr {$YV4 + 0.2}]
pin 12 vss metal1 $XGL 10.0 [expr {$XGL + $RW}] 11.0

select top cell
gds write band_array.gds
quit -noprompt
