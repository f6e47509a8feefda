`timescale 1ns/1ps

module ebeseg_two_tone_tb;

  localparam real PERIOD_NS = 6.25;
  localparam int  SAMPLES_PER_TONE = 32;
  localparam real FULL_CODE = 2047.0;
  // the peak stays a code below full scale, so that rounding never lifts it past
  localparam real PEAK = 2046.0;
  localparam real ROTATION = 0.5236;
  localparam real SETTLE_NS = 400.0;
  localparam real RECORD_NS = 400.0;
  localparam real SAMPLE_NS = 0.125;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [11:0] i_in = '0;
  logic [11:0] q_in = '0;
  logic [11:0] i_out, q_out;
  logic        phi1, phi2, phi3, pd;

  ebeseg_ctrl controller (
    .clk(clk), .rst_n(rst_n), .en(1'b1), .i_in(i_in), .q_in(q_in),
    .align(3'd0), .half(1'b0),
    .i_out(i_out), .q_out(q_out), .phi1(phi1), .phi2(phi2), .phi3(phi3), .pd(pd));

  always #(PERIOD_NS / 2) clk = ~clk;

  // tones at +-5 MHz, scaled so that the largest sample is the peak; tone_offset is their
  // phase in samples, so that at 0 a sample falls on every envelope peak and null and at
  // 0.5 the samples straddle them
  real offset, amplitude;
  initial begin
    if (!$value$plusargs("tone_offset=%f", offset) || offset < 0.0 || offset > 0.5)
      $fatal(1, "two tone: needs +tone_offset between 0 and 0.5");
    amplitude = PEAK / $cos(2.0 * 3.141592653589793 * offset / SAMPLES_PER_TONE);
  end

  int sample = 0;
  always @(posedge clk) begin : tones
    real angle, envelope;
    angle = 2.0 * 3.141592653589793 * (sample + offset) / SAMPLES_PER_TONE;
    envelope = amplitude * $cos(angle);
    i_in <= $rtoi(envelope * $cos(ROTATION) + (envelope < 0 ? -0.5 : 0.5));
    q_in <= $rtoi(envelope * $sin(ROTATION) + (envelope < 0 ? -0.5 : 0.5));
    sample <= sample + 1;
  end

  initial begin
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
  end

  // the quarter-cycle alignment error: phi late, or the drive late for phi early
  real phi_late, phi_delay, drive_delay;
  initial begin
    if (!$value$plusargs("phi_late_ns=%f", phi_late))
      $fatal(1, "two tone: no +phi_late_ns");
    phi_delay = phi_late > 0.0 ? phi_late : 0.0;
    drive_delay = phi_late > 0.0 ? 0.0 : -phi_late;
  end

  real  drive_i = 0.0;
  real  drive_q = 0.0;
  logic late1, late2, late3;
  always @(i_out, q_out) begin
    drive_i <= #(drive_delay) $signed(i_out) / FULL_CODE;
    drive_q <= #(drive_delay) $signed(q_out) / FULL_CODE;
  end
  always @(phi1, phi2, phi3)
    {late1, late2, late3} <= #(phi_delay) {phi1, phi2, phi3};

  real out_i, out_q;
  ebeseg_model model (
    .drive_i(drive_i), .drive_q(drive_q),
    .phi1(late1), .phi2(late2), .phi3(late3),
    .out_i(out_i), .out_q(out_q));

  // record whole tone periods once the controller and model have settled
  initial begin : record
    string path;
    int file, k;
    if (!$value$plusargs("record=%s", path))
      $fatal(1, "two tone: no +record");
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "two tone: cannot write %0s", path);
    for (k = 0; k * SAMPLE_NS < RECORD_NS; k++) begin
      #(SETTLE_NS + k * SAMPLE_NS - $realtime);
      $fdisplay(file, "%.6f %.9e %.9e %0d%0d%0d", $realtime, out_i, out_q, late1, late2, late3);
    end
    $fclose(file);
    $finish;
  end

endmodule
