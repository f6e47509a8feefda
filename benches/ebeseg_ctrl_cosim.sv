`timescale 1ns / 1ps

// The ngspice bridge passes one input and one output vector, each of 32 bits at most,
// and takes their bits most significant first.
module ebeseg_ctrl_cosim (
  input  logic [1:0]  controls,
  output logic [27:0] outputs
);

  // controls: {rst_n, clk}
  // outputs: {pd, phi3, phi2, phi1, i_out, q_out}

  localparam int DWELL = 3;

  logic        clk, rst_n;
  logic [3:0]  sample;
  logic [11:0] i_in, q_in;

  assign {rst_n, clk} = controls;

  // samples since reset, held after the last dwell
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      sample <= '0;
    else if (sample < 4 * DWELL - 1)
      sample <= sample + 1'b1;

  // baseband for S8, S4, S2 and S1, at magnitude 1880, 940, 470 and 235
  always_comb
    case (sample / DWELL)
      0:       {i_in, q_in} = {12'sd1128, -12'sd1504};
      1:       {i_in, q_in} = {12'sd564, -12'sd752};
      2:       {i_in, q_in} = {12'sd282, -12'sd376};
      default: {i_in, q_in} = {12'sd141, -12'sd188};
    endcase

  ebeseg_ctrl ctrl (
    .clk   (clk),
    .rst_n (rst_n),
    .en    (1'b1),
    .i_in  (i_in),
    .q_in  (q_in),
    .align (3'd0),
    .half  (1'b0),
    .i_out (outputs[23:12]),
    .q_out (outputs[11:0]),
    .phi1  (outputs[24]),
    .phi2  (outputs[25]),
    .phi3  (outputs[26]),
    .pd    (outputs[27])
  );

endmodule
