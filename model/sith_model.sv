`timescale 1ns / 1ps

module sith_model (
  input  logic       clk,
  input  logic       trim,
  input  logic       crst,
  input  logic [5:0] code,
  input  real        iin,
  output logic       ph,
  output logic       cmp,
  output real        iout
);

  // channel, currents in uA, times in ns; the defaults are a tt fit of the
  // extracted core, rounded
  real izs = 9.93;

  // memory of each cell, from weak to strong inversion:
  // Vg = vt + 2 n phit ln(exp(sqrt(I / Is)) - 1), gm = sqrt(I Is) (1 - exp(-sqrt(I / Is))) / (n phit)
  real is_a = 9.0e-4, is_b = 9.0e-4;
  real n_a = 1.55, n_b = 1.55;
  real vt_a = 0.659, vt_b = 0.659;
  real phit = 0.02586;

  // injected charge in fC, Q = q0 + q1 (Vg - vref), onto the gate capacitance in fF
  real q0_a = -0.62, q0_b = -0.62;
  real q1_a = -7.5, q1_b = -7.5;
  real vref = 0.561;
  real cgate_a = 2275.0, cgate_b = 2275.0;

  // tracking lag, the gate charged through gm behind a fixed delay:
  // tau = ctrack / gm + tdelay, in fF and ns
  real ctrack_a = 2780.0, ctrack_b = 2780.0;
  real tdelay_a = 0.0, tdelay_b = 0.0;

  // what injection leaves out: gain and offset of each cell
  real gain_a = -0.0014, gain_b = -0.0014;
  real offset_a = -0.205, offset_b = -0.205;

  // trim dac: net sink at code 0, and each bit's step
  real dac_zero = -4.810;
  real dac_bit [6] = '{0.1192, 0.2383, 0.4767, 0.9533, 1.9063, 3.8117};

  // comparator: iref plus half an lsb, and its own offset
  real cmp_offset = 0.0;
  real cmp_dynamic = 0.0;

  real track_a, track_b;
  real input_last;
  real last_time;
  real held_a, held_b;
  real integral;
  real window_value;
  real window_start;
  logic holding_a;

  initial begin
    read_parameters();
    track_a = 0.0;
    track_b = 0.0;
    input_last = 0.0;
    last_time = 0.0;
    held_a = 0.0;
    held_b = 0.0;
    integral = 0.0;
    window_value = 0.0;
    window_start = 0.0;
    holding_a = 1'b0;
    ph = 1'b0;
    cmp = 1'b0;
  end

  // parameters from a fit, one "name value" pair per line
  task automatic read_parameters();
    string path, name;
    real value;
    int file, count;
    if (!$value$plusargs("params=%s", path)) return;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "sith_model: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count != 2) $fatal(1, "sith_model: unreadable line in %s", path);
      if (name == "izs") izs = value;
      else if (name == "ctrack_a") ctrack_a = value;
      else if (name == "ctrack_b") ctrack_b = value;
      else if (name == "tdelay_a") tdelay_a = value;
      else if (name == "tdelay_b") tdelay_b = value;
      else if (name == "phit") phit = value;
      else if (name == "is_a") is_a = value;
      else if (name == "is_b") is_b = value;
      else if (name == "n_a") n_a = value;
      else if (name == "n_b") n_b = value;
      else if (name == "vt_a") vt_a = value;
      else if (name == "vt_b") vt_b = value;
      else if (name == "q0_a") q0_a = value;
      else if (name == "q0_b") q0_b = value;
      else if (name == "q1_a") q1_a = value;
      else if (name == "q1_b") q1_b = value;
      else if (name == "vref") vref = value;
      else if (name == "cgate_a") cgate_a = value;
      else if (name == "cgate_b") cgate_b = value;
      else if (name == "gain_a") gain_a = value;
      else if (name == "gain_b") gain_b = value;
      else if (name == "offset_a") offset_a = value;
      else if (name == "offset_b") offset_b = value;
      else if (name == "dac_zero") dac_zero = value;
      else if (name == "dac_bit0") dac_bit[0] = value;
      else if (name == "dac_bit1") dac_bit[1] = value;
      else if (name == "dac_bit2") dac_bit[2] = value;
      else if (name == "dac_bit3") dac_bit[3] = value;
      else if (name == "dac_bit4") dac_bit[4] = value;
      else if (name == "dac_bit5") dac_bit[5] = value;
      else if (name == "cmp_offset") cmp_offset = value;
      else if (name == "cmp_dynamic") cmp_dynamic = value;
      else $fatal(1, "sith_model: unknown parameter %s in %s", name, path);
    end
    $fclose(file);
  endtask

  // tracking: the tracking cell follows d(track)/dt = (iin - track) / tau, with
  // iin held between its updates, so the bench must update it often
  function automatic real followed(real state, real input_value, real span, real ctrack, real tdelay, real specific, real n);
    real tau;
    tau = ctrack / transconductance(izs + state, specific, n) + tdelay;
    return input_value + (state - input_value) * $exp(-span / tau);
  endfunction

  task automatic advance(real now);
    if (now <= last_time) return;
    if (holding_a) track_b = followed(track_b, input_last, now - last_time, ctrack_b, tdelay_b, is_b, n_b);
    else track_a = followed(track_a, input_last, now - last_time, ctrack_a, tdelay_a, is_a, n_a);
    last_time = now;
  endtask

  always @(iin) begin
    advance($realtime);
    input_last = iin;
  end

  // memory gm in uS and gate voltage in V at a current in uA
  function automatic real transconductance(real current, real specific, real n);
    real memory, root;
    memory = current < 0.1 ? 0.1e-6 : current * 1e-6;
    root = $sqrt(memory / specific);
    return $sqrt(memory * specific) * (1.0 - $exp(-root)) / (n * phit) * 1e6;
  endfunction

  function automatic real gate_voltage(real current, real specific, real n, real vt);
    real memory;
    memory = current < 0.1 ? 0.1e-6 : current * 1e-6;
    return vt + 2.0 * n * phit * $ln($exp($sqrt(memory / specific)) - 1.0);
  endfunction

  // injected step: dI = gm dV, dV = Q / C
  function automatic real injected(real current, real specific, real n, real vt, real q0, real q1, real cgate);
    real charge;
    charge = q0 + q1 * (gate_voltage(izs + current, specific, n, vt) - vref);
    return transconductance(izs + current, specific, n) * charge / cgate;
  endfunction

  function automatic real dac(logic [5:0] value);
    real sum;
    sum = dac_zero;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (value[bit_index]) sum += dac_bit[bit_index];
    return sum;
  endfunction

  // held value of a cell for a steady input, and the mean of both at zero input for a code
  function automatic real steady_held(real current, logic cell_b);
    if (cell_b) return (1.0 + gain_b) * current + offset_b + injected(current, is_b, n_b, vt_b, q0_b, q1_b, cgate_b);
    return (1.0 + gain_a) * current + offset_a + injected(current, is_a, n_a, vt_a, q0_a, q1_a, cgate_a);
  endfunction

  function automatic real zero_output(logic [5:0] value);
    return 0.5 * (steady_held(0.0, 1'b0) + steady_held(0.0, 1'b1)) + dac(value);
  endfunction

  // opening edge: the tracking cell holds, the other tracks; PH follows the
  // divider a little after the edge, as the clock generator's does
  always @(posedge clk) begin
    advance($realtime);
    if (holding_a) held_b = steady_held(track_b, 1'b1);
    else held_a = steady_held(track_a, 1'b0);
    holding_a = !holding_a;
    ph <= #0.3 holding_a;
  end

  // output less zero scale
  always @* iout = (holding_a ? held_a : held_b) + dac(code);

  // comparator: the difference from iref plus half an lsb, its static offset
  // and what the windows add is integrated while WIN (clk low) is high in trim,
  // reset by CRST and latched at the rising edge
  always @(negedge clk) begin
    window_value = iout - (0.5 * dac_bit[0] + cmp_offset + cmp_dynamic);
    window_start = $realtime;
  end

  always @(posedge clk) begin
    if (trim && !crst && window_start > 0.0) integral += window_value * ($realtime - window_start);
    if (crst) integral = 0.0;
    cmp <= integral > 0.0;
  end

endmodule
