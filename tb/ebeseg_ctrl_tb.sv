`timescale 1ns / 1ps

module ebeseg_ctrl_tb;

  localparam real PERIOD = 6.25;
  localparam int  LATENCY = 6;
  localparam int  FULL_SCALE = 2047;
  localparam int  SETTLE = LATENCY + 2;

  // envelope per input LSB, and the tolerance of the comparison in LSB; the envelope
  // model runs with a nominal core's parameters (+ebeseg_params), whose gain from the
  // drive in units of full code is 1 in S8, so that every state returns the input
  // sample over full code
  parameter real ENVELOPE_SCALE = 1.0 / FULL_SCALE;
  parameter real ENVELOPE_TOLERANCE = 1e-6;

  // thresholds of phi1, phi2, phi3 (k = 0, 1, 2)
  function automatic int threshold(input int k);
    return 256 << k;
  endfunction

  function automatic int lower_threshold(input int k);
    return 240 << k;
  endfunction

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic [11:0] i_in = '0;
  logic [11:0] q_in = '0;
  logic [2:0]  align = '0;
  logic        half = 1'b0;
  logic [11:0] i_out, q_out;
  logic        phi1, phi2, phi3, pd;
  real         drive_i, drive_q;
  real         envelope_i, envelope_q;

  int failures = 0;
  int checks = 0;
  int seed = 1;

  always #(PERIOD / 2) clk = ~clk;

  ebeseg_ctrl dut (
    .clk   (clk),
    .rst_n (rst_n),
    .en    (en),
    .i_in  (i_in),
    .q_in  (q_in),
    .align (align),
    .half  (half),
    .i_out (i_out),
    .q_out (q_out),
    .phi1  (phi1),
    .phi2  (phi2),
    .phi3  (phi3),
    .pd    (pd)
  );

  // ideal DAC, in units of full code
  always @* begin
    drive_i = $itor($signed(i_out)) / FULL_SCALE;
    drive_q = $itor($signed(q_out)) / FULL_SCALE;
  end

  // the model updates its enables every 0.25 ns; with the nominal settling time
  // constant of 0.03 ns they have settled long before each mid-cycle check
  ebeseg_model #(.STEP_NS(0.25)) chain (
    .drive_i (drive_i),
    .drive_q (drive_q),
    .phi1    (phi1),
    .phi2    (phi2),
    .phi3    (phi3),
    .out_i   (envelope_i),
    .out_q   (envelope_q)
  );

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // reference model
  function automatic int clamp(input int value);
    if (value > FULL_SCALE)
      return FULL_SCALE;
    if (value < -FULL_SCALE)
      return -FULL_SCALE;
    return value;
  endfunction

  function automatic real distance(input real a, input real b);
    return (a > b) ? a - b : b - a;
  endfunction

  function automatic int shift_of(input logic [2:0] sections);
    case (sections)
      3'b111:  return 0;
      3'b011:  return 1;
      3'b001:  return 2;
      default: return 3;
    endcase
  endfunction

  typedef struct packed {
    int         i;
    int         q;
    logic [2:0] sections;
  } expectation_t;

  expectation_t line [0:LATENCY];
  logic [2:0]   model_sections;
  logic         model_pd;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      model_sections = 3'b000;
      model_pd = 1'b1;
      for (int k = 0; k <= LATENCY; k++)
        line[k] = '{0, 0, 3'b000};
    end else begin
      int i, q, magnitude_squared;
      logic [2:0] up, hold;

      i = $signed(i_in);
      q = $signed(q_in);
      magnitude_squared = i * i + q * q;
      for (int k = 0; k < 3; k++) begin
        up[k] = magnitude_squared >= threshold(k) * threshold(k);
        hold[k] = magnitude_squared >= lower_threshold(k) * lower_threshold(k);
      end
      model_sections = up | (model_sections & hold);
      model_pd = ~en;

      for (int k = LATENCY; k >= 1; k--)
        line[k] = line[k-1];
      line[0] = '{i, q, model_sections};
    end

  // checks every sample, mid-cycle
  bit phi_checked = 1'b1;

  always @(negedge clk) begin
    expectation_t due;
    int shift;

    due = line[LATENCY];
    shift = shift_of(due.sections);

    check($signed(i_out) == clamp(due.i <<< shift), $sformatf("i_out %0d for i_in %0d in state %b",
          $signed(i_out), due.i, due.sections));
    check($signed(q_out) == clamp(due.q <<< shift), $sformatf("q_out %0d for q_in %0d in state %b",
          $signed(q_out), due.q, due.sections));
    check(pd === model_pd, $sformatf("pd %b with en %b", pd, en));

    if (phi_checked && align == 3'd0 && !half) begin
      check({phi3, phi2, phi1} === due.sections, $sformatf("phi %b, expected %b for i %0d q %0d",
            {phi3, phi2, phi1}, due.sections, due.i, due.q));

      // envelope check, skipped for -2048, which saturates
      if (!pd && due.i != -2048 && due.q != -2048) begin
        check(distance(envelope_i / ENVELOPE_SCALE, due.i) <= ENVELOPE_TOLERANCE,
              $sformatf("envelope i %f for i_in %0d", envelope_i / ENVELOPE_SCALE, due.i));
        check(distance(envelope_q / ENVELOPE_SCALE, due.q) <= ENVELOPE_TOLERANCE,
              $sformatf("envelope q %f for q_in %0d", envelope_q / ENVELOPE_SCALE, due.q));
      end
    end
  end

  // stimulus
  task automatic send(input int i, input int q);
    @(negedge clk);
    i_in = 12'(i);
    q_in = 12'(q);
  endtask

  task automatic hold_sample(input int i, input int q, input int cycles);
    repeat (cycles) send(i, q);
  endtask

  task automatic send_polar(input real magnitude, input real angle);
    int i, q;
    i = $rtoi($floor(magnitude * $cos(angle) + 0.5));
    q = $rtoi($floor(magnitude * $sin(angle) + 0.5));
    send(clamp(i), clamp(q));
  endtask

  function automatic real random_real(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) % 1000000) / 1000000.0;
  endfunction

  function automatic logic [2:0] phi_now();
    return {phi3, phi2, phi1};
  endfunction

  // state changes at the output, counted per cycle
  int changes = 0;
  logic [2:0] last_phi = 3'b000;

  always @(negedge clk) begin
    if (phi_now() !== last_phi)
      changes++;
    last_phi = phi_now();
  end

  // a held sample, then the state and the samples once it has passed through
  task automatic step(input int i, input int q, input logic [2:0] sections, input string what);
    hold_sample(i, q, SETTLE);
    @(posedge clk);
    #1;
    check(phi_now() === sections, $sformatf("%s: phi %b, expected %b", what, phi_now(), sections));
    check($signed(i_out) == clamp(i <<< shift_of(sections)),
          $sformatf("%s: i_out %0d for %0d", what, $signed(i_out), i));
    check($signed(q_out) == clamp(q <<< shift_of(sections)),
          $sformatf("%s: q_out %0d for %0d", what, $signed(q_out), q));
  endtask

  // thresholds crossed up and down along each axis and sign
  task automatic crossings();
    int magnitude [8];
    logic [2:0] state [8];
    logic [2:0] below, above;
    int m;

    for (int t = 0; t < 3; t++) begin
      below = 3'((1 << t) - 1);
      above = 3'((1 << (t + 1)) - 1);
      magnitude[0] = 0;                      state[0] = 3'b000;
      magnitude[1] = threshold(t) - 1;       state[1] = below;
      magnitude[2] = threshold(t);           state[2] = above;
      magnitude[3] = lower_threshold(t) + 1; state[3] = above;
      magnitude[4] = lower_threshold(t);     state[4] = above;
      magnitude[5] = lower_threshold(t) - 1; state[5] = below;
      magnitude[6] = threshold(t) - 1;       state[6] = below;
      magnitude[7] = threshold(t);           state[7] = above;

      for (int axis = 0; axis < 4; axis++)
        for (int k = 0; k < 8; k++) begin
          m = (axis >= 2) ? -magnitude[k] : magnitude[k];
          if (axis % 2 == 0)
            step(m, 0, state[k], $sformatf("threshold %0d, i %0d", threshold(t), m));
          else
            step(0, m, state[k], $sformatf("threshold %0d, q %0d", threshold(t), m));
        end
    end

    // 15/16 points off the axes, on 3-4-5 triangles
    for (int t = 0; t < 3; t++) begin
      below = 3'((1 << t) - 1);
      above = 3'((1 << (t + 1)) - 1);
      m = lower_threshold(t) / 5;
      step(0, -threshold(t), above, $sformatf("threshold %0d on q", threshold(t)));
      step(-3 * m, 4 * m, above, $sformatf("threshold %0d, i %0d q %0d", threshold(t), -3 * m, 4 * m));
      step(-3 * m, 4 * m - 1, below, $sformatf("threshold %0d, i %0d q %0d", threshold(t), -3 * m,
           4 * m - 1));
    end

    // several states in one step, both ways
    step(0, 0, 3'b000, "rest");
    step(2047, 0, 3'b111, "S1 to S8");
    step(100, -100, 3'b000, "S8 to S1");
    step(-360, 480, 3'b011, "S1 to S4");
    step(0, 0, 3'b000, "S4 to S1");
  endtask

  // a magnitude held near each threshold must not toggle a section
  task automatic sitting();
    int baseline;

    for (int t = 0; t < 3; t++) begin
      hold_sample(0, 0, SETTLE);
      baseline = changes;
      for (int n = 0; n < 2000; n++) begin
        if (n % 4 == 0)
          send(threshold(t), 0);
        else
          send_polar(threshold(t) * random_real(31.0 / 32.0, 33.0 / 32.0),
                     random_real(0.0, 6.2831853));
      end
      hold_sample(threshold(t), 0, SETTLE);
      check(changes - baseline == 1, $sformatf("magnitude on %0d: %0d state changes in 2000 samples",
            threshold(t), changes - baseline));
    end
  endtask

  // full scale and beyond
  task automatic full_scale();
    step(2047, 0, 3'b111, "i at +full scale");
    step(-2047, 0, 3'b111, "i at -full scale");
    step(0, 2047, 3'b111, "q at +full scale");
    step(0, -2047, 3'b111, "q at -full scale");
    step(-2048, 0, 3'b111, "i at -2048");
    step(0, -2048, 3'b111, "q at -2048");
    step(2047, 2047, 3'b111, "both at +full scale");
    step(-2048, -2048, 3'b111, "both at -2048");
    step(2047, -2048, 3'b111, "i +full scale, q -2048");
    check($signed(i_out) == 2047 && $signed(q_out) == -2047,
          $sformatf("saturation: %0d %0d", $signed(i_out), $signed(q_out)));
  endtask

  // random samples inside each state's band, where history can't change the state
  task automatic exactness();
    real low, high;
    logic [2:0] state;
    int wrong;

    for (int s = 3; s >= 0; s--) begin
      state = 3'((1 << s) - 1);
      low = (s == 0) ? 0.0 : threshold(s - 1) + 1.0;
      high = (s == 3) ? 2046.0 : lower_threshold(s) - 2.0;
      wrong = 0;
      hold_sample(0, 0, SETTLE);
      for (int n = 0; n < 2000; n++) begin
        send_polar(random_real(low, high), random_real(0.0, 6.2831853));
        if (n > LATENCY && phi_now() !== state)
          wrong++;
      end
      check(wrong == 0, $sformatf("state %b left %0d times in its own band", state, wrong));
    end
  endtask

  // reset asserted mid-cycle in a packet
  task automatic reset_in_packet();
    for (int n = 0; n < 50; n++)
      send_polar(random_real(0.0, 2047.0), random_real(0.0, 6.2831853));
    @(posedge clk);
    #2.1;
    rst_n = 1'b0;
    #0.5;
    check(pd === 1'b1 && phi_now() === 3'b000 && i_out === 12'd0 && q_out === 12'd0,
          $sformatf("in reset: pd %b phi %b i_out %h q_out %h", pd, phi_now(), i_out, q_out));
    for (int n = 0; n < 3; n++)
      send_polar(random_real(0.0, 2047.0), random_real(0.0, 6.2831853));
    check(pd === 1'b1 && phi_now() === 3'b000 && i_out === 12'd0 && q_out === 12'd0,
          $sformatf("held in reset: pd %b phi %b i_out %h q_out %h", pd, phi_now(), i_out, q_out));
    @(negedge clk);
    rst_n = 1'b1;
    for (int n = 0; n < 200; n++)
      send_polar(random_real(0.0, 2047.0), random_real(0.0, 6.2831853));
  endtask

  // phi edges against the sample edges, in simulation time
  realtime sample_edge, phi_edge;

  always @(i_out)
    if (sample_edge < 0.0)
      sample_edge = $realtime;

  always @(phi1 or phi2 or phi3)
    if (phi_edge < 0.0)
      phi_edge = $realtime;

  task automatic alignment();
    realtime expected, measured;

    phi_checked = 1'b0;
    for (int h = 0; h < 2; h++)
      for (int a = 0; a < 8; a++) begin
        @(negedge clk);
        align = 3'(a);
        half = h[0];
        expected = a * PERIOD + h * PERIOD / 2.0;

        // rising: S1 to S8
        hold_sample(0, 0, SETTLE + 8);
        sample_edge = -1.0;
        phi_edge = -1.0;
        hold_sample(1500, -900, SETTLE + 8);
        measured = phi_edge - sample_edge;
        check(sample_edge > 0.0 && phi_edge > 0.0 && distance(measured, expected) < 0.001,
              $sformatf("align %0d half %0d: phi rises %0.3f ns after the samples, expected %0.3f",
                        a, h, measured, expected));
        check(phi_now() === 3'b111, $sformatf("align %0d half %0d: phi %b after the step up", a, h,
              phi_now()));

        // falling: S8 to S2
        sample_edge = -1.0;
        phi_edge = -1.0;
        hold_sample(300, 0, SETTLE + 8);
        measured = phi_edge - sample_edge;
        check(sample_edge > 0.0 && phi_edge > 0.0 && distance(measured, expected) < 0.001,
              $sformatf("align %0d half %0d: phi falls %0.3f ns after the samples, expected %0.3f",
                        a, h, measured, expected));
        check(phi_now() === 3'b001, $sformatf("align %0d half %0d: phi %b after the step down", a,
              h, phi_now()));
      end

    @(negedge clk);
    align = 3'd0;
    half = 1'b0;
    hold_sample(0, 0, SETTLE + 8);
    phi_checked = 1'b1;
  endtask

  // pd against en, one register later
  task automatic enable();
    for (int n = 0; n < 200; n++) begin
      @(negedge clk);
      en = $random(seed);
      i_in = 12'($random(seed));
      q_in = 12'($random(seed));
    end
    @(negedge clk);
    en = 1'b1;
  endtask

  initial begin
    hold_sample(0, 0, 4);
    @(negedge clk);
    rst_n = 1'b1;
    en = 1'b1;

    crossings();
    sitting();
    full_scale();
    exactness();
    reset_in_packet();
    alignment();
    enable();
    hold_sample(0, 0, SETTLE);

    $display("ebeseg_ctrl_tb: %0d checks, %0d failed", checks, failures);
    $display("logic.failures = %0d", failures);
    $finish;
  end

  // a hung testbench is a failure
  initial begin
    #5ms;
    $display("ebeseg_ctrl_tb: timed out");
    $display("logic.failures = %0d", failures + 1);
    $finish;
  end

endmodule
