# Arcrest channel routing for MOS rows: every terminal that leaves a row lands on a Metal3
# track in the channel beside it, and nets that span several channels climb a Metal4 spine.
# The scripts share these arrays as globals: terminals (channel side net x), section_taps,
# net_sections, net_xs, span, track_of, section_tracks, track_y, spine_x and spine_ys.

# Group the terminals into channel sections, one track per net and section
proc group_terminals {} {
    global terminals section_taps net_sections net_xs
    array set section_taps {}
    array set net_sections {}
    array set net_xs {}
    foreach terminal $terminals {
        lassign $terminal channel side net x
        set key $channel,$side,$net
        if {![info exists section_taps($key)]} {
            lappend net_sections($net) $key
        }
        lappend section_taps($key) $x
        lappend net_xs($net) $x
    }
}

# Pack the tracks of each section, nets whose spans do not meet sharing a track
proc pack_tracks {} {
    global section_taps spine_x span track_of section_tracks
    array set track_of {}
    array set section_tracks {}
    foreach key [lsort [array names section_taps]] {
        lassign [split $key ,] channel side net
        set xs $section_taps($key)
        if {[info exists spine_x($net)]} {
            lappend xs $spine_x($net)
        }
        set span($key) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        lappend by_section($channel,$side) $key
    }
    foreach section [array names by_section] {
        set ends {}
        foreach key [lsort -command {apply {{a b} {
            global span
            expr {[lindex $span($a) 0] < [lindex $span($b) 0] ? -1 : 1}
        }}} $by_section($section)] {
            lassign $span($key) low high
            set track -1
            for {set k 0} {$k < [llength $ends]} {incr k} {
                if {[lindex $ends $k] + 1.0 < $low} {
                    set track $k
                    break
                }
            }
            if {$track < 0} {
                set track [llength $ends]
                lappend ends $high
            } else {
                lset ends $track $high
            }
            set track_of($key) $track
        }
        set section_tracks($section) [llength $ends]
    }
}

# Tracks on Metal3, each reaching its spine
proc draw_tracks {} {
    global track_of span track_y spine_x spine_ys
    foreach key [array names track_of] {
        lassign [split $key ,] channel side net
        lassign $span($key) low high
        set y $track_y($key)
        rect metal3 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
        if {[info exists spine_x($net)]} {
            via 3 $spine_x($net) $y
            lappend spine_ys($net) $y
        }
    }
}

# Spines on Metal4 between their lowest and highest taps
proc draw_spines {nets} {
    global spine_x spine_ys
    foreach net $nets {
        set x $spine_x($net)
        set y1 [tcl::mathfunc::min {*}$spine_ys($net)]
        set y2 [tcl::mathfunc::max {*}$spine_ys($net)]
        rect metal4 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    }
}

# Label a net on one end of its spine (end is min or max), or at the left of its only track
proc label_net {net port end} {
    global spine_x spine_ys net_sections track_of track_y span
    if {[info exists spine_x($net)]} {
        set x $spine_x($net)
        set y [tcl::mathfunc::$end {*}$spine_ys($net)]
        label_on $net metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $port
    } else {
        set key [lindex $net_sections($net) 0]
        set x [lindex $span($key) 0]
        set y $track_y($key)
        label_on $net metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $port
    }
}
