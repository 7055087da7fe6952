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

The figures below come from one clean-clone run of `.ci/run` on commit c072905, on an 8-core
machine. `signoff run` ended SIGNOFF PASS on the core's and the tail DAC's configurations and
SIGNOFF OPEN on the macro's, where every failed item stands in signoff/pending with its figure.
Both analog blocks are simulated from their extracted layouts (capacitance only, the DAC's parallel
fingers merged), so the macro rows are marked extracted. The comparator rows judge each comparator
cut out of the extracted core. Each row gives its worst value over the three corners (tt; ss at
-40 C and 1.62 V; ff at 85 C and 1.98 V) and over its mismatch samples, where it has them. The
margin is the distance from the worst value to the limit, as a share of the limit.

| Row | Figure | Limit | Worst | Where | Margin | Source |
|---|---|---|---|---|---|---|
| freq_trimmed | Free-running error at the searched code | at most 2% | 0.46% | tt | 77% | extracted |
| freq_trimmed_mismatch | The same with mismatch, 3 samples | at most 2% | 0.37% | tt sample 1 | 81% | extracted |
| function_tt, function | Lock after wake with the stored code, phase span | at most 20 deg | 1.27 deg | tt | 94% | extracted |
| lock_15p4 | Phase span locked to 15.4 MHz | at most 20 deg | 1.20 deg | ss_cold | 94% | extracted |
| lock_16p6 | Phase span locked to 16.6 MHz | at most 20 deg | 0.97 deg | ss_cold | 95% | extracted |
| lock_15p4_slips, lock_16p6_slips | Cycle slips at 15.4 and 16.6 MHz | none | none | every corner | not applicable | extracted |
| lock_15p4_mismatch | Phase span at 15.4 MHz, 5 samples | at most 20 deg | 0.91 deg | tt sample 1 | 95% | extracted |
| lock_16p6_mismatch | Phase span at 16.6 MHz, 5 samples | at most 20 deg | 0.73 deg | tt sample 4 | 96% | extracted |
| wake | Power-down release to the first full-swing edge, slowest of 24 releases | at most 400 ns | 382.2 ns | ss_cold | 4.5% | extracted |
| wake_pulse | Shortest pulse after wake, share of 62.5 ns, shortest of 24 releases | at least 40% | 38.51% | ff_hot | missed by 3.7% | extracted |
| pd_current | Analog supply current in power-down, read after running locked | at most 500 nA | 102.0 nA | ff_hot | 80% | extracted |
| pd_output, pd_caps | OUT and the timing capacitors in power-down | at most 50 mV | 0.02 mV | ff_hot | 100% | extracted |
| pushing | Free-running change from 1.62 V to 1.98 V | at most 1.5% | 1.644% | ss_cold | missed by 9.6% | extracted |
| ripple | Locked period deviation under supply ripple | at most 3% | 6.01% | tt | missed by 100% | extracted |
| power | Supply power, locked at 16 MHz | at most 230 uW | 198.9 uW | tt | 13% | extracted |
| dac_step | Largest step between adjacent codes | at most 1.2% | 1.18% | ss_cold | 1.8% | extracted |
| dac_step_mismatch | The same with mismatch, 10 samples | at most 1.2% | 1.04% | tt sample 4 | 13% | extracted |
| dac_range_low | Free-running frequency at code 0 | at most 16 MHz | 15.52 MHz | ff_hot | 3.0% | extracted |
| dac_range_high | Free-running frequency at code 31 | at least 16 MHz | 16.57 MHz | ss_cold | 3.6% | extracted |
| untrimmed | Error at code 16 before trim, reported | none | 12.0% | ff_hot | not applicable | extracted |
| range_ratio | Lock range, complementary over single injection, with its bisection bounds | at least 1.8 (stretch) | 1.97 (1.91 to 2.04) | tt | 9.7% (5.9% at the lower bound) | extracted core, both oscillators |
| model_search | Error at the code searched on the real-number model, worst of 16, 15.92 and 16.08 MHz | at most 1.4% | 0.89% | ff_hot, 15.92 MHz | 37% | model |
| model_lock_edges | Model lock edges against the transistors', worse edge, at code 16 and the searched code | at most 20% | 17.7% | ff_hot | 11% | model against extracted |
| model_stale_parameters | Parameters of model/corners.svh that differ from the bench's own | none | none | every corner | not applicable | model |
| logic_bench | Failed checks of the logic's bench around the model | none | 4 | tt | missed | logic |
| logic_misses | Listed misses of the logic's bench | at most 1 | 9 | tt | missed | logic |
| logic_reset | Unknown outputs after reset | none | none | tt | not applicable | logic |
| flow_setup | Worst setup slack, three libraries, 5% derate | at least 0 ns | 38.38 ns | slow | not applicable | routed logic |
| flow_hold | Worst hold slack, three libraries, 5% derate | at least 0 ns | 0.149 ns | fast at -40 C | not applicable | routed logic |
| flow_route | Detailed-routing violations | none | none | routed once | not applicable | routed logic |
| retention_leakage | Leakage of the logic holding its code, reported | none | 2.19 nW typical, 6,012 nW fast | typical and fast libraries | not applicable | routed logic |
| core_frequency | Core alone on the tail DAC's code-16 currents | 14.0 to 18.8 MHz | 14.59 MHz | ss_cold | 4.2% | extracted core |
| core_vref_disturbance | VREF's largest excursion while injecting, core alone | at most 4.5 mV | 3.49 mV | ss_cold | 22% | extracted core |
| injection_ratio | Injection over tail current, largest error from 0.2 over the codes | at most 5% | 2.49% | ff_hot | 50% | extracted DAC |
| comparator_tail_low, comparator_tail_high | Comparator tail current at 1.62 and 1.98 V | 9.6 to 14.4 uA | 11.55 to 12.06 uA | every corner | 16% | extracted comparators |
| comparator_delay_low, comparator_delay_high | Comparator delay at 1.62 and 1.98 V | at most 5 ns | 5.25 ns | tt, 1.62 V | missed by 5.0% | extracted comparators |
| comparator_margin_low, comparator_margin_high | First-stage high level above the inverter's trip | at least 100 mV | 660 mV | ss_cold, 1.62 V | 560% | extracted comparators |
| comparator_offset, comparator2_offset | Offset sigma of comparators 1 and 2, 10 samples | at most 3 mV | 2.25 and 2.34 mV | tt | 22% | extracted comparators |
| tail_supply | Tail current change across the supply | at most 0.3% | 0.294% | ss_cold | 1.9% | extracted DAC |
| tail_unit_sigma | Code 0 to 1 current step, sigma over mean, 10 samples | at most 1% | 0.823% | tt | 18% | extracted DAC |
| tail_unit_sigma_ss_cold | The same at ss_cold | at most 1% | 0.904% | ss_cold | 9.6% | extracted DAC |
| tail_unit_sigma_ff_hot | The same at ff_hot | at most 1% | 0.862% | ff_hot | 14% | extracted DAC |
| tail_ready_error | Tail current error when BIAS_READY rises, worst of codes 0, 16 and 31 | at most 1% | 13.95% (code 31) | ff_hot | missed | extracted DAC |
| trim_spare_high | Free-running frequency at code 29, every one of 10 samples | at least 16 MHz | 15.40 MHz (2 of 10 below) | ss_cold sample 8 | missed by 3.7% | extracted |
| trim_spare_low | Free-running frequency at code 2, every one of 10 samples | at most 16 MHz | 16.23 MHz (3 of 10 above) | ff_hot sample 9 | missed by 1.4% | extracted |

The ASSILO datasheet, under doc/, gives the same figures from the same run at each corner, with
the ports, the operation and the trim, wake, supply and lock-range curves.

The rows from model_stale_parameters and logic_misses and from core_frequency down are the
project's own rows. core_frequency and core_vref_disturbance are judged in the core's own
configuration, `signoff/core.toml`, and injection_ratio in the tail DAC's, `signoff/tail_dac.toml`,
each of which also passes Magic's and KLayout's rules and netgen's LVS. The range_ratio row is a
stretch row and gates nothing. Both of its oscillators are the extracted core, and in the
single-injection one the bench feeds C2 the mean current of the second injection device through a
mirror leg of kit devices. The model rows are described under Real-number model, and the logic and
flow rows under Verification.

With both blocks drawn, four binding rows of the specification that the schematic DAC met are
missed: wake_pulse, pushing, ripple and logic_bench. The drawn DAC's restart lands the tail 13 to
16% high at ff_hot, which shortens the first pulses after wake. The ripple and pushing rows moved
with the drawn blocks, and their cause is not yet found. With the model parameters of both
extracted blocks, codes 15 and 16 count within the count's resolution of each other at tt, and
four of the logic bench's checks that compare a disturbed search with an undisturbed one read the
other code of that pair, so the planted reversed neighbour comparison can no longer show a change
on that row either. The drawn comparators miss their 5 ns delay row by 0.25 ns after eight
floorplans and two first stages. The spare trim codes, the tail error at bias-ready and the logic's
listed misses remain missed as before. Each of these stands in signoff/pending with its figure,
and the Design notes give what was tried.

## Commands

| Command | What it does |
|---|---|
| `make demo` | Builds the acquisition logic for ngspice and draws both analog blocks, as `make test` does, then runs the whole circuit at the typical corner: the search against a 16 MHz reference, power-down, wake with the stored code and lock. It prints its progress every 30 seconds and, when the run ends, the searched code, the search error and the lock's phase span. On a fresh clone of commit a41f97a it took 27 minutes on the 8-core machine while a CI run shared it, and the system bench alone took 10 to 31 minutes of one core there, depending on the load. It stops with the system bench's 90-minute limit. |
| `make test` | Builds everything from source (the logic for ngspice and the GDS of the core and the tail DAC, and the DAC's merged extracted netlist), lints the logic, runs the measurement code's own tests, then runs `signoff run` on every configuration in signoff/ and prints the open items. `.ci/run` calls it. |

Six longer runs are make targets outside CI. The results of the model runs are given under
Real-number model and those of the others in doc/.

| Command | What it does |
|---|---|
| `make layout` | Draws the oscillator core with `layout/core.py` into `build/layout/assilo_core.gds` and the tail DAC with `layout/tail_dac.py` into `build/layout/tail_dac.gds`, and writes the DAC's merged extracted netlist. |
| `make model-corners` | Runs the model bench at the three corners and writes `model/corners.svh` from its parameters (about 30 CPU minutes). The model bench fails its model_stale_parameters row until this has been run after any change to the core or the tail DAC. |
| `make model-records` | Runs the model at each corner's parameters over every code at five supplies from 1.62 to 1.98 V, and writes the frequency and the lock range against code to `build/model_records/` as CSV files (a few seconds). |
| `make mismatch-corners` | Runs the trim characteristic at ss_cold and ff_hot with twenty mismatch samples each and prints codes 0, 2, 29 and 31 and the largest step of every sample (about 3 CPU hours). |
| `make crossings` | Runs each block's shortest bench at the four crossings of the specification's ranges (about 1.5 CPU hours). |
| `make datasheet` | Runs the dac, wake and pushing benches at the three corners and redraws the datasheet's curves from their run folders and from the model's lock-range records. |

The project needs `signoff`, the sign-off command of this design flow, with ngspice 45 (with
XSPICE and d_cosim), Verilator, Icarus Verilog, Yosys with read_slang, Python 3, ImageMagick 7 (the
`magick` command, which draws the datasheet's curves and is used by their tests) and the sky130A
kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the CPU logic |
| VREF | in | 0.5 V from outside through 2 kOhm, decoupled by 1 pF inside the core |
| IBIAS | in | 2 uA sunk by the macro, from a cascoded PMOS mirror of 16/8 um devices with 8/1 um cascodes on the macro's supply, with which the wake row is met. With an ideal 2 uA source or a mirror of 4/2 um devices with 4/0.5 um cascodes the wake at ss_cold fails the 400 ns row. The path opens in power-down. |
| REF, REFB | in | complementary reference, full swing |
| PD | in | power-down, active high. It must be high while VDD, VREF and IBIAS come up (see Operation). |
| TRIM[4:0] | in | tail trim, binary, from the acquisition logic |
| INJ_EN | in | injection enable, from the acquisition logic |
| OUT | out | full-swing clock, drives a sky130_fd_sc_hd__clkbuf_4 and 50 fF |
| RST_N | in (logic) | power-on reset of the acquisition logic; a search starts when it rises |
| READY | out (logic) | search done, code held, injection enabled |

REF may take any frequency from 15.4 to 16.6 MHz once READY is high. From RST_N rising until READY
it must be 16 MHz within 0.5%, because the search trims the free-running frequency to the
reference, and a code searched at one end of the range cannot lock at the other.

## Operation

The tail DAC sets the tail current to I_0(1 + 0.0117 code), with I_0 = 35.5 uA at tt, and an
injection tail of 0.2 times that from a slice of every leg. The half period is the time for the charging
capacitor to reach VREF plus the loop delay of the comparator, latch and steering. With injection
disabled both injection switches are on and each capacitor receives a steady 0.1 times the tail,
so enabling injection does not move the centre of the lock range.

In power-down the bias is off, every PMOS gate line is pulled to VDD, both capacitors are held at
ground, the latch is forced to Q = 0 and OUT is low. REF and REFB meet the enable in the first gate
of the injection pair, so a running reference toggles nothing inside the macro. On wake the bias
restarts with a boosted reference branch, and a bias-ready timer holds both capacitors in reset
until the tail current has settled. C2 then charges first, so the first OUT edge is a rising one.
This needs PD to have been high long enough to reset the timer. After a shorter power-down, such
as 30 ns at ss_cold, and on every wake with sf transistors at -40 C and 1.62 V, BIAS_READY stays
high and the first pulses after the wake fall far short of the wake_pulse row's 40%.

PD must be high while VDD, VREF and IBIAS come up, and fall only once all three have settled.
With PD low during power-up the oscillator can stop with both timing capacitors charged and OUT
high until PD is pulsed high. This happens with a 50 us supply ramp at ff_hot, and at every
corner when VREF arrives after the supply.

The acquisition logic runs on REF. It counts OUT cycles in windows of 256 reference cycles, each
opened only after 16 OUT edges since the reset, the last power-down or the last code change,
searches the five bits from the MSB, and then keeps whichever of the final code and its upper
neighbour counts nearer 256. The window of the last bit has already counted one code of that pair,
so only the other one gets a window of its own, and a search takes six windows, five when it keeps
code 31. It then raises READY, which is also INJ_EN, and holds the code until RST_N falls. PD
reaches the logic through a synchroniser on the ungated reference, and the logic's clocks are gated
off while READY is high and from two reference periods after PD rises until it has fallen again.
A search that PD interrupts repeats its current window after wake.

## Layout

The oscillator core (timing capacitors, comparators, latch, steering and injection pair) is drawn
by `layout/core.py` with klayout.db and checked in its own configuration, `signoff/core.toml`:
Magic's full rules and the kit's KLayout deck, an LVS match in netgen, and a short bench on the
extracted core at the three corners. The tail DAC is drawn by `layout/tail_dac.py` and checked
in the same way in `signoff/tail_dac.toml`, with the tail_dac bench as its row. Every bench of the
whole circuit simulates both extracted layouts, with capacitance only, and the DAC's parallel
fingers merged. The floorplans and figures are in Oscillator core layout and Tail DAC layout,
under layout/.

![Oscillator core layout, 193 um by 69 um, plotted by doc/plot_layout.py](doc/core_layout.png)

![Tail DAC layout, 470 um by 96 um, plotted by doc/plot_layout.py](doc/tail_dac_layout.png)

## Real-number model

`model/assilo_model.sv` models the macro in real-number SystemVerilog for the logic's bench and
for records too long for the transistors. The half period is the ramp at the trim code plus the
loop delay, and the ramp scales with the inverse of the tail current, which is the code-0 current
plus each set bit's share, all over the code-16 current. The frequency moves with the supply by a
linear pushing coefficient. OUT is low in power-down, rises first WakeNs after PD falls, and then
runs free. With INJ_EN high and REF inside the lock range OUT follows REF, leading REF's falling
edge by the part of the ramp that runs without injection. Otherwise it runs free. An unknown trim
code, enable or power-down gives an unknown OUT.

The lock range comes from the same equations. With injection off both switches of the injection
pair are on, and the charging capacitor takes IdleInjectionShare of the injection tail. Locked, it
takes all of it for anything from none to all of its ramp, so the shortest and longest ramps are
the free-running charge with and without the whole injection tail. The functions
`frequency_mhz(code, supply)`, `lock_low_mhz(code, supply)` and `lock_high_mhz(code, supply)` can be
called from a bench. The parameters have no defaults, so a model left without them stops at
elaboration. `model/corners.svh`, generated by `make model-corners`, defines `ASSILO_MODEL_TT`,
`ASSILO_MODEL_SS_COLD` and `ASSILO_MODEL_FF_HOT` as parameter lists for each corner.

The values below are those of `model/corners.svh` on commit c072905, which the model bench in that
commit's CI run found equal to its own.

| Parameter | Meaning | Transistor run | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| NominalSupply | supply of the runs (V) | corner | 1.8 | 1.62 | 1.98 |
| RampNs | ramp at code 16, injection off (ns) | free-running at codes 0 and 31 | 26.51 | 29.41 | 23.73 |
| LoopDelayNs | comparator, latch and switch delay (ns) | free-running at codes 0 and 31 | 4.63 | 4.62 | 4.10 |
| TailCode0 | tail current at code 0 over code 16 | tail DAC operating points | 0.8428 | 0.8392 | 0.8458 |
| TailBit0 to TailBit4 | code-16 share added by each bit | tail DAC operating points | 0.00982 to 0.1572 | 0.01005 to 0.1608 | 0.00964 to 0.1542 |
| InjectionRatio | injection tail over the tail at code 16 | tail DAC operating points | 0.1995 | 0.2038 | 0.1990 |
| IdleInjectionShare | injection tail share of the charging capacitor, injection off | tail DAC and injection pair operating points | 0.386 | 0.402 | 0.354 |
| PushingPerVolt | relative frequency change per volt | free-running at code 16 with a supply step | 0.0383 | 0.0408 | 0.0172 |
| WakeNs | PD falling to the first OUT rise (ns) | free-running at code 16 from wake | 232.9 | 382.2 | 167.2 |

The model bench (`model/characterise.py`, the command bench `model`) makes these runs at the corner
on the extracted core and the extracted tail DAC. It compares the parameters with the corner's
list in `model/corners.svh` and prints how many differ beyond their ninth significant digit, the
figure of the model_stale_parameters row (at most 0), so a corner file left behind by a change to
the core or the tail DAC fails until `make model-corners` is run. It runs the acquisition search of
`rtl/` on the model in Icarus, inside its own run folder, against 16 MHz and against 15.92 and
16.08 MHz, the ends of the reference's tolerance, and prints the worst error against 16 MHz. It
bisects the transistors' lock edges in three trials an edge, around the model's own edges, at
code 16 and at the code searched against 16 MHz, and model_lock_edges takes the worse code. Each
trial is judged over reference cycles 30 to 90 after wake. The bench also prints the model's
free-running frequency at code 16 against the transistors' as model_free_error_pct, and it runs up
to four ngspice processes at once, one for each bisection.

The figures below come from the model bench in the clean-clone CI run on commit c072905, on both
extracted blocks. The edges are offsets from each one's own free-running frequency at the code,
and each transistor edge is the middle of the bisection's last bin, 0.4 to 0.7% of the frequency
wide. At every corner the parameters equal those of `model/corners.svh`.

| Corner | Searched code at 15.92, 16 and 16.08 MHz | Search error, worst | Model edges at code 16 | Transistor edges at code 16 | Lock edge error, worse code | Model frequency error at code 16 | Stale parameters |
|---|---|---|---|---|---|---|---|
| tt | 15, 15, 16 | 0.47% (15.92 and 16 MHz) | -6.15%, +9.52% | -7.05%, +8.93% | 12.7% | 0.014% | 0 |
| ss_cold | 26, 26, 27 | 0.45% (16.08 MHz) | -6.60%, +9.59% | -7.11%, +8.99% | 7.1% | 0.005% | 0 |
| ff_hot | 2, 3, 3 | 0.89% (15.92 MHz) | -5.67%, +10.06% | -6.89%, +9.43% | 17.7% | 0.036% | 0 |

| Corner | Searched code | Model edges there | Transistor edges there | Lock edge error there |
|---|---|---|---|---|
| tt | 15 | -6.16%, +9.54% | -7.06%, +8.94% | 12.7% |
| ss_cold | 26 | -6.52%, +9.45% | -7.02%, +8.86% | 7.1% |
| ff_hot | 3 | -5.77%, +10.27% | -7.01%, +9.63% | 17.7% |

The searched code differs from 16 at every corner in this run, so each corner runs two codes, 16
transient runs in all. The bench's own count of CPU time was 656, 612 and 608 CPU seconds at tt,
ss_cold and ff_hot, in 511, 478 and 456 s of wall time with two processes at once. The run on
commit 6a6555f, which searched against 16 MHz alone, trialled code 16 alone over reference cycles
22 to 34 and ran up to three processes at once, took 143 to 160 CPU seconds and 74 to 80 s a
corner. The longer trials and the second code make the bench about four times as costly in CPU
time.

The lower edge is the weaker one at every corner (see the design notes). The planted fault
`tests/faults/msb_trim_leg_half_weight.patch` halves the MSB trim leg, and the model bench then
reads a search error of 2.78% at ss_cold against every reference, where the search needs code 27
and stops at 31, and 11 of the 13 parameters stale (model bench at ss_cold on a copy of commit
d1425cf with the patch applied).

## Verification

Every bench is a plain ngspice deck in benches/, run by `signoff` at the corners of the locked
limits. The figures of the whole-circuit benches are taken by `benches/measure.py` from the
waveforms that each deck writes, and `tests/test_measure.py` tests that code on signals with known
answers and on garbled input. A row that holds the macro locked (ripple, power and the locked run
before power-down in the powerdown bench) fails unless OUT runs across the whole judged window, its
first and last edges within one period of the window's ends, without slipping a cycle against REF,
and the pushing bench requires OUT edges across each settled window in the same way. The wake bench
requires the first rise of OUT after PD falls to reach 90% of the supply before it falls back below
half the supply or below 10%, and it releases PD at eight phases of REF at 15.4, 16 and 16.6 MHz,
24 runs after one trim search. It judges every pulse of a run, fails a run that ends before OUT has
settled to REF, and keeps the slowest wake and the shortest pulse of the 24. Benches that need a
trimmed code find it with their own period-based search (`benches/trim_search.ctl`). The trim_spare
bench runs codes 0, 2, 29 and 31 free-running, 0.75 us a code, so that mismatch samples at the
extreme corners stay short. Bench sources drive the macro through 500 Ohm with 0.5 ns edges, IBIAS
comes from the mirror that the IBIAS port row names, and OUT drives a clkbuf_4 and 50 fF. In the system bench the logic runs inside ngspice through d_cosim,
built from `rtl/` by Verilator, and reaches the macro through kit buffer cells. Its XSPICE devices
make ngspice lower trtol to 1 for the whole run, so the deck sets it back to 2 with `set xtrtol=2`
and a 0.8 ns maximum step, which hold the period within 0.2% of a run at a 0.1 ns step. The
datasheet's curves are drawn by scripts in doc/ from the same measurement code, and
`tests/test_plots.py` tests their readers and drawing on known signals and on missing or garbled
runs and records.

The acquisition logic has two Icarus tests of its own, which `tests/run_logic.sh` runs as the logic
bench. `tests/acquire_test.sv` drives the logic with the real-number model at the parameters of
each corner. It reads the two codes and counts of the neighbour comparison from the logic and
checks that the codes are neighbours, each count against the model and the kept code against the
counts. It checks the searched code against the model's nearest code and the number of windows at
15.4, 16 and 16.6 MHz, at 15.92 and 16.08 MHz (the ends of the reference's tolerance) at each
corner, with power-down in every window, a late oscillator start and a reset during a search. It
checks that INJ_EN never differs from READY and that no flop clock toggles after READY or later
than two reference periods after PD rises. It then forces the states that a PD edge inside a clock
gate's window could leave in the controller: at seven reference edges of a search each register
that changes there is held alone at its old value and updated alone, with PD rising at that edge,
and the search step is forced to each of its eight values. Each of these 42 searches must end
with READY and INJ_EN within nine windows. The OUT domain's flops are forced in the same way at
three OUT edges of a search with OUT running through power-down, and those ten searches must also
keep the undisturbed code. A search that keeps the other code of the compared pair
on counts that the window resolves no finer is printed as a listed miss and is not a failure. The
bench prints the number of misses as the figure of the logic_misses row, at most one. With the
parameters of commit fcce07e it read three, at tt at 16.6 MHz with OUT 400 ns late and at tt and
ss_cold at 15.92 MHz. With the parameters of both extracted blocks, in the CI run on commit c072905,
codes 15 and 16 count 254.80 and 256.95 at tt, every tt case at 16 MHz keeps 15 and the bench reads
nine misses. Four checks that compare a disturbed search with the undisturbed one read the other
code of that pair there and fail, so the logic_bench row reads four failures. Both rows stand in
signoff/pending (see the design notes). The bench took 22 s in that run. `tests/reset_test.sv` counts every unknown output bit
from the assertion of reset on.

The flow bench, `flow/run.sh`, takes the logic through the kit's OpenROAD flow for sky130hd in
about 3.5 minutes on two threads, with each clock gate mapped onto the kit's integrated clock-gate
cell, and repairs and times the routed block at the slow library (ss, -40 C, 1.60 V) and the fast
ones at 100 C and at -40 C (ff, 1.95 V) with a 5% derate. Every crossing between the clock domains
is bounded by one period of the receiving clock, the window count's bus included. In the flow
bench run on commit 99b4e66 the worst setup slack was 38.38 ns at the slow library and the worst
hold slack 0.149 ns at the fast library at -40 C, with no routing violation.

The table below gives the simulation cost of each bench in the clean-clone CI run on commit c072905.
It took 51 minutes on the 8-core machine and 348 CPU minutes in all, counted over every process of
`.ci/run`. Earlier clean-clone runs of the same machine took 39 and 56 minutes and 257 and 416 CPU
minutes on commits 255bf9b and 09fde43, whose speed moved by up to 1.9 times between runs. The
seconds per run are wall time, read from the run folders, and each ngspice process runs on one
thread, so the CPU seconds per simulated microsecond are taken from the wall time. The lockratio
bench runs up to four ngspice processes at once, the model bench ran two at once in this run, and
the flow runs OpenROAD on two threads. The model bench's CPU figure is its own count of each
process's CPU time. The trim search that several benches run first (six trials of 1.6 us with the
reference held still) is counted in their simulated time.

| Bench | Simulated time per run | Runs per CI | Seconds per run | CPU seconds per simulated us | Run minutes per CI |
|---|---|---|---|---|---|
| system | 121.5 us | 6 | 1,261 to 1,314 | 10.4 to 10.8 | 128 |
| dac | 26.4 us | 13 | 181 to 316 | 6.9 to 12.0 | 48 |
| lock | 29.5 us | 8 | 246 to 339 | 8.3 to 11.5 | 38 |
| wake | 60 us: the search and 24 releases of 2.1 us | 3 | 502 to 533 | 8.4 to 8.9 | 26 |
| model | 70 to 80 us in up to 16 transient runs, two at once | 3 | 456 to 510, 608 to 656 of CPU | about 8 | 24 |
| trim_spare | 3.3 us | 20 | 24 to 35 | 7.3 to 10.6 | 9.7 |
| comparator | 32.4 us, both comparators cut from the extracted core | 13 | 18 to 30 | 0.6 to 0.9 | 5.8 |
| pushing | 15.6 us | 3 | 111 to 121 | 7.1 to 7.8 | 5.8 |
| powerdown | 18.2 us | 3 | 108 to 114 | 5.9 to 6.3 | 5.6 |
| lockratio | 2 free-running runs of 2.1 us and 3 rounds of 4 lock trials of 5.9 to 6.9 us | 1 | 334 | not counted, up to four processes at once | 5.6 |
| tail_dac | operating points | 33 | 5 to 13 | not applicable | 4.4 |
| flow | OpenROAD, synthesis to routing and timing | 1 | 245 | not applicable | 4.1 |
| ripple | 19.8 us | 1 | 164 | 8.3 | 2.7 |
| power | 15.6 us | 1 | 122 | 7.8 | 2.0 |
| tail_dac_wake | 8.5 us, three wakes of the tail DAC alone | 3 | 33 to 41 | 3.9 to 4.8 | 1.9 |
| core (core configuration) | 2 us, core alone | 3 | 11 to 12 | about 6 | 0.6 |
| tail_dac (tail DAC configuration) | operating points | 3 | 5 to 8 | not applicable | 0.3 |
| logic | Icarus, both logic tests | 1 | 22 | not applicable | 0.4 |

The six system runs start first and end after about 22 minutes. The planted faults run after
every bench of the macro has finished and took 657 seconds. They rerun the powerdown bench once at
ff_hot, the model bench at the three corners two at a time, the logic bench once and each block's
LVS once. Every bench's time limit is at least 1.5 times its longest wall time in this run: 90
minutes for the system bench, 3 minutes for trim_spare, 20 minutes for the flow and the default of
30 minutes for the others. The design notes record where the CPU time per simulated microsecond
goes.

Two later clean-clone runs read the same figures but took 2 hours 20 minutes each, on days when
the machine ran about 2.5 times as slowly. The run on commit 8b8a23f took 959 CPU minutes, and its
model bench at tt took 1,796 s against the bench's 30-minute limit. The model bench then began to
run its four bisections side by side, and the run on commit bb1fd18 took 1,045 CPU minutes. Its
system runs took 56 to 63 minutes, its model bench 26 minutes at each corner and its planted
faults 1,268 s, against 1,765 s on commit 8b8a23f. At that speed a CI run does not end within the
two hours allowed to it, and the CPU time stands open in signoff/pending (ci_cpu_total).

Design failures met on the way are kept in the Design notes, and the findings of the plan's
review with the test that covers each in the Design review, both under doc/.
