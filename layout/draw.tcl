#============================================================================
# draw.tcl  painting and placement helpers for the layout scripts
#============================================================================

#----------------------------------------------------------------------------
# Kit
#----------------------------------------------------------------------------
# Device models of the generators, and from the kit's sky130A.tcl the gate
# contact centre's distance from the diffusion edge.
array set model {
    nfet    sky130_fd_pr__nfet_01v8
    nlvt    sky130_fd_pr__nfet_01v8_lvt
    pfet    sky130_fd_pr__pfet_01v8
    plvt    sky130_fd_pr__pfet_01v8_lvt
}
array set contact_gap {
    n       0.275
    p       0.32
}

set grid          0.005   ;# manufacturing grid, um

#----------------------------------------------------------------------------
# Painting
#----------------------------------------------------------------------------
proc on_grid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left [on_grid [expr {min($x1, $x2)}]]
    set right [on_grid [expr {max($x1, $x2)}]]
    set bottom [on_grid [expr {min($y1, $y2)}]]
    set top [on_grid [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 pads reach 0.085 past the cut in y, where the stubs and tracks run
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.38
    square metal3 $x $y 0.38
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.44
    square metal4 $x $y 0.44
    square via3 $x $y 0.32
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

#----------------------------------------------------------------------------
# Device cells
#----------------------------------------------------------------------------
proc generate {generator params name} {
    box 0 0 0 0
    magic::gencell $generator scratch {*}$params
    cellname rename [instance list celldef scratch] $name
    select cell scratch
    delete
    return $name
}

proc put_cell {instance cell orientation x y} {
    getcell $cell $orientation child 0 0 parent [on_grid $x]um [on_grid $y]um
    identify $instance
}

#----------------------------------------------------------------------------
# Checks
#----------------------------------------------------------------------------
proc require {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}
