`timescale 1ns / 1ps

module reset_release (
    input  logic clock,
    input  logic reset_n,
    output logic released_n
);

  logic meta;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      meta       <= 1'b0;
      released_n <= 1'b0;
    end else begin
      meta       <= 1'b1;
      released_n <= meta;
    end
  end

endmodule
