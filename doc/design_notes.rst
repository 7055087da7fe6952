Design notes
============

Each note records a failure met while the first cut was designed: what failed, its cause and
its fix. Figures are from schematic runs at the corner named.

Comparator delay twice the budget
---------------------------------

The loop delay came out near 5 ns at tt against the 2.5 ns budget, and the comparator alone takes
4.5 ns. With 6 uA per side the short PMOS pair has an effective gm near 93 uS, and the charge that
the first stage must move, together with the mirror pole, sets the delay. Every cut in area that
would speed it up raises the offset sigma above 3 mV, and a 24 uA tail would cost 24 uA more in
the power budget. The 12 uA tail stays, and the timing capacitors are re-centred for code 16 at
tt with the measured delay. The longer delay dilutes the trim step a little more, which helps the
1.2% step limit, and the trim range is checked at every corner by the dac bench.

Low first-stage gain
--------------------

Without cascodes the 0.15 um input pair has an intrinsic gain of only 6 to 13. The gap between the
inverter's trip and the balance point then became an offset of -20 to -50 mV that moved with VDD.
PMOS cascodes with their gates at VSS now sit between the pair and the NMOS mirror.

Comparator offset above 3 mV
----------------------------

The offset sigma was 4.4 mV. The NMOS mirror works in moderate inversion and refers its mismatch
to the input almost one to one, and the small cascodes added about 2.5 mV. The pair was widened to
100 um, the mirror made 2 um by 2 um and the cascodes 4 um wide, which gives 2.75 mV at tt.

Comparator tail short of 12 uA
------------------------------

A single 48 um tail device mirroring an 8 um diode gave 6.8 uA, because the kit's threshold
depends on width. The tail is now six copies of the diode device.

Body effect on the switches
---------------------------

With their bodies at VDD the steering switches needed 1.035 V of VSG at ss, -40 C and 1.62 V for
44 uA, and widening them gained only about 20 mV per doubling. That left the cascoded tail legs
0.585 V against the 0.65 V planned. Each switch pair (steering and injection) now sits in an
n-well tied to its common source, and the steering VSG at ss, -40 C fell to 0.95 V.

Power-down leakage of short PMOS devices
----------------------------------------

The first assembled macro drew 325 nA in power-down at ff, 85 C and 1.98 V, against the 500 nA
limit. pfet_01v8 at 0.15 um leaks about 52 nA per um of width at that corner, against well under
0.01 nA per um at 0.25 um, and the latch, its output buffer and several inverters held such
devices off for the whole power-down. Every PMOS that is off in power-down and is not in the
timing path of the oscillator is now 0.25 um long, and the power-down current fell to 10 nA at
the same corner. The longer PMOS devices in the latch added about 0.2 ns to the loop delay.

Narrow PMOS tiles
-----------------

A pfet_01v8 tile 0.8 um wide conducted about 2.3 times more current per um of width than the
3.2 um tile, so narrow devices could not serve as fractions of a unit. Narrow tiles are now used
only for the injection slices, five 0.42 um tiles in series making about 0.19 of a unit, which
holds within 8% over the corners.

Tail DAC leakage and NMOS mirror error
--------------------------------------

The first tail DAC drew 357 nA in power-down at ff, 85 C, because its 0.15 um logic leaked 50 to
95 nA per gate and the IBIAS switch passed 94 nA from the bench. All of its logic and pull devices
are now 0.5 um long. The NMOS mirror also ran 6.5% low, because the input diode's VDS was 0.68 V
against 0.18 V at the outputs. The input is now self-cascoded with a wide top device, which holds
the mirror within 1% over the corners.

Cascode bias line
-----------------

A separate cascode bias line for the PMOS legs was slow to settle on wake and was kicked when the
restart ended. The PMOS cascodes are now 0.15 um devices with their gates on VBP itself, whose
lower threshold still leaves 0.2 to 0.4 V across the legs at every corner.

Restart glitches
----------------

During the restart vbn was briefly shorted when the pass switches and the pull-downs overlapped,
and the bias-ready timer raced whenever vbn overshot. The pull-down now switches one gate later,
half-size dummies cancel the switches' charge, and the timer ramps are discharged by a degenerated
current behind a cascode on vbnc.

Tail current against the supply
-------------------------------

The tail current first moved 0.8 to 1.5% across the supply range, because the NMOS cascodes were
short and the drain of the sink that sets their bias followed the supply. The NMOS cascodes are
now 0.3 um long and that sink is cascoded, which brought the change to 0.26 to 0.37%.

Copies made with m
------------------

Devices copied with m took one mismatch draw of a single copy's size, which overstated the
mismatch of the wide legs. Every copied device now also passes mult, which the kit's mismatch
expression divides by.

Bench bias source without a working cascode
-------------------------------------------

The benches first fed IBIAS from a mirror whose cascode took its gate from a second diode stacked
on the first. Two stacked PMOS diodes need more than the supply, so the ideal reference drove that
node below ground and the cascode became a closed switch. The source's current then moved 1.7%
per 100 mV of supply, which inflated the supply pushing, and a 100 mV supply step with 1 ns edges
pushed 5.4 fC into IBIAS and the NMOS gate line, so the oscillator took one period 3.6 ns short.
The cascode gate now has a diode of its own, sized so that the mirror holds 2 uA within 0.06%
from 1.6 V to 2 V at ss, -40 C and at ff, 85 C.

Time step error in the period
-----------------------------

With ngspice's default truncation tolerance (trtol of 7) and a 1 ns maximum step, the free-running
period at code 16 came out 1.7% shorter than in a run with a 0.25 ns step, enough to move the
searched code by several steps. The comparator's first stage and the latch switch between time
points that the default error control accepts. Every simulation now runs with trtol=2, which
keeps the period within 0.2% of the 0.25 ns run at about 1.5 times the cost. Against a finer
reference at a 0.05 ns step it reads 0.26% short (see the next note). Against trtol=1, which came
within 0.02% of the 0.25 ns run for another 30% of time, it moved the wake time at ss, -40 C by
0.2 ns and the tail's error at bias-ready at ff, 85 C by 0.003 points. Device bypass saved about
20% of the time and moved the period by under 0.01%, but it put the tail current 5.7% off its
final value when BIAS_READY rose at ff, 85 C, against 1.4% without it, so it stays off.

Simulation cost over the CI budget
----------------------------------

One clean-clone CI run took 65 minutes on 8 cores against the 60-minute limit, and the plan's
4.6 CPU seconds per simulated microsecond proved two to three times too low. Runs of the
free-running macro at code 16 and tt (3.2 us, with ngspice's `rusage all`) show where the time
goes. Device evaluation takes about three quarters of each run, at 0.72 ms per Newton iteration
and about 4.2 iterations per time point. With the tail DAC replaced by ideal sources, in that
study deck only, an iteration took 0.30 ms, so the DAC's 165 devices cost 58% of the load even
though they barely move while the oscillator runs. Device bypass skipped too few of them to save
more than 23%, and it stays off for the restart error given in the previous note.

The system bench costs 12 to 13 CPU seconds per microsecond against 7 to 10 for the other
benches. Over 4 us of that deck, the bridges into the logic added 39% more time points and 28%
more Newton iterations than the same deck with static trim sources. A deck that kept the bridges
but replaced the Verilator model by digital buffers cost the same as the full one, so the extra
cost follows the bridges' analog crossings and not the logic.

Integration settings moved the period as follows, against a reference run at trtol=7 and a
0.05 ns maximum step (62.741 ns, 173,665 iterations).

.. list-table::
   :header-rows: 1

   * - Setting
     - Period error
     - Newton iterations
   * - trtol=1, 0.1 ns maximum step
     - -0.01%
     - 105,106
   * - trtol=1, 1 ns
     - -0.04%
     - 45,242
   * - trtol=2, 1 ns (in use)
     - -0.26%
     - 36,349
   * - trtol=2, 1 ns, Gear integration
     - -0.19%
     - 47,802
   * - trtol=2, 1 ns, reltol=2e-3
     - -0.42%
     - 27,392
   * - trtol=2, 1 ns, abstol=1e-10 and vntol=1e-5
     - -0.23%
     - 35,458
   * - trtol=2, 4 ns
     - -0.52%
     - 42,325

A longer maximum step costs more iterations at the switching edges than it saves on the ramps,
and no tolerance cut saves more than a quarter of the time without moving the period further,
so the setting in use was kept. The lock-range bisection of the stretch row was cut to three
trials a side. A later clean-clone CI run took 46 minutes and 312 CPU minutes, of which the six
system runs took 181. The cost per simulated microsecond is still two to three times the plan's,
and most of it lies in the device count of the tail DAC.

Trim steps read before the tail had settled
-------------------------------------------

The dac bench first held each code for 0.7 us and measured from 0.15 us after the change. The
steps it reported scattered by about 0.2% from code to code, and one step at ss, -40 C read 1.197%
against the 1.2% limit, because the tail current was still settling from the switched cascode
gates' charge on VBP. Each code now holds for 1.1 us and is measured from 0.5 us after the change,
as the acquisition logic itself waits 16 oscillator cycles, and the largest step at ss, -40 C
reads 1.05%.

Comparator tail read with the inverter's crossover current
----------------------------------------------------------

The comparator bench first took the tail current from the supply current with IN 20 mV below
VREF. There the first stage sits near the inverter's trip, so the figure included the inverter's
crossover current and read 18 uA at ff, 85 C and 1.98 V. The supply current is now read with IN
about 0.13 V below VREF, where the first stage is low, and the tail reads 11.7 to 12.1 uA.

Trim search lost its state between analyses
-------------------------------------------

The benches' trim search first ran as a sourced control file, and ngspice's source command loaded
it as a new circuit, so the search parameters vanished. Vectors made with let also belong to the
plot of the latest analysis and vanish from view after the next one. The search is now a second
.control block included ahead of each bench's own block, and it keeps its state in control
variables.

Acquisition logic
-----------------

Yosys's SystemVerilog front end refused a flop with both an asynchronous reset and an asynchronous
PD set ("multiple asynchronous loads"). The abort flag now has one asynchronous set, driven by PD
or the reset. The cosimulation build named its library after a hidden file when given only .sv
sources, because vlnggen takes the output name from the first argument ending in .v, so the build
links the wrapper under a .v name and tells Verilator that .v files are SystemVerilog.

Drawn core slower than the schematic
------------------------------------

The first drawn core ran its bench period at 80.2 ns at tt against 64.4 ns for the schematic
without wire loads. Each comparator's NMOS mirror, inverter and clamp sat in the bottom row, so
the first-stage output crossed the whole 18 um channel and carried 12 to 22 fF of wiring, and
the comparator delay doubled. The first stage integrates its differential current, so the delay
grows with the square root of that node's capacitance, about 0.2 ns per fF at tt. Removing the
wiring capacitance of single nets from the extracted netlist showed that node to be the most
sensitive by a factor of ten. Those three devices now sit in a p-type island of the top row beside
their cascodes, the channel tracks are shared between blocks (37 rows became 16), and the plate
risers land beside the switch pairs. The period is 69.1 ns at tt, 5.8% above the schematic with
its estimated wire loads.

MIM top plates counted twice
----------------------------

With a full metal 4 plate over each MIM unit, the extraction gave C1 and C2 about 130 fF each to
VSS, because Magic counts metal 4 over the metal 3 bottom plate as wiring capacitance even where
the MIM layer lies between them. Each unit is now contacted by one 2.4 um metal 4 patch of nine
vias where its wire arrives, and the wiring on C1 and C2 fell to about 52 fF.

Coupling between wide source and drain columns
----------------------------------------------

Metal 1 over the full height of each 12.5 um column of the comparator input pair coupled TAIL to
INA and INB by 11 to 12 fF each. Metal 1 now covers only the end of a column where its wire
leaves, and local interconnect carries the current along the column. About 7 fF each remain.

Core bench stuck at its operating point
---------------------------------------

The first core bench held BIAS_READY high and PD low from time zero. Its operating point had both
capacitors charged to VDD, both comparators tripped and both latch outputs high, and the core
never started. The bench now wakes the core as the macro does, with PD high for 20 ns and
BIAS_READY rising 20 ns later.

Blocks still listed beside the drawn core
-----------------------------------------

The comparator bench and the single-injection core of the lockratio bench instantiate the core's
blocks directly. With the blocks no longer listed in the configuration, ngspice found no
timing_caps subcircuit in the comparator bench. The blocks therefore stay listed as schematics
for those two benches, and every bench that instantiates assilo_core takes the whole extracted
core. Since the blocks lost their estimated wire loads for LVS, those two benches now simulate
the blocks without wire loads.
