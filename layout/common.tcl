# ---------------------------------------------------------------------------
# common.tcl   drawing procedures shared by the layout scripts
# ---------------------------------------------------------------------------

# ----- Shapes --------------------------------------------------------------
# Coordinates in um, rounded to the 5 nm grid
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

proc vwire {layer x y1 y2 {width 0.16}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# ----- Vias ----------------------------------------------------------------
# Via1 with Metal2 stretched along x, Metal1 along x (h) or y (v)
proc via1 {x y {m1dir h}} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    if {$m1dir eq "h"} {
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    } else {
        rect m1 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    }
}

# Via2 with Metal2 stretched along x and Metal3 along y
proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

# ----- Devices -------------------------------------------------------------
# Generate a device once and return its cell name. Contacts are top,
# bottom or both; further generator parameters follow as name value pairs.
proc device {type width length fingers contacts args} {
    global device_count pad_side
    incr device_count
    set name scratch$device_count
    switch $contacts {
        top     {set pads {topc 1 botc 0}}
        bottom  {set pads {topc 0 botc 1}}
        default {set pads {}}
    }
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $width l $length nf $fingers guard 0 \
        doports 0 viasrc 0 viadrn 0 viagate 0 {*}$pads {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    set pad_side($cell) $contacts
    return $cell
}

# Place a cell with its origin at x y, or a generated device with its gate
# centre there. The generator centres a cell on its bounding box, so a
# device with pads on one side only has its gate 0.095 um off the cell
# origin, away from the pads.
proc place {cell x y {orient ""}} {
    global pad_side
    set origin $y
    if {[info exists pad_side($cell)]} {
        switch $pad_side($cell) {
            top    {set origin [expr {$y + 0.095}]}
            bottom {set origin [expr {$y - 0.095}]}
        }
    }
    box values [um $x] [um $origin] [um $x] [um $origin]
    getcell $cell {*}$orient child 0 0 parent [um $x] [um $origin]
}

# ----- Labels --------------------------------------------------------------
proc port_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make
}

# A label on a 0.1 um square, without a port index
proc net_label {name layer x y} {
    pad $layer $x $y 0.1 0.1
    label $name c $layer
}
