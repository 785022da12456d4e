User guide
==========

The generators draw each cell on the kit's SG13_dev PCells, write its schematic from the same
parameter set through a jinja2 template, and write a sidecar record (JSON) that tells the
geometry check what the cell must contain. ``make`` draws the library sizes into ``build/``.
You can draw other sizes from the command line.

HBT pair
--------

``hbt_pair`` places npn13G2 unit devices of even Nx in one row, in a mirror-symmetric common
centroid order with one dummy at each end. Each unit keeps the substrate ring that its PCell
draws. Neighbouring rings overlap exactly, and every ring is contacted and strapped on Metal1 to
``vss``. Collectors and bases leave their bars on Metal2 straps to Metal3 buses above and below
the row. The emitters join two Metal3 buses that run through the middle of the row. The dummies
have collector, base and emitter tied to ``vss``.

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

It writes ``build/gds/NAME.gds``, ``build/spice/NAME.spice`` and ``build/sidecar/NAME.json``.
Add ``--schematic-only`` to skip KLayout. Nx must be even and at most 10, because the kit's
model scales with Nx alone (0.9 um of emitter a stripe) and the half-emitter fault halves it.
Two odd unit counts have no mirror-symmetric order and are refused.

The sidecar record holds the order of the units (``pattern``, with D for a dummy), the unit
pitch, the mirror axis, each device with its side and place, and the pins.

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
     - 44.7 fF
   * - ``hbt_pair_m``
     - 4
     - DABABBABAD
     - 999 um2
     - 78.6 fF
   * - ``hbt_pair_l``
     - 8
     - DABABABABBABABABAD
     - 1789 um2
     - 146.6 fF

All three pass the kit's DRC deck, LVS and extraction in that run. The configuration keeps the
sign-off's default capacitance-only extraction, so no wire resistance is extracted.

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
side would be needed for 3 mV. Note that the row holds only the upper
value, so the lower tail must be read from the printout.

The figure is checked against a hand calculation in ``tests/test_pair_bench.py``. A pair of 2
and 4 units at equal collector currents must read VT ln 2, which is 17.93 mV at 27 C. The
schematic simulation reads 18.41 mV (2.7 % high, within the 5 % allowed), and -18.41 mV with
the sides swapped.

Faults
------

Each fault is a patch in ``tests/faults/`` that ``signoff`` plants in a copy of the project.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - must fail
     - state
   * - cut spacing
     - the via-stack generator spaces small cut arrays 10 nm below the kit's rule
     - ``drc``
     - the faulted cells fail V1.b and V2.b, but ``signoff`` does not count the catch while the
       library lists cells with no layout. ``tests/test_faults.py`` stands in and is listed in
       ``signoff/pending``.
   * - removed guard ring, removed shield, asymmetric pair
     - not written yet
     - the geometry check
     - open, listed in ``signoff/pending``

CI time table
-------------

CI runs ``.ci/run`` on a fresh clone with an empty HOME. The table gives the wall time of each
step from the script's progress lines, in one run held to two cores (``taskset -c 0,1``). The
whole run must end within 60 minutes on two cores, and the target is 45.

.. list-table::
   :header-rows: 1

   * - step
     - runs
     - seconds
   * - package install
     - pip, packages already present
     - 3
   * - ``make``
     - 3 layouts, 1 deck
     - 14
   * - pytest
     - 50 tests
     - 33
   * - ``signoff run signoff/primitives.toml``
     - drc, lvs and pex of 3 cells, 40 ``pair`` samples, 4 faults
     - 63
   * - ``make test``
     - pytest and every configuration
     - 97
   * - whole ``.ci/run``
     -
     - 114
