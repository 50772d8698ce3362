# Arcrest start-up cell layout

load arcrest_start -silent
units microns
box values 0 0 0 0
drc off

# Transistor rows, bottom first. Each row names its kind and then its groups; a group
# is the net of its well or substrate rail followed by its units, each as name, w, l,
# left strip, gate and right strip. A unit whose name begins with DUMMY has every
# terminal on the group's net. PMOS groups of different nets sit in separate wells.
set rows {
    n {
        VSS {
            MSKEW2 0.15 40 VB INJ skew_1
            MSKEW1 0.15 40 skew_1 INJ skew_0
            MSKEW0 0.15 40 skew_0 INJ VSS
            MINJ 0.3 16 PG INJ VSS
            MFLOOR 0.15 10 rdy_s4 VDET VSS
        }
    }
    n {
        VSS {
            MSMIR 2 4 SMIR SMIR VSS
            MSMIRO 2 4 VSS SMIR SUP1
            MSGAIN 4 4 SUP_OUT SUP1 VSS
            MSUPAN 0.3 1 VSS SUP_OUT SUP_OK
            MREN 0.5 0.5 RDY_B EN rdy_s1
            MRCMP 0.5 0.5 rdy_s1 CMP_OK rdy_s2
            MRBIAS 0.5 0.5 rdy_s2 BIAS_OK rdy_s3
            MRSUP 0.5 0.5 rdy_s3 SUP_OK rdy_s4
            MRSUPB 0.5 0.5 rdy_s4 RDY rdy_s3
            MRDYAN 0.3 1 VSS RDY_B RDY
            MRDYBN 0.3 1 VSS RDY RDY_N
            MOUTN 1 1 VSS RDY_N READY
            MHIN 0.5 0.5 VTAP_HI RDY_N TAP
            MLON 0.5 0.5 TAP RDY VTAP_LO
            MENIN 0.3 1 VSS EN EN_B
            MNOR4 0.3 1 VSS INJ_OFF INJ
            MNOR5 0.3 1 INJ EN_B VSS
            MNOR6 0.3 1 VSS RDY INJ
            MHOLDAN 0.3 1 INJ_B INJ VSS
            MHOLDBN 0.5 1 VSS INJ_B HOLD
            MCMPAN 0.3 1 CMP_B CMP_OUT VSS
            MCMPBN 0.3 1 VSS CMP_B CMP_OK
            MBIASAN 0.3 1 BIAS_B BIAS_SENSE VSS
            MBIASBN 0.3 1 VSS BIAS_B BIAS_OK
            MPD_BIAS 1 4 BIAS_SENSE NREF VSS
            MNREF 1 4 VSS NREF NREF
            MPD_CMP 1 4 CMP_OUT NREF VSS
            MGAIN 4 4 VSS CMP1 CMP_OUT
            MMIRO 2 4 CMP1 MIRROR VSS
            MMIR 2 4 VSS MIRROR MIRROR
        }
    }
    p {
        STAIL {
            DUMMY_S0 2 2 - - -
            MSIN_0 2 2 SUP1 VTAP_HI STAIL
            MSREF_0 2 2 STAIL SUPTAP SMIR
            MSREF_1 2 2 SMIR SUPTAP STAIL
            MSIN_1 2 2 STAIL VTAP_HI SUP1
            DUMMY_S1 2 2 - - -
        }
        VDD {
            MSTAIL 1 10 STAIL PG VDD
            MSSRC 1 5 VDD PG SUP_OUT
            MDIVEN 1 0.5 DIV_TOP EN_B VDD
            MSUPAP 0.3 1 VDD SUP_OUT SUP_OK
            MPSUPEN 0.5 0.5 VDD RDY sup_pu
            MPSUP 0.5 0.5 sup_pu SUP_OK RDY_B
            MPEN 0.5 0.5 RDY_B EN VDD
            MPCMP 0.5 0.5 VDD CMP_OK RDY_B
            MPBIAS 0.5 0.5 RDY_B BIAS_OK VDD
            MRDYAP 0.3 1 VDD RDY_B RDY
            MRDYBP 0.5 1 VDD RDY RDY_N
            MOUTP 2 1 VDD RDY_N READY
            MHIP 0.5 0.5 VTAP_HI RDY TAP
            MLOP 0.5 0.5 TAP RDY_N VTAP_LO
            MENIP 0.5 1 VDD EN EN_B
            MNOR1 1 1 VDD INJ_OFF inj_s1
            MNOR2 1 1 inj_s1 EN_B inj_s2
            MNOR3 1 1 inj_s2 RDY INJ
            MHOLDAP 0.5 1 INJ_B INJ VDD
            MHOLDBP 1 1 VDD INJ_B HOLD
            MCMPAP 0.3 1 CMP_B CMP_OUT VDD
            MCMPBP 0.5 1 VDD CMP_B CMP_OK
            MBIASAP 0.3 1 BIAS_B BIAS_SENSE VDD
            MBIASBP 0.5 1 VDD BIAS_B BIAS_OK
            MBIAS 1 5 BIAS_SENSE PG VDD
            MSRC 1 5 VDD PG CMP_OUT
            MTAIL 1 10 TAIL PG VDD
        }
        TAIL {
            DUMMY_T0 4 2 - - -
            MDET_0 4 2 CMP1 VDET TAIL
            MTAP_0 4 2 TAIL TAP MIRROR
            MTAP_1 4 2 MIRROR TAP TAIL
            MDET_1 4 2 TAIL VDET CMP1
            DUMMY_T1 4 2 - - -
        }
    }
    p {
        VDD {
            MPU_SUP 0.15 40 SUP_OUT VSS VDD
            MWEAK 0.3 20 RDY_B PG VDD
            MREF_0 0.15 40 VDD VSS ref_mid
            MREF_1 0.15 40 ref_mid VSS NREF
        }
    }
}

# Ports in the order of the schematic, then the inner nets that benches probe
set ports {VDD VSS EN INJ_OFF VDET VTAP_HI VTAP_LO VB PG HOLD READY}
set probed {SUPTAP INJ TAP RDY_B}

puts "arcrest_start: generating devices"

# Generate each MOS size once
array set mos_cell {}
foreach {kind groups} $rows {
    foreach {well units} $groups {
        foreach {name w l left gate right} $units {
            set key $kind/$w/$l
            if {![info exists mos_cell($key)]} {
                set mos_cell($key) [magic::gencell_makecell sg13g2::sg13_lv_${kind}mos \
                    w $w l $l nf 1 guard 0 topc 1 botc 0]
            }
        }
    }
}

# The generator's gate contact on a 0.15 um unit reaches within 0.16 um of the strip
# Metal1 (M1.b), so cut the contact back by 0.7 um at both ends of the gate and its
# metals by 0.4 um, which leaves the Via1 row its endcap
proc trim_gate_contact {cell l} {
    load $cell
    units microns
    set reach [expr {$l / 2.0 - 0.4}]
    foreach side {-1 1} {
        set x1 [expr {$side * ($l / 2.0 - 0.7)}]
        set x2 [expr {$side * ($l / 2.0 - 0.05)}]
        box values [expr {min($x1, $x2)}] 0.05 [expr {max($x1, $x2)}] 0.36
        erase pc
        erase via1
        erase metal1
        erase metal2
        box values [expr {min($x1, $x2)}] 0.1 [expr {max($x1, $x2)}] 0.31
        paint poly
    }
    box values [expr {-$reach}] 0.1 $reach 0.31
    paint metal1
    box values [expr {-$reach}] 0.06 $reach 0.35
    paint metal2
}

foreach key [array names mos_cell] {
    lassign [split $key /] kind w l
    if {$w < 0.3} {
        trim_gate_contact $mos_cell($key) $l
    }
}

# RDIV as 16 straight bars in one guard ring, joined in series below; bar 0 because bar
# contacts fail CntB.h1, and no snake because the generator leaves the last bend open
set res_divider [magic::gencell_makecell sg13g2::rppd w 0.5 l 160 nx 16 bar 0]
set cap_tap [magic::gencell_makecell sg13g2::cap_cmim w 10 l 10]
set cap_vdet [magic::gencell_makecell sg13g2::cap_cmim w 6 l 6]

load arcrest_start
units microns
box values 0 0 0 0

# Drawing helpers
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] channels.tcl]

# MOS unit outline from the generator, relative to the bottom of its Activ (the row base).
# Units under 0.3 um wide get dogbone ends, 0.03 um longer on each side.
proc unit_half {w l} {
    return [expr {$l / 2.0 + ($w < 0.3 ? 0.37 : 0.34)}]
}

proc strip_offset {w l} {
    return [expr {$l / 2.0 + ($w < 0.3 ? 0.22 : 0.19)}]
}

proc unit_origin {w} {
    return [expr {0.095 + max($w, 0.31) / 2.0}]
}

proc gate_top {w} {
    return [expr {[unit_origin $w] - 0.095 + $w / 2.0 + 0.375}]
}

# Layout pitches and clearances
set unit_gap 0.6
set group_gap 3.2
set rail_drop 0.75
set track_pitch 0.8
set track_margin 0.5
set row_lift 1.5
set spine_pitch 0.8
set x_start 2.0

# Divider band: the bars run along x, the terminals leave at the left end
set res_x 83.6
set res_y 8.6
set res_head 80.24
set res_bar_pitch 0.98
set res_bars 16
set res_ring 8.16
set res_ring_end 80.99
set res_edge 8.34
set x_divtop [expr {$res_x - 83.0}]
set x_suptap [expr {$res_x - 82.2}]
set x_ringtap [expr {$res_x + 74.0}]

proc bar_y {index} {
    global res_y res_bar_pitch res_bars
    return [expr {$res_y + ($index - ($res_bars - 1) / 2.0) * $res_bar_pitch}]
}

puts "arcrest_start: placing units"

# Place units along x, group by group, and list each terminal that leaves a row.
# Gates leave upward into the channel above their row, strips and rail taps downward
# into the channel below; channel c lies under row c.
set units {}
set terminals {}
set groups_drawn {}
set row_index 0
foreach {kind groups} $rows {
    set cursor $x_start
    set first 1
    foreach {well members} $groups {
        if {!$first} {
            set cursor [expr {$cursor + $group_gap}]
        }
        set first 0
        set x1 $cursor
        foreach {name w l left gate right} $members {
            set half [unit_half $w $l]
            set cx [expr {$cursor + $half}]
            set cursor [expr {$cx + $half + $unit_gap}]
            set dummy [string match DUMMY* $name]
            if {$dummy} {
                lassign [list $well $well $well] left gate right
            }
            lappend units [list $row_index $kind $name $w $l $cx $left $gate $right $well $dummy]
            if {!$dummy} {
                lappend terminals [list [expr {$row_index + 1}] gate $gate $cx]
            }
            set offset [strip_offset $w $l]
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

# The divider band enters channel 0 from below
lappend terminals [list 0 gate DIV_TOP $x_divtop] [list 0 gate SUPTAP $x_suptap] [list 0 gate VSS $x_ringtap]

# Group the terminals into channel sections, one track per net and section
group_terminals

# Give a Metal4 spine to every net with more than one track, and to the kickback
# capacitor nets, which reach down into the divider band
set spine_nets {}
foreach net [lsort [array names net_sections]] {
    if {[llength $net_sections($net)] > 1 || $net in {TAP VDET}} {
        lappend spine_nets $net
    }
}

# Put each spine at the middle of its taps, on a free slot of the spine grid
array set spine_x {}
set taken {}
foreach net $spine_nets {
    set xs [lsort -real $net_xs($net)]
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    set slot [expr {round($middle / $spine_pitch)}]
    for {set step 0} {1} {incr step} {
        set candidate [expr {$slot + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        if {$candidate > 2 && $candidate ni $taken} {
            break
        }
    }
    lappend taken $candidate
    set spine_x($net) [expr {$candidate * $spine_pitch}]
}

# Pack the tracks of each section, nets whose spans do not meet sharing a track
pack_tracks

# Stack channels and rows upward from the divider band
array set track_y {}
array set row_base {}
set y_low [expr {$res_y + $res_edge}]
for {set channel 0} {$channel <= $row_count} {incr channel} {
    set gates [expr {[info exists section_tracks($channel,gate)] ? $section_tracks($channel,gate) : 0}]
    set strips [expr {[info exists section_tracks($channel,strip)] ? $section_tracks($channel,strip) : 0}]
    set first [expr {$y_low + $track_margin + 0.2}]
    foreach key [array names track_of $channel,*] {
        lassign [split $key ,] - side
        set index [expr {$side eq "gate" ? $track_of($key) : $gates + $track_of($key)}]
        set track_y($key) [expr {$first + $index * $track_pitch}]
    }
    set top [expr {$first + ($gates + $strips - 1) * $track_pitch}]
    puts "channel $channel: $gates gate and $strips strip tracks"
    if {$channel == $row_count} {
        set block_top [expr {$top + 0.2}]
        break
    }
    set row_base($channel) [expr {$top + $row_lift}]
    set tallest 0
    foreach unit $units {
        lassign $unit row - - w
        if {$row == $channel} {
            set tallest [expr {max($tallest, [gate_top $w])}]
        }
    }
    set y_low [expr {$row_base($channel) + $tallest}]
}

puts "arcrest_start: drawing divider"

# Divider: bars numbered upward. Bar 0 starts at the left head (DIV_TOP), the bars
# join at alternate ends, SUPTAP is the left joint of bars 5 and 6, and bar 15 ends
# on the guard ring at the left, so DIV_TOP to SUPTAP is 6 bars and SUPTAP to VSS 10.
place $res_divider RDIV $res_x $res_y 90
set left_head [expr {$res_x - $res_head}]
set right_head [expr {$res_x + $res_head}]
for {set bar 0} {$bar < $res_bars - 1} {incr bar} {
    set x [expr {$bar % 2 == 0 ? $right_head : $left_head}]
    set y1 [bar_y $bar]
    set y2 [bar_y [expr {$bar + 1}]]
    rect metal1 [expr {$x - 0.145}] [expr {$y1 - 0.23}] [expr {$x + 0.145}] [expr {$y2 + 0.23}]
    rect metal2 [expr {$x - 0.185}] [expr {$y1 - 0.18}] [expr {$x + 0.185}] [expr {$y2 + 0.18}]
}

# Merge EXTBlock over the whole bar array, so that no notch is left between bars
set extblock_x [expr {$res_head + 0.39}]
set extblock_y [expr {($res_bars - 1) / 2.0 * $res_bar_pitch + 0.45}]
property dimension MASKHINTS_EXTBLOCK "[expr {$res_x - $extblock_x}] [expr {$res_y - $extblock_y}] [expr {$res_x + $extblock_x}] [expr {$res_y + $extblock_y}]"

# DIV_TOP and SUPTAP leave on Metal2 past the guard ring, then up into channel 0. The
# SUPTAP joint is filled out to the ring so the stub leaves no notch beside the heads.
set suptap_y [expr {([bar_y 5] + [bar_y 6]) / 2.0}]
rect metal2 [expr {$left_head - 0.6}] [expr {[bar_y 5] - 0.18}] [expr {$left_head + 0.185}] [expr {[bar_y 6] + 0.18}]
foreach {net x y} [list DIV_TOP $x_divtop [bar_y 0] SUPTAP $x_suptap $suptap_y] {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.18}] [expr {$left_head + 0.185}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.18}] [expr {$x + 0.15}] [expr {$track_y(0,gate,$net) + 0.2}]
    via 2 $x $track_y(0,gate,$net)
}

# Bar 15 ends on the guard ring, which is tied to VSS in channel 0; its head gets more
# Metal2 for the minimum area
set y [bar_y [expr {$res_bars - 1}]]
rect metal1 [expr {$res_x - $res_ring_end}] [expr {$y - 0.145}] $left_head [expr {$y + 0.145}]
rect metal2 [expr {$left_head - 0.4}] [expr {$y - 0.18}] [expr {$left_head + 0.185}] [expr {$y + 0.18}]
set ring_top [expr {$res_y + $res_ring}]
via 1 $x_ringtap $ring_top
rect metal2 [expr {$x_ringtap - 0.15}] $ring_top [expr {$x_ringtap + 0.15}] [expr {$track_y(0,gate,VSS) + 0.2}]
via 2 $x_ringtap $track_y(0,gate,VSS)

puts "arcrest_start: drawing rows"

# Rails and wells: each group's rail runs under its units, with its tap at the left
foreach group $groups_drawn {
    lassign $group row kind well x1 x2
    set rail [expr {$row_base($row) - $rail_drop}]
    set tap_x [expr {$x1 - 0.8}]
    if {$kind eq "n"} {
        ptap [expr {$x1 - 1.0}] [expr {$x2 + 0.2}] $rail
    } else {
        ntap [expr {$x1 - 1.0}] [expr {$x2 + 0.2}] $rail
        rect nwell [expr {$x1 - 1.4}] [expr {$rail - 0.55}] [expr {$x2 + 0.6}] [expr {$row_base($row) + 0.31}]
    }
    via 1 $tap_x $rail
    set y_track $track_y($row,strip,$well)
    rect metal2 [expr {$tap_x - 0.15}] [expr {$y_track - 0.2}] [expr {$tap_x + 0.15}] $rail
    via 2 $tap_x $y_track
}

# Units: strips down to their tracks or onto the rail, gates up to their tracks
foreach unit $units {
    lassign $unit row kind name w l cx left gate right well dummy
    set base $row_base($row)
    set cy [expr {$base + [unit_origin $w]}]
    place $mos_cell($kind/$w/$l) $name $cx $cy
    set offset [strip_offset $w $l]
    foreach net [list $left $right] x [list [expr {$cx - $offset}] [expr {$cx + $offset}]] {
        if {$net eq $well} {
            set rail [expr {$base - $rail_drop}]
            rect metal1 [expr {$x - 0.15}] $rail [expr {$x + 0.15}] [expr {$base + 0.1}]
            # Lengthen the Metal2 of a narrow strip to its minimum area
            if {$w < 1} {
                rect metal2 [expr {$x - 0.1}] [expr {$base - 0.5}] [expr {$x + 0.1}] [expr {$base + 0.1}]
            }
        } else {
            set y_track $track_y($row,strip,$net)
            rect metal2 [expr {$x - 0.1}] [expr {$y_track - 0.2}] [expr {$x + 0.1}] [expr {$base + 0.1}]
            via 2 $x $y_track
            # Lengthen the Metal1 of a narrow strip to its minimum area
            if {$w < 0.5} {
                rect metal1 [expr {$x - 0.15}] [expr {$base - 0.15}] [expr {$x + 0.15}] [expr {$base + 0.1}]
            }
        }
    }
    if {$dummy} {
        # Tie the dummy gate to its right strip on Metal1
        set x [expr {$cx + $offset}]
        set top [expr {$cy - 0.095 + $w / 2.0}]
        rect metal1 [expr {$x - 0.5}] [expr {$top - 0.3}] [expr {$x + 0.15}] [expr {$top + 0.33}]
    } else {
        set y_track $track_y([expr {$row + 1}],gate,$gate)
        rect metal2 [expr {$cx - 0.15}] [expr {$cy + $w / 2.0 + 0.1}] [expr {$cx + 0.15}] [expr {$y_track + 0.2}]
        via 2 $cx $y_track
    }
}

puts "arcrest_start: routing"

# Tracks on Metal3, each reaching its spine
draw_tracks

puts "arcrest_start: placing capacitors"

# Kickback capacitors over the divider, top plates to their spines on TopMetal1, bottom
# plates down to the guard ring. Each sits right of its spine with its bottom plate over
# the ring's top edge.
foreach {net cell name half} [list TAP $cap_tap CTAP 5.6 VDET $cap_vdet CVDET 3.6] {
    set x_spine $spine_x($net)
    set cx [expr {$x_spine + $half + 1.9}]
    set cy [expr {$ring_top + 0.7 - $half}]
    foreach other $spine_nets {
        if {$other ne $net && abs($spine_x($other) - $cx) < 1.0 && [tcl::mathfunc::min {*}$spine_ys($other)] < $ring_top + 1.0} {
            error "spine of $other passes under the ring tie of $name"
        }
    }
    place $cell $name $cx $cy
    lappend caps [list $name [expr {$x_spine - 1.0}] [expr {$cx + $half}]]
    rect metal6 [expr {$x_spine - 0.9}] [expr {$cy - 0.9}] $cx [expr {$cy + 0.9}]
    via_top $x_spine $cy
    via 4 $x_spine $cy
    lappend spine_ys($net) $cy
    via 1 $cx $ring_top
    via 2 $cx $ring_top
    via 3 $cx $ring_top
    via 4 $cx $ring_top
}
lassign [lindex $caps 0] - low1 high1
lassign [lindex $caps 1] - low2 high2
if {$low2 < $high1 + 2.0 && $low1 < $high2 + 2.0} {
    error "the kickback capacitors overlap"
}

# Spines on Metal4 between their lowest and highest taps
draw_spines $spine_nets

puts "arcrest_start: labelling"

# Label each net at the top of its spine, or on its only track
set port 0
foreach net $ports {
    label_net $net [incr port] max
}
foreach net $probed {
    label_net $net 0 max
}

# Write the GDS
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "arcrest_start: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
puts "arcrest_start: writing arcrest_start.gds"
gds write arcrest_start.gds
quit -noprompt
