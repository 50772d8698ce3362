# Test mux layout

layout/arcrest_mux.tcl draws arcrest_mux in Magic as five transistor rows, two bar arrays and the timer capacitors. The isolation band at the bottom right is one rppd generator cell of 36 straight 0.5 x 110 um bars in a common guard ring, turned so that the bars run along x and joined in series at alternate heads. R_ISO_PTAT takes bars 0 to 17 and R_ISO_VBE bars 18 to 35, and every end of both strings is at the left heads, next to the VPTAT and VBE ports. The first three rows stand beside the band. The bottom row holds the buffer inputs: MN_IN and MN_FB of VBE and of VREF side by side, and MP_IN_PTAT and MP_FB_PTAT as four and three 2 x 2 um units interleaved, which keeps the 8:6 ratio on one centroid. The second row holds the mirrors: MP_MIR and MP_OUT of VBE and of VREF side by side, and MN_MIR_PTAT and MN_OUT_PTAT as four 5 x 2 um units each, ABBA twice, with their sources on the row's substrate rail. Every unit of these pairs has its drain on the left. The third row holds the passive gates and the buffer switches, with MP_VBE at its right end next to the string heads. Above the band, the fourth row holds the tails, bias mirrors and enables of the three buffers, and the fifth row the three one-shots. At the top, the three R_BIAS strings and the three R_TMR strings form a second array of 68 bars, 0.5 x 160 um, and the nine timer capacitors sit over it in two rows of five. signoff's drc accepts cap_cmim over the rppd bars. The capacitors were not tried over the logic, because they did not need the room.

As in the start cell, drains and sources leave each row downward and gates upward on Metal2, onto Metal3 tracks in the channel between rows, and a net with more than one track gets a Metal4 spine. The four isolation spines rise between the first rows and the band, and each string end reaches its spine on Metal3 over its own bar. The timer top plates of each select are joined on TopMetal1 and come down to the timer spine under the capacitors, and the bottom plates are joined on Metal5 and stacked down to the guard ring of the bar array. A contacted substrate rail runs under every NMOS group and an n+ well tie under every PMOS group. Every port is labelled on metal in the order of the schematic, and so are precharge_ptat, precharge_vbe, precharge_vref, expired_ptat, expired_vbe and expired_vref.

The generator's gate contact on short or narrow units lies too close to the source and drain strips (see the failures below), so the script lifts the gate contact of every generated unit by 0.2 um before placing it.

## VPTAT, VBE and VREF

The channels between the first three rows carry VPTAT, VBE and VREF, and no select, timer, expired or precharge net has a track there. The script stops with an error if one ever would. In the passive-gate row every VPTAT, VBE and VREF strip faces a group gap rather than another unit's gate, and a VSS strip on Metal3 along the rail of that row shields its channel from the first logic channel above. The only logic nets that still couple to the three nodes are the gates of their own switches.

| Node | Wiring | From logic nets |
|---|---|---|
| VPTAT | 22.4 fF | 13 aF from precharge_ptat_b, the gate of MN_GUARD_PTAT |
| VBE | 9.2 fF | 51 aF from expired_vbe_b, the gate of MP_VBE, and 2 aF from precharge_vref_b |
| VREF | 9.2 fF | 103 aF from expired_vref_b and 47 aF from expired_vref, the gates of MP_VREF and MN_VREF_B, and 7 aF from precharge_vref_b |

The figures are sums of the capacitors in build/extracted/arcrest_mux.spice, written by `signoff extract signoff/arcrest_mux.toml` on the uncommitted work tree on top of commit d0cf673.

## Precharge pulse

signoff/arcrest_mux.toml judges the drawing (kind analog) with one row, mux_pulse. bench/mux_oneshot.spice runs the mux alone from {vdd}, with VPTAT, VBE and VREF from sources through 15 kOhm, 20 kOhm, and 160 kOhm with 12 pF, and TEST on 20 pF and 100 MOhm. It raises S_PTAT, S_VBE and S_VREF in turn for 25 us through 1 kOhm with 1 ns edges, and prints the width of each pulse on precharge_ptat, precharge_vbe and precharge_vref at half the supply as pulse_us. The deck stops with an error, and prints no width, when the transient ends early or a pulse is missing, doubled or already high before its select. Every width must lie between 3 us and 6 us.

| Corner | Extracted (PTAT, VBE, VREF) | Schematic (PTAT, VBE, VREF) |
|---|---|---|
| tt | 4.482, 4.481, 4.505 us | 4.402, 4.403, 4.405 us |
| slow | 5.388, 5.408, 5.500 us | 5.225, 5.239, 5.256 us |
| fast | 3.874, 3.872, 3.882 us | 3.809, 3.809, 3.810 us |

The bench also reports when TEST last came within 30 mV of the selected node. The longest swing is the VBE select, from VPTAT up to VBE, which takes 2.58 us at tt, 4.07 us at slow and 1.56 us at fast in the extracted netlist. At slow the 3 us floor alone would not cover it, but the timer is slower there as well and leaves 1.34 us. When each pulse ends, TEST is within 15.2 mV of its node.

The extracted figures are from `.ci/run` on a fresh clone of commit e006757, and the schematic ones from `signoff sim signoff/arcrest_mux.toml mux_oneshot --corner tt,slow,fast --schematic -j 3` on the work tree of the same commit.

## Sign-off

`signoff run signoff/arcrest_mux.toml` ended SIGNOFF PASS in `.ci/run` at commit e006757, with lvs matching 213 devices and 9 ports. Run alone with `-j 2` on the work tree of that commit it took 69.8 s of user time.

| Figure | Value |
|---|---|
| arcrest_mux.area_um2 | 22235 (168.8 x 143.5 um) |
| Timer nodes | 47 to 56 fF of wiring each, against 4 pF of capacitor |

`python3 layout/check_rules.py build/layout/arcrest_mux.gds` passes (`make rules` in the same run).

| Rule | Result |
|---|---|
| LU.b | 63 N+ areas, 11 contacted ties, farthest N+ 5.60 um from a tie |
| M1.e to M5.e | pass |
| M1.f to M5.f | pass, one Metal5 part wider than 10 um (the joined bottom plates) |
| TM2.bR | no TopMetal2 |

## Whole reference

signoff/arcrest.toml simulates the drawn mux in every run of the whole reference. The mux rows hold at every corner (doc/notes/test-mux.md), and so do the other benches that switch or read the mux: in the same `.ci/run`, ctrl_cosim passed at every corner with counts of 40, 57 and 39 cycles, and the model bench stayed within 0.34 mV.

The mux was first drawn with a foot switch under MN_MIR_PTAT and MN_OUT_PTAT. With the summing legs and the start cell extracted, that switch stopped the whole-reference transient at slow at the end of a VPTAT precharge (doc/notes/test-mux.md, attempt 12). It was removed from the schematic and from the device table of the script, which now puts the sources of both mirror devices on the substrate rail.

## Planted fault

tests/faults/mux_ptat_string_to_vss.patch ends the last unit of R_ISO_PTAT on VSS instead of ptat_iso in the schematic and in the string table of the layout script together, so lvs still matches, and signoff/arcrest.toml builds it with `make netlists layout`. In `.ci/run` at commit e006757 signoff's fault run caught it by model_vref, with 11.96 mV to 12.18 mV over the three corners against the limit of 2 mV.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| M1.b, V1.b and M2.b at the gate contact of every unit up to 0.5 um long and under 1 um wide | the generator puts the gate contact's Metal1, Via1 and Metal2 0.16 um or less from the strips | the script moves the gate contact of each generated cell up 0.2 um and paints the poly neck and the NWell under it again |
| Metal1 and Metal2 slivers where the gate contact had been | selecting the contact's layers one by one left its metals behind | all paint above the strips is selected and moved at once |
| The capacitor tie under column 0 met the spine of timer_ptat_top | the bottom-plate stack was placed 8 um left of each column centre | the stack looks for a place that no spine in the array passes |
| 27054 um2 in the first arrangement, about a fifth of it empty | the isolation band lay under all the rows, which use two thirds of the width | the first three rows stand beside the band, 22365 um2, and 22235 um2 without the foot switch |
| 131 aF from precharge_vref_b onto VPTAT, 61 aF onto ptat_iso and 139 aF from precharge_vbe_b onto VREF | Magic couples tracks several um apart, here the top track under the passive-gate row to the first logic track above it, and MP_SW_VBE's gate stood beside MP_VREF's VREF strip | VSS shield on Metal3 along the rail of that row, every quiet strip at a group end, MP_VBE turned so that VBE faces the spines |
| "no such function as low_beforegtv" in the bench | ngspice reads gt inside a parenthesised condition as part of a name | the conditions use < and > |
| Bench runs voided at every corner | the check for a second pulse was a measure that fails on a good run, and signoff voids a run on a failed measure | the check reads the maximum of the precharge net after the pulse |
| M2.d on the VSS end of the planted fault | a string end tied to the ring keeps only its head's 0.133 um2 of Metal2 | the head gets 0.45 um more Metal2 towards the ring |
| Whole-reference mux bench stopped at slow at the end of a VPTAT precharge | "Timestep too small" after a NaN in the self-heating of an extracted Q2 unit, when the foot switch under the VPTAT mirror turned off while the tail still ran | the foot switch removed, in the schematic and the device table |
