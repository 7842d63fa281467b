Design review
=============

The plan was reviewed twice before design work started. Each finding below is a
case that failed on paper, with the fix that the design now carries and the test
or run that covers it. "Run" means the test exists and ran in continuous
integration; "planned" means the part or bench it needs is not built yet, and the
item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A bang-bang loop whose step lands D cycles after its decision swings
       2D + 1 steps peak to peak. At D = 4 the deterministic jitter was 2.2 to
       3.0 ps with dither and 8.6 to 11.5 ps in integer mode.
     - Serious
     - The proportional kick skips the reference domain and steps the DCO one
       reference cycle after the decision (D = 1). Integer mode uses D = 2 and a
       one-slot kick of half a unit.
     - Latency: ``tests/test_rtl_latency.py`` checks in cocotb that the tracking
       code steps one reference cycle after ``early`` in dither mode and two in
       integer mode (run). The model's DJ sweep over the target fraction with
       the unit at ±10 % and the (2D + 1) unit test are planned.
   * - 2
     - With at most 7 sign changes in a 64-cycle window, a lock detector that
       needs 8 can never fire, so lock time was unbounded.
     - Serious
     - A gear ends on 3 or more sign changes in each of two windows with the
       integral moving by at most 3 LSBs. Both thresholds are registers.
     - Planned: logic bench case with an 18-cycle square wave on ``early``,
       model cold starts in both modes, 10^5 locked cycles.
   * - 3
     - Freezing the acquisition code at the last integral left the needed
       tracking code out of reach in 16 to 47 % of cold starts.
     - Serious
     - Freeze the rounded mean of the applied code over the last window. When
       tracking then sits at a limit, step the acquisition code by one and
       return to the track fast gear.
     - Planned: 100 model cold starts per corner across the search window.
   * - 4
     - Going from Kp = 1 to Kp = 1/8 with up to 1.6 units of integral error let
       the phase run one way for 100 to 250 cycles and tripped loss of lock.
     - Serious
     - A track mid gear, no gain step above 4x, the averaged integral handed
       over, and no loss-of-lock judgement for 128 cycles after a shift.
     - Planned: 1000-seed model cold starts in both modes.
   * - 5
     - The planned 12-minute transistor run covered 42 reference cycles, while
       settling 40 ps in the dither gear takes about 280. Kit flops in the DCO
       core alone were 544 PSP devices.
     - Serious
     - The loop and agree runs start in the track fast gear and run 60
       reference cycles. The tracking flops are compact true-single-phase
       flops. The settle run lasts 5 µs.
     - A 300 ns slice was timed first and the loop bench's CPU time at tt is
       recorded in the README (run). Agree runs are planned.
   * - 6
     - Clearing every divider stage and clocking each on the previous output's
       rising edge put the first divided edge one DCO cycle after reset, and a
       falling edge of clk125 on the reference edge left no margin at the
       crossing.
     - Serious
     - Up-counting stages, clk125 from the inverted ÷16 output, every
       reference-to-DCO crossing on the falling edge of clk125.
     - The div bench prints the first-edge delay after ``rst_n`` and the clk125
       to ``div`` edge order at every corner (run). The flow's STA with that
       phase and the inlock deck are planned.
   * - 7
     - With the banks switched in the tank's Q is near 8, which gave 0.64 V and
       a start-up margin of 2.0 at 5 mA.
     - Minor
     - Tail current of 6.3 mA, now 85 reference units (7.3 to 7.8 mA in the
       dco bench).
     - The dco bench prints the tank amplitude with the tail at 80 % at every
       corner, ss included (run).
   * - 8
     - The PVT search never counts code 0, so a target above the range needs a
       sixth count.
     - Minor
     - Count code 0 once more (26.3 µs lock budget).
     - Planned: logic bench cases for no band below and above the range.
   * - 9
     - Duty-cycle mismatch was drawn at one corner only.
     - Minor
     - 30 mismatch samples at each corner.
     - The clkbuf bench runs 30 fixed-seed samples at tt, ss and ff (run).

Second review
-------------

These cases were found by reading the plan. Each held for the plan as written.
None of the parts they concern (loss-of-lock detection, the tracking-limit rule
and the acquisition-limit rule) is built yet, so the rule is written into the
control sequence in ``doc/control.rst`` and the case stands in
``signoff/pending`` until the logic bench and the model can run it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the tracking integral at 15 in the dither gear, stepping the
       acquisition code (9.2 tracking units) and returning to track fast from
       the same integral lets the phase drift about 260 ps over 65 cycles
       while ``locked`` stays high.
     - Serious
     - Move the tracking integral by the equivalent units the other way in the
       same reference cycle as the acquisition step, and clear ``locked``
       until the loop has settled again.
     - Planned: logic bench case with the integral driven to its limit.
   * - R2
     - A 62 kHz frequency step in the dither gear keeps ``early`` constant for
       over 64 cycles while the phase peaks at only 18 ps, so loss of lock is
       declared, the divider is reset and relocking costs about 12 µs. The
       settle bench from 40 ps meets the same fault.
     - Serious
     - After a silent window, return to the track fast gear without resetting
       the divider. Declare loss of lock only if ``early`` still does not
       change within a further 256 cycles.
     - Planned: logic bench and model case with a frequency step in lock, and
       the settle bench with the detector on.
   * - R3
     - The rule for acquisition code 0 or 31 either breaks a good lock
       (applied in tracking) or can never act (loss of lock restarts the
       acquire gear before 256 cycles pass), so no_band is never raised.
     - Serious
     - Apply the 0/31 rule in the acquire gear only, and judge loss of lock
       only in the tracking gears.
     - Planned: the no-band cases of the logic bench.

Review of the first loop
------------------------

The first closed loop and its benches were read as a design review, and the
revised plan was read once more against it. The F rows are from the first
reading, the P rows from the second. Figures called hand runs come from decks run
outside the sign-off; "run" in the last column means a sign-off run covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The 1600/400 µm pair held about two thirds of the tank, which gave
       −76 MHz/V of supply pushing, 25 MHz/mA of tail pushing and a tail in
       triode at slow and cold. The tail filter's settling after the start
       dragged the loop by 3 tracking units.
     - Serious
     - A 320/160 µm pair at 0.13 µm, about 0.9 pF of the tank, with 85
       reference units of tail. Hand runs at 2 GHz gave 4 to 7 MHz/mA of tail
       pushing at tt, ss, ff and ss at −40 °C, and −12 to −29 MHz/V of supply
       pushing, over its 25 MHz/V budget at ss at −40 °C.
     - The dco bench's range and amplitude rows (run). Pushing, tail margin
       and start-up gain as rows of the dco bench are planned.
   * - F2
     - The 21 kΩ tail gate resistor put about −94 dBc/Hz at 1 MHz on the DCO.
     - Serious
     - 200 kΩ of rhigh with an 80 pF MOS capacitor, bypassed by ``tail_fast``
       during start-up.
     - Planned: the model's phase noise by source from ``.noise``.
   * - F3
     - The bias moves from 64 to 163 µA over the crossings, and the dco bench
       feeds an ideal 100 µA.
     - Serious
     - Not built yet: a tail reference within ±15 %, and the dco bench fed from
       the bias block.
     - Planned: a bias bench row at both ends of temperature.
   * - F4
     - The tracking unit read −438 kHz at ss and −40 °C, and the switch
       junctions cancelled a fifth of each cell at ff.
     - Serious
     - The unit is set by MIM ratios (two 4 fF MIMs and a 3 fF bridge), and
       every flop node gets an initial condition. The one-run measurement
       after the tail settles is not built yet.
     - The dco bench prints the unit at tt, ss and ff (run). The row holding
       it between 100 and 137.5 kHz is planned.
   * - F5
     - The first divided edge came 17.10 DCO cycles after the release at ss.
     - Serious
     - Not built yet: retiming on the ÷2 stage (P1).
     - The div bench's first-edge row, pending at ss.
   * - F6
     - The transistor loop cost five times the plan.
     - Serious
     - ``xtrtol=7`` and one 8 ps maximum step in the dco and loop decks,
       tracking plates biased by rhigh resistors, the flop's output inverter
       driving the switch and the plates (12 PSP devices a cell, 16 before),
       the tail settled at the release, a four-cycle hold and 50 reference
       cycles after the release. The loop deck holds 482 PSP devices.
     - The loop bench's CPU time in the README (run).
   * - F7
     - A frozen or first-order MASH, a two-slot integer kick and wrong gains in
       the mid and final gears all pass the latency test.
     - Serious
     - Planned: slot-by-slot comparison with the model's bit-exact port.
     - Planned: logic bench.
   * - F8
     - Status was claimed from cut runs.
     - Serious
     - Figures are called met only from a sign-off run, and every part not
       built stands in ``signoff/pending``.
     - The README's table and the pending list, read against the last
       sign-off run.
   * - F9
     - The div bench drives the divider harder than the DCO at ss.
     - Minor
     - Planned.
     - Planned.
   * - F10
     - The bbpd prints its bisection floor as its resolution and has no
       mismatch run.
     - Minor
     - Planned.
     - Planned.
   * - F11
     - Switched-out plates swing to about vdd + 0.4 V.
     - Minor
     - Planned: the check against the devices' rating in the datasheet.
     - Planned.
   * - P1
     - A retiming flop on the 2 GHz input samples inside its aperture between
       tt and ss.
     - Serious
     - Planned: retime on the ÷2 stage.
     - Planned: div bench rows at every corner and at ss, −40 °C, 1.14 V.
   * - P2
     - At ss, −40 °C and 1.14 V a DC-coupled complementary pair needs 1.27 V of
       gate-source voltage.
     - Serious
     - The NMOS gates are AC-coupled by 4 pF MIMs and biased from a replica of
       one pair device on a resistor. Hand runs gave a start-up gain of 3.2 at
       that crossing with the tail at 80 %.
     - Planned: start-up gain and tail margin as dco bench rows.
   * - P3
     - Two fixed 64-cycle windows take longer than a 2 µs gear.
     - Serious
     - Planned: sliding window in the controller.
     - Planned: model cold starts.
   * - P4
     - At +20 % the tracking unit leaves no DJ margin.
     - Serious
     - The unit is 110 to 128 kHz at ff, tt and ss in the dco bench, inside
       −20 % to +10 % of 125 kHz.
     - Planned: the unit as a row and the model's DJ sweep at the worst unit.
   * - P5
     - 20 kΩ with 80 pF missed the tail noise budget.
     - Serious
     - 200 kΩ with 80 pF (10 kHz).
     - Planned: the model's phase noise by source.
