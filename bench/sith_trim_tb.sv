`timescale 1ns / 1ps

module sith_trim_tb;

  // A final code passes when its residual (mean held output at zero input
  // plus the DAC) is within Tolerance of the smallest residual, among the
  // codes that keep the bits forced by an unknown cmp. The comparator
  // threshold is half of bit 0 (0.060 uA), while the DAC step at the major
  // carry is 0.118 uA with the model's defaults, so there the search may end
  // on the neighbour that is up to 0.002 uA worse. At an exact code boundary both neighbours pass. RAIL must
  // be high when the final code is 0 or 63 and low otherwise.
  localparam real Tolerance = 0.01;
  localparam int MaxClocks = 64;

  // timing taken from the design, so a change of bit length needs no edit here
  int bit_clocks, settle_clocks, ready_clocks, wait_clocks, search_clocks;
  int timeout = 100;

  typedef enum {MODEL, UNKNOWN, FLOATING} source_t;

  real period = 40.0;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic bias_ready = 1'b1;
  logic ph, model_cmp, trim, crst, done, rail;
  logic [5:0] code;
  real iin = 0.0;
  real iout;
  wire cmp;

  // cmp into sith_trim: the model's, or forced to x or z
  source_t cmp_source = MODEL;
  assign cmp = (cmp_source == UNKNOWN) ? 1'bx : (cmp_source == FLOATING) ? 1'bz : model_cmp;

  // ngspice can hand the cosimulated logic a rising edge twice, 21 ps apart,
  // so the logic's clock can repeat each edge while the model's does not
  logic repeat_edges = 1'b0;
  logic echo = 1'b0;
  wire logic_clk = clk & ~echo;

  always @(posedge clk)
    if (repeat_edges) begin
      #0.010 echo = 1'b1;
      #0.011 echo = 1'b0;
    end

  sith_model model (.clk, .trim, .crst, .code, .iin, .ph, .cmp(model_cmp), .iout);
  sith_trim logic_block (.clk(logic_clk), .rst_n, .cmp, .ph, .bias_ready, .code, .trim, .crst, .done, .rail);

  initial forever begin
    clk = 1'b1;
    #(period / 2) clk = 1'b0;
    #(period / 2);
  end

  // no output may go unknown once reset has been asserted
  logic watch = 1'b0;
  logic unknown_seen = 1'b0;

  // $isunknown of a concatenation in an if condition is taken even when it
  // returns 0 in Icarus 13, so the check uses the reduction instead
  always @(clk, code, trim, crst, done, rail)
    if (watch && (^{code, trim, crst, done, rail}) === 1'bx) unknown_seen = 1'b1;

  // case state
  string label;
  int failures = 0;
  int case_failures;
  real mean_held;
  real offset_default_a, offset_default_b;
  int edge_count, start_edge, done_edge;
  logic [5:0] interrupted_code;
  logic trim_ok, code_ok;
  int trim_bad_edge, code_bad_edge;

  // bias_ready timing, in clocks from release: raised after ready_edge (before
  // release when negative), dropped after drop_edge when that is above 0, and
  // raised again after restore_edge when that is above 0
  int ready_edge = 0;
  int drop_edge = 0;
  int restore_edge = 0;

  // cmp override, in bits of the search counted from 0. A first bit of -1
  // starts it in reset, and a last bit of -1 ends it at the search start.
  source_t override_source;
  int override_first, override_last;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      case_failures++;
      $display("FAIL %s: %s", label, what);
    end
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real residual(input int value);
    return mean_held + model.dac(value[5:0]);
  endfunction

  // best code among those with (code & mask) == value
  function automatic int best_code(input int mask, input int value);
    int best;
    best = -1;
    for (int candidate = 0; candidate < 64; candidate++)
      if ((candidate & mask) == value)
        if (best < 0 || magnitude(residual(candidate)) < magnitude(residual(best))) best = candidate;
    return best;
  endfunction

  // held value of each cell at zero input, from iout at code 32 in reset
  task automatic read_cells(output real held_a, output real held_b);
    repeat (2) @(posedge clk);
    repeat (2) begin
      @(posedge clk);
      #(period / 4);
      // ph is high while cell a holds
      if (ph) held_a = iout - model.dac(6'd32);
      else held_b = iout - model.dac(6'd32);
    end
  endtask

  // set each cell's offset so that its held value at zero input is as asked
  task automatic place(input real cell_a, input real cell_b);
    real base_a, base_b, held_a, held_b;
    model.offset_a = 0.0;
    model.offset_b = 0.0;
    read_cells(base_a, base_b);
    model.offset_a = cell_a - base_a;
    model.offset_b = cell_b - base_b;
    read_cells(held_a, held_b);
    mean_held = (held_a + held_b) / 2.0;
  endtask

  task automatic check_reset_state();
    check(code == 6'd32 && trim === 1'b0 && done === 1'b0 && rail === 1'b0 && crst === 1'b1,
          $sformatf("in reset, code %0d trim %b done %b rail %b crst %b (want 32 0 0 0 1)", code, trim, done, rail, crst));
  endtask

  task automatic assert_reset(input real fraction);
    @(posedge clk);
    #(fraction * period) rst_n = 1'b0;
    #0.1 watch = 1'b1;
    check_reset_state();
  endtask

  task automatic release_reset(input int extra_clocks, input real fraction);
    repeat (extra_clocks) @(posedge clk);
    @(posedge clk);
    #(fraction * period) rst_n = 1'b1;
  endtask

  // The search starts at the first edge at which ph falls once the settling
  // count has run out and bias_ready, raised after clock ready, has passed
  // its two-flop synchronizer and ready_clocks ticks.
  function automatic int first_search_edge(input int ready);
    int biased;
    biased = (ready > 0 ? ready : 0) + 3 + ready_clocks;
    return (biased > settle_clocks + 2) ? biased : settle_clocks + 2;
  endfunction

  // clocks from release, up to done, a time-out or the interrupt edge
  task automatic run_search(input int interrupt);
    int window_from, window_to;
    edge_count = 0;
    start_edge = 0;
    done_edge = 0;
    trim_ok = 1'b1;
    code_ok = 1'b1;
    window_from = 0;
    window_to = 0;
    while (done_edge == 0 && edge_count < timeout && !(interrupt > 0 && edge_count == interrupt)) begin
      @(posedge clk);
      edge_count++;

      if (edge_count == first_search_edge(restore_edge > 0 ? restore_edge : ready_edge)) begin
        start_edge = (ph === 1'b1) ? edge_count : edge_count + 1;
        window_from = override_first < 0 ? 0 : start_edge + bit_clocks * override_first;
        window_to = override_last < 0 ? start_edge : start_edge + bit_clocks * (override_last + 1);
      end

      #0.1;
      if (edge_count == ready_edge) bias_ready = 1'b1;
      if (drop_edge > 0 && edge_count == drop_edge) bias_ready = 1'b0;
      if (restore_edge > 0 && edge_count == restore_edge) bias_ready = 1'b1;
      if (done === 1'b1) done_edge = edge_count;
      if (trim_ok && trim !== ((edge_count >= 2) && done !== 1'b1)) begin
        trim_ok = 1'b0;
        trim_bad_edge = edge_count;
      end
      if (code_ok && (start_edge == 0 || edge_count < start_edge + bit_clocks) && code !== 6'd32) begin
        code_ok = 1'b0;
        code_bad_edge = edge_count;
      end

      if (override_source != MODEL) begin
        if (start_edge == 0) cmp_source = (override_first < 0) ? override_source : MODEL;
        else if (edge_count >= window_from && edge_count < window_to && done_edge == 0) cmp_source = override_source;
        else cmp_source = MODEL;
      end
    end
    cmp_source = MODEL;
  endtask

  task automatic judge(input int mask, input int value);
    int best;
    best = best_code(mask, value);
    check(trim_ok, $sformatf("trim wrong at clock %0d (high from clock 2 until done)", trim_bad_edge));
    check(code_ok, $sformatf("code %0d at clock %0d, before the first decision", code, code_bad_edge));
    check(!unknown_seen, "an output of sith_trim went x or z");
    if (done_edge == 0) begin
      check(1'b0, $sformatf("done did not rise within %0d clocks", timeout));
      return;
    end
    check((code & mask) == value && magnitude(residual(code)) <= magnitude(residual(best)) + Tolerance,
          $sformatf("code %0d, residual %+.4f uA, best %0d at %+.4f uA", code, residual(code), best, residual(best)));
    check(done_edge == start_edge + search_clocks,
          $sformatf("done after %0d clocks, expected %0d", done_edge, start_edge + search_clocks));
    check(done_edge <= MaxClocks + latest_ready(), $sformatf("done after %0d clocks, above %0d", done_edge, MaxClocks + latest_ready()));
    check(rail === (code == 6'd0 || code == 6'd63), $sformatf("rail %b at code %0d", rail, code));
  endtask

  // the trim's 64 clocks count from release or from the last rise of bias_ready
  function automatic int latest_ready();
    int latest;
    latest = restore_edge > 0 ? restore_edge : ready_edge;
    return latest > 0 ? latest : 0;
  endfunction

  function automatic string verdict();
    if (case_failures == 0) return "pass";
    return $sformatf("FAILED %0d", case_failures);
  endfunction

  function automatic string summary();
    return $sformatf("mean %+8.3f uA  code %2d (best %2d)  clocks %0d  rail %b",
                     mean_held, code, best_code(0, 0), done_edge, rail);
  endfunction

  function automatic int bits_from(input int bit_index);
    return (6'h3f << bit_index) & 6'h3f;
  endfunction

  // one search, with the release parity and phase varied from case to case
  int serial = 0;

  task automatic search_once(input real fclk, input real cell_a, input real cell_b, input int interrupt);
    real fractions [4] = '{0.1, 0.3, 0.6, 0.9};
    assert_reset(0.3);
    period = 1e9 / fclk;
    bias_ready = (ready_edge == 0);
    if (override_first < 0) cmp_source = override_source;
    place(cell_a, cell_b);
    if (ready_edge < 0) begin
      repeat (-ready_edge) @(posedge clk);
      #0.1 bias_ready = 1'b1;
    end
    release_reset(serial % 2, fractions[serial % 4]);
    serial++;
    run_search(interrupt);
  endtask

  // an unknown cmp reads as 0 and keeps its trial bit, while the bits above
  // it are decided as for the best code
  task automatic expected_region(output int mask, output int value);
    int first, last;
    mask = 0;
    value = 0;
    if (override_source == MODEL || override_last < 0) return;
    first = override_first < 0 ? 0 : override_first;
    last = override_last;
    mask = bits_from(5 - last);
    value = (best_code(0, 0) & bits_from(6 - first)) | (bits_from(5 - last) & ~bits_from(6 - first));
  endtask

  task automatic plain_case(input string name, input real fclk, input real cell_a, input real cell_b);
    int mask, value;
    label = $sformatf("%s %0.0f MHz a %+.2f b %+.2f", name, fclk / 1e6, cell_a, cell_b);
    case_failures = 0;
    unknown_seen = 1'b0;
    search_once(fclk, cell_a, cell_b, 0);
    expected_region(mask, value);
    judge(mask, value);
    $display("%-44s %s  %s", label, summary(), verdict());
    override_source = MODEL;
  endtask

  task automatic unknown_case(input string name, input real fclk, input real held, input source_t forced,
                              input int first_bit, input int last_bit);
    int mask, value;
    override_source = forced;
    override_first = first_bit;
    override_last = last_bit;
    label = $sformatf("%s %0.0f MHz a %+.2f b %+.2f", name, fclk / 1e6, held, held);
    case_failures = 0;
    unknown_seen = 1'b0;
    search_once(fclk, held, held, 0);
    expected_region(mask, value);
    judge(mask, value);
    $display("%-44s %s  expect %2d  %s", label, summary(), best_code(mask, value), verdict());
    override_source = MODEL;
  endtask

  // three searches about the boundary of code and code + 1
  task automatic boundary_case(input real fclk, input int lower, input real spread);
    real middle;
    int codes [3];
    int clocks [3];
    real shifts [3] = '{-0.03, 0.0, 0.03};
    label = $sformatf("boundary %0d|%0d %0.0f MHz", lower, lower + 1, fclk / 1e6);
    case_failures = 0;
    middle = -(model.dac(6'(lower)) + model.dac(6'(lower + 1))) / 2.0;
    foreach (shifts[index]) begin
      unknown_seen = 1'b0;
      search_once(fclk, middle + shifts[index] + spread, middle + shifts[index] - spread, 0);
      judge(0, 0);
      codes[index] = code;
      clocks[index] = done_edge;
    end
    $display("%-44s middle %+.3f uA  codes %2d %2d %2d  clocks %0d %0d %0d  %s", label, middle,
             codes[0], codes[1], codes[2], clocks[0], clocks[1], clocks[2], verdict());
  endtask

  // a reset during a search, or after it, then a search at new offsets
  task automatic restart_case(input string name, input real fclk, input real first_cell, input real second_cell,
                              input int interrupt, input bit pulse);
    label = $sformatf("%s %0.0f MHz a,b %+.2f then %+.2f", name, fclk / 1e6, first_cell, second_cell);
    case_failures = 0;
    unknown_seen = 1'b0;
    search_once(fclk, first_cell, first_cell, interrupt);
    if (interrupt == 0) check(done_edge > 0, "first search did not finish");
    interrupted_code = code;
    if (pulse) begin
      // a pulse well inside one clock period, with no edge while it is low
      #(0.2 * period - 0.1) rst_n = 1'b0;
      #0.1 check_reset_state();
      #(0.25 * period - 0.1) rst_n = 1'b1;
      run_search(0);
    end else begin
      #(0.4 * period - 0.1) rst_n = 1'b0;
      #0.1 check_reset_state();
      place(second_cell, second_cell);
      release_reset(serial % 2, 0.3);
      serial++;
      run_search(0);
    end
    judge(0, 0);
    $display("%-44s reset at code %2d  %s  %s", label, interrupted_code, summary(), verdict());
  endtask

  // bias_ready late, or lost during the search or for good
  // A lost_edge of 0 expects a normal trim, otherwise done and rail at that
  // clock.
  task automatic bias_case(input string name, input real fclk, input real held, input int late, input int drop,
                           input int lost_edge, input int restore = 0);
    ready_edge = late;
    drop_edge = drop;
    restore_edge = restore;
    label = $sformatf("%s %0.0f MHz a %+.2f b %+.2f", name, fclk / 1e6, held, held);
    case_failures = 0;
    unknown_seen = 1'b0;
    timeout = 100 + ((lost_edge > late) ? lost_edge : late);
    search_once(fclk, held, held, 0);
    if (lost_edge == 0) begin
      judge(0, 0);
    end else begin
      check(trim_ok, $sformatf("trim wrong at clock %0d (high from clock 2 until done)", trim_bad_edge));
      check(!unknown_seen, "an output of sith_trim went x or z");
      check(done_edge == lost_edge, $sformatf("done after %0d clocks, expected %0d", done_edge, lost_edge));
      check(rail === 1'b1, "rail low after the bias was lost");
      check(crst === 1'b1, "crst low after the bias was lost");
    end
    $display("%-44s %s  %s", label, summary(), verdict());
    ready_edge = 0;
    drop_edge = 0;
    restore_edge = 0;
    timeout = 100;
    bias_ready = 1'b1;
  endtask

  // held values at zero input, uA
  real equal [15] = '{-2.60, -2.30, -1.60, -0.90, -0.40, -0.10, 0.00, 0.10, 0.45, 1.20, 2.00, 2.90, 3.60, 4.20, 4.70};
  real unequal_a [8] = '{-2.2, 0.6, -3.5, 1.0, 4.0, 6.5, 2.9, -4.0};
  real unequal_b [8] = '{-3.0, -1.4, 2.5, 1.5, -1.0, 1.5, 3.1, -0.2};

  initial begin
    override_source = MODEL;
    override_first = 0;
    override_last = 0;
    bit_clocks = logic_block.BitClocks;
    settle_clocks = logic_block.SettleClocks;
    ready_clocks = logic_block.ReadyClocks;
    wait_clocks = logic_block.WaitClocks;
    search_clocks = 6 * bit_clocks;
    #1;
    offset_default_a = model.offset_a;
    offset_default_b = model.offset_b;

    // offsets across the trim range
    foreach (equal[index]) plain_case("range", 25e6, equal[index], equal[index]);
    foreach (unequal_a[index]) plain_case("range", 25e6, unequal_a[index], unequal_b[index]);

    // every code boundary, cells equal at even codes and 0.8 uA apart at odd
    for (int lower = 0; lower < 63; lower++) boundary_case(25e6, lower, (lower % 2) ? 0.4 : 0.0);

    // beyond the range at each end
    plain_case("rail", 25e6, 4.95, 4.95);
    plain_case("rail", 25e6, 6.0, 6.0);
    plain_case("rail", 25e6, 20.0, 20.0);
    plain_case("rail", 25e6, 8.0, 3.0);
    plain_case("rail", 25e6, -2.90, -2.90);
    plain_case("rail", 25e6, -10.0, -10.0);
    plain_case("rail", 25e6, -1.0, -6.0);

    // the model as declared, with its own injection
    label = "model defaults 25 MHz";
    case_failures = 0;
    unknown_seen = 1'b0;
    assert_reset(0.3);
    period = 40.0;
    model.offset_a = offset_default_a;
    model.offset_b = offset_default_b;
    begin
      real held_a, held_b;
      read_cells(held_a, held_b);
      mean_held = (held_a + held_b) / 2.0;
    end
    release_reset(0, 0.3);
    run_search(0);
    judge(0, 0);
    $display("%-44s %s  %s", label, summary(), verdict());

    // cmp at x or z
    unknown_case("cmp x whole search", 25e6, 1.2, UNKNOWN, -1, 5);
    unknown_case("cmp z whole search", 25e6, -0.4, FLOATING, -1, 5);
    unknown_case("cmp x in reset and settling", 25e6, -1.6, UNKNOWN, -1, -1);
    unknown_case("cmp x in bit 5", 25e6, 3.0, UNKNOWN, 0, 0);
    unknown_case("cmp z in bit 4", 25e6, 0.4, FLOATING, 1, 1);
    unknown_case("cmp x in bit 2", 25e6, 2.0, UNKNOWN, 3, 3);
    unknown_case("cmp x in bit 0", 25e6, 2.0, UNKNOWN, 5, 5);
    unknown_case("cmp z in bits 3 to 1", 25e6, 2.9, FLOATING, 2, 4);

    // every rising edge repeated at the logic
    repeat_edges = 1'b1;
    plain_case("edges twice", 25e6, 1.2, 1.2);
    plain_case("edges twice", 25e6, -1.0, -2.2);
    repeat_edges = 1'b0;

    // reset asserted again
    restart_case("reset in settling", 25e6, 1.2, -1.6, 5, 1'b0);
    restart_case("reset in bit 5", 25e6, -2.0, 0.45, 13, 1'b0);
    restart_case("reset in bit 3", 25e6, 3.0, -1.8, 27, 1'b0);
    restart_case("reset pulse in bit 0", 25e6, 1.0, 1.0, 44, 1'b1);
    restart_case("reset after done", 25e6, 2.9, -0.9, 0, 1'b0);

    // 50 MHz
    plain_case("range", 50e6, 1.2, 1.2);
    plain_case("range", 50e6, -2.0, -2.4);
    plain_case("range", 50e6, 0.6, -1.4);
    boundary_case(50e6, 40, 0.0);
    boundary_case(50e6, 15, 0.4);
    plain_case("rail", 50e6, 6.0, 6.0);
    plain_case("rail", 50e6, -3.5, -3.5);
    unknown_case("cmp z in bit 1", 50e6, 2.0, FLOATING, 4, 4);
    repeat_edges = 1'b1;
    plain_case("edges twice", 50e6, 3.6, 3.6);
    repeat_edges = 1'b0;
    restart_case("reset in bit 2", 50e6, -0.9, 3.6, 32, 1'b0);

    // bias_ready late, lost in the search, lost in settling, never there
    // Lost in the search, done rises on the third edge after the drop, one
    // through each synchronizer stage and one to decide. Never there, it
    // rises when the wait of WaitClocks from the second edge runs out.
    begin
      int first;
      first = first_search_edge(0);
      bias_case("bias late 1 us", 25e6, 1.2, 25, 0, 0);
      bias_case("bias late 3 clocks", 25e6, -1.6, 3, 0, 0);
      bias_case("bias late 2 us", 50e6, 3.0, 100, 0, 0);
      bias_case("bias lost in bit 5", 25e6, 2.0, 0, first + 3, first + 6);
      bias_case("bias lost in bit 2", 25e6, -0.9, 0, first + 3 * bit_clocks + 4, first + 3 * bit_clocks + 7);
      bias_case("bias lost in bit 0", 25e6, 0.4, 0, first + 6 * bit_clocks - 3, first + 6 * bit_clocks);
      // The wait counts only ticks in which the hold-off has not run out, so
      // it stands from the hold-off's end, ready_clocks + 2 ticks after READY
      // rises, until the drop has passed the synchronizer, two ticks after it.
      bias_case("bias lost in settling", 25e6, 1.2, 0, 4, wait_clocks + 2 + (4 > ready_clocks ? 4 - ready_clocks : 0));
      bias_case("bias never ready", 25e6, 1.2, 1000, 0, wait_clocks + 2);
      bias_case("bias too late", 25e6, -0.4, wait_clocks - ready_clocks, 0, wait_clocks + 2);

      // READY rising before the release, and glitching low during the
      // hold-off count, which then starts again from the last rise
      bias_case("bias ready 4 clocks before release", 25e6, 2.0, -4, 0, 0);
      bias_case("bias ready 1 clock before release", 25e6, -1.6, -1, 0, 0);
      bias_case("bias ready 1 clock after release", 25e6, 0.45, 1, 0, 0);
      bias_case("bias glitch 1 clock in the count", 25e6, 1.2, 0, 3, 0, 4);
      bias_case("bias glitch 4 clocks in the count", 25e6, -0.9, 0, 4, 0, 8);
      bias_case("bias late, glitch 1 clock", 25e6, 3.0, 6, 8, 0, 9);
      bias_case("bias late, glitch 3 clocks", 50e6, -2.0, 12, 13, 0, 16);
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
