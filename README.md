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

The areas are the area_um2 figures of `.ci/run` at commit a13bb15. doc/arcrest_core.png and doc/arcrest_amp.png show them (`make plots`, doc/plot_layout.py). Both pass the kit's DRC and LVS in their own configurations, and the project's own LU.b and wide-metal check (`make rules`).

## Results

doc/datasheet.md holds the results at each corner, with an extracted and a schematic column and the run that made each figure, the plots, the test mode with the controller's sequence, the real-number model and the layouts. `.ci/run` at commit a13bb15 met every row of the specification on the extracted core and amplifier except loop_pm at slow, whose AC solution the loop bench's own check rejected. The bench now uses the pivot threshold that agreed with the DC slope at every corner (doc/notes/ac-solver.md), which gives a phase margin of 67.3 to 75.4 degrees. The start-up Monte Carlo starts 40 of 40 samples, the model is within 0.33 mV of the transistors, and the test controller closes at 50 MHz and passes a good part on the transistors at every corner. Two project rows of the test mux stay unmet, and signoff/pending lists them with every other open item.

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

`make check` is the test command that CI runs through .ci/run. On 8 cores it took 19 min 34 s and 7045 s of CPU on a fresh clone of commit a13bb15. `make netlists` writes the leaf-cell netlists into build/netlist/, `make layout` draws both blocks into build/layout/, and `signoff sim signoff/arcrest.toml BENCH --corner tt` runs one bench while you work. `make crossings`, `make injector-ends` and `make second-order` are the runs outside CI that doc/notes/ records. `make result-plots` draws the datasheet's plots from a sign-off run, and `make plots` the layout pictures (the first needs matplotlib, the second KLayout's Python module).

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
