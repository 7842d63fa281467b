Control sequence
================

The controller runs on two clocks. The reference domain (``clk_ref``, 62.5 MHz)
holds the registers, the start-up and restart logic and the integral of the loop
filter. The DCO domain (``clk125``, the inverted ÷16 output of the divider) holds
the proportional kick, the MASH-2 modulator and the thermometer encoder, and is
clocked on the falling edge of ``clk125``, 4 ns from either reference edge in
lock. The DCO core's own flops take ``trk`` on the rising edge of ``clk125``.

What is built
-------------

After reset the banks take their preset codes and the divider is held in reset.
``tail_fast`` is high for the first 64 reference cycles (about 1 µs), which
bypasses the DCO's 200 kΩ tail gate resistor while the bias starts; the loop
bench starts from the settled bias and sets that count to 0.
``div_rst_n`` is released on a falling edge of ``clk_ref``, so the first divided
edge lands near the next reference edge. The loop filter then runs in the preset
gear from the preset integral. The first decision that counts is the one taken at
the first rising reference edge after that release.

.. list-table::
   :header-rows: 1

   * - Gear
     - Bank
     - Kp
     - Ki
   * - Track fast
     - tracking, acquisition frozen
     - 1 unit
     - 1/8 unit
   * - Track mid
     - tracking
     - 1/2 unit
     - 1/64 unit
   * - Track, dither
     - tracking through MASH-2
     - 1/8 unit
     - 1/256 unit
   * - Track, integer
     - tracking integer part
     - 1 unit for one 8 ns slot
     - 1/64 unit

The integral has 4 integer bits, 3 fractional bits for the modulator and 8 more
below them, and is limited so that its integer part stays between 1 and 14. With
dither on, the integer part and the fraction plus the kick go to the MASH-2, whose
output of -1 to +2 is added to the integer part and coded to ``trk``. In integer
mode the modulator is off, and a half unit of Kp or of the integral is one unit
held for the first 8 ns slot of the reference cycle. A register adds one reference
cycle to the proportional path in integer mode (D = 2).

Registers
---------

The APB port (``paddr[3:0]``, ``pwdata[7:0]``, ``prdata[7:0]``, ``psel``,
``penable``, ``pwrite``) is in the reference domain. Presets, gear, mode and the
integer-mode delay are copied only while the divider is held, so a write takes
effect at the next restart and never leaves a bank half-switched. The reset
values of the presets are parameters of ``ctrl``, which is how a bench starts a
run at given codes.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Access
     - Reset
   * - 0x0
     - CONTROL
     - 0 enable, 1 dither (1) or integer (0), 2 restart (self-clearing)
     - RW
     - enable 1, dither from ``DITHER``
   * - 0x1
     - INT_DELAY
     - [1:0] extra reference cycles of the kick in integer mode
     - RW
     - ``INTEGER_DELAY`` (1, so D = 2)
   * - 0x2
     - PRESET_PVT
     - [4:0]
     - RW
     - ``PRESET_PVT``
   * - 0x3
     - PRESET_ACQ
     - [4:0]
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
     - [1:0] 0 acquire, 1 track fast, 2 track mid, 3 track dither or integer
     - RW
     - ``PRESET_GEAR``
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
     - [6:0]
     - RO
     -
   * - 0xC
     - INTEGRAL_LO
     - [7:0]
     - RO
     -

``bias_en`` follows the enable bit, which resets to 1, so the bias is on while the
rest of the controller is held in reset. Writing enable = 0 turns the bias off and
holds the divider in reset. Gear 0 (acquire) only holds the integral until the
acquisition loop exists.

Not built yet
-------------

The start-up sequencer, the PVT search by frequency count, the acquire gear and
gear shifting, lock and loss-of-lock detection and the ``no_band`` flag come next.
Until then ``locked`` and ``no_band`` are held low. The rules below are part of
their description and must hold when they are built.

- A gear ends when each of two 64-cycle windows holds at least 3 sign changes of
  ``early`` and the gear's integral has moved by at most 3 of its LSBs. Both
  thresholds are registers. The next gear starts from the averaged integral, no
  gain changes by more than 4x, and loss of lock is not judged for 128 cycles
  after a shift.
- Loss of lock is judged in the tracking gears only. A 64-cycle window with fewer
  than 2 sign changes returns the loop to the track fast gear without resetting
  the divider. Loss of lock is declared, and the acquire gear restarted at the
  same PVT code, only if ``early`` still does not change within a further 256
  cycles.
- When the tracking integral sits at a limit for 64 cycles, the acquisition code
  steps by one towards it, and in the same reference cycle the tracking integral
  moves by the equivalent number of tracking units the other way (9.2 units at
  the typical corner, from the measured bank table). ``locked`` is cleared until
  the gear's lock condition holds again.
- The rule for an acquisition code sitting at 0 or 31 for 256 cycles (step the
  PVT code once, then raise ``no_band``) applies in the acquire gear only.
