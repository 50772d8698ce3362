# Start-up at both ends of the injector current

The skew current on VB decides the start direction while only the resistors conduct, where the amplifier's offset would otherwise decide it. This Monte Carlo checks that no offset draw defeats it at either end of the injector current. The injector MINJ is a 0.3 x 16 um NMOS with its gate at VDD, so its current is smallest with slow transistors at 1.08 V and largest with fast transistors at 1.32 V (about 2.0 uA to 3.0 uA from PG). Both ends are run at -20 C with slow passives and bipolars, on the 1 ms ramp of the specification's Monte Carlo. The corners are in corners/injector_ends.toml.

| End | MOS | Supply | Temperature | rppd, MIM and npn13G2 |
|---|---|---|---|---|
| inj_low | ss | 1.08 V | -20 C | wcs |
| inj_high | ff | 1.32 V | -20 C | wcs |

You run it with `make injector-ends`, which calls `signoff sim corners/injector_ends.toml power_up --corner inj_low,inj_high --samples 40 --at ramp_us=1000`. The command ends with exit status 1, because it also judges the vref_typ row, which holds at tt only, at these two corners (0.60376 V and 0.60289 V against 0.5985 V to 0.6015 V). Every Monte Carlo row holds.

## Results

Run on a clone of commit 14c04dc, with the extracted core and amplifier, seeds 1 to 40 at each end (12 min 29 s on 4 cores). A first run on the schematics at commit 9dab89f also started 80 of 80, with VREF from 0.58482 V to 0.61427 V.

| End | Started | VREF | Samples with VB above VA | Samples with VB below VA |
|---|---|---|---|---|
| inj_low | 40 of 40 | 0.59261 V to 0.62162 V | 19 | 21 |
| inj_high | 40 of 40 | 0.59163 V to 0.62106 V | 21 | 19 |

VB - VA is read at the end of each run, where the loop holds it at minus the amplifier's input offset (the offset bench prints the same difference). A negative value marks a sample whose amplifier, in the resistor-only region, pushes PG up and the legs toward zero current, against the skew. Those 21 and 19 samples start as well as the others, and the spread of VB - VA (sigma 0.60 mV) matches the offset bench.

| Sample | inj_low started | inj_low VREF (V) | inj_low VB - VA (mV) | inj_high started | inj_high VREF (V) | inj_high VB - VA (mV) |
|---|---|---|---|---|---|---|
| 1 | 1 | 0.60955 | +1.383 | 1 | 0.60871 | +1.381 |
| 2 | 1 | 0.59261 | +0.034 | 1 | 0.59163 | +0.040 |
| 3 | 1 | 0.59913 | +0.571 | 1 | 0.59808 | +0.572 |
| 4 | 1 | 0.60504 | +0.274 | 1 | 0.60413 | +0.278 |
| 5 | 1 | 0.62162 | +0.512 | 1 | 0.62106 | +0.517 |
| 6 | 1 | 0.59876 | +0.516 | 1 | 0.59777 | +0.503 |
| 7 | 1 | 0.61200 | +0.339 | 1 | 0.61117 | +0.347 |
| 8 | 1 | 0.59627 | -0.520 | 1 | 0.59529 | -0.519 |
| 9 | 1 | 0.60168 | +0.203 | 1 | 0.60070 | +0.202 |
| 10 | 1 | 0.60259 | -0.369 | 1 | 0.60174 | -0.362 |
| 11 | 1 | 0.60442 | -0.300 | 1 | 0.60366 | -0.284 |
| 12 | 1 | 0.60291 | -0.747 | 1 | 0.60218 | -0.731 |
| 13 | 1 | 0.60511 | -0.796 | 1 | 0.60433 | -0.783 |
| 14 | 1 | 0.59523 | -0.448 | 1 | 0.59426 | -0.440 |
| 15 | 1 | 0.59711 | -1.254 | 1 | 0.59623 | -1.245 |
| 16 | 1 | 0.60057 | -0.002 | 1 | 0.59967 | +0.005 |
| 17 | 1 | 0.60682 | -0.246 | 1 | 0.60604 | -0.237 |
| 18 | 1 | 0.60139 | -0.007 | 1 | 0.60048 | +0.001 |
| 19 | 1 | 0.61802 | +0.705 | 1 | 0.61721 | +0.701 |
| 20 | 1 | 0.60110 | -0.370 | 1 | 0.60022 | -0.361 |
| 21 | 1 | 0.60573 | +0.722 | 1 | 0.60484 | +0.734 |
| 22 | 1 | 0.61420 | +0.144 | 1 | 0.61345 | +0.153 |
| 23 | 1 | 0.60855 | -0.811 | 1 | 0.60781 | -0.790 |
| 24 | 1 | 0.59739 | -0.735 | 1 | 0.59654 | -0.721 |
| 25 | 1 | 0.60271 | -0.263 | 1 | 0.60180 | -0.255 |
| 26 | 1 | 0.60742 | -0.623 | 1 | 0.60669 | -0.612 |
| 27 | 1 | 0.61386 | +0.380 | 1 | 0.61313 | +0.380 |
| 28 | 1 | 0.60456 | +0.618 | 1 | 0.60363 | +0.615 |
| 29 | 1 | 0.60497 | +0.096 | 1 | 0.60403 | +0.099 |
| 30 | 1 | 0.60146 | +0.563 | 1 | 0.60065 | +0.572 |
| 31 | 1 | 0.60793 | +0.163 | 1 | 0.60710 | +0.167 |
| 32 | 1 | 0.59922 | -1.059 | 1 | 0.59842 | -1.054 |
| 33 | 1 | 0.60141 | -0.715 | 1 | 0.60066 | -0.698 |
| 34 | 1 | 0.59938 | -0.394 | 1 | 0.59855 | -0.385 |
| 35 | 1 | 0.60167 | +0.009 | 1 | 0.60086 | +0.025 |
| 36 | 1 | 0.61424 | +0.288 | 1 | 0.61343 | +0.286 |
| 37 | 1 | 0.60561 | -0.605 | 1 | 0.60474 | -0.599 |
| 38 | 1 | 0.60630 | -0.186 | 1 | 0.60541 | -0.184 |
| 39 | 1 | 0.60535 | -0.699 | 1 | 0.60458 | -0.685 |
| 40 | 1 | 0.61314 | +1.179 | 1 | 0.61222 | +1.181 |
