# ---------------------------------------------------------------------------
# sense_channel.tcl   sense channel from its drawn leaves and kit cells
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

# ----- Kit cells, pins on Metal1 -------------------------------------------
set kit_h        3.78
set dlhq_w       8.16
set dlhq_d       {0.55 1.735}
set dlhq_gate    {6.74 1.785}
set dlhq_q       {7.6175 2.6}
set buf_w        2.4
set buf_a        {1.9475 1.68}
set buf_x        {1.105 1.0}

# ----- Routing choices -----------------------------------------------------
# Bias buses across the clamps, in the clamp's frame. VREF and VBP drop to
# them west of the OTA, 2.05 um from their pins, clear of the cascode gate
# riser.
set bus_vref     2.2
set bus_vbn      3.5
set bus_vbp      4.8
set drop_offset  2.05

# The clamp's X and S turn north in the lane between its east edge and the
# preamplifier, X at the inner column and S at the outer one. The S column
# may pass over the preamplifier's rails, which are Metal1.
set lane         1.0
set xcol_offset  0.35
set scol_offset  0.95

set y_digital    0.22   ;# VSS rail of the latch and kit cells
set analog_gap   1.56   ;# latch VDD rail to the clamp origin
set y_sae_bar    0.5

# ----- Helpers -------------------------------------------------------------
# Via stack from metal bottom to metal top. End levels get a pad of 0.29
# (Metal1 0.29 by 0.21), levels passed through 0.39 square for the minimum
# area; sizes gives other pads as level {w h}.
proc via {x y bottom top {sizes {}}} {
    for {set level $bottom} {$level <= $top} {incr level} {
        if {[dict exists $sizes $level]} {
            lassign [dict get $sizes $level] w h
        } elseif {$level > $bottom && $level < $top} {
            lassign {0.39 0.39} w h
        } elseif {$level == 1} {
            lassign {0.29 0.21} w h
        } else {
            lassign {0.29 0.29} w h
        }
        pad m$level $x $y $w $h
        if {$level < $top} {
            pad via$level $x $y 0.2 0.2
        }
    }
}

# Clamp frame to channel, side 1 for T and -1 for C (mirrored)
proc cx {side x} {
    global width
    return [expr {$side > 0 ? $x : $width - $x}]
}

proc cy {y} {
    global y_analog
    return [expr {$y_analog + $y}]
}

# ----- Leaf pins -----------------------------------------------------------
proc leaf_box {cell} {
    load $cell
    select top cell
    return [box values]
}

# The box of a leaf's label in the leaf's own frame, a point label as a box
# of no size. A missing label stops the script.
proc leaf_label {cell name} {
    load $cell
    select top cell
    box values -1000 -1000 -1000 -1000
    findlabel $name
    select area label
    foreach text [setlabel text] rect [setlabel box] {
        if {$text eq $name} {
            return $rect
        }
    }
    error "$cell has no label $name"
}

proc leaf_pin {cell name} {
    lassign [leaf_label $cell $name] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# ----- Leaves --------------------------------------------------------------
# Read as GDS and kept as read, so the channel carries the clamp's EXTBlock
# and the kit cells exactly as the kit drew them.
drc off
gds readonly true
foreach leaf {clamp preamp sense_latch} {
    gds read $leaf.gds
}
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
cellname rename (UNNAMED) sense_channel
units microns

lassign [leaf_box clamp] clamp_x1 clamp_y1 clamp_w clamp_top
lassign [leaf_label clamp VDD] clamp_vdd_west rail_y1 clamp_vdd_east rail_y2
set clamp_vdd    [lindex [leaf_pin clamp VDD] 1]
set clamp_vss    [lindex [leaf_pin clamp VSS] 1]
set clamp_vref   [leaf_pin clamp VREF]
set clamp_vbp    [leaf_pin clamp VBP]
set clamp_vbn    [lindex [leaf_pin clamp VBN] 0]
set clamp_x      [leaf_pin clamp X]
set clamp_s      [leaf_pin clamp S]
set clamp_out    [leaf_pin clamp OUT]

lassign [leaf_box preamp] preamp_x1 preamp_y1 preamp_x2 preamp_y2
set preamp_mid   [expr {($preamp_x1 + $preamp_x2) / 2.0}]
set preamp_vss   [lindex [leaf_pin preamp VSS] 1]
set preamp_vdd   [lindex [leaf_pin preamp VDD] 1]
foreach name {INT INC OUTP OUTN EQ_N} {
    lassign [leaf_pin preamp $name] x y
    set preamp_pin($name) [list [expr {$x - $preamp_mid}] [expr {$y - $preamp_vss}]]
}

lassign [leaf_box sense_latch] latch_x1 latch_y1 latch_x2 latch_y2
set latch_w      [expr {$latch_x2 - $latch_x1}]
set latch_mid    [expr {($latch_x1 + $latch_x2) / 2.0}]
set latch_vss    [lindex [leaf_pin sense_latch VSS] 1]
set latch_vdd    [expr {[lindex [leaf_pin sense_latch VDD] 1] - $latch_vss}]
foreach name {INP INN SAE Q QB} {
    lassign [leaf_pin sense_latch $name] x y
    set latch_pin($name) [list [expr {$x - $latch_mid}] [expr {$y - $latch_vss}]]
}

# ----- Floorplan -----------------------------------------------------------
set preamp_w     [expr {$preamp_x2 - $preamp_x1}]
set x_xcol       [expr {$clamp_w + $xcol_offset}]
set x_scol       [expr {$clamp_w + $scol_offset}]
set width        [expr {2 * ($clamp_w + $lane) + $preamp_w}]
set x_mid        [expr {$width / 2.0}]

set y_analog     [expr {$y_digital + $latch_vdd + $analog_gap}]   ;# clamp origin
set y_preamp     [expr {$y_analog + $clamp_vss}]   ;# preamplifier VSS rail
set y_tap        [expr {$y_analog - 0.35}]
set height       [expr {$y_analog + $clamp_top}]

set x_dlhq       [expr {$x_mid - $latch_w / 2.0 - 1.0}]   ;# east edge, mirrored
set x_buf        [expr {$x_dlhq - $dlhq_w - $buf_w}]

# Channel pins of the centred leaves
proc preamp_at {name} {
    global preamp_pin x_mid y_preamp
    lassign $preamp_pin($name) x y
    return [list [expr {$x_mid + $x}] [expr {$y_preamp + $y}]]
}

proc latch_at {name} {
    global latch_pin x_mid y_digital
    lassign $latch_pin($name) x y
    return [list [expr {$x_mid + $x}] [expr {$y_digital + $y}]]
}

# Supply straps at the middle of the clamp's VDD rail, VSS 2 um east of it
set x_vdd_strap  [expr {($clamp_vdd_west + $clamp_vdd_east) / 2.0}]
set x_vss_strap  [expr {$x_vdd_strap + 2.0}]
set clamp_vdd_x  [list [expr {$clamp_vdd_west + 0.5}] $x_vdd_strap [expr {$clamp_vdd_east - 0.55}]]

# Preamplifier rail risers at its centre and midway to each input column
set preamp_vdd_x [list 0.0]
foreach name {INT INC} {
    lappend preamp_vdd_x [expr {[lindex $preamp_pin($name) 0] / 2.0}]
}

# ----- Placement -----------------------------------------------------------
load sense_channel

place clamp         0          $y_analog
place clamp         $width     $y_analog h
place preamp        [expr {$x_mid - $preamp_mid}] [expr {$y_preamp - $preamp_vss}]
place sense_latch   [expr {$x_mid - $latch_mid}]  [expr {$y_digital - $latch_vss}]
place sg13g2_dlhq_1 $x_dlhq    $y_digital h
place sg13g2_buf_2  $x_buf     $y_digital

# ----- Rails and tap row ---------------------------------------------------
hwire m1 0 $width $y_digital 0.44
hwire m1 0 $width [expr {$y_digital + $latch_vdd}] 0.4
hwire m1 [expr {$x_vdd_strap - 0.2}] $x_buf [expr {$y_digital + $kit_h}] 0.44

# A substrate tap row under the clamps guards them from the digital part
rect m1 0 [expr {$y_tap - 0.35}] $width [cy [expr {$clamp_vss + 0.3}]]
box values [um 0.3] [um [expr {$y_tap - 0.08}]] [um [expr {$width - 0.3}]] [um [expr {$y_tap + 0.08}]]
sg13g2::subconn_draw

set y_vdd_bus [cy $clamp_vdd]
hwire m4 $clamp_vdd_west [expr {$width - $clamp_vdd_west}] $y_vdd_bus 0.6

foreach side {1 -1} {
    foreach x $clamp_vdd_x {
        via [cx $side $x] $y_vdd_bus 2 4 {4 {0.6 0.6}}
    }

    # Straps from the clamp rails down to the digital rails
    set x [cx $side $x_vdd_strap]
    via $x $y_vdd_bus 4 5 {4 {0.6 0.6} 5 {0.5 0.5}}
    via $x [expr {$y_digital + $latch_vdd}] 1 5 {5 {0.5 0.5}}
    set y_end [expr {$y_digital + $latch_vdd}]
    if {$side > 0} {
        via $x [expr {$y_digital + $kit_h}] 1 5 {5 {0.5 0.5}}
        set y_end [expr {$y_digital + $kit_h}]
    }
    vwire m5 $x $y_end $y_vdd_bus 0.5

    set x [cx $side $x_vss_strap]
    via $x [cy $clamp_vss] 2 5 {5 {0.5 0.5}}
    via $x $y_digital 1 5 {5 {0.5 0.29}}
    vwire m5 $x $y_digital [cy $clamp_vss] 0.5
}

# The preamplifier's rail rises to the bus between the INT and INC columns
foreach x $preamp_vdd_x {
    set x [expr {$x_mid + $x}]
    set y [expr {$y_preamp + $preamp_vdd - $preamp_vss}]
    via $x $y 1 4 {4 {0.6 0.6}}
    vwire m4 $x $y $y_vdd_bus 0.6
}

# ----- Bias buses ----------------------------------------------------------
foreach y [list $bus_vref $bus_vbn $bus_vbp] {
    hwire m4 0 $width [cy $y] 0.3
}

foreach side {1 -1} {
    lassign $clamp_vref x y
    set x_drop [expr {$x - $drop_offset}]
    hwire m2 [cx $side [expr {$x_drop - 0.145}]] [cx $side $x] [cy $y]
    via [cx $side $x_drop] [cy $y] 2 3
    vwire m3 [cx $side $x_drop] [cy $bus_vref] [cy $y] 0.2
    via [cx $side $x_drop] [cy $bus_vref] 3 4

    lassign $clamp_vbp x y
    set x_via  [expr {$x - 0.3}]
    set x_drop [expr {$x - $drop_offset}]
    rect m1 [cx $side [expr {$x_via - 0.145}]] [cy [expr {$y - 0.105}]] [cx $side $x] [cy [expr {$y + 0.105}]]
    via [cx $side $x_via] [cy $y] 1 2
    hwire m2 [cx $side [expr {$x_drop - 0.145}]] [cx $side $x_via] [cy $y]
    via [cx $side $x_drop] [cy $y] 2 3
    vwire m3 [cx $side $x_drop] [cy $bus_vbp] [cy $y] 0.2
    via [cx $side $x_drop] [cy $bus_vbp] 3 4

    # VBN is met between two bleed fingers, its Metal2 kept narrow beside
    # the bleed's VSS strap
    via [cx $side $clamp_vbn] [cy $bus_vbn] 1 4 {1 {0.3 0.29} 2 {0.2 0.72}}
}

# ----- Kelvin lines and clamp outputs --------------------------------------
foreach side {1 -1} {
    set x [cx $side $x_xcol]
    lassign $clamp_x x_pin y
    hwire m2 [cx $side $x_pin] [cx $side [expr {$x_xcol + 0.145}]] [cy $y]
    via $x [cy $y] 2 3
    vwire m3 $x [cy $y] $height 0.2

    set x [cx $side $x_scol]
    lassign $clamp_s x_pin y
    hwire m3 [cx $side $x_pin] [cx $side [expr {$x_scol + 0.1}]] [cy $y]
    vwire m3 $x [cy $y] $height 0.2

    # OUT meets the preamplifier's input column at its label
    lassign [preamp_at [expr {$side > 0 ? "INT" : "INC"}]] x y
    lassign $clamp_out x_pin y_out
    hwire m2 [cx $side $x_pin] [expr {$x + $side * 0.145}] [cy $y_out]
    via $x [cy $y_out] 2 3
    vwire m3 $x $y [cy $y_out] 0.2
}

# ----- Sense latch, D latch and buffer -------------------------------------
lassign [latch_at Q] x_q y_q
set x_d [expr {$x_dlhq - [lindex $dlhq_d 0]}]
set y_d [expr {$y_digital + [lindex $dlhq_d 1]}]
via $x_q $y_q 3 4 {3 {0.2 0.29}}
hwire m4 [expr {$x_d - 0.145}] [expr {$x_q + 0.145}] $y_q
via $x_d $y_q 3 4
vwire m3 $x_d $y_d $y_q 0.2
via $x_d $y_d 1 3

set x_qh_a [expr {$x_buf + [lindex $buf_a 0]}]
set y_qh_a [expr {$y_digital + [lindex $buf_a 1]}]
set x_qh_q [expr {$x_dlhq - [lindex $dlhq_q 0]}]
set y_qh_q [expr {$y_digital + [lindex $dlhq_q 1]}]
via $x_qh_a $y_qh_a 1 2
via $x_qh_q $y_qh_q 1 2 {1 {0.21 0.29}}
hwire m2 [expr {$x_qh_a - 0.145}] [expr {$x_qh_q + 0.1}] $y_qh_a
vwire m2 $x_qh_q $y_qh_a $y_qh_q 0.2

# ----- Pins on the south edge ----------------------------------------------
# SAE is taken from both of the latch's SAE columns, which mirror each
# other, so that its edge couples alike into OUTP and OUTN.
lassign [latch_at SAE] x_sae y_sae
set x_sae_mirror [expr {2 * $x_mid - $x_sae}]
foreach x [list $x_sae $x_sae_mirror] {
    via $x $y_sae 3 4 {3 {0.2 0.29}}
    vwire m4 $x $y_sae_bar $y_sae 0.2
}
hwire m4 [expr {$x_sae - 0.1}] [expr {$x_sae_mirror + 0.1}] $y_sae_bar
vwire m4 $x_sae 0 $y_sae_bar 0.2

set x_ole [expr {$x_dlhq - [lindex $dlhq_gate 0]}]
set y_ole [expr {$y_digital + [lindex $dlhq_gate 1]}]
via $x_ole $y_ole 1 3
vwire m3 $x_ole 0 $y_ole 0.2

set x_dout [expr {$x_buf + [lindex $buf_x 0]}]
set y_dout [expr {$y_digital + [lindex $buf_x 1]}]
via $x_dout $y_dout 1 2 {1 {0.21 0.29}}
vwire m2 $x_dout 0 $y_dout 0.2

# ----- Preamplifier to latch -----------------------------------------------
# OUTP and OUTN drop on Metal4, each with a foot towards its input column.
# Both feet sit at the mean height of the two input labels, so that the two
# wires are drawn alike. EQ_N runs between them on Metal5 to the south edge.
set y_in [expr {([lindex [latch_at INP] 1] + [lindex [latch_at INN] 1]) / 2.0}]
foreach from {OUTP OUTN} to {INP INN} {
    lassign [preamp_at $from] x y
    set x_in [lindex [latch_at $to] 0]
    via $x $y 3 4 {3 {0.2 0.29} 4 {0.2 0.29}}
    via $x_in $y_in 3 4 {3 {0.2 0.29}}
    vwire m4 $x [expr {$y_in - 0.145}] $y 0.2
    hwire m4 [expr {$x - 0.1}] $x_in $y_in 0.29
}

lassign [preamp_at EQ_N] x_eq y_eq
via $x_eq $y_eq 3 5 {3 {0.2 0.29} 5 {0.2 0.29}}
vwire m5 $x_eq 0 $y_eq 0.2

# QB has no wire of its own, so a piece of Metal3 carries its label
lassign [latch_at QB] x_qb y_qb
pad m3 $x_qb $y_qb 0.2 0.4

# ----- Ports and probed nets -----------------------------------------------
net_label VSS   m1 0.2 $y_tap
net_label VDD   m4 [expr {$clamp_vdd_west + 0.2}] $y_vdd_bus
net_label VREF  m4 0.2 [cy $bus_vref]
net_label VBP   m4 0.2 [cy $bus_vbp]
net_label VBN   m4 0.2 [cy $bus_vbn]
net_label XT    m3 [cx 1 $x_xcol] [expr {$height - 0.1}]
net_label ST    m3 [cx 1 $x_scol] [expr {$height - 0.1}]
net_label XC    m3 [cx -1 $x_xcol] [expr {$height - 0.1}]
net_label SC    m3 [cx -1 $x_scol] [expr {$height - 0.1}]
net_label EQ_N  m5 $x_eq 0.1
net_label SAE   m4 $x_sae 0.1
net_label OLE   m3 $x_ole 0.1
net_label DOUT  m2 $x_dout 0.1

net_label INT   m2 [cx 1 [expr {$clamp_w + $lane}]] [cy [lindex $clamp_out 1]]
net_label INC   m2 [cx -1 [expr {$clamp_w + $lane}]] [cy [lindex $clamp_out 1]]
net_label OUTP  m4 [lindex [preamp_at OUTP] 0] [expr {$y_analog - 1.0}]
net_label OUTN  m4 [lindex [preamp_at OUTN] 0] [expr {$y_analog - 1.0}]
net_label Q     m4 [expr {$x_q - 1.0}] $y_q
net_label QB    m3 $x_qb $y_qb
net_label QH    m2 [expr {$x_qh_a + 0.4}] $y_qh_a

# ----- Output --------------------------------------------------------------
# The kit cells get .mag files beside the channel's, so that it loads
# without the kit GDS on Magic's path.
select top cell
save sense_channel
writeall force sg13g2_dlhq_1 sg13g2_buf_2
gds write sense_channel
quit -noprompt
