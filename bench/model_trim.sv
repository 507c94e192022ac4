`timescale 1ns / 1ps

module model_trim;

  real fclk = 25e6;
  real period;
  int trims = 1000;
  int seed = 1;
  string path = "model_trim.txt";

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic ph, cmp, trim, crst, done, rail;
  logic [5:0] code;
  real iin = 0.0;
  real iout;

  sith_model model (.clk, .trim, .crst, .code, .iin, .ph, .cmp, .iout);
  sith_trim logic_block (.clk, .rst_n, .cmp, .ph, .bias_ready(1'b1), .code, .trim, .crst, .done, .rail);

  // offsets drawn evenly over the dac's reach, a cell-to-cell spread of up to 1 ua
  int file;
  real centre, spread, shift, fitted_a, fitted_b;
  int clocks;
  initial begin
    void'($value$plusargs("fclk=%f", fclk));
    void'($value$plusargs("trims=%d", trims));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("out=%s", path));
    period = 1e9 / fclk;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_trim: cannot write %s", path);
    $fwrite(file, "offset spread code clocks rail residual best best_residual\n");
    fork
      forever begin
        clk = 1'b1;
        #(period / 2) clk = 1'b0;
        #(period / 2);
      end
    join_none
    #1;
    fitted_a = model.offset_a;
    fitted_b = model.offset_b;
    for (int run = 0; run < trims; run++) begin
      int best;
      centre = -model.dac(6'd63) + (model.dac(6'd63) - model.dac(6'd0)) * $dist_uniform(seed, 0, 1000000) / 1e6;
      spread = $dist_uniform(seed, -500000, 500000) / 1e6;
      rst_n = 1'b0;
      @(negedge clk);
      // move the fitted cell offsets so that their mean at zero input is centre
      model.offset_a = fitted_a;
      model.offset_b = fitted_b;
      shift = centre - (model.zero_output(6'd0) - model.dac(6'd0));
      model.offset_a = fitted_a + shift + spread;
      model.offset_b = fitted_b + shift - spread;
      // release on either phase of the divider
      repeat (8 + run % 2) @(posedge clk);
      #(0.25 * period) rst_n = 1'b1;
      clocks = 0;
      while (!done && clocks < 100) begin
        @(posedge clk);
        #0.1 clocks++;
      end
      best = 0;
      for (int value = 1; value < 64; value++)
        if ($abs(model.zero_output(6'(value))) < $abs(model.zero_output(6'(best)))) best = value;
      $fwrite(file, "%.6f %.6f %0d %0d %0d %.6f %0d %.6f\n", model.zero_output(6'd0) - model.dac(6'd0), spread, code, clocks,
              rail, model.zero_output(code), best, model.zero_output(6'(best)));
    end
    $fclose(file);
    $finish;
  end

endmodule
