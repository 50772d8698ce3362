# Arcrest datasheet

Arcrest is a 0.6 V current-mode bandgap reference for IHP SG13G2. It runs from a 1.08 V to 1.32 V core rail over -20 C to 110 C, draws 17.45 uA at tt (run A of the results), and flags READY once its core is in the working state. An error amplifier holds the collectors of an npn13G2 pair of 8 and 64 units at the same voltage, so each PMOS leg carries a PTAT current through R1 plus a VBE current through R2, and a third leg copies the sum into R3:

    VREF = (R3/R1) NF VT ln 8 + (R3/R2) VBE1

A start-up injector pulls the PMOS gate line down until a level detector sees the core in its working state. It then lets go completely, and the loop alone holds the core. A test mux brings VPTAT, VBE or VREF to a test pin. A one-shot on each select first lets a buffer charge the pin from the supply, and the reading is then taken through a passive gate. A SystemVerilog test controller runs a start-up test from a production tester. Every device is from the PDK (sg13_lv MOS, npn13G2, rppd and cap_cmim).

| Block | Contents | Area |
|---|---|---|
| arcrest_core | Q1 (8 units) on VA, R1 and Q2 (64 units) on VB, R2A on VA with the detector taps, R2B on VB, R3 on VREF, R3D on VDET | 26578 um2 |
| arcrest_amp | two-stage Miller amplifier, INP = VB and INN = VA, output PG | 16238 um2 |
| arcrest_sum | PMOS legs M1 to M5 on PG, the VREF filter capacitor | 10969 um2 |
| arcrest_start | level detector with hysteresis, supply qualifier, injector, HOLD and skew sink | 11126 um2 |
| arcrest_mux | passive gates from VPTAT and VBE (through about 1 MOhm each) and VREF to TEST, a one-shot and a precharge buffer for each select | 22235 um2 |
| arcrest_ctrl | test controller, 34 flip-flops, separate digital block | |

Every analog block is drawn. The areas are the area_um2 figures of each block's own configuration in run A, 87,146 um2 in all.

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

Every figure comes from a simulation at transistor level, except model_vref (the model against the transistors) and the controller rows (logic). The extracted column simulates every analog block from its extracted netlist. The schematic column simulates every block from its schematic, which carries no wire loads once the block is drawn. Figures are given as tt / slow / fast, and the run column names the command and commit:

- A: `.ci/run` on a fresh clone of commit e006757. Every row of signoff/arcrest.toml held, and every other configuration ended SIGNOFF PASS. The run ended with an error only because signoff/pending still listed mux_ready and mux_settle, which were then met.
- C: `signoff sim signoff/arcrest.toml power_up injector detector tempco linereg en_pulse mux loop psrr ctrl_cosim loop_step --schematic --samples 0` and `signoff sim signoff/arcrest.toml offset --schematic` on the work tree of commit e006757.
- S: `make tempco-settled` on a fresh clone of commit f2fdc7a, whose circuits are those of run A. It reads VREF 5 ms after each power-up, once TEST has settled on its load. Runs A and C, like the sign-off run, read VREF 55 us to 60 us after the ramp, while TEST still charges through the off mux's leakage. At fast VREF still falls then, so that their tempco figures at fast are low: 13.80 ppm/C in run A and 14.32 ppm/C in run C (doc/notes/tempco-settled.md).

| Row | Limit | Extracted | Schematic | Run |
|---|---|---|---|---|
| vref_typ | 0.5985 V to 0.6015 V at tt | 0.60014 V | 0.59997 V | A, C |
| vref_corners | 0.5714 V to 0.6284 V | 0.60014 / 0.60376 / 0.59753 V | 0.59997 / 0.60360 / 0.59732 V | A, C |
| mc_start, 40 samples, slow, 1 ms ramp | every sample starts | 40 of 40 | 40 of 40 | A |
| mc_vref, 40 samples, slow, 1 ms ramp | 0.5714 V to 0.6284 V | 0.58955 V to 0.61874 V | 0.59155 V to 0.61740 V | A |
| tempco, box method | at most 60 ppm/C | 14.41 / 9.68 / 16.73 ppm/C | 14.39 / 10.22 / 14.32 ppm/C, read 55 us to 60 us after the ramp | S, C |
| settle, 10 us ramp | at most 20 us | 4.22 / 5.00 / 1.75 us | 3.80 / 7.01 / 2.38 us | A, C |
| settle, 1 ms ramp | at most 20 us | 0 / 0 / 0 us | 0 / 0 / 0 us | A, C |
| inj_current | at most 0.5 uA | 2.1e-5 / 2.1e-5 / 2.0e-3 uA | 2.1e-5 / 2.1e-5 / 2.0e-3 uA | A, C |
| inj_vref | at most 0.1 % | 0 / 0.0001 / 0.016 % | 0 / 0 / 0.016 % | A, C |
| det_rise | at most 0.5714 V | 0.470 / 0.525 / 0.375 V | 0.470 / 0.525 / 0.374 V | A, C |
| det_hyst | at least 10 mV | 37.0 / 41.7 / 28.9 mV | 36.8 / 41.3 / 28.5 mV | A, C |
| psrr_lf, DC to 10 kHz | at least 40 dB | 64.4 / 44.0 / 55.6 dB | no figure at tt / 44.3 / 54.7 dB | A, C |
| psrr_100k | at least 26 dB | 50.9 / 44.7 / 52.0 dB | no figure at tt / 45.8 / 60.6 dB | A, C |
| psrr_1m (stretch) | at least 20 dB | 37.8 / 38.1 / 36.6 dB | no figure at tt / 47.7 / 48.1 dB | A, C |
| loop_pm | at least 50 deg | 69.6 / 74.1 / 67.4 deg | no figure at tt / 79.7 / 70.7 deg | A, C |
| amp_offset, sigma of 40 samples at tt | at most 1.5 mV | 0.638 mV | 0.524 mV | A, C |
| idd | at most 25 uA at tt | 17.45 uA | 17.45 uA | A, C |
| line_reg (stretch) | at most 2 mV | 0.144 / 0.904 / 0.543 mV | 0.103 / 0.869 / 0.589 mV | A, C |
| model_vref | at most 2 mV | 0.169 / 0.106 / 0.340 mV | | A |
| ctrl_bench | 0 failures | 0 | | A |
| ctrl_reset | 0 unknown outputs | 0 | | A |
| ctrl_setup, slow and fast, 5 % derate | at least 0 ns | 1.716 ns | | A |
| ctrl_hold, slow and fast, 5 % derate | at least 0 ns | 0.113 ns | | A |
| ctrl_route | 0 violations | 0 | | A |
| ctrl_derate | at least 5 % | 5 % | | A |
| en_restart (project) | at most 20 us | 8.07 / 10.56 / 6.58 us | 7.97 / 10.17 / 6.26 us | A, C |
| en_ready_clear (project) | 0 | 0 / 0 / 0 | 0 / 0 / 0 | A, C |
| inj_leak (project) | at most 0.01 uA | 2.1e-5 / 2.1e-5 / 2.0e-3 uA | 2.1e-5 / 2.1e-5 / 2.0e-3 uA | A, C |
| mux_ready (project) | 0 | 0 / 0 / 0 | 0 / stopped / 0 | A, C |
| mux_settle (project) | at most 20 us | 0 / 0 / 0 us | 0 / stopped / 0 us | A, C |
| mux_read_ptat (project) | at most 1.5 % | 0.90 / 0.96 / 0.91 % | 0.92 / stopped / 0.91 % | A, C |
| mux_read_vbe (project) | at most 1.5 % | 1.02 / 1.12 / 1.18 % | 1.02 / stopped / 1.18 % | A, C |
| mux_read_vref (project) | at most 0.5 % | 0.010 / 0.014 / 0.010 % | 0.010 / stopped / 0.010 % | A, C |
| loop_step (project) | at most 18 % | 8.38 / 5.43 / 12.36 % | 6.90 / 4.93 / 10.32 % | A, C |
| ctrl_cosim_pass (project) | 1 | 1 / 1 / 1 | 0 / 1 / 1 | A, C |
| ctrl_cosim_count (project) | 32 to 4095 cycles | 40 / 57 / 39 | 35 / 52 / 34 | A, C |

| Block row, each block alone | Limit | Extracted | Run |
|---|---|---|---|
| core_ratio, R3 over R1 | 4.42 to 4.48 | 4.444 / 4.444 / 4.444 | A |
| amp_gain, open-loop DC gain | at least 60 dB | 76.9 / 74.8 / 76.8 dB | A |
| leg_match, systematic leg error | at most 0.5 % | 0.045 / 0.373 / 0.175 % | A |
| start_rise_ratio, VDET/VA at READY's rise | 0.72 to 0.80 | 0.752 / 0.752 / 0.753 | A |
| mux_pulse, precharge pulse of each select | 3 us to 6 us | 4.48 to 4.50 / 5.39 to 5.50 / 3.87 to 3.88 us | A |

Every row of the specification and every project row holds on the extracted blocks at every corner. The schematic column differs in three places, each recorded in doc/notes/schematic-column.md. The bare schematics carry no wiring capacitance, and at tt READY rises, drops for about 50 ns and rises again as the injector lets go, so the controller's hold check fails that part (ctrl_cosim_pass 0 at tt). The drawn blocks pulse READY too, at power-up on the 10 us ramp to 1.08 V at -20 C, at ss MOS with best-case passives (one of eight mismatch samples) and at fs MOS with typical passives (doc/notes/schematic-column.md). After power-up the controller holds EN low for 1024 cycles before it raises it, and its test passes on the extracted blocks at tt, slow and fast in run A. At tt the psrr and loop benches reject their own AC solutions on the schematics, which lie 1.2 dB off the DC slope with every linear solver, and give no figure. At slow the schematic mux bench stopped on a too small time step at the end of the first VPTAT precharge. signoff/pending lists the READY pulse as an open item of the start cell.

Outside CI, the mux and injector benches were also run at the four crossings of the ranges on the drawn blocks (`make crossings`, doc/notes/crossings.md). Every row holds there. VREF leaves its 1 % band once, at slow MOS with best-case passives, and is back within 6.6 us, and the VBE reading error peaks at 1.37 % at fast MOS, 1.32 V, 110 C with worst-case passives.

## Start-up

With EN high during the ramp, the injector starts the core once the supply qualifier lets it, and releases it when READY rises. While the injector acts, VREF follows the overdriven legs, so a load on VREF must tolerate the supply voltage during power-up. VREF is within 1 % of its final value within the settle figures above after the supply reaches 1.08 V. In run A, VREF peaked at 0.672 / 0.653 / 0.598 V on the 10 us ramp and at 0.814 / 0.914 / 0.637 V on the 1 ms ramp (power_up prints vref_peak_v). With the start cell, the summing legs and the mux still schematics, the peak at slow on the 10 us ramp had been 0.975 V (`.ci/run` at commit a13bb15).

![Power-up at slow and fast](power_up.png)

After EN falls, READY goes low within about a microsecond and the injector re-arms. After EN rises again, READY rises once, 0.78 / 1.10 / 0.71 us later at tt / slow / fast (en_pulse in run A), and VREF settles with the filter's time constant of 1.69 / 2.04 / 1.37 us (tau_us of the model bench in run A).

## Temperature, supply and loop

![VREF against temperature](tempco.png)

The plot shows run A, which reads VREF 55 us to 60 us after each power-up. Read once TEST has settled (run S), VREF at fast lies up to 0.25 mV lower at the hot end. The results table gives the tempco figures of run S.

![Supply rejection](psrr.png)

![Loop gain and phase](loop.png)

The AC figures of this circuit have depended on the linear solver (doc/notes/ac-solver.md), so each AC bench checks its solution against the DC slope and gives no figure when they disagree. The loop is also checked in the time domain: a 0.5 mV step of the amplifier's input offset overshoots by 8.4 / 5.4 / 12.4 % in run A, against the 18 % that a two-pole loop shows at 50 degrees of margin (doc/notes/loop-step.md).

## Mismatch

The start-up Monte Carlo runs 40 samples with fixed seeds at slow, -20 C, 1.08 V on a 1 ms ramp. Every sample starts, on the extracted blocks and on the schematics. The amplifier's offset has a sigma of 0.64 mV, which R3/R1 multiplies by 4.44 at VREF.

![VREF of the mismatch samples](monte_carlo.png)

## Test mode

| Mode | EN | INJ_OFF | Selects | Behaviour |
|---|---|---|---|---|
| Off | 0 | any | 0 | legs and amplifier off, READY low, injector re-armed |
| Start | 1 | 0 | 0 | injector, HOLD and skew act until READY rises |
| Run | 1 | 0 | 0 | injector released, READY high |
| Hold check | 1 | 1 | 0 | injector forced off, READY must stay high |
| Measure | 1 | 0 | one high | a precharge of 3.9 to 5.5 us, then VPTAT, VBE or VREF on TEST through the passive gate |

A rising select starts that select's one-shot. For 3.9 to 5.5 us (mux_pulse in run A, shortest at fast) a buffer drives TEST from the supply to within 15 mV of the selected node, and the passive gate then closes. TEST settles through the 1 MOhm isolation resistor with a time constant of about 20 us, so take the reading 100 us after the select rises, as the mux bench does. VREF stays within 1 % of its value throughout (0.82 % at most in run A), and READY stays high. A falling select opens its gate at once, and one select can hand over to another with no gap. Each buffer alone, with its enable held high, draws 4.2 uA to 8.8 uA from VDD (DC runs of each buffer, doc/notes/test-mux.md). The mux as a whole draws more than that while a precharge runs, most at fast. With every select low it draws 0.3 nA at tt and 14.1 nA at fast, 110 C, more than the 10 nA that the architecture allows it (doc/notes/test-mux.md, listed in signoff/pending).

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

In run A the controller passed every case of its bench around the model (tb/ctrl_bench.sv: good parts at the three corners, READY stuck high, a reference that never starts, one that collapses once INJ_OFF rises, reset and test_en falling in the middle of a test, and product mode with the clock stopped and every flip-flop unknown). Its reset test found no unknown output. Through the stock OpenROAD flow (flow/run.sh) it closes at 50 MHz with 1.716 ns of setup slack and 0.113 ns of hold slack over the slow and fast corners with a 5 % derate, with no routing, DRC, antenna or electrical violation, in 264 cells on a core of 104.6 x 102.1 um in run A (doc/notes/controller-flow.md). On the transistors, run through d_cosim with the whole reference (bench/ctrl_cosim.spice), it passed at tt, slow and fast with counts of 40, 57 and 39 cycles.

![Test sequence on the transistors](test_sequence.png)

## Real-number model

model/arcrest_model.sv gives VREF against temperature, supply, enable and start-up time, with READY, for benches of the digital side. Its parameters are fitted at each corner from block runs of the core, the amplifier, the legs and the start cell (model/fit.py), and the files model/corner_tt.svh, model/corner_slow.svh and model/corner_fast.svh hold them. doc/notes/model.md gives the equations, the parameters and the fit. The model's EN-to-READY delay is 21 % and 22 % longer than the transistors' at tt and slow and 6 % shorter at fast (model bench in run A), and its VREF rises with a single time constant without the start-up overshoot.

| Corner | Largest difference from the transistors | Grid |
|---|---|---|
| tt | 0.169 mV | -20 C, 27 C and 110 C at 1.08 V, 1.2 V and 1.32 V |
| slow | 0.106 mV | the same |
| fast | 0.340 mV | the same |

The figures are from run A, where model/fit.py fitted each corner from its block runs and compared the model in Icarus with the whole reference at transistor level.

## Layout

Each analog block is drawn by a Magic Tcl script (layout/), and every sign-off simulation of the whole reference uses the extracted netlists.

| arcrest_core, 26578 um2 | arcrest_amp, 16238 um2 |
|---|---|
| ![arcrest_core](arcrest_core.png) | ![arcrest_amp](arcrest_amp.png) |

| arcrest_sum, 10969 um2 | arcrest_start, 11126 um2 |
|---|---|
| ![arcrest_sum](arcrest_sum.png) | ![arcrest_start](arcrest_start.png) |

| arcrest_mux, 22235 um2 |
|---|
| ![arcrest_mux](arcrest_mux.png) |

The core holds a 9 x 8 npn13G2 array with Q1's eight units at the centre and a ring of 38 dummies, and one rppd unit (1.2 x 18.9 um) in a 73 x 7 array with the strings interdigitated about R3. The amplifier holds its input pair and load as ABBA with end dummies, the capacitors in one block and RZ and RF as straight rppd bars. The summing legs hold M1, M2 and M3 as ABCCBA ABCCBA in one row with dummies, M4 and M5 beside them and the filter capacitor above. The start cell holds its comparator pair and supply-check pair as ABBA with end dummies over the rppd divider. The mux holds its isolation strings with every end at the core side, its buffer pairs side by side, and its timer capacitors over the 160 um bar array. doc/notes holds a layout note for each block.

## Open items

signoff/pending lists every item not yet met. With every row met on the extracted blocks, it holds the READY pulse of the start cell, which the bare schematics show at tt as the injector lets go and the drawn blocks show at power-up on the 10 us ramp to 1.08 V at -20 C, at ss MOS with best-case passives and at fs MOS (doc/notes/schematic-column.md), and the mux's 14.1 nA with every select low at fast, 110 C, against the architecture's 10 nA. doc/design_review.rst lists each fault found in the plan and its test. Rows 18 to 21 there concern the trim, which is not built yet.
