# Kit rules measured by the project

layout/check_rules.py measures two rules of the kit on every drawn GDS, beside the kit's DRC that signoff runs. `make rules` runs it on the GDS of every drawn block in build/layout/, and `make check` runs `make rules` first. The rule names and layer derivations are those of the IHP-SG13G2 DRC rule deck.

| Rule | Deck section | Value |
|---|---|---|
| LU.b | 7.2 Latch-up | every part of an N+ area outside NWell within 20 um of a contacted substrate tie |
| M1.e | 5.16 Metal1 | 0.22 um beside Metal1 wider than 0.3 um over a run above 1 um |
| M2.e to M5.e | 5.17 Metaln | 0.24 um beside metal wider than 0.39 um over a run above 1 um |
| M1.f to M5.f | 5.16 and 5.17 | 0.6 um where width and run pass 10 um |
| TM2.bR | 5.25 TopMetal2 | 5 um beside TopMetal2 wider than 5 um over a run above 50 um |

The deck holds the same values. The script differs from it in four places, each toward a stricter check:
- LU.b: the deck flags an N+ shape only when no part of it lies within reach of a tie. The script flags every part beyond 20 um. An N+ strip whose far end is 21 um from a tie passes the deck and fails the script.
- A tie needs a contact in the script, and p+ under TRANS (inside an npn13G2) is no tie. The deck takes any p+ Activ outside NWell, the uncontacted rings of the npn13G2 cells included.
- The deck's separation check misses a notch where the narrow neighbour is part of the same polygon as the wide line. The script finds it.
- TM2.bR is a recommended rule, which the deck runs only on request and skips inside inductor areas. The script always runs it.

tests/test_rules.py builds small layouts in code, with a pass and a fail for each rule, unequal values in both orders, and a missing, garbled and empty file, each of which must fail.

## Results

| Block | LU.b | Wide-metal rules |
|---|---|---|
| arcrest_core | 110 N+ areas, 2 contacted ties, farthest N+ 17.04 um from a tie | M1.e to M4.e pass, nothing wider than 10 um, no Metal5 or TopMetal2 |
| arcrest_amp | 13 N+ areas, 4 ties, farthest 8.26 um | M1.e to M5.e pass, M5.f passes, no TopMetal2 |
| arcrest_sum | no N+ outside NWell, 2 ties | M1.e to M5.e pass, M5.f passes, no TopMetal2 |
| arcrest_start | 35 N+ areas, 3 ties, farthest 4.60 um | M1.e to M5.e pass, M1.f to M5.f pass, no TopMetal2 |
| arcrest_mux | 63 N+ areas, 11 ties, farthest 5.60 um | M1.e to M5.e pass, M5.f passes on the joined capacitor plates, no TopMetal2 |

Run: `make rules` (`python3 layout/check_rules.py` on the five GDS) in `.ci/run` at commit e006757. The core's worst point is an npn13G2 collector near the middle of the bipolar array, 2.96 um inside the limit, so a larger array needs another tie strip.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| A notch inside one polygon passed | the deck's shielded separation between a metal and its wide part skips it | a space check on the metal alone, kept where a side of a wide part faces the other edge over more than the run |
| 14 s for one ring test | KLayout's Minkowski sum of a ring tie with holes took about 1 s a call | the circle is swept along each tie edge |
| A wide part exactly 1.0 um long failed | matching sides against parts grown 1 nm for tolerance added 2 nm to the run | straight sides are matched exactly, and only slanted ones keep the tolerance |
| Wrong answer in one test | pSD drawn over the whole ring turned the N+ inside into p+ | pSD drawn as a ring |
