`timescale 1ns / 1ps

module ebeseg_ctrl_reset_tb;

  localparam real PERIOD = 6.25;

  logic        clk = 1'bx;
  logic        rst_n = 1'bx;
  logic        en = 1'bx;
  logic [11:0] i_in = 'x;
  logic [11:0] q_in = 'x;
  logic [2:0]  align = 'x;
  logic        half = 1'bx;
  logic [11:0] i_out, q_out;
  logic        phi1, phi2, phi3, pd;

  int seed = 7;
  int unknown = 0;
  int cycles = 0;
  bit counting = 1'b0;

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

  // every output bit that is x or z, once a cycle from reset on
  function automatic int unknown_bits();
    logic [27:0] outputs;
    int count;
    outputs = {i_out, q_out, phi1, phi2, phi3, pd};
    count = 0;
    for (int k = 0; k < 28; k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
        count++;
    return count;
  endfunction

  always @(negedge clk)
    if (counting) begin
      cycles++;
      unknown += unknown_bits();
    end

  // inputs unknown or random, alternating
  task automatic scramble(input bit random);
    if (random) begin
      en = $random(seed);
      i_in = 12'($random(seed));
      q_in = 12'($random(seed));
      align = 3'($random(seed));
      half = $random(seed);
    end else begin
      en = 1'bx;
      i_in = 'x;
      q_in = 'x;
      align = 'x;
      half = 1'bx;
    end
  endtask

  initial begin
    // before reset: no clock edge yet, then a clock with unknown inputs
    #3;
    clk = 1'b0;
    fork
      forever #(PERIOD / 2) clk = ~clk;
    join_none

    repeat (5) begin
      @(negedge clk);
      scramble(1'b0);
    end
    repeat (5) begin
      @(negedge clk);
      scramble(1'b1);
    end

    // reset asserted mid-cycle, inputs still unknown or random
    @(posedge clk);
    #1.7;
    rst_n = 1'b0;
    #0.1;
    counting = 1'b1;
    for (int n = 0; n < 10; n++) begin
      @(negedge clk);
      scramble(n % 2 == 0);
    end

    // released with known inputs
    @(negedge clk);
    scramble(1'b1);
    rst_n = 1'b1;
    for (int n = 0; n < 300; n++) begin
      @(negedge clk);
      scramble(1'b1);
    end

    $display("ebeseg_ctrl_reset_tb: %0d cycles counted", cycles);
    $display("logic.unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
