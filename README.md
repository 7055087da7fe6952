# ASSILO

ASSILO is a 16 MHz relaxation-oscillator clock macro for a SKY130 microcontroller. A trimmed
PMOS tail current charges one of two MIM timing capacitors at a time, and a comparator on each
capacitor toggles a NAND latch that swaps them. A complementary pair of reference square waves
steers an injection current of 0.2 times the tail into opposite capacitors, which locks the
oscillator to any reference from 15.4 to 16.6 MHz. At first power-up a SystemVerilog acquisition
search finds the 5-bit trim code against the reference, holds it through power-down, and then
enables injection. Every analog block is hand-written SPICE on the kit's nfet_01v8, pfet_01v8 and
cap_mim_m3_1 devices.

```
              IBIAS   TRIM[4:0]   PD
                │         │        │
          ┌─────▼─────────▼────────▼─────┐
          │           tail_dac           │   NMOS input and cascoded mirror, PMOS reference,
          │  ITAIL  IINJ  ICMP1,2  READY │   5-bit trimmed legs, restart and bias-ready timer
          └───┬──────┬──────┬───────┬────┘
              │      │      │       │ BIAS_READY
              │      │      │   ┌───▼──────┐  RST1, RST2  ┌─────────────┐
              └──────┼──────┼──►│ steering ├─────────────►│ timing_caps │◄── VREF
                     │      │   └───▲──────┘  C1, C2 ◄────┤ C1, C2      │
   REF, REFB ──┐     │      │       │ Q, QB               └──┬──────┬───┘
   INJ_EN ─────┼──►┌─▼──────┴───────┴──┐                      │ C1   │ C2
                   │  injection_pair   ├──► C1, C2      ┌─────▼──┐ ┌─▼──────┐
                   └───────────────────┘                │ comp 1 │ │ comp 2 │
                                                        └───┬────┘ └───┬────┘
                                              RESET_N       │          │  SET_N
                                                        ┌───▼──────────▼───┐
                                                        │     sr_latch     ├──► OUT
                                                        └──────────────────┘

   acquire (SystemVerilog): REF, OUT, PD, RST_N ──► TRIM[4:0], INJ_EN, READY
```

## Results

The figures below come from one clean-clone run of `.ci/run` on commit e3ea26a, on an 8-core
machine. Every figure is from the schematic, because the core is not drawn yet. Each row gives
its worst value over the three corners (tt; ss at -40 C and 1.62 V; ff at 85 C and 1.98 V) and
over its mismatch samples, where it has them. The margin is the distance from the worst value to
the limit, as a share of the limit.

| Row | Figure | Limit | Worst | Where | Margin | Source |
|---|---|---|---|---|---|---|
| freq_trimmed | Free-running error at the searched code | at most 2% | 0.36% | ff_hot | 82% | schematic |
| freq_trimmed_mismatch | The same with mismatch, 3 samples | at most 2% | 0.29% | tt sample 3 | 85% | schematic |
| function_tt, function | Lock after wake with the stored code, phase span | at most 20 deg | 0.041 deg | tt | 99.8% | schematic |
| lock_15p4 | Phase span locked to 15.4 MHz | at most 20 deg | 1.65 deg | tt | 92% | schematic |
| lock_16p6 | Phase span locked to 16.6 MHz | at most 20 deg | 0.93 deg | tt | 95% | schematic |
| lock_15p4_slips, lock_16p6_slips | Cycle slips at 15.4 and 16.6 MHz | none | none | every corner | not applicable | schematic |
| lock_15p4_mismatch | Phase span at 15.4 MHz, 5 samples | at most 20 deg | 1.61 deg | tt sample 4 | 92% | schematic |
| lock_16p6_mismatch | Phase span at 16.6 MHz, 5 samples | at most 20 deg | 1.05 deg | tt sample 5 | 95% | schematic |
| wake | Power-down release to the first full-swing edge | at most 400 ns | 390.8 ns | ss_cold | 2.3% | schematic |
| wake_pulse | Shortest pulse after wake, share of 62.5 ns | at least 40% | 49.7% | ff_hot | 24% | schematic |
| pd_current | Analog supply current in power-down | at most 500 nA | 7.0 nA | ff_hot | 99% | schematic |
| pd_output, pd_caps | OUT and the timing capacitors in power-down | at most 50 mV | 0.0004 mV | ff_hot | 100% | schematic |
| pushing | Free-running change from 1.62 V to 1.98 V | at most 1.5% | 0.88% | ss_cold | 42% | schematic |
| ripple | Locked period deviation under supply ripple | at most 3% | 2.37% | tt | 21% | schematic |
| power | Supply power, locked at 16 MHz | at most 230 uW | 187.4 uW | tt | 19% | schematic |
| dac_step | Largest step between adjacent codes | at most 1.2% | 1.09% | tt | 9.0% | schematic |
| dac_step_mismatch | The same with mismatch, 10 samples | at most 1.2% | 1.14% | tt sample 2 | 4.8% | schematic |
| dac_range_low | Free-running frequency at code 0 | at most 16 MHz | 15.30 MHz | ff_hot | 4.4% | schematic |
| dac_range_high | Free-running frequency at code 31 | at least 16 MHz | 16.35 MHz | ss_cold | 2.2% | schematic |
| untrimmed | Error at code 16 before trim, reported | none | 11.6% | ff_hot | not applicable | schematic |
| range_ratio | Lock range, complementary over single injection | at least 1.8 (stretch) | 2.08 | tt | 15% | schematic |
| comparator_tail_low, comparator_tail_high | Comparator tail current at 1.62 and 1.98 V | 9.6 to 14.4 uA | 11.56 to 12.06 uA | every corner | 16% | schematic |
| comparator_delay_low, comparator_delay_high | Comparator delay at 1.62 and 1.98 V | at most 5 ns | 4.46 ns | tt, 1.62 V | 11% | schematic |
| comparator_margin_low, comparator_margin_high | First-stage high level above the inverter's trip | at least 100 mV | 644 mV | ss_cold, 1.62 V | 544% | schematic |
| comparator_offset | Comparator offset sigma, 10 samples | at most 3 mV | 2.76 mV | tt | 8.0% | schematic |
| tail_supply | Tail current change across the supply | at most 0.3% | 0.37% | ss_cold | missed by 23% | schematic |
| tail_unit_sigma | Code 0 to 1 current step, sigma over mean | at most 1% | 1.34% | tt | missed by 34% | schematic |
| tail_ready_error | Tail current error when BIAS_READY rises | at most 1% | 1.43% | ff_hot | missed by 43% | schematic |

The rows from comparator_tail_low down are the project's own block rows, and the three tail rows
that miss stand in signoff/pending with their reasons. The model rows (model_search, model_lock_edges), the logic's
own bench and reset test (logic_bench, logic_reset) and its flow (flow_setup, flow_hold,
flow_route, retention_leakage) have no bench yet and are not measured. They stand in
signoff/pending too.

## Commands

| Command | What it does |
|---|---|
| `make demo` | Builds the acquisition logic for ngspice and runs the whole circuit at the typical corner: the search against a 16 MHz reference, power-down, wake with the stored code and lock. It prints its progress every 30 seconds and, when the run ends after about 30 minutes of one core, the searched code, the search error and the lock's phase span. |
| `make test` | Builds everything from source (the logic for ngspice and the core's GDS), lints the logic, runs the logic testbench and the measurement code's own tests, then runs `signoff run` on every configuration in signoff/ and prints the open items. `.ci/run` calls it. |

Three longer runs are make targets outside CI, and their results are recorded in doc/.

| Command | What it does |
|---|---|
| `make layout` | Draws the oscillator core with `layout/core.py` into `build/layout/assilo_core.gds`. |
| `make mismatch-corners` | Runs the trim characteristic at ss_cold and ff_hot with ten mismatch samples each and prints codes 0, 2, 29 and 31 of every sample (about 2 CPU hours). |
| `make crossings` | Runs each block's shortest bench at the four crossings of the specification's ranges (about 1 CPU hour). |

The project needs `signoff`, the sign-off command of this design flow, with ngspice 45 (with
XSPICE and d_cosim), Verilator, Icarus Verilog, Yosys with read_slang, Python 3 and the sky130A
kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the CPU logic |
| VREF | in | 0.5 V from outside through 2 kOhm, decoupled by 1 pF inside the core |
| IBIAS | in | 2 uA sunk by the macro, from a cascoded PMOS mirror; the path opens in power-down |
| REF, REFB | in | complementary reference, full swing |
| PD | in | power-down, active high |
| TRIM[4:0] | in | tail trim, binary, from the acquisition logic |
| INJ_EN | in | injection enable, from the acquisition logic |
| OUT | out | full-swing clock, drives a sky130_fd_sc_hd__clkbuf_4 and 50 fF |
| RST_N | in (logic) | power-on reset of the acquisition logic; a search starts when it rises |
| READY | out (logic) | search done, code held, injection enabled |

REF may take any frequency from 15.4 to 16.6 MHz once READY is high. From RST_N rising until READY
it must be 16 MHz within 0.5%, because the search trims the free-running frequency to the
reference, and a code searched at one end of the range cannot lock at the other.

## Operation

The tail DAC sets the tail current to I_0(1 + 0.012 code) with I_0 = 33.6 uA, and an injection
tail of 0.2 times that from a slice of every leg. The half period is the time for the charging
capacitor to reach VREF plus the loop delay of the comparator, latch and steering. With injection
disabled both injection switches are on and each capacitor receives a steady 0.1 times the tail,
so enabling injection does not move the centre of the lock range.

In power-down the bias is off, every PMOS gate line is pulled to VDD, both capacitors are held at
ground, the latch is forced to Q = 0 and OUT is low. REF and REFB meet the enable in the first gate
of the injection pair, so a running reference toggles nothing inside the macro. On wake the bias
restarts with a boosted reference branch, and a bias-ready timer holds both capacitors in reset
until the tail current has settled. C2 then charges first, so the first OUT edge is a rising one.

The acquisition logic runs on REF. It counts OUT cycles in windows of 256 reference cycles, each
opened only after 16 OUT edges since the reset, the last power-down or the last code change,
searches the five bits from the MSB, and then keeps whichever of the final code and its upper
neighbour counts nearer 256. It then raises READY and INJ_EN and holds the code until RST_N falls.
Its clocks are gated off while READY or PD is high.

## Layout

The oscillator core (timing capacitors, comparators, latch, steering and injection pair) is drawn
by `layout/core.py` with klayout.db and checked in its own configuration, `signoff/core.toml`:
Magic's full rules and the kit's KLayout deck, an LVS match in netgen, and a short bench on the
extracted core at the three corners. Every bench of the whole circuit simulates the extracted
core, with capacitance only. The tail DAC is not drawn and is simulated as its schematic. The
floorplan and the core's figures are in `layout/README.rst`.

![Oscillator core layout, 170 um by 68 um, plotted by doc/plot_layout.py](doc/core_layout.png)

## Verification

Every bench is a plain ngspice deck in benches/, run by `signoff` at the corners of the locked
limits. The figures of the whole-circuit benches are taken by `benches/measure.py` from the
waveforms that each deck writes, and `tests/test_measure.py` tests that code on signals with known
answers and on garbled input. Benches that need a trimmed code find it with their own
period-based search (`benches/trim_search.ctl`). Bench sources drive the macro through 500 Ohm
with 0.5 ns edges, IBIAS comes from a cascoded PMOS mirror, and OUT drives a clkbuf_4 and 50 fF.
In the system bench the logic runs inside ngspice through d_cosim, built from `rtl/` by Verilator,
and reaches the macro through kit buffer cells.

The table below gives the simulation cost of each bench in the same CI run, which took 46
minutes on 8 cores and 312 CPU minutes in all. Each run is one ngspice process on one thread.
One simulation outside CI shared the machine for the first four minutes, and otherwise no more
runs than cores were active, so the wall time of a run stands for its CPU time. The
trim search that several benches run first (six trials of 1.6 us) is counted in their simulated
time.

| Bench | Simulated time per run | Runs per CI | CPU seconds per run | CPU seconds per simulated us | CPU minutes per CI |
|---|---|---|---|---|---|
| system | 139 us | 6 | 1,814 | 13.0 | 181.4 |
| dac | 35.7 us | 13 | 285 | 8.0 | 61.8 |
| lock | 29.5 us | 8 | 294 | 10.0 | 39.2 |
| lockratio | 22.0 us, two oscillators | 1 | 611 | 27.8 | 10.2 |
| pushing | 15.6 us | 3 | 113 | 7.2 | 5.6 |
| wake | 11.8 us | 3 | 89 | 7.6 | 4.5 |
| ripple | 19.8 us | 1 | 167 | 8.4 | 2.8 |
| power | 15.6 us | 1 | 127 | 8.2 | 2.1 |
| tail_dac | operating points | 13 | 9 | not applicable | 1.9 |
| comparator | 16.2 us, comparator alone | 13 | 7 | 0.4 | 1.5 |
| tail_dac_wake | 3.5 us, tail DAC alone | 3 | 15 | 4.3 | 0.8 |
| powerdown | 1.5 us | 3 | 5 | 3.2 | 0.2 |

The six system runs start first and take 30 minutes each, so they set the critical path. The
lock-range bench starts last and runs alone for its final six minutes. The planted fault reruns the
powerdown bench once at ff_hot (8 seconds). The design notes record where the CPU time per
simulated microsecond goes.

Design failures met on the way are kept in the Design notes, and the findings of the plan's
review with the test that covers each in the Design review, both under doc/.
