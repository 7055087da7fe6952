`timescale 1ns / 1ps

module search_bench;

  // ASSILO_MODEL (the parameter override list) and ASSILO_SUPPLY come from the model bench's run
  `include "model_parameters.svh"

  localparam real TimeoutNs = 400000.0;
  localparam int  LockCode = 16;

  logic       reference_clock;
  logic       power_down;
  logic       reset_n;
  logic [4:0] trim;
  logic       injection_enable;
  logic       ready;
  logic       out;
  real        supply;
  real        reference_mhz;

  acquire search (
      .reference_clock (reference_clock),
      .oscillator_clock(out),
      .power_down      (power_down),
      .reset_n         (reset_n),
      .trim            (trim),
      .injection_enable(injection_enable),
      .ready           (ready)
  );

  assilo_model `ASSILO_MODEL oscillator (
      .power_down      (power_down),
      .trim            (trim),
      .injection_enable(injection_enable),
      .reference       (reference_clock),
      .supply          (supply),
      .out             (out)
  );

  // reference
  initial begin
    if (!$value$plusargs("reference_mhz=%f", reference_mhz) || reference_mhz <= 0.0) begin
      $display("search_bench: no reference frequency given with +reference_mhz");
      $fatal(1);
    end
    reference_clock = 1'b0;
    forever #(500.0 / reference_mhz) reference_clock = ~reference_clock;
  end

  // search from power-up
  initial begin
    real searched_mhz;
    supply = `ASSILO_SUPPLY;
    power_down = 1'b1;
    reset_n = 1'b0;
    #200;
    power_down = 1'b0;
    reset_n = 1'b1;

    fork
      wait (ready === 1'b1);
      #(TimeoutNs);
    join_any
    disable fork;
    if (ready !== 1'b1) begin
      $display("search_bench: READY did not rise within %0.0f ns", TimeoutNs);
      $finish;
    end

    searched_mhz = oscillator.frequency_mhz(trim, supply);
    $display("reference_mhz = %0.6f", reference_mhz);
    $display("searched_code = %0d", trim);
    $display("searched_mhz = %0.6f", searched_mhz);
    $display("search_time_us = %0.3f", $realtime / 1000.0);
    $display("free_mhz = %0.6f", oscillator.frequency_mhz(LockCode, supply));
    $display("lock_low_mhz = %0.6f", oscillator.lock_low_mhz(LockCode, supply));
    $display("lock_high_mhz = %0.6f", oscillator.lock_high_mhz(LockCode, supply));
    $display("searched_lock_low_mhz = %0.6f", oscillator.lock_low_mhz(trim, supply));
    $display("searched_lock_high_mhz = %0.6f", oscillator.lock_high_mhz(trim, supply));
    $finish;
  end

endmodule
