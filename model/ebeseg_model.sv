`timescale 1ns/1ps

// one switched output section: its enable e follows the control after a delay
// of its own, with a second-order step towards the new level u
//   e'' + 2 zeta w e' + w^2 (e - u) = 0
module ebeseg_model_section #(
  parameter real STEP_NS = 0.025
) (
  input  logic control,
  input  real  delay_on,
  input  real  delay_off,
  input  real  omega_on,
  input  real  omega_off,
  input  real  damping_on,
  input  real  damping_off,
  output real  enable
);

  logic target;
  logic delayed;
  logic started = 1'b0;
  real  anchor_value;
  real  anchor_slope;
  real  anchor_time;

  // level and slope, elapsed ns after the last anchor
  task automatic settle(input real elapsed, output real value, output real slope);
    real level, omega, damping, sigma, natural, decay, deviation;
    level = target ? 1.0 : 0.0;
    omega = target ? omega_on : omega_off;
    damping = target ? damping_on : damping_off;
    sigma = damping * omega;
    natural = omega * $sqrt(1.0 - damping * damping);
    decay = $exp(-sigma * elapsed);
    deviation = anchor_value - level;
    value = level + decay * (deviation * $cos(natural * elapsed)
            + (anchor_slope + sigma * deviation) / natural * $sin(natural * elapsed));
    slope = decay * (anchor_slope * $cos(natural * elapsed)
            - (sigma * anchor_slope + omega * omega * deviation) / natural * $sin(natural * elapsed));
  endtask

  // at rest in the first known state
  initial begin
    wait (control === 1'b0 || control === 1'b1);
    target = control;
    delayed = control;
    anchor_value = control ? 1.0 : 0.0;
    anchor_slope = 0.0;
    anchor_time = $realtime;
    enable = anchor_value;
    started = 1'b1;
  end

  // transport delay, so that a one-sample pulse is never swallowed
  always @(control)
    if (started)
      delayed <= #(control ? delay_on : delay_off) control;

  always @(delayed) begin : reanchor
    real value, slope;
    if (started) begin
      settle($realtime - anchor_time, value, slope);
      anchor_value = value;
      anchor_slope = slope;
      anchor_time = $realtime;
      target = delayed;
    end
  end

  always #(STEP_NS) begin : track
    real value, slope;
    if (started) begin
      settle($realtime - anchor_time, value, slope);
      enable = value;
    end
  end

endmodule


// complex envelope at the balun load
//   y = x(t - td) (1 + am3 |x|^2 + am5 |x|^4) (g_a + g_b e_b + g_c e_c + g_d e_d)
// x is the dac drive in units of full code, g each section's small-signal
// contribution in volts a full code, e the enables of sections B, C, D
module ebeseg_model #(
  parameter real STEP_NS = 0.025
) (
  input  real  drive_i,
  input  real  drive_q,
  input  logic phi1,
  input  logic phi2,
  input  logic phi3,
  output real  out_i,
  output real  out_q
);

  localparam int COUNT = 31;

  string names [0:COUNT-1];
  real   values [0:COUNT-1];
  bit    seen [0:COUNT-1];

  real gain_re [0:3];
  real gain_im [0:3];
  real am3_re, am3_im, am5_re, am5_im;
  real drive_delay;
  real delay_on [1:3];
  real delay_off [1:3];
  real omega_on [1:3];
  real omega_off [1:3];
  real damping_on [1:3];
  real damping_off [1:3];
  bit  ready = 1'b0;

  // parameter names, in the order of the file that the fit writes
  function automatic string letter(input int section);
    string letters;
    letters = "abcd";
    return letters.substr(section, section);
  endfunction

  initial begin : name_table
    int section, next;
    next = 0;
    for (section = 0; section < 4; section++) begin
      names[next] = {"gain_", letter(section), "_re"};
      names[next + 1] = {"gain_", letter(section), "_im"};
      next += 2;
    end
    names[next] = "am3_re";
    names[next + 1] = "am3_im";
    names[next + 2] = "am5_re";
    names[next + 3] = "am5_im";
    names[next + 4] = "drive_delay_ns";
    next += 5;
    for (section = 1; section < 4; section++) begin
      names[next] = {"delay_on_", letter(section), "_ns"};
      names[next + 1] = {"delay_off_", letter(section), "_ns"};
      names[next + 2] = {"omega_on_", letter(section), "_rad_per_ns"};
      names[next + 3] = {"omega_off_", letter(section), "_rad_per_ns"};
      names[next + 4] = {"damping_on_", letter(section)};
      names[next + 5] = {"damping_off_", letter(section)};
      next += 6;
    end
  end

  // one corner's parameters, from +ebeseg_params=FILE: a name and a value a line;
  // blank lines and lines that start with # are skipped
  initial begin : read_parameters
    string path, line, name, extra;
    real value;
    int file, count, k, section, next;
    bit known;
    #0;
    if (!$value$plusargs("ebeseg_params=%s", path))
      $fatal(1, "ebeseg_model: no +ebeseg_params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "ebeseg_model: cannot open %0s", path);
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%s", name) < 1 || name.substr(0, 0) == "#")
        continue;
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count != 2)
        $fatal(1, "ebeseg_model: unreadable line in %0s: %0s", path, line);
      known = 1'b0;
      for (k = 0; k < COUNT; k++)
        if (name == names[k]) begin
          if (seen[k])
            $fatal(1, "ebeseg_model: %0s given twice", name);
          values[k] = value;
          seen[k] = 1'b1;
          known = 1'b1;
        end
      if (!known)
        $fatal(1, "ebeseg_model: unknown parameter %0s", name);
    end
    $fclose(file);
    for (k = 0; k < COUNT; k++)
      if (!seen[k])
        $fatal(1, "ebeseg_model: %0s lacks %0s", path, names[k]);

    for (section = 0; section < 4; section++) begin
      gain_re[section] = values[2 * section];
      gain_im[section] = values[2 * section + 1];
    end
    am3_re = values[8];
    am3_im = values[9];
    am5_re = values[10];
    am5_im = values[11];
    drive_delay = values[12];
    next = 13;
    for (section = 1; section < 4; section++) begin
      delay_on[section] = values[next];
      delay_off[section] = values[next + 1];
      omega_on[section] = values[next + 2];
      omega_off[section] = values[next + 3];
      damping_on[section] = values[next + 4];
      damping_off[section] = values[next + 5];
      next += 6;
      if (omega_on[section] <= 0.0 || omega_off[section] <= 0.0
          || damping_on[section] <= 0.0 || damping_on[section] >= 1.0
          || damping_off[section] <= 0.0 || damping_off[section] >= 1.0
          || delay_on[section] < 0.0 || delay_off[section] < 0.0)
        $fatal(1, "ebeseg_model: section %0s needs delays of 0 or more, omega above 0 and damping between 0 and 1",
               letter(section));
    end
    if (drive_delay < 0.0)
      $fatal(1, "ebeseg_model: drive_delay_ns below 0");
    ready = 1'b1;
  end

  // drive through the rf path's own delay
  real drive_late_i = 0.0;
  real drive_late_q = 0.0;
  always @(drive_i, drive_q, ready)
    if (ready) begin
      drive_late_i <= #(drive_delay) drive_i;
      drive_late_q <= #(drive_delay) drive_q;
    end

  // sections B, C, D
  real enable_b, enable_c, enable_d;
  ebeseg_model_section #(.STEP_NS(STEP_NS)) section_b (
    .control(ready ? phi1 : 1'bx), .delay_on(delay_on[1]), .delay_off(delay_off[1]),
    .omega_on(omega_on[1]), .omega_off(omega_off[1]),
    .damping_on(damping_on[1]), .damping_off(damping_off[1]), .enable(enable_b));
  ebeseg_model_section #(.STEP_NS(STEP_NS)) section_c (
    .control(ready ? phi2 : 1'bx), .delay_on(delay_on[2]), .delay_off(delay_off[2]),
    .omega_on(omega_on[2]), .omega_off(omega_off[2]),
    .damping_on(damping_on[2]), .damping_off(damping_off[2]), .enable(enable_c));
  ebeseg_model_section #(.STEP_NS(STEP_NS)) section_d (
    .control(ready ? phi3 : 1'bx), .delay_on(delay_on[3]), .delay_off(delay_off[3]),
    .omega_on(omega_on[3]), .omega_off(omega_off[3]),
    .damping_on(damping_on[3]), .damping_off(damping_off[3]), .enable(enable_d));

  // envelope
  always @(drive_late_i, drive_late_q, enable_b, enable_c, enable_d, ready) begin : envelope
    real power, shape_re, shape_im, state_re, state_im, driven_re, driven_im;
    if (ready) begin
      power = drive_late_i * drive_late_i + drive_late_q * drive_late_q;
      shape_re = 1.0 + am3_re * power + am5_re * power * power;
      shape_im = am3_im * power + am5_im * power * power;
      state_re = gain_re[0] + gain_re[1] * enable_b + gain_re[2] * enable_c + gain_re[3] * enable_d;
      state_im = gain_im[0] + gain_im[1] * enable_b + gain_im[2] * enable_c + gain_im[3] * enable_d;
      driven_re = drive_late_i * shape_re - drive_late_q * shape_im;
      driven_im = drive_late_i * shape_im + drive_late_q * shape_re;
      out_i = driven_re * state_re - driven_im * state_im;
      out_q = driven_re * state_im + driven_im * state_re;
    end
  end

endmodule
