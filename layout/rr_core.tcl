set netlist build/xschem/rr_core.spice
set gds build/layout/rr_core.gds

# SPLIT DEVICES
# Units and fingers per unit. The generator staggers the gate contacts of fingers under L 0.26 um,
# so such devices are split into single fingers.
set split {
    MP1 {4 2}
    MP2 {4 2}
    MN1 {2 1}
    MN2 {2 1}
    MN3 {2 1}
    MN4 {2 1}
    MP3 {2 1}
    MP4 {2 1}
}

# DAC MAP
# Bits 1 to 5 sit on cells that are point-symmetric about the array centre.
set dac_map {
    {5 4 5 3 5 4 5 3}
    {4 5 2 5 4 5 1 5}
    {5 3 5 4 5 2 5 4}
    {3 5 4 5 0 5 4 5}
    {5 4 5 h 5 4 5 3}
    {4 5 2 5 4 5 3 5}
    {5 1 5 4 5 2 5 4}
    {3 5 4 5 3 5 4 5}
}

# SHELVES, bottom to top
# A shelf is a list of rows placed side by side under one routing channel. A name takes the next unit of
# that device or of NAME[*]. ~NAME is a dummy of its size tied to the bulk, and for a resistor it is a
# two-finger snake with the resistor's finger length.
set dummy_row [lrepeat 10 ~MU0]
set shelves [list [list $dummy_row]]
foreach line $dac_map {
    set units {}
    foreach bit $line {
        lappend units [expr {$bit eq "h" ? "MUH" : "MU$bit"}]
    }
    lappend shelves [list [list ~MU0 {*}$units ~MU0]]
}
lappend shelves [list $dummy_row]
lappend shelves {{MDD MDK5 MDA5 MDC5 MDK4 MDA4 MDC4 MDK3 MDA3 MDC3 MDK2 MDA2 MDC2 MDK1 MDA1 MDC1
    MDK0 MDA0 MDC0 MDH
    MIDIV MIT MITF MITS MR1 MR2 MDN3 MDN4 MDIS MCI2 MCN3 MCN4
    MKI2 MTR0 MTR1 MTR2 MTR3 MAN3 MAN4 MAO2 MITD MITC MITB}}
lappend shelves {{MS1A1 MS2A1 MS2A2 MS1A2 ~MN1 MN1 MN2 MN2 MN1 ~MN1 MS2B2 MS1B2 MS1B1 MS2B1
    MAD1 MAD2 ~MN3 MN3 MN4 MN4 MN3 ~MN3 MSWR MSCP MSCN MSWF MIN
    MI1 MI2 MW MKDT MKD1 MKD2 MKCT MKC2 MKC1}}
lappend shelves {{~MP1 MP1 MP2 MP2 MP1 ~MP1}
    {MT0 MT1 MDB MT2 MT3 ~MP3 MP3 MP4 MP4 MP3 ~MP3 MIP MCHG
    MAP1 MAP2 MISRC MIL1 MIL2 MWB MRS MKDL1 MKDL2 MKCL2 MKCL1 MDN1 MDN2 MCI1 MCN1 MCN2
    MKI1 MTS MAN1 MAN2 MAO1}}
lappend shelves {{~MP1 MP2 MP1 MP1 MP2 ~MP1} {~RF1 RF1 RF2 RF3 RF4 RT1 RT2 ~RT1} CI CT}

# SPACING, um
set pin_offset 0.8      ;# drain and source pins from the gate pin
set device_gap 0.6
set ring_clear 0.6
set tap_width 0.41
set track_pitch 0.7
set trunk_pitch 0.7
set row_gap 1.5
set shelf_gap 2.0       ;# between rings, wide enough for wells on different nets
set cap_clear 2.5       ;# from the shelf's last ring to the bottom plate

# QUIET NETS
# Supplies, biases and logic that holds still while the loop runs. Two moving nets never share an edge in a
# channel or among the trunks: a quiet net or a vss shield goes between them. Adjacent tracks of mid and ota
# once put 19 fF between the mirror's gate and the OTA output, whose gain multiplied it into the second pole.
# The DAC taps sit at high impedance under their cascodes, so they are not quiet either.
set quiet {vin vss vbp vbn vdac cal calb acc_en acc_enb armed armb tmr idiv itail imir trim5 trim4 trim3 trim2 trim1 trim0
    trimb5 trimb4 trimb3 trimb2 trimb1 trimb0}

proc interleave {nets {shield ""}} {
    global quiet
    set still {}
    set moving {}
    foreach net $nets {
        if {$net in $quiet} { lappend still $net } else { lappend moving $net }
    }
    set order {}
    foreach net $moving {
        if {[llength $order] > 0} {
            if {[llength $still] > 0} {
                lappend order [lindex $still 0]
                set still [lrange $still 1 end]
            } elseif {$shield ne ""} {
                lappend order $shield
            }
        }
        lappend order $net
    }
    return [concat $order $still]
}

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# VIAS
# The centre is snapped before the edges, because snapping each edge alone can leave a via one grid short.
proc via1 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
}

# NETLIST
proc read_netlist {path} {
    global devices ports
    set file [open $path]
    set text [string map [list "\n+" " "] [read $file]]
    close $file
    foreach line [split $text \n] {
        regexp {^\.subckt\s+rr_core\s+(.*)$} $line -> ports
        if {![string match {[Xx]*} $line]} continue
        regexp {\sW=(\S+)} $line -> width
        regexp {\sL=(\S+)} $line -> length
        if {[regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np])fet_01v8\s} \
                 $line -> name drain gate source bulk type]} {
            regexp {\snf=(\S+)} $line -> fingers
            set devices($name) [dict create type $type d $drain g $gate s $source b $bulk \
                                    w $width l $length nf $fingers]
        } elseif {[regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_high_po\s} \
                       $line -> name minus plus body]} {
            set devices($name) [dict create type r d $plus g "" s $minus b $body w $width l $length nf 1]
        } elseif {[regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s} \
                       $line -> name top bottom]} {
            set devices($name) [dict create type c d $top g "" s $bottom b "" w $width l $length nf 1]
        } else {
            error "no drawing for: [lrange $line 0 5]"
        }
    }
    set ports [string trim $ports]
}

# Magic extracts a snake of n fingers of length l as a resistor of n (l + 0.13) - 4.29 um, so the finger
# length is solved for the schematic's L. It is kept on a 10 nm grid, because a length on the odd 5 nm
# step came out 0.09 um longer a finger. An even count of about 25 um fingers puts both ends at the bottom.
proc snake {length} {
    set fingers [expr {2 * max(1, round($length / 50.0))}]
    return [list $fingers [format %.2f [expr {($length + 4.29) / $fingers - 0.13}]]]
}

proc take_unit {token} {
    global devices split used
    set dummy [string match ~* $token]
    set name [string trimleft $token ~]
    if {![info exists devices($name)]} {
        set members [lsort -dictionary [lsearch -all -inline -glob [array names devices] "$name\\\[*"]]
        if {$members eq ""} { error "no device $name" }
        if {!$dummy} {
            foreach member $members {
                if {![info exists used($member)]} break
            }
            set name $member
        } else {
            set name [lindex $members 0]
        }
    }
    set device $devices($name)
    set type [dict get $device type]
    set units 1
    set fingers [dict get $device nf]
    if {[dict exists $split $name]} {
        lassign [dict get $split $name] units fingers
    }
    if {$type eq "r"} {
        lassign [snake [dict get $device l]] fingers length
        if {$dummy} { set fingers 2 }
        set unit [dict create type r w [dict get $device w] l $length nf $fingers b [dict get $device b]]
    } else {
        # The generator takes the width of one finger, not the total.
        set width [expr {[dict get $device w] / double($units * $fingers)}]
        set unit [dict create type $type w [format %g $width] \
                      l [dict get $device l] nf $fingers b [dict get $device b]]
    }
    if {$dummy} {
        set bulk [dict get $device b]
        return [dict merge $unit [dict create d $bulk g $bulk s $bulk]]
    }
    incr used($name)
    if {$used($name) > $units} { error "$name has only $units units" }
    return [dict merge $unit [dict create d [dict get $device d] g [dict get $device g] \
                                  s [dict get $device s]]]
}

# DEVICE CELLS
# Each entry holds the cell, the extent of its body (diffusion, resistor poly or bottom plate) and one
# figure: the gate contact's height above the diffusion, the height of a resistor's end contacts, or the
# top plate's left edge from the bottom plate's.
proc device_cell {type w l nf} {
    global cells
    set key [list $type $w $l $nf]
    if {![info exists cells($key)]} {
        switch $type {
            r {
                # The snake's length correction was measured at W 0.35 um only.
                if {$w != 0.35} { error "res_high_po is drawn at W 0.35 um only, not $w" }
                set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
                              w $w l $l nx $nf snake 1 guard 0]
                set body ppolyres,xpc
            }
            c {
                set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l guard 0]
                set body m3
            }
            default {
                if {$nf > 1 && $l < 0.26} { error "split $type W $w L $l into single fingers" }
                set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 \
                              w $w l $l nf $nf guard 0 botc 0]
                set body ${type}diff
            }
        }
        load $cell
        box values -200um -200um 200um 200um
        select area $body
        lassign [lmap v [select bbox] {expr {$v / 200.0}}] x1 y1 x2 y2
        switch $type {
            r {
                select area xpc
                lassign [lmap v [select bbox] {expr {$v / 200.0}}] - - - high
                set extra [expr {$high - $y1}]
            }
            c {
                select area mimcap
                lassign [lmap v [select bbox] {expr {$v / 200.0}}] left
                set extra [expr {$left - $x1}]
            }
            default {
                select area pc
                lassign [lmap v [select bbox] {expr {$v / 200.0}}] - low - high
                set extra [expr {($low + $high) / 2.0 - $y2}]
            }
        }
        set cells($key) [list $cell $x1 $y1 $x2 $y2 $extra]
        select clear
        load rr_core
    }
    return $cells($key)
}

proc place_cell {cell x1 y1 x y} {
    box values 0 0 0 0
    getcell $cell child [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
        parent [expr {round($x * 200)}] [expr {round($y * 200)}]
}

# UNIT PLACEMENT AND STRAPS
proc place_unit {unit x y} {
    global pin_offset
    dict with unit {}
    lassign [device_cell $type $w $l $nf] cell x1 y1 x2 y2 contact
    place_cell $cell $x1 $y1 $x $y
    set height [expr {$y2 - $y1}]
    set pitch [expr {$l + 0.29}]
    set centre [expr {$x + ($x2 - $x1) / 2.0}]
    set first [expr {$x + 0.145}]
    set last [expr {$first + $nf * $pitch}]
    set drain_x [expr {min($first, $centre - $pin_offset)}]
    set source_x [expr {max($last, $centre + $pin_offset)}]

    if {$nf == 1} {
        set drain_y [expr {$y + $height / 2.0}]
        set source_y $drain_y
    } else {
        set drain_y [expr {$y + $height * 0.75}]
        set source_y [expr {$y + $height * 0.25}]
    }
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set strip_x [expr {$first + $strip * $pitch}]
        via1 $strip_x [expr {$strip % 2 ? $source_y : $drain_y}]
    }
    set last_drain [expr {$first + 2 * ($nf / 2) * $pitch}]
    set first_source [expr {$first + $pitch}]
    rect m2 [expr {$drain_x - 0.14}] [expr {$drain_y - 0.18}] [expr {$last_drain + 0.13}] [expr {$drain_y + 0.18}]
    rect m2 [expr {$first_source - 0.13}] [expr {$source_y - 0.18}] [expr {$source_x + 0.14}] [expr {$source_y + 0.18}]
    via2 $drain_x $drain_y
    via2 $source_x $source_y

    # Gate strap and pin
    set contact_y [expr {$y + $height + $contact}]
    rect m1 [expr {$first + $pitch / 2.0 - 0.145}] [expr {$contact_y - 0.115}] \
        [expr {$last - $pitch / 2.0 + 0.145}] [expr {$contact_y + 0.115}]
    set gate_y [expr {$contact_y + 0.32}]
    rect m1 [expr {$centre - 0.13}] [expr {$contact_y - 0.115}] [expr {$centre + 0.13}] [expr {$gate_y + 0.18}]
    via1 $centre $gate_y
    via2 $centre $gate_y

    return [list [list $d $drain_x $drain_y] [list $g $centre $gate_y] [list $s $source_x $source_y]]
}

# TAP RING
proc tap_bar {type x1 y1 x2 y2 {trim 0}} {
    set diffusion [expr {$type eq "n" ? "psd" : "nsd"}]
    set contact [expr {$type eq "n" ? "psc" : "nsc"}]
    rect $diffusion $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set inset [list [expr {0.12 + $trim}] 0.12]
    } else {
        set inset [list 0.12 [expr {0.12 + $trim}]]
    }
    lassign $inset dx dy
    rect li [expr {$x1 + $dx - 0.08}] [expr {$y1 + $dy - 0.08}] [expr {$x2 - $dx + 0.08}] [expr {$y2 - $dy + 0.08}]
    rect $contact [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 - $dx}] [expr {$y2 - $dy}]
    rect mcon [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 - $dx}] [expr {$y2 - $dy}]
    rect m1 [expr {$x1 - 0.045}] [expr {$y1 - 0.045}] [expr {$x2 + 0.045}] [expr {$y2 + 0.045}]
}

proc ring {type x1 y1 x2 y2} {
    global tap_width
    set t $tap_width
    set outer [list [expr {$x1 - $t}] [expr {$y1 - $t}] [expr {$x2 + $t}] [expr {$y2 + $t}]]
    lassign $outer ox1 oy1 ox2 oy2
    tap_bar $type $ox1 $oy1 $ox2 $y1
    tap_bar $type $ox1 $y2 $ox2 $oy2
    # Side contacts stop short of the corners, where overlapping cut arrays would break the contact spacing.
    tap_bar $type $ox1 $y1 $x1 $y2 0.3
    tap_bar $type $x2 $y1 $ox2 $y2 0.3
    if {$type eq "p"} {
        rect nwell [expr {$ox1 - 0.2}] [expr {$oy1 - 0.2}] [expr {$ox2 + 0.2}] [expr {$oy2 + 0.2}]
    }
    return $outer
}

# RESISTORS AND CAPACITOR
# Both ends of a snake lie at its bottom, so their stubs cross the snake on metal3. Snakes flipped to put
# their ends at the top broke the resistor implant between neighbours (rpm.1a, rpm.2).
proc place_resistor {unit x y} {
    dict with unit {}
    lassign [device_cell r $w $l $nf] cell x1 y1 x2 y2 contact
    place_cell $cell $x1 $y1 $x $y
    set pins {}
    foreach net [list $d $s] end_x [list [expr {$x + 0.175}] [expr {$x + $x2 - $x1 - 0.175}]] {
        rect mcon [expr {$end_x - 0.145}] [expr {$y + 0.06}] [expr {$end_x + 0.145}] [expr {$y + $contact - 0.06}]
        rect m1 [expr {$end_x - 0.175}] $y [expr {$end_x + 0.175}] [expr {$y + $contact}]
        set pin_y [expr {$y + $contact / 2.0}]
        via1 $end_x $pin_y
        via2 $end_x $pin_y
        lappend pins [list $net $end_x $pin_y]
    }
    return $pins
}

# The bottom plate's stub leaves from its top edge. The top plate reaches metal3 through a metal4 strap
# and a via3 left of the bottom plate, farther from both plates than capm.11 and capm.2b ask.
proc place_cap {unit x y} {
    global cap_clear
    dict with unit {}
    lassign [device_cell c $w $l 1] cell x1 y1 x2 y2 plate_left
    set left [expr {$x + $cap_clear}]
    place_cell $cell $x1 $y1 $left $y
    set top [expr {$y + $y2 - $y1}]
    set right [expr {$left + $x2 - $x1}]
    set via_x [expr {$x + 0.5}]
    set via_y [expr {$top - 2.0}]
    rect m4 [expr {$via_x - 0.165}] [expr {$via_y - 0.5}] [expr {$left + $plate_left + 1.0}] [expr {$via_y + 0.5}]
    via3 $via_x $via_y
    return [list [list $d $via_x $via_y] [list $s [expr {$right - 2.0}] [expr {$top - 0.5}]] $right $top]
}

# BUILD
read_netlist $netlist
load rr_core

set y 0
set channels {}
set block_right 0
foreach shelf $shelves {
    set inner_bottom [expr {$y + $tap_width}]
    set base [expr {$inner_bottom + $ring_clear + 0.13}]
    set x 0                 ;# left edge of the next row's devices
    set shelf_top $base
    set pins {}
    foreach row $shelf {
        set units [lmap token $row {take_unit $token}]
        set type [lsort -unique [lmap unit $units {dict get $unit type}]]
        set bulk [lsort -unique [lmap unit $units {dict get $unit b}]]
        if {[llength $type] != 1 || [llength $bulk] != 1} { error "mixed wells in row: $row" }

        if {$type eq "c"} {
            lassign [place_cap [lindex $units 0] [expr {$x - $ring_clear - $tap_width}] $base] top_pin bottom_pin right top
            lappend pins $top_pin $bottom_pin
            set shelf_top [expr {max($shelf_top, $top)}]
            set block_right [expr {max($block_right, $right)}]
            set x [expr {$right + $shelf_gap + $tap_width + $ring_clear}]
            continue
        }

        # Unit extents
        set top 0
        set row_left $x
        set origins {}
        foreach unit $units {
            lassign [device_cell $type [dict get $unit w] [dict get $unit l] [dict get $unit nf]] \
                - x1 y1 x2 y2 contact
            set width [expr {$x2 - $x1}]
            if {$type eq "r"} {
                lappend origins $x
                set x [expr {$x + $width + $device_gap}]
                set top [expr {max($top, $y2 - $y1)}]
                continue
            }
            set centre [expr {$width / 2.0}]
            set strips [expr {0.145 + [dict get $unit nf] * ([dict get $unit l] + 0.29)}]
            set left [expr {min(0, min(0.145, $centre - $pin_offset) - 0.19)}]
            set right [expr {max($width, max($strips, $centre + $pin_offset) + 0.19)}]
            lappend origins [expr {$x - $left}]
            set x [expr {$x - $left + $right + $device_gap}]
            set top [expr {max($top, $y2 - $y1 + $contact + 0.51)}]
        }
        set row_right [expr {$x - $device_gap}]

        set inner_top [expr {$base + $top + $ring_clear}]
        set well [expr {$type eq "p" ? "p" : "n"}]
        lassign [ring $well [expr {$row_left - $ring_clear}] $inner_bottom [expr {$row_right + $ring_clear}] $inner_top] \
            ox1 - ox2 oy2
        set shelf_top [expr {max($shelf_top, $oy2)}]
        set block_right [expr {max($block_right, $ox2)}]

        # The ring joins its bulk's track from the top left corner.
        set tap_x [expr {$ox1 + 0.3}]
        set tap_y [expr {$inner_top + $tap_width / 2.0}]
        via1 $tap_x $tap_y
        via2 $tap_x $tap_y
        lappend pins [list $bulk $tap_x $tap_y]

        foreach unit $units origin $origins {
            if {$type eq "r"} {
                lappend pins {*}[place_resistor $unit $origin $base]
            } else {
                lappend pins {*}[place_unit $unit $origin $base]
            }
        }
        set x [expr {$ox2 + $shelf_gap + $tap_width + $ring_clear}]
    }
    set channel_bottom [expr {$shelf_top + 0.6}]
    set nets [interleave [lsort -unique [lmap pin $pins {lindex $pin 0}]] shield]
    lappend channels [list $channel_bottom $nets $pins]
    set y [expr {$channel_bottom + [llength $nets] * $track_pitch + $row_gap}]
}

foreach name [array names devices] {
    set units 1
    if {[dict exists $split $name]} { set units [lindex [dict get $split $name] 0] }
    if {![info exists used($name)] || $used($name) != $units} {
        error "$name is not placed"
    }
}

# TRUNKS
set places {}
foreach channel $channels {
    foreach net [lindex $channel 1] {
        if {$net ne "shield"} { dict lappend places $net channel }
    }
}
set trunk_nets $ports
dict for {net where} $places {
    if {[llength $where] > 1 && $net ni $trunk_nets} { lappend trunk_nets $net }
}
set trunk_nets [interleave $trunk_nets]
set trunk_x {}
set x [expr {-$ring_clear - $tap_width - 1.5}]
foreach net $trunk_nets {
    dict set trunk_x $net $x
    set x [expr {$x - $trunk_pitch}]
}
set block_left [expr {$x - 0.5}]
set block_top $y
set trunk_span {}

proc extend_trunk {net y} {
    global trunk_span
    if {[dict exists $trunk_span $net]} {
        lassign [dict get $trunk_span $net] low high
        dict set trunk_span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set trunk_span $net [list $y $y]
    }
}

# CHANNEL TRACKS AND STUBS
set named {}
foreach channel $channels {
    lassign $channel bottom nets pins
    set channel_right [tcl::mathfunc::max {*}[lmap pin $pins {lindex $pin 1}]]
    set index 0
    foreach net $nets {
        set track_y [expr {$bottom + ($index + 0.5) * $track_pitch}]
        incr index

        # A shield is a vss track from the vss trunk across the channel
        if {$net eq "shield"} {
            set x_vss [dict get $trunk_x vss]
            via3 $x_vss $track_y
            extend_trunk vss $track_y
            rect m4 [expr {$x_vss - 0.165}] [expr {$track_y - 0.17}] [expr {$channel_right + 0.165}] [expr {$track_y + 0.17}]
            continue
        }

        set xs {}
        foreach pin $pins {
            lassign $pin pin_net pin_x pin_y
            if {$pin_net ne $net} continue
            rect m3 [expr {$pin_x - 0.15}] $pin_y [expr {$pin_x + 0.15}] $track_y
            via3 $pin_x $track_y
            lappend xs $pin_x
        }
        if {[dict exists $trunk_x $net]} {
            lappend xs [dict get $trunk_x $net]
            via3 [dict get $trunk_x $net] $track_y
            extend_trunk $net $track_y
        }
        set xs [lsort -real $xs]
        rect m4 [expr {[lindex $xs 0] - 0.165}] [expr {$track_y - 0.17}] [expr {[lindex $xs end] + 0.165}] [expr {$track_y + 0.17}]

        # Inner nets are named once, on their first track, so that benches can probe them
        if {$net ni $ports && $net ni $named} {
            box values [on_grid [lindex $xs 0]]um [on_grid $track_y]um [on_grid [lindex $xs 0]]um [on_grid $track_y]um
            label $net c m4
            lappend named $net
        }
    }
}

# PORTS
set index 0
foreach net $ports {
    incr index
    set x [dict get $trunk_x $net]
    if {![dict exists $trunk_span $net]} {
        dict set trunk_span $net [list [expr {$block_top - 2}] $block_top]
    }
    lassign [dict get $trunk_span $net] low high
    rect m3 [expr {$x - 0.15}] $low [expr {$x + 0.15}] [expr {$high + 1}]
    box values [on_grid [expr {$x - 0.15}]]um [on_grid $high]um [on_grid [expr {$x + 0.15}]]um [on_grid [expr {$high + 1}]]um
    label $net c m3
    port make $index
}
dict for {net span} $trunk_span {
    if {$net in $ports} continue
    set x [dict get $trunk_x $net]
    rect m3 [expr {$x - 0.15}] [lindex $span 0] [expr {$x + 0.15}] [lindex $span 1]
}

# OUTPUT
select top cell
file mkdir [file dirname $gds]
gds write $gds
puts "rr_core: [format %.1f [expr {$block_right - $block_left}]] um by [format %.1f $block_top] um"
quit -noprompt
