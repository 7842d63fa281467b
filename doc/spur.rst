Reference spur bench
====================

The reference spur is the pair of sidebands 62.5 MHz either side of the 2 GHz
carrier. In lock the controller moves the tracking code on clk125, twice a
reference cycle, so any difference between the two 8 ns slots of a cycle
modulates the DCO at 62.5 MHz. That difference comes from the code itself (the
MASH-2's pattern and the bang-bang kick) and from the 16 tracking flops, whose
clock and switching kick the tank. The whole transistor loop runs only 34
reference cycles at tt, far too short for a spectrum, so the spur bench
(``python3 -m thiloq.spur``) takes the code sequence from the edge-by-edge model
and plays it into the transistor DCO core.

The row ``ref_spur`` holds ``spur.ref_spur_dbc`` to the specification's limit at
every corner, and ``ref_spur_stretch`` prints it against the stretch limit.

How the bench runs
------------------

Everything behind the figure is simulated in the bench's own folder at its
corner, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``:

#. The DCO and divider parts are characterised with the ``thiloq.characterise``
   functions. The four pushing runs are left out, because a noiseless model run
   uses neither pushing. The detector is left out too, since its offset only
   moves the phase at which the loop settles, not its codes.
#. The model starts in the dither gear at the presets that the settle and
   in-lock benches use (the table's centre PVT code, the acquisition code that
   leaves the tracking integral nearest 8 units, and the integral that puts the
   DCO at 2.000 GHz). It runs noiseless for 512 reference cycles, and then the
   bench takes 41 clk125 rises with the fall before each, and the tracking code
   that the dco_core flops take at each rise. Every cycle must stay in the
   dither gear, and the PVT and acquisition codes must not move.
#. The transistor deck is the characterisation's DCO fixture: the core, the
   coil's pi model, the bias cell feeding ``ib``, and the top level's tank loads
   (wire estimates, the divider's input stage and the clock buffer with its
   sampling switches). It runs with the characterisation's options
   (``xtrtol=7``, trapezoidal rule, a fixed 8 ps maximum step).
#. The codes reach the core as they do in the loop deck. Each trk line is a kit
   inverter whose input has 50 ps edges, and it changes 110 ps after the clk125
   fall before the rise that takes it, which are the controller's d_cosim and
   bridge delays. The PVT and acquisition lines are held by their inverters.
   clk125 is a kit inverter driven with 50 ps edges at the model's own clk125
   times. The core starts at the tank's common mode in oscillation, with its
   flops holding the first code.
#. A 10 ns slice of the deck runs first. The bench counts the deck's MOS devices
   and prints the time the whole 320 ns will take. The whole deck then runs, and
   at each clk125 rise the trk lines must hold the model's code for that rise, or
   the bench stops.
#. The spectrum is taken, and the bench prints the figures below.

Spectrum
--------

The figure is taken on the differential tank voltage. That is the node whose
capacitance the codes switch, and it carries both the phase and the amplitude
modulation. The clock buffer limits, so its output keeps only the phase
modulation. The bench prints the buffer's figure too (``ref_spur_buffer_dbc``),
from its own outputs at the sampling switches, as a check.

The first reference period (16 ns) is discarded. The core reaches its amplitude
and frequency within about 4 ns from its start in oscillation, and the amplitude
then drifts by about 0.2 % over the record, which stays within a bin or two of
the carrier.

The record is 19 reference periods (304 ns), the shortest whole number of
periods that holds 300 ns. The resolution is then 1/304 ns = 3.29 MHz, and
62.5 MHz is exactly 19 bins, so a carrier that falls between two bins puts its
sidebands between two bins by the same fraction. The window's scalloping then
cancels in the ratio, and both sidebands are read at exactly 19 bins from the
carrier's largest bin.

ngspice's output points are not uniform even with a fixed maximum step, since
the solver shortens the step at clock and code edges. The record is resampled
onto a uniform 8 ps grid (38000 points) by a cubic spline through ngspice's own
points. Linear interpolation, which is what ngspice's ``interp`` option does,
errs by about (ωh)²/8 on a 2 GHz sine at 8 ps steps, near −58 dB, in a pattern
that follows the step sizes and so the clock. The cubic's error is near
(ωh)⁴/384, about −130 dB.

The window is the periodic 4-term Blackman-Harris. Its sidelobes are at −92 dB
and fall further away from the main lobe, which is ±4 bins (±13 MHz) wide. The
bench prints ``window_leakage_dbc``, the largest level the window lets the
carrier leave 19 bins away, with the carrier anywhere within half a bin of a
bin: −121.7 dB. That is 25 dB below the lowest sideband measured (at ff), so the
carrier's leakage does not set the figure.

The code's modulation also has lines near 62.5 MHz. At tt the code nearly
repeats every 8 slots, so its strongest lines lie 15.6 MHz apart, more than 4 bins
from the 62.5 MHz bin. At ss the pattern does not repeat within the record, so its
modulation spreads over the bins around 62.5 MHz at about −70 dBc each, and the
62.5 MHz bin reads the part that lies within the window's noise bandwidth
(2 bins, 6.6 MHz). Only a longer record could narrow that.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``ref_spur_dbc``
     - the larger of the two sidebands at ±62.5 MHz, against the carrier
   * - ``ref_spur_lower_dbc``, ``ref_spur_upper_dbc``
     - each sideband
   * - ``ref_spur_buffer_dbc``
     - the larger sideband at the buffer's outputs, a check
   * - ``carrier_ghz``, ``carrier_amp_v``, ``carrier_amp_change_pct``
     - the carrier's frequency over the record from its zero crossings, its
       peak differential amplitude in the record's first period, and the
       amplitude's change to the last period
   * - ``resolution_mhz``, ``record_ns``, ``settle_ns``, ``window_leakage_dbc``
     - the spectrum's settings, as above
   * - ``code_min``, ``code_max``, ``code_mean``, ``preset_units``, ``codes_applied``
     - the code sequence, the model's preset in tracking units and the clk125
       rises whose code was checked in the deck
   * - ``model_phase_pp_ps``
     - the model's phase error over the sequence, which shows it in lock
   * - ``deck_devices``, ``slice_cpu_s``, ``estimate_cpu_s``, ``spice_cpu_s``, ``char_cpu_s``, ``bench_cpu_s``
     - the deck's MOS devices, and CPU seconds of the slice, the estimate from
       it, the whole deck, the characterisation and the bench

Results
-------

The figures below come from the spur bench of the sign-off run that ``.ci/run``
made on a clean clone of commit ce8d9c9, on the extracted core (the layout's
netlist with its parallel fingers merged), the core driven by the model's codes.
The three corners ran beside the rest of the sign-off run.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``ref_spur_dbc``
     - Lower, upper
     - Buffer
     - Carrier
     - Codes (preset)
     - Bench CPU
   * - tt
     - −86.8
     - −87.3, −86.8
     - −87.5
     - 2.0001 GHz
     - 3 to 4 (3.38)
     - 9.8 min
   * - ss
     - −73.2
     - −74.0, −73.2
     - −73.3
     - 2.0001 GHz
     - 5 to 7 (5.85)
     - 9.1 min
   * - ff
     - −70.9
     - −70.9, −71.1
     - −70.9
     - 2.0000 GHz
     - 10 to 11 (10.26)
     - 10.1 min

Each bench's CPU splits into 2.9 to 3.4 minutes of characterisation, a third of
a minute for the slice, and 5.8 to 6.7 minutes for the 320 ns deck of 347 MOS
devices, under the load of the whole sign-off run. The window lets the carrier
leak −121.7 dB into the 62.5 MHz bins, 34 dB below the lowest sideband measured.
The run of c809dde, on the core before each tail row got its full-length
substrate tie (which moved no tank capacitance in the extraction), gave −70.8,
−71.1 and −68.8 dBc from presets of 3.40, 5.86 and 10.30 units. What moved the
tt bin by 16 dB between the two runs has not been found; the figure is the level
of one 3.3 MHz bin, which holds the dither's shaped noise as well as a line.

On the schematic (commit ada11bc, before the drawing) the same bench gave −81.5,
−71.8 and −96.9 dBc at tt, ss and ff. The drawn core's sideband in the run of
ce8d9c9 is higher at ff and lower at tt and ss. The two runs played different
code sequences (the presets moved with the drawn banks), so they do not compare like for like, and the split between the
codes' own content and the flops' coupling on the drawn core has not been
measured.

The code's own part of the spur can be checked by hand. A code whose record
holds a part of a units at 62.5 MHz (the mean of the codes with every second slot
negated) moves the frequency by a square wave of ±a units. Its fundamental is
(4/π) a times the unit, and each sideband is half the modulation index, that
fundamental over 62.5 MHz. On the schematic the ss record held a = 0.21 units at
the run's 121 kHz unit, which gives −71.7 dBc against the −71.8 dBc measured.
The worst code, one that alternates between two neighbouring units every slot
(a = 0.5 at a target fraction of one half), gives about −63 dBc at the largest
unit that the dco rows allow (137.5 kHz).
