#============================================================================
# rows.tcl  device rows, channels and guard rings of the core and bias
#============================================================================
# Sourced after draw.tcl. The scripts set the drawing rules that these read
# (pitch_add, diff_end, row_clear, ring_width, stub_width and the rest) and
# keep the row and channel procedures whose plans differ.

#----------------------------------------------------------------------------
# Rows
#----------------------------------------------------------------------------
proc gate_pitch {length} {
    global pitch_add
    return [expr {$length + $pitch_add}]
}

proc unit_width {name fingers} {
    global device diff_end
    lassign $device($name) kind width length
    return [expr {$fingers * [gate_pitch $length] + 2 * $diff_end}]
}

proc family {name} {
    global device
    return [string index [lindex $device($name) 0] 0]
}

# Devices sit in rows whose gate contacts face one channel and whose source
# and drain stripes face the next. In a channel, metal1 stubs run from the
# stripes and gate bars to metal2 tracks, one track per net, and metal3 trunks
# outside the guard rings join a net's tracks.
#
# A row lists its units as {instance device stripe-nets gate-nets}. An "up"
# row has its gate contacts at the bottom and its stripes towards the channel
# above; a "down" row is flipped. A channel holds the tracks of the row below
# (part lo) under those of the row above (part hi), so that stubs from the two
# sides never pass each other.
proc row_define {name orientation sd gates units} {
    global row
    set row($name,orientation) $orientation
    set row($name,sd) $sd
    set row($name,gates) $gates
    set row($name,units) $units
}

proc row_height {name} {
    global row device contact_gap
    set tallest 0
    foreach unit $row($name,units) {
        lassign $unit instance dev
        set tallest [expr {max($tallest, [lindex $device($dev) 1])}]
        set kind [family $dev]
    }
    return [list $tallest $contact_gap($kind)]
}

# Returns the top of the row, given the top of the channel below.
proc row_stack {name y} {
    global row row_clear poly_end
    lassign [row_height $name] tallest gap
    if {$row($name,orientation) eq "up"} {
        set row($name,gate_y) [expr {$y + $row_clear + 0.2}]
        return [expr {$row($name,gate_y) + $gap + $tallest + $poly_end + $row_clear}]
    }
    set row($name,gate_y) [expr {$y + $row_clear + $poly_end + $tallest + $gap}]
    return [expr {$row($name,gate_y) + 0.2 + $row_clear}]
}

proc track_y {place net} {
    global track
    lassign $place name part
    if {![info exists track($name,$part,$net)]} {
        error "channel $name ($part) has no track for $net"
    }
    return $track($name,$part,$net)
}

proc reach {place net x} {
    global reached merged arrivals
    lassign $place name part
    if {[info exists merged($name,$net)]} {
        lappend arrivals($name,$net,$part) $x
        set part lo
    }
    lappend reached($name,$part,$net) $x
}

proc stub {x from to} {
    global stub_width
    vwire metal1 $x $from $to $stub_width
    via1 $x $to
}

# Stripe nets of a row of shared diffusion: the source between drains.
proc shared_stripes {source drains} {
    set stripes [list $source]
    foreach drain $drains {
        lappend stripes $drain $source
    }
    return $stripes
}

# A device of its own diffusion: stripes alternate first and second.
proc simple {instance name first second gate} {
    set count [fingers $name]
    set stripes {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend stripes [expr {$k % 2 ? $second : $first}]
    }
    return [list $instance $name $stripes [repeat $gate $count]]
}

proc repeat {net count} {
    return [lrepeat $count $net]
}

proc fingers {name} {
    global device
    return [lindex $device($name) 3]
}

#----------------------------------------------------------------------------
# Guard rings
#----------------------------------------------------------------------------
# Taps and local interconnect run all round; contacts to metal1 and metal1
# only on the left and right sides, so that stubs cross the top and bottom.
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
}

# A tap strip across a ring, joined to its sides in local interconnect.
proc strip {kind x1 x2 y} {
    global ring_width
    set tap [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set middle [expr {$y + $ring_width / 2.0}]
    rect $tap $x1 $y $x2 [expr {$y + $ring_width}]
    set left [expr {$x1 + $ring_width / 2.0}]
    set right [expr {$x2 - $ring_width / 2.0}]
    hwire $contact $left $right $middle 0.17
    hwire locali $left $right $middle 0.33
}
