// Test controller bench around the model
`timescale 1ns/1ps

// Faulty parts made around the model at tt

module stuck_ready_part (
  input  real  vdd,
  input  real  temp_c,
  input  logic en,
  input  logic inj_off,
  output real  vref,
  output logic ready
);
  logic model_ready;

  arcrest_model #(
`include "model/corner_tt.svh"
  ) core (.vdd(vdd), .temp_c(temp_c), .en(en), .inj_off(inj_off), .vref(vref), .ready(model_ready));

  // Detector output shorted high
  assign ready = 1'b1;
endmodule

module dead_part (
  input  real  vdd,
  input  real  temp_c,
  input  logic en,
  input  logic inj_off,
  output real  vref,
  output logic ready
);
  // Core held in its zero-current state, as with an injector that never fires
  arcrest_model #(
`include "model/corner_tt.svh"
  ) core (.vdd(vdd), .temp_c(temp_c), .en(1'b0), .inj_off(inj_off), .vref(vref), .ready(ready));
endmodule

module collapsing_part #(
  parameter real CollapseNs = 700.0
) (
  input  real  vdd,
  input  real  temp_c,
  input  logic en,
  input  logic inj_off,
  output real  vref,
  output logic ready
);
  logic injector_gone;

  // The core needs the injector to stay up. It falls to zero current CollapseNs after
  // INJ_OFF rises and starts again once INJ_OFF falls.
  assign #(CollapseNs, 0.0) injector_gone = inj_off;

  arcrest_model #(
`include "model/corner_tt.svh"
  ) core (.vdd(vdd), .temp_c(temp_c), .en(en && !injector_gone), .inj_off(inj_off),
          .vref(vref), .ready(ready));
endmodule

module ctrl_bench;

  localparam real PeriodNs   = 20.0;
  localparam int  OffCycles  = 1024;
  localparam int  HoldCycles = 256;
  localparam int  CountLimit = 4095;
  localparam int  TestLimit  = OffCycles + CountLimit + HoldCycles + 64;
  localparam int  BenchLimit = 200000;

  // Parts in the socket
  localparam int SocketTt       = 0;
  localparam int SocketSlow     = 1;
  localparam int SocketFast     = 2;
  localparam int SocketStuck    = 3;
  localparam int SocketDead     = 4;
  localparam int SocketCollapse = 5;
  localparam int Parts          = 6;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        test_en = 1'b0;
  logic        start = 1'b0;
  logic [1:0]  tsel = 2'd0;
  logic        en_req = 1'b0;
  logic        ready;
  logic        bgr_en;
  logic        inj_off;
  logic        s_ptat;
  logic        s_vbe;
  logic        s_vref;
  logic        busy;
  logic        done;
  logic        pass;
  logic [11:0] count;
  logic [2:0]  selects;

  int              socket = SocketTt;
  logic [Parts-1:0] part_ready;
  real             part_vref [Parts];

  int failures = 0;
  int checks   = 0;
  int cycles   = 0;

  real vdd_tt    = 0.0;
  real vdd_slow  = 0.0;
  real vdd_fast  = 0.0;
  real temp_tt   = 27.0;
  real temp_slow = 27.0;
  real temp_fast = 27.0;

  // Apply supplies and temperatures after time zero, so that every part sees them change
  initial begin
    #1;
    vdd_tt    = 1.2;
    vdd_slow  = 1.08;
    vdd_fast  = 1.32;
    temp_slow = -20.0;
    temp_fast = 110.0;
  end

  // Tester clock
  always #(PeriodNs / 2.0) clk = !clk;

  arcrest_ctrl dut (
    .clk(clk), .rst_n(rst_n), .test_en(test_en), .start(start), .tsel(tsel),
    .en_req(en_req), .ready(ready), .bgr_en(bgr_en), .inj_off(inj_off),
    .s_ptat(s_ptat), .s_vbe(s_vbe), .s_vref(s_vref), .busy(busy), .done(done),
    .pass(pass), .count(count)
  );

  // Good parts at each corner's supply and temperature
  arcrest_model #(
`include "model/corner_tt.svh"
  ) part_tt (.vdd(vdd_tt), .temp_c(temp_tt), .en(bgr_en && socket == SocketTt),
             .inj_off(inj_off && socket == SocketTt),
             .vref(part_vref[SocketTt]), .ready(part_ready[SocketTt]));

  arcrest_model #(
`include "model/corner_slow.svh"
  ) part_slow (.vdd(vdd_slow), .temp_c(temp_slow), .en(bgr_en && socket == SocketSlow),
               .inj_off(inj_off && socket == SocketSlow),
               .vref(part_vref[SocketSlow]), .ready(part_ready[SocketSlow]));

  arcrest_model #(
`include "model/corner_fast.svh"
  ) part_fast (.vdd(vdd_fast), .temp_c(temp_fast), .en(bgr_en && socket == SocketFast),
               .inj_off(inj_off && socket == SocketFast),
               .vref(part_vref[SocketFast]), .ready(part_ready[SocketFast]));

  // Dead parts at tt
  stuck_ready_part part_stuck (.vdd(vdd_tt), .temp_c(temp_tt), .en(bgr_en && socket == SocketStuck),
                               .inj_off(inj_off && socket == SocketStuck),
                               .vref(part_vref[SocketStuck]), .ready(part_ready[SocketStuck]));

  dead_part part_dead (.vdd(vdd_tt), .temp_c(temp_tt), .en(bgr_en && socket == SocketDead),
                       .inj_off(inj_off && socket == SocketDead),
                       .vref(part_vref[SocketDead]), .ready(part_ready[SocketDead]));

  collapsing_part part_collapse (.vdd(vdd_tt), .temp_c(temp_tt),
                                 .en(bgr_en && socket == SocketCollapse),
                                 .inj_off(inj_off && socket == SocketCollapse),
                                 .vref(part_vref[SocketCollapse]),
                                 .ready(part_ready[SocketCollapse]));

  assign ready   = part_ready[socket];
  assign selects = {s_vref, s_vbe, s_ptat};

  // Controllers that never see a clock edge or a reset, so every flop stays unknown
  logic       idle_en_req = 1'b0;
  logic [1:0] idle_tsel = 2'd0;
  logic       idle_start = 1'b0;
  logic       idle_ready = 1'b0;
  logic       stopped_bgr_en, stopped_inj_off, stopped_ptat, stopped_vbe, stopped_vref, stopped_busy;
  logic       floating_bgr_en, floating_inj_off, floating_ptat, floating_vbe, floating_vref, floating_busy;
  logic       stopped_done, stopped_pass, floating_done, floating_pass;
  logic [11:0] stopped_count, floating_count;

  arcrest_ctrl stopped (
    .clk(1'b0), .rst_n(1'b1), .test_en(1'b0), .start(idle_start), .tsel(idle_tsel),
    .en_req(idle_en_req), .ready(idle_ready), .bgr_en(stopped_bgr_en),
    .inj_off(stopped_inj_off), .s_ptat(stopped_ptat), .s_vbe(stopped_vbe),
    .s_vref(stopped_vref), .busy(stopped_busy), .done(stopped_done), .pass(stopped_pass),
    .count(stopped_count)
  );

  arcrest_ctrl floating (
    .clk(1'bx), .rst_n(1'bx), .test_en(1'b0), .start(idle_start), .tsel(idle_tsel),
    .en_req(idle_en_req), .ready(idle_ready), .bgr_en(floating_bgr_en),
    .inj_off(floating_inj_off), .s_ptat(floating_ptat), .s_vbe(floating_vbe),
    .s_vref(floating_vref), .busy(floating_busy), .done(floating_done), .pass(floating_pass),
    .count(floating_count)
  );

  // Waveform records, sampled mid-cycle
  int  en_low_cycles;
  int  hold_cycles;
  int  busy_select_cycles;
  int  multi_select_cycles = 0;
  bit  hold_seen;
  bit  ready_fell_in_hold;
  real en_rise_ns;
  real ready_rise_ns;

  always @(negedge clk) begin
    if (bgr_en === 1'b0) en_low_cycles++;
    if (inj_off === 1'b1) begin
      hold_cycles++;
      hold_seen = 1'b1;
      if (ready !== 1'b1) ready_fell_in_hold = 1'b1;
    end
    if (busy === 1'b1 && selects !== 3'b000) busy_select_cycles++;
    if ($isunknown(selects) || $countones(selects) > 1) multi_select_cycles++;
  end

  always @(posedge bgr_en) en_rise_ns = $realtime;
  always @(posedge ready) ready_rise_ns = $realtime;

  // Bench cycle limit
  always @(posedge clk) begin
    cycles++;
    if (cycles > BenchLimit) begin
      failures++;
      $display("FAIL  bench stopped at its limit of %0d cycles", BenchLimit);
      $display("failures = %0d", failures);
      $finish;
    end
  end

  // Check helpers

  task automatic check(input bit ok, input string what);
    checks++;
    if (ok) begin
      $display("ok    %s", what);
    end else begin
      failures++;
      $display("FAIL  %s", what);
    end
  endtask

  task automatic clear_records();
    en_low_cycles      = 0;
    hold_cycles        = 0;
    busy_select_cycles = 0;
    hold_seen          = 1'b0;
    ready_fell_in_hold = 1'b0;
    en_rise_ns         = -1.0;
    ready_rise_ns      = -1.0;
  endtask

  task automatic apply_reset();
    @(negedge clk) rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
  endtask

  task automatic insert_part(input int part);
    @(negedge clk) socket = part;
    repeat (4) @(negedge clk);
  endtask

  // Pulse start and wait for done, at most TestLimit cycles
  task automatic run_test(output bit finished, output int test_cycles);
    clear_records();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    test_cycles = 1;
    while (done !== 1'b1 && test_cycles < TestLimit) begin
      @(negedge clk);
      test_cycles++;
    end
    finished = done === 1'b1 && busy === 1'b0;
  endtask

  // Pulse start and wait until the test is halfway through its hold check
  task automatic start_to_hold_check();
    int wait_cycles;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    wait_cycles = 0;
    while (inj_off !== 1'b1 && wait_cycles < TestLimit) begin
      @(negedge clk);
      wait_cycles++;
    end
    repeat (HoldCycles / 2) @(negedge clk);
  endtask

  // Product mode outputs of one controller
  task automatic check_product(input string name, input logic en_seen, input logic inj_seen,
                               input logic [2:0] selects_seen, input logic busy_seen);
    check(en_seen === idle_en_req && inj_seen === 1'b0 && selects_seen === 3'b000
          && busy_seen === 1'b0,
          $sformatf("%s: en_req %b tsel %0d gives bgr_en %b inj_off %b selects %b busy %b",
                    name, idle_en_req, idle_tsel, en_seen, inj_seen, selects_seen, busy_seen));
  endtask

  task automatic sweep_product(input bit floating_clock, input string name);
    for (int step = 0; step < 8; step++) begin
      idle_en_req = step[0];
      idle_tsel   = step[2:1];
      idle_start  = step[1];
      idle_ready  = step[2];
      #7;
      if (!floating_clock)
        check_product(name, stopped_bgr_en, stopped_inj_off,
                      {stopped_vref, stopped_vbe, stopped_ptat}, stopped_busy);
      else
        check_product(name, floating_bgr_en, floating_inj_off,
                      {floating_vref, floating_vbe, floating_ptat}, floating_busy);
    end
  endtask

  // Report of a finished test on a good part
  task automatic check_good(input string corner, input bit finished, input int test_cycles);
    real delay_ns;
    real counted_ns;

    delay_ns   = ready_rise_ns - en_rise_ns;
    counted_ns = count * PeriodNs;
    check(finished, $sformatf("%s: test done after %0d cycles", corner, test_cycles));
    check(pass === 1'b1, $sformatf("%s: pass %b", corner, pass));
    check(en_low_cycles == OffCycles,
          $sformatf("%s: EN low for %0d cycles", corner, en_low_cycles));
    check(hold_cycles == HoldCycles,
          $sformatf("%s: INJ_OFF high for %0d cycles", corner, hold_cycles));
    check(!ready_fell_in_hold, $sformatf("%s: READY high through the hold check", corner));
    check(inj_off === 1'b0, $sformatf("%s: INJ_OFF low after the test", corner));
    check(busy_select_cycles == 0,
          $sformatf("%s: selects low during the test (tsel %0d, %0d cycles with one high)",
                    corner, tsel, busy_select_cycles));
    check(en_rise_ns > 0.0 && ready_rise_ns > en_rise_ns
          && counted_ns >= delay_ns && counted_ns <= delay_ns + 3.0 * PeriodNs,
          $sformatf("%s: count %0d (%.0f ns) against a start-up delay of %.0f ns",
                    corner, count, counted_ns, delay_ns));
  endtask

  // Report of a finished test on a dead part
  task automatic check_dead(input string part, input bit finished, input int test_cycles);
    check(finished, $sformatf("%s: test done after %0d cycles", part, test_cycles));
    check(pass === 1'b0, $sformatf("%s: pass %b", part, pass));
    check(inj_off === 1'b0, $sformatf("%s: INJ_OFF low after the test", part));
    check(busy_select_cycles == 0, $sformatf("%s: selects low during the test", part));
  endtask

  initial begin
    bit    finished;
    int    test_cycles;
    int    wait_cycles;
    string corner;

    // Clock stopped, flops unknown, product mode
    $display("== product mode, clock stopped and no reset");
    check($isunknown(stopped.drop_en) && $isunknown(stopped.force_off)
          && $isunknown(stopped.select) && $isunknown(stopped.state),
          "stopped: flops unknown before the sweep");
    sweep_product(1'b0, "stopped");
    check($isunknown(floating.drop_en) && $isunknown(floating.force_off)
          && $isunknown(floating.select),
          "floating: flops unknown with clk and rst_n unknown");
    sweep_product(1'b1, "floating");

    // Forced flops, product mode
    $display("== product mode, flops forced to their test values");
    force stopped.drop_en   = 1'b1;
    force stopped.force_off = 1'b1;
    force stopped.select    = 3'b111;
    force stopped.state     = stopped.HoldCheck;
    sweep_product(1'b0, "stopped, flops forced high");
    force stopped.drop_en   = 1'b0;
    force stopped.force_off = 1'b0;
    force stopped.select    = 3'b000;
    force stopped.state     = stopped.Idle;
    sweep_product(1'b0, "stopped, flops forced low");
    release stopped.drop_en;
    release stopped.force_off;
    release stopped.select;
    release stopped.state;

    // Product mode with the clock running
    $display("== product mode after reset, clock running");
    apply_reset();
    for (int step = 0; step < 8; step++) begin
      @(negedge clk);
      en_req = step[0];
      tsel   = step[2:1];
      start  = step[1];
      repeat (3) @(negedge clk);
      check(bgr_en === en_req && inj_off === 1'b0 && selects === 3'b000
            && busy === 1'b0,
            $sformatf("running: en_req %b tsel %0d gives bgr_en %b inj_off %b selects %b",
                      en_req, tsel, bgr_en, inj_off, selects));
    end
    start  = 1'b0;
    en_req = 1'b0;

    // Select decode in test mode
    $display("== select decode, test mode idle");
    test_en = 1'b1;
    for (int value = 0; value < 4; value++) begin
      @(negedge clk) tsel = value[1:0];
      repeat (2) @(negedge clk);
      check(selects === (value == 0 ? 3'b000 : 3'b001 << (value - 1))
            && bgr_en === 1'b1 && inj_off === 1'b0 && busy === 1'b0,
            $sformatf("tsel %0d gives selects %b (vref vbe ptat), bgr_en %b, inj_off %b",
                      value, selects, bgr_en, inj_off));
    end

    // Good parts at each corner
    for (int part = SocketTt; part <= SocketFast; part++) begin
      corner = part == SocketTt ? "tt" : part == SocketSlow ? "slow" : "fast";
      insert_part(part);
      $display("== good part, %s, %.2f V, %.0f C", corner,
               part == SocketTt ? vdd_tt : part == SocketSlow ? vdd_slow : vdd_fast,
               part == SocketTt ? temp_tt : part == SocketSlow ? temp_slow : temp_fast);
      repeat (OffCycles) @(negedge clk);
      tsel = 2'(part + 1);
      run_test(finished, test_cycles);
      check_good(corner, finished, test_cycles);
      repeat (2) @(negedge clk);
      check(selects === 3'b001 << part,
            $sformatf("%s: tsel %0d selects again after the test", corner, tsel));
    end

    // READY stuck high
    $display("== READY stuck high");
    insert_part(SocketStuck);
    run_test(finished, test_cycles);
    check_dead("stuck", finished, test_cycles);
    check(!hold_seen && count === 12'd0,
          $sformatf("stuck: fails at the end of EN low, count %0d, INJ_OFF raised %b",
                    count, hold_seen));
    check(test_cycles <= OffCycles + 4,
          $sformatf("stuck: done %0d cycles after start", test_cycles));

    // Reference that never starts
    $display("== reference that never starts");
    insert_part(SocketDead);
    run_test(finished, test_cycles);
    check_dead("never starts", finished, test_cycles);
    check(count === 12'(CountLimit) && !hold_seen,
          $sformatf("never starts: time-out reports count %0d, INJ_OFF raised %b",
                    count, hold_seen));

    // Reference that collapses with the injector forced off
    $display("== reference that collapses with the injector off");
    insert_part(SocketCollapse);
    run_test(finished, test_cycles);
    check_dead("collapses", finished, test_cycles);
    check(hold_seen && ready_fell_in_hold && hold_cycles < HoldCycles,
          $sformatf("collapses: READY fell in the hold check, INJ_OFF high %0d cycles",
                    hold_cycles));

    // Reset in the middle of a test
    $display("== reset during a test");
    insert_part(SocketTt);
    tsel = 2'd2;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (OffCycles / 2) @(negedge clk);
    check(busy === 1'b1 && bgr_en === 1'b0, "reset: test in progress with EN low");
    rst_n = 1'b0;
    #1;
    check(busy === 1'b0 && bgr_en === 1'b1 && inj_off === 1'b0
          && selects === 3'b000 && done === 1'b0 && pass === 1'b0
          && count === 12'd0,
          $sformatf("reset with EN low: busy %b bgr_en %b inj_off %b selects %b done %b pass %b count %0d",
                    busy, bgr_en, inj_off, selects, done, pass, count));
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (OffCycles) @(negedge clk);
    start_to_hold_check();
    check(busy === 1'b1 && inj_off === 1'b1, "reset: test in its hold check");
    rst_n = 1'b0;
    #1;
    check(busy === 1'b0 && bgr_en === 1'b1 && inj_off === 1'b0 && done === 1'b0
          && pass === 1'b0,
          $sformatf("reset in the hold check: busy %b bgr_en %b inj_off %b done %b pass %b",
                    busy, bgr_en, inj_off, done, pass));
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    check(busy === 1'b0 && done === 1'b0, "reset: no test starts on release");
    run_test(finished, test_cycles);
    check(finished && pass === 1'b1,
          $sformatf("reset: next test passes, pass %b count %0d", pass, count));

    // test_en falling during a test
    $display("== test_en falling during a test");
    en_req = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (OffCycles / 2) @(negedge clk);
    test_en = 1'b0;
    #1;
    check(bgr_en === 1'b1 && inj_off === 1'b0 && busy === 1'b0
          && selects === 3'b000,
          $sformatf("test_en low with EN dropped: bgr_en %b follows en_req, inj_off %b busy %b",
                    bgr_en, inj_off, busy));
    en_req = 1'b0;
    #1;
    check(bgr_en === 1'b0, "test_en low: bgr_en follows en_req to 0");
    en_req = 1'b1;
    repeat (4) @(negedge clk);
    test_en = 1'b1;
    repeat (OffCycles) @(negedge clk);
    check(busy === 1'b0 && done === 1'b0 && bgr_en === 1'b1,
          "test_en back high: controller idle, no stale result");
    start_to_hold_check();
    check(inj_off === 1'b1, "test_en: test reached its hold check");
    test_en = 1'b0;
    #1;
    check(bgr_en === 1'b1 && inj_off === 1'b0 && busy === 1'b0,
          $sformatf("test_en low in the hold check: bgr_en %b inj_off %b busy %b",
                    bgr_en, inj_off, busy));
    repeat (4) @(negedge clk);
    test_en = 1'b1;
    en_req  = 1'b0;
    repeat (OffCycles) @(negedge clk);
    run_test(finished, test_cycles);
    check(finished && pass === 1'b1,
          $sformatf("test_en: next test passes, pass %b count %0d", pass, count));

    // Start held high runs one test
    $display("== start held high");
    clear_records();
    @(negedge clk) start = 1'b1;
    @(negedge clk);
    wait_cycles = 1;
    while (done !== 1'b1 && wait_cycles < TestLimit) begin
      @(negedge clk);
      wait_cycles++;
    end
    repeat (OffCycles) @(negedge clk);
    check(done === 1'b1 && pass === 1'b1 && busy === 1'b0 && en_low_cycles == OffCycles,
          $sformatf("start held: one test, pass %b, then idle with EN low %0d cycles",
                    pass, en_low_cycles));
    start = 1'b0;

    // Select rule over the whole run
    check(multi_select_cycles == 0,
          $sformatf("at most one select in every cycle (%0d cycles broke it)",
                    multi_select_cycles));

    $display("%0d checks run", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
