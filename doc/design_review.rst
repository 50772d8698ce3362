Design review
=============

The plan was reviewed before design work began, and a second reading of the plan added two cases on the test controller. Rows 13 to 16 come from a review of the first circuit, read as netlists and waveforms. Rows 17 to 21 come from a review of the second-release plan (the precharged test path, the trim and every block drawn), and rows 22 to 24 from a review of the first release. Each row gives the failing case that was shown, its severity, the fix taken into the design (or the reason for none), and the project's test or run that covers it. Rows 11 and 12 concern the test controller.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - The textbook zero-slope ratio R2/R1 of 8.8 gives 170 to 200 ppm/C, because the npn13G2 emission coefficient rises with temperature.
     - high
     - R2/R1 = 7.8 from a core temperature sweep, every resistor a string of one rppd unit segment. The unit is now 1.2 x 18.9 um (R1 9, R2 70, R3 40, R3D 160 segments, R2/R1 = 7.78), which halves the CPU time of every run (doc/notes/resistor-unit.md).
     - tempco row at tt, slow and fast; the sweep in doc/notes/core-temperature-sweep.md
     - met: 14.4, 9.7 and 16.7 ppm/C at tt, slow and fast with every block extracted and VREF read once TEST has settled, in ``make tempco-settled`` at commit f2fdc7a (doc/notes/tempco-settled.md)
   * - 2
     - At slow, -20 C, 1.08 V the Miller capacitor couples the first-stage output down with PG, and the amplifier's output device returns the injector's current, so the legs never start.
     - high
     - HOLD from the start-up block forces the first-stage output to VDD while INJ is high, so the output device is off.
     - mc_start and mc_vref (40 samples, slow, 1 ms ramp); power_up at every corner
     - met: 40 of 40 samples start with every block extracted and 40 of 40 on the schematics, in ``.ci/run`` at commit e006757
   * - 3
     - In the resistor-only region VA - VB is below the amplifier's offset, so about half the samples drive toward zero.
     - high
     - A skew current sunk from VB while INJ is high puts the start direction across R2B.
     - mc_start; the start-up Monte Carlo at both ends of the injector current (outside CI, pending)
     - met: 40 of 40 start at each end of the injector current on the drawn blocks, 21 and 19 of them with the amplifier's offset against the skew (``make injector-ends`` at commit 14c04dc, doc/notes/injector-ends.md)
   * - 4
     - After EN low the unbiased comparator keeps READY high, so INJ never re-arms and the core stays at zero current.
     - high
     - READY is held low and the hysteresis cleared while EN is low, a weak pull-down holds it without bias, and it is qualified by comparator bias and a VDET floor.
     - en_pulse rows en_restart and en_ready_clear at every corner
     - met: restart within 10.6 us and no pulse ends with READY high, at every corner, with every block extracted, in ``.ci/run`` at commit e006757
   * - 5
     - A detector on the filtered VREF releases on a stale value while the core decays.
     - high
     - The detector watches VDET, a quarter-size leg into 4 R3 with no capacitor, against the R2A taps.
     - en_pulse; det_rise and det_hyst; inj_current and inj_vref
     - met: rise at 0.375 to 0.525 V, hysteresis 28.9 to 41.7 mV, injector 2.0 nA at most after release, with every block extracted, in ``.ci/run`` at commit e006757
   * - 6
     - The controller's test passes a dead reference (READY stuck high, or a core that collapses once the injector is off).
     - high
     - The controller fails a test when the synchronised READY is still high at the end of the 1024 cycles of EN low, times out at 4095 cycles, and fails when READY falls during the 256 cycles of INJ_OFF. READY comes from the fast detector on VDET. The bench builds the faulty parts around the model, which has no fault switches. The run of the controller on the transistors found a real collapse after the first release at tt and slow, which the re-arming injector had hidden in en_pulse. The amplifier's sink-gate filter was shortened to fix it (doc/notes/restart-collapse.md).
     - ctrl_bench (READY stuck high, never starts, collapses once INJ_OFF rises) and the planted fault ctrl_hold_ignores_ready, caught by ctrl_bench; ctrl_cosim_pass and ctrl_cosim_count, one full test sequence on the whole reference at tt, slow and fast
     - met in ``.ci/run`` at commit e006757: ctrl_bench 0 failures, the fault caught, pass 1 on the extracted transistors at every corner. READY pulses on the bare schematics at tt, where it fails the part, and on the drawn blocks at power-up at -20 C (signoff/pending, doc/notes/schematic-column.md)
   * - 7
     - S_VBE onto a pin at 0 V drops VA to 0.03 V within 20 ns and the loop falls out of regulation.
     - high
     - VPTAT and VBE reach their gates through about 1 MOhm of rppd each, VREF stays direct.
     - mux rows mux_ready, mux_settle and the reading errors at every corner
     - met in ``.ci/run`` at commit e006757 with the precharged path of row 17. Passive isolation alone dropped READY at tt and slow and needed up to 65.2 us, in ``.ci/run`` at commit a13bb15 (doc/notes/test-mux.md)
   * - 8
     - With a 0.2 MHz loop the PSRR misses 40 dB at 10 kHz and 26 dB at 100 kHz, and the PG tracking residual was asserted, not computed.
     - high
     - Loop unity gain of at least 0.35 MHz at every corner, a computed PG tracking residual for the chosen output stage, filter at most 15 pF (10 pF used).
     - psrr_lf, psrr_100k and loop_pm at every corner
     - met: PSRR 44.0 dB at low frequency and 44.7 dB at 100 kHz at worst (slow) with every block extracted, and a unity gain of 0.40 to 0.63 MHz, in ``.ci/run`` at commit e006757. Each AC bench checks its solution against the DC slope, and the loop step of row 23 checks the loop in the time domain (doc/notes/ac-solver.md)
   * - 9
     - The amplifier's input pair sits in triode at slow, -20 C, 1.08 V with a load at 0.2 V overdrive.
     - medium
     - First-stage load at most 0.1 V overdrive and at least 40 um2.
     - offset bench prints the pair's drain-source voltage at every corner; loop_pm at slow
     - met: the pair keeps at least 0.42 V of VDS over 40 samples at tt, and 0.226 V at slow, nominal (``signoff sim signoff/arcrest.toml offset --corner slow --samples 0`` at commit 6db9457)
   * - 10
     - The CI budget counted one Monte Carlo set, where two sets of 40 one-millisecond runs are needed.
     - medium
     - At most 45 s of CPU per 1 ms run (selft = 0, a 40 us tail, a breakpoint at the ramp's end, few saved nodes), CI budgeted by run count.
     - the first 1 ms run's CPU time in doc/notes/power-up-cpu-time.md; the CI run's duration
     - met: with the longer resistor unit, ``.ci/run`` at commit f09c514 ran both Monte Carlo sets in 15 min 49 s on 8 cores and 6747 s of CPU, about 56 minutes on 2 cores (doc/notes/power-up-cpu-time.md). With the model, the controller's benches and flow and the d_cosim bench added, ``.ci/run`` at commit a13bb15 took 19 min 34 s and 7045 s of CPU. With every block extracted, the mux bench's eight events and the loop step, ``.ci/run`` at commit e006757 took 29 min 45 s and 10,687 s of CPU, and at commit ad7c556, with the same circuits and benches, 30 min 19 s and 11,199 s, under the 12,000 s that fit 120 minutes on two cores
   * - 11
     - In normal use the tester clock is absent. If the controller registers bgr_en, inj_off or the selects, en_req alone never enables the reference, and an inj_off flop that powers up high blocks start-up.
     - high
     - With test_en low, bgr_en = en_req, inj_off = 0 and every select low through gates alone (rtl/arcrest_ctrl.sv), whatever clk, rst_n and the flops hold.
     - ctrl_bench, with the clock stopped and every flop unknown, with clk and rst_n unknown, and with the flops forced high and low, each over every combination of en_req, tsel, start and ready
     - met in ``.ci/run`` at commit a13bb15
   * - 12
     - The 64-cycle minimum count can fail a healthy fast part: at fast, 1.32 V a 5 uA injector pulls an 8 pF gate line through 0.52 V in 0.83 us, about 52 cycles with the detector and synchroniser delays.
     - high
     - The minimum is dropped from the pass condition, and the tester judges the reported count. The transistors confirm the case: READY rises 0.6 us to 1.0 us after EN (en_pulse), and the controller on the transistors counts 36 to 52 cycles.
     - ctrl_bench checks the count of a good part at each corner against the model's delay; ctrl_cosim_count between 32 and 4095 at every corner
     - met in ``.ci/run`` at commit a13bb15
   * - 13
     - The loop bench folded the phase margin into 0 to 360 degrees, so a loop lagging 200 degrees at unity gain read 340 degrees and met loop_pm.
     - high
     - The margin is now signed: the phase is unwrapped from the lowest frequency, referred to the nearest whole turn there, and 180 degrees less the lag at unity gain is reported. A loop with positive feedback at low frequency, or none, gives no figure.
     - known-answer tests with a 45 degree and a -20 degree loop in tests/test_measure.py (``make unit``); loop_pm at every corner
     - met: 77.4, 82.7 and 70.6 degrees at tt, slow and fast (``signoff sim signoff/arcrest.toml loop`` on a clone of commit 9dab89f, doc/notes/loop-margin.md)
   * - 14
     - i_inj_ua read MINJ alone, so a skew stack on VB that never lets go would pass inj_current.
     - medium
     - The bench sums MINJ and the skew stack. Because the stack's 0.18 uA would still pass the 0.5 uA limit, the project row inj_leak holds the sum to the plan's 10 nA release budget.
     - inj_current and inj_leak at every corner; the planted fault skew_ignores_ready, caught by inj_leak
     - met: 2.1 nA at most (fast); the fault gives 0.184 uA at tt and fails inj_leak (doc/notes/injector-figure.md)
   * - 15
     - VREF follows the supply during power-up until the supply check releases the injector, up to about 0.94 V at slow, and nothing reported it.
     - low
     - No circuit change, because no row is affected. The power-up bench prints the peak as vref_peak_v, and the start-up note and the datasheet explain it.
     - power_up prints vref_peak_v at every corner and in the Monte Carlo
     - done: 0.936 V (10 us ramp) and 0.905 V (1 ms ramp) at slow (doc/notes/start-slow-ramp.md)
   * - 16
     - Every bench integrates with backward Euler, which damps ringing, so a lightly damped start-up could look settled.
     - low
     - One run of power_up (both ramps) and en_pulse at tt with second-order Gear. Every figure moved by less than a tenth of its margin, so the rows keep backward Euler.
     - ``make second-order`` (outside CI)
     - done: settle 2.145 us against 2.296 us, restart 10.73 us against 10.44 us (doc/notes/integration-order.md)
   * - 17
     - A VBE precharge buffer fed from the far side of R_ISO_VBE follows TEST, because the open gate leaves both ends of the resistor at TEST, so TEST stays at 0 V for the whole one-shot and the gate then closes with 0.69 V across 1 MOhm.
     - high
     - Every buffer input is a gate on the mux's own port: MP_IN_PTAT on VPTAT, MN_IN_VBE on VBE and MN_IN_VREF on VREF. The feedback input is TEST for the VBE and VREF buffers and the buffer's own output for the VPTAT one.
     - mux rows at every corner, each select with TEST precharged to 0 V and to 0.6 V and two hand-overs with no gap; mux_pulse on the drawn mux
     - met in ``.ci/run`` at commit e006757: no READY drop, VREF never outside its 1 % band (largest deviation 0.82 % at fast), readings within 0.96 %, 1.18 % and 0.014 % (doc/notes/test-mux.md)
   * - 18
     - Switch resistances add up against one trim step: with each switch under a tenth of its segment the nominal sits 0.26 % high and the middle step is 0.54 %.
     - high
     - Each trim switch is to be sized with its segment's weight and kept below a fiftieth of it at every corner.
     - vref_typ at word 0; the trim step bench (largest and smallest step, monotonic) at every corner
     - open: the trim is not built yet
   * - 19
     - An unprogrammed part, whose fuses and register read all zero, runs 5 % low with a plain binary word.
     - high
     - The word is two's complement with bit 4 inverted in arcrest_trim, so all zero is the nominal.
     - power_up and every first-release row at word 0; controller bench cases for the reset value and a zero fuse word
     - open: the trim is not built yet
   * - 20
     - A trimmed error of 0.5 % cannot be met with one trim temperature, because the PTAT-shaped mismatch returns at the ends of the range.
     - medium
     - The trimmed-error row is held at 1.0 %, with a stretch row at 0.5 %.
     - trim search, 40 samples at tt over -20 C and 110 C at 1.08 V and 1.32 V
     - open: the trim is not built yet
   * - 21
     - 40 samples at five points each do not fit the trim search's CPU budget at the shortest power-up deck.
     - medium
     - A short deck of its own (1 us ramp, 20 us of run), with the first sample timed.
     - the search's CPU time recorded, and CI under 12,000 s of CPU
     - open: the trim is not built yet
   * - 22
     - The README has no table of results, so a reader must open the datasheet for any figure.
     - low
     - The README opens with the IP, its block diagram and a short table of the main rows with their worst-corner extracted figures, each naming its run.
     - README
     - done at commit e006757
   * - 23
     - The phase margin depends on the AC solver's pivoting: the loop bench's own check rejected the slow corner's solution in one CI run, and other settings gave 67.3 to 81.0 degrees at fast.
     - medium
     - A transient check of the same loop (bench/loop_step.spice). A current step of 20 nA into PG is answered first by the amplifier's Miller path, so the share it takes back does not follow the margin. The row therefore judges a 0.5 mV step of the amplifier's input offset, a source in series with a gate, after which VB - VA follows T/(1 + T): at most 18 % of overshoot, the two-pole value at 50 degrees. The PG step's overshoot and rings are printed beside it.
     - loop_step and loop_pm at every corner; known-answer tests of the step measurement in tests/test_measure.py
     - met in ``.ci/run`` at commit e006757: overshoot 8.4, 5.4 and 12.4 % at tt, slow and fast beside 69.6, 74.1 and 67.4 degrees, ordered alike, and copies with a smaller Miller capacitor placed 50 degrees near 25 % on this loop (doc/notes/loop-step.md)
   * - 24
     - ``make sim``, the README's first command, fails on a fresh clone, because it builds the netlists but not the layouts that signoff/arcrest.toml simulates. The crossings, injector-ends and second-order targets have the same gap.
     - high
     - Every target that runs signoff/arcrest.toml builds the layouts first, and ``.ci/run`` runs ``make sim`` before ``make check``.
     - ``.ci/run`` on a fresh clone
     - met in ``.ci/run`` at commit e006757: ``make sim`` drew all five blocks and printed VREF 0.60014 V, 4.22 us and 17.45 uA
