#============================================================================
# orcgain_sampler.tcl  drawn sampler: capacitor array and switches
#============================================================================

# Magic runs from the project's root (make layout).
source layout/draw.tcl

#----------------------------------------------------------------------------
# Device sizes
#----------------------------------------------------------------------------
# Finger width and length in um and the finger count; the schematics give W
# as the total width. For a MIM capacitor, its two sides.
set devices {
    TGN     nlvt   3.0    0.15   1
    TGP     pfet   3.0    0.35   1
    RSN     nlvt   6.0    0.15   6
    RSNA    nlvt   6.0    0.15   6
    RSP     plvt   8.0    0.35   16
    RSPA    plvt   8.0    0.35   16
    RST     nlvt   1.0    0.15   1
    BTN     nlvt   1.0    0.15   1
    BTP     pfet   4.0    0.35   1
    BTRACK  nlvt   0.84   0.15   1
    BTHOLD  nfet   0.42   0.15   1
    BTSTART nfet   0.42   0.15   1
    BTBASE  nfet   0.42   0.15   1
    BTSHLD  nfet   0.84   0.15   1
    BTDROP  nfet   0.84   0.15   1
    BTBLOCK pfet   0.42   0.25   1
    BTCHRG  pfet   0.42   0.25   1
    BTLIFT  pfet   1.0    0.25   1
    CBOOT   mim    8.0    8.0    1
    UNIT    mim    15.65  15.65  1
    C2      mim    15.65  15.65  1
}

foreach {name kind width length fingers} $devices {
    set device($name) [list $kind $width $length $fingers]
}

# Short devices whose fingers must share their stripes are drawn as
# single-finger cells abutted on one diffusion, because the generator
# staggers the gate contacts of a short multi-finger device above and below.
set chained {RSN RSNA}

# The reset switch's gate on the summing node (RSNA, RSPA) carries the
# metal1 of its source stripes, the summing node's, over the top half of
# each finger only. Metal1 beside metal1 across a gate adds about 0.11 fF
# per um of width, and the local interconnect that is left alone on the
# lower half adds about 6 ohm to the NMOS and 3 ohm to the PMOS.
set top_half {RSNA RSPA}

#----------------------------------------------------------------------------
# Drawing rules
#----------------------------------------------------------------------------
set diff_end      0.145   ;# diffusion past the outer stripe centre
set stub_width    0.23    ;# metal1 stubs and gate bars
set track_width   0.4     ;# metal2 tracks
set track_pitch   0.8
set trunk_width   0.4     ;# metal3 trunks and risers
set trunk_pitch   0.8
set unit_gap      0.6     ;# diffusion to diffusion in a row
set row_clear     0.6     ;# row edge to a ring side
set ring_width    0.5     ;# guard rings
set ring_clear    1.0     ;# device to a ring's left or right side
set well_margin   0.5     ;# n-well past its ring
set group_gap     2.5     ;# ring to ring across a well edge
set track_end     0.5     ;# cell edge to the nearest track end
set cap_gap       1.2     ;# between MIM bottom plates
set unit_space    3.0     ;# between units, round a vss shield

#----------------------------------------------------------------------------
# Device generation
#----------------------------------------------------------------------------
# Bounding box of one layer in a cell, in um.
proc layer_box {cell layer} {
    global current
    load $cell
    select top cell
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layer
    set found [select bbox]
    select clear
    load $current
    set scale [expr {[cif scale out] * 1.0}]
    return [lmap value $found {expr {$value * $scale}}]
}

# One transistor cell for each size: its gate contacts below the diffusion.
# The geometry that the stubs need is read back from the cell, and kept
# per device, since a chained device places its cell once per finger.
proc transistor {name} {
    global device model transistor_cell geometry chained top_half
    lassign $device($name) kind width length fingers
    set copies [expr {$name in $chained ? $fingers : 1}]
    set drawn [expr {$fingers / $copies}]
    set half [expr {$name in $top_half}]
    set key "$kind $width $length $drawn $half"
    if {![info exists transistor_cell($key)]} {
        set params [dict merge [sky130::$model($kind)_defaults] \
                        [dict create w $width l $length nf $drawn guard 0 topc 0 botc 1]]
        set cell [string map {. p} "orcgain_${kind}_w${width}_l${length}_f${drawn}"]
        if {$half} {
            dict set params viasrc -50
            append cell _half
        }
        generate sky130::$model($kind) $params $cell
        set transistor_cell($key) $cell
    }
    set cell $transistor_cell($key)
    if {![info exists geometry($name)]} {
        set diffusion [expr {[string index $kind 0] eq "n" ? "ndiff" : "pdiff"}]
        lassign [layer_box $cell $diffusion] x1 y1 x2 y2
        lassign [layer_box $cell polycont] px1 py1 px2 py2
        set pitch [expr {($x2 - $x1 - 0.29) / $drawn}]
        set chain [expr {($copies - 1) * $pitch}]
        set geometry($name) [dict create left [expr {$x1 - $chain / 2.0}] bottom $y1 top $y2 \
                                 gate [expr {($py1 + $py2) / 2.0}] pitch $pitch \
                                 width [expr {$x2 - $x1 + $chain}] copies $copies]
    }
    return $cell
}

# The gate pads of a chain are too close to stand apart, so poly and local
# interconnect run through from the first pad to the last. Pad sizes are
# the generator's for a 0.17 um contact.
proc join_pads {first last gate_y} {
    rect poly [expr {$first - 0.165}] [expr {$gate_y - 0.165}] [expr {$last + 0.165}] [expr {$gate_y + 0.165}]
    rect locali [expr {$first - 0.165}] [expr {$gate_y - 0.085}] [expr {$last + 0.165}] [expr {$gate_y + 0.085}]
}

proc mim {name width length} {
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
                    [dict create w $width l $length]]
    return [generate sky130::sky130_fd_pr__cap_mim_m3_1 $params $name]
}

#----------------------------------------------------------------------------
# Switch cells
#----------------------------------------------------------------------------
# A switch cell is one row of devices in guard rings, gate contacts at the
# bottom. Metal1 stubs run from each gate down to a metal2 track of channel
# B and from each stripe up to a track of channel T. A net in both channels
# gets a metal3 trunk at the cell's left end. vss is the lowest track and
# vdd the highest, at the same height in every cell, so that cells in a row
# share them.
#
# Each group is {well body units}, left to right: well p (NMOS, body vss) or
# n (PMOS in its own n-well). A unit is {instance device stripe-nets gate}.
# Pins are {net x1 x2}: the track of a pin spans at least x1 to x2, in um
# from the cell's left edge.
proc switch_cell {name groups pins labels {extra 0}} {
    global device contact_gap unit_gap row_clear ring_width ring_clear well_margin \
        group_gap track_pitch track_width trunk_pitch trunk_width stub_width \
        geometry cell_height current cell_info
    set current $name
    load $name -silent

    # devices and their cells
    set tallest 0
    foreach group $groups {
        foreach unit [lindex $group 2] {
            lassign $unit instance dev
            set cell [transistor $dev]
            set kind [string index [lindex $device($dev) 0] 0]
            set tallest [expr {max($tallest, $contact_gap($kind) + [lindex $device($dev) 1])}]
        }
    }

    # nets of each channel, and the trunks
    set lower {}
    set upper {}
    foreach group $groups {
        foreach unit [lindex $group 2] {
            lassign $unit instance dev stripes gate
            lappend lower $gate
            lappend upper {*}$stripes
        }
        if {[lindex $group 0] eq "n" && [lindex $group 1] ne "vdd"} {
            lappend upper [lindex $group 1]
        }
    }
    foreach pin $pins {
        set net [lindex $pin 0]
        if {$net ni $lower && $net ni $upper} {
            error "$name: pin $net reaches no device"
        }
    }
    set trunks {}
    foreach net [lsort -unique $lower] {
        if {$net in $upper || $net eq "vdd"} {
            lappend trunks $net
        }
    }
    foreach net [lsort -unique $upper] {
        if {$net eq "vss" && $net ni $trunks} {
            lappend trunks $net
        }
    }

    # horizontal placement
    set x [expr {0.6 + $trunk_pitch * [llength $trunks]}]
    set trunk_x {}
    set k 0
    foreach net $trunks {
        dict set trunk_x $net [expr {0.6 + $trunk_pitch * ($k + 0.5)}]
        incr k
    }
    set rings {}
    set previous ""
    foreach group $groups {
        lassign $group well body units
        if {$previous ne ""} {
            set x [expr {$x + ($previous eq "p" && $well eq "p" ? 1.0 : $group_gap)}]
        }
        set ring_left $x
        set x [expr {$x + $ring_width + $ring_clear}]
        set placed {}
        foreach unit $units {
            lassign $unit instance dev stripes gate
            transistor $dev
            set width [dict get $geometry($dev) width]
            lappend placed [list $instance $dev $stripes $gate [expr {$x + $width / 2.0}]]
            set x [expr {$x + $width + $unit_gap}]
        }
        set x [expr {$x - $unit_gap + $ring_clear + $ring_width}]
        lappend rings [list $well $body $ring_left $x $placed]
        set previous $well
    }
    set rings_end $x
    set cell_width [expr {$x + 0.6 + $extra}]

    # stubs, collected per channel and net
    set ring_bottom [expr {$track_pitch * $cell_height(lower) + 0.3}]
    set gate_y [expr {$ring_bottom + $ring_width + $row_clear + 0.2}]
    set ring_top [expr {$gate_y + $tallest + 0.13 + $row_clear}]
    set upper_base [expr {$ring_top + $ring_width + 0.5}]
    set stubs {}
    foreach ring $rings {
        foreach unit [lindex $ring 4] {
            lassign $unit instance dev stripes gate centre
            lassign $device($dev) kind width length fingers
            set cell [transistor $dev]
            set shape $geometry($dev)
            set gap $contact_gap([string index $kind 0])
            set pitch [dict get $shape pitch]
            set copies [dict get $shape copies]
            set cell_y [expr {$gate_y - [dict get $shape gate]}]
            if {$copies == 1} {
                put_cell $instance $cell 0 $centre $cell_y
            } else {
                set start [expr {$centre - ($copies - 1) * $pitch / 2.0}]
                # every other cell turned, so that each cell's source
                # stripe is an odd stripe of the chain
                for {set k 0} {$k < $copies} {incr k} {
                    put_cell ${instance}_[expr {$k + 1}] $cell [expr {$k % 2 ? "h" : "0"}] \
                        [expr {$start + $k * $pitch}] $cell_y
                }
                join_pads $start [expr {$start + ($copies - 1) * $pitch}] $gate_y
            }
            set first [expr {$centre + [dict get $shape left] + 0.145}]
            set top [expr {$gate_y + $gap + $width}]
            set inside [expr {$top - min(0.3, $width / 2.0)}]
            require {[llength $stripes] == $fingers + 1} "$instance: $fingers fingers need [expr {$fingers + 1}] stripes"
            for {set k 0} {$k <= $fingers} {incr k} {
                lappend stubs [list upper [lindex $stripes $k] [expr {$first + $k * $pitch}] $inside]
            }
            set left [expr {$first + 0.5 * $pitch}]
            set right [expr {$first + ($fingers - 0.5) * $pitch}]
            hwire metal1 [expr {$left - $stub_width / 2.0}] [expr {$right + $stub_width / 2.0}] $gate_y $stub_width
            lappend stubs [list lower $gate [expr {($left + $right) / 2.0}] $gate_y]
        }
    }

    # ring sides join their body's track
    foreach ring $rings {
        lassign $ring well body left right
        lassign [ring $well $left $ring_bottom $right [expr {$ring_top + $ring_width}]] side_left side_right
        if {$well eq "n"} {
            rect nwell [expr {$left - $well_margin}] [expr {$ring_bottom - $well_margin}] \
                [expr {$right + $well_margin}] [expr {$ring_top + $ring_width + $well_margin}]
        }
        foreach side [list $side_left $side_right] {
            if {$well eq "p"} {
                lappend stubs [list lower vss $side [expr {$ring_bottom + 0.8}] side]
            } else {
                lappend stubs [list upper $body $side [expr {$ring_top - 0.3}] side]
            }
        }
    }

    # track spans
    foreach stub $stubs {
        lassign $stub channel net x
        lappend reach($channel,$net) $x
    }
    dict for {net x} $trunk_x {
        lappend reach(lower,$net) $x
        lappend reach(upper,$net) $x
    }
    foreach pin $pins {
        lassign $pin net x1 x2
        if {$x1 eq "all"} {
            set x1 [expr {$::track_end + 0.35}]
            set x2 [expr {$cell_width - $::track_end - 0.35}]
        } elseif {$x1 eq "rings"} {
            set x1 [expr {$::track_end + 0.35}]
            set x2 [expr {$rings_end - 0.35}]
        } elseif {$x1 eq "right"} {
            set x1 [expr {$rings_end + $x2}]
            set x2 $x1
        }
        set channel [expr {[info exists reach(lower,$net)] ? "lower" : "upper"}]
        lappend reach($channel,$net) $x1 $x2
    }
    lappend reach(lower,vss) $::track_end [expr {$cell_width - $::track_end}]
    lappend reach(upper,vdd) $::track_end [expr {$cell_width - $::track_end}]

    # tracks packed left edge first; vss lowest, vdd highest
    foreach channel {lower upper} {
        set spans {}
        foreach key [array names reach $channel,*] {
            set net [lindex [split $key ,] 1]
            if {$key in {lower,vss upper,vdd}} {
                continue
            }
            set xs $reach($key)
            lappend spans [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.35}] [expr {[tcl::mathfunc::max {*}$xs] + 0.35}]]
        }
        set ends {}
        foreach span [lsort -real -index 1 $spans] {
            lassign $span net x1 x2
            set slot 0
            while {$slot < [llength $ends] && [lindex $ends $slot] > $x1 - 0.6} {
                incr slot
            }
            if {$slot == [llength $ends]} {
                lappend ends $x2
            } else {
                lset ends $slot $x2
            }
            set slot_of($channel,$net) $slot
            set span_of($channel,$net) [list $x1 $x2]
        }
        set slots($channel) [llength $ends]
    }
    set track_y(lower,vss) 0.4
    set track_y(upper,vdd) [expr {$cell_height(total) - 0.4}]
    set span_of(lower,vss) [list $::track_end [expr {$cell_width - $::track_end}]]
    set span_of(upper,vdd) $span_of(lower,vss)
    foreach key [array names slot_of] {
        lassign [split $key ,] channel net
        if {$channel eq "lower"} {
            set track_y($key) [expr {0.4 + $track_pitch * ($slot_of($key) + 1)}]
        } else {
            set track_y($key) [expr {$upper_base + 0.4 + $track_pitch * $slot_of($key)}]
        }
    }
    require {$slots(lower) + 1 <= $cell_height(lower)} "$name: channel B needs [expr {$slots(lower) + 1}] tracks"
    require {[tcl::mathfunc::max 0 {*}[lmap key [array names track_y upper,*] {set track_y($key)}]] <= $cell_height(total) - 0.4} \
        "$name: channel T overflows the cell height"

    # draw stubs, tracks and trunks
    foreach stub $stubs {
        lassign $stub channel net x from kind
        set y $track_y($channel,$net)
        vwire metal1 $x $from $y [expr {$kind eq "side" ? 0.4 : $stub_width}]
        via1 $x $y
    }
    foreach key [array names track_y] {
        lassign $span_of($key) x1 x2
        hwire metal2 $x1 $x2 $track_y($key) $track_width
    }
    dict for {net x} $trunk_x {
        set y1 $track_y(lower,$net)
        set y2 $track_y(upper,$net)
        vwire metal3 $x [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] $trunk_width
        via2 $x $y1
        via2 $x $y2
    }

    # pin and net labels on their tracks
    foreach net $labels {
        set key [expr {[info exists track_y(lower,$net)] ? "lower,$net" : "upper,$net"}]
        lassign $span_of($key) x1 x2
        set x [expr {$x1 + 0.3}]
        box [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$track_y($key) - 0.1}]]um \
            [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$track_y($key) + 0.1}]]um
        label $net c metal2
        if {$net ni {boost base mid}} {
            port make
        }
    }

    set info [dict create width $cell_width height $cell_height(total) rings_end $rings_end]
    foreach key [array names track_y] {
        lassign [split $key ,] channel net
        dict set info $net [list $track_y($key) {*}$span_of($key)]
    }
    set cell_info($name) $info
    return $info
}

#----------------------------------------------------------------------------
# Switch types
#----------------------------------------------------------------------------
proc alternate {first second count} {
    set stripes {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend stripes [expr {$k % 2 ? $second : $first}]
    }
    return $stripes
}

proc draw_swtg {} {
    switch_cell orcgain_swtg [list \
        [list p vss [list [list xmn TGN {a b} on]]] \
        [list n vdd [list [list xmp TGP {a b} onb]]] ] \
        {{on all} {onb all} {a all} {b all}} {vdd vss a b on onb}
}

# Two gates in series, the a side on the left and the b side on the right,
# with the middle tie between them, so that no a stripe faces a b stripe.
# Every finger shares its stripes and a and b take the inner ones, which
# keeps their junctions, and so the summing node's load, as small as the
# sizes allow.
proc draw_swreset {} {
    global device
    set fingers [lindex $device(RSP) 3]
    set nfingers [lindex $device(RSN) 3]
    switch_cell orcgain_swreset [list \
        [list n vdd [list [list xmp1 RSPA [alternate mid a $fingers] onb]]] \
        [list p vss [list [list xmn1 RSNA [alternate mid a $nfingers] on] \
                         [list xmn3 RST {mid vcmo} onb] \
                         [list xmn2 RSN [alternate mid b $nfingers] on]]] \
        [list n vdd [list [list xmp2 RSP [alternate mid b $fingers] onb]]] ] \
        {{on all} {onb all}} {vdd vss a b on onb vcmo mid}
}

# The bootstrap capacitor lies over the two n-wells: its bottom plate takes
# base from below through via2, and a metal4 strap from its top plate drops
# to the boost track left of the plate.
proc draw_swboot {} {
    global device current
    lassign $device(CBOOT) kind width length
    set cell [mim orcgain_mim_boot $width $length]
    lassign [layer_box $cell metal3] mx1 my1 mx2 my2
    lassign [layer_box $cell mimcap] cx1 cy1 cx2 cy2
    set shift [expr {-0.3 - $mx2}]
    set base_x [expr {$shift + $cx2 + 0.55}]
    set island_x [expr {$shift + $cx1 - 1.34 - 0.45}]
    set info [switch_cell orcgain_swboot [list \
        [list p vss [list \
            [list xmdrop   BTDROP  {vss stack}  onb] \
            [list xmshield BTSHLD  {stack gate} vdd] \
            [list xmbase   BTBASE  {vss base}   onb] \
            [list xmstart  BTSTART {pass base}  on] \
            [list xmhold   BTHOLD  {base pass}  gate] \
            [list xmtrack  BTRACK  {base a}     gate] \
            [list xmn      BTN     {a b}        gate]]] \
        [list n vdd [list \
            [list xmp      BTP     {a b}        onb] \
            [list xmblock  BTBLOCK {pass vdd}   on]]] \
        [list n boost [list \
            [list xmcharge BTCHRG  {vdd boost}  gate] \
            [list xmlift   BTLIFT  {gate boost} pass]]] ] \
        [list {on rings} {onb rings} {a rings} {b rings} [list base right $base_x] [list boost right $island_x]] {vdd vss a b on onb boost base}]
    set current orcgain_swboot
    load orcgain_swboot
    lassign [dict get $info base] base_y
    lassign [dict get $info boost] boost_y
    require {abs($base_y - $boost_y) < $cy2 - $cy1 - 1.2} "swboot: base and boost tracks too far apart for the capacitor"
    set centre_y [expr {max($base_y, $boost_y) + 0.6 - $cy2}]
    set x [expr {[dict get $info rings_end] + $shift}]
    put_cell xcboot $cell 0 $x $centre_y

    # base in the plate's contact margin, clear of the MIM
    via2 [expr {[dict get $info rings_end] + $base_x}] $base_y
    set island [expr {[dict get $info rings_end] + $island_x}]
    hwire metal4 [expr {$island - 0.22}] [expr {$x + ($cx1 + $cx2) / 2.0}] $boost_y 0.44
    square metal3 $island $boost_y 0.6
    via3 $island $boost_y
    via2 $island $boost_y
    dict set info blocked [list [expr {$island - 0.5}] [dict get $info width]]
    set ::cell_info(orcgain_swboot) $info
    return $info
}

#----------------------------------------------------------------------------
# Pin access
#----------------------------------------------------------------------------
# Where a riser of the level above meets each pin track, in um from the
# cell's left edge: a, b and vcmo from the side away from the bus, on and
# onb from the bus side. They keep clear of the cells' trunks and of the
# bootstrap capacitor. b_bus is a riser from the bus side, kept away from
# the cell's own gate stubs.
array set access {
    orcgain_swboot,a        6.0
    orcgain_swboot,b        8.0
    orcgain_swboot,b_bus    16.0
    orcgain_swboot,on       4.6
    orcgain_swboot,onb      6.6
    orcgain_swtg,a          3.0
    orcgain_swtg,b          5.0
    orcgain_swtg,on         6.5
    orcgain_swtg,onb        8.5
    orcgain_swreset,a       3.0
    orcgain_swreset,b       25.6
    orcgain_swreset,vcmo    22.2
    orcgain_swreset,on      33.0
    orcgain_swreset,onb     35.0
}

#----------------------------------------------------------------------------
# Instances
#----------------------------------------------------------------------------
# side is 1 for p (above the bus) and -1 for n, which is p mirrored about
# the axis. A mirrored cell (h) turns its left end to the right.
proc place_switch {instance cell x side {mirror 0}} {
    global cell_info row_bottom placed
    set width [dict get $cell_info($cell) width]
    set height [dict get $cell_info($cell) height]
    if {$side > 0} {
        set orientation [expr {$mirror ? "h" : "0"}]
        set y $row_bottom
    } else {
        set orientation [expr {$mirror ? "180" : "v"}]
        set y [expr {-$row_bottom}]
    }
    put_cell $instance $cell $orientation [expr {$mirror ? $x + $width : $x}] $y
    set placed($instance) [list $cell $x $side $mirror]
    return [expr {$x + $width}]
}

# Absolute place of a pin's riser: {x y}.
proc pin_at {instance net {which ""}} {
    global placed cell_info access row_bottom
    lassign $placed($instance) cell x side mirror
    set key [expr {$which eq "" ? $net : "${net}_$which"}]
    set along $access($cell,$key)
    set width [dict get $cell_info($cell) width]
    set y [lindex [dict get $cell_info($cell) $net] 0]
    set ax [expr {$mirror ? $x + $width - $along : $x + $along}]
    return [list $ax [expr {$side * ($row_bottom + $y)}]]
}

# Where no riser may reach the vdd rail, over a bootstrap capacitor:
# {x1 x2} for each switch placed.
proc blocked_spans {} {
    global placed cell_info
    set spans {}
    foreach instance [array names placed] {
        lassign $placed($instance) cell x side mirror
        if {![dict exists $cell_info($cell) blocked]} {
            continue
        }
        lassign [dict get $cell_info($cell) blocked] low high
        set width [dict get $cell_info($cell) width]
        if {$mirror} {
            lappend spans [list [expr {$x + $width - $high}] [expr {$x + $width - $low}]]
        } else {
            lappend spans [list [expr {$x + $low}] [expr {$x + $high}]]
        }
    }
    return $spans
}

#----------------------------------------------------------------------------
# Vertical metal3 and its check
#----------------------------------------------------------------------------
# Risers, drops and gate stubs are all vertical metal3. Each is recorded, so
# that two nets never share an x where their spans overlap.
proc riser {net x y1 y2} {
    global risers trunk_width
    foreach other $risers {
        lassign $other name ox oy1 oy2
        if {$name ne $net && abs($ox - $x) < 0.8 && min($y1, $y2) < max($oy1, $oy2) + 0.5 && max($y1, $y2) > min($oy1, $oy2) - 0.5} {
            error "metal3 of $net at x $x meets $name"
        }
    }
    lappend risers [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    vwire metal3 $x [expr {min($y1, $y2) - 0.2}] [expr {max($y1, $y2) + 0.2}] $trunk_width
}

#----------------------------------------------------------------------------
# Channel tracks
#----------------------------------------------------------------------------
# Each side's channel between its switch row and its capacitor row carries
# one metal2 track for each net that runs along it, packed left edge first.
# stops(side,net) lists the x where the net's risers and drops meet it.
#
# C2's bottom plate is the output in phase 2, so its track runs lowest,
# between two vdd shields, and no bottom-plate track lies beside it. The
# shields meet the vdd rail below, the upper one past the track's end.
# The output's own track runs next, between the upper shield and vcmo,
# whose track spans it, because the units stand over it.
proc pack_channel {side base feedback output} {
    global stops track_pitch track_width channel_y rail_vdd
    set spans {}
    foreach key [array names stops $side,*] {
        set net [lindex [split $key ,] 1]
        set xs $stops($key)
        set span [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.35}] [expr {[tcl::mathfunc::max {*}$xs] + 0.35}]]
        if {$net in [list $feedback $output vcmo]} {
            set kept($net) $span
        } else {
            lappend spans $span
        }
    }
    require {[lindex $kept(vcmo) 1] <= [lindex $kept($output) 1] && [lindex $kept(vcmo) 2] >= [lindex $kept($output) 2]} \
        "vcmo's track does not span $output's"
    foreach net [list $output vcmo] slot {3 4} {
        lassign $kept($net) net x1 x2
        set channel_y($side,$net) [expr {$side * ($base + $track_pitch * $slot)}]
        hwire metal2 [expr {max(0, $x1)}] $x2 $channel_y($side,$net) $track_width
    }
    lassign $kept($feedback) net x1 x2
    set channel_y($side,$net) [expr {$side * ($base + $track_pitch)}]
    hwire metal2 $x1 $x2 $channel_y($side,$net) $track_width
    set shield_end [expr {$x2 + 1.2}]
    foreach span [blocked_spans] {
        lassign $span low high
        if {$shield_end > $low - 0.5 && $shield_end < $high + 0.5} {
            set shield_end [expr {$high + 0.6}]
        }
    }
    foreach slot {0 2} {
        hwire metal2 [expr {$x1 - 1.2}] $shield_end [expr {$side * ($base + $track_pitch * $slot)}] $track_width
    }
    set lower [expr {$side * $base}]
    set upper [expr {$side * ($base + 2 * $track_pitch)}]
    riser vdd $shield_end [expr {$side * $rail_vdd}] $upper
    foreach y [list [expr {$side * $rail_vdd}] $lower $upper] {
        via2 $shield_end $y
    }

    set ends {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set slot 0
        while {$slot < [llength $ends] && [lindex $ends $slot] > $x1 - 0.8} {
            incr slot
        }
        if {$slot == [llength $ends]} {
            lappend ends $x2
        } else {
            lset ends $slot $x2
        }
        set y [expr {$side * ($base + $track_pitch * ($slot + 5))}]
        set channel_y($side,$net) $y
        hwire metal2 [expr {max(0, $x1)}] $x2 $y $track_width
    }
    return [expr {[llength $ends] + 5}]
}

#----------------------------------------------------------------------------
# Start
#----------------------------------------------------------------------------
set output build/layout/orcgain_sampler.gds
file mkdir [file dirname $output]
drc off
set cell_height(lower) 6
set cell_height(total) 19.2
set current orcgain_sampler
load orcgain_sampler -silent
draw_swtg
draw_swboot
draw_swreset
set current orcgain_sampler
load orcgain_sampler
set risers {}

#----------------------------------------------------------------------------
# Phase bus
#----------------------------------------------------------------------------
# One metal2 line per phase along the axis, the pins at the west edge; outp
# and outn take the outer slots at the east end, toward the core.
set bus {outp p1e p1eb p2 p2b p2g1 p2g1b p2g2 p2g2b p1 p1b p1g1 p1g1b p1g2 p1g2b d1 d1b d2 d2b outn}
set slot_count [llength $bus]
foreach net $bus {
    set bus_y($net) [expr {($slot_count - 1) / 2.0 * $track_pitch - $track_pitch * [lsearch $bus $net]}]
}
set row_bottom [expr {$bus_y(outp) + 0.8}]
set rail_vss [expr {$row_bottom + [lindex [dict get $cell_info(orcgain_swtg) vss] 0]}]
set rail_vdd [expr {$row_bottom + [lindex [dict get $cell_info(orcgain_swtg) vdd] 0]}]
set channel_base [expr {$row_bottom + $cell_height(total) + 0.8}]

#----------------------------------------------------------------------------
# Switch rows
#----------------------------------------------------------------------------
# Input switches and the rests of the disabled units on both sides, west
# of the units; the bottom-plate shorts above the bus only, with their
# n-side plates rising through the empty slots below. The C2 and reset
# switches sit at the east end under the units, the reset switches on the
# edge that faces the core.
#   p side    n side    cell             phases
set row_plan {
    xinp2     xinn2     orcgain_swboot   {p1g2 p1g2b}
    xidlep2   xidlen2   orcgain_swtg     {d2 d2b}
    xshort2   -         orcgain_swboot   {p2g2 p2g2b}
    xinp0     xinn0     orcgain_swboot   {p1 p1b}
    xshort0   -         orcgain_swboot   {p2 p2b}
    xinp1     xinn1     orcgain_swboot   {p1g1 p1g1b}
    xidlep1   xidlen1   orcgain_swtg     {d1 d1b}
    xshort1   -         orcgain_swboot   {p2g1 p2g1b}
}
set cell_gap 2.0
set x 6.0
foreach {name twin cell phases} $row_plan {
    set right [place_switch $name $cell $x 1]
    set gates($name) $phases
    if {$twin ne "-"} {
        place_switch $twin $cell $x -1
        set gates($twin) $phases
    }
    set x [expr {$right + $cell_gap}]
}
set x [expr {$x + 4.0}]
foreach {instance cell mirror phases} {
    c2cm    orcgain_swtg     0  {p1e p1eb}
    c2out   orcgain_swboot   0  {p2 p2b}
    reset   orcgain_swreset  1  {p1e p1eb}
} {
    set right [place_switch x${instance}p $cell $x 1 $mirror]
    place_switch x${instance}n $cell $x -1 $mirror
    set gates(x${instance}p) $phases
    set gates(x${instance}n) $phases
    set x [expr {$right + $cell_gap}]
}
set east_edge [expr {$x - $cell_gap + 1.5}]

#----------------------------------------------------------------------------
# Capacitor row, across
#----------------------------------------------------------------------------
# Per side, west to east: C1 group 2, group 0, C2, group 1, group 2, so that
# group 0 with group 1, and all four C1 units, share C2's centroid, and
# group 0 alone lies one unit from it. The units are turned so that the
# bottom plate's contact strip faces the channel; each plate drops from the
# middle of that edge. The n row is the p row mirrored about the axis.
# Each unit takes a slot as large as the larger of C1's unit and C2.
set unit_cell [mim orcgain_mim_unit {*}[lrange $device(UNIT) 1 2]]
if {[lrange $device(C2) 1 2] eq [lrange $device(UNIT) 1 2]} {
    set c2_cell $unit_cell
} else {
    set c2_cell [mim orcgain_mim_c2 {*}[lrange $device(C2) 1 2]]
}
set unit_across 0
set unit_along 0
foreach cell [list $unit_cell $c2_cell] {
    lassign [layer_box $cell metal3] ux1 uy1 ux2 uy2
    lassign [layer_box $cell mimcap] ucx1 ucy1 ucx2 ucy2
    set unit_across [expr {max($unit_across, $uy2 - $uy1)}]
    set unit_along [expr {max($unit_along, $ux2 - $ux1)}]
}
set plate_offset [expr {-($ucx1 + $ucx2) / 2.0}]
set unit_pitch [expr {$unit_across + $unit_space}]
set strip 3.0
set strip_width [expr {$strip + 0.4 + 1.46}]
set units {bottom2 bottom0 feedback bottom1 bottom2}

# The row ends 1.2 um short of the summing node's riser, which leaves the
# reset switch 3 um inside its east end, so that the strap runs only about
# 13 um from the last unit to the port.
lassign [pin_at xresetp a] riser_x
set array_east [expr {$riser_x - 1.2}]
set unit_west [expr {$array_east - $strip_width - $cap_gap - [llength $units] * $unit_pitch + $unit_space}]
set k 0
foreach net $units {
    set unit_x($k) [expr {$unit_west + $k * $unit_pitch + $unit_across / 2.0}]
    incr k
}

#----------------------------------------------------------------------------
# Channels
#----------------------------------------------------------------------------
foreach side {1 -1} {
    set s [expr {$side > 0 ? "p" : "n"}]
    set k 0
    foreach net $units {
        lappend stops($side,$net$s) $unit_x($k)
        incr k
    }
}
proc stop {side net instance pin {which ""}} {
    global stops
    lappend stops($side,$net) [lindex [pin_at $instance $pin $which] 0]
}
foreach {side sfx in_name} {1 p inp -1 n inn} {
    lappend stops($side,$in_name) 0.0
    lappend stops($side,vcmo) 3.0
    foreach group {0 1 2} {
        stop $side $in_name x${in_name}$group a
        stop $side bottom$group$sfx x${in_name}$group b
    }
    foreach group {1 2} {
        stop $side vcmo xidle$sfx$group a
        stop $side bottom$group$sfx xidle$sfx$group b
    }
    stop $side vcmo xc2cm$sfx a
    stop $side vcmo xreset$sfx vcmo
    stop $side feedback$sfx xc2cm$sfx b
    stop $side feedback$sfx xc2out$sfx b
    stop $side out$sfx xc2out$sfx a
    stop $side out$sfx xreset$sfx b
}
lappend stops(1,vcmo) 0.0
foreach group {0 1 2} {
    stop 1 bottom${group}p xshort$group a
    stop -1 bottom${group}n xshort$group b bus
}
foreach {side sfx} {1 p -1 n} {
    set channel_count($side) [pack_channel $side $channel_base feedback$sfx out$sfx]
}
set channel_top [expr {$channel_base + $track_pitch * (max($channel_count(1), $channel_count(-1)) - 1) + 0.2}]

#----------------------------------------------------------------------------
# Capacitor rows, up
#----------------------------------------------------------------------------
set strip_bottom [expr {$channel_top + 1.0}]
set row_centre [expr {$strip_bottom + $strip + 0.4 + $cap_gap + $unit_along / 2.0}]
set plate_y [expr {$row_centre + $plate_offset}]
set north_bottom [expr {$row_centre + $unit_along / 2.0 + $cap_gap}]

# A dummy MIM is drawn as generated, its contact strip to the east, and its
# two plates tied together in metal4 over that strip. Its top-plate centre
# is returned for the metal4 chain that ties every dummy to vss.
proc dummy {instance width length x y side} {
    global dummy_cell
    set key "$width $length"
    if {![info exists dummy_cell($key)]} {
        set dummy_cell($key) [mim [string map {. p} "orcgain_mim_dummy_w${width}_l${length}"] $width $length]
        set reach [expr {min(1.0, $length / 2.0 - 0.5)}]
        set ::current $dummy_cell($key)
        load $dummy_cell($key)
        rect metal4 [expr {$width / 2.0 - 1.5}] -$reach [expr {$width / 2.0 + 0.91}] $reach
        set ::current orcgain_sampler
        load orcgain_sampler
    }
    put_cell $instance $dummy_cell($key) [expr {$side > 0 ? "0" : "v"}] $x $y
    return [list [expr {$x - 0.73}] $y]
}

# Across first, then along, or along first (up) where the straight way
# would cross a top plate.
proc bridge {from to {first across}} {
    lassign $from x1 y1
    lassign $to x2 y2
    if {$first eq "up"} {
        vwire metal4 $x1 [expr {min($y1, $y2) - 0.5}] [expr {max($y1, $y2) + 0.5}] 1.0
        hwire metal4 [expr {min($x1, $x2) - 0.5}] [expr {max($x1, $x2) + 0.5}] $y2 1.0
    } else {
        hwire metal4 [expr {min($x1, $x2) - 0.5}] [expr {max($x1, $x2) + 0.5}] $y1 1.0
        vwire metal4 $x2 [expr {min($y1, $y2) - 0.5}] [expr {max($y1, $y2) + 0.5}] 1.0
    }
}

foreach side {1 -1} {
    set s [expr {$side > 0 ? "p" : "n"}]
    set plate [expr {$side * $plate_y}]

    # units, the summing-node straps between their top plates, and a vss
    # shield between each two bottom plates, tied to the dummy chain
    set k 0
    foreach net $units {
        set cell [expr {$net eq "feedback" ? $c2_cell : $unit_cell}]
        put_cell xc$s$k $cell [expr {$side > 0 ? "270" : "90"}] $unit_x($k) [expr {$side * $row_centre}]
        if {$k > 0} {
            hwire metal4 [expr {$unit_x([expr {$k - 1}]) + $unit_across / 2.0 - 1.5}] \
                [expr {$unit_x($k) - $unit_across / 2.0 + 1.5}] $plate 1.0
            set shield [expr {$unit_x($k) - ($unit_across + $unit_space) / 2.0}]
            set north [expr {$north_bottom + $strip / 2.0 + 0.2}]
            vwire metal3 $shield [expr {$side * ($row_centre - $unit_along / 2.0)}] [expr {$side * $north}] 0.4
            via3 $shield [expr {$side * $north}]
        }
        incr k
    }
    set last [expr {[llength $units] - 1}]
    hwire metal4 [expr {$unit_x($last) + $unit_across / 2.0 - 1.5}] $east_edge $plate 1.0

    # bottom plates drop to the channel
    set k 0
    set edge [expr {$row_centre - $unit_along / 2.0 + 0.5}]
    foreach net $units {
        set x $unit_x($k)
        set y $channel_y($side,$net$s)
        riser $net$s $x [expr {$side * $edge}] $y
        via2 $x $y
        incr k
    }

    # dummy strips: north over each unit, south between the drops, one
    # west, and two east, apart where the summing node leaves
    set north_y [expr {$side * ($north_bottom + $strip / 2.0 + 0.2)}]
    set south_y [expr {$side * ($strip_bottom + $strip / 2.0 + 0.2)}]
    set west_x [expr {$unit_x(0) - $unit_across / 2.0 - $cap_gap - $strip_width / 2.0}]
    set west [dummy xdw$s $strip [expr {$unit_along - 0.4}] $west_x [expr {$side * $row_centre}] $side]
    set chain_north [list $west]
    set chain_south [list $west]
    for {set k 0} {$k <= $last} {incr k} {
        set width [expr {$unit_across - 1.86}]
        lappend chain_north [dummy xdn$s$k $width $strip $unit_x($k) $north_y $side]
    }
    set left [expr {$unit_x(0) - $unit_across / 2.0}]
    for {set k 0} {$k <= $last + 1} {incr k} {
        set right [expr {$k <= $last ? $unit_x($k) - 0.7 : $unit_x($last) + $unit_across / 2.0}]
        set width [expr {$right - $left - 1.86}]
        set centre [expr {($left + $right) / 2.0}]
        lappend chain_south [dummy xds$s$k [on_grid $width] $strip $centre $south_y $side]
        if {$k <= $last} {
            set left [expr {$unit_x($k) + 1.5}]
        }
    }
    set east_x [expr {$unit_x($last) + $unit_across / 2.0 + $cap_gap + $strip_width / 2.0}]
    set low [expr {$row_centre - $unit_along / 2.0}]
    set high [expr {$row_centre + $unit_along / 2.0}]
    set lower [expr {$plate_y - 1.0 - $low - 0.4}]
    set upper [expr {$high - $plate_y - 1.0 - 0.4}]
    lappend chain_south [dummy xdel$s $strip [on_grid $lower] $east_x [expr {$side * ($low + 0.2 + $lower / 2.0)}] $side]
    lappend chain_north [dummy xdeu$s $strip [on_grid $upper] $east_x [expr {$side * ($high - 0.2 - $upper / 2.0)}] $side]
    foreach chain [list $chain_north $chain_south] {
        for {set k 1} {$k < [llength $chain]} {incr k} {
            bridge [lindex $chain [expr {$k - 1}]] [lindex $chain $k] [expr {$k == 1 ? "up" : "across"}]
        }
    }

    # the dummies to vss at the west strap
    lassign $west wx wy
    hwire metal4 0.7 $wx $wy 1.0
    via3 1.0 $wy
}

#----------------------------------------------------------------------------
# Risers from the switches
#----------------------------------------------------------------------------
# A riser from the other side crosses the bus in metal4, which couples a
# quarter as much to the phase lines as metal3 would.
proc connect {side net instance pin {which ""}} {
    global channel_y rail_vss
    lassign [pin_at $instance $pin $which] x y
    set to $channel_y($side,$net)
    if {$which ne "bus"} {
        riser $net $x $y $to
    } else {
        set low [expr {-$rail_vss + 0.5}]
        set high [expr {$rail_vss - 0.5}]
        riser $net $x $to $low
        riser $net $x $high $y
        via3 $x $low
        via3 $x $high
        vwire metal4 $x $low $high 0.4
    }
    via2 $x $y
    via2 $x $to
}
foreach {side sfx in_name} {1 p inp -1 n inn} {
    foreach group {0 1 2} {
        connect $side $in_name x${in_name}$group a
        connect $side bottom$group$sfx x${in_name}$group b
    }
    foreach group {1 2} {
        connect $side vcmo xidle$sfx$group a
        connect $side bottom$group$sfx xidle$sfx$group b
    }
    connect $side vcmo xc2cm$sfx a
    connect $side vcmo xreset$sfx vcmo
    connect $side feedback$sfx xc2cm$sfx b
    connect $side feedback$sfx xc2out$sfx b
    connect $side out$sfx xc2out$sfx a
}
foreach group {0 1 2} {
    connect 1 bottom${group}p xshort$group a
    connect -1 bottom${group}n xshort$group b bus
}

# The output runs from its channel track through the reset switch's b
# track to the bus's outer slot, and along it to the east edge.
foreach {side sfx} {1 p -1 n} {
    lassign [pin_at xreset$sfx b] x y
    set band $bus_y(out$sfx)
    riser out$sfx $x $band $channel_y($side,out$sfx)
    via2 $x $band
    via2 $x $y
    via2 $x $channel_y($side,out$sfx)
    hwire metal2 [expr {$x - 0.35}] $east_edge $band $track_width
}

# The summing node rises from the reset switch's a track to its strap.
foreach {side sfx} {1 p -1 n} {
    lassign [pin_at xreset$sfx a] x y
    set plate [expr {$side * $plate_y}]
    riser sum$sfx $x $y $plate
    via2 $x $y
    via3 $x $plate
}

#----------------------------------------------------------------------------
# Gates
#----------------------------------------------------------------------------
foreach instance [lsort [array names gates]] {
    lassign $gates($instance) on onb
    foreach pin {on onb} net [list $on $onb] {
        lassign [pin_at $instance $pin] x y
        riser $net $x $y $bus_y($net)
        via2 $x $y
        via2 $x $bus_y($net)
        lappend bus_reach($net) $x
    }
}
foreach net [array names bus_reach] {
    hwire metal2 0 [expr {[tcl::mathfunc::max {*}$bus_reach($net)] + 0.35}] $bus_y($net) $track_width
}

#----------------------------------------------------------------------------
# Supplies
#----------------------------------------------------------------------------
# Each switch row shares its cells' vss and vdd tracks as rails; metal3
# straps at the west edge join the two rows, and vss also reaches the
# dummy chains.
set rail_end [expr {$east_edge - 2.0}]
foreach side {1 -1} {
    hwire metal2 0 $rail_end [expr {$side * $rail_vss}] $track_width
    hwire metal2 0 $rail_end [expr {$side * $rail_vdd}] $track_width
}
riser vss 1.0 [expr {-$row_centre}] $row_centre
riser vdd 2.0 -$rail_vdd $rail_vdd
riser vcmo 3.0 $channel_y(-1,vcmo) $channel_y(1,vcmo)
foreach side {1 -1} {
    via2 1.0 [expr {$side * $rail_vss}]
    via2 2.0 [expr {$side * $rail_vdd}]
    via2 3.0 $channel_y($side,vcmo)
}

#----------------------------------------------------------------------------
# Ports
#----------------------------------------------------------------------------
# Each label is a box over its pin shape, from the cell's edge inward.
proc edge_port {name layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    box [on_grid $x1]um [on_grid [expr {$y - $half}]]um [on_grid $x2]um [on_grid [expr {$y + $half}]]um
    label $name c $layer
    port make
}
edge_port vdd metal2 0 1.0 $rail_vdd $track_width
edge_port vss metal2 0 1.0 $rail_vss $track_width
edge_port inp metal2 0 1.0 $channel_y(1,inp) $track_width
edge_port inn metal2 0 1.0 $channel_y(-1,inn) $track_width
edge_port vcmo metal2 0 1.0 $channel_y(1,vcmo) $track_width
foreach net [lrange $bus 1 end-1] {
    edge_port $net metal2 0 1.0 $bus_y($net) $track_width
}
set inner [expr {$east_edge - 1.0}]
edge_port sump metal4 $inner $east_edge $plate_y 1.0
edge_port sumn metal4 $inner $east_edge -$plate_y 1.0
edge_port outp metal2 $inner $east_edge $bus_y(outp) $track_width
edge_port outn metal2 $inner $east_edge $bus_y(outn) $track_width

#----------------------------------------------------------------------------
# Check and write
#----------------------------------------------------------------------------
select top cell
puts "orcgain_sampler: [box width] by [box height] internal units, channels $channel_count(1) and $channel_count(-1) tracks"
drc on
drc catchup
puts "orcgain_sampler: Magic DRC errors [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "orcgain_sampler: [llength $boxes] x $why, first at [lindex $boxes 0]"
}
box values 0 0 0 0
gds write $output
puts "orcgain_sampler: wrote $output"
quit -noprompt
