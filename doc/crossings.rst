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

The figures come from one run of ``make crossings`` on commit 794ad13 with ``CROSSINGS_JOBS=1``,
schematic netlists at trtol=1.5, one run of each bench at each corner and no mismatch samples.
The run took about 45 CPU minutes.
The comparator bench steps its own supply to 1.62 V and 1.98 V, and the pushing bench to 1.62,
1.80 and 1.98 V, at the process and temperature of the corner.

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
     - 11.56, 11.80
     - 11.87, 12.06
     - 11.52, 11.77
     - 11.88, 12.07
   * - Comparator delay at 1.62 V and 1.98 V (ns)
     - at most 5
     - 4.42, 4.29
     - 4.39, 4.34
     - 4.17, 4.04
     - 4.62, 4.57
   * - First-stage margin at 1.62 V and 1.98 V (mV)
     - at least 100
     - 644, 801
     - 674, 709
     - 643, 944
     - 517, 537
   * - Tail current change across the supply (%)
     - at most 0.3
     - 0.37
     - 0.26
     - 0.37
     - 0.26
   * - Tail current error at BIAS_READY (%)
     - at most 1
     - 0.02
     - 1.92
     - 1.38
     - 3.87
   * - Power-down current (nA)
     - at most 500
     - 10.7
     - 8.5
     - 10.5
     - 11.0
   * - OUT and capacitors in power-down (mV)
     - at most 50
     - 0.001
     - 0.001
     - 0.002
     - 0.001
   * - Trim code found by the benches' search
     - 0 to 31
     - 27
     - 5
     - 5
     - 28
   * - Wake to the first full-swing edge (ns)
     - at most 400
     - 315
     - 249
     - 375
     - 219
   * - Shortest pulse after wake (% of 62.5 ns)
     - at least 40
     - 45.4
     - 45.8
     - 45.1
     - 49.8
   * - Free-running change from 1.62 V to 1.98 V (%)
     - at most 1.5
     - 0.99
     - 0.44
     - 1.03
     - 0.36
   * - Phase span locked at 15.4 and 16.6 MHz (deg)
     - at most 20
     - 0.06, 0.07
     - 0.08, 0.12
     - 0.44, 0.24
     - 0.24, 0.59
   * - Cycle slips at 15.4 and 16.6 MHz
     - none
     - none
     - none
     - none
     - none

Every block works at every crossing, and every row of the specification that these benches measure
holds there. Two of the project's own tail_dac rows miss, as they do at the signed-off corners. The
tail current change across the supply is 0.37% at both ss crossings against 0.3%, as at ss and -40
C. The tail current error at BIAS_READY is 1.92% at ff_hot_low, 1.38% at ss_passives_low and 3.87%
at ff_passives_high against 1%. The restart shares the charge of a MIM capacitor, taken to the
supply, onto the NMOS mirror's gate. That charge grows with the supply and with the capacitor
corner while the gate's own load does not, which fits ff with high passives being the worst case
found for this row. Both rows stand pending with their reasons.

The trim codes found reach 5 and 28, so the crossings use most of the trim range, and the wake at
ss_passives_low, 375 ns, has the least margin of the rows that hold.

The system, dac, ripple, power and lockratio benches and the mismatch samples were not run at the
crossings.
