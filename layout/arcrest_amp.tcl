# Arcrest error amplifier layout

load arcrest_amp -silent
units microns
box values 0 0 0 0
puts "arcrest_amp: generating devices"

# Generate the kit devices, one unit cell for each size
# Pair unit: half of M1 or M2, so each device takes two places of an ABBA row
set nmos_pair [magic::gencell_makecell sg13g2::sg13_lv_nmos w 6 l 12 nf 1 guard 0 topc 1 botc 0]
# MB, MT and each M6 unit
set nmos_bias [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 20 nf 1 guard 0 topc 1 botc 0]
# MHN and MEN
set nmos_switch [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.5 l 1 nf 1 guard 0 topc 1 botc 0]
# ME
set nmos_enable [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.5 l 2 nf 1 guard 0 topc 1 botc 0]
# Load unit: half of M3 or M4
set pmos_load [magic::gencell_makecell sg13g2::sg13_lv_pmos w 6 l 4 nf 1 guard 0 topc 1 botc 0]
# Each M5 unit
set pmos_output [magic::gencell_makecell sg13g2::sg13_lv_pmos w 6 l 2 nf 1 guard 0 topc 1 botc 0]
# MH, MHP and MEP
set pmos_switch [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.5 l 1 nf 1 guard 0 topc 1 botc 0]
# RZ, straight; bar 0 because bar contacts fail CntB.h1
set res_zero [magic::gencell_makecell sg13g2::rppd w 0.5 l 110 bar 0]
# RF (l 96, b 4) as 5 straight bars of its l in one guard ring, joined in series below.
# The generator's snake option leaves the last bend open and the edit cell changed.
set res_filter [magic::gencell_makecell sg13g2::rppd w 0.5 l 96 nx 5 bar 0]
# Each CC unit
set cap_miller [magic::gencell_makecell sg13g2::cap_cmim w 30 l 30]
# Each CF unit: half of 36 x 36 um, since the generator stops at 30 um
set cap_filter [magic::gencell_makecell sg13g2::cap_cmim w 30 l 21.6]

load arcrest_amp
units microns
box values 0 0 0 0

# Drawing helpers
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] rows.tcl]

# Rows and channels (y of each track and rail)
# Drains and sources leave every row downward on Metal2 and gates leave upward, each onto
# a Metal3 track of the channel there. Tracks are 0.4 um wide on a 1 um pitch.
set y_rail_bottom 0.5
set y_row_bias 8.0
set y_rail_pair 19.3
set y_row_pair 23.6
set y_rail_well 36.3
set y_row_load 40.4
array set c0 {IBIAS 1.8 TAIL 2.8 OUT 3.8 HOLD_B 4.8 EN_B 5.8}
array set c1 {IBIAS 10.5 SINK_GATE 11.5 HOLD 12.5 EN_B 13.5 EN 14.5 TAIL 16.0 MIRROR 17.0 FIRST 18.0}
array set c2 {INN 28.3 INP 29.3 MIRROR 30.8 FIRST 31.8 OUT 32.8 HOLD_B 33.8 EN_B 34.8}
array set c3 {MIRROR 45.2 FIRST 46.2 HOLD_B 47.2 HOLD 48.2 EN 49.2}

# Vertical Metal4 spine of each net that joins channels, right of the rows
array set spine {VSS 97 IBIAS 98 TAIL 99 OUT 100 HOLD_B 101 EN_B 102 SINK_GATE 103 HOLD 104 EN 105 MIRROR 106 FIRST 107}

puts "arcrest_amp: placing bias row"

# Bias row: sink units outside, bias and tail in the middle
set bias_units {M6_0 11.0 OUT SINK_GATE MB 32.4 IBIAS IBIAS MT 53.8 TAIL IBIAS M6_1 75.2 OUT SINK_GATE}
foreach {name cx drain gate} $bias_units {
    place $nmos_bias $name $cx $y_row_bias
    sd_down D $cx $y_row_bias 2 20 $drain $c0($drain)
    sd_rail S $cx $y_row_bias 2 20 $y_rail_bottom
    gate_up $cx $y_row_bias 2 $gate $c1($gate)
}

# Hold and enable switches beside the bias row
foreach {name cell cx l drain gate} [list MHN $nmos_switch 88.0 1 HOLD_B HOLD ME $nmos_enable 91.0 2 IBIAS EN_B MEN $nmos_switch 94.0 1 EN_B EN] {
    place $cell $name $cx $y_row_bias
    sd_down D $cx $y_row_bias 0.5 $l $drain $c0($drain)
    sd_rail S $cx $y_row_bias 0.5 $l $y_rail_bottom
    gate_up $cx $y_row_bias 0.5 $gate $c1($gate)
}

puts "arcrest_amp: placing input pair"

# Input pair ABBA with a dummy at each end (A is M1, B is M2)
set pair_units {DUMMY_N0 7.0 - - M1_0 20.6 MIRROR INN M2_0 34.2 FIRST INP M2_1 47.8 FIRST INP M1_1 61.4 MIRROR INN DUMMY_N1 75.0 - -}
foreach {name cx drain gate} $pair_units {
    place $nmos_pair $name $cx $y_row_pair
    if {$drain eq "-"} {
        sd_rail D $cx $y_row_pair 6 12 $y_rail_pair
        sd_rail S $cx $y_row_pair 6 12 $y_rail_pair
        gate_to_source $cx $y_row_pair 6 12
    } else {
        sd_down D $cx $y_row_pair 6 12 $drain $c1($drain)
        sd_down S $cx $y_row_pair 6 12 TAIL $c1(TAIL)
        gate_up $cx $y_row_pair 6 $gate $c2($gate)
    }
}

puts "arcrest_amp: placing load and output rows"

# Load ABBA with a dummy at each end (A is M3, B is M4), all gates on MIRROR
set load_units {DUMMY_P0 3.0 - M3_0 8.6 MIRROR M4_0 14.2 FIRST M4_1 19.8 FIRST M3_1 25.4 MIRROR DUMMY_P1 31.0 -}
foreach {name cx drain} $load_units {
    place $pmos_load $name $cx $y_row_load
    sd_rail S $cx $y_row_load 6 4 $y_rail_well
    if {$drain eq "-"} {
        sd_rail D $cx $y_row_load 6 4 $y_rail_well
        gate_to_source $cx $y_row_load 6 4
    } else {
        sd_down D $cx $y_row_load 6 4 $drain $c2($drain)
        gate_up $cx $y_row_load 6 MIRROR $c3(MIRROR)
    }
}

# Output device: four units in parallel
foreach {name cx} {M5_0 36.0 M5_1 39.6 M5_2 43.2 M5_3 46.8} {
    place $pmos_output $name $cx $y_row_load
    sd_rail S $cx $y_row_load 6 2 $y_rail_well
    sd_down D $cx $y_row_load 6 2 OUT $c2(OUT)
    gate_up $cx $y_row_load 6 FIRST $c3(FIRST)
}

# Hold switch and the two inverter pull-ups
foreach {name cx drain gate} {MH 50.0 FIRST HOLD_B MHP 53.0 HOLD_B HOLD MEP 56.0 EN_B EN} {
    place $pmos_switch $name $cx $y_row_load
    sd_rail S $cx $y_row_load 0.5 1 $y_rail_well
    sd_down D $cx $y_row_load 0.5 1 $drain $c2($drain)
    gate_up $cx $y_row_load 0.5 $gate $c3($gate)
}

puts "arcrest_amp: drawing ties and well"

# Substrate ties under the bias row and the pair, well tie under the PMOS row
ptap 0.3 139.0 $y_rail_bottom
ptap 0.3 97.3 $y_rail_pair
ntap 0.3 57.0 $y_rail_well
rect nwell -0.4 [expr {$y_rail_well - 0.8}] 57.9 [expr {$y_row_load + 3.6}]

puts "arcrest_amp: placing passives"

# Filter resistor: bars joined at alternate ends, IBIAS at the top of bar 0 and SINK_GATE at
# the bottom of bar 4, brought up on metal3 beside the array.
# The generator puts the bars on a 0.98 um pitch with their heads 48.24 um from the centre.
set rf_x 125.0
set rf_y 51.0
place $res_filter RF $rf_x $rf_y
for {set i 0} {$i < 4} {incr i} {
    set x [expr {$rf_x - 1.96 + 0.98 * $i}]
    set y [expr {$i % 2 == 0 ? $rf_y - 48.24 : $rf_y + 48.24}]
    rect metal1 [expr {$x - 0.23}] [expr {$y - 0.145}] [expr {$x + 0.98 + 0.23}] [expr {$y + 0.145}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.145}] [expr {$x + 0.98 + 0.18}] [expr {$y + 0.145}]
}
# Merge EXTBlock over the whole bar array, so that no notch is left between bars
property dimension MASKHINTS_EXTBLOCK "[expr {$rf_x - 2.41}] [expr {$rf_y - 48.63}] [expr {$rf_x + 2.41}] [expr {$rf_y + 48.63}]"
set rf_ibias_x [expr {$rf_x - 1.96}]
set rf_sink_x [expr {$rf_x + 1.96}]
set rf_top [expr {$rf_y + 48.24}]
set rf_bottom [expr {$rf_y - 48.24}]
rect metal2 [expr {$rf_ibias_x - 0.18}] [expr {$rf_top - 0.15}] [expr {$rf_ibias_x + 0.18}] 101.7
via 2 $rf_ibias_x 101.5
track_tap IBIAS 101.5 $rf_ibias_x
rect metal1 [expr {$rf_sink_x - 0.23}] [expr {$rf_bottom - 0.145}] [expr {$rf_sink_x + 0.23}] [expr {$rf_bottom + 0.145}]
rect metal2 [expr {$rf_sink_x - 0.18}] [expr {$rf_bottom - 0.145}] [expr {$rf_sink_x + 0.18}] [expr {$rf_bottom + 0.145}]
via 2 $rf_sink_x $rf_bottom
rect metal3 [expr {$rf_sink_x - 0.2}] $rf_bottom [expr {$rf_sink_x + 0.2}] 102.7
track_tap SINK_GATE 102.5 $rf_sink_x
rect metal1 [expr {$rf_x - 0.15}] $y_rail_bottom [expr {$rf_x + 0.15}] [expr {$rf_y - 48.95}]

# Nulling resistor: FIRST at the bottom head, MILLER at the top head
set rz_x 137.5
set rz_y 58.0
place $res_zero RZ $rz_x $rz_y
rect metal2 [expr {$rz_x - 0.18}] -1.2 [expr {$rz_x + 0.18}] [expr {$rz_y - 55.1}]
via 2 $rz_x -1.0
track_tap FIRST -1.0 $rz_x
rect metal2 [expr {$rz_x - 0.18}] [expr {$rz_y + 55.1}] [expr {$rz_x + 0.18}] 115.2
via 2 $rz_x 115.0
rect metal1 [expr {$rz_x - 0.85}] $y_rail_bottom [expr {$rz_x - 0.55}] [expr {$rz_y - 55.95}]

# Miller capacitor: two units side by side, bottom plates (OUT) joined on Metal5
set cc_y 94.0
place $cap_miller CC_0 16.0 $cc_y
place $cap_miller CC_1 49.0 $cc_y
rect metal5 31.0 [expr {$cc_y - 14.0}] 34.0 [expr {$cc_y + 14.0}]
rect metal6 16.0 [expr {$cc_y - 0.9}] 70.9 [expr {$cc_y + 0.9}]

# MILLER from the top plates to the top head of RZ
via_top 70.0 $cc_y
via 4 70.0 $cc_y
rect metal4 69.8 $cc_y 70.2 115.0
via 3 70.0 115.0
rect metal3 69.8 114.8 [expr {$rz_x + 0.2}] 115.2

# OUT from the bottom plates to its spine
rect metal5 64.0 83.5 [expr {$spine(OUT) + 0.2}] 84.5
via 4 $spine(OUT) 84.0

# Sink-gate capacitor: two units, bottom plates on VSS, top plates on SINK_GATE
set cf_y 64.0
place $cap_filter CF_0 16.0 $cf_y
place $cap_filter CF_1 49.0 $cf_y
rect metal5 31.0 [expr {$cf_y - 10.0}] 34.0 [expr {$cf_y + 10.0}]
rect metal6 16.0 [expr {$cf_y - 0.9}] 68.9 [expr {$cf_y + 0.9}]
via_top 68.0 $cf_y
rect metal5 67.5 [expr {$cf_y - 0.5}] [expr {$spine(SINK_GATE) + 0.2}] [expr {$cf_y + 0.5}]
via 4 $spine(SINK_GATE) $cf_y
rect metal5 64.0 57.5 [expr {$spine(VSS) + 0.2}] 58.5
via 4 $spine(VSS) 58.0

puts "arcrest_amp: routing"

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

# Spines on Metal4, from the lowest to the highest tap of each net
array set spine_ends {}
dict for {key xs} $tracks {
    lassign $key net y
    lappend spine_ends($net) $y
}
lappend spine_ends(OUT) 84.0
lappend spine_ends(SINK_GATE) $cf_y
foreach net [array names spine] {
    if {$net eq "VSS"} {
        continue
    }
    set y1 [tcl::mathfunc::min {*}$spine_ends($net)]
    set y2 [tcl::mathfunc::max {*}$spine_ends($net)]
    rect metal4 [expr {$spine($net) - 0.2}] [expr {$y1 - 0.2}] [expr {$spine($net) + 0.2}] [expr {$y2 + 0.2}]
}

# VSS spine joins both tie rails and the filter capacitor bottom plates
foreach y [list $y_rail_bottom $y_rail_pair] {
    via 1 $spine(VSS) $y
    via 2 $spine(VSS) $y
    via 3 $spine(VSS) $y
}
rect metal4 [expr {$spine(VSS) - 0.2}] [expr {$y_rail_bottom - 0.2}] [expr {$spine(VSS) + 0.2}] 58.2

puts "arcrest_amp: labelling"

# Ports in the order of the schematic, then the probed inner nets
label_on VDD metal1 1.0 [expr {$y_rail_well - 0.2}] 2.0 [expr {$y_rail_well + 0.2}] 1
label_on VSS metal1 1.0 [expr {$y_rail_bottom - 0.2}] 2.0 [expr {$y_rail_bottom + 0.2}] 2
label_on INP metal3 40.0 [expr {$c2(INP) - 0.2}] 41.0 [expr {$c2(INP) + 0.2}] 3
label_on INN metal3 40.0 [expr {$c2(INN) - 0.2}] 41.0 [expr {$c2(INN) + 0.2}] 4
foreach {net port} {OUT 5 IBIAS 6 EN 7 HOLD 8} {
    set x $spine($net)
    label_on $net metal4 [expr {$x - 0.2}] 20.0 [expr {$x + 0.2}] 20.4 $port
}
label_on MIRROR metal3 90.0 [expr {$c1(MIRROR) - 0.2}] 91.0 [expr {$c1(MIRROR) + 0.2}]
label_on TAIL metal3 90.0 [expr {$c1(TAIL) - 0.2}] 91.0 [expr {$c1(TAIL) + 0.2}]
label_on FIRST metal3 90.0 [expr {$c1(FIRST) - 0.2}] 91.0 [expr {$c1(FIRST) + 0.2}]

# Write the GDS
puts "arcrest_amp: writing arcrest_amp.gds"
gds write arcrest_amp.gds
quit -noprompt
