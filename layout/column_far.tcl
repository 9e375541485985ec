# Far column core of unaset: data column of bit 15 beside the replica column
# Run with: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/column_far.tcl

# Set generator sizes, um; stack widths are per stack, over all its fingers
set stacks 3
set setgen_stack_fingers 2
set setgen_access 0.6
set setgen_pulldown 1.0
set setgen_mpa 0.3
set setgen_mna 0.3
set setgen_mps 0.3
set setgen_mpb 0.6
set setgen_mnb 0.3
set setgen_mnf 0.6

# Fast set sizes, um (width, length)
set fast_mpf {0.6 0.13}
set fast_mpt {2.0 0.13}
set fast_mnt {0.15 1.0}
set fast_mntr {0.6 0.13}
set fast_mp3a {1.5 0.13}
set fast_mp3b {1.5 0.13}
set fast_mn3a {2.0 0.13}
set fast_mn3b {2.0 0.13}
set fast_mpfs {10.0 0.13}
set fast_mpr {0.6 0.13}
set fast_mnr {0.3 0.13}
set fast_mnrst {2.0 0.13}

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
    if {$::mirror_axis ne ""} {
        set x1 [expr {2 * $::mirror_axis - $x1}]
        set x2 [expr {2 * $::mirror_axis - $x2}]
    }
    set left [expr {min($x1, $x2) + $::origin_x}]
    set right [expr {max($x1, $x2) + $::origin_x}]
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

# Draw a script twice, the second time mirrored about x = axis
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
    set half [expr {$type in {via1 via2} ? 0.10 : 0.08}]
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

# n-well tap at the left edge, on the VDD trunk
proc well_tap {y} {
    rect nsd 0.26 [expr {$y - 0.15}] 0.68 [expr {$y + 0.15}]
    cut nsc 0.47 $y
    hwire m1 0 0.62 $y 0.21
    cut via1 $::lane(left_vdd) $y
}

# substrate tap at the left edge, on the VSS trunk
proc substrate_tap {y} {
    rect psd 0.10 [expr {$y - 0.25}] 0.54 [expr {$y + 0.25}]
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
    both_sides [expr {$width / 2}] {
        # access and pull-down
        rect ndiff 0.68 -0.15 0.98 0.68
        rect ndiff 0.14 0.68 0.98 1.18
        rect ndc 0.75 -0.08 0.91 0.08
        rect ndc 0.75 0.85 0.91 1.01
        rect ndc 0.21 0.85 0.37 1.01
        # pull-up, narrower than its contacts
        rect pdiff 0.11 2.10 0.41 2.40
        rect pdiff 0.41 2.175 0.68 2.325
        rect pdiff 0.68 2.10 0.98 2.40
        rect pdc 0.18 2.17 0.34 2.33
        rect pdc 0.75 2.17 0.91 2.33
        # inverter gate
        rect poly 0.48 0.50 0.61 2.505
        # bitline and ground
        rect via1 0.73 -0.10 0.93 0.10
        rect via1 0.19 0.83 0.39 1.03
        rect m1 0.675 -0.155 0.985 0.155
        rect m1 0.135 0.775 0.445 1.085
        rect m2 0.73 -0.10 0.93 [expr {$height + 0.10}]
        rect m2 0.19 -0.10 0.39 [expr {$height + 0.10}]
        # storage node and supply
        rect m1 0.75 0.80 0.91 2.33
        rect m1 0.70 1.96 0.96 2.33
        rect m1 0.18 2.12 0.34 2.63
    }

    # cross-coupling: Q reaches the right gate low, QB the left gate high
    rect poly 0.79 1.25 1.09 1.55
    rect pc 0.86 1.32 1.02 1.48
    rect poly 1.09 1.30 1.73 1.50
    rect m1 0.75 1.32 1.07 1.48
    rect poly 1.12 1.73 1.42 2.03
    rect pc 1.19 1.80 1.35 1.96
    rect poly 0.48 1.78 1.12 1.98
    rect m1 1.14 1.80 1.46 1.96

    # word line, stopped short of the right edge so a neighbour's is apart
    rect poly 0 0.19 [expr {$width - 0.09}] 0.32
    rect nwell 0 1.64 $width $height
    rect m1 0 [expr {$height - 0.105}] $width [expr {$height + 0.105}]
}

# Strap at a row end: word-line contact, substrate tap and n-well tap.
# With tie set, the word line goes to ground (dummy rows).
proc draw_strap {tie} {
    set width $::strap_width
    set height $::row_height
    poly_contact 0.50 0.255
    rect m1 0.35 0.105 0.65 0.405
    rect poly 0.65 0.19 $width 0.32
    # substrate tap, joined to the bit cell's ground pad
    rect psd 0.26 0.68 0.70 1.18
    cut psc 0.48 0.93
    rect m1 0.35 0.85 [expr {$width + 0.14}] 1.01
    # n-well tap under the VDD rail
    rect nsd 0.24 [expr {$height - 0.15}] 0.66 [expr {$height + 0.15}]
    cut nsc 0.45 $height
    rect m1 0 [expr {$height - 0.105}] $width [expr {$height + 0.105}]
    rect nwell 0 1.64 $width $height
    if {$tie} { rect m1 0.35 0.105 0.65 1.01 }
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
    set nmos_y 0.68
    set nmos_top [expr {$nmos_y + max(0.30, $setgen_mnf, $setgen_mnb, $setgen_mna)}]
    set contact_y [expr {$nmos_top + 0.22}]
    set bar_y [expr {$contact_y + 0.33}]
    set pmos_y [expr {$bar_y + 0.20}]
    set pmos_top [expr {$pmos_y + max(0.30, $setgen_mpa, $setgen_mps, $finger)}]
    if {$nmos_top > 1.33 || $pmos_y < 1.95 || $pmos_top > 2.36} {
        error "set generator devices do not fit the row pitch (NMOS top $nmos_top, PMOS $pmos_y to $pmos_top)"
    }

    # inverters, slow set and WLF pull-down
    at 0.60 $pmos_y {
        set pmos [strip pdiff pdc [list c [list g $setgen_mps 0.13] c [list g $finger 0.13] c \
            [list g $finger 0.13] {c 0.14 0.25} [list g $setgen_mpa 0.13] c] 0.14]
    }
    set x {}
    foreach contact [dict get $pmos contacts] { lappend x [expr {0.60 + [lindex $contact 0]}] }
    lassign $x x0 x1 x2 x3 x4
    at 0.60 $nmos_y {
        set nmos [strip ndiff ndc [list c [list g $setgen_mnf 0.13] c [list g $setgen_mnb 0.13] c] 0.14]
    }
    at [expr {$x3 - 0.15}] $nmos_y {
        set nmos_a [strip ndiff ndc [list {c 0.14 0.25} [list g $setgen_mna 0.13] c] 0.14]
    }
    set gates {}
    foreach gate [dict get $pmos gates] { lappend gates [expr {0.60 + [lindex $gate 0]}] }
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
    rect poly $g4 0.19 [expr {$g4 + 0.13}] $gate_top
    # nodes A and B
    rect m1 [expr {$x2 - 0.08}] $nmos_low [expr {$x2 + 0.08}] $pmos_high
    rect m1 [expr {$x4 - 0.08}] $nmos_low [expr {$x4 + 0.08}] $pmos_high
    # supplies
    foreach xs [list $x1 $x3] {
        rect m1 [expr {$xs - 0.08}] $pmos_low [expr {$xs + 0.08}] $height
        rect m1 [expr {$xs - 0.08}] 0 [expr {$xs + 0.08}] $nmos_high
    }
    # SET and WLF lanes
    set set_y [expr {$pmos_y + 0.15}]
    cut via1 $x0 $set_y
    rect m1 [expr {$x0 - 0.13}] [expr {$set_y - 0.20}] [expr {$x0 + 0.13}] [expr {$set_y + 0.15}]
    set wlf_y [expr {$nmos_y + [lindex [dict get $nmos contacts] 0 1] + 0.13}]
    cut via1 0.30 $wlf_y
    rect m1 0.15 [expr {$wlf_y - 0.105}] [expr {$x0 + 0.13}] [expr {$wlf_y + 0.105}]
    rect m2 [expr {$x0 - 0.10}] -0.10 [expr {$x0 + 0.10}] [expr {$height + 0.10}]
    rect m2 0.20 -0.10 0.40 [expr {$height + 0.10}]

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
                rect poly $gx 0.19 [expr {$gx + 0.13}] $access_top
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
    rect poly -0.09 0.19 [expr {$width - 0.09}] 0.32
    rect nwell 0 1.64 $width $height

    set ::setgen_width $width
    set ::setgen_lanes [dict create wlf 0.30 set $x0 fs $fs_lane vdd $vdd_x vss $vss_x]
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
    rect m1 0.44 0.85 0.76 1.01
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
for {set row 0} {$row < $rows} {incr row} {
    place_in_row strap_word $row 0
    place_in_row bitcell $row $data_x
    place_in_row setgen $row $setgen_x
    place_in_row dummycell $row [expr {$dummy_x + $cell_width}] 1
    place_in_row strap_tie $row $core_width 1
    set word_y [expr {$row % 2 ? ($row + 1) * $row_height - 0.255 : $row * $row_height + 0.255}]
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
foreach name {wlf set fs vdd vss} {
    set lane(setgen_$name) [expr {$setgen_x + [dict get $setgen_lanes $name]}]
}
set lane(left_vdd) 0.15
set lane(left_vss) 0.56
set lane(right_vdd) [expr {$core_width - 0.15}]
set lane(right_vss) [expr {$core_width - 0.56}]

# Dummy bitline complements sit on VDD
for {set row 1} {$row < $rows} {incr row 2} {
    cut via1 $lane(dummy_vdd) [expr {$row * $row_height}]
}

# Top edge: lane ends and a ground rail
set rail_y [expr {$array_top + 0.505}]
foreach name [array names lane] {
    vwire m2 $lane($name) [expr {$array_top - 0.2}] [expr {$array_top + 0.20}] 0.20
}
hwire m1 0 $core_width $rail_y 0.21
foreach name {left_vss data_vss_left data_vss_right setgen_vss dummy_vss_left dummy_vss_right right_vss} {
    vwire m2 $lane($name) [expr {$array_top - 0.2}] [expr {$rail_y + 0.155}] 0.20
    cut via1 $lane($name) $rail_y
}
pin BL m2 $lane(bl) [expr {$array_top + 0.10}]
pin BLB m2 $lane(blb) [expr {$array_top + 0.10}]
pin FS m2 $lane(fs) [expr {$array_top + 0.10}]
pin VDD m2 $lane(left_vdd) [expr {$array_top + 0.10}]
pin VSS m2 $lane(left_vss) [expr {$array_top + 0.10}]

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

# Precharge and equalizer, all gated by PREB
set precharge_items {c {g 0.6 0.13} c {g 0.6 0.13} c {g 0.3 0.13} c}
set precharge_top [expr {$preb_y - 0.08 - 0.14 - 0.04}]
set precharge_bottom [expr {$precharge_top - [strip_length $precharge_items]}]
set precharge_x 0.805
at $data_x 0 {
    at $precharge_x $precharge_bottom { along_y { set precharge [strip pdiff pdc $precharge_items] } }
    lassign [lmap c [dict get $precharge contacts] {expr {$precharge_bottom + [lindex $c 0]}}] blb_low vdd_y bl_y blb_high
    lassign [lmap g [dict get $precharge gates] {expr {$precharge_bottom + [lindex $g 0]}}] gate0 gate1 gate2
    hwire m1 0.675 1.235 $bl_y 0.21
    cut via1 0.83 $bl_y
    hwire m1 0.975 1.535 $blb_low 0.21
    cut via1 1.38 $blb_low
    hwire m1 0.825 1.535 $blb_high 0.21
    cut via1 1.38 $blb_high
    # PREB comb
    foreach y [list $gate0 $gate1] { rect poly 0.36 $y [expr {$precharge_x + 0.78}] [expr {$y + 0.13}] }
    rect poly 0.36 $gate2 [expr {$precharge_x + 0.48}] [expr {$gate2 + 0.13}]
    rect poly 0.36 $gate0 0.49 $preb_y
    poly_contact 0.425 $preb_y
    # supply to the left trunk
    hwire m1 [expr {$lane(left_vdd) - $data_x - 0.155}] 1.235 $vdd_y 0.21
    cut via1 [expr {$lane(left_vdd) - $data_x}] $vdd_y
}
set precharge_vdd_y [expr {$vdd_y}]
# n-well tap beside the precharge
rect nsd 0.26 [expr {$vdd_y - 0.15}] 0.68 [expr {$vdd_y + 0.15}]
cut nsc 0.47 $vdd_y
set well_top [expr {$blb_y - 0.15 - 0.31}]
hwire m1 0 [expr {$data_x + 0.555}] $preb_y
pin PREB m1 0.30 $preb_y

# Bitline lanes through the periphery

# Sense amplifier. The latch pair and its loads are mirror images about
# the column's centre line, with the same neighbours on both sides; only
# the cross-coupling wires differ.
set set_lane [expr {$lane(setgen_set) - $data_x}]
set decouple_top [expr {$precharge_bottom - 0.50}]
set decouple_bottom [expr {$decouple_top - 0.5}]
set latch_p_top [expr {$decouple_top - 1.04}]
set latch_p_bottom [expr {$latch_p_top - 1.0}]
set upper_y [expr {$latch_p_bottom - 0.23}]
set lower_y [expr {$upper_y - 0.34}]
set pair_top [expr {$lower_y - 0.23}]
set pair_bottom [expr {$pair_top - 3.0}]
set tail_items {c {g 1.0 0.13} c {g 1.0 0.13} c}
set tail_top [expr {$pair_bottom - 0.30}]
set tail_bottom [expr {$tail_top - [strip_length $tail_items]}]
set latch_items {{c 0 0.185} {g 1.0 0.25} c {g 1.0 0.25} {c 0.185 0}}
set pair_items {{c 0 0.185} {g 3.0 0.25} c {g 3.0 0.25} {c 0.185 0}}
at $data_x 0 {
    # decoupling PMOS, BL to SL and BLB to SLB, off once SET rises
    at 0.17 $decouple_bottom { strip pdiff pdc {c {g 0.5 0.13} c} }
    at 1.23 $decouple_bottom { strip pdiff pdc {c {g 0.5 0.13} c} }
    set middle [expr {$decouple_bottom + 0.25}]
    stack1 pdc 0.83 $middle
    stack1 pdc 1.38 $middle
    vwire m2 0.83 0 [expr {$middle - 0.155}] 0.20
    vwire m2 1.38 0 [expr {$middle - 0.155}] 0.20
    foreach x {0.51 1.57} {
        rect poly $x [expr {$decouple_bottom - 0.18}] [expr {$x + 0.13}] [expr {$decouple_top + 0.23}]
    }
    rect poly 0.51 [expr {$decouple_top + 0.10}] 1.70 [expr {$decouple_top + 0.23}]
    poly_contact 1.105 [expr {$decouple_top + 0.25}]
    hwire m1 0.975 [expr {$set_lane + 0.155}] [expr {$decouple_top + 0.25}]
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
    # load supply through Metal3 to the left trunk
    set supply_y [expr {$latch_p_bottom + 0.50}]
    supply_tap 1.105 $supply_y [expr {$lane(left_vdd) - $data_x}]

    # SL and SLB leave on Metal2, TAIL goes down to the tail device
    set low_contact [expr {$pair_bottom + 0.31}]
    via1_pad 0.40 $low_contact
    via1_pad 1.81 $low_contact
    via1_pad 1.105 $low_contact

    # tail, two fingers gated by SET
    at 0.605 $tail_bottom { along_y { set tail [strip ndiff ndc $tail_items] } }
    lassign [lmap c [dict get $tail contacts] {expr {$tail_bottom + [lindex $c 0]}}] vss_low tail_y vss_high
    lassign [lmap g [dict get $tail gates] {expr {$tail_bottom + [lindex $g 0]}}] gate0 gate1
    via1_pad 1.105 $tail_y
    vwire m2 1.105 $tail_y $low_contact 0.20
    foreach y [list $vss_low $vss_high] {
        hwire m1 [expr {$lane(left_vss) - $data_x - 0.155}] 1.575 $y 0.21
        cut via1 [expr {$lane(left_vss) - $data_x}] $y
    }
    foreach y [list $gate0 $gate1] { rect poly 0.425 $y 2.095 [expr {$y + 0.13}] }
    rect poly 1.88 $gate0 2.18 [expr {$gate1 + 0.13}]
    poly_contact 2.03 $tail_y
    hwire m1 1.90 [expr {$set_lane + 0.155}] $tail_y
    via1_pad $set_lane $tail_y
}
# Output latch: SL and SLB inverted, set-reset latch loaded through RD, Q driver
set hold_pmos 0.3
set hold_nmos 0.3
set row1_pc [expr {$tail_bottom - 0.25}]
set row1_n_top [expr {$row1_pc - 0.29}]
set row1_n [expr {$row1_n_top - 0.30}]
set row1_p_top [expr {$row1_n - 0.62}]
set row1_p [expr {$row1_p_top - 0.4}]
set row2_pc [expr {$row1_p - 0.55}]
set row2a_top [expr {$row2_pc - 0.25}]
set row2a [expr {$row2a_top - 1.0}]
set read_y [expr {$row2a - 0.25}]
set row2b_top [expr {$read_y - 0.25}]
set row2b [expr {$row2b_top - 1.0}]
set row3_n_top [expr {$row2b - 0.54}]
set row3_n [expr {$row3_n_top - $hold_nmos}]
set hold_upper [expr {$row3_n - 0.27}]
set hold_lower [expr {$hold_upper - 0.34}]
set row3_p_top [expr {$hold_lower - 0.27}]
set row3_p [expr {$row3_p_top - $hold_pmos}]
set holdb_y [expr {$row3_p - 0.51}]
set row4_p_top [expr {$holdb_y - 0.23}]
set row4_p [expr {$row4_p_top - 0.7}]
set row4_n_top [expr {$row4_p - 0.62}]
set row4_n [expr {$row4_n_top - 0.35}]
set q_y [expr {$row4_n - 0.30}]
set left_vdd_local [expr {$lane(left_vdd) - $data_x}]
set left_vss_local [expr {$lane(left_vss) - $data_x}]
at $data_x 0 {
    # SL and SLB inverters
    set inverter_n {c {g 0.15 0.13} c {g 0.15 0.13} c}
    set inverter_p {c {g 0.4 0.13} c {g 0.4 0.13} c}
    at 0.385 $row1_n { strip ndiff ndc $inverter_n 0.14 }
    at 0.385 $row1_p { strip pdiff pdc $inverter_p 0.14 }
    foreach x {0.755 1.325} { rect poly $x [expr {$row1_p - 0.18}] [expr {$x + 0.13}] $row1_pc }
    poly_contact 0.82 $row1_pc
    poly_contact 1.39 $row1_pc
    hwire m1 0.245 0.95 $row1_pc 0.21
    hwire m1 1.26 1.965 $row1_pc 0.21
    cut via1 0.40 $row1_pc
    cut via1 1.81 $row1_pc
    vwire m2 0.40 [expr {$pair_bottom + 0.31}] [expr {$row1_pc - 0.155}] 0.20
    vwire m2 1.81 [expr {$pair_bottom + 0.31}] [expr {$row1_pc - 0.155}] 0.20
    foreach x {0.535 1.675} { vwire m1 $x [expr {$row1_p + 0.07}] [expr {$row1_n + 0.23}] }
    supply_tap 1.105 [expr {$row1_n + 0.15}] $left_vss_local
    supply_tap 1.105 [expr {$row1_p + 0.20}] $left_vdd_local

    # read stacks: HOLD through SLN and RD, HOLDB through SLBN and RD
    at 0.13 $row2a { strip ndiff ndc {c {g 1.0 0.13} s {g 1.0 0.13} c} }
    at 0.91 $row2b { strip ndiff ndc {c {g 1.0 0.13} s {g 1.0 0.13} c} }
    rect poly 0.47 [expr {$row2a - 0.18}] 0.60 $row2_pc
    poly_contact 0.50 $row2_pc
    vwire m1 0.535 $row2_pc [expr {$row1_p + 0.07}]
    rect poly 0.83 $read_y 0.96 [expr {$row2a_top + 0.18}]
    rect poly 1.25 [expr {$row2b - 0.18}] 1.38 $read_y
    rect poly 0.83 [expr {$read_y - 0.065}] 1.38 [expr {$read_y + 0.065}]
    poly_contact 1.105 $read_y
    rect poly 1.61 [expr {$row2b - 0.18}] 1.74 $read_y
    poly_contact 1.80 $read_y
    vwire m1 1.675 [expr {$read_y - 0.08}] [expr {$row1_p + 0.07}]
    supply_tap 1.15 [expr {$row2a + 0.5}] $left_vss_local
    supply_tap 1.06 [expr {$row2b + 0.5}] $left_vss_local
    # HOLD on Metal2 down to the latch
    via1_pad 0.40 [expr {$row2a + 0.16}]
    # HOLDB on Metal1
    rect m1 1.85 [expr {$row2b + 0.03}] 2.01 [expr {$row2b + 0.5}]

    # hold latch, crossed like the sense amplifier
    set hold_n [list {c 0 0.245} [list g $hold_nmos 0.13] c [list g $hold_nmos 0.13] {c 0.245 0}]
    set hold_p [list {c 0 0.245} [list g $hold_pmos 0.13] c [list g $hold_pmos 0.13] {c 0.245 0}]
    at 0.31 $row3_n { strip ndiff ndc $hold_n }
    at 0.31 $row3_p { strip pdiff pdc $hold_p }
    foreach x {0.785 1.295} { rect poly $x [expr {$row3_p - 0.18}] [expr {$x + 0.13}] [expr {$row3_n_top + 0.18}] }
    poly_contact 0.85 $hold_lower
    hwire m1 0.72 1.83 $hold_lower
    poly_contact 1.36 $hold_upper
    hwire m1 0.38 1.49 $hold_upper
    foreach x {0.46 1.75} { vwire m1 $x [expr {$row3_p + 0.17}] [expr {$row3_n + 0.15}] }
    via1_pad 0.40 [expr {$row3_n + 0.15}]
    vwire m2 0.40 [expr {$row3_n + 0.15}] [expr {$row2a + 0.16}] 0.20
    rect m1 1.67 [expr {$row3_n + 0.07}] 2.01 [expr {$row3_n_top + 0.05}]
    rect m1 1.85 $row3_n_top 2.01 [expr {$row2b + 0.5}]
    supply_tap 1.105 [expr {$row3_n + max(0.30, $hold_nmos) / 2}] $left_vss_local
    supply_tap 1.105 [expr {$row3_p + max(0.30, $hold_pmos) / 2}] $left_vdd_local

    # Q driver, two fingers each
    at 0.445 $row4_p { strip pdiff pdc {c {g 0.7 0.13} c {g 0.7 0.13} c} }
    at 0.445 $row4_n { strip ndiff ndc {c {g 0.35 0.13} c {g 0.35 0.13} c} }
    foreach x {0.785 1.295} { rect poly $x [expr {$row4_n - 0.18}] [expr {$x + 0.13}] $holdb_y }
    rect poly 0.785 [expr {$holdb_y - 0.15}] 1.425 [expr {$holdb_y + 0.15}]
    cut pc 1.105 $holdb_y
    hwire m1 0.975 1.83 $holdb_y
    vwire m1 1.75 [expr {$holdb_y - 0.08}] [expr {$row3_p + 0.17}]
    foreach x {0.595 1.615} { vwire m1 $x $q_y [expr {$row4_p + 0.20}] }
    hwire m1 0.515 1.695 $q_y
    supply_tap 1.105 [expr {$row4_p + 0.35}] $left_vdd_local
    supply_tap 1.105 [expr {$row4_n + 0.175}] $left_vss_local 0.12
}
set read_y_global $read_y
hwire m1 0 [expr {$data_x + 1.235}] $read_y
pin RD m1 0.30 $read_y
pin Q m1 [expr {$data_x + 1.105}] $q_y

# wells and their taps
set sense_well_bottom [expr {$latch_p_bottom - 0.39}]
rect nwell 0.02 [expr {$row1_p - 0.31}] [expr {$data_x + $cell_width + 0.20}] [expr {$row1_n - 0.31}]
well_tap [expr {$row1_p + 0.20}]
rect nwell 0.02 [expr {$row4_p - 0.31}] [expr {$data_x + $cell_width + 0.20}] [expr {$row3_n - 0.31}]
well_tap [expr {$row3_p + max(0.30, $hold_pmos) / 2}]
well_tap [expr {$row4_p + 0.35}]
substrate_tap [expr {$row2a + 0.5}]
substrate_tap [expr {$row2b + 0.5}]
substrate_tap $vss_low

# Replica periphery: FS jumper, lane ends and the fast set

# FS is also run down the set generators' side, so join the two at the foot
set jumper_y -0.60
hwire m1 [expr {$lane(setgen_fs) - 0.155}] [expr {$lane(fs) + 0.155}] $jumper_y 0.21
cut via1 $lane(setgen_fs) $jumper_y
cut via1 $lane(fs) $jumper_y
vwire m2 $lane(fs) 0 [expr {$jumper_y - 0.155}] 0.20
foreach name {dummy_vdd setgen_vss setgen_vdd} { vwire m2 $lane($name) 0 -0.30 0.20 }

# One tier of the fast set: PMOS strips under a VDD rail, routing tracks on
# Metal2, NMOS strips over a VSS rail. Strips are {x items nets}; nets name
# each item (- for none), and every gate and signal contact goes to its
# net's track, so the contact-to-gate gap is widened to clear those vias.
set fast_spacing 0.28
proc fast_tier {top pmos nmos tracks} {
    set height_p 0.30
    foreach strip $pmos {
        foreach item [lindex $strip 1] { if {[lindex $item 0] eq "g"} { set height_p [expr {max($height_p, [lindex $item 1])}] } }
    }
    set height_n 0.30
    foreach strip $nmos {
        foreach item [lindex $strip 1] { if {[lindex $item 0] eq "g"} { set height_n [expr {max($height_n, [lindex $item 1])}] } }
    }
    set p_bottom [expr {$top - 0.45 - $height_p}]
    set index 0
    foreach net $tracks {
        set track($net) [expr {$p_bottom - 0.40 - 0.45 * $index}]
        set reach($net) {}
        incr index
    }
    set n_bottom [expr {$track([lindex $tracks end]) - 0.40 - $height_n}]
    set bottom [expr {$n_bottom - 0.45}]
    set left 1e9
    set right -1e9
    foreach side {p n} strips [list $pmos $nmos] base [list $p_bottom $n_bottom] {
        foreach strip $strips {
            lassign $strip x items nets
            at $x $base { set result [strip [expr {$side eq "p" ? "pdiff" : "ndiff"}] [expr {$side eq "p" ? "pdc" : "ndc"}] $items $::fast_spacing] }
            set left [expr {min($left, $x)}]
            set right [expr {max($right, $x + [dict get $result length])}]
            set gate 0
            set contact 0
            foreach item $items net $nets {
                set kind [lindex $item 0]
                if {$kind eq "g"} {
                    lassign [lindex [dict get $result gates] $gate] u1 u2 width
                    incr gate
                    set gx [expr {$x + ($u1 + $u2) / 2}]
                    set half [expr {($u2 - $u1) / 2}]
                    if {$side eq "p"} {
                        rect poly [expr {$gx - $half}] $track($net) [expr {$gx + $half}] [expr {$base + $width + 0.18}]
                    } else {
                        rect poly [expr {$gx - $half}] [expr {$base - 0.18}] [expr {$gx + $half}] $track($net)
                    }
                    lappend gates($net) $gx
                    lappend reach($net) $gx
                } elseif {$kind eq "c"} {
                    lassign [lindex [dict get $result contacts] $contact] u low high
                    incr contact
                    set cx [expr {$x + $u}]
                    if {$net eq "VDD"} {
                        vwire m1 $cx [expr {$base + $low}] $top
                    } elseif {$net eq "VSS"} {
                        vwire m1 $cx $bottom [expr {$base + $high}]
                    } elseif {$net ne "-"} {
                        set y $track($net)
                        if {$side eq "p"} {
                            vwire m1 $cx [expr {$y - 0.155}] [expr {$base + $high}]
                        } else {
                            vwire m1 $cx [expr {$base + $low}] [expr {$y + 0.155}]
                        }
                        rect m1 [expr {$cx - 0.105}] [expr {$y - 0.155}] [expr {$cx + 0.105}] [expr {$y + 0.155}]
                        cut via1 $cx $y
                        lappend reach($net) $cx
                    }
                }
            }
        }
    }
    # gate contacts, each with a via to its track
    foreach net [array names gates] {
        foreach gx [lsort -unique -real $gates($net)] {
            set y $track($net)
            rect poly [expr {$gx - 0.15}] [expr {$y - 0.15}] [expr {$gx + 0.15}] [expr {$y + 0.15}]
            cut pc $gx $y
            cut via1 $gx $y
            rect m1 [expr {$gx - 0.13}] [expr {$y - 0.175}] [expr {$gx + 0.13}] [expr {$y + 0.175}]
        }
    }
    # supplies
    hwire m1 [expr {$left - 0.1}] [expr {$::lane(right_vdd) + 0.155}] $top 0.30
    cut via1 $::lane(right_vdd) $top
    hwire m1 [expr {$left - 0.1}] [expr {$::lane(right_vss) + 0.155}] $bottom 0.30
    cut via1 $::lane(right_vss) $bottom
    rect nwell [expr {$left - 0.40}] [expr {$p_bottom - 0.31}] [expr {$::lane(right_vdd) - 0.45}] [expr {$top + 0.40}]
    set tap [expr {$right + 0.60}]
    rect nsd $tap [expr {$top - 0.15}] [expr {$tap + 0.42}] [expr {$top + 0.15}]
    cut nsc [expr {$tap + 0.21}] $top
    rect psd $tap [expr {$bottom - 0.25}] [expr {$tap + 0.44}] [expr {$bottom + 0.25}]
    cut psc [expr {$tap + 0.22}] $bottom
    return [dict create tracks [array get track] reach [array get reach] bottom $bottom]
}

# Metal2 track spanning the given x, with room for via end caps
proc track {tier net {extra {}}} {
    set y [dict get $tier tracks $net]
    set xs [concat [dict get $tier reach $net] $extra]
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.155}]
    set high [expr {max([tcl::mathfunc::max {*}$xs] + 0.155, $low + 0.75)}]
    hwire m2 $low $high $y 0.20
    return $y
}

proc device {name} { return [list g {*}[set ::fast_$name]] }

# Gate centres of a strip that is not drawn
proc gate_centres {items} {
    set result [strip ndiff ndc $items $::fast_spacing 0]
    return [lmap gate [dict get $result gates] {expr {([lindex $gate 0] + [lindex $gate 1]) / 2}}]
}

# Tier A: FS precharge, FS detector, set gate
set fast_left 4.80
set s1p [list c [device mpf] c [device mpt] c]
set s1n [list c [device mnt] c [device mntr] c]
set s1n_x [expr {$fast_left + [lindex [gate_centres $s1p] 1] - [lindex [gate_centres $s1n] 0]}]
set s2_x [expr {max($fast_left + [strip_length $s1p $fast_spacing], $s1n_x + [strip_length $s1n $fast_spacing]) + 0.30}]
set s2p [list c [device mp3a] c [device mp3b] c]
set s2n [list c [device mn3a] c [device mn3b] c]
set tier_a [fast_tier -3.50 \
    [list [list $fast_left $s1p {FS PREB VDD FS FSLOW}] [list $s2_x $s2p {FSETB FSLOW VDD PREB FSETB}]] \
    [list [list $s1n_x $s1n {VSS FS FSLOW PRE VSS}] [list $s2_x $s2n {FSETB FSLOW - PREB VSS}]] \
    {FS PREB FSLOW FSETB PRE}]

# Tier B: PRE inverter, SET reset and the fast-set PMOS
set fingers [expr {int(ceil([lindex $fast_mpfs 0] / 2.5 - 1e-6))}]
set finger [list g [expr {[lindex $fast_mpfs 0] / $fingers}] [lindex $fast_mpfs 1]]
set s3p [list c [device mpr] c]
set s3n [list c [device mnr] c [device mnrst] c]
set s4_x [expr {$fast_left + max([strip_length $s3p $fast_spacing], [strip_length $s3n $fast_spacing]) + 0.30}]
set s4p {c}
set s4_nets {SET}
for {set f 0} {$f < $fingers} {incr f} {
    lappend s4p $finger c
    lappend s4_nets FSETB [expr {$f % 2 ? "SET" : "VDD"}]
}
set tier_b [fast_tier [expr {[dict get $tier_a bottom] - 1.0}] \
    [list [list $fast_left $s3p {PRE PREB VDD}] [list $s4_x $s4p $s4_nets]] \
    [list [list $fast_left $s3n {PRE PREB VSS PRE SET}]] \
    {PREB FSETB PRE SET}]

# tracks and the nets that join them from outside
set preb_x 4.25
set preb_b [track $tier_b PREB $preb_x]
track $tier_a PREB $preb_x
hwire m1 [expr {$data_x + 0.40}] [expr {$preb_x + 0.155}] $preb_y
via1_pad $preb_x $preb_y
vwire m2 $preb_x $preb_y $preb_b 0.20
set fs_y [track $tier_a FS $lane(setgen_fs)]
vwire m2 $lane(setgen_fs) 0 $fs_y 0.20
set fslow_y [track $tier_a FSLOW]
pin FSLOW m2 [lindex [dict get $tier_a reach FSLOW] 0] $fslow_y
set link_x [tcl::mathfunc::max {*}[dict get $tier_a reach FSETB]]
set upper_fsetb [track $tier_a FSETB]
set lower_fsetb [track $tier_b FSETB $link_x]
via2_pad $link_x $upper_fsetb
via2_pad $link_x $lower_fsetb
vwire m3 $link_x $lower_fsetb $upper_fsetb 0.20
set pre_x [lindex [dict get $tier_a reach PRE] 0]
set upper_pre [track $tier_a PRE]
set lower_pre [track $tier_b PRE $pre_x]
via2_pad $pre_x $upper_pre
via2_pad $pre_x $lower_pre
vwire m3 $pre_x $lower_pre $upper_pre 0.20
set set_y [track $tier_b SET $lane(setgen_set)]
vwire m2 $lane(setgen_set) 0 $set_y 0.20
foreach name {right_vdd right_vss} { vwire m2 $lane($name) 0 [expr {[dict get $tier_b bottom] - 0.155}] 0.20 }
pin SET m2 $lane(setgen_set) [expr {$array_top + 0.10}]
pin WLF m2 $lane(setgen_wlf) [expr {$array_top + 0.10}]

# Left trunks run down the periphery
set periphery_bottom [expr {$q_y - 0.6}]
vwire m2 $lane(left_vdd) 0 $periphery_bottom 0.20
vwire m2 $lane(left_vss) 0 $periphery_bottom 0.20
rect nwell 0.02 $sense_well_bottom [expr {$data_x + $cell_width + 0.20}] $well_top

save column_far
select top cell
expand
gds write column_far
quit -noprompt
