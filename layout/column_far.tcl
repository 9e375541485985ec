# Far column core of unaset: data column of bit 15 beside the replica column
# Run with: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/column_far.tcl

# Bit cell access device width, um
set cell_access 0.15

# Set generator sizes, um; stack widths are per stack, over all its fingers
set stacks 3
set setgen_stack_fingers 2
set setgen_access 0.3
set setgen_pulldown 1.0
set setgen_mpa 0.3
set setgen_mna 0.3
set setgen_mps 0.3
set setgen_mpb 0.6
set setgen_mnb 0.3
set setgen_mnf 0.6

# Sense amplifier sizes, um; the tail is drawn as two fingers
set sense_pair 1.8
set sense_load 0.7
set sense_tail 0.7
set sense_decouple 0.3

# Precharge sizes, um
set precharge_pull_up 0.35
set precharge_equalizer 0.2

# Output latch sizes, um
set latch_inverter_n 0.15
set latch_inverter_p 0.5
set latch_nand_n 0.3
set latch_nand_p 0.3
set latch_hold_n 0.45
set latch_hold_p 0.45
set latch_driver_n 0.4
set latch_driver_p 0.8

set output [file normalize build/layout]
file mkdir $output
cd $output
# Magic would read cells left by an earlier run and draw over them
foreach stale [glob -nocomplain *.mag] { file delete $stale }

# Pitches
set cell_width 2.21
set row_height 2.63
set strap_width 0.80
set rows 16

# Word line poly, shared by the bit cell, the row strap and the set generator
set word_low 0.22
set word_high [expr {$word_low + 0.13}]

drc off
snap internal

# Drawing primitives

# Shapes go through an origin and an optional swap of x and y, so a
# strip of devices can be drawn along either axis.
set origin_x 0
set origin_y 0
set swapped 0
set mirror_axis ""

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    if {$::swapped} { lassign [list $y1 $x1 $y2 $x2] x1 y1 x2 y2 }
    set x1 [expr {$x1 + $::origin_x}]
    set x2 [expr {$x2 + $::origin_x}]
    if {$::mirror_axis ne ""} {
        set x1 [expr {2 * $::mirror_axis - $x1}]
        set x2 [expr {2 * $::mirror_axis - $x2}]
    }
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2) + $::origin_y}]
    set top [expr {max($y1, $y2) + $::origin_y}]
    box values [um $left] [um $bottom] [um $right] [um $top]
    paint $layer
}

proc at {x y script} {
    set saved [list $::origin_x $::origin_y $::swapped]
    set ::origin_x [expr {$::origin_x + $x}]
    set ::origin_y [expr {$::origin_y + $y}]
    uplevel 1 $script
    lassign $saved ::origin_x ::origin_y ::swapped
}

# Draw a script twice, the second time mirrored about x = axis, in the cell's own x
proc both_sides {axis script} {
    uplevel 1 $script
    set ::mirror_axis $axis
    uplevel 1 $script
    set ::mirror_axis ""
}

proc along_y {script} {
    set saved $::swapped
    set ::swapped 1
    uplevel 1 $script
    set ::swapped $saved
}

# Contact or via, square, centred on x y
proc cut {type x y} {
    set half [expr {$type in {via1 via2 via3} ? 0.10 : 0.08}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Contact with via1 on top and a Metal1 pad big enough for both
proc stack1 {type x y} {
    cut $type $x $y
    cut via1 $x $y
    rect m1 [expr {$x - 0.155}] [expr {$y - 0.155}] [expr {$x + 0.155}] [expr {$y + 0.155}]
}

# Poly contact with its poly pad and Metal1 pad
proc poly_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut pc $x $y
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# Via1 with Metal1 and Metal2 pads that meet the end-cap rules
proc via1_pad {x y} {
    cut via1 $x $y
    rect m1 [expr {$x - 0.155}] [expr {$y - 0.105}] [expr {$x + 0.155}] [expr {$y + 0.105}]
    rect m2 [expr {$x - 0.105}] [expr {$y - 0.155}] [expr {$x + 0.105}] [expr {$y + 0.155}]
}

proc via2_pad {x y} {
    cut via2 $x $y
    rect m2 [expr {$x - 0.155}] [expr {$y - 0.105}] [expr {$x + 0.155}] [expr {$y + 0.105}]
    rect m3 [expr {$x - 0.105}] [expr {$y - 0.155}] [expr {$x + 0.105}] [expr {$y + 0.155}]
}

proc hwire {layer x1 x2 y {width 0.16}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.16}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# Port label, on a square of its metal so the label lands on metal in this cell
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    set x [expr {$x + $::origin_x}]
    set y [expr {$y + $::origin_y}]
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# Via stack from Metal1 to a Metal3 supply line that runs to a left trunk
proc supply_tap {x y trunk {half 0.15}} {
    via1_pad $x $y
    via2_pad $x $y
    rect m1 [expr {$x - 0.155}] [expr {$y - 0.155}] [expr {$x + 0.155}] [expr {$y + 0.155}]
    rect m2 [expr {$x - 0.155}] [expr {$y - 0.235}] [expr {$x + 0.155}] [expr {$y + 0.235}]
    hwire m3 [expr {$trunk - 0.15}] [expr {$x + 0.105}] $y [expr {2 * $half}]
    cut via2 $trunk $y
}

# Via stack from a contact up to the Metal4 VDD strap, its pads at minimum area
proc strap_tap {x y} {
    via1_pad $x $y
    rect m1 [expr {$x - 0.155}] [expr {$y - 0.155}] [expr {$x + 0.155}] [expr {$y + 0.155}]
    rect m2 [expr {$x - 0.155}] [expr {$y - 0.235}] [expr {$x + 0.155}] [expr {$y + 0.235}]
    cut via2 $x $y
    rect m3 [expr {$x - 0.155}] [expr {$y - 0.235}] [expr {$x + 0.155}] [expr {$y + 0.235}]
    cut via3 $x $y
}

# n-well tap at the left edge, on the VDD trunk
proc well_tap {y} {
    rect nsd 0.26 [expr {$y - 0.15}] 0.68 [expr {$y + 0.15}]
    cut nsc 0.47 $y
    hwire m1 0 0.62 $y 0.21
    cut via1 $::lane(left_vdd) $y
}

# substrate tap at the left edge, on the VSS trunk
proc substrate_tap {y {half 0.25}} {
    rect psd 0.10 [expr {$y - $half}] 0.54 [expr {$y + $half}]
    cut psc 0.32 $y
    hwire m1 0.19 0.72 $y 0.21
    cut via1 $::lane(left_vss) $y
}

# Strip of devices sharing one diffusion, drawn from u = 0 along the strip.
# Items: c (contact column, or {c left right} with wider gaps to the gates),
# s (plain gap, or {s width}) or {g W L} (gate). Channels share the edge
# v = 0. A contact region as wide as its widest neighbour keeps 0.11 um to
# the gate, a taller one steps back to 0.14 um so the poly stays clear of
# its corner. Returns gate spans and contact centres along u; with draw 0
# it only measures.
proc strip {diff contact items {spacing 0.11} {draw 1}} {
    set count [llength $items]
    set widths {}
    foreach item $items {
        lappend widths [expr {[lindex $item 0] eq "g" ? [lindex $item 1] : 0}]
    }
    set shapes {}
    set u 0
    set gates {}
    set contacts {}
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        set kind [lindex $item 0]
        if {$kind eq "g"} {
            lassign $item - width length
            lappend shapes [list $diff $u 0 [expr {$u + $length}] $width]
            lappend gates [list $u [expr {$u + $length}] $width]
            set u [expr {$u + $length}]
            continue
        }
        set left [expr {$i > 0 ? [lindex $widths [expr {$i - 1}]] : 0}]
        set right [expr {$i < $count - 1 ? [lindex $widths [expr {$i + 1}]] : 0}]
        if {$kind eq "c"} {
            set height [expr {max(0.30, $left, $right)}]
            set inset_left [expr {$left > 0 && $height > $left + 1e-6 ? 0.07 : 0}]
            set inset_right [expr {$right > 0 && $height > $right + 1e-6 ? 0.07 : 0}]
            set gap_left [expr {$left > 0 ? max($spacing, 0.07 + $inset_left) : 0.07}]
            set gap_right [expr {$right > 0 ? max($spacing, 0.07 + $inset_right) : 0.07}]
            if {[llength $item] == 3} {
                if {$left > 0} { set gap_left [expr {max($gap_left, [lindex $item 1])}] }
                if {$right > 0} { set gap_right [expr {max($gap_right, [lindex $item 2])}] }
            }
            set span [expr {$gap_left + 0.16 + $gap_right}]
        } else {
            set height [expr {max($left, $right)}]
            set inset_left [expr {$height > $left + 1e-6 ? 0.07 : 0}]
            set inset_right [expr {$height > $right + 1e-6 ? 0.07 : 0}]
            # a step in width must leave 0.23 um of drain past the wider gate
            set given [expr {[llength $item] > 1 ? [lindex $item 1] : 0.23}]
            set span [expr {max($given, 0.23 + $inset_left + $inset_right)}]
        }
        set end [expr {$u + $span}]
        lappend shapes [list $diff [expr {$u + $inset_left}] 0 [expr {$end - $inset_right}] $height]
        if {$inset_left > 0} { lappend shapes [list $diff $u 0 [expr {$u + $inset_left}] $left] }
        if {$inset_right > 0} { lappend shapes [list $diff [expr {$end - $inset_right}] 0 $end $right] }
        if {$kind eq "c"} {
            set centre [expr {$u + $gap_left + 0.08}]
            set number [expr {int(($height - 0.30) / 0.34 + 1e-6) + 1}]
            set first [expr {($height - ($number - 1) * 0.34) / 2}]
            for {set n 0} {$n < $number} {incr n} {
                set v [expr {$first + $n * 0.34}]
                lappend shapes [list $contact [expr {$centre - 0.08}] [expr {$v - 0.08}] [expr {$centre + 0.08}] [expr {$v + 0.08}]]
            }
            set low [expr {$first - 0.13}]
            set high [expr {$first + ($number - 1) * 0.34 + 0.13}]
            lappend shapes [list m1 [expr {$centre - 0.08}] $low [expr {$centre + 0.08}] $high]
            lappend contacts [list $centre $low $high]
        }
        set u $end
    }
    if {$draw} {
        foreach shape $shapes { rect {*}$shape }
    }
    return [dict create gates $gates contacts $contacts length $u]
}

proc strip_length {items {spacing 0.11}} {
    return [dict get [strip ndiff ndc $items $spacing 0] length]
}

proc contact_centre {result index} {
    return [lindex [dict get $result contacts] $index 0]
}

# Bit cell
# Rows are mirrored in pairs: the bottom edge carries the shared bitline
# contacts, the top edge the shared VDD rail and n-well.
proc draw_bitcell {} {
    set width $::cell_width
    set height $::row_height
    if {$::cell_access < 0.15 || $::cell_access > 0.30} { error "bit cell access devices are drawn 0.15 to 0.30 um wide" }
    set access_left [expr {0.83 - $::cell_access / 2}]
    set access_right [expr {0.83 + $::cell_access / 2}]
    both_sides [expr {$width / 2}] {
        # access and pull-down. The bitline contact keeps its 0.07 um of
        # diffusion on a pad wider than the access channel, so the word line
        # is raised to clear the pad's step by 0.07 um.
        rect ndiff 0.68 -0.15 0.98 0.15
        rect ndiff $access_left 0.15 $access_right 0.71
        rect ndiff 0.14 0.71 0.98 1.21
        rect ndc 0.75 -0.08 0.91 0.08
        rect ndc 0.75 0.88 0.91 1.04
        rect ndc 0.21 0.88 0.37 1.04
        # pull-up, narrower than its contacts
        rect pdiff 0.11 2.13 0.41 2.43
        rect pdiff 0.41 2.205 0.68 2.355
        rect pdiff 0.68 2.13 0.98 2.43
        rect pdc 0.18 2.20 0.34 2.36
        rect pdc 0.75 2.20 0.91 2.36
        # inverter gate
        rect poly 0.48 0.53 0.61 2.535
        # bitline and ground
        rect via1 0.73 -0.10 0.93 0.10
        rect via1 0.19 0.86 0.39 1.06
        rect m1 0.675 -0.155 0.985 0.155
        rect m1 0.135 0.805 0.445 1.115
        rect m2 0.73 -0.10 0.93 [expr {$height + 0.10}]
        rect m2 0.19 -0.10 0.39 [expr {$height + 0.10}]
        # storage node and supply
        rect m1 0.75 0.83 0.91 2.36
        rect m1 0.70 1.99 0.96 2.36
        rect m1 0.18 2.15 0.34 2.63
    }

    # cross-coupling: Q reaches the right gate low, QB the left gate high
    rect poly 0.79 1.28 1.09 1.58
    rect pc 0.86 1.35 1.02 1.51
    rect poly 1.09 1.33 1.73 1.53
    rect m1 0.75 1.35 1.07 1.51
    rect poly 1.12 1.76 1.42 2.06
    rect pc 1.19 1.83 1.35 1.99
    rect poly 0.48 1.81 1.12 2.01
    rect m1 1.14 1.83 1.46 1.99

    # word line, stopped short of the right edge so a neighbour's is apart
    rect poly 0 $::word_low [expr {$width - 0.09}] $::word_high
    rect nwell 0 1.64 $width $height
    # VDD rail 0.18 um wide here, against 0.21 um in the straps, so that it
    # clears the pull-up drain pads by 0.18 um
    rect m1 0 [expr {$height - 0.09}] $width [expr {$height + 0.09}]
}

# Strap at a row end: word-line contact, substrate tap and n-well tap.
# With tie set, the word line goes to ground (dummy rows).
proc draw_strap {tie} {
    set width $::strap_width
    set height $::row_height
    set word_y [expr {($::word_low + $::word_high) / 2}]
    poly_contact 0.50 $word_y
    rect m1 0.35 [expr {$word_y - 0.15}] 0.65 [expr {$word_y + 0.15}]
    rect poly 0.65 $::word_low $width $::word_high
    # substrate tap, joined to the bit cell's ground pad
    rect psd 0.26 0.68 0.70 1.18
    cut psc 0.48 0.93
    rect m1 0.35 0.85 [expr {$width + 0.14}] 1.01
    # n-well tap under the VDD rail
    rect nsd 0.24 [expr {$height - 0.15}] 0.66 [expr {$height + 0.15}]
    cut nsc 0.45 $height
    rect m1 0 [expr {$height - 0.105}] $width [expr {$height + 0.105}]
    rect nwell 0 1.64 $width $height
    if {$tie} { rect m1 0.35 [expr {$word_y - 0.15}] 0.65 1.01 }
    # supply trunks
    rect m2 0.05 -0.10 0.25 [expr {$height + 0.10}]
    rect m2 0.46 -0.10 0.66 [expr {$height + 0.10}]
    cut via1 0.15 $height
    cut via1 0.56 0.93
    rect m1 0.40 0.825 0.72 1.035
}

# Set generator, one per row at the far end of its word line
# Inverter A (word line to A) drives the slow-set PMOS and inverter B, B
# drives the WLF pull-down, and the word line also gates the FS stacks.
proc draw_setgen {} {
    global stacks setgen_stack_fingers setgen_access setgen_pulldown setgen_mpa setgen_mna setgen_mps setgen_mpb setgen_mnb setgen_mnf
    set height $::row_height
    set finger [expr {$setgen_mpb / 2.0}]
    # room on the left for a VSS lane between the WLF and SET lanes
    set setgen_left 0.97
    set shield_x 0.71
    set nmos_y [expr {$::word_high + 0.36}]
    set nmos_top [expr {$nmos_y + max(0.30, $setgen_mnf, $setgen_mnb, $setgen_mna)}]
    set contact_y [expr {$nmos_top + 0.22}]
    set bar_y [expr {$contact_y + 0.33}]
    set pmos_y [expr {$bar_y + 0.20}]
    set pmos_top [expr {$pmos_y + max(0.30, $setgen_mpa, $setgen_mps, $finger)}]
    if {$nmos_top > 1.33 + 1e-6 || $pmos_y < 1.95 - 1e-6 || $pmos_top > 2.36 + 1e-6} {
        error "set generator devices do not fit the row pitch (NMOS top $nmos_top, PMOS $pmos_y to $pmos_top)"
    }

    # inverters, slow set and WLF pull-down
    at $setgen_left $pmos_y {
        set pmos [strip pdiff pdc [list c [list g $setgen_mps 0.13] c [list g $finger 0.13] c \
            [list g $finger 0.13] {c 0.14 0.25} [list g $setgen_mpa 0.13] c] 0.14]
    }
    set x {}
    foreach contact [dict get $pmos contacts] { lappend x [expr {$setgen_left + [lindex $contact 0]}] }
    lassign $x x0 x1 x2 x3 x4
    at $setgen_left $nmos_y {
        set nmos [strip ndiff ndc [list c [list g $setgen_mnf 0.13] c [list g $setgen_mnb 0.13] c] 0.14]
    }
    at [expr {$x3 - 0.15}] $nmos_y {
        set nmos_a [strip ndiff ndc [list {c 0.14 0.25} [list g $setgen_mna 0.13] c] 0.14]
    }
    set gates {}
    foreach gate [dict get $pmos gates] { lappend gates [expr {$setgen_left + [lindex $gate 0]}] }
    lassign $gates g1 g2 g3 g4
    set gate_top [expr {$pmos_top + 0.18}]
    set pmos_low [expr {$pmos_y + [lindex [dict get $pmos contacts] 0 1]}]
    set nmos_high [expr {$nmos_y + [lindex [dict get $nmos contacts] 1 2]}]
    set nmos_low [expr {$nmos_y + [lindex [dict get $nmos contacts] 2 1]}]
    set pmos_high [expr {$pmos_y + [lindex [dict get $pmos contacts] 2 2]}]

    # gate A: slow set and inverter B, joined by a bar under the PMOS
    rect poly $g1 $bar_y [expr {$g1 + 0.13}] $gate_top
    rect poly $g2 [expr {$nmos_y - 0.18}] [expr {$g2 + 0.13}] $gate_top
    rect poly $g3 [expr {$contact_y - 0.15}] [expr {$g3 + 0.13}] $gate_top
    rect poly $g1 $bar_y [expr {$g3 + 0.13}] [expr {$bar_y + 0.13}]
    rect poly $g3 [expr {$contact_y - 0.15}] [expr {$x3 + 0.15}] [expr {$contact_y + 0.15}]
    cut pc $x3 $contact_y
    rect m1 [expr {$x3 - 0.13}] [expr {$contact_y - 0.08}] [expr {$x4 + 0.08}] [expr {$contact_y + 0.08}]
    # gate B: WLF pull-down
    rect poly $g1 [expr {$nmos_y - 0.18}] [expr {$g1 + 0.13}] $contact_y
    poly_contact [expr {$g1 + 0.065}] $contact_y
    rect m1 [expr {$g1 - 0.065}] [expr {$contact_y - 0.08}] [expr {$x2 + 0.08}] [expr {$contact_y + 0.08}]
    # word line: inverter A, from the bus
    rect poly $g4 $::word_low [expr {$g4 + 0.13}] $gate_top
    # nodes A and B
    rect m1 [expr {$x2 - 0.08}] $nmos_low [expr {$x2 + 0.08}] $pmos_high
    rect m1 [expr {$x4 - 0.08}] $nmos_low [expr {$x4 + 0.08}] $pmos_high
    # supplies
    foreach xs [list $x1 $x3] {
        rect m1 [expr {$xs - 0.08}] $pmos_low [expr {$xs + 0.08}] $height
        rect m1 [expr {$xs - 0.08}] 0 [expr {$xs + 0.08}] $nmos_high
    }
    # SET and WLF lanes
    set set_y [expr {$pmos_y + 0.13}]
    cut via1 $x0 $set_y
    rect m1 [expr {$x0 - 0.13}] [expr {$set_y - 0.20}] [expr {$x0 + 0.13}] [expr {$set_y + 0.15}]
    set wlf_y [expr {$nmos_y + [lindex [dict get $nmos contacts] 0 1] + 0.13}]
    cut via1 0.30 $wlf_y
    rect m1 0.15 [expr {$wlf_y - 0.105}] [expr {$x0 + 0.13}] [expr {$wlf_y + 0.105}]
    rect m2 [expr {$x0 - 0.10}] -0.10 [expr {$x0 + 0.10}] [expr {$height + 0.10}]
    rect m2 0.20 -0.10 0.40 [expr {$height + 0.10}]
    rect m2 [expr {$shield_x - 0.10}] -0.10 [expr {$shield_x + 0.10}] [expr {$height + 0.10}]
    cut via1 $shield_x 0

    # FS stacks, copies of the cell's access and pull-down pair. With two
    # fingers a stack is VSS, pull-down, s, access, FS, access, s, pull-down,
    # and its two s nodes are joined under the strip.
    set access [expr {$setgen_access / $setgen_stack_fingers}]
    set pulldown [expr {$setgen_pulldown / $setgen_stack_fingers}]
    set start [expr {$x4 + 0.36}]
    if {$setgen_stack_fingers == 1} {
        set items c
        set nets FS
        for {set k 0} {$k < $stacks} {incr k} {
            if {$k % 2 == 0} {
                lappend items [list g $access 0.13] s [list g $pulldown 0.13] c
                lappend nets WL - VDD VSS
            } else {
                lappend items [list g $pulldown 0.13] s [list g $access 0.13] c
                lappend nets VDD - WL FS
            }
        }
    } elseif {$setgen_stack_fingers == 2} {
        set items c
        set nets VSS
        for {set k 0} {$k < $stacks} {incr k} {
            lappend items [list g $pulldown 0.13] c [list g $access 0.13] c [list g $access 0.13] c [list g $pulldown 0.13] c
            lappend nets VDD s$k WL FS WL s$k VDD VSS
        }
    } else {
        error "set generator stacks are drawn with one or two fingers"
    }
    at $start $nmos_y { set stack [strip ndiff ndc $items] }
    set access_top [expr {$nmos_y + $access + 0.18}]
    set bus_y [expr {max($access_top + 0.18, $nmos_y + $pulldown + 0.07)}]
    set fs_x {}
    set vss_high 0
    set contact 0
    set gate 0
    foreach item $items net $nets {
        if {[lindex $item 0] eq "g"} {
            set gx [expr {$start + [lindex [dict get $stack gates] $gate 0]}]
            incr gate
            if {$net eq "WL"} {
                rect poly $gx $::word_low [expr {$gx + 0.13}] $access_top
            } else {
                rect poly $gx [expr {$nmos_y - 0.18}] [expr {$gx + 0.13}] [expr {$bus_y + 0.13}]
            }
            continue
        }
        if {[lindex $item 0] ne "c"} { continue }
        lassign [lindex [dict get $stack contacts] $contact] u low high
        incr contact
        set cx [expr {$start + $u}]
        if {$net eq "FS"} {
            lappend fs_x $cx
        } elseif {$net eq "VSS"} {
            set vss_high [expr {max($vss_high, $nmos_y + $high)}]
            rect m1 [expr {$cx - 0.08}] 0 [expr {$cx + 0.08}] [expr {$nmos_y + $high}]
        } else {
            # internal node: join the pair of s contacts under the strip
            rect m1 [expr {$cx - 0.08}] 0.29 [expr {$cx + 0.08}] [expr {$nmos_y + $high}]
            lappend joined($net) $cx
        }
    }
    foreach net [array names joined] {
        set xs [lsort -real $joined($net)]
        rect m1 [expr {[lindex $xs 0] - 0.08}] 0.29 [expr {[lindex $xs end] + 0.08}] 0.45
    }
    set fs_bar [expr {$vss_high + 0.18}]
    foreach xs $fs_x {
        rect m1 [expr {$xs - 0.08}] [expr {$nmos_y + 0.05}] [expr {$xs + 0.08}] [expr {$fs_bar + 0.16}]
    }
    rect m1 [lindex $fs_x 0] $fs_bar [lindex $fs_x end] [expr {$fs_bar + 0.16}]
    set fs_lane [lindex $fs_x 0]
    via1_pad $fs_lane [expr {$fs_bar + 0.08}]
    rect m2 [expr {$fs_lane - 0.10}] -0.10 [expr {$fs_lane + 0.10}] [expr {$height + 0.10}]
    # pull-down gates to VDD
    set last [expr {$start + [contact_centre $stack end]}]
    set vdd_x [expr {$last + 0.40}]
    set first_pulldown [expr {$start + [lindex [dict get $stack gates] [expr {$setgen_stack_fingers == 1}] 0]}]
    rect poly $first_pulldown $bus_y $vdd_x [expr {$bus_y + 0.13}]
    poly_contact $vdd_x [expr {$bus_y + 0.065}]
    rect m1 [expr {$vdd_x - 0.08}] [expr {$bus_y - 0.065}] [expr {$vdd_x + 0.08}] $height
    # n-well tap
    set tap_x [expr {$start + 0.55}]
    rect nsd [expr {$tap_x - 0.21}] [expr {$height - 0.15}] [expr {$tap_x + 0.21}] [expr {$height + 0.15}]
    cut nsc $tap_x $height

    # trunks and rails
    set vss_x [expr {$vdd_x + 0.45}]
    set width [expr {$vss_x + 0.35}]
    rect m2 [expr {$vdd_x - 0.10}] -0.10 [expr {$vdd_x + 0.10}] [expr {$height + 0.10}]
    rect m2 [expr {$vss_x - 0.10}] -0.10 [expr {$vss_x + 0.10}] [expr {$height + 0.10}]
    cut via1 $vdd_x $height
    cut via1 $vss_x 0
    rect m1 0 -0.105 $width 0.105
    rect m1 0 [expr {$height - 0.105}] $width [expr {$height + 0.105}]
    rect poly -0.09 $::word_low [expr {$width - 0.09}] $::word_high
    rect nwell 0 1.64 $width $height

    set ::setgen_width $width
    set ::setgen_lanes [dict create wlf 0.30 shield $shield_x set $x0 fs $fs_lane vdd $vdd_x vss $vss_x]
}

# Cells

proc new_cell {name script} {
    load $name
    uplevel 1 $script
    save $name
}

new_cell bitcell { draw_bitcell }

# Replica dummy: the FS-side storage node strapped to the ground pad, so its state is fixed
new_cell dummycell {
    draw_bitcell
    rect m1 0.44 0.88 0.76 1.04
}
new_cell strap_word { draw_strap 0 }
new_cell strap_tie { draw_strap 1 }
new_cell setgen { draw_setgen }

# Place a cell with its origin at x y
proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# Cell of a row: odd rows are upside down, so pairs share their edges
proc place_in_row {cell row x {mirrored 0}} {
    set y [expr {($row % 2 ? $row + 1 : $row) * $::row_height}]
    set orient [lindex {0 h v 180} [expr {$mirrored + 2 * ($row % 2)}]]
    place $cell $x $y $orient
}

# Array
load column_far
set data_x $strap_width
set setgen_x [expr {$data_x + $cell_width}]
set dummy_x [expr {$setgen_x + $setgen_width}]
set tie_x [expr {$dummy_x + $cell_width}]
set core_width [expr {$tie_x + $strap_width}]
set array_top [expr {$rows * $row_height}]
set word_offset [expr {($word_low + $word_high) / 2}]
for {set row 0} {$row < $rows} {incr row} {
    place_in_row strap_word $row 0
    place_in_row bitcell $row $data_x
    place_in_row setgen $row $setgen_x
    place_in_row dummycell $row [expr {$dummy_x + $cell_width}] 1
    place_in_row strap_tie $row $core_width 1
    set word_y [expr {$row % 2 ? ($row + 1) * $row_height - $word_offset : $row * $row_height + $word_offset}]
    pin WL$row m1 0.50 $word_y
}

# Lanes, global x
set lane(bl) [expr {$data_x + 0.83}]
set lane(blb) [expr {$data_x + 1.38}]
set lane(data_vss_left) [expr {$data_x + 0.29}]
set lane(data_vss_right) [expr {$data_x + 1.92}]
set lane(fs) [expr {$dummy_x + 1.38}]
set lane(dummy_vdd) [expr {$dummy_x + 0.83}]
set lane(dummy_vss_left) [expr {$dummy_x + 0.29}]
set lane(dummy_vss_right) [expr {$dummy_x + 1.92}]
foreach name {wlf shield set fs vdd vss} {
    set lane(setgen_$name) [expr {$setgen_x + [dict get $setgen_lanes $name]}]
}
set lane(left_vdd) 0.15
set lane(left_vss) 0.56
set lane(right_vdd) [expr {$core_width - 0.15}]
set lane(right_vss) [expr {$core_width - 0.56}]

# Top edge: lane ends and a ground rail
set rail_y [expr {$array_top + 0.505}]
foreach name [array names lane] {
    vwire m2 $lane($name) [expr {$array_top - 0.2}] [expr {$array_top + 0.20}] 0.20
}
hwire m1 0 $core_width $rail_y 0.21
foreach name {left_vss data_vss_left data_vss_right setgen_shield setgen_vss dummy_vss_left dummy_vss_right right_vss} {
    vwire m2 $lane($name) [expr {$array_top - 0.2}] [expr {$rail_y + 0.155}] 0.20
    cut via1 $lane($name) $rail_y
}
pin BL m2 $lane(bl) [expr {$array_top + 0.10}]
pin BLB m2 $lane(blb) [expr {$array_top + 0.10}]
pin FS m2 $lane(fs) [expr {$array_top + 0.10}]

# Periphery of the data column, in the column's own x, y falling from the array

# Write driver: BL and BLB each pulled down through WEN and the data rail
set driver_items {c {g 0.8 0.13} s {g 0.8 0.13} c {g 0.8 0.13} s {g 0.8 0.13} c}
set driver_top -0.40
set driver_bottom [expr {$driver_top - [strip_length $driver_items]}]
set driver_x 0.705
at $data_x 0 {
    at $driver_x $driver_bottom { along_y { set driver [strip ndiff ndc $driver_items] } }
    lassign [lmap c [dict get $driver contacts] {expr {$driver_bottom + [lindex $c 0]}}] blb_y vss_y bl_y
    lassign [lmap g [dict get $driver gates] {expr {$driver_bottom + [lindex $g 0]}}] enable_low dt_y df_y enable_high
    # bitlines
    hwire m1 0.675 [expr {$driver_x + 0.70}] $bl_y 0.21
    cut via1 0.83 $bl_y
    hwire m1 [expr {$driver_x + 0.10}] 1.535 $blb_y 0.21
    cut via1 1.38 $blb_y
    # ground to the right-hand lane of the array
    hwire m1 [expr {$driver_x + 0.10}] 2.075 $vss_y 0.21
    cut via1 1.92 $vss_y
    vwire m2 1.92 0 [expr {$vss_y - 0.155}] 0.20
    # its mirror beside BL, tied in the array only
    vwire m2 0.29 0 [expr {$vss_y - 0.155}] 0.20
    # data gates, contacted at the left
    foreach y [list $df_y $dt_y] {
        rect poly 0.10 $y [expr {$driver_x + 0.98}] [expr {$y + 0.13}]
        poly_contact 0.25 [expr {$y + 0.065}]
    }
    # enable gates, joined by a spine at the right
    foreach y [list $enable_low $enable_high] {
        rect poly [expr {$driver_x - 0.18}] $y 1.995 [expr {$y + 0.13}]
    }
    set enable_y [expr {$blb_y - 0.105 - 0.18 - 0.08}]
    rect poly 1.865 [expr {$enable_y}] 1.995 [expr {$enable_high + 0.13}]
    poly_contact 1.93 $enable_y
}
set df_y [expr {$df_y + 0.065}]
set dt_y [expr {$dt_y + 0.065}]
hwire m1 0 [expr {$data_x + 0.38}] $df_y
hwire m1 0 [expr {$data_x + 0.38}] $dt_y
pin DF m1 0.30 $df_y
pin DT m1 0.30 $dt_y

# Control channel: WEN, then PREB on to the fast set
set preb_y [expr {$enable_y - 0.34}]
hwire m1 0 [expr {$data_x + 2.06}] $enable_y
pin WEN m1 0.30 $enable_y

# Precharge and equalizer, mirrored about the column's centre line so that
# BL and BLB see the same neighbours: VDD, BL, BLB, VDD along one strip
set precharge_items [list c [list g $precharge_pull_up 0.13] c [list g $precharge_equalizer 0.13] c \
    [list g $precharge_pull_up 0.13] c]
set precharge_height [expr {max($precharge_pull_up, $precharge_equalizer, 0.30)}]
set precharge_top [expr {$preb_y - 0.36}]
set precharge_bottom [expr {$precharge_top - $precharge_height}]
set precharge_vdd_y [expr {$precharge_bottom + $precharge_height / 2}]
set precharge_size [strip pdiff pdc $precharge_items 0.11 0]
set precharge_x [expr {$cell_width / 2 - [lindex [dict get $precharge_size gates] 1 0] - 0.065}]
at $data_x 0 {
    at $precharge_x $precharge_bottom { set precharge [strip pdiff pdc $precharge_items 0.11] }
    lassign [lmap c [dict get $precharge contacts] {expr {$precharge_x + [lindex $c 0]}}] vdd_left - - vdd_right
    foreach x {0.83 1.38} {
        via1_pad $x $precharge_vdd_y
        rect m1 [expr {$x - 0.155}] [expr {$precharge_vdd_y - 0.155}] [expr {$x + 0.155}] [expr {$precharge_vdd_y + 0.155}]
    }
    # PREB comb
    foreach gate [dict get $precharge gates] {
        set x [expr {$precharge_x + [lindex $gate 0]}]
        rect poly $x [expr {$precharge_bottom - 0.18}] [expr {$x + 0.13}] [expr {$precharge_top + 0.31}]
    }
    rect poly 0.275 [expr {$precharge_top + 0.18}] [expr {$x + 0.13}] [expr {$precharge_top + 0.31}]
    poly_contact 0.425 $preb_y
    # VDD from the strap above, at both ends
    strap_tap $vdd_left $precharge_vdd_y
    strap_tap $vdd_right $precharge_vdd_y
}
well_tap $precharge_vdd_y
set well_top [expr {$blb_y - 0.15 - 0.31}]
hwire m1 0 [expr {$data_x + 0.555}] $preb_y
pin PREB m1 0.30 $preb_y

# Bitline lanes through the periphery

# Sense amplifier. The latch pair and its loads are mirror images about
# the column's centre line, with the same neighbours on both sides; only
# the cross-coupling wires differ.
set set_lane [expr {$lane(setgen_set) - $data_x}]
set decouple_top [expr {$precharge_bottom - 0.76}]
# the SET contact above the decoupling devices keeps the spacing of a 0.4 um device
set decouple_bottom [expr {$decouple_top - max(0.4, $sense_decouple)}]
set latch_p_top [expr {$decouple_bottom - 0.54}]
set latch_p_bottom [expr {$latch_p_top - $sense_load}]
set upper_y [expr {$latch_p_bottom - 0.23}]
set lower_y [expr {$upper_y - 0.34}]
set pair_top [expr {$lower_y - 0.23}]
set pair_bottom [expr {$pair_top - $sense_pair}]
set tail_finger [expr {$sense_tail / 2}]
set tail_items [list c [list g $tail_finger 0.13] c [list g $tail_finger 0.13] c]
set tail_top [expr {$pair_bottom - 0.30}]
set tail_bottom [expr {$tail_top - [strip_length $tail_items]}]
set latch_items [list {c 0 0.185} [list g $sense_load 0.25] c [list g $sense_load 0.25] {c 0.185 0}]
set pair_items [list {c 0 0.185} [list g $sense_pair 0.25] c [list g $sense_pair 0.25] {c 0.185 0}]
set decouple_items [list c [list g $sense_decouple 0.13] c]
at $data_x 0 {
    # decoupling PMOS, BL to SL and BLB to SLB, off once SET rises
    at 0.17 $decouple_bottom { strip pdiff pdc $decouple_items }
    at 1.23 $decouple_bottom { strip pdiff pdc $decouple_items }
    set middle [expr {$decouple_bottom + max(0.30, $sense_decouple) / 2}]
    stack1 pdc 0.83 $middle
    stack1 pdc 1.38 $middle
    vwire m2 0.83 0 [expr {$middle - 0.155}] 0.20
    vwire m2 1.38 0 [expr {$middle - 0.155}] 0.20
    foreach x {0.51 1.57} {
        rect poly $x [expr {$decouple_bottom - 0.18}] [expr {$x + 0.13}] [expr {$decouple_top + 0.23}]
    }
    rect poly 0.51 [expr {$decouple_top + 0.10}] 1.70 [expr {$decouple_top + 0.23}]
    poly_contact 1.105 [expr {$decouple_top + 0.25}]
    # SET runs on past BL, so that BL and BLB see it alike
    hwire m1 0 [expr {$set_lane + 0.155}] [expr {$decouple_top + 0.25}]
    via1_pad $set_lane [expr {$decouple_top + 0.25}]

    # PMOS loads and NMOS pair, one gate poly each side
    at 0.25 $latch_p_bottom { set loads [strip pdiff pdc $latch_items] }
    at 0.25 $pair_bottom { set pair [strip ndiff ndc $pair_items] }
    foreach x {0.665 1.295} {
        rect poly $x [expr {$pair_bottom - 0.18}] [expr {$x + 0.25}] [expr {$latch_p_top + 0.18}]
    }
    # SL and SLB down from the decoupling devices
    rect m1 0.24 [expr {$decouple_bottom + 0.12}] 0.48 [expr {$latch_p_top - 0.12}]
    rect m1 1.73 [expr {$decouple_bottom + 0.12}] 1.97 [expr {$latch_p_top - 0.12}]
    vwire m1 0.40 [expr {$pair_top - 0.30}] [expr {$latch_p_bottom + 0.12}]
    vwire m1 1.81 [expr {$pair_top - 0.30}] [expr {$latch_p_bottom + 0.12}]
    # cross-coupling: the SL side gate low, the SLB side gate high
    poly_contact 0.79 $lower_y
    hwire m1 0.66 1.89 $lower_y
    poly_contact 1.42 $upper_y
    hwire m1 0.32 1.55 $upper_y
    # load supply straight up to the VDD strap on the centre line
    set supply_y [expr {$latch_p_bottom + max(0.30, $sense_load) / 2}]
    strap_tap 1.105 $supply_y

    # SL and SLB leave on Metal2, TAIL goes down to the tail device
    set low_contact [expr {$pair_bottom + [lindex [dict get $pair contacts] 0 1] + 0.13}]
    via1_pad 0.40 $low_contact
    via1_pad 1.81 $low_contact
    via1_pad 1.105 $low_contact

    # tail, two fingers gated by SET
    at [expr {$cell_width / 2 - $tail_finger / 2}] $tail_bottom { along_y { set tail [strip ndiff ndc $tail_items] } }
    lassign [lmap c [dict get $tail contacts] {expr {$tail_bottom + [lindex $c 0]}}] vss_low tail_y vss_high
    lassign [lmap g [dict get $tail gates] {expr {$tail_bottom + [lindex $g 0]}}] gate0 gate1
    via1_pad 1.105 $tail_y
    rect m1 0.95 [expr {$tail_y - 0.155}] 1.26 [expr {$tail_y + 0.155}]
    vwire m2 1.105 $tail_y $low_contact 0.20
    # a VSS lane mirrors the left trunk beside SLB, tied at the tail
    set mirror_vss [expr {$cell_width - $lane(left_vss) + $data_x}]
    vwire m2 $mirror_vss [expr {$decouple_top + 0.50}] [expr {$tail_bottom - 0.80}] 0.20
    foreach y [list $vss_low $vss_high] {
        hwire m1 [expr {$lane(left_vss) - $data_x - 0.155}] [expr {$mirror_vss + 0.155}] $y 0.21
        cut via1 [expr {$lane(left_vss) - $data_x}] $y
        cut via1 $mirror_vss $y
    }
    # gate spines at both ends, only the right one contacted
    foreach y [list $gate0 $gate1] { rect poly 0.115 $y 2.095 [expr {$y + 0.13}] }
    rect poly 0.03 $gate0 0.33 [expr {$gate1 + 0.13}]
    rect poly 1.88 $gate0 2.18 [expr {$gate1 + 0.13}]
    poly_contact 2.03 $tail_y
    hwire m1 1.90 [expr {$set_lane + 0.155}] $tail_y
    via1_pad $set_lane $tail_y
}
# Output latch: SL and SLB inverted, NAND2 read gates, NAND set-reset pair, Q driver
set row1_pc [expr {$tail_bottom - 0.25}]
set row1_n_top [expr {$row1_pc - 0.29}]
set row1_n [expr {$row1_n_top - max(0.30, $latch_inverter_n)}]
set row1_p_top [expr {$row1_n - 0.62}]
set row1_p [expr {$row1_p_top - max(0.30, $latch_inverter_p)}]
set row1_p_centre [expr {($row1_p + $row1_p_top) / 2}]
set left_vdd_local [expr {$lane(left_vdd) - $data_x}]
set left_vss_local [expr {$lane(left_vss) - $data_x}]
at $data_x 0 {
    # SL and SLB inverters
    set inverter_n [list c [list g $latch_inverter_n 0.13] c [list g $latch_inverter_n 0.13] c]
    set inverter_p [list c [list g $latch_inverter_p 0.13] c [list g $latch_inverter_p 0.13] c]
    at 0.385 $row1_n { strip ndiff ndc $inverter_n 0.14 }
    at 0.385 $row1_p { strip pdiff pdc $inverter_p 0.14 }
    foreach x {0.755 1.325} { rect poly $x [expr {$row1_p - 0.18}] [expr {$x + 0.13}] $row1_pc }
    poly_contact 0.82 $row1_pc
    poly_contact 1.39 $row1_pc
    hwire m1 0.245 0.95 $row1_pc 0.21
    hwire m1 1.26 1.965 $row1_pc 0.21
    cut via1 0.40 $row1_pc
    cut via1 1.81 $row1_pc
    vwire m2 0.40 $low_contact [expr {$row1_pc - 0.155}] 0.20
    vwire m2 1.81 $low_contact [expr {$row1_pc - 0.155}] 0.20
    foreach x {0.535 1.675} { vwire m1 $x [expr {$row1_p + 0.07}] [expr {$row1_n + 0.23}] }
    supply_tap 1.105 [expr {$row1_n + max(0.30, $latch_inverter_n) / 2}] $left_vss_local
    supply_tap 1.105 $row1_p_centre $left_vdd_local
    # SLN and SLBN leave on Metal2
    via1_pad 0.535 $row1_p_centre
    via1_pad 1.675 $row1_p_centre
}

# One gate of the latch, PMOS over NMOS, from the VDD rail at top down to the
# VSS rail. A NAND2 has the input next to ground on the left and a mirrored
# row swaps the sides. The gate pads sit between the strips, each with its
# own via1, and are pushed off the gates to clear the output wire.
proc latch_gate {top pmos nmos inputs mirrored} {
    if {min($pmos, $nmos) < 0.30} { error "output latch devices are drawn 0.3 um wide or more" }
    set p_top [expr {$top - 0.30}]
    set p_bottom [expr {$p_top - $pmos}]
    set pad_y [expr {$p_bottom - 0.40}]
    set jog_y [expr {$p_bottom - 0.875}]
    set n_top [expr {$p_bottom - 0.90}]
    set n_bottom [expr {$n_top - $nmos}]
    set bottom [expr {$n_bottom - 0.30}]
    at $::data_x 0 {
        if {$mirrored} { set ::mirror_axis [expr {$::data_x + $::cell_width / 2}] }
        if {$inputs == 2} {
            at 0.385 $p_bottom { strip pdiff pdc [list c [list g $pmos 0.13] c [list g $pmos 0.13] c] 0.14 }
            at 0.385 $n_bottom { strip ndiff ndc [list c [list g $nmos 0.13] {s 0.44} [list g $nmos 0.13] c] 0.14 }
            set gates {0.755 1.325}
            set pads {0.735 1.475}
            set vdd {0.535 1.675}
            set vss 0.535
            # output from the PMOS middle over to the NMOS end
            vwire m1 1.105 [expr {$jog_y - 0.08}] [expr {$p_bottom + 0.10}]
            hwire m1 1.025 1.755 $jog_y
            vwire m1 1.675 [expr {$n_top - 0.10}] [expr {$jog_y + 0.08}]
        } else {
            at 0.955 $p_bottom { strip pdiff pdc [list c [list g $pmos 0.13] c] 0.14 }
            at 0.955 $n_bottom { strip ndiff ndc [list c [list g $nmos 0.13] c] 0.14 }
            set gates 1.325
            set pads 1.475
            set vdd 1.675
            set vss 1.675
            vwire m1 1.105 [expr {$n_top - 0.10}] [expr {$p_bottom + $pmos / 2}]
        }
        foreach x $gates pad $pads {
            rect poly $x [expr {$n_bottom - 0.18}] [expr {$x + 0.13}] [expr {$p_top + 0.18}]
            rect poly [expr {$pad - 0.15}] [expr {$pad_y - 0.15}] [expr {$pad + 0.15}] [expr {$pad_y + 0.15}]
            cut pc $pad $pad_y
            cut via1 $pad $pad_y
            rect m1 [expr {$pad - 0.105}] [expr {$pad_y - 0.215}] [expr {$pad + 0.105}] [expr {$pad_y + 0.215}]
            rect m2 [expr {$pad - 0.10}] [expr {$pad_y - 0.155}] [expr {$pad + 0.10}] [expr {$pad_y + 0.155}]
        }
        foreach x $vdd { vwire m1 $x [expr {$p_bottom + 0.10}] $top }
        vwire m1 $vss $bottom [expr {$n_top - 0.10}]
        set ::mirror_axis ""

        # rails to the left trunks
        hwire m1 [expr {-$::data_x}] 1.835 $top 0.21
        cut via1 $::left_vdd_local $top
        hwire m1 [expr {$::left_vss_local - 0.155}] 1.835 $bottom 0.21
        cut via1 $::left_vss_local $bottom
        rect nwell [expr {0.02 - $::data_x}] [expr {$p_bottom - 0.31}] [expr {$::cell_width + 0.20}] [expr {$top + 0.15}]
    }
    well_tap [expr {$p_bottom + $pmos / 2}]
    substrate_tap [expr {$n_bottom + $nmos / 2}] 0.29
    # The output via sits 0.15 um under the NMOS top at any width, so that
    # its Metal1 pad joins the output jog instead of leaving a notch.
    return [dict create top $top pad $pad_y p [expr {$p_bottom + $pmos / 2}] n [expr {$n_bottom + $nmos / 2}] \
        out [expr {$n_top - 0.15}] \
        gap [expr {$p_bottom - 0.45}] bottom $bottom]
}

set setn [latch_gate [expr {$row1_p - 0.30}] $latch_nand_p $latch_nand_n 2 0]
set rstn [latch_gate [expr {[dict get $setn bottom] - 0.40}] $latch_nand_p $latch_nand_n 2 1]
set hold [latch_gate [expr {[dict get $rstn bottom] - 0.40}] $latch_hold_p $latch_hold_n 2 1]
set holdb [latch_gate [expr {[dict get $hold bottom] - 0.40}] $latch_hold_p $latch_hold_n 2 0]
set driver [latch_gate [expr {[dict get $holdb bottom] - 0.40}] $latch_driver_p $latch_driver_n 1 0]

# Latch wiring: Metal2 lanes at the column's left, at its right and down the
# middle, Metal3 for HOLD where it crosses them
set lane_left 0.175
set lane_right 2.05
set lane_middle 1.065

# Straight wire between two centres, capped by half a lane width at each end
# so that lanes meet in square corners
proc wire {layer x1 y1 x2 y2 {width 0.20}} {
    set half [expr {$width / 2}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - 0.10}] [expr {$y1 - $half}] [expr {max($x1, $x2) + 0.10}] [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - 0.10}] [expr {$x1 + $half}] [expr {max($y1, $y2) + 0.10}]
    }
}

at $data_x 0 {
    # SLN to the RSTN gate, SLBN to the SETN gate
    wire m2 $lane_left $row1_p_centre 0.535 $row1_p_centre 0.31
    wire m2 $lane_left $row1_p_centre $lane_left [dict get $rstn pad]
    wire m2 $lane_left [dict get $rstn pad] 0.735 [dict get $rstn pad] 0.31
    wire m2 1.675 $row1_p_centre 1.675 [dict get $setn pad]
    wire m2 1.475 [dict get $setn pad] 1.675 [dict get $setn pad] 0.31

    # RD on to the RSTN gate
    set read_link [expr {[dict get $setn bottom] - 0.20}]
    wire m2 0.735 [dict get $setn pad] 0.735 $read_link
    wire m2 0.735 $read_link 1.475 $read_link
    wire m2 1.475 $read_link 1.475 [dict get $rstn pad]

    # SETN down the right lane
    via1_pad 1.675 [dict get $setn out]
    wire m2 1.675 [dict get $setn out] $lane_right [dict get $setn out] 0.31
    wire m2 $lane_right [dict get $setn out] $lane_right [dict get $hold pad]
    wire m2 1.475 [dict get $hold pad] $lane_right [dict get $hold pad] 0.31

    # RSTN down the left lane
    via1_pad 0.535 [dict get $rstn out]
    wire m2 $lane_left [dict get $rstn out] 0.535 [dict get $rstn out] 0.31
    wire m2 $lane_left [dict get $rstn out] $lane_left [dict get $holdb pad]
    wire m2 $lane_left [dict get $holdb pad] 0.735 [dict get $holdb pad] 0.31

    # HOLD on Metal3, from the NMOS end beside its contact; the Metal2
    # pads are widened to the minimum area
    set hold_y [dict get $hold out]
    set hold_gate [dict get $holdb pad]
    via1_pad 0.60 $hold_y
    rect m2 0.49 [expr {$hold_y - 0.30}] 0.75 [expr {$hold_y + 0.28}]
    cut via2 0.60 $hold_y
    rect m2 1.375 [expr {$hold_gate - 0.20}] 1.74 [expr {$hold_gate + 0.20}]
    cut via2 1.475 $hold_gate
    vwire m3 0.60 [expr {$hold_gate - 0.10}] [expr {$hold_y + 0.145}] 0.20
    hwire m3 0.50 1.62 $hold_gate 0.20

    # HOLDB up the middle lane to the HOLD gate, down the right lane to the driver
    via1_pad 1.105 [dict get $holdb p]
    wire m2 $lane_middle [dict get $holdb p] $lane_middle [dict get $hold pad]
    wire m2 0.735 [dict get $hold pad] $lane_middle [dict get $hold pad] 0.31
    via1_pad 1.675 [dict get $holdb out]
    wire m2 1.675 [dict get $holdb out] $lane_right [dict get $holdb out] 0.31
    wire m2 $lane_right [dict get $holdb out] $lane_right [dict get $driver pad]
    wire m2 1.475 [dict get $driver pad] $lane_right [dict get $driver pad] 0.31
}
hwire m1 0 [expr {$data_x + 0.735}] [dict get $setn pad] 0.21
pin RD m1 0.30 [dict get $setn pad]
pin Q m1 [expr {$data_x + 1.105}] [dict get $driver gap]

# wells and their taps
set sense_well_bottom [expr {$latch_p_bottom - 0.39}]
rect nwell 0.02 [expr {$row1_p - 0.31}] [expr {$data_x + $cell_width + 0.20}] [expr {$row1_n - 0.31}]
well_tap $row1_p_centre
substrate_tap $vss_low

# Replica periphery: FS jumper, lane ends and the fast set

# FS is also run down the set generators' side, so join the two at the foot
set jumper_y -0.60
hwire m1 [expr {$lane(setgen_fs) - 0.155}] [expr {$lane(fs) + 0.155}] $jumper_y 0.21
cut via1 $lane(setgen_fs) $jumper_y
cut via1 $lane(fs) $jumper_y
vwire m2 $lane(fs) 0 [expr {$jumper_y - 0.155}] 0.20
foreach name {setgen_shield setgen_vss setgen_vdd} { vwire m2 $lane($name) 0 -0.30 0.20 }

# Fast set, in two tiers at the foot of the replica column: FS precharge,
# FS detector and set gate over the PRE inverter, SET reset and the
# fast-set PMOS. Each tier has PMOS under a VDD rail, Metal2 tracks, then
# NMOS over a VSS rail; the rails, the well and the links out are drawn
# where the cell is placed. Contacts that run up to a track keep 0.28 um to
# their gates to clear the track vias.
set preb_x [expr {$lane(setgen_set) + 0.49}]
set fast_left [expr {$preb_x + 0.55}]
set fast_top -3.50

# Dummy bitline complements sit on VDD. They are tied at the fast set's top
# rail, because a via on an array rail would crowd the pull-up drain pads.
vwire m2 $lane(dummy_vdd) 0 [expr {$fast_top - 0.155}] 0.20
cut via1 $lane(dummy_vdd) $fast_top

proc track_via {x y} {
    rect m1 [expr {$x - 0.105}] [expr {$y - 0.155}] [expr {$x + 0.105}] [expr {$y + 0.155}]
    cut via1 $x $y
}

proc gate_via {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut pc $x $y
    cut via1 $x $y
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.175}] [expr {$x + 0.13}] [expr {$y + 0.175}]
}

new_cell fastset {
    # devices: MPF, MPT; MP3a, MP3b; MN3a, MN3b; MPR; MPFS in four fingers; MNR, MNRST
    foreach {x y diff contact items} {
        0     -2.45  pdiff pdc {c {g 0.6 0.13} c {g 2.0 0.13} c}
        3.585 -2.45  pdiff pdc {c {g 1.5 0.13} c {g 1.5 0.13} c}
        3.585 -7.05  ndiff ndc {c {g 2.0 0.13} c {g 2.0 0.13} c}
        0     -11.45 pdiff pdc {c {g 0.6 0.13} c}
        2.3   -11.45 pdiff pdc {c {g 1.5 0.13} c {g 1.5 0.13} c {g 1.5 0.13} c {g 1.5 0.13} c}
        0     -15.6  ndiff ndc {c {g 0.3 0.13} c {g 2.0 0.13} c}
    } {
        at $x $y { strip $diff $contact $items 0.28 }
    }
    # MNT, then MNTR over MNTF with their middle node nr left uncontacted
    at 0.415 -7.05 { strip ndiff ndc {c {g 0.15 1.0} {c 0.28 0.28} {g 0.6 0.13} s {g 0.6 0.13} c} }

    # gates down to their tracks
    foreach box {
        {0.51 -3.3 0.64 -1.67} {1.36 -2.85 1.49 -0.27} {4.095 -3.75 4.225 -0.77} {4.945 -3.3 5.075 -0.77}
        {0.785 -7.54 1.785 -6.72} {1.275 -6.72 1.575 -2.85} {2.505 -7.23 2.635 -4.65} {4.095 -7.23 4.225 -3.75}
        {4.945 -7.23 5.075 -3.3}
        {0.51 -11.85 0.64 -10.67} {2.81 -12.3 2.94 -9.77} {3.66 -12.3 3.79 -9.77} {4.51 -12.3 4.64 -9.77}
        {5.36 -12.3 5.49 -9.77} {0.51 -15.78 0.64 -11.85} {1.36 -15.78 1.49 -12.75}
    } {
        rect poly {*}$box
    }
    # MNTF's gate joins MNT's under the strip, clear of MNTR's end cap
    rect poly 2.865 -7.54 2.995 -6.27
    rect poly 0.785 -7.54 2.995 -7.41
    foreach {x y} {
        1.425 -2.85 0.575 -3.3 5.01 -3.3 4.16 -3.75 2.57 -4.65
        0.575 -11.85 2.875 -12.3 3.725 -12.3 4.575 -12.3 5.425 -12.3 1.425 -12.75
    } {
        gate_via $x $y
    }

    # contacts to the rails and tracks
    foreach box {
        {0.07 -3.005 0.23 -2.02} {0.92 -2.43 1.08 0} {1.77 -3.905 1.93 -0.47} {3.655 -4.355 3.815 -1.06}
        {4.505 -2.34 4.665 0} {5.355 -4.355 5.515 -1.06} {0.485 -7.5 0.645 -6.77} {2.065 -6.88 2.225 -3.595}
        {1.77 -3.905 2.225 -3.595} {3.105 -7.5 3.265 -6.62} {3.655 -7.03 3.815 -4.045} {5.355 -7.5 5.515 -5.07}
        {0.07 -12.905 0.23 -11.02} {0.92 -11.28 1.08 -8.5} {2.37 -13.355 2.53 -10.06} {3.22 -11.35 3.38 -8.5}
        {4.07 -13.355 4.23 -10.06} {4.92 -11.35 5.08 -8.5} {5.77 -13.355 5.93 -10.06} {0.07 -15.58 0.23 -12.595}
        {0.92 -16.05 1.08 -13.62} {1.77 -15.58 1.93 -13.045}
    } {
        rect m1 {*}$box
    }
    foreach {x y} {
        0.15 -2.85 1.85 -3.75 3.735 -4.2 5.435 -4.2
        0.15 -12.75 1.85 -13.2 2.45 -13.2 4.15 -13.2 5.85 -13.2
    } {
        track_via $x $y
    }

    # tracks: FS, PREB, FSLOW, FSETB, PRE over SET
    foreach {x1 x2 y} {
        -0.005 1.58 -2.85 0.42 5.165 -3.3 1.695 4.315 -3.75 3.58 5.59 -4.2 2.415 3.305 -4.65
        0.42 0.73 -11.85 2.72 5.59 -12.3 -0.005 2.865 -12.75 1.695 6.005 -13.2
    } {
        hwire m2 $x1 $x2 $y 0.20
    }
    # FSETB and PRE from tier to tier on Metal3
    foreach x {2.71 5.435} {y1 y2} {-4.65 -12.75 -4.2 -12.3} {
        via2_pad $x $y1
        via2_pad $x $y2
        vwire m3 $x $y2 $y1 0.20
    }

    # well and substrate taps
    foreach {x y} {6.185 0 6.6 -8.5} {
        rect nsd $x [expr {$y - 0.15}] [expr {$x + 0.42}] [expr {$y + 0.15}]
        cut nsc [expr {$x + 0.21}] $y
    }
    foreach {x y} {6.185 -7.5 6.6 -16.05} {
        rect psd $x [expr {$y - 0.25}] [expr {$x + 0.44}] [expr {$y + 0.25}]
        cut psc [expr {$x + 0.22}] $y
    }
}

load column_far
place fastset $fast_left $fast_top
at $fast_left $fast_top {
    # rails out to the right trunks, and the two wells
    foreach {y trunk} {0 right_vdd -7.5 right_vss -8.5 right_vdd -16.05 right_vss} {
        hwire m1 -0.1 [expr {$lane($trunk) - $fast_left + 0.155}] $y 0.30
        cut via1 [expr {$lane($trunk) - $fast_left}] $y
    }
    foreach {y1 y2} {-2.76 0.4 -11.76 -8.1} {
        rect nwell -0.4 $y1 [expr {$lane(right_vdd) - $fast_left - 0.45}] $y2
    }
}

# PREB, FS and SET in from outside
set preb_a [expr {$fast_top - 3.3}]
set preb_b [expr {$fast_top - 11.85}]
hwire m1 [expr {$data_x + 0.40}] [expr {$preb_x + 0.155}] $preb_y
via1_pad $preb_x $preb_y
vwire m2 $preb_x $preb_y $preb_b 0.20
foreach y [list $preb_a $preb_b] { hwire m2 [expr {$preb_x - 0.155}] [expr {$fast_left + 0.73}] $y 0.20 }
set fs_y [expr {$fast_top - 2.85}]
vwire m2 $lane(setgen_fs) 0 $fs_y 0.20
hwire m2 [expr {$fast_left + 1.0}] [expr {$lane(setgen_fs) + 0.155}] $fs_y 0.20
set set_y [expr {$fast_top - 13.2}]
vwire m2 $lane(setgen_set) 0 $set_y 0.20
hwire m2 [expr {$lane(setgen_set) - 0.155}] [expr {$fast_left + 2.0}] $set_y 0.20
pin FSLOW m2 [expr {$fast_left + 1.85}] [expr {$fast_top - 3.75}]
foreach name {right_vdd right_vss} { vwire m2 $lane($name) 0 [expr {$fast_top - 16.205}] 0.20 }
pin SET m2 $lane(setgen_set) [expr {$array_top + 0.10}]
pin WLF m2 $lane(setgen_wlf) [expr {$array_top + 0.10}]

# Left trunks run down the periphery
set periphery_bottom [expr {[dict get $driver bottom] - 0.6}]
vwire m2 $lane(left_vdd) 0 $periphery_bottom 0.20
vwire m2 $lane(left_vss) 0 $periphery_bottom 0.20
rect nwell 0.02 $sense_well_bottom [expr {$data_x + $cell_width + 0.20}] $well_top

# Supply straps on Metal4: VDD centred over the data column, so BL and BLB
# see it alike, and VSS over the set generators up to the fast set
set vdd_strap [list [expr {$data_x + $cell_width / 2 - 0.95}] [expr {$data_x + $cell_width / 2 + 0.95}]]
set vss_strap [list [expr {$setgen_x + 0.10}] [expr {$fast_left + 0.03}]]
set strap_bottom [expr {$periphery_bottom - 0.20}]
set strap_top [expr {$array_top + 0.80}]
rect m4 [lindex $vdd_strap 0] $strap_bottom [lindex $vdd_strap 1] $strap_top
rect m4 [lindex $vss_strap 0] $strap_bottom [lindex $vss_strap 1] $strap_top
foreach name {VDD VSS} strap [list $vdd_strap $vss_strap] {
    set middle [expr {([lindex $strap 0] + [lindex $strap 1]) / 2}]
    pin $name m4 $middle [expr {$strap_top - 0.30}]
    pin $name m4 $middle [expr {$strap_bottom + 0.30}]
}

# Trunk to strap: via2 on the left trunk, Metal3 across, via3 inside the strap
proc strap_link {net y} {
    set trunk $::lane(left_[string tolower $net])
    set strap [set ::[string tolower $net]_strap]
    set x [expr {[lindex $strap 0] + 0.20}]
    cut via2 $trunk $y
    hwire m3 [expr {$trunk - 0.145}] [expr {$x + 0.145}] $y 0.30
    cut via3 $x $y
}

# In the array VSS also comes up through the set generators' shield lanes
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {($row + 0.5) * $row_height}]
    strap_link VDD $y
    cut via2 $lane(setgen_shield) $y
    rect m3 [expr {$lane(setgen_shield) - 0.155}] [expr {$y - 0.235}] [expr {$lane(setgen_shield) + 0.155}] [expr {$y + 0.235}]
    cut via3 $lane(setgen_shield) $y
}

# Periphery: every latch rail but the two that HOLD crosses on Metal3, and
# the tail; the precharge and the loads have stacks of their own
foreach gate [list $setn $rstn $hold $holdb $driver] name {setn rstn hold holdb driver} {
    if {$name ne "holdb"} { strap_link VDD [expr {[dict get $gate top] - 0.10}] }
    if {$name ne "hold"} { strap_link VSS [expr {[dict get $gate bottom] + 0.25}] }
}
strap_link VSS $vss_high

# Fast set rails, at the left end of each: VSS straight up into its strap,
# and the VDD rail of the SET driver's tier over on Metal3, clear of the
# sense amplifier's links
proc rail_stack {x y {strap 1}} {
    rect m1 [expr {$x - 0.155}] [expr {$y - 0.105}] [expr {$x + 0.155}] [expr {$y + 0.105}]
    cut via1 $x $y
    rect m2 [expr {$x - 0.105}] [expr {$y - 0.345}] [expr {$x + 0.105}] [expr {$y + 0.345}]
    cut via2 $x $y
    rect m3 [expr {$x - 0.155}] [expr {$y - 0.235}] [expr {$x + 0.155}] [expr {$y + 0.235}]
    if {$strap} { cut via3 $x $y }
}
set rail_x [expr {$fast_left - 0.12}]
rail_stack $rail_x [expr {$fast_top - 7.5}]
rail_stack $rail_x [expr {$fast_top - 16.05}]
set driver_rail [expr {$fast_top - 8.5}]
rail_stack $rail_x $driver_rail 0
set vdd_via [expr {[lindex $vdd_strap 1] - 0.25}]
cut via3 $vdd_via $driver_rail
hwire m3 [expr {$vdd_via - 0.145}] [expr {$rail_x + 0.155}] $driver_rail 0.30

save column_far
select top cell
expand
gds write column_far
quit -noprompt
