# =============================================================================
# units.tcl  --  device rows and channel routing for the core cells
# =============================================================================
#
# A cell is a stack of rows. Every slot of a row is one unit of a device, with
# its own diffusion or poly strip. Source, gate and drain go up on Metal1 to
# Metal2 tracks in the channel above the row, the tap goes down to the channel
# below, and each net that leaves its channel is joined on a vertical Metal3
# spine right of the rows. Units of a PMOS row whose bulks differ get separate
# wells. The units of an rhigh resistor are strips in series. A MIM capacitor
# lies over the rows at the left edge, with straps on Metal5 and TopMetal1 to
# the spines of its plates.

namespace eval core {
    variable devices [dict create]
    variable rows    {}
    variable ports   {}
    variable nets    {}
    variable caps    [dict create]

    # rule values (um)
    variable cont       0.16
    variable cont_diff  0.07
    variable cont_gate  0.11
    variable sd         0.34
    variable sd_narrow  0.41
    variable w_contact  0.30
    variable poly_over  0.18
    variable pc_gap     0.30
    variable well_pdiff 0.31
    variable well_tap   0.24
    variable tap_h      0.36
    variable tap_gap    0.45
    variable pitch      0.70
    variable wire       0.30
    variable spine_gap  2.00

    # unit spacing (um)
    variable gap_n      0.80
    variable gap_p_same 0.80
    variable gap_p_diff 2.50
    variable row_gap    1.20

    # MIM capacitor: Metal5 and Vmim margins, strap widths
    variable mim_m5     0.60
    variable mim_cc     0.20
    variable strap_m5   1.00
    variable strap_m6   1.64
    variable strap_end  1.20

    # rhigh head: Magic's salicide block ends with the body, which puts the
    # contact exactly 0.2 um from the body (Rhi.d)
    variable res_head   0.43
    variable res_stub   0.56
}

# -----------------------------------------------------------------------------
# Description
# -----------------------------------------------------------------------------

# Units split the width evenly, so w is the device's total width.
proc core::device {name type w l units d g s b} {
    variable devices
    if {$type ni {nmos pmos}} {error "$name: type $type"}
    if {$l < 1.0} {error "$name: the gate contact needs l >= 1 um"}
    dict set devices $name [dict create type $type w $w l $l units $units \
        d $d g $g s $s b $b placed 0]
}

# The strips of a resistor are joined in series through nets NAME_1, NAME_2 ...
# in the order of their slots, from a to b. The body sits on the substrate.
proc core::resistor {name w l units a b} {
    variable devices
    if {$w < 0.5} {error "$name: rhigh needs w >= 0.5 um"}
    dict set devices $name [dict create type rhigh w $w l $l units $units \
        a $a b $b placed 0]
}

# cap_cmim of w by l um between the nets top (TopMetal1 plate) and bottom
# (Metal5 plate).
proc core::capacitor {name w l top bottom} {
    variable caps
    if {$w * $l > 5625.0} {error "$name: a MIM is at most 5625 um2 (MIM.g)"}
    dict set caps $name [dict create w $w l $l top $top bottom $bottom]
}

proc core::row {args} {
    variable rows
    lappend rows $args
}

proc core::ports {names} {
    variable ports
    set ports $names
}

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

proc core::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# 0.2 um label square centred on a point
proc core::label_at {net x y layer} {
    box values [snap [expr {$x - 0.10}]] [snap [expr {$y - 0.10}]] \
        [snap [expr {$x + 0.10}]] [snap [expr {$y + 0.10}]]
    label $net c $layer
}

proc core::rect {type x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $type
}

# Contacts and vias are painted after the metal around them, because metal
# painted later would replace them.
proc core::pend {kind type x1 y1 x2 y2} {
    variable pending
    lappend pending($kind) [list $type $x1 $y1 $x2 $y2]
}

proc core::flush {kind} {
    variable pending
    if {![info exists pending($kind)]} return
    foreach item $pending($kind) {rect {*}$item}
    set pending($kind) {}
}

proc core::connect {net channel x} {
    variable stubs
    lappend stubs($channel,$net) $x
}

# -----------------------------------------------------------------------------
# One unit: diffusion, gate, contacts and the stubs to both channels
# -----------------------------------------------------------------------------

# Below w_contact the contact ends are widened (dog-bone) and moved away from
# the gate so that the poly keeps its spacing to the wider diffusion.
proc core::unit {type x y w l nets index tap_y} {
    variable track_y
    variable sd
    variable sd_narrow
    variable w_contact
    variable cont
    variable cont_diff
    variable poly_over
    variable pc_gap
    variable wire

    set ext [expr {$w < $w_contact ? $sd_narrow : $sd}]
    set h   [expr {max($w, $w_contact)}]
    set dx  [expr {2 * $ext + $l}]
    set gx1 [expr {$x + $ext}]
    set gx2 [expr {$gx1 + $l}]
    set cx  [expr {$x + $dx / 2.0}]
    set diff [expr {$type eq "nmos" ? "ndiff" : "pdiff"}]
    set dc   [expr {$type eq "nmos" ? "ndc" : "pdc"}]
    lassign $nets d g s b

    # diffusion, dog-bone ends where narrow
    rect $diff $x $y [expr {$x + $dx}] [expr {$y + $w}]
    if {$w < $w_contact} {
        rect $diff $x $y [expr {$x + 0.30}] [expr {$y + $h}]
        rect $diff [expr {$x + $dx - 0.30}] $y [expr {$x + $dx}] [expr {$y + $h}]
    }

    # gate and its contact
    set pc_y [expr {$y + $h + $pc_gap}]
    rect poly $gx1 [expr {$y - $poly_over}] $gx2 [expr {$pc_y + $cont + 0.07}]
    rect poly [expr {$cx - 0.15}] [expr {$pc_y - 0.07}] [expr {$cx + 0.15}] [expr {$pc_y + $cont + 0.07}]
    set top [expr {$track_y(t$index,$g) + 0.15}]
    rect m1 [expr {$cx - $wire / 2}] [expr {$pc_y - 0.07}] [expr {$cx + $wire / 2}] $top
    pend contact pc [expr {$cx - 0.08}] $pc_y [expr {$cx + 0.08}] [expr {$pc_y + $cont}]
    connect $g t$index $cx

    # source left, drain right
    set c1 [expr {$y + $cont_diff}]
    set c2 [expr {$y + $h - $cont_diff}]
    foreach {net left} [list $s $x $d [expr {$x + $dx - 2 * $cont_diff - $cont}]] {
        set mx [expr {$left + $cont_diff + $cont / 2.0}]
        set top [expr {$track_y(t$index,$net) + 0.15}]
        rect m1 [expr {$mx - 0.13}] [expr {$c1 - 0.05}] [expr {$mx + 0.13}] $top
        pend contact $dc [expr {$mx - 0.08}] $c1 [expr {$mx + 0.08}] $c2
        connect $net t$index $mx
    }

    # own well tap
    if {$type eq "pmos"} {
        rect nsd $x $tap_y [expr {$x + $dx}] [expr {$tap_y + 0.36}]
        rect m1 [expr {$x + 0.05}] [expr {$tap_y + 0.05}] [expr {$x + $dx - 0.05}] [expr {$tap_y + 0.31}]
        set bottom [expr {$track_y(b$index,$b) - 0.15}]
        rect m1 [expr {$cx - 0.13}] $bottom [expr {$cx + 0.13}] [expr {$tap_y + 0.31}]
        pend contact nsc [expr {$x + 0.10}] [expr {$tap_y + 0.10}] [expr {$x + $dx - 0.10}] [expr {$tap_y + 0.26}]
        connect $b b$index $cx
    }
    return $dx
}

# Vertical rhigh strip. The top head goes straight up to its track, the bottom
# head turns right and goes up beside the strip.
proc core::strip {x y w l nets index} {
    variable track_y
    variable res_head
    variable res_stub
    variable cont
    lassign $nets bottom_net top_net

    set cx [expr {$x + $w / 2.0}]
    set y2 [expr {$y + 2 * $res_head + $l}]
    rect poly $x $y [expr {$x + $w}] $y2
    rect xres $x [expr {$y + $res_head}] [expr {$x + $w}] [expr {$y2 - $res_head}]

    # top head
    set pc_y [expr {$y2 - 0.07 - $cont}]
    rect m1 [expr {$cx - 0.15}] [expr {$pc_y - 0.05}] [expr {$cx + 0.15}] [expr {$track_y(t$index,$top_net) + 0.15}]
    pend contact pc [expr {$cx - 0.08}] $pc_y [expr {$cx + 0.08}] [expr {$pc_y + $cont}]
    connect $top_net t$index $cx

    # bottom head
    set pc_y [expr {$y + 0.07}]
    set sx [expr {$x + $w + $res_stub - 0.13}]
    rect m1 [expr {$cx - 0.15}] [expr {$pc_y - 0.05}] [expr {$sx + 0.13}] [expr {$pc_y + $cont + 0.05}]
    rect m1 [expr {$sx - 0.13}] [expr {$pc_y - 0.05}] [expr {$sx + 0.13}] [expr {$track_y(t$index,$bottom_net) + 0.15}]
    pend contact pc [expr {$cx - 0.08}] $pc_y [expr {$cx + 0.08}] [expr {$pc_y + $cont}]
    connect $bottom_net t$index $sx
    return [expr {$w + $res_stub}]
}

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

proc core::row_type {slots} {
    variable devices
    set types {}
    foreach name $slots {lappend types [dict get $devices $name type]}
    set types [lsort -unique $types]
    if {[llength $types] != 1} {error "row $slots mixes device types"}
    return [lindex $types 0]
}

# Size and nets of every slot: {name w l nets}, with nets {d g s b} of a MOS
# unit or {bottom top} of a resistor strip.
proc core::slot_units {slots} {
    variable devices
    set units {}
    foreach name $slots {
        set device [dict get $devices $name]
        set count [dict get $device units]
        set w [dict get $device w]
        set l [dict get $device l]
        if {[dict get $device type] eq "rhigh"} {
            set k [expr {[dict get $device placed] + [llength [lsearch -all -index 0 $units $name]]}]
            set bottom [expr {$k == 0 ? [dict get $device a] : "${name}_$k"}]
            set top [expr {$k == $count - 1 ? [dict get $device b] : "${name}_[expr {$k + 1}]"}]
            lappend units [list $name $w [expr {$l / double($count)}] [list $bottom $top]]
        } else {
            set nets [list [dict get $device d] [dict get $device g] [dict get $device s] [dict get $device b]]
            lappend units [list $name [expr {$w / double($count)}] $l $nets]
        }
    }
    return $units
}

# Height of a unit above the diffusion or strip base.
proc core::unit_height {type w l} {
    variable w_contact
    variable pc_gap
    variable cont
    variable res_head
    if {$type eq "rhigh"} {return [expr {$l + 2 * $res_head}]}
    return [expr {max($w, $w_contact) + $pc_gap + $cont + 0.07}]
}

proc core::add_net {net} {
    variable nets
    if {$net ni $nets} {lappend nets $net}
}

# Draws one row with its bottom channel starting at y and returns the top of
# its top channel.
proc core::draw_row {index slots y} {
    variable devices
    variable pitch
    variable tap_h
    variable tap_gap
    variable w_contact
    variable pc_gap
    variable cont
    variable well_pdiff
    variable well_tap
    variable gap_n
    variable gap_p_same
    variable gap_p_diff
    variable track_y

    set type [row_type $slots]
    set units [slot_units $slots]

    # nets of both channels, in order of appearance
    set top_nets {}
    set bottom_nets {}
    set tallest 0
    foreach unit $units {
        lassign $unit name w l nets
        if {$type eq "rhigh"} {
            set up $nets
            set b vss
        } else {
            lassign $nets d g s b
            set up [list $s $g $d]
        }
        foreach net $up {
            if {$net ni $top_nets} {lappend top_nets $net}
        }
        if {$b ni $bottom_nets} {lappend bottom_nets $b}
        set tallest [expr {max($tallest, [unit_height $type $w $l])}]
    }
    if {$type ne "pmos" && $bottom_nets ne "vss"} {
        error "row $index: $type bulk must be vss, not $bottom_nets"
    }

    # bottom channel, taps, diffusion, top channel
    set bottom_base $y
    set tap_y [expr {$y + [llength $bottom_nets] * $pitch + 0.30}]
    set diff_y [expr {$tap_y + $tap_h + $tap_gap}]
    set top_base [expr {$diff_y + $tallest + 0.50}]
    set i 0
    foreach net $bottom_nets {
        set track_y(b$index,$net) [expr {$bottom_base + ($i + 0.5) * $pitch}]
        incr i
    }
    set i 0
    foreach net $top_nets {
        set track_y(t$index,$net) [expr {$top_base + ($i + 0.5) * $pitch}]
        incr i
    }

    # units left to right
    set x 0.0
    set previous ""
    set spans {}
    foreach unit $units {
        lassign $unit name w l nets
        set b [expr {$type eq "rhigh" ? "vss" : [lindex $nets 3]}]
        if {$previous ne ""} {
            if {$type ne "pmos"} {
                set x [expr {$x + $gap_n}]
            } elseif {$b eq $previous} {
                set x [expr {$x + $gap_p_same}]
            } else {
                set x [expr {$x + $gap_p_diff}]
            }
        }
        if {$type eq "rhigh"} {
            set dx [strip $x $diff_y $w $l $nets $index]
        } else {
            set dx [unit $type $x $diff_y $w $l $nets $index $tap_y]
        }
        lappend spans [list $x [expr {$x + $dx}] $b [expr {$diff_y + max($w, $w_contact)}]]
        set x [expr {$x + $dx}]
        set previous $b
        dict set devices $name placed [expr {[dict get $devices $name placed] + 1}]
    }

    # substrate tie under nmos and rhigh rows, wells around pmos units
    if {$type ne "pmos"} {
        set x2 [lindex $spans end 1]
        rect psd -0.30 $tap_y [expr {$x2 + 0.30}] [expr {$tap_y + $tap_h}]
        rect m1 -0.25 [expr {$tap_y + 0.05}] [expr {$x2 + 0.25}] [expr {$tap_y + 0.31}]
        pend contact psc -0.20 [expr {$tap_y + 0.10}] [expr {$x2 + 0.20}] [expr {$tap_y + 0.26}]
        foreach span $spans {
            set cx [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
            rect m1 [expr {$cx - 0.13}] [expr {$track_y(b$index,vss) - 0.15}] [expr {$cx + 0.13}] [expr {$tap_y + 0.31}]
            connect vss b$index $cx
        }
    } else {
        set run {}
        foreach span [concat $spans [list {0 0 "" 0}]] {
            lassign $span x1 x2 b top
            if {$run ne "" && $b ne [lindex $run 2]} {
                lassign $run rx1 rx2 rb rtop
                rect nwell [expr {$rx1 - $well_pdiff}] [expr {$tap_y - $well_tap}] \
                    [expr {$rx2 + $well_pdiff}] [expr {$rtop + $well_pdiff}]
                set run {}
            }
            if {$run eq ""} {
                set run $span
            } else {
                set run [list [lindex $run 0] $x2 $b [expr {max([lindex $run 3], $top)}]]
            }
        }
    }

    return [list [expr {$top_base + [llength $top_nets] * $pitch}] [lindex $spans end 1]]
}

# -----------------------------------------------------------------------------
# MIM capacitor over the rows
# -----------------------------------------------------------------------------

# Via stack from a Metal3 spine to Metal5, and on to TopMetal1 if asked.
proc core::via_stack {x y top} {
    rect m4 [expr {$x - 0.30}] [expr {$y - 0.30}] [expr {$x + 0.30}] [expr {$y + 0.30}]
    rect m5 [expr {$x - 0.50}] [expr {$y - 0.50}] [expr {$x + 0.50}] [expr {$y + 0.50}]
    pend via v3 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    pend via v4 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    if {$top} {
        pend via v5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
}

# The plate is raised until its TopMetal1 strap meets the spine of the top
# net. The Metal5 strap runs along the bottom of the plate.
proc core::draw_capacitor {cap x spine_x spine_y} {
    variable mim_m5
    variable mim_cc
    variable strap_m5
    variable strap_m6
    variable strap_end
    upvar $spine_x sx
    upvar $spine_y sy
    dict with cap {}

    foreach net [list $top $bottom] {
        if {![info exists sx($net)]} {error "capacitor net $net has no spine"}
        set ys [lsort -real $sy($net)]
        set range($net) [list [lindex $ys 0] [lindex $ys end]]
    }

    # plate position
    set x1 [expr {$x + $mim_m5}]
    set x2 [expr {$x1 + $w}]
    set y1 [expr {max($mim_m5, [lindex $range($top) 0] + $strap_end + $strap_m6 / 2 - $l)}]
    set y2 [expr {$y1 + $l}]
    set top_y [expr {$y2 - $strap_end}]
    set bottom_y [expr {$y1 - $mim_m5 + $strap_m5 / 2}]
    foreach {net strap_y} [list $top $top_y $bottom $bottom_y] {
        lassign $range($net) low high
        if {$strap_y < $low || $strap_y > $high} {
            error "capacitor strap of $net at $strap_y misses its spine ($low to $high)"
        }
    }

    # plates and Vmim
    rect mimcap $x1 $y1 $x2 $y2
    rect m5 [expr {$x1 - $mim_m5}] [expr {$y1 - $mim_m5}] [expr {$x2 + $mim_m5}] [expr {$y2 + $mim_m5}]
    rect m6 [expr {$x1 + $mim_cc}] [expr {$y1 + $mim_cc}] [expr {$x2 - $mim_cc}] [expr {$y2 - $mim_cc}]
    pend via mimcc [expr {$x1 + $mim_cc}] [expr {$y1 + $mim_cc}] [expr {$x2 - $mim_cc}] [expr {$y2 - $mim_cc}]

    # straps to the spines
    set bx $sx($bottom)
    rect m5 [expr {$x2 + $mim_m5}] [expr {$bottom_y - $strap_m5 / 2}] [expr {$bx + 0.50}] [expr {$bottom_y + $strap_m5 / 2}]
    via_stack $bx $bottom_y 0
    set tx $sx($top)
    rect m6 [expr {$x2 - $mim_cc}] [expr {$top_y - $strap_m6 / 2}] [expr {$tx + $strap_m6 / 2}] [expr {$top_y + $strap_m6 / 2}]
    via_stack $tx $top_y 1
}

# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------

proc core::draw {cell} {
    variable devices
    variable rows
    variable ports
    variable nets
    variable stubs
    variable track_y
    variable pitch
    variable wire
    variable spine_gap
    variable row_gap
    variable pending
    variable caps

    array unset stubs
    array unset track_y
    array unset pending
    set nets {}

    load $cell -silent
    tech unlock *
    drc off

    # rows bottom to top
    set y 0.0
    set width 0.0
    set index 0
    foreach slots $rows {
        lassign [draw_row $index $slots $y] y row_width
        set y [expr {$y + $row_gap}]
        set width [expr {max($width, $row_width)}]
        incr index
    }
    dict for {name device} $devices {
        if {[dict get $device placed] != [dict get $device units]} {
            error "$name: [dict get $device placed] of [dict get $device units] units placed"
        }
    }

    # channels that a net uses
    array set used {}
    foreach key [array names stubs] {
        lassign [split $key ,] channel net
        lappend used($net) $channel
        add_net $net
    }

    # spines for ports, capacitor plates and nets in more than one channel
    set plates {}
    dict for {name cap} $caps {
        lappend plates [dict get $cap top] [dict get $cap bottom]
    }
    set spine_x [expr {$width + $spine_gap}]
    array set spine {}
    foreach net [concat $ports $nets] {
        if {[info exists spine($net)]} continue
        if {$net in $ports || $net in $plates || [llength [lsort -unique $used($net)]] > 1} {
            set spine($net) $spine_x
            set spine_x [expr {$spine_x + $pitch + 0.10}]
        }
    }

    # tracks, with a via on every stub
    foreach key [array names stubs] {
        lassign [split $key ,] channel net
        set ty $track_y($channel,$net)
        set xs [lsort -real $stubs($key)]
        set x1 [expr {[lindex $xs 0] - 0.15}]
        set x2 [expr {max([lindex $xs end] + 0.15, $x1 + 0.60)}]
        if {[info exists spine($net)]} {
            set x2 [expr {$spine($net) + 0.15}]
            pend via v2 [expr {$spine($net) - 0.10}] [expr {$ty - 0.10}] [expr {$spine($net) + 0.10}] [expr {$ty + 0.10}]
            lappend spine_y($net) $ty
        }
        rect m2 $x1 [expr {$ty - $wire / 2}] $x2 [expr {$ty + $wire / 2}]
        foreach sx $xs {
            pend via v1 [expr {$sx - 0.10}] [expr {$ty - 0.10}] [expr {$sx + 0.10}] [expr {$ty + 0.10}]
        }
    }

    # spines
    foreach net [array names spine] {
        set ys [lsort -real $spine_y($net)]
        set y1 [expr {[lindex $ys 0] - 0.15}]
        set y2 [expr {max([lindex $ys end] + 0.15, $y1 + 0.60)}]
        rect m3 [expr {$spine($net) - $wire / 2}] $y1 [expr {$spine($net) + $wire / 2}] $y2
        set label_y($net) [expr {($y1 + $y2) / 2.0}]
    }

    dict for {name cap} $caps {
        draw_capacitor $cap 0.0 spine spine_y
    }

    flush contact
    flush via

    # labels: ports in order, inner nets for probing
    set order 1
    foreach net $ports {
        if {![info exists spine($net)]} {error "port $net is not connected"}
        label_at $net $spine($net) $label_y($net) metal3
        port make $order
        incr order
    }
    foreach net [array names spine] {
        if {$net in $ports} continue
        label_at $net $spine($net) $label_y($net) metal3
    }
    foreach key [array names stubs] {
        lassign [split $key ,] channel net
        if {[info exists spine($net)]} continue
        set ty $track_y($channel,$net)
        set sx [lindex [lsort -real $stubs($key)] 0]
        label_at $net $sx $ty metal2
    }

    select top cell
    set bbox [box values]
    puts "$cell: [format %.2f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] x [format %.2f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
}
