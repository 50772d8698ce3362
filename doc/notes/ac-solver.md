# KLU in AC analysis

## Symptom

With the drawn amplifier and core, bench/loop.spice gave a loop gain of 40.1 dB at DC and a unity gain of 7.4 kHz at fast, and 72.3 dB at slow, against 76 dB to 77 dB with the schematic amplifier. The operating point was the same in both (VREF 0.5974 V, PG 0.9002 V, VB - VA 0.12 mV), and the amplifier's own gain inside that loop was 78 dB. Adding two 0 V sources at the amplifier inputs, which changes nothing electrically, brought the figure back to 76.7 dB.

## Cause

The KLU solver returned a wrong solution of the complex AC matrix of this circuit. The extracted netlists add thousands of capacitors from 1e-18 F upward and floating resistor bodies tied off with 1e15 Ohm, which leaves the matrix badly scaled at low frequency. The same deck with the sparse solver, and nothing else changed, gave 76.7 dB at fast.

## Fix

The AC benches (loop, psrr and amp_gain) set `.option sparse`, which overrides the `klu` of the configuration in those decks. The transient and DC benches keep KLU, whose VREF agreed with the sparse solver within 20 nV. With the sparse solver and both drawn blocks, `signoff sim signoff/arcrest.toml loop psrr --corner tt,slow,fast` gave:

| Corner | Loop DC gain | Unity gain | Phase margin | psrr_lf | psrr_100k |
|---|---|---|---|---|---|
| tt | 76.0 dB | 0.527 MHz | 75.2 deg | 64.0 dB | 50.4 dB |
| slow | 76.2 dB | 0.695 MHz | 74.4 deg | 44.0 dB | 44.0 dB |
| fast | 76.7 dB | 0.466 MHz | 69.8 deg | 55.3 dB | 53.5 dB |
