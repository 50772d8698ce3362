# Start-up Monte Carlo on the schematics

signoff/arcrest_schematic.toml runs the start-up Monte Carlo (40 fixed-seed samples at slow, -20 C, 1.08 V, 1 ms ramp) on the schematics of every block. Once the summing legs, the start cell and the mux were drawn, their schematics lost the estimated wire loads, because lvs compares them with the layout. The schematic run is then the bare circuit, and the extracted run in signoff/arcrest.toml carries the drawn wiring.

## Failure

`.ci/run` on a fresh clone of commit 37e0b4a stopped sample 29 at 869 us with "Timestep too small" in a unit of Q1 (supply 0.94 V, injector on, VREF 0.91 V following the supply). With a 1 TOhm shunt on every node that sample passed and sample 32 stopped instead, at 692 us (supply 0.75 V, injector on, the level comparator's output starting to switch). Just before each stop ngspice reported a singular matrix at a node inside the core's R2A string, and the resistor model warned that its internal voltages exceeded its vmax, which marks a Newton iteration that ran far off. Both samples use selft=0 on the bipolars, so the self-heating that troubles the extracted core is not the cause here.

## Fix

The configuration sets trtol=3 in place of ngspice's 7, so the truncation-error control takes smaller steps through fast edges. Each of the two samples was run again, on the decks that the failing runs wrote, with three settings that only change the step control:

| Setting | Sample 29 VREF | Sample 32 VREF | CPU of sample 29 |
|---|---|---|---|
| trtol=3 | 0.5985279763 V | 0.6083693573 V | 30.0 s |
| largest step 0.2 us (bench deck) | 0.5985279747 V | 0.6083693600 V | 28.9 s |
| largest step 0.15 us (bench deck) | 0.5985279759 V | 0.6083693622 V | 34.6 s |

The three agree within 3 nV, so the setting does not move the figure. The shunt is not used, because it moved sample 29's VREF by 0.1 mV and failed sample 32. `signoff run signoff/arcrest_schematic.toml` with trtol=3 on the work tree of commit e006757 ended SIGNOFF PASS, 40 of 40 samples started, in 1316 s of CPU. The extracted configuration keeps the default, because its 40 samples run through.
