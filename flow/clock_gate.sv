module clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated_clock
);

  sky130_fd_sc_hd__dlclkp_1 gate (
      .CLK  (clock),
      .GATE (enable),
      .GCLK (gated_clock)
  );

endmodule
