# Crossings of the operating ranges

The sign-off corners pair slow transistors with slow passives, cold and at the lowest supply, and fast ones with fast passives, hot and at the highest supply. The ranges also allow the crossings below, and each block's shortest bench was run once at each of them, outside CI. The corners are in corners/crossings.toml, which adds them to signoff/arcrest.toml.

| Crossing | MOS | Supply | Temperature | rppd, MIM and npn13G2 |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 110 C | bcs |
| ss_cold_high | ss | 1.32 V | -20 C | wcs |
| ss_bcs | ss | 1.08 V | -20 C | bcs |
| ff_wcs | ff | 1.32 V | 110 C | wcs |

You run them with `make crossings`, which calls `signoff sim corners/crossings.toml BENCH --corner ff_hot_low,ss_cold_high,ss_bcs,ff_wcs --samples 0` for power_up (10 us ramp), injector, detector, loop, psrr and mux, and fails when a row is missed. The figures below are from a clone of commit 14c04dc, with the extracted core and amplifier (12 min 20 s on 4 cores). A first run on the schematics with their estimated wire loads, at commit 9dab89f, gave the same findings. Both runs took the loop and psrr figures with the sparse solver's default pivoting, before those benches checked their AC solution against a DC slope (doc/notes/ac-solver.md), so those figures carry the uncertainty described there.

## Results

| Row | Limit | ff_hot_low | ss_cold_high | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| vref_corners (10 us ramp) | 0.5714 V to 0.6284 V | 0.59690 V | 0.60286 V | 0.59934 V | 0.60422 V |
| settle (10 us ramp) | at most 20 us | 0.54 us | 11.68 us | 6.51 us | 4.23 us |
| started | 1 | 1 | 1 | 1 | 1 |
| idd | at most 25 uA (typical only) | 18.9 uA | 16.3 uA | 19.0 uA | 16.2 uA |
| inj_current, inj_leak | at most 0.5 uA, 0.01 uA | 2.03e-3 uA | 7.2e-7 uA | 6.9e-7 uA | 2.10e-3 uA |
| inj_vref | at most 0.1 % | 0.0142 % | 5.0e-5 % | 0 % | 0.0171 % |
| det_rise | at most 0.5714 V | 0.373 V | 0.526 V | 0.525 V | 0.375 V |
| det_hyst | at least 10 mV | 28.6 mV | 41.4 mV | 41.6 mV | 28.6 mV |
| loop_pm | at least 50 deg | 70.7 deg | 76.8 deg | 75.0 deg | 77.5 deg |
| loop unity gain | 0.35 MHz in the plan | 0.442 MHz | 0.666 MHz | 0.637 MHz | 0.335 MHz |
| psrr_lf | at least 40 dB | 47.6 dB | 52.5 dB | 44.4 dB | 55.5 dB |
| psrr_100k | at least 26 dB | 47.9 dB | 44.9 dB | 44.4 dB | 51.3 dB |
| psrr_1m (stretch) | at least 20 dB | 37.3 dB | 39.3 dB | 37.3 dB | 37.7 dB |
| mux_ready (project) | 0 | 0 | 1, missed | 1, missed | 0 |
| mux_settle (project) | at most 20 us | 53.1 us, missed | 64.5 us, missed | 56.8 us, missed | 64.5 us, missed |
| mux_read_ptat (project) | at most 1.5 % | 0.62 % | 1.19 % | 0.93 % | 2.09 %, missed |
| mux_read_vbe (project) | at most 1.5 % | 1.19 % | 1.27 % | 0.96 % | 1.57 %, missed |
| mux_read_vref (project) | at most 0.5 % | 0.008 % | 0.016 % | 0.014 % | 0.009 % |

The vref_typ row holds at tt only, so its figure at the crossings is not judged here.

## Findings

Every specification row holds at every crossing. The reference starts, the injector lets go, the detector threshold stays below the lowest VREF, and the loop keeps at least 70 degrees of margin.

The loop's unity gain falls to 0.335 MHz at ff_wcs, just under the 0.35 MHz that the PSRR budget of the plan asks for. The PSRR rows still hold there with 25 dB of margin at 100 kHz, so no change was made.

The mux misses two more of its project rows at ff_wcs. Its reading errors of VPTAT (2.09 %) and VBE (1.57 %) exceed 1.5 %, because the 1 MOhm isolation resistors are 10 % higher with wcs rppd and the switch leakage is largest at 110 C, against a VPTAT of only about 72 mV. These misses shared the cause of the mux rows that were then open (passive isolation of the test path), and the precharged path below resolves them.

## The precharged mux and the injector, every block drawn

Once every block was drawn and the mux had its precharged path, the mux and injector benches were run again at the four crossings with `make crossings CROSSING_BENCHES="mux injector" JOBS=6` on the work tree of commit e006757, whose circuits and benches are those of that commit (3 min 27 s on 6 cores). The mux bench is the eight-event bench of doc/notes/test-mux.md.

| Row | Limit | ff_hot_low | ss_cold_high | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| mux_ready (project) | 0 | 0 | 0 | 0 | 0 |
| mux_settle (project) | at most 20 us | 0 us | 0 us | 6.62 us | 0 us |
| largest VREF deviation at a select (no row) | | 0.59 % | 0.27 % | 1.41 % | 0.87 % |
| mux_read_ptat (project) | at most 1.5 % | 0.44 % | 0.91 % | 0.85 % | 0.97 % |
| mux_read_vbe (project) | at most 1.5 % | 1.19 % | 1.09 % | 0.93 % | 1.37 % |
| mux_read_vref (project) | at most 0.5 % | 0.009 % | 0.016 % | 0.014 % | 0.010 % |
| inj_current, inj_leak | at most 0.5 uA, 0.01 uA | 1.91e-3 uA | 1.86e-5 uA | 2.53e-5 uA | 2.02e-3 uA |
| inj_vref | at most 0.1 % | 0.0156 % | 1.0e-4 % | 8.3e-5 % | 0.0188 % |

Every row holds at every crossing. At ss_bcs, slow transistors with fast passives, VREF leaves its 1 % band once and is back within 6.6 us. The VBE reading at ff_wcs, 1.37 %, is the nearest to its limit, because the wcs isolation resistor and the 100 MOhm meter both weigh most there.
