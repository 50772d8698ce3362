# Start-up on a 1 ms supply ramp

The 10 us ramp started at every corner, but the 1 ms ramp of the start-up Monte Carlo failed in four different ways. Each is described below with its cause and fix. The scratch runs named here were made with the power-up deck, a header for the corner and seed, and the bench's own options unless the text names others.

## Release at low supply

### Symptom

At typical, seed 1, the old start cell released READY at VDD = 0.40 V and then oscillated with a period of about 15 us until VDD reached 0.59 V. The transient needed 112 s of CPU to reach 0.49 ms and then stopped with "timestep too small".

### Cause

The level detector compares two ratios of the core, so it is satisfied as soon as the injector drives any current through the legs. At 0.4 V the amplifier has no headroom (VDD - VA is about 0.05 V), so after each release it drove PG up, the core collapsed, READY fell and the injector fired again.

### Fix

A supply check joins the READY gate. A switched divider gives SUPTAP = 10/16 VDD, which a copy of the level comparator holds against VTAP_HI = 0.75 VA, so READY also needs VDD above 1.2 VA. With the injector's overdrive on VA the release now comes at 0.84 V at typical, 0.93 V at slow and 0.67 V at fast (1 ms ramps, nominal). A first divider of 9/16 released only at 1.04 V at slow, which left too little margin to 1.08 V, and was dropped.

## Simulator failures on slow ramps

### Symptom

With the supply check in place, 5 of 8 slow samples (seeds 2 to 9) still stopped with "timestep too small" on a 1 ms ramp, each at the moment a comparator output in the start cell switched (VDD near 0.76 V or 0.92 V at slow). The nominal 1 ms ramp failed the same way at all three corners. ngspice always named the first Q1 instance, which is only the last native device that flagged, because the MOS and resistor models are OSDI devices.

### Cause

The second-order Gear method does not damp the fast edge that a slowly switching comparator makes at low supply. The failure points moved with any small change of the deck (another option, another set of saved nodes), which marks a numerical rather than a circuit fault.

### Attempts

| Options added to method=gear reltol=1e-4 | Slow samples that finished |
|---|---|
| none | 3 of 8 (seeds 2 to 9) |
| gmin=1e-11 | 1 of 8 |
| cshunt=1e-15 | 2 of 8 |
| rshunt=1e12 | 12 of 40 |
| reltol=1e-3 abstol=1e-11 vntol=1e-5 rshunt=1e12 | 2 of 4 failing seeds |
| reltol=5e-3 vntol=5e-5 abstol=1e-11 rshunt=1e11 | 0 of 4 failing seeds |
| maxord=1 | 20 of 20 (seeds 1 to 20) and all three nominal corners |

gmin=1e-10 also finished one typical run, but moved VREF by 1.3 mV against 1e-11, so a larger gmin was never used. The local model copy with the npn13G2 quasi-saturation resistance set to zero failed at the same time point, which cleared the bipolar model.

### Fix

The sign-off options are now method=gear maxord=1 reltol=1e-4 (backward Euler). It costs about twice the CPU time of second-order Gear on a 1 ms run.

The first full slow Monte Carlo with these options and a 1 us step limit ran 39 of 40 samples. Sample 22 stopped with "timestep too small" at 0.7146 ms. With the step limit of the power-up bench lowered to 0.25 us, sample 22 ran through, and the whole set then started 40 of 40 with VREF from 0.58579 V to 0.61427 V (`signoff sim signoff/arcrest.toml power_up --corner slow -j 3` at commit 3360d89).

## False READY at fast below 0.45 V

### Symptom

At fast, 110 C, nominal, READY toggled 33 times between VDD = 0.31 V and 0.43 V on a 1 ms ramp, with a period of about 6 us, and the run took 121 s of CPU.

### Cause

The first supply check read OK when it was unbiased. Its output stage pulled SUP_OUT high through the PG-biased source, and the NREF pull-down was too weak below 0.45 V to hold it low. The other qualifiers were also satisfied by leakage at 110 C.

### Fix

The comparator inputs were swapped, so VTAP_HI is on the input side, and a 0.15 x 40 um PMOS now holds SUP_OUT high (not OK) until the check is biased. SUP_OK is the single inverter after SUP_OUT. The fast run then releases once, at 0.67 V.

## READY bounce at release

### Symptom

After the polarity change, READY rose, fell and rose again within 0.5 us at the release at all three corners.

### Cause

The comparators are biased from PG. When the injector lets go, PG steps up and the bias of both comparators drops for a moment, so the supply check read not OK. At fast the RDY_B node also sat near 0.2 V after release because MWEAK (1 x 20 um, on whenever PG is low) fought the series stack through the 0.15 x 10 um MFLOOR, which left the READY inverter near its threshold.

### Fix

Once RDY is high the supply check is taken out of the gate (MRSUPB parallel to MRSUP, MPSUPEN in series with MPSUP), so it only qualifies the first release. MWEAK was narrowed to 0.3 x 20 um. Each corner now gives a single READY edge on the 1 ms ramp (scratch runs at tt, slow seeds 1 to 4 and fast).

## VREF above its final value during the ramp

While the supply check holds READY low, the injector keeps pulling PG down and HOLD keeps the amplifier's output stage off, so nothing regulates the legs. They conduct as hard as the supply allows, and VREF follows the supply less the legs' drop until the release. At slow the release comes near 0.93 V of supply, so on a 1 ms ramp VREF rides at up to about 0.9 V for roughly half the ramp. On a 10 us ramp the release lags the supply, and VREF peaks higher before the loop pulls it back within 10.4 us. The power-up bench prints the peak as vref_peak_v, a figure without a row, and the datasheet gives it so that a user of VREF knows what the load sees during power-up.

| Corner | Peak, 10 us ramp | Peak, 1 ms ramp |
|---|---|---|
| tt | 0.603 V | 0.805 V |
| slow | 0.936 V | 0.905 V |
| fast | 0.601 V | 0.629 V |

Run: `signoff sim signoff/arcrest.toml power_up --corner tt,slow,fast --samples 0 --at ramp_us=10,1000` on a clone of commit 9dab89f (schematic). In the start-up Monte Carlo at slow the peak spreads from 0.895 V to 0.915 V (doc/notes/injector-ends.md).
