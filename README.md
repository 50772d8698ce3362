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

RESULTS_TABLE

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
