# Arcrest summing legs layout

load arcrest_sum -silent
units microns
box values 0 0 0 0
puts "arcrest_sum: generating devices"

# Leg unit: each of M1 to M5, and the dummies
set pmos_leg [magic::gencell_makecell sg13g2::sg13_lv_pmos w 4 l 5 nf 1 guard 0 topc 1 botc 0]
# MPU
set pmos_pullup [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.5 l 1 nf 1 guard 0 topc 1 botc 0]
# CF unit: an eighth of the four 41 um squares, since the generator stops at 30 um
set cap_filter [magic::gencell_makecell sg13g2::cap_cmim w 30 l 28.02]

load arcrest_sum
units microns
box values 0 0 0 0

# Drawing helpers
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] rows.tcl]

# Rows and channels (y of each track and rail)
# Drains leave the row downward on Metal2 onto the Metal3 tracks of channel 0, across the
# well tie, and gates leave upward onto channel 1. Tracks are 0.4 um wide on a 1 um pitch.
set y_rail_bottom 0.5
array set c0 {IBIAS_AMP 2.0 VDET 3.0 VREF 4.0 VB 5.0 VA 6.0 PG 7.0}
set y_rail_well 8.5
set y_row 11.6
array set c1 {PG 15.0 EN 16.0}
set y_rail_top 18.0

# Metal4 spines right of the row: PG joins both channels, VREF climbs to the capacitor
array set spine {PG 126.0 VREF 134.0}

puts "arcrest_sum: placing the leg row"

# Leg row on a 6.6 um pitch. M1 (A), M2 (B) and M3 (C) interleave as ABCCBA ABCCBA, so the
# three share one centroid, with a dummy at each end. M4 and M5 sit outside, each between
# two dummies so that every live unit has the same neighbours.
set legs {
    DUMMY_0 - M4 IBIAS_AMP DUMMY_1 -
    M1_0 VA M2_0 VB M3_0 VREF M3_1 VREF M2_1 VB M1_1 VA
    M1_2 VA M2_2 VB M3_2 VREF M3_3 VREF M2_3 VB M1_3 VA
    DUMMY_2 - M5 VDET DUMMY_3 -
}
set x_first 5.0
set pitch 6.6
set index 0
foreach {name drain} $legs {
    set cx [expr {$x_first + $pitch * $index}]
    place $pmos_leg $name $cx $y_row
    sd_rail S $cx $y_row 4 5 $y_rail_well
    if {$drain eq "-"} {
        sd_rail D $cx $y_row 4 5 $y_rail_well
        gate_to_source $cx $y_row 4 5
    } else {
        sd_down D $cx $y_row 4 5 $drain $c0($drain)
        gate_up $cx $y_row 4 PG $c1(PG)
    }
    incr index
}
set x_last [expr {$x_first + $pitch * ($index - 1)}]

# Check the centroids of the matched legs
foreach device {M1 M2 M3} {
    set sum 0.0
    set count 0
    set index 0
    foreach {name drain} $legs {
        if {[string match ${device}_* $name]} {
            set sum [expr {$sum + $index}]
            incr count
        }
        incr index
    }
    puts [format "arcrest_sum: %s centroid at unit %.2f of %d" $device [expr {$sum / $count}] $index]
}

# PG pull-up at the end of the row
set x_pullup [expr {$x_last + 5.0}]
place $pmos_pullup MPU $x_pullup $y_row
sd_rail S $x_pullup $y_row 0.5 1 $y_rail_well
sd_down D $x_pullup $y_row 0.5 1 PG $c0(PG)
gate_up $x_pullup $y_row 0.5 EN $c1(EN)

puts "arcrest_sum: drawing ties and well"

# Substrate ties below the drain channel and between the row and the capacitor, well tie under the row
ptap 0.3 136.0 $y_rail_bottom
ptap 0.3 132.0 $y_rail_top
ntap 0.3 [expr {$x_pullup + 1.5}] $y_rail_well
rect nwell -0.4 [expr {$y_rail_well - 0.8}] [expr {$x_pullup + 2.4}] [expr {$y_row + 2.6}]

# Join the two substrate ties on Metal2 left of the row
via 1 1.0 $y_rail_bottom
via 1 1.0 $y_rail_top
rect metal2 0.8 [expr {$y_rail_bottom - 0.2}] 1.2 [expr {$y_rail_top + 0.2}]

puts "arcrest_sum: placing the filter capacitor"

# Filter capacitor: 2 x 4 units, bottom plates (VSS) joined on Metal5, top plates (VREF) on TopMetal1
set cap_columns {17.0 50.0 83.0 116.0}
set cap_rows {35.0 66.0}
set index 0
foreach y $cap_rows {
    foreach x $cap_columns {
        place $cap_filter CF_$index $x $y
        incr index
    }
}

# Bottom plates: bridges across the column gaps and the row gap
foreach y $cap_rows {
    foreach x [lrange $cap_columns 0 end-1] {
        rect metal5 [expr {$x + 15.0}] [expr {$y - 10.0}] [expr {$x + 18.0}] [expr {$y + 10.0}]
    }
}
foreach x $cap_columns {
    rect metal5 [expr {$x - 10.0}] [expr {[lindex $cap_rows 0] + 14.0}] [expr {$x + 10.0}] [expr {[lindex $cap_rows 1] - 14.0}]
}

# Bottom plates down to the upper substrate tie under each lower unit
set y_plate_low [expr {[lindex $cap_rows 0] - 14.61}]
foreach x $cap_columns {
    rect metal5 [expr {$x - 1.0}] [expr {$y_rail_top - 0.5}] [expr {$x + 1.0}] [expr {$y_plate_low + 0.5}]
    foreach level {1 2 3 4} {
        via $level $x $y_rail_top
    }
}

# Top plates: one TopMetal1 strip along each row, joined at the VREF spine
foreach y $cap_rows {
    rect metal6 [lindex $cap_columns 0] [expr {$y - 0.9}] [expr {$spine(VREF) + 0.9}] [expr {$y + 0.9}]
}
rect metal6 [expr {$spine(VREF) - 0.9}] [lindex $cap_rows 0] [expr {$spine(VREF) + 0.9}] [lindex $cap_rows 1]
via_top $spine(VREF) [lindex $cap_rows 0]
via 4 $spine(VREF) [lindex $cap_rows 0]

puts "arcrest_sum: routing"

# Channel tracks on Metal3, each reaching its spine
dict for {key xs} $tracks {
    lassign $key net y
    if {[info exists spine($net)]} {
        lappend xs $spine($net)
        via 3 $spine($net) $y
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    rect metal3 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
}

# Spines on Metal4
rect metal4 [expr {$spine(PG) - 0.2}] [expr {$c0(PG) - 0.2}] [expr {$spine(PG) + 0.2}] [expr {$c1(PG) + 0.2}]
rect metal4 [expr {$spine(VREF) - 0.2}] [expr {$c0(VREF) - 0.2}] [expr {$spine(VREF) + 0.2}] [expr {[lindex $cap_rows 0] + 0.2}]

puts "arcrest_sum: labelling"

# Ports in the order of the schematic
label_on VDD metal1 2.0 [expr {$y_rail_well - 0.2}] 3.0 [expr {$y_rail_well + 0.2}] 1
label_on VSS metal1 2.0 [expr {$y_rail_bottom - 0.2}] 3.0 [expr {$y_rail_bottom + 0.2}] 2
set port 3
foreach {net y} [list PG $c1(PG) VA $c0(VA) VB $c0(VB) VREF $c0(VREF) VDET $c0(VDET) IBIAS_AMP $c0(IBIAS_AMP) EN $c1(EN)] {
    set x [tcl::mathfunc::min {*}[dict get $tracks "$net $y"]]
    label_on $net metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $port
    incr port
}

# Write the GDS
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "arcrest_sum: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
puts "arcrest_sum: writing arcrest_sum.gds"
gds write arcrest_sum.gds
quit -noprompt
