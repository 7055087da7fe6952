Design review
=============

The plan was reviewed before design work by reviewers who had the specification and the plan
and nothing else. Each finding below gives the case that fails, its severity, the fix or the
reason for none, and the test or run that covers it. Findings R1 to R9 come from the first round
and S1 to S3 from a second reading of the plan. Findings F1 to F6 come from a reading of the first
cut's netlists, benches and waveforms and from one clean-clone CI run, all on the schematic.
Findings D1 to D14 come from a reading of the design with the core drawn (netlists, layout, benches,
measurement code, model, logic and flow), with short runs and one clean-clone CI run on another
machine of the same kind. Finding D15 comes from runs on both extracted blocks outside the
project's benches.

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
       cut was not met, and the aim was later replaced by the CI totals of D6.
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
   * - D1
     - With ten fixed-seed samples on the extracted core, f(code 16) spread by sigma 3.4% at
       ss_cold and 2.8% at ff_hot. In 3 of 10 samples at ss_cold even f(code 31) stayed below
       16 MHz (down to 15.12 MHz), so the search would pin at 31 up to 5.5% off, and in 3 of 10 at
       ff_hot f(code 2) lay above 16 MHz. The MIM corner alone moves the frequency by about 11%
       either way, and a binary DAC whose steps stay under 1.2% spans about 1.35, so the
       free-running sigma must be at most about 1.3%. CI ran mismatch only at tt.
     - high
     - The spread was split by block with mismatch switched off block by block. The tail DAC's
       2 um by 2 um input tile gives 2.46% of the 2.63% at ss_cold, and the bench source, the
       comparators and the legs 0.2 to 0.7% each. Strong inversion in the NMOS chain, a wider step
       and 2 um by 4 um tiles each failed the supply row or the tail error at bias-ready, so the
       design is unchanged and both spare-code rows stand in signoff/pending with three recorded
       attempts. An amplifier that holds the input tile's drain, or a restart that lands the gate
       lines on replicas, is the next step (Design notes, sections Frequency spread split by
       block, Strong inversion in the NMOS bias chain and Step budget).
     - trim_spare bench with ten samples at ss_cold (trim_spare_high) and at ff_hot
       (trim_spare_low) in CI; make mismatch-corners with twenty samples, results in the design
       notes; tail_unit_sigma rows at ss_cold and ff_hot; tail_ready_error read at codes 0, 16
       and 31
   * - D2
     - A raw file whose OUT stops at 6 us read a ripple deviation of 0.0%, one that stops at 1.2 us
       read a pushing change near 0, and the power bench did not write OUT. Nothing checked lock in
       the ripple, power or powerdown benches.
     - high
     - The measurement requires OUT edges across every judged window, the first and last within
       one period of its ends, and fails a locked window (ripple, power, and the powerdown bench
       before PD rises) in which OUT slips against REF. The power bench writes OUT and REF.
     - ripple, pushing, power and powerdown benches at their corners; the measurement's tests with
       a stopped and a slipping OUT
   * - D3
     - A 30 ns runt to 67% of VDD after wake read as a valid wake of 260 ns with a 47.9% pulse.
     - medium
     - The first excursion of OUT above 10% of VDD after PD falls must reach 90% before it falls
       back below half the supply, or the run fails.
     - wake bench at every corner; the measurement's tests with runts
   * - D4
     - The shortest pulse after wake was read with PD released at one REF phase and at 16 MHz
       only. It read 42.3% at ff_hot and 41.4% at a crossing, and the pull-in from the phase at
       which the macro wakes sets it.
     - medium
     - The wake bench releases PD at eight phases of REF at 15.4, 16 and 16.6 MHz after one trim
       search, judges every pulse until OUT has settled to REF, and keeps the slowest wake and the
       shortest pulse of the 24 runs.
     - wake bench at every corner; the measurement's tests, which pick the worst in both orders
   * - D5
     - The lockratio bench divided the range of the extracted core (15.97 MHz) by that of a
       single-injection core built from the blocks' schematics without wire loads (16.56 MHz),
       which also lost C2's idle injection share. It divided ranges in Hz, and three bisection
       steps left the ratio anywhere from about 1.52 to 1.92.
     - medium
     - Both oscillators come from the extracted core. In the single-injection copy only the second
       injection device's C2 terminal moves to a mirror leg that feeds C2 its mean current. Ranges
       are fractions of each oscillator's own free-running frequency, trials are judged after
       pull-in, and the bisection runs until the bounds decide 1.8. The ratio reads 1.95 with
       bounds of 1.84 and 2.08.
     - lockratio bench at tt, which prints the ratio with its bounds; its measurement's tests
   * - D6
     - On another 8-core machine of the same kind, with other simulations on it for the first
       half hour, all six system runs reached their 60-minute limit and printed nothing, so CI
       failed. They took 34 to 36 minutes on an idle machine. ngspice runs any deck with an
       XSPICE device at trtol=1, and the seventh search window repeated the fifth's count.
     - high
     - The system deck sets xtrtol=2 with a 0.8 ns maximum step, which holds the period within
       0.2% of a 0.1 ns run, and the logic reuses the last bit window's count, so a search takes
       six windows. The system bench takes 0.68 of its former CPU time. The dac bench holds each
       code for 0.8 us instead of 1.1 us with the reference still. Every bench's time limit is at
       least twice its wall time on an idle machine. Two clean-clone CI runs took 39 and 56
       minutes and 257 and 416 CPU minutes, so the 300 CPU-minute aim stands open.
     - the CPU table in the README, from the clean-clone CI run; the xtrtol study in the design
       notes; logic bench and flow with six windows
   * - D7
     - On a fresh clone `make demo` stopped within a minute ("there is no file
       build/layout/assilo_core.gds"), because the target built the logic but not the core's
       layout.
     - high
     - The demo and the tests build through one target, `make all`, which draws the core and
       builds the logic, so CI builds what the demo needs in the same way.
     - make test in CI, through the same target; make demo on a fresh clone
   * - D8
     - PD entered the REF and OUT clock gates and the controller's abort flag without a
       synchroniser. A PD edge inside a gate latch's window could clock some flops only, leaving
       the one-hot bit pointer at 00000, so that the search never ended (61 windows in 1 ms), or
       READY high without INJ_EN until the next reset.
     - medium
     - PD passes a synchroniser on the ungated reference, whose first flop PD sets at once. The
       controller takes its second flop and the clock gates its third. INJ_EN is the READY flop,
       and the bit pointer is a 3-bit step whose values 6 and 7 end the search.
     - logic bench: each register held alone and updated alone at seven reference edges with PD
       rising there, and every value of the step
   * - D9
     - Neither the logic bench nor the model bench searched at 15.92 or 16.08 MHz, the ends of
       the reference tolerance. On the model the error there is 0.97% at tt against the 0.13%
       printed at 16 MHz.
     - low
     - Both benches search at 15.92 and 16.08 MHz with each corner's parameters, and the model
       bench prints the worst error against 16 MHz.
     - model_search; logic bench
   * - D10
     - The model bench's lock trial read OUT running 0.85% fast as locked, while the bisection's
       bins are 0.4 to 0.7% wide.
     - low
     - Each trial is judged over reference cycles 30 to 90.
     - model bench; unit tests with OUT half a bin fast and slow
   * - D11
     - The logic bench and the datasheet read model/corners.svh, which nothing in CI compared
       with the model bench's fresh parameters.
     - low
     - The model bench counts the parameters of model/corners.svh that differ from its own run
       beyond their written digits.
     - model_stale_parameters, at most 0 at every corner
   * - D12
     - The comparator rows judged the schematic comparator with estimated loads. With each drawn
       comparator's extracted wiring lumped to ground the delay read 5.26 to 5.62 ns against the
       5 ns row, and TRIP2_N carried 18.5 fF against 5.6 fF on TRIP1_N, so comparator 2 was 0.22
       to 0.33 ns slower.
     - medium
     - The comparator bench cuts each comparator out of the extracted core with the wiring of
       every one of its nets and judges both. Each latch gate's input devices sit beside its
       comparator's inverter, so TRIP1_N and TRIP2_N carry 4.1 and 4.3 fF, and STAGE 3.8 fF. The
       delay reads 5.16 to 5.25 ns at 1.62 V, and both delay rows stand open in signoff/pending
       with eight floorplans and two first stages recorded (Design notes, section Comparator
       delay on the drawn loads).
     - comparator bench at every corner on the extracted core; the bench's tests of its netlist
       cut
   * - D13
     - The injection gate track g2 ran 92 um beside VREF and coupled 9.75 fF to it, a 13.5 mV kick
       at every REF edge, enough to move a trip by about 0.7 ns while injecting.
     - medium
     - The injection pair sits beside the reference gates and drivers, so g1 and g2 end west of
       the VREF track, and VREF runs between PD and an empty row. The REF-rate nets couple under
       0.03 fF to VREF.
     - core bench at every corner, which prints VREF's largest excursion while injecting, held by
       the core_vref_disturbance row
   * - D14
     - The input pairs had no dummy fingers and no guard rings, the core had one n-well tie strip,
       nothing stood between the REF-rate logic and comparator 1, and nothing checked the
       common-centroid placement.
     - low
     - Each input pair has a dummy finger at both ends, shorted to its tail, and an n-tap ring. A
       p-tap column separates the REF-rate logic from comparator 1. The NMOS mirrors are drawn
       A B B A. The MIM array has no dummy ring, and its A B B A over B A A B order gives C1 and C2
       the same number of open unit sides instead.
     - tests/test_core_layout.py, which assigns units to nets by connectivity in the GDS and checks
       the centroids of the input pairs, the mirrors and the timing capacitors and their open
       sides; Magic and KLayout DRC
   * - D15
     - The wake row needs the benches' IBIAS mirror. PD low at power-up can stop the oscillator,
       and a short power-down leaves BIAS_READY high.
     - high
     - Stated as conditions of use in the port tables and wake sections.
     - none in CI
