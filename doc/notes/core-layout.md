# Core layout

layout/arcrest_core.tcl draws arcrest_core in Magic. The bipolars sit in an 11 x 10 array of the kit's npn13G2 cell at 6.7 x 7.11 um pitch: the 9 x 8 core with Q1's eight units in a cross around the centre and Q2's 64 around them, inside a ring of 38 dummies with every terminal on VSS. The resistors are one rppd unit (1.2 x 18.9 um, bar 0, guard 0) placed in a 73 x 7 array at 1.5 x 20.12 um pitch. The 71 x 5 inner slots hold one serpentine path of 349 units cut into 15 parts, mirrored about R3 in the centre, so the centroid of every string lies at the centre of the array. The outer ring and three spare slots at each end of the path are dummies shorted to VSS. A contacted substrate tie ring surrounds each array, with a tie strip across the middle of the bipolars, and the eight ports are labelled on Metal4 trunks.

signoff/arcrest_core.toml judges the drawing (kind analog): drc, lvs and pex, and the row core_ratio, R3/R1 from currents forced into VREF and VPTAT, held between 4.42 and 4.48 (40/9 = 4.444 by count). The planted fault tests/faults/core_q2_dummy.patch wires one Q2 unit as a dummy, and lvs finds 63 emitters where the schematic has 64.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Tcl error in the centroid check | `expr {min([join $ys ,])}` hands expr one string | `tcl::mathfunc::min {*}$ys` |
| Metal1 notch planned between a VSS stub and a bar of the same net, 0.025 um apart | stub placed at the first row boundary | stub moved onto the tie ring, before DRC was run |
| Two spare slots floating at each end of the path | the shorting bar reached only the slot next to the dummy column | bar widened over every spare slot; with three spares after the unit change it again reached only two, and lvs reported four loose rppd ends, so the bar now spans the spare count |
| Every run log held 1727 node voltages | a `.op` card in the ratio bench | `op` inside `.control` |
| Via stacks up to Metal4 in every bipolar | the stack helper always climbed to Metal4 | it takes a top layer |

## Extracted bipolars

The schematic gives every npn13G2 selft=0, because the thermal node stalls the solver at zero current and when cold. The netlist that signoff extracts from the layout carries only nx=1 on each unit, so the extracted core runs with the kit's default selft=1, with self-heating on. At these currents the rise is under 0.1 K, and every extracted run at the slow, cold corner converged, the start-up Monte Carlo included, so nothing was changed. A layout cannot carry a simulation switch, and the project does not rewrite signoff's netlist.
