# The reference on bare schematics

Once a block is drawn, its schematic loses the estimated wire loads, because lvs compares it with the layout. Every block is now drawn, so a run with `--schematic` simulates the whole reference with no wiring capacitance at all. CI judges the rows on the extracted blocks, and runs the start-up Monte Carlo on the schematics (doc/notes/schematic-monte-carlo.md). The schematic column of the datasheet comes from `signoff sim signoff/arcrest.toml power_up injector detector tempco linereg en_pulse mux loop psrr ctrl_cosim loop_step --schematic --samples 0` on the work tree of commit e006757. It differs from the extracted run in three places.

## READY pulses as the injector lets go

At tt the controller's test on the transistors (ctrl_cosim) ended with pass 0 and a count of 35. READY rose 0.67 us after EN, fell about 7 ns later, stayed low for about 45 ns and rose for good. The synchronised READY caught the first pulse, the controller raised INJ_OFF, saw READY low and failed the part. The power-up at slow on the 10 us ramp shows the same kind of pulse, 13 ns high at 7.91 us with the supply near 0.85 V. None of the extracted runs of `.ci/run` at commit e006757 shows a READY pulse shorter than 0.5 us (power_up on both ramps, en_pulse and ctrl_cosim at every corner).

A copy of the tt deck with the start cell's inner nodes saved shows the cause. When EN rises, the injector pulls PG down from VDD, and both stages of the level comparator take their bias from PG. The second stage's pull-up MSRC comes up first: CMP_OUT rises to VDD within 0.5 us, while the first stage's output CMP1 has only reached 0.1 V to 0.2 V, too low for MGAIN to hold CMP_OUT down, although VDET is still below the tap. CMP_OK therefore reads high early, and READY rises when VDET passes the floor of MFLOOR. Meanwhile CMP1 keeps rising, MGAIN pulls CMP_OUT through the inverter threshold just after READY has risen, and CMP_OK and READY fall. Only when CMP1 turns round, about 50 ns later, with VDET now above the tap and rising by about 2 mV/ns, does READY rise for good. With the drawn cell's 784 fF of wiring the events take place in another order at tt, and READY rises once.

The drawn blocks pulse READY too, at power-up on the 10 us ramp to 1.08 V at -20 C, with the supply at 0.79 V to 0.87 V. In `signoff sim corners/crossings.toml power_up --corner ss_bcs --samples 8 --at ramp_us=10 -j 4` on the work tree of commit f773687, whose circuits and power_up bench were unchanged (ss MOS, best-case passives), one of the eight mismatch samples rose at 8.03 us, fell 12 ns later and rose for good 0.18 us after that; the nominal run and the other seven samples rose once. A copy of the power_up deck with EN following the supply through a buffer of two inverters on the rail, at fs MOS with typical passives, rose at 7.27 us, fell at 7.38 us and rose for good at 7.62 us; with worst-case passives it rose once. The edges were counted in each run's power_up.dat, because the power_up bench counts none. In each of these runs VREF was within 1 % at most 5.9 us after the supply reached 1.08 V, and READY ended high. After power-up the controller holds EN low for 1024 cycles before it raises EN, and its test passed on the extracted blocks at tt, slow and fast in `.ci/run`.

The extracted cell meets every row, and the controller's test passes on it at tt, slow and fast, so no change was made in this release. The pulse is listed in signoff/pending as an open item of the start cell. A fix must keep READY low until the comparator's first stage has settled: a second stage that cannot pull CMP_OUT high before the first stage is biased, or a short delay in READY's rising path.

## AC solutions at tt

At tt the psrr and loop benches rejected their own AC solutions: 69.15 dB and 69.22 dB at 1 Hz against DC slopes of 67.91 dB and 67.88 dB. Scratch copies of the psrr deck gave 69.10 dB with KLU and 69.08 dB and 68.99 dB with the sparse solver at pivot thresholds of 0.8 and 0.5, and 68.98 dB with the mux of commit f53ae7f in place of the present one, so neither the solver nor the precharged mux is the cause. The extracted blocks agree with the slope at every corner with the same decks (doc/notes/ac-solver.md). The benches give no figure for these two runs, as designed.

## Mux bench at slow

At slow the mux bench stopped with "Timestep too small" at 74.79 us, the end of the first VPTAT precharge, in a Q1 unit of the schematic core. The extracted run of the same bench runs through at every corner and at the four crossings.
