# Arcrest

Arcrest is a 0.6 V current-mode bandgap reference for IHP SG13G2. It runs from a 1.08 V to 1.32 V core rail over -20 C to 110 C and draws under 25 uA. An error amplifier holds the collectors of an npn13G2 1:8 pair at the same voltage, so the PMOS legs above them carry a PTAT current VT ln(8)/R1 plus a VBE current VBE/R2, and a third leg copies the sum into R3:

    VREF = (R3/R1) NF VT ln 8 + (R3/R2) VBE1

The loop also has a zero-current state. A start-up injector pulls the PMOS gate line down until a level detector sees the core in its working state, and then lets go completely. A transmission-gate mux brings VPTAT, VBE and VREF to a test pin.

Every device is from the PDK: sg13_lv MOS, npn13G2 bipolars, rppd resistors and cap_cmim capacitors.

## Block diagram

```
 VDD ──┬────────────────────┬──────────────────────────┬───────────────┐
       │ arcrest_sum        │ PG (PMOS gate line)      │ arcrest_start │◄── EN, INJ_OFF
       │ M1  M2  M3  M4  M5 ◄───────────────────┬──────┤ detector      │──► READY
       │ │   │   │   │   └── VDET (R3D) ────────┼─────►│ injector      │── HOLD ──┐
       │ VA  VB  VREF IBIAS ──► arcrest_amp ────┘      └───────────────┘          │
       │ │   │   │          (INN = VA, INP = VB, OUT = PG) ◄──────────────────────┘
   arcrest_core: Q1 (8 units) on VA, Q2 (64 units) + R1 on VB,
                 R2A on VA (taps VTAP_HI, VTAP_LO), R2B on VB, R3 on VREF, R3D on VDET
       │ VPTAT, VA (through 1 MOhm), VREF ──► arcrest_mux ──► TEST  (S_PTAT, S_VBE, S_VREF)
 VSS ──┴──────────────────────────────────────────────────────────────────────
```

## Results

Every figure below is from the schematic netlists. The layout is not drawn yet, so no row has an extracted figure. The run column names the command and commit that made each figure:

- A: `signoff run signoff/arcrest.toml` at commit 6db9457, which ended SIGNOFF OPEN.
- B: `signoff sim signoff/arcrest.toml BENCH --corner CORNER` for each corner at commit 3b8735f.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| vref_typ | 0.5985 V to 0.6015 V at tt | 0.59947 V | | | A |
| vref_corners | 0.5714 V to 0.6284 V | 0.59947 V | 0.60303 V | 0.59692 V | A |
| mc_start, 40 samples, 1 ms ramp | every sample starts | | 40 of 40 | | A |
| mc_vref, 40 samples, 1 ms ramp | 0.5714 V to 0.6284 V | | 0.58579 V to 0.61427 V | | A |
| tempco, box method | at most 60 ppm/C | 11.73 ppm/C | 7.53 ppm/C | 12.31 ppm/C | B |
| settle, 10 us ramp | at most 20 us | 2.14 us | 10.38 us | 1.93 us | A |
| settle, 1 ms ramp | at most 20 us | 0 us | 0 us | 0 us | A |
| inj_current | at most 0.5 uA | 2.7e-5 uA | 3.6e-7 uA | 1.8e-3 uA | A |
| inj_vref | at most 0.1 % | 0 % | 5e-5 % | 0.014 % | A |
| det_rise | at most 0.5714 V | 0.466 V | 0.520 V | 0.371 V | A |
| det_hyst | at least 10 mV | 33.3 mV | 37.6 mV | 25.7 mV | A |
| psrr_lf, DC to 10 kHz | at least 40 dB | 65.2 dB | 44.3 dB | 54.1 dB | A |
| psrr_100k | at least 26 dB | 51.8 dB | 46.5 dB | 46.6 dB | A |
| psrr_1m (stretch) | at least 20 dB | 40.4 dB | 40.7 dB | 38.8 dB | A |
| loop_pm | at least 50 deg | 77.4 deg | 82.7 deg | 70.6 deg | A |
| amp_offset, sigma of 40 samples | at most 1.5 mV | 0.592 mV | | | A |
| idd | at most 25 uA at tt | 17.2 uA | | | A |
| line_reg (stretch) | at most 2 mV | 0.103 mV | 0.869 mV | 0.596 mV | B |
| en_restart (project) | at most 20 us | 10.7 us | 13.5 us | 6.1 us | A |
| en_ready_clear (project) | 0 | 0 | 0 | 0 | A |
| mux_ready (project) | 0 | 1, unmet | 1, unmet | 0 | A |
| mux_settle (project) | at most 20 us | 59.3 us, unmet | 65.5 us, unmet | 53.5 us, unmet | A |
| mux_read_ptat (project) | at most 1.5 % | 0.99 % | 1.22 % | 1.12 % | A |
| mux_read_vbe (project) | at most 1.5 % | 1.10 % | 1.28 % | 1.20 % | A |
| mux_read_vref (project) | at most 0.5 % | 0.010 % | 0.014 % | 0.009 % | A |

The settling time of the 1 ms ramp is 0 because VREF is already within 1 % of its final value when the supply passes 1.08 V. The rows model_vref and ctrl_bench to ctrl_derate have no figure yet, because the real-number model and the test controller are not built. signoff/pending lists them with every other open item, and the two mux rows with their cause.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V core rail |
| EN | in | enable; low holds the reference off, clears READY and re-arms the injector |
| INJ_OFF | in | forces the injector off for the hold check |
| S_PTAT, S_VBE, S_VREF | in | test mux selects, at most one high |
| VREF | out | 0.600 V, about 160 kOhm source impedance, for a gate load of a few pF |
| READY | out | high once the core is in its working state |
| TEST | out | test pin, VPTAT, VBE or VREF when selected |

## Running it

You need the IHP SG13G2 PDK under $PDK_ROOT, xschem, ngspice and the machine's `signoff` command. `signoff` is the project's sign-off tool: only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

On a fresh machine, two commands do everything:

    make sim      # netlists, then the typical power-up: VREF, start-up time and supply current
    make check    # netlists, then `signoff run` on every configuration in signoff/, then the pending list

`make check` is the test command that CI runs through .ci/run. `make netlists` writes the leaf-cell netlists from the xschem schematics into build/netlist/, and `signoff sim signoff/arcrest.toml BENCH --corner tt` runs one bench while you work.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, and their symbols with the script that writes them |
| spice/ | arcrest.spice, the hand-written top level |
| bench/ | ngspice testbenches, one deck a bench |
| signoff/ | the locked limits copy, the configuration and the pending list |
| doc/ | design review table and design notes |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
