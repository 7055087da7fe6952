Corner crossings
================

The macro is signed off at three corners, each of which moves process, supply, temperature and
the passives in the same direction. The specification's ranges also allow the crossings of
those directions, and each block's shortest bench is run once at four of them, outside CI, by
``make crossings``. The crossings configuration holds the corners and benches only. Its figures
are read here against the specification's limits and the project's own block rows.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Temperature
     - Supply
     - Resistors and capacitors
   * - ss_cold_high
     - ss
     - -40 C
     - 1.98 V
     - high
   * - ff_hot_low
     - ff
     - 85 C
     - 1.62 V
     - low
   * - ss_passives_low
     - ss
     - -40 C
     - 1.62 V
     - low
   * - ff_passives_high
     - ff
     - 85 C
     - 1.98 V
     - high

Benches
-------

The comparator and tail_dac blocks have benches of their own. The timing capacitors, steering,
latch and injection pair are only exercised in the whole macro, so the shortest macro benches
stand for them: powerdown, wake and pushing for the core, and lock for the injection pair.

Results
-------

The figures come from one run of ``make crossings`` with ``CROSSINGS_JOBS=3`` on the design as
committed with this table: the tail DAC as its schematic, the oscillator core as its extracted
layout (capacitance only), trtol=1.5, one run of each bench at each corner and no mismatch
samples. The run took about 40 CPU minutes. The comparator bench simulates the comparator's
schematic alone and steps its own supply to 1.62 V and 1.98 V, and the pushing bench steps the
supply to 1.62, 1.80 and 1.98 V, at the process and temperature of the corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_high
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - Comparator tail at 1.62 V and 1.98 V (uA)
     - 9.6 to 14.4
     - 11.55, 11.79
     - 11.87, 12.06
     - 11.50, 11.76
     - 11.88, 12.07
   * - Comparator delay at 1.62 V and 1.98 V (ns)
     - at most 5
     - 4.03, 3.93
     - 4.00, 3.97
     - 3.82, 3.71
     - 4.19, 4.18
   * - First-stage margin at 1.62 V and 1.98 V (mV)
     - at least 100
     - 708, 899
     - 757, 797
     - 705, 1022
     - 597, 614
   * - Tail current change across the supply (%)
     - at most 0.3
     - 0.29
     - 0.20
     - 0.29
     - 0.20
   * - Tail current error at BIAS_READY (%)
     - at most 1
     - 0.16
     - 2.82
     - 0.54
     - 3.26
   * - BIAS_READY after PD falls (ns)
     - none
     - 287
     - 218
     - 316
     - 185
   * - Power-down current (nA)
     - at most 500
     - 7.9
     - 9.8
     - 9.1
     - 11.1
   * - OUT and capacitors in power-down (mV)
     - at most 50
     - 0.002
     - 0.001
     - 0.002
     - 0.001
   * - Trim code found by the benches' search
     - 0 to 31
     - 26
     - 4
     - 5
     - 27
   * - Wake to the first full-swing edge (ns)
     - at most 400
     - 291
     - 223
     - 317
     - 190
   * - Shortest pulse after wake (% of 62.5 ns)
     - at least 40
     - 49.7
     - 49.9
     - 45.0
     - 41.4
   * - Free-running change from 1.62 V to 1.98 V (%)
     - at most 1.5
     - 1.34
     - 0.56
     - 1.34
     - 0.54
   * - Phase span locked at 15.4 and 16.6 MHz (deg)
     - at most 20
     - 0.18, 0.38
     - 0.02, 0.15
     - 0.89, 0.61
     - 0.37, 0.42
   * - Cycle slips at 15.4 and 16.6 MHz
     - none
     - none
     - none
     - none
     - none

Every block works at every crossing, and every row of the specification that these benches measure
holds there. One of the project's own tail_dac rows misses. The tail current error at BIAS_READY is
2.82% at ff_hot_low and 3.26% at ff_passives_high against 1%, with the tail running high. The
restart shares the charge of a MIM capacitor, taken to the supply, onto the NMOS mirror's gate.
That charge grows with the supply and with the capacitor corner while the gate's own load does not,
and at 1.62 V the ready timer also runs early at ff and 85 C. The case stands in signoff/pending
until the restart lands the gate independently of the supply.

Three rows that hold have thin margins at the crossings. The shortest pulse after wake is 41.4% at
ff_passives_high against 40%, because the tail is still 3.3% high when the first ramp starts. The
free-running change across the supply is 1.34% at both ss crossings against 1.5%. The trim codes
found reach 4 and 27, so the crossings use most of the trim range.

The system, dac, ripple, power and lockratio benches and the mismatch samples were not run at the
crossings.
