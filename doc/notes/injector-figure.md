# Injector current after release

The injector drives two devices while INJ is high: MINJ pulls PG down, and the skew stack (MSKEW2, MSKEW1 and MSKEW0, three 0.15 x 40 um NMOS in series) sinks current from VB. The first version of bench/injector.spice read MINJ alone, so a skew stack that never let go would have passed inj_current.

## Fix

The stack's devices now have plain names, because ngspice cannot address a vector instance such as MSKEW[2] in a device probe. The bench averages the drain current of MINJ and of MSKEW2 (the stack's top device, which carries the stack's current) from 40 us to 59 us, after release and before INJ_OFF rises, and prints their sum as i_inj_ua, beside i_pg_ua and i_skew_ua.

The skew stack sinks only 0.11 uA to 0.18 uA while on, so inj_current (at most 0.5 uA) would still pass a stack that never lets go. The project row inj_leak holds the sum to 10 nA, the release budget of the plan, at every corner. The planted fault tests/faults/skew_ignores_ready.patch wires the stack's gates to EN, and inj_leak catches it.

| Run | i_pg_ua | i_skew_ua | i_inj_ua |
|---|---|---|---|
| tt | 2.65e-5 | 4.2e-6 | 3.07e-5 |
| slow | 3.6e-7 | 3.3e-7 | 6.9e-7 |
| fast | 1.78e-3 | 3.2e-4 | 2.10e-3 |
| tt, skew stack on EN (planted fault) | 2.65e-5 | 0.184 | 0.184 |

Runs: `signoff sim signoff/arcrest.toml injector --corner tt,slow,fast` on a clone of commit 9dab89f, and the same at tt on a copy with the fault patch applied. With the stack left on, VREF also moves to 0.645 V, because the skew current unbalances the collector nodes.

## Pin currents of the drawn cell

Since arcrest_start is simulated from its extracted netlist, its devices are renumbered and the device probes no longer reach MINJ or MSKEW2. The bench now builds the reference from its five leaf cells, as the loop bench does, and reaches the start cell's PG and VB pins through 0 V sources. i_pg_ua is the current into PG and i_skew_ua the current into VB, and the deck stops with an error when either measure or the VREF averages fail.

VB feeds only the skew stack, so i_skew_ua is the stack's current as before. PG also feeds the gates of the six PMOS on the gate line in the start cell, whose gate leakage, some tens of pA flowing out of the pin, offsets the pull-down's off current. i_pg_ua is therefore the magnitude of the net pin current: 17 pA at tt where MINJ alone drew 27 pA, and 1.67 nA at fast where MINJ alone drew 1.78 nA. Both readings lie far below the 10 nA of inj_leak, and a pull-down that stays on draws microamperes. The figures with the cell drawn are in the start cell layout note.
