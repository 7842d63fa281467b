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
       integer mode (run). The model's (2D + 1) test and its DJ sweep over
       the target fraction at the nominal and a 10 % larger unit run in
       pytest, and the model bench prints both DJ figures at every corner
       (run).
   * - 2
     - With at most 7 sign changes in a 64-cycle window, a lock detector that
       needs 8 can never fire, so lock time was unbounded.
     - Serious
     - A gear ends on 3 or more sign changes in each of two windows with the
       integral moving by at most 3 LSBs. Both thresholds are registers.
     - The RTL against its port with an 18-cycle square wave on ``early``
       in the logic bench, Icarus and Verilator (run), and the model bench's
       cold starts in both modes at every corner (run).
   * - 3
     - Freezing the acquisition code at the last integral left the needed
       tracking code out of reach in 16 to 47 % of cold starts.
     - Serious
     - Freeze the rounded mean of the applied code over the last window. When
       tracking then sits at a limit, step the acquisition code by one and
       return to the track fast gear.
     - ``make model-coldstarts`` (100 cold starts a corner, a make target
       outside CI) and the model bench's 16 cold starts a corner (run).
   * - 4
     - Going from Kp = 1 to Kp = 1/8 with up to 1.6 units of integral error let
       the phase run one way for 100 to 250 cycles and tripped loss of lock.
     - Serious
     - A track mid gear, no gain step above 4x, the averaged integral handed
       over, and no loss-of-lock judgement for 128 cycles after a shift.
     - ``make model-lossoflock`` (1000 seeds in each mode, a make target
       outside CI, no loss of lock on the hand-written tt parameters).
   * - 5
     - The planned 12-minute transistor run covered 42 reference cycles, while
       settling 40 ps in the dither gear takes about 280. Kit flops in the DCO
       core alone were 544 PSP devices.
     - Serious
     - The loop and agree runs start in the track fast gear and run 60
       reference cycles. The tracking flops are compact true-single-phase
       flops. The settle run lasts 2.6 µs: in the 5 µs runs of the sign-off
       run of 3b4f5a7 every corner stayed within 2.5 ps of zero from 1.8 µs
       on.
     - A 300 ns slice was timed first and the loop bench's CPU time at tt is
       recorded in the README (run). The agree bench starts the whole loop in
       the track fast gear 16 ps off and runs 24 cycles at every corner (run).
   * - 6
     - Clearing every divider stage and clocking each on the previous output's
       rising edge put the first divided edge one DCO cycle after reset, and a
       falling edge of clk125 on the reference edge left no margin at the
       crossing.
     - Serious
     - Up-counting stages, clk125 from the inverted ÷16 output, every
       reference-to-DCO crossing on the falling edge of clk125.
     - The div bench prints the first-edge delay after ``rst_n`` and the clk125
       to ``div`` edge order at every corner (run), and the inlock bench counts
       32 DCO cycles a reference cycle at every corner (run). The flow's STA
       with that phase is planned.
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
     - The logic bench's no_band cases below and above the range and beyond
       the acquisition bank's reach, in Icarus and Verilator (run).
   * - 9
     - Duty-cycle mismatch was drawn at one corner only.
     - Minor
     - 30 mismatch samples at each corner.
     - The clkbuf bench runs 30 fixed-seed samples at tt, ss and ff (run).

Second review
-------------

These cases were found by reading the plan. Each held for the plan as written.
The rules are in the controller and its port. The logic bench runs each case
below closed around the model's DCO, divider and detector, in Icarus and in
Verilator, and holds the RTL to the port edge for edge.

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
     - RTL against the port with a slow drift: the acquisition code steps by
       one and the integral by −9 units in the same cycle, then relocks
       (logic bench, run).
   * - R2
     - A 62 kHz frequency step in the dither gear keeps ``early`` constant for
       over 64 cycles while the phase peaks at only 18 ps, so loss of lock is
       declared, the divider is reset and relocking costs about 12 µs. The
       settle bench from 40 ps meets the same fault.
     - Serious
     - After a silent window, return to the track fast gear without resetting
       the divider. Declare loss of lock only if ``early`` still does not
       change within a further 256 cycles.
     - RTL against the port with a half-unit frequency step in lock: back to
       track fast with no divider restart, then relocks; ``early`` held
       constant: loss of lock after a further 256 cycles (logic bench, run).
   * - R3
     - The rule for acquisition code 0 or 31 either breaks a good lock
       (applied in tracking) or can never act (loss of lock restarts the
       acquire gear before 256 cycles pass), so no_band is never raised.
     - Serious
     - Apply the 0/31 rule in the acquire gear only, and judge loss of lock
       only in the tracking gears.
     - RTL against the port with the acquisition code held at its edge: one
       PVT step, then no_band (logic bench, run).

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
       reference units of tail, and the replica's current source widened to
       64/1 µm so that it stays out of triode. Supply pushing stays over its
       25 MHz/V budget at tt and ff (28.7 and 32.5 MHz/V, rail-limited core),
       and the tail's margin and the start-up gain at ss are short. Ten sizing
       variants that were tried met the headroom rows only by doubling the
       pushing (``doc/failures.rst``), so these rows stay on the pending list.
     - Supply and tail pushing, tail margin and start-up gain are rows of the
       dco bench at tt, ss, ff and at ss, −40 °C, 1.14 V (run).
   * - F2
     - The 21 kΩ tail gate resistor put about −94 dBc/Hz at 1 MHz on the DCO.
     - Serious
     - 200 kΩ of rhigh with an 80 pF MOS capacitor, bypassed by ``tail_fast``
       during start-up.
     - The model bench's characterisation estimates the phase noise at 1 MHz
       by source from the ISF and .noise (run).
   * - F3
     - The bias moves from 64 to 163 µA over the crossings, and the dco bench
       feeds an ideal 100 µA.
     - Serious
     - A weak-inversion beta multiplier summed with an NMOS gate-source
       voltage over rppd, 95 to 107 µA over the corners and both ends of
       temperature and supply. The dco bench is fed from the bias block.
       Passives against transistors (82 to 124 µA) are listed as open.
     - The bias bench's current, settling, off and power rows at −40 and
       125 °C and 1.14 and 1.26 V at every corner (run).
   * - F4
     - The tracking unit read −438 kHz at ss and −40 °C, and the switch
       junctions cancelled a fifth of each cell at ff.
     - Serious
     - The unit is set by MIM ratios (two 4.5 fF MIMs and a 3.3 fF bridge, the
       plates biased through 100 kΩ so that the resistor corner barely moves
       it), every flop node gets an initial condition, and the unit is read in
       one run that starts at the tank's common mode in oscillation, from
       16.5 ns on, 13 cells in and out again.
     - The unit as a row between 100 and 137.5 kHz at tt, ss, ff and at ss,
       −40 °C, 1.14 V (run), and at the four crossings of ``make crossings``
       (outside CI).
   * - F5
     - The first divided edge came 17.10 DCO cycles after the release at ss.
     - Serious
     - div and clk125 retimed by two TSPC flops on the ÷2 stage, with the
       count preset to 2 in reset.
     - The div bench's first-edge and edge-order rows at every corner (run).
   * - F6
     - The transistor loop cost five times the plan.
     - Serious
     - ``xtrtol=7`` and one 8 ps maximum step in the dco and loop decks,
       tracking plates biased by rhigh resistors, the flop's output inverter
       driving the switch and the plates (12 PSP devices a cell, 16 before),
       the tail settled at the release, a four-cycle hold and 50 reference
       cycles after the release. The loop deck holds 510 PSP devices since the
       divider's retiming and the new bias.
     - The loop bench's CPU time in the README (run).
   * - F7
     - A frozen or first-order MASH, a two-slot integer kick and wrong gains in
       the mid and final gears all pass the latency test.
     - Serious
     - The RTL is compared with its bit-exact port slot by slot on random
       decisions in every gear and mode, and the integer kick's slot pattern
       is asserted. A frozen or first-order MASH, a two-slot kick and wrong
       gains were each planted by hand and caught.
     - The comparison in the logic bench (run). A first-order MASH is a planted
       fault that the logic bench's failures row catches (run).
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
     - The div bench drives 0.33 V a side through 100 Ω.
     - The div bench at every corner (run).
   * - F10
     - The bbpd prints its bisection floor as its resolution and has no
       mismatch run.
     - Minor
     - The bbpd bench prints the last bracket as ``bracket_ps``. The
       characterisation bisects the threshold in 30 fixed-seed mismatch samples
       at each corner, and the model draws each cold start's detector offset
       from that spread.
     - The model bench prints ``bbpd_offset_sigma_ps`` at every corner
       (run).
   * - F11
     - Switched-out plates swing to about vdd + 0.4 V.
     - Minor
     - Planned: the check against the devices' rating in the datasheet.
     - Planned.
   * - P1
     - A retiming flop on the 2 GHz input samples inside its aperture between
       tt and ss.
     - Serious
     - Retimed on the ÷2 stage, 21 PSP devices more.
     - The div bench's rows at every corner (run), and by hand at ss, −40 °C,
       1.14 V with 2.4 GHz (ratio 32, edge order 1, first edge 16.68 cycles).
   * - P2
     - At ss, −40 °C and 1.14 V a DC-coupled complementary pair needs 1.27 V of
       gate-source voltage.
     - Serious
     - The NMOS gates are AC-coupled by 4 pF MIMs and biased from a replica of
       one pair device on a resistor.
     - Start-up gain and tail margin as dco bench rows at that crossing
       (run). The margin there is short (see the pending list).
   * - P3
     - Two fixed 64-cycle windows take longer than a 2 µs gear.
     - Serious
     - A sliding 64-cycle window judged every cycle.
     - The model bench's cold starts at every corner print the worst lock
       time and the time in each gear (run).
   * - P4
     - At +20 % the tracking unit leaves no DJ margin.
     - Serious
     - The unit is 107 to 129 kHz at ff, tt, ss and ss at −40 °C in the dco
       bench, inside −20 % to +10 % of 125 kHz.
     - The unit as a dco bench row (run) and the model's DJ sweep at the
       nominal and a 10 % larger unit in pytest (run).
   * - P5
     - 20 kΩ with 80 pF missed the tail noise budget.
     - Serious
     - 200 kΩ with 80 pF (10 kHz).
     - The model bench's characterisation estimates the phase noise at 1 MHz
       by source from the ISF and .noise (run).

Review of the logic, model and corners landing
----------------------------------------------

The landed design was read again by block family (analog netlists and benches,
controller RTL, model), with short runs where a case could be shown cheaply, and
the plan was revised and read once more (the H rows). The rows below are the
analog ones, with H3 to H5 beside the G rows they refine. G1, G4's controller
part, G12, H1 and H2 are in the next section; G8 to G11 and G13 concern the
controller's registers and the estimates and are not taken yet.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G2, H4
     - The detector flipped at +6.7 to 8.7 ps at ss when ``div`` came from
       div32's own ``buf_2`` and the reference from the loop's source, against
       +2.0 to 3.1 ps in its bench, so the agree bench's transistor loop
       decided at 5.1 to 5.8 ps.
     - Serious
     - Partly taken. The latch's tail is held at three quarters of the supply
       between decisions (floating, it put the first decision 4.7 ps high),
       and the bbpd bench and the offset deck drive ``div`` through a
       ``buf_2`` and the top level's wire estimate and the reference through
       refbuf from the loop's 200 ps source and rppd. The front end is
       unchanged: the complement is still made from one ``div`` net by a
       different path, so the threshold follows the edge rate of ``div``
       (-16.5 ps for 40 fF more at ss). The mid-supply latch (eleven
       variants) failed, and div32's matched ``div`` and ``div_b`` were not
       built (``doc/failures.rst``); the README lists it.
     - ``bbpd_early`` and ``bbpd_late`` with that drive at every corner and
       the threshold printed (run, +0.12, -0.74 and +0.44 ps in hand runs at
       tt, ss and ff); the crossings (``make crossings``, +8.5 ps and
       ``bbpd_late`` failed at ``ss_cold``, pending); the agree bench at ss
       (run; 8.4 % in a hand run, from 40.4 %).
   * - G3
     - The characterisation ran the detector at reltol 1e-4 on a forced 4 ps
       grid, and the loop, settle and agree decks at reltol 1e-3 with 8 ps
       steps, and the threshold had moved 0.5 to 4.2 ps with the time step.
     - Serious
     - Every deck that holds the detector (the offset characterisation, the
       bbpd bench, loop, settle, inlock and agree) runs with
       ``.options xtrtol=7 rshunt=1e12`` and an 8 ps maximum step, with no
       forced grid.
     - The offset deck at ss by hand: -0.908 ps under the old options,
       -0.813 ps under the chosen ones, -0.829 ps with a 1 ps step
       (``doc/failures.rst``).
   * - G4, H3
     - The 80 pF thin-oxide filter capacitor leaked about 30 nA through the
       200 kΩ gate resistor, so the tail moved by 0.24 to 0.56 mA with a 16 µs
       time constant after ``tail_fast`` fell, through the PVT search and into
       lock, and 1 µs of ``tail_fast`` did not charge the capacitor.
     - Serious
     - A 64 pF MIM with 250 kΩ (9 kHz), so only the gate leakage of the tail and
       the replica sink flows through the resistor, and ``tail_fast`` held for
       127 reference cycles (2.0 µs). The controller's HOLD waiting for
       ``tail_fast`` and the model's cold start with the tail's settling are
       planned with the logic and model repairs.
     - The tail bench's ``tail_settle`` row, tail current at the first count
       within ±0.5 % of its settled value at every corner, both ends of
       temperature and supply (run), and at the four crossings (``make
       crossings``, outside CI). The tail-path noise is estimated by the
       characterisation at every corner (run).
   * - G5
     - The NMOS gate replica's PMOS mirror had 76 to 106 mV of V_SD at ss and
       1.14 V, out of saturation.
     - Serious
     - No fix kept. The replica asks for more than the supply, so its mirror
       runs in triode and ``nbias`` follows vdd about 0.1 V below it. Four
       attempts that saturate the mirror cost the tail's margin, and a gate
       bias held off the supply raised the supply pushing from 30.5 to
       47.4 MHz/V at tt (``doc/failures.rst``). The row stays open.
     - ``dco_replica_margin`` at every corner and ``dco_replica_margin_cold``
       at ss and −40 °C, in the dco bench (run, missed, pending).
   * - G6, H5
     - The top level had no wire estimate between blocks, and the dco bench
       loaded the tank with ideal capacitors, about 4 tracking units off the
       loop.
     - Serious
     - ``circuits/wires.sp`` holds a cparasitic estimate on every net between
       blocks, with its length, and the top level instantiates it. The tank's
       loads (those wires, div32's input stage and the whole clkbuf with its
       sampling switches) are one include, ``benches/tank_load.sp``, that the dco bench and
       the characterisation's fixture use, so the bank tables, the fitted
       behavioural DCO and the loop see the same tank. Since the core was drawn, its own
       wiring (about 250 fF on each tank node) comes from its extraction in
       every deck that holds it, in place of the 40 fF a side it carried as an
       estimate.
     - Every bench of the sign-off run of c809dde simulated the extracted
       core (run). The loop bench and the in-lock bench print the free-running frequency
       at the presets against the tables (run; in hand runs the loop's DCO ran
       141 kHz below the table at tt, and the in-lock bench's 36 kHz below,
       455 kHz above and 1.24 MHz below it at tt, ss and ff, which stays open
       in ``doc/failures.rst``). With its presets moved to 2.000 GHz the loop
       bench ended at 17.5 ps against at most 10 (hand run, pending).
   * - G7
     - The div and clkbuf benches drove 0.33 and 0.4 V a side, where the
       start-up row allows 0.25 V.
     - Serious
     - Both benches drive 0.25 V a side through rppd, with the ``wires`` loads
       and their real next stages. The duty is also measured at the sampling
       switches in the in-lock run on the transistor DCO's own waveform.
     - The div rows and the duty and duty_mismatch rows (30 samples) at tt, ss
       and ff, and ``inlock_duty`` at every corner (run).
   * - G14
     - One measure vector for every clkbuf edge, ideal 50 Ω resistors in the
       detector bench, acquisition plate resistors only 4.5 times the plate
       reactance, and size comments that were off.
     - Minor
     - A vector for each measure with a failed one ending the run, rppd
       sources, plate resistors of bits 0 and 1 at 20 times the reactance with
       their MIMs retrimmed, and the comments mended. div32 and clkbuf have the
       house style of dco_core, and the design history moved to
       ``doc/failures.rst``.
     - The clkbuf, bbpd and dco benches (run).

Review of the analog repairs landing
------------------------------------

The landed design was read again, from the circuits and from the loop, the model
and the sign-off records (the J rows), and the plan revised for it was read once
more (the K rows). The rows below are those of the loop, the model and the
benches, with the G and H rows of the previous review that they close.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - J1, K1, K4
     - The track fast gear (Kp 1 unit, Ki 1/8 unit) could not settle a 40 to
       48 ps start: its integral reached three times the kick by the crossing,
       and the model and the transistor loop both ended near 17 ps. With Kp at
       2 units and a small Ki, the acquire gear's leftover error of up to ±5.6
       units took track fast 2.3 to 5.8 µs, and the widened Kp field wrapped
       the 8-bit kick sum.
     - Serious
     - The Kp field is one bit wider and track fast runs at Kp = 2 units with
       Ki = 1/16 unit, the largest that the model sweep of
       ``doc/track_fast.rst`` (``make trackfast-sweep``) keeps within 10 ps
       at the end of the loop bench's run over starts of ±40 to ±48 ps and
       presets ±1 unit off, and that takes hand-overs 1 unit and 90 ps off into
       track mid within 3.2 µs. At the hand-over the tracking integral is
       preset to 8 units plus the rounding residual times RAIL_STEP, which the
       model's cold starts write with the corner's bank ratio. The kick sum is
       signed, one bit wider and saturated to 0 to 16 units.
     - ``lock_tt`` and ``lock_time``, ``lock_time_int`` at every corner (run).
       Port tests and the logic bench's ``track_fast_kick_saturates`` at
       integrals of 1.5 and 14.5 units in Icarus and Verilator (run), and the
       sweep's table (make target).
   * - J2
     - ``lock_tt``, met in the sign-off run of d6360ff, stood in the pending
       list again, and its pending text and ``doc/failures.rst`` blamed the
       run's length and the cycle model.
     - Serious
     - The row left the pending list with J1, and ``doc/failures.rst`` now
       says that the model reproduces the transistor loop and that the gear was
       the fault ("Cycle model more pessimistic than the transistor loop
       (withdrawn)").
     - ``lock_tt`` in the sign-off run (run).
   * - J3
     - Benches shared results through ``build/char_cache``, so a figure of
       model, agree, settle or inlock could come from another bench, run or
       older models.
     - Serious
     - No cache. Each command bench characterises in its own folder only the
       parts it uses (``doc/benches.rst``), and the commands take no
       parameters file.
     - Every command bench's folder holds the decks and logs of its parts
       (run).
   * - J4
     - The bank tables were taken at an ideal 100 µA, so the in-lock run,
       preset from them, drifted to −62.5 ps at ss and +138 ps at ff, and the
       agree bench's figure at ff was the residual of a one-cycle trim.
     - Serious
     - The characterisation's fixture takes ``ib`` from the bias cell. The
       in-lock and loop benches correct their presets from a probe of their own
       decks and start at the corner's own operating point. The agree bench
       fits the model's frequency over up to 8 cycles of identical codes and
       prints the fit's residual and the tables' offset.
     - ``inlock_phase`` (``inlock.max_phase_ps`` at most 11.6 ps, derived in
       ``doc/benches.rst``) and ``model_agreement`` at every corner (run).
   * - J5, H2, G12
     - The settle run started in the dither gear, fell back to track fast at
       cycle 65 through a silent window that nothing blanked after a preset
       start, and its figure measured track fast.
     - Serious
     - Loss of lock is not judged for 128 decisions after a start from preset
       codes, as after a gear shift. The settle run starts 45 ps off in track
       fast and runs 310 cycles through track mid into the dither gear, prints
       its gear trace, and is judged over its last 8 cycles only when all lie
       in the dither gear.
     - ``lock_settle`` with the gear trace at every corner (run).
   * - K2
     - At Kp = 2 units one differing decision splits the runs by 4 ps, 25 % of
       a 16 ps start, so the agreement row became a coin toss.
     - Serious
     - The agree bench starts 44 ps off and runs 34 cycles with the divider
       held as in the loop bench. One differing decision is then about 9 % of
       the start. From there one more cycle of latency reads only 10.6 %
       (``doc/failures.rst``), which the latency tests cover instead.
     - ``model_agreement`` at every corner (run).
   * - K3
     - Without the cache each corner characterises its blocks up to four times,
       and CI would pass 70 minutes.
     - Serious
     - The loop and in-lock benches leave out the pushing runs, the settle run
       is 310 cycles and the loop 34, and each bench characterises only what it
       uses.
     - The README's bench minutes from the closing clean-clone run (run).
   * - G1, H1
     - The linearised bandwidth from a noiseless run measured the limit cycle
       (7.9 MHz at any gain at a fraction of 1/4), and with noise the integer
       mode's one-slot kick at D = 2 crossed −3 dB above 6.25 MHz with
       peaking.
     - Serious
     - The model measures the jitter transfer from reference to output phase
       with a 0.3 ps sine on the reference and every noise source on, takes
       the first −3 dB crossing, worst over four target fractions, and prints
       the peaking and the noiseless figure beside it. The reference's phase
       noise is the row's stated condition. The integer gear's kick is a
       quarter unit, one slot every second cycle.
     - ``loop_bw`` and ``loop_bw_int`` at every corner (run), and
       ``tests/test_model_transfer.py``: a linear loop of known bandwidth
       through the same code, a doubled gain caught, garbled and empty sweeps
       failing (run).
   * - G4
     - The controller released the divider before ``tail_fast`` fell, on the
       preset path from reset and after enable rose again, and the model's
       cold start had no tail drift.
     - Serious
     - HOLD releases the divider only once ``tail_fast`` is low. The model's
       cold starts take the tail current against time from the tail bench's
       deck, run in the model bench's own folder, through the measured tail
       pushing.
     - The logic bench's ``enable_waits_for_tail_fast`` (failed on the RTL
       before the change, with releases while ``tail_fast`` was high at cycles
       4 and 526, and passes after it) and ``tests/test_tail_drift.py`` (run).


Controller and estimate repairs
-------------------------------

The controller faults that the logic bench could not catch, the phase-noise
estimate that disagreed with its own theory, and the detector and DCO rows of
the analog repairs review. Each controller case was run once on the RTL before
its change, where it failed (the forced codes moved at once, the preset integral
was taken half-written, the TAIL_FAST entry read 0, a loss of lock came 512
decisions after the silent window, the trial without ``clk125`` counted the last
trial's 512 edges, the second band-edge event raised ``no_band``, and a
re-centring's phase hit was 8.83 ps), and passes on the RTL after it. ``tracking_limit_steps_acquisition_down`` passed on both:
the bottom rail was right and only unexercised.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G8
     - With FORCE set a preset written while running moved the forced code at
       the next edge, and the register-writes case compared only the port's
       active copies, with a gain that the running gear does not use.
     - Serious
     - The forced codes are active copies of the presets, taken with the other
       copies outside RUN and at a gear shift or restart.
     - The logic bench's ``forced_codes_hold_while_running``; every case now
       compares the RTL's active copies with the port's after every edge, and
       ``register_writes_while_running`` writes the running gear's own gain
       (run).
   * - G9
     - A re-centring steps the acquisition code at the reference edge while the
       tracking word that compensates it reaches the DCO's flops 16 ns later,
       a 9 ps phase hit.
     - Serious
     - The acquisition step of a re-centring waits one reference cycle, for
       the ``clk125`` edge on which the DCO's flops take the tracking word that
       makes up for it.
     - The logic bench's ``recentring_phase_hit`` (8.83 ps on the RTL before
       the change, 0.01 ps after it, around the model's DCO) and the tracking
       limit cases in both directions (run).
   * - G10
     - The DJ sweep ran at each corner's own unit, the characterisation's
       estimate weighted flicker by the ISF's rms value, and the tail's
       flicker was missing.
     - Moderate
     - The model bench sweeps DJ at the corner's own unit and with the
       tracking cells scaled to 137.5 kHz, the largest unit that the dco
       bench's rows allow, and the rows read the worse. The characterisation
       weights each source's flicker by the ISF's DC part, fits the tail's
       noise to white and flicker from 1 kHz to 10 MHz, and prints the ISF
       fit's residual; the model takes the tail's flicker through the tail
       pushing.
     - ``dj`` and ``dj_int`` at every corner (run), and
       ``tests/test_model_plant.py`` (the tail's white and flicker parts
       through the pushing, each with its slope).
   * - G11
     - Two tests retyped the code's own phase-noise and bandwidth expressions.
     - Minor
     - A resistor-loaded LC tank through the characterisation's chain: the ISF
       from kicks into an ideal tank, 4kT/R weighted over the bias points and
       the formula, against kT/(R C² V0² Δω²). The transfer measurement has its
       linear loop of known bandwidth from the loop repairs.
     - ``tests/test_characterise.py`` (within 3 %, so a factor of 2 fails),
       ``tests/test_model_transfer.py`` (run).
   * - G13
     - The quiet timer wrapped at 255, the edge counter cleared only with the
       divider, ten-bit values were taken half-written, the retry flag cleared
       only on restart, the bottom rail never ran and the PVT-step case
       checked only the step's size.
     - Moderate
     - The timer stops at 255; the counter is cleared for the first reference
       cycle of every trial; a wide value is taken when its low byte is
       written; lock clears the retry flag.
     - ``quiet_timer_holds_at_its_end``, ``stopped_clk125_counts_nothing``,
       ``wide_values_taken_whole``, ``pvt_retry_at_each_band_edge`` (upward),
       ``acquisition_edge_moves_pvt_once`` (downward, with its direction) and
       ``tracking_limit_steps_acquisition_down`` (run).
   * - H3
     - The tail filter bypass was a fixed parameter of 127 cycles.
     - Moderate
     - TAIL_FAST, table entry 17, with a reset of 127 cycles, which the tail
       bench's row shows settled within 0.5 % at every corner and crossing;
       the model's cold starts run the port from reset and count it.
     - ``tail_fast_time_is_a_register`` and the tail bench's row (run).
   * - J6
     - The detector's tail hold moves its threshold by 8.4 ps between tt and
       ss at −40 °C.
     - Serious
     - The tail is held from a replica of the input pair's common source, a
       copy of the input device as a follower at 0.5 µA, and the dummy gates
       are re-trimmed; tt and ss at −40 °C now agree within 0.9 ps. The spread
       left over the corners and crossings, 6.7 ps, lies between the hot
       corners and comes from the complement path (H4), not the hold.
     - ``bbpd_early_cold`` and ``bbpd_late_cold`` at ss and −40 °C, the bbpd
       rows at every corner (run), and ``make crossings`` for the detector.
   * - J7
     - The DCO's tail margin row reads the tail node's mean, which hides its
       minimum below Vdsat at ss.
     - Serious
     - The dco bench prints the tail node's minimum over the cycle and its
       margin to Vdsat beside the row, which keeps its definition. The
       headroom rows stay pending with their attempts.
     - ``dco.tail_min_margin_osc_v`` at every corner (run).
