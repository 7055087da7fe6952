`timescale 1ns / 1ps

module assilo_model #(
    parameter real NominalSupply,
    parameter real RampNs,
    parameter real LoopDelayNs,
    parameter real TailCode0,
    parameter real TailBit0,
    parameter real TailBit1,
    parameter real TailBit2,
    parameter real TailBit3,
    parameter real TailBit4,
    parameter real InjectionRatio,
    parameter real IdleInjectionShare,
    parameter real PushingPerVolt,
    parameter real WakeNs
) (
    input  logic       power_down,
    input  logic [4:0] trim,
    input  logic       injection_enable,
    input  logic       reference,
    input  real        supply,
    output logic       out
);

  // tail current at a code, over that at code 16
  function automatic real tail_share(input int code);
    if (code < 0 || code > 31) begin
      $display("assilo_model: trim code %0d lies outside 0 to 31", code);
      $finish(1);
    end
    return TailCode0 + code[0] * TailBit0 + code[1] * TailBit1 + code[2] * TailBit2
           + code[3] * TailBit3 + code[4] * TailBit4;
  endfunction

  // capacitor ramp, injection off
  function automatic real ramp_ns(input int code);
    return RampNs / tail_share(code);
  endfunction

  // supply pushing, as a factor on frequency
  function automatic real pushing(input real supply_v);
    return 1.0 + PushingPerVolt * (supply_v - NominalSupply);
  endfunction

  // free-running frequency
  function automatic real frequency_mhz(input int code, input real supply_v);
    return pushing(supply_v) * 1.0e3 / (2.0 * (ramp_ns(code) + LoopDelayNs));
  endfunction

  // ramp charge over the tail current
  // The injection tail carries InjectionRatio times the tail current. With injection off both
  // switches of the pair are on, and the charging capacitor takes IdleInjectionShare of it while
  // the capacitor in reset takes the rest, so the charge that ends a ramp is the tail current times
  // charge_ns.
  function automatic real charge_ns(input int code);
    return ramp_ns(code) * (1.0 + InjectionRatio * IdleInjectionShare);
  endfunction

  // lock range
  // Locked, the charging capacitor takes the whole injection tail for anything from none to all of
  // its ramp, which sets the longest and the shortest ramp. The loop delay does not scale and
  // dilutes the range.
  function automatic real lock_low_mhz(input int code, input real supply_v);
    return pushing(supply_v) * 1.0e3 / (2.0 * (charge_ns(code) + LoopDelayNs));
  endfunction

  function automatic real lock_high_mhz(input int code, input real supply_v);
    return pushing(supply_v) * 1.0e3 / (2.0 * (charge_ns(code) / (1.0 + InjectionRatio) + LoopDelayNs));
  endfunction

  // lead of a locked OUT edge
  // A capacitor's ramp starts at an OUT edge and, locked, begins before the reference edge that
  // steers the injection onto it, by the part of the ramp that runs without injection. OUT rises
  // as C1 starts, and REF low steers the injection onto C1.
  function automatic real locked_lead_ns(input int code, input real supply_v, input real period_ns);
    real scale;
    real locked_ramp_ns;
    real injected_ns;
    scale = 1.0 / pushing(supply_v);
    locked_ramp_ns = period_ns / 2.0 - LoopDelayNs * scale;
    injected_ns = (charge_ns(code) * scale - locked_ramp_ns) / InjectionRatio;
    return locked_ramp_ns - injected_ns;
  endfunction

  logic       inputs_known;
  logic       free_out;
  logic       locked_out;
  logic       locked;
  logic       running;
  realtime    reference_rise;
  real        reference_period_ns;

  assign inputs_known = !$isunknown(trim) && !$isunknown(injection_enable)
                        && supply > 0.5 * NominalSupply;

  // reference period
  initial begin
    reference_rise = -1.0;
    reference_period_ns = 0.0;
  end

  always @(posedge reference) begin
    if (reference_rise >= 0.0) reference_period_ns = $realtime - reference_rise;
    reference_rise = $realtime;
  end

  // lock test
  // A reference that stops for two of its periods no longer holds the oscillator.
  function automatic logic lock_holds();
    real reference_mhz;
    if (!running || injection_enable !== 1'b1 || !inputs_known || reference_period_ns <= 0.0) return 1'b0;
    if ($realtime - reference_rise > 2.0 * reference_period_ns) return 1'b0;
    reference_mhz = 1.0e3 / reference_period_ns;
    return reference_mhz >= lock_low_mhz(trim, supply) && reference_mhz <= lock_high_mhz(trim, supply);
  endfunction

  always @(reference or injection_enable or trim or supply) locked = lock_holds();

  // locked output
  always @(reference) begin
    if (reference_period_ns > 0.0 && inputs_known)
      locked_out <= #(reference_period_ns - locked_lead_ns(trim, supply, reference_period_ns)) ~reference;
  end

  // wake and free-running oscillation
  // PD falling starts the oscillator with a rising edge WakeNs later, and PD rising stops it low at once.
  initial begin
    free_out = 1'b0;
    running = 1'b0;
  end

  always begin
    wait (power_down === 1'b0);
    fork
      begin
        #(WakeNs);
        running = 1'b1;
        forever begin
          free_out = ~free_out;
          locked = lock_holds();
          #(500.0 / frequency_mhz(inputs_known ? trim : 5'd16, supply > 0.0 ? supply : NominalSupply));
        end
      end
      wait (power_down !== 1'b0);
    join_any
    disable fork;
    running = 1'b0;
    locked = 1'b0;
    free_out = 1'b0;
  end

  always_comb begin
    if (power_down === 1'b1) out = 1'b0;
    else if (power_down !== 1'b0 || !inputs_known) out = 1'bx;
    else if (locked) out = locked_out;
    else out = free_out;
  end

endmodule
