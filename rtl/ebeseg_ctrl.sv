`timescale 1ns / 1ps

module ebeseg_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic [11:0] i_in,
  input  logic [11:0] q_in,
  input  logic [2:0]  align,
  input  logic        half,
  output logic [11:0] i_out,
  output logic [11:0] q_out,
  output logic        phi1,
  output logic        phi2,
  output logic        phi3,
  output logic        pd
);

  // i_in, q_in, i_out and q_out are two's complement. The ports carry no signed
  // keyword because OpenROAD's netlist reader refuses one in the synthesised top.

  // squared thresholds at 1/8, 1/4 and 1/2 of full scale, and at 15/16 of each
  localparam logic [20:0] UP1   = 21'd65536;
  localparam logic [20:0] UP2   = 21'd262144;
  localparam logic [20:0] UP3   = 21'd1048576;
  localparam logic [20:0] HOLD1 = 21'd57600;
  localparam logic [20:0] HOLD2 = 21'd230400;
  localparam logic [20:0] HOLD3 = 21'd921600;

  // sections {phi3, phi2, phi1}: S1 = 000, S2 = 001, S4 = 011, S8 = 111
  localparam logic [2:0] S1 = 3'b000;

  localparam int DEPTH = 6;

  logic [11:0] i_pipe [1:DEPTH];
  logic [11:0] q_pipe [1:DEPTH];

  logic [11:0] i_abs, q_abs;
  logic [9:0]  i_high_square, q_high_square, i_low_square, q_low_square;
  logic [9:0]  i_cross, q_cross;
  logic [20:0] square_sum;
  logic [10:0] cross_sum;
  logic [20:0] magnitude_squared;
  logic [2:0]  beyond;

  logic [2:0]  up, hold;
  logic [2:0]  sections, next_sections;
  logic [2:0]  history [1:6];
  logic [2:0]  phi_next, phi_rise, phi_fall;

  // shift left by places, clamped to +-2047
  function automatic logic [11:0] scale(input logic [11:0] value, input logic [1:0] places);
    logic [11:0] shifted;
    shifted = value << places;
    if ($signed(shifted) >>> places != $signed(value))
      scale = value[11] ? 12'h801 : 12'h7ff;
    else if (shifted == 12'h800)
      scale = 12'h801;
    else
      scale = shifted;
  endfunction

  // sample delay to the state decision
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      for (int k = 1; k <= DEPTH; k++) begin
        i_pipe[k] <= '0;
        q_pipe[k] <= '0;
      end
    else begin
      i_pipe[1] <= i_in;
      q_pipe[1] <= q_in;
      for (int k = 2; k <= DEPTH; k++) begin
        i_pipe[k] <= i_pipe[k-1];
        q_pipe[k] <= q_pipe[k-1];
      end
    end

  // squared magnitude
  // Every threshold lies at or below 1024, so a sample of 1024 or more only sets beyond,
  // and smaller ones are squared in 5-bit halves. Each stage then holds one short
  // carry chain, which the slow library corner needs at 160 MHz.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      i_abs             <= '0;
      q_abs             <= '0;
      i_high_square     <= '0;
      q_high_square     <= '0;
      i_low_square      <= '0;
      q_low_square      <= '0;
      i_cross           <= '0;
      q_cross           <= '0;
      square_sum        <= '0;
      cross_sum         <= '0;
      magnitude_squared <= '0;
      beyond            <= '0;
    end else begin
      i_abs             <= i_pipe[1][11] ? -i_pipe[1] : i_pipe[1];
      q_abs             <= q_pipe[1][11] ? -q_pipe[1] : q_pipe[1];

      i_high_square     <= i_abs[9:5] * i_abs[9:5];
      q_high_square     <= q_abs[9:5] * q_abs[9:5];
      i_low_square      <= i_abs[4:0] * i_abs[4:0];
      q_low_square      <= q_abs[4:0] * q_abs[4:0];
      i_cross           <= i_abs[9:5] * i_abs[4:0];
      q_cross           <= q_abs[9:5] * q_abs[4:0];
      beyond[0]         <= |i_abs[11:10] | |q_abs[11:10];

      square_sum        <= {1'b0, i_high_square, i_low_square}
                         + {1'b0, q_high_square, q_low_square};
      cross_sum         <= {1'b0, i_cross} + {1'b0, q_cross};
      beyond[1]         <= beyond[0];

      magnitude_squared <= square_sum + {4'd0, cross_sum, 6'd0};
      beyond[2]         <= beyond[1];
    end

  // thresholds
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      up   <= '0;
      hold <= '0;
    end else begin
      up   <= {3{beyond[2]}}
            | {magnitude_squared >= UP3, magnitude_squared >= UP2, magnitude_squared >= UP1};
      hold <= {3{beyond[2]}}
            | {magnitude_squared >= HOLD3, magnitude_squared >= HOLD2, magnitude_squared >= HOLD1};
    end

  // a section turns on at its threshold and stays on down to 15/16 of it
  assign next_sections = up | (sections & hold);

  // S1 is the reset state because it matches the zero samples held in reset and keeps
  // sections B to D off at the pd release, so only section A wakes with the bias.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sections <= S1;
      i_out    <= '0;
      q_out    <= '0;
    end else begin
      sections <= next_sections;
      case (next_sections)
        3'b111: begin
          i_out <= scale(i_pipe[DEPTH], 2'd0);
          q_out <= scale(q_pipe[DEPTH], 2'd0);
        end
        3'b011: begin
          i_out <= scale(i_pipe[DEPTH], 2'd1);
          q_out <= scale(q_pipe[DEPTH], 2'd1);
        end
        3'b001: begin
          i_out <= scale(i_pipe[DEPTH], 2'd2);
          q_out <= scale(q_pipe[DEPTH], 2'd2);
        end
        default: begin
          i_out <= scale(i_pipe[DEPTH], 2'd3);
          q_out <= scale(q_pipe[DEPTH], 2'd3);
        end
      endcase
    end

  // whole-cycle delay of phi
  always_comb
    case (align)
      3'd0:    phi_next = next_sections;
      3'd1:    phi_next = sections;
      default: phi_next = history[align - 3'd1];
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int k = 1; k <= 6; k++)
        history[k] <= S1;
      phi_rise <= S1;
    end else begin
      history[1] <= sections;
      for (int k = 2; k <= 6; k++)
        history[k] <= history[k-1];
      phi_rise <= phi_next;
    end

  // half-cycle step
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      phi_fall <= S1;
    else
      phi_fall <= phi_rise;

  assign {phi3, phi2, phi1} = (phi_rise & {3{~half}}) | (phi_fall & {3{half}});

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      pd <= 1'b1;
    else
      pd <= ~en;

endmodule
