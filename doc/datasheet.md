# Arcrest datasheet

Arcrest is a 0.6 V current-mode bandgap reference for IHP SG13G2. It runs from a 1.08 V to 1.32 V core rail over -20 C to 110 C, draws 17.45 uA at tt (run A of the results), and flags READY once its core is in the working state. An error amplifier holds the collectors of an npn13G2 pair of 8 and 64 units at the same voltage, so each PMOS leg carries a PTAT current through R1 plus a VBE current through R2, and a third leg copies the sum into R3:

    VREF = (R3/R1) NF VT ln 8 + (R3/R2) VBE1

A start-up injector pulls the PMOS gate line down until a level detector sees the core in its working state. It then lets go completely, and the loop alone holds the core. A transmission-gate mux brings VPTAT, VBE or VREF to a test pin, and a SystemVerilog test controller runs a start-up test from a production tester. Every device is from the PDK (sg13_lv MOS, npn13G2, rppd and cap_cmim).

| Block | Contents |
|---|---|
| arcrest_core | Q1 (8 units) on VA, R1 and Q2 (64 units) on VB, R2A on VA with the detector taps, R2B on VB, R3 on VREF, R3D on VDET. Drawn, 26578 um2 |
| arcrest_amp | two-stage Miller amplifier, INP = VB and INN = VA, output PG. Drawn, 16238 um2 |
| arcrest_sum | PMOS legs M1 to M5 on PG, the VREF filter capacitor |
| arcrest_start | level detector with hysteresis, supply qualifier, injector, HOLD and skew sink |
| arcrest_mux | transmission gates from VPTAT and VBE (through about 1 MOhm each) and VREF to TEST |
| arcrest_ctrl | test controller, 34 flip-flops, separate digital block |

The areas are the area_um2 figures of signoff/arcrest_core.toml and signoff/arcrest_amp.toml in run A.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V core rail |
| EN | in | enable. Low holds the reference off, clears READY and re-arms the injector |
| INJ_OFF | in | forces the injector off, for the hold check of the test mode |
| S_PTAT, S_VBE, S_VREF | in | test mux selects, at most one high |
| VREF | out | 0.600 V, about 164 kOhm source impedance, for a gate load of a few pF |
| READY | out | high once the core is in its working state |
| TEST | out | VPTAT, VBE or VREF when selected, else open |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.08 V to 1.32 V, ramps of 10 us to 1 ms from 0 V |
| Temperature | -20 C to 110 C |
| VREF load | 2 pF (the gate of the downstream regulator's amplifier) |
| TEST load | 20 pF and 100 MOhm (the tester's voltmeter) |
| Digital inputs | CMOS levels of the rail, 1 ns edges |
| Test clock | 50 MHz, present only on the tester |

The corners are tt (1.2 V, 27 C), slow (ss MOS, worst-case resistors, capacitors and bipolars, 1.08 V, -20 C) and fast (ff MOS, best-case passives, 1.32 V, 110 C).

## Results

Every figure comes from a simulation at transistor level, except model_vref (the model against the transistors) and the controller rows (logic). The extracted column simulates the drawn core and amplifier from their extracted netlists and the other blocks from their schematics. The schematic column simulates every block from its schematic. Figures are given as tt / slow / fast, and the run column names the command and commit:

- A: `.ci/run` on a fresh clone of commit a13bb15. Every row of signoff/arcrest.toml held except loop_pm, where the loop bench's own check rejected the AC solution at slow, and the two mux rows of the pending list. signoff/arcrest_schematic.toml, arcrest_core.toml and arcrest_amp.toml ended SIGNOFF PASS.
- B: the loop decks that run A wrote, run again with the sparse solver's pivot threshold at 0.5, which the loop bench now uses (doc/notes/ac-solver.md).
- C: `signoff sim signoff/arcrest.toml power_up injector detector tempco linereg en_pulse mux loop psrr ctrl_cosim --schematic --samples 0` and `signoff sim signoff/arcrest.toml offset --schematic` on a clone of commit 74c9d3f, whose circuits and decks are those of a13bb15.

| Row | Limit | Extracted | Schematic | Run |
|---|---|---|---|---|
| vref_typ | 0.5985 V to 0.6015 V at tt | 0.60015 V | 0.59998 V | A, C |
| vref_corners | 0.5714 V to 0.6284 V | 0.60015 / 0.60376 / 0.59752 V | 0.59998 / 0.60360 / 0.59729 V | A, C |
| mc_start, 40 samples, slow, 1 ms ramp | every sample starts | 40 of 40 | 40 of 40 | A |
| mc_vref, 40 samples, slow, 1 ms ramp | 0.5714 V to 0.6284 V | 0.59316 V to 0.62063 V | 0.59197 V to 0.61631 V | A |
| tempco, box method | at most 60 ppm/C | 14.03 / 9.64 / 14.47 ppm/C | 14.56 / 10.19 / 15.06 ppm/C | A, C |
| settle, 10 us ramp | at most 20 us | 3.92 / 9.19 / 1.78 us | 3.74 / 9.25 / 2.02 us | A, C |
| settle, 1 ms ramp | at most 20 us | 0 / 0 / 0 us | 0 / 0 / 0 us | A, C |
| inj_current | at most 0.5 uA | 3.1e-5 / 6.9e-7 / 2.1e-3 uA | 3.1e-5 / 6.9e-7 / 2.1e-3 uA | A, C |
| inj_vref | at most 0.1 % | 0 / 0 / 0.014 % | 0 / 0 / 0.014 % | A, C |
| det_rise | at most 0.5714 V | 0.470 / 0.525 / 0.375 V | 0.470 / 0.525 / 0.375 V | A, C |
| det_hyst | at least 10 mV | 36.9 / 41.6 / 28.6 mV | 36.9 / 41.6 / 28.6 mV | A, C |
| psrr_lf, DC to 10 kHz | at least 40 dB | 64.2 / 44.0 / 55.6 dB | 63.9 / 44.3 / 54.5 dB | A, C |
| psrr_100k | at least 26 dB | 50.2 / 44.1 / 57.9 dB | 48.7 / 43.4 / 50.2 dB | A, C |
| psrr_1m (stretch) | at least 20 dB | 37.7 / 37.5 / 36.7 dB | 41.7 / 41.1 / 41.1 dB | A, C |
| loop_pm | at least 50 deg | 70.0 / 75.4 / 67.3 deg | 74.0 / 78.5 / 70.0 deg | B, C |
| amp_offset, sigma of 40 samples at tt | at most 1.5 mV | 0.609 mV | 0.673 mV | A, C |
| idd | at most 25 uA at tt | 17.45 uA | 17.45 uA | A, C |
| line_reg (stretch) | at most 2 mV | 0.143 / 0.904 / 0.551 mV | 0.103 / 0.870 / 0.596 mV | A, C |
| model_vref | at most 2 mV | 0.167 / 0.109 / 0.322 mV | | A |
| ctrl_bench | 0 failures | 0 | | A |
| ctrl_reset | 0 unknown outputs | 0 | | A |
| ctrl_setup, slow and fast, 5 % derate | at least 0 ns | 1.716 ns | | A |
| ctrl_hold, slow and fast, 5 % derate | at least 0 ns | 0.113 ns | | A |
| ctrl_route | 0 violations | 0 | | A |
| ctrl_derate | at least 5 % | 5 % | | A |
| en_restart (project) | at most 20 us | 8.0 / 10.4 / 6.2 us | 7.9 / 10.0 / 6.2 us | A, C |
| en_ready_clear (project) | 0 | 0 / 0 / 0 | 0 / 0 / 0 | A, C |
| inj_leak (project) | at most 0.01 uA | 3.1e-5 / 6.9e-7 / 2.1e-3 uA | 3.1e-5 / 6.9e-7 / 2.1e-3 uA | A, C |
| mux_ready (project) | 0 | 1 / 1 / 0, unmet | 1 / 1 / 0, unmet | A, C |
| mux_settle (project) | at most 20 us | 58.8 / 65.2 / 53.1 us, unmet | 58.8 / 65.3 / 53.1 us, unmet | A, C |
| mux_read_ptat (project) | at most 1.5 % | 0.99 / 1.22 / 1.11 % | 0.99 / 1.22 / 1.12 % | A, C |
| mux_read_vbe (project) | at most 1.5 % | 1.10 / 1.28 / 1.20 % | 1.10 / 1.28 / 1.20 % | A, C |
| mux_read_vref (project) | at most 0.5 % | 0.010 / 0.014 / 0.009 % | 0.010 / 0.014 / 0.009 % | A, C |
| ctrl_cosim_pass (project) | 1 | 1 / 1 / 1 | 1 / 1 / 1 | A, C |
| ctrl_cosim_count (project) | 32 to 4095 cycles | 39 / 52 / 36 | 38 / 51 / 35 | A, C |

The two mux rows are unmet. A select edge couples about 14 pC from the 20 pF TEST pin into nodes that carry 3.7 uA, and passive isolation cannot meet both rows (doc/notes/test-mux.md). A buffered test path needs its own review first. Until then, a select must not be changed while VREF is in use, and VREF needs about 65 us to return to within 1 % after a select edge. Outside CI, each block's shortest bench was also run at the crossings of the ranges (`make crossings`, doc/notes/crossings.md, on the amplifier before its filter resistor was shortened). There the mux reads VPTAT and VBE with 2.09 % and 1.57 % of error at fast MOS, 1.32 V, 110 C with worst-case passives.

## Start-up

With EN high during the ramp, the injector starts the core once the supply qualifier lets it, and releases it when READY rises. While the injector acts, VREF follows the overdriven legs. At slow it rises to about 0.94 V on a 10 us ramp before the injector lets go, so a load on VREF must tolerate the supply voltage during power-up. VREF is within 1 % of its final value within the settle figures above after the supply reaches 1.08 V. In run A, VREF peaked at 0.975 V at slow on the 10 us ramp and at 0.914 V on the 1 ms ramp (power_up prints vref_peak_v).

![Power-up at slow and fast](power_up.png)

After EN falls, READY goes low within about a microsecond and the injector re-arms. After EN rises again, READY rises once, 0.72 / 1.01 / 0.65 us later at tt / slow / fast (en_pulse in run A), and VREF settles with the filter's time constant of 1.68 / 2.02 / 1.36 us (tau_us of the model bench in run A).

## Temperature, supply and loop

![VREF against temperature](tempco.png)

![Supply rejection](psrr.png)

![Loop gain and phase](loop.png)

The loop figures carry an uncertainty of the AC solver, described in doc/notes/ac-solver.md.

## Mismatch

The start-up Monte Carlo runs 40 samples with fixed seeds at slow, -20 C, 1.08 V on a 1 ms ramp. Every sample starts, on the extracted blocks and on the schematics. The amplifier's offset has a sigma of 0.61 mV, which R3/R1 multiplies by 4.44 at VREF.

![VREF of the mismatch samples](monte_carlo.png)

## Test mode

| Mode | EN | INJ_OFF | Selects | Behaviour |
|---|---|---|---|---|
| Off | 0 | any | 0 | legs and amplifier off, READY low, injector re-armed |
| Start | 1 | 0 | 0 | injector, HOLD and skew act until READY rises |
| Run | 1 | 0 | 0 | injector released, READY high |
| Hold check | 1 | 1 | 0 | injector forced off, READY must stay high |
| Measure | 1 | 0 | one high | VPTAT, VBE or VREF on TEST |

arcrest_ctrl (rtl/arcrest_ctrl.sv) sits in the digital domain and drives EN, INJ_OFF and the selects. With test_en low it passes en_req to bgr_en and holds inj_off and every select low through gates alone, so the reference works without the tester clock and whatever its flip-flops hold. With test_en high the controller owns EN, which stays high except during a test.

| Port | Direction | Function |
|---|---|---|
| clk | in | tester clock, 50 MHz |
| rst_n | in | asynchronous reset, active low, released on the tester clock |
| test_en | in | test mode. Low returns the controller to idle on the next clock |
| start | in | a rising edge starts one test while the controller is idle |
| tsel[1:0] | in | select while idle: 0 none, 1 VPTAT, 2 VBE, 3 VREF |
| en_req | in | enable request of the SoC, passed to bgr_en outside test mode |
| ready | in | READY of the reference, through a two-flop synchroniser |
| bgr_en | out | to EN |
| inj_off | out | to INJ_OFF |
| s_ptat, s_vbe, s_vref | out | to the mux selects, at most one high, all low during a test |
| busy | out | a test is running |
| done | out | the last test has ended, held until the next start or until test_en falls |
| pass | out | result of the last test, valid with done |
| count[11:0] | out | clock cycles from the release of EN to the synchronised READY, valid with done |

A test runs as follows:

1. On a rising edge of start, bgr_en falls for 1024 cycles (20.5 us).
2. If the synchronised READY is still high at the end, the test ends with pass low and a count of 0.
3. bgr_en rises, and the controller counts cycles until the synchronised READY is high. At 4095 the test ends with pass low.
4. inj_off rises for 256 cycles. If READY falls, the test ends with pass low.
5. inj_off falls, pass rises and done is set.

No minimum count fails a part, because the shortest EN-to-READY time at fast is about 32 cycles (0.648 us in en_pulse, run A) and a fixed minimum would fail healthy parts. The count includes the two cycles of the synchroniser, and the tester judges it against the window it accepts. The ready input is asynchronous, and rst_n must be released on the tester clock.

In run A the controller passed every case of its bench around the model (tb/ctrl_bench.sv: good parts at the three corners, READY stuck high, a reference that never starts, one that collapses once INJ_OFF rises, reset and test_en falling in the middle of a test, and product mode with the clock stopped and every flip-flop unknown). Its reset test found no unknown output. Through the stock OpenROAD flow (flow/run.sh) it closes at 50 MHz with 1.716 ns of setup slack and 0.113 ns of hold slack over the slow and fast corners with a 5 % derate, with no routing, DRC, antenna or electrical violation, in 264 cells on a core of 104.6 x 102.1 um in run A (doc/notes/controller-flow.md). On the transistors, run through d_cosim with the whole reference (bench/ctrl_cosim.spice), it passed at tt, slow and fast with counts of 39, 52 and 36 cycles.

![Test sequence on the transistors](test_sequence.png)

## Real-number model

model/arcrest_model.sv gives VREF against temperature, supply, enable and start-up time, with READY, for benches of the digital side. Its parameters are fitted at each corner from block runs of the core, the amplifier, the legs and the start cell (model/fit.py), and the files model/corner_tt.svh, model/corner_slow.svh and model/corner_fast.svh hold them. doc/notes/model.md gives the equations, the parameters and the fit. The model's EN-to-READY delay is 19 % and 22 % longer than the transistors' at tt and slow and 6 % shorter at fast (model bench in run A), and its VREF rises with a single time constant without the start-up overshoot.

| Corner | Largest difference from the transistors | Grid |
|---|---|---|
| tt | 0.167 mV | -20 C, 27 C and 110 C at 1.08 V, 1.2 V and 1.32 V |
| slow | 0.109 mV | the same |
| fast | 0.322 mV | the same |

The figures are from run A, where model/fit.py fitted each corner from its block runs and compared the model in Icarus with the whole reference at transistor level.

## Layout

The core and the amplifier are drawn by Magic Tcl scripts (layout/), and every sign-off simulation of the whole reference uses their extracted netlists. The other blocks are simulated from their schematics.

| arcrest_core, 26578 um2 | arcrest_amp, 16238 um2 |
|---|---|
| ![arcrest_core](arcrest_core.png) | ![arcrest_amp](arcrest_amp.png) |

The core holds a 9 x 8 npn13G2 array with Q1's eight units at the centre and a ring of 38 dummies, and one rppd unit (1.2 x 18.9 um) in a 73 x 7 array with the strings interdigitated about R3. The amplifier holds its input pair and load as ABBA with end dummies, the capacitors in one block and RZ and RF as straight rppd bars.

## Open items

signoff/pending lists every item not yet met: the two mux rows and the review of a buffered test path that they need, the mux reading errors at one crossing, and the dependence of the loop-gain figures on the AC solver's pivoting. doc/design_review.rst lists each fault found in the plan and its test.
