Design failures
===============

Each entry is a failure met while designing, with its cause and the fix now in
the design. Figures are from the schematic.

DCO core
--------

Oscillation died with 1 mA in the core
   The first 48/24 µm pair could not carry 6.3 mA inside the 1.2 V complementary
   stack, so the tail sat in triode. The pair is now 1600/400 µm at 0.26 µm.

Tail current of 4.6 mA at ss
   With a 2/0.5 µm reference device, ``ib`` sat at 0.74 V and the tail needed too
   much saturation voltage. The reference is now four 2 µm fingers and ``ib``
   sits near 0.5 V.

Start-up margin of 1.89 at ss
   The 800/200 µm pair had too little gm at the current that the headroom allows.
   The 1600/400 µm pair gives 2.73 (2.41 with the tail at 80 %).

Acquisition bit 4 measured 16.84 units
   A 16-finger switch has less junction capacitance per finger than a 1-finger
   one, which brought the tracking span under one acquisition step (0.88). Each
   bit's cap_cmim area is trimmed from simulation to within 0.3 %.

Tracking unit of 0.12 to 0.6 fF
   Long 0.15/2 µm pull-ups put their channel charge on the plate. The pull-ups
   are now 0.15/0.5 µm with a 1.4 µm switch, and the unit is 0.88 fF at tt.

Tracking flop states could not be set for an .ac run
   The operating point falls back to gmin stepping, which ignores ``.nodeset``.
   The tracking unit is measured by transient, from two runs that differ only in
   the code.

Tracking step read between 0.2 and 2.1 fF across corners
   The tail filter settles for about 100 ns after start-up, which corrupted a
   code change in the middle of a run. Two runs that differ only in the code are
   now compared over the same window.

Divider
-------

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
   detector deck runs with ``reltol=1e-4``.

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

Controller
----------

Tracking path too deep for half a clk125 cycle
   Pre-layout STA at the slow corner gave -1.7 ns on the 4 ns path from the
   falling edge of clk125 to ``trk``, with 22 logic levels after the capture of
   ``early``. Each cycle now registers three candidate codes (kick up, kick down,
   no kick) and the MASH computes their carries a cycle ahead, so ``early`` only
   selects. The path then had +0.62 ns, pre-layout.

Divider release 1 ns late in ngspice
   d_cosim's default output delay is 1 ns. The decks set ``delay=100p``.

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

Loop run stopped by its 45-minute time-out
   The plan counted 450 devices at 18 µs a time point, or 13 minutes for the run.
   The loop holds about 650 PSP devices (the DCO core alone has 312, with a
   pull-down and a pull-up on every bank plate), and with the DCO running a
   simulated nanosecond costs 3 to 4 s of CPU, so 1136 ns take over an hour. The
   bench's time-out is now 100 minutes. Fewer devices in the banks and a shorter
   hold before the divider release are the ways to bring it down.

Loop overshot to -36 ps and kept going
   From a 48.2 ps start the phase crossed zero at cycle 15 and ran on at about
   -3 ps a cycle. The DCO was still drifting up by about 0.4 MHz (3 tracking
   units) as the tail filter settled after the seven-cycle hold, and the track
   fast integral absorbs that only at 1/8 unit a cycle. Not fixed yet. The tail
   must be settled at the release, or the DCO's pushing reduced.
