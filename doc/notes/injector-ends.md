# Start-up at both ends of the injector current

The skew current on VB decides the start direction while only the resistors conduct, where the amplifier's offset would otherwise decide it. This Monte Carlo checks that no offset draw defeats it at either end of the injector current. The injector MINJ is a 0.3 x 16 um NMOS with its gate at VDD, so its current is smallest with slow transistors at 1.08 V and largest with fast transistors at 1.32 V (about 2.0 uA to 3.0 uA from PG). Both ends are run at -20 C with slow passives and bipolars, on the 1 ms ramp of the specification's Monte Carlo. The corners are in corners/injector_ends.toml.

| End | MOS | Supply | Temperature | rppd, MIM and npn13G2 |
|---|---|---|---|---|
| inj_low | ss | 1.08 V | -20 C | wcs |
| inj_high | ff | 1.32 V | -20 C | wcs |

You run it with `make injector-ends`, which calls `signoff sim corners/injector_ends.toml power_up --corner inj_low,inj_high --samples 40 --at ramp_us=1000`. The command ends with exit status 1, because it also judges the vref_typ row, which holds at tt only, at these two corners (0.60303 V and 0.60215 V against 0.5985 V to 0.6015 V). Every Monte Carlo row holds.

## Results

Run on a clone of commit 9dab89f, schematic netlists, seeds 1 to 40 at each end (10 min 28 s on 3 cores).

| End | Started | VREF | Samples with VB above VA | Samples with VB below VA |
|---|---|---|---|---|
| inj_low | 40 of 40 | 0.58579 V to 0.61427 V | 21 | 19 |
| inj_high | 40 of 40 | 0.58482 V to 0.61361 V | 22 | 18 |

VB - VA is read at the end of each run, where the loop holds it at minus the amplifier's input offset (the offset bench prints the same difference). A negative value marks a sample whose amplifier, in the resistor-only region, pushes PG up and the legs toward zero current, against the skew. Those 19 and 18 samples start as well as the others, and the spread of VB - VA (sigma 0.58 mV) matches the offset bench.

| Sample | inj_low started | inj_low VREF (V) | inj_low VB - VA (mV) | inj_high started | inj_high VREF (V) | inj_high VB - VA (mV) |
|---|---|---|---|---|---|---|
| 1 | 1 | 0.61059 | +0.498 | 1 | 0.60979 | +0.506 |
| 2 | 1 | 0.61128 | -0.230 | 1 | 0.61046 | -0.234 |
| 3 | 1 | 0.60987 | +0.034 | 1 | 0.60905 | +0.035 |
| 4 | 1 | 0.59944 | -0.061 | 1 | 0.59847 | -0.053 |
| 5 | 1 | 0.60374 | +0.018 | 1 | 0.60288 | +0.014 |
| 6 | 1 | 0.59551 | -0.090 | 1 | 0.59456 | -0.075 |
| 7 | 1 | 0.60904 | -0.060 | 1 | 0.60831 | -0.053 |
| 8 | 1 | 0.60051 | +0.667 | 1 | 0.59955 | +0.664 |
| 9 | 1 | 0.59382 | -0.745 | 1 | 0.59281 | -0.728 |
| 10 | 1 | 0.60840 | +0.637 | 1 | 0.60747 | +0.630 |
| 11 | 1 | 0.59749 | +0.051 | 1 | 0.59666 | +0.060 |
| 12 | 1 | 0.61427 | +0.265 | 1 | 0.61361 | +0.278 |
| 13 | 1 | 0.59993 | -0.442 | 1 | 0.59901 | -0.442 |
| 14 | 1 | 0.60432 | -0.004 | 1 | 0.60347 | +0.009 |
| 15 | 1 | 0.59075 | -1.402 | 1 | 0.58997 | -1.389 |
| 16 | 1 | 0.61203 | -0.555 | 1 | 0.61127 | -0.542 |
| 17 | 1 | 0.60968 | +0.606 | 1 | 0.60877 | +0.601 |
| 18 | 1 | 0.60760 | +0.027 | 1 | 0.60685 | +0.032 |
| 19 | 1 | 0.59824 | +0.102 | 1 | 0.59727 | +0.101 |
| 20 | 1 | 0.60280 | -0.763 | 1 | 0.60201 | -0.748 |
| 21 | 1 | 0.59560 | +0.463 | 1 | 0.59445 | +0.446 |
| 22 | 1 | 0.60993 | +0.624 | 1 | 0.60915 | +0.631 |
| 23 | 1 | 0.61125 | +0.343 | 1 | 0.61047 | +0.353 |
| 24 | 1 | 0.58579 | +0.130 | 1 | 0.58482 | +0.127 |
| 25 | 1 | 0.60204 | -0.125 | 1 | 0.60119 | -0.106 |
| 26 | 1 | 0.59237 | -1.075 | 1 | 0.59154 | -1.051 |
| 27 | 1 | 0.59824 | -0.290 | 1 | 0.59734 | -0.294 |
| 28 | 1 | 0.60682 | +0.524 | 1 | 0.60592 | +0.525 |
| 29 | 1 | 0.59918 | -0.257 | 1 | 0.59820 | -0.269 |
| 30 | 1 | 0.59796 | +0.409 | 1 | 0.59696 | +0.414 |
| 31 | 1 | 0.60332 | +0.216 | 1 | 0.60248 | +0.228 |
| 32 | 1 | 0.60885 | -0.356 | 1 | 0.60809 | -0.344 |
| 33 | 1 | 0.59641 | -0.557 | 1 | 0.59541 | -0.558 |
| 34 | 1 | 0.60884 | +1.331 | 1 | 0.60790 | +1.329 |
| 35 | 1 | 0.60142 | +0.525 | 1 | 0.60036 | +0.523 |
| 36 | 1 | 0.60377 | -0.032 | 1 | 0.60275 | -0.031 |
| 37 | 1 | 0.59390 | -0.959 | 1 | 0.59301 | -0.948 |
| 38 | 1 | 0.60024 | +0.815 | 1 | 0.59921 | +0.809 |
| 39 | 1 | 0.59544 | -1.015 | 1 | 0.59456 | -1.010 |
| 40 | 1 | 0.59982 | +0.702 | 1 | 0.59881 | +0.708 |
