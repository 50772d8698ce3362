# Arcrest

Arcrest is a 0.6 V current-mode bandgap reference for IHP SG13G2. It runs from a 1.08 V to 1.32 V core rail over -20 C to 110 C and draws 17.5 uA at typical. An error amplifier holds the collectors of an npn13G2 1:8 pair at the same voltage, so the PMOS legs above them carry a PTAT current VT ln(8)/R1 plus a VBE current VBE/R2, and a third leg copies the sum into R3:

    VREF = (R3/R1) NF VT ln 8 + (R3/R2) VBE1

The loop also has a zero-current state. A start-up injector pulls the PMOS gate line down until a level detector sees the core in its working state, and then lets go completely. A test mux brings VPTAT, VBE or VREF to a test pin: a one-shot on each select runs a precharge buffer that charges the pin from the supply, and the reading is then taken through a passive gate. A SystemVerilog test controller runs a start-up test from a production tester.

Every device is from the PDK: sg13_lv MOS, npn13G2 bipolars, rppd resistors and cap_cmim capacitors. All five analog blocks are drawn, and every simulation of the whole reference uses their extracted netlists.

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
       │        one-shot and precharge buffer on each select, from VDD
 VSS ──┴──────────────────────────────────────────────────────────────────────
```

## Results

The figures are the worst corner of tt (1.2 V, 27 C), slow (1.08 V, -20 C, slow MOS and worst-case passives) and fast (1.32 V, 110 C, fast MOS and best-case passives), with every block extracted, from `.ci/run` on a fresh clone of commit e006757. Rows marked project are the project's own. doc/datasheet.md holds every row at each corner with a schematic column.

| Row | Limit | Worst figure |
|---|---|---|
| VREF at typical | 0.5985 V to 0.6015 V | 0.60014 V |
| VREF over the corners | 0.5714 V to 0.6284 V | 0.59753 V (fast) to 0.60376 V (slow) |
| Start-up Monte Carlo, 40 samples, slow, 1 ms ramp | every sample starts, within 0.5714 V to 0.6284 V | 40 of 40, 0.58955 V to 0.61874 V |
| Temperature coefficient, box method | at most 60 ppm/C | 16.7 ppm/C (fast, VREF read once TEST has settled, `make tempco-settled` on a fresh clone of commit f2fdc7a) |
| Settling within 1 % after the supply reaches 1.08 V | at most 20 us | 5.0 us (slow, 10 us ramp) |
| Injector current after release | at most 0.5 uA | 2.0 nA (fast) |
| PSRR, DC to 10 kHz and at 100 kHz | at least 40 dB and 26 dB | 44.0 dB and 44.7 dB (slow) |
| Loop phase margin | at least 50 degrees | 67.4 degrees (fast) |
| Loop step overshoot (project) | at most 18 % | 12.4 % (fast) |
| Amplifier offset, sigma of 40 samples | at most 1.5 mV | 0.64 mV |
| Supply current at typical | at most 25 uA | 17.5 uA |
| Model against transistors | at most 2 mV | 0.34 mV (fast) |
| Test mux: READY drops, VREF settling after a select (project) | 0, at most 20 us | 0, VREF stays within 1 % |

signoff/pending lists every item that is still open.

## Layout

Each block is drawn by a Magic Tcl script in layout/, written into build/layout/ and never committed as GDS. The pictures in doc/ come from `make plots` (doc/plot_layout.py).

| Block | Drawing | Area |
|---|---|---|
| arcrest_core | 9 x 8 npn13G2 array, Q1's eight units around the centre, in a ring of 38 dummies. One rppd unit (1.2 x 18.9 um) in a 73 x 7 array, every string cut into parts mirrored about R3, with dummy units all round | 26578 um2 |
| arcrest_amp | input pair and load each ABBA with end dummies, Miller and filter capacitors in one block, RZ and RF as straight rppd bars | 16238 um2 |
| arcrest_sum | M1, M2 and M3 as ABCCBA ABCCBA in one row with dummies, M4 and M5 beside them, the 10 pF filter as eight cap_cmim units above the row | 10969 um2 |
| arcrest_start | comparator pair MDET and MTAP as ABBA with end dummies in its own well, the supply-check pair likewise, logic in four rows over the rppd divider | 11126 um2 |
| arcrest_mux | isolation strings with every end at the core side, buffer pairs side by side, one-shots and buffer controls in two rows, timer capacitors over the 160 um bar array | 22235 um2 |

The areas are the area_um2 figures of the blocks' own configurations in the run above. Every block passes the kit's DRC and LVS in its own configuration, and the project's own LU.b and wide-metal check (`make rules`).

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

    make sim      # netlists and layouts, then the typical power-up: VREF, start-up time and supply current
    make check    # unit tests, netlists, layouts, the kit-rule check, then `signoff run` on every configuration in signoff/, then the pending list

`make check` is the test command that CI runs through .ci/run, after `make sim`. On 8 cores .ci/run took 29 min 45 s and 10,687 s of CPU on a fresh clone of commit e006757, and 30 min 19 s and 11,199 s of CPU on one of commit ad7c556, whose circuits and benches are the same. The CPU time must stay under 12,000 s, so that CI finishes within 120 minutes on two cores. `make netlists` writes the leaf-cell netlists into build/netlist/, `make layout` draws the five blocks into build/layout/, and `signoff sim signoff/arcrest.toml BENCH --corner tt` runs one bench while you work. `make crossings`, `make injector-ends`, `make second-order` and `make tempco-settled` are the runs outside CI that doc/notes/ records. `make result-plots` draws the datasheet's plots from a sign-off run, and `make plots` the layout pictures (the first needs matplotlib, the second KLayout's Python module).

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/arcrest.toml | models | every row of the specification and the project rows, on the five extracted blocks |
| signoff/arcrest_schematic.toml | models | the start-up Monte Carlo rows on the schematics |
| signoff/arcrest_core.toml | analog | DRC, LVS and extraction of the core, and its resistor ratio |
| signoff/arcrest_amp.toml | analog | DRC, LVS and extraction of the amplifier, and its open-loop gain |
| signoff/arcrest_sum.toml | analog | DRC, LVS and extraction of the summing legs, and their systematic matching |
| signoff/arcrest_start.toml | analog | DRC, LVS and extraction of the start cell, and its rising threshold against the tap |
| signoff/arcrest_mux.toml | analog | DRC, LVS and extraction of the mux, and its precharge pulse |

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, and their symbols with the script that writes them |
| spice/ | arcrest.spice, the hand-written top level |
| layout/ | Magic Tcl scripts of the five drawn blocks, their shared helpers (draw.tcl for shapes and vias, rows.tcl for the amplifier and summing-leg rows, channels.tcl for the channel routing of the start cell and mux), the EXTBlock step and the kit-rule check |
| bench/ | ngspice testbenches, one deck a bench, and measure.py |
| model/ | arcrest_model.sv, the real-number model, its fit from block runs (fit.py) and the fitted parameters of each corner, which fit.py generates |
| rtl/ | arcrest_ctrl.sv, the test controller |
| tb/ | the controller's self-checking bench, its reset test, their runner, and the tester wrapper of the d_cosim bench |
| flow/ | the controller's OpenROAD flow: its configuration, constraints and the one script that runs and judges it |
| signoff/ | the locked limits copy, the configurations and the pending list |
| corners/ | configurations of the crossing and injector-end runs outside CI |
| doc/ | datasheet, design review table, design notes, and the pictures with the scripts that draw them |
| tests/ | unit tests of the measurements and the kit-rule check, and the planted faults, each a patch that signoff applies to a copy |
