module sith_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic       ph,
  output logic [5:0] code,
  output logic       trim,
  output logic       crst,
  output logic       done,
  output logic       rail
);

  typedef enum logic [1:0] {SETTLE, SEARCH, FINISHED} state_t;

  localparam int SettleClocks = 8;
  localparam int BitClocks = 6;

  logic       sync_first;
  logic       run;
  logic       ph_q;
  logic       tick;
  logic       cmp_q;
  state_t     state;
  logic [3:0] count;
  logic [2:0] bit_index;
  logic [5:0] trial;
  logic [5:0] code_next;
  logic       bit_end;
  logic       finish;

  // ph toggles once per clock period, shortly after the edge. Every register
  // that counts clocks advances only on a tick, where ph differs from its
  // value at the last edge, so a clock edge that arrives twice in one period
  // moves it once. ph_q follows ph through reset too, so that the first edge
  // after release is a tick whatever the divider's phase.
  always_ff @(posedge clk) ph_q <= ph;

  assign tick = ph ^ ph_q;

  // reset release synchronizer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_first <= 1'b0;
      run <= 1'b0;
    end else if (tick) begin
      sync_first <= 1'b1;
      run <= sync_first;
    end
  end

  // The comparator latch decides at the rising edge, so it is read at the
  // falling edge. Comparing against 1 makes an x or z input read as 0.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) cmp_q <= 1'b0;
    else if (cmp == 1'b1) cmp_q <= 1'b1;
    else cmp_q <= 1'b0;
  end

  // trial bit decision
  assign trial = 6'b000001 << bit_index;
  assign bit_end = tick && (state == SEARCH) && (count == 4'(BitClocks - 1));
  assign finish = bit_end && (bit_index == 3'd0);

  always_comb begin
    code_next = code & ~trial;
    if (!cmp_q) code_next = code_next | trial;
    code_next = code_next | (trial >> 1);
  end

  // sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SETTLE;
      count <= 4'd0;
      bit_index <= 3'd5;
      code <= 6'b100000;
      crst <= 1'b1;
      done <= 1'b0;
      rail <= 1'b0;
    end else if (run && tick) begin
      case (state)
        SETTLE: begin
          // hold the last settling clock until ph reads 0, so every bit
          // starts in the same cell phase
          if (count >= 4'(SettleClocks - 1) && !ph_q) begin
            state <= SEARCH;
            count <= 4'd0;
          end else if (count < 4'(SettleClocks)) begin
            count <= count + 4'd1;
          end
        end

        SEARCH: begin
          crst <= 1'b0;
          count <= count + 4'd1;
          if (bit_end) begin
            code <= code_next;
            count <= 4'd0;
            crst <= 1'b1;
            bit_index <= bit_index - 3'd1;
            if (finish) begin
              state <= FINISHED;
              done <= 1'b1;
              rail <= (code_next == 6'd0) || (code_next == 6'd63);
            end
          end
        end

        default: ;
      endcase
    end
  end

  // Trim is a second stage beside run, so it rises on the same edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) trim <= 1'b0;
    else if (tick) trim <= sync_first && !done && !finish;
  end

endmodule
