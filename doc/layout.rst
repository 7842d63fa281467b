DCO core layout
===============

``layout/dco_core.py`` draws ``dco_core`` from the kit's PCells (nmos, pmos,
cmim, rhigh, rppd, ptap1, ntap1) and two kit standard cells (sg13g2_inv_1 and
sg13g2_buf_4), and draws the wires between them as plain boxes. KLayout runs it
(``make layout``), and the result is ``build/gds/dco_core.gds``. The coil is not
drawn: it stays a pi model outside the cell, on the ``tank_p`` and ``tank_n``
pins at the bottom of the tank buses.

.. image:: dco_core_layout.png

Floorplan
---------

The tank is symmetric about a vertical axis. Two TopMetal2 buses, ``tank_p`` on
the left and ``tank_n`` on the right, run the height of the cell. They are 10 µm
wide, because at the coil end they carry the whole tank current, about 43 mA rms
at tt (0.76 V peak across 6.3 pF at 2 GHz) and 50 mA at ff, so about 5 mA rms a µm
of width. Every capacitor of the tank sits under its bus and climbs into it
through TopVia2, and each bank bit is a row with one capacitor on each side of
the axis and its switch on the axis.

From the bottom up:

.. list-table::
   :header-rows: 1

   * - Region
     - Contents
   * - Filter
     - The tail gate's 64 pF, nine 68.665 µm MIMs under one ground plate, their
       tops joined on TopMetal2; the 250 kΩ filter resistor beside them
   * - Bias row
     - The tail's reference device, ``tail_fast``'s switch, the NMOS gate
       replica and its PMOS mirror in one row, with their tracks on Metal3
   * - Coupling capacitors
     - The two 4 pF MIMs that couple the NMOS gates, under the buses, with the
       5 kΩ gate resistors and the replica's 0.6 pF beside them
   * - Tail
     - The 1360 µm tail in ten rows of 68 fingers, its drains up to the pair's
       sources on four Metal3 lines, its gates on three Metal4 lines; a substrate
       tie runs the length of each row under its ground line, beside one at each
       end
   * - Pair
     - NMOS row, then a Metal3 band (``tank_p``) under a Metal4 band
       (``tank_n``) that reach the buses, then the PMOS row turned over. Each
       row holds the left and right devices as A B B A, each half 32 (PMOS) or
       16 (NMOS) fingers, so the two devices share one centroid. Drains and the
       cross-coupled PMOS gates reach the bands on Metal3 risers for ``tank_p``
       and Metal4 risers for ``tank_n``, so the two nets never cross on one layer
   * - Fixed capacitors
     - Two 35.8 µm MIMs between the buses, one above the other and turned about
       the axis; each bottom plate climbs into the nearer bus and each top plate
       reaches the far bus on a 25 µm TopMetal1 strap
   * - PVT bank
     - Bits 4 to 0, capacitors under the buses 50 µm from the axis, the switch,
       the plate-bias inverter and the two plate resistors between them
   * - Acquisition bank
     - Bits 4 to 0, with the buses stepped in to 12 µm from the axis
   * - Tracking cells
     - 16 copies of one cell in a column, ``trk0`` at the bottom to ``trk15`` at
       the top, the order of the thermometer code
   * - Clock buffer
     - The kit buffer that drives the cells' clock on a Metal4 trunk

The PVT bank's switches are up to 65 µm wide, so its capacitors sit 50 µm from
the axis. The acquisition and tracking rows have small switches, and there the
buses step in to 12 µm from the axis, which keeps each plate's wire to its switch
to a few µm. A plate's wiring to ground adds to the off-state capacitance of its
bit and not to the on-state, so long plate wires shrink the small bits' steps
most (``doc/failures.rst``, "DCO core layout").

A tracking cell holds its two 1.815 µm MIMs under the buses, the 1.49 µm bridge
on the axis, the switch, the flop and its inverters in one row above them with
their gate nets on Metal3 tracks below the row and their drains and sources on
tracks above it, and the two 35 µm plate resistors running outwards from the
capacitors.

Ground runs on a Metal3 trunk 70 µm left of the axis and the supply on a Metal4
trunk 70 µm right of it. The control pins (``pvt4`` to ``pvt0`` and ``acq4`` to
``acq0`` on Metal4, ``trk0`` to ``trk15`` on Metal5) end at the left edge of the
cell. ``vss``, ``vdd``, ``ib``, ``tail_fast``, ``clk125``, ``tank_p`` and
``tank_n`` are labelled on their metal inside the cell.

Extraction
----------

``signoff extract`` runs Magic on the GDS and matches it to
``circuits/dco_core.sp``. Magic writes one transistor for every gate finger,
1410 of them, where the schematic has 237 devices, and each one costs the long
loop transients time. ``tools/merge_fingers.py`` merges the parallel fingers of
each device, keeps every extracted capacitor, and names each merged device after
the schematic instance that it matches (model, nets and size), with its drain
and source in the schematic's order, so that the benches probe the extracted
core as they probe the schematic. ``signoff/dco_core.toml`` and the ``dco_core``
entry of ``signoff/thiloq.toml`` sign off on that netlist
(``build/extracted/dco_core_merged.spice``), which ``signoff`` checks against the
schematic and against Magic's capacitance.

The extraction is capacitance only. The cell's wiring adds about 3.3 pF in all,
of which about 250 fF sits on each tank node (to ground, to the supply and
between the two), in place of the 40 fF a side that the schematic carried as an
estimate before the drawing.

Checks
------

``signoff run signoff/dco_core.toml`` runs the kit's KLayout DRC deck, LVS by
Magic and Netgen, the extraction, and the ``core`` bench (``benches/core.sp``):
the extracted core with the coil's pi model, the bias cell feeding ``ib`` with a
fifth of its current taken away, every bank bit in, and the top level's tank
loads, from rest. ``core_startup`` holds its peak differential amplitude to at
least 0.5 V at tt, ss and ff. The planted layout fault
(``tests/faults/tracking_mim_half_area.patch``) draws every tracking cell's right
MIM at half its area, and LVS must refuse it.

The kit's rule LU.b puts every part of N+ Activ outside NWell within 20 µm of a
substrate tie. The deck's own check of it, which ``signoff`` runs, flags only an
N+ region that lies wholly beyond 20 µm of a tie, so a long row with ties at its
ends alone passes there while its middle breaks the rule. No step of CI checks
LU.b for every part of the N+ Activ. A hand run on the GDS of this drawing,
which grew the ties in steps of 0.25 µm with KLayout's region functions, found
every part of the N+ Activ outside NWell within 13.5 µm of a substrate tie (the
farthest in the PVT bank's largest switch), and every part of the P+ Activ inside
NWell within 20 µm of a well tie (LU.a).
