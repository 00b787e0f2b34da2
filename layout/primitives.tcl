# ------------------------------------------------------------------------------
# primitives.tcl
# Drawing primitives shared by every layout script
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- shapes
proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc draw_rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# metal1 to metal2, centred on x y
proc draw_via {x y} {
    draw_rect m2contact [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    draw_rect metal1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    draw_rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# metal2 to metal3, centred on x y
proc draw_via2 {x y} {
    draw_rect m3contact [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    draw_rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    draw_rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# local interconnect to metal1, a horizontal run of contacts
proc draw_mcon {x1 x2 y} {
    draw_rect viali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    draw_rect metal1 [expr {$x1 - 0.06}] [expr {$y - 0.115}] [expr {$x2 + 0.06}] [expr {$y + 0.115}]
}

# A horizontal tap strip, 0.41 um of diffusion with one row of contacts,
# brought up to metal1 unless it is told not to be
proc draw_tap {kind left right y {metal 1}} {
    set x1 [expr {min($left, $right)}]
    set x2 [expr {max($left, $right)}]
    if {$kind eq "n"} {
        set diffusion nsubstratendiff
        set contact nsubstratencontact
    } else {
        set diffusion psubstratepdiff
        set contact psubstratepcontact
    }
    draw_rect $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    draw_rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    draw_rect locali [expr {$x1 + 0.04}] [expr {$y - 0.165}] [expr {$x2 - 0.04}] [expr {$y + 0.165}]
    if {$metal} {
        draw_mcon [expr {$x1 + 0.12}] [expr {$x2 - 0.12}] $y
    }
}

# An upright substrate tap strip with metal1, its contacts inset from the
# ends, kept clear of the contacts of a tap row that it meets
proc draw_tap_column {x bottom top {inset 0.12}} {
    draw_rect psubstratepdiff [expr {$x - 0.205}] $bottom [expr {$x + 0.205}] $top
    draw_rect psubstratepcontact [expr {$x - 0.085}] [expr {$bottom + $inset}] \
        [expr {$x + 0.085}] [expr {$top - $inset}]
    draw_rect locali [expr {$x - 0.165}] [expr {$bottom + 0.04}] [expr {$x + 0.165}] [expr {$top - 0.04}]
    draw_rect viali [expr {$x - 0.085}] [expr {$bottom + $inset}] [expr {$x + 0.085}] [expr {$top - $inset}]
    draw_rect metal1 [expr {$x - 0.115}] [expr {$bottom + 0.06}] [expr {$x + 0.115}] [expr {$top - 0.06}]
}

# ---------------------------------------------------------------- instances and labels
proc place_unit {cell name orient x y} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [on_grid $x]um [on_grid $y]um
    identify $name
}

# bounding box in um of one layer of a generated unit
proc measure {cell layer} {
    load $cell
    box values -100um -100um 100um 100um
    select area $layer
    set found [lmap value [select bbox] {magic::i2u $value}]
    select clear
    return $found
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name c $layer
}

# ---------------------------------------------------------------- views
# Every label becomes a pin, vdd and vss as the supplies and the rest by the
# direction given for it, inout where none is given.
proc write_views {cell {directions {}}} {
    select top cell
    port makeall
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        set name [port $index name]
        if {$name eq "vdd"} {
            port $index use power
            port $index class inout
        } elseif {$name eq "vss"} {
            port $index use ground
            port $index class inout
        } else {
            port $index use signal
            port $index class [expr {[dict exists $directions $name] ? [dict get $directions $name] : "inout"}]
        }
    }
    gds write $cell.gds
    lef write $cell.lef -hide
}
