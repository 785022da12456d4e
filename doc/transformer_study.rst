Transformer study
=================

The reference tripler couples its stages with two-winding transformers. On this kit a
transformer would be two ``inductor2`` PCells, and no such pair can be signed off: nested
windings are merged by the kit's LVS deck into one device, side-by-side windings pass LVS but
couple too weakly to be of use, and ``signoff`` refuses a mutual inductance in the extracted
netlist. The tripler therefore couples its stages with centre-tapped ``inductor3`` tanks,
``cap_cmim`` capacitors, an active input balun and a lumped lattice output balun, all of which
the sign-off flow can extract and simulate. The requirement for a transformer-coupled topology
stays open as the pending row ``transformer:topology``.

The ``transformer`` generator draws the six cells of this study, described in the user guide.
Every winding is a single-turn ``inductor2``, because it is the only kit winding that is mirror
symmetric on its own.

Coupling and loss
-----------------

The table gives each cell's windings at 24 GHz and 27 C from the project's inductor model, the
coupling factor k from the Neumann sum over the drawn centrelines, and the loss of the two
windings used as coupled resonators with both sides conjugate matched. That loss is the maximum
available gain of the two-port, x^2 / (1 + sqrt(1 + x^2))^2 with x = k sqrt(Q1 Q2). It was
made by ``python3 scripts/transformer_study.py`` after ``make``.

.. list-table::
   :header-rows: 1

   * - cell
     - L1, L2 (pH)
     - Q1, Q2
     - k
     - loss (dB)
   * - ``transformer_side_s``
     - 144.4, 144.4
     - 19.2, 19.2
     - -0.0050
     - 26.39
   * - ``transformer_side_m``
     - 271.1, 271.1
     - 31.0, 31.0
     - -0.0106
     - 15.93
   * - ``transformer_side_l``
     - 527.1, 527.1
     - 42.9, 42.9
     - -0.0182
     - 9.29
   * - ``transformer_nested_s``
     - 321.3, 96.9
     - 19.0, 12.9
     - 0.0970
     - 5.37
   * - ``transformer_nested_m``
     - 379.8, 144.4
     - 25.8, 19.2
     - 0.1390
     - 2.76
   * - ``transformer_nested_l``
     - 468.1, 215.8
     - 36.0, 28.9
     - 0.1889
     - 1.42

The model has no substrate loss, so its Q is high and every loss in the table is a lower bound.
Side-by-side windings couple with the opposite sign, because their return flux passes through
the neighbour. Their 5 um marker gap leaves the coils 65 um apart, and at the Q near 12 that
the architecture's gain budget takes for a real coil the side cells would lose 19 to 31 dB.
The nested windings couple with 0.10 to 0.19, well below the 0.5 of tightly nested coils,
because the inner winding's PCell leads run 31 um past its turn on TopMetal2 and must end before
they reach the outer turn.

Attempts at a signable transformer
----------------------------------

Each attempt was run with the command given, and its output is kept in ``tests/cases``.

.. list-table::
   :header-rows: 1

   * - attempt
     - command
     - result
     - kept output
   * - (a) nested windings
     - ``make && signoff run signoff/primitives.toml --only drc,lvs``
     - drc passes. lvs fails, because the kit's LVS deck takes all TopMetal1 and TopMetal2
       inside the merged IND markers as one core and extracts a single inductor on the
       primary's leads (``transformer_nested_m``: w=5u s=2.1u d=125.8u nr_r=2 against two
       single-turn windings of d 140u and 60u). The same happens for every nested size in
       CI's whole run.
     - ``transformer_nested_lvs.txt``
   * - (b) side by side
     - ``make && signoff run signoff/primitives.toml``, then
       ``python3 scripts/transformer_study.py``
     - drc, lvs and pex pass for the three side sizes. k is -0.005 to -0.018, and the
       coupled-resonator loss at the model's Q is 9.3 to 26.4 dB a transformer.
     - ``transformer_side_lvs.txt``, ``transformer_side_coupling.txt``
   * - (c) coupling in the extracted view
     - ``make && python3 scripts/coupled_extraction_attempt.py``
     - On ``transformer_side_m`` the cell's own extraction passes lvs and pex. The same netlist
       with one K line between the two windings' coil inductors (k = -0.0106 from the Neumann
       sum) passes lvs, and pex refuses it: "k_windings is no kit device, resistor or
       capacitor".
     - ``transformer_coupled_pex.txt``

What you can do with the primitive
----------------------------------

The transformer cells pass drc, and the side cells lvs and pex, so they can be placed like any
other cell. Their coupling can only be studied outside sign-off, with the coupled model that
``ametripler.model.coupled.coupled_model`` writes from a cell's record (each winding's own
lumped model and a K line with the Neumann k). ``scripts/balun_error.py`` uses that model to
compute the amplitude and phase error of the nested cells used as a balun.

Used as a balun at 24 GHz, with the primary driven at one end and the other end grounded, the
nested cells read an amplitude error of -0.001 to -0.005 and a phase error of 2.0 to 2.3 degrees
in ``python3 scripts/balun_error.py`` (the user guide's balun section has the whole table). Those
figures are a lower bound. The coupled model holds the capacitance between the facing turns of
the two windings, 0.25 to 0.70 fF, but not that of the secondary's TopMetal1 leads where they
cross under the primary's turn, which the generator draws outside the PCells. The own
extraction in ``make`` finds 1.0 to 3.7 fF between the windings of the same cells, most of it at
that crossing.
