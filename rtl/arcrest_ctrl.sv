// Arcrest test controller

module arcrest_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        test_en,
  input  logic        start,
  input  logic [1:0]  tsel,
  input  logic        en_req,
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

  localparam int unsigned OffCycles   = 1024;
  localparam int unsigned HoldCycles  = 256;
  localparam logic [11:0] CountLimit  = 12'd4095;

  typedef enum logic [1:0] {
    Idle,
    EnableLow,
    Counting,
    HoldCheck
  } state_t;

  state_t      state;
  logic [9:0]  timer;
  logic        ready_meta;
  logic        ready_sync;
  logic        start_last;
  logic        drop_en;
  logic        force_off;
  logic [2:0]  select;

  // Two-flop synchroniser on READY, which the reference raises without the tester clock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ready_meta <= 1'b0;
      ready_sync <= 1'b0;
    end else begin
      ready_meta <= ready;
      ready_sync <= ready_meta;
    end
  end

  // Test sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= Idle;
      timer      <= '0;
      start_last <= 1'b0;
      drop_en    <= 1'b0;
      force_off  <= 1'b0;
      select     <= '0;
      done       <= 1'b0;
      pass       <= 1'b0;
      count      <= '0;
    end else if (!test_en) begin
      state      <= Idle;
      timer      <= '0;
      start_last <= 1'b0;
      drop_en    <= 1'b0;
      force_off  <= 1'b0;
      select     <= '0;
      done       <= 1'b0;
      pass       <= 1'b0;
      count      <= '0;
    end else begin
      start_last <= start;

      case (state)
        Idle: begin
          // Decode the tester's select, one at a time by construction
          select <= {tsel == 2'd3, tsel == 2'd2, tsel == 2'd1};

          if (start && !start_last) begin
            state   <= EnableLow;
            timer   <= '0;
            select  <= '0;
            drop_en <= 1'b1;
            done    <= 1'b0;
            pass    <= 1'b0;
            count   <= '0;
          end
        end

        EnableLow: begin
          timer <= timer + 10'd1;
          if (timer == 10'(OffCycles - 1)) begin
            drop_en <= 1'b0;
            // READY still high after EN low marks a stuck flag, so fail at once
            if (ready_sync) begin
              state <= Idle;
              done  <= 1'b1;
            end else begin
              state <= Counting;
            end
          end
        end

        Counting: begin
          // The count includes the two cycles of the synchroniser
          if (ready_sync) begin
            state     <= HoldCheck;
            timer     <= '0;
            force_off <= 1'b1;
          end else if (count == CountLimit) begin
            state <= Idle;
            done  <= 1'b1;
          end else begin
            count <= count + 12'd1;
          end
        end

        HoldCheck: begin
          timer <= timer + 10'd1;
          if (!ready_sync) begin
            state     <= Idle;
            force_off <= 1'b0;
            done      <= 1'b1;
          end else if (timer == 10'(HoldCycles - 1)) begin
            state     <= Idle;
            force_off <= 1'b0;
            done      <= 1'b1;
            pass      <= 1'b1;
          end
        end

        default: state <= Idle;
      endcase
    end
  end

  // Product mode reaches the reference through gates alone, because the tester clock is absent
  assign bgr_en  = test_en ? !drop_en : en_req;
  assign inj_off = test_en & force_off;
  assign s_ptat  = test_en & select[0];
  assign s_vbe   = test_en & select[1];
  assign s_vref  = test_en & select[2];
  assign busy    = test_en & (state != Idle);

endmodule
