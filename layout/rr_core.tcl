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
    MN3 {6 1}
    MN4 {6 1}
    MP3 {2 1}
    MP4 {2 1}
    MDIS {4 1}
    MCHG {8 1}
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

# ROWS, bottom to top
# A name takes the next unit of that device or of NAME_*. ~NAME is a dummy of its size, tied to the bulk.
set dummy_row [lrepeat 10 ~MU0]
set rows [list $dummy_row]
foreach line $dac_map {
    set units {}
    foreach bit $line {
        lappend units [expr {$bit eq "h" ? "MUH" : "MU$bit"}]
    }
    lappend rows [list ~MU0 {*}$units ~MU0]
}
lappend rows $dummy_row
lappend rows {MDD MDA5 MDC5 MDA4 MDC4 MDA3 MDC3 MDA2 MDC2 MDA1 MDC1 MDA0 MDC0 MDH}
lappend rows {MS1A1 MS2A1 MS2A2 MS1A2 ~MN1 MN1 MN2 MN2 MN1 ~MN1 MS2B2 MS1B2 MS1B1 MS2B1}
lappend rows {MAM ~MN3 MN3 MN4 MN4 MN3 MN3 MN4 MN4 MN3 MN3 MN4 MN4 MN3 ~MN3 MCM MCB}
lappend rows {MSWR MSCP MSCN MSWF MIN MAC MDIS MDIS MDIS MDIS}
lappend rows {MT0 MT1 MDB MT2 MT3 MAB MCD MCO MCC ~MP3 MP3 MP4 MP4 MP3 ~MP3 MIP
    MCHG MCHG MCHG MCHG MCHG MCHG MCHG MCHG}
lappend rows {~MP1 MP1 MP2 MP2 MP1 ~MP1}
lappend rows {~MP1 MP2 MP1 MP1 MP2 ~MP1}

# SPACING, um
set pin_offset 0.8      ;# drain and source pins from the gate pin
set device_gap 0.6
set ring_clear 0.6
set tap_width 0.41
set track_pitch 0.7
set trunk_pitch 0.9
set row_gap 1.5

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
        if {![regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np])fet_01v8\s} \
                  $line -> name drain gate source bulk type]} {
            error "no drawing for: [lrange $line 0 5]"
        }
        regexp {\sW=(\S+)} $line -> width
        regexp {\sL=(\S+)} $line -> length
        regexp {\snf=(\S+)} $line -> fingers
        set devices($name) [dict create type $type d $drain g $gate s $source b $bulk \
                                w $width l $length nf $fingers]
    }
    set ports [string trim $ports]
}

proc take_unit {token} {
    global devices split used
    set dummy [string match ~* $token]
    set name [string trimleft $token ~]
    if {![info exists devices($name)]} {
        set members [lsort -dictionary [array names devices ${name}_*]]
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
    set units 1
    set fingers [dict get $device nf]
    if {[dict exists $split $name]} {
        lassign [dict get $split $name] units fingers
    }
    # The generator takes the width of one finger, not the total.
    set width [expr {[dict get $device w] / double($units * $fingers)}]
    set unit [dict create type [dict get $device type] w [format %g $width] \
                  l [dict get $device l] nf $fingers b [dict get $device b]]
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
proc device_cell {type w l nf} {
    global cells
    set key [list $type $w $l $nf]
    if {![info exists cells($key)]} {
        if {$nf > 1 && $l < 0.26} { error "split $type W $w L $l into single fingers" }
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 \
                      w $w l $l nf $nf guard 0 botc 0]
        load $cell
        box values -200um -200um 200um 200um
        select area ${type}diff
        lassign [lmap v [select bbox] {expr {$v / 200.0}}] x1 y1 x2 y2
        select area pc
        lassign [lmap v [select bbox] {expr {$v / 200.0}}] - low - high
        set cells($key) [list $cell $x1 $y1 $x2 $y2 [expr {($low + $high) / 2.0 - $y2}]]
        select clear
        load rr_core
    }
    return $cells($key)
}

# UNIT PLACEMENT AND STRAPS
proc place_unit {unit x y} {
    global pin_offset
    dict with unit {}
    lassign [device_cell $type $w $l $nf] cell x1 y1 x2 y2 contact
    box values 0 0 0 0
    getcell $cell child [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
        parent [expr {round($x * 200)}] [expr {round($y * 200)}]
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

# BUILD
read_netlist $netlist
load rr_core

set y 0
set channels {}
set ring_taps {}
set block_right 0
foreach row $rows {
    set units [lmap token $row {take_unit $token}]
    set type [lsort -unique [lmap unit $units {dict get $unit type}]]
    set bulk [lsort -unique [lmap unit $units {dict get $unit b}]]
    if {[llength $type] != 1 || [llength $bulk] != 1} { error "mixed wells in row: $row" }

    # Unit extents
    set top 0
    set x 0
    set origins {}
    foreach unit $units {
        lassign [device_cell $type [dict get $unit w] [dict get $unit l] [dict get $unit nf]] \
            - x1 y1 x2 y2 contact
        set width [expr {$x2 - $x1}]
        set centre [expr {$width / 2.0}]
        set strips [expr {0.145 + [dict get $unit nf] * ([dict get $unit l] + 0.29)}]
        set left [expr {min(0, min(0.145, $centre - $pin_offset) - 0.19)}]
        set right [expr {max($width, max($strips, $centre + $pin_offset) + 0.19)}]
        lappend origins [expr {$x - $left}]
        set x [expr {$x - $left + $right + $device_gap}]
        set top [expr {max($top, $y2 - $y1 + $contact + 0.51)}]
    }
    set row_right [expr {$x - $device_gap}]

    set inner_bottom [expr {$y + $tap_width}]
    set base [expr {$inner_bottom + $ring_clear + 0.13}]
    set inner_top [expr {$base + $top + $ring_clear}]
    set outer [ring $type [expr {-$ring_clear}] $inner_bottom [expr {$row_right + $ring_clear}] $inner_top]
    lappend ring_taps [list $bulk [expr {[lindex $outer 0] + $tap_width / 2.0}] [expr {($inner_bottom + $inner_top) / 2.0}]]
    set block_right [expr {max($block_right, [lindex $outer 2])}]

    set pins {}
    foreach unit $units origin $origins {
        lappend pins {*}[place_unit $unit $origin $base]
    }
    set channel_bottom [expr {[lindex $outer 3] + 0.6}]
    set nets [lsort -unique [lmap pin $pins {lindex $pin 0}]]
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
    foreach net [lindex $channel 1] { dict lappend places $net channel }
}
foreach tap $ring_taps { dict lappend places [lindex $tap 0] ring }
set trunk_nets $ports
dict for {net where} $places {
    if {[llength $where] > 1 && $net ni $trunk_nets} { lappend trunk_nets $net }
}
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
    foreach net $nets {
        set track_y [expr {$bottom + ([lsearch $nets $net] + 0.5) * $track_pitch}]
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

foreach tap $ring_taps {
    lassign $tap net tap_x tap_y
    set x [dict get $trunk_x $net]
    via1 $tap_x $tap_y
    rect m2 [expr {$x - 0.14}] [expr {$tap_y - 0.18}] $tap_x [expr {$tap_y + 0.18}]
    via2 $x $tap_y
    extend_trunk $net $tap_y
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
