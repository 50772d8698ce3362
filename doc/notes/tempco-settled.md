# Temperature coefficient once TEST has settled

bench/tempco.spice takes each of its 14 points from a power-up transient. In sign-off it holds each run for 70 us and averages VREF over the last 5 us, 55 us to 60 us after the 10 us ramp. TEST, on its 20 pF and 100 MOhm, still charges then through the leakage of the off mux, and VREF moves with it. In a copy of the fast deck of commit f773687 (from `signoff sim signoff/arcrest.toml tempco --corner fast`), run at 110 C alone and held for 10 ms in steps of at most 10 us, VREF fell from 0.597484 V at 67.5 us to 0.597229 V at 2 ms and stayed there to within 1 uV up to 10 ms, while TEST rose from 25 mV to 77 mV. Steps of at most 2 us gave the same values.

`make tempco-settled` runs the same bench at tt, slow and fast with a 5 ms hold, in steps of at most 10 us, and averages VREF over the last 20 steps (4.8 ms to 5 ms). Two measures of the bench failed in its first 5 ms runs. The 5 us averaging window of sign-off held no time point once steps reached 10 us (ngspice: out of interval), so the window is now the last 20 steps, still 5 us in sign-off. READY and the supply, found at the end time computed from hold_us, fell just outside the run, so they are now read at the run's last point. The sign-off run keeps the 70 us hold: the 5 ms hold took about 10 minutes of CPU per corner, against about 9 minutes for the 70 us hold at fast, and CI runs close to its CPU budget (README, "Running it").

| Corner | Box method, VREF read 55 us to 60 us after the ramp | Box method, VREF read 5 ms after the ramp | VREF range after 5 ms |
|---|---|---|---|
| tt | 13.91 ppm/C | 14.41 ppm/C | 0.59937 V to 0.60050 V |
| slow | 9.68 ppm/C | 9.68 ppm/C | 0.60300 V to 0.60376 V |
| fast | 13.80 ppm/C | 16.73 ppm/C | 0.59719 V to 0.59849 V |

The 55 us to 60 us figures are those of `.ci/run` on a fresh clone of commit e006757, and the 5 ms figures are from `make tempco-settled JOBS=3` on a fresh clone of commit f2fdc7a (10 min 26 s and 1858 s of CPU on 3 cores). The circuits are the same in both. At fast the settled VREF lies up to 0.25 mV lower at the hot end, so the fast corner is the worst one, with 16.73 ppm/C against the limit of 60 ppm/C. The power_up bench reads VREF at the end of its run, 40 us after the ramp, also before TEST has settled: its 0.59753 V at fast in the run of commit e006757 lies 0.30 mV above the settled 0.59723 V.
