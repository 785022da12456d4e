Inductor model
==============

The kit has no SPICE model for its inductor PCells, so the project supplies one.
``models/inductors.spice`` holds a subcircuit for ``inductor2`` and one for ``inductor3``. Each
takes the PCell parameters w, s, d and nr_r and computes every element from them inside the
subcircuit, so any size that the PCell draws can be simulated. The file is written by
``python3 -m ametripler.model.inductor`` from ``ametripler/model/inductor.py`` and the fitted
coefficients in ``models/inductor_fit.json``. The model is computed from the kit's drawing code
and its ITF metal stack. It is not measured, and nothing in it has been compared with silicon or
with a field solver.

Every signoff configuration includes the file::

    [spice]
    include = ["models/inductors.spice"]

Using the model
---------------

Terminals follow the kit's LVS deck, which sorts the pins of an extracted inductor by position
and puts the substrate under the coil last.

.. list-table::
   :header-rows: 1

   * - subcircuit
     - terminals
     - example
   * - ``inductor2``
     - la lb sub
     - ``xl1 la lb sub inductor2 w=2u s=2.1u d=15.48u nr_r=1``
   * - ``inductor3``
     - la lc lb sub
     - ``xl1 la lc lb sub inductor3 w=2u s=2.1u d=25.84u nr_r=2``

A probe of a lone inductor2 through ``signoff run --only lvs`` extracted the device as
``(la lb sub)``. It passed with la and lb given in either order and failed with sub in the middle.

The model refuses what the PCell cannot draw. The Python functions raise ``GeometryError``, and
in ngspice the instance gets a nan value, which stops the run with an error on that instance.
These sizes are refused:

* nr_r that is not a whole number of at least 1,
* an odd nr_r for ``inductor3``, because the PCell then leaves the outer turn open and puts LC
  on a crossing,
* w below 2 um or s below 2.1 um (the PCell's Wmin and Smin),
* d below the PCell's minimum for w, s and nr_r.

The PCell rounds w, s and d to its grid and raises d to its minimum, and the model does the same.

Circuit
-------

``inductor2`` is a series branch from la to lb with a capacitor from each end to sub. The
branch holds the series inductance, the DC resistance, and one skin-effect ladder for the
TopMetal2 part and one for the TopMetal1 part. ``inductor3`` has two such branches, la to an
inner node and that node to lb, coupled by a K element. A third branch of resistance and ladder
runs from the inner node to lc and stands for the centre-tap lead, which carries no differential
current. Capacitors go from la, lb and lc to sub.

Inductance
----------

The coil inductance is Mohan's current-sheet expression for octagonal spirals (Mohan,
Hershenson, Boyd and Lee, "Simple accurate expressions for planar spiral inductances", section
III), with the octagon coefficients c1 = 1.07, c2 = 2.29, c3 = 0 and c4 = 0.19:

.. math::

   L_{coil} = \frac{\mu_0 n^2 d_{avg} c_1}{2}\left(\ln\frac{c_2}{\rho_t} + c_3\rho_t + c_4\rho_t^2\right)

The diameters are the drawn ones: the inner diameter is d and the outer one is
d + 2 nr_r w + 2 (nr_r - 1)(s + 0.01 um), because the PCell adds one 10 nm grid step to the
pitch of every turn. d_avg is their mean. The expression assumes thin metal, and TopMetal2 is
3 um thick. A rectangle of sides a and b has the geometric mean distance 0.2235 (a + b)
(Grover), so a band of width W and thickness t acts like a thin band of width W + t, and the
fill ratio is taken as rho_t = (W + t) / d_avg with W the width of the winding. Without this
term the model read 7 to 25 % above the Neumann sum over the sizes below, most for narrow lines.

The PCell draws leads of 31 um and more from the pins to the coil. Their inductance is the
partial inductance of the lead pair: each lead's self term from the geometric mean distance of
its w by t section, less twice the mutual term of two parallel filaments.

For ``inductor3`` the coupling factor k_coil between the halves of the coil without its leads
comes from a fit to Neumann sums over 176 coils (nr_r 2, 4 and 6, w 2 to 10 um, s 2.1 and 3 um,
d from the minimum to 250 um):

.. math::

   1 - k_{coil} = \frac{2}{n}\left(a_0 + a_1 x + a_2 x^2 + a_3\ln\frac{w+s}{w+t}\right),\qquad x = \ln\rho_t

The coefficients are in ``models/inductor_fit.json``, and the largest error of k_coil over the
fit is 0.025. The leads are then added in closed form. P1 is the partial inductance of the la
and lc leads (one on TopMetal1, one on TopMetal2, 5.3 um apart in height) and P2 that of the la
and lb leads:

.. math::

   L_{half} = \frac{L_{coil}}{2(1+k_{coil})} + P_1, \qquad
   k = \frac{k_{coil}\,L_{coil}/(2(1+k_{coil})) + P_2/2 - P_1}{L_{half}}

so that L(la to lb) = 2 L_half (1 + k) = L_coil + P2, and the common-mode inductance from la and
lb together to lc is L_half (1 - k) / 2. The centre-tap lead enters only the common mode, which
is why k of the default inductor3 is 0.23 while its coil alone couples with 0.48.

Resistance
----------

The model takes the winding length on each metal from the drawn centrelines. The coil is on
TopMetal2, the crossings alternate between TopMetal2 and TopMetal1, and the la and lb leads are
on TopMetal1 except for the single-turn inductor2. The DC resistance is the ITF sheet resistance
(TopMetal2 0.011 ohm, TopMetal1 0.018 ohm) times length over w, plus 1.1 ohm per TopVia2 cut
(the ITF's RPV) for every via array on the path. The PCell draws (round((w + 0.06)/1.96 - 0.5))^2
cuts in an array, one below w = 3.86 um, so the vias dominate narrow coils: the default inductor3
has 4.4 ohm of its 6.2 ohm in four single-cut arrays. In ``inductor3`` the half from lc to lb
holds two more via arrays than the half from la to lc.

Each metal part is treated for the skin effect as a round wire of radius a = w t / (w + t), whose
exact internal impedance (Bessel functions) tends at high frequency to that of a layer one skin
depth deep around the drawn perimeter, and at low frequency to R_dc with the internal
inductance mu0/8pi per length. A ladder of three parallel R and L sections in series with R_dc
follows its resistance within 0.4 % over (a/delta)^2 from 0.3 to 120. Its elements scale with
R_dc and with f_a = rho / (pi mu0 a^2), both computed in the subcircuit. That range covers 3.6
to 101 GHz for every w of 2 um or more, and so 5 to 75 GHz from -40 to 125 C. The ladder's
inductance at 24 GHz and 27 C is taken out of the series inductance, so the model's inductance
at 24 GHz is the formula's, and it falls by 1 to 5 % from 1 to 72 GHz as the internal
inductance goes.

Every resistor has a temperature coefficient of 3.8e-3 per K about 27 C. The ITF gives the
resistivity at one temperature only, so this is an assumed value for aluminium, and the vias are
assumed to follow it too. It is set in a ``.model`` with ``tnom=27``, so a deck's own ``tnom``
does not move it. The ladder's inductors do not change with temperature, so scaling every
resistance by the same factor moves the ladder's curve in frequency exactly as the skin depth
moves. The subcircuit follows ``.temp`` and ``.options temp``. A probe bench run through
``signoff sim`` at the three corners of a scratch configuration read R_dc of the default
inductor2 as 0.648, 0.889 and 0.483 ohm at 27, 125 and -40 C (factors 1.372 and 0.745). At
24 GHz the sizes below have R(125 C)/R(27 C) from 1.21 to 1.34, more than the 1.17 of a fully
skin-limited line that review R11 assumed, because these lines are only partly skin-limited
(a/delta from 1.4 to 3.9) and the vias scale in full.

Capacitance
-----------

Heights and permittivities come from the kit's typical ITF, with the substrate plane at the top
of the Trench layer. TopMetal1 then sits 6.43 um and TopMetal2 11.23 um above it, and eps0 over
the sum of t/er gives 5.645 and 3.232 aF/um2. The kit's Magic extraction rules give 5.649 and
3.233 aF/um2 for the same plates. Each line is taken as Sakurai and Tamaru's line over a plane,
C = eps (1.15 W/H + 2.80 (T/H)^0.222) per length, with eps = eps0 H over the sum of t/er. The
coil is one band as wide as the winding, because the 2 um spaces are small against its 11 um
height, and as long as the mean turn. Each lead is a line of its own.

``inductor2`` puts half the coil's capacitance and its own lead's at each end. ``inductor3``
puts a quarter of the coil's at la and at lb with their leads, and half at lc with the centre
lead. For a 2 um TopMetal2 line the formula gives 83 aF/um, where Magic's area and perimeter
rules give 69 aF/um. Narrow TopMetal2 lines lie below the formula's fitted range (W/H and T/H
from 0.3), so take the capacitance as good to about 20 %.

The parameter ``csub`` (default 1) multiplies every capacitor to sub. A schematic simulation
keeps the default and so uses the model's capacitance. An extracted netlist carries the layout's
own capacitance of the coil metal and sets ``csub=0`` on every inductor, so that the capacitance
is counted once (see the user guide's section on cells with kit inductors)::

    xl1 p1 p2 vss inductor2 w=5u s=2.1u d=60u nr_r=1 csub=0

Left out
--------

* Substrate loss. The capacitors go straight to sub, with no substrate resistance and no eddy
  current in the substrate, so Q is optimistic at high frequency.
* Turn-to-turn capacitance, and the overlap of the leads and crossings under the turns (about
  13 aF/um2 times w^2 for each crossing, 0.05 fF at w = 2 um and 1.3 fF at w = 10 um).
* Proximity effect and current crowding between turns, so R is optimistic for wide coils of
  several turns.
* The coupling between the leads and the coil, which the Neumann sum includes.

Neumann check
-------------

``ametripler/model/neumann.py`` computes L, and k between the halves of an inductor3, without
Mohan's expression. ``ametripler/model/spiral.py`` rebuilds the centrelines from the PCell's own
drawing code, piece by piece, with TopMetal1 and TopMetal2 at their mid-thickness heights and
each via array as a vertical filament. Every straight piece is a filament. Its self term uses the
geometric mean distance of its w by t section. Mutual terms of parallel filaments and of
filaments that meet at a point use Grover's closed forms, and all others a 32-point Gauss-Legendre
rule over one filament of the exact integral over the other. Perpendicular filaments do not couple.

The centrelines are held to KLayout's drawing. ``klayout -zz -r scripts/dump_inductor_polygons.py``
draws every size of ``tests/cases/inductor_sizes.json`` and writes its merged TopMetal2,
TopMetal1 and TopVia2 polygons to ``tests/cases/inductor_polygons.json``. For every size each
centreline point lies in the drawn metal of its layer, and length times width plus half a w by w
square at each via landing matches the drawn area of each metal within 1 %. The sums themselves
are checked against the closed-form inductance of a straight line, a square loop and parallel
filaments, and against a brute-force midpoint rule for filaments at angles.

To compute one size, for example::

    python3 -m ametripler.model.neumann inductor3 --w 4 --d 60 --nr-r 2

Results
-------

.. list-table:: Model at 24 GHz against the Neumann sum, from ``python3 -m ametripler.model.inductor --table tests/cases/inductor_sizes.json``
   :header-rows: 1

   * - size (w, s, d in um)
     - L (pH)
     - Neumann (pH)
     - error
     - R_dc 27 C (ohm)
     - R 27 C (ohm)
     - R 125 C (ohm)
     - C (fF)
     - k
     - Neumann k
   * - inductor2 2, 2.1, 15.48, nr_r 1 (default)
     - 40.1
     - 40.4
     - -0.8 %
     - 0.65
     - 0.83
     - 1.03
     - 10.2
     -
     -
   * - inductor2 4, 2.1, 40, nr_r 1
     - 95.3
     - 93.8
     - +1.5 %
     - 0.57
     - 0.97
     - 1.16
     - 19.2
     -
     -
   * - inductor2 8, 2.1, 120, nr_r 1
     - 299.6
     - 291.6
     - +2.7 %
     - 0.67
     - 1.42
     - 1.70
     - 52.2
     -
     -
   * - inductor2 2, 2.1, 40, nr_r 2
     - 325.5
     - 320.1
     - +1.7 %
     - 6.76
     - 7.30
     - 9.71
     - 21.7
     -
     -
   * - inductor2 3, 2.1, 150, nr_r 2
     - 1503.1
     - 1459.6
     - +3.0 %
     - 8.72
     - 10.85
     - 13.82
     - 62.9
     -
     -
   * - inductor2 6, 2.1, 97.82, nr_r 3
     - 1789.7
     - 1710.7
     - +4.6 %
     - 3.23
     - 5.46
     - 6.65
     - 74.8
     -
     -
   * - inductor2 10, 2.1, 150.115, nr_r 4
     - 4765.8
     - 4596.2
     - +3.7 %
     - 3.52
     - 7.15
     - 8.64
     - 182.2
     -
     -
   * - inductor3 2, 2.1, 25.84, nr_r 2 (default)
     - 209.6
     - 207.4
     - +1.1 %
     - 6.22
     - 6.62
     - 8.85
     - 19.7
     - 0.226
     - 0.229
   * - inductor3 4, 2.1, 60, nr_r 2
     - 504.2
     - 486.8
     - +3.6 %
     - 2.74
     - 3.76
     - 4.70
     - 37.5
     - 0.431
     - 0.434
   * - inductor3 8, 2.1, 75.305, nr_r 2
     - 617.6
     - 595.8
     - +3.7 %
     - 1.34
     - 2.38
     - 2.90
     - 59.8
     - 0.411
     - 0.434
   * - inductor3 10, 2.1, 150, nr_r 2
     - 1311.1
     - 1255.8
     - +4.4 %
     - 1.61
     - 3.24
     - 3.91
     - 108.0
     - 0.525
     - 0.530
   * - inductor3 3, 3, 80, nr_r 2
     - 711.2
     - 684.6
     - +3.9 %
     - 7.03
     - 8.26
     - 10.72
     - 42.6
     - 0.471
     - 0.469
   * - inductor3 2, 2.1, 45.53, nr_r 4
     - 1388.2
     - 1350.0
     - +2.8 %
     - 14.03
     - 15.31
     - 20.28
     - 36.4
     - 0.650
     - 0.648
   * - inductor3 5, 2.1, 150, nr_r 4
     - 5038.8
     - 4851.5
     - +3.9 %
     - 7.79
     - 12.36
     - 15.14
     - 116.8
     - 0.753
     - 0.753

L is from la to lb. R is the real part of the series branch from la to lb at 24 GHz, with the
capacitors left out, and C is the sum of the capacitors to sub. The largest coils resonate with
their own capacitance below 24 GHz, so use them there only as a check of the formulas. The
model lies within 5 % of the Neumann sum for every size, and k within 0.023. The default
inductor3 has a series Q (omega L / R) of 4.8 at 24 GHz and 27 C, set mostly by its vias.

.. list-table:: Halves of inductor3 at 24 GHz, from the same formulas and ``python3 -m ametripler.model.neumann``
   :header-rows: 1

   * - size (w, s, d in um)
     - L_half model (pH)
     - L_half Neumann (pH)
     - common mode model (pH)
     - common mode Neumann (pH)
   * - 2, 2.1, 25.84, nr_r 2
     - 85.5
     - 84.4
     - 33.1
     - 32.5
   * - 4, 2.1, 60, nr_r 2
     - 176.2
     - 169.8
     - 50.1
     - 48.0
   * - 8, 2.1, 75.305, nr_r 2
     - 218.8
     - 207.7
     - 64.4
     - 58.8
   * - 10, 2.1, 150, nr_r 2
     - 429.8
     - 410.3
     - 102.0
     - 96.3
   * - 2, 2.1, 45.53, nr_r 4
     - 420.7
     - 409.6
     - 73.7
     - 72.1

The PCell's own estimate ``lEstim`` is not a computed value. The PCell declares it once, as
33.303 pH for inductor2 and 221.5 pH for inductor3, and never recomputes it, and the dump run
read these two values back from every size drawn. At the inductor3 default the model lies 5.4 %
below it. At the inductor2 default the model (40.1 pH) and the Neumann sum (40.4 pH) agree but
lie 20 % above 33.3 pH, beyond the 15 % asked of the model. That case is listed as a miss in
``tests/test_inductor_model.py``, as is every other size, where lEstim is the unchanged default
of a different geometry.

Range of validity
-----------------

The inductance and coupling were compared with the Neumann sum for w from 2 to 10 um, s from
2.1 to 3 um, d from the PCell's minimum to 150 um, nr_r from 1 to 4 for inductor2 and 2 and 4 for
inductor3. The coupling fit covers nr_r 2, 4 and 6 and d up to 250 um. The skin ladder holds from
5 to 75 GHz over -40 to 125 C for every w of 2 um or more. Outside these ranges the formulas still
evaluate, but they were not compared.

Two-winding model for studies
-----------------------------

``ametripler.model.coupled.coupled_model(windings, name)`` writes an ngspice subcircuit of two
placed windings and returns it with their coupling factor and the capacitance between them.
``windings`` is the list that the transformer generator records, one ``primary`` and one
``secondary``, each with ``pcell``, ``w_um``, ``s_um``, ``d_um``, ``nr_r``, ``origin_um``,
``rotation_deg`` (0, 90, 180 or 270) and ``mirror``. The geometry is in the PCell's own frame and
is mirrored at the x axis, rotated and then moved, as KLayout places an instance. Each winding
keeps its own model with every name prefixed (``p_`` or ``s_``), and a K line joins every branch
of one to every branch of the other with k from the Neumann sum between the drawn branches. The
ports are the primary's terminals, the secondary's and sub, and the parameter ``cwind`` (default
1) scales the capacitors between the windings. Each winding's parameters and their defaults are
taken from the ``.subckt`` line of its own subcircuit, so a parameter such as ``csub`` keeps its
default, and an expression that uses a name that no parameter or expression defines is refused.
This model is for studies outside sign-off and is never included in a signoff configuration,
because sign-off sees one kit device at a time.

The capacitance between the windings comes from their TopMetal2 centrelines. Every pair of
straight pieces, one from each winding, that run parallel, overlap along their length and face
each other (no other piece crosses the line between the middles of the overlap) adds the overlap
length times the capacitance per length of two parallel lines. That is computed for two thin
lines on top of a grounded dielectric slab with air above. The slab reaches from the substrate
plane to the top of TopMetal2 (14.23 um) with the mean permittivity of the ITF layers in it
(4.10), and its images form the series (1 + K)(-K)^(n-1) at the depths 2 n h, with
K = (er - 1)/(er + 1). Each line takes the equivalent radius 0.295 (w + t), which is that of a
square (0.59 times its side), and the pair's capacitance follows from the two-by-two matrix of
potential coefficients. A point at the fraction u of the way from la to lb weighs 1 - u on la and
u on lb, and a pair of points takes the product of the two weights, so the capacitance lands on
the terminal pairs nearest to it.

A two-dimensional finite-difference solution of two TopMetal2 lines in the same stack, with the
nitride and air above them, was run outside the repository for this comparison. On a 0.5 um grid
it gave 2.11, 2.31 and 2.55 aF/um for lines 3, 5 and 8 um wide at a 35 um gap, where the formula
gives 1.82, 2.04 and 2.30 aF/um. On a 0.25 um grid it gave 47.5, 19.8 and 7.43 aF/um for 3 um
lines at 4, 10 and 20 um, where the formula gives 33.3, 14.9 and 5.73 aF/um, because thin lines
miss the direct field between the side walls. Take the formula as 10 to 20 % low at the 35 um
between the turns of every nested cell and as up to 30 % low at gaps of a few um.

.. list-table:: Nested transformer cells, from ``make`` and ``python3 scripts/balun_error.py``
   :header-rows: 1

   * - cell
     - k
     - between the windings (fF)
     - p_la to s_la, p_lb to s_lb (fF)
     - p_la to s_lb, p_lb to s_la (fF)
   * - ``transformer_nested_s``
     - 0.097
     - 0.247
     - 0.055
     - 0.068
   * - ``transformer_nested_m``
     - 0.139
     - 0.412
     - 0.091
     - 0.116
   * - ``transformer_nested_l``
     - 0.189
     - 0.703
     - 0.152
     - 0.200

The turned secondary's la half lies beside the primary's lb half, so the unlike ends share more
capacitance than the like ends. The user guide's section on the balun error gives the amplitude
and phase error that this causes. These parts of the capacitance between the windings are left
out:

* TopMetal1 pieces, which lie under oxide rather than air. The single-turn windings of the
  transformer cells have none.
* The ends of the secondary's leads, which stop 4 um short of the primary's turn in every nested
  cell, end on.
* The crossing of the secondary's TopMetal1 leads under the primary's turn, which the generator
  draws outside the PCells, near the middle of the primary. It is larger than the part that is
  modelled. The user guide's section on the balun error gives its size and its effect.
* The small drop of each winding's capacitance to sub caused by the other winding.

Windings whose TopMetal2 lines cross or overlap are refused. ``tests/test_coupled.py`` holds the
line formula to the textbook case of two wires over a plane in air, the image series to a
numerical integral of the slab's spectral Green's function, and the pairs and their weights to
hand calculations of straight lines.

Regenerating
------------

.. list-table::
   :header-rows: 1

   * - command
     - effect
   * - ``make models``
     - writes ``models/inductors.spice`` from the Python formulas and the fit file
   * - ``make check-models``
     - fails if the committed model is stale (``make`` runs it first)
   * - ``python3 -m ametripler.model.inductor --fit``
     - reruns the ladder and coupling fits (about 6 s) and writes both files
   * - ``klayout -zz -r scripts/dump_inductor_polygons.py``
     - redraws the polygon dump, with ``KLAYOUT_PATH`` at the kit's klayout folder

``tests/test_inductor_model.py`` and ``tests/test_neumann.py`` hold the model to the Neumann sum,
to hand calculations of R at 125 C, to ngspice at one size and to the committed files.
