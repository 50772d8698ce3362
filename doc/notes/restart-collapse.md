# Core collapse after the first release

The first run of the test controller on the transistors (bench/ctrl_cosim.spice at tt, drawn core and amplifier extracted, commit 18e7e1c plus the bench) ended with pass = 0 and a count of 39. After the 1024 cycles of EN low, READY rose 0.74 us after EN, the controller raised INJ_OFF 60 ns later, and READY fell 1.6 us after that. The core had collapsed once the injector let go.

The same collapse was already in the en_pulse runs of `.ci/run` at commit f09c514, hidden by the injector re-arming. After the 5 us and 25 us pulses at tt and slow, READY rose, fell about 1.7 us later and rose again 0.4 us after that. The restart figures of those runs (10.8 us at tt, 13.7 us at slow) include this second start. Fast showed no second edge.

## Cause

The error amplifier's output sink (M6) takes its gate from IBIAS through the filter RF and CF. With RF at about 1 MOhm (l = 96 um, b = 19) and CF at about 2 pF, the sink gate charges with a time constant near 2 us. While EN is low, ME pulls IBIAS to VSS and the sink gate discharges. After a long EN low the sink gate was only 0.04 V when READY released the injector 0.7 us after EN, so nothing pulled PG down. Once the loop had reduced the leg currents past the working point, the amplifier asked for more current, but PG could not fall. The core decayed, VDET dropped below VTAP_LO and READY fell.

Waveforms of the sink gate, IBIAS, PG, VA, VB and VDET were taken with EN low from 20 us to 40 us at tt, with the extracted core and the amplifier from its schematic (scratch decks built from the sign-off run folder of the bench above, not kept).

| Variant | READY edges after EN rises | Least VDET − VTAP_LO after the first rise | Sink gate at the first rise |
|---|---|---|---|
| RF 1 MOhm (as drawn) | rise, fall, rise | −55.5 mV | 0.035 V |
| RF 1 MOhm, NMOS switch from IBIAS to the sink gate while HOLD is high | one rise | 12.4 mV | 0.134 V |
| RF 250 kOhm (b = 4) | one rise | 165.3 mV | 0.094 V |
| RF 250 kOhm with the switch | one rise | 165.3 mV | 0.141 V |

## Fix

RF is now 250 kOhm (b = 4), so the sink gate follows IBIAS with a time constant near 0.5 us. The switch was left out, because it adds nothing once RF is short. The filter's pole moves from about 80 kHz to about 320 kHz. It still sits below the loop's unity gain, and the margin held. On the schematics (`signoff sim signoff/arcrest.toml loop psrr en_pulse --schematic --samples 0` on a scratch copy of commit 18e7e1c with the new RF):

| Figure | tt | slow | fast |
|---|---|---|---|
| loop_pm (deg) | 74.0 | 78.5 | 70.0 |
| Unity gain (MHz) | 0.575 | 0.676 | 0.424 |
| psrr_lf (dB) | 63.9 | 44.3 | 54.5 |
| psrr_100k (dB) | 48.7 | 43.4 | 50.2 |
| psrr_1m (dB) | 41.7 | 41.1 | 41.1 |
| en_restart (us) | 7.9 | 10.0 | 6.2 |
| ready_min (us) | 0.70 | 0.96 | 0.63 |

Every pulse of en_pulse now gives exactly one READY rise at every corner. The layout draws RF as five straight bars, with SINK_GATE taken up on Metal3 from the bottom of the last bar. The amplifier's configuration passes drc, lvs and its gain row with it (`signoff run signoff/arcrest_amp.toml` on the working tree of commit ecca70b, and again in `.ci/run` at commit 27ca079).

A third variant, RF at about 300 kOhm (b = 5, six bars), was tried in the loop bench alone. At tt the bench stopped on its own AC check (73.1 dB of AC rejection at 1 Hz against 67.9 dB from the DC slope, doc/notes/ac-solver.md), so it was not taken further.
