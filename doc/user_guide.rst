User guide
==========

The generators draw each cell on the kit's SG13_dev PCells, write its schematic from the same
parameter set through a jinja2 template, and write a sidecar record (JSON) that tells the
geometry check and any placer what the cell contains. ``make`` draws every library cell into
``build/`` in one KLayout run. You can draw other sizes from the command line.

Drawing cells
-------------

Every generator has the same entry points:

.. list-table::
   :header-rows: 1

   * - function
     - returns
   * - ``parameters(size, **overrides)``
     - the checked parameter values of a library size or of your own
   * - ``schematic(values)``
     - the subcircuit's name and its ``.subckt`` text
   * - ``draw(canvas, values)``
     - the new cell, drawn into the canvas's layout, and its record

A ``Canvas`` (``ametripler.layout``) holds one KLayout layout with the kit's PCell library.
``canvas.open(name)`` gives a ``Drawing`` of a new cell in that layout, with methods for boxes,
via stacks, pins, kit PCells and placed child cells (``insert``). Kit PCell parameters are given as
strings (``w="2u"``), except those that the PCell declares as integers (``Nx``, ``nr_r``),
which must be Python integers. The kit's inductor code fails on ``nr_r="2"``, so the driver
refuses it. A PCell can be placed turned by 90, 180 or 270 degrees. A block generator therefore
calls the primitive generators on its own canvas and places the cells they return. The kit's
PCell variants stay apart in one layout (a second npn13G2 variant is written as
``npn13G2$1``), which would not hold if cells were read back from separate GDS files that
all name their variant ``npn13G2``.

The runner draws a list of cells in one KLayout run and writes each cell's files::

    python3 -m ametripler.draw hbt_pair_s hbt_pair_l --build build
    python3 -m ametripler.draw --library --build build
    python3 -m ametripler.draw --list

For each cell it writes ``build/gds/NAME.gds`` (the cell and its subcells),
``build/spice/NAME.spice`` and ``build/sidecar/NAME.json``. Schematics are written outside
KLayout, because KLayout's own Python has no jinja2. The library is listed once, in
``ametripler/library.py``, and the Makefile takes its cell list from ``--list``. The
configuration ``signoff/primitives.toml`` lists the same cells, and a test holds the two lists
together. Each KLayout run gets its own temporary folder, because the kit's PCell library
writes its preprocessed modules under fixed names there and removes them, so two runs that
start together would otherwise race.

Each generator also runs alone from the command line, with a library size or its own values,
for example::

    python3 -m ametripler.primitives.mos_mirror m --build build
    python3 -m ametripler.primitives.guard_ring --name ring_test --tap ntap --width 6 \
        --height 3 --ring-width 1

Records
-------

A record is read from the drawn cell, not computed beside it. Its bounding box is the cell's
``dbbox()``, its pins are the labelled shapes on the pin layers, and device places come from
the placed instances. Every coordinate is rounded to the kit's 5 nm grid, and every key that
ends in ``_um`` holds a coordinate or a length in um. The ``geometry`` section is the one
exception. It says what the cell must hold, so it is computed from the generator's parameters
(see Geometry check).

.. list-table:: Pin entries
   :header-rows: 1

   * - key
     - content
   * - ``name``
     - the label
   * - ``layer``
     - the metal that carries it
   * - ``box_um``
     - left, bottom, right, top
   * - ``side``
     - ``left``, ``right``, ``bottom`` or ``top``: the side of the cell nearest to the pin

A pin equally near two sides (the end of a bus in a corner of the cell) takes the side that
its generator declares in ``Drawing.pin``. Without a declaration such a pin is refused, and a
declaration that does not name a nearest side is refused too. Buses that other cells connect
to reach both ends of the cell and carry a pin at each end.

HBT pair
--------

``hbt_pair`` places npn13G2 unit devices of even Nx in one row, in a mirror-symmetric common
centroid order with one dummy at each end. Each unit keeps the substrate ring that its PCell
draws. Neighbouring rings overlap exactly, and every ring is contacted and strapped on Metal1 to
``vss``. Collectors and bases leave their bars on Metal2 straps to Metal3 buses above and below
the row. The emitters join two Metal3 buses that run through the middle of the row. Every bus
runs the whole width of the cell and has a pin at both ends, and the ``vss`` ring has a pin in
both bottom corners. The dummies have collector, base and emitter tied to ``vss``.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - description
   * - ``c_a``, ``b_a``, ``e_a``
     - Metal3
     - collector, base and emitter of side A
   * - ``c_b``, ``b_b``, ``e_b``
     - Metal3
     - collector, base and emitter of side B
   * - ``vss``
     - Metal1
     - substrate rings, dummies and the bulk terminal of every device

To draw a pair, run the generator with a library size or your own counts::

    python3 -m ametripler.primitives.hbt_pair l --build build
    python3 -m ametripler.primitives.hbt_pair --name hbt_pair_ratio --units-a 2 --units-b 4 --nx 2

This command hands its one cell to the runner, which writes the same three files. Add
``--schematic-only`` to skip KLayout. Nx must be even and at most 10, because the kit's
model scales with Nx alone (0.9 um of emitter a stripe) and the half-emitter fault halves it.
Two odd unit counts have no mirror-symmetric order and are refused.

The sidecar record holds the order of the units (``pattern``, with D for a dummy), the unit
pitch, the mirror axis, each device with its side, origin and drawn box, and the pins. The
mirror axis is the centre of the row of placed units, taken from their drawn boxes.

.. list-table:: Library sizes, from ``signoff run signoff/primitives.toml`` in CI
   :header-rows: 1

   * - cell
     - units a side
     - order
     - area
     - wiring capacitance
   * - ``hbt_pair_s``
     - 2
     - DABBAD
     - 604 um2
     - 44.9 fF
   * - ``hbt_pair_m``
     - 4
     - DABABBABAD
     - 999 um2
     - 78.9 fF
   * - ``hbt_pair_l``
     - 8
     - DABABABABBABABABAD
     - 1789 um2
     - 146.8 fF

All three pass the kit's DRC deck, LVS and extraction in that run. The configuration keeps the
sign-off's default capacitance-only extraction, so no wire resistance is extracted.

MOS mirror
----------

``mos_mirror`` draws an sg13_lv current mirror as one row of identical unit transistors from
the kit's ``nmos`` or ``pmos`` PCell (models ``sg13_lv_nmos`` and ``sg13_lv_pmos``). The
reference units (A in the pattern) and the output units (B) are interleaved in the
mirror-symmetric order that ``hbt_pair`` uses, with one dummy at each end, so both sides share
one centroid. Every unit has two fingers with its drain in the middle and its sources at both
ends. A poly bar above the fingers joins the two gates of a unit, and one Metal1 strip over the
bars joins the gates of all active units. Each drain leaves on a Metal2 strap. Reference
drains run up to the ``ref`` bus and are contacted to the gate strip on the way, and output
drains run down to the ``out`` bus. The sources run down on Metal1 to a closed tap ring around
the row, which is the rail. An nmos mirror has a ptap ring (Activ under a pSD ring), and a pmos
mirror has an ntap ring inside one NWell that covers the ring and the row. The dummies have
gate, drain and source tied to the ring.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - description
   * - ``ref``
     - Metal2
     - reference drain and every active gate, the input of the mirror
   * - ``out``
     - Metal2
     - output drains
   * - ``vss`` (nmos) or ``vdd`` (pmos)
     - Metal1
     - tap ring, sources, dummies and the bulk terminal of every device

The buses run the whole width of the cell with a pin at both ends, and the rail has a pin in
both bottom corners of the ring. To draw a mirror, run the generator with a library size or
your own values::

    python3 -m ametripler.primitives.mos_mirror m --build build
    python3 -m ametripler.primitives.mos_mirror --name mirror_test --type pmos \
        --units-ref 2 --units-out 6 --w 4 --l 2

The unit is 4 um wide in two fingers of 2 um and 2 um long. Each finger must be at least
0.3 um wide in whole 10 nm, because the PCell draws no contacts on other narrow fingers, and
the length must be at least 0.13 um on the 5 nm grid. The reference has two units, because one
unit a side has no mirror-symmetric order for 1:1 (two odd counts are refused), and with two
reference units every ratio 1:N has one. The long channel is the architecture's choice for the
bias mirrors. At 10 uA a unit and 27 C the reference drain sits at 0.40 V (nmos) or 0.68 V
below ``vdd`` (pmos), which leaves room on 1.08 V at the slow corner. Note that the sg13_lv nmos
keeps a high output conductance even at this length. A unit at 10 uA and 0.40 V has gds of
3.2 uS (0.32 per volt of its current), against 0.34 uS for a pmos unit. A circuit that uses an
nmos mirror must therefore hold its output drain within about 10 mV of the reference drain for
0.3 % of ratio error.

.. list-table:: Library sizes, from ``signoff run signoff/primitives.toml``
   :header-rows: 1

   * - cell
     - type
     - ratio
     - units (reference, output)
     - W / L of a unit
     - order
     - area
     - wiring capacitance
   * - ``mos_mirror_s``
     - nmos
     - 1:1
     - 2, 2
     - 4 um / 2 um
     - DABBAD
     - 252 um2
     - 16.9 fF
   * - ``mos_mirror_m``
     - pmos
     - 1:4
     - 2, 8
     - 4 um / 2 um
     - DBBABBBBABBD
     - 511 um2
     - 42.0 fF
   * - ``mos_mirror_l``
     - nmos
     - 1:8
     - 2, 16
     - 4 um / 2 um
     - DBBBBABBBBBBBBABBBBD
     - 817 um2
     - 69.5 fF

All three pass the kit's DRC deck, LVS and extraction in that run.

The sidecar record holds the parameters, the ratio, the unit order (``pattern``), the unit
pitch (5.76 um), each device with its side, origin and drawn box, and the pins. Its
``geometry`` section describes the row as meant, computed from the parameters and the pitch
and never read back from the drawing, so a unit that is drawn out of place shows against it.

.. list-table:: Geometry section of a mirror record
   :header-rows: 1

   * - entry
     - content
   * - ``pairs``
     - one entry ``mirror``: a vertical axis at the centre of the row and the row's box, from
       the left dummy's PCell box to the right dummy's and up to the top of the gate bars. The
       layers compared are Activ, GatPoly and Cont, and for pmos also pSD and NWell.
   * - ``guard_rings``
     - one entry ``tap``: the ring's Activ band as outer and inner box, the row's box as the
       guarded region, and the layers Activ and pSD (nmos) or Activ (pmos)
   * - ``shields``
     - empty

The nmos PCell draws no nSD, because n+ is wherever pSD is absent, so nSD is not compared.
Metal1 is not listed for the ring, because the source straps divide its hole. In the built
cells the XOR of every compared layer with its mirror image about the recorded axis is zero
(``make geometry``). The kit PCells are not symmetric on every layer. The pmos PCell draws a
0.3 um square on Substrate under its right-hand source only, and the nmos PCell draws its
Metal1 and GatPoly pin shapes on the left-hand columns and the first finger only. Measured with
``ametripler.geometry.pair_xor`` about the recorded axis of the built cells, that leaves
2.16 um2 of Substrate in ``mos_mirror_m`` and 56.64 um2 of GatPoly pin shapes in
``mos_mirror_s``. Those layers are left out of the comparison.

Guard ring
----------

``guard_ring`` draws a closed ptap or ntap ring around an empty rectangular region whose lower
left corner is at the origin. The ring is an Activ band of the given width with a Metal1 band
of the same outline over it and rows of contacts along every side. A ptap ring lies in pSD,
which encloses the Activ by pSD.c1 (0.03 um). An ntap ring lies in an NWell ring, which encloses
the Activ by NW.e (0.24 um) and carries no pSD, so its Activ is N+. No nBuLay is drawn, so the
1 um ntap1 width that NBL.a asks of the kit's own tie does not apply. The implant or well layer
ends exactly at the region's edge, and nothing of the ring lies inside the region. A device
that you place in the region must keep the kit's spacing to the ring itself.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - description
   * - ``vss``
     - Metal1
     - ptap ring, which is the substrate node, with pins half way up the left and right sides
   * - ``vdd``
     - Metal1
     - ntap ring and the NWell under it, with pins half way up the left and right sides

The parameters are the tap (``ptap`` or ``ntap``), the region's ``width`` and ``height`` and
the ``ring_width`` of the Activ band, all in um on the 5 nm grid. Every limit comes from the
kit's rule values. The ring must be at least 0.3 um wide, which is one contact (Cnt.a) with
its Activ enclosure (Cnt.c) on both sides. A ptap region must be at least 0.31 um on a side
(pSD.b) and 0.25 um2 in area (pSD.l). An ntap region must be at least 0.62 um on a side (NW.b).
The band holds as many contact rows at the Cnt.b pitch as fit, up to four (Cnt.b1 applies to
larger arrays), centred across the band. The rows of the top and bottom sides run the whole
length of the band, and those of the left and right sides stop one Cnt.b short of them.

To draw a ring, run the generator with a library size or your own values::

    python3 -m ametripler.primitives.guard_ring m --build build
    python3 -m ametripler.primitives.guard_ring --name ring_test --tap ntap --width 6 \
        --height 3 --ring-width 1

The schematic is a subcircuit with the one port and no device, because the sign-off's LVS
takes ptap1 and ntap1 as wires.

.. list-table:: Library sizes, from ``signoff run signoff/primitives.toml``
   :header-rows: 1

   * - cell
     - tap
     - region (um)
     - ring width (um)
     - contact rows
     - contacts
     - area
     - wiring capacitance
   * - ``guard_ring_s``
     - ptap
     - 10 x 10
     - 0.5
     - 1
     - 124
     - 123.65 um2
     - 0 fF
   * - ``guard_ring_m``
     - ntap
     - 20 x 20
     - 1.0
     - 3
     - 756
     - 527.16 um2
     - 6.02 fF
   * - ``guard_ring_l``
     - ptap
     - 40 x 40
     - 1.0
     - 3
     - 1440
     - 1774.10 um2
     - 0 fF

``guard_ring_s`` is a light substrate ring with a single contact row, for one small device.
``guard_ring_m`` is the ntap size, with three rows to keep the well's contact resistance low
around a 20 um region. ``guard_ring_l`` surrounds the largest region. A device in its middle
lies about 20 um from the ring, which is the LU.b limit from N+Activ to a substrate tie, so a
larger region needs ties of its own inside.

The sidecar record holds the parameters, the pins and a ``ring`` entry with the tap, the port,
the ring width, the number of contact rows across the band and the number of contacts. Its
``geometry`` section holds one guard ring named ``ring``. Its layers are Activ, pSD or NWell,
and Metal1, each of which must be a closed ring. ``outer_um`` and ``inner_um`` are the edges of
the Activ band, which the implant or well and the Metal1 cover, and ``region_um`` is the
region. Unlike the rest of the record, these entries are computed from the parameters and not
read from the drawing, so a side that the generator fails to draw is still listed.

In that run all three pass drc and pex. Lvs fails all three in no
measurable time with "the schematic holds no device", and its run folder holds no netgen log.
A schematic that lists a ptap1 is refused the same way. Magic's netlist of a ptap ring is the bare subcircuit with its
``vss`` port, because the ring is itself the substrate node. That of the ntap ring holds the
``vdd`` port and one 6.02 fF capacitor to the substrate, which Magic leaves as a node of its
own and ``signoff`` names ``untied_substrate`` and ties to ground. The lvs rows stay in
``signoff/pending`` as a fault of the tool. Until it compares such cells,
``tests/test_guard_ring.py`` checks that each ring is one Metal1 net under both pins, that every
contact lies on Activ and Metal1, and ``make geometry`` that each recorded layer covers the whole band.

Transformer
-----------

``transformer`` places two single-turn inductor2 windings, the primary and the secondary, in
one of two arrangements. Both are mirror symmetric about the vertical axis at x = 0, and no
instance is mirrored. A winding with more turns is refused, because the PCell's crossings put
TopMetal1 on one side of each crossing only and would break the symmetry.

- ``side``: two equal windings side by side, both upright, with 5 um between their IND markers.
  The leads of both leave at the bottom on TopMetal2.
- ``nested``: the secondary inside the primary, concentric, turned by 180 degrees. Its TopMetal2
  leads end inside the primary's hole and go down through TopVia2 to TopMetal1 wires, which
  pass under the primary's turn to the top of the cell.

A substrate ring (Activ, pSD, Cont and Metal1, 0.8 um wide) runs 2 um outside the markers and
ties the substrate terminal of both windings to ``vss``. The leads cross the ring and end 2 um
beyond it. No metal of the generator's own lies inside a marker of a ``side`` cell, because the
kit's LVS deck measures w, s, d and nr_r from all TopMetal2 inside the marker.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - description
   * - ``p1``, ``p2``
     - TopMetal2
     - LA and LB of the primary, at the bottom
   * - ``s1``, ``s2``
     - TopMetal2 (``side``), TopMetal1 (``nested``)
     - LA and LB of the secondary, at the bottom (``side``) or the top (``nested``)
   * - ``vss``
     - Metal1
     - substrate ring, pins at the left and the right

The parameters are the arrangement and, for each winding, w, s and d in um and nr_r. Lengths
must be whole 10 nm steps, so that the PCell's half widths stay on the 5 nm grid. The generator
refuses a d below the kit's minimum for w and s (the PCell would raise it to a value off the
grid), a marker (d + 2 w + 60 um) of 400 um or more (the kit's limit on a nofill area, GFil.i),
unequal ``side`` windings, and a ``nested`` primary whose turn starts less than 2 um (TopMetal2
space) beyond the ends of the secondary's leads. The secondary's leads run 31 um past its turn,
so the primary's d must be at least the secondary's d plus twice its w plus 66 um.

The schematic lists each winding as ``inductor2`` with its nodes from left to right as drawn,
which is the order in which the kit's deck numbers the terminals, and ``vss`` as the substrate
node. The record holds the arrangement, the mirror axis, the windings as placed (PCell, w, s,
d, nr_r, origin, rotation and mirror, with the geometry in the PCell's own frame), the IND
marker of each winding and the ring.

.. list-table:: Library sizes, from ``signoff run signoff/primitives.toml``
   :header-rows: 1

   * - cell
     - primary w / d (um)
     - secondary w / d (um)
     - size (um)
     - drc
     - lvs
   * - ``transformer_side_s``
     - 5 / 60
     - 5 / 60
     - 271.04 x 137.82
     - pass
     - pass
   * - ``transformer_side_m``
     - 8 / 110
     - 8 / 110
     - 383.04 x 193.82
     - pass
     - pass
   * - ``transformer_side_l``
     - 10 / 200
     - 10 / 200
     - 571.04 x 287.82
     - pass
     - pass
   * - ``transformer_nested_s``
     - 3 / 116
     - 3 / 40
     - 188.02 x 191.62
     - pass
     - fail
   * - ``transformer_nested_m``
     - 5 / 140
     - 5 / 60
     - 216.02 x 219.62
     - pass
     - fail
   * - ``transformer_nested_l``
     - 8 / 176
     - 8 / 90
     - 258.02 x 261.62
     - pass
     - fail

Every winding has s = 2.1 um and nr_r = 1. The nested cells fail LVS as expected: the kit's
deck takes all TopMetal1 and TopMetal2 inside the merged markers as one core and extracts one
inductor2 on the primary's leads, and the secondary's ports are lost. That failure stands as a
row in ``signoff/pending``. Every cell passes ``signoff``'s pex check with the project's own
extraction (see `Cells with kit inductors`_). The coupling factor of each size, from a Neumann
sum over the drawn centrelines, and the loss of its windings as coupled resonators are given in
the transformer study (``doc/transformer_study.rst``).

To draw a transformer, run the generator with a library size or your own windings::

    python3 -m ametripler.primitives.transformer nested_m --build build
    python3 -m ametripler.primitives.transformer --name tx_test --arrangement nested \
        --primary 5,2.1,140 --secondary 5,2.1,60

Shielded differential route
---------------------------

``diff_route`` draws two straight TopMetal1 wires, ``p`` and ``n``, between two TopMetal1 side
shields and over a Metal5 plane that spans the whole cell. One row of TopVia1 cuts runs along
the whole length of each side shield and stitches it to the plane, so the shields and the plane
are one net, ``vss``. Every wire and shield runs from x = 0 to the route's length, and the cell
holds no device. From the bottom up the route holds the lower shield, a space, ``p``, the gap,
``n``, a space and the upper shield.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - description
   * - ``p``, ``n``
     - TopMetal1
     - the signal wires, with a 2 um pin at the left and the right end of each
   * - ``vss``
     - TopMetal1
     - both side shields, with a 2 um pin at both ends of each, and the Metal5 plane through
       the TopVia1 rows

The parameters are the route's length, the wire width, the gap between ``p`` and ``n``, the
space from each wire to its shield and the shield width, all in um on the 5 nm grid. The
generator reads its least values from the kit's rule values: 1.64 um for the width and the
shield (TM1.a), 1.64 um for the gap and the space (TM1.b), and 4 um for the length (two pin
boxes). A TopVia1 row needs only 1.26 um of shield (a 0.42 um cut with 0.42 um of TopMetal1 on
each side), so TM1.a sets the shield's least width. Smaller, negative and off-grid values are
refused.

The routes of the tripler carry 8 GHz and 24 GHz differential signals, so the cell puts the
wires on TopMetal1 over a Metal5 plane. TopMetal1 is 2 um thick with 0.018 ohm a square, so a
2 um wire has 9 mohm/um, where a Metal5 wire of the same width has 44 mohm/um. The plane also lies
farther from the wires, with 0.85 um of oxide between Metal5 and TopMetal1 against 0.54 um
between Metal4 and Metal5. The kit's inductor leads are on TopMetal1 and TopMetal2, one via away.
At 24 GHz the skin depth of TopMetal1 is 0.62 um, so the AC resistance is higher than the DC
figure. Wires, gap, spaces and shields are all 2 um wide, which leaves 0.36 um of margin on
TM1.a and TM1.b and gives a route 14 um across.

.. list-table:: Library sizes, from ``signoff run signoff/primitives.toml``
   :header-rows: 1

   * - cell
     - length (um)
     - size (um)
     - wiring capacitance (fF)
     - drc
     - lvs
     - pex
   * - ``diff_route_s``
     - 50
     - 50 x 14
     - 40.52
     - pass
     - refused
     - pass
   * - ``diff_route_m``
     - 100
     - 100 x 14
     - 79.68
     - pass
     - refused
     - pass
   * - ``diff_route_l``
     - 200
     - 200 x 14
     - 157.99
     - pass
     - refused
     - pass

The kit's interconnect technology file for the typical corner gives TopMetal1 2.0 um thick and
Metal5 0.49 um thick in a 1.34 um oxide layer of relative permittivity 4.1, which puts the plane
h = 0.85 um below the wires. With w = t = s = 2 um and e = 4.1 e0 = 36.3 aF/um, the hand
estimate takes the plate and fringe formulas of Sakurai and Tamaru ("Simple formulas for two-
and three-dimensional capacitances", IEEE Transactions on Electron Devices, 1983) and plain
plates for the sidewalls.

.. list-table:: Hand estimate per um of route
   :header-rows: 1

   * - between
     - formula
     - aF/um
   * - wire and plane, plate and fringe
     - e (1.15 w/h + 2.80 (t/h)^0.222)
     - 221 (the plate e w/h alone is 85)
   * - wire and side shield
     - e t/s
     - 36
   * - ``p`` and ``n``
     - e t/s, plus the coplanar-strip fringe e K(k')/(2 K(k)) with k = s/(s + 2 w) through the
       oxide above
     - 36 + 28 = 65
   * - plane and substrate
     - the first formula for a 14 um plane with 5.09 um of oxide-equivalent height below Metal5
     - 175

.. list-table:: Capacitances of ``diff_route_s``, hand estimate against the extracted netlist
   :header-rows: 1

   * - between
     - hand (fF)
     - extracted (fF)
   * - ``p`` and ``vss``, ``n`` and ``vss``
     - 12.87 each
     - 12.10 each
   * - ``p`` and ``n``
     - 3.23
     - 3.47
   * - ``vss`` and substrate
     - 8.76
     - 12.56
   * - ``p`` and substrate, ``n`` and substrate
     - 0
     - 0.15 each
   * - total
     - 37.74
     - 40.52

The wire's capacitance to the plane and the shields is 6 % above the extraction. The plate
term alone would give 4.27 fF, a factor of 2.8 low. The hand estimate of the plane leaves out
the fringe of the TopMetal1 shields' outer edges to the substrate, which the extraction
includes. Each further 50 um of route adds 39.15 fF, that is 0.783 fF/um against 0.751 fF/um by
hand, and the two ends of the cell add 1.37 fF.

The odd-mode capacitance of one wire is C(p, vss) + 2 C(p, n), 387 aF/um by hand and 381 aF/um
from the extraction. In a uniform oxide the odd-mode impedance is the square root of 4.1
divided by the speed of light and that capacitance, 17.5 ohm, so the pair's differential
impedance is about 35 ohm. The wavelength in oxide at 24 GHz is 6.2 mm, so even the 200 um route
acts as a lumped element, and each wire adds about 0.38 fF/um of odd-mode capacitance, 0.12
pH/um of odd-mode inductance and 9 mohm/um of DC resistance to the circuit that it joins.

``signoff``'s drc and pex pass on all three cells. Its lvs refuses each cell before any match
with "the schematic holds no device", although the layout holds exactly the schematic's three
nets, and the refusal is listed in ``signoff/pending`` as a tool row. Magic joins the two labels
of ``p``, of ``n`` and the four of ``vss`` into one port each, warning that the ports are
electrically shorted, so pex accepts a port labelled more than once. The cell has no substrate
contact, and the extraction puts the substrate on a node of its own. A test stands in for lvs.
It extracts the drawn TopMetal1, TopVia1 and Metal5 of each built cell with KLayout and requires
exactly three nets, carrying ``p`` twice, ``n`` twice and ``vss`` four times. The plane is
solid, and ``signoff`` runs the density rules only on cells marked ``density = true``, so the
metal density is left to the block that places the route.

The record holds the parameters, the layers, the wire width, gap, space and shield width, both
wires and the ``geometry`` section with one shield entry (``route``) and one pair entry
(``wires``, mirrored about the route's centre line on TopMetal1, TopVia1 and Metal5), all computed from the
parameters rather than read from the drawing. Its ``route_um`` spans both wires, ``lower`` and
``upper`` are the side shields on TopMetal1 and ``below`` is the Metal5 plane, each over the
whole length. The ``removed_shield`` fault (``tests/faults/removed_shield.patch``) leaves the
upper shield undrawn apart from its two pin boxes. DRC and extraction still pass on the
faulted cells, and LVS, which would see the ``vss`` net split, does not run on a cell with no
device, so the geometry check is the one that catches it.

To draw a route, run the generator with a library size or your own values::

    python3 -m ametripler.primitives.diff_route l --build build
    python3 -m ametripler.primitives.diff_route --name diff_route_300 --length 300 --width 2 \
        --gap 2 --space 2 --shield 2

Pair bench
----------

The ``pair`` bench forces the same collector current (20 uA) into each side of ``hbt_pair_l``
and servos each base so that its collector sits at 0.9 V. The base drive is bounded by a tanh
because an unbounded servo starts the operating point far outside the HBT model's range, and
one mismatch sample of 40 then failed to converge. The post script (``benches/pair_post.py``)
fails the run when the two collector currents differ by more than 0.1 %, when a collector is
more than 10 mV away from its servo target, or when the ngspice output is missing or garbled.
It prints ``offset_mv``, the base voltage of side A less that of side B.

With 40 mismatch samples at tt, the sign-off run reads a mean of -0.22 mV and a sigma of
1.61 mV, so mean plus three sigma is 4.61 mV and mean minus three sigma is -5.05 mV. The
stretch row ``pair_offset`` (3 mV at three sigma) is missed. The kit's mismatch model gives every
npn13G2 instance the same area spread whatever its Nx, so the offset falls only with the number
of units. Scaling the measured sigma by the square root of the unit count, about 20 units a
side would be needed for 3 mV. The row bounds both tails (-3 to 3 mV), and both miss.

The figure is checked against a hand calculation in ``tests/test_pair_bench.py``. A pair of 2
and 4 units at equal collector currents must read VT ln 2, which is 17.93 mV at 27 C. The
schematic simulation reads 18.41 mV (2.7 % high, within the 5 % allowed), and -18.41 mV with
the sides swapped.

Mirror bench
------------

The ``mirror`` bench feeds 20 uA into the reference of each library mirror, from ``vdd`` into an
nmos reference and out of a pmos reference to ground. A unity-gain VCVS holds each output drain
at the voltage of its own reference drain, so the drains are at equal voltage, and a 0 V source
in each branch measures the current in the mirror's own sense. The deck is rendered from
``benches/mirror.sp.j2`` into ``build/benches/mirror.sp`` and takes its cells and ratios from the
generator. The post script (``benches/mirror_post.py``) divides each output current by its
reference current and prints ``ratio_s``, ``ratio_m`` and ``ratio_l``, each error against the
drawn ratio in percent (``error_pct_s`` and so on, signed), and ``ratio_error_pct``, the largest
magnitude of the three. It fails the run when the output is missing or garbled, a column is
missing, a current flows against the mirror's sense, or an output drain sits more than 1 mV
from its reference drain.

.. list-table:: ``ratio_error_pct`` on the extracted netlists, from ``signoff run signoff/primitives.toml``
   :header-rows: 1

   * - corner
     - ratio_error_pct
     - largest in
   * - tt
     - 0.0015 %
     - ``mos_mirror_m``
   * - slow
     - 0.0008 %
     - ``mos_mirror_m``
   * - fast
     - 0.0019 %
     - ``mos_mirror_m``

Every corner meets the row
``mirror_ratio`` (2 % at most). With identical units at equal drain voltage the only error
left is current that leaks past the drains, so the figure is far below the limit. The row
simulates no mismatch.

The figure is checked against a hand calculation in ``tests/test_mirror_bench.py``. The
schematic of the 1:4 pmos cell reads 3.99994 at tt. With every output drain raised by 0.1 V,
its error moves by -0.381 %, where the gds of one output unit (0.335 uS at 10.0 uA) predicts
-0.335 %. The test allows 25 % between the two, because gds rises as the source-drain voltage
falls.

Cells with kit inductors
------------------------

Magic cannot extract the kit's ``inductor2`` and ``inductor3`` PCells, so ``signoff`` takes
the netlist of a cell that holds one from ``build/pex/CELL.spice``, which the cell's
``extracted`` entry in ``signoff/primitives.toml`` names. ``make pex`` (part of ``make``)
writes it for every library cell whose layout holds a kit inductor and skips the others. You
can extract one cell by name::

    python3 -m ametripler.pex transformer_side_s --build build

A cell named on the command line that holds no kit inductor is refused.

The extraction reads the parameters w, s, d and nr_r of each inductor from the context records
that KLayout writes into the GDS, and checks them against the parameter label that the PCell
draws. It then writes a flattened copy of the cell in which every inductor is replaced by its
terminal shapes (LA and LB, and LC of an ``inductor3``, each on its own top metal) and by its
own coil metal (the PCell's TopMetal2, TopVia2 and TopMetal1), each with a label. The leads are
cut back 2 um from the pins and from any metal of the cell that lands on them, such as the
via pads of the nested transformer, so the coil stays a net of its own and does not join LA to
LB. Magic extracts the copy, capacitance only. The inductors go back in as subcircuit calls on
the nets of the pin labels, in the kit's terminal order with the substrate last, and with the
model's own capacitance switched off::

    xl1 la1 lb1 sub inductor2 w=2u s=2.1u d=25u nr_r=1 csub=0

Every capacitor on a coil net is moved to that coil's terminals in the proportions of the
model's shunt capacitors, so the coil's capacitance is counted once. An ``inductor2`` gives
half to each end. An ``inductor3`` gives cend/(2 cend + cctr) to LA and to LB and the rest to
LC, evaluated for its size (0.30, 0.40 and 0.30 at the default size). A capacitor between two
coils goes to every pair of their terminals, split the same way on both sides, and a part that
falls between two ends of one net is dropped. The gap at each lead end costs the coil about 2
um of lead, and Magic finds 0.1 to 0.6 fF across it to the pin, half of which becomes
capacitance between LA and LB.

The inductors are numbered from left to right. The two ends of an ``inductor2`` are listed from
left to right, as the kit's deck numbers them, so a coil turned by 180 degrees lists LB first.
An ``inductor3`` keeps LA, LC and LB. The ports follow the schematic's order, and a
net that only joins two coil terminals is named after the first of them (``xl1_lb``). The
netlist holds Magic's kit devices, the inductors and the wiring capacitors (``Cw``), and
nothing else, because ``signoff`` refuses any other element in an extracted netlist. A mutual
inductance between two coils is refused too (``tests/cases/transformer_coupled_pex.txt``).

The run fails when:

- the GDS has no PCell context for a cell named like a kit inductor,
- a parameter differs from the PCell's label by more than the label's rounding (0.05 um for w
  and s, 0.005 um for d, and exactly for nr_r),
- a terminal lands on no net, that is, it touches no port, no device and no other inductor,
- metal of the cell lands on a coil away from its pins, a lead cut reaches more than 10 um from
  its pin, the cut leaves a coil in pieces, or two coils touch,
- a coil net is missing from Magic's extraction or is one net with a terminal, a port, a device
  or another coil,
- the layout's ports differ from the schematic's,
- the cell holds an npn13G2, which Magic extracts with one unconnected emitter,
- Magic stops or writes no netlist.

``signoff`` asks for at least half of the capacitance that Magic finds in the flat layout.
Before the coils were carried, the netlists held the wiring outside the coils only, and the
``side`` cells failed that check. The ``nested`` cells failed too, because their turned
secondary listed LA first where the schematic lists LB first.

.. list-table:: Wiring capacitance, from ``make`` and ``signoff run signoff/primitives.toml``
   :header-rows: 1

   * - cell
     - Magic, flat layout (fF)
     - netlist without coils (fF)
     - netlist with coils (fF)
   * - ``transformer_side_s``
     - 10.45
     - 3.10
     - 41.50
   * - ``transformer_side_m``
     - 25.42
     - 4.09
     - 78.36
   * - ``transformer_side_l``
     - 51.32
     - 4.75
     - 142.29
   * - ``transformer_nested_s``
     - 9.28
     - 10.76
     - 54.05
   * - ``transformer_nested_m``
     - 17.89
     - 13.72
     - 73.84
   * - ``transformer_nested_l``
     - 35.19
     - 18.51
     - 107.90

Magic's flat figure is low because the kit's Magic rules read the PCell's nofill layers
(Metal1 to Metal5 and the top metals) as obstruction shapes, which take away the coil's fringe
capacitance to the substrate and leave only its area capacitance. A 100 by 5 um TopMetal2 line
reads 8.16 fF alone and 1.62 fF under those layers. The copy holds no nofill layer, so the
coil net gets its full fringe.

The coil figures agree with Magic's own area and fringe values (3.233 aF/um2 and 31.175 aF/um
for TopMetal2) and lie 16 to 30 % below the model's, which takes 94 aF/um for a 5 um line where
Magic's values give 78.5 aF/um.

.. list-table:: Coil capacitance of each winding, Magic against the model (2 cend)
   :header-rows: 1

   * - winding (w / d in um)
     - Magic (fF)
     - model (fF)
     - difference
   * - ``side_s`` 5 / 60
     - 19.78
     - 26.66
     - -25.8 %
   * - ``side_m`` 8 / 110
     - 38.06
     - 48.67
     - -21.8 %
   * - ``side_l`` 10 / 200
     - 69.92
     - 86.77
     - -19.4 %
   * - ``nested_s`` primary 3 / 116
     - 31.51
     - 39.95
     - -21.1 %
   * - ``nested_s`` secondary 3 / 40
     - 12.65
     - 18.05
     - -29.9 %
   * - ``nested_m`` primary 5 / 140
     - 41.95
     - 51.69
     - -18.8 %
   * - ``nested_m`` secondary 5 / 60
     - 19.61
     - 26.66
     - -26.4 %
   * - ``nested_l`` primary 8 / 176
     - 59.99
     - 71.75
     - -16.4 %
   * - ``nested_l`` secondary 8 / 90
     - 31.71
     - 41.67
     - -23.9 %

Magic's figure is everything on the coil net (to the substrate, to the pins across the gap and,
for a primary, to the secondary's TopMetal1 wires under it). Both windings of a ``side`` cell
read the same.

KLayout-PEX (``klayout-pex`` 0.6.12, the newest release on PyPI, in a Python 3.12 venv) was tried
first on the same probe cell. Its 2.5D engine runs the kit's LVS deck and finds both inductors
in about 10 s, but it writes no netlist for a cell that holds them. The capacitance-only mode
stops because its technology data maps no model to the deck's inductor class, and the RC mode
stops because it has no layer for the inductor pin layer (IND pin). Its capacitance table
agreed with Magic's within 20 % for every net to the substrate, and gave a quarter of Magic's
coupling between the two terminals of one coil.

``tests/test_pex.py`` draws four probe cells in one KLayout run: the pair, the pair with its
two coil sizes swapped, the pair with one coil end left open, and a lone ``inductor3``. The
capacitance of the cmim's bottom-plate net to the substrate is compared with a hand
calculation from Magic's Metal5 area and fringe values (168.64 um2 and 73.6 um give
3.229 fF), and ``signoff``'s own Magic run of the same layout gives the same figure. The primary
of ``transformer_side_s``, taken from the library that the tests draw, reads 19.78 fF. A hand
calculation from Magic's TopMetal2 values over the coil net's area and outline, with the 2.1 um
slot between the two leads closed, gives 19.44 fF (within the 5 % asked), and the model gives
26.66 fF (within the 30 % asked).

Balun error
-----------

``scripts/balun_error.py`` computes the balance of a balun as eq. (5) of the reference tripler
paper (section II.B) states it, S21/S31 = (1 + A_err) exp(j(180 deg + phi_err)). Port 1 is the
single-ended side and ports 2 and 3 are the balanced side. The script takes A_err = |S21/S31| - 1
and phi_err = arg(S21/S31) - 180 deg, wrapped to (-180, 180], so a positive A_err means port 2
is the larger and a positive phi_err means port 2 leads its ideal opposite. Every port is
terminated in its reference impedance, which is 50 ohm for all three ports of every network
below (100 ohm across the balanced side). S21 and S31 come from one ngspice AC run for each
network, with one thread, in its own folder under ``build/balun/``. Run ``make`` first, because
the transformer cases read the windings from the sidecar records in ``build/sidecar/``::

    python3 scripts/balun_error.py
    python3 scripts/balun_error.py --cases output --inductors models/inductors.spice
    python3 scripts/balun_error.py --cases nested_m --records build/sidecar

A case that cannot be built or simulated, such as a transformer whose record is missing, is
printed as not run, and the script then exits with an error.

Planned lattices
~~~~~~~~~~~~~~~~

The networks are the planned lattice baluns, sized from the lumped-lattice relations
L = Z/w0 and C = 1/(w0 Z) with the image impedance Z = sqrt(50 ohm x 100 ohm) = 70.7 ohm. Each
coil is an ``inductor2`` of the project's inductor model whose d is chosen, at or above the
kit's minimum, so that the coil gives L at the centre frequency in the place it sits: a series
coil on its own path, a shunt coil with its capacitance at the driven end. The series coil's
capacitance at port 2 loads only one arm, so it is taken off the shunt capacitor at that port.
The capacitors are the kit's ``cap_cmim`` (typical corner), sized from its area and
perimeter densities.

.. list-table:: Lattice elements, from ``python3 scripts/balun_error.py`` with ``models/inductors.spice``
   :header-rows: 1

   * - element
     - input lattice, 8 GHz
     - output lattice, 24 GHz
   * - target L, C
     - 1406.7 pH, 281.35 fF
     - 468.9 pH, 93.78 fF
   * - series coil to port 2
     - w=8u s=2.1u d=155.40u nr_r=2 (Q 27)
     - w=8u s=2.1u d=176.28u nr_r=1 (Q 36)
   * - shunt capacitor at port 2
     - 12.445 um square, 234.3 fF
     - 6.155 um square, 57.8 fF
   * - series capacitor to port 3
     - 13.640 um square, 281.3 fF
     - 7.855 um square, 93.8 fF
   * - shunt coil at port 3
     - w=8u s=2.1u d=137.72u nr_r=2 (Q 22)
     - w=8u s=2.1u d=139.54u nr_r=1 (Q 25)
   * - cold-end return to ``vss``
     - 10 pF cmim
     - 20 pF cmim (the ``vcc`` decoupling)

.. list-table:: Lattice balance, from the same run
   :header-rows: 1

   * - network
     - frequency
     - A_err
     - phi_err
     - S11 at the centre
     - reference paper, for comparison only
   * - input lattice
     - 7.5 / 8 / 8.5 / 9 GHz
     - +0.154 / +0.009 / -0.106 / -0.200
     - +0.23 / +1.48 / +2.61 / +3.59 deg
     - -20.5 dB
     - input transformer 0.052, 1.308 deg
   * - output lattice
     - 22.5 / 24 / 25.5 / 27 GHz
     - +0.152 / +0.009 / -0.105 / -0.196
     - -0.11 / +1.45 / +2.93 / +4.27 deg
     - -16.5 dB
     - output transformer 0.107, 5.615 deg

At the centre both lattices are well inside the output balun's limits (amplitude error at most
0.1, phase error at most 6 degrees). Away from the centre the amplitude error reaches 0.1 to
0.15 at 6 % off, which is the narrow band that led to the active input balun. The figures depend on the inductor model, so run the script again after
the model changes.

Nested transformers
~~~~~~~~~~~~~~~~~~~

The cases ``nested_s``, ``nested_m`` and ``nested_l`` take the two windings of each nested
transformer cell from its sidecar record and simulate the coupled two-winding model of
``ametripler.model.coupled`` (see the inductor model document). The primary is driven at la
(pin ``p1``) with lb grounded, as in Fig. 4 of the reference paper, and the secondary's la and lb
(``s1`` and ``s2``) are ports 2 and 3. No matching network is added, so S11 stays near 0 dB and
|S21| is only 0.016 to 0.055 at 8 GHz and 0.038 to 0.11 at 24 GHz. The model carries its own copy
of the inductor expressions, so ``--inductors`` does not apply to these cases.

The transformers are run at 24 GHz, the output band's centre, and at 8 GHz. The plan has no
transformer at 8 GHz, because its input balun is active, so that row is there only to set the
cells beside the paper's input transformer (TR1). TR1 and the output transformer (TR3) are the
paper's two transformers with one end of the driven coil grounded.

.. list-table:: Nested transformer balance, from ``make`` and ``python3 scripts/balun_error.py``
   :header-rows: 1

   * - cell
     - A_err at 8 / 24 GHz
     - phi_err at 8 / 24 GHz
     - S11 at 8 / 24 GHz
   * - ``transformer_nested_s``
     - +0.0010 / -0.0008
     - +0.68 / +2.02 deg
     - -0.6 / -0.5 dB
   * - ``transformer_nested_m``
     - +0.0004 / -0.0027
     - +0.71 / +2.09 deg
     - -0.5 / -0.4 dB
   * - ``transformer_nested_l``
     - -0.00003 / -0.0054
     - +0.81 / +2.35 deg
     - -0.4 / -0.4 dB
   * - reference paper, for comparison only
     - TR1 0.052 at 8 GHz, TR3 0.107 at 24 GHz
     - TR1 1.308 deg, TR3 5.615 deg
     -

Every error in the table comes from the capacitance between the windings. The primary's driven
half lies beside the secondary's lb half, so port 3 shares more capacitance with the driven end
than port 2 does, and port 2 comes out leading. Driving the primary at lb instead, or swapping
ports 2 and 3, changes the sign of phi_err and turns 1 + A_err into its inverse. With the capacitors switched
off (``cwind=0``), the errors of all three cells fall below 1e-6.

Read the table as a lower bound. The model leaves out the crossing of the secondary's TopMetal1
leads under the primary's turn, which the generator draws outside the PCells. The own extraction
in ``make`` prints each coil's capacitance by net, and for the nested cells it finds 1.00, 1.92
and 3.70 fF from the primary's coil to the secondary's leads, where the coupled model holds
0.25, 0.41 and 0.70 fF between the facing turns. Magic sees no coupling between the side-by-side
windings, 65 um apart, so most of its figure is the crossing. No run of the project adds that
capacitance to the balun cases yet.

The side-by-side cells are not run. Their windings couple with k of -0.005 to -0.018, and
|S21| of ``transformer_side_s`` falls to 0.0007 at 8 GHz, below the 0.001 that the script
takes as a port with no response.

The tests in ``tests/test_balun_error.py`` hold the figures to hand calculations. An ideal
lattice has no error at its centre and follows the arm dividers off it. A lattice with one
arm's L and C scaled by k reads S21/S31 = -1/(k + j x (k^2 - 1)) when the arm to port 2 is
scaled and -(1/k + j x (k^2 - 1)/k^2) when the arm to port 3 is, with x = 50/70.7. With k of
1.2 and 0.8 the phase error changes sign with the arm and with k, and the amplitude error with
k. Swapping ports 2 and 3 inverts the ratio. A missing or garbled ngspice output, a NaN and a
port with |S| below 0.001 fail. For ``nested_m`` the figures at both frequencies agree with a
nodal solution in numpy of the same elements (the two windings' models, their mutual inductance,
the capacitors between them and the ports) within 2e-5 in A_err and 0.002 deg in phi_err. A
missing or garbled transformer record and a winding without a key fail.

Tripler schematic
-----------------

``make blocks`` (part of ``make``) writes the tripler schematic from its parameter file::

    python3 -m ametripler.blocks.tripler --build build

It writes ``build/spice/tripler.spice`` and ``build/sidecar/tripler.json``. The parameter file
``ametripler/blocks/tripler.toml`` gives every size in um, one table for each part of the
block (input, generator, amplifier, output, decoupling and bias), with each element's typical
value in a comment. The module checks the file before it renders anything: a missing section, a
coil without an integer ``nr_r``, a pair without integer ``units`` and ``nx``, or a size that is
not a positive number is refused. The templates ``tripler.spice.j2`` and
``tripler_bias.spice.j2`` draw every cap_cmim, rppd, inductor and MOS device, and the four HBT
pairs are ``hbt_pair`` subcircuits (units of even Nx in common centroid with dummies). A cmim
with ``m`` above one is written as that many instances, because sign-off's LVS multiplies only
by ``m`` on kit devices and the planned layout draws separate plates.

The record lists the collector and emitter nets of every npn13G2 as a bench probes them
(``xdut.tank_a`` for a net of the tripler, ``xdut.x_bias.core_a`` for a net inside the bias
block, the port name for a port), and marks the class-C and amplifier pairs as common-emitter
devices. The benches take the same list from the netlist they are given, so they also work on
an extracted netlist.

``signoff/tripler.toml`` names the cell with an empty layout. ``signoff`` then notes drc, lvs,
pex and lef as not applicable and holds every row on the schematic (the items ``ROW/schematic``),
while every row on the missing layout stays open in ``signoff/pending``.

To power the block, bring ``vdd`` up first and raise ``vcc`` only once the bias block has
started (see "Start-up" in the tripler design); take ``vcc`` down before ``vdd``. With ``vcc``
up while ``vdd`` is off or the bias is still starting, npn13G2 devices see more than 1.5 V.

Tripler benches
---------------

Every tripler bench is a ``command`` bench of ``signoff``: ``python3 benches/tripler.py NAME``
reads the corner that ``signoff`` sets (``SIGNOFF_TEMP``, ``SIGNOFF_PROCESS``, ``SIGNOFF_VDD``,
``SIGNOFF_VCC`` and ``SIGNOFF_SEED``), renders its decks from ``benches/tripler.sp.j2``,
``benches/tripler_rest.sp.j2``, ``benches/tripler_loop.sp.j2`` or
``benches/tripler_match.sp.j2``, includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, runs
ngspice with one thread in its own folder under ``$SIGNOFF_DIR`` and prints its figures. It
exits non-zero when a setting is missing or garbled, ngspice fails or writes a table that does
not parse, a run has not settled, or the class-C servo's rest or settled state is not found.

.. list-table::
   :header-rows: 1

   * - bench
     - runs at each corner or sample
     - figures
   * - ``harmonics``
     - 8 GHz at 0.5 dBm; at the slow and fast corners also the nominal code, for information
     - ``conv_gain_db``, ``hrr1_dbc``, ``hrr2_dbc``, ``hrr4_dbc``, ``pdc_mw``, ``vce_max_v``,
       ``vce_min_ce_v``, ``goertzel_diff_db``, ``settle_db``, ``balance_db``, ``balance_deg``,
       ``class_c_ma``, ``target_ma``, ``servo_error_pct``, ``class_c_bias_v``, ``servo_ic_v``,
       ``servo_drift_mv``, ``rl_in_db``, ``rest_error_pct``, ``bias_code``, and ``nominal_*``
   * - ``rest``
     - the servo's rest with no drive (the 40 samples of ``servo_rest_mc`` at tt, slow and fast);
       at each corner without a seed also 8 GHz at 0.5 dBm with the class-C current just past
       10 % below and above its target
     - ``rest_error_pct``, ``rest_offset_mv``, ``target_drop_mv``; ``low_*`` and ``high_*``
       for each bound run, and ``bound_conv_gain_db``, ``bound_hrr1_dbc``, ``bound_hrr2_dbc``,
       ``bound_hrr4_dbc`` (the lower of the two), ``bound_pdc_mw`` and ``bound_vce_max_v``
       (the higher)
   * - ``band``
     - 7.5, 8, 8.5 and 9 GHz at 0.5 dBm
     - ``ripple_db``, ``gain_min_db``, ``hrr1_min_dbc``, ``hrr2_min_dbc``, ``hrr4_min_dbc``,
       ``balance_max_db``, ``balance_max_deg``, ``rl_in_min_db``, ``pdc_max_mw``,
       ``vce_max_v``, ``servo_error_max_pct``, and each frequency's own figures
   * - ``edge``
     - 9 GHz at 0.5 dBm (the 40 samples of ``hrr2_mc_edge``)
     - as ``harmonics``
   * - ``overdrive``
     - 8 and 9 GHz at 3.5 dBm
     - ``vce_max_v``, ``pdc_mw``, ``class_c_ma``, ``servo_error_max_pct`` (the larger of the two)
   * - ``supply``
     - 8 GHz with no tone, with 10 mV at 50 MHz on ``vcc``, then on ``vdd``
     - ``spur_dbc``, ``spur_vcc_dbc``, ``spur_vdd_dbc``, ``floor_dbc``
   * - ``loop``
     - 8 GHz at 0.5 dBm at the settled state and 2 mV above it, and an AC run of the rest of
       the servo loop from 1 kHz to 1 GHz
     - ``phase_margin_deg``, ``bandwidth_mhz``, ``plant_v_per_v``, ``class_c_ma``,
       ``static_error_pct`` (the rest's error)
   * - ``match``
     - ngspice ``sp`` at the quiescent point, 46 points over 22.5 to 27 GHz
     - ``rl_out_min_db``

Each bench simulates a copy of the netlist without the devices that carry no current once the
block runs: the HBT pairs' dummies (an npn13G2 whose four terminals share one net, which adds no
capacitance between nets either) are left out, and the reference's start-up kick, whose gate
sits at the saturated sense transistor's 10 mV once the reference runs, stays with its gate on
``vss``. Under the kit's mismatch model both sent some transient operating points to NaN or to
no convergence. The kick keeps its instance because the kit draws each instance's mismatch in
netlist order: the rest decks' copy keeps the kick working and draws the same mismatch for
every device. The copy is ``simulated.spice`` in the bench's folder, and the bench's first line
names how many devices it left out or switched off. The ``loop`` bench's AC run and
``python3 scripts/servo_startup.py`` keep every device: the AC run's operating point has no
initial conditions, so the kick must start the reference there, and the start-up run simulates
the start-up itself.

Every transient samples 128 points an input period with trapezoidal integration and a maximum
step equal to the sample step, and analyses the last 8 input periods. ``vcc``, ``vdd`` and
``vss`` come through 0.5 nH a pad, and the 50 ohm source and load return to the on-chip ``vss``
(probe ground). The code bits follow the on-chip ``vdd``. The bias code comes from the bias map
for the corner's temperature and process. The decks use ngspice's KLU solver, which cut a
``harmonics`` run by a sixth and gave the same harmonics to 1e-5 dB at tt.

The figures are computed by ``ametripler/analysis/spectrum.py``:

* The harmonics are read by a numpy FFT of the analysed window, which must hold a whole number
  of input periods on a uniform grid, and each one again by a Goertzel filter.
  ``goertzel_diff_db`` is the largest difference between the two. ``conv_gain_db`` is the
  24 GHz power into the 50 ohm load over the available input power, and ``hrrN_dbc`` is the
  24 GHz power over the Nth harmonic's.
* ``settle_db`` is the change of the 24 GHz amplitude at ``rf_out`` from the block of 8 input
  periods before the window's block to the block just before the window. A run above 0.01 dB
  is run once more with the longer settle time, and fails if it still moves.
* ``balance_db`` and ``balance_deg`` compare the fundamentals of ``base_a`` and ``base_b``
  (side A over side B, and the phase error from 180 degrees).
* ``rl_in_db`` is the large-signal return loss at the fundamental, from the voltage at
  ``rf_in`` and the current through the source resistor.
* ``pdc_mw`` is the mean power delivered by the two supply sources over the window.
* ``vce_max_v`` is the largest collector-emitter voltage of any npn13G2 over the window, and
  ``vce_min_ce_v`` the smallest of the common-emitter pairs. The bench prints which nets gave
  each.
* ``class_c_ma`` is the mean drop across the sense resistor in the generator tap over its
  resistance, which a copy of the same rppd in the bench deck measures at the corner.
  ``target_ma`` is the mean drop across the target string over the same resistance, and
  ``servo_error_pct`` the first over the second, less one.
* ``spur_dbc`` is the larger sideband at 24 GHz plus or minus 50 MHz of the tone-on spectrum
  minus the tone-off spectrum over a 20 ns window (one tone period, 160 input periods),
  relative to the carrier. The tone-off run goes first, and its own sidebands (``floor_dbc``)
  must lie at or below -60 dBc, 20 dB under the limit, or the bench fails before the tone-on
  runs.

The devices heat and the bias loops move for tens of ns after the drive starts, most at the
fast corner, so every transient settles for 10 ns before its window, and a run that has not
settled is run once more with 16 ns, from the servo state that the first found. The
``supply`` runs take 16 ns from the start.

The class-A replica bias loop (``amp_bias``) rings for over 100 ns when the drive starts (near
11 MHz with a 130 ns decay at tt), kicked by the generator tap's drop as the class-C current
starts and by the amplifier's base current under drive, and the cascode-base filter sags with
the cascodes' base current. Every transient therefore starts with a source to the on-chip
``vss`` that draws the servo target's current from ``generator_tap`` and hands it over to the
class-C stage within 0.375 ns, so that the tap sits near its driven level from the start.
Without it, 7 of the 30 mismatch samples at tt that finished in one schematic run, and the fast
corner, still moved more than 0.01 dB a block after 16 ns. Before its tone-off run, the ``supply`` bench also runs 5 ns with ``amp_bias``
and ``cascode_base`` held on 10 nF and reads the extra current that each gives under drive, and
every supply run starts with sources that draw those currents from the two nodes, released over
1 ns. The bench fails if a start current exceeds 1 mA. Sources are used instead of initial
conditions, because an initial condition on the tap returns its holding current through ground
and rings the whole chip on the package inductors. The stand-in of the bench tests carries a
snubber on its ``vcc`` for the same reason.

Every transient, and the ``match`` deck, also starts the reference from a node set of its PMOS
gate 0.52 V below ``vdd``, because the simulated copy's start-up kick is off: one mismatch
sample at tt otherwise settled with the reference off, and the ``match`` operating point at tt
failed. A run may also abort at its very last step, where
ngspice's accumulated time falls about 1e-24 s short of the stop and that step fails in a
saturated npn13G2 (1 of 40 samples in one run); its data covers the window, so the search counts
at most one such abort a whole run besides its retries, and tolerates the empty-netlist report
with which ngspice ends when it was the deck's last analysis.

``tests/test_tripler_bench.py`` runs the benches on a stand-in (``tests/cases/tripler_standin.spice``)
whose output current is a polynomial of the input voltage, scaled by the supplies, so that
every figure has a hand calculation. The conversion gain and the three rejections agree within
0.05 dB, the power within 0.01 mW, the return loss (100 ohm: 9.54 dB), the balance (1 dB, 0
degrees) and the collector-emitter voltage within 1e-3, the supply spurs (-40.0 dBc on ``vcc``
and -36.5 dBc on ``vdd``) within 0.5 dB, and the output match within 0.01 dB. A stand-in whose
output grows by 1 % a nanosecond must fail the settle check. ``tests/test_spectrum.py`` holds
the analysis to sines of known amplitude and phase, and reads an ideal Q 8 tank at 24 GHz at
32, 128 and 256 points a period: 128 agrees with 256 within 0.05 dB, and 32 reads 0.6 dB low.

Class-C servo in the benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The servo settles in microseconds, far longer than a transient at 24 GHz can run, so every
transient bench searches for its settled state instead (``ametripler/analysis/servo.py``). The
deck holds the integrator ``servo_int`` at a parameter with ``.ic`` during the operating point,
and the search alters that parameter and resets within one ngspice run. Each step runs the whole
transient and reads the window's mean sense drop over the mean target drop less the servo's
rest offset (see "Servo rest"), so that the class-C current settles where the servo's own loop,
with its amplifiers' offsets, puts it at that corner or sample. The first guess is moved by the
rest's error at the search's slope. The first step is a
Newton step on the logarithm of that ratio with 85 mV a neper at 300 K (scaled with absolute
temperature), and later steps are secants held inside the bracket that the runs have found.
The search stops within 4 % of the target, or fails after six runs. For a mismatch sample,
whose guess is least sure, a run with 2 ns of settle comes first: its ratio, scaled by 1.04
(the class-C current read 2 to 7 % lower after 2 ns than after 10 ns at tt, slow and fast, as
the devices still heat), sets the first step by a Newton step, and it is never accepted as the
settled state. Its first guess comes from
schematic runs: 0.540 V at 27 C, less 0.256 mV a kelvin, less 52 mV a dB of input power above
0.5 dBm, plus 6, 1 and 13 mV at 7.5, 8.5 and 9 GHz. A poor guess costs runs, never accuracy.

The operating point also starts the servo's pre-amplifier outputs together, 0.26 V below
``vcc`` (their balanced level at every corner), so that its amplifiers do not start from the
fully unbalanced state of an undriven generator, and the class-C bases at the integrator's
voltage, because without them the operating point failed for some mismatch samples as the
npn13G2 self-heating went to NaN. ``class_c_bias`` itself stays free, so the buffer starts at
its own balance and the bases reach it through their feeds within a fraction of a ns. A
1 Tohm shunt on every node (``rshunt``) and a truncation factor of 1 (``trtol``) help the same
way. When a step's transient still stops short (an operating point or a first step that does
not converge, which moved with a fraction of a mV of initial condition), the search runs that
step again from 0.25 mV higher, with the pre-amplifier outputs' start moved by 5 or 10 mV
either way in turn, at most 20 times in a search, and prints ``servo search: retry``. ngspice's lines for such a run are not counted as errors, but the bench fails unless
every retry line has its aborted analysis, and every other aborted analysis belongs to a whole
run that aborted at its last step (see "Tripler benches"). In the two-core ``.ci/run`` of d72a81b,
22 of the 157 runs of 119 searches were retried and one mismatch sample (33) still failed; with
the start-up kick left out of the simulated copy (see below), the run of 0995868 retried 3 of
133.

Each bench prints ``servo_drift_mv``, the change of the integrator's mean from the window's
first input period to its last, and fails when it exceeds 1 mV. With the 30 pF integrator it
reads 0.01 mV or less. The search also prints one line a step in the bench's log
(``servo search: step ...``).

Servo rest
~~~~~~~~~~

The servo rests where the error amplifier's current into the integrator is zero, which sets the
sense drop apart from the target's by the offset of its pre-amplifier, followers and
transconductor. ``benches/tripler_rest.sp.j2`` opens the loop at the sense node: it holds the
integrator at the corner's first guess through a 1 GH inductor, drives ``generator_tap`` at the
target's voltage plus a swept offset of -60 to +60 mV in 0.5 mV steps (a DC sweep, no drive),
and reads the current into the held integrator. ``ametripler/analysis/servo.py`` finds the one
crossing of that current by linear interpolation, and fails unless the current changes sign once
and rises through zero, as negative feedback needs. ``rest_offset_mv`` is the sense node's
offset above the target's voltage at the rest, ``target_drop_mv`` the target's drop there, and
``rest_error_pct`` the class-C current at the rest against its target, minus the offset over the
drop. The bench fails when the target's drop is under 5 mV (a reference that has not started
left 0.64 mV) or the offset exceeds the whole drop.

The rest deck simulates a copy of the netlist with the same instances in the same order as the
transients' copy, so that each instance keeps its mismatch draw, and with the start-up kick
working, since a DC sweep has no initial conditions. It changes three things that leave the
servo's amplifiers' circuit as it is: the class-C bases are held at the held integrator's voltage
through 1 GH inductors (with the bases free, and with them at ``vss``, operating points failed in
a class-C npn13G2 for some samples at fast), every npn13G2 has its self-heating switched off
(``selft=0``; the servo's amplifiers carry a few uA), and the reference starts from a node set of
its gate 0.52 V below ``vdd`` and the pre-amplifier's outputs from their balanced level, as in
the transients. No rest deck has been run with the kick working and without that node set.

Every bench that searches finds the rest once, with the same corner and seed, before its first
transient. The ``rest`` bench prints it, and at each corner without a seed also runs the
harmonics at 8 GHz with the class-C current just past the servo rows' 10 % on either side: each
search stops within 1 % of a scale chosen so that its run lies between 10 and 12 % from the
target, and may take a third settle of 24 ns. Its rows ``*_rest_bound`` hold the specification's
figures there, and ``servo_rest_mc`` holds every sample's rest within 10 % at tt, slow and fast,
so the two together cover the class-C current's spread over mismatch. They do not cover the
pairs' own mismatch, which moves the even harmonics whatever the servo does: at the fast corner
some mismatch samples fail the fourth-harmonic row, and ``.ci/run`` runs the harmonics over
mismatch at tt only. In ``signoff sim signoff/tripler.toml harmonics --corner fast --samples 40``
of 91eea9b, 3 of the 40 samples read ``hrr4_dbc`` below 25 dBc (21.5 dBc at worst, sample 22),
each with its class-C current within 6 % of its target, where the fast corner without mismatch
read 32.3 dBc in the same run; those samples met the gain, ``hrr2`` and power rows.
``harmonics`` and ``edge`` run their tt samples at each sample's own rest (rows ``*_mc``).

``tests/test_tripler_bench.py`` runs the ``rest`` bench on the stand-in, whose error amplifier
charges its integrator with 1 uS times the sense node's rise above the target less 0.3 mV: the
bench reads 0.301 mV where the hand calculation gives 0.3 mV (the 1 Tohm shunts move it by about
a microvolt) and -1.00 % of class-C current. A stand-in whose amplifier is reversed fails as
positive feedback, one whose offset lies beyond the sweep fails, and one whose target drops
1.5 mV fails as a reference that is off.

``tests/test_servo.py`` runs the search on a resistor and a diode behind a unity buffer
(``tests/cases/servo_diode.sp.j2``): it finds 0.6950 V where the hand calculation for 100 uA
gives 0.6956 V, fails on a target that needs 10.7 V, and fails on an integrator with a 100 uA
leak that moves it 2 mV over the window. The stand-in of the bench tests carries an
exponential generator current that the search must settle at 0.5 V.

Loop bench
~~~~~~~~~~

``loop`` finds the settled state at 8 GHz, runs once more with the integrator 2 mV higher,
and takes the class-C stage's sensitivity as the change of the sense drop over the change of
``class_c_bias`` between the two. ``benches/tripler_loop.sp.j2`` then holds the integrator at
its settled voltage through a 1 GH inductor, drives the sense node at the target's voltage
plus the AC stimulus (so the class-C stage's own path is cut), and reads ``class_c_bias``. The
return ratio is the sensitivity times that response. ``phase_margin_deg`` and ``bandwidth_mhz``
come from its first unity crossing, interpolated in log frequency, and the bench fails below
45 degrees or at 5 MHz and above (rows ``loop_phase_margin`` and ``loop_bandwidth`` of
``signoff/tripler.toml``). ``tests/test_servo.py`` holds the margin to a hand calculation of an
integrator with a pole and a zero, and fails a loop of 44.8 degrees.

The bench prints the rest's error as the servo's static error (``static_error_pct``, row
``servo_static_error``; see "Servo rest"). The transient benches
run at the rest, so ``servo_error_pct`` is the error of the simulated state against the target,
within 4 % of the rest's. At slow devices and -40 C (not a corner of the configuration) the loop
deck's operating point did not converge with the integrator held at 0.55 to 0.57 V, so the loop
bench has been run at tt, slow and fast only.

Start-up and crossings outside CI
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two scripts run benches that CI does not:

* ``python3 scripts/servo_startup.py`` ramps both supplies from zero with the drive on and
  times the servo (see "Start-up" in the tripler design). It runs slow devices at -40 C by
  default; ``--corner`` and ``--temperature`` choose others.
* ``python3 scripts/corner_crossing.py CROSSING BENCH`` runs a tripler bench with the
  transistors of one corner and the passives of the other: ``slow_bcs`` (slow MOS and HBT,
  bcs rppd and cmim, 125 C, low supplies) or ``fast_wcs`` (fast devices, wcs passives, -40 C,
  high supplies). It writes its header and runs in ``build/crossings``.

To run one bench while designing::

    signoff sim signoff/tripler.toml harmonics --schematic --corner slow --samples 0

Bias map
~~~~~~~~

``python3 -m ametripler.biasmap`` prints the map that the benches apply:

.. list-table::
   :header-rows: 1

   * - temperature
     - slow bin
     - typical bin
     - fast bin
   * - -40 C
     - 8
     - 8
     - 7
   * - 27 C
     - 15
     - 15
     - 14
   * - 125 C
     - 25
     - 25
     - 24

The code sets the class-C servo's target, which rises by one DAC step a code, so the map raises
the target where the devices are hot. The module is the reference model for the sensor's
Verilog. ``tests/test_biasmap.py`` holds the temperature code to hand values, requires the bias
code never to fall with temperature in any bin, and refuses codes out of range and the made-up
process name nokit.

Common-mode trap
~~~~~~~~~~~~~~~~

``tests/test_trap.py`` drives both ends of the trap coil together in an AC run of the coil and
its tap capacitor alone and compares the impedance at 7.5, 8.25 and 9 GHz with a hand
calculation: each half of the coil carries half the current against its partner's mutual flux,
so the common-mode inductance is L_half (1 - k) / 2 with the model's L_half and k, in series
with the tap capacitance and in parallel with the two end capacitances. The two agree within
0.25 ohm, and the hand calculation puts the series resonance at 8.49 GHz. The schematic holds
no return inductance from the tap to the class-C emitters, so the trap is tuned without it.

Even-order cancellation
~~~~~~~~~~~~~~~~~~~~~~~

``python3 scripts/cancellation.py`` (after ``make``) reproduces eq. (1) to (4) of the reference
tripler paper (section II.A) with a polynomial of four coefficients, and checks every harmonic
against the closed form. It then runs the tripler schematic at tt and 8 GHz and splits the
class-C collector currents into their differential and common parts, and reads the common-mode
drive at the class-C bases at 7.5, 8.25 and 9 GHz with the trap and with a copy of the netlist
that lacks the trap's coil and capacitor (nothing else retuned). Each transient finds the
servo's settled state as the benches do, and the seven took 181 s, four at a time. The run of
the schematic at code 15 gave:

.. list-table:: Class-C collector currents at tt, 8 GHz, 0.5 dBm, from ``python3 scripts/cancellation.py``
   :header-rows: 1

   * - harmonic
     - side A (mA)
     - side B (mA)
     - differential (mA)
     - common mode (mA)
   * - 1
     - 3.20
     - 3.24
     - 6.43
     - 0.03
   * - 2
     - 2.50
     - 2.54
     - 0.09
     - 2.52
   * - 3
     - 1.62
     - 1.66
     - 3.28
     - 0.05
   * - 4
     - 0.80
     - 0.84
     - 0.07
     - 0.82

.. list-table:: Common-mode drive at the class-C bases, from the same run
   :header-rows: 1

   * - input
     - with the trap
     - without the trap
   * - 7.5 GHz
     - -50.8 dB, +0.02 dB, +0.3 degrees
     - -17.7 dB, +1.38 dB, +11.9 degrees
   * - 8.25 GHz
     - -48.0 dB, -0.01 dB, +0.5 degrees
     - -23.2 dB, -1.20 dB, +0.1 degrees
   * - 9 GHz
     - -54.7 dB, -0.03 dB, 0.0 degrees
     - -12.6 dB, -4.01 dB, -6.7 degrees

Each entry gives the common part over the differential part of the base drive at the
fundamental, then the balance in amplitude and phase.

Geometry check
--------------

Extraction keeps only resistance and capacitance, so it cannot tell a cell whose guard ring was
left open, whose shield stops short or whose matched pair is drawn off its axis. Each generator
therefore writes, in the ``geometry`` section of the cell's record, what the cell must hold.
These entries are computed from the generator's parameters, never read back from the drawn
shapes, and ``make geometry`` compares them with the GDS::

    make geometry

It runs ``python3 -m ametripler.geometry --build build`` on every library cell and prints one
line a cell, a ``FAIL`` line for each finding with the cell, the layer and the place in um, and
a last line ``PASS``, ``FAIL`` (exit 1) or ``ERROR`` (exit 2, a layout or record that is
missing or cannot be read). ``make test`` runs it before pytest.

.. list-table::
   :header-rows: 1

   * - entry
     - holds
     - fails when
   * - ``guard_rings``
     - layers, ``outer_um`` and ``inner_um`` of the band, ``region_um``
     - any part of the band is missing on a listed layer, or the layer holds no polygon whose
       hole contains the region
   * - ``shields``
     - direction, route layer and ``route_um``, and the ``lower``, ``upper`` and ``below``
       boxes with their layers
     - the route holds no wire, or any part of a recorded shield box is missing on its layer
   * - ``pairs``
     - axis (vertical or horizontal), ``axis_um``, ``box_um`` and the device layers
     - the XOR of a layer clipped to the box with its mirror image exceeds 0.001 um2

The pair tolerance lies below the smallest real asymmetry. A unit moved by one 5 nm grid step
leaves four slivers of 5 nm along its height, 0.0032 um2 for a single 0.16 um contact. A
recorded box must be symmetric about its axis, and a record whose boxes do not nest or do not
span the route is an error rather than a finding. The HBT pairs record their row with the
npn13G2 device layers, and the transformers record their substrate ring and the mirror image
of their windings about x = 0 (TopMetal2, TopMetal1, TopVia2 and IND).

Layout regression tests
-----------------------

The tests draw the whole library into a temporary folder with the runner and compare each
cell with ``tests/cases/fingerprints.json``. For every layer of the flattened cell the file
holds the shape count, the merged area, the bounding box and a digest of the merged polygons
and labels, so a shape moved or grown by one grid step fails. After a deliberate change of a
drawing, rebuild and write the file again::

    make layouts
    python3 scripts/write_fingerprints.py

Name the layers that changed, and why, in the commit message. The same tests hold each
record's bounding box to the drawn cell, every record coordinate to the grid, and the pins of
every bus of a pair to both ends of the cell. The transformer tests hold the record's windings
to the placed instances and their shapes, the TopMetal, TopVia2, IND and ring layers to their
mirror image (zero XOR area), the secondary of a nested cell to the primary's hole, and the
TopMetal and IND vertices to the 5 nm grid. One test draws an Nx=2 and an Nx=4 pair into one canvas
and checks that each cell keeps its own npn13G2 variant and the geometry it has when drawn
alone. Apart from the transformer's layers, the grid of the drawn shapes is not tested here,
because the kit's DRC deck that ``signoff`` runs on every library cell holds the off-grid rules.

Faults
------

Each fault is a patch in ``tests/faults/`` that ``signoff`` plants in a copy of the project
and its build. The geometry faults run ``make geometry`` in that copy, which redraws the whole
library from the patched generator, and must print the words given. All four were caught in
``signoff run signoff/primitives.toml``. The tests only hold each patch to its first line and
to applying cleanly to the sources.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - must fail
     - the faulted cells
   * - cut spacing
     - the via-stack generator spaces small cut arrays 10 nm below the kit's rule
     - ``drc``
     - fail V1.b and V2.b
   * - asymmetric pair
     - the mirror generator places the right-hand dummy of every row 5 nm further out than the
       unit pitch, while the record keeps the intended axis
     - ``make geometry``, "not mirror symmetric"
     - still pass DRC and LVS
   * - removed guard ring
     - a copied line draws the right side of every guard ring over its left side, while the
       record keeps the closed ring
     - ``make geometry``, "guard ring"
     - still pass DRC and extraction
   * - removed shield
     - the shield loop names the lower shield twice, so the upper shield is not drawn, while
       the record keeps it over the whole route
     - ``make geometry``, "shield"
     - still pass DRC and extraction

CI time table
-------------

CI runs ``.ci/run`` on a fresh clone with an empty HOME. The table gives the wall time of each
step from the script's progress lines, in one run of commit 5dd8b7f held to two cores
(``taskset -c 0,1``) of an otherwise idle eight-core development machine. The whole run must end
within 60 minutes on two cores, and the target is 45: this run took 101 minutes, over both. The
project's CI ran the landing of 91eea9b, whose code differs only in two deck comments, in 2316 s.

.. list-table::
   :header-rows: 1

   * - step
     - runs
     - seconds
   * - package install
     - pip, packages already present
     - 2
   * - ``make``
     - 18 layouts in one KLayout run, 2 decks, the tripler schematic, own extraction of 6 cells
     - 13
   * - pytest (with the geometry check)
     - 1109 tests and 13 listed misses
     - 128
   * - ``signoff run signoff/primitives.toml``
     - drc, lvs and pex of 18 cells, the ``mirror`` bench at three corners, 40 ``pair``
       samples, 4 faults that each redraw the library
     - 111
   * - ``signoff run signoff/tripler.toml``
     - on the schematic: 218 servo rests (two DC sweeps each; 123 in ``rest``, 120 of them
       mismatch samples at three corners, 43 in ``harmonics``, 40 in ``edge``), 128
       settled-state searches that took 152 transients (6 retried) and 80 short previews
       (``harmonics`` 45 searches, ``edge`` 40, ``band`` 12, ``supply`` 12 with 16 ns of settle,
       ``overdrive`` 7, ``loop`` 6 and 3 AC runs, ``rest`` 6 at the bounds), ``match`` 3; the
       half-emitter fault took 385 s of the total
     - 5824
   * - ``make test``
     - geometry check, pytest and every configuration
     - 6063
   * - whole ``.ci/run``
     -
     - 6078

The benches run side by side on the two cores; from their files' times, ``edge`` spanned
1891 s, ``harmonics`` 1448 s, ``supply`` 882 s, ``band`` 813 s, ``rest`` 673 s,
``overdrive`` 484 s, ``loop`` 331 s and ``match`` 10 s. Each bench finds the rests of its own
runs, so each tt mismatch sample's rest is found three times, once each in ``harmonics``,
``edge`` and ``rest``. 80 of the 128 searches are mismatch samples. Alone on one core, a
``harmonics`` run of the schematic at tt (11 ns simulated) took 31.6 s without KLU and 25.9 s
with it, and the same run with an ideal stand-in for the bias block took 7.6 s, so most of the
time goes to the bias block's MOS models.
