`timescale 1ns / 1ps

// vlnggen orders ports by its own rule, so the wrapper offers exactly one input vector and one output vector.
module acquire_cosim (
    input  logic [3:0] inputs,
    output logic [6:0] outputs
);

  logic [4:0] trim;
  logic       injection_enable;
  logic       ready;

  acquire logic_core (
      .reference_clock (inputs[0]),
      .oscillator_clock(inputs[1]),
      .power_down      (inputs[2]),
      .reset_n         (inputs[3]),
      .trim            (trim),
      .injection_enable(injection_enable),
      .ready           (ready)
  );

  assign outputs = {ready, injection_enable, trim};

endmodule
