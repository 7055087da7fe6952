`timescale 1ns / 1ps

module reset_test;

  logic       reference_clock;
  logic       oscillator_clock;
  logic       power_down;
  logic       reset_n;
  logic [4:0] trim;
  logic       injection_enable;
  logic       ready;

  bit         clocks_running;
  bit         sampling;
  int         samples;
  int         unknowns;

  acquire dut (
      .reference_clock (reference_clock),
      .oscillator_clock(oscillator_clock),
      .power_down      (power_down),
      .reset_n         (reset_n),
      .trim            (trim),
      .injection_enable(injection_enable),
      .ready           (ready)
  );

  // clocks
  // The reference runs at 16 MHz and the oscillator at 16.2 MHz, both only while clocks_running is set.
  initial begin
    reference_clock = 1'b0;
    forever begin
      wait (clocks_running);
      #31.25 reference_clock = ~reference_clock;
    end
  end

  initial begin
    oscillator_clock = 1'b0;
    forever begin
      wait (clocks_running);
      #30.864 oscillator_clock = ~oscillator_clock;
    end
  end

  // output sampler
  // Every output bit is read every 5 ns from the first assertion of reset, and each bit that is
  // x or z counts once at each sample.
  initial begin
    forever begin
      #5.0;
      if (sampling) begin
        samples++;
        foreach (trim[bit_index]) if ($isunknown(trim[bit_index])) unknowns++;
        if ($isunknown(injection_enable)) unknowns++;
        if ($isunknown(ready)) unknowns++;
        if ($isunknown({trim, injection_enable, ready}))
          $display("unknown output at %0t ns: trim %b injection %b ready %b", $realtime, trim,
                   injection_enable, ready);
      end
    end
  end

  // watchdog
  initial begin
    #(1.0e6);
    $display("reset test: no READY within 1 ms of simulated time");
    $fatal(1);
  end

  initial begin
    clocks_running = 1'b0;
    sampling = 1'b0;
    samples = 0;
    unknowns = 0;
    power_down = 1'b0;
    reset_n = 1'bx;

    // reset with the clocks stopped
    #20.0;
    reset_n = 1'b0;
    #1.0;
    sampling = 1'b1;
    #500.0;
    clocks_running = 1'b1;
    #1000.0;

    // release and search
    reset_n = 1'b1;
    wait (ready === 1'b1);
    #2000.0;

    // power-down while the code is held
    power_down = 1'b1;
    #3000.0;
    power_down = 1'b0;
    #2000.0;

    // reset again with the clocks running, then with power-down held
    reset_n = 1'b0;
    #1000.0;
    power_down = 1'b1;
    reset_n = 1'b1;
    #2000.0;
    power_down = 1'b0;
    #2000.0;

    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
