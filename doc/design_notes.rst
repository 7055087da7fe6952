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

Trim range against mismatch
---------------------------

Ten mismatch samples of the dac bench at tt moved f(code 16) from -8.7% to +4.6% (sigma 3.8%), and
at ss, -40 C four of them left f(code 31) below 16 MHz. The spread was split by operating points of
the tail_dac bench at code 16 and tt, shifting each device's threshold by 10 mV and weighting the
tail current's change by the kit's threshold sigma for that device. Within the macro the input
diode (one 2 um by 2 um tile) gives 2.1%, the seven reference sinks 0.9%, the PMOS reference diode
0.6% and the base leg 0.4%, 2.4% in all. The bench's own IBIAS mirror, a pair of 8 um2 PMOS
devices, adds about 2.9%, so the bias source and not the macro is the larger share of the measured
spread. The tail_dac bench now feeds IBIAS from a 128 um2 pair, which holds the source to about
0.6% sigma, so that its samples show the tail DAC itself. With it, ten samples at tt read a tail
current sigma of 1.3% at code 16, below the 2.4% that the sensitivities give, which shows how
loosely ten samples pin a sigma.

An NMOS tile of 2 um by 6 um at the same current brings the macro's share to about 0.95%, and ten
samples with a 512 um2 bench pair read 0.73% for the tail current at code 16. It was not kept. Its
gate line carries about 1.7 times the charge, and the restart lands vbn by sharing a capacitor
charged to VDD, so the landing moves with the supply. With only IBIAS to finish the settling, the
tail was at least 4.6% off at its worst corner when BIAS_READY rose, for every size of the sharing
capacitor and of the restart branch that was tried. A 2 um by 8 um tile also pushed the input
switch to its threshold at ss, -40 C, where it took the bench source out of compliance. The
mismatch target of about 1% stays open until the restart lands vbn independently of the supply.
With the changes of the following notes, ten dac bench samples at tt give f(code 16) from 14.73 to
17.01 MHz (sigma 3.9%, with the benches' IBIAS mirror) and a largest step of 1.11%. With the 128 um2 bias
source in every bench, f(code 16) still spreads by a sigma of about 3% over the samples at ss,
-40 C and ff, 85 C (see the note on the trim range over the corners).

Tail current against the supply
-------------------------------

The tail current moved 0.37% from 1.62 V to 1.98 V at ss, -40 C, against the 0.3% row. The NMOS
mirror drains sat only 78 mV above saturation there, so the small movement of vbnc with the supply
reached the reference current. The vbnc diode is now 9 um long instead of 6 um, which lifts the
drains to 131 mV above saturation at ss, -40 C and leaves the cascodes 52 mV. The change is 0.21%
at tt, 0.29% at ss, -40 C and 0.20% at ff, 85 C. The sixteen diodes that hold vbnc during the
restart keep their 6 um length, because 9 um copies left the tail 3.6% off at bias-ready.

Tail error at bias-ready
------------------------

The tail current was 1.33% off its final value at ss, -40 C and 1.43% at ff, 85 C when BIAS_READY
rose. During the restart the boost sinks' gate line followed vbn through a 0.84 um switch, which
lagged by several millivolts at ss, -40 C, so the boost branch pulled vbp low and the tail ran 5 to
7% high for 100 ns. The switch is now 1.6 um wide with a 0.8 um dummy, and the ready ramp's
capacitor grows from 6 um to 6.2 um square so that BIAS_READY follows the settling at tt. The error
is 0.64% at tt, 0.20% at ss, -40 C and 0.56% at ff, 85 C.

Tail legs as single devices
---------------------------

Each 0.4 uA unit was a stack of three 3.2 um by 2.8 um tiles and each injection slice a stack of
five 0.42 um by 2.8 um tiles, which made 165 MOS devices in the tail DAC. Each stack is now one
3.33 um by 8.4 um device, inside the kit's 8 to 20 um length bin, and 3.33 um restores the step at
tt that 3.2 um left 4% short. A single 0.42 um by 14 um slice ran 11% high against its leg at ss,
-40 C and two 7 um devices 7.6%, so each slice is three 0.42 um by 5.2 um devices, within 1.8 to
2.5% of a fifth of its leg over the corners. The gate switches lost their power-down pair, because
vbp is pulled to VDD in power-down and holds every leg off. The device count fell from 165 to 129.
The merged units track the base leg's 2.8 um tiles less closely: the code 0 step is 1.14% at ff, 85
C, 1.17% at tt and 1.20% at ss, -40 C, against 1.17 to 1.19% before. The unit sigma over ten
samples at tt fell from 1.34% to 0.98%, which meets the 1% row only just, and the threshold
sensitivities give 1.2% for the true sigma.

Wake time
---------

The wake bench took 391 ns at ss, -40 C against the 400 ns row, and the bias-ready timer alone took
about 349 ns there. With the changes above the wake takes 282 ns at tt, 368 ns at ss, -40 C and 228
ns at ff, 85 C. The timeline below comes from the wake bench's deck at the code that its search
found at each corner (15, 26 and 3), with the gate line and BIAS_READY saved. Times are from PD
falling, and the first edge crosses half and 90% of the supply within 0.5 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - VBP within 2 mV of its final value
     - BIAS_READY
     - First OUT edge
   * - tt
     - 227 ns
     - 249 ns
     - 280 ns
   * - ss, -40 C
     - 245 ns
     - 337 ns
     - 368 ns
   * - ff, 85 C
     - 178 ns
     - 197 ns
     - 228 ns

The 300 ns aim is not met at ss, -40 C. There the shared capacitor lands vbn about 50 mV below its
final value in the tail_dac_wake bench, because its charge follows the 1.62 V supply, so vbnc rises
only about 120 ns after PD falls, and the ready ramps cannot start before vbnc is up. Pulling vbq
down while vbp slews brought BIAS_READY to 267 ns at ss, -40 C but left the tail 2.4 to 8% off at
bias-ready, so it was not kept. A landing of vbn that does not follow the supply would shorten this
phase and would also let the larger NMOS tile of the mismatch note be used.

Simulation cost of the tail DAC
-------------------------------

The free-running macro at code 16 and tt over 3.2 us (with ngspice's `rusage all`) took 23.3 s of
analysis with the 165-device tail DAC and 21.7 s with the 129-device one, 7.3 and 6.8 CPU seconds
per simulated microsecond. Device loading fell from 0.48 ms to 0.44 ms per Newton iteration, and
the iteration count is unchanged within 3%. The saving is smaller than the device count suggests,
because the remaining restart, timer and switch devices are evaluated at every iteration whether or
not they move.

Trim range over the corners with mismatch
-----------------------------------------

The codes must bracket 16 MHz with two codes to spare in every mismatch sample: f(code 2) at most
16 MHz at ff, 85 C and f(code 29) at least 16 MHz at ss, -40 C. `make mismatch-corners` runs the
dac bench at both corners with its ten fixed-seed samples, outside CI. The table below is from one
such run on the tail DAC's schematic and the extracted core, with the capacitors re-centred for the
extraction and the benches' 128 um2 bias source. It took about 2 CPU hours. Sample n draws the same
device offsets at both corners. Frequencies are in MHz, and the step is the largest free-running
frequency step between adjacent codes.

.. list-table::
   :header-rows: 1

   * - Sample
     - ss, -40 C: f(0)
     - f(2)
     - f(29)
     - f(31)
     - step
     - ff, 85 C: f(0)
     - f(2)
     - f(29)
     - f(31)
     - step
   * - 1
     - 12.91
     - 13.18
     - 16.72
     - 16.97
     - 1.049%
     - 15.91
     - 16.22
     - 20.29
     - 20.58
     - 0.979%
   * - 2
     - 12.12
     - 12.37
     - 15.71
     - 15.96
     - 1.070%
     - 15.10
     - 15.39
     - 19.27
     - 19.55
     - 0.984%
   * - 3
     - 12.69
     - 12.95
     - 16.46
     - 16.72
     - 1.070%
     - 15.70
     - 16.00
     - 20.05
     - 20.34
     - 0.996%
   * - 4
     - 12.39
     - 12.66
     - 16.09
     - 16.34
     - 1.071%
     - 15.38
     - 15.68
     - 19.64
     - 19.93
     - 1.004%
   * - 5
     - 12.75
     - 13.01
     - 16.54
     - 16.79
     - 1.059%
     - 15.70
     - 16.00
     - 20.05
     - 20.34
     - 1.001%
   * - 6
     - 12.06
     - 12.31
     - 15.62
     - 15.85
     - 1.124%
     - 15.03
     - 15.31
     - 19.15
     - 19.42
     - 1.027%
   * - 7
     - 12.49
     - 12.75
     - 16.21
     - 16.46
     - 1.080%
     - 15.43
     - 15.72
     - 19.72
     - 20.00
     - 0.994%
   * - 8
     - 11.47
     - 11.72
     - 14.89
     - 15.12
     - 1.095%
     - 14.46
     - 14.74
     - 18.45
     - 18.72
     - 1.037%
   * - 9
     - 12.61
     - 12.87
     - 16.33
     - 16.57
     - 1.057%
     - 15.54
     - 15.84
     - 19.82
     - 20.10
     - 1.025%
   * - 10
     - 12.68
     - 12.94
     - 16.45
     - 16.69
     - 1.041%
     - 15.67
     - 15.97
     - 20.00
     - 20.29
     - 1.019%

Without mismatch f(code 29) is 16.22 MHz at ss, -40 C and f(code 2) is 15.78 MHz at ff, 85 C, so
the spare codes hold by 1.4% at both corners. Over the samples f(code 16) has a sigma of 3.4% at
ss, -40 C and 2.8% at ff, 85 C, although the bias source now adds only about 0.6%. Code 29 reads
below 16 MHz at ss, -40 C in samples 2, 6 and 8, and in those three samples even code 31 stays
below 16 MHz (down to 15.12 MHz), so the search would pin at 31 up to 5.5% off. Code 2 reads above
16 MHz at ff, 85 C in samples 1, 3 and 5 (up to 16.22 MHz). The largest step is at most 1.124% in
every sample, within the 1.2% row.

Two changes are needed together. The frequency's mismatch sigma must come down to about 1% (see the
mismatch note and the restart note), and the range must grow by about 4%. The step limit applies
to the relative step, which falls from about 1.07% at code 0 to 0.73% higher up at ss, -40 C,
because every code of a binary-weighted DAC adds the same current. A smaller base leg would widen
the range at the cost of the code 0 step, which has about 6% of its limit to spare over the
samples.

Integration settings against a fine reference
---------------------------------------------

The trtol=2 setting of the first study ran the free-running period 0.25% short of a run at a
0.1 ns maximum step, outside the 0.2% that the period needs. The settings below were run on the
free-running macro at code 16 and tt for 3.2 us (schematic, ngspice 45 with `rusage all`, one
process of up to three on the shared 8-core machine, so the CPU figures scatter by about 10%).
The reference is trtol=1 at a 0.1 ns maximum step, 62.735 ns. Every other run has a 1 ns maximum
step.

.. list-table::
   :header-rows: 1

   * - Setting
     - Period error
     - Time points
     - Newton iterations
     - CPU s per us
   * - trtol=1, 0.1 ns step (reference)
     - 0
     - 36,543
     - 105,356
     - 22.6
   * - trtol=1
     - -0.04%
     - 11,798
     - 45,242
     - 6.9 to 7.8
   * - trtol=1.5 (in use)
     - -0.08%
     - 10,021
     - 39,945
     - 7.0
   * - trtol=1.5, reference held still
     - -0.09%
     - 9,579
     - 38,386
     - 6.2
   * - trtol=2 (previous)
     - -0.25%
     - 8,632
     - 36,349
     - 6.1 to 6.9
   * - trtol=1, abstol=1e-10, vntol=1e-5
     - -0.03%
     - 11,813
     - 43,446
     - 6.8
   * - trtol=1, chgtol=1e-13
     - -0.38%
     - 6,623
     - 28,922
     - 4.7
   * - trtol=1.5, xmu=0.4
     - -0.27%
     - 10,370
     - 44,545
     - 7.5
   * - trtol=1, Gear integration
     - -0.15%
     - 15,094
     - 52,471
     - 8.7
   * - trtol=1, bypass=1
     - -0.08%
     - 11,674
     - 45,036
     - 5.3
   * - trtol=1.5, bypass=1
     - -0.14%
     - 10,057
     - 41,407
     - 5.2

About 70% of the accepted points lie within 20 ns of an OUT edge, where the comparator, latch,
steering and reset switch move in turn, and a fifth of all points are rejected by the
truncation-error test. Raising itl4 to 30 changed nothing, so the rejections are not Newton
failures. A larger charge tolerance saves a third of the points but moves the period by 0.38%, and a
smaller one at trtol=2 (chgtol=3e-15) costs more points than trtol=1.5 for a larger error, so
the small internal charges along the loop set the period's accuracy. Trapezoidal damping
(xmu) and Gear integration both cost points and accuracy. No setting that holds the period within
0.2% costs less than the setting it replaced, so the cost per simulated microsecond cannot fall
2.5 times through the simulator's options.

The control variable xtrtol sets trtol for a run that holds XSPICE devices, in place of the 1 that
ngspice otherwise forces, and takes integers only. The settings below were run on the same deck
with the extracted core, with an adc_bridge on the buffered OUT so that the override is what is
tested, at up to three processes at once beside other simulations on the 8-core machine. Their
reference is the same deck at a 0.1 ns maximum step, where the bridge holds trtol at 1, and reads
62.700 ns. The study deck itself is not kept in the project.

.. list-table::
   :header-rows: 1

   * - Setting, extracted core with a bridge
     - Period error
     - Time points
     - Newton iterations
     - CPU s per us
   * - trtol=1, 0.1 ns step (reference)
     - 0
     - 34,401
     - 105,196
     - 30.1
   * - trtol=1, 1 ns step (forced by the bridge)
     - -0.05%
     - 8,249
     - 40,245
     - 10.3
   * - xtrtol=2, 1 ns step
     - -0.22%
     - 6,545
     - 33,329
     - 9.4
   * - xtrtol=2, 0.8 ns step (system bench)
     - -0.11%
     - 7,253
     - 34,544
     - 10.5
   * - xtrtol=2, 0.7 ns step
     - -0.12%
     - 7,635
     - 35,397
     - 9.0
   * - xtrtol=2, 0.5 ns step
     - -0.12%
     - 9,163
     - 38,194
     - 9.6
   * - xtrtol=3, 0.7 ns step
     - -0.32%
     - 6,687
     - 31,255
     - 9.4
   * - xtrtol=3, 0.5 ns step
     - -0.12%
     - 8,454
     - 34,950
     - 10.2

At a 1 ns step xtrtol=2 runs the period 0.22% short, outside the 0.2%, and xtrtol=3 does so at
0.7 ns. xtrtol=2 at a 0.8 ns step holds the period within 0.11% with 14% fewer Newton iterations
than the forced trtol=1, and the system bench uses it. The CPU seconds of these short runs scatter
by more than their differences, so the iterations are the better guide.

Device bypass and the wake restart
----------------------------------

With bypass=1 the tail current error at BIAS_READY in the tail_dac_wake bench rose from 0.21% to
3.0% at tt, from 1.43% to 5.7% at ff and 85 C, and from 1.33% to 4.1% at ss and -40 C, and the
time to settle within 1% grew from 183 to 379 ns at tt. The same runs at trtol=1 without bypass
gave 0.21%, 1.42% and 1.33%, so bypass alone causes it. The restart nodes move slowly under small
currents, and a bypassed device keeps its old current while its terminal voltages creep by less
than the tolerance at each step. The system bench, whose figures are read long after each wake,
was then tried with bypass at tt, and it stopped at 124.4 us with a time step too small, where
the search ends and the code and injection enable change. Bypass therefore stays off everywhere.

Time points added by the logic
------------------------------

Over 4 us of the system deck at trtol=2, the whole circuit took 14,952 time points with the logic
and bridges and 10,812 with static sources in their place. Removing the bridge on OUT, or the one
on REF, or the bridges out of the logic, each left the count within 1%, and a deck with no logic
and a single adc_bridge on a node held at 0 V took 14,919. The cause is in ngspice, which reduces
trtol to 1 whenever the circuit holds an XSPICE device and says so in the run's log ("Reducing
trtol to 1 for xspice 'A' devices"). An option command in the deck's control block does not undo
it. The system bench therefore ran at trtol=1 whatever the configuration set, which held the
period within 0.04% of the fine reference, and its figures and cost did not change with the move to
trtol=1.5. The control variable xtrtol does override it ("Override trtol to 2 for xspice 'A'
devices"), and the system bench now sets it (see the note on the system bench's cost).

Power-down current read from an operating point
-----------------------------------------------

The powerdown bench held PD high from time zero, so its current came from an operating point,
5.4 nA at tt and 7.0 nA at ff and 85 C. The bench now locks the macro to 16.6 MHz first and then
raises PD. The gate lines then rise by about 1.1 V within 0.2 us, and their coupling lifts the
floating nodes between the series tiles of the tail legs to 2.37 V, 0.39 V above the 1.98 V
supply. They leak back over several microseconds, and the supply current falls from 886 nA in
the first 0.3 us to 24 nA after 2 us and 8.9 nA after 6 us, at ff and 85 C. The current is now
read 6 us after PD rises, and the measurement fails if it still moves by more than a tenth
between the last two windows of ten reference cycles.

Ripple kick and power margin
----------------------------

The ripple row holds with 2.37% against 3%, and nearly all of the deviation comes from the periods
that contain a supply step. A locked run at tt, code 16 and trtol=1.5 with internal nodes saved
showed the half period that contains the step 0.73 ns short at an upward step and 0.70 ns long at a
downward one. The half periods that follow return to 31.25 ns within about 0.3 us, as the lock
pulls the phase back. Of the 0.73 ns, 0.43 ns is the ramp and 0.23 ns the comparator, from the
capacitor's crossing of VREF to the OUT edge. VBP follows a 100 mV step with a lag of 2.0 mV, so
the tail's VSG and the ramp slope rise by about 2.2% for that half period, and the lag decays with
a time constant of about 70 ns. The NMOS mirror gate VBN is kicked by 2.5 mV at the same time, and
the comparator's bias line lags the supply by about 4 mV, which shortens its delay from 4.80 to
4.57 ns at the step. VREF shows only the comparators' usual kickback of about 2 mV. The steady
delay differs by only 0.07 ns between the two supply levels, so the kick is a transient of the bias
lines and not a supply dependence. A larger share of the capacitance of VBP and ICMP to VDD would
shrink it, at the cost of the charge that the wake restart must move.

The supply power at tt, 187 uW or 104 uA, was split in a locked study run that fed the tail DAC and
the core from separate sources. The tail DAC draws 67 uA: the 41.6 uA tail at code 16, 8.4 uA of
injection tail, 14 uA in the reference diode and 2 uA in the cascode bias. The core draws 37 uA.
Its comparators' tails and bias diodes take 28 uA by design, which leaves about 9 uA for the
switching of the latch, the drivers, the steering gates and OUT. Against the plan's 86 uA, the
reference diode (planned at 8 uA with the cascode bias) and the comparators' bias diodes make most
of the difference. Halving the reference diode's current would add 13 uW to the 43 uW margin, at
the cost of a slower VBP on wake.

Bench cost after the settings change
------------------------------------

The benches now run at trtol=1.5, the trim search holds the reference still, and the wake bench
stops at 1.4 us instead of 2.2 us. The table gives each bench's simulated time and CPU time from
one run at tt with no mismatch samples (schematic), on the 8-core machine while other simulations
ran beside it, so each figure scatters by about 10%.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - CPU s per run
     - CPU s per us
   * - system
     - 139 us
     - 1,765 to 2,170
     - 12.7 to 15.6
   * - lockratio (two oscillators)
     - 22 us
     - 827
     - 37.6
   * - dac
     - 35.7 us
     - 383
     - 10.7
   * - lock
     - 29.5 us
     - 313
     - 10.6
   * - ripple
     - 19.8 us
     - 204
     - 10.3
   * - power
     - 15.6 us
     - 175
     - 11.2
   * - pushing
     - 15.6 us
     - 132 to 161
     - 8.5 to 10.3
   * - wake
     - 11.0 us
     - 101 to 125
     - 9.2 to 11.4
   * - powerdown
     - 18.2 us
     - 104 (151 at ff and 85 C)
     - 5.7
   * - tail_dac_wake
     - 3.5 us
     - 19
     - 5.4
   * - tail_dac
     - operating points only
     - 7
     - not applicable
   * - comparator
     - 16.2 us, of which 16 us are slow input ramps
     - 8
     - 0.5

Run side by side with the previous benches at trtol=2, the wake bench took 125 s against 132 s and
the pushing bench 161 s against 152 s, with the wake figures within 0.2 ns of each other and the
pushing figure 0.04 points lower (0.67% against 0.71%). The system bench took 2,170 s against 2,158
s with identical figures, since ngspice holds it at trtol=1 either way. The cost per simulated
microsecond is therefore unchanged within the scatter. The settings that hold the period cost as
much as the one they replaced, device bypass fails the restart, and ngspice holds the system bench
at trtol=1, so the 2.5-fold cut that the extracted core needs has to come from the circuit. With
ideal sources in place of the tail DAC an iteration cost 0.30 ms against 0.72 ms. The DAC holds 168
devices, of which 70 sit in the five trim bits (a three-tile unit stack, a five-tile injection
slice, two switched cascodes and four gate switches each) and about 30 in the restart, which works
only for the first few hundred nanoseconds after a wake.

Supply pushing on the extracted core
------------------------------------

At ss, -40 C the free-running change from 1.62 V to 1.98 V rose from 0.88% on the schematic to
1.31% with the extracted core (pushing bench, one run each, trtol=1.5), against the 1.5% row. The
benches' search lands on code 27 with the extracted core and on code 18 with the schematic, and
the larger bias source of the benches changed the figure by less than 0.06%. Whether the code's
higher tail current or the extracted comparator's delay carries the supply dependence was not
separated. The row holds with about 12% margin, which is the thinnest of the corner rows.

Restart landing from the input tile
-----------------------------------

A restart that lands vbn independently of the supply was tried, so that the NMOS tiles could grow
to 2 um by 6 um for the mismatch aim. The capacitor share was removed, and the input diode was
opened for the whole boost: IBIAS flowed into the input tile's drain, eight sense devices on that
node drove a PMOS mirror, and a driver node loaded by a 32-device replica diode joined vbn through
one switch that carried no current at rest. The input switch became a transmission gate, because
with 6 um tiles the NMOS switch alone starved IBIAS at ss, -40 C. On the schematic tail DAC, with
the tail_dac_wake bench and the wake bench on the drawn core, it gave the figures below. It was
not kept. At ff, 85 C the landing overshoots vbn to 1.23 V and vbnc to 1.44 V for about 20 ns,
which discharges both ready ramps early, so the boost ends before vbp has settled. Ten samples of
the tail_dac bench at tt also read a unit step sigma of 1.44% against 1% and a code-16 tail sigma
of 1.78%, worse than the 0.99% and 1.33% of the circuit in use, and the cause was not traced. Of
thirteen variants, the others failed on a kick when the pull-up released, on IBIAS starved by the
input switch at ss, -40 C, on the tail supply row, or on a forward-biased well.

.. list-table::
   :header-rows: 1

   * - Corner
     - BIAS_READY
     - Tail error at BIAS_READY
     - Wake
   * - tt
     - 142 ns
     - 0.02%
     - 150 ns
   * - ss, -40 C
     - 262 ns
     - 0.13%
     - 279 ns
   * - ff, 85 C
     - 99 ns
     - 2.88%
     - 106 ns

The ramps must wait for the landing to converge, or the landing's overshoot must be limited,
before this restart holds the tail error at every corner.

Lock-range ratio on one extracted core
--------------------------------------

The lockratio bench compared the extracted core, free-running at 15.97 MHz, with a single-injection
core built from the blocks' schematics without wire loads, free-running at 16.56 MHz, whose second
injection drain went to VSS. It divided the ranges in Hz, and three bisection steps left the ratio
anywhere from about 1.52 to 1.92 (reading 1.71). Both oscillators are now built from the extracted
core, because the row speaks of the product's core and the drawn wiring sets its period.

The bench writes a copy of the extracted assilo_core in which only the two fingers of the second
injection device have their C2 terminal moved to a net of their own. It stops when the core, the
nets xinject_g2, c2 and iinj, or fingers that add up to the schematic's 6 um are not found exactly,
and when another device hangs on xinject_g2. A mirror leg of kit devices, a bench fixture with no
counterpart in the product, averages that device's current on 5 pF, filters it through 55 kOhm and
1.8 pF, and feeds the mean to C2 through two 1:1 mirrors of 8 um long devices. With injection
enabled C1 takes the same square wave as in the product, and C2 takes a steady half of the
injection tail, which is the mean that complementary injection gives it. The bench fails when the
leg's output strays by more than 1% from the device's mean over any trial's judged cycles.

Each range is the sum of its two edge offsets from the oscillator's own free-running frequency,
and each edge is bisected with lock trials. A trial holds lock when OUT's phase moves by less than
0.03 cycles from reference cycle 60 to cycle 100 after wake, with no slip. Just beyond an edge the
phase moves, where the locked point was lost, at about the frequency's excess over the edge in
cycles per cycle, so a short window and a loose limit pass trials that are not locked. A first,
uncommitted version of the bench judged cycles 48 to 60 against the model bench's limit of a tenth
of a cycle. It counted trials at -7.05% (complementary) and -4.25% (single) as locked and read 1.95
with bounds of 1.87 and 2.04, while in the present bench's trials the phase at -6.95% and -4.15%
dwells for about 45 cycles between slips. The ratio's bounds come from the highest held and the
lowest lost offset of each edge. The rounds of trials stop when the bounds lie on one side of 1.8,
or after eight rounds, when the bench prints the ratio as undecided. The bounds cover the
bisection alone, and the trial's limit itself passes a trial that dwells up to about 0.075% beyond
an edge.

.. list-table::
   :header-rows: 1

   * - Oscillator
     - Free-running
     - Lower edge
     - Upper edge
     - Range
   * - complementary injection
     - 15.975 MHz
     - -6.70 to -6.95%
     - +9.20 to +9.45%
     - 15.90 to 16.40%
   * - single injection
     - 16.126 MHz
     - -3.90 to -4.15%
     - +4.00 to +4.50%
     - 7.90 to 8.65%

The ratio reads 1.95 with bounds of 1.84 and 2.08, so it meets the 1.8 of the stretch row after two
rounds of four trials (``signoff sim`` at tt without mismatch on commit 6fbc486, extracted core,
run in build/ratio_run3). Over the judged cycles the mirror leg fed C2 within 0.03% of the second
injection device's mean. The single-injection oscillator runs free 0.9% faster, because with
injection disabled the moved device's drain sits at the mirror's 0.66 V instead of on a capacitor,
which changes how the idle injection current divides between C1 and C2.

The run simulated 55 us in two free-running runs of 2.1 us and eight trials of 5.9 to 6.9 us. It
took 252 s of wall time and 642 CPU seconds, 11.7 CPU seconds per simulated microsecond, on the
8-core machine while other simulations ran beside it, against 3.2 minutes and 9.8 CPU minutes for
the bench before. A ratio close to 1.8 can need all eight rounds, an estimated ten minutes of wall
time on an idle machine, so the bench keeps its 30 minutes.

First pulse after wake at ff and 85 C
-------------------------------------

The shortest pulse after wake fell from 49.7% on the schematic to 42.3% of the nominal period at
ff, 85 C on the extracted core with the re-centred capacitors, and to 45.5% at tt (wake bench, CI
run on commit 70c8a97). At the crossing of ff, 85 C, 1.98 V and high passives it reads 41.4%, where
the tail is still 3.3% high when BIAS_READY rises. The row holds with 5.7% of margin at ff_hot.

Two runs of the wake bench at ff_hot on commit 6f9931f, one as committed and one with injection held
off in its main analysis, show where the time goes. Without injection the half periods after the
first edge read 29.3, 29.95, 30.27, 30.64, 30.81 and 31.02 ns and settle at 31.3 ns only after
about eight half periods, so the charging current is about 6% high for the first period although
the tail_dac_wake bench reads the tail within 0.6% of its final value at BIAS_READY. With
injection on, as the wake bench runs, the same half periods read 26.4, 27.2, 27.6, 28.5 and
29.2 ns, because the reference then pulls the oscillator into lock from whatever phase it wakes at.
The slow part without injection is not yet traced. A copy of the tail_dac_wake bench at ff_hot and
tt, with probes added on its output currents, reads the tail and the injection tail within 0.7% of
their final values when BIAS_READY rises and within 0.33% 60 ns later, so the tail DAC's currents
into a fixed 0.25 V do not explain a 6% fast first period. That bench wakes at code 16, however,
and the wake bench runs the searched code, 3 at ff_hot. A third wake run at ff_hot with injection
off and the bias lines saved shows VBP 12.8 mV below its final 0.884 V when BIAS_READY rises and
ICMP1 6.5 mV low, and both settle over about 250 ns. The restart therefore lands VBP worse at low
codes, where fewer legs load it, and the tail_ready_error row, read at code 16 alone, does not see
it. The row must be read at the ends of the code range as well as at code 16.

CI time with the drawn core
---------------------------

The clean-clone CI run on commit 70c8a97 took 60 minutes on 8 cores and 349 CPU minutes, against
46 minutes and 312 CPU minutes on the schematic. Four simulations outside CI shared the machine
for its first 20 minutes, which stretched the six system runs from about 33 to 37 minutes each.
The extracted core, the tighter time-step control and the powerdown bench's locked run before
power-down each added CPU time. The lockratio bench starts last because its row comes late in the
locked limits, and it ran alone for the last 8 of its 13 minutes.

CI time with the model, logic and flow
--------------------------------------

The model bench at three corners, the fault that reruns it, the flow and the logic's tests add
about 33 CPU minutes to CI, and their rows come last in the locked limits, so they start after
the lockratio bench, which already ran alone for its last 8 minutes. The lockratio bench now runs
its four lock edges (upper and lower, with complementary and with single injection) as four
ngspice processes from one command bench, each with one oscillator, its own free-running run and
three bisection trials. Run alone at tt it took 3.2 minutes of wall time and 9.8 CPU minutes
against 13.2 minutes for the single process, and read a ratio of 1.7115 against 1.7118 (``signoff
sim`` on commit 4535c93). The model bench runs up to three processes at once for the same reason.
The clean-clone CI run on commit 1a9466f then took 55 minutes and about 408 CPU minutes, against
60 minutes and 349 CPU minutes before these benches. From minute 41 to minute 50 it ran more
processes than the machine has cores, and the planted faults, which start only after every bench
has finished, took the last 5 minutes. A second clean-clone run, on commit 51c67ba, took 57
minutes, and a third, on commit 1646d8e, 59 minutes with the same figures, so CI runs within a few
minutes of its 60-minute limit and the system runs' CPU time is the first to cut.

Hold repair of the count flops' reset release
---------------------------------------------

The first run of the logic's flow stopped after clock-tree synthesis with the resizer's buffer
limit reached (RSZ-0060) after 104 hold buffers. The oscillator domain's reset release drives the
reset pins of the window counter, whose clock comes one more clock gate later, and the slow
library's removal time of 0.95 ns on dfrtp_1 made that path miss by 0.83 ns at the slow corner.
A clock uncertainty of 0.5 ns, then applied to hold as well as setup, made the repair chase
1.6 ns on every reset pin. The uncertainty is now 0.5 ns for setup and 0.1 ns for hold, and the
repair inserts 17 hold buffers on the reset lines. The derated hold slack of the routed logic is
0.118 ns at the fast corner (flow bench, sky130_fd_sc_hd ff_100C_1v95).

Window count of a search that keeps code 31
-------------------------------------------

The logic bench expected six windows when the search keeps code 31. The logic ends such a search
after its five bit windows, because code 31 has no upper neighbour to compare, so a search that
keeps code 31 takes five windows and any other seven. The bench now expects five, and the first
bench run with the model of the slow corner showed five.
A search that keeps any other code now takes six windows (see the note on the system bench's
cost).

Nearest code against the count's resolution
-------------------------------------------

The window count resolves one count in 256, so two codes whose true counts lie about equally far
from 256 can count the same distance, and the search then keeps the lower. A trial of the logic
bench with test parameters chosen by hand (not a model bench run) met three such cases. At 15.4 MHz
code 11 counted 255 and code 12 counted 257, whose true counts were 254.64 and 256.92, and the
search kept code 11 where the model's nearest code is 12.

The clean-clone CI run on commit 1a9466f met the same kind of case with the corner parameters of
the final model bench run. At tt with a 16.6 MHz reference and OUT starting 400 ns late the search
kept code 20 (254.70 true counts) where the nearest code is 21 (256.75), and logic_bench read one
failure. The bench now reads the two counts of the neighbour comparison from the logic, checks
that each lies within one count of the model's true count, and checks that the kept code is the
one whose count lies nearer 256, the lower on a tie, which is what the specification asks of the
logic. A search that keeps the other code of the compared pair on counts that pass both checks is
printed as a listed miss (MISS) and does not count as a failure, and any other departure from the
model's nearest code still fails. The case above stays in the bench as one listed miss, and the
clean-clone CI run on commit 51c67ba read no failure and that one miss. The planted fault that
reverses the neighbour comparison gives 36 failures against these checks.

Model lock range narrower than the transistors'
-----------------------------------------------

The first model bench took the ramp from the slope of the charging capacitor (its 20 to 80% rise
to VREF) and the loop delay as the rest of the half period, and gave each capacitor half of the
injection tail while injection is off. At tt its lock edges came out at -7.5% and +7.2% of the
free-running frequency, against -6.9% and +9.6% on the transistors, so the upper edge missed the
20% of the model_lock_edges row with 24.5% (model bench at tt, extracted core, first cut). Two
effects were missing from the model, and both are now parameters that transistor runs set.

With injection off both switches of the injection pair are on. The capacitor in reset sits at
ground while the charging one rises towards VREF, so the short-channel switch into the reset
capacitor has the larger drain voltage and takes the larger share. A DC run of the tail DAC and the
injection pair's schematic at code 16 gives the charging capacitor 48% of the injection tail at
the start of its ramp and 30% near VREF, 38.6% on average at tt, 40.2% at ss_cold and 35.4% at
ff_hot. The free-running ramp therefore holds less injection charge than half, and locking moves
the upper edge out more than the lower one. The model takes this share as IdleInjectionShare.

The comparator needs some overdrive beyond VREF, and on a slower ramp it takes longer to reach it,
so part of what the slope reading called loop delay scales with the charging current. The ramp is
now the part of the half period that scales with the inverse of the tail current, taken from the
half periods at two codes and the tail currents of a DC run. At tt that is 26.9 ns against the
capacitor's 25.4 ns, and the loop delay falls from 5.9 ns to 4.4 ns.

With both changes the tt edges read -6.2% and +9.6% on the model against -7.1% and +9.7% on the
transistors, 12.7% and 0.7% apart (model bench run in build/model_run). The lower edge stays the
weaker one at every corner, because the comparator's delay grows faster than linearly as the ramp
slows, which a single ramp and delay do not capture.

Ramp split on a short lever
---------------------------

The ramp and the loop delay were first taken from codes 16 and 0, whose tail currents differ by
16%. Under the planted fault that halves the MSB leg they differ by 9% only, and the delay's bend
against the ramp slope, divided by that short lever, put the ramp 7% long at ss_cold. The model
then placed code 31 at 15.75 MHz where the transistors run at 15.56 MHz, and the search error read
1.55%, barely above the 1.4% of the model_search row. The split now uses codes 0 and 31, the ends
of the range that the search spans, so the model meets the transistors at both ends of the trim
characteristic, and the same fault reads 2.78% at ss_cold. At tt the ramp moved from 26.81 to
26.86 ns and the lock edge figures did not change.

Lock trials judged during pull-in
---------------------------------

The model bench's lock trials first judged the phase drift from reference cycle 10 to cycle 28
after wake with a limit of a quarter cycle. Near the lower edge the phase takes 15 to 20 reference
cycles after wake to settle, so trials that locked were counted as lost and the tt lower edge read
-5.6% instead of -7.1%. The drift is now read from cycle 22 to cycle 34 with a limit of a tenth of
a cycle. A trial just beyond an edge drifts about 0.13 cycles over those 12 cycles before it
slips, and a locked one under 0.02.

Bisection bins against the row
------------------------------

Three bisection steps split the bracket into eight bins, and the edge is read at the middle of the
last one. With a bracket of 0.8 to 1.3 times the model's offset a bin straddled the 20% limit of
the model_lock_edges row, so an edge with a 16% error could have been read as 20.3%. The bracket
now puts 1/1.2 and 1/0.8 of the model's offset on trial points, so the bin alone decides whether
the row is met, and the figure carries the bin's resolution of about 7% of the offset.

Trim bench shortened
--------------------

The dac bench held each code for 1.1 us, 35.7 us of simulated time a run, and its 13 runs took
about 78 of the 408 CPU minutes of a CI run. Each code now holds for 0.8 us, and code 0, which
holds from time zero, is read about 1 us after the wake.
The reference is held still, as in the benches' trim search, because injection is off. In the run
at tt with the reference running, single periods of a settled code scattered by up to 0.15%, and
with it held still by about 0.05%. Against the 1.1 us bench (both at tt on commit c3c8bc3, schematic
tail DAC and extracted core), with each code read over the last 0.4 us of its slot, each code's
frequency moved by at most 0.045% and the largest step read 1.035% against 1.008%, which lies
within the code-to-code scatter of both readings. That window held only four rising edges for codes
near 12 MHz (see the note on the trim range with twenty samples), so each code is now read from
0.3 us after its change to the end of its slot, which holds five edges down to 10 MHz. At 0.3 us
after a major carry the tail is still about 0.06% short of its final value, within the same
scatter, and the same waveforms at tt read a largest step of 1.033%. The run takes 26.4 us of
simulated time.

Frequency spread split by block
-------------------------------

The spread of f(code 16) with mismatch was split by block at ss, -40 C on study copies of the
trim_spare bench's netlists (schematic tail DAC, extracted core), held at code 16 with injection off
and read from 0.65 to 1.15 us. The kit divides every device's mismatch term by the square root of
mult, and mult enters nothing else, so a block whose instances carry mult=1e6 keeps its currents
and loses its mismatch. Each of the seeds 1 to 20 of the sign-off samples was run once with every
block mismatched and once with each block alone, so a block draws the same offsets in both runs.
Against the 14.588 MHz of the run without mismatch, the deviations of the blocks alone add up to
the deviation of the whole within 0.12 points in every sample, and their sigmas add in quadrature
to 2.57% against the 2.63% sampled. The parts of the bias chain come from seeds 1 to 12, over which
the whole chain reads 3.04%.

.. list-table::
   :header-rows: 1

   * - Block
     - Sigma of f(code 16)
   * - Whole macro with the bench's IBIAS source
     - 2.63%
   * - Bias chain of the tail DAC
     - 2.40%
   * - Input tile, 2 um by 2 um, with its wide cascode and switch
     - 2.46%
   * - Reference sinks, seven tiles with their cascodes
     - 0.82%
   * - PMOS reference diode, eleven tiles
     - 0.55%
   * - NMOS cascode bias
     - 0.25%
   * - Bench IBIAS source, 128 um2 a side
     - 0.71%
   * - Comparator 1, with the latch input it drives
     - 0.34%
   * - Comparator 2, with the latch input it drives
     - 0.25%
   * - Tail and injection legs
     - 0.32%
   * - ICMP1 and ICMP2 tiles
     - 0.17%
   * - Restart, timer and gate switches of the tail DAC
     - 0.02%
   * - Injection pair
     - 0.01%
   * - Steering, latch, reset switches and timing capacitors
     - 0.02%

The input tile sets most of the spread. At ss, -40 C it carries 2 uA at a gm/ID of 15.8 per volt,
and the kit's NMOS threshold sigma for its 4 um2 is 1.89 mV, so its current has a sigma of 3.0%,
and the frequency moves by about 0.85 of the tail current. The comparators, the bench source and
the legs follow at 0.3 to 0.7% each. The injection pair's idle split, the switches and the
capacitors add nothing that matters. Without sample 8 (-8.2%) the whole reads 1.99%. The runs are
in build/study (study copies, not committed), about 12 s each.

Ten samples of the tail_dac bench had read a code-16 tail sigma of only 1.40% at ss, -40 C, which
suggested that most of the frequency's spread lay outside the tail current. The same study with
the tail_dac bench, mismatch left on the input tile alone, reads 1.61% over seeds 1 to 10 and 2.73%
over seeds 1 to 40 (3.24%, 3.58% and 2.06% over the later tens). The tail_dac bench orders its
devices differently and so draws other offsets for the same seed, and its first ten samples drew
small ones for the input tile. The tail current and the frequency agree once enough samples are
taken.

Strong inversion in the NMOS bias chain
---------------------------------------

The input tile's share must fall about fourfold, to 0.6%, for the 1.3% aim. The table gives a
diode at 2 uA and ss, -40 C for a few geometries, from an operating point with the kit's models and
the threshold sigma of the kit's mismatch expression.

.. list-table::
   :header-rows: 1

   * - Tile
     - Gate area
     - gm/ID
     - vdsat
     - Current sigma
   * - 2 um by 2 um (in use)
     - 4 um2
     - 15.8 /V
     - 100 mV
     - 2.99%
   * - 2 um by 4 um
     - 8 um2
     - 12.0 /V
     - 139 mV
     - 1.58%
   * - 4 um by 4 um
     - 16 um2
     - 16.4 /V
     - 98 mV
     - 1.43%
   * - 2 um by 8 um
     - 16 um2
     - 8.6 /V
     - 187 mV
     - 0.79%
   * - 1 um by 8 um
     - 8 um2
     - 5.7 /V
     - about 300 mV
     - 0.82%

The reference sinks must share the input's geometry, because a 1 um by 4 um device carries 0.75 to
0.91 of a 2 um by 8 um one at the same gate voltage over the corners. The sinks sit under vbp,
which is only about 0.4 V above ground at ss, -40 C and 1.62 V, and the stack of sink and cascode
has 183 mV to spare there with the 2 um by 2 um tile. Strong inversion spends that margin.

Attempt 1 put the input and sinks in strong inversion (tail_dac and tail_dac_wake benches,
schematic, one run a corner). With 1 um by 8 um tiles and the sinks self-cascoded by a 48 um device
on vbn, the stack kept 18 mV at ss, -40 C and the tail moved 0.82% across the supply there and 0.42%
at tt, against the 0.3% row. Without a cascode on the sinks it moved 2.41% and 1.45%. With 2 um by 8
um tiles for every device on vbn, the cascode kept and a PMOS added to the input switch, the stack
kept 100 mV and the tail moved 0.67% at ss, -40 C. The restart, sized for a quarter of that gate
charge, then raised BIAS_READY only after 900 ns at tt, 1054 ns at ss, -40 C and 828 ns at ff, 85 C,
with the tail 33%, 22% and 44% off. It was not kept.

Attempt 3 took the middle way: 2 um by 4 um tiles on vbn, the restart's shared capacitor 17 um
square for the doubled gate charge, the vbnc diode 10 um long to keep the mirror drains 109 mV
above saturation, and the PMOS input switch. The tail moved 0.18%, 0.47% and 0.18% across the supply
at tt, ss, -40 C and ff, 85 C, and it was 5.6%, 2.6% and 9.1% off when BIAS_READY rose at 287, 391
and 231 ns. The input tile's share would fall from 2.5% to about 1.3% of frequency, which alone
leaves the whole near 1.8%. It was not kept either.

Neither a lower gm/ID nor a larger tile fits both the supply row and the restart. The input tile
needs either a stack that does not sit under vbp, such as an amplifier that holds the input
device's drain at the sinks' drain voltage and drives vbn (so that the sinks need no cascode and
the restart no longer depends on IBIAS to charge the gate line), or a restart that lands vbn and
vbp on replicas that do not follow the supply. Neither was drawn up here. With the amplifier, 2 um
by 8 um sinks would need 187 mV of the roughly 0.4 V under vbp at ss, -40 C, and the amplifier's
loop (vbn, the input drain and its own output node) and its start-up would have to be shown at
every corner. Even then the input tile and the sinks would fall to about 0.65% and 0.22%, and with
the other parts of the table the whole would read about 1.26%. Two codes to spare in every one of
twenty samples need about 2.5 sigma inside the 1.4% that each end now keeps, so the bench source,
the comparators or the PMOS reference diode must come down too, or the range must grow.

Step budget
-----------

Attempt 2 widened the trim range within the step row. The unit legs became 3.5 um wide instead of
3.33 um and the base leg's two units a single 4.08 um device, so that code 16 kept its current. The
tail step at code 0 rose from 1.166%, 1.197% and 1.141% to 1.217%, 1.253% and 1.189% at tt, ss,
-40 C and ff, 85 C (tail_dac bench, schematic), and the ratio of the code-31 to the code-0 current
at ss, -40 C from 1.371 to 1.388. A wider unit gains less than its width: the 5% wider device
carries 3.6% more. With twenty samples of the trim_spare bench at each corner (build/a2/ts), f(code
29) at ss, -40 C stayed below 16 MHz in the same 5 samples as before and f(code 2) at ff, 85 C rose
above it in 1 sample instead of 3, because the trimmed base also moved the centre 0.5% down.
Centred again, the wider range gains about 0.45% at each end, and the highest of the five failing
samples at ss, -40 C reads 15.74 MHz, 1.6% short. The step row's margin would fall from 12% to
about 7% for none of them, so the change was not kept.

Tail error at bias-ready at codes 0 and 31
------------------------------------------

The tail_dac_wake bench now wakes the tail DAC three times, at code 16 (followed by the step to code
15 for the trim settling), at code 0 and at code 31, and prints the worst of the three errors as
itail_error_pct. The run takes 8.5 us of simulated time, 36 CPU seconds at tt (4.3 CPU s per us
with the kit's load) and 45 s of wall time on the loaded machine. The error reads as below
(schematic, one run a corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - BIAS_READY
     - Code 0
     - Code 16
     - Code 31
   * - tt
     - 240 ns
     - 1.17%
     - 0.64%
     - 0.35%
   * - ss, -40 C
     - 329 ns
     - 0.23%
     - 0.20%
     - 0.25%
   * - ff, 85 C
     - 186 ns
     - 0.57%
     - 0.57%
     - 1.29%

The tail_ready_error row is missed at tt and at ff, 85 C. Runs of the bench's deck with the bias
lines saved (code 0 at tt, code 31 at ff, 85 C) show the cause. While the boost runs, the sixteen
restart copies hold vbnc 110 to 130 mV below its final value, and vbp settles 2.3 mV high at tt
and 1.7 mV low at ff, 85 C, so the tail is 2.2% low and 1.5% high when the boost ends at 214 and
165 ns. vbp then returns with a time constant of about 80 ns, and BIAS_READY rises only 25 ns
later. A ready ramp capacitor of 6.6 um square instead of 6.2 um brought tt to 0.87% but raised the
error at code 31 and ff, 85 C to 1.46% and BIAS_READY at ss, -40 C to 352 ns. Restart copies 7 um
long instead of 6 um gave 0.66% at tt, 0.40% at ss, -40 C and 2.12% at ff, 85 C. The offset moves
the opposite way at the two corners, so neither length nor timing cures it, and neither change was
kept. The boost must land vbp on the reference's own value at every corner, which is the restart
work that the mismatch aim needs too.

Trim range with twenty samples
------------------------------

`make mismatch-corners` now runs twenty samples at each corner on the shortened dac bench, with
the tail DAC unchanged (schematic tail DAC, extracted core, run in build/mismatch_corners on commit
9cb95ff). Its first run stopped at three samples of ss, -40 C whose code 0 runs near 12.1 MHz,
because the bench's 0.4 us window then held only four rising edges. Each code is now read from
0.3 us after its change to the end of its slot, which holds five edges down to 10 MHz, and the
table below comes from the same waveforms read again with that measurement. Samples 1 to 10 draw
the device offsets of the ten-sample table in the note on the trim range over the corners, and
agree with it within 0.01 MHz. Frequencies are in MHz.

======  =======  =====  =====  =====  ======  =======  =====  =====  =====  ======
Sample  ss f(0)  f(2)   f(29)  f(31)  step    ff f(0)  f(2)   f(29)  f(31)  step
======  =======  =====  =====  =====  ======  =======  =====  =====  =====  ======
1       12.91    13.18  16.73  16.98  1.051   15.89    16.21  20.28  20.58  1.055
2       12.12    12.37  15.72  15.96  1.058   15.09    15.39  19.27  19.55  0.997
3       12.68    12.95  16.46  16.71  1.107   15.68    16.00  20.05  20.33  1.006
4       12.40    12.66  16.09  16.34  1.102   15.37    15.67  19.64  19.92  0.998
5       12.75    13.02  16.54  16.79  1.056   15.69    16.00  20.05  20.34  0.997
6       12.06    12.30  15.61  15.84  1.118   15.01    15.30  19.15  19.42  0.997
7       12.48    12.75  16.22  16.46  1.108   15.42    15.72  19.72  20.00  1.015
8       11.47    11.72  14.89  15.12  1.096   14.44    14.74  18.45  18.71  1.047
9       12.61    12.87  16.33  16.58  1.090   15.53    15.83  19.82  20.10  0.978
10      12.67    12.94  16.44  16.70  1.098   15.66    15.96  20.00  20.29  0.993
11      12.11    12.36  15.67  15.91  1.088   15.08    15.38  19.23  19.50  0.987
12      12.77    13.04  16.58  16.84  1.084   15.76    16.08  20.15  20.44  1.011
13      12.41    12.68  16.11  16.36  1.078   15.39    15.69  19.67  19.96  1.013
14      12.51    12.78  16.28  16.53  1.064   15.47    15.78  19.81  20.10  1.009
15      12.35    12.61  16.02  16.27  1.071   15.32    15.63  19.57  19.85  1.005
16      12.10    12.36  15.73  15.98  1.079   15.09    15.40  19.31  19.60  1.042
17      12.54    12.80  16.25  16.49  1.107   15.54    15.84  19.82  20.10  1.005
18      12.45    12.71  16.14  16.39  1.073   15.42    15.73  19.69  19.97  1.015
19      12.68    12.95  16.47  16.72  1.068   15.68    15.99  20.05  20.34  0.988
20      12.45    12.71  16.15  16.39  1.086   15.41    15.71  19.68  19.96  0.995
======  =======  =====  =====  =====  ======  =======  =====  =====  =====  ======

Over the twenty samples f(code 16) has a sigma of 2.66% at ss, -40 C and 2.16% at ff, 85 C,
against the aim of 1.3%. At ss, -40 C f(code 29) and even f(code 31) stay below 16 MHz in samples
2, 6, 8, 11 and 16, and at ff, 85 C f(code 2) lies above 16 MHz in samples 1, 5 and 12 (16.21,
16.001 and 16.08 MHz). The largest step is 1.118%, within the 1.2% of the step row in every sample.

Spare trim codes bench
----------------------

The trim_spare bench runs codes 0, 2, 29 and 31 free-running with injection off and the reference
held still. Code 0 holds until 1.05 us, which covers the wake, and each later code holds for 0.75
us, of which the last 0.45 us are measured, so each code settles for 0.3 us (the tail is then within
about 0.06% after a major carry, see the note on the shortened trim bench). A run is 3.3 us of
simulated time and takes 28 to 33 s of analysis at ss, -40 C and 30 to 38 s at ff, 85 C, 9.2 and
10.0 CPU s per simulated us on average, with three runs at once on the loaded 8-core machine. Its
two rows add 20 runs, about 11 CPU minutes, to CI. Without mismatch it reads f(code 29) = 16.229 MHz
at ss, -40 C, where the dac bench read 16.22 MHz. With twenty samples at each corner (build/base_ts,
schematic tail DAC and extracted core), f(code 29) at ss, -40 C has a sigma of 2.65% and stays below
16 MHz in samples 2, 6, 8, 11 and 16 (down to 14.90 MHz), and f(code 2) at ff, 85 C has a sigma of
2.15% and lies above 16 MHz in samples 1, 5 and 12 (up to 16.21 MHz). The rows trim_spare_high and
trim_spare_low take the first ten samples, in which 3 and 2 samples fail.

Ten samples of the tail_dac bench give a unit step sigma of 1.118% at ss, -40 C and 0.933% at ff,
85 C against the 1% of the tail_unit_sigma rows.

System bench cost on a loaded machine
-------------------------------------

In a clean-clone CI run on an 8-core machine that other simulations shared for its first half
hour, all six system runs reached their 60-minute limit with 46 or more CPU minutes done and
printed nothing, against 34 to 36 minutes each on an idle machine. Two causes were found. The
deck's XSPICE devices make ngspice run it at trtol=1, and the search's seventh window counted a
code that the fifth had already counted, because the last bit window runs either the final code
or its upper neighbour.

The logic now holds the count of the last bit window and gives only the other code of the pair a
window of its own, so a search takes six windows, five when it keeps code 31. On the model the
search ends 105.5 to 106.0 us after RST_N rises at the three corners, against 123.1 to 123.6 us
with seven windows (logic bench). The logic bench reads no failure and the same listed miss as
before (tt, 16.6 MHz, OUT 400 ns late), the planted fault that reverses the comparison gives 34
failures, and the routed logic keeps a setup slack of 38.64 ns, a hold slack of 0.134 ns and no
routing violation (flow bench). On the model the search at tt lands on code 16 with an error of
0.13% (model bench). The system deck sets xtrtol=2 with a 0.8 ns maximum step (see the
note on integration settings), and its power-down, judged lock window and end move 17.5 us
earlier, which keeps the 3.06 us between READY and PD at tt and the 0.625 us after the judged
window.

The old and the new deck ran side by side at tt, with no mismatch and the extracted core, twice on
the 8-core machine: first while other simulations loaded it fully, then while it was nearly idle
(`signoff sim` of the system bench, the old deck from a checkout of commit c3c8bc3 and the new one
as committed in 82f6974). CPU seconds are those of the ngspice process, and both pairs gave the
same figures.

.. list-table::
   :header-rows: 1

   * - Deck
     - Simulated time
     - CPU s, loaded
     - CPU s, nearly idle
     - CPU s per us, loaded and idle
     - Searched code
     - Search error
     - READY
     - Lock span
     - Slips
   * - seven windows, trtol=1
     - 139 us
     - 1,993
     - 878
     - 14.3 and 6.3
     - 16
     - 0.254%
     - 123.94 us
     - 0.139 deg
     - 0
   * - six windows, xtrtol=2, 0.8 ns
     - 121.5 us
     - 1,359
     - 617
     - 11.2 and 5.1
     - 16
     - 0.159%
     - 106.44 us
     - 0.917 deg
     - 0

The new deck takes 0.68 of the old one's CPU time in the loaded pair and 0.70 in the idle one, and
0.78 to 0.80 of its CPU time per simulated microsecond. The CPU time of one run depends on the load
beside it by more than a factor of two, so only side-by-side runs compare. The free-running
frequency at the searched code reads 0.10% higher, as the period study leads one to expect, and
the locked phase span rises from 0.14 to 0.92 deg against the 20 deg row. The looser time-step
control is the likely cause of the wider span, but it was not separated.

The new deck at ss_cold and ff_hot, run side by side while the machine was nearly idle, took 624
and 636 CPU seconds (5.1 and 5.2 per simulated microsecond). It searched code 27 with an error of
0.12% and READY at 106.75 us at ss_cold, and code 3 with 0.47% and READY at 106.38 us at ff_hot.
The lock after wake spans 0.01 and 1.24 deg with no slip.

Locked rows read from a stopped OUT
-----------------------------------

The ripple, pushing and power figures were read from whatever OUT edges a run held. A raw file
whose OUT stopped at 6 us read a ripple deviation of 0.0%, one that stopped at 1.2 us read a
pushing change near 0, the power bench did not write OUT, and nothing checked lock where a row
holds the macro locked. The measurement now requires OUT edges across each judged window, the
first and the last within one mean period of its ends: ripple from 5 to 10 us, each pushing run
after its 0.5 us of settling, the last 64 reference cycles of the power bench and the last 16
reference cycles before PD rises in the powerdown bench. In the windows that a row holds locked
(ripple, power and the powerdown bench before PD rises) it also fails a run in which OUT slips
against REF, that is gains or loses a cycle or moves by half a cycle or more in phase. The power
bench now writes OUT. The measurement's tests cover a stopped, a late and a slipping OUT for each
of these benches.

The benches pass the new checks with the figures of the CI run on commit 51c67ba (`signoff sim` at
the corners named, no mismatch, extracted core). The ripple bench at tt reads 2.41% with OUT's
phase against REF spanning 10.3 deg over the 79 judged reference cycles, and the power bench at tt
reads 199.0 uW with 0.2 deg over its 64 cycles. Before PD rises the powerdown bench's OUT spans
0.17, 0.36 and 0.28 deg over the 16 judged cycles at tt, ss_cold and ff_hot, and the power-down
current reads 11.4 nA at ff_hot. The pushing bench reads 1.31% at ss_cold.

Runt first edge after wake
--------------------------

The wake figure was the first crossing of 90% of the supply after PD fell, so a 30 ns runt to 67%
of the supply before it passed as a valid wake of 260 ns with a 47.9% pulse. The first rise of OUT
above 10% of the supply after PD falls must now reach 90% before it falls back below half the
supply or below 10%, or the run fails.

Shortest pulse over the release phase
-------------------------------------

The wake_pulse row was read from one release of PD, at one phase of REF and at 16 MHz, and held by
5.7% at ff_hot (42.3%). The pull-in from whatever phase the oscillator wakes at sets the shortest
pulse, so one phase proves little. The wake bench now searches its trim code once at 16 MHz and
then releases PD in 24 runs, at eight phases of REF an eighth of a period apart and at 15.4, 16
and 16.6 MHz, and the row takes the shortest pulse and the wake row the slowest wake of the 24.

A first sweep judged the first 16 pulses after wake, as the bench did before. A study run of 2.6 us
per release at ss_cold showed that this is too few. Released near the unstable phase (15.4 MHz,
sixth eighth) the oscillator lingers for about ten pulses and then pulls in, and its shortest
pulse, 45.8%, comes 19 pulses after wake. Pull-in took up to 1.5 us after the release at ss_cold,
1.3 us at tt and 1.1 us at ff_hot. The measurement now judges every pulse
of a run and fails a run whose last four OUT periods are not within 0.5% of the reference period,
and each run lasts 2 us after the release.

The table gives the wake bench's figures from one run at each corner with the sweep as committed
(`signoff sim` of the wake bench, no mismatch, extracted core). The eighth counts the phase of REF
at the release from the first run of a frequency. The simulated time is the trim search's 9.6 us
and 24 runs of 2.1 us, 60 us in all against 11 us before.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Slowest wake
     - Shortest pulse
     - CPU s
     - CPU s per us
   * - tt
     - 16
     - 246.4 ns, 16 MHz, eighth 4
     - 44.2%, 15.4 MHz, eighth 5
     - 639
     - 10.7
   * - ss_cold
     - 27
     - 335.3 ns, 15.4 MHz, eighth 5
     - 45.1%, 15.4 MHz, eighth 0
     - 701
     - 11.7
   * - ff_hot
     - 3
     - 194.4 ns, 15.4 MHz, eighth 4
     - 42.3%, 16 MHz, eighth 0
     - 380
     - 6.3

The worst pulse over the sweep is the one that the single release at 16 MHz already gave at
ff_hot, so the wake_pulse row keeps its 5.7% margin. The slowest wake moves by less than 5 ns over
the 24 releases at every corner, since the bias restart and not REF sets it.

CI time with the shortened benches
----------------------------------

The clean-clone CI run on commit 255bf9b took 39 minutes on the 8-core machine and 257 CPU
minutes over every process of `.ci/run`, against 55 minutes and 408 CPU minutes on commit 1a9466f.
The six system runs took 844 to 1,060 s each against 2,045 to 2,147 s, the dac runs 218 to 394 s
against 317 to 421 s, and the benches whose decks did not change took within 15% of their former
time, so the saving is the benches' and not the machine's. The wake bench's release sweep, the
trim_spare bench and the tail_dac rows at the extreme corners added about 45 CPU minutes of that
total. A machine 1.7 times slower would take about 66 minutes for the same run, within the
120 minutes that CI may take. A second clean-clone run, on commit 09fde43, whose benches and
figures are the same, took 56 minutes and 416 CPU minutes on the same machine about an hour later.
Its pushing runs took 154 to 168 s against 114 to 138 s and its system runs 1,622 to 1,884 s, so
the machine's speed, and with it the CPU total, moved by up to 1.9 times between the two runs. The
aim of a 2.5-fold cut in CPU seconds per simulated microsecond is replaced by a CI total of at most
300 CPU minutes, which the first run meets and the second does not. The system bench runs at 6.9 to 8.7 CPU seconds per simulated
microsecond in this run, against 15.0 before.

Power-down at the reference clock gate
--------------------------------------

PD reached the gate latches of the REF and OUT clocks and the controller's abort flag without a
synchroniser, under a false path. A PD edge inside a gate latch's window could clock some of the
controller's flops and not others. Two of the states that this leaves were fatal. The one-hot bit
pointer could shift to 00000 while the controller stayed in the search, so that no window ever
decided the last bit and the search never ended, and READY could rise without INJ_EN, which stayed
low until the next reset.

PD now sets the first flop of a synchroniser at once, so that a pulse shorter than a reference
period is still seen, and leaves it through two more flops on the ungated reference. The controller
takes the second flop and the clock gates the third, so the controller is clocked at least once
with PD seen before its clock stops, and the gate enable changes only on the reference's own edge.
The gated clocks therefore run for up to two reference periods after PD rises, and the logic bench
checks that none runs after that. INJ_EN is the READY flop itself. The one-hot pointer is replaced
by a 3-bit search step: steps 0 to 4 test bits 4 to 0, step 5 is the neighbour window, and steps 6
and 7 end the search at the next window's close, so every value of the step leads to READY.

The logic bench forces the states that a partial update could leave. At seven reference edges
(before and at the start of a window, its end, the decisions of the second, fifth and sixth
windows, and READY) it holds each register that changes there at its old value while the others
update, then lets that register update alone, and raises PD at the same edge. It also forces the
step to each of its eight values after the second window. In all 42 cases the search ended with
READY and INJ_EN high together after 3 to 8 windows, and the clocks stopped after READY (logic
bench, tt). A lost decision leaves the code off by the weight of that bit (codes 17, 20, 21 and 24
against 16), so the synchroniser, not the recovery, keeps the code right. The OUT clock gate's
enable still comes from the reference domain, so with OUT running through power-down its change can
clock some OUT-domain flops and not others. The bench forces those flops in the same way at three
OUT edges (settling, the start of a window and its end) with OUT kept running in power-down. In
all ten cases the aborted window was repeated and the search kept the undisturbed code, because
each window reloads its count and each settling clears its counter. At READY the enable changes
while OUT runs, and the OUT domain is not read again until the next reset.

The synchroniser holds the clocks for three reference cycles after RST_N rises, so READY comes
about 0.2 us later. The system bench at tt with this logic inside ngspice read code 16, a search
error of 0.165% and a locked phase span of 0.73 deg, with READY 105.6 us after RST_N (`signoff sim`
of the system bench at tt without mismatch, logic of commit 527f304, extracted core). The other
corners and the mismatch samples of the system bench were not run with this logic.

Search at the ends of the reference tolerance
---------------------------------------------

Neither the logic bench nor the model bench searched at 15.92 or 16.08 MHz, the ends of the
reference's 0.5% tolerance during the search. The model bench now searches against 16, 15.92 and
16.08 MHz and prints the worst error, taken against the nominal 16 MHz so that the reference's own
tolerance is part of it. At tt it reads 0.13% at 16 MHz, 0.97% at 15.92 MHz (code 15) and 0.71% at
16.08 MHz (code 17), so model_search reads 0.97% against 1.4% (`signoff sim` of the model bench at
tt on commit efc28ba, parameters from the extracted core). It reads 0.93% at ss_cold (code 26 at
15.92 MHz) and 0.54% at ff_hot, where the search against 16 MHz now keeps code 4 (16.09 MHz) and no
longer code 3 (15.93 MHz). The two codes lie 1.37 and 1.07 counts from 256, so one count of
rounding decides between them. The logic before the synchroniser keeps code 3 with the same
parameters, and the synchroniser starts the search three reference cycles later, which moves the
phase of every window. The logic bench searches at both frequencies with each corner's parameters
and gains two listed misses, at tt and ss_cold at 15.92 MHz.

Listed misses of the logic bench
--------------------------------

The logic bench printed its listed misses but nothing bounded them. The count is now a figure of
the bench with its own row, logic_misses, of at most 1. The bench reads 3, so the row is not met.
Each miss is a pair of neighbouring codes that count 255 and 257 in a 256-cycle window, a tie,
after which the logic keeps the lower code where the model's nearest is the upper. Three attempts
were made, each on the bench's own cases with the parameters of model/corners.svh.

1. The logic as it stands, the lower code on a tie: 3 misses.
2. The upper code on a tie: 1 miss (ss_cold at 15.4 MHz). Over a sweep of 183 searches, every
   20 kHz from 15.4 to 16.6 MHz at each corner, it made 23 misses against 18 for the lower code, so
   the rule only moves the misses to other references and was not kept.
3. Windows of 512 reference cycles, target 512: 1 miss in the bench's cases and 5 in the sweep
   against 18. The specification sets the window at 256 reference cycles, and the search would
   take twice as long, so it was not kept.

Neighbouring codes lie about 2.8 counts apart and each count rounds either way, which leaves such
ties, and no choice within the specification's window removes them. The row stays unmet at 3 and is listed in
signoff/pending. The same sweep found three searches at ss_cold from 16.42 to 16.46 MHz that kept
code 31 after five windows, where code 31 counts at or below 256 within one count although the
model's frequency lies just above the reference. These are outside the bench's cases.

Window count crossing into the reference domain
-----------------------------------------------

The constraints put the two clock domains into asynchronous groups and said that they met only
through two-flop synchronisers. The window count, however, reaches the controller as a 9-bit bus,
which the controller reads once the window's end has come back through the acknowledgement
synchroniser, when the count has stood still for at least two reference periods. The groups left
that bus untimed. The constraints now bound every crossing by one period of the receiving clock
with set_max_delay and leave hold unchecked between the clocks. The count bus has 46.6 ns of slack
at the slow library (flow bench on the tree of commit 99b4e66).

Hold at the fast library at -40 C
---------------------------------

The flow timed the slow library and the fast one at 100 C, but hold is worst with the fast
library cold. The flow now repairs and times sky130_fd_sc_hd__ff_n40C_1v95 as a third corner, and
the slack rows take the worst of the three. Hold slack reads 0.727 ns at the slow library,
0.163 ns at the fast one and 0.149 ns at the fast one at -40 C, and setup slack 38.38 ns at the
slow library (flow bench on the tree of commit 99b4e66, 645 cells in 5,341 um2). The flow took
300 CPU seconds and 210 s against 305 CPU seconds and 213 s before.

Lock trials against the bisection bins
--------------------------------------

The model bench's lock trial judged the phase from reference cycle 22 to cycle 34, and with its
limit of a tenth of a cycle it read OUT running 0.85% fast as locked, wider than the bisection's
bins of 0.4 to 0.7% of the frequency. The trial now judges cycles 30 to 90 with the same limit, so
a steady excess of 0.17% is read as lost. Its unit tests run OUT half the narrowest bin (0.2%) fast
and slow, both read as lost, and a trial whose phase settles within the first 25 cycles, read as
locked. With the same parameters as the run on commit 6a6555f, the transistors' lower edge at tt
moved from -7.10% to -6.67% of the free-running frequency and the upper from +9.68% to +9.01%, so
the shorter trial had read trials beyond both edges as locked, and the lock edge error moved from
12.7% to 7.1% (model bench at tt on commit efc28ba). Each trial now simulates 93 reference cycles
against 37.

Committed model parameters
--------------------------

The logic bench and the datasheet's lock-range curves read model/corners.svh, which nothing in CI
compared with the parameters that the model bench measures. The model bench now reads the
corner's parameter list from model/corners.svh and counts the parameters that differ from its own
by more than one unit in the ninth significant digit, the last that the lists write. The count is
the figure stale_parameters, with its own row of at most 0, and the names go to the bench's error
output. `make model-corners` writes model/corners.svh from the same lists, so a fresh file reads 0.
A file that is missing, lacks the corner or holds an unreadable value fails the bench. With the
planted fault that halves the MSB trim leg, the bench at ss_cold read 11 of the 13 parameters as
stale beside its search error of 2.78% (model bench on a copy of commit d1425cf with the patch
applied).

Search bench run in its own folder
----------------------------------

The model bench compiled the search bench from the project's root with the run folder on the
include path. Icarus looks for an included file in its working folder before the include path, so
a model_parameters.svh left in the root would have stood in for the run's own. The bench now
compiles and runs Icarus in its run folder, and a unit test leaves an unreadable
model_parameters.svh in the working folder of the test and still reads the run's figures.

Lock edges at the searched code
-------------------------------

The model bench compared lock edges at code 16 only, while the macro runs locked at the searched
code. It now also runs the transistors free at the searched code, where that is not code 0, 16 or
31, and bisects both edges there, and model_lock_edges takes the worst over both codes. It also
prints model_free_error_pct, the model's free-running frequency at code 16 against the
transistors', 0.029% at tt, 0.023% at ss_cold and 0.043% at ff_hot. At the searched codes, 27 at
ss_cold and 4 at ff_hot, the lock edge error reads 7.1% at both, and model_lock_edges reads 7.1%
at tt and ss_cold and 12.7% at ff_hot, where code 16 is the worse (model bench on commit efc28ba).

The bench runs at most two ngspice processes at once, so that three corners of a whole run share
six cores. It simulates 39.9 us at tt and 79.7 and 71.9 us at ss_cold and ff_hot, where the second
code adds a free-running run and six trials, and takes 385, 791 and 614 CPU seconds at 8.5 to 9.9
CPU seconds per simulated microsecond, in 212, 408 and 321 s, against 143 to 160 CPU seconds and 74
to 80 s before. The bench keeps the default limit of 30 minutes, over four times its longest run.

Comparator delay on the drawn loads
-----------------------------------

The comparator rows were judged on the schematic comparator, which reads 4.07 ns at tt and
1.62 V. The comparator bench now cuts each comparator out of the extracted core with the wiring
of every one of its nets and judges both. On the first drawn core (commit d7b7bf1) it read
5.39 ns for comparator 1 and 5.65 ns for comparator 2 at tt and 1.62 V, against the 5 ns row.
STAGE carried 4.4 and 4.5 fF of wiring, TRIP1_N 5.6 fF and TRIP2_N 18.5 fF, because the latch
sat beside comparator 1 and TRIP2_N crossed the switch pairs in the row between PD and QB.
Removing the wiring of single nets from the cut comparator showed STAGE costing about 0.2 ns per
fF and TRIP about 0.06 ns per fF, part of it through the coupling between the two, which the
inverter multiplies.

Each attempt below was run with ``signoff sim signoff/assilo.toml comparator --corner tt
--samples 0`` on the extracted layout. The delays are the worse of the two comparators.

.. list-table::
   :header-rows: 1

   * - Layout
     - STAGE wiring
     - TRIP wiring
     - Delay at 1.62 V
   * - First drawn core, commit d7b7bf1
     - 4.4, 4.5 fF
     - 5.6, 18.5 fF
     - 5.65 ns
   * - Latch midway between the inverters, empty rows beside STAGE and each TRIP, cascode drains
       shared by two fingers
     - 4.3, 4.2 fF
     - 8.6, 8.8 fF
     - 5.42 ns
   * - As above with the TRIP tracks in metal 4, a trial layout with DRC errors that was not kept
     - 4.3, 4.2 fF
     - 8.8, 9.0 fF
     - 5.36 ns
   * - Input devices of each latch gate beside its comparator's inverter, commit b17ce33
     - 4.6, 4.5 fF
     - 4.6, 4.7 fF
     - 5.35 ns
   * - Dummy fingers shorted to TAIL at the ends of the input pairs, commit 74df7ab
     - 4.6, 4.5 fF
     - 4.6, 4.7 fF
     - 5.52 ns
   * - STAGE in metal 2 above the short strips instead of the channel, commit 867f138
     - 3.8, 3.8 fF
     - 4.1, 4.3 fF
     - 5.32 ns
   * - Columns of the input pair and tail source contacted only over their 4 um nearest the
       channel, commit 3fcc313
     - 3.8, 3.8 fF
     - 4.1, 4.3 fF
     - 5.25 ns
   * - As above with a 4 um by 1 um mirror and the latch gate's PMOS moved past the cascodes, a
       trial that was not kept
     - 3.3, 3.3 fF
     - 5.1, 5.6 fF
     - 5.26 ns

STAGE joins the shared cascode drain, both inverter gates, the clamp and the middle drain of the
mirror, which lie on both sides of the well edge over about 17 um. STAGE in metal 4 instead of
metal 2 carried 4.2 fF and read 5.31 ns, and a wider inverter NMOS (1.5 um) gained 0.035 ns, so
neither was kept. On the layout of commit 3fcc313 the cut comparator 1 reads 5.25 ns at tt and 1.62
V, 4.65 ns with its STAGE wiring removed, 4.82 ns without the wiring of TAIL, INA, INB and MIRROR,
5.08 ns without that of TRIP1_N, and 4.16 ns with no wiring at all. That layout reads 5.16 to 5.25
ns at 1.62 V and 4.97 to 5.16 ns at 1.98 V over the three corners (``signoff sim
signoff/assilo.toml comparator --corner tt,ss_cold,ff_hot --samples 0``), so both delay rows stay
unmet, the 1.98 V row at tt and ff_hot. Meeting them needs STAGE under about 2 fF together with
less wiring on TAIL, or a first stage that is faster on the same current. The margin and tail rows
are met on the drawn comparators, and ten mismatch samples at tt give an offset sigma of 2.25 mV
for comparator 1 and 2.34 mV for comparator 2 (``signoff sim signoff/assilo.toml comparator
--corner tt --samples 10``).

Two first stages that are faster on the same 12 uA were then tried, both with half the gate area
of the mirror. Single devices were first resized in the netlist of comparator 1 cut from the
trial layout with STAGE in metal 4, which reads 5.31 ns at tt and 1.62 V, and the bench's deck was
run on it directly in ngspice. Cascodes 2 um or 8 um wide, a 0.7 um inverter NMOS and a 1 um long
inverter PMOS each made it 0.07 to 0.22 ns slower. A mirror 2 um by 1 um or 1 um by 2 um a side
read 4.86 and 4.88 ns, a mirror 2 um by 0.5 um 4.71 ns, and a mirror 4 um by 1 um, with the same
gate area as now, 5.26 ns. The gate area on MIRROR is what slows the first stage, not the
mirror's length.

A 5 mV source in series with the gate of the mirror's output device in the same netlist moved
the offset by 0.63 mV per mV with the 2 um by 2 um mirror, 0.84 with 2 um by 1 um and 0.43 with 1
um by 2 um. With the kit's threshold mismatch of 3.36 mV um per device, the mirror's share of the
input offset sigma comes to 1.5 mV for 2 um by 2 um and for 1 um by 2 um, and 2.8 mV for 2 um by
1 um. At a fixed length a narrower mirror loses gm as fast as its threshold mismatch grows, so
1 um by 2 um was expected to halve the gate area at no cost in offset.

Both attempts were drawn as two fingers a side in the order A B B A and judged on the extracted
layout by ``signoff sim signoff/assilo.toml comparator --corner tt,ss_cold,ff_hot --samples 0``
and by the same bench with ``--corner tt --samples 10``. The delays are the range over both
comparators and the three corners. The offset without mismatch is comparator 1's at 1.62 V.

.. list-table::
   :header-rows: 1

   * - Mirror a side
     - Delay at 1.62 V
     - Delay at 1.98 V
     - Offset sigma, comparators 1 and 2
     - Offset without mismatch at tt, ss_cold, ff_hot
   * - 2 um by 2 um, as drawn now
     - 5.16 to 5.25 ns
     - 4.97 to 5.16 ns
     - 2.25, 2.34 mV
     - -1.30, -0.21, -4.02 mV
   * - 2 um by 1 um, 16.05 um capacitor units
     - 4.69 to 4.76 ns
     - 4.51 to 4.71 ns
     - 4.62, 3.87 mV
     - -1.05, -0.36, -2.00 mV
   * - 1 um by 2 um, 16.05 um capacitor units
     - 4.23 to 4.75 ns
     - 4.48 to 4.64 ns
     - 2.39, 2.73 mV
     - -3.76, -1.71, -15.02 mV
   * - 1 um by 2 um, 16.15 um capacitor units
     - 4.23 to 4.76 ns
     - 4.49 to 4.65 ns
     - 3.11, 4.43 mV
     - -3.77, -1.72, -15.03 mV

Both attempts meet the delay, tail current and margin rows at every corner, and both miss the offset
row. The 2 um by 1 um mirror misses it as its share predicts. The 1 um by 2 um mirror passed on its
first ten samples, but its two runs give four sets of ten, one for each comparator, with a pooled
sigma of 3.3 mV, so its pass was a draw and not a margin. The sets differ because the extracted
netlist orders its devices differently from one layout to the next, which changes the draw each
device takes from the fixed seed. The shifted gate predicted no rise, and a 5 mV shift of the
inverter NMOS's threshold moves the offset by only 0.06 mV in either design, so the cause is not
known. The narrower mirror also runs at a larger overdrive, and its output device sits near triode
at the inverter's trip, which is below the mirror level. That gives the systematic offset of -15 mV
at ff_hot, which also shortens that corner's delay.

The faster comparators raised the core bench from 16.01 to 16.22 MHz at tt with 16.05 um units
(``signoff sim signoff/core.toml core --corner tt``), and 16.15 um units brought it to 16.06 MHz.
The powerdown bench read 13.3 nA at ff_hot with the 1 um by 2 um mirror and 16.05 um units
(``signoff sim signoff/assilo.toml powerdown --corner ff_hot --samples 0``). The dac bench, DRC and
LVS were not run on either attempt. Neither attempt was kept, so the comparator keeps its 2 um by 2
um mirror and both delay rows stay unmet. The comparator bench on the design as kept reads 5.25 ns
at tt and 1.62 V and 5.14 ns at 1.98 V, as before.

Dummies on the tail node
------------------------

The first dummy fingers of the input pairs had their gate and both sides on TAIL, so LVS dropped
them as shorted, but each outer diffusion added about 9 um2 of junction to TAIL and the
comparator delay rose by 0.25 ns, to 5.67 ns at tt. Dummies with their gate and outer side on VDD
cost no delay, but at ff and 85 C their 25 um of 0.15 um channel per comparator leaked from VDD
into TAIL and on through the input pair to ground, and the powerdown bench read 478 nA against
the 500 nA row, where it had read 11.4 nA (``signoff sim signoff/assilo.toml powerdown --corner
ff_hot --samples 0``, extracted layout). The dummies are now shorted to TAIL again, with their
outer side at the minimum width of 0.36 um and their gate joined to it. They cost 0.18 ns at tt
(5.53 against 5.35 ns), and the powerdown bench reads 13.2 nA at ff_hot.

Latch-up distance in the comparator island
------------------------------------------

With the NMOS mirrors drawn as A B B A fingers, each island grew to 15 um with its only p-tap at
one end, and Magic reported LU.2 at the far end. A second p-tap column now closes each island.

VREF kicked by the injection gate track
---------------------------------------

The injection gate track g2 ran 92 um beside VREF and coupled 9.75 fF to it, which kicked VREF
by 13.5 mV at each REF edge. The injection pair now sits beside the reference gates and drivers
at the west end, so g1 and g2 are 7 um long and end west of the VREF track, and VREF runs
between PD and an empty row. The REF-rate nets couple less than 0.03 fF to VREF. The core bench
now enables injection at 1 us and prints the largest excursion of VREF from its source from 1.2
to 2 us. On the extracted layout of commit 3fcc313 it reads 3.01 mV at tt, 3.49 mV at ss_cold
and 2.57 mV at ff_hot (``signoff sim signoff/core.toml core --corner tt,ss_cold,ff_hot
--samples 0``), within 0.07 mV of the same excursion while running free, so it is the
comparators' own kickback. Its row allows 4.5 mV, which moves a trip by 0.3 ns on the slowest
ramp.

Longer timing capacitor runs
----------------------------

With the injection pair at the west end, C1 and C2 run to it from the switch pairs, and their
wiring rose from 52 fF to 66 and 73 fF. The core bench fell to 15.77 MHz at tt. The capacitor
units went from 16.2 to 16.1 um, and after the dummies slowed the comparators to 16.05 um. On the
layout of commit 3fcc313 the core bench reads 16.01 MHz at tt and the dac bench 16.06 MHz at
code 16 (``signoff sim signoff/assilo.toml dac --corner tt --samples 0``).

Comparator tail copies
----------------------

The comparator tail was six copies made with m alone, which ngspice gives one mismatch draw. It
now passes mult=6 as every other copied device does.

Cost of the comparator and core benches
---------------------------------------

The comparator bench now runs the deck once for each drawn comparator, 32.4 us of simulated time
in 22 to 26 CPU seconds a run (0.68 to 0.81 CPU seconds per simulated us), against 6.6 CPU
seconds (0.41 per us) for one schematic comparator. The core bench runs 2 us instead of 1 us, in
14 to 20 CPU seconds (7.1 to 9.9 per us) against 8.6 CPU seconds (8.6 per us). The three corners
of each ran side by side in 22 to 27 s, with other simulations on the machine.

Drawn tail DAC
--------------

The tail DAC is drawn (Tail DAC layout), and every bench of the macro now simulates its extracted
netlist with capacitance only, its parallel fingers merged. The schematic's estimated wire loads
came to 1 to 10 fF a net. The final drawing gives the DAC 4,085 fF of wiring capacitance, of
which the rails take about two thirds, vbp 759 fF, the leg drains and cascode sources between the
array and the cascodes 100 to 260 fF each and the restart nets 8 to 77 fF each. The restart was
sized on the estimates, and the figures below record how the drawn wiring moved it. Every figure
in this section is from the extracted layout unless it says otherwise.

The first floorplan put the restart logic at the east end of its band and the three MIM capacitors
east of the metal 4 risers. The tail_dac_wake bench at tt gave BIAS_READY 424 ns after the wake and
a tail error of 9.51% when it rose, against 240 ns and 1.17% on the schematic. Removing the wiring
capacitance of single groups of nets from the extracted netlist showed the replica tile's drain
(det, 105 fF) to delay the end of the vbp slew, and the share capacitor's node (ch, 90 fF) and vbn
(151 fF) to move the vbn landing. Three attempts followed.

1. The slew detector, the share switch and both timers were moved beside their logic at the west
   end of the band, with the MIM capacitors west of it. det fell to 9 fF and ch to 12 fF. BIAS_READY
   rose 504 ns after the wake with a 2.51% tail error (tail_dac_wake bench, tt).
2. On that floorplan the share capacitor was widened from 12 um to 13.5 um and 15 um and the timer
   capacitors narrowed to 4.3 um and 5.3 um, which gave BIAS_READY at 464, 421 and 367 ns with tail
   errors of 3.92, 4.40 and 2.49% at tt. vbn still landed 80 mV low, and vbnc, vbq and vbnb,
   which were split between two bands, came up late.
3. The NMOS mirror, the cascode bias, the restart sinks and the restart switches were put into the
   one band that holds the logic, which cut vbn from 187 to 71 fF, vbnc from 157 to 60 fF and vbq
   from 151 to 37 fF. With the schematic's capacitors BIAS_READY rose at 404 ns with a 3.67% error.
   A sweep of the share capacitor at tt gave the figures in the table below, and the 17.5 um
   capacitor was kept. Narrower timer capacitors (3.75 um and 4.6 um) brought BIAS_READY at ss_cold
   to 384 ns but left 7.67% at tt and 32.9% at ff_hot, so they were not kept.

.. list-table::
   :header-rows: 1

   * - Share capacitor
     - BIAS_READY at tt
     - Tail error at tt
   * - 12 um
     - 404 ns
     - 3.67%
   * - 13.5 um
     - 363 ns
     - 3.65%
   * - 14.5 um
     - 337 ns
     - 3.70%
   * - 16 um
     - 295 ns
     - 3.22%
   * - 17.5 um
     - 251 ns
     - 1.13%
   * - 19 um
     - 218 ns
     - 5.38%

With the 17.5 um capacitor the same floorplan gave 469 ns and 3.50% at ss_cold and 176 ns and
12.0% at ff_hot, and the wake bench at ss_cold read 488 ns against the 400 ns of the wake row. On
that floorplan, removing the wiring of the bias chain nets alone gave 289 ns and 2.03% at tt, that
of the logic and timer nets alone 345 ns and 1.85%, and that of the leg array's nets alone 379 ns
and 5.61%, so no single group of nets holds the shift. The restart needs to be sized again on the
drawn wiring before BIAS_READY and the tail error return to their schematic figures.

The same floorplan raised the largest trim step of the dac bench to 1.42% at tt and 1.50% at
ff_hot against at most 1.06% on the schematic. The steps alternated between about 1.2% and 0.6%
with the LSB, because each bit's gate line (cg0 to cg4) crossed to the gate switches in another
band and carried 133 to 165 fF, and the charge that a bit's change dumps on vbp settled within
the reading window. The gate switches now sit under and beside the switched cascodes, which leaves
22 to 32 fF on each gate line, and the restart diode moved beside its sinks (xp from 313 to
133 fF). The largest step at ff_hot fell to 1.30%, and the short steps that remain are at the
carries into bits 3 and 4 (0.58% and 0.37% at ff_hot), each followed by a long one.

Slice pull-ups
~~~~~~~~~~~~~~

A copy of the tail_dac_wake deck's first transient woke the DAC at code 15 and stepped it to
code 16, with the bench's switch holding ITAIL, and ran at ff_hot on the extracted netlist and on
the schematic. Over the window from 0.3 to 0.8 us after the step, which is the part of a code's
slot that the dac bench reads, the mean tail current was 0.53% below its final value on the
extracted netlist and 0.04% on the schematic. The charge of cg4 lifts vbp by 6 mV at the step,
and on the extracted netlist vbp came back with a tail of about 0.2 us. Removing the wiring
capacitance of single groups of nets from a copy of the netlist located it.

.. list-table::
   :header-rows: 1

   * - Wiring removed
     - Tail current error, 0.3 to 0.8 us after the step
   * - none
     - 0.53%
   * - vbp
     - 0.32%
   * - leg nodes ut0 to ut4
     - 0.62%
   * - slice inner nodes ps0_0 to ps4_1
     - 0.44%
   * - slice outputs us0 to us4
     - 0.09%
   * - none, schematic DAC
     - 0.04%

The slice output of a bit that turns off rises to VDD on the current of its own slices, a fifth of
a unit each, and us3 and us4 carry about 150 fF of drawn wiring. us3 took about 0.4 us to rise
where the schematic's took 50 ns, and all that time the channel charge of the slices moved under
their gates on vbp. Each bit now has a PMOS with its gate on the bit's trim input that pulls the
slice output to VDD while the bit is clear, drawn beside the gate switches in band 3. With it the
same window read 0.07% below the final current on the extracted netlist, and the dac bench read
a largest step of 1.04, 1.05 and 1.02% at tt, ss_cold and ff_hot (extracted core and DAC, before
the restart sizes below).

The pull-ups hold the cleared bits' slice outputs at VDD in power-down too, where the slices are
off, so the cleared bits' cascodes leak from VDD into IINJ. The tail_dac_wake bench's power-down
current at ff_hot rose from 1.0 to 38.2 nA with the DAC at code 16, and stayed below 1 nA at tt and
ss_cold. On the final floorplan the powerdown bench at ff_hot read 97.6 nA for the macro (extracted
core and DAC), against the 11.4 nA of the datasheet with the schematic DAC and the 500 nA of the
pd_current row.

Restart on the drawn wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the floorplan with the slice pull-ups the tail_dac_wake bench gave BIAS_READY 247, 461 and 172 ns
after the wake at tt, ss_cold and ff_hot, with tail errors of 4.23, 1.81 and 16.17%. At ss_cold the
17.5 um share capacitor lands vbn 28 mV below its final value, the restart sinks then carry a
fraction of their current, and vbq and vbnc come up about 80 ns later than on the schematic. At
ff_hot it lands vbn 60 mV high, and the surplus is still leaving vbn when the timer ends. The drawn
wiring of r1 and r2 (22 fF each) lengthens both ramps by about a third. The attempts below edited
the sizes in the extracted netlist and ran the first transient of the tail_dac_wake deck, whose
error is the one at code 16.

4. A sweep of the share capacitor with the timers unchanged gave the figures in the table below.
   A smaller capacitor trades the late start at ss_cold against the overshoot at ff_hot.
5. Shortening the timers' triode degeneration from 4 um to 2 um and 1 um, with a 16 um share
   capacitor, gave BIAS_READY at ss_cold 430 and 414 ns, at the cost of 8.7 and 10.6% at ff_hot
   and 1.59 and 2.18% at tt.
6. Sixteen copies of the cascode bias restart branch in place of eight, with the 17.5 um
   capacitor, gave 456 ns and 1.44% at ss_cold, 180 ns and 12.0% at ff_hot and 254 ns and 2.94%
   at tt, so the vbq branch is not what holds ss_cold back. It was not kept.
7. A grid of share capacitors from 14 to 15.5 um, timer capacitor pairs from 3.75 and 4.5 um to
   4.5 and 5.2 um, and degeneration of 2 and 4 um kept the same trade. The 15 um share capacitor,
   timer capacitors of 3.75 and 4.5 um and 2 um degeneration gave the grid's shortest time at
   ss_cold, 375 ns, with 2.82, 2.99 and 12.3% at ss_cold, tt and ff_hot. These sizes were kept,
   because the wake bench adds about 10 ns to BIAS_READY and its row allows 400 ns.

.. list-table::
   :header-rows: 1

   * - Share capacitor
     - tt
     - ss_cold
     - ff_hot
   * - 14 um
     - 345 ns, 0.54%
     - 515 ns, 0.96%
     - 266 ns, 0.29%
   * - 16 um
     - 291 ns, 1.07%
     - 468 ns, 1.33%
     - 207 ns, 5.89%
   * - 17.5 um
     - 247 ns, 3.69%
     - 458 ns, 1.79%
     - 173 ns, 15.55%
   * - 19 um
     - 214 ns, 8.40%
     - 457 ns, 1.83%
     - 146 ns, 32.5%
   * - 21 um
     - 179 ns, 22.9%
     - 456 ns, 1.85%
     - 116 ns, 76.2%

With the kept sizes the tail_dac_wake bench gave BIAS_READY 230.0, 372.5 and 165.7 ns after the
wake at tt, ss_cold and ff_hot, with tail errors of 4.24, 3.67 and 13.95%. No size of the share
capacitor, the timers or the degeneration brings the tail error near its schematic figures at
both ss_cold and ff_hot, because the share capacitor's landing rises with the supply while the
vbn that the bias needs falls. The tail_ready_error row stays unmet.

The table gives the rows that the tail DAC sets, from one run of each bench (extracted core and DAC,
capacitance only) beside the schematic DAC's figures in the datasheet. The middle column is the
floorplan before the slice pull-ups and the restart sizes above, and the last column is the final
floorplan. The tail_dac bench ran with ten mismatch samples at each corner, the trim_spare bench
with ten at ss_cold and ten at ff_hot, and the other benches without mismatch.

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic DAC
     - Drawn DAC, earlier floorplan
     - Drawn DAC, final floorplan
   * - tail_supply
     - 0.209, 0.294, 0.196%
     - 0.208, 0.294, 0.195%
     - 0.208, 0.294, 0.195%
   * - tail_unit_sigma and its corner rows
     - 0.985, 1.118, 0.933%
     - 0.836, 0.934, 0.834%
     - 0.823 to 0.904%, the largest at ss_cold
   * - tail_ready_error
     - 1.17, 0.25, 1.29%
     - 3.26, 1.81, 15.06%
     - 4.24, 3.67, 13.95%
   * - BIAS_READY after the wake (tail_dac_wake)
     - 240, 329, 186 ns
     - 248, 462, 172 ns
     - 230, 373, 166 ns
   * - dac_step
     - 1.03% at tt, 1.00 to 1.06% over the corners
     - 1.19, 1.13, 1.30%
     - 1.06, 1.05, 1.03%
   * - dac_range_low, f(0)
     - 13.78, 12.50, 15.46 MHz
     - 13.77, 12.52, 15.40 MHz
     - 13.77, 12.52, 15.40 MHz
   * - dac_range_high, f(31)
     - 17.96, 16.47, 20.05 MHz
     - 17.95, 16.49, 19.97 MHz
     - 17.95, 16.48, 19.97 MHz
   * - trim_spare_high, f(29) at ss_cold
     - 3 of 10 below 16 MHz, lowest 14.90 MHz
     - 5 of 9 below 16 MHz, lowest 14.95 MHz, one sample without a figure
     - 2 of 10 below 16 MHz, lowest 15.24 MHz
   * - trim_spare_low, f(2) at ff_hot
     - 2 of 10 above 16 MHz, highest 16.21 MHz
     - none of 10 above 16 MHz, highest 15.97 MHz
     - 2 of 10 above 16 MHz, highest 16.06 MHz
   * - wake at ss_cold, wake_pulse at ss_cold
     - 334.5 ns, 45.1%
     - 480.8 ns, 45.6%
     - 382.0 ns, 44.5%

The figures are given at tt, ss_cold and ff_hot where a row has three. The tail_unit_sigma rows
read 1.150, 1.282 and 1.090% on a still earlier floorplan of the same DAC, whose devices drew other
mismatch values, so ten samples decide these rows by the draw, as the threshold sensitivities'
estimate of 1.2% (Tail legs as single devices) already showed. On the earlier floorplan the
ss_cold sample 2 of the trim_spare bench gave only three OUT edges in its first code's window,
because the macro had not woken by then, and the bench refused it. On the final floorplan every
ss_cold sample woke in time, and the two samples below 16 MHz at code 29 come from the spread of the
DAC's input tile, as the open item trim_range_mismatch records. The two samples above 16 MHz at
code 2 at ff_hot have the same cause, and the pull-ups added five devices to the draw.

The wake bench at ff_hot read 172.0 ns and a shortest pulse of 37.70% on the final floorplan,
against the wake_pulse row's 40% and the schematic DAC's 42.3%. The floorplan before the slice
pull-ups read 38.67% and the one with them but the earlier restart sizes 37.81%, so the drawn DAC
missed this row before the changes above. The tail current is 13 to 16% high when BIAS_READY rises
at ff_hot, and the first pulses after the wake are short. The wake bench took 625 CPU seconds at
ff_hot.

The merged netlist keeps the DAC's simulation cost close to the schematic's. The table gives one
run of each bench at tt without mismatch samples, on the 8-core machine while other simulations
ran beside it, so each figure scatters by 10 to 50%. The tail_dac_wake bench simulates 8.5 us in
three transients, the dac bench 26.4 us and the trim_spare bench 3.3 us.

.. list-table::
   :header-rows: 1

   * - Bench
     - Schematic DAC
     - Drawn DAC, fingers merged
     - Drawn DAC, one device per finger
   * - tail_dac_wake
     - 33.1 s, 3.9 s/us
     - 38.4 to 59.1 s, 4.5 to 7.0 s/us
     - 184 s, 21.6 s/us (first floorplan)
   * - dac
     - 281 s, 10.7 s/us
     - 359 s at ff_hot, 13.6 s/us, and 331 s a run over the three corners
     - not run
   * - trim_spare
     - 40.0 s, 12.1 s/us
     - 49.3 s, 14.9 s/us, and 40 s a run over the twenty mismatch samples
     - not run

On the final floorplan, with the machine shared in the same way, the dac bench took 1,048 CPU
seconds over the three corners (349 s a run, 13.2 s/us), the tail_dac_wake bench 168 s (56 s a run,
6.6 s/us), the wake bench 878 s at ss_cold, the powerdown bench 150 s at ff_hot and the trim_spare
bench 344 s over ten samples at ss_cold and 322 s over ten at ff_hot. The tail_dac bench took 235 s
over the three corners with ten samples each. The sign-off run of the DAC's own configuration, with
its fault, took 59 CPU seconds.

The planted fault that halves the MSB leg now halves it in the drawing as well, the outer four
units of each array row left as dummies, so that the layout still matches its schematic. Applied to
a copy, it passed LVS, and the model bench read a search error of 0.12% at tt and 2.66% at ss_cold
(searched code 31), against the model_search row's 1.4%.

Rows missed by the merged design
--------------------------------

The repaired core, the drawn tail DAC and the synchronised logic were each checked on their own
branch of the design, and the DAC's figures above were taken with the core as it stood before its
repairs. Put together, and with model/corners.svh written again from the model bench on both
extracted blocks (``signoff sim signoff/assilo.toml model --corner tt,ss_cold,ff_hot``), four rows
of the specification that the earlier design met are missed. The figures below are from single
runs on the merged design before the clean-clone CI run, which gives the figures of record.

The ripple bench reads 6.01% at tt against 3%, where it read 2.41% with the schematic DAC and the
earlier core. At ss_cold, which the row does not judge, OUT slips against REF under the ripple. The
drawn DAC's vbp carries 167 fF of wiring to VSS and 171 fF to VDD beside about 10 pF of gate, so
its own share moves the tail's VSG by under 2 mV for the 100 mV step, and the cause is not yet
found. The pushing bench reads 1.644% at ss_cold against 1.5%, against 1.31% before. The drawn
comparators' delay moves by 0.19 ns from 1.62 to 1.98 V at ss_cold against 0.10 ns on the
schematic, which accounts for about 0.15% of the change. The wake bench reads a shortest pulse of
38.51% at ff_hot against 40%, which follows from the tail current being 13 to 16% high when
BIAS_READY rises there.

With the new parameters, codes 15 and 16 count 254.80 and 256.95 at tt in the logic bench, within
the count's resolution of each other. The search keeps 15 at 16 MHz, which the bench lists as a
miss, and four of its checks that compare a search disturbed by PD, or by a forced update of one
register, with the undisturbed search read the other code of that pair. The logic_bench row
therefore reads 4 failures and logic_misses 9, and the planted reversed neighbour comparison can no
longer show a change on the logic_bench row. These checks are left as they are, because a lost LSB
decision also moves the code by one, and the bench must keep catching it.

No attempt has been made yet on any of these rows. Each stands in signoff/pending with its figure.
The clean-clone CI run on commit c072905 read the same figures for all of them.

The same CI run gives the drawn DAC's mismatch over the tail_dac bench's ten samples at each
corner. The code 0 to 1 step has a sigma over mean of 0.823, 0.904 and 0.862% at tt, ss_cold and
ff_hot, against 0.985, 1.118 and 0.933% on the schematic DAC. The tail current at code 16 has a
sigma over mean of 2.53, 2.86 and 2.33%, and the dac bench's ten samples at tt give f(code 16) a
sigma of 2.32%. The draws differ from the schematic's because the extracted netlist holds other
devices, so these figures say how the drawn DAC spreads, and not how much the drawing changed the
spread. The split of the code-16 spread by block (Frequency spread split by block) was not run
again on the drawn DAC.

Model bench at the end of a slow run
------------------------------------

A clean-clone CI run of commit 8b8a23f took 2 hours 20 minutes, past the two hours in which a CI run
must end, on a day when single benches ran about twice as slowly as before. The model bench was the
last to finish twice. It starts late in the spec check, because its rows come late in the
specification's limits, and at tt it took 1,796 s against its 30-minute limit. The planted MSB fault
then runs it again at the three corners, two of them at a time, and that phase took 29 minutes after
every bench of the macro had finished. The bench's length is its chain of lock trials. Up to four
bisections at two codes shared two processes, so the chain held six trials.

The bench now runs up to four ngspice processes at once, one for each bisection, and the chain holds
three trials. The processes slow each other down on the shared machine, though far less than the
chain shortens. The free-running run at code 0 took 15.6 and 17.2 CPU seconds alone, before and
after runs of four copies at once (19.5 to 23.8) and of eight (21.4 to 29.9), and 29.7 alone later
in the same hour, so the machine's own speed moved more than the load did. At tt the bench then took
11.5 minutes of wall time and 2,424 CPU seconds by its own count, against 511 s and 656 CPU seconds
in the CI run on commit c072905, on another slow day, and it read the same figures as that run
(`signoff sim signoff/assilo.toml model --corner tt`).

In the clean-clone CI run on commit bb1fd18, on a day as slow, the model bench took 26 minutes at
each corner in the spec check and 2,362 to 2,383 CPU seconds by its own count, and the planted
faults took 1,268 s against 1,765 s. The run as a whole again took 2 hours 20 minutes, because at
that speed its 1,045 CPU minutes set its length on 8 cores. Read from the run folders, the system
runs took about 351 of them, the dac bench 164 and the lock bench 100, and the model bench took 119
by its own count in the spec check and 110 in the planted MSB fault. A run that ends within two
hours on such a day needs about half the CPU time, which the bench chains cannot give and which lies
in the per-iteration cost of the extracted tail DAC and in the simulated time that the rows ask for.
