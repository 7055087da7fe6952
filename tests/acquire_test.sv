`timescale 1ns / 1ps
`include "corners.svh"

module acquire_test;

  typedef enum int {
    TT,
    SS_COLD,
    FF_HOT
  } corner_t;

  logic       reference_clock;
  logic       oscillator_clock;
  logic       power_down;
  logic       reset_n;
  logic [4:0] trim;
  logic       injection_enable;
  logic       ready;

  corner_t    corner;
  real        reference_mhz;
  real        start_delay_ns;
  bit         runs_in_power_down;
  logic       oscillator_held;
  logic [2:0] model_power_down;
  logic [2:0] model_out;
  real        supply_tt;
  real        supply_ss_cold;
  real        supply_ff_hot;

  int         failures;
  int         misses;
  int         checks;
  int         window_count;
  int         gated_clock_edges;
  int         edges_since_change;
  int         short_settles;
  realtime    ready_time;
  realtime    power_down_rise;
  int         last_bit_code;
  int         lower_code_seen;
  int         upper_code_seen;
  int         lower_count_seen;
  int         upper_count_seen;

  acquire dut (
      .reference_clock (reference_clock),
      .oscillator_clock(oscillator_clock),
      .power_down      (power_down),
      .reset_n         (reset_n),
      .trim            (trim),
      .injection_enable(injection_enable),
      .ready           (ready)
  );

  // oscillator models, one for each corner
  // Only the selected model runs. The others are held in power-down.
  assilo_model `ASSILO_MODEL_TT model_tt (
      .power_down      (model_power_down[TT]),
      .trim            (trim),
      .injection_enable(injection_enable),
      .reference       (reference_clock),
      .supply          (supply_tt),
      .out             (model_out[TT])
  );

  assilo_model `ASSILO_MODEL_SS_COLD model_ss_cold (
      .power_down      (model_power_down[SS_COLD]),
      .trim            (trim),
      .injection_enable(injection_enable),
      .reference       (reference_clock),
      .supply          (supply_ss_cold),
      .out             (model_out[SS_COLD])
  );

  assilo_model `ASSILO_MODEL_FF_HOT model_ff_hot (
      .power_down      (model_power_down[FF_HOT]),
      .trim            (trim),
      .injection_enable(injection_enable),
      .reference       (reference_clock),
      .supply          (supply_ff_hot),
      .out             (model_out[FF_HOT])
  );

  initial begin
    supply_tt = model_tt.NominalSupply;
    supply_ss_cold = model_ss_cold.NominalSupply;
    supply_ff_hot = model_ff_hot.NominalSupply;
  end

  always_comb begin
    for (int index = 0; index < 3; index++)
      model_power_down[index] = corner != corner_t'(index) || oscillator_held
                                || (power_down && !runs_in_power_down);
  end

  assign oscillator_clock = model_out[corner];

  function automatic real model_mhz(input corner_t at, input int code);
    case (at)
      SS_COLD: return model_ss_cold.frequency_mhz(code, supply_ss_cold);
      FF_HOT:  return model_ff_hot.frequency_mhz(code, supply_ff_hot);
      default: return model_tt.frequency_mhz(code, supply_tt);
    endcase
  endfunction

  function automatic logic [4:0] nearest_code(input corner_t at, input real target_mhz);
    real best_error;
    real error;
    logic [4:0] best;
    best = 0;
    best_error = 1.0e9;
    for (int code = 0; code < 32; code++) begin
      error = model_mhz(at, code) - target_mhz;
      if (error < 0.0) error = -error;
      if (error < best_error) begin
        best_error = error;
        best = 5'(code);
      end
    end
    return best;
  endfunction

  function automatic real window_counts(input corner_t at, input int code, input real ref_mhz);
    return 256.0 * model_mhz(at, code) / ref_mhz;
  endfunction

  function automatic real separation(input real first, input real second);
    return (first > second) ? first - second : second - first;
  endfunction

  function automatic real distance(input real count);
    return separation(count, 256.0);
  endfunction

  // counts behind the neighbour comparison
  // The controller decides on the rising reference edge that leaves CLOSE, so the codes of the
  // last bit window and the neighbour window are read there, and the two counts that it compares
  // are read at the second.
  always @(posedge dut.ref_clock) begin
    if (dut.state == dut.CLOSE && dut.window_seen && !dut.window_ack && !dut.power_down_sync) begin
      if (dut.search_step == dut.LastBitStep) last_bit_code = dut.trim;
      if (dut.search_step == dut.NeighbourStep) begin
        lower_code_seen = (dut.trim < last_bit_code) ? dut.trim : last_bit_code;
        upper_code_seen = (dut.trim < last_bit_code) ? last_bit_code : dut.trim;
        lower_count_seen = dut.lower_count;
        upper_count_seen = dut.upper_count;
      end
    end
  end

  // A search that keeps code 31 ends after its five bits, and any other after six windows.
  function automatic int search_windows(input corner_t at, input real target_mhz);
    return (model_mhz(at, 31) < target_mhz) ? 5 : 6;
  endfunction

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t: %s", $realtime, message);
    end
  endtask

  // reference source
  initial begin
    reference_clock = 1'b0;
    forever #(500.0 / reference_mhz) reference_clock = ~reference_clock;
  end

  // oscillator start
  // The selected model is held in power-down while RST_N is low and for the start delay after it
  // rises, so that its first edge comes one wake time later.
  initial begin
    forever begin
      oscillator_held = 1'b1;
      wait (reset_n === 1'b1);
      #(start_delay_ns);
      if (reset_n === 1'b1) begin
        oscillator_held = 1'b0;
        wait (reset_n !== 1'b1);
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

  // PD reaches the clock gates through three flops on the reference, so the gated clocks may run
  // for two reference periods after PD rises and must be stopped from then on.
  always @(posedge power_down) power_down_rise = $realtime;

  function automatic bit clocks_stopped();
    return ready === 1'b1
           || (power_down === 1'b1 && $realtime - power_down_rise > 2.0 * 1000.0 / reference_mhz);
  endfunction

  always @(posedge dut.ref_clock) if (clocks_stopped()) gated_clock_edges++;
  always @(posedge dut.out_clock) if (clocks_stopped()) gated_clock_edges++;
  always @(posedge dut.count_clock) if (clocks_stopped()) gated_clock_edges++;

  // injection enable with READY
  always @(injection_enable or ready) begin
    if (injection_enable !== ready) begin
      failures++;
      $display("FAIL at %0t: INJ_EN %b with READY %b", $realtime, injection_enable, ready);
    end
  end

  always @(posedge ready) ready_time = $realtime;

  task automatic apply_reset(input corner_t at, input real ref_mhz, input real delay_ns,
                             input bit keeps_running);
    reset_n = 1'b0;
    power_down = 1'b0;
    #(0.3);
    check(trim === 5'd16 && injection_enable === 1'b0 && ready === 1'b0,
          $sformatf("reset outputs trim %b injection %b ready %b", trim, injection_enable, ready));
    corner = at;
    reference_mhz = ref_mhz;
    start_delay_ns = delay_ns;
    runs_in_power_down = keeps_running;
    #(2000.0);
    window_count = 0;
    gated_clock_edges = 0;
    short_settles = 0;
    last_bit_code = -1;
    lower_code_seen = -1;
    upper_code_seen = -1;
    lower_count_seen = -1;
    upper_count_seen = -1;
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

  task automatic check_gated_clocks(input string name);
    check(gated_clock_edges == 0,
          $sformatf("%s: %0d gated clock edges in power-down or after READY", name,
                    gated_clock_edges));
  endtask

  // one search with an optional power-down inside a window
  task automatic run_search(input string name, input corner_t at, input real ref_mhz,
                            input real delay_ns, input int pd_window, input bit keeps_running,
                            output logic [4:0] code);
    logic [4:0] expected;
    int windows;
    int kept;
    bit explained;
    realtime start;

    expected = nearest_code(at, ref_mhz);
    windows = search_windows(at, ref_mhz) + (pd_window > 0 ? 1 : 0);
    apply_reset(at, ref_mhz, delay_ns, keeps_running);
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
    // neighbour comparison on the counts
    // Each window counts the model's true count rounded either way, and the search keeps the code
    // whose count lies nearer 256, the lower on a tie.
    explained = 1'b0;
    if (search_windows(at, ref_mhz) == 6)
      check(lower_count_seen >= 0 && upper_count_seen >= 0,
            $sformatf("%s: no neighbour comparison was seen", name));
    if (upper_count_seen >= 0) begin
      check(upper_code_seen == lower_code_seen + 1,
            $sformatf("%s: codes %0d and %0d compared, not neighbours", name, lower_code_seen,
                      upper_code_seen));
      kept = (distance(upper_count_seen) < distance(lower_count_seen)) ? lower_code_seen + 1
                                                                        : lower_code_seen;
      check(trim === 5'(kept),
            $sformatf("%s: code %0d kept where code %0d counted %0d and code %0d counted %0d", name,
                      trim, lower_code_seen, lower_count_seen, lower_code_seen + 1,
                      upper_count_seen));
      check(separation(lower_count_seen, window_counts(at, lower_code_seen, ref_mhz)) <= 1.0,
            $sformatf("%s: code %0d counted %0d against %.2f", name, lower_code_seen,
                      lower_count_seen, window_counts(at, lower_code_seen, ref_mhz)));
      check(separation(upper_count_seen, window_counts(at, lower_code_seen + 1, ref_mhz)) <= 1.0,
            $sformatf("%s: code %0d counted %0d against %.2f", name, lower_code_seen + 1,
                      upper_count_seen, window_counts(at, lower_code_seen + 1, ref_mhz)));
      explained = trim === 5'(kept) && (expected == lower_code_seen || expected == lower_code_seen + 1);
    end

    // nearest code
    // A search that keeps the other code of the compared pair on counts that the window resolves
    // no finer is listed as a miss and does not count as a failure.
    if (trim !== expected && explained) begin
      misses++;
      $display("MISS at %0t: %s %s: code %0d (%.2f counts), nearest code %0d (%.2f counts), within the count's resolution",
               $realtime, at.name(), name, trim, window_counts(at, trim, ref_mhz), expected,
               window_counts(at, expected, ref_mhz));
    end else begin
      check(trim === expected,
            $sformatf("%s: code %0d (%.2f counts), nearest code %0d (%.2f counts)", name, trim,
                      window_counts(at, trim, ref_mhz), expected,
                      window_counts(at, expected, ref_mhz)));
    end
    check(window_count == windows,
          $sformatf("%s: %0d windows opened, %0d expected", name, window_count, windows));

    // held through power-down
    #(3000.3);
    pulse_power_down(4000.0);
    #(6000.0);
    check(trim === code && injection_enable === 1'b1 && ready === 1'b1,
          {name, ": code or injection lost after power-down"});
    check(short_settles == 0, $sformatf("%s: %0d windows opened early", name, short_settles));
    check_gated_clocks(name);

    $display("%-8s %-34s ref %6.3f MHz  code %2d (%7.3f MHz)  windows %0d  ready after %7.2f us",
             at.name(), name, ref_mhz, code, model_mhz(at, code), window_count,
             (ready_time - start) / 1000.0);
  endtask


  // forced partial updates
  // A PD edge inside a clock gate's window could clock some flops of the controller and not
  // others. At a chosen reference edge the bench holds each register that changes there at its old
  // value while the others update, then lets it update alone, raises PD at the same edge and checks
  // that the search still ends with READY and INJ_EN together and a known code.
  localparam int Registers = 10;
  localparam int PartialWindowLimit = 9;

  typedef logic [8:0] register_value_t;

  register_value_t before_edge[Registers];
  register_value_t after_edge[Registers];
  logic [2:0]      forced_step;
  logic [4:0]      forced_trim;
  logic [7:0]      forced_timer;
  logic [8:0]      forced_count;
  logic            forced_bit;

  function automatic string register_name(input int index);
    case (index)
      0: return "state";
      1: return "search_step";
      2: return "trim";
      3: return "held_count";
      4: return "held_is_upper";
      5: return "window_timer";
      6: return "window_open";
      7: return "window_seen";
      8: return "settle_request";
      default: return "ready";
    endcase
  endfunction

  function automatic register_value_t register_value(input int index);
    case (index)
      0: return register_value_t'(dut.state);
      1: return register_value_t'(dut.search_step);
      2: return register_value_t'(dut.trim);
      3: return register_value_t'(dut.held_count);
      4: return register_value_t'(dut.held_is_upper);
      5: return register_value_t'(dut.window_timer);
      6: return register_value_t'(dut.window_open);
      7: return register_value_t'(dut.window_seen);
      8: return register_value_t'(dut.settle_request);
      default: return register_value_t'(dut.ready);
    endcase
  endfunction

  // A released variable keeps its forced value until the logic next assigns it. Each force takes
  // a plain variable of the register's width, which Icarus evaluates as the force is made.
  task automatic set_register(input int index, input register_value_t value);
    forced_step = value[2:0];
    forced_trim = value[4:0];
    forced_timer = value[7:0];
    forced_count = value;
    forced_bit = value[0];
    case (index)
      0: begin
        case (value)
          register_value_t'(dut.RECOVER): force dut.state = dut.RECOVER;
          register_value_t'(dut.SETTLE): force dut.state = dut.SETTLE;
          register_value_t'(dut.COUNT): force dut.state = dut.COUNT;
          register_value_t'(dut.CLOSE): force dut.state = dut.CLOSE;
          default: force dut.state = dut.DONE;
        endcase
      end
      1: force dut.search_step = forced_step;
      2: force dut.trim = forced_trim;
      3: force dut.held_count = forced_count;
      4: force dut.held_is_upper = forced_bit;
      5: force dut.window_timer = forced_timer;
      6: force dut.window_open = forced_bit;
      7: force dut.window_seen = forced_bit;
      8: force dut.settle_request = forced_bit;
      default: force dut.ready = forced_bit;
    endcase
    #(0.001);
    case (index)
      0: release dut.state;
      1: release dut.search_step;
      2: release dut.trim;
      3: release dut.held_count;
      4: release dut.held_is_upper;
      5: release dut.window_timer;
      6: release dut.window_open;
      7: release dut.window_seen;
      8: release dut.settle_request;
      default: release dut.ready;
    endcase
  endtask

  // the first reference edge in the window and state given that changes a register
  task automatic wait_update(input int window, input int from_state);
    bit found;
    found = 1'b0;
    while (!found) begin
      @(posedge dut.ref_clock);
      for (int index = 0; index < Registers; index++) before_edge[index] = register_value(index);
      #(0.01);
      for (int index = 0; index < Registers; index++) after_edge[index] = register_value(index);
      if (window_count == window && before_edge[0] == register_value_t'(from_state))
        for (int index = 0; index < Registers; index++)
          if (after_edge[index] !== before_edge[index]) found = 1'b1;
    end
  endtask

  task automatic recover_from(input string name);
    power_down = 1'b1;
    #(3000.0);
    power_down = 1'b0;
    wait_ready(400000.0);
    check(ready === 1'b1, {name, ": READY never rose"});
    check(!$isunknown(trim), {name, ": code unknown"});
    check(window_count <= PartialWindowLimit,
          $sformatf("%s: %0d windows opened, at most %0d allowed", name, window_count,
                    PartialWindowLimit));
    #(3000.3);
    pulse_power_down(4000.0);
    #(6000.0);
    check(ready === 1'b1 && injection_enable === 1'b1, {name, ": READY lost after power-down"});
    check_gated_clocks(name);
    $display("%-8s %-52s code %2d  windows %0d", "TT", name, trim, window_count);
  endtask

  // Each changed register is held alone at its old value, then updated alone, at the first edge
  // that changes a register in the given window and state.
  task automatic force_partial_updates(input string where, input int window, input int from_state);
    bit changed[Registers];
    int changes;

    apply_reset(TT, 16.0, 0.0, 1'b0);
    reset_n = 1'b1;
    wait_update(window, from_state);
    changes = 0;
    for (int index = 0; index < Registers; index++) begin
      changed[index] = after_edge[index] !== before_edge[index];
      if (changed[index]) changes++;
    end
    check(changes > 0, {where, ": no register changed"});
    wait_ready(400000.0);

    for (int index = 0; index < Registers; index++) begin
      if (!changed[index]) continue;
      for (int alone = 0; alone < 2; alone++) begin
        apply_reset(TT, 16.0, 0.0, 1'b0);
        reset_n = 1'b1;
        wait_update(window, from_state);
        for (int other = 0; other < Registers; other++)
          if (changed[other] && ((other == index) != (alone == 1)))
            set_register(other, before_edge[other]);
        if (alone == 1) recover_from($sformatf("%s, %s alone updated", where, register_name(index)));
        else recover_from($sformatf("%s, %s held", where, register_name(index)));
      end
    end
  endtask

  // The OUT domain's flops are forced in the same way at three OUT edges of a window, where its
  // gate's enable, which comes from the reference domain, could change. PD then aborts the window,
  // so the search must still keep the undisturbed code.
  localparam int OutRegisters = 7;

  register_value_t before_out_edge[OutRegisters];
  register_value_t after_out_edge[OutRegisters];

  function automatic string out_register_name(input int index);
    case (index)
      0: return "window_meta";
      1: return "window_sync";
      2: return "window_previous";
      3: return "settle_meta";
      4: return "settle_sync";
      5: return "settle_count";
      default: return "count";
    endcase
  endfunction

  function automatic register_value_t out_register_value(input int index);
    case (index)
      0: return register_value_t'(dut.window_meta);
      1: return register_value_t'(dut.window_sync);
      2: return register_value_t'(dut.window_previous);
      3: return register_value_t'(dut.settle_meta);
      4: return register_value_t'(dut.settle_sync);
      5: return register_value_t'(dut.settle_count);
      default: return register_value_t'(dut.count);
    endcase
  endfunction

  task automatic set_out_register(input int index, input register_value_t value);
    forced_trim = value[4:0];
    forced_count = value;
    forced_bit = value[0];
    case (index)
      0: force dut.window_meta = forced_bit;
      1: force dut.window_sync = forced_bit;
      2: force dut.window_previous = forced_bit;
      3: force dut.settle_meta = forced_bit;
      4: force dut.settle_sync = forced_bit;
      5: force dut.settle_count = forced_trim;
      default: force dut.count = forced_count;
    endcase
    #(0.001);
    case (index)
      0: release dut.window_meta;
      1: release dut.window_sync;
      2: release dut.window_previous;
      3: release dut.settle_meta;
      4: release dut.settle_sync;
      5: release dut.settle_count;
      default: release dut.count;
    endcase
  endtask

  // the first OUT edge in the given window at which the given register rises or falls
  task automatic wait_out_update(input int window, input int index, input bit rising);
    bit found;
    found = 1'b0;
    while (!found) begin
      @(posedge dut.out_clock);
      for (int other = 0; other < OutRegisters; other++) before_out_edge[other] = out_register_value(other);
      #(0.01);
      for (int other = 0; other < OutRegisters; other++) after_out_edge[other] = out_register_value(other);
      found = window_count == window
              && (rising ? before_out_edge[index] == 0 && after_out_edge[index] != 0
                         : before_out_edge[index] != 0 && after_out_edge[index] == 0);
    end
  endtask

  task automatic force_out_updates(input string where, input int window, input int index, input bit rising,
                                   input logic [4:0] undisturbed_code);
    bit changed[OutRegisters];

    apply_reset(TT, 16.0, 0.0, 1'b1);
    reset_n = 1'b1;
    wait_out_update(window, index, rising);
    for (int other = 0; other < OutRegisters; other++)
      changed[other] = after_out_edge[other] !== before_out_edge[other];
    wait_ready(400000.0);

    for (int changing = 0; changing < OutRegisters; changing++) begin
      if (!changed[changing]) continue;
      for (int alone = 0; alone < 2; alone++) begin
        string name;
        apply_reset(TT, 16.0, 0.0, 1'b1);
        reset_n = 1'b1;
        wait_out_update(window, index, rising);
        for (int other = 0; other < OutRegisters; other++)
          if (changed[other] && ((other == changing) != (alone == 1)))
            set_out_register(other, before_out_edge[other]);
        if (alone == 1) name = $sformatf("%s, %s alone updated", where, out_register_name(changing));
        else name = $sformatf("%s, %s held", where, out_register_name(changing));
        recover_from(name);
        check(trim === undisturbed_code, $sformatf("%s: code %0d, undisturbed %0d", name, trim, undisturbed_code));
      end
    end
  endtask

  // Every value of the search step is forced at the edge that closes the second window.
  task automatic force_search_step(input int step);
    apply_reset(TT, 16.0, 0.0, 1'b0);
    reset_n = 1'b1;
    wait_update(2, dut.CLOSE);
    set_register(1, register_value_t'(step));
    recover_from($sformatf("step forced to %0d after window 2", step));
  endtask

  // watchdog
  initial begin
    #(40.0e6);
    failures++;
    $display("FAIL: the cases did not finish within 40 ms of simulated time");
    $display("failures = %0d", failures);
    $finish;
  end

  logic [4:0] undisturbed;
  logic [4:0] code;
  int         windows;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    failures = 0;
    misses = 0;
    checks = 0;
    corner = TT;
    reference_mhz = 16.0;
    start_delay_ns = 0.0;
    runs_in_power_down = 1'b0;
    reset_n = 1'b0;
    power_down = 1'b0;
    window_count = 0;
    gated_clock_edges = 0;
    edges_since_change = 0;
    short_settles = 0;

    // undisturbed search
    windows = search_windows(TT, 16.0);
    run_search("16 MHz", TT, 16.0, 0.0, 0, 1'b0, undisturbed);

    // late oscillator start
    run_search("16 MHz, OUT 400 ns late", TT, 16.0, 400.0, 0, 1'b0, code);
    check(code === undisturbed, "late start changed the code");

    // power-down in each window
    for (int window = 1; window <= windows; window++) begin
      run_search($sformatf("16 MHz, PD in window %0d", window), TT, 16.0, 0.0, window, 1'b0,
                 code);
      check(code === undisturbed, $sformatf("PD in window %0d changed the code", window));
    end

    run_search("16 MHz, PD in window 4, OUT running", TT, 16.0, 0.0, 4, 1'b1, code);
    check(code === undisturbed, "PD with the oscillator running changed the code");

    // power-down while settling
    apply_reset(TT, 16.0, 0.0, 1'b0);
    reset_n = 1'b1;
    wait_window(2, 100000.0);
    @(posedge dut.settle_request);
    #(700.0);
    pulse_power_down(1500.0);
    wait_ready(400000.0);
    check(ready === 1'b1 && trim === undisturbed && window_count == windows,
          "search after PD while settling");
    check(short_settles == 0, "window opened early after PD while settling");
    check_gated_clocks("PD while settling");

    // power-down across the reset release
    apply_reset(TT, 16.0, 0.0, 1'b0);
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
    check_gated_clocks("PD at the reset release");

    // reset during a search
    apply_reset(TT, 16.0, 0.0, 1'b0);
    reset_n = 1'b1;
    wait_window(3, 100000.0);
    #(4000.0);
    reset_n = 1'b0;
    #(0.2);
    check(trim === 5'd16 && injection_enable === 1'b0 && ready === 1'b0,
          "reset during a search did not clear the outputs at once");
    run_search("16 MHz after a reset mid-search", TT, 16.0, 0.0, 0, 1'b0, code);

    // reference range
    run_search("15.4 MHz", TT, 15.4, 0.0, 0, 1'b0, code);
    run_search("15.4 MHz, PD in window 2", TT, 15.4, 0.0, 2, 1'b0, code);
    run_search("16.6 MHz", TT, 16.6, 0.0, 0, 1'b0, code);
    run_search("16.6 MHz, OUT 400 ns late", TT, 16.6, 400.0, 0, 1'b0, code);

    // slow and fast corners
    run_search("16 MHz", SS_COLD, 16.0, 0.0, 0, 1'b0, code);
    run_search("15.4 MHz", SS_COLD, 15.4, 0.0, 0, 1'b0, code);
    run_search("16.6 MHz", SS_COLD, 16.6, 0.0, 0, 1'b0, code);
    run_search("16 MHz", FF_HOT, 16.0, 0.0, 0, 1'b0, code);
    run_search("15.4 MHz", FF_HOT, 15.4, 0.0, 0, 1'b0, code);
    run_search("16.6 MHz", FF_HOT, 16.6, 0.0, 0, 1'b0, code);

    // ends of the reference tolerance
    for (int at = 0; at < 3; at++) begin
      run_search("15.92 MHz", corner_t'(at), 15.92, 0.0, 0, 1'b0, code);
      run_search("16.08 MHz", corner_t'(at), 16.08, 0.0, 0, 1'b0, code);
    end

    // forced partial updates
    force_partial_updates("before window 3", 2, dut.RECOVER);
    force_partial_updates("settled for window 3", 2, dut.SETTLE);
    force_partial_updates("end of window 2", 2, dut.COUNT);
    force_partial_updates("decision of window 2", 2, dut.CLOSE);
    force_partial_updates("decision of window 5", 5, dut.CLOSE);
    force_partial_updates("decision of window 6", 6, dut.CLOSE);
    force_partial_updates("READY", 6, dut.DONE);
    for (int step = 0; step < 8; step++) force_search_step(step);
    force_out_updates("settling before window 3", 2, 5, 1'b1, undisturbed);
    force_out_updates("start of window 2", 2, 1, 1'b1, undisturbed);
    force_out_updates("end of window 3", 3, 1, 1'b0, undisturbed);
    run_search("16 MHz after the forced updates", TT, 16.0, 0.0, 0, 1'b0, code);
    check(code === undisturbed, "the search after the forced updates changed the code");

    $display("checks = %0d", checks);
    $display("misses = %0d", misses);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
