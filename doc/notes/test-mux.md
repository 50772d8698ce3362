# Test mux while running

The test mux routes VPTAT, VBE (taken from VA) and VREF to the TEST pin. The reading is taken through a passive path. VPTAT and VA each reach TEST through an rppd isolation resistor, R_ISO_PTAT and R_ISO_VBE, each 18 segments of 0.5 x 110 um in series (1.008 MOhm at tt, 1.101 MOhm at slow, 0.923 MOhm at fast). The PTAT gate (MN_PTAT and MP_PTAT) sits at the TEST end of R_ISO_PTAT, the VBE gate (MP_VBE alone) at the VA end of R_ISO_VBE, and VREF reaches its gate (MN_VREF_A and MN_VREF_B in series beside MP_VREF) directly.

TEST carries 20 pF, and the charge that it needs to reach the selected node (about 14 pC) cannot come through 1 MOhm from a loop node that carries 3.7 uA without either dropping READY or taking far longer than 20 us (the attempts below). A precharged path therefore supplies that charge from VDD before the passive gate closes.

## Precharged path

Each select has a one-shot made of rppd and cap_cmim alone. While the select is high, MP_CHG charges C_TMR (three 30 x 30 um units, 4.0 pF) through R_TMR (17 bars of 0.5 x 160 um, 1.41 MOhm at tt). MN_DIS empties the timer within nanoseconds when the select falls, so every rising edge gives a full pulse. EXPIRED rises once the timer crosses the threshold of MP_EXP and MN_EXP, near half the supply, and PRECHARGE is the select and not EXPIRED. While PRECHARGE is high the passive gate stays open and the select's buffer drives TEST. When it falls the buffer is switched off and EXPIRED closes the passive gate. A falling select opens its gate within a few gate delays and starts nothing.

| Buffer | Input | Stage | Output to TEST | Off state |
|---|---|---|---|---|
| VPTAT | MP_IN_PTAT, a gate on VPTAT | PMOS pair (8/2 and 6/2 um) on an NMOS mirror of 20/2 um in weak inversion, feedback from its own output | MN_SW_PTAT_A and _B in series | the middle node held at VPTAT by MN_GUARD_PTAT, the output at VSS |
| VBE | MN_IN_VBE, a gate on VBE | NMOS pair (4/1 um) on a PMOS mirror, feedback from TEST | MP_SW_VBE | gate at VDD, the output at VSS, the mirror cut from VDD by MP_HEAD_VBE_A and _B |
| VREF | MN_IN_VREF, a gate on VREF | as VBE | MP_SW_VREF | as VBE |

Each buffer has its own rppd bias (five bars for VPTAT, six for VBE and VREF) that conducts only while its one-shot runs, with three tail units on the bias device. A buffer alone draws 4.2 uA to 8.8 uA while it runs (tt 5.9 to 6.6 uA, slow 4.2 to 4.8 uA, fast 8.1 to 8.8 uA, from DC runs of each buffer alone with its enable held high). These runs leave out the rest of the mux, and the whole mux draws more than its buffer while a precharge runs, most at fast. The VPTAT pair is ratioed 8:6, because at 40 mV to 75 mV of output the mirror's output device runs with little drain voltage and carries less than its diode side, and a narrower feedback device cancels the offset that this leaves (13 mV to 16 mV with equal devices, under 3 mV ratioed, DC runs of the buffer alone at 55 mV of input).

The output switches are chosen for what leaks into TEST while the reading is taken, because every nanoampere there moves the VPTAT reading by about 1 mV through R_ISO_PTAT. At fast, 110 C an off 0.15 x 0.5 um NMOS with 70 mV across it leaks 7 nA, and the minimum-length device 0.5 nA. The VBE and VREF buffers therefore reach TEST through a PMOS whose gate is at VDD while off, which leaves only its junction leakage (0.23 nA for a 4 um device in a DC run, about a quarter of that for the 1 um device used). The VPTAT buffer needs an NMOS to reach 50 mV, so it has two in series with their middle node held at VPTAT while off. With TEST reading VPTAT the switch next to TEST then has no voltage across it. Gate leakage also counts at fast: an 8 x 2 um PMOS with its gate at 70 mV and its channel at VDD passes 6 nA through the oxide, so no buffer input or feedback gate sits on TEST or on a loop node with the supply across its oxide while the buffer is off.

With every select low the mux draws 0.3 nA at tt and 0.04 nA at slow. At fast, 110 C the lv devices leak 14 nA in all, against 7 nA for the passive mux alone (DC runs of the mux alone with every select low). Logic NMOS are 0.15 x 0.13 um and stacked in pairs where they are off in that state, because the minimum-length device leaks least in this PDK at that corner, and logic PMOS are 1 um long.

That misses the 10 nA that the architecture allows the mux with every select low, and the figure is listed as unmet in signoff/pending (mux_idle_current). A DC operating point of the mux schematic alone, built from commit 68e630a, with VPTAT, VBE and VREF held at 70 mV, 0.5 V and 0.6 V and TEST on 100 MOhm, gives the supply currents below. The split comes from the drain currents of the devices with a terminal on VDD in the fast run.

| Corner | Supply current | Logic of the one-shots | Bias, head and tail devices of the buffers |
| --- | --- | --- | --- |
| tt, 27 C, 1.2 V | 0.29 nA | | |
| slow, -20 C, 1.08 V | 0.04 nA | | |
| fast, 110 C, 1.32 V | 14.1 nA | about 6.6 nA | about 4.8 nA |

No attempt at this figure has been made yet. The candidates are narrower head switches in the VBE and VREF buffers, a stacked switch above the VPTAT tail, and fewer logic gates in each one-shot. Each changes the drawn mux, so the mux rows must be run again on the extracted reference after it.

## Bench

bench/mux.spice powers the reference up and then runs eight select events. Six slots of 120 us raise S_PTAT, S_PTAT, S_VBE, S_VBE, S_VREF and S_VREF, each for 100 us from 10 us into its slot, with TEST precharged by the bench to 0 V before the first slot of a select and to 0.6 V before the second. The last S_VREF then hands over to S_PTAT, and S_PTAT to S_VBE, with no gap between them. For each event the deck checks READY from 5 us before the edge to the end of the event's window, finds the largest VREF deviation and when VREF last left its 1 % band, and compares TEST with the selected node 0.2 us before the select falls or hands over. It prints its figures only when every measure has succeeded, and otherwise the count of failed measures. The slots were 200 us long with a reading after 150 us before the precharged path. With it, VREF stays inside its 1 % band, and the reading is taken after 100 us, five time constants of the passive path, which leaves the residual of the precharge (at most 15 mV) under 0.1 mV.

## Results

`.ci/run` on a fresh clone of commit e006757, every block extracted:

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| mux.ready_low_count | 0 | 0 | 0 | 0 |
| mux.settle_us | 20 | 0 | 0 | 0 |
| mux.vref_dev_pct (largest VREF deviation, no row) | | 0.28 | 0.62 | 0.82 |
| mux.read_err_ptat_pct | 1.5 | 0.90 | 0.96 | 0.91 |
| mux.read_err_vbe_pct | 1.5 | 1.02 | 1.12 | 1.18 |
| mux.read_err_vref_pct | 0.5 | 0.010 | 0.014 | 0.010 |

A settle_us of 0 means that VREF never left its 1 % band. The largest deviation comes from the S_VREF events, where TEST, precharged by the VREF buffer to within 8 mV at fast, shares its charge with the 12 pF on VREF when the gate closes. The reading errors are mostly the 100 MOhm meter, which costs about 1 % through 1 MOhm. signoff/arcrest_mux.toml holds the one-shot itself to 3 us to 6 us (doc/notes/mux-layout.md).

## Design failures

### A select disturbed the loop for too long on the passive path alone

Before the precharged path, the settle row missed at every corner and READY dropped at tt and slow. The VREF deviations below are the largest in each slot of the earlier six-event bench, from `signoff sim signoff/arcrest.toml mux --corner CORNER -j 1` on the schematics at commit 6db9457:

| Event | tt | slow | fast | Cause |
|---|---|---|---|---|
| S_PTAT with TEST at 0.6 V | 12 % low, back after 59.3 us | 12 %, 65.5 us | 12 %, 53.5 us | 0.55 uA pushed into VPTAT |
| S_VBE with TEST at 0 V | 35 % low, 53.8 us, READY low | 35 %, 64.8 us, READY low | 7.5 %, 45.9 us | up to 0.63 uA drawn from VA |
| S_VREF with TEST at 0 V | 51 % low, 25.2 us | 48 %, 28.8 us | 52 %, 23.2 us | charge sharing of 20 pF with the 12 pF on VREF |

Current pushed into VPTAT, or drawn from VA, changes the PTAT current by the same amount. VREF therefore moves by about ΔV / (R_ISO · 3.7 uA) and relaxes with R_ISO · 20 pF, which is 20 us for 1 MOhm. To get back within 1 % the injected current must fall below about 37 nA, which takes 2.7 time constants (54 us) from a 0.55 V step. For VREF the recovery runs with R3 · (12 pF + 20 pF), about 5 us, and from a 50 % dip it needs just over 20 us. Drawing current from VA is worse than pushing it into VPTAT, because it starves Q1 and the loop loses regulation while the draw lasts, so READY drops.

No passive path in the mux meets both rows. The charge that TEST needs (20 pF at up to 0.69 V, about 14 pC) must come from a node that carries only 3.7 uA of leg current. Delivering it within 20 us takes about 0.7 uA on average, which is more than the 0.62 uA peak from VA that already drops READY at tt. A smaller current keeps READY high but settles later.

Every attempt at these two rows on the passive path:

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

The fix was to charge TEST from the supply before the passive path takes over, which changed the architecture of the mux. The precharged path above was reviewed as part of the second-release plan before it was built (doc/design_review.rst, rows 17 to 21).

### Attempts on the precharged path

Each row is one set of runs. The scratch runs replaced the mux subcircuit in decks that `signoff sim signoff/arcrest.toml mux` wrote, and ran them with ngspice directly. Attempts 9 to 12 used the six-event bench of 200 us slots, attempt 13 the present eight-event bench.

| # | Change | Corner | ready_low_count | settle_us | Reading rows | Run |
|---|---|---|---|---|---|---|
| 8 | first precharged mux: one-shot of 16 bars and three units, buffers with feedback from their own output, VPTAT pair equal | mux alone | | | PTAT precharge 45 mV off at tt, VBE 70 mV short at slow, one-shot 2.7 us at tt | mux alone, transient, core and amplifier decks at commit f53ae7f |
| 9 | one-shot of 18 bars, VBE and VREF feedback from TEST, VPTAT pair 8:6, guarded VPTAT switch | tt, fast | 0, 0 | 0, 0 | met | scratch decks of commit f53ae7f |
| 9 | same | slow | stopped at 275 us | | | same, "Timestep too small" in the core's Q2 after NaN in its self-heating |
| 10 | weak off pull-downs | slow | stopped at 75 us | | | same |
| 11 | logic gates 1 um long | tt, slow, fast | 0, 0, 0 | 0, 0, 0 | met (ptat 0.91, 1.08, 0.99 %) | same |
| 12 | logic NMOS back to 0.13 um with stacks, MP_BOFF 4 um long, 17 timer bars (commit d0cf673) | tt, slow, fast | 0, 0, 0 | 0, 0, 0 | met (ptat 0.91, 1.08, 0.99 %) | same |
| 12 | same, with the summing legs and the start cell extracted | slow | stopped at 75 us | | | scratch decks with those two blocks drawn |
| 13 | the foot switch under the VPTAT mirror removed, eight-event bench | tt, slow, fast | 0, 0, 0 | 0, 0, 0 | met (ptat 0.92, 1.01, 0.91 %) | same |
| 13 | same, mux drawn | tt, slow, fast | 0, 0, 0 | 0, 0, 0 | met | `.ci/run` at commit e006757, results above |

### The solver stopped at the end of a precharge

At slow the whole-reference transient stopped with "Timestep too small" in a unit of the extracted core's Q2, after "The temperature limiting function received NaN", at the end of a VPTAT precharge (attempts 9, 10 and 12). The extracted bipolars run with the model's self-heating, and VPTAT is the emitter node of Q2. A sharp edge that reaches VPTAT through the gate of MP_IN_PTAT drives a Newton iteration far enough to give NaN there. Three edges did it: logic gates of minimum length (attempt 9), a foot switch under the VPTAT mirror that cut the mirror off while the tail still ran and let it float up under MP_IN (attempt 12), and a tail that turned off in nanoseconds. MP_BOFF is now 4 um long, so the tail turns off over about 100 ns, and the foot switch is gone, because with the tail off and the output held at VSS the off buffer has no path from VDD to VSS without it.

### The VPTAT reading was 3.3 % high at fast

At fast, 110 C the 0.15 x 0.5 um NMOS of the VBE and VREF gates each leaked about 1.1 nA into TEST while they were off (gate at VSS, TEST at 71 mV). The current flowed back to VPTAT through R_ISO_PTAT and raised TEST by 2.2 mV. A DC run of the mux alone at fast reproduced the figure (TEST 73.5 mV against 71.3 mV).

Attempts:

| Change | Figure | Run |
|---|---|---|
| NMOS L = 1, 2, 4 um (all three gates) | leakage about 1.15, 0.89, 0.55 nA each, TEST 74.3, 74.9, 76.3 mV | mux alone, DC, fast |
| VBE and VREF NMOS removed, PMOS alone | fast: read_err_ptat_pct 0.37. slow: read_err_vbe_pct 1.67 (missed), settle_us 92.3 | mux bench, fast, and slow with the previous start cell |
| VBE gate moved to the VA end of R_ISO_VBE (PMOS alone), VREF NMOS as two in series | mux alone, DC, fast: TEST 71.9 mV against 71.3 mV, VREF stack leakage 0.56 nA. Bench: read_err_ptat_pct 0.99, 1.22, 1.12 at tt, slow, fast | DC deck run by ngspice directly, and the sign-off runs in the results table |

Longer NMOS barely help, because the short device has the higher threshold at this corner. Removing the NMOS fixes the leakage but makes the gate weak while TEST is low, because the PMOS source then sits on the isolated side near the TEST voltage. A PMOS at the VA end has its source on the held node and conducts at once, and with its gate at VDD it is deeply off, so the VBE gate no longer leaks into TEST. The VREF gate keeps an NMOS, which drives TEST up from 0 V with the full supply on its gate, and two in series halve its leakage. The third change is in the schematic. The remaining 0.6 mV at fast is the leakage of the VREF stack and the other off devices on TEST, less the current of the 100 MOhm meter, and it leaves the VPTAT reading at 1.12 % against the 1.5 % limit.
