# Real-number model

model/arcrest_model.sv is a real-number SystemVerilog model of the reference, written for the test controller's benches. Its parameters come from block benches at each corner. model/fit.py runs those benches, writes the parameters to model/corner_CORNER.svh, and then compares the fitted model in Icarus with the whole reference at transistor level. The script is the model bench of signoff/arcrest.toml:

    signoff sim signoff/arcrest.toml model --corner tt --samples 0

The model needs Icarus (`iverilog -g2012`) and starts with `timescale 1ns/1ps`. To use a corner's parameters, include its file in the parameter list and compile from the project root with `-I .`:

    arcrest_model #(
    `include "model/corner_tt.svh"
    ) part (.vdd(vdd), .temp_c(temp_c), .en(en), .inj_off(inj_off), .vref(vref), .ready(ready));

The include must stand on a line of its own, because Icarus 13 rejects the directive with other text on its line.

The corner files are written by the fit and must not be edited by hand. Parameter names stay fixed, and the defaults in the module are the tt values.

| Port | Direction | Type | Function |
|---|---|---|---|
| vdd | in | real, V | supply |
| temp_c | in | real, C | die temperature |
| en | in | logic | enable |
| inj_off | in | logic | has no effect on a good part |
| vref | out | real, V | reference output |
| ready | out | logic | high once the start-up delay has passed |

## Equations

The loop holds VB at VA plus the amplifier's offset, so the VB leg carries the current of R2B, of R1 with Q2, and of Q2's collector-substrate junction. M3 copies it into R3 with the leg ratio k:

    VBE1(T)  = vg0_v - (vg0_v - vbe1_v) T/Tnom - vbe1_eta VT ln(T/Tnom)
    dVBE(T)  = (nf + nf_tc1 dT + nf_tc2 dT^2) VT ln(area_ratio)
    Vos(T)   = vos_v + vos_tc1 dT + vos_tc2 dT^2
    k(T)     = leg_ratio + leg_tc dT + leg_tc2 dT^2
    R3(T)    = r3_ohm (1 + r_tc1 dT + r_tc2 dT^2)
    Ileak(T) = sub_leak_a (T/Tnom)^3 exp(sub_leak_eg_v (1/VTnom - 1/VT))
    VREF     = k [r3_r2 (VBE1 + Vos) + r3_r1 (dVBE + Vos) + R3 Ileak]
               + (line_v_per_v + line_tc dT) dV + (line_curv + line_curv_tc dT) dV^2

Here T is in kelvin, dT is the temperature less 27 C and dV is VDD less 1.2 V. The line terms stand for the legs' drain voltages. M2 works into VB and M3 into VREF, so the ratio k moves with VDD, with a sign that follows VB - VREF and therefore changes with temperature.

The part is enabled while EN is high and VDD is at least vdd_min_ratio times VBE1(T), which is the supply check of the start cell (SUPTAP against VTAP_HI). When the part becomes enabled, READY rises after

    t_start = pg_cap_f leg_vsg_v / inj_a + detect_ns

unless the part is disabled in between. The injector and the held amplifier's output sink discharge the PG line by the legs' VSG at the average current inj_a, and the detector then sets READY in detect_ns. VREF moves exponentially toward its settled value with the time constant R3(T) cref_f, and toward 0 V while the part is disabled. READY falls as soon as EN falls or VDD drops below its minimum. VREF is updated every 10 ns while it moves and at every change of vdd, temp_c or en.

## Block benches

Every bench runs at the corner's process with the corner's header and every drawn block extracted. The temperature points are -20, 5, 27, 50, 70, 90 and 110 C, and the supply points are 1.08, 1.2 and 1.32 V. The fit never reads the whole-reference run.

| Bench | Block and bias | Gives |
|---|---|---|
| core_resistors | arcrest_core, VB and VPTAT together (so Q2 carries nothing), VREF and VDET swept from 0.02 V to 0.9 V, VREF port at AC | R1, R2B, R3 and R3D against voltage and temperature: r3_r1, r3_r2, r3_ohm, r_tc1, r_tc2, sub_leak_a, and part of cref_f |
| core | arcrest_core, VA swept and VB at VA plus 0 or 1 mV, to where both legs carry the same current | VBE1, dVBE, the leg current and the tap voltages: vbe1_v, vg0_v, vbe1_eta, nf, nf_tc1, nf_tc2, and the tap share of vdd_min_ratio |
| legs1, legs2 | arcrest_sum with every drain at the core's working voltage, PG swept to where M2 carries the core's leg current | leg_ratio, leg_tc, leg_tc2, PG, M4's bias current, M4 and M5 current against PG, the PG and VREF port capacitance |
| amp1, amp2 | arcrest_amp with INN at VA and IBIAS fed M4's current, the input difference swept to where OUT gives the legs' PG, and a held copy at AC | vos_v, vos_tc1, vos_tc2, the OUT capacitance and the output sink while HOLD is high |
| start | arcrest_start with the taps and VB held. A start from EN in which PG carries the legs' and the amplifier's capacitance and sink, and VDET takes M5's current into R3D | the divider share of vdd_min_ratio, pg_cap_f, leg_vsg_v, inj_a and detect_ns |

The second pass of the legs and the amplifier moves the core's working point by the offset that the first pass found, interpolated between the two offsets of the core bench. The line terms are fitted to the block VREF, which is k times the leg current times R3, at all three supplies.

The resistor bench at tt shows R3/R1 within 1 ppm of 40/9 at every temperature, and R3/R2B within 20 ppm of 40/70 up to 50 C. Above that R3/R2B rises, by 0.08 % at 110 C, because Q2's 64 collector-substrate junctions draw current from VB. The model carries this as Ileak, with the silicon gap of 1.12 V.

## Comparison with the transistors

The whole reference (spice/arcrest.spice) runs one start-up transient at each of -20, 27 and 110 C, as bench/tempco.spice and bench/linereg.spice do. The supply ramps to 1.2 V in 10 us, EN rises at 12 us, and VREF is averaged from 55 us to 60 us. The supply then steps to 1.08 V (read from 80 us to 85 us) and to 1.32 V (read from 105 us to 110 us). The fitted model runs through the same sequence in Icarus. vref_err_mv is the largest difference of the nine points, which the row model_vref holds to 2 mV.

The bench exits with an error, and prints no vref_err_mv, when an ngspice run reports an error or stops early, a measure fails, a block has no working point, the whole reference is not in its working state (VREF 0.54 V to 0.66 V with READY high at every reading), a least-squares system is singular, or Icarus fails or the model's READY does not follow its start-up delay.

Every row below comes from `signoff sim signoff/arcrest.toml model --corner tt,slow,fast --samples 0 -j 3` on the working tree of commit 973411c with the model files of this note. The bench runs one ngspice process at a time.

| Figure | tt | slow | fast |
|---|---|---|---|
| vref_err_mv (model_vref, at most 2 mV) | 0.167 | 0.109 | 0.322 |
| fit_err_mv, the equations against the block VREF | 0.097 | 0.100 | 0.089 |
| vos_mv, amplifier offset at 27 C, 1.2 V | 0.079 | 0.079 | 0.078 |
| tau_us, R3 cref_f at 27 C | 1.677 | 2.024 | 1.362 |
| start_delay_us, the model's EN to READY | 0.964 | 1.249 | 0.606 |
| ready_delay_ref_us, the first READY edge of the grid run at 27 C | 0.810 | 1.020 | 0.646 |
| cpu_s, ngspice and Icarus | 115 | 112 | 112 |

At fast and 110 C the model is 0.32 mV low. Almost all of it lies between the block benches and the whole reference (block VREF 0.596969 V against 0.597278 V at 1.2 V), and the fit adds 0.013 mV. The cause of that difference has not been traced.

## Fitted parameters

| Parameter | tt | slow | fast |
|---|---|---|---|
| vbe1_v (V) | 0.620847 | 0.626298 | 0.617493 |
| vg0_v (V) | 0.979329 | 0.979589 | 0.979383 |
| vbe1_eta | 3.26030 | 3.24215 | 3.26260 |
| nf | 1.023456 | 1.023544 | 1.023393 |
| nf_tc1 (1/K) | 1.71453e-4 | 1.71661e-4 | 1.71419e-4 |
| nf_tc2 (1/K2) | 4.450e-8 | 4.590e-8 | 4.346e-8 |
| r3_r1 | 4.444448 | 4.444448 | 4.444448 |
| r3_r2 | 0.571439 | 0.571440 | 0.571438 |
| r3_ohm (Ohm) | 164512 | 180730 | 148294 |
| r_tc1 (1/K) | 1.5411e-4 | 1.5554e-4 | 1.5238e-4 |
| r_tc2 (1/K2) | 3.943e-7 | 3.948e-7 | 3.937e-7 |
| sub_leak_a (A) | 5.514e-14 | 5.514e-14 | 5.514e-14 |
| leg_ratio | 1.000552 | 1.000617 | 1.000511 |
| leg_tc (1/K) | -4.025e-5 | -4.075e-5 | -3.988e-5 |
| leg_tc2 (1/K2) | 1.149e-7 | 1.169e-7 | 1.131e-7 |
| vos_v (V) | 7.792e-5 | 7.869e-5 | 7.536e-5 |
| vos_tc1 (V/K) | 1.743e-7 | 1.857e-7 | 2.106e-7 |
| vos_tc2 (V/K2) | 1.25e-9 | 6.1e-10 | 3.85e-9 |
| line_v_per_v | -9.747e-4 | -1.0308e-3 | -9.427e-4 |
| line_tc (1/K) | 4.571e-5 | 4.651e-5 | 4.548e-5 |
| line_curv (1/V) | 1.894e-3 | 1.981e-3 | 1.904e-3 |
| line_curv_tc (1/(V K)) | -9.333e-5 | -9.484e-5 | -9.352e-5 |
| cref_f (F) | 1.0191e-11 | 1.1200e-11 | 9.182e-12 |
| vdd_min_ratio | 1.21767 | 1.21739 | 1.21791 |
| pg_cap_f (F) | 5.111e-12 | 5.277e-12 | 4.958e-12 |
| leg_vsg_v (V) | 0.4974 | 0.5380 | 0.4558 |
| inj_a (A) | 3.272e-6 | 2.741e-6 | 5.016e-6 |
| detect_ns | 186.5 | 213.6 | 155.6 |

temp_nom_c (27), vdd_nom_v (1.2), area_ratio (8) and sub_leak_eg_v (1.12) are fixed.

## Attempts at the 2 mV limit

Each attempt is `signoff sim signoff/arcrest.toml model --corner tt --samples 0` on the working tree of that attempt. The last one also ran at slow and fast.

| Attempt | Model form | vref_err_mv | fit_err_mv |
|---|---|---|---|
| 1 | one line coefficient, k linear in temperature, no leakage | 0.730 at tt | 0.723 |
| 2 | k quadratic in temperature, line slope moving with temperature, line curvature | 0.336 at tt | 0.230 |
| 3 | Q2's collector-substrate leakage added | 0.194 at tt | 0.188 |
| 4 | line curvature moving with temperature | 0.167 / 0.109 / 0.322 | 0.097 / 0.100 / 0.089 |

In the first form the block VREF already agreed with the transistors within 0.11 mV at every grid point. The error came from the model's form, which the later attempts corrected.

## Planted fault

tests/faults/mux_ptat_string_to_vss.patch ends the VPTAT isolation string of arcrest_mux on VSS instead of ptat_iso. VPTAT then sees about 1 MOhm beside R1, so VREF rises. No block bench of the fit contains the mux, so the fitted parameters do not change. On a copy of the project with the patch and `make netlists`, the model bench still ran to its figure at every corner, with the reference in its working state at all nine points:

| Corner | vref_err_mv | Shift of the transistors' VREF over the grid |
|---|---|---|
| tt | 12.15 | +7.9 mV to +12.1 mV |
| slow | 12.18 | +7.9 mV to +12.2 mV |
| fast | 11.93 | +7.9 mV to +11.7 mV |

The runs were `signoff sim signoff/arcrest.toml model --corner CORNER --samples 0` for each corner on a worktree of commit 74c9d3f with the model files of this note, the patch applied and `make netlists` run.

## Limits of the model

- The model covers the nominal part. It has no mismatch, and a faulty part is built around it by the testbench.
- VREF rises with one time constant from EN. The transistors overshoot during a start (to 0.663 V at tt and 27 C in the grid run) and settle later than the model.
- The start-up delay is taken at 27 C and 1.2 V. It is 19 % longer than the transistors' first READY edge at tt, 22 % longer at slow and 6 % shorter at fast (table above).
- The supply minimum uses VBE1 at the working point, 0.76 V at 27 C and tt. On a supply ramp the transistors release later (0.84 V at typical, doc/notes/start-slow-ramp.md), because the injector lifts VA above its working value.
- The time constant holds only the reference's own capacitance. A load on VREF adds to cref_f.
