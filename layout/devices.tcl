# Shared layout procedures

namespace eval layout {
    # Poly contact centre beyond the diffusion edge, as the kit's generators draw it
    variable gate_contact {nfet_g5v0d10v5 0.275 pfet_g5v0d10v5 0.32}
    variable taps {p {mvpsd mvpsc} n {mvnsd mvnsc}}
    variable cells {}
    variable channels {}
    variable tracks {}
    variable points {}
}

# Snap microns to the 5 nm grid
proc layout::grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Paint one rectangle
proc layout::rect {layer x1 y1 x2 y2} {
    set left [grid [expr {min($x1, $x2)}]]
    set right [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top [grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Measure fingers
proc layout::pitch {l} {
    # Fingers share one 0.17 um contact with 0.06 um of diffusion each side.
    return [expr {$l + 0.29}]
}

proc layout::width {l nf} {
    return [expr {$nf * [pitch $l] + 0.29}]
}

proc layout::reach {model w} {
    variable gate_contact
    return [expr {$w / 2.0 + [dict get $gate_contact $model]}]
}

proc layout::half_height {model w} {
    # Poly reaches 0.165 um past the gate contact centre.
    return [expr {[reach $model $w] + 0.165}]
}

# Draw one generator device in its own cell, bare of metal1 if asked
proc layout::device {model w l nf {bare 0} {extra {}}} {
    variable cells
    set type sky130_fd_pr__$model
    set parameters [dict merge [sky130::${type}_defaults] \
        [list w $w l $l nf $nf guard 0] $extra]
    if {$bare} {
        dict set parameters viasrc 0
        dict set parameters viadrn 0
        dict set parameters viagate 0
    }
    set parameters [sky130::${type}_check $parameters]
    set name ${type}_[magic::get_gencell_hash $parameters]
    if {$name ni $cells} {
        cellname create $name
        pushstack $name
        sky130::${type}_draw $parameters
        property library sky130
        property gencell $type
        property parameters $parameters
        popstack
        lappend cells $name
    }
    return $name
}

# Find the channel centre of a device cell
proc layout::channel {cell} {
    variable channels
    # Measure it, because the generator centres the whole cell on the origin
    # and so moves the channel when one gate contact is left off.
    if {![dict exists $channels $cell]} {
        set saved [units]
        units microns
        pushstack $cell
        box values -1000 -1000 1000 1000
        select clear
        select area mvnmos,mvpmos
        lassign [select bbox] left bottom right top
        select clear
        popstack
        units {*}$saved
        dict set channels $cell [expr {($bottom + $top) / 2.0}]
    }
    return [dict get $channels $cell]
}

# Place a cell by its origin
proc layout::place {cell x y} {
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

# Drop vias with their metal pads
proc layout::via1 {x y {along y}} {
    if {$along eq "y"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc layout::via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Record a metal2 track point
proc layout::track {net y x} {
    variable tracks
    variable points
    lappend points $x
    set key [list $net [grid $y]]
    if {[dict exists $tracks $key]} {
        lassign [dict get $tracks $key] left right
        dict set tracks $key [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
    } else {
        dict set tracks $key [list $x $x]
    }
}

# Paint every track, 0.3 um past its outer vias
proc layout::paint_tracks {} {
    variable tracks
    dict for {key span} $tracks {
        lassign $key net y
        lassign $span left right
        rect m2 [expr {$left - 0.3}] [expr {$y - 0.15}] [expr {$right + 0.3}] [expr {$y + 0.15}]
    }
}

# Draw a tap strip: diffusion, contact, li, mcon and metal1
proc layout::tap_strip {kind x1 y1 x2 y2} {
    variable taps
    lassign [dict get $taps $kind] diffusion contact
    rect $diffusion $x1 $y1 $x2 $y2
    # Keep cuts 0.6 um short of the ends, so crossing strips keep cut spacing.
    if {abs($x2 - $x1) > abs($y2 - $y1)} {
        set mid [expr {($y1 + $y2) / 2.0}]
        set left [expr {min($x1, $x2) + 0.6}]
        set right [expr {max($x1, $x2) - 0.6}]
        rect $contact $left [expr {$mid - 0.085}] $right [expr {$mid + 0.085}]
        rect li $x1 [expr {$mid - 0.085}] $x2 [expr {$mid + 0.085}]
        rect mcon $left [expr {$mid - 0.085}] $right [expr {$mid + 0.085}]
        rect m1 $x1 [expr {$mid - 0.145}] $x2 [expr {$mid + 0.145}]
    } else {
        set mid [expr {($x1 + $x2) / 2.0}]
        set bottom [expr {min($y1, $y2) + 0.6}]
        set top [expr {max($y1, $y2) - 0.6}]
        rect $contact [expr {$mid - 0.085}] $bottom [expr {$mid + 0.085}] $top
        rect li [expr {$mid - 0.085}] $y1 [expr {$mid + 0.085}] $y2
        rect mcon [expr {$mid - 0.085}] $bottom [expr {$mid + 0.085}] $top
        rect m1 [expr {$mid - 0.145}] $y1 [expr {$mid + 0.145}] $y2
    }
}

# Draw a tap ring through the given strip centres, with cross bars
proc layout::tap_ring {kind left right levels} {
    set half 0.205
    set bottom [lindex $levels 0]
    set top [lindex $levels end]
    foreach x [list $left $right] {
        tap_strip $kind [expr {$x - $half}] [expr {$bottom - $half}] \
            [expr {$x + $half}] [expr {$top + $half}]
    }
    foreach y $levels {
        tap_strip $kind [expr {$left - $half}] [expr {$y - $half}] \
            [expr {$right + $half}] [expr {$y + $half}]
    }
}

# List the source and drain nets of a row that need their own track
proc layout::row_nets {segments rail} {
    set nets {}
    set last [expr {[llength $segments] - 1}]
    set index 0
    foreach segment $segments {
        lassign $segment columns gates
        set nf [llength $gates]
        set k 0
        foreach net $columns {
            set outer [expr {($index == 0 && $k == 0) || ($index == $last && $k == $nf)}]
            set tied [expr {($k == 0 && [lindex $gates 0] eq $rail) \
                || ($k == $nf && [lindex $gates end] eq $rail)}]
            set needs [expr {$net ne $rail || !($outer || $tied)}]
            if {$needs && $net ni $nets} {lappend nets $net}
            incr k
        }
        incr index
    }
    return $nets
}

proc layout::row_gates {segments rail} {
    set nets {}
    foreach segment $segments {
        foreach net [lindex $segment 1] {
            if {$net ne $rail && $net ni $nets} {lappend nets $net}
        }
    }
    return $nets
}

# Decide whether centred source and drain tracks crowd the gate tracks
proc layout::row_narrow {model w segments rail} {
    set count [llength [row_nets $segments $rail]]
    if {$count == 0} {return 0}
    set offset [expr {($count - 1) * 0.25}]
    set gate [expr {[reach $model $w] + 0.015}]
    # Compare metal2 tracks, then the metal1 pads of their via1s
    set tracks [expr {$offset + 0.15 + 0.14 <= $gate - 0.15 + 1e-6}]
    set pads [expr {$offset + 0.16 + 0.14 <= $gate - 0.13 + 1e-6}]
    return [expr {!($tracks && $pads)}]
}

# Measure what a row draws above and below its centre
proc layout::row_extent {model w l segments {rail ""}} {
    set half [half_height $model $w]
    if {![row_narrow $model $w $segments $rail]} {
        return [list $half $half]
    }
    set above $half
    if {[llength [row_gates $segments $rail]] > 1} {
        set above [expr {[reach $model $w] + 0.515 + 0.16}]
    }
    set count [llength [row_nets $segments $rail]]
    set below [expr {$w / 2.0 + 0.45 + 0.5 * ($count - 1) + 0.16}]
    return [list $above $below]
}

# Draw a row of devices centred on x = 0, left to right
#   segments: one {columns gates} per device, with the net of each contact
#   and of each finger; a finger on the rail is a shorted dummy
#   edge: centre of the tap strips at each side, which carry the rail
# A narrow row drops the bottom gate contacts, takes its second gate net
# up to a track above the first and its sources and drains down to tracks
# below the devices.
proc layout::row {model w l segments rail y edge {name ""}} {
    set pitch [pitch $l]
    set reach [reach $model $w]
    set left [expr {-[row_width $l $segments] / 2.0}]
    set last [expr {[llength $segments] - 1}]
    set name [expr {$name eq "" ? "$model row at y [grid $y]" : "row $name"}]

    # Assign source and drain tracks
    set nets [row_nets $segments $rail]
    set narrow [row_narrow $model $w $segments $rail]
    set extra [expr {$narrow ? {botc 0} : {}}]
    set offsets {}
    set count [llength $nets]
    foreach net $nets {
        set rank [lsearch $nets $net]
        if {$narrow} {
            dict set offsets $net [expr {-$w / 2.0 - 0.45 - 0.5 * $rank}]
        } else {
            dict set offsets $net [expr {(($count - 1) / 2.0 - $rank) * 0.5}]
        }
    }

    # Refuse a third gate net, which has no track
    if {[llength [row_gates $segments $rail]] > 2} {
        error "$name has more than two gate nets"
    }

    # Place devices and connect them
    set keys {}
    set span {}
    set gate_nets {}
    set index 0
    foreach segment $segments {
        lassign $segment columns gates
        set nf [llength $gates]
        set centre [expr {$left + [width $l $nf] / 2.0}]
        # Tie whole dummies on li to keep rail metal1 away from the drains.
        set dummy [expr {[lsort -unique [concat $columns $gates]] eq [list $rail]}]
        set layer [expr {$dummy ? "li" : "m1"}]
        set cell [device $model $w $l $nf $dummy $extra]
        place $cell $centre [expr {$narrow ? $y - [channel $cell] : $y}]
        set first [expr {$centre - $nf * $pitch / 2.0}]

        # Connect gates, first net on top and second below or, in a narrow row, above it
        set f 0
        foreach net $gates {
            set x [expr {$first + ($f + 0.5) * $pitch}]
            if {$net eq $rail} {
                # Tie a dummy gate to an outer contact only; an inner one would crowd the next gate.
                set sides {}
                if {$f == 0} {lappend sides -1}
                if {$f == $nf - 1} {lappend sides 1}
                if {$sides eq {}} {error "dummy finger $f of $nf is not at a device end"}
                foreach side $sides {
                    set column [expr {$side == -1 ? $f : $f + 1}]
                    if {[lindex $columns $column] ne $rail} {error "dummy finger $f is not beside the rail"}
                    set inner [expr {$x + $side * max($l / 2.0 - 0.5, 0)}]
                    set outer [expr {$x + $side * ($pitch / 2.0 + 0.115)}]
                    rect $layer $inner [expr {$y + $w / 2.0 - 0.3}] $outer [expr {$y + $reach + 0.085}]
                }
            } else {
                if {$net ni $gate_nets} {lappend gate_nets $net}
                if {[lsearch $gate_nets $net] == 0} {
                    set gy [expr {$y + $reach + 0.015}]
                    via1 $x $gy x
                } elseif {$narrow} {
                    # Strap up from the top contact, since the bottom one is left off
                    set gy [expr {$y + $reach + 0.515}]
                    rect m1 [expr {$x - 0.13}] [expr {$y + $reach}] [expr {$x + 0.13}] $gy
                    via1 $x $gy y
                } else {
                    set gy [expr {$y - $reach - 0.015}]
                    via1 $x $gy x
                }
                track $net $gy $x
                lappend keys [list $net $gy]
                lappend span $x
            }
            incr f
        }

        # Connect sources and drains
        set k 0
        foreach net $columns {
            set x [expr {$first + $k * $pitch}]
            set outer [expr {($index == 0 && $k == 0) || ($index == $last && $k == $nf)}]
            if {$net eq $rail && $outer} {
                # Bridge an end contact straight to the side strip
                set side [expr {$k == 0 ? -1 : 1}]
                rect $layer $x [expr {$y - 0.3}] [expr {$side * $edge}] [expr {$y + 0.3}]
            } elseif {[dict exists $offsets $net]} {
                set ty [expr {$y + [dict get $offsets $net]}]
                if {$narrow} {
                    # Strap down past the device to a track below it
                    rect m1 [expr {$x - 0.13}] $ty [expr {$x + 0.13}] $y
                }
                via1 $x $ty y
                track $net $ty $x
                if {$net eq $rail} {
                    foreach side [list -$edge $edge] {
                        via1 $side $ty y
                        track $net $ty $side
                    }
                } else {
                    lappend keys [list $net $ty]
                    lappend span $x
                }
            }
            incr k
        }
        set left [expr {$left + [width $l $nf] + 0.4}]
        incr index
    }

    # Run every signal track over the whole row, so paired nets load alike
    if {$span ne {}} {
        set low [tcl::mathfunc::min {*}$span]
        set high [tcl::mathfunc::max {*}$span]
        foreach key $keys {
            lassign $key net ty
            track $net $ty $low
            track $net $ty $high
        }
    }
}

# Stack strips and rows from a bottom edge, returning their centres
#   measure: a command that gives {above below} of a row
proc layout::stack {items bottom measure} {
    set centres {}
    set y $bottom
    set previous ""
    foreach item $items {
        if {$item eq "strip"} {
            set above 0.205
            set below 0.205
        } else {
            lassign [{*}$measure $item] above below
        }
        if {$previous eq ""} {
            set gap 0
        } elseif {$previous eq "strip" || $item eq "strip"} {
            set gap 0.3
        } else {
            set gap 0.4
        }
        set y [expr {$y + $gap + $below}]
        lappend centres $y
        set y [expr {$y + $above}]
        set previous [expr {$item eq "strip" ? "strip" : "row"}]
    }
    return $centres
}

# Measure a row, devices 0.4 um apart
proc layout::row_width {l segments} {
    set total -0.4
    foreach segment $segments {
        set total [expr {$total + [width $l [llength [lindex $segment 1]]] + 0.4}]
    }
    return $total
}

# Label a port or a probed net on metal
proc layout::pin {name layer x1 y1 x2 y2 {index 0} {use signal}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index > 0} {
        port make $index
        port use $use
        port class inout
    }
}
