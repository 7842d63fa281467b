Control sequence
================

The controller (``rtl/ctrl.sv``) runs on two clocks. The reference domain
(``clk_ref``, 62.5 MHz) holds the registers, the sequencer, the PVT search, the
lock window and both integrals of the loop filter. The DCO domain (``clk125``, the
inverted ÷16 output of the divider) holds the edge counter of the search, the
proportional kick, the MASH-2 modulator and the thermometer encoder. The tracking
path is clocked on the falling edge of ``clk125``, 4 ns from either reference
edge in lock, and the DCO core's own flops take ``trk`` on the rising edge. The
DCO domain is reset with the divider, because ``clk125`` stops while the divider
is held.

``model/controller.py`` is a cycle-accurate port of the RTL. Every register is an
attribute, each method is one clock edge, and the cocotb benches compare every
output of the two after every edge.

Start-up
--------

A cold start (parameter ``COLD_START`` = 1, or CONTROL bit 3) runs the whole
sequence. A preset start (the default) skips the bias wait and the search and
goes straight to the divider restart with the preset codes and gear. The
transistor loop benches use the preset start.

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - What happens
     - Length
   * - BIAS
     - 1
     - ``bias_en`` high, ``tail_fast`` high (tail gate resistor shorted)
     - TAIL_FAST (table entry 17, reset ``TAIL_FAST_CYCLES``, 127 cycles, 2.0 µs)
   * - SETTLE
     - 2
     - DCO at PVT 16, acquisition at the preset (10) and tracking 8, divider running
     - ``SETTLE_CYCLES`` (32, 0.5 µs)
   * - SEARCH
     - 3
     - PVT search by edge count, five decisions
     - 5 × 134 cycles (10.7 µs)
   * - HOLD
     - 4
     - divider held in reset, codes loaded, then released on a falling ``clk_ref``
       once ``tail_fast`` is low
     - ``HOLD_CYCLES`` + 1 (5), or until ``tail_fast`` falls
   * - RUN
     - 5
     - loop filter in the gear of the STATUS register
     -
   * - NO_BAND
     - 6
     - ``no_band`` high, codes held, divider running, until a restart
     -
   * - IDLE
     - 0
     - enable low: bias off, divider held
     -

``tail_fast`` counts from the release of reset (and from every rise of enable),
so a restart in cold-start mode passes through BIAS in one cycle. HOLD never
releases the divider while ``tail_fast`` is high, so a preset start from reset or
after enable rises again waits the 127 cycles too, and the DCO always starts on
a settled tail.

PVT search
----------

The search finds the largest PVT code whose DCO still runs at or above
2.000 GHz, by successive approximation from code 16. More code is more
capacitance and a lower frequency. Each decision applies the trial code, opens a
128-cycle window one cycle later and reads the count four cycles after the
window closes, 134 cycles in all. The counter counts both edges of ``clk125``,
each half through its own two-flop synchroniser, so a count is good to ±2 edges.
It is cleared with the divider and for the first reference cycle of every trial,
so a trial in which ``clk125`` stops counts nothing rather than keeping the last
trial's count.
At 2.000 GHz it is 512, and one edge is 3.9 MHz.

A trial code is kept when its count is at least COUNT_TARGET (512). Two cases
raise ``no_band``:

- When the search ends at code 0, code 0 is counted once more (another 134
  cycles), and a count below NO_BAND_LOW (507) means the target lies above the
  range.
- When code 31 is tried and counts above NO_BAND_HIGH (520), the target lies
  below the range.

For example, a DCO that runs at 1.9725 GHz with every PVT unit out counts 505 at
code 0 and raises ``no_band``, while one at 1.9825 GHz counts 508 and goes on into
the acquire gear at code 0. The last count can be read back from the register
table.

Divider restart
---------------

Entering the acquire gear (after the search, after a loss of lock and after a PVT
step) and every preset start go through HOLD. The divider is held in reset for
five reference cycles (longer while ``tail_fast`` is high) and released on a
falling edge of ``clk_ref``, so its first
divided edge lands near the next reference edge. The first decision that counts
is the one taken at that edge. It reaches ``early`` at the next falling edge,
and the integrals and the kick use it from there on.

Gears
-----

.. list-table::
   :header-rows: 1

   * - Gear
     - Bank
     - Kp
     - Ki
   * - 0, acquire
     - acquisition, tracking held at 8
     - 4 acquisition LSB
     - 1/4 LSB
   * - 1, track fast
     - tracking, acquisition frozen, integral preset at the hand-over
     - 2 units
     - 1/16 unit
   * - 2, track mid
     - tracking
     - 1/2 unit
     - 1/64 unit
   * - 3, track, dither
     - tracking through MASH-2
     - 1/8 unit
     - 1/256 unit
   * - 3, track, integer
     - tracking integer part
     - 1 unit for one 8 ns slot of every second cycle
     - 1/64 unit

Track fast is led by its kick. A phase error slewed at Kp a cycle is crossed
after about Δφ/Kp cycles, in which the integral adds about (Δφ/Kp)² Ki / 2 of
phase, so its Ki must stay well below 2 Kp²/Δφ. At Kp = 1 unit and Ki = 1/8 a
48 ps start overshot to −19 ps. Ki is the largest that the model sweep of
``doc/track_fast.rst`` keeps within 10 ps at the end of the loop bench's run.

The acquisition integral has 5 integer and 6 fractional bits. The acquisition
code is its integer part plus or minus Kp, limited to 0 to 31, and is applied
one reference cycle after the decision.

The tracking integral has 4 integer bits, 3 fractional bits for the modulator and
8 more below them, and is limited so that its integer part stays between 1 and
14. With dither on, the integer part and the fraction plus the kick go to the
MASH-2, whose output of -1 to +2 is added to the integer part and coded to
``trk``. The sum of integral, kick and modulator output spans −3 to 19 units in
track fast, so it is signed, one bit wider than the integral, and saturated to 0
to 16 units after the carry. In integer mode the modulator is off, a half unit of
Kp or of the integral is one unit held for the first 8 ns slot of the reference
cycle, and a quarter unit of Kp is that slot in every second cycle. The
integer mode's kick is a quarter unit because a half unit at D = 2 leaves about
38° of phase margin and a peaked jitter transfer above the bandwidth limit. The
kick reaches the DCO one reference cycle after the decision (D = 1), and
INT_DELAY adds to that in integer mode (D = 2 at its reset value).

Gear shifts and lock
--------------------

A sliding window holds the last 64 decisions and is judged at every decision,
once 65 decisions have been taken since the divider release. The window holds
the shift rule when it contains at least SHIFT_CHANGES (3) sign changes of
``early`` and the integral moved by at most SHIFT_DRIFT (3) LSB over it. The
movement is the number of early decisions less the late ones, times Ki, and the
LSB is the finest step of the code that the integral drives: one acquisition
code in the acquire gear, 1/8 unit (the modulator's input step) with dither, and
half a unit (one slot) in integer mode. In integer mode the limit cycle at D = 2
has a period of 10 cycles, and its early and late decisions in a 64-cycle window
differ by up to 4, which a limit of three 1/8 units would reject in track fast.

A window that holds the rule starts a count, and the window 64 decisions later,
which does not overlap it, is judged again. If that one holds too, the gear
shifts. If not, the count waits for the next window that holds. A gear
therefore lasts at least 65 cycles (1.04 µs), and its last window lies entirely
inside it. On the shift:

- from the acquire gear, the acquisition code is frozen at the rounded mean of
  the codes applied over the last window, and the tracking integral starts from
  8.0 plus what the rounding left, in codes, times RAIL_STEP (the bank ratio in
  eighths of a unit). A mean of 10.3 codes at 72 eighths a code freezes code 10
  and starts the integral at 8 + 0.3 × 9 = 10.7 units, so track fast starts near
  the right frequency and has only the averaging error to take out;
- from a tracking gear, the next gear starts from the rounded mean of the
  integral over the last window;
- the gains and the other settings of the register block are taken over;
- silent windows are not judged for the next 128 decisions, as after a start
  from preset codes.

In the final gear the same condition asserts ``locked``.

Loss of lock, tracking limits and band limits
---------------------------------------------

These rules act in the RUN state, one at a time, in the order below.

Tracking limit (tracking gears). When the tracking integral stays within half a
unit of either limit for 64 decisions, the acquisition code steps by one towards
that limit, and in the same reference cycle the integral moves the other way by
RAIL_STEP eighths of a unit (72, 9.0 units, for an acquisition step of about
1.15 MHz). ``locked`` is cleared and the loop returns to track fast without a
divider restart. Half a unit is used rather than the limit itself because the
proportional kick lifts a pinned integral off the limit now and then. Nothing
happens when the acquisition code is already at 0 or 31.

Loss of lock (tracking gears). A window with fewer than LOSS_CHANGES (2) sign
changes clears ``locked`` and returns the loop to track fast without a divider
restart, keeping the integral. If ``early`` then does not change within 256
further decisions, lock is lost. The count of those decisions stops at its end,
so a tracking limit that falls on the 256th decision (and, coming first, holds
the loss back) leaves the loss to the next decision rather than 256 later. The loop restarts the divider and enters the
acquire gear at the same PVT code, from the present acquisition code. A
62.5 kHz step in lock, for example, keeps ``early`` constant for over 64 cycles
but changes it again well within 256, so it costs a trip through the tracking
gears and no divider restart.

Band limit (acquire gear). When the integer part of the acquisition integral
sits at 0 or 31 for 256 decisions, the PVT code steps by one (up at 31, down at
0) and the acquire gear starts again from the preset acquisition code after a
divider restart. The second time before the loop locks again, or when the PVT
code is already at its end, ``no_band`` is raised; lock clears the retry, so a
band-edge event after a later loss of lock gets a retry of its own. A target beyond the acquisition bank's reach makes the
phase slip, and every slip pulls the integral off its end for a while, so the
same step is also taken at the first decision at an end once the acquire gear
has lasted 511 decisions (8.2 µs, past the 7.2 µs that the acquire gear
needs at a 21 MHz residual).

Registers
---------

The APB port (``paddr[3:0]``, ``pwdata[7:0]``, ``prdata[7:0]``, ``psel``,
``penable``, ``pwrite``) is in the reference domain. A write is taken at the
rising edge where ``psel``, ``penable`` and ``pwrite`` are high, and ``prdata``
is registered in the setup phase. The loop reads its settings (dither, INT_DELAY,
FORCE, the gains and the thresholds) from active copies that follow the
registers outside RUN and at a gear shift, so a write while the loop runs takes
effect at the next gear shift or restart and never leaves a bank half-switched.
The codes that FORCE holds are such copies of the presets too, so a preset
written while forced codes run reaches the outputs only at the next gear shift
or restart. A value wider than one register (the preset integral, COUNT_TARGET,
NO_BAND_LOW and NO_BAND_HIGH) is written high byte first: the high byte waits in
a holding register and the write of the low byte takes both, so the loop never
sees a half-written value. A read of a high byte returns the value in use.
The presets are read only in HOLD. The reset values of the presets and modes are
parameters of ``ctrl``, which is how a bench starts a run at given codes.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Access
     - Reset
   * - 0x0
     - CONTROL
     - 0 enable, 1 dither (1) or integer (0), 2 restart (self-clearing), 3 cold start
     - RW
     - enable 1, ``DITHER``, ``COLD_START``
   * - 0x1
     - INT_DELAY
     - [1:0] extra reference cycles of the kick in integer mode
     - RW
     - ``INTEGER_DELAY`` (1)
   * - 0x2
     - PRESET_PVT
     - [4:0]
     - RW
     - ``PRESET_PVT``
   * - 0x3
     - PRESET_ACQ
     - [4:0], also the acquisition start of a cold start
     - RW
     - ``PRESET_ACQ``
   * - 0x4
     - PRESET_INT_HI
     - [6:0] integral, 4 integer and 3 fractional bits
     - RW
     - ``PRESET_INTEGRAL[14:8]``
   * - 0x5
     - PRESET_INT_LO
     - [7:0] lower 8 fractional bits
     - RW
     - ``PRESET_INTEGRAL[7:0]``
   * - 0x6
     - PRESET_GEAR
     - [1:0] gear of a preset start
     - RW
     - ``PRESET_GEAR``
   * - 0x7
     - FORCE
     - 0 PVT, 1 acquisition, 2 tracking held at the preset value
     - RW
     - 0
   * - 0x8
     - STATUS
     - 0 running, 1 locked, 2 no_band, 3 dither active, [5:4] gear
     - RO
     -
   * - 0x9
     - PVT
     - [4:0] applied code
     - RO
     -
   * - 0xA
     - ACQ
     - [4:0] applied code
     - RO
     -
   * - 0xB
     - INTEGRAL_HI
     - [6:0] tracking integral
     - RO
     -
   * - 0xC
     - INTEGRAL_LO
     - [7:0]
     - RO
     -
   * - 0xD
     - STATE
     - [2:0] sequencer state
     - RO
     -
   * - 0xE
     - INDEX
     - [4:0] entry of the table below
     - RW
     - 0
   * - 0xF
     - DATA
     - table entry selected by INDEX
     - see below
     -

.. list-table::
   :header-rows: 1

   * - Index
     - Name
     - Bits
     - Reset
   * - 0 to 4
     - GAIN of acquire, fast, mid, dither, integer
     - [7:4] Ki shift, [2:0] Kp shift
     - 0x42, 0x74, 0x52, 0x30, 0x51
   * - 5
     - SHIFT_CHANGES
     - [6:0]
     - 3
   * - 6
     - SHIFT_DRIFT
     - [6:0] LSB of the driven code
     - 3
   * - 7
     - LOSS_CHANGES
     - [6:0]
     - 2
   * - 8
     - RAIL_STEP
     - [7:0] eighths of a unit
     - 72
   * - 9, 10
     - COUNT_TARGET high, low
     - [1:0], [7:0]
     - 512
   * - 11, 12
     - NO_BAND_LOW high, low
     - [1:0], [7:0]
     - 507
   * - 13, 14
     - NO_BAND_HIGH high, low
     - [1:0], [7:0]
     - 520
   * - 15, 16
     - COUNT high, low (read only)
     - [1:0], [7:0] last count of the search
     -
   * - 17
     - TAIL_FAST
     - [7:0] reference cycles of the tail filter bypass from enable
     - ``TAIL_FAST_CYCLES`` (127)

Kp is 2^n acquisition LSB in the acquire gear and 2^n eighths of a unit in the
others. Ki is 2^n of the integral's own LSB, which is 1/64 acquisition LSB or
1/2048 tracking unit. The defaults give the gear table above, so Kp falls by at
most 4× and Ki by at most 8× at every shift between tracking gears.

``bias_en`` follows the enable bit, which resets to 1, so the bias is on while
the rest of the controller is held in reset. Writing enable = 0 turns the bias
off and holds the divider in reset. A forced code shows the preset value taken
with it on the output while the loop runs on behind it, and a forced tracking code
also turns off the kick. TAIL_FAST's reset of 127 cycles covers the tail's
settling at every corner and crossing of the tail bench (its error at the PVT
search's first count stays within ±0.5 %), and the model's cold starts count
those cycles in their lock time, since they run the port from reset.

Verification
------------

.. list-table::
   :header-rows: 1

   * - Test
     - What it checks
   * - ``tests/test_rtl_preset_start.py``
     - the loop bench's controller (``benches/loop_ctrl.sv``) reproduces, edge for
       edge, the outputs recorded from the RTL before the sequencer was added,
       over 80 reference cycles of pseudo-random decisions
   * - ``tests/test_rtl_controller.py``
     - RTL against the port after every edge: random decisions in every gear and
       mode, the integer kick's slots, an 18-cycle square wave on ``early`` that
       locks, register reads, and, closed around the model's DCO, divider and
       detector, register writes while running, gear shifts, a half-unit step,
       a tracking limit at either end, loss of lock and relock, cold starts in
       both modes, the three ``no_band`` cases, the band limit and its
       direction, a retry at each band-edge event, forced codes held while
       running, wide values taken whole, the TAIL_FAST register, the quiet
       count held at its end and a search trial without ``clk125``, in Icarus,
       and a subset in Verilator. The bench compares the RTL's active copies
       with the port's after every edge too
   * - ``python3 -m thiloq.logic`` (logic bench)
     - every case above in Icarus and in Verilator, and the reset test in Icarus,
       printing failures, cases and unknowns
   * - ``tests/test_rtl_latency.py``
     - decision-to-step latency in every gear and mode, presets taken at a restart
   * - ``tests/test_rtl_reset.py``
     - no unknown output in reset or in 1000 cycles after it, in both start modes
   * - ``tests/test_controller.py``
     - the port against the recorded trace, known slot patterns, its CPU time
   * - ``make rtl``
     - Yosys synthesis with no latch

Verilator starts every signal at 0, so an asynchronous reset held low from time 0
never sees a falling edge. Builds of ``ctrl`` in Verilator need
``--x-initial-edge``.
