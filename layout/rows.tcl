# Arcrest MOS rows with channel tracks

# Channel tracks: each tap is remembered and every track is drawn at the end
set tracks [dict create]

proc track_tap {net y x} {
    global tracks
    dict lappend tracks "$net $y" $x
}

# MOS unit terminals, for a unit with its gate contact on top
proc strip_x {side cx l} {
    if {$side eq "D"} {
        return [expr {$cx - $l / 2.0 - 0.19}]
    }
    return [expr {$cx + $l / 2.0 + 0.19}]
}

# Take a drain or source down on Metal2 to a channel track
proc sd_down {side cx cy w l net ytrack} {
    set x [strip_x $side $cx $l]
    set bottom [expr {$cy - $w / 2.0 - 0.065}]
    rect metal2 [expr {$x - 0.1}] [expr {$ytrack - 0.2}] [expr {$x + 0.1}] [expr {$bottom + 0.1}]
    via 2 $x $ytrack
    track_tap $net $ytrack $x
}

# Take a drain or source down on Metal1 to a tie rail
proc sd_rail {side cx cy w l yrail} {
    set x [strip_x $side $cx $l]
    set bottom [expr {$cy - $w / 2.0 - 0.025}]
    rect metal1 [expr {$x - 0.15}] $yrail [expr {$x + 0.15}] [expr {$bottom + 0.1}]

    # Lengthen the Metal2 of a narrow strip to its minimum area
    if {$w < 1} {
        rect metal2 [expr {$x - 0.1}] [expr {$bottom - 0.4}] [expr {$x + 0.1}] [expr {$bottom + 0.1}]
    }
}

# Take a gate up on Metal2 to a channel track
proc gate_up {cx cy w net ytrack} {
    set bottom [expr {$cy + $w / 2.0 + 0.1}]
    rect metal2 [expr {$cx - 0.15}] $bottom [expr {$cx + 0.15}] [expr {$ytrack + 0.2}]
    via 2 $cx $ytrack
    track_tap $net $ytrack $cx
}

# Tie a dummy gate to its source strip on Metal1
proc gate_to_source {cx cy w l} {
    set x [strip_x S $cx $l]
    rect metal1 [expr {$x - 0.5}] [expr {$cy + $w / 2.0 - 0.3}] [expr {$x + 0.15}] [expr {$cy + $w / 2.0 + 0.23}]
}
