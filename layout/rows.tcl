#============================================================================
# rows.tcl  device rows, channels and tap strips of the core and bias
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
# Device cells
#----------------------------------------------------------------------------
# The generator is called once for each size. Its instance is then placed
# again with the cell's own origin at (x, y), because the generator puts the
# lower-left corner of the bounding box at the cursor, which depends on the
# well and contact margins.
#
# The generator names a cell by a short hash of its parameters, and two sizes
# can get the same name (w 4 nf 2 and w 8 nf 1 do), which draws both into one
# cell. Each cell is therefore renamed after its size at once, under the
# block's cell_prefix so that the blocks' cells never share a name.
proc generated {kind width length fingers} {
    global model generated_cell cell_prefix
    set key "$kind $width $length $fingers"
    if {![info exists generated_cell($key)]} {
        set params [sky130::$model($kind)_defaults]
        set params [dict merge $params [dict create w $width l $length nf $fingers \
                guard 0 topc 0 botc 1]]
        set name [string map {. p} "${cell_prefix}_${kind}_w${width}_l${length}_f${fingers}"]
        set generated_cell($key) [generate sky130::$model($kind) $params $name]
    }
    return $generated_cell($key)
}

#----------------------------------------------------------------------------
# Channels
#----------------------------------------------------------------------------
# region_now is the well below the next channel part; a boundary channel
# switches it.
set region_now p

# Returns the top of the channel. Between its two parts a boundary channel
# gets the side of the guard ring below, the well edge and the side of the
# ring above; another channel may get a tap strip (p or n), which keeps every
# diffusion within the latch-up distance of a tap. Stubs cross a strip and a
# ring side, which have no metal1. Each part is in the p or n region, so that
# a supply track lands only on its own ring.
#
# When the last lower net is also the first upper one, the two parts share
# that track. Stubs from the two rows can't meet on it, because no other
# track lies between their ends.
proc channel_stack {name lower upper y {between {}}} {
    global track track_pitch ring_width well_gap row_clear strips merged region region_now
    set region($name,lo) $region_now
    foreach net $lower {
        set track($name,lo,$net) [expr {$y + $track_pitch / 2.0}]
        set y [expr {$y + $track_pitch}]
    }
    if {[llength $lower] > 0 && [lindex $lower end] eq [lindex $upper 0]} {
        set net [lindex $upper 0]
        set track($name,hi,$net) $track($name,lo,$net)
        set merged($name,$net) 1
        set upper [lrange $upper 1 end]
    }
    if {[llength $between] == 2} {
        lassign $between below above
        set y [expr {$y + $row_clear}]
        set track($name,$below) $y
        set y [expr {$y + $ring_width + $well_gap}]
        set track($name,well) $y
        set y [expr {$y + $well_gap}]
        set track($name,$above) $y
        set y [expr {$y + $ring_width + $row_clear}]
        set region_now [expr {$region_now eq "p" ? "n" : "p"}]
    } elseif {$between ne {}} {
        set y [expr {$y + $row_clear}]
        lappend strips $between $y
        set y [expr {$y + $ring_width + $row_clear}]
    }
    set region($name,hi) $region_now
    foreach net $upper {
        set track($name,hi,$net) [expr {$y + $track_pitch / 2.0}]
        set y [expr {$y + $track_pitch}]
    }
    return $y
}

#----------------------------------------------------------------------------
# Drawing a row
#----------------------------------------------------------------------------
# Places a row's units side by side, centred on x = shift, each slot at
# least slot wide, and draws the stubs of every stripe and gate group.
proc row_draw {name {slot 0} {shift 0}} {
    global row device unit_gap contact_gap stub_width
    set units $row($name,units)
    set widths {}
    foreach unit $units {
        lassign $unit instance dev stripes gates
        lappend widths [expr {max($slot, [unit_width $dev [llength $gates]])}]
    }
    set total [expr {[tcl::mathop::+ {*}$widths] + $unit_gap * ([llength $widths] - 1)}]
    set x [expr {$shift - $total / 2.0}]
    set up [expr {$row($name,orientation) eq "up" ? 1 : -1}]
    set gate_y $row($name,gate_y)

    foreach unit $units unit_w $widths {
        lassign $unit instance dev stripes gates
        lassign $device($dev) kind width length
        set fingers [llength $gates]
        if {[llength $stripes] != $fingers + 1} {
            error "$instance: $fingers gates need [expr {$fingers + 1}] stripes"
        }
        set centre [expr {$x + $unit_w / 2.0}]
        set x [expr {$x + $unit_w + $unit_gap}]
        set gap $contact_gap([family $dev])
        set pitch [gate_pitch $length]

        # device, with its origin set from the gate contact line
        set lift [expr {($gap + 0.035) / 2.0}]
        set origin [expr {$gate_y + $up * ($gap + $width / 2.0 - $lift)}]
        set cell [generated $kind $width $length $fingers]
        put_cell $instance $cell [expr {$up > 0 ? 0 : "v"}] $centre $origin

        # source and drain stubs
        set edge [expr {$gate_y + $up * ($gap + $width)}]
        set inside [expr {$edge - $up * min(0.3, $width / 2.0)}]
        for {set k 0} {$k <= $fingers} {incr k} {
            set stripe_x [expr {$centre + ($k - $fingers / 2.0) * $pitch}]
            set net [lindex $stripes $k]
            stub $stripe_x $inside [track_y $row($name,sd) $net]
            reach $row($name,sd) $net $stripe_x
        }

        # gate groups: one bar over each run of equal nets, one stub
        set first 0
        for {set k 1} {$k <= $fingers} {incr k} {
            if {$k < $fingers && [lindex $gates $k] eq [lindex $gates $first]} {
                continue
            }
            set net [lindex $gates $first]
            set left [expr {$centre + ($first + 0.5 - $fingers / 2.0) * $pitch}]
            set right [expr {$centre + ($k - 0.5 - $fingers / 2.0) * $pitch}]
            hwire metal1 [expr {$left - $stub_width / 2.0}] [expr {$right + $stub_width / 2.0}] \
                $gate_y $stub_width
            set middle [expr {$centre + (($first + $k - 1) / 2 + 0.5 - $fingers / 2.0) * $pitch}]
            stub $middle $gate_y [track_y $row($name,gates) $net]
            reach $row($name,gates) $net $middle
            set first $k
        }
    }
    set row($name,half) [expr {$total / 2.0 + abs($shift)}]
    return $row($name,half)
}

#----------------------------------------------------------------------------
# Tap strips
#----------------------------------------------------------------------------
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
