# =============================================================================
# csa.tcl  --  layout of the folded-cascode charge amplifier
# =============================================================================

# -----------------------------------------------------------------------------
# Device sizes, as in cells/csa.sch (W is the total width in um)
# -----------------------------------------------------------------------------

#   name  model                          W      L     nf
set sizes {
    M1    sky130_fd_pr__nfet_01v8_lvt    140    0.15  28
    M18   sky130_fd_pr__nfet_01v8_lvt    100    0.15  20
    M2    sky130_fd_pr__pfet_01v8        570    0.5   57
    M3    sky130_fd_pr__pfet_01v8        100    0.5   10
    M4    sky130_fd_pr__nfet_01v8        20     0.5   4
    M5    sky130_fd_pr__nfet_01v8        30     4     6
    M6    sky130_fd_pr__pfet_01v8        10     0.5   1
    M7    sky130_fd_pr__nfet_01v8        5      1     1
    M8    sky130_fd_pr__nfet_01v8        5      4     1
    M9    sky130_fd_pr__pfet_01v8        0.42   1     1
    M10   sky130_fd_pr__nfet_01v8        2      1     1
    M11   sky130_fd_pr__nfet_01v8        2      4     1
    M12   sky130_fd_pr__nfet_01v8        0.7    4     1
    M13   sky130_fd_pr__pfet_01v8        4      1     1
    M14   sky130_fd_pr__pfet_01v8        4      4     1
    M15   sky130_fd_pr__nfet_01v8        1      0.15  2
}

# Cf and Ctest units (cap_mim_m3_1, square, um)
set cap_side 5

foreach {name model width length fingers} $sizes {
    set model_of($name) $model
    set finger($name)   [expr {double($width) / $fingers}]
    set length_of($name) $length
    set nf($name)       $fingers
}

set rails_left  {}
set rails_right {}

set out_gds build/layout/csa.gds

# -----------------------------------------------------------------------------
# Drawing helpers (um, on the 5 nm grid)
# -----------------------------------------------------------------------------

proc r {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [r $x1]um [r $y1]um [r $x2]um [r $y2]um
    paint $layer
}

proc crect {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# m1 and m2 reach further along their wires: v vertical, h horizontal
proc via1 {x y {m1dir v} {m2dir h}} {
    if {$m1dir == "v"} {crect m1 $x $y 0.26 0.36} else {crect m1 $x $y 0.36 0.26}
    if {$m2dir == "h"} {crect m2 $x $y 0.36 0.26} else {crect m2 $x $y 0.26 0.36}
    crect via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    crect m2 $x $y 0.38 0.38
    crect m3 $x $y 0.4 0.4
    crect via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    crect m3 $x $y 0.42 0.42
    crect m4 $x $y 0.42 0.42
    crect via3 $x $y 0.32 0.32
}

proc via4 {x y} {
    crect m4 $x $y 1.2 1.2
    crect m5 $x $y 1.6 1.6
    crect via4 $x $y 1.18 1.18
}

# Magic keeps one contact type per spot, so stacked vias are staggered
# via1 at x y, via2 offset by dx dy; m1dir as for via1
proc via12 {x y {dx 0} {dy 0.45} {m1dir h}} {
    set x2 [expr {$x + $dx}]
    set y2 [expr {$y + $dy}]
    rect m2 [expr {min($x, $x2) - 0.19}] [expr {min($y, $y2) - 0.19}] \
        [expr {max($x, $x2) + 0.19}] [expr {max($y, $y2) + 0.19}]
    via1 $x $y $m1dir [expr {$dx == 0 ? "v" : "h"}]
    via2 $x2 $y2
}

proc pin {name layer x y {width 0.4} {height 0.4}} {
    crect $layer $x $y $width $height
    box values [r [expr {$x - 0.05}]]um [r [expr {$y - 0.05}]]um \
        [r [expr {$x + 0.05}]]um [r [expr {$y + 0.05}]]um
    label $name c $layer
}

# tap strips: diffusion, li and m1, along x (h) or y (v)
proc tapstrip {kind direction at start end} {
    set wire [expr {$direction eq "v" ? "vwire" : "hwire"}]
    set diffusion [expr {$kind == "p" ? "psd" : "nsd"}]
    set contact [expr {$kind == "p" ? "psc" : "nsc"}]
    $wire $diffusion $at [expr {$start - 0.205}] [expr {$end + 0.205}] 0.41
    $wire li $at [expr {$start - 0.085}] [expr {$end + 0.085}] 0.17
    $wire $contact $at [expr {$start + 0.3}] [expr {$end - 0.3}] 0.17
    $wire mcon $at [expr {$start + 0.3}] [expr {$end - 0.3}] 0.17
    $wire m1 $at [expr {$start - 0.115}] [expr {$end + 0.115}] 0.23
}

# tap ring on the centre line x1 y1 x2 y2
proc ring {kind x1 y1 x2 y2} {
    tapstrip $kind h $y1 $x1 $x2
    tapstrip $kind h $y2 $x1 $x2
    tapstrip $kind v $x1 $y1 $y2
    tapstrip $kind v $x2 $y1 $y2
}

# -----------------------------------------------------------------------------
# Kit devices and their finger geometry
# -----------------------------------------------------------------------------

# Name that the kit's generator gives a device cell, as gencell_create does
proc gencell_name {model parameters} {
    set parameters [dict merge [sky130::${model}_defaults] $parameters]
    catch {set parameters [sky130::${model}_check $parameters]}
    return [list ${model}_[magic::get_gencell_hash $parameters] $parameters]
}

# Places a device with its left edge at x and its diffusion centred on cy.
proc place {inst model wf l nf x cy} {
    global G
    # Magic names a generated cell by a short hash of its parameter values and
    # redraws into a cell of the same name, so two different devices can end
    # up sharing one; a spare parameter breaks the tie.
    set parameters [dict create w [r $wf] l $l nf $nf guard 0]
    for {set try 1} {$try <= 20} {incr try} {
        lassign [gencell_name $model $parameters] name full
        if {[cellname list exists $name] == 0} break
        if {[cellname list property $name parameters] eq $full} break
        dict set parameters tag $try
    }
    box values [r $x]um [r $cy]um [r $x]um [r $cy]um
    magic::gencell sky130::$model $inst {*}$parameters
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    if {abs($x2 - $x1 - [devwidth_of $model $l $nf]) > 0.01} {
        error "device $inst was not drawn as asked"
    }
    move to [r $x]um [r [expr {$cy - ($y2 - $y1) / 2.0}]]um
    lassign [box values] x1 y1 x2 y2
    select clear
    set pmos [string match *pfet* $model]
    set diffw [expr {$x2 - $x1 - ($pmos ? 0.36 : 0.0)}]
    set G($inst,cx)    [expr {($x1 + $x2) / 2.0}]
    set G($inst,cy)    [expr {($y1 + $y2) / 2.0}]
    set G($inst,x1)    $x1
    set G($inst,x2)    $x2
    set G($inst,y1)    $y1
    set G($inst,y2)    $y2
    set G($inst,w)     $wf
    set G($inst,nf)    $nf
    set G($inst,pitch) [expr {($diffw - 0.29) / $nf}]
    set G($inst,s0)    [expr {$G($inst,cx) - $diffw / 2.0 + 0.145}]
    set G($inst,pad)   [expr {$wf / 2.0 + ($pmos ? 0.32 : 0.275)}]
    set G($inst,padw)  [expr {max($l - 0.16, 0.17) + 0.12}]
    set G($inst,alt)   [expr {$l < 0.26 && $nf > 1}]
}

proc stripe {inst i} {
    global G
    return [expr {$G($inst,s0) + $i * $G($inst,pitch)}]
}

proc gate {inst i} {
    global G
    return [expr {$G($inst,s0) + ($i + 0.5) * $G($inst,pitch)}]
}

# y of the gate pads: side 1 above the diffusion, -1 below
proc pady {inst side} {
    global G
    return [expr {$G($inst,cy) + $side * $G($inst,pad)}]
}

# width of a device before it is placed
proc devwidth_of {model l count} {
    if {$count > 1 && $l < 0.185} {set l 0.19}
    set width [expr {$count * ($l + 0.29) + 0.29}]
    if {[string match *pfet* $model]} {set width [expr {$width + 0.36}]}
    return $width
}

proc devwidth {device count} {
    global model_of length_of
    return [devwidth_of $model_of($device) $length_of($device) $count]
}

proc has_pad {inst i side} {
    global G
    if {!$G($inst,alt)} {return 1}
    return [expr {($i % 2 == 1) == ($side == 1)}]
}

# m1 strap over the gate pads of one side, stretched to x1 and x2
proc gatestrap {inst side {x1 {}} {x2 {}}} {
    global G
    set xs {}
    for {set i 0} {$i < $G($inst,nf)} {incr i} {
        if {[has_pad $inst $i $side]} {lappend xs [gate $inst $i]}
    }
    set half [expr {$G($inst,padw) / 2.0}]
    set lo [expr {[tcl::mathfunc::min {*}$xs] - $half}]
    set hi [expr {[tcl::mathfunc::max {*}$xs] + $half}]
    if {$x1 != {}} {set lo [expr {min($lo, $x1)}]}
    if {$x2 != {}} {set hi [expr {max($hi, $x2)}]}
    if {$hi - $lo < 0.5} {set hi [expr {$lo + 0.5}]}
    hwire m1 [pady $inst $side] $lo $hi 0.23
}

# One gate strap over neighbours whose pads may sit at different heights:
# each keeps its own strap, joined by m1 jogs in the gaps between them.
proc gatejoin {side insts} {
    global G
    set last [expr {[llength $insts] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        set inst [lindex $insts $k]
        set lo {}
        set hi {}
        if {$k > 0} {
            set lo [expr {($G([lindex $insts [expr {$k - 1}]],x2) + $G($inst,x1)) / 2}]
        }
        if {$k < $last} {
            set next [lindex $insts [expr {$k + 1}]]
            set hi [expr {($G($inst,x2) + $G($next,x1)) / 2}]
            vwire m1 $hi [pady $inst $side] [pady $next $side] 0.23
        }
        gatestrap $inst $side $lo $hi
    }
}

# y of the strap that gatejoin drew over x
proc joined_y {side insts x} {
    global G
    foreach inst $insts {
        if {$x < $G($inst,x2) + 0.3} {return [pady $inst $side]}
    }
    return [pady [lindex $insts end] $side]
}

# m2 track at y over the stripes i0, i0+step, ... of a device, with via1 on each
proc track {inst y i0 step {x1 {}} {x2 {}}} {
    global G
    set xs {}
    for {set i $i0} {$i <= $G($inst,nf)} {incr i $step} {
        lappend xs [stripe $inst $i]
        via1 [stripe $inst $i] $y
    }
    set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
    set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
    if {$x1 != {}} {set lo [expr {min($lo, $x1)}]}
    if {$x2 != {}} {set hi [expr {max($hi, $x2)}]}
    hwire m2 $y $lo $hi
}

# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------

cellname create csa
load csa
units microns
box values 0 0 0 0

# -----------------------------------------------------------------------------
# Cf and Ctest array
# -----------------------------------------------------------------------------

# Six by five units: Cf (C1 to C4) as a string of four across the middle
# row, the two Ctest strings (C5 to C8, C9 to C12) in the rows above and
# below it, and a ring of dummies with both plates on vss. Each string runs
# left to right, one unit's bottom strip to the next unit's top, so every
# middle node carries one bottom plate and one short m4 jumper. in takes
# the right-hand bottoms, ret and tpn the left-hand tops; tpn joins its two
# rows on m5 over the middle row.
set unit_w   [expr {$cap_side + 1.86}]
set unit_h   [expr {$cap_side + 0.4}]
set gap_x    1.6
set gap_y    1.8
set pitch_x  [expr {$unit_w + $gap_x}]
set pitch_y  [expr {$unit_h + $gap_y}]
set array_x  1.2
set array_y  1.5

# rows from the bottom, - for a dummy
set array_map {
    {-  -   -    -    -    -}
    {-  C5  C6   C7   C8   -}
    {-  C1  C2   C3   C4   -}
    {-  C9  C10  C11  C12  -}
    {-  -   -    -    -    -}
}
set columns [llength [lindex $array_map 0]]
set rows    [llength $array_map]

for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $columns} {incr col} {
        set x [expr {$array_x + $col * $pitch_x}]
        set y [expr {$array_y + $row * $pitch_y}]
        set name [lindex $array_map $row $col]
        set dummy($col,$row) [expr {$name eq "-"}]
        if {$dummy($col,$row)} {set name CD${col}_$row}
        box values [r $x]um [r $y]um [r $x]um [r $y]um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $cap_side l $cap_side
        set cap_x($name) $x
        set cap_y($name) $y
        if {$dummy($col,$row)} {
            # top plate to bottom plate
            rect m4 [expr {$x + $cap_side}] [expr {$y + $unit_h / 2 - 0.4}] \
                [expr {$x + $unit_w - 0.3}] [expr {$y + $unit_h / 2 + 0.4}]
        }
    }
}

# bottom plates of neighbouring dummies joined on m3
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $columns} {incr col} {
        if {!$dummy($col,$row)} continue
        set x [expr {$array_x + $col * $pitch_x}]
        set y [expr {$array_y + $row * $pitch_y}]
        if {$col < $columns - 1 && $dummy([expr {$col + 1}],$row)} {
            rect m3 [expr {$x + $unit_w - 0.1}] [expr {$y + 0.5}] \
                [expr {$x + $pitch_x + 0.1}] [expr {$y + $unit_h - 0.5}]
        }
        if {$row < $rows - 1 && $dummy($col,[expr {$row + 1}])} {
            rect m3 [expr {$x + 0.5}] [expr {$y + $unit_h - 0.1}] \
                [expr {$x + $unit_w - 0.5}] [expr {$y + $pitch_y + 0.1}]
        }
    }
}

set array_r   [expr {$array_x + $columns * $pitch_x - $gap_x}]
set array_t   [expr {$array_y + $rows * $pitch_y - $gap_y}]
set exit_y    [expr {$array_t + 1.45}]
set strip_x   [expr {$unit_w - 0.26}]
foreach row {1 2 3} {
    set mid($row) [expr {$array_y + $row * $pitch_y + $unit_h / 2}]
}

# strings: each unit's bottom strip to the next unit's top
foreach {row string} {1 {C5 C6 C7 C8} 2 {C1 C2 C3 C4} 3 {C9 C10 C11 C12}} {
    foreach unit [lrange $string 0 end-1] next [lrange $string 1 end] {
        hwire m4 $mid($row) [expr {$cap_x($unit) + $strip_x}] [expr {$cap_x($next) + 1.0}] 0.6
    }
}

# in: the three right-hand bottoms, up the gap right of the strings
set in_x [expr {$cap_x(C4) + $unit_w + $gap_x / 2}]
foreach {row unit} {1 C8 2 C4 3 C12} {
    hwire m4 $mid($row) [expr {$cap_x($unit) + $strip_x}] [expr {$in_x + 0.2}] 0.6
}
vwire m4 $in_x [expr {$mid(1) - 0.3}] $exit_y

# ret: the top of C1, up the gap left of the strings
set ret_x [expr {$cap_x(C1) - $gap_x / 2}]
hwire m4 $mid(2) [expr {$ret_x - 0.2}] [expr {$cap_x(C1) + 1.0}] 0.6
vwire m4 $ret_x [expr {$mid(2) - 0.3}] $exit_y

# tpn: the tops of C5 and C9 drop into the channels below them, where a
# via4 clears the top-plate contact, and join on m5 over C1
set tpn_x   [expr {$cap_x(C1) + $cap_side / 2.0}]
set tpn_top [expr {$exit_y - 0.2}]
foreach unit {C5 C9} {
    set drop_y [expr {$cap_y($unit) - $gap_y / 2}]
    vwire m4 $tpn_x $drop_y [expr {$cap_y($unit) + 1.0}] 0.6
    via4 $tpn_x $drop_y
}
via4 $tpn_x $tpn_top
vwire m5 $tpn_x [expr {$cap_y(C5) - $gap_y / 2 - 0.8}] [expr {$tpn_top + 0.8}] 1.6

# dummies: m3 skirt along the bottom, down to the ring
rect m3 $array_x -0.3 $array_r [expr {$array_y + 0.5}]

# exits to m2
proc drop42 {x y} {
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.71}]
    via3 $x $y
    via2 $x [expr {$y + 0.5}]
}

set ret_y [expr {$exit_y + 0.29}]
set tpn_y [expr {$exit_y + 1.09}]
vwire m4 $tpn_x $exit_y [expr {$exit_y + 0.8}]
drop42 $ret_x [expr {$ret_y - 0.5}]
drop42 $tpn_x [expr {$tpn_y - 0.5}]
drop42 $in_x [expr {$ret_y - 0.5}]


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

proc halves {count} {
    return [list [expr {($count + 1) / 2}] [expr {$count / 2}]]
}

# Places a row from x; each entry is instance, device, fingers, gap before it
proc place_row {x cy entries} {
    global model_of finger length_of G
    foreach {inst device count gap} $entries {
        set x [expr {$x + $gap}]
        place $inst $model_of($device) $finger($device) $length_of($device) $count $x $cy
        set x $G($inst,x2)
    }
    return $x
}

proc rowwidth {entries} {
    set width 0
    foreach {inst device count gap} $entries {
        set width [expr {$width + $gap + [devwidth $device $count]}]
    }
    return $width
}

# input block: M1 and M18 in two rows, M15 left of the m2 spine of in
set tap_mid [expr {$exit_y + 2.1}]
set pad_in  [expr {max($finger(M1), $finger(M18)) / 2 + 0.275}]
set row_a   [expr {$tap_mid + 0.6 + $pad_in}]
set row_b   [expr {$row_a + 2 * $pad_in + 0.9}]
lassign [halves $nf(M1)] count(M1a) count(M1b)
lassign [halves $nf(M18)] count(M18a) count(M18b)
foreach part {a b} cy [list $row_a $row_b] {
    place_row [expr {$in_x + 0.6}] $cy [list M1$part M1 $count(M1$part) 0 \
        M18$part M18 $count(M18$part) 0.6]
}
place_row [expr {$in_x - 0.8 + 0.145 - [devwidth M15 2]}] $row_a {M15 M15 2 0}
set block_l [expr {$G(M15,x1) - 0.8}]
set block_t [expr {max([pady M1b 1], [pady M18b 1]) + 0.8}]

# sink row: M5 in two halves about M8, a dummy at each end
set pad_sink [expr {max($finger(M5), $finger(M8)) / 2 + 0.275}]
set sink_y   [expr {$block_t + 0.53 + $pad_sink}]
set sink_t   [expr {$sink_y + $pad_sink + 0.53}]
lassign [halves $nf(M5)] count(M5a) count(M5b)
set sink_r [place_row 0.4 $sink_y [list DS1 M5 1 0.6  M5a M5 $count(M5a) 0.6  M8 M8 $nf(M8) 0.6 \
    M5b M5 $count(M5b) 0.6  DS2 M5 1 0.6]]

# fold rows: M2 in two halves between dummies, M3 and M6 to M14 alongside
lassign [halves $nf(M2)] count(M2a) count(M2b)
set upper_a [list DP1 M2 1 0.6  M2a M2 $count(M2a) 0.6  DP2 M2 1 0.6  M3 M3 $nf(M3) 0.6]
set upper_b [list DP3 M2 1 0.6  M6 M6 $nf(M6) 0.6  M2b M2 $count(M2b) 0.6  DP4 M2 1 0.6 \
    M9 M9 $nf(M9) 0.6  M13 M13 $nf(M13) 0.6  M14 M14 $nf(M14) 0.6]
set right_a [expr {0.4 + [rowwidth $upper_a]}]

# bias row, right-aligned with M3 so that csa_out drops straight down
set bias_entries [list M7 M7 $nf(M7) 0  M10 M10 $nf(M10) 2.0  M11 M11 $nf(M11) 0.8 \
    M12 M12 $nf(M12) 0.8  M4 M4 $nf(M4) 1.6]
set pad_bias 0
foreach device {M4 M7 M10 M11 M12} {
    set pad_bias [expr {max($pad_bias, $finger($device) / 2 + 0.275)}]
}
set bias_y [expr {$sink_t + 0.53 + $pad_bias}]
set bias_t [expr {$bias_y + $pad_bias + 0.53}]
place_row [expr {$right_a - [rowwidth $bias_entries]}] $bias_y $bias_entries

set pad_fold 0
foreach device {M2 M3 M6 M9 M13 M14} {
    set pad_fold [expr {max($pad_fold, $finger($device) / 2 + 0.32)}]
}
set well_b   [expr {$bias_t + 1.2}]
set fold_a   [expr {$well_b + 0.53 + $pad_fold}]
set well_m   [expr {$fold_a + $pad_fold + 0.53}]
set fold_b   [expr {$well_m + 0.53 + $pad_fold}]
set well_t   [expr {$fold_b + $pad_fold + 0.53}]
place_row 0.4 $fold_a $upper_a
set right_b [place_row 0.4 $fold_b $upper_b]

# riser columns
set x_csa   [expr {max($G(M3,x2), $G(M4,x2)) + 0.8}]
set x_vdd   [expr {max($x_csa, $G(M18a,x2), $G(M18b,x2), $right_b) + 0.8}]
set x_fold  [expr {$x_vdd + 0.8}]
set outer_r [expr {max($x_fold + 0.8, $sink_r + 0.6, $array_r + 1.2)}]
set x_pfold [expr {$G(M7,x1) - 0.8}]
set x_nb1   [stripe M7 1]
set x_pcas  [expr {[stripe M9 0] - 0.7}]
set x_ncas  [stripe M13 0]
set x_nsink [gate M4 0]
set x_vssb  [expr {($G(M11,x2) + $G(M12,x1)) / 2}]
set x_vbn   [gate M11 0]

# -----------------------------------------------------------------------------
# Wiring: input block
# -----------------------------------------------------------------------------

set din_rise [expr {0.3 * min($finger(M1), $finger(M18))}]
foreach part {a b} {
    set cy $G(M1$part,cy)
    foreach side {1 -1} {
        gatestrap M1$part $side $in_x
        via1 $in_x [pady M1$part $side] h v
        gatestrap M18$part $side {} $x_vdd
        via12 $x_vdd [pady M18$part $side] 0 [expr {-0.45 * $side}]
    }
    set din_y  [expr {$cy + $din_rise}]
    set vss_y  [expr {$cy - $din_rise}]
    track M1$part $din_y 1 2 {} [stripe M18$part 0]
    track M18$part $din_y 0 2
    track M1$part $vss_y 0 2
    lappend rails_right [list $vss_y [stripe M1$part 0]]
    track M18$part $cy 1 2 {} $x_fold
    via2 $x_fold $cy
}
vwire m2 $in_x $ret_y [expr {[pady M1b 1] + 0.18}]

# din of the two rows joined over M18, away from the in straps
set x_din [gate M18a 0]
via2 $x_din [expr {$row_a + $din_rise}]
via2 $x_din [expr {$row_b + $din_rise}]
vwire m3 $x_din [expr {$row_a + $din_rise}] [expr {$row_b + $din_rise}]

# reset device: two fingers with in on the shared middle diffusion (stripe
# 1), so that the junction at in is that of one 0.5 um finger; fb on the
# outer stripes. A 0.5 um finger holds one via row, so in rises on m2 over
# the top gate pads to the spine, stripe 2 drops on m1 past the bottom pad
# row to an m2 jog back to stripe 0, and the two gate pads (gate 0 below,
# gate 1 above) join on an m1 loop left of the device.
set fb_y   $G(M15,cy)
set in_y   [expr {[pady M15 1] + 0.5}]
set fb_low [expr {[pady M15 -1] - 0.45}]
set gate_x [expr {[stripe M15 0] - 0.5}]
set rstg_y [pady M15 1]
via1 [stripe M15 1] $fb_y v v
vwire m2 [stripe M15 1] $fb_y $in_y 0.26
hwire m2 $in_y [expr {[stripe M15 1] - 0.13}] $in_x 0.26
via1 [stripe M15 0] $fb_y v v
hwire m2 $fb_y -0.6 [stripe M15 0] 0.26
vwire m1 [stripe M15 2] $fb_low $fb_y 0.26
via1 [stripe M15 2] $fb_low v h
hwire m2 $fb_low [expr {[stripe M15 0] - 0.13}] [stripe M15 2] 0.26
vwire m2 [stripe M15 0] $fb_low $fb_y 0.26
gatestrap M15 1 $gate_x
gatestrap M15 -1 $gate_x
vwire m1 $gate_x [pady M15 -1] [pady M15 1] 0.23
via1 $gate_x $rstg_y v h
hwire m2 $rstg_y -0.6 $gate_x 0.26

# tpn and ret to the left edge
hwire m2 $ret_y -0.6 $ret_x
hwire m2 $tpn_y -0.6 $tpn_x

# -----------------------------------------------------------------------------
# Wiring: sink row
# -----------------------------------------------------------------------------

set unit_sink  [expr {min($finger(M5), $finger(M8))}]
set vss_sink_y [expr {$sink_y - 0.3 * $unit_sink}]
set nsink_y    [expr {$sink_y + 0.06 * $unit_sink}]
set nb1_y      [expr {$sink_y + 0.3 * $unit_sink}]
foreach inst {DS1 DS2} {
    track $inst $vss_sink_y 0 1
    vwire m1 [gate $inst 0] $block_t [pady $inst -1] 0.3
}
foreach inst {M5a M8 M5b} {
    track $inst $vss_sink_y 0 2
}
hwire m2 $vss_sink_y [stripe DS1 0] [stripe DS2 1]
lappend rails_left  [list $vss_sink_y [stripe DS1 0]]
lappend rails_right [list $vss_sink_y [stripe DS2 1]]
track M5a $nsink_y 1 2 {} [stripe M5b 1]
track M5b $nsink_y 1 2 $x_nsink $x_nsink
via2 $x_nsink $nsink_y
via2 $x_vssb $vss_sink_y
track M8 $nb1_y 1 2 $x_nb1 $x_nb1
via2 $x_nb1 $nb1_y

# vbn: one strap over M5 and M8, to the left edge and up to M11
gatejoin 1 {M5a M8 M5b}
set vbn_y [pady M5a 1]
set vbn_riser_y [joined_y 1 {M5a M8 M5b} $x_vbn]
via1 [gate M5a 0] $vbn_y h h
hwire m2 $vbn_y -0.6 [gate M5a 0]
via12 $x_vbn $vbn_riser_y 0 0.45

# -----------------------------------------------------------------------------
# Wiring: bias row
# -----------------------------------------------------------------------------

# M7: pfold to the left, nb1 down to M8, gate vbnc with M10 and to the left edge
via1 [stripe M7 0] $bias_y
hwire m2 $bias_y $x_pfold [stripe M7 0]
via2 $x_pfold $bias_y
set nb1_low [expr {$bias_y - 0.3 * $finger(M7)}]
via12 [stripe M7 1] $nb1_low 0 -0.45 v
set vbnc_y [pady M7 1]
gatejoin 1 {M7 M10}
gatestrap M7 1 [expr {$G(M7,x1) - 1.6}]
via1 [expr {$G(M7,x1) - 1.6}] $vbnc_y h h
hwire m2 $vbnc_y -0.6 [expr {$G(M7,x1) - 1.6}]

# M10: pcas over the row to its riser, nb2 to M11
set pcas_y [expr {max([pady M10 1], [pady M11 1], [pady M12 1]) + 0.6}]
via1 [stripe M10 0] [expr {$bias_y + 0.5}]
vwire m2 [stripe M10 0] [expr {$bias_y + 0.5}] $pcas_y
hwire m2 $pcas_y [expr {[stripe M10 0] - 0.2}] $x_pcas
via2 $x_pcas $pcas_y
via1 [stripe M10 1] $bias_y
via1 [stripe M11 0] $bias_y
hwire m2 $bias_y [stripe M10 1] [stripe M11 0]

# M11 and M12 sources down to the sink row's vss
via1 [stripe M11 1] $bias_y
via1 [stripe M12 0] $bias_y
hwire m2 $bias_y [stripe M11 1] [stripe M12 0]
via2 $x_vssb $bias_y

# M11 gate: vbn riser
gatestrap M11 1
set vbn_top [pady M11 1]
via1 $x_vbn $vbn_top h v
via2 $x_vbn [expr {$vbn_top - 0.45}]
vwire m2 $x_vbn [expr {$vbn_top - 0.45}] $vbn_top 0.3

# M12 diode and M4 gate: ncas
via1 [stripe M12 1] $bias_y
hwire m2 $bias_y [stripe M12 1] $x_ncas
gatestrap M12 1
via1 [gate M12 0] [pady M12 1] h h
hwire m2 [pady M12 1] [gate M12 0] $x_ncas
vwire m2 $x_ncas $bias_y [pady M12 1]
via2 $x_ncas $bias_y
gatestrap M4 1 $x_ncas
via12 $x_ncas [pady M4 1] 0 -0.45

# M4: nsink down, csa_out up and to the right edge
set nsink_top [expr {$bias_y - 0.3 * $finger(M4)}]
track M4 $nsink_top 0 2 $x_nsink
via2 $x_nsink $nsink_top
set out_y [expr {$bias_y + 0.3 * $finger(M4)}]
track M4 $out_y 1 2 {} [expr {$outer_r + 0.6}]
via2 $x_csa $out_y

# -----------------------------------------------------------------------------
# Wiring: fold rows
# -----------------------------------------------------------------------------

set vdd_a_y  [expr {$fold_a - 0.3 * $finger(M2)}]
set out_a_y  [expr {$fold_a + 0.3 * $finger(M2)}]
foreach inst {DP1 DP2} {
    track $inst $vdd_a_y 0 1
    vwire m1 [gate $inst 0] $well_b [pady $inst -1] 0.3
}
track M2a $vdd_a_y 0 2 [stripe DP1 0] [stripe DP2 1]
lappend rails_left  [list $vdd_a_y [stripe DP1 0]]
lappend rails_right [list $vdd_a_y [stripe DP2 1]]
via2 $x_vdd $vdd_a_y
track M2a $fold_a 1 2 {} [stripe M3 0]
track M3 $fold_a 0 2 {} $x_fold
via2 $x_fold $fold_a
track M3 $out_a_y 1 2 {} $x_csa
via2 $x_csa $out_a_y
gatestrap M2a 1
via12 $x_pfold [pady M2a 1] 0 -0.45
gatestrap M3 1 $x_pcas
via12 $x_pcas [pady M3 1] 0 -0.45

set vdd_b_y  [expr {$fold_b - 1.5}]
set fold_b_y [expr {$fold_b + 0.3 * $finger(M2)}]
set pfold_y  [expr {$fold_b + 1.5}]
foreach inst {DP3 DP4} {
    track $inst $vdd_b_y 0 1
    vwire m1 [gate $inst 0] $well_m [pady $inst -1] 0.3
}
track M6 $vdd_b_y 1 2
track M2b $vdd_b_y 0 2 [stripe DP3 0] [stripe M14 1]
lappend rails_left  [list $vdd_b_y [stripe DP3 0]]
lappend rails_right [list $vdd_b_y [stripe M14 1]]
via2 $x_vdd $vdd_b_y
track M2b $fold_b_y 1 2 {} $x_fold
via2 $x_fold $fold_b_y
track M6 $pfold_y 0 2 {} $x_pfold
via2 $x_pfold $pfold_y
gatejoin 1 {M6 M2b}
set pfold_top [joined_y 1 {M6 M2b} $x_pfold]
via12 $x_pfold $pfold_top 0 -0.45

# M9 diode: pcas
via1 [stripe M9 0] $fold_b
via1 [gate M9 0] [pady M9 1] h h
rect m2 [expr {[stripe M9 0] - 0.13}] [expr {$fold_b - 0.13}] \
    [expr {[gate M9 0] + 0.18}] [expr {[pady M9 1] + 0.13}]
gatestrap M9 1
hwire m2 $fold_b $x_pcas [stripe M9 0]
via2 $x_pcas $fold_b
via1 [stripe M9 1] $fold_b
vwire m2 [stripe M9 1] $vdd_b_y $fold_b 0.26

# M13 and M14: ncas up from M13, pb3 between them, gates to the right edge
via12 [stripe M13 0] [expr {$fold_b + 1.1}] 0 0.45 v
via1 [stripe M13 1] $fold_b
via1 [stripe M14 0] $fold_b
hwire m2 $fold_b [stripe M13 1] [stripe M14 0]
track M14 $vdd_b_y 1 2
set vbpc_y [pady M13 -1]
set vbp_y  [pady M14 1]
gatestrap M13 -1
gatestrap M14 1
via1 [gate M13 0] $vbpc_y h h
hwire m2 $vbpc_y [gate M13 0] [expr {$outer_r + 0.6}]
via1 [gate M14 0] $vbp_y h h
hwire m2 $vbp_y [gate M14 0] [expr {$outer_r + 0.6}]

# -----------------------------------------------------------------------------
# Risers on m3
# -----------------------------------------------------------------------------

vwire m3 $x_fold [expr {$row_a - 0.2}] [expr {$fold_b_y + 0.2}]
vwire m3 $x_vdd [expr {[pady M18a -1] + 0.25}] [expr {$vdd_b_y + 0.2}]
vwire m3 $x_csa [expr {$out_y - 0.2}] [expr {$out_a_y + 0.2}]
vwire m3 $x_pfold [expr {$bias_y - 0.2}] [expr {$pfold_top - 0.25}]
vwire m3 $x_pcas [expr {$pcas_y - 0.2}] [expr {$fold_b + 0.2}]
vwire m3 $x_ncas [expr {$bias_y - 0.2}] [expr {$fold_b + 1.75}]
vwire m3 $x_nb1 [expr {$nb1_y - 0.2}] [expr {$nb1_low - 0.25}]
vwire m3 $x_nsink [expr {$nsink_y - 0.2}] [expr {$nsink_top + 0.2}]
vwire m3 $x_vssb [expr {$vss_sink_y - 0.2}] [expr {$bias_y + 0.2}]
vwire m3 $x_vbn [expr {$vbn_riser_y + 0.25}] [expr {$vbn_top - 0.25}]

# -----------------------------------------------------------------------------
# Taps, rails and well
# -----------------------------------------------------------------------------

ring p 0 0 $outer_r $block_t
tapstrip p h $tap_mid 0 $outer_r
tapstrip p v $block_l $tap_mid $block_t
ring p 0 $block_t $outer_r $sink_t
ring p 0 $sink_t $outer_r $bias_t
ring n 0 $well_b $outer_r $well_t
tapstrip n h $well_m 0 $outer_r
rect nwell -0.385 [expr {$well_b - 0.385}] [expr {$outer_r + 0.385}] [expr {$well_t + 0.385}]

foreach rail $rails_left {
    lassign $rail y x
    hwire m2 $y 0 $x
    via1 0 $y
}
foreach rail $rails_right {
    lassign $rail y x
    hwire m2 $y $x $outer_r
    via1 $outer_r $y
}

# dummy capacitors to the ring
for {set col 0} {$col < $columns} {incr col} {
    set x [expr {$array_x + $col * $pitch_x + $unit_w / 2}]
    via12 $x 0 0 0.45 v
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

pin in       m2 $in_x [expr {$tap_mid - 0.6}]
pin fb       m2 -0.4 $fb_y 0.4 0.26
pin rstg     m2 -0.4 $rstg_y 0.4 0.26
pin tpn      m2 -0.4 $tpn_y
pin ret      m2 -0.4 $ret_y
pin vbn      m2 -0.4 $vbn_y
pin vbnc     m2 -0.4 $vbnc_y
pin csa_out  m2 [expr {$outer_r + 0.4}] $out_y
pin vbp      m2 [expr {$outer_r + 0.4}] $vbp_y
pin vbpc     m2 [expr {$outer_r + 0.4}] $vbpc_y
pin vdd      m1 [expr {$outer_r / 2}] $well_t 0.23 0.23
pin vss      m1 [expr {$outer_r / 2}] 0 0.23 0.23

# -----------------------------------------------------------------------------
# Check and write
# -----------------------------------------------------------------------------

select top cell
drc check
drc catchup
set errors [drc list count total]
puts "csa: $errors DRC errors"
foreach {rule boxes} [drc listall why] {
    puts "  [llength $boxes] x $rule, first at [lindex $boxes 0]"
}
file mkdir [file dirname $out_gds]
gds write $out_gds
puts "csa: wrote $out_gds"
quit -noprompt
