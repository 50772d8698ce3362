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

## Layout

The PTAT core (arcrest_core) and the error amplifier (arcrest_amp) are drawn by Magic Tcl scripts in layout/, and every simulation of the whole reference in signoff/arcrest.toml uses their extracted netlists. The summing legs, the start-up cell and the mux stay schematics.

| Block | Drawing | Area |
|---|---|---|
| arcrest_core | 9 x 8 npn13G2 array, Q1's eight units around the centre, in a ring of 38 dummies. One rppd unit (1.2 x 18.9 um) in a 73 x 7 array, every string cut into parts mirrored about R3, with dummy units all round | 26578 um2 |
| arcrest_amp | input pair and load each ABBA with end dummies, Miller and filter capacitors in one block, RZ and RF as straight rppd bars | 16238 um2 |

doc/arcrest_core.png and doc/arcrest_amp.png show them (`make plots`, doc/plot_layout.py). Both pass the kit's DRC and LVS in their own configurations, and the project's own LU.b and wide-metal check (`make rules`).

## Results

The extracted column comes from the sign-off run, with the drawn core and amplifier extracted and the other blocks as schematics. The schematic column simulates every block from its schematic. The run column names the command and commit:

- A: `.ci/run` on a fresh clone of commit f09c514, which ended SIGNOFF OPEN for signoff/arcrest.toml and SIGNOFF PASS for the other three configurations.
- B: `signoff sim signoff/arcrest.toml power_up injector detector tempco linereg en_pulse mux --schematic --samples 0` and `signoff sim signoff/arcrest.toml offset --schematic` on a clone of commit 14c04dc. The decks of these benches are the same at f09c514.
- C: `signoff sim signoff/arcrest.toml loop psrr --schematic` on a clone of commit f09c514.

Figures are given as tt / slow / fast.

| Row | Limit | Extracted | Schematic | Run |
|---|---|---|---|---|
| vref_typ | 0.5985 V to 0.6015 V at tt | 0.60015 V | 0.59998 V | A, B |
| vref_corners | 0.5714 V to 0.6284 V | 0.60015 / 0.60376 / 0.59751 V | 0.59998 / 0.60360 / 0.59729 V | A, B |
| mc_start, 40 samples, slow, 1 ms ramp | every sample starts | 40 of 40 | 40 of 40 | A |
| mc_vref, 40 samples, slow, 1 ms ramp | 0.5714 V to 0.6284 V | 0.59261 V to 0.62162 V | 0.59197 V to 0.61631 V | A |
| tempco, box method | at most 60 ppm/C | 14.05 / 9.65 / 14.55 ppm/C | 14.57 / 10.20 / 15.13 ppm/C | A, B |
| settle, 10 us ramp | at most 20 us | 1.91 / 10.32 / 1.66 us | 1.89 / 10.30 / 1.69 us | A, B |
| settle, 1 ms ramp | at most 20 us | 0 / 0 / 0 us | 0 / 0 / 0 us | A, B |
| inj_current | at most 0.5 uA | 3.1e-5 / 6.9e-7 / 2.1e-3 uA | 3.1e-5 / 6.9e-7 / 2.1e-3 uA | A, B |
| inj_vref | at most 0.1 % | 0 / 3.3e-5 / 0.014 % | 0 / 3.3e-5 / 0.014 % | A, B |
| det_rise | at most 0.5714 V | 0.470 / 0.525 / 0.375 V | 0.470 / 0.525 / 0.375 V | A, B |
| det_hyst | at least 10 mV | 36.9 / 41.6 / 28.6 mV | 36.9 / 41.6 / 28.6 mV | A, B |
| psrr_lf, DC to 10 kHz | at least 40 dB | 63.8 / 44.0 / 55.2 dB | 63.5 / 44.3 / 54.7 dB | A, C |
| psrr_100k | at least 26 dB | 49.3 / 43.9 / 52.9 dB | 47.8 / 43.2 / 50.6 dB | A, C |
| psrr_1m (stretch) | at least 20 dB | 38.0 / 37.8 / 37.4 dB | 41.9 / 41.3 / 40.9 dB | A, C |
| loop_pm | at least 50 deg | 73.1 / 73.1 / 81.0 deg | 74.4 / 80.8 / 73.5 deg | A, C |
| amp_offset, sigma of 40 samples | at most 1.5 mV | 0.611 mV | 0.673 mV | A, B |
| idd | at most 25 uA at tt | 17.45 uA | 17.45 uA | A, B |
| line_reg (stretch) | at most 2 mV | 0.143 / 0.904 / 0.553 mV | 0.103 / 0.869 / 0.599 mV | A, B |
| en_restart (project) | at most 20 us | 10.8 / 13.7 / 6.0 us | 10.5 / 13.2 / 5.9 us | A, B |
| en_ready_clear (project) | 0 | 0 / 0 / 0 | 0 / 0 / 0 | A, B |
| inj_leak (project) | at most 0.01 uA | 3.1e-5 / 6.9e-7 / 2.1e-3 uA | 3.1e-5 / 6.9e-7 / 2.1e-3 uA | A, B |
| mux_ready (project) | 0 | 1 / 1 / 0, unmet | 1 / 1 / 0, unmet | A, B |
| mux_settle (project) | at most 20 us | 58.8 / 64.9 / 53.1 us, unmet | 58.8 / 64.9 / 53.1 us, unmet | A, B |
| mux_read_ptat (project) | at most 1.5 % | 0.99 / 1.22 / 1.11 % | 0.99 / 1.22 / 1.12 % | A, B |
| mux_read_vbe (project) | at most 1.5 % | 1.10 / 1.28 / 1.20 % | 1.10 / 1.28 / 1.20 % | A, B |
| mux_read_vref (project) | at most 0.5 % | 0.010 / 0.014 / 0.009 % | 0.010 / 0.014 / 0.009 % | A, B |

The settling time of the 1 ms ramp is 0 because VREF is already within 1 % of its final value when the supply passes 1.08 V. During a ramp VREF rises above its final value until the injector is released, to about 0.94 V at slow on a 10 us ramp (doc/notes/start-slow-ramp.md). The loop figures carry the solver uncertainty of doc/notes/ac-solver.md. The rows model_vref and ctrl_bench to ctrl_derate have no figure yet, because the real-number model and the test controller are not built. signoff/pending lists them with every other open item, and the two mux rows with their cause.

Outside CI, each block's shortest bench was run at the crossings of the ranges (`make crossings`, doc/notes/crossings.md), and the start-up Monte Carlo at both ends of the injector current (`make injector-ends`, doc/notes/injector-ends.md). Every specification row holds there, and the mux misses its reading-error rows at one crossing.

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

You need the IHP SG13G2 PDK under $PDK_ROOT, xschem, ngspice (with its d_cosim library for Icarus), Magic, Netgen, KLayout with its Python module, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, and the machine's `signoff` command. `signoff` is the project's sign-off tool: only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

On a fresh machine, two commands do everything:

    make sim      # netlists, then the typical power-up: VREF, start-up time and supply current
    make check    # unit tests, netlists, layouts, the kit-rule check, then `signoff run` on every configuration in signoff/, then the pending list

`make check` is the test command that CI runs through .ci/run. On 8 cores it took 15 min 49 s and 6747 s of CPU on a fresh clone of commit f09c514. `make netlists` writes the leaf-cell netlists into build/netlist/, `make layout` draws both blocks into build/layout/, and `signoff sim signoff/arcrest.toml BENCH --corner tt` runs one bench while you work. `make crossings`, `make injector-ends` and `make second-order` are the runs outside CI that doc/notes/ records. `make result-plots` draws the datasheet's plots from a sign-off run, and `make plots` the layout pictures (both need matplotlib or KLayout's Python module).

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/arcrest.toml | models | every row of the specification and the project rows, on the extracted core and amplifier |
| signoff/arcrest_schematic.toml | models | the start-up Monte Carlo rows on the schematics |
| signoff/arcrest_core.toml | analog | DRC, LVS and extraction of the core, and its resistor ratio |
| signoff/arcrest_amp.toml | analog | DRC, LVS and extraction of the amplifier, and its open-loop gain |

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, and their symbols with the script that writes them |
| spice/ | arcrest.spice, the hand-written top level |
| layout/ | Magic Tcl scripts of the drawn blocks, the EXTBlock step and the kit-rule check |
| bench/ | ngspice testbenches, one deck a bench, and measure.py |
| model/ | arcrest_model.sv, the real-number model, its fit from block runs (fit.py) and the fitted parameters of each corner, which fit.py generates |
| rtl/ | arcrest_ctrl.sv, the test controller |
| tb/ | the controller's self-checking bench, its reset test, their runner, and the tester wrapper of the d_cosim bench |
| flow/ | the controller's OpenROAD flow: its configuration, constraints and the one script that runs and judges it |
| signoff/ | the locked limits copy, the configurations and the pending list |
| corners/ | configurations of the crossing and injector-end runs outside CI |
| doc/ | datasheet, design review table, design notes, and the pictures with the scripts that draw them |
| tests/ | unit tests of the measurements and the kit-rule check, and the planted faults, each a patch that signoff applies to a copy |
