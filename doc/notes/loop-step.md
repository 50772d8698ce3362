# Loop step in the time domain

The phase margin of the reference loop comes from an AC sweep with a Tian probe (bench/loop.spice), and the AC solutions of this circuit have depended on the linear solver's pivoting (doc/notes/ac-solver.md). bench/loop_step.spice checks the same loop with transient steps, where Newton's method corrects an inaccurate linear solve at every time point, so no solver setting bears on the figure.

## Bench

The reference is built from its leaf cells, as in the loop bench, powered up with a 10 us ramp and left to settle. Two kinds of step follow, each switched on and off again:

| Step | Time | Size | What is read |
|---|---|---|---|
| Offset at the amplifier input, a source in series with INP | 40 us on, 52 us off | 0.5 mV | VB - VA |
| Current into PG | 64 us on, 76 us off | 20 nA, 1 % of the amplifier's output current | the current the amplifier takes back, through a 0 V source between its output and PG |

`bench/measure.py loop_step` takes the level 2 us before each edge and before the next one, and reports the overshoot beyond the final level as a share of the step, and the rings: every crossing of the final level by more than 2 % of the step. The worst of the two edges of each kind is printed.

The offset step is the one the row judges. Its source sits in series with a gate, so it loads nothing, and VB - VA follows T/(1 + T) of the loop exactly. The current into PG is answered first by the amplifier's own Miller path, which acts as a low output impedance at the loop's crossover, so the share taken back follows neither T/(1 + T) nor the margin. Its overshoot is printed for reference.

## The limit

A loop with two dominant poles and a phase margin PM has a closed-loop damping ratio zeta given by

    tan PM = 2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)

and a step of T/(1 + T) overshoots by exp(-pi zeta / sqrt(1 - zeta^2)). At 50 degrees zeta is 0.478 and the overshoot 18.0 %. The row loop_step holds the offset step's overshoot to 18 %. tests/test_measure.py checks the measurement on the two-pole response of zeta 0.478 (18.0 %) and of zeta 0.5 (16.3 %, two rings), in both directions.

## Results

`.ci/run` on a fresh clone of commit e006757, every block extracted, beside loop_pm from the AC bench of the same run:

| Corner | Offset step: overshoot, rings | PG step: overshoot, rings | loop_pm | Unity gain |
|---|---|---|---|---|
| tt | 8.38 %, 1 | 17.4 %, 1 | 69.6 deg | 0.56 MHz |
| slow | 5.43 %, 1 | 19.7 %, 1 | 74.1 deg | 0.63 MHz |
| fast | 12.36 %, 1 | 15.2 %, 1 | 67.4 deg | 0.40 MHz |

The offset step orders the corners as the AC margin does, fast worst and slow best, and every overshoot is below 18 %. The PG step's overshoot orders them the other way round, which is why it is printed and not judged. One ring is the single crossing of the final level by the overshoot itself, and no undershoot reaches 2 % of the step.

## The loop as built against two poles

This loop is not a two-pole loop. The sink-gate filter of the amplifier and the VB node add a pole-zero pair, so at a given margin the loop overshoots more than two poles would. Copies of the tt and fast decks of the loop and step benches were run with the Miller capacitor CC cut from two 30 x 30 um units to 30 x 22 um and 30 x 16 um, and the AC margin of each copy (sparse solver, pivot threshold 0.5) set beside its step:

| Corner | CC | AC phase margin | Offset-step overshoot | Rings | PG-step overshoot |
|---|---|---|---|---|---|
| tt | 2 x 30 x 30 um (drawn) | 74.8 deg | 8.4 % | 1 | 17.4 % |
| tt | 2 x 30 x 22 um | 62.3 deg | 15.5 % | 1 | 22.6 % |
| fast | 2 x 30 x 30 um (drawn) | 68.0 deg | 12.3 % | 1 | 15.2 % |
| fast | 2 x 30 x 22 um | 61.3 deg | 18.3 % | 1 | 20.4 % |
| fast | 2 x 30 x 16 um | 44.8 deg | 28.8 % | 1 | 27.4 % |

On this loop the AC margin of 50 degrees therefore lies near 25 % of overshoot, and 18 % near 61 degrees. The row keeps the two-pole value of 18 %, which needs no AC solution to derive and is the stricter of the two. It fails the loop before either measure reaches 50 degrees. The AC margins of the table carry the solver's uncertainty: the drawn tt deck gave 74.8 degrees at a pivot threshold of 0.5 and 69.6 degrees at 0.8 (doc/notes/ac-solver.md).

The copies were scratch decks written by `signoff sim signoff/arcrest.toml loop --corner tt,slow,fast` on the uncommitted work tree on top of commit d0cf673 (core, amplifier, summing legs and start cell extracted, mux from its schematic), with the two CC instances of the extracted amplifier edited. Smaller CC (30 x 9 um and 30 x 5 um) left the loop bench's pseudo-transient operating point running for over 20 minutes, and the 30 x 16 um copy at tt did the same, so those runs were stopped.
