# Test mux while running

The test mux routes VPTAT, VBE (taken from VA) and VREF to the TEST pin. VPTAT and VA each reach TEST through an rppd isolation resistor, R_ISO_PTAT and R_ISO_VBE. Each is built from 18 segments of 0.5 x 110 um in series. The PTAT gate (MN_PTAT and MP_PTAT) sits at the TEST end of R_ISO_PTAT. The VBE gate is MP_VBE alone, placed at the VA end of R_ISO_VBE. VREF goes to its gate directly, and that gate has two NMOS in series (MN_VREF_A, MN_VREF_B) beside MP_VREF. The netlist (`make netlists`, build/netlist/arcrest_mux.spice) contains exactly 18 + 18 resistor segments. A DC run of one resistor on its own gives these values:

| Corner | Resistance |
|---|---|
| tt, 27 C | 1.008 MOhm |
| slow (wcs), -20 C | 1.101 MOhm |
| fast (bcs), 110 C | 0.923 MOhm |

The on-resistance of the gates, from DC runs of the mux alone with the node voltages of the bench, is 13 to 37 kOhm for MP_VBE (5 mV across it) and 8 to 14 kOhm for the VREF gate near VREF (at most 36 kOhm with TEST at 0 V).

## Bench

bench/mux.spice powers the reference up and then raises each select twice while it runs, with TEST precharged to 0 V before the first event and to 0.6 V before the second. It checks READY over each 200 us slot, finds when VREF last left its 1 % band after the select edge, and compares TEST with the selected node just before the select falls. The deck prints its figures only when every measure has succeeded. Otherwise it prints the count of failed measures. No change to the bench was needed, because each miss below is a real one.

One run takes 66 s to 130 s of CPU with the sign-off options (method=gear maxord=1 reltol=1e-4), measured as the user time of `signoff sim` at one corner on a loaded machine. The slow corner is the longest.

## Results

Each figure was made on the schematic as it stands with `signoff sim signoff/arcrest.toml mux --corner CORNER -j 1`, one run for each corner named in the column. `signoff run signoff/arcrest.toml` at commit 6db9457 gave the same figures.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| mux.ready_low_count | 0 | 1 (missed) | 1 (missed) | 0 |
| mux.settle_us | 20 | 59.3 (missed) | 65.5 (missed) | 53.5 (missed) |
| mux.read_err_ptat_pct | 1.5 | 0.99 | 1.22 | 1.12 |
| mux.read_err_vbe_pct | 1.5 | 1.10 | 1.28 | 1.20 |
| mux.read_err_vref_pct | 0.5 | 0.010 | 0.014 | 0.009 |

The three reading rows are met at every corner. The slow corner now runs to the end. The earlier "Timestep too small" abort during power-up is gone with the reworked start cell and the sign-off options above.

## Design failures

### A select disturbs the loop for too long

The settle row misses at every corner, and READY drops at tt and slow. The slots that fail are the ones that move TEST a long way. The VREF deviations below are the largest in each slot, from the runs in the results table:

| Event | tt | slow | fast | Cause |
|---|---|---|---|---|
| S_PTAT with TEST at 0.6 V | 12 % low, back after 59.3 us | 12 %, 65.5 us | 12 %, 53.5 us | 0.55 uA pushed into VPTAT |
| S_VBE with TEST at 0 V | 35 % low, 53.8 us, READY low | 35 %, 64.8 us, READY low | 7.5 %, 45.9 us | up to 0.63 uA drawn from VA |
| S_VREF with TEST at 0 V | 51 % low, 25.2 us | 48 %, 28.8 us | 52 %, 23.2 us | charge sharing of 20 pF with the 12 pF on VREF |

Current pushed into VPTAT, or drawn from VA, changes the PTAT current by the same amount. VREF therefore moves by about ΔV / (R_ISO · 3.7 uA) and relaxes with R_ISO · 20 pF, which is 20 us for 1 MOhm. To get back within 1 % the injected current must fall below about 37 nA, which takes 2.7 time constants (54 us) from a 0.55 V step. For VREF the recovery runs with R3 · (12 pF + 20 pF), about 5 us, and from a 50 % dip it needs just over 20 us. Drawing current from VA is worse than pushing it into VPTAT, because it starves Q1 and the loop loses regulation while the draw lasts, so READY drops.

No passive path in the mux meets both rows. The charge that TEST needs (20 pF at up to 0.69 V, about 14 pC) must come from a node that carries only 3.7 uA of leg current. Delivering it within 20 us takes about 0.7 uA on average, which is more than the 0.62 uA peak from VA that already drops READY at tt. A smaller current keeps READY high but settles later.

Every attempt at these two rows so far:

| # | Change | Corner | ready_low_count | settle_us | Reading rows | Run |
|---|---|---|---|---|---|---|
| 1 | R_ISO 1.0 MOhm (110 um segments), NMOS on every gate | tt | 1 | 58.0 | met | `signoff sim signoff/arcrest.toml mux --corner tt` |
| 1 | same | fast | 0 | 52.7 | ptat 3.30 % missed | `signoff sim signoff/arcrest.toml mux --corner fast` |
| 1 | same | slow | 1 | 64.1 | met | slow header and bench deck run by ngspice directly, previous start cell |
| 1 | same | slow | 1 | 64.7 | met | slow header and bench deck run by ngspice directly, reworked start cell, maxord=1 |
| 2 | R_ISO 0.25 MOhm (27.5 um segments) | tt | 2 | 27.9 | met | tt deck run by ngspice directly, mux netlist changed |
| 3 | R_ISO 4.0 MOhm (440 um segments) | tt | 0 | 109.2 | ptat 142.9 %, vbe 18.2 % missed | same |
| 4 | VBE and VREF NMOS removed, PMOS alone | slow | not recorded | 92.3 | vbe 1.67 % missed | slow deck run by ngspice directly, previous start cell |
| 5 | MP_VBE at the VA end, VREF NMOS as two in series | fast | 0 | 52.8 | met | fast deck run by ngspice directly |
| 5 | same | slow | aborted | aborted | not measured | slow deck run by ngspice directly, previous start cell, without maxord=1 |
| 6 | change 5 in the schematic (as drawn now) | tt, slow, fast | 1, 1, 0 | 59.3, 65.5, 53.5 | met | `signoff sim signoff/arcrest.toml mux --corner CORNER -j 1` |
| 7 | change 6 with MP_VBE as a current limiter (W/L 0.15u/1u) and R_ISO_VBE cut to 12 segments (0.67 MOhm) | tt | 0 | 66.3 | met (vbe 1.14 %) | deck run by ngspice directly, mux netlist changed, maxord=1 |
| 7 | same | slow | 0 | 67.3 | met (vbe 1.08 %) | same |
| 7 | same | fast | 0 | 73.8 | vbe 2.06 % missed | same |

Change 7 limits the current drawn from VA instead of the resistor alone. The long PMOS passes 0.53 uA with 0.3 V across it at tt, and its on-resistance at the reading (0.33 MOhm at tt, 0.24 at slow, 0.57 at fast) replaces the six segments that were removed. The S_VBE dip falls from 35 % to 5 % at tt and from 35 % to 8 % at slow, and READY stays high at every corner. The settle row gets worse, because the charge now comes at a lower current. At fast VA is only 0.49 V, so the switch is both weaker and slower. TEST is still 10 mV short of VA when the select falls, and the VBE reading misses. Change 7 is therefore not in the schematic. It shows that READY can be held by limiting the current drawn from VA, but a limit that holds READY at tt and slow leaves too little drive at fast.

The fix is open. TEST must be charged from the supply, not from the loop nodes, before the passive path takes over. One way is a short enable pulse on each select that drives TEST through a unity-gain buffer from the selected node for a few microseconds, after which only the resistor path stays on. The buffer then needs only about 30 mV of accuracy, because the resistor path corrects the rest within the slot. Replica legs on PG would be another way, but the mux has no PG port. Either one changes the architecture of the mux and needs a design review of its own.

### The VPTAT reading was 3.3 % high at fast

At fast, 110 C the 0.15 x 0.5 um NMOS of the VBE and VREF gates each leaked about 1.1 nA into TEST while they were off (gate at VSS, TEST at 71 mV). The current flowed back to VPTAT through R_ISO_PTAT and raised TEST by 2.2 mV. A DC run of the mux alone at fast reproduced the figure (TEST 73.5 mV against 71.3 mV).

Attempts:

| Change | Figure | Run |
|---|---|---|
| NMOS L = 1, 2, 4 um (all three gates) | leakage about 1.15, 0.89, 0.55 nA each, TEST 74.3, 74.9, 76.3 mV | mux alone, DC, fast |
| VBE and VREF NMOS removed, PMOS alone | fast: read_err_ptat_pct 0.37. slow: read_err_vbe_pct 1.67 (missed), settle_us 92.3 | mux bench, fast, and slow with the previous start cell |
| VBE gate moved to the VA end of R_ISO_VBE (PMOS alone), VREF NMOS as two in series | mux alone, DC, fast: TEST 71.9 mV against 71.3 mV, VREF stack leakage 0.56 nA. Bench: read_err_ptat_pct 0.99, 1.22, 1.12 at tt, slow, fast | DC deck run by ngspice directly, and the sign-off runs in the results table |

Longer NMOS barely help, because the short device has the higher threshold at this corner. Removing the NMOS fixes the leakage but makes the gate weak while TEST is low, because the PMOS source then sits on the isolated side near the TEST voltage. A PMOS at the VA end has its source on the held node and conducts at once, and with its gate at VDD it is deeply off, so the VBE gate no longer leaks into TEST. The VREF gate keeps an NMOS, which drives TEST up from 0 V with the full supply on its gate, and two in series halve its leakage. The third change is in the schematic. The remaining 0.6 mV at fast is the leakage of the VREF stack and the other off devices on TEST, less the current of the 100 MOhm meter, and it leaves the VPTAT reading at 1.12 % against the 1.5 % limit.
