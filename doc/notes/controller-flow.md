# Controller flow

The test controller (rtl/arcrest_ctrl.sv, 34 flip-flops) is taken through the stock OpenROAD-flow-scripts flow of the ihp-sg13g2 platform, from synthesis to the routed and filled layout, with a 50 MHz clock on `clk`. You run it from the project root:

    sh flow/run.sh

The script empties build/flow, runs the stages synth, floorplan, place, cts, route and finish with the flow's work folders under build/flow, and then times and checks the final layout in sessions of its own. It prints one progress line for each step and ends with four figures, which the bench ctrl_flow of signoff/arcrest.toml reads.

| Figure | Meaning | Bar |
|---|---|---|
| setup_slack_ns | worst setup, recovery and max-delay slack over the slow and fast corners | at least 0 |
| hold_slack_ns | worst hold and removal slack over both corners | at least 0 |
| violations | sum of the layout and electrical fault counts listed below | 0 |
| derate_pct | derate measured on the timed paths, the smaller of the late and early side at either corner | at least 5 |

When a tool fails, or a report or a number is missing or cannot be read, the script exits with 1, names the log to read, and prints none of the figures. The stage logs are build/flow/STAGE.log, the flow's own logs and reports lie under build/flow/logs and build/flow/reports, and the timing and check reports under build/flow/signoff.

## Flow settings

flow/config.mk holds the flow's settings.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | The stock flow calls Yosys's built-in read_slang, which reads the SystemVerilog as it stands, so no converted Verilog is needed. |
| NUM_CORES | 2 | Without it the flow takes every core of the machine. |
| CORNERS | slow fast | The flow then repairs against both library corners, not the typical one. |
| HOLD_SLACK_MARGIN | 0.1 ns | The flow repairs with its own parasitic estimates, and the margin covers their difference from the extracted and scaled parasitics that the check uses. |
| DIE_AREA, CORE_AREA | 145 um square, core from 20 um to 125 um | The platform's power ring needs a core of at least 100 um and 20 um between core and die. The core snaps to 104.6 um by 102.1 um. |
| PLACE_DENSITY | 0.55 | |
| MAKE_TRACKS | flow/make_tracks.tcl | Metal1 to Metal5 get 0.48 um tracks in x and 0.42 um in y, on the grid of the cell sites and rows, where the platform's tracks miss it. |
| FASTROUTE_TCL | flow/fastroute.tcl | Layer adjustment of 0.3 on Metal2 to Metal5. |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | The Liberty fanout limit of 8 holds on the clock tree too. |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | The port delays count from the registers' mean clock arrival, so the SDC must be read again once the tree exists. flow/post_cts.tcl sets `::clock_tree_built`, sources the SDC, repairs timing and legalises. The stock stages drop SDC_FILE before the tree is built, so the file is passed as CTRL_SDC_FILE. |
| FILL_CELLS | sg13g2_fill_1, _2, _4 and _8 | Decap cells are left out, because on this kit they are known to break rule M1.b. |
| USE_FILL | 1 | Metal fill, for the filled layout. |

## Constraints

flow/arcrest_ctrl.sdc names ports only, so it reads the same on the flat layout. Every input is driven by sg13g2_buf_4 and every output carries 10 fF. Cells and nets are derated by 5 % early and late.

| Ports | Constraint |
|---|---|
| clk | 20 ns, uncertainty 0.25 ns for setup and 0.05 ns for hold |
| rst_n, test_en, start, tsel | input delay 4.0 ns max and 1.0 ns min, from the mean clock arrival |
| every output | output delay 4.0 ns max and 0.0 ns min, from the mean clock arrival |
| ready | asynchronous, 2.0 ns max delay to the first synchroniser stage without clock latency, no hold check |
| en_req | asynchronous, 10.0 ns max delay to bgr_en less its output delay, no hold check |

## Timing and checks

flow/timing.tcl times the final layout (6_final.odb) at one corner in each openroad session, with that corner's Liberty alone and the flow's extracted parasitics (6_final.spef). The capacitance is scaled by 1.12 at slow and 0.88 at fast, which is the spread that signoff takes around the kit's nominal extraction rules. The session fails when a net with a load has no parasitics or when check_setup reports anything, such as an unclocked input or an unconstrained endpoint. The derate is measured, not read from the SDC. The worst register-to-register paths are timed with the derate and again after unset_timing_derate, and the ratio of their arrival times gives the late and early factor.

The violation count is the sum of these counts:

| Count | Source |
|---|---|
| routing DRC | drt::check_drc on 6_final.odb |
| antenna | check_antennas on 6_final.odb |
| unrouted nets | signal nets with two or more pins and no wire in 6_final.odb |
| placement | check_placement on 6_final.odb (overlaps, sites, rows, padding) |
| KLayout DRC | the platform's deck drc/sg13g2_minimal.lydrc on 6_final.gds, with its global density rules off |
| electrical | slew, capacitance and fanout limit faults at slow and at fast |

The global density rules of the platform's deck (AFil.g, GFil.g, M1.j/k to M5.j/k and the MnFil rules) judge a whole chip after its fill, and a 145 um block fails all 13 of them even with metal fill. They are switched off with the deck's own variable `densityRules`.

## Results

Run: `sh flow/run.sh` with an empty HOME, and then `signoff sim signoff/arcrest.toml ctrl_flow --out DIR` with a scratch folder as DIR, both on the files as first committed with this note. Both gave the same figures.

| Corner | Setup slack | Hold slack | Late derate | Early derate | Electrical faults |
|---|---|---|---|---|---|
| slow (1.08 V, 125 C, RC +12 %) | 1.716 ns | 0.343 ns | 5.00 % | 5.00 % | 0 |
| fast (1.32 V, -40 C, RC -12 %) | 1.886 ns | 0.113 ns | 5.00 % | 5.00 % | 0 |

signoff judged setup_slack_ns = 1.716, hold_slack_ns = 0.113, violations = 0 and derate_pct = 5, and the rows ctrl_setup, ctrl_hold, ctrl_route and ctrl_derate were met. Every count of the violation sum was 0.

The setup figure is set by the 2 ns bound on READY. The worst path clocked by clk, from test_en to inj_off, has 10.74 ns of slack at slow, and the worst recovery check on rst_n has 14.29 ns. The worst hold path runs from the done register to its output at fast. The flow's own final report, which times both corners in one session with nominal parasitics, gave 1.717 ns and 0.110 ns.

The layout holds 264 cells besides 662 fill cells: 34 flip-flops, 9 clock buffers, the 6 dummy loads of the clock tree, 41 port, reset and hold buffers and 174 logic cells. They take 3725 um2, 35 % of the 10680 um2 core. Over four runs the whole script took 67 s to 75 s, and 80 s to 90 s of CPU. Detailed routing took about 20 s and cleared its 100 first-pass violations in four iterations.

As a cross-check outside the script, the kit's own deck found no violation on the same GDS with antenna rules on and density rules off:

    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
      --path=build/flow/results/ihp-sg13g2/arcrest_ctrl/base/6_final.gds \
      --run_dir=DIR --mp=2 --no_density --antenna --topcell=arcrest_ctrl

It took 69 s and 142 s of CPU.

## Traps met

- With only a set_max_delay on the asynchronous inputs, check_setup listed ready and en_req as inputs without input delay and the D pin of the first synchroniser stage as an unconstrained endpoint, although the bounds were timed. The timing check fails on any such report, so the asynchronous inputs now get an input delay of 0 on clk, and the max-delay bounds replace the clock's requirement.
- Without NUM_CORES the flow used all 8 cores. A first run of the script took 5 min 35 s of CPU in 2 min 21 s. With NUM_CORES = 2 the whole script took 80 s to 90 s of CPU.
- Yosys writes its command history under $HOME/.local/state even in batch runs, so with an empty HOME it wrote /.local. The script points XDG_STATE_HOME, and XDG_RUNTIME_DIR for OpenROAD's image writer, to folders under build/flow.
- The clock tree's dummy loads drive no net, and report_parasitic_annotation lists them as unannotated drivers. flow/timing.tcl fails only for an unannotated driver whose net has a load.
- The platform's DRC deck reported 13 global density faults on the filled block, as described under Timing and checks.
- CORE_AREA 20 20 120 120 snapped to a core of 99.8 um by 94.5 um, under the 100 um that the power ring needs, so the die was enlarged to 145 um.
