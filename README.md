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

RESULTS_TABLE

## Commands

| Command | What it does |
|---|---|
| `make demo` | Builds the acquisition logic for ngspice and runs the whole circuit at the typical corner: the search against a 16 MHz reference, power-down, wake with the stored code and lock. It prints the searched code, the search error and the lock's phase span. |
| `make test` | Builds everything from source, lints the logic, runs the logic testbench and the measurement code's own tests, then runs `signoff run` on every configuration in signoff/ and prints the open items. `.ci/run` calls it. |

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

## Verification

Every bench is a plain ngspice deck in benches/, run by `signoff` at the corners of the locked
limits. The figures of the whole-circuit benches are taken by `benches/measure.py` from the
waveforms that each deck writes, and `tests/test_measure.py` tests that code on signals with known
answers and on garbled input. Benches that need a trimmed code find it with their own
period-based search (`benches/trim_search.ctl`). Bench sources drive the macro through 500 Ohm
with 0.5 ns edges, IBIAS comes from a cascoded PMOS mirror, and OUT drives a clkbuf_4 and 50 fF.
In the system bench the logic runs inside ngspice through d_cosim, built from `rtl/` by Verilator,
and reaches the macro through kit buffer cells.

CPU_TABLE

Design failures met on the way are kept in the Design notes, and the findings of the plan's
review with the test that covers each in the Design review, both under doc/.
