# Steady-state benches

The tempco, psrr and linereg benches judge the whole reference once it runs. Each one first brings the part into its working state and checks that it got there, and only then prints a figure. VREF must lie between 0.54 V and 0.66 V and READY must be above half the supply. In the tempco and psrr benches, VREF must also agree with VDET within 1 mV. VDET is the unfiltered copy of VREF, so the two differ only while the 10 pF VREF filter is still charging. A run that fails any of these checks stops with an error and prints no figure.

| Bench | How it reaches the working state | Figures |
|---|---|---|
| tempco | A power-up transient at each temperature from -20 C to 110 C in 10 C steps. The supply ramps to the corner's value in 10 us, and VREF and VDET are averaged over 65 us to 70 us. | tc_ppm (box method), vref_min_v, vref_max_v |
| psrr | ngspice's transient operating point: the supply is applied as a step and the part settles for 100 us. The AC sweep from 1 Hz to 10 MHz is linearised there. | psrr_lf_db (worst up to 10 kHz), psrr_100k_db, psrr_1m_db |
| linereg | One transient: a 10 us ramp to the corner's supply, 1.08 V from 51 us, a step to 1.32 V at 100 us, VREF averaged over 90 us to 100 us and over 140 us to 150 us. | line_mv, vref_low_v, vref_high_v |

Every bench prints a `working state:` line with the values that it checked, so you can see in its log which state was measured.

## Results

The figures below are from the schematic netlists. The tempco and linereg figures come from `signoff sim signoff/arcrest.toml BENCH --corner CORNER` at commit 3b8735f, and the psrr figures from `signoff run signoff/arcrest.toml` at commit 6db9457.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| tempco.tc_ppm | at most 60 ppm/C | 11.73 | 7.53 | 12.31 |
| tempco VREF range (V) | | 0.59885 to 0.59976 | 0.60244 to 0.60303 | 0.59679 to 0.59775 |
| psrr.psrr_lf_db | at least 40 dB | 65.19 | 44.26 | 54.07 |
| psrr.psrr_100k_db | at least 26 dB | 51.80 | 46.54 | 46.63 |
| psrr.psrr_1m_db (stretch) | at least 20 dB | 40.43 | 40.71 | 38.76 |
| linereg.line_mv (stretch) | at most 2 mV | 0.103 | 0.869 | 0.596 |
| linereg VREF at 1.08 V and 1.32 V (V) | | 0.59953, 0.59943 | 0.60303, 0.60216 | 0.59617, 0.59676 |

Every limit is met at every corner, so no device of arcrest_core or arcrest_sum was changed and R2/R1 stays at the value from the core temperature sweep. At the slow corner the rejection is flat at 44.3 dB from 1 Hz to 10 kHz, only 4.3 dB above its limit, which is the smallest margin of these rows.

The tempco sweep takes 10 C steps from -20 C to 110 C with steps of at most 0.25 us, because each point costs one start-up and the 27-point sweep with 50 ns steps was the longest part of the sign-off run. The 27-point sweep at commit 6db9457 gave 11.7316, 7.5426 and 12.3124 ppm/C, and the 14-point sweep gives 11.7316, 7.5298 and 12.3124 ppm/C. VREF at tt, 110 C, still falls by about 25 uV between 50 us and 300 us, which the 70 us transient leaves out. This is small against the limit of 60 ppm/C.

The linereg bench starts the reference at the corner's supply, moves the supply to 1.08 V at 50 us and steps it to 1.32 V at 100 us. It averages VREF over the last 10 us at each level.

## Failures met

The circuit met every limit. The failures below are in how ngspice finds the working state of this circuit, and each one made a bench measure the wrong thing or stop.

### DC operating point stalls

The first tempco and psrr runs at tt spent more than 6 minutes in source stepping before they were stopped. With the default sparse solver, direct Newton iteration from the node hints failed, and gmin stepping reported a singular matrix in the long rppd strings and failed. KLU (`.option klu`) finds the same operating point at tt in about 6 s through source stepping, within 7 uV of the sparse result.

### Operating point that is not a DC solution

At -20 C source stepping fails at every corner, and at 110 C on the fast corner too. ngspice then falls back to a transient operating point of 10 us, which is not settled. At tt, -20 C, it gave VREF = 0.59821 V against VDET = 0.59684 V, where the settled value is 0.59976 V. The only trace in the log is a note, so the first tempco bench took that point as real. The VDET agreement check now rejects such a point.

### Drift of a DC temperature sweep

A `.dc temp` sweep continues each point from the one before, and in this circuit the continued points drift away from the true solution. Swept down from 37 C, the sweep gave 0.60387 V at 32 C and 0.60303 V at 27 C, against 0.59946 V from a fresh operating point at 27 C. The drifted points still agree with VDET within 0.12 mV, so the settling check cannot catch them. With reltol = 1e-6 the drift grew to 15 mV. After the unsettled point at -20 C, the whole first tempco sweep sat about 3.3 mV low. The tempco bench therefore no longer uses a DC sweep. It runs one power-up transient for each temperature. Interpolated to 27 C, its points at tt agree with the operating point from source stepping within 2 uV.

### Gmin stepping finds a state with the legs fully on

At the fast corner gmin stepping converged to VREF = 1.279 V on a 1.32 V supply, which needs the legs driven fully on. The VREF window rejected it. The state solves the DC equations, but no power-up transient reached it. Whether it can hold in a real part was not checked, and it is left to the amplifier and start-up benches. The psrr bench now takes its operating point from the transient power-up, which reaches the working state at all three corners.

### Time step too small during start-up

ngspice's transient operating point with a 10 us supply ramp stops on a too small time step at the slow corner, -20 C, and at tt on 8 of the 27 temperatures. With the supply applied as a step it settles at the temperature of each corner, which is all that psrr needs, but at tt it still stops at -10 C. The tempco bench therefore uses an ordinary transient for each temperature, and every transient must run to its end, because signoff rejects a log with a too small time step in it. The settings were tried in this order:

| Supply ramp | Largest step | Result |
|---|---|---|
| 10 us | 0.1 us | all 27 points at tt, stopped at 10.7 us at slow, -5 C |
| 10 us | 50 ns | 12 points at slow ran through before the run was stopped, because one point took about 70 s at the fast corner |
| 20 us | 0.1 us | stopped in Q1 during the ramp at tt, -10 C and 25 C, and at slow, 35 C |
| 20 us | 0.1 us, `itl4=100` | the same stops at the same times |
| 10 us | 80 ns | runs through at slow, stopped in Q1 during the ramp at tt, 10 C |
| 10 us | 80 ns, KLU | all 27 points at tt, stopped in Q2 just after the ramp at slow, -20 C |
| 10 us | 50 ns, KLU | all 27 points at every corner |
| 10 us | 0.25 us, KLU, with the sign-off option maxord=1, 14 points | all 14 points at every corner, chosen, see the results above |

The linereg transient with 0.5 us steps stopped at 10.3 us at the slow corner, in the bipolars at the end of the ramp. With 0.1 us steps it runs to the end in about 14 s.

### Line regulation not measured

The first `signoff run signoff/arcrest.toml` with the linereg bench (commit 6db9457) printed line_reg as "not measured", because the deck stepped the supply from 1.08 V to 1.32 V without ever using the corner's {vdd}. signoff therefore judged nothing on that row. The deck now starts the reference at the corner's supply and then steps from 1.08 V to 1.32 V, which gives 0.103, 0.869 and 0.596 mV at tt, slow and fast (commit 3b8735f).
