# Core temperature sweep for R2/R1 and R3

The ratio R2/R1 was set from a temperature sweep of arcrest_core and arcrest_sum at typical, 1.2 V, with the loop closed by an ideal behavioural amplifier (a bounded tanh of VB - VA driving PG) in a scratch deck. The ideal loop removes the amplifier's offset, so the sweep shows the core alone. The sweep ran .dc temp from -20 C to 110 C in 5 C steps and took the box figure (VREF spread over its mid value and 130 K).

The first unit segment (rppd 1.2 um x 17 um, 3.72 kOhm) gave a VREF step of 1.35 % for one R3 segment, too coarse for the 0.25 % window of the typical VREF. The segment was halved to 1.2 um x 8.5 um (about 1.89 kOhm) with R1 at 20 segments, which keeps R1 at 204 um2 and gives a lattice of about 0.4 % in R2 and 1.1 % in R3.

| R2 segments | R3 segments | R2/R1 | VREF at 27 C (V) | box TC (ppm/C) |
|---|---|---|---|---|
| 154 | 89 | 7.70 | 0.6041 | 29.3 |
| 155 | 89 | 7.75 | 0.6018 | 20.5 |
| 156 | 89 | 7.80 | 0.5995 | 12.0 |
| 157 | 89 | 7.85 | 0.5973 | 3.9 |
| 158 | 90 | 7.90 | 0.6017 | 6.8 |
| 159 | 90 | 7.95 | 0.5995 | 15.6 |
| 160 | 90 | 8.00 | 0.5973 | 24.4 |

With the 17 um segment and R1 = 10 segments, R2 = 76, 77, 78 and 79 segments gave 46, 28, 11 and 7.6 ppm/C at typical, and the slow and fast corners stayed within 8 ppm/C of typical. The zero slope lies near R2/R1 = 7.85, against the textbook 8.8, because the kit's npn13G2 emission coefficient rises with temperature.

R2 = 156 and R3 = 89 segments were chosen first, because 156 splits into the detector taps exactly (39 + 8 + 109 segments, taps at 0.750 and 0.699 of VA). The final counts are set with the transistor amplifier in the loop, whose systematic offset moves VREF by R3/R1 times its own value. The tempco and power_up benches record the figures of the chosen counts.
