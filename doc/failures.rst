Design failures
===============

Each entry is a failure met while designing, with its cause and the fix now in
the design. Figures are from the schematic.

DCO core
--------

Oscillation died with 1 mA in the core
   The first 48/24 µm pair could not carry 6.3 mA inside the 1.2 V complementary
   stack, so the tail sat in triode. The pair went to 1600/400 µm at 0.26 µm,
   which later failed for its capacitance (below).

Tail current of 4.6 mA at ss
   With a 2/0.5 µm reference device, ``ib`` sat at 0.74 V and the tail needed too
   much saturation voltage. The reference is now eight 2 µm fingers and ``ib``
   sits near 0.42 V.

Frequency pushed by 25 to 35 MHz/mA of tail current
   The 1600/400 µm pair held about two thirds of the tank, and its capacitance
   moves with the swing. After a start the tail filter settled for about 100 ns
   and dragged the frequency by 3 tracking units, which the first loop could not
   follow. The pair is now 320/160 µm at 0.13 µm, about 0.9 pF of the 6.3 pF
   tank (the core with its fixed capacitors removed and every bank taken out ran
   at 5.06 GHz in a hand run at tt).

Tail pushing against supply pushing
   Hand runs at 2 GHz traded the two. With 63 reference units of tail and a
   480/240 µm pair the tank stays current-limited, and the pushing was 10.5 to
   12 MHz/mA at tt. More tail current into a smaller pair takes the swing to the
   supply, which cut the tail pushing to 4 to 7 MHz/mA over tt, ss, ff and ss at
   −40 °C, but the supply pushing then grew to −12 MHz/V at tt, −25 MHz/V at ff
   and −29 MHz/V at ss, −40 °C and 1.14 V. The tail is now 85 reference units
   with the 320/160 µm pair. Supply pushing at ff and at the cold crossing is
   still at or over its 25 MHz/V budget and is open.

Supply pushing read low
   The first pushing figures came from transients measured 7 to 11 ns after the
   kick. The NMOS gates' coupling network (5 kΩ and 4 pF) settles over about
   100 ns and drags the frequency by 2 MHz on the way, and a supply step moves
   that settling too, so those windows read the pushing at tt as −12 MHz/V and
   windows at 40 ns as −22 to −25 MHz/V. The dco bench now reads pushing and the
   tracking unit 88 ns after the kick, with the unit's drift taken out by a
   window either side, and gives −28.5 MHz/V at tt.

Replica current source in triode
   The PMOS that feeds the NMOS gate replica (16/0.5 µm) had 0.15 V across it
   at tt and 0.14 V at ss against a Vdsat of 0.25 to 0.30 V, so ``nbias`` and
   the tail node followed the supply. It is now 64/1 µm, which in hand runs with
   40 ns windows took the supply pushing from −25.1 to −21.7 MHz/V at tt, −21.5
   to −15.0 at ss and −30.5 to −24.8 at ss, −40 °C and 1.14 V. A 4 pF tail
   capacitor (−31.8 MHz/V at tt) and a 26 % larger replica resistor (−20.3 MHz/V)
   were tried in the same way and not kept. With the settled windows the pushing
   is −28.5 (tt), −23.0 (ss), −32.2 (ff) and −26.7 MHz/V (ss, −40 °C), over the
   25 MHz/V budget except at ss, because the tank is voltage-limited and its
   swing follows the supply. The tail's margin (0.14 V at tt, 0.06 V at ss,
   0.10 V at ss and −40 °C) and the start-up gain at ss (2.06) are open too.

Headroom rows against pushing rows
   Ten sizing variants of the core were tried on copies, each read with the dco
   bench's 98 ns windows (hand runs, schematic). None meets supply pushing,
   tail margin and start-up gain together, because every change that gives the
   tail and the pair room at ss doubles both pushing figures.

   .. list-table::
      :header-rows: 1

      * - Variant
        - Supply push (MHz/V)
        - Tail push (MHz/mA)
        - Tail margin (V)
        - Start-up gain, ss
      * - as built
        - 28.5 tt, 23.0 ss, 32.2 ff
        - 5.9 tt
        - 0.143 tt, 0.057 ss
        - 2.06
      * - PMOS 640 µm, NMOS 240 µm, tail 4×
        - 89.1 tt, 72.6 ss
        -
        - 0.225 tt, 0.142 ss
        - 2.82
      * - NMOS gate bias 0.1 V below vdd in place of the replica
        - 23.3 tt, 19.7 ss, 26.9 ff, 30.6 ss −40 °C
        - 6.9 tt, 8.2 ss −40 °C
        - 0.150 tt, 0.057 ss
        - 1.95
      * - PMOS 640 µm, NMOS 240 µm, tail 2× at 80 units
        - 57.2 tt, 51.0 ss
        - 11.6 tt, 10.9 ss
        - 0.214 tt, 0.132 ss
        - 2.63
      * - PMOS 800 µm, NMOS 240 µm, tail 2304/0.5 µm at 72 units
        - 54.7 tt, 48.3 ss, 54.3 ff
        - 15.8 tt, 17.5 ss −40 °C
        - 0.245 tt, 0.167 ss
        - 2.65

   The core is rail-limited at every corner. The swing runs from near vdd with
   the PMOS in triode down to the tail node with the NMOS in triode, and the tail
   node's mean follows only 0.69 of the supply, so the amplitude rises by 0.36 to
   0.5 V/V and the pair's channel charge moves the frequency by 110 to
   170 MHz per volt of amplitude. Less tail current trades supply pushing for
   tail pushing at about the same rate (−18.9 MHz/V and 9.8 MHz/mA at 80 %).
   At ss the 1.14 V stack holds 0.61 V of PMOS source-gate voltage, 0.18 V of
   NMOS drain-source voltage and 0.35 V across the tail, which leaves 0.144 V of
   margin before the core oscillates, and the swing takes another 0.08 V. The
   NMOS pair then sits at the edge of triode, where its output conductance costs
   11 % of the start-up gain. Meeting all three rows needs more than sizing, for
   example an amplitude loop that sets the tail current after start-up. None of
   these variants is kept.

Supply pushing read in one run came out high
   To save time, the supply's two 30 mV steps were taken within one run, each
   read 4.5 ns after its step, where a hand run at tt had shown 97 % of the
   change at once (29.50 against 29.12 MHz/V from separate runs). At the four
   crossings the same bench read 30.0, 33.2, 41.9 and 30.5 MHz/V against 27.1,
   35.4, 42.1 and 26.8 from separate runs, so at the slow and cold end a part of
   the answer settles more slowly than the window. The bench went back to one
   run a supply, each from its own operating point.

A dco bench run of over 30 minutes with the whole divider on the tank
   The tank's load include first held the whole div32 in reset, 105 devices of
   which only the input stage's 12 load the tank, and a dco bench run took 20 to
   32 minutes of CPU. The input stage is now a cell of its own, div32_input,
   which div32 instantiates and the include holds alone. The characterisation at
   tt put the bank table 1.7 kHz higher with it (0.015 tracking units; hand
   runs).

Supply pushing read up to 12 % low 88 ns after a quiescent start
   The dco bench started each transient from the quiescent common mode with a
   2 mV kick and read its windows 88 ns later. In 100 ns hand runs of the
   characterisation's deck at tt, a start at the common mode in oscillation
   with a 20 mA kick read the supply pushing as −30.9 MHz/V from 16 ns on
   (−30.7 at 85 ns), while the quiescent start read −5.4 MHz/V at 16 ns and
   −28.8 at 85 ns, with its frequency still 0.19 MHz high and falling. So the
   bench's pushing read low, and its five 98 ns pushing runs made it the
   longest block run (21 to 25 minutes a corner in CI). Each frequency run now
   starts at its own common mode in oscillation, found by a 6 ns start run at
   the same codes and supply, and reads from 16.5 ns. In the sign-off run of
   fa74727 the supply pushing read 30.96 MHz/V at tt, 26.64 at ss, 33.75 at ff
   and 28.37 at ss, −40 °C, 1.14 V, against 29.17, 23.31, 33.99 and 27.09 in
   that of fc4be0c, so the row is missed at ss too. The tracking unit moved by
   −0.4 to −3.2 % (107.7 to 104.3 kHz at ff), the tail pushing by +1 to +7 %,
   the oscillating tail margin by −1.5 to −4.7 mV and the range ends by less
   than 0.05 %; the start-up gain and the amplitude, whose runs start at rest
   as before, did not move, and the replica margin moved by 1.3 mV at most. A
   run takes about 9 minutes of CPU.

Tail filter noise
   The 21 kΩ gate resistor with about 2 pF gave a 1.7 MHz pole and put its noise
   on the tail at 1 MHz. The filter became 200 kΩ of rhigh with an 80 pF MOS
   capacitor (10 kHz), bypassed by ``tail_fast`` while the bias starts, which
   then failed for its leakage (below).

Tail 3.0 % high at the first count at tt
   The 80 pF thin-oxide MOS capacitor leaked 4 to 60 nA through the 200 kΩ
   resistor (2.2 to 6.9 mV). Once ``tail_fast`` opened the short, the tail fell
   with a 16 µs time constant through the whole PVT search, and was still
   0.24 % off 40 µs after the release (hand transient of bias and core with the
   tank held at vdd/2). The capacitor is now a 64 pF MIM with 250 kΩ (9 kHz),
   so only the gate leakage of the tail and the replica sink (0.3 to 2.3 nA)
   flows through the resistor. The tail bench reads −0.02 to +0.24 % at the
   first count over the corners and both ends of temperature and supply.

Bias start of 944 ns at ss with an 80 pF MIM filter
   A MIM keeps its whole capacitance from 0 V, where the MOS capacitor it
   replaced was depleted, so the bias took 944 ns to settle at ss against its
   1000 ns limit. 64 pF with 250 kΩ gives 784 ns and costs about 0.4 dB of tail
   noise (hand estimate −129.0 dBc/Hz at 1 MHz at tt, −125.1 at worst with
   8 MHz/mA of tail pushing).

Tail 0.55 to 0.67 % low at ss after 64 cycles of ``tail_fast``
   With 80 pF and 150 kΩ the bias had not charged the capacitor by the release,
   and the filter's time constant kept the shortfall through the search. With
   64 pF, 64 cycles give −0.088 % at worst, and the controller now holds
   ``tail_fast`` for 127 reference cycles (2.0 µs), which gives −0.019 %.

No tail current at ff, −40 °C, 1.14 V in the tail bench
   gmin and source stepping failed and ngspice's transient fallback found a
   spurious operating point with the tail off. The bench stops on a zero tail
   current, and a 0.42 V guess for ``ib`` and the tail gate finds the right one.

Replica mirror out of saturation at every corner
   The replica device on its 5 kΩ rppd asks for an ``nbias`` of 1.16 to 1.2 V at
   ss, above the supply, so the 64/1 µm mirror runs in triode and ``nbias``
   sits about 0.1 V below vdd (margin beyond saturation −0.089 V at tt,
   −0.135 V at ss, −0.044 V at ff and −0.090 V at ss and −40 °C, hand runs of
   the dco bench). A saturated mirror needs ``nbias`` at or below 0.9 V at
   1.14 V, and the tail margin needs 1.03 V or more at ss. Four attempts, on
   the core before the tank loads were added (hand runs):

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Mirror margin (V)
        - Tail margin while oscillating (V)
        - Other
      * - ``nbias`` forced to 0.95 V
        - −0.048 ss, +0.025 ss −40 °C
        - 0.024 ss, 0.067 ss −40 °C
        - start-up gain 2.12 ss
      * - ``nbias`` forced to 0.88 V
        - +0.022 ss, +0.095 ss −40 °C
        - 0.001 ss, 0.047 ss −40 °C
        - start-up gain 2.12 ss
      * - 256/1 µm mirror in weak inversion, 1.45 kΩ replica resistor
        - +0.128 ss, +0.139 ss −40 °C
        - −0.012 ss, 0.050 ss −40 °C
        - start-up gain 2.07 ss, 2.58 ss −40 °C
      * - ``nbias`` held at 1.083 V, off the supply, at tt
        -
        -
        - supply pushing −47.4 MHz/V, against −30.5 as built and −24.8 with
          ``nbias`` at vdd − 0.117 V

   A gate bias that follows the supply lowers the supply pushing, so the
   mirror in triode is kept and the margin row stays open.

Acquisition plate resistors near the plate reactance
   The 20 kΩ plate resistors of bits 0 and 1 were only about 4.5 times the
   plate reactance at 2 GHz, so a switched-out bit still loaded the tank
   (13 µS on bit 0). They are now about 90 and 45 kΩ, 20 times the reactance,
   with bit 0's MIM trimmed to 3.383 µm and bit 1's to 6.597 µm so that each
   step stays where it was (bit 0 7.207, 8.000 and 6.403 fF at tt, ss and ff
   against 7.209, 8.004 and 6.339 before). The off-state loss of bit 0 fell to
   1.2 µS.

Operating point lost at ss, −40 °C
   With the tracking plates biased through resistors from the flop's inverted
   output, nodes between two off transistors float at low temperature and
   ngspice found no operating point. Every deck now gives initial conditions to
   every flop node and sets ``rshunt=1e12``.

Start-up margin of 1.89 at ss
   The 800/200 µm pair had too little gm at the current that the headroom allows.
   With the NMOS gates now AC-coupled and biased from a replica, the tail keeps
   its headroom, and hand runs gave a small-signal start-up gain of 2.6 at ss
   with the tail at 80 % and every bank in (3.2 at ss, −40 °C and 1.14 V).

Acquisition bit 4 measured 16.84 units
   A 16-finger switch has less junction capacitance per finger than a 1-finger
   one, which brought the tracking span under one acquisition step (0.88). Each
   bit's cap_cmim area is trimmed from simulation to within 0.3 %.

Tracking unit of 0.12 to 0.6 fF
   Long 0.15/2 µm pull-ups put their channel charge on the plate. The pull-ups
   went to 0.15/0.5 µm with a 1.4 µm switch, which gave 0.88 fF at tt but left
   the unit set partly by the switch's junctions, 16 to 19 % below tt at ff.
   The unit is now the step between two 4 fF MIMs with their plates shorted and
   the same MIMs in series with a 3 fF bridge MIM, so MIM ratios set it. The
   plates are biased by rhigh resistors instead of four transistors a cell.

Tracking unit of 95 kHz with fast passives on slow devices
   ``make crossings`` gave 95.1 kHz at ss devices with bcs passives and 134.0 kHz
   at ff devices with wcs passives, a spread of 1.41 where the 100 to 137.5 kHz
   window allows 1.375, and the tracking span fell to 0.93 of the largest
   acquisition step. The MIM corner gives 1.22 of it. The rest came from the
   plates' 20 kΩ rhigh resistors, near the plate reactance, which move by 25 %
   between their corners and by −2300 ppm/K. The plate resistors are now
   0.5/35 µm (about 100 kΩ) and the tracking MIMs are 11.5 % larger in area
   (4.5 fF plates, 3.3 fF bridge), which centres the spread in the window.

Tracking flop states could not be set for an .ac run
   The operating point falls back to gmin stepping, which ignores ``.nodeset``.
   The tracking unit is measured by transient, from two runs that differ only in
   the code.

Tracking step read between 0.2 and 2.1 fF across corners
   The tail filter settles for about 100 ns after start-up, which corrupted a
   code change in the middle of a run. Two runs that differ only in the code
   were then compared over the same window. The unit is now read in one run
   again, with its windows after 88 ns (see below).

DCO core layout
---------------

The entries below were met while drawing ``dco_core`` with ``layout/dco_core.py``.
Their figures come from the dco bench on the extracted core at tt, one run each,
unless they say otherwise.

Tracking unit of 85 kHz on the first extraction
   Every capacitor of the first drawing sat under a tank bus 50 µm from the axis,
   so each tracking plate reached the switch on the axis through 50 µm of Metal5
   and each bank plate through 50 µm of Metal1 or Metal2. That gave each tracking
   plate 3.5 fF to ground, which raises the off-state capacitance and not the
   on-state (the switch's midpoint is a virtual ground), and the unit fell from
   116.5 to 85.0 kHz, under its 100 kHz floor. The buses now step in to 12 µm
   from the axis over the acquisition and tracking rows, and the tracking cell's
   resistors run outwards from its capacitors, so each plate's own wiring is a
   few µm. The plate then had 2.0 fF to ground and the unit came to 100.0 kHz.

Acquisition steps from 0.99 to 1.48 MHz
   The wiring of a bank bit's plates does not scale with the bit, so it takes
   more off a small bit's step than off a large one's. On the first extraction
   the bits measured 6.46, 13.70, 28.35, 57.56 and 115.77 fF by the dco bench's
   .ac, so the step from code 15 to 16 was 1.5 times code 0's and the usable
   tracking span over the largest acquisition step fell to 0.88 against at least
   1. Bits 0 to 3 were widened (3.385 to 3.555 µm square, 6.595 to 6.94, 13.075 to
   13.34 and 26.045 to 26.19 µm long) from a straight-line fit of the measured
   capacitance against the drawn area, and the steps then spread over 1.07 to
   1.11 MHz. The tracking capacitors went from 1.72 to 1.815 µm square, which
   brought the unit to 102.6 kHz at ff, the lowest corner, in a run at 1.8 µm,
   with the last 1.815 µm judged in the sign-off run.

Tracking table garbled at ss
   The first sign-off run on the extracted core gave the model a tracking table at
   ss whose cells ran from 0.05 to 1.76 fF (the dco bench's own unit was even,
   129.6 kHz), and the model's DJ at ss came to 3.50 ps against 2.0. The
   characterisation's staircase clocked the flops for 0.6 ns a slot. On the drawn
   core at ss that pulse left a flop's output half-way for three slots (a hand run
   of the staircase deck showed the first switch's gate at 0.3 V after its first
   pulse), so each cell's step landed in later slots. With a 1.45 ns pulse the
   steps were even but alternated between about 125 and 160 kHz, because the
   3.25 ns slot held 6.5 DCO cycles and every other window started half a cycle
   later in the cells' switching transient. The staircase now holds 7 cycles a
   slot (3.5 ns) with a 1.45 ns clock pulse, and gave 130 to 133 kHz a cell at ss,
   119.2 to 119.9 at tt and 107.6 to 109.5 at ff (first cells aside) in hand runs
   of the sign-off run's decks.

Tail bench without an operating point at ff and -40 C
   On the extracted core the tail bench's operating point at ff, −40 °C and
   1.14 V failed (gmin and source stepping both failed, and ngspice's transient
   fallback found the state with no tail current), which stopped the sign-off
   run of ef09e7e. The same deck converged with the extraction's capacitors left
   out, and with the shunt to ground at every node raised from 1 pS to 100 pS
   (``rshunt`` of 1e10). The bench uses 1e10 now: the settled tail moved by 0.15 %
   in that hand run, and the operating point and the transient share the shunt.

Static plate bias tried and taken back
   The tracking flop's inverted output floats while clk125 is low, and the plates'
   charge coming back through their resistors lifted it from 0.13 to 0.38 V after
   a switch-on (hand run of the staircase deck at ss, 1.6 ns clock pulse). A
   separate inverter of the switch's gate for the plate bias removed that, but
   with only a gate on it the flop's output then dipped at every rising clock
   edge, and with the staircase's short pulses every cell switched on within
   two slots. The cell keeps the flop's output on the resistors.

Fixed capacitors through a 1 µm strip
   The first drawing put each fixed capacitor under one bus and took its bottom
   plate to the other bus on a 1 µm Metal5 strip 110 µm long, about 9 Ω in series
   with 1.9 pF, a Q near 5 at 2 GHz. The two capacitors now sit between the buses,
   one above the other and turned about the axis: each bottom plate climbs into
   the nearer bus and each top plate reaches the far bus on a 25 µm TopMetal1
   strap (the kit wants a slit in TopMetal1 over 30 µm).

Tail rows beyond the latch-up distance
   Each of the tail's ten rows is 43 µm of N+ Activ with a substrate tie at each
   end, so the middle 21.5 µm of the rows at the bottom (away from the pair's
   ties) lay more than 20 µm from any tie, against the kit's rule LU.b. The
   deck's check, which flags only a region wholly beyond that distance, passed
   it. Each row now has a tie its whole length under its ground line, 0.35 µm
   below the active, and the farthest N+ Activ in the cell is 13.5 µm from a tie
   (hand run on the GDS).

Tail shorted to ground
   The substrate ties between the NMOS pair's fingers were first joined to the
   row's Metal1 source line, which is the tail node. LVS showed it as a tail
   device with its drain and source on one net. The ties now go up to a Metal5
   ground line above the row.

Ports shorted by a riser
   A Metal3 riser from the replica's nbias track crossed the bias row's ib and
   vdd tracks, and LVS reported the ports vdd and ib shorted. The riser is now on
   Metal4. In the tracking cell the code input's via stack first sat on the
   right plate's riser, which LVS showed as each trk port joined to a plate.

Capacitor sizes off the 5 nm grid
   The schematic's MIM sizes had been trimmed to 1 nm (167.519 µm and the like),
   which the kit's grid rule refuses once drawn. They are rounded to 5 nm, a
   change of under 0.01 %. The 206 µm filter capacitor was over the kit's largest
   MIM (5625 µm²) and is now nine 68.665 µm MIMs, in the schematic too.

Layout script exiting 0 on an error
   KLayout's ``-r`` runner returns 0 when a script raises ``SystemExit`` with a
   message, so the first script's own checks could not stop ``make``. It raises
   ``RuntimeError`` now, which returns 1.

Extraction returned the merged netlist
   With ``extracted`` set in ``signoff/dco_core.toml``, ``signoff extract`` writes
   that file rather than Magic's netlist, so the merge read its own output. The
   Makefile now extracts with ``-D extracted=`` into ``build/magic/`` and merges
   from there.

Divider
-------

First divided edge 17.10 DCO cycles after release at ss
   div came straight off the fifth stage, so the ripple through all five
   stages (0.6 ns at ss, 0.2 ns at ff) sat between the 16th DCO edge and div.
   div and clk125 are now retimed by two TSPC flops clocked by the ÷2 output,
   whose 1 ns period covers the ripple of the four later stages (about 0.4 ns
   at ss). Reset sets bit 1, so the count starts at 2 and the flops put div
   out on the 16th DCO edge. Hand runs of the div bench put the first edge
   between 15.15 (ff) and 16.64 (ss) cycles over its four release phases.
   Because the release is asynchronous to the DCO, the edge spreads over one
   DCO cycle whatever the design, so ±0.7 cycle is the floor.

First divided edge 18.0 DCO cycles after release at ss
   ``clk0`` was held high in reset, so the first clock after release only
   precharged stage 0 and was lost. ``clk0`` is now held low in reset and stage
   0's output is held high by a weak PMOS, so the first edge counts.

Short ``clk0`` pulse lost after moving ``rst_n`` to the faster NAND input
   The pulse was too short and the reset PMOS was still turning off. ``rst_n`` is
   back on the bottom NAND input.

Operating point failed at ff with the divider running at t = 0
   The TSPC dynamic nodes float at DC. Decks start the divider in reset.

Bias, reference buffer and detector
-----------------------------------

Bias current moved from 64 to 163 µA
   The beta multiplier on rppd ran in moderate inversion, where its current goes
   about as 1/(µR²). rppd's temperature coefficient is only 170 ppm/K, so the
   current followed the mobility and rose 1.9 times from −40 to 125 °C, and the
   ±10 % rppd corner added about ±20 %. The beta multiplier now runs in weak
   inversion and gives about 40 % of the output, rising with temperature. The
   other 60 % is an NMOS gate-source voltage held across rppd, falling with
   temperature. At ss the higher threshold sits over the higher resistance, so
   that branch moves by only 3 %. Hand runs gave 94.97 to 107.47 µA at tt, ss
   and ff, −40 and 125 °C, 1.14 and 1.26 V. With devices and resistors at
   opposite corners it gives 82 to 124 µA, which is open.

Bias current followed the supply at −40 °C
   In weak inversion ``nbias`` sits near 0.3 V at −40 °C, and a 2/0.5 µm
   start-up sense device could not hold the kick node low against its pull-up.
   The kick then fed the core, and the current rose 19 % over the supply range.
   The sense device is now a copy of the diode and the pull-up is 16 µm long.

Detector decision depended on the previous one
   It said early at +5 ps after an early cycle and late at -0.6 ps after a late
   one, because a NAND SR latch loaded the sense-amplifier outputs with a
   capacitance that depends on its state. Inverters now sit between the latch
   and the sense amplifier, and the latch is a NOR latch.

Detector switched at +37 ps
   Two clock inverters inside the detector and a 4 µm tail made it sample late.
   The latch is now clocked directly from ``clk_ref``, with an 8 µm tail, 4 µm
   inputs and two minimum dummy gates on the data inputs. The offset is -1.7 to
   -0.4 ps at the three corners.

Reference edge time scattered by 1.5 ps between runs
   The default reltol is too loose for picosecond timing at 50 ps steps. The
   detector deck then ran with ``reltol=1e-4``; it now takes the loop's options
   and an 8 ps maximum step ("One set of solver options for the detector" below).

Detector flipped at +6.7 to 8.7 ps at ss inside the loop
   The bench had put the threshold at +2.0 to 3.1 ps at ss. Two causes were
   found and fixed. The latch's tail floated between decisions and crept up
   through the whole low phase, so the first decision after the operating point
   sat 4.7 ps above the later ones, and a decision read after a fresh release
   is such a first decision. And the bench drove ``div`` from an ideal source,
   not from div32's ``buf_2``, and left out the top level's wires. The tail is
   now held at three quarters of the supply by two rppd resistors, and the bbpd
   bench and the offset deck drive ``div`` through a ``buf_2`` and the wire
   cell, and the reference through refbuf from the loop's 200 ps source and
   rppd. The bbpd bench bracketed the threshold at +0.12 ps at tt, -0.74 ps at
   ss and +0.44 ps at ff (hand runs). A third cause stays: the complement of
   ``div`` comes from the same net through a transmission gate and an inverter,
   the true side through two inverters, and the two paths answer the edge rate
   differently. At ss, 40 fF more on ``div`` moved the threshold by -16.5 ps.
   It is listed in the README.

The review's two-copy trial did not reproduce in the offset deck
   A deck with two refbuf and bbpd copies side by side at ss, wcs passives,
   1.14 V and 125 °C, one driven as in the characterisation and one with ``div``
   from a freshly released div32, gave 3.26 ps for the div32 copy and 3.14 ps
   for the other with the floating tail, not the 6.7 to 8.7 ps of the review's
   deck. Two differences were found that move the threshold by that much. The
   review's deck read the decision of a freshly released div32, the first after
   the operating point, which the floating tail put 4.7 ps high. And refbuf's
   outputs were loaded as the loop loaded them before the reference wires moved
   into the wire cell, a change that moved the threshold by -3.9 ps in the
   offset deck. Neither is left in the design: the tail no longer floats and the
   loads are one cell in every deck.

Detector threshold moved by its tail hold
   The latch's tail, held between decisions at three quarters of the supply by
   two rppd resistors, switched at +0.12 ps at tt, +8.55 ps at ss and −40 °C
   and +2.17 ps at ff and 125 °C (bbpd bench, hand runs), so ``bbpd_late``
   failed at the cold crossing: the hold sat 0.17 V above the level the tail
   floats to there and the input pair began to conduct late. The hold now comes
   from a replica of the input pair's common source, a copy of the input device
   as a follower from the supply. A one-finger replica at 2.5 µA gave −6.13,
   −6.75 and −0.77 ps at the same three points; a whole copy at 0.5 µA −2.99,
   −3.00 and +2.18 ps, so tt and the cold crossing now agree within 0.1 ps. The
   dummy gates were then re-trimmed: at 0.26 µm the threshold was −2.37 ps at
   tt, −4.55 ps at ss (125 °C), −1.15 ps at ff (−40 °C), −2.07 ps at ss and
   −40 °C and +2.49 ps at ff and 125 °C; at 0.2 µm (kept) −1.75, −3.60,
   −0.53, −0.84 and +3.12 ps. What spread is left (6.7 ps) lies between the hot
   corners, where the complement of ``div`` through a transmission gate and an
   inverter answers temperature unlike the true side (below); the 2 ps aimed at
   needs the matched ``div`` and ``div_b``.

Detector against a mid-supply reference
   Eleven variants that compared ``div`` with a mid-supply reference in the
   latch were simulated, and none was kept. The bare single-ended latch
   switched at +112 ps. A complementary front end that made its own mid-supply
   point centred the threshold, but its mismatch failed. A matched ``div`` and
   ``div_b`` from one retiming latch in div32 was staged and not finished: a
   second TSPC flop on the complement of bit 4, its output tied to the first by
   weak cross-coupled inverters so that the two cross together, each output
   through three inverter stages ending in inv_16, and a PMOS-input StrongARM
   clocked by ``clk_ref_b``. In hand runs of the bbpd bench it switched at
   +0.9 ps at ss and -0.39 ps at ff, with one decision at ss that depended on
   the previous one, and 40 fF more on both pins moved it by 1.4 ps at ss. It
   changes div32's ports, the top level, the XSPICE divider and the loop's
   start phase, and was not taken into this design. Without it the detector
   switches at +8.5 ps at ``ss_cold`` (``make crossings``), where
   ``bbpd_late`` fails.

One set of solver options for the detector
   The offset deck, the loop, settle, inlock and agree now share
   ``.options xtrtol=7 rshunt=1e12`` and an 8 ps maximum step. At ss the offset
   deck put the nominal threshold at -0.908 ps under the characterisation's old
   options (a fine grid near the edge and ``reltol=1e-4``), -0.813 ps under the
   chosen ones and -0.829 ps with a 1 ps step, so the choice moves it by
   0.10 ps. The offset characterisation takes 619 s at ss instead of 440 s.

Output buffer
-------------

Longer devices did not reduce duty mismatch
   Stages 1 to 3 at L = 0.2 µm gave a sigma of 0.75 % against 0.70 %, and ss fell
   to 47.9 %. The spread comes from threshold mismatch, and slower edges raise
   the sensitivity. L stays at 0.13 µm and stages 1 to 3 are 1.5 to 2 times
   wider, for a sigma of about 0.5 %.

Nominal duty at 49.07 % after widening
   The stage-2 output rose more slowly than it fell under the heavier load. The
   stage-2 P/N ratio went from 1.5 to 1.7 with slightly more P in stages 3 and 4.

A failed edge measure went unseen in the buffer bench
   Every edge measure of the clkbuf bench wrote one vector, and a failed
   ``.meas`` keeps the vector's old value, so a missing clk_n edge could still
   give a duty figure. Each edge now has its own vector, preset to −1, and a
   missing edge ends the run with an error (a copy with a forced failure gave
   "not measured" in the sign-off).

Duty spread of 47.73 to 51.68 % at the lowest swing
   Driven at 0.25 V a side, the lowest swing that the DCO's start-up row allows,
   the buffer's 30 mismatch samples spread to 47.73 % at ss (σ 0.71 %), against
   48.08 % at 0.4 V. A 50 mV common-mode second harmonic on the tank, which the
   rail-limited DCO carries (19 to 49 mV in hand runs of the core), moved the
   nominal duty by 0.56 % at 0.25 V a side and widened the ss spread to 48.26
   to 52.33 % (hand runs), while at 0.31 V a side it moved it by 0.03 %. The
   bench keeps a pure sine, and the in-lock run measures the duty at the
   sampling switches on the transistor DCO's own waveform.

Controller
----------

Final gear never locked in cold starts
   The shift rule compared the early and late decisions in the window with
   three steps of Ki. The final gear's limit cycle put 30 to 34 early decisions
   in a 64-cycle window, a difference of 4. The integral's movement is now
   measured against the finest step of the code it drives (one acquisition
   code, 1/8 unit with dither, half a unit in integer mode).

Integer mode stuck in track fast
   At D = 2 the limit cycle has a period of 10 cycles, and requiring the rule
   at every judgement between two windows 64 cycles apart always hit a phase
   where it failed. The second window is now judged once, exactly 64 decisions
   after the first, and half a unit is the step in integer mode.

Tracking-limit rule never acted
   The proportional kick lifted a pinned integral off its limit every few tens
   of cycles, so it never sat there for 64. The rule now counts cycles within
   half a unit of the limit.

Resets skipped in Verilator
   Verilator starts every signal at 0, so resets held low from time 0 never
   had a falling edge and the tracking path started at code 0. Verilator builds
   use ``--x-initial-edge``.

Tracking path too deep for half a clk125 cycle
   Pre-layout STA at the slow corner gave -1.7 ns on the 4 ns path from the
   falling edge of clk125 to ``trk``, with 22 logic levels after the capture of
   ``early``. Each cycle now registers three candidate codes (kick up, kick down,
   no kick) and the MASH computes their carries a cycle ahead, so ``early`` only
   selects. The path then had +0.62 ns, pre-layout.

Divider release 1 ns late in ngspice
   d_cosim's default output delay is 1 ns. The decks set ``delay=100p``.

no_band never raised beyond the acquisition bank's reach
   The logic bench's case with PVT 0 counting 507.5 edges (or PVT 31 counting
   519.5) leaves the target about 6 MHz beyond the acquisition bank. The phase
   then slips every 80 to 160 cycles, early flips on every slip and the
   acquisition code leaves its end for tens of cycles, so it never sat there
   for 256 cycles in a row and the loop stayed in the acquire gear with neither
   lock nor no_band. An acquire gear that has lasted 511 decisions, beyond the
   7.2 µs that the slowest reachable acquisition takes, now also acts on the
   next decision at an end (PVT step, then no_band), in the RTL and its port.

Integer mode's jitter transfer above 6.25 MHz
   With the kick of one unit for one 8 ns slot (half a unit) at D = 2, the
   model's measured jitter transfer crossed −3 dB at 8.40 MHz at a target
   fraction of 0.5, with up to 9.4 dB of peaking (typical corner's test
   parameters, every noise source on). The integer gear's Kp is now a quarter
   unit, one unit for one slot in every second reference cycle, which gave
   5.08 MHz there and a worst DJ of 4.2 ps against 6 (same parameters). Its
   peaking is still up to 9.2 dB at a fraction of 1/4, which no row gates.

Controller rules that the logic bench could not catch
   A reading of the RTL found six faults that no case exercised (logic bench
   cases written for each, run on the RTL before and after the change). Forced
   codes were the preset registers themselves, so a preset written while
   forced codes ran moved them at the next edge. The preset integral and the
   ten-bit count target and no-band limits were taken a byte at a time, so the
   search could run with new high bits on an old low byte. The quiet count
   after a silent window wrapped at 255, so a re-centring on the 256th decision
   put the loss of lock off by 256 decisions (512 in all). The search's edge
   counter was cleared only with the divider, so a trial in which clk125
   stopped read the last trial's 512 edges. The PVT retry flag cleared only on
   restart, so a band-edge event after a later loss of lock raised no_band at
   once. And a re-centring stepped the acquisition code at the reference edge
   while the tracking word that makes up for it reached the DCO's flops one
   reference cycle later: the DCO ran 1.10 MHz off for 16 ns, 8.83 ps of phase
   in the case around the model.

Loop bench
----------

Bias off at the start of the loop run
   The d_cosim outputs are still 0 when ngspice solves the operating point, so
   the bias, codes and divider reset started at 0 and the constant-gm bias sat
   in its zero-current state. The deck now gives the controller's reset state
   and the settled bias nodes as initial conditions.

DCO frequency drifted by 14 MHz after the start
   A hard kick of the tank (0.2 V differential) coupled through the tail's
   gate-drain capacitance into the tail filter, which then settled with a time
   constant near 60 ns. With the DCO's strong frequency pushing (about 35 MHz/mA
   of tail current) the frequency ran 14 MHz away in 130 ns. The tank now starts
   from 20 mV, and the controller holds the divider for seven reference cycles
   so that the drift left at the first decision is a fraction of a tracking
   unit a cycle.

Start phase of 230 ps
   The divider is released on a falling reference edge, but its first edge comes
   16 DCO cycles after the next DCO edge, plus its ripple delay and the bridge
   delay, so the start phase lies anywhere in a 500 ps window. The track fast
   gear settles about 50 ps in 60 cycles, not 230 ps. The deck moves the whole
   reference against the free-running DCO (ref_delay) to set the start phase.
   Before the tank loads, 7.823 ns gave a divided edge 53 ps late in a 150 ns
   run of the deck. With the wire cell and the real div32 and clkbuf inputs on
   the tank, 7.833 ns gave the first divided edge 107 ps late in a 120 ns
   probe, 7.894 ns gave 47.3 ps in a whole run, and with the presets moved to
   2.000 GHz (below) 7.907 ns gave 48.4 ps in a 140 ns probe.

Loop run stopped by its 45-minute time-out
   The plan counted 450 devices at 18 µs a time point, or 13 minutes for the run.
   The loop held about 650 PSP devices (the DCO core alone had 312, with a
   pull-down and a pull-up on every bank plate), and with the DCO running a
   simulated nanosecond cost 3 to 4 s of CPU, so 1136 ns took over an hour. The
   loop deck now holds 482 PSP devices, runs with ``xtrtol=7`` and an 8 ps
   maximum step, holds the divider for four cycles and stops 50 cycles after the
   release, and 910 ns take under half an hour.

Loop run cut to 650 ns
   The 910 ns run, 50 reference cycles after the release, took 42 to 46
   minutes of the spec check in CI, the longest single run, and signoff
   started it 12 to 15 minutes in, so with the planted faults after the spec
   check `.ci/run` took 82 and 87 minutes against 70. Cut to 750 ns (40 cycles)
   it took 38 minutes from 13 minutes in, ended the spec check, and `.ci/run`
   took 69.5 minutes. The run now stops 34 cycles after the release, at
   650 ns. With the track fast gear of that time the phase crossed zero at
   cycle 21 and reached the bottom of its overshoot (-19.0 ps) at cycle 38, so
   the shorter run read that overshoot where the 910 ns run read the start of
   its recovery (17.5 ps). Neither length settled, the gear did not, and the
   run's length was not the cause.

Loop overshot to -36 ps and kept going
   From a 48.2 ps start the phase crossed zero at cycle 15 and ran on at about
   -3 ps a cycle. The DCO was still drifting up by about 0.4 MHz (3 tracking
   units) as the tail filter settled after the seven-cycle hold, and the track
   fast integral absorbs that only at 1/8 unit a cycle. The DCO's tail pushing
   is now 4 to 7 MHz/mA and its tail gate sits on 80 pF, so the drift left at
   the release is about 0.5 ps a cycle, and the preset integral matches the
   free-running DCO at tt to half a unit.

Loop overshot to -37.5 ps with the tank's loads
   With the presets from the new bank tables (PVT 16, acquisition 5 and
   8 units, 2.0003 GHz in the table) the loop's DCO ran at 2.0002 GHz before the
   release, 1.75 units fast, because it runs 135 to 141 kHz below the table at
   these codes and 8 units was the table's centre, not its 2.000 GHz point. From
   47.3 ps the phase crossed zero at cycle 14, overshot to -37.5 ps and ended at
   36.4 ps against at most 10 ps (loop bench at tt, hand run). The preset
   integral is now 9.75 units with the flops at 10 units, and ref_delay moved
   to 7.907 ns, which gave a 48.4 ps start in a 140 ns probe. The whole run
   from there crossed zero at cycle 21, overshot to -19.0 ps and ended at
   17.5 ps (hand run). With the DCO at frequency the track fast gear's
   integral climbs 1/8 unit a cycle for as long as the phase keeps its sign,
   about 2.6 units by the crossing, and takes as long again to unwind. The
   earlier run that ended at 2.96 ps crossed zero at cycle 35; a parabola
   through its start and that crossing with the same integral step puts its DCO
   about 0.75 units below 2.000 GHz at the start. The gear was the cause, and it
   was changed ("Track fast gear could not settle a 40 to 48 ps start").

Cycle model more pessimistic than the transistor loop (withdrawn)
   This entry once said that a cycle model of the track fast gear put a 40 ps
   start at 11 to 14 ps over cycles 42 to 49, while the transistor loop stayed
   within 10 ps from cycle 18, and that the model's settling figures therefore
   served for planning only. That was wrong. The transistor run it leaned on
   started with its DCO about 0.75 unit slow, and the later runs with the DCO at
   2.000 GHz overshot just as the model did. The project's own model with the old
   gear (Kp 1 unit, Ki 1/8 unit, ``model.trackfast`` with those gains on the
   typical corner's test parameters) crosses zero at cycle 23 from 48.4 ps,
   bottoms at −18.5 ps at cycle 39 and reads 16.3 ps over cycles 27 to 34,
   against the transistor loop's crossing at cycle 21, −19.0 ps at cycle 38 and
   17.66 ps. From 40.5 ps it gives −15.8 ps and 13.2 ps over cycles 42 to 49, and
   with the preset 0.75 unit slow 13.0 ps over cycles 27 to 34 from 48.4 ps, so
   neither the run's length nor a slow preset explains the earlier pass. The
   model reproduces the loop, and the gear itself was the fault (below).

Track fast gear could not settle a 40 to 48 ps start
   With Kp = 1 unit and Ki = 1/8 unit the integral climbed to about 3 units by
   the zero crossing, three times the kick, and took about 20 cycles to unwind,
   so lock_tt read 17.66 ps in the sign-off run of e5c4383 and went back to the
   pending list, where a met row must never go. A phase error slewed at Kp a
   cycle is crossed after Δφ/Kp cycles, in which the integral adds about
   (Δφ/Kp)² Ki / 2 of phase, so Ki must stay well below 2 Kp²/Δφ. The Kp field
   is now one bit wider and track fast runs at Kp = 2 units, with Ki = 1/16 unit
   from the model sweep of ``doc/track_fast.rst`` (5.6 ps at worst over the
   loop bench's starts and presets, where 1/8 gives 11.2 ps and 1/32 15.2 ps).
   Widening the field alone wrapped the 8-bit kick sum past 16 units, so the sum
   is now signed and saturated. Such a small Ki cannot take out the acquire
   gear's leftover frequency error in its budget, so the hand-over presets the
   tracking integral from the acquisition code's rounding residual.

Characterisation
----------------

DCO frequency drifted 0.2 % over 20 ns
   Forced tank voltages and the quiescent common mode kicked the AC-coupled
   gates and bank plates. Every characterisation transient now starts at the
   measured oscillating common mode with a differential charge kick.

Tracking steps at ss uneven (−83 to −130 kHz)
   Each switching leaves a slow tail of about a quarter of a unit in the next
   slot of the staircase. Reference slots at both ends take out the drift, and
   the last cell's tail is given back to cell 0.

Bank fit through both range ends missed 2 GHz by 0.4 MHz
   The pair's capacitance moves with amplitude, so the bits' .ac capacitance is
   not exactly their share in oscillation. L and the fixed capacitance are
   fitted near the centre and the fixed capacitance is trimmed on a centre run.

Detector threshold moved 0.5 to 4.2 ps with step and high phase
   The latch resolves over nanoseconds. The offset runs force 4 ps time points
   at the edge and keep the loop's 8 ns high phase.

.noise output unreadable
   Kit resistor noise names contain spaces, so ``wrdata all`` broke the columns.
   Only named device vectors are written.

Model
-----

Proportional loop cycling in 4D + 4 reference cycles
   The first proportional-only run started with the divided edge exactly on the
   detector's threshold and settled into a cycle of 8 reference cycles at D = 1
   and 12 at D = 2, a second limit cycle of the same loop rather than a latency
   error. The test now starts half a step off the threshold and gets 6 and 10
   cycles with 3 and 5 steps peak to peak.

Linearised bandwidth above 6.25 MHz at a quarter fraction
   In the noiseless sweep the gain sqrt(2/π)/σ gives 7 to 8 MHz with dither at
   a target fraction near 1/4, where the limit cycle and the MASH-2 leave about
   0.13 ps rms at the detector. There the dither gear falls into a period-2
   cycle whose rms is exactly one step, so the figure read 7.93 MHz at any gain
   and measured the limit cycle, not the loop. The bandwidth is now the first
   −3 dB crossing of the measured jitter transfer, with a 0.3 ps sine on the
   reference's phase and every noise source on, worst over six target
   fractions (2.78 MHz at tt on the test parameters). The noiseless figure is
   printed beside it and gates nothing. For CI's time the sign-off bench now
   sweeps four fractions (0, 1/16, 1/4 and 1/2), which held the worst of the
   six within 1.2 % at tt (model on the test parameters).

Model tests that passed whatever the value
   ``pytest.approx`` keeps an absolute tolerance of 1e-12 unless told
   otherwise, so a comparison of picosecond or nanosecond values in seconds
   passed for errors up to a picosecond. Such comparisons now give ``abs=0``.

Aligned start swung by one DCO period
   The model's aligned start moved the whole periods of its error into the
   divider's count and the rest into the DCO's starting phase. An error just
   below zero took one edge off the count and put almost a whole period into
   the phase, which then wrapped, so the alignment swung between two edges
   500 ps apart and never settled (track fast sweep, preset 1 unit slow). The
   count now takes the whole periods of the phase after the move.

Model and transistor loop part at ss
   In the agree bench the model follows the transistor loop within 15 % at tt
   and ff, but at ss the two part at the tenth cycle and the gap reaches 40 %
   of the 16 ps step. Inside the transistor loop the detector decides at 5.1 to
   5.8 ps, while its characterisation gives 2.8 ps. Driving div through div32's
   own output cell in the characterisation's deck left the threshold at 2.7 ps,
   and the loop's 200 ps reference edge through its source resistor moved it
   the wrong way. The cause was the detector's floating tail and its loads
   ("Detector flipped at +6.7 to 8.7 ps at ss inside the loop"). With the tail
   held and the benches driving the detector as the loop does, the agree bench
   at ss gave 8.4 % (hand run), and the transistor loop's detector said
   early up to -2.4 ps and late from -0.2 ps, around the characterised
   -0.81 ps.

Model tables 1.2 to 2.5 MHz off the loop's DCO
   The bank tables miss the transistor loop's own DCO by 1.2 MHz at tt and ff
   and 2.5 MHz at ss, ten to twenty tracking units. The agree bench therefore
   sets the model's DCO to the loop's frequency over the first cycle, before
   any decision acts, and prints the table's miss beside its figure. Part of
   the miss was the tank's loads, which the dco bench and the characterisation
   left out. With the wire cell and the real div32 and clkbuf inputs on the
   tank in both, the miss at ss fell to 1.07 MHz in the agree bench (hand run).
   Before the release the in-lock bench's DCO ran 36 kHz below the table at tt,
   455 kHz above it at ss and 1.24 MHz below it at ff, and the loop bench's
   141 kHz below it at tt (hand runs), so the offset is still up to ten
   tracking units and its cause is open. In the sign-off run of fc4be0c the
   agree bench's tables missed its DCO by 2.0 MHz at ff, where the model and
   the transistor loop parted from cycle 19 and the agreement read 20.04 %
   against at most 20 (19.94 % in a hand run before div32's input stage
   became the tank's load on its own).

   The larger part of the miss was the tail's reference. The characterisation
   fed it an ideal 100 µA, while the loop's bias cell gives 100.0, 95.0 and
   104.7 µA at tt, ss and ff, and the DCO moves by about −0.46 MHz per µA. The
   fixture now takes ``ib`` from the bias cell, and the in-lock bench's DCO runs
   97 kHz (tt) and 77 kHz (ss) above its tables before the release (hand runs
   of the in-lock bench). The in-lock, loop and agree benches then correct the
   presets from a probe of their own deck, and the agree bench fits the model's
   frequency over cycles of identical codes instead of the first cycle alone.

Tables 0.4 MHz above the in-lock deck's DCO at tt
   The first in-lock run with its own probe preset from the settle bench's
   fitted inductance, which scales the tables to the mean of the fit points
   near 2 GHz. Those points read 330 to 585 kHz above the tables away from the
   centre run, so the table at the centre codes moved by +0.41 MHz. The in-lock
   and loop benches now preset from the tables' own inductance, which matches
   the characterisation's centre run, and the probe takes up the rest.

Probe and run held different whole units
   A correction just below a whole unit rounds up in the integral word, so a
   bench that took the held units from the real-valued correction would probe
   at one number of units and run at another. The held units now come from the
   integral word (found by reading the code, with a test for it; no run met
   the case).

Agreement from 44 ps blind to one more cycle of latency
   From a 44 ps start every decision is late until the crossing near cycle 20,
   so a model with one more cycle of loop latency applies the same codes as the
   loop up to there and parts from it only after the crossing. Against the
   unchanged model it reads 10.6 % (model runs on the typical corner's test
   parameters), inside the 20 % limit, while a doubled Kp reads 50.6 % and
   leaves no stretch of identical codes to fit. The latency itself is held by
   the logic bench's slot-by-slot comparison and ``tests/test_rtl_latency.py``.

Settling and in-lock runs
-------------------------

Settled phase of 9 ps at tt and 14 ps at ss
   The settling run locked with the divided edge 9 ps (tt) and 13.5 ps (ss)
   behind the reference at the detector's pins, while the detector bench put
   its threshold within 2 ps. The behavioural divider drove ``div`` from an
   ideal bridge, and the detector's true and complement input paths balance
   only when ``div`` comes from a real cell. The behavioural divider now drives
   ``div`` through div32's own output cell (``sg13g2_buf_2``), and the
   characterisation measures that cell's delay so that the total stays the
   fitted one. Hand runs of the settle bench then gave 3.2 ps (tt) and 5.4 ps
   (ss).

Behavioural divider edges moved by up to 8 ps
   ``adc_bridge`` sees a crossing only at the next time point, and a steep
   internal node did not shorten the steps. The Verilog-A DCO now uses
   ``$bound_step`` to place a time point 0.5 ps after each rising tank crossing.

LC-tank Verilog-A DCO ran slow
   The trapezoidal rule's offset on an LC tank depends on the steps that the
   loop takes. The DCO is now integrated as a phase, on which the rule is exact,
   with its inductance scaled to the characterisation's transients.

XSPICE divider 5 ps late
   Each digital delay is at least 1 ps and a d_tff stage takes its clock delay
   plus its rise delay. The delay accounting now counts two stage delays a
   stage.

In-lock count of 33 at ss
   The loop deck clamps the bias's ``pbias`` and ``nbias`` at their tt values
   in its operating point, and the 16 µs tail filter then held the tail current
   where those values put it, so the DCO ran 18.7 MHz fast at ss. The in-lock
   bench now settles the bias from a supply ramp at its corner first and clamps
   those values.

First in-lock sign measure read 0 at tt
   The DCO's own offset reversed the injected 5 ps after one cycle, so the
   code's movement over cycles 1 to 3 cancelled. The sign now weights the code
   movement by the phase error over nine cycles.


Controller missing when the project's path has capitals
   ngspice lowercases the netlist's text, ``sim_args`` included, so a settling
   or in-lock run in a folder whose path had capitals started the controller
   with no ports ("mismatched XSPICE/co-simulator input counts: 4/0") and the
   divider never ran. The decks now name the controller by its file name, which
   lies in the deck's own folder.

Sign-off run
------------

``.ci/run`` over 70 minutes
   The clean-clone runs of fc4be0c and 3b4f5a7 took 82 and 87 minutes: the
   spec check ran 61 to 66 minutes, the three planted faults 18 after it.
   signoff starts runs in the order of the specification's rows, so the loop,
   queued behind the dco, model and agree runs, started 12 to 15 minutes in and
   ran 42 to 46, and the tracking-bridge fault ran the model bench at tt and ss
   and then at ff, 9 minutes each, with the detector's 30 samples again in each.
   Moving the cold DCO rows first among the own rows did not start their run
   earlier. The run of fa74727 (dco frequency runs from the common mode in
   oscillation, settle 3.2 µs, loop 750 ns, the characterisation's independent
   runs side by side, the model's two modes in two processes, the detector part
   keyed on its own cells) took 69.5 minutes: the dco runs took 12 to 14 minutes
   among up to 24 ngspice processes on eight cores, because each model run then
   ran its detector samples two at a time beside three or four DCO runs. With
   the samples one at a time, the noise part beside the divider's, settle at
   2.6 µs and the loop at 650 ns, the run of e5c4383 took 58.6 minutes (spec
   check 44.1, faults 10.6).

   The run of 739870b (no cache, settle through the gears) took 84.2 minutes
   (spec check 58.1, faults 23): the loop started 11.2 minutes in, probed its
   deck twice (6 minutes each) before its 28-minute run, and the tracking-bridge
   fault ran the model bench, 11 to 12 minutes a corner, two at a time. The
   model's transfer sweeps then went into a process each, the detector samples
   three at a time, agree's bank probe into its edge probe, the loop and in-lock
   benches to one probe (the flops hold the probe's whole units to the first
   divided edge), and the tests into eight processes. The run of 98647fd with
   those cuts took 84.9 minutes (spec check 69.6, faults 11.5) with hand runs
   of the detector and DCO benches and the logic bench on the same eight cores
   beside it: the dco runs took 15 to 18 minutes and the loop, queued behind
   them and the model runs, started 17 minutes in. Every command bench but the
   loop now runs at a lower priority, so that the block decks, which the loop
   waits behind, and the loop itself take their cores first.

   The run of a500d18 with the other command benches at nice 10 took 70.9
   minutes (tests 1.9, spec check 55.6, faults 12.7): the dco runs took 6 to 7.5
   minutes and the loop started 6.6 minutes in, but the in-lock runs, whose rows
   come after the settle run's, got their slots only as the first in-lock run
   and the loop ended, and the last ran alone from 40 to 55.6 minutes; the
   tracking-bridge fault ran the model bench at tt and ss and then at ff, 12.7
   minutes in all. The fault is now aimed at the dco bench's own tracking-unit
   row at the slow, cold crossing, one run of about 8 minutes (208 kHz against
   at most 137.5 in a hand run), the in-lock runs run at full priority, and the
   model, settle and agree runs at nice 5, 10 and 15.

