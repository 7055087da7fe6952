`timescale 1ns / 1ps

module records_bench;

  `include "corners.svh"

  localparam int  Supplies = 5;
  localparam real SupplyLow = 1.62;
  localparam real SupplyStep = 0.09;
  localparam int  SettlePeriods = 4;
  localparam int  MeasuredPeriods = 16;
  localparam real Tolerance = 1.0e-4;

  logic       power_down;
  logic [4:0] trim;
  logic       reference;
  real        supply;
  logic       out_tt;
  logic       out_ss_cold;
  logic       out_ff_hot;
  string      folder;
  int         failures;

  assilo_model `ASSILO_MODEL_TT model_tt (
      .power_down(power_down), .trim(trim), .injection_enable(1'b0), .reference(reference),
      .supply(supply), .out(out_tt));

  assilo_model `ASSILO_MODEL_SS_COLD model_ss_cold (
      .power_down(power_down), .trim(trim), .injection_enable(1'b0), .reference(reference),
      .supply(supply), .out(out_ss_cold));

  assilo_model `ASSILO_MODEL_FF_HOT model_ff_hot (
      .power_down(power_down), .trim(trim), .injection_enable(1'b0), .reference(reference),
      .supply(supply), .out(out_ff_hot));

  // mean period of one model's OUT
  task automatic measure_period(input int corner, output real period_ns);
    realtime first;
    for (int rise = 0; rise <= SettlePeriods + MeasuredPeriods; rise++) begin
      case (corner)
        0: @(posedge out_tt);
        1: @(posedge out_ss_cold);
        default: @(posedge out_ff_hot);
      endcase
      if (rise == SettlePeriods) first = $realtime;
    end
    period_ns = ($realtime - first) / MeasuredPeriods;
  endtask

  function automatic real function_mhz(input int corner, input int code, input real supply_v);
    case (corner)
      0: return model_tt.frequency_mhz(code, supply_v);
      1: return model_ss_cold.frequency_mhz(code, supply_v);
      default: return model_ff_hot.frequency_mhz(code, supply_v);
    endcase
  endfunction

  function automatic string corner_name(input int corner);
    case (corner)
      0: return "tt";
      1: return "ss_cold";
      default: return "ff_hot";
    endcase
  endfunction

  function automatic real nominal_supply(input int corner);
    case (corner)
      0: return model_tt.NominalSupply;
      1: return model_ss_cold.NominalSupply;
      default: return model_ff_hot.NominalSupply;
    endcase
  endfunction

  initial begin
    int file;
    real period_ns;
    real simulated_mhz;
    real expected_mhz;
    real nominal;

    if (!$value$plusargs("out=%s", folder)) begin
      $display("records_bench: no +out=FOLDER");
      $finish;
    end
    failures = 0;
    reference = 1'b0;
    power_down = 1'b1;
    trim = 5'd16;
    supply = 1.8;
    #100 power_down = 1'b0;

    // frequency against code and supply, read from OUT
    for (int corner = 0; corner < 3; corner++) begin
      file = $fopen({folder, "/", corner_name(corner), "_frequency.csv"}, "w");
      if (file == 0) begin
        $display("records_bench: cannot write to %s", folder);
        $finish;
      end
      $fdisplay(file, "code,supply_v,frequency_mhz");
      for (int step = 0; step < Supplies; step++) begin
        for (int code = 0; code < 32; code++) begin
          supply = SupplyLow + step * SupplyStep;
          trim = 5'(code);
          measure_period(corner, period_ns);
          simulated_mhz = 1.0e3 / period_ns;
          expected_mhz = function_mhz(corner, code, supply);
          if ((simulated_mhz - expected_mhz) / expected_mhz > Tolerance
              || (expected_mhz - simulated_mhz) / expected_mhz > Tolerance) begin
            failures++;
            $display("records_bench: %s code %0d at %0.2f V runs at %0.6f MHz, its equation gives %0.6f MHz",
                     corner_name(corner), code, supply, simulated_mhz, expected_mhz);
          end
          $fdisplay(file, "%0d,%0.2f,%0.6f", code, supply, simulated_mhz);
        end
      end
      $fclose(file);
    end

    // lock range against code at the corner's own supply
    for (int corner = 0; corner < 3; corner++) begin
      file = $fopen({folder, "/", corner_name(corner), "_lock_range.csv"}, "w");
      $fdisplay(file, "code,free_mhz,lock_low_mhz,lock_high_mhz");
      nominal = nominal_supply(corner);
      for (int code = 0; code < 32; code++) begin
        case (corner)
          0: $fdisplay(file, "%0d,%0.6f,%0.6f,%0.6f", code, model_tt.frequency_mhz(code, nominal),
                       model_tt.lock_low_mhz(code, nominal), model_tt.lock_high_mhz(code, nominal));
          1: $fdisplay(file, "%0d,%0.6f,%0.6f,%0.6f", code, model_ss_cold.frequency_mhz(code, nominal),
                       model_ss_cold.lock_low_mhz(code, nominal), model_ss_cold.lock_high_mhz(code, nominal));
          default: $fdisplay(file, "%0d,%0.6f,%0.6f,%0.6f", code, model_ff_hot.frequency_mhz(code, nominal),
                             model_ff_hot.lock_low_mhz(code, nominal), model_ff_hot.lock_high_mhz(code, nominal));
        endcase
      end
      $fclose(file);
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
