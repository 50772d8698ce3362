# Integration order

Every bench runs with backward Euler (method=gear maxord=1), because second-order Gear stopped slow-ramp runs on a too small time step at comparator edges (doc/notes/start-slow-ramp.md). Backward Euler damps ringing, so a lightly damped start-up or restart could look settled. The power-up bench (both ramps) and the enable-pulse bench were therefore run once at tt with second-order Gear as well. Both orders are set through the maxord entry of [vars] in signoff/arcrest.toml, and `make second-order` runs the second.

| Figure at tt | maxord=1 | maxord=2 | Difference | Tenth of the margin |
|---|---|---|---|---|
| vref_v, 10 us ramp | 0.59947 V | 0.59947 V | under 10 uV | 1.6 mV to the vref_typ limit |
| settle_us, 10 us ramp | 2.145 us | 2.296 us | +0.151 us | 1.79 us |
| settle_us, 1 ms ramp | 0 us | 0 us | 0 | 2 us |
| vref_peak_v, 1 ms ramp | 0.80503 V | 0.80511 V | +0.08 mV | no row |
| restart_us (worst of five EN pulses) | 10.734 us | 10.441 us | -0.293 us | 0.93 us |
| ready_min_us | 0.689 us | 0.692 us | +0.003 us | no row |

Runs: `signoff sim signoff/arcrest.toml power_up en_pulse --corner tt --samples 0` with `-D maxord=2` and without it, on a clone of commit 9dab89f. Second-order Gear converged on all three runs at tt.

Every figure moves by less than a tenth of its margin, so the rows keep backward Euler, which is the setting that also runs the slow-corner ramps through.
