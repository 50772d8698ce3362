// Test controller reset test
`timescale 1ns/1ps

module ctrl_reset;

  localparam real PeriodNs   = 20.0;
  localparam int  OffCycles  = 1024;
  localparam int  HoldCycles = 256;
  localparam int  CountLimit = 4095;
  localparam int  StepLimit  = OffCycles + CountLimit + HoldCycles + 64;
  localparam int  Outputs    = 20;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        test_en = 1'b1;
  logic        start = 1'b0;
  logic [1:0]  tsel = 2'd2;
  logic        en_req = 1'b1;
  logic        ready = 1'b0;
  logic        bgr_en;
  logic        inj_off;
  logic        s_ptat;
  logic        s_vbe;
  logic        s_vref;
  logic        busy;
  logic        done;
  logic        pass;
  logic [11:0] count;

  logic [Outputs-1:0] outputs;
  logic [Outputs-1:0] unknown_bits = '0;
  int                 phase_unknown;
  int                 phase_cycles;
  bit                 checking = 1'b0;
  int                 unknown_outputs;

  // Output bits, count first
  assign outputs = {count, pass, done, busy, s_vref, s_vbe, s_ptat, inj_off, bgr_en};

  always #(PeriodNs / 2.0) clk = !clk;

  arcrest_ctrl dut (
    .clk(clk), .rst_n(rst_n), .test_en(test_en), .start(start), .tsel(tsel),
    .en_req(en_req), .ready(ready), .bgr_en(bgr_en), .inj_off(inj_off),
    .s_ptat(s_ptat), .s_vbe(s_vbe), .s_vref(s_vref), .busy(busy), .done(done),
    .pass(pass), .count(count)
  );

  // Sample every output bit after each edge
  always @(clk) begin
    #1;
    if (checking) begin
      phase_cycles++;
      for (int bit_index = 0; bit_index < Outputs; bit_index++) begin
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
          unknown_bits[bit_index] = 1'b1;
          phase_unknown++;
        end
      end
    end
  end

  task automatic begin_phase();
    phase_unknown = 0;
    phase_cycles  = 0;
  endtask

  task automatic end_phase(input string name);
    $display("%-40s %5d samples, %0d unknown output bits", name, phase_cycles, phase_unknown);
  endtask

  // Stop without a figure when a state cannot be reached
  task automatic unreached(input string name);
    $display("ERROR state not reached: %s", name);
    $fatal(1, "reset test incomplete");
  endtask

  // Pulse start in test mode
  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  // Wait until the outputs show the wanted state, at most StepLimit cycles
  task automatic wait_for(input logic [2:0] wanted, input string name);
    int steps;
    steps = 0;
    while ({busy, bgr_en, inj_off} !== wanted && steps < StepLimit) begin
      @(negedge clk);
      steps++;
    end
    if ({busy, bgr_en, inj_off} !== wanted) unreached(name);
  endtask

  task automatic wait_done(input string name);
    int steps;
    steps = 0;
    while (!(done === 1'b1 && busy === 1'b0) && steps < StepLimit) begin
      @(negedge clk);
      steps++;
    end
    if (done !== 1'b1) unreached(name);
  endtask

  initial begin
    // Reset in test mode with defined inputs and the clock running
    #5 rst_n = 1'b0;
    checking = 1'b1;
    begin_phase();
    repeat (8) @(negedge clk);
    end_phase("reset held, test mode");
    rst_n = 1'b1;

    begin_phase();
    for (int value = 0; value < 4; value++) begin
      tsel = value[1:0];
      repeat (4) @(negedge clk);
    end
    end_phase("idle, test mode, each tsel");

    begin_phase();
    test_en = 1'b0;
    repeat (4) @(negedge clk);
    en_req = 1'b0;
    repeat (4) @(negedge clk);
    en_req = 1'b1;
    repeat (4) @(negedge clk);
    test_en = 1'b1;
    repeat (4) @(negedge clk);
    end_phase("idle, product mode");

    // Passing test through every state
    en_req = 1'b0;
    pulse_start();
    begin_phase();
    wait_for(3'b100, "EN low");
    repeat (OffCycles - 8) @(negedge clk);
    end_phase("EN low");

    begin_phase();
    wait_for(3'b110, "counting");
    repeat (40) @(negedge clk);
    ready = 1'b1;
    end_phase("counting");

    begin_phase();
    wait_for(3'b111, "hold check");
    wait_done("pass");
    end_phase("hold check");

    begin_phase();
    if (pass !== 1'b1) unreached("pass");
    repeat (16) @(negedge clk);
    end_phase("done with pass");

    // READY still high at the end of EN low
    pulse_start();
    begin_phase();
    wait_done("fail at the end of EN low");
    repeat (16) @(negedge clk);
    end_phase("EN low and done, READY stuck high");

    // Time-out
    ready = 1'b0;
    pulse_start();
    begin_phase();
    wait_for(3'b110, "counting to the time-out");
    wait_done("time-out");
    if (count !== 12'(CountLimit)) unreached("time-out count");
    repeat (16) @(negedge clk);
    end_phase("counting and done, time-out");

    // READY falling in the hold check
    pulse_start();
    wait_for(3'b110, "counting before a collapse");
    repeat (30) @(negedge clk);
    ready = 1'b1;
    begin_phase();
    wait_for(3'b111, "hold check before a collapse");
    repeat (40) @(negedge clk);
    ready = 1'b0;
    wait_done("collapse");
    repeat (16) @(negedge clk);
    end_phase("hold check and done, READY fell");

    // Reset during a test
    pulse_start();
    repeat (100) @(negedge clk);
    begin_phase();
    rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (16) @(negedge clk);
    end_phase("reset during EN low");

    checking = 1'b0;
    unknown_outputs = 0;
    for (int bit_index = 0; bit_index < Outputs; bit_index++)
      if (unknown_bits[bit_index]) unknown_outputs++;
    $display("unknown output bits: %b (count pass done busy s_vref s_vbe s_ptat inj_off bgr_en)",
             unknown_bits);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
