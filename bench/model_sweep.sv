`timescale 1ns / 1ps

module model_sweep;

  real fclk = 25e6;
  real period;
  int levels = 1001;
  string path = "model_sweep.txt";

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic ph, cmp, trim, crst, done, rail;
  logic [5:0] code;
  real iin = 0.0;
  real iout;

  sith_model model (.clk, .trim, .crst, .code, .iin, .ph, .cmp, .iout);
  sith_trim logic_block (.clk, .rst_n, .cmp, .ph, .bias_ready(1'b1), .code, .trim, .crst, .done, .rail);

  // each level for three clocks, read from both cells in its last two
  int file;
  initial begin
    void'($value$plusargs("fclk=%f", fclk));
    void'($value$plusargs("levels=%d", levels));
    void'($value$plusargs("out=%s", path));
    period = 1e9 / fclk;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_sweep: cannot write %s", path);
    $fwrite(file, "level held code\n");
    fork
      forever begin
        clk = 1'b1;
        #(period / 2) clk = 1'b0;
        #(period / 2);
      end
    join_none
    #(8.25 * period) rst_n = 1'b1;
    wait (done);
    @(posedge clk);
    for (int level = 0; level < levels; level++) begin
      iin = 100.0 * level / (levels - 1);
      repeat (2) @(posedge clk);
      repeat (2) begin
        @(posedge clk);
        #(period - 2.0);
        $fwrite(file, "%.6f %.9f %0d\n", iin, iout, code);
      end
    end
    $fclose(file);
    $finish;
  end

endmodule
