# Amplifier layout

layout/arcrest_amp.tcl draws arcrest_amp in Magic in three transistor rows. The bottom row holds the bias devices (M6, MB and MT side by side in the middle, M6) with MHN, ME and MEN. The middle row holds the input pair as ABBA with a dummy at each end, each input device drawn as two 6 x 12 um units. The top row, in one NWell, holds the load as ABBA with end dummies, the four M5 units, and MH, MHP and MEP. Substrate rails run under the bias row and the pair, and an n+ tie runs under the PMOS row. Drains and sources leave each row downward on Metal2 and gates upward, onto Metal3 tracks joined by Metal4 spines to the right of the rows. CC and CF sit as a 2 x 2 block of cap_cmim above the transistors. RZ is one straight 110 um bar, and RF is five straight 96 um bars in one guard ring, joined in series at alternate ends, with SINK_GATE taken up on Metal3 from the bottom of the last bar. RF had 20 bars (about 1 MOhm) until the collapse described in doc/notes/restart-collapse.md. Every port is labelled on metal, and so are MIRROR, TAIL and FIRST, which the offset bench probes.

CF is now two 30 x 21.6 um units, the 1296 um2 of the former 36 um square, because Magic's cap_cmim generator stops at 30 um. The MIM model is area-only, so the capacitance is unchanged.

signoff/arcrest_amp.toml judges the drawing (kind analog) with the row amp_gain: the open-loop DC gain, with the bias current of the top level, the PG load and the core's common mode, at least 60 dB. PG moves about 0.5 V over the corners, which 60 dB turns into 0.5 mV at the input, a third of the offset limit.

| Corner | Extracted | Schematic |
|---|---|---|
| tt | 76.94 dB | 77.04 dB |
| slow | 74.77 dB | 74.85 dB |
| fast | 76.84 dB | 76.76 dB |

The extracted figures are from `signoff run signoff/arcrest_amp.toml` in `.ci/run` at commit f09c514, with the sparse solver in the bench. The schematic ones are from `signoff sim signoff/arcrest_amp.toml amp_gain --corner tt,slow,fast --schematic` with KLU, run while the block was drawn, before commit de5bd19.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| RF open, extracted with a negative width | Magic's rppd generator with `snake 1 nx 20` leaves the last bend open, and its "Empty stack" error leaves the generated cell as the edit cell | 20 straight bars (`nx 20`) joined by Metal1 and Metal2 jumpers |
| EXTB.b between the RF bars | layout/extblock.py grows each bar's EXTBlock alone, which leaves 0.08 um notches between bars 0.98 um apart | the script sets MASKHINTS_EXTBLOCK on the top cell, so Magic writes one block over the whole bar array |
| M2.d on the resistor heads and on narrow MOS strips | Metal2 pads of 0.133 um2 against 0.144 um2 | jumpers carry Metal2 too, and the short strips are 0.4 um longer |
| 7 to 22 mV of false offset in the gain bench | a 1 GOhm servo resistor turned the pair's gate leakage into a voltage | unity buffer, 1 MOhm and 1 F |
| 63.8 dB in place of 76.9 dB | the 1 MOhm servo taken straight from OUT loaded the output | the buffer |
| A power-up simulation that hung for 20 minutes | a GDS written without layout/extblock.py has no resistors, and the extracted netlist lost RZ and RF | the Makefile always runs layout/extblock.py after Magic, and deletes the GDS if it fails |

signoff's lvs passes a bent rppd whose l is up to about 2 % short (a schematic of l=94u b=19 matched the bars drawn for l=96u), because it allows 1 % plus 2 w for each bend. l=96u b=18 was caught.
