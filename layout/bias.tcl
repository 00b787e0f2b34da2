# ------------------------------------------------------------------------------
# bias.tcl
# Magic layout of the bias trees bias_tree and bias_bank
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- cells
# Taps of each cell and the unit, as in xschem/bias_gen.py
set cells {
    bias_tree {{""}            {in q fb i pk}}
    bias_bank {{_500 _1k _2k}  {in q fb i pk cmp}}
}
set unit_w           2
set unit_l           8
set diode_units      8
set tap_units        8
set comparator_units 4

set cell $env(CELL)
lassign [dict get $cells $cell] channels names
set taps {}
foreach channel $channels {
    foreach name $names {
        lappend taps $name$channel
    }
}

# ---------------------------------------------------------------- kit offsets
# Terminal metal of the nfet generator, measured from the gate edges
set sd_in           0.03
set sd_out          0.26
set diff_reach      0.29
set contact_half    0.085
set mcon_half       0.115

# ---------------------------------------------------------------- floorplan
set stack_gap       0.28
set centre_gap      1.0
set dummy_gap       0.5
set drain_gap       0.4
set tap_space       0.3
set tap_half        0.205
set lane_offset     0.45
set track_width     0.3
set trunk_width     0.34
set strap_half      0.25
set contact_inset   0.3
set contact_length  0.6
set tab_margin      0.1
set cascode_gap     0.35
set contact_gap     0.9
set bridge_half     0.25
set jog_pitch       0.6

if {$diode_units != 8 || $tap_units != 8 || $comparator_units != 4} {
    error "the four-column array holds the diode units and every tap as quads"
}

source [file join [file dirname [info script]] primitives.tcl]

# ---------------------------------------------------------------- unit cells
# Units inside the array carry no gate contact. Their gates join through
# poly bridges down each column, and a dummy at the end of a column takes
# its contact on the outer side.
set unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $unit_w l $unit_l nf 1 guard 0 topc 0 botc 0]
set end_unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $unit_w l $unit_l nf 1 guard 0 topc 1 botc 0]
set gate_box [measure $end_unit nfet]
set shift [expr {([lindex $gate_box 1] + [lindex $gate_box 3]) / 2.0}]
set pad_top [expr {[lindex [measure $end_unit metal1] 3] - $shift}]
set poly_top [expr {[lindex [measure $end_unit poly] 3] - $shift}]

load $cell -silent
box values 0 0 0 0

# ---------------------------------------------------------------- columns
# Four active columns and a dummy column at each end, mirrored about x = 0.
# Each column has its drain on the side given, so that drains face drains
# and sources face a shared tap column.
set half_l      [expr {$unit_l / 2.0}]
set half_w      [expr {$unit_w / 2.0}]
set diff_edge   [expr {$half_l + $diff_reach}]
set tap_offset  [expr {$diff_edge + $tap_space + $tap_half}]
set inner_x     [expr {$drain_gap / 2 + $diff_edge}]
set outer_x     [expr {$inner_x + 2 * $tap_offset}]
set dummy_x     [expr {$outer_x + 2 * $diff_edge + $drain_gap}]
set edge_x      [expr {$dummy_x + $tap_offset}]
set strip_mid   [expr {$half_l + ($sd_in + $sd_out) / 2}]

set columns {}
foreach sign {-1 1} {
    lappend columns [list [expr {$sign * $inner_x}] [expr {-$sign}] inner] \
                    [list [expr {$sign * $outer_x}] $sign outer] \
                    [list [expr {$sign * $dummy_x}] [expr {-$sign}] dummy]
}

# gate contact of an active column, near its drain side
proc contact_span {x side} {
    global half_l contact_inset contact_length
    set near [expr {$x + $side * ($half_l - $contact_inset)}]
    set far [expr {$near - $side * $contact_length}]
    return [list [expr {min($near, $far)}] [expr {max($near, $far)}]]
}

# ---------------------------------------------------------------- rows
# Row pair 0 holds the diode units. Every other row pair holds a quad in the
# inner columns and one in the outer ones. An OTA tap owns two quads, and
# the comparator taps share theirs in pairs. Of N quad pairs counted from 0,
# row pair k holds the inner quad of pair k - 1 and the outer quad of pair
# N - k, so that an OTA tap has one quad near the centre and one far from it.
set ota_taps {}
set comparator_taps {}
foreach tap $taps {
    if {[string match cmp* $tap]} {
        lappend comparator_taps $tap
    } else {
        lappend ota_taps $tap
    }
}
set pairs [lmap tap $ota_taps {list $tap $tap}]

# An odd comparator quad is matched by four filler units at the far end of
# the inner columns. Their gates stay on the column's vbn line, because a
# break in the poly needs more than the row gap, so the schematic carries
# them too.
set shared $comparator_taps
if {[llength $shared] % 2} {
    set shared [linsert $shared end-1 filler]
}
foreach {inner outer} $shared {
    lappend pairs [list $inner $outer]
}
set pair_count [llength $pairs]

set pitch [expr {$unit_w + $stack_gap}]
set top_row [expr {$centre_gap / 2 + $half_w + $pair_count * $pitch}]
set end_y [expr {$top_row + $unit_w + $dummy_gap}]
set tap_y [expr {$end_y + $poly_top + $tap_space + $tap_half}]

set rows [list [list end -1]]
for {set k $pair_count} {$k >= 0} {incr k -1} {
    lappend rows [list $k -1]
}
for {set k 0} {$k <= $pair_count} {incr k} {
    lappend rows [list $k 1]
}
lappend rows [list end 1]

# ---------------------------------------------------------------- cascode slots
# The cascode diode sits near the middle of its row, so that the vbn trunk
# runs straight up from the centre of the array. The row of OTA cascodes is
# kept narrower than the active columns, because a trunk over a dummy column
# couples to vss along the whole height of the array.
set slots [linsert $ota_taps [expr {[llength $ota_taps] / 2}] diode]
set x 0
set previous {}
foreach slot $slots {
    if {$previous ne {}} {
        set x [expr {$x + $unit_w + ($previous eq "diode" ? $contact_gap : $cascode_gap)}]
    }
    set trunk_x($slot) $x
    set previous $slot
}
foreach slot $slots {
    set trunk_x($slot) [expr {$trunk_x($slot) - $x / 2}]
    set cascode_x($slot) $trunk_x($slot)
}

# The comparators' cascodes stand beyond the right end of the row. Each of
# their trunks climbs between two trunks of the last cascodes and steps out
# to its own in metal2 over the top dummy row.
set step [expr {$unit_w + $cascode_gap}]
set last $trunk_x([lindex $slots end])
set index 0
foreach tap $comparator_taps {
    set cascode_x($tap) [expr {$last + ($index + 1) * $step}]
    set trunk_x($tap) [expr {$last - ($index + 0.5) * $step}]
    set jog_y($tap) [expr {$end_y + ($index - 1) * $jog_pitch}]
    incr index
}

# ---------------------------------------------------------------- array
array set used {diode 0 dummy 0}
foreach column $columns {
    lassign $column x side role
    set source [expr {-$side}]
    set drain_x [expr {$x + $side * $strip_mid}]
    set previous {}
    foreach row $rows {
        lassign $row k sign
        if {$k eq "end"} {
            set y [expr {$sign * $end_y}]
        } else {
            set y [expr {$sign * ($centre_gap / 2 + $half_w + $k * $pitch)}]
        }
        set end_row [expr {$k eq "end"}]
        if {$end_row || $role eq "dummy"} {
            set group dummy
        } elseif {$k == 0} {
            set group diode
        } elseif {$role eq "inner"} {
            set group [lindex $pairs [expr {$k - 1}] 0]
        } else {
            set group [lindex $pairs [expr {$pair_count - $k}] 1]
        }
        if {![info exists used($group)]} {
            set used($group) 0
        }

        # gates joined along the column, dummy gates apart from the active
        # ones, and only a tab under the contact across the centre gap
        if {$previous ne {} && ($role eq "dummy" || !$end_row)} {
            set left [expr {$x - $half_l}]
            set right [expr {$x + $half_l}]
            if {$k == 0 && $sign > 0 && $role ne "dummy"} {
                lassign [contact_span $x $side] left right
                set left [expr {$left - $tab_margin}]
                set right [expr {$right + $tab_margin}]
            }
            draw_rect poly $left $previous $right [expr {$y - $half_w}]
        }
        set previous [expr {$end_row && $role ne "dummy" ? "" : $y + $half_w}]

        # dummy or filler, drain and source on the tap column beside it
        if {$group in {dummy filler}} {
            set low [expr {$y - $half_w}]
            set high [expr {$y + $half_w}]
            if {!$end_row} {
                place_unit $unit ${group}_$used($group) 0 $x $y
            } elseif {$sign > 0} {
                place_unit $end_unit dummy_$used(dummy) 0 $x [expr {$y - $shift}]
                set high [expr {$y + $pad_top}]
            } else {
                place_unit $end_unit dummy_$used(dummy) v $x [expr {$y + $shift}]
                set low [expr {$y - $pad_top}]
            }
            incr used($group)
            draw_rect metal1 [expr {$x + $source * $tap_offset}] $low \
                [expr {$x + $side * ($half_l + $sd_out)}] $high
            continue
        }

        place_unit $unit ${group}_$used($group) 0 $x $y
        incr used($group)

        # source strap to the tap column
        draw_rect metal1 [expr {$x + $source * ($half_l + $sd_in)}] [expr {$y - $strap_half}] \
            [expr {$x + $source * $tap_offset}] [expr {$y + $strap_half}]

        # drain, a diode's down to the gate contact in the centre gap and a
        # tap's up to its own track
        if {$group eq "diode"} {
            draw_rect metal1 [expr {$x + $side * ($half_l + $sd_in)}] 0 \
                [expr {$x + $side * ($half_l + $sd_out)}] $y
        } else {
            set lane [expr {$y + ($role eq "inner" ? -$lane_offset : $lane_offset)}]
            draw_via $drain_x $lane
            lappend track_x($group,$lane) $drain_x
            lappend lanes($group) $lane
        }
    }
}

# ---------------------------------------------------------------- gate line
# Each active column takes one gate contact on the bridge across the
# centre gap, tied there to the drains of its two diode units. vbn joins
# the four columns in metal2 over the tap columns.
foreach column $columns {
    lassign $column x side role
    if {$role eq "dummy"} {
        continue
    }
    lassign [contact_span $x $side] left right
    draw_rect polycont $left -$contact_half $right $contact_half
    draw_rect locali [expr {$left - 0.08}] -$contact_half [expr {$right + 0.08}] $contact_half
    draw_mcon $left $right 0
    draw_rect metal1 [expr {$side > 0 ? $left - 0.06 : $right + 0.06}] -$mcon_half \
        [expr {$x + $side * ($half_l + $sd_out)}] $mcon_half
    draw_via [expr {$x + $side * $strip_mid}] 0
}
set vbn_x [expr {$outer_x + $strip_mid + 0.13}]
draw_rect metal2 -$vbn_x [expr {-$track_width / 2}] $vbn_x [expr {$track_width / 2}]
port_label vbn metal2 -$vbn_x [expr {-$track_width / 2}] -$outer_x [expr {$track_width / 2}]

# ---------------------------------------------------------------- tap tracks
# One metal2 track for each tap in each row, out to the metal3 trunk that
# climbs over the array to the tap's cascode
foreach key [array names track_x] {
    lassign [split $key ,] tap lane
    set xs [lsort -real [concat $track_x($key) $trunk_x($tap)]]
    draw_rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$lane - $track_width / 2}] \
        [expr {[lindex $xs end] + 0.2}] [expr {$lane + $track_width / 2}]
    draw_via2 $trunk_x($tap) $lane
}

# ---------------------------------------------------------------- substrate taps
# A ring of tap rows and columns, each column between two facing sources
draw_tap p [expr {-$edge_x - $tap_half}] [expr {$edge_x + $tap_half}] -$tap_y
draw_tap p [expr {-$edge_x - $tap_half}] [expr {$edge_x + $tap_half}] $tap_y
foreach x [list -$edge_x [expr {-$inner_x - $tap_offset}] [expr {$inner_x + $tap_offset}] $edge_x] {
    draw_tap_column $x -$tap_y $tap_y 0.5
}
port_label vss metal1 -$edge_x [expr {-$tap_y - $mcon_half}] $edge_x [expr {-$tap_y + $mcon_half}]

# ---------------------------------------------------------------- cascodes
# The cascodes stand turned, sources down and drains up, with their gates
# joined by poly bridges into the iref line. The cascode diode's drain comes
# down to a contact on the bridge to its right.
set cascode_y [expr {$tap_y + $tap_half + $tap_space + $diff_edge}]
set source_y [expr {$cascode_y - $strip_mid}]
set drain_low [expr {$cascode_y + $half_l + $sd_in}]
set drain_high [expr {$cascode_y + $half_l + $sd_out}]
set previous {}
foreach slot [concat $slots $comparator_taps] {
    set x $cascode_x($slot)
    place_unit $unit cascode_$slot 90 $x $cascode_y
    if {$previous ne {}} {
        set reach [expr {$previous eq "diode" ? $bridge_half : $half_l}]
        draw_rect poly [expr {$cascode_x($previous) + $half_w}] [expr {$cascode_y - $reach}] \
            [expr {$x - $half_w}] [expr {$cascode_y + $reach}]
    }
    set previous $slot

    draw_via $x $source_y
    draw_via2 $x $source_y
    if {$slot eq "diode"} {
        set bottom 0
    } else {
        set bottom [tcl::mathfunc::min {*}$lanes($slot)]
        draw_rect metal1 [expr {$x - $half_w}] $drain_low [expr {$x + $half_w}] $drain_high
        port_label itap_$slot metal1 [expr {$x - $half_w}] $drain_low [expr {$x + $half_w}] $drain_high
    }

    # step out from the array's trunk to the cascode
    if {$x != $trunk_x($slot)} {
        set jog $jog_y($slot)
        draw_rect metal3 [expr {$trunk_x($slot) - $trunk_width / 2}] [expr {$bottom - 0.17}] \
            [expr {$trunk_x($slot) + $trunk_width / 2}] [expr {$jog + 0.17}]
        draw_via2 $trunk_x($slot) $jog
        draw_rect metal2 [expr {$trunk_x($slot) - 0.2}] [expr {$jog - $track_width / 2}] \
            [expr {$x + 0.2}] [expr {$jog + $track_width / 2}]
        draw_via2 $x $jog
        set bottom $jog
    }
    draw_rect metal3 [expr {$x - $trunk_width / 2}] [expr {$bottom - 0.17}] \
        [expr {$x + $trunk_width / 2}] [expr {$source_y + 0.17}]
}
draw_via2 $trunk_x(diode) 0

set contact_x [expr {$trunk_x(diode) + $half_w + $contact_gap / 2}]
set contact_left [expr {$contact_x - $contact_half}]
set contact_right [expr {$contact_x + $contact_half}]
draw_rect polycont $contact_left [expr {$cascode_y - $contact_half}] $contact_right \
    [expr {$cascode_y + $contact_half}]
draw_rect locali $contact_left [expr {$cascode_y - $contact_half - 0.08}] $contact_right \
    [expr {$cascode_y + $contact_half + 0.08}]
draw_mcon $contact_left $contact_right $cascode_y
draw_rect metal1 [expr {$contact_x - $mcon_half}] $cascode_y [expr {$contact_x + $mcon_half}] $drain_high
draw_rect metal1 $trunk_x(diode) $drain_low [expr {$contact_x + $mcon_half}] $drain_high
port_label iref metal1 [expr {$contact_x - $mcon_half}] $cascode_y [expr {$contact_x + $mcon_half}] $drain_low

# ---------------------------------------------------------------- output
write_views $cell {iref input vbn output}
quit -noprompt
