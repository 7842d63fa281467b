Crossings
=========

The specification's corners tie the devices to their passives. ss runs slow
devices with slow (wcs) resistors, MIM capacitors and HBTs at 1.14 V and 125 °C,
and ff runs fast devices with fast (bcs) passives at 1.26 V and −40 °C. Its ranges
allow other pairings too, so before the corners count as closed each block's own
testbench runs once at four crossings of those ranges. The crossings run outside
CI with ``make crossings``, on the schematic, because nothing is drawn yet.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Passives
     - Supply
     - Temperature
     - What it stresses
   * - ``ss_cold``
     - ss
     - wcs
     - 1.14 V
     - −40 °C
     - least gate drive and headroom, in the DCO pair and tail above all
   * - ``ff_hot``
     - ff
     - bcs
     - 1.14 V
     - 125 °C
     - fast devices with hot leakage at the low supply
   * - ``ss_bcs``
     - ss
     - bcs
     - 1.14 V
     - 125 °C
     - slow devices with low resistance and small MIM capacitors
   * - ``ff_wcs``
     - ff
     - wcs
     - 1.26 V
     - −40 °C
     - fast devices with high resistance and large MIM capacitors

"Passives" means the resistor, capacitor and HBT corners together. The two
passive crossings keep the supply and temperature of their device corner.

How the run is made
-------------------

``benches/crossings.toml`` defines the four crossings. It includes the locked
limits and restates the cells, the six block testbenches (dco, div, bias,
clkbuf, bbpd, tail) and the project's own block rows of the sign-off
configuration. The coil and the tank's loads run inside the dco testbench, refbuf
inside the bbpd and div testbenches, and the wire cell in all but bias, so every
analog block is covered. ``tests/test_crossings.py`` keeps the two
configurations equal. The sign-off configuration also holds five DCO rows to ss
at −40 °C, and those copies are left out here because ``ss_cold`` is that
condition. The target is::

   signoff sim benches/crossings.toml dco div bias clkbuf bbpd tail \
       --corner ss_cold,ff_hot,ss_bcs,ff_wcs --samples 0 -j 3 --out build/crossings

It prints every figure with each row's verdict, leaves ``spec/table.md`` and
``spec/values.csv`` in ``build/crossings``, and exits non-zero while any row
misses. Four bias rows and the tail row sweep −40 and 125 °C and 1.14 and 1.26 V
at every corner, so at ``ss_cold`` and ``ff_hot`` they repeat the sign-off ss and
ff corners, and only the passive crossings are new to them. Note that two things are left out.
The clock buffer's 30 mismatch samples (``--samples 0``) run at the sign-off
corners only, and ``dco_area`` is a drawn cell's figure that no corner moves.

A dco run took 17 to 20 minutes with seven jobs on the machine's eight cores, a
div run about 3 minutes, a bbpd run 2.5 to 3 minutes, and a bias, clkbuf or tail
run under a minute (file times of the run folders).

Results
-------

Every figure below comes from ``make crossings`` on the schematic, in two runs
of the same sources. The dco, bias, clkbuf and tail testbenches ran together;
the div and bbpd testbenches ran again after their benches took the loop's
drive and the detector its held tail, the bbpd testbench a third time (``signoff
sim benches/crossings.toml bbpd`` at the four crossings, ``-j 4``) after its tail
came to be held from a replica of its input pair, and the dco testbench ran a third time
(``-j 4``, 7.7 minutes) after its frequency runs came to start at the tank's
common mode in oscillation (``doc/failures.rst``, "Supply pushing read up to
12 % low 88 ns after a quiescent start"), which moved the supply pushing at the
crossings from 27.1, 35.4, 42.1 and 26.8 MHz/V to the figures below. In the
first two runs the DCO's tank carried the whole div32 held in reset; its load
include now holds div32's input stage alone,
which moved the characterisation's bank table at tt by 1.7 kHz (0.015
tracking units). A range gives the lowest and highest figure of a swept row at
that crossing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ``ss_cold``
     - ``ff_hot``
     - ``ss_bcs``
     - ``ff_wcs``
   * - ``dco_fmin``
     - ≤ 1.95 GHz
     - 1.757, met
     - 1.900, met
     - 1.912, met
     - 1.746, met
   * - ``dco_fmax``
     - ≥ 2.05 GHz
     - 2.161, met
     - 2.303, met
     - 2.333, met
     - 2.138, met
   * - ``acq_over_pvt``
     - ≥ 1
     - 3.01, met
     - 3.01, met
     - 3.01, met
     - 3.02, met
   * - ``trk_over_acq``
     - ≥ 1
     - 1.18, met
     - 1.10, met
     - 1.08, met
     - 1.19, met
   * - ``dco_trk_unit``
     - 100 to 137.5 kHz
     - 127.7, met
     - 103.1, met
     - 103.9, met
     - 127.9, met
   * - ``dco_startup``
     - ≥ 0.5 V
     - 0.681, met
     - 0.729, met
     - 0.818, met
     - 0.688, met
   * - ``dco_startup_gain``
     - ≥ 2.5
     - 2.51, met
     - 2.75, met
     - 2.65, met
     - 2.68, met
   * - ``dco_supply_push``
     - ≤ 25 MHz/V
     - 28.4, missed
     - 37.9, missed
     - 43.2, missed
     - 20.4, met
   * - ``dco_tail_push``
     - ≤ 8 MHz/mA
     - 7.36, met
     - 3.57, met
     - 2.83, met
     - 10.11, missed
   * - ``dco_tail_margin``
     - ≥ 0.15 V
     - 0.093, missed
     - 0.090, missed
     - −0.004, missed
     - 0.264, met
   * - ``dco_replica_margin``
     - ≥ 0.15 V
     - −0.090, missed
     - −0.110, missed
     - −0.150, missed
     - −0.030, missed
   * - ``tail_settle``
     - ±0.5 %
     - −0.019 to 0.020, met
     - 0.184 to 0.240, met
     - −0.053 to −0.031, met
     - 0.320 to 0.457, met
   * - ``div_ratio``
     - 32
     - 32, met
     - 32, met
     - 32, met
     - 32, met
   * - ``div_edge_order``
     - 1
     - 1, met
     - 1, met
     - 1, met
     - 1, met
   * - ``div_first_edge``
     - 15 to 17 cycles
     - 16.55, met
     - 15.54, met
     - 16.67, met
     - 15.22, met
   * - ``div_clk125_before``
     - 3.5 to 4.5 ns
     - 3.96, met
     - 3.98, met
     - 3.97, met
     - 3.98, met
   * - ``div_clk125_after``
     - 3.5 to 4.5 ns
     - 4.04, met
     - 4.02, met
     - 4.03, met
     - 4.02, met
   * - ``bias_current``
     - 85 to 115 µA
     - 95.0 to 98.9, met
     - 102.6 to 107.5, met
     - 120.2 to 123.7, missed
     - 82.2 to 84.4, missed
   * - ``bias_settle``
     - ≤ 1000 ns
     - 688, met
     - 457, met
     - 579, met
     - 551, met
   * - ``bias_start``
     - ≤ 1000 ns
     - 596 to 784, met
     - 387 to 457, met
     - 425 to 579, met
     - 551 to 650, met
   * - ``bias_off``
     - ≤ 200 nA
     - 0.02 to 19.87, met
     - 0.21 to 67.68, met
     - 0.02 to 19.87, met
     - 0.21 to 67.37, met
   * - ``bias_power``
     - ≤ 0.3 mW
     - 0.154 to 0.186, met
     - 0.167 to 0.215, met
     - 0.191 to 0.234, met
     - 0.134 to 0.171, met
   * - ``bias_noise``
     - reported (pA/√Hz)
     - 16.3
     - 22.2
     - 22.6
     - 16.0
   * - ``duty``
     - 47 to 53 %
     - 50.01, met
     - 50.57, met
     - 50.04, met
     - 50.15, met
   * - ``bbpd_early``
     - 1
     - 1, met
     - 1, met
     - 1, met
     - 1, met
   * - ``bbpd_late``
     - 0
     - 0, met
     - 0, met
     - 0, met
     - 0, met

The detector's bracketed threshold is −0.84 ps at ``ss_cold``, +3.07 ps at
``ff_hot``, −2.98 ps at ``ss_bcs`` and −1.14 ps at ``ff_wcs``; with its tail held
at three quarters of the supply it was +8.5, +2.4, +0.1 and −0.2 ps, and
``bbpd_late`` missed at ``ss_cold``. Besides the DCO's headroom rows and the bias
current, below, every row is met. The narrowest margins met are the DCO's start-up gain
at ``ss_cold`` (2.51 against at least 2.5), the tail's settling at ``ff_wcs``
(0.46 % against 0.5 %) and the divider's first edge at ``ff_wcs`` (15.22 cycles
against at least 15). The ``ss_cold`` DCO figures equal those of the sign-off
configuration's ss rows at −40 °C.

Bias current
------------

The bias output is the sum of a weak-inversion PTAT branch (nVt ln K over rppd)
and a CTAT branch (an NMOS gate-source voltage over rppd), so the whole current
goes as 1/R, and the rppd sheet moves by −10 % (bcs) and +10 % (wcs). The
gate-source voltage rises at ss and falls at ff. At the sign-off corners the two
effects cancel, because ss carries the high resistors. At the passive crossings
they add, and the bias gives 120.2 to 123.7 µA at ``ss_bcs`` and 82.2 to 84.4 µA
at ``ff_wcs`` against 85 to 115 µA.

Hand runs of the bias testbench with typical passives give 106.2 to 109.7 µA at
ss and 91.3 to 94.6 µA at ff over the same sweep. The devices alone therefore move
the current by up to 10 %, and the resistor's 10 % on top of that takes it out of
the window. Moving current from the CTAT to the PTAT branch trades that for
temperature drift, since the PTAT branch alone rises by 70 % from −40 to 125 °C,
so no resizing of the present branches meets the row. A fix needs a falling
voltage that does not follow the MOS threshold, such as the base-emitter voltage
of the kit's pnpMPA, in a branch rebuilt to fit 1.14 V. This case is open.

The DCO feels the error. Hand runs of the dco testbench with a current source
that trims the bias output to 100 µA ahead of the core's reference give the
figures below. They were made before the tracking cells changed, which moved
the unit but left the other rows within 2 %.

.. list-table::
   :header-rows: 1

   * - Row
     - ``ss_bcs``, bias as built
     - ``ss_bcs``, 100 µA
     - ``ff_wcs``, bias as built
     - ``ff_wcs``, 100 µA
   * - ``dco_supply_push`` (MHz/V)
     - 42.1
     - 31.1
     - 22.7
     - 27.7
   * - ``dco_tail_push`` (MHz/mA)
     - 2.81
     - 4.47
     - 10.53
     - 6.87
   * - ``dco_tail_margin`` (V)
     - −0.002
     - 0.037
     - 0.289
     - 0.250
   * - ``dco_trk_unit`` (kHz)
     - 95.1
     - 96.8
     - 134.0
     - 135.2

The only tail-pushing miss (``ff_wcs``) comes from the low reference current, and
a third of the supply pushing at ``ss_bcs`` comes from the high one. What is left
is the DCO's own case below.

DCO headroom and supply pushing
-------------------------------

Supply pushing misses at three crossings (28.4, 37.9 and 43.2 MHz/V at
``ss_cold``, ``ff_hot`` and ``ss_bcs``; 20.4 at ``ff_wcs``), and the tail's
margin while oscillating at the same three (0.093, 0.090 and −0.004 V). The
replica's mirror is out of saturation at every crossing (−0.030 to −0.150 V).
These rows already miss at the sign-off corners (31.0 MHz/V, 0.135 V and
−0.088 V at tt in the sign-off run of e5c4383), for the same reason. The tank is
voltage-limited, so its swing and the pair's mean capacitance follow the supply,
and the swing takes the tail's headroom. Both are open with the DCO rows of the
sign-off corners.

Detector
--------

The latch's tail was held between decisions at three quarters of the supply,
0.17 V above the level it floats to at ``ss_cold``, where the threshold sat at
+8.5 ps and a ``div`` 5 ps late was called early. It is now held from a replica
of the input pair's common source and the dummy gates are re-trimmed, so the
threshold lies within −3.0 to +3.1 ps at the four crossings (−3.6 to +3.1 ps
with the sign-off corners, hand runs of the bbpd bench). What spread is left
comes from the hot corners: the complement of ``div`` comes from the same net
through a transmission gate and an inverter, against two inverters on the true
side, and the two paths answer temperature and the edge rate of ``div``
differently. A matched ``div`` and ``div_b`` from one retiming latch in div32 is
the route to the 2 ps aimed at; it was staged in hand runs and is not built
(``doc/failures.rst``).

Tail settling
-------------

The tail's error at the PVT search's first count, 35 reference cycles after
``tail_fast`` falls, is largest at ``ff_wcs`` (0.46 % at −40 °C and 1.14 V), where
the high rhigh resistance of the gate filter and the slow MIM corner lengthen
its time constant. It is inside ±0.5 % at every crossing.

Tracking unit
-------------

With the first tracking cells the unit was 95.1 kHz at ``ss_bcs`` against at
least 100 kHz, and the usable tracking span was 0.93 of the largest acquisition
step, which missed the specification's ``trk_over_acq`` (at least 1). Over the
crossings the unit spanned
95.1 kHz (``ss_bcs``) to 134.0 kHz (``ff_wcs``), a ratio of 1.41 where the 100 to
137.5 kHz window allows 1.375, so no scaling of the bridge alone could fit it.

The MIM corner gives 1.22 of that ratio. The rest came from the rhigh resistors
(0.5/7 µm, about 20 kΩ) that biased each cell's plates. They are close to the
plate reactance (4 fF is 20 kΩ at 2 GHz), so they load the off-state bridge, and
rhigh moves by 25 % either way between its corners and by −2300 ppm/K with
temperature. Fast passives and heat therefore shrank the unit. With plates of 0.5/35 µm (about
100 kΩ) and nothing else changed, hand runs of the dco testbench on a copy of the
core gave 104.0 kHz at tt, 93.1 kHz at ``ss_bcs`` and 115.3 kHz at ``ff_wcs``, a
ratio of 1.24.

The longer resistor adds its own capacitance to the plates, which lowers the
unit, so a second copy of the core also made every tracking MIM 11.5 % larger in
area (1.72 µm squares for the plates and 1.49 µm for the bridge). The core now
carries both changes. The units before the change come from the sign-off run of
the first cells and from the first ``make crossings``. The units after it come
from hand runs of the dco testbench at tt, ss, ff and ss at −40 °C and from the
second run at the crossings, both before the tank's loads were added. The units
now, with the wire cell and the real div32 and clkbuf inputs on the tank, the
acquisition plate resistors raised and the frequency runs started at the tank's
common mode in oscillation, come from the sign-off run of e5c4383 (tt, ss, ff)
and from the dco testbench's third run at the crossings. Every one lies inside
the window.

.. list-table::
   :header-rows: 1

   * - Condition
     - Unit before (kHz)
     - Unit after (kHz)
     - Unit now (kHz)
     - ``trk_over_acq`` now
   * - tt
     - 119.6
     - 115.6
     - 116.5
     - 1.16
   * - ss
     - 129.3
     - 129.3
     - 127.9
     - 1.16
   * - ff
     - 112.4
     - 107.0
     - 104.3
     - 1.15
   * - ``ss_cold``
     - 130.8
     - 128.8
     - 127.7
     - 1.18
   * - ``ff_hot``
     - 100.6
     - 105.5
     - 103.1
     - 1.10
   * - ``ss_bcs``
     - 95.1
     - 104.7
     - 103.9
     - 1.08
   * - ``ff_wcs``
     - 134.0
     - 127.1
     - 127.9
     - 1.19

The larger MIMs also slowed the DCO by 0.48 MHz at the loop bench's preset
codes at the time. The loop bench's presets now come from the bank tables of
the characterisation with the tank's loads (PVT 16, acquisition 5, 8.0 units).
