# Arcrest test mux layout

load arcrest_mux -silent
units microns
box values 0 0 0 0
drc off

# Isolation strings, each as its first bar, bar count, and the nets at the first and the
# last bar. Both strings start and end at the left heads, next to the VPTAT and VBE ports,
# and VPTAT and vbe_sw take the bars nearest the channels that they reach.
set iso_strings {
    R_ISO_PTAT 0 18 ptat_iso VPTAT
    R_ISO_VBE 18 18 vbe_sw TEST
}

# Strings of the 160 um bar array, from the bar next to the logic upward
set array_strings {
    R_BIAS_PTAT 0 5 bias_ptat bias_ptat_bottom
    R_BIAS_VBE 5 6 bias_vbe_top bias_vbe
    R_BIAS_VREF 11 6 bias_vref_top bias_vref
    R_TMR_PTAT 17 17 timer_ptat_top timer_ptat
    R_TMR_VBE 34 17 timer_vbe_top timer_vbe
    R_TMR_VREF 51 17 timer_vref_top timer_vref
}

# Timer capacitors over the bar array: net, the column where the top plates come down to
# the net's spine, and the column and row of each unit, each next to the one before
set timer_caps {
    timer_ptat 0 {0 1 0 0 1 0}
    timer_vbe 2 {1 1 2 1 2 0}
    timer_vref 3 {4 0 3 0 3 1}
}

# Transistor rows, bottom first. Each row is a list of groups; a group is its kind, the
# net of its well or substrate rail, and its units, each as name, w, l, left strip, gate
# and right strip. Gates leave upward and strips downward, so the channel under a row
# holds its strips and the channel over it its gates.
# The buffer inputs, the mirrors and the passive gates fill the first three rows beside the
# isolation band. Channels 1 and 2 between them carry VPTAT, VBE and VREF and no logic net.
# MP_IN_PTAT and MP_FB_PTAT are four and three 2 x 2 um units interleaved, which keeps their
# 8:6 ratio on one centroid, and MN_MIR_PTAT and MN_OUT_PTAT are four 5 x 2 um units each
# as ABBA twice. Both units of every pair have their drain on the left.
set row_inputs {
    n VSS {
        MN_IN_VBE 4 1 mirror_vbe VBE tail_vbe
        MN_FB_VBE 4 1 out_vbe TEST tail_vbe
        MN_IN_VREF 4 1 mirror_vref VREF tail_vref
        MN_FB_VREF 4 1 out_vref TEST tail_vref
    }
    p VDD {
        MP_IN_PTAT_0 2 2 mirror_ptat VPTAT tail_ptat
        MP_FB_PTAT_0 2 2 out_ptat out_ptat tail_ptat
        MP_IN_PTAT_1 2 2 mirror_ptat VPTAT tail_ptat
        MP_FB_PTAT_1 2 2 out_ptat out_ptat tail_ptat
        MP_IN_PTAT_2 2 2 mirror_ptat VPTAT tail_ptat
        MP_FB_PTAT_2 2 2 out_ptat out_ptat tail_ptat
        MP_IN_PTAT_3 2 2 mirror_ptat VPTAT tail_ptat
    }
}

set row_mirrors {
    p VDD {
        MP_MIR_VBE 2 1 mirror_vbe mirror_vbe head_vbe
        MP_OUT_VBE 2 1 out_vbe mirror_vbe head_vbe
        MP_MIR_VREF 2 1 mirror_vref mirror_vref head_vref
        MP_OUT_VREF 2 1 out_vref mirror_vref head_vref
    }
    n VSS {
        MN_MIR_PTAT_0 5 2 mirror_ptat mirror_ptat VSS
        MN_OUT_PTAT_0 5 2 out_ptat mirror_ptat VSS
        MN_OUT_PTAT_1 5 2 out_ptat mirror_ptat VSS
        MN_MIR_PTAT_1 5 2 mirror_ptat mirror_ptat VSS
        MN_MIR_PTAT_2 5 2 mirror_ptat mirror_ptat VSS
        MN_OUT_PTAT_2 5 2 out_ptat mirror_ptat VSS
        MN_OUT_PTAT_3 5 2 out_ptat mirror_ptat VSS
        MN_MIR_PTAT_3 5 2 mirror_ptat mirror_ptat VSS
    }
}

# Every VPTAT, VBE and VREF strip of this row faces a group gap, never another unit's gate
set row_gates {
    p VDD {
        MP_SW_VREF 1 0.13 out_vref precharge_vref_b TEST
        MP_SW_VBE 1 0.13 out_vbe precharge_vbe_b TEST
        MP_PTAT 0.15 0.5 ptat_iso expired_ptat_b TEST
        MP_VREF 4 0.5 TEST expired_vref_b VREF
    }
    n VSS {
        MN_VREF_B 0.15 0.5 VREF expired_vref vref_mid
        MN_VREF_A 0.15 0.5 vref_mid expired_vref TEST
        MN_PTAT 0.15 0.5 TEST expired_ptat ptat_iso
        MN_SW_PTAT_A 0.3 0.13 TEST precharge_ptat guard_ptat
        MN_SW_PTAT_B 0.3 0.13 out_ptat precharge_ptat guard_ptat
        MN_GUARD_PTAT 0.15 0.13 guard_ptat precharge_ptat_b VPTAT
    }
    p VDD {
        MP_VBE 2 0.5 vbe_sw expired_vbe_b VBE
    }
}

set row_control {
    p VDD {
        MP_BIAS_PTAT 1 2 bias_ptat bias_ptat VDD
        MP_TAIL_PTAT_0 1 2 tail_ptat bias_ptat VDD
        MP_TAIL_PTAT_1 1 2 tail_ptat bias_ptat VDD
        MP_TAIL_PTAT_2 1 2 tail_ptat bias_ptat VDD
        MP_BOFF_PTAT 0.15 4 bias_ptat precharge_ptat VDD
    }
    n VSS {
        MN_BEN_PTAT_A 0.3 0.13 bias_ptat_bottom precharge_ptat bias_ptat_stack
        MN_BEN_PTAT_B 0.3 0.13 bias_ptat_stack precharge_ptat VSS
        MN_OFF_PTAT 0.15 0.13 out_ptat precharge_ptat_b VSS
    }
}
foreach select {vbe vref} {
    append row_control [string map [list @ $select] {
    p VDD {
        MP_BEN_@ 0.5 0.5 bias_@_top precharge_@_b VDD
        MP_HEAD_@_B 2 0.5 VDD precharge_@_b head_@_stack
        MP_HEAD_@_A 2 0.5 head_@_stack precharge_@_b head_@
    }
    n VSS {
        MN_BIAS_@ 1 2 bias_@ bias_@ VSS
        MN_TAIL_@_0 1 2 tail_@ bias_@ VSS
        MN_TAIL_@_1 1 2 tail_@ bias_@ VSS
        MN_TAIL_@_2 1 2 tail_@ bias_@ VSS
        MN_BOFF_@ 0.15 0.13 bias_@ precharge_@_b VSS
        MN_OFF_@ 0.15 0.13 out_@ precharge_@_b VSS
    }
    }]
}

set row_logic {}
foreach select {ptat vbe vref} {
    set port S_[string toupper $select]
    append row_logic [string map [list @ $select # $port] {
    p VDD {
        MP_INV_@ 0.3 1 s_@_b # VDD
        MP_CHG_@ 0.3 1 timer_@_top s_@_b VDD
        MP_PRE_@_A 0.3 1 VDD s_@_b pre_@_stack
        MP_PRE_@_B 0.3 1 pre_@_stack expired_@ precharge_@
        MP_EXP_@ 0.3 0.13 expired_@_b timer_@ VDD
        MP_EXPI_@ 0.3 1 expired_@ expired_@_b VDD
        MP_PREI_@ 0.3 1 VDD precharge_@ precharge_@_b
    }
    n VSS {
        MN_INV_@_A 0.15 0.13 s_@_b # sel_@_stack
        MN_INV_@_B 0.15 0.13 sel_@_stack # VSS
        MN_DIS_@ 0.5 0.13 timer_@ s_@_b VSS
        MN_PRE_@_A 0.15 0.13 precharge_@ s_@_b VSS
        MN_EXP_@_A 0.15 0.13 expired_@_b timer_@ expired_@_stack
        MN_EXP_@_B 0.15 0.13 expired_@_stack timer_@ VSS
        MN_EXPI_@ 0.15 0.13 expired_@ expired_@_b VSS
        MN_PRE_@_B 0.15 0.13 precharge_@ expired_@ VSS
        MN_PREI_@_A 0.15 0.13 precharge_@_b precharge_@ prei_@_stack
        MN_PREI_@_B 0.15 0.13 prei_@_stack precharge_@ VSS
    }
    }]
}

set rows [list $row_inputs $row_mirrors $row_gates $row_control $row_logic]
set band_rows 3

# Ports in the order of the schematic, then the inner nets that benches probe
set ports {VDD VSS VPTAT VBE VREF S_PTAT S_VBE S_VREF TEST}
set probed {precharge_ptat precharge_vbe precharge_vref expired_ptat expired_vbe expired_vref}

# Nets that must never share a channel with the select and precharge logic
set quiet_nets {VPTAT VBE VREF}
set logic_pattern {^(S_|s_|sel_|timer_|expired_|precharge_|pre_|prei_)}

puts "arcrest_mux: generating devices"

# Generate each MOS size once, and lift its gate contact 0.2 um away from the strips:
# as generated, the contact's Metal1, Via1 and Metal2 sit closer to the source and drain
# strips than M1.b, V1.b and M2.b allow
set gate_lift 0.2
array set mos_cell {}
foreach row $rows {
    foreach {kind well units} $row {
        foreach {name w l left gate right} $units {
            set key $kind/$w/$l
            if {![info exists mos_cell($key)]} {
                set mos_cell($key) [magic::gencell_makecell sg13g2::sg13_lv_${kind}mos \
                    w $w l $l nf 1 guard 0 topc 1 botc 0]
            }
        }
    }
}

proc lift_gate_contact {cell kind l lift} {
    load $cell
    units microns
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    box values $x1 $y1 $x2 $y2
    select area polycont
    set y0 [expr {[lindex [select bbox] 1] - 0.07}]
    select clear
    box values $x1 $y0 $x2 [expr {$y2 + 1.0}]
    select area
    move n $lift
    select clear
    box values [expr {-$l / 2.0}] [expr {$y0 - 0.01}] [expr {$l / 2.0}] [expr {$y0 + $lift + 0.01}]
    paint poly
    if {$kind eq "p"} {
        box values $x1 [expr {$y0 - 0.01}] $x2 [expr {$y0 + $lift + 0.01}]
        paint nwell
    }
    return $y0
}

# Measure a unit: Activ bottom, strip offset, strip metals and the gate head's Metal2
proc measure_unit {cell kind split} {
    load $cell
    units microns
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    box values $x1 $y1 $x2 $y2
    select area ${kind}diff
    select more area ${kind}diffc
    select more area ${kind}mos
    lassign [select bbox] - active_bottom - active_top
    select clear
    select area ${kind}diffc
    lassign [select bbox] contact_left
    set strip [expr {-($contact_left + 0.08)}]
    select clear
    box values $x1 $y1 0 $split
    select area metal1
    lassign [select bbox] - strip_m1_bottom - strip_m1_top
    select clear
    select area metal2
    lassign [select bbox] - strip_m2_bottom - strip_m2_top
    select clear
    box values $x1 $split $x2 [expr {$y2 + 1.0}]
    select area metal2
    lassign [select bbox] - head_m2_bottom - head_m2_top
    select clear
    return [dict create active_bottom $active_bottom active_top $active_top strip $strip \
        strip_m1_bottom $strip_m1_bottom strip_m1_top $strip_m1_top \
        strip_m2_bottom $strip_m2_bottom strip_m2_top $strip_m2_top \
        head_m2_bottom $head_m2_bottom head_m2_top $head_m2_top]
}

array set geometry {}
foreach key [array names mos_cell] {
    lassign [split $key /] kind w l
    set y0 [lift_gate_contact $mos_cell($key) $kind $l $gate_lift]
    set geometry($key) [measure_unit $mos_cell($key) $kind [expr {$y0 + 0.05}]]
}

# Bar arrays, bar 0 because bar contacts fail CntB.h1, and no snake because the generator
# leaves the last bend open; the bars are joined in series by jumpers at their heads
set iso_bars 36
set array_bars 68
set res_iso [magic::gencell_makecell sg13g2::rppd w 0.5 l 110 nx $iso_bars bar 0]
set res_array [magic::gencell_makecell sg13g2::rppd w 0.5 l 160 nx $array_bars bar 0]
set cap_timer [magic::gencell_makecell sg13g2::cap_cmim w 30 l 30]

load arcrest_mux
units microns
box values 0 0 0 0

# Drawing helpers
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] channels.tcl]

proc via_stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

proc unit_half {kind w l} {
    return [expr {[dict get $::geometry($kind/$w/$l) strip] + 0.15}]
}

# Layout pitches and clearances
set unit_gap 0.6
set group_gap 3.2
set rail_drop 0.75
set track_pitch 0.8
set track_margin 0.5
set row_lift 1.5
set spine_pitch 0.8
set x_start 6.0
set bar_pitch 0.98

# Isolation band at the bottom right, beside the first rows: bars along x, heads 55.24 um
# and the ring 55.99 um from the centre, the ring 0.81 um beyond the outer bars
set iso_head 55.24
set iso_ring_x 55.99
set iso_y [expr {0.3 + (($iso_bars - 1) / 2.0) * $bar_pitch + 0.99}]
set iso_ring_y [expr {(($iso_bars - 1) / 2.0) * $bar_pitch + 0.81}]

# Bar array under the timer capacitors: heads 80.24 um and the ring 80.99 um from the centre
set array_head 80.24
set array_ring_x 80.99
set array_x 81.44
set array_ring_y [expr {(($array_bars - 1) / 2.0) * $bar_pitch + 0.81}]

proc iso_bar_y {index} {
    global iso_y bar_pitch iso_bars
    return [expr {$iso_y + ($index - ($iso_bars - 1) / 2.0) * $bar_pitch}]
}

array set pinned_x {}

# Timer spines at the capacitor columns
set cap_pitch 32.6
proc cap_x {column} {
    global array_x cap_pitch
    return [expr {$array_x + ($column - 2) * $cap_pitch}]
}
foreach {net column slots} $timer_caps {
    set pinned_x($net) [cap_x $column]
}

puts "arcrest_mux: placing units"

# Place units along x, group by group, and list each terminal that leaves a row
set units {}
set terminals {}
set groups_drawn {}
set row_index 0
foreach row $rows {
    set cursor $x_start
    set first 1
    foreach {kind well members} $row {
        if {!$first} {
            set cursor [expr {$cursor + $group_gap}]
        }
        set first 0
        set x1 $cursor
        foreach {name w l left gate right} $members {
            set half [unit_half $kind $w $l]
            set cx [expr {$cursor + $half}]
            set cursor [expr {$cx + $half + $unit_gap}]
            lappend units [list $row_index $kind $name $w $l $cx $left $gate $right $well]
            lappend terminals [list [expr {$row_index + 1}] gate $gate $cx]
            set offset [dict get $geometry($kind/$w/$l) strip]
            foreach net [list $left $right] x [list [expr {$cx - $offset}] [expr {$cx + $offset}]] {
                if {$net ne $well} {
                    lappend terminals [list $row_index strip $net $x]
                }
            }
        }
        set x2 [expr {$cursor - $unit_gap}]
        lappend groups_drawn [list $row_index $kind $well $x1 $x2]
        lappend terminals [list $row_index strip $well [expr {$x1 - 0.8}]]
    }
    puts [format "row %d: %.1f um" $row_index [expr {$cursor - $unit_gap - $x_start}]]
    incr row_index
}
set row_count $row_index

# Spines of the isolation strings rise between the first rows and the band, whose
# left heads carry every end of both strings
set rows_right 0
foreach group $groups_drawn {
    lassign $group row - - - x2
    if {$row < $band_rows} {
        set rows_right [expr {max($rows_right, $x2 + 0.6)}]
    }
}
set rise_x [expr {$rows_right + 0.9}]
foreach {name first count net_first net_last} $iso_strings {
    foreach net [list $net_first $net_last] {
        if {$net ne "VSS"} {
            set pinned_x($net) $rise_x
            set rise_x [expr {$rise_x + $spine_pitch}]
        }
    }
}
set iso_x [expr {$rise_x + 0.1 + 56.17}]

# The band's ring reaches the VSS track of the first channel above it
set iso_ring_top [expr {$iso_y + $iso_ring_y}]
set iso_tie_x [expr {$iso_x + 40.0}]
lappend terminals [list $band_rows gate VSS $iso_tie_x]

# Nets of the bar array reach their strings on spines
foreach {name first count net_first net_last} $array_strings {
    lappend array_nets $net_first $net_last
}

# Group the terminals into channel sections, one track per net and section
group_terminals

# Keep the logic out of every channel that holds a quiet net
for {set channel 0} {$channel <= $row_count} {incr channel} {
    set nets {}
    foreach key [array names section_taps $channel,*] {
        lappend nets [lindex [split $key ,] 2]
    }
    set quiet [lmap net $nets {expr {$net in $quiet_nets ? $net : [continue]}}]
    set logic [lmap net $nets {expr {[regexp $logic_pattern $net] ? $net : [continue]}}]
    if {[llength $quiet] && [llength $logic]} {
        error "channel $channel holds $quiet beside the logic nets $logic"
    }
}

# Give a Metal4 spine to every net with more than one track, to every pinned net, and to
# every net of the bar array
set spine_nets {}
foreach net [lsort [array names net_sections]] {
    if {[llength $net_sections($net)] > 1 || [info exists pinned_x($net)] || $net in $array_nets} {
        lappend spine_nets $net
    }
}

# Put pinned spines in place, then each other spine at the middle of its taps on a free
# slot of the grid, clear of the pinned ones
array set spine_x {}
set taken {}
foreach net $spine_nets {
    if {[info exists pinned_x($net)]} {
        set spine_x($net) $pinned_x($net)
        lappend taken $pinned_x($net)
    }
}
foreach net $spine_nets {
    if {[info exists spine_x($net)]} {
        continue
    }
    set xs [lsort -real $net_xs($net)]
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    set slot [expr {round($middle / $spine_pitch)}]

    # A net that reaches the channels beside the band keeps its spine off the band
    set x_limit 1e9
    foreach key $net_sections($net) {
        if {[lindex [split $key ,] 0] < $band_rows} {
            set x_limit [expr {$rows_right - 0.4}]
        }
    }
    for {set step 0} {1} {incr step} {
        if {$step > 1000} {
            error "no free spine slot for $net"
        }
        set candidate [expr {($slot + ($step % 2 ? ($step + 1) / 2 : -$step / 2)) * $spine_pitch}]
        if {$candidate < $x_start - 0.8 || $candidate > $x_limit} {
            continue
        }
        set free 1
        foreach other $taken {
            if {abs($other - $candidate) < $spine_pitch - 0.01} {
                set free 0
                break
            }
        }
        if {$free} {
            break
        }
    }
    lappend taken $candidate
    set spine_x($net) $candidate
}

# Pack the tracks of each section, nets whose spans do not meet sharing a track
pack_tracks

# Stack channels and rows upward from the bottom edge, the channel over the passive gates
# clear of the isolation band
array set track_y {}
array set row_base {}
set y_low 0.3
for {set channel 0} {$channel <= $row_count} {incr channel} {
    set gates [expr {[info exists section_tracks($channel,gate)] ? $section_tracks($channel,gate) : 0}]
    set strips [expr {[info exists section_tracks($channel,strip)] ? $section_tracks($channel,strip) : 0}]
    if {$channel == $band_rows} {
        set y_low [expr {max($y_low, $iso_ring_top + 0.35)}]
    }
    set first [expr {$y_low + $track_margin + 0.2}]
    foreach key [array names track_of $channel,*] {
        lassign [split $key ,] - side
        set index [expr {$side eq "gate" ? $track_of($key) : $gates + $track_of($key)}]
        set track_y($key) [expr {$first + $index * $track_pitch}]
    }
    set top [expr {$first + ($gates + $strips - 1) * $track_pitch}]
    puts "channel $channel: $gates gate and $strips strip tracks"
    if {$channel == $row_count} {
        set channel_top [expr {$top + 0.2}]
        break
    }
    set row_base($channel) [expr {$top + $row_lift}]
    set tallest 0
    set row_height($channel) 0
    foreach unit $units {
        lassign $unit row kind - w l
        if {$row == $channel} {
            set g $geometry($kind/$w/$l)
            set tallest [expr {max($tallest, [dict get $g head_m2_top] - [dict get $g active_bottom])}]
            set row_height($channel) [expr {max($row_height($channel), [dict get $g active_top] - [dict get $g active_bottom])}]
        }
    }
    set y_low [expr {$row_base($channel) + $tallest}]
}

# Bar array and capacitors above the top channel
set array_y [expr {$channel_top + 0.7 + $array_ring_y + 0.18}]
set array_ring_bottom [expr {$array_y - $array_ring_y}]
set cap_zone_y [expr {$array_ring_bottom + 1.6}]
set cap_row_y [list [expr {$cap_zone_y + 1.2 + 15.6}] [expr {$cap_zone_y + 1.2 + 15.6 + $cap_pitch}]]

proc array_bar_y {index} {
    global array_y bar_pitch array_bars
    return [expr {$array_y + ($index - ($array_bars - 1) / 2.0) * $bar_pitch}]
}

puts "arcrest_mux: drawing bar arrays"

# Join each string's bars at alternate heads. The first bar starts at the left head, and
# each end leaves on Metal3 from its head to the net's spine, or onto the ring for VSS.
proc draw_strings {strings bar_y_proc x_center head ring spine_ys_name} {
    upvar 1 $spine_ys_name spine_ys
    global spine_x
    set left [expr {$x_center - $head}]
    set right [expr {$x_center + $head}]
    foreach {name first count net_first net_last} $strings {
        for {set bar $first} {$bar < $first + $count - 1} {incr bar} {
            set x [expr {($bar - $first) % 2 == 0 ? $right : $left}]
            set y1 [$bar_y_proc $bar]
            set y2 [$bar_y_proc [expr {$bar + 1}]]
            rect metal1 [expr {$x - 0.145}] [expr {$y1 - 0.23}] [expr {$x + 0.145}] [expr {$y2 + 0.23}]
            rect metal2 [expr {$x - 0.185}] [expr {$y1 - 0.18}] [expr {$x + 0.185}] [expr {$y2 + 0.18}]
        }
        set last [expr {$first + $count - 1}]
        set last_x [expr {$count % 2 == 1 ? $right : $left}]
        foreach net [list $net_first $net_last] bar [list $first $last] x [list $left $last_x] {
            set y [$bar_y_proc $bar]
            # A VSS end goes onto the ring, and its lone head gets Metal2 for the minimum area
            if {$net eq "VSS"} {
                set edge [expr {$x < $x_center ? $x_center - $ring : $x_center + $ring}]
                set outward [expr {$x < $x_center ? -1 : 1}]
                rect metal1 $edge [expr {$y - 0.145}] $x [expr {$y + 0.145}]
                rect metal2 [expr {$x + 0.45 * $outward}] [expr {$y - 0.18}] [expr {$x - 0.185 * $outward}] [expr {$y + 0.18}]
                continue
            }
            via 2 $x $y
            rect metal3 $x [expr {$y - 0.2}] $spine_x($net) [expr {$y + 0.2}]
            via 3 $spine_x($net) $y
            lappend spine_ys($net) $y
        }
    }
}

array set spine_ys {}
place $res_iso R_ISO $iso_x $iso_y 90
draw_strings $iso_strings iso_bar_y $iso_x $iso_head $iso_ring_x spine_ys
place $res_array R_ARRAY $array_x $array_y 90
draw_strings $array_strings array_bar_y $array_x $array_head $array_ring_x spine_ys

# Merge EXTBlock over each bar array, so that no notch is left between bars
set iso_block_x [expr {$iso_head + 0.39}]
set iso_block_y [expr {($iso_bars - 1) / 2.0 * $bar_pitch + 0.45}]
set array_block_x [expr {$array_head + 0.39}]
set array_block_y [expr {($array_bars - 1) / 2.0 * $bar_pitch + 0.45}]
property dimension MASKHINTS_EXTBLOCK [join [list \
    [expr {$iso_x - $iso_block_x}] [expr {$iso_y - $iso_block_y}] \
    [expr {$iso_x + $iso_block_x}] [expr {$iso_y + $iso_block_y}] \
    [expr {$array_x - $array_block_x}] [expr {$array_y - $array_block_y}] \
    [expr {$array_x + $array_block_x}] [expr {$array_y + $array_block_y}]]]

# Tie the band's ring to its VSS track and the array's ring to the VSS spine
via 1 $iso_tie_x $iso_ring_top
set y_track $track_y($band_rows,gate,VSS)
rect metal2 [expr {$iso_tie_x - 0.15}] $iso_ring_top [expr {$iso_tie_x + 0.15}] [expr {$y_track + 0.2}]
via 2 $iso_tie_x $y_track
via_stack 1 4 $spine_x(VSS) $array_ring_bottom
lappend spine_ys(VSS) $array_ring_bottom

puts "arcrest_mux: drawing rows"

# Rails and wells: each group's rail runs under its units, with its tap at the left
foreach group $groups_drawn {
    lassign $group row kind well x1 x2
    set rail [expr {$row_base($row) - $rail_drop}]
    set tap_x [expr {$x1 - 0.8}]
    if {$kind eq "n"} {
        ptap [expr {$x1 - 1.0}] [expr {$x2 + 0.2}] $rail
    } else {
        ntap [expr {$x1 - 1.0}] [expr {$x2 + 0.2}] $rail
        rect nwell [expr {$x1 - 1.4}] [expr {$rail - 0.55}] [expr {$x2 + 0.6}] [expr {$row_base($row) + $row_height($row) + 0.31}]
    }
    via 1 $tap_x $rail
    set y_track $track_y($row,strip,$well)
    rect metal2 [expr {$tap_x - 0.15}] [expr {$y_track - 0.2}] [expr {$tap_x + 0.15}] $rail
    via 2 $tap_x $y_track
}

# Shield the last quiet channel from the logic above it: a VSS strip on Metal3 along the
# rail of the passive gates, tied to each substrate rail that it crosses
set shield_row [expr {$band_rows - 1}]
set shield_y [expr {$row_base($shield_row) - $rail_drop}]
set shield_x1 1e9
set shield_x2 -1e9
foreach group $groups_drawn {
    lassign $group row kind well x1 x2
    if {$row != $shield_row} {
        continue
    }
    set shield_x1 [expr {min($shield_x1, $x1 - 1.0)}]
    set shield_x2 [expr {max($shield_x2, $x2 + 0.2)}]
    if {$kind eq "n"} {
        via 2 [expr {$x1 - 0.8}] $shield_y
    }
}
set shield_x2 [expr {max($shield_x2, $rise_x)}]
rect metal3 $shield_x1 [expr {$shield_y - 0.2}] $shield_x2 [expr {$shield_y + 0.2}]

# Units: strips down to their tracks or onto the rail, gates up to their tracks
foreach unit $units {
    lassign $unit row kind name w l cx left gate right well
    set g $geometry($kind/$w/$l)
    set base $row_base($row)
    set cy [expr {$base - [dict get $g active_bottom]}]
    place $mos_cell($kind/$w/$l) $name $cx $cy
    set offset [dict get $g strip]
    set m1_bottom [expr {$cy + [dict get $g strip_m1_bottom]}]
    set m1_top [expr {$cy + [dict get $g strip_m1_top]}]
    set m2_bottom [expr {$cy + [dict get $g strip_m2_bottom]}]
    set m2_top [expr {$cy + [dict get $g strip_m2_top]}]
    foreach net [list $left $right] x [list [expr {$cx - $offset}] [expr {$cx + $offset}]] {
        if {$net eq $well} {
            set rail [expr {$base - $rail_drop}]
            rect metal1 [expr {$x - 0.15}] $rail [expr {$x + 0.15}] [expr {$m1_bottom + 0.1}]
            # Lengthen the Metal2 of a short strip to its minimum area
            if {($m2_top - $m2_bottom) * 0.2 < 0.15} {
                rect metal2 [expr {$x - 0.1}] [expr {$m2_top - 0.75}] [expr {$x + 0.1}] $m2_top
            }
        } else {
            set y_track $track_y($row,strip,$net)
            rect metal2 [expr {$x - 0.1}] [expr {$y_track - 0.2}] [expr {$x + 0.1}] [expr {$m2_bottom + 0.1}]
            via 2 $x $y_track
            # Lengthen the Metal1 of a short strip to its minimum area
            if {($m1_top - $m1_bottom) * 0.3 < 0.1} {
                rect metal1 [expr {$x - 0.15}] [expr {$m1_top - 0.36}] [expr {$x + 0.15}] $m1_top
            }
        }
    }
    set y_track $track_y([expr {$row + 1}],gate,$gate)
    rect metal2 [expr {$cx - 0.1}] [expr {$cy + [dict get $g head_m2_bottom] + 0.02}] [expr {$cx + 0.1}] [expr {$y_track + 0.2}]
    via 2 $cx $y_track
}

puts "arcrest_mux: routing"

# Tracks on Metal3, each reaching its spine
draw_tracks

puts "arcrest_mux: placing capacitors"

# Timer capacitors: top plates joined on TopMetal1 and taken down at the first unit's
# column to the net's spine in the strip below the capacitors; bottom plates on VSS
array set cap_at {}
foreach {net column slots} $timer_caps {
    set index 0
    foreach {slot_column slot_row} $slots {
        place $cap_timer C_[string toupper $net]_$index [cap_x $slot_column] [lindex $cap_row_y $slot_row]
        set cap_at($slot_column,$slot_row) $net
        incr index
    }
    if {$cap_at($column,0) ne $net} {
        error "$net comes down through a capacitor of $cap_at($column,0)"
    }
    set x [cap_x $column]
    for {set k 2} {$k < [llength $slots]} {incr k 2} {
        set x2 [cap_x [lindex $slots $k]]
        set y2 [lindex $cap_row_y [lindex $slots [expr {$k + 1}]]]
        set x1 [cap_x [lindex $slots [expr {$k - 2}]]]
        set y1 [lindex $cap_row_y [lindex $slots [expr {$k - 1}]]]
        rect metal6 [expr {$x1 - 0.9}] [expr {$y1 - 0.9}] [expr {$x2 + 0.9}] [expr {$y2 + 0.9}]
    }
    rect metal6 [expr {$x - 0.9}] $cap_zone_y [expr {$x + 0.9}] [lindex $cap_row_y 0]
    via_top $x $cap_zone_y
    via 4 $x $cap_zone_y
    lappend spine_ys($net) $cap_zone_y
}

# Bottom plates: bridges between neighbours on Metal5, and stacks down to the array ring
foreach key [array names cap_at] {
    lassign [split $key ,] column row
    set x [cap_x $column]
    set y [lindex $cap_row_y $row]
    if {[info exists cap_at([expr {$column + 1}],$row)]} {
        rect metal5 [expr {$x + 15.0}] [expr {$y - 10.0}] [expr {$x + $cap_pitch - 15.0}] [expr {$y + 10.0}]
    }
    if {[info exists cap_at($column,[expr {$row + 1}])]} {
        rect metal5 [expr {$x - 10.0}] [expr {$y + 15.0}] [expr {$x + 10.0}] [expr {$y + $cap_pitch - 15.0}]
    }
    if {$row == 0} {
        # Find a place for the tie that no spine reaching into the array passes
        for {set step 0} {$step < 30} {incr step} {
            set x_tie [expr {$x - 8.0 + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.8}]
            set free 1
            foreach net $spine_nets {
                if {abs($spine_x($net) - $x_tie) < 1.2 && [tcl::mathfunc::max {*}$spine_ys($net)] > $array_ring_bottom - 1.0} {
                    set free 0
                }
            }
            if {$free} {
                break
            }
        }
        if {!$free} {
            error "no place for the capacitor tie under column $column"
        }
        rect metal5 [expr {$x_tie - 0.5}] [expr {$array_ring_bottom - 0.5}] [expr {$x_tie + 0.5}] [expr {$y - 15.0}]
        via_stack 1 5 $x_tie $array_ring_bottom
    }
}

# Spines on Metal4 between their lowest and highest taps
draw_spines $spine_nets

puts "arcrest_mux: labelling"

# Label each net at the bottom of its spine, or on its only track
set port 0
foreach net $ports {
    label_net $net [incr port] min
}
foreach net $probed {
    label_net $net 0 min
}

# Write the GDS
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "arcrest_mux: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
puts "arcrest_mux: writing arcrest_mux.gds"
gds write arcrest_mux.gds
quit -noprompt
