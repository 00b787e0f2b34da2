# ------------------------------------------------------------------------------
# mirror.tcl
# Magic layout of the output mirrors mirror_div1 to mirror_div8
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- divisions
# Leg depths in units, and leg and turn-around counts, as in xschem/mirror_gen.py
set plans {
    1 {in_bottom 2 in_top 3 out_bottom 2 out_top 3 legs_in 2 legs_out 2 pmos 10}
    2 {in_bottom 2 in_top 2 out_bottom 2 out_top 2 legs_in 4 legs_out 2 pmos 6}
    4 {in_bottom 2 in_top 3 out_bottom 2 out_top 3 legs_in 4 legs_out 1 pmos 3}
    8 {in_bottom 2 in_top 3 out_bottom 2 out_top 3 legs_in 8 legs_out 1 pmos 3}
}
set division $env(DIVISION)
dict with plans $division {}

# ---------------------------------------------------------------- unit sizes
array set size {
    nmos,bottom {1 4}
    nmos,top    {2 2}
    pmos,bottom {2 4}
    pmos,top    {1 0.5}
}

# ---------------------------------------------------------------- kit offsets
# Terminal metal of the generator, measured from the gate edges
set sd_in           0.03
set sd_out          0.26
set diff_reach      0.29
set contact_half    0.085
set mcon_half       0.115

# ---------------------------------------------------------------- floorplan
set pitch           4.85
set stack_gap       0.28
set tap_reach       0.5
set bus_width       0.3
set bus_rise        0.7
set bus_step        0.6
set track_gap       0.6
set stub_rise       0.6
set well_margin     0.2

if {$legs_in % 2} {
    error "the legs of a row need an even number of diode legs to centre the output legs"
}

source [file join [file dirname [info script]] primitives.tcl]

# ---------------------------------------------------------------- unit cells
# Only the last top unit of a column carries a gate contact. The gates of a
# column join through poly bridges over the gaps between the units, because
# a contact on every unit would add about 0.7 fF to d1 or d2 for each unit.
proc unit_cell {kind size contact} {
    lassign $size w l
    set type [expr {$kind eq "nmos" ? "nfet" : "pfet"}]
    return [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l $l nf 1 guard 0 topc $contact botc 0 viagate 0]
}

foreach kind {nmos pmos} gate {nfet pfet} {
    set cell($kind,bottom) [unit_cell $kind $size($kind,bottom) 0]
    set cell($kind,top)    [unit_cell $kind $size($kind,top) 0]
    set cell($kind,last)   [unit_cell $kind $size($kind,top) 1]
    set gate_box [measure $cell($kind,last) $gate]
    set contact_box [measure $cell($kind,last) polycont]
    set shift($kind) [expr {([lindex $gate_box 1] + [lindex $gate_box 3]) / 2.0}]
    set contact_rise($kind) [expr {([lindex $contact_box 1] + [lindex $contact_box 3]) / 2.0 \
        - [lindex $gate_box 3]}]
}

load mirror_div$division -silent
box values 0 0 0 0

# ---------------------------------------------------------------- columns
proc draw_bus {xs y} {
    global bus_width
    set xs [lsort -real $xs]
    draw_rect metal2 [expr {[lindex $xs 0] - 0.13}] [expr {$y - $bus_width / 2}] \
        [expr {[lindex $xs end] + 0.13}] [expr {$y + $bus_width / 2}]
}

proc stack_height {kind bottoms tops} {
    global size stack_gap
    set bottom_w [lindex $size($kind,bottom) 0]
    set top_w [lindex $size($kind,top) 0]
    return [expr {$bottoms * $bottom_w + $tops * $top_w + ($bottoms + $tops - 1) * $stack_gap}]
}

# strip of terminal metal beside a gate of length l, on side -1 or 1
proc strip {x side l} {
    global sd_in sd_out
    return [lsort -real [list [expr {$x + $side * ($l / 2.0 + $sd_in)}] \
                              [expr {$x + $side * ($l / 2.0 + $sd_out)}]]]
}

# One column holds the bottom units in series from the tap line and then the
# top units in parallel, all gates joined. v runs from the tap line towards
# the gate contact, which every column of a row has at the same height. The
# supply is on the left, and a drain goes to its bus or else to the gate.
proc draw_stack {prefix x base sign kind bottoms tops top_v role {bus {}}} {
    global cell size shift contact_rise stack_gap contact_half drops
    set orient [expr {$sign > 0 ? "0" : "v"}]
    set y [list apply {{base sign v} {expr {$base + $sign * $v}}} $base $sign]
    set top_l [lindex $size($kind,top) 1]

    # units and the poly bridges between them
    set units [concat [lrepeat $bottoms bottom] [lrepeat [expr {$tops - 1}] top] last]
    set low [expr {$top_v - [stack_height $kind $bottoms $tops]}]
    set spans {}
    set index 0
    foreach unit $units {
        lassign $size($kind,[expr {$unit eq "bottom" ? "bottom" : "top"}]) w l
        set center [expr {$low + $w / 2.0}]
        set offset [expr {$unit eq "last" ? $shift($kind) : 0}]
        set name ${prefix}_[expr {$unit eq "bottom" ? "bottom$index" : "top[expr {$index - $bottoms}]"}]
        place_unit $cell($kind,$unit) $name $orient $x [{*}$y [expr {$center - $offset}]]
        if {$spans ne {}} {
            lassign [lindex $spans end] previous_low previous_high previous_l
            set half [expr {min($l, $previous_l) / 2.0}]
            draw_rect poly [expr {$x - $half}] [{*}$y $previous_high] [expr {$x + $half}] [{*}$y $low]
        }
        lappend spans [list $low [expr {$low + $w}] $l]
        set low [expr {$low + $w + $stack_gap}]
        incr index
    }
    set centers [lmap span $spans {expr {([lindex $span 0] + [lindex $span 1]) / 2.0}}]
    set bottom_l [lindex $size($kind,bottom) 1]

    # supply and series links
    lassign [strip $x -1 $bottom_l] left right
    draw_rect metal1 $left [{*}$y 0] $right [{*}$y [lindex $centers 0]]
    for {set k 1} {$k < $bottoms} {incr k} {
        lassign [strip $x [expr {$k % 2 ? 1 : -1}] $bottom_l] left right
        draw_rect metal1 $left [{*}$y [lindex $centers $k-1]] $right [{*}$y [lindex $centers $k]]
    }

    # middle node, across the gap to the tops and up their own side
    set side [expr {$bottoms % 2 ? 1 : -1}]
    set jog [lsort -real [list [lindex [strip $x $side $bottom_l] [expr {$side > 0}]] \
                               [lindex [strip $x $side $top_l] [expr {$side < 0}]]]]
    draw_rect metal1 [lindex $jog 0] [{*}$y [lindex $spans $bottoms-1 1]] \
        [lindex $jog 1] [{*}$y [lindex $spans $bottoms 0]]
    lassign [strip $x $side $top_l] left right
    draw_rect metal1 $left [{*}$y [lindex $centers $bottoms]] $right [{*}$y [lindex $centers end]]

    # drain, to the gate contact or to a bus
    set contact_v [expr {$top_v + $contact_rise($kind)}]
    lassign [strip $x [expr {-$side}] $top_l] left right
    set end_v $contact_v
    if {$bus ne {}} {
        lassign $bus net bus_y
        set end_v [expr {$sign * ($bus_y - $base)}]
        draw_via [expr {($left + $right) / 2.0}] $bus_y
        lappend drops($net) [expr {($left + $right) / 2.0}]
    }
    draw_rect metal1 $left [{*}$y [lindex $centers $bottoms]] $right [{*}$y $end_v]
    if {$role ne "output"} {
        draw_mcon [expr {$left + 0.03}] [expr {$right - 0.03}] [{*}$y $contact_v]
    }

    # dummy, every terminal on the supply
    if {$role eq "dummy"} {
        foreach span $spans {
            lassign $span low high l
            set outer [lindex [strip $x 1 $l] 1]
            draw_rect metal1 [expr {2 * $x - $outer}] [{*}$y $low] $outer [{*}$y $high]
        }
        draw_rect locali $x [{*}$y [expr {$contact_v - $contact_half}]] \
            [expr {$side > 0 ? $left : $right}] [{*}$y [expr {$contact_v + $contact_half}]]
    }
    return [list $left $right]
}

# ---------------------------------------------------------------- floorplan heights
# The turn-around sits on the cell's centre line with its drains down, d1
# above it and d2 below as its mirror image, each leg row with its
# substrate tap on the outer edge. Above the well tap, pd_mid and out_mid
# cross the row clear of the gates.
set units [concat dummy [lrepeat $pmos diode output] dummy]
set pmos_count [llength $units]
set pmos_left [expr {-($pmos_count - 1) / 2.0 * $pitch}]
set pmos_top_v [expr {$tap_reach + [stack_height pmos 1 1]}]
set above [expr {$stub_rise + 3 * $bus_step}]
set below [expr {$pmos_top_v + $contact_rise(pmos) + 2 * $bus_step}]
set bus_y [expr {($above + $below) / 2.0}]
set well_y [expr {$bus_y - $above}]
set out_y [expr {$well_y - $below + $bus_step}]

set half [lrepeat [expr {$legs_in / 2}] in]
set legs [concat dummy $half [lrepeat $legs_out out] $half dummy]
set count [llength $legs]
set row_left [expr {-($count - 1) / 2.0 * $pitch}]
set nmos_top_v [expr {$tap_reach + max([stack_height nmos $in_bottom $in_top], \
                                       [stack_height nmos $out_bottom $out_top])}]
set nmos_contact [expr {$nmos_top_v + $contact_rise(nmos)}]
set tap_y [expr {$bus_y + $nmos_contact + $bus_rise}]
set tap_half [expr {[lindex $size(nmos,bottom) 1] / 2.0 + $diff_reach}]

# ---------------------------------------------------------------- leg rows
# Output legs at the centre of the diode legs, a dummy at each end
foreach path {d1 d2} sign {-1 1} drain {out pd} {
    set base [expr {-$sign * $tap_y}]
    array set used {in 0 out 0 dummy 0}
    for {set i 0} {$i < $count} {incr i} {
        set leg [lindex $legs $i]
        set x [expr {$row_left + $i * $pitch}]
        set name ${path}_$leg$used($leg)
        if {$leg eq "out"} {
            draw_stack $name $x $base $sign nmos $out_bottom $out_top $nmos_top_v output \
                [list $drain [expr {-$sign * $bus_y}]]
        } else {
            set drain_strip [draw_stack $name $x $base $sign nmos $in_bottom $in_top $nmos_top_v \
                [expr {$leg eq "in" ? "diode" : "dummy"}]]
            if {$leg eq "in" && $used(in) == 0} {
                set label_strip $drain_strip
            }
        }
        incr used($leg)
    }

    # gate bus over the legs, the port on the first diode drain
    set gate_y [expr {$base + $sign * $nmos_contact}]
    set reach [expr {[lindex $size(nmos,top) 1] / 2.0 + $sd_out}]
    draw_rect locali [expr {$row_left + $pitch - $reach}] [expr {$gate_y - $contact_half}] \
        [expr {-$row_left - $pitch + $reach}] [expr {$gate_y + $contact_half}]
    port_label $path metal1 [lindex $label_strip 0] [expr {$gate_y - $mcon_half}] \
        [lindex $label_strip 1] [expr {$gate_y + $mcon_half}]
    draw_tap p [expr {$row_left - $tap_half}] [expr {-$row_left + $tap_half}] $base
}

# ---------------------------------------------------------------- turn-around
# Diode and output units alternate. The diode unit nearest the centre
# carries pd on to the bus of the d2 output legs. The well tap has no
# metal of its own, so that the middle nodes can cross it.
set middle [expr {($pmos_count - 1) / 2.0}]
set tie -1
for {set i 1} {$i < $pmos_count - 1} {incr i} {
    if {[lindex $units $i] eq "diode" && ($tie < 0 || abs($i - $middle) < abs($tie - $middle))} {
        set tie $i
    }
}

lassign $size(pmos,bottom) pmos_w pmos_l
set stub_y [expr {$well_y + $stub_rise}]
set out_mid_y [expr {$stub_y + $bus_step}]
set pd_mid_y [expr {$out_mid_y + $bus_step}]
array set used {diode 0 output 0 dummy 0}
for {set i 0} {$i < $pmos_count} {incr i} {
    set role [lindex $units $i]
    set x [expr {$pmos_left + $i * $pitch}]
    set bus {}
    if {$role eq "output"} {
        set bus [list turn $out_y]
    } elseif {$i == $tie} {
        set bus [list pd [expr {-$bus_y}]]
    }
    draw_stack turn_$role$used($role) $x $well_y -1 pmos 1 1 $pmos_top_v $role $bus
    incr used($role)
    lassign [strip $x -1 $pmos_l] left right
    draw_mcon [expr {$left + 0.03}] [expr {$right - 0.03}] $well_y
    if {$role eq "dummy"} {
        continue
    }

    # middle node over the tap to its bus
    lassign [strip $x 1 $pmos_l] left right
    set center [expr {($left + $right) / 2.0}]
    set low [expr {$well_y - $tap_reach - $pmos_w / 2.0}]
    if {$role eq "output"} {
        draw_rect metal1 $left $low $right $out_mid_y
        lappend drops(out_mid) $left $right
    } else {
        draw_rect metal1 $left $low $right $stub_y
        draw_via $center $stub_y
        draw_rect metal2 [expr {$center - 0.13}] $stub_y [expr {$center + 0.13}] $pd_mid_y
        lappend drops(pd_mid) $center
    }
}
set reach [expr {[lindex $size(pmos,top) 1] / 2.0 + $sd_out}]
set gate_y [expr {$well_y - $pmos_top_v - $contact_rise(pmos)}]
draw_rect locali [expr {$pmos_left + $pitch - $reach}] [expr {$gate_y - $contact_half}] \
    [expr {-$pmos_left - $pitch + $reach}] [expr {$gate_y + $contact_half}]
set drops(out_mid) [lsort -real $drops(out_mid)]
draw_rect metal1 [lindex $drops(out_mid) 0] [expr {$out_mid_y - $bus_width / 2}] \
    [lindex $drops(out_mid) end] [expr {$out_mid_y + $bus_width / 2}]
draw_bus $drops(pd_mid) $pd_mid_y

# well and its tap, the well symmetric about the centre line
set reach [expr {$pmos_l / 2.0 + $diff_reach}]
draw_tap n [expr {$pmos_left - $reach}] [expr {-$pmos_left + $reach}] $well_y 0
set well_half [expr {max($well_y + 0.205, $pmos_top_v - $well_y + 0.5) + $well_margin}]
draw_rect nwell [expr {$pmos_left - $reach - $well_margin}] -$well_half \
    [expr {-$pmos_left + $reach + $well_margin}] $well_half
set right [lindex [strip $pmos_left 1 $pmos_l] 1]
port_label vdd metal1 [expr {2 * $pmos_left - $right}] [expr {$well_y - $tap_reach - $pmos_w}] \
    $right [expr {$well_y - $tap_reach}]

# ---------------------------------------------------------------- out and vss
# out runs from the d1 output legs down the right side to the turn-around,
# vss joins the two substrate taps on the left
set edge [expr {max(-$row_left + [lindex $size(nmos,bottom) 1] / 2.0, -$pmos_left + $pmos_l / 2.0) \
    + $diff_reach + $track_gap}]
draw_bus [concat $drops(out) $edge] $bus_y
draw_bus $drops(pd) [expr {-$bus_y}]
draw_bus [concat $drops(turn) $edge] $out_y
draw_rect metal2 [expr {$edge - $bus_width / 2}] $out_y [expr {$edge + $bus_width / 2}] $bus_y
port_label out metal2 [expr {$edge - $bus_width / 2}] $out_y [expr {$edge + $bus_width / 2}] $bus_y

foreach y [list -$tap_y $tap_y] {
    draw_rect metal1 [expr {-$edge - $bus_width / 2}] [expr {$y - $mcon_half}] \
        [expr {$row_left - $tap_half + 0.2}] [expr {$y + $mcon_half}]
}
draw_rect metal1 [expr {-$edge - $bus_width / 2}] -$tap_y [expr {-$edge + $bus_width / 2}] $tap_y
port_label vss metal1 [expr {-$edge - $bus_width / 2}] -$tap_y [expr {-$edge + $bus_width / 2}] $tap_y

# ---------------------------------------------------------------- output
write_views mirror_div$division {d1 input d2 input out output}
quit -noprompt
