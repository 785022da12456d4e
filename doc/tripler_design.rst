Tripler design
==============

The tripler turns a 7.5 to 9 GHz single-ended input into 22.5 to 27 GHz at a single-ended
50 ohm output. An input lattice balun drives a class-C npn13G2 pair with a common-base cascode,
whose centre-tapped inductor3 tank keeps the third harmonic and whose 8 GHz series trap takes
the fundamental. A class-A cascode amplifier lifts the third harmonic, and an output lattice
balun returns it to single-ended form. A delta-VBE reference and a 5-bit current DAC on
``vdd`` set the class-C bias from the sensor's bias code.

The tripler is not built yet. Its harmonic generator pair is the ``hbt_pair`` primitive, which
is drawn and signed off as described in the user guide.

Rules the design must keep
--------------------------

These rules come from the second review of the plan and from the review of its changes. They
are open until the tripler is built.

* The tank centre taps and the output lattice's return are decoupled from ``vcc`` to ``vss``
  on chip with at least 20 pF, because even-order rejection otherwise rests on an ideal supply.
  Every tripler bench, including those behind the harmonic rows, feeds ``vcc``, ``vdd`` and
  ``vss`` through a stated package inductance.
* ``rf_in`` and ``rf_out`` return to the on-chip ``vss`` pads (probe ground), and no RF return
  current flows through the package inductance of the supply feeds. A shared return would leak
  the 8 GHz input into the output.
* The fundamental trap is designed for the whole 7.5 to 9 GHz input band. The ``band`` bench
  reports the worst ``hrr1``, ``hrr2`` and ``hrr4`` over its four input frequencies, and the
  project's configuration holds them to the same limits as the 8 GHz rows. The 40 mismatch
  samples of the second-harmonic row run at 8 GHz and at 9 GHz, where the tanks select least,
  and the other band frequencies run at nominal, so that CI stays within its hour.
