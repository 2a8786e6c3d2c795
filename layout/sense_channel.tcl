# ---------------------------------------------------------------------------
# sense_channel.tcl   sense channel from its drawn leaves and kit cells
# ---------------------------------------------------------------------------

# ----- Leaf geometry (um, each leaf's own frame) ---------------------------
# Clamp, as drawn for the T side
set clamp_w      27.2
set clamp_top    13.98
set clamp_vss    0.5    ;# rail centre, Metal1 and Metal2
set clamp_vdd    12.9   ;# rail centre, x 9.5 to 20.75
set clamp_vdd_x  {10.0 15.0 20.2}
set clamp_x      11.6   ;# Metal2 at the east edge
set clamp_s      6.83   ;# Metal3 at the east edge
set clamp_out    12.7   ;# Metal2 at the east edge
set clamp_vref   {9.1 7.38}   ;# west end of the Metal2 bar
set clamp_vbp    {9.8 11.97}  ;# west end of the Metal1 gate bar
set clamp_vbn    26.7   ;# Metal1 comb, free between fingers at y 3.5

# Sense latch, centred on x = 0
set latch_w      11.5
set latch_vdd    11.04
set latch_inp    {-0.3 3.39}  ;# both input columns span y 3.035 to 3.745
set latch_inn    {0.3 3.39}
set latch_sae    {-2.05 5.47}
set latch_q      {-2.55 7.34}
set latch_qb     {2.55 7.34}

# Kit cells, pins on Metal1
set kit_h        3.78
set dlhq_w       8.16
set dlhq_d       {0.55 1.735}
set dlhq_gate    {6.74 1.785}
set dlhq_q       {7.6175 2.6}
set buf_w        2.4
set buf_a        {1.9475 1.68}
set buf_x        {1.105 1.0}

# Preamplifier, centred on x = 0
set preamp_w     20.39
set preamp_vdd   9.69   ;# Metal1 rail, free of Metal2 and Metal3 above
set preamp_vdd_x {-4.5 0.0 4.5}
set preamp_int   {-7.835 8.705} ;# top of the Metal3 column
set preamp_inc   {7.835 8.705}
set preamp_outp  {-0.55 0.0}    ;# Metal3 columns from the south edge
set preamp_outn  {0.55 0.0}
set preamp_eq    {0.0 0.0}

# ----- Floorplan -----------------------------------------------------------
# The clamp's X and S turn north in the lane between its east edge and the
# preamplifier, X at the inner column and S at the outer one. The S column
# may pass over the preamplifier's rails, which are Metal1.
set lane         1.0
set x_xcol       [expr {$clamp_w + 0.35}]
set x_scol       [expr {$clamp_w + 0.95}]
set width        [expr {2 * ($clamp_w + $lane) + $preamp_w}]
set x_mid        [expr {$width / 2.0}]

set y_digital    0.22   ;# VSS rail of the latch and kit cells
set y_analog     [expr {$y_digital + 12.6}]   ;# clamp origin
set y_preamp     [expr {$y_analog + $clamp_vss}]
set y_tap        [expr {$y_analog - 0.35}]
set height       [expr {$y_analog + $clamp_top}]

set x_dlhq       [expr {$x_mid - $latch_w / 2.0 - 1.0}]   ;# east edge, mirrored
set x_buf        [expr {$x_dlhq - $dlhq_w - $buf_w}]

# Bias buses across the clamps and their drops west of the OTA, clamp frame
set bus_vref     2.2
set bus_vbn      3.5
set bus_vbp      4.8
set x_vref_drop  7.2
set x_vbp_via    9.6
set x_vbp_drop   7.85

set x_vdd_strap  15.0
set x_vss_strap  17.0
set y_sae_bar    0.5

# ----- Helpers -------------------------------------------------------------
proc um {value} {format %.3fum [expr {round($value * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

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

proc place {cell orient x y} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
}

proc port_label {name layer x y} {
    pad $layer $x $y 0.1 0.1
    label $name c $layer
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
load sense_channel
units microns

place clamp         ""  0          $y_analog
place clamp         h   $width     $y_analog
place preamp        ""  $x_mid     $y_preamp
place sense_latch   ""  $x_mid     $y_digital
place sg13g2_dlhq_1 h   $x_dlhq    $y_digital
place sg13g2_buf_2  ""  $x_buf     $y_digital

# ----- Rails and tap row ---------------------------------------------------
hwire m1 0 $width $y_digital 0.44
hwire m1 0 $width [expr {$y_digital + $latch_vdd}] 0.4
hwire m1 [expr {$x_vdd_strap - 0.2}] $x_buf [expr {$y_digital + $kit_h}] 0.44

# A substrate tap row under the clamps guards them from the digital part
rect m1 0 [expr {$y_tap - 0.35}] $width [cy [expr {$clamp_vss + 0.3}]]
box values [um 0.3] [um [expr {$y_tap - 0.08}]] [um [expr {$width - 0.3}]] [um [expr {$y_tap + 0.08}]]
sg13g2::subconn_draw

set y_vdd_bus [cy $clamp_vdd]
hwire m4 9.5 [expr {$width - 9.5}] $y_vdd_bus 0.6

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
    via $x [expr {$y_preamp + $preamp_vdd}] 1 4 {4 {0.6 0.6}}
    vwire m4 $x [expr {$y_preamp + $preamp_vdd}] $y_vdd_bus 0.6
}

# ----- Bias buses ----------------------------------------------------------
foreach y [list $bus_vref $bus_vbn $bus_vbp] {
    hwire m4 0 $width [cy $y] 0.3
}

foreach side {1 -1} {
    # VREF leaves its bar westward, clear of the cascode gate riser
    lassign $clamp_vref x y
    set x_drop [cx $side $x_vref_drop]
    hwire m2 [cx $side [expr {$x_vref_drop - 0.145}]] [cx $side $x] [cy $y]
    via $x_drop [cy $y] 2 3
    vwire m3 $x_drop [cy $bus_vref] [cy $y]
    via $x_drop [cy $bus_vref] 3 4

    lassign $clamp_vbp x y
    set x_drop [cx $side $x_vbp_drop]
    rect m1 [cx $side [expr {$x_vbp_via - 0.145}]] [cy [expr {$y - 0.105}]] [cx $side $x] [cy [expr {$y + 0.105}]]
    via [cx $side $x_vbp_via] [cy $y] 1 2
    hwire m2 [cx $side [expr {$x_vbp_drop - 0.145}]] [cx $side $x_vbp_via] [cy $y]
    via $x_drop [cy $y] 2 3
    vwire m3 $x_drop [cy $bus_vbp] [cy $y]
    via $x_drop [cy $bus_vbp] 3 4

    # VBN is met between two bleed fingers, its Metal2 kept narrow beside
    # the bleed's VSS strap
    via [cx $side $clamp_vbn] [cy $bus_vbn] 1 4 {1 {0.3 0.29} 2 {0.2 0.72}}
}

# ----- Kelvin lines and clamp outputs --------------------------------------
foreach side {1 -1} {
    set x [cx $side $x_xcol]
    hwire m2 [cx $side $clamp_w] [cx $side [expr {$x_xcol + 0.145}]] [cy $clamp_x]
    via $x [cy $clamp_x] 2 3
    vwire m3 $x [cy $clamp_x] $height

    set x [cx $side $x_scol]
    hwire m3 [cx $side $clamp_w] [cx $side [expr {$x_scol + 0.1}]] [cy $clamp_s]
    vwire m3 $x [cy $clamp_s] $height

    # OUT meets the top of the preamplifier's input column
    set x [expr {$x_mid + $side * [lindex $preamp_int 0]}]
    set y [expr {$y_preamp + [lindex $preamp_int 1]}]
    hwire m2 [cx $side $clamp_w] [expr {$x + $side * 0.145}] [cy $clamp_out]
    via $x [cy $clamp_out] 2 3
    vwire m3 $x $y [cy $clamp_out]
}

# ----- Sense latch, D latch and buffer -------------------------------------
lassign $latch_q x y
set x_q [expr {$x_mid + $x}]
set y_q [expr {$y_digital + $y}]
set x_d [expr {$x_dlhq - [lindex $dlhq_d 0]}]
set y_d [expr {$y_digital + [lindex $dlhq_d 1]}]
via $x_q $y_q 3 4 {3 {0.2 0.29}}
hwire m4 [expr {$x_d - 0.145}] [expr {$x_q + 0.145}] $y_q
via $x_d $y_q 3 4
vwire m3 $x_d $y_d $y_q
via $x_d $y_d 1 3

set x_qh_a [expr {$x_buf + [lindex $buf_a 0]}]
set y_qh_a [expr {$y_digital + [lindex $buf_a 1]}]
set x_qh_q [expr {$x_dlhq - [lindex $dlhq_q 0]}]
set y_qh_q [expr {$y_digital + [lindex $dlhq_q 1]}]
via $x_qh_a $y_qh_a 1 2
via $x_qh_q $y_qh_q 1 2 {1 {0.21 0.29}}
hwire m2 [expr {$x_qh_a - 0.145}] [expr {$x_qh_q + 0.1}] $y_qh_a
vwire m2 $x_qh_q $y_qh_a $y_qh_q

# ----- Pins on the south edge ----------------------------------------------
# SAE is taken from both of the latch's SAE columns, so that its edge
# couples alike into OUTP and OUTN.
lassign $latch_sae x y
foreach side {1 -1} {
    via [expr {$x_mid + $side * $x}] [expr {$y_digital + $y}] 3 4 {3 {0.2 0.29}}
    vwire m4 [expr {$x_mid + $side * $x}] $y_sae_bar [expr {$y_digital + $y}]
}
hwire m4 [expr {$x_mid + $x - 0.1}] [expr {$x_mid - $x + 0.1}] $y_sae_bar
set x_sae [expr {$x_mid + $x}]
vwire m4 $x_sae 0 $y_sae_bar

set x_ole [expr {$x_dlhq - [lindex $dlhq_gate 0]}]
set y_ole [expr {$y_digital + [lindex $dlhq_gate 1]}]
via $x_ole $y_ole 1 3
vwire m3 $x_ole 0 $y_ole

set x_dout [expr {$x_buf + [lindex $buf_x 0]}]
set y_dout [expr {$y_digital + [lindex $buf_x 1]}]
via $x_dout $y_dout 1 2 {1 {0.21 0.29}}
vwire m2 $x_dout 0 $y_dout

# ----- Preamplifier to latch -----------------------------------------------
# OUTP and OUTN drop on Metal4, each with a foot towards its input column,
# and EQ_N runs between them on Metal5 to the south edge.
foreach from [list $preamp_outp $preamp_outn] to [list $latch_inp $latch_inn] {
    set x [expr {$x_mid + [lindex $from 0]}]
    set y [expr {$y_preamp + [lindex $from 1]}]
    via $x $y 3 4 {3 {0.2 0.29} 4 {0.2 0.29}}
    set x_in [expr {$x_mid + [lindex $to 0]}]
    set y_in [expr {$y_digital + [lindex $to 1]}]
    via $x_in $y_in 3 4 {3 {0.2 0.29}}
    vwire m4 $x [expr {$y_in - 0.145}] $y
    hwire m4 [expr {$x - 0.1}] $x_in $y_in 0.29
}

lassign $preamp_eq x y
set x_eq [expr {$x_mid + $x}]
via $x_eq [expr {$y_preamp + $y}] 3 5 {3 {0.2 0.29} 5 {0.2 0.29}}
vwire m5 $x_eq 0 [expr {$y_preamp + $y}]

# QB has no wire of its own, so a piece of Metal3 carries its label
lassign $latch_qb x y
pad m3 [expr {$x_mid + $x}] [expr {$y_digital + $y}] 0.2 0.4

# ----- Ports and probed nets -----------------------------------------------
port_label VSS   m1 0.2 $y_tap
port_label VDD   m4 [expr {9.5 + 0.2}] $y_vdd_bus
port_label VREF  m4 0.2 [cy $bus_vref]
port_label VBP   m4 0.2 [cy $bus_vbp]
port_label VBN   m4 0.2 [cy $bus_vbn]
port_label XT    m3 [cx 1 $x_xcol] [expr {$height - 0.1}]
port_label ST    m3 [cx 1 $x_scol] [expr {$height - 0.1}]
port_label XC    m3 [cx -1 $x_xcol] [expr {$height - 0.1}]
port_label SC    m3 [cx -1 $x_scol] [expr {$height - 0.1}]
port_label EQ_N  m5 $x_eq 0.1
port_label SAE   m4 $x_sae 0.1
port_label OLE   m3 $x_ole 0.1
port_label DOUT  m2 $x_dout 0.1

port_label INT   m2 [cx 1 [expr {$clamp_w + $lane}]] [cy $clamp_out]
port_label INC   m2 [cx -1 [expr {$clamp_w + $lane}]] [cy $clamp_out]
port_label OUTP  m4 [expr {$x_mid + [lindex $preamp_outp 0]}] [expr {$y_analog - 1.0}]
port_label OUTN  m4 [expr {$x_mid + [lindex $preamp_outn 0]}] [expr {$y_analog - 1.0}]
port_label Q     m4 [expr {$x_q - 1.0}] $y_q
port_label QB    m3 [expr {$x_mid + [lindex $latch_qb 0]}] [expr {$y_digital + [lindex $latch_qb 1]}]
port_label QH    m2 [expr {$x_qh_a + 0.4}] $y_qh_a

# ----- Output --------------------------------------------------------------
# The kit cells get .mag files beside the channel's, so that it loads
# without the kit GDS on Magic's path.
select top cell
save sense_channel
writeall force sg13g2_dlhq_1 sg13g2_buf_2
gds write sense_channel
quit -noprompt
