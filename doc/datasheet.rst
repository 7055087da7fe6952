ASSILO datasheet
================

ASSILO is a 16 MHz relaxation-oscillator clock macro for a SKY130 microcontroller. It runs from the
microcontroller's own 1.62 to 1.98 V supply and locks to any reference from 15.4 to 16.6 MHz by
complementary square-wave injection. A 5-bit trim of its tail current centres the free-running
frequency at every corner, and an acquisition search in the macro's logic finds that code against
the reference at first power-up. In power-down the macro draws only leakage, and on wake its first
output edge is full swing.

The analog part is transistor-level SPICE on the kit's nfet_01v8, pfet_01v8 and cap_mim_m3_1
devices. A trimmed PMOS tail current charges one of two MIM timing capacitors at a time while the
other is held at ground. When the charging capacitor crosses VREF its comparator toggles a NAND
latch, which swaps the capacitors and toggles OUT. Each half period is therefore the ramp time
C·VREF/I plus the loop delay of the comparator, latch and steering switches. The acquisition logic
is written in SystemVerilog and runs on the reference clock.

Block diagram
-------------

::

                IBIAS   TRIM[4:0]   PD
                  │         │        │
            ┌─────▼─────────▼────────▼─────┐
            │           tail_dac           │
            │  ITAIL  IINJ  ICMP1,2  READY │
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

The tail DAC holds the NMOS input mirror, the PMOS reference, the five binary-weighted PMOS legs
with their cascodes, the injection tail, the comparators' bias, and the restart and bias-ready
timer used on wake. Everything else in the analog part forms the oscillator core, which is drawn
as one layout cell.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, shared with the microcontroller's logic
   * - VREF
     - input
     - 0.5 V from outside through 2 kOhm, decoupled by 1 pF inside the core
   * - IBIAS
     - input
     - 2 uA sunk by the macro, from a cascoded PMOS mirror of 16/8 um devices with 8/1 um
       cascodes on the macro's supply, with which the wake row is met. With an ideal 2 uA source
       or a mirror of 4/2 um devices with 4/0.5 um cascodes the wake at ss_cold fails the 400 ns
       row. The path opens in power-down.
   * - REF, REFB
     - input
     - complementary reference, full swing
   * - PD
     - input
     - power-down, active high. It must be high while VDD, VREF and IBIAS come up (see
       Power-down and wake).
   * - TRIM[4:0]
     - input
     - tail trim, binary, from the acquisition logic
   * - INJ_EN
     - input
     - injection enable, from the acquisition logic
   * - OUT
     - output
     - full-swing clock, loaded in every bench by a sky130_fd_sc_hd__clkbuf_4 and 50 fF
   * - RST_N
     - input (logic)
     - power-on reset of the acquisition logic. A search starts when it rises.
   * - READY
     - output (logic)
     - search done, code held and injection enabled

The benches drive every input through 500 Ohm with 0.5 ns edges, and the benches of the whole
macro feed IBIAS from the mirror that the IBIAS row names. The tail_dac_wake bench, which wakes the
tail DAC alone, feeds it from a mirror of 4/2 um devices with 8/1 um cascodes.

Operation
---------

Acquisition search
~~~~~~~~~~~~~~~~~~

When RST_N rises the logic holds injection off and measures the free-running frequency. It counts
OUT cycles in windows of 256 reference cycles and decides the five trim bits from the MSB down,
keeping a bit while the count stays at or below 256. It then keeps whichever of the final code
and its upper neighbour counts nearer 256. The window of the last bit has already counted one of
the two, so only the other one is measured again. Each window opens only after 16 OUT edges since
the reset, the last power-down or the last code change, so that the tail current has settled.
At most six windows are needed. The logic then raises READY, which also drives INJ_EN, and holds
the code until RST_N falls.

From RST_N rising until READY the reference must be 16 MHz within 0.5%. The search trims the
free-running frequency to the reference, and a code found at one end of the reference range
cannot lock at the other.

Lock
~~~~

With INJ_EN high, REF and REFB steer an injection current of 0.2 times the tail current into
opposite timing capacitors, so each capacitor receives a square wave with an amplitude of 0.1
times the tail. The injection tail is trimmed with the same code, so this ratio holds at every
code. With INJ_EN low both injection switches are on and each capacitor receives a steady 0.1
times the tail. The mean charging current is therefore the same in both states, and enabling
injection does not move the centre of the lock range. After READY the reference may take any
frequency from 15.4 to 16.6 MHz.

Power-down and wake
~~~~~~~~~~~~~~~~~~~

While PD is high the bias path is open, every PMOS gate line is pulled to VDD, both timing
capacitors are held at ground, the latch is forced to Q = 0 and OUT is low. REF and REFB meet the
enable in the first gate of the injection pair, so a running reference toggles nothing inside the
macro. PD reaches the logic through a synchroniser on the reference, and the logic's clocks stop
two reference periods after PD rises. The trim code is held. A search that PD interrupts repeats
its current window after wake.

When PD falls the tail DAC restarts its reference branch with a boosted current, and a bias-ready
timer holds both capacitors in reset until the tail current has settled. C2 then charges first,
so the first OUT edge is a rising, full-swing edge one ramp after BIAS_READY. With injection
enabled the reference then pulls the oscillator into lock.

This needs PD to have been high long enough to reset the timer. After a shorter power-down, such
as 30 ns at ss_cold, and on every wake with sf transistors at -40 C and 1.62 V, BIAS_READY stays
high and the first pulses after the wake fall far short of 40% of the period.

PD must be high while VDD, VREF and IBIAS come up, and fall only once all three have settled.
With PD low during power-up the oscillator can stop with both timing capacitors charged and OUT
high until PD is pulsed high. This happens with a 50 us supply ramp at ff_hot, and at every
corner when VREF arrives after the supply.

Electrical characteristics
--------------------------

The macro is characterised at three corners, each of which moves process, supply, temperature and
passives in the same direction.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low

Every figure below comes from the clean-clone CI run on commit c072905. The macro rows simulate
the oscillator core and the tail DAC from their extracted layouts (capacitance only, the DAC's
parallel fingers merged), and are marked extracted. The comparator rows judge each comparator cut
out of the extracted core with its wiring, the tail DAC rows simulate the extracted DAC alone, and
the core frequency row simulates the extracted core alone on bench mirrors. The typical value is
the one at tt, and the minimum and maximum are taken over the three corners. Rows read at one
corner only, or over mismatch samples, say so. The limit is the specification's where the row is
one of its binding rows, and the project's own otherwise.

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 7 17 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Free-running frequency at code 0
     - 12.60
     - 13.85
     - 15.52
     - MHz
     - at most 16
     - extracted
   * - Free-running frequency at code 31
     - 16.57
     - 18.03
     - 20.09
     - MHz
     - at least 16
     - extracted
   * - Frequency error at code 16 before trim
     - 0.29
     - 0.29
     - 12.0
     - %
     - reported only
     - extracted
   * - Largest frequency step between adjacent codes
     - 0.99
     - 1.03
     - 1.18
     - %
     - at most 1.2
     - extracted
   * - Largest step, tt, 10 mismatch samples
     - 1.00
     -
     - 1.04
     - %
     - at most 1.2
     - extracted
   * - Free-running frequency at code 29, ss_cold, 10 mismatch samples
     - 15.40
     -
     - 16.79
     - MHz
     - at least 16 in every sample, not met
     - extracted
   * - Free-running frequency at code 2, ff_hot, 10 mismatch samples
     - 15.06
     -
     - 16.23
     - MHz
     - at most 16 in every sample, not met
     - extracted
   * - Code found by the search
     - 3
     - 15
     - 26
     -
     - none
     - extracted
   * - Search time from RST_N rising to READY
     - 105.6
     - 105.8
     - 105.8
     - us
     - none
     - extracted
   * - Free-running error at the searched code
     - 0.05
     - 0.46
     - 0.46
     - %
     - at most 2
     - extracted
   * - Free-running error at the searched code, tt, 3 mismatch samples
     - 0.23
     -
     - 0.37
     - %
     - at most 2
     - extracted
   * - Phase span locked to 16 MHz after wake with the stored code, last 100 of 150 cycles
     - 0.14
     - 1.27
     - 1.27
     - deg
     - at most 20
     - extracted
   * - Phase span locked to 15.4 MHz
     - 0.38
     - 0.38
     - 1.20
     - deg
     - at most 20
     - extracted
   * - Phase span locked to 16.6 MHz
     - 0.41
     - 0.41
     - 0.97
     - deg
     - at most 20
     - extracted
   * - Phase span locked to 15.4 MHz, tt, 5 mismatch samples
     - 0.25
     -
     - 0.91
     - deg
     - at most 20
     - extracted
   * - Phase span locked to 16.6 MHz, tt, 5 mismatch samples
     - 0.22
     -
     - 0.73
     - deg
     - at most 20
     - extracted
   * - Cycle slips at 15.4 and 16.6 MHz, every corner and sample
     - 0
     - 0
     - 0
     -
     - none
     - extracted
   * - Lock range with complementary injection, share of the free-running 15.97 MHz, tt only
     - 15.78
     - 15.96
     - 16.15
     - %
     - none
     - extracted
   * - Lock range over that of a single injection of equal amplitude, tt only, with the bisection bounds as min and max
     - 1.91
     - 1.97
     - 2.04
     -
     - at least 1.8 (stretch)
     - extracted core, both oscillators
   * - Wake time from PD falling to the first OUT edge at 90% of VDD
     - 171.6
     - 234.8
     - 382.2
     - ns
     - at most 400
     - extracted
   * - Shortest OUT pulse after wake, share of 62.5 ns
     - 38.5
     - 42.2
     - 44.3
     - %
     - at least 40, not met at ff_hot
     - extracted
   * - Analog supply current in power-down, read after running locked
     - 11.8
     - 12.4
     - 102.0
     - nA
     - at most 500 at ff_hot
     - extracted
   * - OUT in power-down
     - 0.00002
     - 0.00003
     - 0.00003
     - mV
     - at most 50
     - extracted
   * - Timing capacitors in power-down
     - 0.004
     - 0.004
     - 0.020
     - mV
     - at most 50
     - extracted
   * - Free-running change from 1.62 V to 1.98 V at the searched code
     - 0.28
     - 0.94
     - 1.64
     - %
     - at most 1.5, not met at ss_cold
     - extracted
   * - Peak-to-peak period deviation, locked, 100 mV 1 MHz square supply ripple, tt only
     -
     - 6.01
     -
     - %
     - at most 3, not met
     - extracted
   * - Supply power, locked at 16 MHz, tt only
     -
     - 198.9
     -
     - uW
     - at most 230
     - extracted
   * - Core alone on the tail DAC's code-16 currents at tt
     - 14.59
     - 16.01
     - 17.98
     - MHz
     - 14.0 to 18.8
     - extracted core
   * - Comparator tail current at 1.62 V
     - 11.55
     - 11.73
     - 11.87
     - uA
     - 9.6 to 14.4
     - extracted comparators
   * - Comparator tail current at 1.98 V
     - 11.79
     - 11.93
     - 12.06
     - uA
     - 9.6 to 14.4
     - extracted comparators
   * - Comparator delay at 1.62 V
     - 5.16
     - 5.25
     - 5.25
     - ns
     - at most 5, not met
     - extracted comparators
   * - Comparator delay at 1.98 V
     - 4.97
     - 5.14
     - 5.16
     - ns
     - at most 5, not met at tt and ff_hot
     - extracted comparators
   * - Comparator first-stage high level above the inverter's trip at 1.62 V
     - 660
     - 714
     - 714
     - mV
     - at least 100
     - extracted comparators
   * - Comparator first-stage high level above the inverter's trip at 1.98 V
     - 731
     - 793
     - 841
     - mV
     - at least 100
     - extracted comparators
   * - Comparator offset sigma, tt, 10 mismatch samples
     - 2.25
     -
     - 2.34
     - mV
     - at most 3
     - extracted comparators
   * - Tail current change from 1.62 V to 1.98 V at code 16
     - 0.195
     - 0.208
     - 0.294
     - %
     - at most 0.3
     - extracted DAC
   * - Code 0 to 1 tail current step, sigma over mean, tt, 10 mismatch samples
     -
     - 0.823
     -
     - %
     - at most 1
     - extracted DAC
   * - Code 0 to 1 tail current step, sigma over mean, ss_cold and ff_hot, 10 mismatch samples each
     - 0.862
     -
     - 0.904
     - %
     - at most 1
     - extracted DAC
   * - Tail current error when BIAS_READY rises, worst of codes 0, 16 and 31
     - 3.67
     - 4.24
     - 13.95
     - %
     - at most 1, not met
     - extracted DAC

The real-number model, the acquisition logic and its routed block are judged on figures of their
own in the same run. The model rows come from the model bench, which takes the model's parameters
from transistor runs at the corner on both extracted blocks, runs the acquisition search on the
model against 16, 15.92 and 16.08 MHz and bisects the transistors' lock edges at code 16 and at the
searched code. The logic rows are digital simulations in Icarus with the parameters of
model/corners.svh, and the flow rows come from the kit's OpenROAD flow for sky130hd, timed at the
slow library (ss, -40 C, 1.60 V) and the fast ones at 100 C and at -40 C (ff, 1.95 V) with a 5%
derate.

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 7 17 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Frequency error at the code searched on the model
     - 0.45
     - 0.47
     - 0.89
     - %
     - at most 1.4
     - model
   * - Model lock edges against the transistors', worse edge, as offsets from the free-running frequency
     - 7.1
     - 12.7
     - 17.7
     - %
     - at most 20
     - model against extracted core
   * - Failed checks of the logic's bench around the model, tt only
     -
     - 4
     -
     -
     - none, not met
     - logic
   * - Listed misses of the logic's bench, within the count's resolution, tt only
     -
     - 9
     -
     -
     - at most 1, not met
     - logic
   * - Unknown outputs after reset, tt only
     -
     - 0
     -
     -
     - none
     - logic
   * - Worst setup slack of the routed logic, slow library and fast libraries at 100 C and -40 C
     - 38.38
     -
     -
     - ns
     - at least 0
     - routed logic
   * - Worst hold slack of the routed logic, slow library and fast libraries at 100 C and -40 C
     - 0.149
     -
     -
     - ns
     - at least 0
     - routed logic
   * - Detailed-routing violations
     -
     - 0
     -
     -
     - none
     - routed logic
   * - Leakage of the logic holding its code, typical library (tt, 25 C, 1.80 V)
     -
     - 2.19
     -
     - nW
     - reported only
     - routed logic
   * - Leakage of the logic holding its code, fast library (ff, 100 C, 1.95 V)
     -
     -
     - 6,012
     - nW
     - reported only
     - routed logic

The logic's leakage at the fast library is about 2.9 uA from 1.95 V. The specification's 500 nA
power-down limit applies to the analog blocks alone and the logic's share is only reported, so an
integrator budgets this current beside the analog blocks' own. The routed block holds 630 standard cells
in 5,036 um2.

The search time is read from READY in the system bench, less the 1 us at which its RST_N rises.
The searched code, its error and the lock after wake come from the system bench, which runs the
acquisition logic inside ngspice. The lock at 15.4 and 16.6 MHz and the supply change use the
benches' own period-based search for the code, and the trim rows step through all 32 codes.

Rows not met
~~~~~~~~~~~~

With both analog blocks drawn, four binding rows of the specification are not met, and each
stands open with its figure. The Design notes, section Rows missed by the merged design, give
what is known of each cause.

- The shortest pulse after wake is 38.5% of the period at ff_hot, against at least 40%. The tail
  current is 13 to 16% high there when BIAS_READY rises, so the first periods after wake run fast.
  The row also fails by far after a power-down too short to reset the bias-ready timer, such as
  30 ns at ss_cold, and on every wake with sf transistors at -40 C and 1.62 V, where BIAS_READY
  stays high through the power-down.
- The free-running change from 1.62 V to 1.98 V is 1.64% at ss_cold, against at most 1.5%.
- The period deviation under supply ripple is 6.01% at tt, against at most 3%, and at ss_cold OUT
  slips against REF under the ripple.
- The logic's bench reads four failures with the model parameters of both drawn blocks, where
  codes 15 and 16 count within the count's resolution of each other at tt.

The project's own rows that are not met are these.

- The trim range does not hold against mismatch at ss_cold and ff_hot. In 2 of 10 samples at
  ss_cold code 29 stays below 16 MHz, down to 15.40 MHz, and in 3 of 10 at ff_hot code 2 lies
  above 16 MHz, up to 16.23 MHz. Most of the spread comes from the tail DAC's input tile (Design
  notes, section Frequency spread split by block).
- The tail current error when BIAS_READY rises exceeds 1% at every corner, up to 13.95% at ff_hot.
- The comparator delay is 5.16 to 5.25 ns at 1.62 V on the drawn comparators, against at most 5 ns.
- The logic's bench lists nine misses, against at most one.

Curves
------

The trim, wake and supply curves are drawn from the run folders of the dac, wake and pushing
benches in the clean-clone CI run on commit c072905, the run of the table above, by the scripts in
doc/ that ``make datasheet`` runs on its own runs of the same benches.

Trim characteristic
~~~~~~~~~~~~~~~~~~~

.. image:: trim_frequency.png

Free-running frequency against trim code with injection disabled (dac bench, extracted core and
DAC, plotted by doc/plot_trim.py). Each code is held for 0.8 us and read from 0.3 us after its
change. The dashed lines mark 16 MHz and the ends of the reference range.

Wake
~~~~

.. image:: wake.png

OUT and PD after PD falls, at the code found by the bench's own search and with injection enabled
and the reference running at 16 MHz (wake bench, extracted core and DAC, plotted by doc/plot_wake.py).

Supply pushing
~~~~~~~~~~~~~~

.. image:: supply_pushing.png

Free-running frequency at 1.62, 1.80 and 1.98 V, at the process and temperature of each corner and
at the code that the bench's own search found at the corner's supply (pushing bench, extracted
core and DAC, plotted by doc/plot_pushing.py).

Lock range
~~~~~~~~~~

.. image:: lock_range.png

Free-running frequency and both lock edges against trim code, at each corner's own supply, from
the real-number model's long records (model, plotted by doc/plot_lock_range.py). A code locks to
every reference between its two edges. The records were written by ``make model-records`` from
the corner parameters that the model bench run named in the model's corner file measured on the
transistors. At code 16 and at the searched code the model's edges lie within 17.7% of the
transistors' (the lock edge row above), and the model's lower edge is the narrower one at every corner. At tt its range is as wide
as the transistors' lock range in the table, and at the code nearest 16 MHz it covers the whole
reference range at every corner.

Layout
~~~~~~

.. image:: core_layout.png

The oscillator core, 170 um by 68 um (plotted by doc/plot_layout.py). The floorplan is described in
Oscillator core layout, section Floorplan.

.. image:: tail_dac_layout.png

The tail DAC, 470 um by 96 um (plotted by doc/plot_layout.py). The floorplan is described in
Tail DAC layout, section Floorplan.
