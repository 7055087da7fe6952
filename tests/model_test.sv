`timescale 1ns / 1ps

module model_test;

  logic       power_down;
  logic [4:0] trim;
  logic       injection_enable;
  logic       reference;
  real        supply;
  logic       out;
  real        reference_mhz;
  bit         reference_running;
  int         checks;
  int         failures;

  assilo_model #(
      .NominalSupply(1.8), .RampNs(26.0), .LoopDelayNs(5.0), .TailCode0(0.84), .TailBit0(0.01),
      .TailBit1(0.02), .TailBit2(0.04), .TailBit3(0.08), .TailBit4(0.16), .InjectionRatio(0.2),
      .IdleInjectionShare(0.4), .PushingPerVolt(0.03), .WakeNs(300.0)
  ) dut (
      .power_down      (power_down),
      .trim            (trim),
      .injection_enable(injection_enable),
      .reference       (reference),
      .supply          (supply),
      .out             (out)
  );

  task automatic check_near(input real value, input real expected, input real tolerance, input string what);
    checks++;
    if (value - expected > tolerance || expected - value > tolerance) begin
      failures++;
      $display("FAIL %s: %0.6f where %0.6f was expected", what, value, expected);
    end
  endtask

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic period_of_out(output real period_ns);
    realtime first;
    repeat (4) @(posedge out);
    first = $realtime;
    repeat (8) @(posedge out);
    period_ns = ($realtime - first) / 8.0;
  endtask

  // reference
  initial begin
    reference = 1'b0;
    reference_mhz = 16.0;
    reference_running = 1'b1;
    forever begin
      #(500.0 / reference_mhz);
      if (reference_running) reference = ~reference;
    end
  end

  // watchdog
  initial begin
    #(100000.0);
    failures++;
    $display("FAIL the checks did not finish within 100 us of simulated time");
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    real period_ns;
    realtime moment;
    checks = 0;
    failures = 0;
    power_down = 1'b1;
    trim = 5'd16;
    injection_enable = 1'b0;
    supply = 1.8;

    // equations, worked by hand
    check_near(dut.frequency_mhz(16, 1.8), 16.1290323, 1e-6, "frequency at code 16");
    check_near(dut.frequency_mhz(0, 1.8), 13.9072848, 1e-6, "frequency at code 0");
    check_near(dut.frequency_mhz(1, 1.8), 14.0495868, 1e-6, "frequency at code 1");
    check_near(dut.frequency_mhz(2, 1.8), 14.1914191, 1e-6, "frequency at code 2");
    check_near(dut.frequency_mhz(4, 1.8), 14.4736842, 1e-6, "frequency at code 4");
    check_near(dut.frequency_mhz(8, 1.8), 15.0326797, 1e-6, "frequency at code 8");
    check_near(dut.frequency_mhz(31, 1.8), 18.1102362, 1e-6, "frequency at code 31");
    check_near(dut.frequency_mhz(16, 1.98), 16.2161290, 1e-6, "frequency at code 16 and 1.98 V");
    check_near(dut.lock_low_mhz(16, 1.8), 15.1148730, 1e-6, "lower lock edge at code 16");
    check_near(dut.lock_high_mhz(16, 1.8), 17.6056338, 1e-6, "upper lock edge at code 16");
    check_near(dut.lock_low_mhz(16, 1.98), 15.1964933, 1e-6, "lower lock edge at code 16 and 1.98 V");
    check_near(dut.lock_high_mhz(16, 1.98), 17.7007042, 1e-6, "upper lock edge at code 16 and 1.98 V");
    check_near(dut.locked_lead_ns(16, 1.8, 1000.0 / 17.0), 6.0705882, 1e-6, "locked lead at 17 MHz");

    // power-down and wake
    #100;
    check(out === 1'b0, "OUT low in power-down");
    power_down = 1'b0;
    moment = $realtime;
    @(posedge out);
    check_near($realtime - moment, 300.0, 0.01, "wake to the first rising edge");

    // free-running
    period_of_out(period_ns);
    check_near(period_ns, 62.0, 0.01, "free-running period at code 16");
    trim = 5'd0;
    period_of_out(period_ns);
    check_near(period_ns, 71.904762, 0.01, "free-running period at code 0");
    trim = 5'd1;
    period_of_out(period_ns);
    check_near(period_ns, 71.176471, 0.01, "free-running period at code 1");
    trim = 5'd2;
    period_of_out(period_ns);
    check_near(period_ns, 70.465116, 0.01, "free-running period at code 2");
    trim = 5'd4;
    period_of_out(period_ns);
    check_near(period_ns, 69.090909, 0.01, "free-running period at code 4");
    trim = 5'd8;
    period_of_out(period_ns);
    check_near(period_ns, 66.521739, 0.01, "free-running period at code 8");
    trim = 5'd16;

    // injection inside and outside the lock range
    injection_enable = 1'b1;
    reference_mhz = 17.0;
    period_of_out(period_ns);
    check_near(period_ns, 1000.0 / 17.0, 0.01, "locked period at 17 MHz");
    @(posedge out);
    moment = $realtime;
    @(negedge reference);
    // The bench's reference half period is rounded to 1 ps, which moves OUT's rise ahead of REF's
    // fall by three times the period's error, 1.4 ps at 17 MHz.
    check_near($realtime - moment, 6.070588, 0.002, "locked OUT rise ahead of REF fall at 17 MHz");
    reference_mhz = 17.8;
    period_of_out(period_ns);
    check_near(period_ns, 62.0, 0.01, "free-running above the upper lock edge");
    reference_mhz = 15.0;
    period_of_out(period_ns);
    check_near(period_ns, 62.0, 0.01, "free-running below the lower lock edge");
    reference_mhz = 15.2;
    period_of_out(period_ns);
    check_near(period_ns, 1000.0 / 15.2, 0.01, "locked period at 15.2 MHz");

    // lock at the highest supply
    // A half period of exactly 28.32 ns (17.655 MHz) lies above the upper lock edge at 1.8 V and
    // below it at 1.98 V.
    supply = 1.98;
    reference_mhz = 500.0 / 28.32;
    period_of_out(period_ns);
    check_near(period_ns, 56.64, 0.01, "locked period at 17.655 MHz and 1.98 V");
    @(posedge out);
    moment = $realtime;
    @(negedge reference);
    check_near($realtime - moment, 0.435218, 0.002, "locked OUT rise ahead of REF fall at 17.655 MHz and 1.98 V");
    supply = 1.8;
    period_of_out(period_ns);
    check_near(period_ns, 62.0, 0.01, "free-running at 17.655 MHz and 1.8 V");

    // stopped reference
    reference_mhz = 16.0;
    period_of_out(period_ns);
    check_near(period_ns, 62.5, 0.01, "locked period at 16 MHz");
    reference_running = 1'b0;
    period_of_out(period_ns);
    check_near(period_ns, 62.0, 0.01, "free-running with the reference stopped");
    reference_running = 1'b1;

    // unknown trim and power-down
    trim = 5'bx0000;
    #1;
    check(out === 1'bx, "OUT unknown with an unknown trim code");
    trim = 5'd16;
    #200;
    power_down = 1'b1;
    #0.001;
    check(out === 1'b0, "OUT low at once in power-down");
    #500;
    check(out === 1'b0, "OUT still low in power-down");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
