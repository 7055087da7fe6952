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
     - 2 uA sunk by the macro, from a cascoded PMOS mirror. The path opens in power-down.
   * - REF, REFB
     - input
     - complementary reference, full swing
   * - PD
     - input
     - power-down, active high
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

The benches drive every input through 500 Ohm with 0.5 ns edges, and feed IBIAS from a cascoded
PMOS mirror on the macro's supply.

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

Every figure below comes from the clean-clone CI run on commit 255bf9b. The macro rows simulate
the oscillator core from its extracted layout (capacitance only) and the tail DAC from its
schematic, and are marked extracted core. Rows marked schematic simulate one block's schematic
alone, and the core frequency row simulates the extracted core alone on bench mirrors. The typical
value is the one at tt, and the minimum and maximum are taken over the three corners. Rows read at
one corner only, or over mismatch samples, say so. The limit is the specification's where the row
is one of its binding rows, and the project's own otherwise.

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
     - 12.50
     - 13.78
     - 15.46
     - MHz
     - at most 16
     - extracted core
   * - Free-running frequency at code 31
     - 16.47
     - 17.96
     - 20.05
     - MHz
     - at least 16
     - extracted core
   * - Frequency error at code 16 before trim
     - 0.21
     - 0.21
     - 11.7
     - %
     - reported only
     - extracted core
   * - Largest frequency step between adjacent codes
     - 1.00
     - 1.03
     - 1.06
     - %
     - at most 1.2
     - extracted core
   * - Largest step, tt, 10 mismatch samples
     - 1.01
     -
     - 1.06
     - %
     - at most 1.2
     - extracted core
   * - Free-running frequency at code 29, ss_cold, 10 mismatch samples
     - 14.90
     -
     - 16.72
     - MHz
     - at least 16 in every sample, not met
     - extracted core
   * - Free-running frequency at code 2, ff_hot, 10 mismatch samples
     - 14.74
     -
     - 16.21
     - MHz
     - at most 16 in every sample, not met
     - extracted core
   * - Code found by the search
     - 3
     - 16
     - 27
     -
     - none
     - extracted core
   * - Search time from RST_N rising to READY
     - 105.4
     - 105.4
     - 105.8
     - us
     - none
     - extracted core
   * - Free-running error at the searched code
     - 0.12
     - 0.16
     - 0.47
     - %
     - at most 2
     - extracted core
   * - Free-running error at the searched code, tt, 3 mismatch samples
     - 0.01
     -
     - 0.43
     - %
     - at most 2
     - extracted core
   * - Phase span locked to 16 MHz after wake with the stored code, last 100 of 150 cycles
     - 0.01
     - 0.92
     - 1.24
     - deg
     - at most 20
     - extracted core
   * - Phase span locked to 15.4 MHz
     - 0.15
     - 0.15
     - 0.85
     - deg
     - at most 20
     - extracted core
   * - Phase span locked to 16.6 MHz
     - 0.11
     - 0.26
     - 0.45
     - deg
     - at most 20
     - extracted core
   * - Phase span locked to 15.4 MHz, tt, 5 mismatch samples
     - 0.11
     -
     - 0.68
     - deg
     - at most 20
     - extracted core
   * - Phase span locked to 16.6 MHz, tt, 5 mismatch samples
     - 0.07
     -
     - 1.28
     - deg
     - at most 20
     - extracted core
   * - Cycle slips at 15.4 and 16.6 MHz, every corner and sample
     - 0
     - 0
     - 0
     -
     - none
     - extracted core
   * - Lock range with complementary injection, share of the free-running 15.97 MHz, tt only
     - 15.90
     - 16.15
     - 16.40
     - %
     - none
     - extracted core
   * - Lock range over that of a single injection of equal amplitude, tt only, with the bisection bounds as min and max
     - 1.84
     - 1.95
     - 2.08
     -
     - at least 1.8 (stretch)
     - extracted core, both oscillators
   * - Wake time from PD falling to the first OUT edge at 90% of VDD
     - 194.4
     - 246.4
     - 335.3
     - ns
     - at most 400
     - extracted core
   * - Shortest OUT pulse after wake, share of 62.5 ns
     - 42.3
     - 44.2
     - 45.1
     - %
     - at least 40
     - extracted core
   * - Analog supply current in power-down, read after running locked
     - 8.0
     - 8.0
     - 11.4
     - nA
     - at most 500 at ff_hot
     - extracted core
   * - OUT in power-down
     - 0.0004
     - 0.0004
     - 0.0005
     - mV
     - at most 50
     - extracted core
   * - Timing capacitors in power-down
     - 0.0013
     - 0.0015
     - 0.0017
     - mV
     - at most 50
     - extracted core
   * - Free-running change from 1.62 V to 1.98 V at the searched code
     - 0.60
     - 0.85
     - 1.31
     - %
     - at most 1.5
     - extracted core
   * - Peak-to-peak period deviation, locked, 100 mV 1 MHz square supply ripple, tt only
     -
     - 2.41
     -
     - %
     - at most 3
     - extracted core
   * - Supply power, locked at 16 MHz, tt only
     -
     - 199.0
     -
     - uW
     - at most 230
     - extracted core
   * - Core alone on the tail DAC's code-16 currents at tt
     - 14.50
     - 15.92
     - 17.85
     - MHz
     - 14.0 to 18.8
     - extracted core
   * - Comparator tail current at 1.62 V
     - 11.55
     - 11.73
     - 11.87
     - uA
     - 9.6 to 14.4
     - schematic
   * - Comparator tail current at 1.98 V
     - 11.79
     - 11.93
     - 12.06
     - uA
     - 9.6 to 14.4
     - schematic
   * - Comparator delay at 1.62 V
     - 4.00
     - 4.07
     - 4.07
     - ns
     - at most 5
     - schematic
   * - Comparator delay at 1.98 V
     - 3.93
     - 4.01
     - 4.01
     - ns
     - at most 5
     - schematic
   * - Comparator first-stage high level above the inverter's trip at 1.62 V
     - 708
     - 770
     - 770
     - mV
     - at least 100
     - schematic
   * - Comparator first-stage high level above the inverter's trip at 1.98 V
     - 797
     - 864
     - 899
     - mV
     - at least 100
     - schematic
   * - Comparator offset sigma, tt, 10 mismatch samples
     -
     - 2.75
     -
     - mV
     - at most 3
     - schematic
   * - Tail current change from 1.62 V to 1.98 V at code 16
     - 0.196
     - 0.209
     - 0.294
     - %
     - at most 0.3
     - schematic
   * - Code 0 to 1 tail current step, sigma over mean, tt, 10 mismatch samples
     -
     - 0.985
     -
     - %
     - at most 1
     - schematic
   * - Code 0 to 1 tail current step, sigma over mean, ss_cold and ff_hot, 10 mismatch samples each
     - 0.933
     -
     - 1.118
     - %
     - at most 1, not met at ss_cold
     - schematic
   * - Tail current error when BIAS_READY rises, worst of codes 0, 16 and 31
     - 0.25
     - 1.17
     - 1.29
     - %
     - at most 1, not met
     - schematic

The real-number model, the acquisition logic and its routed block are judged on figures of their
own in the same run. The model rows come from the model bench, which takes the model's parameters
from transistor runs at the corner (extracted core, schematic tail DAC) and then runs the
acquisition search on the model and bisects the transistors' lock edges at code 16. The logic rows
are digital simulations in Icarus, and the flow rows come from the kit's OpenROAD flow for
sky130hd, timed at the slow library (ss, -40 C, 1.60 V) and the fast one (ff, 100 C, 1.95 V) with
a 5% derate. In that run the model bench searched against 16 MHz alone and trialled the lock edges
at code 16 alone, the logic bench did not search at the ends of the reference tolerance, and the
flow did not time the fast library at -40 C. The README gives these rows from the present benches,
each with its own run.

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
     - 0.13
     - 0.13
     - 0.42
     - %
     - at most 1.4
     - model
   * - Model lock edges against the transistors', worse edge, as offsets from the free-running frequency
     - 7.1
     - 12.7
     - 12.7
     - %
     - at most 20
     - model against extracted core
   * - Failed checks of the logic's bench around the model (one listed miss within the count's resolution), tt only
     -
     - 0
     -
     -
     - none
     - logic
   * - Unknown outputs after reset, tt only
     -
     - 0
     -
     -
     - none
     - logic
   * - Worst setup slack of the routed logic, slow and fast libraries
     - 38.64
     -
     -
     - ns
     - at least 0
     - routed logic
   * - Worst hold slack of the routed logic, slow and fast libraries
     - 0.134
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
     - 2.04
     -
     - nW
     - reported only
     - routed logic
   * - Leakage of the logic holding its code, fast library (ff, 100 C, 1.95 V)
     -
     -
     - 5,601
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

Every binding row of the specification is met at the three corners. The following are not met.

- The trim range does not hold against mismatch at ss_cold and ff_hot. In 5 of 20 mismatch samples
  at ss_cold even code 31 stays below 16 MHz, down to 15.12 MHz, and in 3 of 20 at ff_hot code 2
  lies above 16 MHz (Design notes, section Trim range with twenty samples). A part like those
  samples at ss_cold would search to code 31 and run up to 5.5% slow, against the 2% of the
  trimmed frequency row. The spare-code rows above are missed in the same samples. Most of the
  spread comes from the tail DAC's input tile (Design notes, section Frequency spread split by
  block).
- The tail current error when BIAS_READY rises exceeds 1% at code 0 at tt and at code 31 at ff_hot,
  and at two crossings of the corners (ff at 85 C with 1.62 V, and ff at 85 C with 1.98 V and high
  passives, Corner crossings, section Results). The first period after wake then runs fast.
- The code 0 to 1 tail current step has a sigma of more than 1% at ss_cold.

Curves
------

The trim, wake and supply curves come from one run of the dac, wake and pushing benches at the
three corners, made as ``make datasheet`` makes them, on the circuits and benches of commit
70c8a97. Every figure that these runs share with the table came out equal to it. Each curve is
drawn by its own script in doc/ from the run folders named on its command line.

Trim characteristic
~~~~~~~~~~~~~~~~~~~

.. image:: trim_frequency.png

Free-running frequency against trim code with injection disabled (dac bench, extracted core,
plotted by doc/plot_trim.py). In that run each code was held for 1.1 us and measured after 0.5 us
of settling. The dac bench now holds each code for 0.8 us and reads it from 0.3 us after its change.
The dashed lines mark 16 MHz and the ends of the reference range.

Wake
~~~~

.. image:: wake.png

OUT and PD after PD falls, at the code found by the bench's own search and with injection enabled
and the reference running at 16 MHz (wake bench, extracted core, plotted by doc/plot_wake.py).

Supply pushing
~~~~~~~~~~~~~~

.. image:: supply_pushing.png

Free-running frequency at 1.62, 1.80 and 1.98 V, at the process and temperature of each corner and
at the code that the bench's own search found at the corner's supply (pushing bench, extracted
core, plotted by doc/plot_pushing.py).

Lock range
~~~~~~~~~~

.. image:: lock_range.png

Free-running frequency and both lock edges against trim code, at each corner's own supply, from
the real-number model's long records (model, plotted by doc/plot_lock_range.py). A code locks to
every reference between its two edges. The records were written by ``make model-records`` from
the corner parameters that the model bench run named in the model's corner file measured on the
transistors. At code 16 the model's edges lie within 12.7% of the transistors' (the lock edge row
above), and the model's lower edge is the narrower one at every corner. At tt its range is as wide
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
