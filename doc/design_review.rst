Design review
=============

The plan was reviewed before design work by reviewers who had the specification and the plan
and nothing else. Each finding below gives the case that fails, its severity, the fix or the
reason for none, and the test or run that covers it. Findings R1 to R9 come from the first round
and S1 to S3 from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ss, -40 C and 1.62 V a long-channel PMOS input pair needs about 1.2 V of VSG at a
       0.5 V input, which leaves its tail without headroom. The delay then grows by about 10 ns
       and the trim range, the trimmed frequency, the lock and the supply pushing all fail. The
       steering and injection switches with their gates at 0 V share the same headroom.
     - high
     - Input pair at L 0.15 um in weak inversion with its own tail. Steering and injection
       switches short and wide, each pair in an n-well tied to its common source, so that body
       effect does not raise VSG.
     - comparator bench, tail current at 1.62 V and 1.98 V at every corner; tail_dac bench,
       headroom margins at every corner
   * - R2
     - The first stage of the comparator integrates, so its delay at 4 uA per side is 3 to 5 ns
       rather than 1.5 ns. With a longer loop delay code 31 no longer reaches 16 MHz at ss and
       -40 C, and the search pins at the top code.
     - high
     - Comparator tail raised to 12 uA and its inverter skewed to trip low. The measured loop
       delay is near 5 ns rather than the 2.5 ns planned, so the timing capacitors are re-centred
       for code 16 at tt with the measured delay (see the design notes).
     - dac bench at every corner (codes 0 and 31); comparator bench, delay at every corner
   * - R3
     - At ff, 85 C and 1.98 V the first stage rises only to about VREF + VSG, close to a
       symmetric inverter's trip, so the comparator may never toggle.
     - high
     - Inverter skewed with a strong NMOS so that it trips well below the first-stage high level.
     - comparator bench, first-stage margin at 1.62 V and 1.98 V at every corner
   * - R4
     - On wake the PMOS gate lines must fall about 1.2 V from VDD. DAC units sized for matching
       and any decoupling capacitor make that take 400 to 600 ns at ss and -40 C.
     - high
     - No decoupling capacitor on the gate lines, a boosted restart and a bias-ready timer that
       holds both capacitors in reset until the bias has settled.
     - wake bench at every corner; tail_dac_wake bench, tail current error when the bias is
       declared ready
   * - R5
     - The NMOS mirror's output sits one PMOS VSG below VDD, so its drain voltage follows the
       supply and the tail current moves by 1.6 to 2.3% across the supply range. An uncascoded
       bias source and a comparator tripping at VDD/2 add more.
     - high
     - Cascoded NMOS mirror, a cascoded PMOS mirror as the bench's bias source, a skewed
       inverter and a comparator tail kept in saturation at 1.62 V.
     - pushing bench at every corner; tail_dac bench, tail current against VDD
   * - R6
     - The code 0 to 1 frequency step was planned at 1.14% against a 1.2% limit, so 5% unit
       mismatch would break the step limit in about one sample in five.
     - high
     - Code 0 step near 1.1% after loop-delay dilution, and unit current mismatch held low by area.
     - dac bench with 10 mismatch samples; tail_dac bench, unit current sigma
   * - R7
     - If RST_N rises before OUT runs, or PD falls inside a window, the window reads a few counts
       low, a fast code is kept, and the search ends 1.5 to 2.9% off. A count frozen by PD
       survives into the repeated window.
     - medium
     - A window opens only after 16 OUT edges since RST_N rose, PD fell or TRIM changed, and the
       first counted edge of a window loads the counter, so no earlier count survives.
     - logic testbench (OUT starting 400 ns late, PD in each of the seven windows)
   * - R8
     - Powered down while locked at ff, 85 C, with INJ_EN high and REF running at 16.6 MHz, the
       injection pair's gates toggle about 26 fF and draw 0.85 uA against the 500 nA limit.
     - high
     - REF and REFB meet the enable (INJ_EN and not PD) in the first gate of the injection pair,
       so a running reference toggles no internal node in power-down.
     - powerdown bench with REF at 16.6 MHz and INJ_EN high
   * - R9
     - About 2,300 us of simulated time at some 4.6 CPU seconds per us is close to the CI budget
       before faults, and a finer time step doubles it.
     - medium
     - Mismatch on the whole circuit cut to three samples, faults aimed at short benches, and the
       simulated and CPU time of every bench kept in a table.
     - the CPU time table in the README, from the CI run
   * - S1
     - With the search done, READY high, PD high and REF still running, the acquisition logic
       stays clocked by REF. About 0.2 pF of clock load at 16 MHz and 1.98 V draws 6.3 uA, over
       12 times the analog blocks' power-down allowance, and no row sees it.
     - high
     - The logic's REF clock and its OUT counter clock are gated off while READY or PD is high,
       and a search aborted by PD is recorded asynchronously.
     - logic testbench (no gated clock edge in power-down or after READY); the self-checking
       bench around the model will repeat the check
   * - S2
     - A search fault that stores a code three steps off still reads as a small error if the
       trimmed frequency is taken after READY, because INJ_EN then locks OUT to the 16 MHz
       reference.
     - medium
     - The search error is taken from OUT's mean period in the last search window that ran the
       stored code, and the measurement fails if INJ_EN was high in that window.
     - system bench; the measurement's own tests (stored code in the last and in an earlier
       window, injection enabled in the window)
   * - S3
     - A search run on a 15.4 MHz reference stores a code that free-runs near 15.25 MHz, which
       can no longer lock to 16.6 MHz after a later wake.
     - medium
     - The port table states that REF must be 16 MHz within 0.5% from RST_N rising until READY,
       and may then take any value from 15.4 to 16.6 MHz.
     - none beyond the port table; the system bench searches at 16 MHz
