Design review
=============

The plan was reviewed before design work by reviewers who had the specification and the plan
and nothing else. Each finding below gives the case that fails, its severity, the fix or the
reason for none, and the test or run that covers it. Findings R1 to R9 come from the first round
and S1 to S3 from a second reading of the plan. Findings F1 to F6 come from a reading of the first
cut's netlists, benches and waveforms and from one clean-clone CI run, all on the schematic.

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
     - logic testbench (OUT starting 400 ns late, PD in each window)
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
   * - F1
     - The wake bench read 391 ns at ss, -40 C against the 400 ns limit, and the bias-ready timer
       alone took about 349 ns there. The capacitance that extraction adds to the gate lines, the
       timer ramps and the timing capacitors would break the row on the drawn core.
     - high
     - The restart sink switch was widened so that the boost sinks follow vbn at ss, -40 C, and
       the timing capacitors were reduced for the extracted core. The wake has about 16% margin at
       ss, -40 C. The aim of 300 ns at every corner is not met there, because the restart lands
       vbn by sharing a capacitor charged to VDD, so vbnc rises late at 1.62 V. Three attempts are
       recorded in the design notes (Wake time).
     - wake bench at every corner; tail_dac_wake bench, tail current error when BIAS_READY rises;
       the wake timeline per corner in the design notes
   * - F2
     - A free-running run took 15 to 20 CPU seconds per simulated microsecond on a loaded machine,
       against the 4.6 of R9, and the system bench needed 30 to 40 CPU minutes per run against
       its 60-minute time-out. An extracted core costs more.
     - high
     - The simulator settings were studied against a 0.1 ns reference, and trtol=1.5 replaced
       trtol=2, which ran the period 0.25% short. Device bypass, Gear integration, a larger charge
       tolerance and trapezoidal damping each moved the period or the restart, and ngspice reduces
       trtol to 1 in any deck with XSPICE devices, so the system bench cost cannot be changed from
       the options. The tail DAC lost 36 devices and the trim search holds REF still, which
       saved about 7% and 4% of a free-running run. The tighter setting and the extracted core
       cost more than that, and the CI run took 349 CPU minutes against 312 before. The 2.5-fold
       cut is not met and stands in signoff/pending.
     - the CPU time table in the README, from the CI run; the settings study in the design notes
   * - F3
     - At a fixed code the corners spread the free-running frequency by about plus and minus 10%,
       and ten mismatch samples at tt moved f(code 16) by -8.7% to +4.6% (sigma 3.8%). At ss,
       -40 C four samples left f(code 31) below 16 MHz, so the search would pin at 31, and CI ran
       mismatch only at tt.
     - high
     - The spread was split by device. The bench's IBIAS mirror gave about 2.9% and now has 128 um2
       devices. Inside the macro the input diode gives 2.1% of the remaining 2.4%. A larger input
       tile halves it but breaks the restart's landing, so it waits for a restart that lands vbn
       independently of the supply. The range with two codes to spare at ss, -40 C and ff, 85 C
       is not met in every sample. Both stand open with their figures.
     - make mismatch-corners (dac bench at ss_cold and ff_hot with ten samples), outside CI,
       results in the design notes; dac bench at every corner in CI
   * - F4
     - The powerdown bench held PD high from time zero, so its current came from an operating
       point that the circuit never reaches from running.
     - medium
     - The bench locks the macro to 16.6 MHz with INJ_EN high, then raises PD and reads the current
       6 us later, and the measurement fails if the current is still moving.
     - powerdown bench at every corner; the measurement's own tests
   * - F5
     - The README's results and CPU tables were placeholders, and the demo ran four system runs and
       printed nothing for most of an hour.
     - medium
     - Both tables come from one named CI run, with a margin column. The demo runs the typical
       corner alone, prints its progress every 30 seconds and states its expected time.
     - README; make demo
   * - F6
     - Under supply ripple the locked period kicks by 0.7 ns at every supply step (2.37% against
       3%), and the supply power is 187 uW against 230 uW.
     - low
     - VBP lags the supply step by about 2 mV, which raises the tail for one half period, and the
       comparator's bias line lags by about 4 mV and shortens its delay. Both rows are kept on the
       extracted core.
     - ripple and power benches on the extracted core; the ripple analysis in the design notes
