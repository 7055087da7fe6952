`timescale 1ns / 1ps

module acquire_test;

  logic       reference_clock;
  logic       oscillator_clock;
  logic       power_down;
  logic       reset_n;
  logic [4:0] trim;
  logic       injection_enable;
  logic       ready;

  real        reference_mhz;
  real        start_delay_ns;
  real        wake_ns;
  bit         runs_in_power_down;

  int         failures;
  int         checks;
  int         window_count;
  int         gated_clock_edges;
  int         edges_since_change;
  int         short_settles;
  realtime    ready_time;

  acquire dut (
      .reference_clock (reference_clock),
      .oscillator_clock(oscillator_clock),
      .power_down      (power_down),
      .reset_n         (reset_n),
      .trim            (trim),
      .injection_enable(injection_enable),
      .ready           (ready)
  );

  function automatic real oscillator_mhz(input logic [4:0] code);
    return 13.5 * (1.0 + 0.0115 * code);
  endfunction

  function automatic logic [4:0] nearest_code(input real target_mhz);
    real best_error;
    real error;
    logic [4:0] best;
    best = 0;
    best_error = 1.0e9;
    for (int code = 0; code < 32; code++) begin
      error = oscillator_mhz(5'(code)) - target_mhz;
      if (error < 0.0) error = -error;
      if (error < best_error) begin
        best_error = error;
        best = 5'(code);
      end
    end
    return best;
  endfunction

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ns: %s", $realtime, message);
    end
  endtask

  // reference source
  initial begin
    reference_clock = 1'b0;
    forever #(500.0 / reference_mhz) reference_clock = ~reference_clock;
  end

  // oscillator model
  // The frequency follows the trim code at every half period, and the oscillator stops low in
  // power-down and restarts one wake time after it.
  initial begin
    oscillator_clock = 1'b0;
    forever begin
      oscillator_clock = 1'b0;
      wait (reset_n === 1'b1);
      #(start_delay_ns);
      while (reset_n === 1'b1) begin
        if (power_down && !runs_in_power_down) begin
          oscillator_clock = 1'b0;
          wait (!power_down);
          #(wake_ns);
        end else begin
          #(500.0 / oscillator_mhz(trim)) oscillator_clock = ~oscillator_clock;
        end
      end
    end
  end

  // window and gated clock monitors
  always @(posedge dut.window_open) window_count++;

  // settling before each window
  always @(posedge oscillator_clock) edges_since_change++;
  always @(trim or negedge power_down or posedge reset_n) edges_since_change = 0;

  always @(posedge dut.window_open) begin
    if (edges_since_change < 16) begin
      short_settles++;
      $display("window %0d opened %0d OUT edges after a change", window_count, edges_since_change);
    end
  end

  always @(posedge dut.ref_clock) if (power_down || ready) gated_clock_edges++;
  always @(posedge dut.out_clock) if (power_down || ready) gated_clock_edges++;
  always @(posedge dut.count_clock) if (power_down || ready) gated_clock_edges++;

  always @(posedge ready) ready_time = $realtime;

  task automatic apply_reset(input real ref_mhz, input real delay_ns, input bit keeps_running);
    reset_n = 1'b0;
    power_down = 1'b0;
    #(0.3);
    check(trim === 5'd16 && injection_enable === 1'b0 && ready === 1'b0,
          $sformatf("reset outputs trim %b injection %b ready %b", trim, injection_enable, ready));
    reference_mhz = ref_mhz;
    start_delay_ns = delay_ns;
    runs_in_power_down = keeps_running;
    #(2000.0);
    window_count = 0;
    gated_clock_edges = 0;
    short_settles = 0;
  endtask

  task automatic wait_ready(input real limit_ns);
    fork : ready_or_limit
      wait (ready === 1'b1);
      #(limit_ns);
    join_any
    disable ready_or_limit;
  endtask

  task automatic wait_window(input int window, input real limit_ns);
    fork : window_or_limit
      wait (window_count == window);
      #(limit_ns);
    join_any
    disable window_or_limit;
    check(window_count == window, $sformatf("window %0d never opened", window));
  endtask

  task automatic pulse_power_down(input real width_ns);
    power_down = 1'b1;
    #(width_ns);
    power_down = 1'b0;
  endtask

  // one search with an optional power-down inside a window
  task automatic run_search(input string name, input real ref_mhz, input real delay_ns,
                            input int pd_window, input bit keeps_running, input int windows,
                            output logic [4:0] code);
    logic [4:0] expected;
    realtime start;

    expected = nearest_code(ref_mhz);
    apply_reset(ref_mhz, delay_ns, keeps_running);
    reset_n = 1'b1;
    start = $realtime;

    if (pd_window > 0) begin
      fork
        begin
          wait_window(pd_window, 200000.0);
          #(5000.7);
          pulse_power_down(2000.0);
        end
      join_none
    end

    wait_ready(400000.0);
    code = trim;

    check(ready === 1'b1, {name, ": ready never rose"});
    check(injection_enable === 1'b1, {name, ": injection not enabled with ready"});
    check(trim === expected, $sformatf("%s: code %0d, nearest code %0d", name, trim, expected));
    check(window_count == windows,
          $sformatf("%s: %0d windows opened, %0d expected", name, window_count, windows));

    // held through power-down
    #(3000.3);
    pulse_power_down(4000.0);
    #(6000.0);
    check(trim === code && injection_enable === 1'b1 && ready === 1'b1,
          {name, ": code or injection lost after power-down"});
    check(short_settles == 0, $sformatf("%s: %0d windows opened early", name, short_settles));
    check(gated_clock_edges == 0,
          $sformatf("%s: %0d gated clock edges in power-down or after ready", name,
                    gated_clock_edges));

    $display("%-34s ref %6.3f MHz  code %2d  windows %0d  ready after %7.2f us", name, ref_mhz,
             code, window_count, (ready_time - start) / 1000.0);
  endtask

  // watchdog
  initial begin
    #(4.0e6);
    failures++;
    $display("FAIL: the cases did not finish within 4 ms of simulated time");
    $display("failures = %0d", failures);
    $finish;
  end

  logic [4:0] undisturbed;
  logic [4:0] code;
  int         windows;

  initial begin
    failures = 0;
    checks = 0;
    reference_mhz = 16.0;
    start_delay_ns = 0.0;
    wake_ns = 200.0;
    runs_in_power_down = 1'b0;
    reset_n = 1'b0;
    power_down = 1'b0;
    window_count = 0;
    gated_clock_edges = 0;
    edges_since_change = 0;
    short_settles = 0;

    // undisturbed search
    windows = (nearest_code(16.0) == 5'd31) ? 6 : 7;
    run_search("16 MHz", 16.0, 0.0, 0, 1'b0, windows, undisturbed);

    // late oscillator start
    run_search("16 MHz, OUT 400 ns late", 16.0, 400.0, 0, 1'b0, windows, code);
    check(code === undisturbed, "late start changed the code");

    // power-down in each window
    for (int window = 1; window <= windows; window++) begin
      run_search($sformatf("16 MHz, PD in window %0d", window), 16.0, 0.0, window, 1'b0,
                 windows + 1, code);
      check(code === undisturbed, $sformatf("PD in window %0d changed the code", window));
    end

    run_search("16 MHz, PD in window 4, OUT running", 16.0, 0.0, 4, 1'b1, windows + 1, code);
    check(code === undisturbed, "PD with the oscillator running changed the code");

    // power-down while settling
    apply_reset(16.0, 0.0, 1'b0);
    reset_n = 1'b1;
    wait_window(2, 100000.0);
    @(posedge dut.settle_request);
    #(700.0);
    pulse_power_down(1500.0);
    wait_ready(400000.0);
    check(ready === 1'b1 && trim === undisturbed && window_count == windows,
          "search after PD while settling");
    check(short_settles == 0, "window opened early after PD while settling");

    // power-down across the reset release
    apply_reset(16.0, 0.0, 1'b0);
    power_down = 1'b1;
    #(500.0);
    reset_n = 1'b1;
    #(3000.0);
    check(window_count == 0 && trim === 5'd16 && ready === 1'b0,
          "logic moved while PD held it at the reset release");
    power_down = 1'b0;
    wait_ready(400000.0);
    check(ready === 1'b1 && trim === undisturbed && window_count == windows,
          "search after PD at the reset release");

    // reset during a search
    apply_reset(16.0, 0.0, 1'b0);
    reset_n = 1'b1;
    wait_window(3, 100000.0);
    #(4000.0);
    reset_n = 1'b0;
    #(0.2);
    check(trim === 5'd16 && injection_enable === 1'b0 && ready === 1'b0,
          "reset during a search did not clear the outputs at once");
    run_search("16 MHz after a reset mid-search", 16.0, 0.0, 0, 1'b0, windows, code);

    // reference range
    windows = (nearest_code(15.4) == 5'd31) ? 6 : 7;
    run_search("15.4 MHz", 15.4, 0.0, 0, 1'b0, windows, code);
    run_search("15.4 MHz, PD in window 2", 15.4, 0.0, 2, 1'b0, windows + 1, code);
    windows = (nearest_code(16.6) == 5'd31) ? 6 : 7;
    run_search("16.6 MHz", 16.6, 0.0, 0, 1'b0, windows, code);
    run_search("16.6 MHz, OUT 400 ns late", 16.6, 400.0, 0, 1'b0, windows, code);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
