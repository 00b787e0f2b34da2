# ------------------------------------------------------------------------------
# peak_hold.tcl
# Magic layout of the rectifier, hold and leak cells
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- channels
# Leak units in series, as in xschem/peak_hold_gen.py
set plans {
    peak_hold     {units 30 leak_w 2 leak_l 8}
    peak_hold_500 {units 36 leak_w 1 leak_l 8}
    peak_hold_2k  {units 18 leak_w 2 leak_l 8}
}
set cell $env(CELL)
dict with plans $cell {}

# ---------------------------------------------------------------- unit sizes
set rect_w          0.42
set rect_l          0.5
set hold_side       35

# ---------------------------------------------------------------- kit offsets
# Terminal metal of the nfet generator, measured from the gate edges
set sd_in           0.03
set sd_out          0.26
set li_in           0.06
set li_out          0.23
set diff_reach      0.29

# ---------------------------------------------------------------- floorplan
set stack_gap       0.28
set tap_reach       0.5
set tap_margin      1.0
set bar_rise        0.45
set bar_width       1.0
set via_rise        0.9
set via_step        0.6
set rect_inset      1.0

if {$units % 2} {
    error "the leak column needs an even number of units to end beside its tap"
}

source [file join [file dirname [info script]] primitives.tcl]

# metal3 to metal4, centred on x y
proc draw_via3 {x y} {
    draw_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    foreach layer {metal3 metal4} {
        draw_rect $layer [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    }
}

# ---------------------------------------------------------------- unit cells
# Only the lowest leak unit carries a gate contact. The gates of the column
# join through poly bridges, so vbn has no metal along the stack.
set plain_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $leak_w l $leak_l nf 1 guard 0 topc 0 botc 0 viagate 0]
set last_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $leak_w l $leak_l nf 1 guard 0 topc 0 botc 1 viagate 0]
set rect_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $rect_w l $rect_l nf 1 guard 0 topc 1 botc 0 viagate 0]
set hold_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $hold_side l $hold_side nx 2 ny 2]

lassign [measure $last_cell nfet] - gate_low - gate_high
lassign [measure $last_cell polycont] - contact_low - contact_high
set shift [expr {($gate_low + $gate_high) / 2.0}]
set contact_drop [expr {$shift - ($contact_low + $contact_high) / 2.0}]
lassign [measure $rect_cell ndiff] - rect_low - rect_high
lassign [measure $rect_cell polycont] - rect_contact_low - rect_contact_high
lassign [measure $hold_cell metal3] plate_left plate_bottom plate_right plate_top
lassign [measure $hold_cell mimcap] cap_left - cap_right cap_top
lassign [measure $hold_cell metal4] - - - strip_top

load $cell -silent
box values 0 0 0 0

# ---------------------------------------------------------------- positions
# The env bar runs over the top of the hold block, clear of the ends of the
# bottom-plate strips. The rectifier sits at the top right corner, beyond
# the end of the bar, and the leak column hangs from a row tap below it.
set tap_x       [expr {$plate_right + $tap_margin}]
set column_x    [expr {$tap_x + $tap_reach + $leak_l / 2.0 + $diff_reach}]
set edge_x      [expr {$column_x + $leak_l / 2.0 + $diff_reach}]
set bar_low     [expr {$strip_top + $bar_rise}]
set bar_high    [expr {$bar_low + $bar_width}]
set env_y       [expr {($bar_low + $bar_high) / 2.0}]
set rect_x      [expr {$column_x + $leak_l / 2.0 - $rect_inset}]
set rect_y      [expr {$env_y - $via_rise}]
set row_tap_y   [expr {$rect_y + $rect_low - $tap_reach}]
set column_top  [expr {$row_tap_y - $tap_reach}]

# strip of terminal metal beside the leak gates, on side -1 or 1
proc strip {side} {
    global column_x leak_l sd_in sd_out
    return [lsort -real [list [expr {$column_x + $side * ($leak_l / 2.0 + $sd_in)}] \
                              [expr {$column_x + $side * ($leak_l / 2.0 + $sd_out)}]]]
}

# ---------------------------------------------------------------- hold
# Bottom plates on one metal3 sheet, top plates raised into the env bar
place_unit $hold_cell hold 0 0 0
draw_rect metal3 $plate_left $plate_bottom $plate_right $plate_top
foreach left [list $cap_left [expr {$cap_right - $hold_side}]] {
    draw_rect metal4 [expr {$left + 0.2}] [expr {$cap_top - 0.5}] \
        [expr {$left + $hold_side - 0.2}] $bar_high
}

# ---------------------------------------------------------------- leak column
# Unit 0 at the top takes env on its left terminal, and the terminals
# zigzag down the column to the last unit, whose left terminal is on vss.
set pitch [expr {$leak_w + $stack_gap}]
set centers {}
for {set k 0} {$k < $units} {incr k} {
    set y [expr {$column_top - $leak_w / 2.0 - $k * $pitch}]
    lappend centers $y
    if {$k == $units - 1} {
        place_unit $last_cell M[expr {$k + 2}] 0 $column_x [expr {$y - $shift}]
    } else {
        place_unit $plain_cell M[expr {$k + 2}] 0 $column_x $y
    }
    if {$k > 0} {
        draw_rect poly [expr {$column_x - $leak_l / 2.0}] [expr {$y + $leak_w / 2.0}] \
            [expr {$column_x + $leak_l / 2.0}] [expr {$y + $leak_w / 2.0 + $stack_gap}]
        lassign [strip [expr {$k % 2 ? 1 : -1}]] left right
        draw_rect metal1 $left $y $right [expr {$y + $pitch}]
    }
}
set bottom_y [lindex $centers end]

# gate contact under the last unit
set contact_y [expr {$bottom_y - $contact_drop}]
draw_mcon [expr {$column_x - 1.5}] [expr {$column_x + 1.5}] $contact_y
port_label vbn metal1 [expr {$column_x - 1.56}] [expr {$contact_y - 0.115}] \
    [expr {$column_x + 1.56}] [expr {$contact_y + 0.115}]

# ---------------------------------------------------------------- taps and vss
# An upright tap along the column, and a row tap under the rectifier that
# stays on local interconnect, so that env can cross it in metal1
draw_tap_column $tap_x [expr {$contact_y - 0.3}] [expr {$row_tap_y + 0.205}]
draw_tap p [expr {$tap_x - 0.205}] [expr {$rect_x + 0.6}] $row_tap_y 0
lassign [strip -1] left right
draw_rect metal1 [expr {$tap_x - 0.115}] [expr {$bottom_y - $leak_w / 2.0}] \
    $right [expr {$bottom_y + $leak_w / 2.0}]
port_label vss metal1 [expr {$tap_x - 0.115}] [expr {$contact_y - 0.24}] \
    [expr {$tap_x + 0.115}] [expr {$row_tap_y + 0.145}]

# sheet down to the tap at the middle of the column
set sheet_y [lindex $centers [expr {$units / 2}]]
draw_rect metal3 [expr {$plate_right - 0.2}] [expr {$sheet_y - 0.5}] \
    [expr {$tap_x + 0.25}] [expr {$sheet_y + 0.5}]
draw_via2 $tap_x $sheet_y
draw_rect metal2 [expr {$tap_x - 0.13}] [expr {$sheet_y - $via_step}] [expr {$tap_x + 0.13}] $sheet_y
draw_via $tap_x [expr {$sheet_y - $via_step}]

# ---------------------------------------------------------------- env
# The bar steps down to metal1 beside the block and drops onto the top
# unit. Its metal3 pad is not part of the bottom plate, so it must stay
# 1.34 um from the capacitors (capm.11).
set drop_x [expr {$column_x - $leak_l / 2.0 - ($sd_in + $sd_out) / 2.0}]
set via2_x [expr {$drop_x - $via_step}]
set via3_x [expr {$drop_x - 2 * $via_step}]
draw_rect metal4 [expr {$cap_left + 0.2}] $bar_low [expr {$via3_x + 0.22}] $bar_high
draw_via3 $via3_x $env_y
draw_rect metal3 $via3_x [expr {$env_y - 0.22}] $via2_x [expr {$env_y + 0.22}]
draw_via2 $via2_x $env_y
draw_rect metal2 $via2_x [expr {$env_y - 0.15}] $drop_x [expr {$env_y + 0.15}]
draw_via $drop_x $env_y
lassign [strip -1] left right
draw_rect metal1 $left [lindex $centers 0] $right $env_y
port_label env metal4 [expr {$cap_left + 0.2}] $bar_low [expr {$cap_left + 2.2}] $bar_high

# ---------------------------------------------------------------- rectifier
# Diode-connected at the corner, source to the env drop and drain out to
# the right edge, so that rect stays short and far from env.
place_unit $rect_cell M1 0 $rect_x $rect_y
set half_l [expr {$rect_l / 2.0}]
draw_rect locali [expr {$rect_x + $half_l + $li_in}] [expr {$rect_y + $rect_high}] \
    [expr {$rect_x + $half_l + $li_out}] [expr {$rect_y + $rect_contact_high}]
draw_rect locali $rect_x [expr {$rect_y + $rect_contact_low}] \
    [expr {$rect_x + $half_l + $li_out}] [expr {$rect_y + $rect_contact_high}]
set low [expr {$rect_y + $rect_low}]
set high [expr {$rect_y + $rect_high}]
draw_rect metal1 $left $low [expr {$rect_x - $half_l - $sd_in}] $high
draw_rect metal1 [expr {$rect_x + $half_l + $sd_in}] $low $edge_x $high
port_label rect metal1 [expr {$edge_x - 0.5}] $low $edge_x $high

# ---------------------------------------------------------------- output
write_views $cell {vbn input rect inout env output}
quit -noprompt
