`timescale 1ns / 1ps

// After the search, the final code is held for four clocks and then stepped
// through final-2 to final+2, four clocks each, so the bench can find the best
// code and see how soon after DONE the output is settled.
module sith_trim_sweep (
  input  logic [4:0] din,
  output logic [9:0] dout
);

  logic [5:0] code;
  logic       trim;
  logic       crst;
  logic       done;
  logic       rail;
  logic [5:0] step_clocks;
  logic [2:0] step;
  logic [6:0] forced;
  logic       ph_q;

  sith_trim search (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .cmp       (din[2]),
    .ph        (din[3]),
    .bias_ready(din[4]),
    .code      (code),
    .trim      (trim),
    .crst      (crst),
    .done      (done),
    .rail      (rail)
  );

  // steps advance on a change of ph, as the search does, so a clock edge
  // handed over twice does not shorten a code
  always_ff @(posedge din[0] or negedge din[1]) begin
    if (!din[1]) ph_q <= 1'b0;
    else ph_q <= din[3];
  end

  always_ff @(posedge din[0] or negedge din[1]) begin
    if (!din[1]) begin
      step_clocks <= '0;
      step <= '0;
    end else if (done && step < 3'd6 && (din[3] ^ ph_q)) begin
      if (step_clocks == 6'd3) begin
        step_clocks <= '0;
        step <= step + 3'd1;
      end else begin
        step_clocks <= step_clocks + 6'd1;
      end
    end
  end

  // step 0 is the final code, steps 1 to 5 are final-2 to final+2, clamped
  always_comb begin
    forced = {1'b0, code};
    if (done && step >= 3'd1 && step <= 3'd5)
      forced = {1'b0, code} + 7'(step) - 7'd3;
    // below 0 wraps and above 63 carries, both into bit 6
    if (forced[6])
      forced = {1'b0, code};
  end

  assign dout = {rail, done, crst, trim, forced[5:0]};

endmodule
