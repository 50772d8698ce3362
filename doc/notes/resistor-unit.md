# Resistor unit of the core

The core's resistors were first strings of a 1.2 x 8.5 um rppd segment: R1 20, R2A 39 + 8 + 109, R2B 156, R3 89 and R3D 356 segments, 777 in all. Every string node is a node of every simulation, and the strings took more than half of the CPU time of a power-up run. A tt power-up with a 10 us ramp took 14.4 s of CPU, and 6.4 s with each string replaced by one long resistor of the same length (scratch copies of the deck that `signoff sim signoff/arcrest.toml power_up` wrote at commit 9dab89f). The drawn array of 949 units with its dummies, extracted with its capacitances, made a 1 ms power-up about 2.4 times slower than the schematic.

## Change

The unit is now 1.2 x 18.9 um, the length of R1 over nine segments, so R1 keeps its 204 um2 and its current. The counts are R1 9, R2A 17 + 4 + 49, R2B 70, R3 40 and R3D 160, 349 in all. No longer unit keeps every ratio within 0.3 %, because 89 is prime and the old counts share no factor.

| Ratio | 777 segments | 349 segments | Change |
|---|---|---|---|
| R2/R1 | 7.800 | 7.778 | -0.28 % |
| R3/R1 | 4.450 | 4.444 | -0.12 % |
| R3/R2 | 0.5705 | 0.5714 | +0.16 % |
| R3D/R3 | 4 | 4 | 0 |
| VTAP_HI/VA | 0.750 | 0.757 | +0.007 |
| VTAP_LO/VA | 0.699 | 0.700 | +0.001 |

The taps can only sit on whole segments, and 0.757 was chosen over 0.743 so that the hysteresis does not shrink. The rising threshold stays below the lowest VREF, since 0.757 VA is 0.523 V at slow, -20 C.

## Effect

A tt power-up with a 10 us ramp (schematic, the same scratch deck with the new strings) gave VREF 0.59998 V against 0.59947 V and took 9.2 s of CPU against 14.4 s. With the new unit the drawn core holds 349 string units and 162 dummies, and a slow 1 ms power-up with the extracted core took 29 s of CPU against 23 s for the old schematic, both measured as single ngspice runs beside one other run (decks that `signoff sim` wrote at commits 9dab89f and 85cf65d).
