// Free-running Gray-coded count of feedback/2 cycles, in the feedback clock domain.
`timescale 1ns / 1ps

module pll_fb_counter #(
  parameter int WIDTH = 10
) (
  input  logic             fb_clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic             reset_first;
  logic             reset_n;
  logic             half;        // feedback/2 phase
  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;

  assign count_next = count + 1'b1;

  // Every flop of this domain runs on the falling edge. In lock the rising feedback edge
  // sits on the rising reference edge that samples the count, so the count then changes
  // half a period away from the sampling instant.

  // RESET SYNCHRONISER
  always_ff @(negedge fb_clk or negedge rst_n)
    if (!rst_n) begin
      reset_first <= 1'b0;
      reset_n     <= 1'b0;
    end else begin
      reset_first <= 1'b1;
      reset_n     <= reset_first;
    end

  // COUNTER
  always_ff @(negedge fb_clk or negedge reset_n)
    if (!reset_n) begin
      half  <= 1'b0;
      count <= '0;
      gray  <= '0;
    end else begin
      half <= ~half;
      if (half) begin
        count <= count_next;
        gray  <= count_next ^ (count_next >> 1);
      end
    end

endmodule
