// Arcrest controller on the transistors

`timescale 1ns/1ps

module arcrest_ctrl_cosim #(
  parameter real StartNs = 30000.0
) (
  input  logic        ready,
  output logic        bgr_en,
  output logic        inj_off,
  output logic        s_ptat,
  output logic        s_vbe,
  output logic        s_vref,
  output logic        busy,
  output logic        done,
  output logic        pass,
  output logic [11:0] count
);

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test_en = 1'b1;
  logic       start = 1'b0;
  logic [1:0] tsel = 2'd0;
  logic       en_req = 1'b0;

  // Tester clock, 50 MHz
  always #10 clk = !clk;

  // Tester sequence: reset, then one start command once the reference has settled
  initial begin
    #1000;
    @(negedge clk) rst_n = 1'b1;
    #(StartNs - 1000.0);
    @(negedge clk) start = 1'b1;
    repeat (4) @(negedge clk);
    start = 1'b0;
  end

  arcrest_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .test_en(test_en), .start(start), .tsel(tsel),
    .en_req(en_req), .ready(ready),
    .bgr_en(bgr_en), .inj_off(inj_off), .s_ptat(s_ptat), .s_vbe(s_vbe), .s_vref(s_vref),
    .busy(busy), .done(done), .pass(pass), .count(count)
  );

endmodule
