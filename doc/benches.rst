Loop benches and their characterisation
=======================================

The model, settle, agree, inlock, loop and spur benches are command benches. Each one
characterises at its corner the blocks that it needs, in its own folder
(``$SIGNOFF_DIR``), and then runs its decks there too, so every deck and log
behind a figure lies beside it. No bench takes a part from another bench or from
an earlier run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Parts it characterises
     - What the parts are for
   * - model
     - DCO, divider, detector, noise
     - every block parameter of the edge-by-edge model
   * - settle
     - DCO, divider
     - the Verilog-A DCO and the XSPICE divider
   * - agree
     - DCO without the pushing runs, divider, the detector's nominal offset
     - the model run beside the transistor loop
   * - inlock, loop
     - DCO, without the pushing runs
     - the preset codes and the tank's common mode in oscillation
   * - spur
     - DCO, without the pushing runs, divider
     - the model's bank tables, presets and clk125 timing, and the tank's common mode

The agree, inlock, loop and spur benches leave out the four pushing runs, since
no figure of theirs uses them: the agree bench's model runs noiseless from a
preset, with no tail drift. The model's parameter reader takes a DCO part without
them, and the model bench's loader asks for them. The ``thiloq.characterise``
functions run the parts, and
``THILOQ_SPICE_JOBS`` caps how many of its ngspice runs go side by side (unset,
every run that can does). On a machine shared with other work we set it to 1 or 2.

DCO fixture
-----------

The characterisation's DCO decks (``benches/char/dco_fixture.sp``) hold the core,
the coil, the tank's top-level loads and the ``bias`` cell, enabled and on its
own supply, which feeds ``ib`` as it does in the loop. The bank tables are then
taken at the bias cell's current at the corner. An ideal 100 µA put them 1.1 to
2.0 MHz off the loop's DCO at ss and ff, where the bias gives 95.0 and 104.7 µA
and the DCO moves by about −0.46 MHz per µA. Every transient prints the bias
current that the tail sees, and the run fails if it lies outside 50 to 200 µA,
which would mean the operating point took the cell's off state.

The tail pushing runs add a small ideal current at ``ib`` on top of the bias
cell's, 10 % of its current at the corner either way, and take the pushing from
the core current that results. The noise part counts every device of the bias
cell in the tail group. A device that is renamed makes the noise run fail rather
than drop its noise into "other".

Loop bench
----------

The loop bench (``python3 -m thiloq.loop``) runs the whole transistor loop at tt
from preset codes in the track fast gear, with the controller's RTL in Icarus
through d_cosim. ``benches/loop.sp`` is its deck template, shared with the inlock
and agree benches. The template carries no measured number: the bench writes the
reference timing, the preset codes, the bias point and the tank's start into each
deck it runs. The steps are:

#. The DCO part is characterised at the corner, and the bias cell is settled from
   a supply ramp to give the deck's ``pbias`` and ``nbias``.
#. The bank tables give the PVT code (the table's centre), the acquisition code
   that leaves the tracking integral nearest 8 units, and the integral that puts
   the DCO at 2.000 GHz.
#. A probe runs the deck at those codes to its first compared edge. The divider
   is held for four reference cycles, and the DCO's frequency before the release
   is measured against the table at the held codes. The integral is moved by that
   offset.
#. The run's tracking flops start at the probe's whole units and hold them until
   the first clk125 edge, which comes with the first divided edge, so the probe's
   first edge holds for the run whatever the correction; the corrected integral
   takes over from that edge. One probe serves, as in the agree bench.
#. The reference's rising edges are moved so that the first compared edge lands
   44 ps late. The falling edges, and with them the release, stay where they were.
#. The controller is compiled with the presets (hold of four cycles, track fast
   gear), and the loop runs for 34 reference cycles after the release.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``start_phase_ps``
     - \|div − ref\| at the detector's inputs at the first compared edge
   * - ``final_phase_ps``
     - largest \|div − ref\| over the last 8 reference cycles
   * - ``power_mw``
     - mean power of the five analog supplies over the last 16 reference cycles
   * - ``table_ghz``
     - the bank table at the held codes
   * - ``free_running_ghz``, ``free_running_offset_khz``
     - this run's DCO before the release, and its offset from ``table_ghz``
   * - ``preset_pvt``, ``preset_acq``, ``preset_integral``, ``preset_units``
     - the presets after the correction
   * - ``preset_error_khz``
     - the corrected presets' frequency against 2.000 GHz, by the table and the probe's offset
   * - ``held_units``, ``char_cpu_s``, ``spice_cpu_s``
     - the probe's whole units, which the run's flops hold until the first clk125 edge, and the CPU
       seconds of the characterisation and of the loop decks

The loop's waveform is ``loop/loop.txt`` in the bench's folder, and
``loop/loop_phase.txt`` lists the error at each compared edge. ``make plot-loop``
draws the sign-off run's.

In-lock bench
-------------

The in-lock bench starts the whole transistor loop in lock at every corner and
runs it for ten reference cycles. It takes its presets and its first edge from
a probe of its own deck as the loop bench does, with the divider held for
one cycle, and places the reference so that the first compared edge is 5 ps off
(early or late, whichever needs the smaller shift). The deck starts at the
corner's own operating point: the bias point settled at the corner and the tank's
common mode in oscillation from the bench's own characterisation.

Besides the count, the correction's sign and the duty cycle at the sampling
switches, it prints ``max_phase_ps``, the largest \|div − ref\| from the first
compared edge through the tenth reference cycle after it, the preset's frequency
error against 2.000 GHz after the correction (``preset_error_khz``) and the
free-running offset from the tables (``free_running_offset_khz``).

In-lock phase limit
~~~~~~~~~~~~~~~~~~~

The ``inlock_phase`` row holds ``max_phase_ps`` to at most 11.6 ps. A loop started
5 ps off on frequency slews to zero and then sits in the track fast gear's limit
cycle. A bang-bang loop whose kick lands D cycles after its decision swings
(2D + 1) kicks peak to peak, and the track fast gear has D = 1, so 3 kicks. Its
kick is Kp = 2 units, which at the largest tracking unit that the rows allow
(137.5 kHz) moves the phase by

   2 × 137.5 kHz / 2 GHz × 16 ns = 2.2 ps a reference cycle.

Three kicks are
6.6 ps peak to peak, and with the 5 ps step the error stays within
5 + 6.6 = 11.6 ps. A run whose tables miss its DCO drifts out of that band within
the ten cycles, which is what the row is for.

Settling bench
--------------

The settling bench (``python3 -m thiloq.settle``) closes the loop around the
Verilog-A DCO and the XSPICE divider, both fitted to the bench's own DCO and
divider parts at the corner, with refbuf and bbpd as transistors and the
controller's RTL through d_cosim. It starts 45 ps off in the track fast gear with
the divider held for four cycles, and runs 310 reference cycles from the first
compared edge, about 5 µs. The controller's wrapper (``benches/settle_ctrl.sv``)
brings its gear and ``locked`` out through a dac_bridge, so the deck's waveform
holds the gear of every cycle.

In the model the loop shifts to track mid at cycle 129 to 178 and to the dither
gear at cycle 194 to 243 from such starts, and is within 0.5 ps of zero 64 cycles
later. The bench prints the gear at the start and the end, each shift's cycle
(``gear_mid_cycle``, ``gear_fine_cycle``), the number of falls to a coarser gear
and the cycle from which ``locked`` holds. ``final_phase_ps`` is the largest
\|div − ref\| over the last 8 compared cycles, and each of those cycles must be in
the dither gear: when one is not, or the run never reached that gear, the bench
stops with the gear trace and a non-zero exit, so ``lock_settle`` fails.

Agreement bench
---------------

The agreement bench (``python3 -m thiloq.agree``) runs the whole transistor loop
and the model from the same presets in the track fast gear and compares their
phase errors edge by edge. It starts as the loop bench does, 44 ps off with the
divider held for four cycles, and compares 34 cycles after the start edge. Its
characterisation gives the DCO and divider parts and the detector's nominal
offset. A 32 ns run at the tables' presets gives the tables' offset from the
loop's DCO (``dco_table_offset_khz``) and picks the banks, and a probe to the first
compared edge at those banks gives the frequency before the release and the
start.

The model's DCO is then fitted to the transistor DCO's frequency. Over cycles in
which both runs apply the same tracking codes, the two differ only by their DCOs'
frequencies, so the model's extra capacitance is set by least squares on the
phase error over the leading stretch of identical codes, at most its first 8
cycles, in which both runs kick the same way. The crossing near cycle 20, the
overshoot and the limit cycle after it are then predicted, not fitted. The bench
prints the fit's residual (``dco_fit_rms_ps``, ``dco_fit_max_ps``) and the model's
trim, and fails when the stretch is shorter than 4 cycles, where the runs part on
gain or latency before a frequency can be read. ``error_pct`` is the largest gap
between the two phase-error sequences over every compared edge, as a share of the
start. From a 44 ps start a single differing decision splits the runs by
2 Kp, about 4 ps or 9 % of the start.

Figures
-------

The runs below are ``signoff sim`` runs of the benches on the schematic, with the
controller of 3f13c2c. The tables' offset is the deck's free-running DCO less the
bank table at the held codes.

.. list-table::
   :header-rows: 1

   * - Run
     - Bias current in the fixture
     - Tables' offset from the deck's DCO
     - Probes
     - Start
     - Result
   * - loop, tt
     - 100.01 µA
     - +119.8 kHz at 4 units, +112.1 kHz at 6 units
     - 2
     - 45.02 ps
     - ``final_phase_ps`` 3.26 ps, ``power_mw`` 12.09 mW
   * - inlock, tt
     - 100.01 µA
     - +101.3 kHz at 4 units, +97.1 kHz at 5 units
     - 2
     - −4.78 ps
     - ``max_phase_ps`` 4.99 ps
   * - inlock, ss
     - 94.99 µA
     - +76.6 kHz at 2 units
     - 1
     - +4.58 ps
     - ``max_phase_ps`` 5.40 ps

The loop at tt crossed zero at cycle 19 and reached −5.43 ps at cycle 20. In the sign-off
run of e5c4383, before the bias cell fed the fixture, the in-lock run at ss was
preset from the tables alone and drifted from 4.9 to −62.5 ps over its ten cycles.
