# ------------------------------------------------------------------------------
# ota_core.tcl
# Magic layout of the symmetric-diffuser OTA core
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- unit sizes
# Pair and diffuser units share one size, as in xschem/ota_core_gen.py.
set pair_w          0.5
set pair_l          18
set diffuser_units  5
set leg_w           8
set leg_l           16
set leg_top_l       4
set leg_units       4
set diode_units     2

# ---------------------------------------------------------------- kit offsets
# Terminal metal of the pfet generator, measured from the gate edges, and
# the spacings by which its cells are placed
set gate_strip_in   0.205
set gate_strip_out  0.435
set gate_strip_end  0.02
set sd_strip_in     0.03
set sd_strip_out    0.26
set sd_reach        0.29
set cell_margin     0.505
set unit_foot       0.13
set gate_contact    0.32
set npc_space       0.29
set poly_space      0.21
set m1_space        0.145

# ---------------------------------------------------------------- wiring
set track           0.36
set bus_width       0.5
set bus_pitch       1.2
set inner_width     0.4
set inner_pitch     0.9
set stack_gap       3.0
set well_gap        1.4

if {$leg_units % 2} {
    error "the common-centroid row needs an even number of leg units"
}

source [file join [file dirname [info script]] primitives.tcl]

# ---------------------------------------------------------------- unit cells
# guard 0 throughout, so that each group shares one well and one tap. The
# pair and diffuser units take one gate contact each, because a second one
# would add 0.45 um of well under every unit.
set unit_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $pair_w l $pair_l nf 1 guard 0 topc 1 botc 0]
set leg_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $leg_w l $leg_l nf 1 guard 0]
set leg_top_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $leg_w l $leg_top_l nf 1 guard 0]

# With one gate contact the generator centres the cell on its outline, not
# on the gate, so the gate's offset is read back from the unit cell.
load $unit_cell
box values -100um -100um 100um 100um
select area pfet
set gate_box [select bbox]
set unit_shift [magic::i2u [expr {([lindex $gate_box 1] + [lindex $gate_box 3]) / 2.0}]]
select clear
select area nwell
set well_box [select bbox]
set unit_well [list [magic::i2u [lindex $well_box 1]] [magic::i2u [lindex $well_box 3]]]
select clear

load ota_core -silent
box values 0 0 0 0

# ---------------------------------------------------------------- leg row
# Every column is one self-cascode unit, the bottom device under the vdd bus
# and its top device below it. Both stand rotated, so the terminals face up
# and down and the gates face the neighbours. The inner nodes (m1, m2, mb)
# run in metal2 through the gap between the two devices, itap over the middle
# of the bottom devices, and s1 and s2 below the row.
set row_pitch [expr {$leg_w + 2 * $cell_margin + $npc_space}]
set half_w [expr {$leg_w / 2.0}]
set half_l [expr {$leg_l / 2.0}]
set top_half_l [expr {$leg_top_l / 2.0}]
set cascode_y [expr {-($half_l + $top_half_l + 2 * $sd_reach + $stack_gap)}]

set half {}
for {set k 0} {$k < $leg_units} {incr k} {
    lappend half [expr {$k % 2 ? "B" : "A"}]
}
set row [concat dummy $half [lrepeat $diode_units D] [lreverse $half] dummy]
set count [llength $row]
set row_left [expr {-($count - 1) / 2.0 * $row_pitch}]
set row_right [expr {-$row_left}]

# bus heights, the source buses spaced to keep their coupling low
set gap_middle [expr {-($half_l + $sd_reach + $stack_gap / 2.0)}]
set bus_y(itap) 0
set bus_y(m1)   [expr {$gap_middle + $inner_pitch}]
set bus_y(m2)   $gap_middle
set bus_y(mb)   [expr {$gap_middle - $inner_pitch}]
set bus_y(s1)   [expr {$cascode_y - ($top_half_l + 1.9)}]
set bus_y(s2)   [expr {$bus_y(s1) - $bus_pitch}]

array set inner_net {A m1 B m2 D mb}
array set outer_net {A s1 B s2}
array set name_stem {A ML1 B ML2 D MB}
array set top_stem {A MLT1 B MLT2 D MBT}
array set used {A 0 B 0 D 0 dummy 0}
array set inner_x {}

# strip edges of a column, from its centre
set gate_in       [expr {$half_w + $gate_strip_in}]
set gate_out      [expr {$half_w + $gate_strip_out}]
set bottom_inner  [expr {-($half_l + $sd_strip_in)}]
set bottom_outer  [expr {-($half_l + $sd_strip_out)}]
set top_upper_in  [expr {$cascode_y + $top_half_l + $sd_strip_in}]
set top_upper_out [expr {$cascode_y + $top_half_l + $sd_strip_out}]
set top_lower_in  [expr {$cascode_y - $top_half_l - $sd_strip_in}]
set top_lower_out [expr {$cascode_y - $top_half_l - $sd_strip_out}]
set gate_low      [expr {$cascode_y - $top_half_l + $gate_strip_end}]
set gate_high     [expr {$half_l - $gate_strip_end}]

for {set i 0} {$i < $count} {incr i} {
    set role [lindex $row $i]
    set x [expr {$row_left + $i * $row_pitch}]
    incr used($role)
    if {$role eq "D"} {
        set name MB$used(D)
        set top_name MBT$used(D)
    } elseif {$role eq "dummy"} {
        set name [expr {$i == 0 ? "dummy_left" : "dummy_right"}]
        set top_name ${name}_top
    } else {
        set letter [format %c [expr {64 + $used($role)}]]
        set name $name_stem($role)$letter
        set top_name $top_stem($role)$letter
    }
    place_unit $leg_cell $name 90 $x 0
    place_unit $leg_top_cell $top_name 90 $x $cascode_y

    if {$role eq "dummy"} {
        # every terminal strapped to vdd, so lvs drops both devices
        foreach side {-1 1} {
            draw_rect metal1 [expr {$x + $side * $gate_in}] $top_lower_out \
                [expr {$x + $side * $gate_out}] [expr {$half_l + 0.2}]
        }
        foreach {low high} [list $bottom_outer $bottom_inner $top_upper_in $top_upper_out \
                                 $top_lower_out $top_lower_in] {
            draw_rect metal1 [expr {$x - $gate_out}] $low [expr {$x + $gate_out}] $high
        }
        continue
    }

    # gates of both devices joined at the sides, and up to the itap bus
    set low [expr {$role eq "D" ? $top_lower_out : $gate_low}]
    foreach side {-1 1} {
        draw_rect metal1 [expr {$x + $side * $gate_in}] $low [expr {$x + $side * $gate_out}] $gate_high
    }
    draw_via [expr {$x - ($gate_in + $gate_out) / 2.0}] $bus_y(itap)

    # inner node through the gap of the stack to its bus
    set net $inner_net($role)
    draw_rect metal1 [expr {$x - $track / 2}] $top_upper_in [expr {$x + $track / 2}] $bottom_inner
    draw_via $x $bus_y($net)
    lappend inner_x($net) $x

    if {$role eq "D"} {
        # diode top's drain strapped to the gates
        draw_rect metal1 [expr {$x - $gate_out}] $top_lower_out [expr {$x + $gate_out}] $top_lower_in
        continue
    }

    # drain of the top device down to its own bus
    set net $outer_net($role)
    draw_rect metal1 [expr {$x - $track / 2}] $top_lower_in \
        [expr {$x + $track / 2}] [expr {$bus_y($net) - 0.18}]
    draw_via $x $bus_y($net)
}

# itap bus from the first gate to the last
set gate_first [expr {$row_left + $row_pitch - $gate_out}]
set gate_last [expr {$row_right - $row_pitch - $gate_in}]
draw_rect metal2 $gate_first [expr {-$bus_width / 2}] $gate_last [expr {$bus_width / 2}]
port_label itap metal2 $gate_first [expr {-$bus_width / 2}] \
    [expr {$gate_first + 1}] [expr {$bus_width / 2}]

# inner buses, each over its own columns only
foreach net {m1 m2 mb} {
    set xs [lsort -real $inner_x($net)]
    draw_rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$bus_y($net) - $inner_width / 2}] \
        [expr {[lindex $xs end] + 0.3}] [expr {$bus_y($net) + $inner_width / 2}]
}

# vdd bus over the sources, and the well tap above it
set row_edge $gate_out
set tap_y [expr {$half_l + 0.895}]
draw_rect metal1 [expr {$row_left - $row_edge}] [expr {$half_l + 0.13}] \
    [expr {$row_right + $row_edge}] [expr {$tap_y + 0.115}]
draw_tap n [expr {$row_left - $half_w}] [expr {$row_right + $half_w}] $tap_y

# A second well tap runs under the top devices, because their drains lie
# more than 15 um from the upper one (LU.3). The drain drops cross its local
# interconnect, so it reaches metal1 only under the dummies, which are on vdd.
set lower_tap_y [expr {$cascode_y - ($top_half_l + 0.895)}]
draw_tap n [expr {$row_left - $half_w}] [expr {$row_right + $half_w}] $lower_tap_y 0
foreach x [list $row_left $row_right] {
    draw_mcon [expr {$x - $half_w + 0.5}] [expr {$x + $half_w - 0.5}] $lower_tap_y
    draw_rect metal1 [expr {$x - $half_w + 0.44}] [expr {$lower_tap_y - 0.115}] \
        [expr {$x + $half_w - 0.44}] $top_lower_in
}
draw_rect nwell [expr {$row_left - $half_w - 0.5}] [expr {$lower_tap_y - 0.205 - 0.18}] \
    [expr {$row_right + $half_w + 0.5}] [expr {$tap_y + 0.205 + 0.18}]
port_label vdd metal1 [expr {$row_left - $row_edge}] [expr {$half_l + 0.13}] \
    [expr {$row_left}] [expr {$tap_y + 0.115}]

# ---------------------------------------------------------------- pair and diffuser groups
# Each group is a column: the pair device on top and the diffuser units
# below it in series, zigzagging between the outer and inner terminal
# columns. Units go in twos, the upper one turned over, so that each two
# share one gate contact. Group 2 is the mirror image of group 1 about x = 0.
set unit_half_w [expr {$pair_w / 2.0}]
set unit_half_l [expr {$pair_l / 2.0}]
set head_pitch [expr {$pair_w + 2 * $gate_contact}]
set twin_pitch [expr {$head_pitch + $pair_w + 2 * $unit_foot + $poly_space}]
set group_x [expr {$unit_half_l + $well_gap}]
set connector_in [expr {$unit_half_l - $gate_strip_end + $m1_space}]
set connector_out [expr {$connector_in + $track}]
set track_in [expr {$connector_out + 0.28}]
set track_out [expr {$track_in + $track}]
set group_tap_y [expr {$unit_half_w + 0.65}]
set well_top [expr {$group_tap_y + 0.205 + 0.18}]
set top_y [expr {$bus_y(s2) - $bus_width / 2 - 0.6 - $well_top}]

set unit_y {}
set unit_orient {}
set heads {}
set well_bottom $top_y
for {set k 0} {$k <= $diffuser_units} {incr k} {
    set y [expr {$top_y - ($k / 2) * $twin_pitch - ($k % 2) * $head_pitch}]
    lappend unit_y $y
    if {$k % 2} {
        lappend unit_orient 0
        set origin [expr {$y - $unit_shift}]
        set bottom [expr {$origin + [lindex $unit_well 0]}]
        lappend heads [expr {$y + $unit_half_w + $gate_strip_in}]
    } else {
        lappend unit_orient 180
        set origin [expr {$y + $unit_shift}]
        set bottom [expr {$origin - [lindex $unit_well 1]}]
        lappend heads [expr {$y - $unit_half_w - $gate_strip_in}]
    }
    set well_bottom [expr {min($well_bottom, $bottom)}]
}
set bottom_y [lindex $unit_y end]

foreach group {1 2} sign {1 -1} own {s1 s2} other {s2 s1} gate {inp inn} {
    set center [expr {-$sign * $group_x}]

    # local x to layout x, with the inner side at positive local x
    set gx [list apply {{center sign local} {expr {$center + $sign * $local}}} $center $sign]

    for {set k 0} {$k <= $diffuser_units} {incr k} {
        set name [expr {$k ? "MD$group[format %c [expr {64 + $k}]]" : "M$group"}]
        set orient [lindex $unit_orient $k]
        set shift [expr {$orient ? -$unit_shift : $unit_shift}]
        place_unit $unit_cell $name $orient $center [expr {[lindex $unit_y $k] - $shift}]
    }

    # own source: pair and first diffuser unit, inner column
    draw_rect metal1 [{*}$gx $connector_in] [expr {[lindex $unit_y 1] - $unit_half_w}] \
        [{*}$gx $connector_out] [expr {$top_y + $group_tap_y + 0.115}]

    # pair drain, outer column
    draw_rect metal1 [{*}$gx -$connector_in] [expr {$top_y - $unit_half_w}] \
        [{*}$gx -$connector_out] [expr {$top_y + $unit_half_w}]
    port_label d$group metal1 [{*}$gx -$connector_in] [expr {$top_y - $unit_half_w}] \
        [{*}$gx -$connector_out] [expr {$top_y + $unit_half_w}]

    # series links between diffuser units
    for {set k 1} {$k < $diffuser_units} {incr k} {
        set side [expr {$k % 2 ? -1 : 1}]
        draw_rect metal1 [{*}$gx [expr {$side * $connector_in}]] [expr {[lindex $unit_y [expr {$k + 1}]] - $unit_half_w}] \
            [{*}$gx [expr {$side * $connector_out}]] [expr {[lindex $unit_y $k] + $unit_half_w}]
    }

    # far end of the diffuser, up a track beside the column to the other source bus
    set side [expr {$diffuser_units % 2 ? -1 : 1}]
    draw_rect metal1 [{*}$gx [expr {$side * $connector_in}]] [expr {$bottom_y - $unit_half_w}] \
        [{*}$gx [expr {$side * $track_out}]] [expr {$bottom_y + $unit_half_w}]
    set track_x [{*}$gx [expr {$side * ($track_in + $track_out) / 2.0}]]
    draw_rect metal1 [expr {$track_x - $track / 2}] [expr {$bottom_y - $unit_half_w}] \
        [expr {$track_x + $track / 2}] [expr {$bus_y($other) + 0.18}]
    draw_via $track_x $bus_y($other)

    # own source up to its bus
    set source_x [{*}$gx [expr {($connector_in + $connector_out) / 2.0}]]
    draw_rect metal1 [expr {$source_x - $track / 2}] [expr {$top_y + $group_tap_y}] \
        [expr {$source_x + $track / 2}] [expr {$bus_y($own) + 0.18}]
    draw_via $source_x $bus_y($own)

    # gate strap down the middle of the column, over every shared contact
    set strap_bottom [expr {[tcl::mathfunc::min {*}$heads] - 0.23}]
    set strap_top [expr {[tcl::mathfunc::max {*}$heads] + 0.23}]
    draw_rect metal1 [expr {$center - $track / 2}] $strap_bottom [expr {$center + $track / 2}] $strap_top
    port_label $gate metal1 [expr {$center - $track / 2}] $strap_bottom \
        [expr {$center + $track / 2}] $strap_top

    # well tap on the own source, over the full width of the pair device (LU.3)
    draw_tap n [{*}$gx -$unit_half_l] [{*}$gx $unit_half_l] [expr {$top_y + $group_tap_y}]
    draw_rect metal1 [{*}$gx [expr {$unit_half_l - 1}]] [expr {$top_y + $group_tap_y - 0.115}] \
        [{*}$gx $connector_out] [expr {$top_y + $group_tap_y + 0.115}]

    # the well, no larger than its devices and tap
    draw_rect nwell [{*}$gx [expr {-($unit_half_l + 0.47)}]] $well_bottom \
        [{*}$gx [expr {$unit_half_l + 0.47}]] [expr {$top_y + $well_top}]
}

# ---------------------------------------------------------------- buses
# s1 and s2 end at the outer leg drops, both at the same length
set group_edge [expr {$group_x + $track_out + 0.3}]
set bus_left [expr {min($row_left + $row_pitch - $track / 2 - 0.3, -$group_edge)}]
set bus_right [expr {-$bus_left}]
foreach net {s1 s2} {
    draw_rect metal2 $bus_left [expr {$bus_y($net) - $bus_width / 2}] $bus_right [expr {$bus_y($net) + $bus_width / 2}]
}

# ---------------------------------------------------------------- substrate tap
set substrate_y [expr {$well_bottom - 0.6 - 0.205}]
draw_tap p [expr {-$group_x - $unit_half_l}] [expr {$group_x + $unit_half_l}] $substrate_y
port_label vss metal1 [expr {-$group_x - $unit_half_l + 0.06}] [expr {$substrate_y - 0.115}] \
    [expr {$group_x + $unit_half_l - 0.06}] [expr {$substrate_y + 0.115}]

# ---------------------------------------------------------------- output
write_views ota_core {itap input inp input inn input d1 output d2 output}
quit -noprompt
