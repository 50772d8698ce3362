# Power-up CPU time

The start-up Monte Carlo needs 40 power-up runs with a 1 ms ramp on the schematic, and 40 more on the extracted core once it is drawn. To keep both sets and the rest of the sign-off run within 30 minutes on 8 cores, one 1 ms run may take at most 45 s of CPU. Every bipolar runs with selft = 0, the deck stops 40 us after the ramp, and only VREF, READY, the supply, its current and the ramp parameter are saved.

## Measured

Each figure is the user CPU time that `/usr/bin/time` gave for one ngspice run of bench/power_up.spice.

| Run | Start cell and settings | CPU time |
|---|---|---|
| tt, seed 1, scratch deck | first start cell, second-order Gear, sparse solver, 1 us steps | 112 s to 0.49 ms, then stopped on a too small time step |
| tt, nominal, scratch deck | final start cell, maxord=1, sparse solver, 1 us steps | 18.3 s |
| fast, nominal, scratch deck | the same | 15.7 s |
| slow, seeds 1 to 4, scratch decks | the same | 21 s to 29 s |
| slow, seed 22, scratch deck | the same with 0.25 us steps | 30 s |
| tt, nominal, deck of commit 6db9457 | maxord=1, KLU, 0.25 us steps | 41.3 s alone, 59.4 s beside five other runs |
| slow, sample 1, deck of commit 6db9457 | the same | 41.8 s alone, 64.1 s beside five other runs |

KLU replaced the sparse solver at commit 6db9457. On the first 75 us of the en_pulse deck at fast it took 21.4 s of CPU against 67.7 s and gave the same VREF within 20 nV. The step limit of 0.25 us costs more than KLU saves on a 1 ms run, which is why the last two rows are slower than the scratch decks with 1 us steps.

The first run of the first start cell failed for a circuit reason, which doc/notes/start-slow-ramp.md describes. With the final cell and the sign-off settings, a 1 ms run meets the 45 s budget only when the machine is otherwise idle. Beside other simulations it needs 60 s to 64 s, because the runs share the memory bandwidth of one socket.

## Whole sign-off run

`signoff run signoff/arcrest.toml` at commit 6db9457 took 29 min 41 s on 8 cores and 12206 s of CPU. Its tempco bench then swept 27 temperatures, and the three corners of that bench alone took about 74 minutes of CPU. At commit 3b8735f the sweep has 14 points, which gave the same box-method figures within 0.013 ppm/C at all three corners (`signoff sim signoff/arcrest.toml tempco --corner CORNER`).

`.ci/run` on a fresh clone at commit 1795f2b, with the 14-point sweep, took 20 min 6 s and 8495 s of CPU, and its sign-off run ended SIGNOFF OPEN.

The extracted Monte Carlo set will add about 40 minutes of CPU at the loaded rate, which the 30-minute run cannot hold as it stands. Before that set is added, the power-up run must be brought back under 45 s beside other runs, for example by a larger step limit once the slow samples are shown to run through with it.

## Offset bench

The offset bench finds its operating point with a pseudo-transient from every source switched on at once, which costs 55 s to 65 s of CPU a sample beside other runs. Nearly all of it is spent in the first 10 us of that transient. Scratch copies of the tt sample 1 deck of commit 6db9457 gave:

| Change to `optran 0 0 0 100n 100u 0` | CPU time | vos_mv |
|---|---|---|
| none (sign-off run) | about 60 s | 0.501645 |
| 250 ns steps to 40 us | 65.5 s | 0.501664 |
| the same with reltol 1e-2 during the transient | 55.1 s | 0.501664 |
| 250 ns steps to 10 us | 61.6 s | VREF 0.6147 V, not settled |
| 250 ns steps to 1 us | 22.8 s | VREF 0.302 V, rejected |
| a 10 us supply ramp in optran | 2.7 s | every node NaN |

None of them saves enough to pay for a change, so the bench keeps its settings. The 40 samples run at tt only, so the bench takes about 5 minutes of the sign-off run on 8 cores.

## After the resistor unit change

The core's strings now hold 349 segments in place of 777 (doc/notes/resistor-unit.md), and the drawn core and amplifier are simulated extracted. A slow 1 ms power-up with the extracted core took 29 s of CPU beside one other run (the deck that `signoff sim` wrote at commit 85cf65d, doc/notes/resistor-unit.md).

`.ci/run` on a fresh clone of commit f09c514, with an empty HOME, took 15 min 49 s on 8 cores and 6747 s of CPU (6722 s user, 25 s system, from `/usr/bin/time -v`). It runs both Monte Carlo sets (extracted in signoff/arcrest.toml, schematic in signoff/arcrest_schematic.toml), the two drawn-block configurations and the three planted faults. At that CPU time a 2-core machine needs about 56 minutes, inside the 100 minutes that CI allows for it.
