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
     - A 50 ns slice was timed first and the loop bench's CPU time at tt is
       recorded in the README (run). The whole run takes over an hour, against
       the 13 minutes planned, so this finding is still open. Agree runs are
       planned.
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
     - Tail current of 6.3 mA.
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
