Tripler design
==============

The tripler turns a 7.5 to 9 GHz single-ended input into 22.5 to 27 GHz at a single-ended
50 ohm output. An input lattice balun drives a class-C npn13G2 pair through coupling
capacitors, and a centre-tapped coil across the class-C bases traps the common mode that the
lattice leaves. The pair's common-base cascode feeds a centre-tapped inductor3 tank at 24 GHz
with a series trap for the fundamental. A class-A cascode amplifier with emitter degeneration
lifts the third harmonic into a second tank, and an output lattice balun returns it to
single-ended form. A servo on ``vdd`` holds the class-C average current at a target that the
5-bit ``bias_code`` sets, and a replica sets the amplifier current.

The schematic is written from one parameter file, ``ametripler/blocks/tripler.toml``, through
the templates ``tripler.spice.j2`` and ``tripler_bias.spice.j2``, with the four HBT pairs drawn
by the ``hbt_pair`` primitive. Every element is a kit device or a kit inductor with the
project's model, so the schematic is the LVS and the simulation netlist at once. The tripler is
not laid out yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``rf_in``
     - input
     - 7.5 to 9 GHz, single-ended, 50 ohm, AC coupled inside the block
   * - ``rf_out``
     - output
     - 22.5 to 27 GHz, single-ended, 50 ohm, AC coupled inside the block
   * - ``bias_code4`` to ``bias_code0``
     - input
     - class-C bias code, ``vdd`` CMOS levels, ``bias_code4`` the most significant bit
   * - ``vcc``
     - supply
     - 1.5 V, HBT stacks, tanks and output lattice
   * - ``vdd``
     - supply
     - 1.2 V, bias block
   * - ``vss``
     - ground
     -

Signal path
-----------

.. list-table::
   :header-rows: 1

   * - stage
     - devices
     - design values
   * - input lattice
     - inductor2 w 8 um, d 214.2 um, two turns, on each arm; two 192 fF cmim
     - image impedance 103.5 ohm at 8.0 GHz (2.06 nH, 192 fF)
   * - base coupling and feeds
     - 1 pF cmim to each base, 199 ohm rppd from ``class_c_bias`` to each base, 90 fF across
       the bases
     - feed times coupling 0.2 ns
   * - common-mode trap
     - four-turn inductor3 (w 5 um, d 90 um) across the bases, its tap to ``vss`` through
       2.70 pF
     - 2.85 nH, k 0.69, Q 22 at 8.25 GHz; common-mode inductance 128 pH, resonance 8.49 GHz
       without return inductance
   * - class-C pair
     - two units of npn13G2 Nx=2 a side in common centroid with dummies
     - average current at the servo's target, 2.9 to 4.0 mA over the corners
   * - generator cascode
     - two units of Nx=4 a side, bases on ``cascode_base``
     - ``cascode_base`` fed from ``vcc`` through 430 ohm and 100 pF
   * - generator tank
     - inductor3 w 5 um, d 60 um, 60 fF across it, 1.85 kohm rppd load, tap fed from ``vcc``
       through seven rppd units (w 5 um, l 0.5 um) in parallel, the servo's sense resistor
     - 497 pH, k 0.41; sense resistor 5.7 ohm at tt
   * - fundamental trap
     - inductor2 w 5 um, d 100 um between two 1.8 pF cmim across the tank
     - 886 pH at 8 GHz
   * - amplifier
     - two units of Nx=2 a side, 20 ohm rppd emitter resistors, 1.22 pF coupling and 1 kohm
       feeds from ``amp_bias``; cascode of two Nx=4 units a side
     - 3 mA a side
   * - output tank and lattice
     - inductor3 w 5 um, d 60 um with 72 fF; inductor2 w 6 um, d 87.7 um on each arm, two
       56 fF cmim, cold end on ``vcc``, 4.39 pF to ``rf_out``
     - lattice image impedance 115 ohm at 24.75 GHz
   * - decoupling
     - 20 pF from ``vcc`` to ``vss`` at each tank tap and at the output lattice's return, and
       a 4.1 ohm, 60 pF snubber
     - the snubber damps the package resonance near 0.4 GHz

Bias and class-C current servo
------------------------------

The bias block sits on ``vdd`` and holds a Banba reference (an npn13G2 pair at a ratio of 8 with
rppd, PMOS sources of 2 by 8 um units and an sg13_lv amplifier), the class-C current servo with
its target DAC, and the amplifier's replica bias. No MOS device connects to ``vcc``.

The servo senses the generator's average current across the rppd in the ``vcc`` feed of the
generator tank's centre tap, ahead of the tap's 20 pF decoupling. A string of eight units of
the same rppd from ``vcc`` to ``servo_target`` carries the DAC's current, so the two nodes drop
by the same voltage when the generator draws 56 times the DAC current, whatever the rppd corner
and temperature. An npn13G2 pair with rppd loads on ``vcc`` compares the two nodes with a gain
of about 10, npn13G2 followers shift its outputs into the ``vdd`` domain, and a symmetrical
sg13_lv transconductor (every input drain on a diode) charges the 30 pF integrator
``servo_int``. A buffer copies ``servo_int`` onto ``class_c_bias``
through its npn13G2 shunt output, which feeds the class-C bases through the 199 ohm rppd feeds.
The pre-amplifier keeps the transconductor's own systematic offset (0.2 to 1.2 mV over the
corners with the integrator between 0.4 and 0.8 V, operating points of the bias block alone)
from reaching the 10 to 27 mV sense signal at full size.

The DAC adds binary-weighted groups of four PMOS units (2 by 8 um, from the reference's gate) to
a fixed part of 64 units and copies the sum through an NMOS mirror and an npn13G2 cascode into
the target string, so that ``vcc`` never reaches an sg13_lv device. Its steps are linear: the
target is 1.77 mA plus 0.111 mA a code at tt, 1.77 to 5.2 mA over the 32 codes. The unit
current follows the reference, so the target scales with the reference's rppd corner (2.94 mA
at code 7 at fast and 3.96 mA at code 25 at slow).

The amplifier's ``amp_bias`` comes from a replica npn13G2 (Nx=2) with a scaled emitter
resistor, lifted by a PTAT level shift for the replica's lower current density, and held by a
PMOS shunt loop.

The reference's start-up is an NMOS that pulls ``pgate`` down while a copy of one ``core_e``
transistor carries no current, against a weak chain of four long PMOS devices. The core also has
a resting state of a few uA with every transistor off, which a sense on the reference current
could not tell from the operating point at every corner, so the kick is released only once the
core's transistors conduct. Once running it draws 0.08 to 0.27 uA.

Loop
~~~~

The loop gain is the class-C stage's sensitivity (the sense drop over ``class_c_bias``, read from
two transients 2 mV apart) times the AC response from the sense node to ``class_c_bias`` with the
integrator held. The ``loop`` bench reads it at each corner:

.. list-table:: From the ``loop`` bench in the two-core ``.ci/run`` of 0995868
   :header-rows: 1

   * - corner
     - class-C current
     - sensitivity (V/V)
     - unity-gain frequency
     - phase margin
   * - tt
     - 3.45 mA
     - 0.239
     - 0.50 MHz
     - 78.9 degrees
   * - slow
     - 4.01 mA
     - 0.210
     - 0.20 MHz
     - 84.7 degrees
   * - fast
     - 2.95 mA
     - 0.258
     - 1.12 MHz
     - 69.4 degrees

A hand calculation agrees at tt: the transconductance from the sense node to the integrator's
current was 404 uS in an operating point of the bias block alone with the integrator at 0.5 V,
and 404 uS times 0.239 over 2 pi times 30.3 pF is 0.51 MHz. The loop is an integrator with
its next poles in the pre-amplifier, the followers and the buffer, well above 5 MHz, so its phase
margin stays near 70 to 85 degrees.

Start-up
~~~~~~~~

``python3 scripts/servo_startup.py`` ramps both supplies from zero in 1 us with the drive on and
runs the tripler for 5 us at 16 points an input period, at slow devices and -40 C by default.
It prints the settling times of the class-C current to within 10 % and 3 % of the target,
counted from the end of the ramp, and the final values of the bias nodes and supply currents.
The 12 us run at slow devices and -40 C (``python3 scripts/servo_startup.py --stop 12e-6``, at
d72a81b) took 98 minutes on one core, so it runs outside CI. It gave:

.. list-table::
   :header-rows: 1

   * - time after the ramp ends
     - what happens
   * - 0 to 2 us
     - the reference is off, then its start-up kick releases it; ``pgate`` reaches 0.48 V and
       ``amp_bias`` 0.98 V by 5 us
   * - 2 us
     - while the buffer's input is still below its range, ``class_c_bias`` rises to 0.75 V for
       a few hundred ns and the generator draws up to 8 mA
   * - 2 to 9.5 us
     - the integrator slews at 0.083 V/us towards 0.56 V
   * - 9.95 us
     - the class-C current stays within 10 % of its target
   * - 10.70 us
     - the class-C current stays within 3 % of its target, and ends at 0.976 of it at 11 us

An operating point of the bias block alone at this corner, with the sense node at the target's
voltage less its whole drop, gives the error amplifier's largest output current as 2.79 uA,
and 2.79 uA over the integrator's six 58 um cmim squares (30.3 pF at 1.5 fF/um2) is
0.092 V/us, 10 % above the slew of the run; the buffer's input pair adds to the integrator's
capacitance. The servo's stated
settling time from start-up is therefore 12 us after both supplies reach their values, set by
that slew. The other corners' start-up was run on the bias block alone, before the 0.15 pF
capacitor on the kick gate was added.

Amplifier under drive
---------------------

With the class-C current held, 3 dB more input power changes the generator's third harmonic
only through its conduction angle, so the amplifier's drive and current stay bounded: at the
fast corner and 8 GHz the output rose by 0.6 dB for 3 dB more input, the DC power by 0.5 mW,
and the largest collector-emitter voltage from 1.32 to 1.44 V. The 20 ohm emitter resistors
keep the amplifier's own rectified current small, so the power rows hold at 3.5 dBm. The
amplifier cascode's swing at the fast corner and 9 GHz does not hold: it reads 1.65 V at
0.5 dBm and 1.76 V at 3.5 dBm, because the gain peaks there (+1.4 dB at 8.5 GHz and 0.5 dBm
against -0.4 dB at 8 GHz) and the output swings 0.83 V a side, while the cascode's own
base-emitter voltage is 0.95 V at -40 C. The means below were tried on the schematic with ``python3 scripts/amplifier_bound.py``, which
draws each variant from the parameter file with one change and runs it once at the fast corner,
9 GHz and 3.5 dBm, and once at the slow corner, 8 GHz and 0.5 dBm:

.. list-table:: From ``python3 scripts/amplifier_bound.py`` at d72a81b
   :header-rows: 1

   * - change
     - ``vce_max_v`` at fast, 9 GHz, 3.5 dBm
     - ``conv_gain_db`` at slow, 8 GHz
   * - none (20 ohm emitter resistors)
     - 1.76 V
     - -3.15 dB
   * - emitter resistors 25 ohm
     - 1.64 V
     - -4.74 dB
   * - emitter resistors 30 ohm
     - 1.51 V
     - -6.15 dB
   * - 670 ohm rppd across the output tank
     - 1.63 V
     - -4.83 dB
   * - 1.32 kohm rppd across the output tank
     - 1.68 V
     - -4.08 dB
   * - amplifier replica source 45 units in place of 53
     - 1.76 V
     - -3.56 dB
   * - amplifier replica source 38 units in place of 53
     - 1.74 V
     - -4.01 dB

A lower class-C target at fast (2.45 mA, code 3, a run of ``benches/tripler.py`` with the code
set by hand) read 1.77 V, so the class-C current does not set the swing either.

Degeneration and a tank load trade about 0.08 V of swing at fast for each dB of gain at
slow, which the slow corner's 2.85 dB of margin to the -6 dB row cannot pay for 0.26 V, and the
class-C current and the amplifier's quiescent current hardly move the swing, which the
output's response sets. The design therefore keeps the 20 ohm resistors, and
``vce_max_band`` and ``vce_max_overdrive`` stay open until the output network is retuned for a
flatter band (the ripple at fast is 3.2 dB against the 1.5 dB stretch row), which is the work
of the issue "Tripler schematic meeting every binding row at every corner, across the band and
over mismatch".

Bias map
--------

The benches apply the bias map's code for each corner's temperature and process
(``ametripler/biasmap.py``). Until the sensor is characterised, the temperature code comes
from an ideal tracking converter of 64 codes between -42 and 128 C and the process bin from the
corner's MOS process. The map gives ``bias_code = offset + (temperature code x 18) / 64`` with
offsets 8, 8 and 7 for the slow, typical and fast bins, held to 0 to 31. The code rises with
temperature, so the class-C target rises where the devices are hot and slow: 2.94 mA at the fast
corner (code 7), 3.42 mA at tt (code 15) and 3.96 mA at the slow corner (code 25), from the
``harmonics`` runs below.

Results on the schematic
------------------------

The figures come from ``signoff run signoff/tripler.toml`` on the schematic, in the two-core
``.ci/run`` of 0995868. The
40 mismatch samples of ``hrr2_mc`` and ``hrr2_mc_edge`` run at tt. Each corner runs at the
bias map's code for its temperature and process.

.. list-table::
   :header-rows: 1

   * - figure
     - tt (code 15)
     - slow (code 25)
     - fast (code 7)
     - limit
   * - ``conv_gain_db`` at 8 GHz
     - -1.13 dB
     - -3.15 dB
     - -0.44 dB
     - -6 dB or more
   * - ``hrr1_dbc``, ``hrr2_dbc``, ``hrr4_dbc``
     - 34.4, 43.3, 32.7
     - 33.1, 41.9, 36.0
     - 35.3, 42.9, 31.0
     - 25, 20, 25 or more
   * - ``pdc_mw``
     - 15.7
     - 13.7
     - 17.7
     - 25 or less
   * - ``vce_max_v``
     - 1.15
     - 1.02
     - 1.33
     - 1.5 or less
   * - ``vce_min_ce_v`` (R1)
     - 0.44
     - 0.36
     - 0.57
     -
   * - servo target and class-C current (``target_ma``, ``class_c_ma``)
     - 3.42, 3.47 mA
     - 3.96, 4.01 mA
     - 2.94, 2.95 mA
     -
   * - band ``hrr1_min_dbc``, ``hrr2_min_dbc``, ``hrr4_min_dbc``
     - 33.5, 40.5, 29.1
     - 30.3, 39.6, 31.8
     - 33.8, 40.2, 27.9
     - 25, 20, 25
   * - band ``vce_max_v``
     - 1.31
     - 1.12
     - 1.65
     - 1.5 or less
   * - band ``pdc_max_mw``
     - 19.9
     - 14.7
     - 20.8
     - 25 or less
   * - band ``servo_error_max_pct``
     - 2.1
     - 1.7
     - 2.0
     - 10 or less
   * - ``overdrive`` ``vce_max_v``, ``pdc_mw``, ``servo_error_max_pct``
     - 1.25 V, 21.2 mW, 3.8
     - 1.13 V, 15.3 mW, 3.5
     - 1.76 V, 22.5 mW, 1.8
     - 1.5 V or less, 10 or less
   * - ``loop`` ``phase_margin_deg``, ``bandwidth_mhz``
     - 78.9, 0.50
     - 84.7, 0.20
     - 69.4, 1.12
     - 45 or more, below 5
   * - ``loop`` ``static_error_pct``
     - -2.1
     - -2.8
     - -1.7
     - within 10
   * - ``supply`` ``spur_dbc``
     - floor -59.2 dBc
     - -42.6 dBc
     - -46.9 dBc
     - -40 dBc or less
   * - ``match`` ``rl_out_min_db``
     - 1.5
     - 1.4
     - 1.8
     - 10 or more (stretch)

Over the 40 samples the worst second-harmonic rejection read 33.8 dBc at 8 GHz and 35.2 dBc at
9 GHz, and the searched state lay within -0.9 to +3.3 % of the target. The base balance stayed
within 0.06 dB and 0.7 degrees over the band at every corner, and the large-signal input return
loss was 10.2, 8.2 and 11.1 dB at worst at tt, slow and fast. At the nominal code (15) the slow
corner read -4.41 dB of gain with a 2.98 mA class-C current, and the fast corner +1.10 dB with
3.89 mA and 1.34 V.

Corner crossings
----------------

``python3 scripts/corner_crossing.py CROSSING harmonics`` runs the transistors of one corner
against the passives of the other (design review T3). The servo holds the class-C current at
its target in both, and the target follows the rppd corner through the reference:

.. list-table:: From ``python3 scripts/corner_crossing.py`` at d72a81b, harmonics at 8 GHz and overdrive at 3.5 dBm
   :header-rows: 1

   * - crossing
     - target
     - class-C current, 8 GHz, 0.5 dBm
     - ``conv_gain_db``
     - ``pdc_mw``, 0.5 and 3.5 dBm
     - ``vce_max_v`` at 3.5 dBm
     - largest servo error at 3.5 dBm
   * - slow devices, bcs passives, 125 C
     - 4.83 mA
     - 4.75 mA
     - -2.93 dB
     - 15.5, 15.8 mW (8 GHz)
     - 1.02 V at 8 GHz; at 9 GHz the run still moved 0.013 dB a block after 16 ns and failed
     - 0.9 % at 8 GHz, 0.7 % at 9 GHz
   * - fast devices, wcs passives, -40 C
     - 2.42 mA
     - 2.39 mA
     - -1.84 dB
     - 15.5, 23.8 mW
     - 1.40 V
     - 3.9 %

Before the servo, the fast crossing moved the class-C current between 3.1 and 6.8 mA at a fixed
code (design review T3). The target follows the reference's rppd, which the bias map cannot
see: at the same code the bcs passives raise it by 22 % over the slow corner's and the wcs
passives lower it by 18 % under the fast corner's. The gain at 8 GHz stays within its row at
both crossings. The slow crossing's overdrive run at 9 GHz did not settle, so its figures are
missing; it stays listed under ``study:crossings``.

What the schematic misses
-------------------------

* The amplifier cascode reaches 1.65 V at the fast corner and 9 GHz with 0.5 dBm and
  1.76 V with 3.5 dBm, against 1.5 V (see "Amplifier under drive").
* The ``supply`` bench fails its own settle guard at tt: after 16 ns the tone-off sidebands
  read -59.2 dBc against -60 dBc. At slow and fast the spur reads -42.6 and -46.9 dBc.
* The amplifier's quiescent current is 2.92 mA a side at tt, 2.49 mA at slow and 3.34 mA at
  fast, so it draws 6.7 mA at the fast corner against the plan's 6 mA (operating points of the
  schematic at the corners' codes).
* The output return loss is 1.4 to 1.8 dB, because the output lattice is matched to the amplifier
  under drive, not to 50 ohm at the quiescent point.
* The ripple over the band is 3.2 dB at the fast corner, against the 1.5 dB stretch row.
* The servo's search stops on the ratio of the sense and target drops, so under mismatch the
  benches simulate the class-C current at its target rather than at the sample's own static
  error, which the ``loop`` bench reads only at the three corners.
