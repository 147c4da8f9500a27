# Transconductor layout

# Build inside a catch, so an error ends Magic instead of leaving it at its prompt
if {[catch {
    # Load procedures and sizing
    set root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root layout devices.tcl]
    package require json
    set handle [open [file join $root designs sky130 rrcomp.json]]
    set sizing [dict get [json::json2dict [read $handle]] rrgm]
    close $handle
    puts "rrgm: sizes from designs/sky130/rrcomp.json"

    # Nets that a bench of rrgm probes, labelled in the top cell beside the ports
    set labelled {fp1 fp2 fn1 fn2 md out bias1 bias2 biasn biasp nr rref_top}

    # Index instances by name
    set devices [dict get $sizing devices]
    set ports [dict get $sizing ports]
    set nets {}
    set expected {}
    foreach instance [dict get $sizing instances] {
        dict set nets [dict get $instance name] $instance
        if {[dict get $instance kind] ne "cell"} {lappend expected [dict get $instance name]}
    }
    set drawn {}

    # Read one device, split into equal fingers, or into halves on the grid
    proc geometry {devices nets name fingers {half ""}} {
        if {![dict exists $nets $name]} {error "the design has no instance $name"}
        set device [dict get $devices [dict get [dict get $nets $name] device]]
        if {[dict get $device units] != 1 || [dict get $device series] != 1} {
            error "$name has [dict get $device units] units and [dict get $device series] in series, the layout draws one"
        }
        set w [expr {[dict get $device w] / $fingers}]
        if {$half ne ""} {
            # Give the two rows of a halved device the grid points either side of w/2
            set low [expr {floor([dict get $device w] * 50.0 + 1e-6) / 100.0}]
            set w [expr {$half eq "low" ? $low : [dict get $device w] - $low}]
        }
        # Refuse a finger off the 10 nm grid, since the generator centres its diffusion on the origin.
        set unit [format %.2f [expr {round($w * 100.0) / 100.0}]]
        if {abs($w - $unit) > 1e-6} {error "$name is $w um wide per finger, off the 10 nm grid"}
        if {$unit < 0.42} {error "$name is $w um wide per finger, under 0.42 um"}
        return [list [dict get $device model] $unit [dict get $device l]]
    }

    # Choose the fewest fingers on the grid that keep a tall device near its taps
    proc fingers {devices nets name} {
        set w [dict get [dict get $devices [dict get [dict get $nets $name] device]] w]
        foreach most {12.0 25.0} {
            for {set count 1} {$count <= 16} {incr count} {
                set unit [expr {$w / $count}]
                if {$unit <= $most && abs($unit * 100.0 - round($unit * 100.0)) < 1e-6} {return $count}
            }
        }
        error "$name of $w um splits into no fingers of at most 25 um on the 10 nm grid"
    }

    proc terminals {nets name} {
        if {![dict exists $nets $name]} {error "the design has no instance $name"}
        set instance [dict get $nets $name]
        if {[dict get $instance kind] ne "mos"} {error "$name is not a transistor"}
        return [dict get $instance nets]
    }

    # Build row segments from instances
    proc dummy {rail} {
        return [list [list $rail $rail] [list $rail]]
    }

    proc shared {nets a b} {
        lassign [terminals $nets $a] ad ag as
        lassign [terminals $nets $b] bd bg bs
        if {$as eq $bs} {return [list [list $ad $as $bd] [list $ag $bg]]}
        if {$ad eq $bd} {return [list [list $as $ad $bs] [list $ag $bg]]}
        error "$a and $b share no source or drain"
    }

    proc alone {nets a {flip 0}} {
        lassign [terminals $nets $a] ad ag as
        if {$flip} {return [list [list $as $ad] [list $ag]]}
        return [list [list $ad $as] [list $ag]]
    }

    proc fingered {nets a count} {
        lassign [terminals $nets $a] ad ag as
        set columns [list $ad]
        set gates {}
        for {set f 1} {$f <= $count} {incr f} {
            lappend columns [expr {$f % 2 ? $as : $ad}]
            lappend gates $ag
        }
        return [list $columns $gates]
    }

    # Make a row of one geometry, recording what it draws
    proc row_item {devices nets rail names fingers segments {half ""}} {
        upvar drawn drawn
        set geometries [lsort -unique [lmap name $names {geometry $devices $nets $name $fingers $half}]]
        if {[llength $geometries] != 1} {error "[join $names {, }] differ in size and cannot share a row"}
        foreach name $names {
            lassign [terminals $nets $name] d g s b
            if {$b ne $rail} {error "$name has its body on $b, not on the row's rail $rail"}
            if {$name ni $drawn} {lappend drawn $name}
        }
        return [concat [lindex $geometries 0] [list rail $rail segments $segments group [join $names " "]]]
    }

    proc single {devices nets rail name} {
        upvar drawn drawn
        set count [fingers $devices $nets $name]
        if {$count == 1} {
            return [row_item $devices $nets $rail [list $name] 1 [list [alone $nets $name]]]
        }
        return [row_item $devices $nets $rail [list $name] $count [list [fingered $nets $name $count]]]
    }

    # Measure an item above and below its centre
    proc item_extent {item} {
        lassign $item model w l
        set options [lrange $item 3 end]
        return [layout::row_extent $model $w $l [dict get $options segments] [dict get $options rail]]
    }

    proc row_span {item} {
        lassign $item model w l
        set options [lrange $item 3 end]
        return [expr {[layout::row_width $l [dict get $options segments]] / 2.0}]
    }

    # Choose spine columns clear of every via1 and of spines already taken
    proc spine_slots {names half centre taken} {
        set chosen {}
        foreach net $names {
            set found ""
            for {set x [expr {-$half + 0.5}]} {$x <= $half - 0.5} {set x [expr {$x + 0.05}]} {
                set clear 1
                foreach point $layout::points {
                    if {abs($x - $point) < 0.55} {set clear 0; break}
                }
                foreach other [concat [dict values $chosen] [lmap t $taken {expr {$t - $centre}}]] {
                    if {abs($x - $other) < 0.75} {set clear 0; break}
                }
                if {$clear} {set found $x; break}
            }
            if {$found eq ""} {error "no room for a spine of $net"}
            dict set chosen $net $found
        }
        return $chosen
    }

    # Measure a ring of rows: its rail, spine nets and half width inside the strips
    proc measure_tile {items} {
        set rails {}
        set names {}
        set widest 0
        foreach item $items {
            if {$item eq "strip"} continue
            set options [lrange $item 3 end]
            lappend rails [dict get $options rail]
            set widest [expr {max($widest, [row_span $item])}]
            set members {}
            foreach segment [dict get $options segments] {set members [concat $members {*}$segment]}
            foreach net $members {
                if {$net ne [dict get $options rail] && $net ni $names} {lappend names $net}
            }
        }
        if {[llength [lsort -unique $rails]] != 1} {error "a tile mixes the rails [lsort -unique $rails]"}
        return [list [lindex $rails 0] $names [expr {max($widest, 0.8 * [llength $names] + 1.0)}]]
    }

    # Give the outer half width of a tile, wells included
    proc outer_half {kind half} {
        return [expr {$half + 0.4 + 0.41 + ($kind eq "n" ? 0.33 : 0)}]
    }

    # Draw a ring of rows as its own cell, for a parent that places it at x = centre
    proc ring_tile {name kind items half centre taken} {
        lassign [measure_tile $items] rail names
        set edge [expr {$half + 0.4 + 0.205}]

        cellname create $name
        pushstack $name
        set layout::tracks {}
        set layout::points {}
        set centres [layout::stack $items 0 ::item_extent]

        # Draw rows and the ring
        set levels {}
        set notes {}
        foreach item $items y $centres {
            if {$item eq "strip"} {
                lappend levels $y
                continue
            }
            lassign $item model w l
            set options [lrange $item 3 end]
            lappend notes [list $y [dict get $options group]]
            layout::row $model $w $l [dict get $options segments] $rail $y $edge [dict get $options group]
        }
        layout::tap_ring $kind -$edge $edge $levels
        set outer [expr {$edge + 0.205}]
        set bottom [expr {[lindex $levels 0] - 0.205}]
        set top [expr {[lindex $levels end] + 0.205}]
        if {$kind eq "n"} {
            layout::rect nwell [expr {-$outer - 0.33}] [expr {$bottom - 0.33}] [expr {$outer + 0.33}] [expr {$top + 0.33}]
        }

        # Drop via2 where each spine crosses a track of its net
        set spines {}
        if {[catch {spine_slots $names $half $centre $taken} chosen]} {
            popstack
            cellname delete $name
            return ""
        }
        dict for {net x} $chosen {
            set low ""
            set high ""
            dict for {key span} $layout::tracks {
                lassign $key track y
                if {$track ne $net} continue
                layout::via2 $x $y
                layout::track $net $y $x
                set low [expr {$low eq "" ? $y : min($low, $y)}]
                set high [expr {$high eq "" ? $y : max($high, $y)}]
            }
            if {$low eq ""} {error "net $net of tile $name has no track"}
            dict set spines $net [list [expr {$x + $centre}] $low $high]
        }
        layout::paint_tracks
        popstack
        return [dict create name $name half [expr {$outer + ($kind eq "n" ? 0.33 : 0)}] \
            bottom [expr {$bottom - ($kind eq "n" ? 0.33 : 0)}] top [expr {$top + ($kind eq "n" ? 0.33 : 0)}] \
            levels $levels spines $spines centre $centre notes $notes]
    }

    # Measure the resistor's half width inside its strips
    proc resistor_half {count} {
        return [expr {max(($count + 1) * 2.11 / 2.0 + 0.635 + 0.6, 2.6)}]
    }

    # Draw the reference resistor as a string of equal bars between dummies
    proc resistor_tile {name sizing nets centre taken} {
        upvar drawn drawn
        set resistor [dict get $sizing resistor]
        set count [dict get $resistor segments]
        set length [dict get $resistor segment_l]
        set model [dict get $resistor model]
        if {$model ne "sky130_fd_pr__res_high_po_0p35"} {error "the layout draws res_high_po_0p35, not $model"}

        # Follow the string from rref_top to vss
        set chain {}
        set net rref_top
        for {set k 1} {$k <= $count} {incr k} {
            set bar RR$k
            if {![dict exists $nets $bar]} {error "the design has no resistor $bar"}
            lassign [dict get [dict get $nets $bar] nets] a b body
            if {$a ne $net || $body ne "vss"} {error "$bar does not continue the string from $net"}
            lappend chain $a
            set net $b
            lappend drawn $bar
        }
        if {$net ne "vss"} {error "the resistor string ends on $net, not on vss"}
        lappend chain vss

        cellname create $name
        pushstack $name
        set layout::tracks {}
        set layout::points {}
        set parameters [dict merge [sky130::${model}_defaults] [list l $length guard 0 nx 1 m 1]]
        set parameters [sky130::${model}_check $parameters]
        set bar ${model}_[magic::get_gencell_hash $parameters]
        cellname create $bar
        pushstack $bar
        sky130::${model}_draw $parameters
        property library sky130
        property gencell $model
        property parameters $parameters
        popstack

        # Place bars 2.11 um apart, dummies at both ends
        set pitch 2.11
        set bars [expr {$count + 2}]
        set half [resistor_half $count]
        set edge [expr {$half + 0.4 + 0.205}]
        set body [expr {$length / 2.0 + 2.28}]
        set middle [expr {0.41 + 1.0 + $body}]
        set top [expr {$middle + $body + 1.0 + 0.205}]
        set end [expr {$length / 2.0 + 1.0}]
        set xs {}
        for {set k 0} {$k < $bars} {incr k} {
            set x [expr {($k - ($bars - 1) / 2.0) * $pitch}]
            lappend xs $x
            layout::place $bar $x $middle
        }

        # Join the string at alternate ends and tie the dummies
        for {set k 1} {$k < $count} {incr k} {
            set y [expr {$middle + ($k % 2 ? $end : -$end)}]
            layout::rect m1 [expr {[lindex $xs $k] - 0.125}] [expr {$y - 0.15}] [expr {[lindex $xs [expr {$k + 1}]] + 0.125}] [expr {$y + 0.15}]
        }
        foreach k [list 0 [expr {$bars - 1}]] side [list -1 1] {
            foreach y [list [expr {$middle - $end}] [expr {$middle + $end}]] {
                layout::rect m1 [lindex $xs $k] [expr {$y - 0.15}] [expr {$side * $edge}] [expr {$y + 0.15}]
            }
        }
        set last [expr {$count % 2 ? $middle + $end : $middle - $end}]
        layout::rect m1 [expr {[lindex $xs $count] - 0.125}] [expr {$last - 0.15}] [lindex $xs end] [expr {$last + 0.15}]
        layout::via1 [lindex $xs 1] [expr {$middle - $end}] y
        layout::track rref_top [expr {$middle - $end}] [lindex $xs 1]
        layout::tap_ring p -$edge $edge [list 0.205 $top]

        # Take rref_top to its spine
        set spines {}
        dict for {net x} [spine_slots {rref_top} $half $centre $taken] {
            set y [expr {$middle - $end}]
            layout::via2 $x $y
            layout::track $net $y $x
            dict set spines $net [list [expr {$x + $centre}] $y $y]
        }
        layout::paint_tracks
        popstack
        return [dict create name $name half [expr {$edge + 0.205}] bottom 0 top [expr {$top + 0.205}] \
            levels [list 0.205 $top] spines $spines centre $centre notes [list [list $middle "RR1 to RR$count"]]]
    }

    # Draw the start-up branch only where the design has it
    set startup_p {}
    set startup_n {}
    if {[dict exists $nets MSU2]} {set startup_p [list [single $devices $nets vdd MSU2] strip]}
    if {[dict exists $nets MSU1]} {lappend startup_n [single $devices $nets vss MSU1]}
    if {[dict exists $nets MSU3]} {lappend startup_n [single $devices $nets vss MSU3] strip}

    # List the p devices, cascodes nearest the channel
    set summer_p [list strip \
        [row_item $devices $nets vdd {MCP1 MCP2} 1 \
            [list [dummy vdd] [alone $nets MCP1] [alone $nets MCP2 1] [dummy vdd]]] \
        strip \
        [row_item $devices $nets vdd {MSP1 MSP2} 2 [list [dummy vdd] [shared $nets MSP1 MSP2] [dummy vdd]] low] \
        [row_item $devices $nets vdd {MSP1 MSP2} 2 [list [dummy vdd] [shared $nets MSP2 MSP1] [dummy vdd]] high] \
        strip \
        [row_item $devices $nets vdd {MR3 MR4} 1 [list [dummy vdd] [shared $nets MR3 MR4] [dummy vdd]]] \
        strip]
    set bias_p [list strip \
        [single $devices $nets vdd MFN] \
        strip \
        [single $devices $nets vdd MF2] \
        [single $devices $nets vdd MB10] \
        strip \
        [single $devices $nets vdd MB11] \
        strip \
        {*}$startup_p \
        [single $devices $nets vdd CB1] \
        strip \
        [single $devices $nets vdd CBP] \
        strip]

    # List the n devices, cascodes nearest the channel
    set summer_n [list strip \
        [row_item $devices $nets vss {MR2_1 MR2_2 MR1 MR2_3 MR2_4} 1 [list [dummy vss] \
            [shared $nets MR2_1 MR2_2] [alone $nets MR1] [shared $nets MR2_3 MR2_4] [dummy vss]]] \
        strip \
        [single $devices $nets vss MBN] \
        [single $devices $nets vss MF1] \
        strip \
        [single $devices $nets vss MB1] \
        strip \
        [row_item $devices $nets vss {MSN1 MSN2} 1 [list [dummy vss] [shared $nets MSN1 MSN2] [dummy vss]]] \
        strip \
        [row_item $devices $nets vss {MCN1 MCN2} 1 \
            [list [dummy vss] [alone $nets MCN1] [alone $nets MCN2 1] [dummy vss]]] \
        strip]
    set bias_n [list strip \
        [single $devices $nets vss MB4] \
        strip \
        [single $devices $nets vss CB2] \
        strip \
        [single $devices $nets vss CBN] \
        strip \
        {*}$startup_n]

    # Draw a tile from its left side, widening it until every spine finds room
    proc widen {name kind items left taken} {
        set inner [lindex [measure_tile $items] 2]
        for {set attempt 0} {$attempt < 12} {incr attempt} {
            set half [outer_half $kind $inner]
            set info [ring_tile $name $kind $items $inner [layout::grid [expr {$left + $half}]] $taken]
            if {$info ne ""} {return [list $half $info]}
            set inner [expr {$inner + 1.0}]
        }
        error "tile $name finds no room for its spines"
    }

    # Refuse a design with devices that no row draws
    set missing {}
    foreach name $expected {
        if {$name ni $drawn && ![string match RR* $name]} {lappend missing $name}
    }
    if {$missing ne {}} {error "the layout draws no [join $missing {, }]"}
    set stage [dict get $nets XIN]
    if {[dict get $stage nets] ne {vdd vss inp inn fp1 fp2 fn1 fn2 biasn biasp}} {
        error "XIN connects [dict get $stage nets], not the nets that rrin's spines carry"
    }

    # Read the landed input stage
    set input [file join $root build gds rrin.gds]
    if {![file exists $input]} {error "build/gds/rrin.gds is missing, so draw rrin first"}
    drc off
    units internal
    gds read $input
    if {[lsearch [cellname list allcells] rrin] < 0} {error "build/gds/rrin.gds holds no cell rrin"}

    # Find the input stage's port spines by their labels
    load rrin
    units microns
    set inputs {}
    foreach net {inp inn fp1 fp2 fn1 fn2 biasn biasp} {
        box values 0 0 0 0
        findlabel $net
        lassign [box values] x1 y1 x2 y2
        if {$x1 == 0 && $x2 == 0} {error "rrin has no label $net"}
        dict set inputs $net [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
    }
    select top cell
    lassign [select bbox] rrin_left rrin_bottom rrin_right rrin_top
    select clear
    units internal
    puts [format "rrgm: placing rrin of %.2f x %.2f um" [expr {$rrin_right - $rrin_left}] [expr {$rrin_top - $rrin_bottom}]]

    # Draw the n tiles and the resistor right of rrin, leaving room for its guard ring
    cellname create rrgm_body
    load rrgm_body
    set margin 4.0
    set gap 3.0
    set taken {}
    set tiles {}
    set left [expr {$rrin_right + $margin}]
    foreach {name items} [list summer_n $summer_n bias_n $bias_n resistor {}] {
        if {$name eq "resistor"} {
            set half [expr {[resistor_half [dict get $sizing resistor segments]] + 0.4 + 0.41}]
            set info [resistor_tile $name $sizing $nets [layout::grid [expr {$left + $half}]] $taken]
        } else {
            lassign [widen $name p $items $left $taken] half info
        }
        layout::place $name [dict get $info centre] 0
        dict set info y 0
        foreach spine [dict values [dict get $info spines]] {lappend taken [lindex $spine 0]}
        lappend tiles $info
        set left [expr {$left + 2 * $half + $gap}]
    }
    set right [expr {$left - $gap}]

    # Decide which nets run in the channel
    set counts {rref_top 1}
    foreach items [list $summer_n $bias_n $summer_p $bias_p] {
        foreach net [lindex [measure_tile $items] 1] {dict incr counts $net}
    }
    foreach net [dict keys $inputs] {dict incr counts $net}
    set buses {}
    foreach net [lsort [dict keys $counts]] {
        if {[dict get $counts $net] > 1 || $net in $labelled || $net in $ports} {lappend buses $net}
    }
    foreach net $labelled {
        if {$net ni $buses} {error "probed net $net has no wire to label"}
    }

    # Place the channel above the n tiles and the p tiles above it
    set floor 0
    foreach info $tiles {set floor [expr {max($floor, [dict get $info top])}]}
    set channel [layout::grid [expr {$floor + 2.0}]]
    # Keep vdd-referred nets away from the rest, each pair side by side with room around it, and md
    # beside out, so that what couples into the two sides of the mirror cancels
    set order {inp inn - rref_top nr nb1 su bias2 biasn - fn1 fn2 - md out - fp1 fp2 - bias1 biasp}
    foreach net $buses {
        if {$net ni $order} {error "the channel has no place for $net"}
    }
    set levels {}
    set slot 0
    foreach net $order {
        if {$net in $buses} {
            dict set levels $net [expr {$channel + 0.5 + 0.8 * $slot}]
        }
        if {$net in $buses || $net eq "-"} {incr slot}
    }
    set base [layout::grid [expr {$channel + 0.8 * $slot + 2.5}]]
    set left [expr {$rrin_right + $margin}]
    foreach {name items} [list summer_p $summer_p bias_p $bias_p] {
        lassign [widen $name n $items $left $taken] half info
        set y [layout::grid [expr {$base - [dict get $info bottom]}]]
        layout::place $name [dict get $info centre] $y
        dict set info y $y
        foreach spine [dict values [dict get $info spines]] {lappend taken [lindex $spine 0]}
        lappend tiles $info
        set left [expr {$left + 2 * $half + $gap}]
    }
    set right [expr {max($right, $left - $gap)}]
    foreach {net place} $inputs {
        lassign $place x low high
        if {$net in $buses && !($low < [dict get $levels $net] && [dict get $levels $net] < $high)} {
            error "the channel at [dict get $levels $net] um misses rrin's spine of $net"
        }
    }

    # Run spines from the tracks to the channel
    set reach {}
    foreach info $tiles {
        set y0 [dict get $info y]
        dict for {net spine} [dict get $info spines] {
            lassign $spine x low high
            set low [expr {$low + $y0}]
            set high [expr {$high + $y0}]
            if {[dict exists $levels $net]} {
                set level [dict get $levels $net]
                set low [expr {min($low, $level)}]
                set high [expr {max($high, $level)}]
                layout::rect via3 [expr {$x - 0.16}] [expr {$level - 0.16}] [expr {$x + 0.16}] [expr {$level + 0.16}]
                dict lappend reach $net $x
            }
            layout::rect m3 [expr {$x - 0.17}] [expr {$low - 0.4}] [expr {$x + 0.17}] [expr {$high + 0.4}]
        }
    }
    dict for {net place} $inputs {
        if {![dict exists $levels $net]} continue
        set x [lindex $place 0]
        set level [dict get $levels $net]
        layout::rect via3 [expr {$x - 0.16}] [expr {$level - 0.16}] [expr {$x + 0.16}] [expr {$level + 0.16}]
        dict lappend reach $net $x
    }

    # Paint the channel, ports across the whole cell
    set west [expr {$rrin_left - $margin}]
    set east [expr {$right + 1.0}]
    set wires {}
    foreach net $buses {
        set level [dict get $levels $net]
        set x1 [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] - 0.5}]
        set x2 [expr {[tcl::mathfunc::max {*}[dict get $reach $net]] + 0.5}]
        # Take the inputs out on the left and the other ports on the right, where rrcomp's comparator sits
        if {$net in {inp inn}} {
            set x1 $west
        } elseif {$net in $ports} {
            set x2 $east
        }
        layout::rect m4 $x1 [expr {$level - 0.17}] $x2 [expr {$level + 0.17}]
        dict set wires $net [list $x1 [expr {$level - 0.17}] $x2 [expr {$level + 0.17}]]
    }

    # Tie the rings to the rails, vss below and vdd above
    set roof 0
    foreach info $tiles {set roof [expr {max($roof, [dict get $info y] + [dict get $info top])}]}
    set roof [expr {max($roof, $rrin_top)}]
    set vss_rail [list $west -3.0 $east -2.0]
    set vdd_rail [list $west [expr {$roof + 2.0}] $east [expr {$roof + 3.0}]]
    layout::rect m2 {*}$vss_rail
    layout::rect m2 {*}$vdd_rail
    set strips [list [list $rrin_left $rrin_right 0.205 -2.5] \
        [list $rrin_left $rrin_right [expr {$rrin_top - 0.535}] [expr {$roof + 2.5}]]]
    foreach info $tiles {
        set centre [dict get $info centre]
        set half [expr {[dict get $info half] - ([dict get $info bottom] < 0 ? 0.33 : 0) - 0.205}]
        set levels_of [dict get $info levels]
        if {[dict get $info bottom] < 0} {
            lappend strips [list [expr {$centre - $half}] [expr {$centre + $half}] \
                [expr {[dict get $info y] + [lindex $levels_of end]}] [expr {$roof + 2.5}]]
        } else {
            lappend strips [list [expr {$centre - $half}] [expr {$centre + $half}] \
                [expr {[dict get $info y] + [lindex $levels_of 0]}] -2.5]
        }
    }
    foreach strip $strips {
        lassign $strip x1 x2 y rail
        # Keep the vias off the ring's corners, where the side strips cross
        set step [expr {($x2 - $x1 - 4.0) / 4.0}]
        for {set k 0} {$k <= 4} {incr k} {
            set x [layout::grid [expr {$x1 + 2.0 + $k * $step}]]
            layout::via1 $x $y x
            layout::rect m2 [expr {$x - 0.3}] [expr {min($y, $rail) - 0.15}] [expr {$x + 0.3}] [expr {max($y, $rail) + 0.15}]
        }
    }

    # Flatten the tiles, then place rrin as a subcell
    flatten rrgm
    load rrgm
    cellname delete rrgm_body
    layout::place rrin 0 0

    # Label ports and probed nets in the top cell
    foreach net $buses {
        set index [expr {[lsearch $ports $net] + 1}]
        layout::pin $net m4 {*}[dict get $wires $net] $index
    }
    layout::pin vdd m2 {*}$vdd_rail [expr {[lsearch $ports vdd] + 1}] power
    layout::pin vss m2 {*}$vss_rail [expr {[lsearch $ports vss] + 1}] ground
    foreach net $ports {
        if {$net ni $buses && $net ni {vdd vss}} {error "port $net has no wire"}
    }

    # Write the GDS, and the device groups for the picture
    file mkdir [file join $root build gds]
    set handle [open [file join $root build gds rrgm.notes] w]
    puts $handle [format "%.2f %.2f rrin" [expr {($rrin_left + $rrin_right) / 2.0}] [expr {$rrin_top + 2.0}]]
    foreach info $tiles {
        foreach note [dict get $info notes] {
            lassign $note y group
            puts $handle [format "%.2f %.2f %s" [dict get $info centre] [expr {[dict get $info y] + $y}] $group]
        }
    }
    close $handle
    gds write [file join $root build gds rrgm.gds]
    set width [expr {$east - $west}]
    set height [expr {$roof + 3.0 + 3.0}]
    puts [format "rrgm: wrote build/gds/rrgm.gds, drawn %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]

} problem]} {
    puts stderr "rrgm: $problem"
    exit 1
}
quit -noprompt
