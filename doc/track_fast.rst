Track fast gear's integral gain
===============================

This page is written by ``make trackfast-sweep`` (``model/trackfast.py``) from the
edge-by-edge model on the block parameters of ``model_params_tt.json`` (corner
tt, schematic, tracking unit 119.8 kHz), noiseless, with the
detector's nominal offset. Kp is 2 units in every row.

The loop bench's cases start from preset codes in the track fast gear, with the divider
held four cycles, at first edges of ±40, ±44 and ±48 ps from the detector's threshold and
with the preset integral 0, ±0.5 and ±1 unit away from the one that holds 2.000 GHz. Each
runs 34 cycles, and the largest error over the last 8 is judged against
10 ps. The hand-over cases start 90 ps off either way with the integral 1 unit off either
way, as the acquire gear can leave them, and must shift to track mid within 200
cycles (3.2 µs). We take the largest Ki that passes both.

.. list-table::
   :header-rows: 1

   * - Ki (unit)
     - Worst error, last 8 cycles (ps)
     - Its start (ps) and preset (units)
     - Worst overshoot (ps)
     - Latest shift to track mid (cycles)
     - Peak error before it (ps)
     - Passes
   * - 1/8
     - 11.24
     - +48, -1.0
     - 12.19
     - 180
     - 91.2
     - no
   * - 1/16
     - 5.60
     - -48, -1.0
     - 7.07
     - 200
     - 91.2
     - yes
   * - 1/32
     - 15.20
     - -48, -1.0
     - 6.64
     - 220
     - 91.2
     - no
   * - 1/64
     - 20.45
     - -48, -1.0
     - 5.91
     - 201
     - 91.2
     - no

The controller's reset value is Ki = 1/16 unit.
