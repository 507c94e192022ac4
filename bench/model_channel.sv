`timescale 1ns / 1ps

module model_channel;

  localparam real Pi = 3.14159265358979;
  localparam real Step = 0.1;

  real fclk = 25e6;
  real period;
  int record = 4096;
  int cycles = 83;
  string path = "model_channel.txt";

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic ph, cmp, trim, crst, done, rail;
  logic [5:0] code;
  real iin = 0.0;
  real iout;

  sith_model model (.clk, .trim, .crst, .code, .iin, .ph, .cmp, .iout);
  sith_trim logic_block (.clk, .rst_n, .cmp, .ph, .bias_ready(1'b1), .code, .trim, .crst, .done, .rail);

  // stimulus in uA against time in ns; segments start at clock edges
  real sine_start, sine_stop, record_start, record_stop;

  function automatic real stimulus(real now);
    if (now >= record_start && now < record_stop)
      return 50.0 * (1.0 - $cos(2.0 * Pi * cycles / (record * period) * (now - record_start)));
    if (now >= sine_start && now < sine_stop)
      return 50.0 * (1.0 - $cos(2.0 * Pi * 500e3 * 1e-9 * (now - sine_start)));
    return 0.0;
  endfunction

  always #(Step) iin = stimulus($realtime);

  // opening edge: note the input; end of hold: the output over the last 2 ns
  // before the next edge, less 1 ns
  int file;
  always @(posedge clk) begin : sample
    real opened, input_value;
    string segment;
    opened = $realtime;
    input_value = stimulus(opened);
    if (opened >= sine_start + 2 * period && opened < sine_start + 2 * period + 2000.0) segment = "period";
    else if (opened >= record_start && opened < record_stop) segment = "record";
    else if (!done) segment = "trim";
    else segment = "idle";
    #(period - 2.0);
    $fwrite(file, "%s %.4f %.9f %.9f %0d %0d\n", segment, opened, input_value, iout, code, done);
  end

  initial begin
    void'($value$plusargs("fclk=%f", fclk));
    void'($value$plusargs("record=%d", record));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("out=%s", path));
    period = 1e9 / fclk;
    sine_start = 58 * period;  // as bench/channel.spice, 2.75 clocks or more after DONE
    sine_stop = sine_start + 2 * period + 2000.0 + 2 * period;
    record_start = sine_stop + 4 * period;
    record_stop = record_start + record * period;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_channel: cannot write %s", path);
    $fwrite(file, "segment opened stimulus held code done\n");
    fork
      forever begin
        clk = 1'b1;
        #(period / 2) clk = 1'b0;
        #(period / 2);
      end
      begin
        #(8.25 * period) rst_n = 1'b1;
      end
    join_none
    #(record_stop + 2 * period);
    if (!done) $fatal(1, "model_channel: the trim did not finish");
    $fclose(file);
    $finish;
  end

endmodule
