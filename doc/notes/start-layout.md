# Start cell layout

layout/arcrest_start.tcl draws arcrest_start in Magic as four transistor rows above the supply divider. RDIV is one rppd generator cell of 16 straight 0.5 x 160 um bars in a common guard ring, turned so that the bars run along x and joined in series at alternate ends. DIV_TOP leaves bar 0 and SUPTAP the joint of bars 5 and 6, both at the left end on Metal2 past the ring, and bar 15 ends on the ring. The bottom row holds the skew stack, MINJ and MFLOOR. The second row holds the NMOS mirrors, second stages and reference copies beside the logic NMOS. The third row holds the supply-check pair in its own well on STAIL (MSIN and MSREF as ABBA of 2 x 2 um units with a dummy at each end), the current sources and logic PMOS in the VDD well, and the comparator pair in its own well on TAIL (MDET and MTAP as ABBA of 4 x 2 um units with end dummies). The top row holds MPU_SUP, MWEAK and the two MREF devices. A contacted tie rail runs under every row, p+ on VSS under the NMOS and n+ on the well's net under the PMOS, and a source on that net lands on the rail. Other strips leave downward and gates upward on Metal2, onto Metal3 tracks in the channel between rows. Nets whose spans do not meet share a track, and a net with more than one track gets a Metal4 spine at the middle of its taps. CTAP and CVDET sit over the divider, with their top plates taken on TopMetal1 to the TAP and VDET spines and their bottom plates stacked down to the ring. Every port is labelled on its spine top (VB on its track), in the order of the schematic, and so are SUPTAP, INJ, TAP and RDY_B.

The unit table at the top of the script lists each unit with its strips and gate, and the routing follows from it, so a change of one net in the table is drawn completely. Units 0.15 um wide have their gate contact cut back at both ends (see the failures below).

The schematic no longer carries the estimated wire loads. CW_TAP is renamed CTAP, and CTAP and CVDET stay as the kickback loads.

## Rising threshold

signoff/arcrest_start.toml judges the drawing (kind analog) with the row start_rise_ratio. bench/start_threshold.spice drives VTAP_HI and VTAP_LO at 0.75 VA and 0.70 VA, with VA at the highest VBE of the corner as in the detector bench, holds PG and VB at their working values, and sweeps VDET up from 0.2 V at 0.275 mV/us. The figure is VDET/VA at READY's rising edge. It must lie between 0.72 and 0.80. The upper limit keeps the rise at slow (VA = 0.69 V) at 0.552 V, below the 0.5714 V of det_rise. The lower limit keeps the rise 10 mV (the det_hyst minimum) above the falling tap at the lowest VA (0.49 V at fast), and far above the 0.57 VA that VDET reaches with the core's resistors alone.

| Corner | Extracted | Schematic |
|---|---|---|
| tt | 0.751709 (0.466059 V) | 0.751438 (0.465891 V) |
| slow | 0.752239 (0.520482 V) | 0.751881 (0.520234 V) |
| fast | 0.752817 (0.371147 V) | 0.752398 (0.370940 V) |

The extracted figures are from `signoff run signoff/arcrest_start.toml`, and the schematic ones from `signoff sim signoff/arcrest_start.toml start_threshold --corner tt,slow,fast --schematic -j 1`, both on the uncommitted work tree on top of commit f53ae7f. The same run gives area_um2 = 11126 (164.7 x 68.0 um) and 784 fF of wiring, of which 293 fF sit on the 16 floating bar bodies of RDIV. The whole `signoff run signoff/arcrest_start.toml` took 22.3 s user and 1.3 s system time (`/usr/bin/time -v`) and ended SIGNOFF PASS. `.ci/run` on a fresh clone of commit e006757 ended this configuration SIGNOFF PASS with the same extracted figures and the same area.

## Kit rules

`python3 layout/check_rules.py build/layout/arcrest_start.gds` passes on the same work tree.

| Rule | Result |
|---|---|
| LU.b | 35 N+ areas, 3 contacted ties, farthest N+ 4.60 um from a tie |
| M1.e to M5.e | pass |
| M1.f to M5.f | pass, one Metal5 part wider than 10 um (CTAP's bottom plate) |
| TM2.bR | no TopMetal2 |

## Injector bench

The extracted cell has no device names that a probe could reach, so bench/injector.spice now builds the reference from its leaf cells and reads the currents into the start cell's PG and VB pins through 0 V sources (see the note on the injector current after release). i_pg_ua is the magnitude of the net PG pin current, in which the gate leakage of the cell's PMOS on PG offsets the pull-down's off current.

| Run | i_pg_ua | i_skew_ua | i_inj_ua | vref_released_v | vref_shift_pct |
|---|---|---|---|---|---|
| Before, device probes, tt | 2.6506e-5 | 4.1974e-6 | 3.0704e-5 | 0.60015 | 0 |
| Before, device probes, slow | 3.5571e-7 | 3.345e-7 | 6.902e-7 | 0.60376 | 0 |
| Before, device probes, fast | 1.7796e-3 | 3.1772e-4 | 2.0973e-3 | 0.5975 | 0.014092 |
| Pin currents, start cell from its schematic, tt | 1.702e-5 | 4.2244e-6 | 2.1245e-5 | 0.60015 | 0 |
| Pin currents, start cell extracted, tt | 1.6311e-5 | 4.3047e-6 | 2.0616e-5 | 0.60015 | 0 |
| Pin currents, start cell extracted, slow | 2.053e-5 | 9.5779e-7 | 2.1488e-5 | 0.60376 | 1.6563e-5 |
| Pin currents, start cell extracted, fast | 1.6726e-3 | 3.1962e-4 | 1.9923e-3 | 0.5975 | 0.014092 |

The first row is from `signoff sim signoff/arcrest.toml injector --corner tt --samples 0 -j 1` in the clone at commit f53ae7f, and the next two from the same command with `--corner slow,fast -j 2` on an export of that commit (`git archive f53ae7f`) after `make netlists layout`. The schematic row is from `signoff sim signoff/arcrest.toml injector --corner tt --samples 0 -j 1 --out build/signoff/start_injector_sch` on the work tree before the layout key of arcrest_start was added to signoff/arcrest.toml. The extracted rows are from `signoff sim signoff/arcrest.toml injector --corner tt --samples 0 -j 1 --out build/signoff/start_injector` after it was added, and from the same command with `--corner slow,fast -j 2` for the last two. Every row passes inj_current, inj_leak and inj_vref.

## Planted faults

tests/faults/injector_ignores_ready.patch and tests/faults/skew_ignores_ready.patch now change the schematic and the unit table of the layout script together, so lvs still matches, and signoff/arcrest.toml builds them with `make netlists layout`. On a copy of the work tree with the patch applied and `make netlists layout` run, `signoff run signoff/arcrest_start.toml --only drc,lvs` passed, and `signoff sim signoff/arcrest.toml injector --corner tt --samples 0 -j 1` gave the following.

| Patch | i_pg_ua | i_skew_ua | i_inj_ua | Row that fails |
|---|---|---|---|---|
| injector_ignores_ready | 2.8672 | 4.3038e-6 | 2.8672 | inj_current (at most 0.5 uA), inj_leak |
| skew_ignores_ready | 1.9644e-5 | 0.18406 | 0.18408 | inj_leak (at most 0.01 uA) |

With the skew stack left on, VREF moves to 0.64528 V, as before the cell was drawn.

## Other benches with the cell drawn

These runs were made on the same work tree with the layout key in place, as a check that the drawn cell leaves the reference's rows met. The model bench (`signoff sim signoff/arcrest.toml model --corner tt --samples 0 -j 1`) read v(xstart.suptap) from the extracted cell (divider 0.621796) and gave vref_err_mv = 0.1666. The detector bench (`signoff sim signoff/arcrest.toml detector --corner tt,slow,fast --samples 0 -j 2`) gave rise_v 0.47049 / 0.52543 / 0.37469 V and hyst_mv 37.02 / 41.73 / 28.87 at tt / slow / fast. The en_pulse bench (the same command with en_pulse) gave restart_us 8.05 / 10.60 / 6.59 with no stale READY.

The power-up bench on the 10 us ramp (`signoff sim signoff/arcrest.toml power_up --corner tt,slow,fast --samples 0 --at ramp_us=10 -j 2`) settled in 4.42 / 5.20 / 1.26 us. At slow, VREF's peak during the start depends on the loads on the start cell's nodes. It was 0.975 V with the estimated wire loads (the same command on the export of commit f53ae7f), 0.778 V with the start cell's schematic without them (a copy of signoff/arcrest.toml without the layout key, at slow), and 0.659 V with the cell extracted. Every run settled well within the 20 us of the settle row.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| M1.b on every 0.15 um wide unit | the generator's gate contact Metal1 ends 0.16 um from the corner of the dogbone strip's Metal1 | the script cuts the contact and its Via1 row back by 0.7 um at both ends of the generated cell, and its metals by 0.4 um |
| V1.c1 after the first cut | the Via1 row was cut where Metal1 ends, which left no endcap | Via1 is pulled back 0.3 um further than the metals |
| M1.b, M2.a and M2.b after the Via1 cut | erasing Via1 in Magic also erases its Metal1 and Metal2, which left slivers | the metals are painted again over the length that is kept |
| M1.d on the strips of 0.15 and 0.3 um units | a lone strip's Metal1 has 0.063 um2 against 0.09 um2 | the Metal1 of each narrow strip is lengthened downward by about 0.2 um |
| M2.b beside SUPTAP, M2.d on bar 15 | the SUPTAP stub left a 0.16 um notch against the head of bar 6, and the left head of bar 15 is too small alone | the SUPTAP joint is filled out towards the ring, the jumpers are as wide as the heads, and bar 15's head gets a Metal2 pad |
| lvs: RDY unmatched | MRDYBN and MRDYBP were entered with RDY on a strip in place of the rail | unit table corrected |

Note that the places in the drc report of signoff lie 1.0 um lower in y than in the GDS that the Makefile writes, while x agrees.
