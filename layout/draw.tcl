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
# Guard rings
#----------------------------------------------------------------------------
# Taps and local interconnect run all round; contacts to metal1 and metal1
# only on the left and right sides, so that stubs cross the top and bottom.
# Reads ring_width from the script; returns the x of the left and right sides.
proc ring {kind x1 y1 x2 y2} {
    global ring_width
    set tap [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set half [expr {$ring_width / 2.0}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $ring_width}] \
                           $x1 [expr {$y2 - $ring_width}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $ring_width}] $y2 \
                           [expr {$x2 - $ring_width}] $y1 $x2 $y2] {
        rect $tap $a $b $c $d
    }
    set left [expr {$x1 + $half}]
    set right [expr {$x2 - $half}]
    set bottom [expr {$y1 + $half}]
    set top [expr {$y2 - $half}]
    foreach {layer width} [list $contact 0.17 locali 0.33] {
        set extra [expr {$width / 2.0}]
        hwire $layer [expr {$left - $extra}] [expr {$right + $extra}] $bottom $width
        hwire $layer [expr {$left - $extra}] [expr {$right + $extra}] $top $width
        vwire $layer $left [expr {$bottom - $extra}] [expr {$top + $extra}] $width
        vwire $layer $right [expr {$bottom - $extra}] [expr {$top + $extra}] $width
    }
    foreach x [list $left $right] {
        vwire mcon $x [expr {$bottom + 0.3}] [expr {$top - 0.3}] 0.17
        vwire metal1 $x [expr {$bottom + 0.2}] [expr {$top - 0.2}] 0.4
    }
    return [list $left $right]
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
