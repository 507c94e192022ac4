module sith_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic       ph,
  input  logic       bias_ready,
  output logic [5:0] code,
  output logic       trim,
  output logic       crst,
  output logic       done,
  output logic       rail
);

  typedef enum logic [1:0] {SETTLE, SEARCH, FINISHED} state_t;

  localparam int SettleClocks = 8;
  localparam int BitClocks = 6;
  localparam int ReadyClocks = 2;
  localparam int WaitClocks = 128;

  logic       sync_first;
  logic       run;
  logic       ready_first;
  logic       ready_sync;
  logic [4:0] ready_count;
  logic       biased;
  logic [6:0] wait_count;
  logic       wait_over;
  logic       bias_lost;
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

  // bias-ready synchronizer and hold-off
  // sith_bias raises bias_ready once the bias lines have stopped moving. In
  // the powerup bench at 25 MHz the lines were within 0.25 mV 3.8 clocks
  // before that rise at ss and 0.4 clocks after it at ff, and CRST falls
  // about ReadyClocks + 4.3 clocks after it, two for the synchronizer, one to
  // decide and one more for CRST. With 2 the search starts about 6 clocks
  // after the lines at ff. The hold-off runs beside the settling count, so
  // it costs no time while it is shorter.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ready_first <= 1'b0;
      ready_sync <= 1'b0;
    end else if (tick) begin
      // an x or z bias_ready reads as 0, as cmp does
      if (bias_ready == 1'b1) ready_first <= 1'b1;
      else ready_first <= 1'b0;
      ready_sync <= ready_first;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ready_count <= 5'd0;
    else if (!ready_sync) ready_count <= 5'd0;
    else if (tick && !biased) ready_count <= ready_count + 5'd1;
  end

  // ready_sync is part of biased: with a count as short as the synchronizer,
  // a count that filled just before a one-tick glitch reached ready_sync
  // would otherwise start the search on the edge that clears it
  assign biased = ready_sync && ready_count == 5'(ReadyClocks);

  // A reference that never arrives ends the wait with rail after WaitClocks.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) wait_count <= 7'd0;
    else if (run && tick && state == SETTLE && !biased && !wait_over) wait_count <= wait_count + 7'd1;
  end

  assign wait_over = wait_count == 7'(WaitClocks - 1);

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
  assign bias_lost = run && tick && ((state == SEARCH && !ready_sync) || (state == SETTLE && wait_over));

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
          if (bias_lost) begin
            state <= FINISHED;
            done <= 1'b1;
            rail <= 1'b1;
          end else if (count >= 4'(SettleClocks - 1) && biased && !ph_q) begin
            state <= SEARCH;
            count <= 4'd0;
          end else if (count < 4'(SettleClocks)) begin
            count <= count + 4'd1;
          end
        end

        SEARCH: begin
          crst <= 1'b0;
          count <= count + 4'd1;
          if (bias_lost) begin
            // bias lost during the search, the code is left where it is
            state <= FINISHED;
            crst <= 1'b1;
            done <= 1'b1;
            rail <= 1'b1;
          end else if (bit_end) begin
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
    else if (tick) trim <= sync_first && !done && !finish && !bias_lost;
  end

endmodule
