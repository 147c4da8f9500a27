# Rail-to-rail input stage layout

# Build inside a catch, so an error ends Magic instead of leaving it at its prompt
if {[catch {
    # Load procedures and sizing
    set root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root layout devices.tcl]
    package require json
    set handle [open [file join $root designs sky130 rrcomp.json]]
    set sizing [dict get [json::json2dict [read $handle]] rrin]
    close $handle
    puts "rrin: sizes from designs/sky130/rrcomp.json"

    # Start an empty top cell
    drc off
    units internal
    box values 0 0 0 0
    cellname rename (UNNAMED) rrin

    # Index instances by name
    set devices [dict get $sizing devices]
    foreach instance [dict get $sizing instances] {
        dict set nets [dict get $instance name] $instance
    }

    # Read one unit device
    proc unit {devices name units} {
        set device [dict get $devices $name]
        if {[dict get $device units] != $units} {
            error "$name has [dict get $device units] units, the layout draws $units"
        }
        set model [dict get $device model]
        set w [expr {[dict get $device w] / $units}]
        # Refuse a unit off the 10 nm grid, since the generator centres its diffusion on the origin.
        set drawn [format %.2f [expr {round($w * 100.0) / 100.0}]]
        if {abs($w - $drawn) > 1e-6} {
            error "$name unit width $w um is not a multiple of 10 nm"
        }
        return [list $model $drawn [dict get $device l]]
    }

    # Build rows from the instances
    proc terminals {nets name} {
        set instance [dict get $nets $name]
        return [list [dict get $instance d] [dict get $instance g] [dict get $instance s] [dict get $instance b]]
    }

    proc quad {nets a b} {
        lassign [terminals $nets $a] ad ag as ab
        lassign [terminals $nets $b] bd bg bs bb
        if {$as ne $bs} {error "$a and $b do not share a source"}
        # Split the quad between two mirrored devices, so each drain gets two end contacts.
        set dummy [list [list $ab $ab] [list $ab]]
        return [list rail $ab group "$a $b" segments [list $dummy \
            [list [list $ad $as $bd] [list $ag $bg]] \
            [list [list $bd $bs $ad] [list $bg $ag]] $dummy]]
    }

    proc pair {nets a b} {
        lassign [terminals $nets $a] ad ag as ab
        lassign [terminals $nets $b] bd bg bs bb
        if {$ad ne $bd} {error "$a and $b do not share a drain"}
        return [list rail $ab group "$a $b" segments [list [list [list $as $ad $bs] [list $ag $bg]]]]
    }

    proc single {nets a} {
        lassign [terminals $nets $a] ad ag as ab
        if {$as ne $ab} {error "$a source is not on its rail"}
        return [list rail $ab group $a segments [list [list [list $ad $as $ab] [list $ag $ab]]]]
    }

    # Take a row's device from its instances, which must agree
    proc device_of {devices nets units args} {
        set names [lsort -unique [lmap name $args {dict get [dict get $nets $name] device}]]
        if {[llength $names] != 1} {
            error "[join $args {, }] use different devices ($names) in one row"
        }
        return [unit $devices [lindex $names 0] $units]
    }

    # List rows bottom up, with tap strips between
    set lower [list strip \
        [concat [device_of $devices $nets 1 MTN3] [single $nets MTN3]] \
        [concat [device_of $devices $nets 1 MTN1 MTN2] [pair $nets MTN1 MTN2]] \
        strip \
        [concat [device_of $devices $nets 2 MN5 MN6] [quad $nets MN5 MN6]] \
        [concat [device_of $devices $nets 2 MN3 MN4] [quad $nets MN3 MN4]] \
        [concat [device_of $devices $nets 2 MN1 MN2] [quad $nets MN1 MN2]] \
        strip]
    # Ring each p quad on its own, because the middle one would otherwise sit
    # more than 15 um from an n-tap (LU.3).
    set upper [list strip \
        [concat [device_of $devices $nets 2 MP5 MP6] [quad $nets MP5 MP6]] \
        strip \
        [concat [device_of $devices $nets 2 MP3 MP4] [quad $nets MP3 MP4]] \
        strip \
        [concat [device_of $devices $nets 2 MP1 MP2] [quad $nets MP1 MP2]] \
        strip \
        [concat [device_of $devices $nets 1 MTP1 MTP2] [pair $nets MTP1 MTP2]] \
        [concat [device_of $devices $nets 1 MTP3] [single $nets MTP3]] \
        strip]

    # Measure a row above and below its centre
    proc extent {item} {
        lassign $item model w l
        set options [lrange $item 3 end]
        return [layout::row_extent $model $w $l [dict get $options segments] [dict get $options rail]]
    }

    # Size the rings from the widest row
    set widest 0
    set rails {}
    foreach item [concat $lower $upper] {
        if {$item eq "strip"} continue
        set options [lrange $item 3 end]
        set half [expr {[layout::row_width [lindex $item 2] [dict get $options segments]] / 2.0}]
        set widest [expr {max($widest, $half)}]
        lappend rails [dict get $options rail]
    }
    set edge [expr {$widest + 0.4 + 0.205}]
    set lower_centres [layout::stack $lower 0 ::extent]
    # Keep the taps of opposite type 0.8 um apart (diff/tap.20 asks 0.76 um).
    set upper_bottom [expr {[lindex $lower_centres end] + 0.205 + 0.8}]
    set upper_centres [layout::stack $upper $upper_bottom ::extent]

    # Draw rows and rings
    puts "rrin: drawing rows"
    foreach items [list $lower $upper] centres [list $lower_centres $upper_centres] kind {p n} {
        set levels {}
        foreach item $items y $centres {
            if {$item eq "strip"} {
                lappend levels $y
                continue
            }
            lassign $item model w l
            set options [lrange $item 3 end]
            layout::row $model $w $l [dict get $options segments] [dict get $options rail] $y $edge \
                [dict get $options group]
        }
        layout::tap_ring $kind -$edge $edge $levels
        dict set rings $kind $levels
    }

    # Cover the upper rows with n-well
    set outer [expr {$edge + 0.205}]
    set well_top [expr {[lindex $upper_centres end] + 0.205 + 0.33}]
    layout::rect nwell [expr {-$outer - 0.33}] [expr {$upper_bottom - 0.33}] \
        [expr {$outer + 0.33}] $well_top

    # Choose spine columns clear of every via1
    puts "rrin: routing spines"
    set pairs {{inp inn} {fp1 fp2} {fn1 fn2} {ns1 ns2} {ps1 ps2} {biasn biasp}}
    set forbidden {}
    foreach x $layout::points {lappend forbidden [expr {abs($x)}]}
    set slots {}
    for {set step 10} {[llength $slots] < [llength $pairs]} {incr step} {
        set x [expr {$step * 0.05}]
        if {$x > $widest} {error "no room for [llength $pairs] spine pairs"}
        set clear 1
        foreach f $forbidden {
            if {abs($x - $f) < 0.55} {set clear 0}
        }
        if {$clear && ([llength $slots] == 0 || $x - [lindex $slots end] >= 0.75)} {
            lappend slots $x
        }
    }

    # Run spines on metal3, dropping via2 onto each track of their net
    set ports [dict get $sizing ports]
    set spines {}
    foreach pair $pairs slot $slots {
        foreach net $pair x [list -$slot $slot] {
            set levels {}
            dict for {key span} $layout::tracks {
                lassign $key track y
                if {$track eq $net} {
                    layout::via2 $x $y
                    layout::track $net $y $x
                    lappend levels $y
                }
            }
            if {$levels eq {}} {error "net $net has no track"}
            dict set spines $net [list $x [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels]]
        }
    }
    dict for {key span} $layout::tracks {
        set net [lindex $key 0]
        if {$net ni $rails && ![dict exists $spines $net]} {error "net $net has no spine"}
    }
    layout::paint_tracks

    # Label spines, ports over the full height
    foreach net [dict keys $spines] {
        lassign [dict get $spines $net] x low high
        set index [expr {[lsearch $ports $net] + 1}]
        if {$index > 0} {
            set low 0
            set high [expr {[lindex $upper_centres end] + 0.205}]
        } else {
            set low [expr {$low - 0.3}]
            set high [expr {$high + 0.3}]
        }
        layout::pin $net m3 [expr {$x - 0.17}] $low [expr {$x + 0.17}] $high $index
    }

    # Label the rails on their rings
    foreach net $ports {
        if {![dict exists $spines $net] && $net ni $rails} {error "port $net has no pin"}
    }
    set top [lindex [dict get $rings n] end]
    layout::pin vdd m1 -$outer [expr {$top - 0.145}] $outer [expr {$top + 0.145}] \
        [expr {[lsearch $ports vdd] + 1}] power
    set base [lindex [dict get $rings p] 0]
    layout::pin vss m1 -$outer [expr {$base - 0.145}] $outer [expr {$base + 0.145}] \
        [expr {[lsearch $ports vss] + 1}] ground

    # Flatten, because HVI merges across device cells and Magic reports
    # parent and child disagreements on hierarchical output.
    flatten rrin_flat
    load rrin_flat
    cellname delete rrin
    cellname rename rrin_flat rrin

    # Write the GDS
    file mkdir [file join $root build gds]
    gds write [file join $root build gds rrin.gds]
    set width [expr {2 * ($outer + 0.33)}]
    set height $well_top
    puts [format "rrin: wrote build/gds/rrin.gds, drawn %.2f x %.2f um, %.0f um2" \
        $width $height [expr {$width * $height}]]

} problem]} {
    puts stderr "rrin: $problem"
    exit 1
}
quit -noprompt
