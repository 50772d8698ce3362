# Arcrest PTAT core layout

load arcrest_core -silent
units microns
box values 0 0 0 0
drc off

# Read the kit's fixed npn13G2 cell, keeping its layers as they are
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load arcrest_core -silent
units microns
box values 0 0 0 0

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a one-cut via centred on a point
proc via {layer x y} {
    set half 0.15 ;# 0.3 um square: the 0.19 um cut with 0.055 um of metal all round
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias from one metal up to another
proc stack {from to x y} {
    set pad 0.2 ;# 0.4 um pads keep Metal2 and Metal3 above their 0.144 um2 minimum area
    set levels {metal1 via1 metal2 via2 metal3 via3 metal4}
    foreach layer [lrange $levels [lsearch $levels $from] [lsearch $levels $to]] {
        if {[string match via* $layer]} {
            via $layer $x $y
        } else {
            rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
    }
}

# Draw a contacted substrate tie over a rectangle
proc tie {x1 y1 x2 y2} {
    set inset 0.15 ;# contact row 0.3 um wide in the 0.6 um tie
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Draw a tie ring just inside a rectangle
proc tie_ring {x1 y1 x2 y2} {
    global ring_width
    tie $x1 $y1 $x2 [expr {$y1 + $ring_width}]
    tie $x1 [expr {$y2 - $ring_width}] $x2 $y2
    tie $x1 $y1 [expr {$x1 + $ring_width}] $y2
    tie [expr {$x2 - $ring_width}] $y1 $x2 $y2
}

set ring_width 0.6 ;# room for one row of contacts

# ---------------------------------------------------------------------------
# Resistor array

# One rppd unit, drawn once and placed everywhere
set unit [magic::gencell_makecell sg13g2::rppd w 1.2 l 18.9 bar 0 guard 0]
puts "rppd unit cell $unit"

# Unit outline as the generator draws it, from the body centre
set head_y 9.69       ;# contact heads, Metal1 from 9.545 to 9.835 um
set head_half 0.145
set head_m1 0.58      ;# half width of the Metal1 on a head
set extblock_x 0.8    ;# EXTBlock reaches 0.2 um past the 1.2 um poly
set extblock_y 10.06  ;# and 0.18 um past the heads

# Pitch 1.5 um overlaps the units' pSD, SalBlock and EXTBlock; rows abut their pSD at 20.12 um
set res_pitch_x 1.5
set res_pitch_y 20.12

# 71 x 5 slots for 349 units, both counts odd so the serpentine turns in one column
# and the array is point symmetric about its centre
set res_cols 71
set res_rows 5
set spare 3           ;# 355 slots less 349, three at each end of the path

# Parts of the strings in path order, mirrored about R3 in the centre so that each
# string's centroid lies at the centre of the array. R2A's first part ends at VTAP_HI.
set chunks {
    R3D 40 R2A 17 R2B 17 R1 4 R3D 40 R2A 18 R2B 18
    R3 40
    R2B 18 R2A 18 R3D 40 R1 5 R2B 17 R2A 17 R3D 40
}

# The tie ring stands 0.5 um clear of the EXTBlock (EXTB.c asks 0.31 um to pSD)
set ring_clear 0.5
set res_x0 [expr {$ring_width + $ring_clear + $extblock_x}]
set res_y0 [expr {$ring_width + $ring_clear + $extblock_y}]

proc res_x {col} {
    global res_x0 res_pitch_x
    return [expr {$res_x0 + ($col + 1) * $res_pitch_x}]
}

proc res_y {row} {
    global res_y0 res_pitch_y
    return [expr {$res_y0 + ($row + 1) * $res_pitch_y}]
}

# Find the column, row and step of a slot on the path; odd rows run right to left
proc slot_place {slot} {
    global res_cols
    set row [expr {$slot / $res_cols}]
    set step [expr {$slot % $res_cols}]
    set col [expr {$row % 2 == 0 ? $step : $res_cols - 1 - $step}]
    return [list $col $row $step]
}

# Find the head where the path enters a slot, or leaves it
proc slot_head {slot leaving} {
    global head_y
    lassign [slot_place $slot] col row step
    set top [expr {($step % 2) ^ $leaving}]
    set y [expr {[res_y $row] + ($top ? $head_y : -$head_y)}]
    return [list [res_x $col] $y $top $row]
}

# Place every unit, the dummy ring included
for {set row -1} {$row <= $res_rows} {incr row} {
    for {set col -1} {$col <= $res_cols} {incr col} {
        getcell $unit child 0 0 parent [res_x $col] [res_y $row]
        identify R_${col}_${row}
    }
}
puts "placed [expr {($res_cols + 2) * ($res_rows + 2)}] rppd units"

# Assign the slots to parts
set slots [expr {$res_cols * $res_rows}]
set owner [lrepeat $spare -1]
set index 0
foreach {name count} $chunks {
    lappend owner {*}[lrepeat $count $index]
    incr index
}
lappend owner {*}[lrepeat $spare -1]
if {[llength $owner] != $slots} {
    error "the strings take [llength $owner] slots, the array has $slots"
}

# Join neighbours on the path that belong to one part
for {set slot 0} {$slot < $slots - 1} {incr slot} {
    set here [lindex $owner $slot]
    if {$here < 0 || $here != [lindex $owner [expr {$slot + 1}]]} { continue }
    lassign [slot_head $slot 1] x1 y1
    lassign [slot_head [expr {$slot + 1}] 0] x2 y2
    rect metal1 [expr {min($x1, $x2) - $head_m1}] [expr {min($y1, $y2) - $head_half}] \
        [expr {max($x1, $x2) + $head_m1}] [expr {max($y1, $y2) + $head_half}]
}

# List the ends of every part with their nets
set first $spare
set parts {}
foreach {name count} $chunks {
    lappend parts [list $name $first [expr {$first + $count - 1}]]
    incr first $count
}
set terminals {}
foreach {name net} {R1 VPTAT R2A VA R2B VB R3 VREF R3D VDET} {
    set own [lsearch -all -inline -exact -index 0 $parts $name]
    set index 0
    set upper $net
    foreach part $own {
        lassign $part - first last
        incr index
        if {$index == [llength $own]} {
            set lower VSS
        } elseif {$name eq "R2A" && $index == 1} {
            set lower VTAP_HI
        } else {
            set lower ${name}_$index
        }
        lappend terminals [list $upper $first 0] [list $lower $last 1]
        set upper $lower
    }
}

# Tap VTAP_LO 4 units below VTAP_HI, inside the second part of R2A
set part [lindex [lsearch -all -inline -exact -index 0 $parts R2A] 1]
lappend terminals [list VTAP_LO [expr {[lindex $part 1] + 3}] 1]

# Take each end down or up into its row on Metal3, onto a Metal2 track over the bodies
set track_pitch 0.6   ;# 0.3 um Metal2 at 0.3 um space
set track_count 13    ;# within 3.75 um of the row centre, clear of the heads' Metal2
array set row_tracks {}
array set net_rows {}
foreach terminal $terminals {
    lassign $terminal net slot leaving
    lassign [slot_head $slot $leaving] x y top row
    set key $row,$net
    if {![info exists row_tracks($key)]} {
        set used [llength [array names row_tracks $row,*]]
        if {$used >= $track_count} { error "row $row needs more than $track_count tracks" }
        set offset [expr {($used - ($track_count - 1) / 2) * $track_pitch}]
        set row_tracks($key) [list [expr {[res_y $row] + $offset}] $x]
        lappend net_rows($net) $key
    }
    lassign $row_tracks($key) track_y reach
    set row_tracks($key) [list $track_y [expr {max($reach, $x)}]]
    via via2 $x $y
    via via2 $x $track_y
    set y1 [expr {min($y, $track_y) - 0.2}]
    set y2 [expr {max($y, $track_y) + 0.2}]
    rect metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}
puts "routed [llength $terminals] string ends"

# Short the dummy ring: straps down the end columns, bars along the end rows
set ring_x1 0
set ring_y1 0
set ring_x2 [expr {[res_x $res_cols] + $extblock_x + $ring_clear + $ring_width}]
set ring_y2 [expr {[res_y $res_rows] + $extblock_y + $ring_clear + $ring_width}]
foreach col [list -1 $res_cols] {
    rect metal1 [expr {[res_x $col] - $head_m1}] [expr {[res_y -1] - $head_y - $head_half}] \
        [expr {[res_x $col] + $head_m1}] [expr {[res_y $res_rows] + $head_y + $head_half}]
}
foreach row [list -1 $res_rows] {
    foreach side {-1 1} {
        set y [expr {[res_y $row] + $side * $head_y}]
        rect metal1 $ring_x1 [expr {$y - $head_half}] $ring_x2 [expr {$y + $head_half}]
    }
}

# Short the spare slots at both ends of the path into the dummy columns
foreach {slot edge} [list [expr {$spare - 1}] -1 [expr {$slots - $spare}] $res_cols] {
    lassign [slot_place $slot] col row
    set x1 [expr {min([res_x $col], [res_x $edge]) - $head_m1}]
    set x2 [expr {max([res_x $col], [res_x $edge]) + $head_m1}]
    foreach side {-1 1} {
        set y [expr {[res_y $row] + $side * $head_y}]
        rect metal1 $x1 [expr {$y - $head_half}] $x2 [expr {$y + $head_half}]
    }
}

# Tie the substrate round the array
tie_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2

# ---------------------------------------------------------------------------
# Bipolar array

# Outline of npn13G2 from the emitter centre: pSD from -3.35 to 3.35 um in x and
# -3.33 to 3.78 um in y, with its Activ ring 0.2 um inside
set npn_left 3.35
set npn_bottom 3.33
set npn_top 3.78

# 9 x 8 units in a ring of dummies; the pSD of neighbours abuts at 6.7 um and 7.11 um
set npn_pitch_x 6.7
set npn_pitch_y 7.11
set npn_cols 11
set npn_rows 10

# A tie strip between the middle rows keeps every collector within 20 um of a contact
set strip_gap 1.0     ;# Activ of the strip 0.22 um from the units' Activ rings
set psd_overlap 0.02  ;# ties start this far out, so their pSD (grown 0.03 um) overlaps the units'
set array_gap 1.0
set npn_x0 [expr {$ring_width + $psd_overlap + $npn_left}]
set npn_y0 [expr {-$array_gap - $ring_width - $psd_overlap - $npn_top - $strip_gap \
    - ($npn_rows - 1) * $npn_pitch_y}]

proc npn_x {col} {
    global npn_x0 npn_pitch_x
    return [expr {$npn_x0 + $col * $npn_pitch_x}]
}

proc npn_y {row} {
    global npn_y0 npn_pitch_y strip_gap npn_rows
    set y [expr {$npn_y0 + $row * $npn_pitch_y}]
    if {$row >= $npn_rows / 2} { set y [expr {$y + $strip_gap}] }
    return $y
}

# Give Q1 the eight units round the centroid and Q2 the other 64 of the 9 x 8 core
proc npn_role {col row} {
    global npn_cols npn_rows
    if {$col == 0 || $row == 0 || $col == $npn_cols - 1 || $row == $npn_rows - 1} { return dummy }
    set a [expr {$col - 1}]
    set b [expr {$row - 1}]
    if {($b == 3 || $b == 4) && $a >= 3 && $a <= 5} { return q1 }
    if {$a == 4 && ($b == 2 || $b == 5)} { return q1 }
    return q2
}

# Rails on Metal3 across each row, from the emitter centre, 0.4 um wide at 0.5 um space
array set rail_y {VSS -2.9 VPTAT -2.0 VA 2.0 VB 2.9}
array set rail_reach {}
set counts {q1 0 q2 0 dummy 0}
for {set row 0} {$row < $npn_rows} {incr row} {
    for {set col 0} {$col < $npn_cols} {incr col} {
        set x [npn_x $col]
        set y [npn_y $row]
        set role [npn_role $col $row]
        dict incr counts $role
        getcell npn13G2 child 0 0 parent $x $y
        identify Q_${col}_${row}
        switch $role {
            q1 { set base VA; set emitter VSS }
            q2 { set base VB; set emitter VPTAT }
            dummy { set base VSS; set emitter VSS }
        }

        # Tie the base pad to the collector pad left of the emitter, and lift them to a rail
        rect metal1 [expr {$x - 1.7}] [expr {$y - 3.1}] [expr {$x - 1.2}] [expr {$y + 3.1}]
        rect metal1 [expr {$x - 1.7}] [expr {$y - 1.26}] [expr {$x - 0.8}] [expr {$y - 1.02}]
        rect metal1 [expr {$x - 1.7}] [expr {$y + 1.01}] [expr {$x - 0.8}] [expr {$y + 1.25}]
        set base_y [expr {$y + $rail_y($base)}]
        stack metal1 metal3 [expr {$x - 1.45}] $base_y

        # Drop the emitter to its rail on Metal2
        set emitter_y [expr {$y + $rail_y($emitter)}]
        rect metal2 [expr {$x - 0.2}] [expr {$emitter_y - 0.2}] [expr {$x + 0.2}] [expr {$y - 0.6}]
        via via2 $x $emitter_y

        foreach net [list $base $emitter] {
            set key $row,$net
            set reach [expr {$x + 0.2}]
            if {![info exists rail_reach($key)] || $rail_reach($key) < $reach} {
                set rail_reach($key) $reach
            }
        }
    }
}
puts "placed npn13G2 units: $counts"

# Tie the substrate round the array and across its middle
set npn_x1 0
set npn_x2 [expr {[npn_x [expr {$npn_cols - 1}]] + $npn_left + $psd_overlap + $ring_width}]
set npn_y1 [expr {[npn_y 0] - $npn_bottom - $psd_overlap - $ring_width}]
set npn_y2 [expr {-$array_gap}]
tie_ring $npn_x1 $npn_y1 $npn_x2 $npn_y2
set middle [expr {$npn_rows / 2}]
set strip_y1 [expr {[npn_y [expr {$middle - 1}]] + $npn_top + $psd_overlap}]
set strip_y2 [expr {[npn_y $middle] - $npn_bottom - $psd_overlap}]
tie $npn_x1 $strip_y1 $npn_x2 $strip_y2

# ---------------------------------------------------------------------------
# Trunks on Metal4 in a channel left of both arrays

set trunk_pitch 1.0   ;# 0.4 um Metal4 at 0.6 um space
set trunk_x0 -1.2
set long_nets {VPTAT VB VA VSS}

# Find the vertical span of each net
array set span {}
foreach net [array names net_rows] {
    set ys {}
    foreach key $net_rows($net) { lappend ys [lindex $row_tracks($key) 0] }
    set span($net) [list [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]]
}
foreach key [array names rail_reach] {
    lassign [split $key ,] row net
    set y [expr {[npn_y $row] + $rail_y($net)}]
    lassign $span($net) low high
    set span($net) [list [expr {min($low, $y - 0.5)}] $high]
}
set tie_res_y [expr {$ring_y1 + $ring_width / 2}]
set tie_npn_y [expr {($strip_y1 + $strip_y2) / 2}]
lassign $span(VSS) low high
set span(VSS) [list [expr {min($low, $tie_npn_y - 0.5)}] $high]

# Pack the nets of the resistor array into columns beside it, the long ones outside
set columns {}
array set trunk_col {}
set short {}
foreach net [array names span] {
    if {$net ni $long_nets} { lappend short [list $net {*}$span($net)] }
}
foreach item [lsort -real -index 1 $short] {
    lassign $item net low high
    set trunk_col($net) [llength $columns]
    for {set k 0} {$k < [llength $columns]} {incr k} {
        if {[lindex $columns $k] + 1.0 < $low} {
            set trunk_col($net) $k
            break
        }
    }
    if {$trunk_col($net) == [llength $columns]} {
        lappend columns $high
    } else {
        lset columns $trunk_col($net) $high
    }
}
set next [llength $columns]
foreach net $long_nets {
    set trunk_col($net) $next
    incr next
}

proc trunk_x {net} {
    global trunk_col trunk_x0 trunk_pitch
    return [expr {$trunk_x0 - $trunk_col($net) * $trunk_pitch}]
}

# Draw the trunks and label the ports on them
set ports {VA VB VPTAT VREF VDET VTAP_HI VTAP_LO VSS}
foreach net [array names span] {
    lassign $span($net) low high
    set x [trunk_x $net]
    rect metal4 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    if {$net in $ports} {
        box values [expr {$x - 0.2}] [expr {$high - 0.4}] [expr {$x + 0.2}] $high
        label $net c metal4
    }
}
foreach net $ports {
    if {![info exists span($net)]} { error "port $net has no trunk" }
}

# Run the resistor tracks out to their trunks
foreach key [array names row_tracks] {
    lassign [split $key ,] row net
    lassign $row_tracks($key) y reach
    set x [trunk_x $net]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$reach + 0.2}] [expr {$y + 0.15}]
    stack metal2 metal4 $x $y
}

# Run the bipolar rails out to their trunks
foreach key [array names rail_reach] {
    lassign [split $key ,] row net
    set y [expr {[npn_y $row] + $rail_y($net)}]
    set x [trunk_x $net]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] $rail_reach($key) [expr {$y + 0.2}]
    via via3 $x $y
}

# Join both tie rings to the VSS trunk
set x [trunk_x VSS]
foreach y [list $tie_res_y $tie_npn_y] {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] $ring_width [expr {$y + 0.2}]
    stack metal1 metal4 $x $y
}
puts "trunks in [llength $columns] short and [llength $long_nets] long columns"

# ---------------------------------------------------------------------------
# Write the cell

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "arcrest_core: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
gds write arcrest_core
quit -noprompt
