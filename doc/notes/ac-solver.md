# AC solutions of the reference

## Symptom

With the drawn amplifier and core, bench/loop.spice gave a loop gain of 40.1 dB at DC and a unity gain of 7.4 kHz at fast with KLU, against 76 dB to 77 dB with the schematic amplifier. The operating point was the same (VREF 0.5974 V, PG 0.9002 V, VB - VA 0.12 mV), and the amplifier's own gain inside that loop was 78 dB. With the sparse solver the same deck gave 76.7 dB. The sparse solver in turn gave a PSRR of 30.8 dB from DC to 1 kHz at slow on the schematics, where KLU gave 44.2 dB.

## Cause

The two solvers return different solutions of the same AC matrix, so at least one of them is inaccurate there. The DC slope of VREF against the supply, taken from two operating points 10 mV either side of 1.08 V, is 44.1 dB at slow with either solver (the two Newton solutions agree within 4 nV), so the sparse solver's 30.8 dB was wrong. Newton's method corrects an inaccurate linear solve by iterating, and an AC sweep solves once, which is why only the AC results went wrong. The matrix holds conductances from 1e-15 S (off transistors, resistor bodies tied off at 1e15 Ohm, the 1 TOhm shunts) to 1 S (the supply resistor), and the extracted netlists add thousands of capacitors from 1e-18 F up.

The cases were run as scratch copies of decks that `signoff sim` wrote: the PSRR case at commit 14c04dc with `--schematic`, the loop case at commit de5bd19 with both blocks drawn.

| Case | KLU | sparse, pivrel 1e-3 | sparse, pivrel 0.1 | DC slope |
|---|---|---|---|---|
| PSRR at 1 Hz, slow, schematics | 44.2 dB | 30.8 dB | 44.3 dB | 44.1 dB |
| Loop gain at 0.1 Hz, fast, drawn blocks | 40.1 dB | 76.7 dB | 72.1 dB | |

A pivot threshold of 1 in either solver made a run take over 20 minutes, and those runs were stopped.

## Fix

The AC benches (loop, psrr and amp_gain) use the sparse solver with a pivot threshold of 0.1 (`.option sparse pivrel=0.1`), which overrides the `klu` of the configuration in those decks. The transient and DC benches keep KLU.

The psrr and loop benches now check their own AC solution. Each takes the DC slope of VREF from two operating points 10 mV either side of the supply and fails, printing no figure, when the AC rejection at 1 Hz differs from it by more than 1 dB. With both drawn blocks (`signoff sim signoff/arcrest.toml loop psrr --corner tt,slow,fast` with the decks of commit 0efa745, which added the check):

| Corner | DC slope | psrr at 1 Hz | Loop DC gain | Unity gain | Phase margin | psrr_lf | psrr_100k |
|---|---|---|---|---|---|---|---|
| tt | 65.0 dB | 65.3 dB | 76.7 dB | 0.571 MHz | 73.1 deg | 63.8 dB | 49.3 dB |
| slow | 43.9 dB | 44.0 dB | 76.6 dB | 0.727 MHz | 73.1 deg | 44.0 dB | 43.9 dB |
| fast | 55.6 dB | 55.4 dB | 72.1 dB | 0.268 MHz | 81.0 deg | 55.2 dB | 52.9 dB |

## Loop bench after the shorter sink-gate filter

With the amplifier's RF cut to 250 kOhm (doc/notes/restart-collapse.md), `.ci/run` at commit a13bb15 stopped the loop bench at slow on its own check: 44.94 dB of AC rejection at 1 Hz against a DC slope of 43.92 dB. The loop gain at DC read 67.0 dB in that run, about 9 dB below the other solutions, and the unity gain 0.19 MHz. The psrr bench, with the same circuit and no probe, agreed with the slope at every corner (43.97 dB at slow). Scratch copies of the loop decks of that run gave:

| Setting | slow: rejection at 1 Hz | slow: DC gain | slow: unity gain, margin | tt: rejection, unity gain, margin | fast: rejection, unity gain, margin |
|---|---|---|---|---|---|
| sparse, pivrel 0.01, 0.1 | 44.94 dB | 67.0 dB | 0.188 MHz, 80.6 deg | | |
| sparse, pivrel 0.1, pivtol 1e-20 | 44.94 dB | 67.0 dB | | | |
| sparse, pivrel 0.5 | 44.00 dB | 76.0 dB | 0.614 MHz, 75.4 deg | 64.99 dB, 0.566 MHz, 70.0 deg | 55.72 dB, 0.414 MHz, 67.3 deg |
| KLU | 43.97 dB | 76.6 dB | 0.664 MHz, 73.6 deg | 65.23 dB, 0.478 MHz, 73.5 deg | 55.69 dB, 0.410 MHz, 67.5 deg |

The DC slopes were 43.92 dB, 64.90 dB and 55.71 dB. A threshold of 1 ran for over ten minutes and was stopped. The loop bench now uses a threshold of 0.5, which agrees with the slope within 0.1 dB at every corner. The psrr and amp_gain benches keep 0.1.

## What stays open

The check covers the supply path at 1 Hz. It does not prove the loop-gain solutions of the Tian probe. Over the solver settings above the phase margin at fast ranged from 67.6 to 81.0 degrees and the unity gain from 0.27 MHz to 0.47 MHz (the KLU run with its 40 dB gain aside). Every margin is above the 50 degrees of loop_pm, but the loop gain's figures carry that uncertainty, which signoff/pending lists.

## Every block drawn

With the summing legs, the start cell and the mux drawn as well, `.ci/run` on a fresh clone of commit 37e0b4a stopped two AC benches on their own checks:

| Bench, corner | DC slope | AC at 1 Hz, as run | Other settings on scratch copies of the same deck |
|---|---|---|---|
| loop, fast | 55.77 dB | 54.56 dB (sparse, pivot threshold 0.5) | KLU 55.65 dB, threshold 0.8 55.78 dB |
| psrr, tt | 64.90 dB | 66.43 dB (sparse, threshold 0.1) | KLU 66.32 dB, threshold 0.5 66.43 dB, 1 TOhm shunt on every node 65.15 dB |

The loop case is the solver's pivoting again, and the bench now uses a threshold of 0.8, which gave 67.4 to 74.1 degrees of margin and 0.40 to 0.63 MHz of unity gain on the three corners' decks of that run, each within 0.1 dB of its slope at 1 Hz. The psrr case is not the pivoting: every solver gave the same wrong figure, flat from 0.1 mHz to 100 Hz, while the DC slope held at 64.75 dB to 64.90 dB for steps of 0.1 mV to 10 mV and a transient with supply steps of 10 mV gave 64.88 dB. The drawn blocks bring nets that have no DC path but their extracted 1e15 Ohm ties, and the linear AC solution around them is not the derivative of the Newton solution. With a 1 TOhm shunt on every node, as the loop and amplifier benches already have, the AC figure came within 0.3 dB of the slope at tt and within 0.1 dB at slow and fast, and the psrr bench now sets it. Replacing the extracted mux or the extracted summing legs by its schematic also closed the gap to 0.33 dB, which points at the floating nets between those blocks and VREF.
