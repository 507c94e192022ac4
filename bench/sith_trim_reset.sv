`timescale 1ns / 1ps

module sith_trim_reset;

  localparam real Period = 40.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cmp = 1'bx;
  logic ph = 1'bx;
  logic bias_ready = 1'bx;
  logic ph_running = 1'b0;
  logic [5:0] code;
  logic trim, crst, done, rail;

  sith_trim dut (.clk, .rst_n, .cmp, .ph, .bias_ready, .code, .trim, .crst, .done, .rail);

  initial forever begin
    clk = 1'b1;
    #(Period / 2) clk = 1'b0;
    #(Period / 2);
  end

  // ph follows the cell phase a little after each rising edge, as the clock
  // generator's does, once it runs
  always @(posedge clk)
    if (ph_running) ph <= #0.3 (ph === 1'b1) ? 1'b0 : 1'b1;

  int unknowns = 0;
  int points = 0;
  string labels [10] = '{"rail", "done", "crst", "trim", "code[0]", "code[1]", "code[2]", "code[3]", "code[4]", "code[5]"};

  task automatic check_point(input string where);
    logic [9:0] outputs;
    string names;
    int count;
    outputs = {code, trim, crst, done, rail};
    names = "";
    count = 0;
    for (int index = 0; index < 10; index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
        count++;
        names = {names, " ", labels[index]};
      end
    points++;
    unknowns += count;
    if (count > 0) $display("unknown %s:%s", where, names);
  endtask

  task automatic clocks_after(input int count, input string where);
    for (int index = 1; index <= count; index++) begin
      @(posedge clk);
      #1;
      check_point($sformatf("%s, clock %0d", where, index));
    end
  endtask

  initial begin
    // clock running, cmp and ph unknown, before reset
    repeat (3) @(posedge clk);

    // asserted between edges, checked before the next edge
    #(0.35 * Period) rst_n = 1'b0;
    #0.1 check_point("reset asserted, before any edge");
    clocks_after(3, "in reset");

    // released while cmp is still x, with ph running
    @(posedge clk);
    #(0.25 * Period) rst_n = 1'b1;
    ph_running = 1'b1;
    bias_ready = 1'b1;
    #0.1 check_point("released");
    clocks_after(12, "after release");
    repeat (20) @(posedge clk);
    clocks_after(20, "late in the search");

    // asserted again during a search, with ph unknown again
    @(posedge clk);
    #(0.7 * Period);
    ph_running = 1'b0;
    ph = 1'bx;
    rst_n = 1'b0;
    #0.1 check_point("asserted in the search, before any edge");
    clocks_after(2, "in the second reset");
    @(posedge clk);
    #(0.6 * Period) rst_n = 1'b1;
    ph_running = 1'b1;
    clocks_after(50, "after the second release");

    $display("check points %0d", points);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
