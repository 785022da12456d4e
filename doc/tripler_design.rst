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
     - 1.5 V, HBT stacks, tanks and output lattice; raise it only once ``vdd`` is up and the bias
       block has started (see "Start-up"), and take it down before ``vdd``: with ``vcc`` up while
       ``vdd`` is off or the bias is still starting, npn13G2 devices see more than 1.5 V
   * - ``vdd``
     - supply
     - 1.2 V, bias block; up first and down last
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
       2.00 pF
     - 2.85 nH, k 0.69, Q 22 at 8.25 GHz; common-mode inductance 128 pH; resonance 8.57 GHz at
       tt with the planned route's 36 pH of return, 9.8 GHz without it
   * - class-C pair
     - two units of npn13G2 Nx=2 a side in common centroid with dummies
     - average current at the servo's rest, 1.2 to 2.3 % below its target of 2.9 to 4.0 mA at
       the corners (see "Servo offset over mismatch")
   * - generator cascode
     - two units of Nx=4 a side, bases on ``cascode_base``
     - ``cascode_base`` fed from ``vcc`` through 430 ohm and 100 pF
   * - generator tank
     - inductor3 w 5 um, d 60 um, 60 fF across it, 1.85 kohm rppd load, tap fed from ``vcc``
       through two rppd units (w 5 um, l 0.5 um) in parallel, the servo's sense resistor
     - 497 pH, k 0.41; sense resistor 20.0 ohm at tt
   * - fundamental trap
     - inductor2 w 5 um, d 100 um between two 1.8 pF cmim across the tank
     - 886 pH at 8 GHz
   * - amplifier
     - two units of Nx=2 a side, 20 ohm rppd emitter resistors, 1.22 pF coupling and 1 kohm
       feeds from ``amp_bias``; cascode of two Nx=4 units a side
     - 3 mA a side
   * - output tank and lattice
     - inductor3 w 5 um, d 60 um with 72 fF, its tap ``output_tap`` fed from ``vcc`` through a
       30 ohm rppd (w 40 um, l 4.35 um); inductor2 w 6 um, d 87.7 um on each arm, two 56 fF
       cmim, cold end on ``output_tap``, 4.39 pF to ``rf_out``
     - lattice image impedance 115 ohm at 24.75 GHz; the feed drops the tank 0.2 V below the
       cascode bases at the amplifier's quiescent current
   * - decoupling
     - 20 pF to ``vss`` at each tank tap and at the output lattice's return (the generator's
       behind the sense resistor, the output's on ``output_tap``), and a 4.1 ohm, 60 pF
       snubber on ``vcc``
     - the snubber damps the package resonance near 0.4 GHz

Bias and class-C current servo
------------------------------

The bias block sits on ``vdd`` and holds a Banba reference (an npn13G2 pair at a ratio of 8 with
rppd, PMOS sources of 2 by 8 um units and an sg13_lv amplifier), the class-C current servo with
its target DAC, and the amplifier's replica bias. No MOS device connects to ``vcc``.

The servo senses the generator's average current across the rppd in the ``vcc`` feed of the
generator tank's centre tap, ahead of the tap's 20 pF decoupling: two units (w 5 um, l 0.5 um)
in parallel. A string of 28 units of the same rppd from ``vcc`` to ``servo_target`` carries
the DAC's current, so the two nodes drop by the same voltage when the generator draws 56 times
the DAC current, whatever the rppd corner and temperature. The drop is 56 to 83 mV at the
corners' codes. An npn13G2 pair with rppd loads on ``vcc`` compares the two nodes with a gain
of about 4, npn13G2 followers shift its outputs into the ``vdd`` domain, and a symmetrical
sg13_lv transconductor (every input drain on a diode) charges the 30 pF integrator
``servo_int``. A buffer copies ``servo_int`` onto ``class_c_bias`` through its
npn13G2 shunt output, which feeds the class-C bases through the 199 ohm rppd feeds.

The servo's offset sets the class-C current. The kit's mismatch model draws each npn13G2
instance's area with a 10 % sigma whatever its Nx, so one pair of instances differs by about
3.7 mV of VBE (sigma), and the sense drop must be large against the offset that such pairs
leave. Each side of the pre-amplifier is therefore a bank of eight separate Nx=1 instances and
each follower a bank of four, which divide their offsets by the square root of the count, and
the sense drop is 56 to 83 mV. The pre-amplifier's gain of about 4 keeps the loop gain where
the integrator and the transconductor had it with a sense drop of a quarter, and still divides
the followers' and the transconductor's offsets well below the sense drop.

The DAC adds binary-weighted groups of four PMOS units (2 by 8 um, from the reference's gate) to
a fixed part of 64 units and copies the sum through an NMOS mirror and an npn13G2 cascode into
the target string, so that ``vcc`` never reaches an sg13_lv device. Its steps are nearly linear: the
target runs from 1.82 mA at code 0 to 5.11 mA at code 31 at tt (see "Bias map"). The unit
current follows the reference, so the target scales with the reference's rppd corner (2.94 mA
at code 7 at fast and 3.96 mA at code 25 at slow).

The amplifier's ``amp_bias`` comes from a replica npn13G2 (Nx=2) with a scaled emitter
resistor, lifted by a PTAT level shift for the replica's lower current density, and held by a
PMOS shunt loop. This loop is poorly damped: double-injection runs of the whole tripler at its
quiescent point (scratch decks, not kept in the project) read 12, 20 and 10 degrees of phase
margin at tt, slow and fast, and ``amp_bias`` rings near 11 MHz for over 100 ns at tt when the
drive starts. A damped variant was tried at 88cab92: the replica's collector capacitor (a 30 um
cmim) returned to ``vss`` and ``amp_bias``'s 30 pF decoupling behind a 2.5 kohm rppd, which read
73, 76 and 71 degrees in the same runs. The rppd raised the impedance of ``amp_bias`` above a
few MHz, though, and the ``supply`` bench in the two-core ``.ci/run`` of 2967929 (stopped
before its end) read the ``vcc`` tone's spur at -37.2, -38.3 and -38.1 dBc at tt, slow and
fast against -40 dBc, so the variant was reverted. A damping that keeps ``amp_bias`` stiff at
50 MHz is still to be found.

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

.. list-table:: From the ``loop`` bench, ``signoff sim signoff/tripler.toml rest overdrive loop match edge`` of f15f21a
   :header-rows: 1

   * - corner
     - class-C current
     - sensitivity (V/V)
     - unity-gain frequency
     - phase margin
   * - tt
     - 3.41 mA
     - 0.830
     - 0.75 MHz
     - 73.7 degrees
   * - slow
     - 3.92 mA
     - 0.733
     - 0.25 MHz
     - 83.8 degrees
   * - fast
     - 2.90 mA
     - 0.891
     - 1.63 MHz
     - 61.1 degrees

A hand calculation agrees at tt: the transconductance from the sense node to the integrator's
current is 177 uS, the slope of the rest sweep (see "Servo offset over mismatch") between 1 mV
below and 1 mV above the target in the same run, and 177 uS times 0.830 over 2 pi times
30.3 pF is 0.77 MHz. The loop is an integrator with its next poles in the pre-amplifier, the
followers, the transconductor and the buffer; at the fast corner they take the phase margin down
to 61 degrees.

Servo offset over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``rest`` bench finds where the servo's own loop rests: with the loop opened at the sense
node and no drive, the sense node's offset from the target at which the transconductor's
current into the integrator is zero (user guide, "Servo rest"). Every transient bench then holds
the class-C current there, so the benches simulate the servo as built, with its offsets.

.. list-table:: Class-C current at the servo's rest against its target, ``rest`` bench in the same run as the loop table
   :header-rows: 1

   * - corner
     - without mismatch
     - 40 mismatch samples, lowest to highest
     - sigma
   * - tt
     - -1.39 %
     - -6.36 to +3.21 % (sample 7 lowest)
     - 2.19 %
   * - slow
     - -2.32 %
     - -8.21 to +3.50 % (sample 7 lowest)
     - 2.69 %
   * - fast
     - -1.15 %
     - -5.56 to +2.79 % (sample 7 lowest)
     - 1.93 %

With one npn13G2 instance a side in the pre-amplifier and a 19 to 25 mV sense drop, the same
bench read -57 to +62 % over 40 samples a corner (design review M1). The offset that remains comes
from the banks' own spread, the followers and the transconductor; the row ``servo_rest_mc``
holds every sample within 10 %.

At each corner without mismatch, the ``rest`` bench also runs the harmonics at 8 GHz with the
class-C current 10.4 to 12.2 % below and above its target. The worse of each pair (rows
``*_rest_bound``, in the same run) meets every row:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
     - row
   * - ``bound_conv_gain_db``
     - -1.78
     - -3.73
     - -1.09
     - -6 dB or more
   * - ``bound_hrr1_dbc``, ``bound_hrr2_dbc``, ``bound_hrr4_dbc``
     - 33.8, 43.6, 32.4
     - 32.5, 41.4, 34.6
     - 34.9, 43.2, 32.0
     - 25, 20, 25 or more
   * - ``bound_pdc_mw``
     - 16.5
     - 14.3
     - 18.4
     - 25 or less
   * - ``bound_vce_max_v``
     - 1.01
     - 0.91
     - 1.14
     - 1.5 or less

The ``harmonics`` and ``edge`` benches run their 40 samples at tt at each sample's own rest
(rows ``*_mc``; figures in "Results on the schematic").

Start-up
~~~~~~~~

``python3 scripts/servo_startup.py`` ramps both supplies from zero in 1 us with the drive on and
runs the tripler for 5 us at 16 points an input period, at slow devices and -40 C by default.
It prints the settling times of the class-C current to within 10 % and 3 % of the target,
counted from the end of the ramp, and the final values of the bias nodes and supply currents.
Every start-up run below is of a schematic before the servo's sense resistor, pre-amplifier and
followers took their present sizes (design review M1); the transconductor and the integrator,
which set the slew, are the same, and the runs have not been repeated. The 12 us run at slow devices and -40 C (``python3 scripts/servo_startup.py --stop 12e-6``, at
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
capacitance. With the drive on, at slow devices and -40 C, the servo's stated settling time
from start-up is therefore 12 us after both supplies reach their values, set by that slew. The other corners' start-up was run on the bias block alone, before the 0.15 pF
capacitor on the kick gate was added.

The script also times each bias quantity against its own value at the end of the run: the
reference's PMOS gate ``pgate``, ``amp_bias``, the amplifier's current (the drop across the
output tap's 30 ohm feed), the servo's target and ``class_c_bias``. It prints the time after the
ramp from which each stays within 3 % of its end value, and its change over the last 1 us. The
12 us run at 27b9bf6 (before the servo's sense and pre-amplifier change) took 127 minutes on
one core of a shared machine and gave:

.. list-table:: From ``python3 scripts/servo_startup.py --stop 12e-6`` at 27b9bf6, slow devices, -40 C, code 8
   :header-rows: 1

   * - quantity
     - value at 12 us
     - within 3 % from
     - change over the last 1 us
   * - ``pgate`` (reference)
     - 0.483 V
     - 3.43 us
     - +0.005 %
   * - ``amp_bias``
     - 0.978 V
     - 3.98 us
     - -0.001 %
   * - servo target (drop across the target string)
     - 13.9 mV
     - 6.20 us
     - -0.02 %
   * - ``class_c_bias``
     - 0.564 V
     - 9.58 us
     - +0.91 %
   * - amplifier current (drop across the tap feed)
     - 0.189 V, 6.3 mA
     - 10.03 us
     - +3.7 %
   * - class-C current against its target
     - 0.976 of the target
     - 10.68 us (10 % at 9.96 us)
     -

The reference and the amplifier's bias reach their values within 4 us of the ramp, and the
target within 6.2 us. The class-C bias and the amplifier's current still move in the last
microsecond, because the class-C current is still closing on its target and the amplifier's
rectified current follows the drive that the generator delivers.

Amplifier under drive
---------------------

The amplifier cascode's collector-emitter voltage is its output swing plus its own
base-emitter voltage plus the tank's DC level above the cascode bases. At the fast corner the
base-emitter voltage is 0.95 V at -40 C and the gain peaks at 9 GHz (+2.4 dB at 0.5 dBm against
-0.4 dB at 8 GHz), so with the output tank's tap on ``vcc`` the cascode reached 1.65 V at 0.5 dBm
and 1.76 V at 3.5 dBm (two-core ``.ci/run`` of 0995868). The output tank's tap is therefore fed from ``vcc`` through a 30 ohm
rppd, with the tap's and the output lattice return's decoupling on the tap. The amplifier's
current drops the tank about 0.2 V below the cascode bases at its quiescent point and more under
drive, since its average current rises with the drive. At the fast corner and 9 GHz the
cascode's collector then swings down close to its emitter at the bottom of each cycle, so the
cascode saturates briefly there and bounds the swing. At the slow corner the gain falls by
0.15 dB (see the table).

``python3 scripts/amplifier_bound.py`` draws each variant from the parameter file with one change
and runs it once at the fast corner, 9 GHz and 3.5 dBm, and once at the slow corner, 8 GHz and
0.5 dBm:

.. list-table:: From ``python3 scripts/amplifier_bound.py`` at 27b9bf6
   :header-rows: 1

   * - change
     - ``vce_max_v`` at fast, 9 GHz, 3.5 dBm
     - ``conv_gain_db`` at slow, 8 GHz
   * - none (30 ohm tap feed, 20 ohm emitter resistors)
     - 1.27 V
     - -3.34 dB
   * - tap on ``vcc`` without its feed (the earlier design)
     - 1.76 V
     - -3.19 dB
   * - tap feed 20 ohm
     - 1.43 V
     - -3.27 dB
   * - tap feed 40 ohm
     - 1.20 V
     - -3.44 dB
   * - emitter resistors 25 ohm
     - 1.37 V
     - -4.90 dB
   * - emitter resistors 30 ohm
     - 1.31 V
     - -6.26 dB
   * - 670 ohm rppd across the output tank
     - 1.20 V
     - -4.99 dB
   * - 1.32 kohm rppd across the output tank
     - 1.20 V
     - -4.26 dB
   * - amplifier replica source 45 units in place of 53
     - 1.29 V
     - -3.72 dB
   * - amplifier replica source 38 units in place of 53
     - 1.32 V
     - -4.15 dB

The rows below the tap feed's change each add to it. In the design without the feed (the same
script at d72a81b), degeneration and tank loads traded about 0.08 V of swing at fast for each dB
of gain at slow, which the slow corner's margin
to the -6 dB row could not pay for. The feed costs 0.15 dB at slow for 0.49 V at fast, because it
acts only where the swing is large. 40 ohm would leave 0.06 V more margin at fast for another
0.1 dB at slow, and puts the cascode deeper into saturation at the bottom of the swing, so 30 ohm
is kept.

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

``python3 scripts/bias_table.py`` runs the tripler at 7.5 and 9 GHz at each corner over a set of
codes and reads the servo's target and the class-C current it holds. The map's code of each
corner is marked, and code 15 is the nominal code.

.. list-table:: From ``python3 scripts/bias_table.py`` at 27b9bf6: servo target and class-C current in mA, 0.5 dBm
   :header-rows: 1

   * - code
     - tt target
     - tt 7.5 GHz
     - tt 9 GHz
     - slow target
     - slow 7.5 GHz
     - slow 9 GHz
     - fast target
     - fast 7.5 GHz
     - fast 9 GHz
   * - 0
     - 1.817
     - 1.864
     - 1.855
     - 1.613
     - 1.619
     - 1.618
     - 2.085
     - 2.091
     - 2.098
   * - 4
     - 2.247
     - 2.263
     - 2.261
     - 1.993
     - 2.056
     - 2.043
     - 2.576
     - 2.563
     - 2.546
   * - 7
     -
     -
     -
     -
     -
     -
     - 2.942 (map)
     - 2.964
     - 2.939
   * - 8
     - 2.674
     - 2.608
     - 2.618
     - 2.371
     - 2.403
     - 2.395
     - 3.063
     - 3.107
     - 3.064
   * - 12
     - 3.100
     - 3.082
     - 3.087
     - 2.748
     - 2.650
     - 2.644
     - 3.548
     - 3.582
     - 3.417
   * - 15
     - 3.419 (map)
     - 3.479
     - 3.400
     - 3.029
     - 2.981
     - 2.973
     - 3.911
     - 3.926
     - 3.880
   * - 16
     - 3.524
     - 3.479
     - 3.400
     - 3.122
     - 3.088
     - 3.079
     - 4.029
     - 4.057
     - 3.985
   * - 20
     - 3.947
     - 3.942
     - 3.938
     - 3.496
     - 3.499
     - 3.488
     - 4.511
     - 4.484
     - 4.399
   * - 24
     - 4.369
     - 4.336
     - 4.326
     - 3.868
     - 3.883
     - 3.868
     - 4.991
     - 4.886
     - 4.971
   * - 25
     -
     -
     -
     - 3.961 (map)
     - 3.974
     - 3.958
     -
     -
     -
   * - 28
     - 4.791
     - 4.707
     - 4.692
     - 4.238
     - 4.216
     - 4.219
     - 5.471
     - 5.433
     - 5.433
   * - 31
     - 5.106
     - 4.972
     - 4.952
     - 4.515
     - 4.483
     - 4.473
     - 5.830
     - 5.773
     - 5.775

Each run's current is where the settled-state search stopped, within its 4 % tolerance, so the
columns show that the servo holds its target at both band edges at every code, not the loop's
own static error (the ``loop`` bench reads that). The target rises by 0.106 mA a code at tt,
0.094 mA at slow and 0.121 mA at fast. It grows 4.3 % less than the DAC's unit count from code
0 to code 31 (64 to 188 units would take code 0's 1.817 mA at tt to 5.34 mA, and the run reads
5.11 mA).

Results on the schematic
------------------------

The figures come from the schematic at f15f21a: ``harmonics``, ``band`` and ``supply`` from
``signoff run signoff/tripler.toml`` in its two-core ``.ci/run``, and ``edge``, ``overdrive``,
``loop`` and ``rest`` from ``signoff sim signoff/tripler.toml rest overdrive loop match edge`` of
the same commit; ``match`` from ``signoff sim signoff/tripler.toml match`` of f1026e2, whose
match deck starts the reference from a node set (at f15f21a its operating point failed at tt). The 40 mismatch samples of the ``*_mc`` rows and ``hrr2_mc_edge`` run at
tt, those of ``servo_rest_mc`` at tt, slow and fast. Each corner runs at the bias map's code for
its temperature and process, and every run holds the class-C current at the servo's own rest.

.. list-table::
   :header-rows: 1

   * - figure
     - tt (code 15)
     - slow (code 25)
     - fast (code 7)
     - limit
   * - ``conv_gain_db`` at 8 GHz
     - -1.23 dB
     - -3.35 dB
     - -0.51 dB
     - -6 dB or more
   * - ``hrr1_dbc``, ``hrr2_dbc``, ``hrr4_dbc``
     - 34.3, 43.6, 32.8
     - 33.0, 42.2, 35.6
     - 35.4, 43.4, 32.3
     - 25, 20, 25 or more
   * - ``pdc_mw``
     - 15.7
     - 13.6
     - 17.7
     - 25 or less
   * - ``vce_max_v``
     - 1.01
     - 0.90
     - 1.13
     - 1.5 or less
   * - ``vce_min_ce_v`` (R1)
     - 0.44
     - 0.36
     - 0.57
     -
   * - servo target and class-C current (``target_ma``, ``class_c_ma``)
     - 3.42, 3.41 mA
     - 3.96, 3.92 mA
     - 2.94, 2.90 mA
     -
   * - ``rest`` ``rest_error_pct`` without mismatch
     - -1.39
     - -2.32
     - -1.15
     - within 10
   * - band ``hrr1_min_dbc``, ``hrr2_min_dbc``, ``hrr4_min_dbc``
     - 33.6, 41.2, 30.7
     - 30.4, 40.2, 32.1
     - 33.9, 41.3, 26.6
     - 25, 20, 25
   * - band ``vce_max_v``
     - 1.06
     - 0.95
     - 1.28
     - 1.5 or less
   * - band ``pdc_max_mw``
     - 19.6
     - 14.7
     - 20.8
     - 25 or less
   * - band ``servo_error_max_pct``
     - 3.0
     - 2.3
     - 1.5
     - 10 or less
   * - band ``balance_max_db``, ``balance_max_deg``
     - 0.07, 0.56
     - 0.11, 0.76
     - 0.04, 0.73
     - 0.5 dB, 3 degrees
   * - ``overdrive`` ``vce_max_v``, ``pdc_mw``, ``servo_error_max_pct``
     - 1.06 V, 21.1 mW, 2.1
     - 0.94 V, 15.2 mW, 5.6
     - 1.28 V, 22.4 mW, 0.8
     - 1.5 V or less, 10 or less
   * - ``overdrive`` ``balance_max_db``, ``balance_max_deg``
     - 0.07, 0.46
     - 0.11, 0.77
     - 0.03, 0.44
     - 0.5 dB, 3 degrees
   * - ``loop`` ``phase_margin_deg``, ``bandwidth_mhz``
     - 73.7, 0.75
     - 83.8, 0.25
     - 61.1, 1.63
     - 45 or more, below 5
   * - ``supply`` ``spur_dbc`` (``floor_dbc``)
     - -44.4 dBc (-73.4)
     - -43.5 dBc (-79.4)
     - -46.9 dBc (-73.0)
     - -40 dBc or less (floor -60)
   * - ``match`` ``rl_out_min_db``
     - 1.5
     - 1.3
     - 1.8
     - 10 or more (stretch)

Over the 40 samples at tt, each at its own rest, the class-C current lay -8.0 to +0.7 % from its
target (the rest itself -6.4 to +3.2 %, the search stopping within 4 % of it), the worst
conversion gain read -3.42 dB (sample 5), the worst rejections 33.1 dBc of the fundamental
(sample 5), 32.9 dBc of the second harmonic (sample 18) and 26.1 dBc of the fourth (sample 22),
the highest power 20.0 mW (sample 32) and the largest collector-emitter voltage 1.01 V. At
9 GHz (``edge``) the worst second-harmonic rejection read 32.8 dBc (sample 22). The balance rows come from
``band`` (0.5 dBm at 7.5, 8, 8.5 and 9 GHz) and ``overdrive`` (3.5 dBm at 8 and 9 GHz); 7.5 and
8.5 GHz were not run at 3.5 dBm. The large-signal input return loss was 10.2, 8.2 and 11.1 dB at worst at tt,
slow and fast. At the nominal code (15) the slow corner read -4.68 dB of gain with a 2.87 mA
class-C current, and the fast corner +1.09 dB with 3.86 mA and 1.14 V.

The stretch rows stand as follows: the conversion loss is within 1.28 dB at tt (1.23 dB) and
fast (0.51 dB) but not at slow (3.35 dB); the fundamental rejection is 32.2 dBc or more at
every corner (33.0 dBc at worst, slow); the ripple is 1.9, 1.3 and 3.1 dB at tt, slow and fast
against 1.5 dB; the input return loss reaches 10 dB at tt and fast but 8.2 dB at slow; and the
output return loss is 1.3 to 1.8 dB against 10 dB.

Gain budget
-----------

``python3 scripts/gain_budget.py`` runs one settled transient at 8 GHz and 0.5 dBm at each corner
and reads the amplitude at the input frequency (source, class-C bases) or at its third harmonic
(generator tank, amplifier bases, output tank, ``rf_out``) along the chain. Each stage is the
ratio of its output amplitude to its input amplitude in dB, differential inside the block and
single-ended at the ports. The stages are voltage ratios, not power gains, so the input network
shows the step-up from 50 ohm to the bases and the output balun the step-down to 50 ohm. The
stages add up to the conversion gain because both ports see 50 ohm, and the script fails if
their sum and the conversion gain of the same run differ by more than 0.05 dB.

.. list-table:: From ``python3 scripts/gain_budget.py`` at 27b9bf6, 8 GHz, 0.5 dBm
   :header-rows: 1

   * - stage
     - tt
     - slow
     - fast
   * - bias code
     - 15
     - 25
     - 7
   * - class-C current
     - 3.46 mA
     - 4.01 mA
     - 2.93 mA
   * - input network
     - +8.00 dB
     - +7.75 dB
     - +8.02 dB
   * - generator
     - -9.62 dB
     - -7.97 dB
     - -11.39 dB
   * - inter-stage
     - -0.16 dB
     - -0.19 dB
     - -0.15 dB
   * - amplifier and output tank
     - +8.11 dB
     - +4.31 dB
     - +10.92 dB
   * - output balun
     - -7.53 dB
     - -7.24 dB
     - -7.86 dB
   * - conversion gain
     - -1.20 dB
     - -3.34 dB
     - -0.46 dB

The input network hardly moves over the corners. The bias map recovers 3.4 dB of the
generator's loss at slow against fast by its higher class-C current (design review R5), while
the amplifier loses 6.6 dB from fast to slow. The amplifier stage therefore sets the spread of
the conversion gain over the corners (2.9 dB) and the margin to the -6 dB row at slow
(2.7 dB). The trap's cost named in design review T5 no longer appears as a stage of its own,
because the servo holds the class-C current and the trap's coil is part of the base resonance.

Common-mode resonance and return inductance
-------------------------------------------

The common-mode inductance of a centre-tapped coil is L(1-k)/2 plus the inductance of the route
that returns the tap's decoupling to the emitters, which the own extraction cannot hold.
``python3 scripts/common_mode.py`` estimates that route's inductance with the project's Neumann
sums and inserts it, scaled by 0.5, 1 and 2, into a copy of the schematic, then drives both ends
of each coil together in an AC run at the quiescent point of each corner. The planned routes
are a row of the tap's cmim squares against the tap, then 150 um of 20 um TopMetal1 ``vss`` to
the emitters for the tanks (129.7 pH), and the trap's 2 pF square beside the class-C emitters
with 40 um of 20 um ``vss`` (36.0 pH). The coils' k comes from the inductor model (0.41 for
the tanks, 0.69 for the trap).

In the "own decoupling" view only the tap's own cmim gets the route inductance. In the "every
return" view each other path from the tap to a supply gets the same inductance too: the sense
units from ``generator_tap`` to ``vcc``, and the lattice return's cmim and the feed resistor
from ``output_tap``. The own view leaves those paths ideal and flatters both tanks, so the every
return view is the one that counts.

.. list-table:: From ``python3 scripts/common_mode.py`` at 27b9bf6; resonance at 0.5, 1 and 2 times the route estimate
   :header-rows: 1

   * - coil
     - view
     - tt
     - slow
     - fast
   * - generator tank (peak)
     - own decoupling
     - 47.1, 49.5, 50.9 GHz
     - 42.0, 44.9, 46.9 GHz
     - 50.9, 52.6, 54.0 GHz
   * - generator tank (peak)
     - every return
     - 41.8, 35.2, 27.8 GHz
     - 39.4, 33.2, 26.3 GHz
     - 43.7, 36.7, 28.9 GHz
   * - output tank (peak)
     - own decoupling
     - 51.5 GHz at every scale
     - 49.2 GHz at every scale
     - 53.4 GHz at every scale
   * - output tank (peak)
     - every return
     - 39.4, 34.2, 28.9 GHz
     - 37.6, 32.6, 27.7 GHz
     - 41.0, 35.7, 30.0 GHz
   * - trap (minimum)
     - both
     - 9.05, 8.57, 7.80 GHz
     - 8.59, 8.14, 7.42 GHz
     - 9.58, 9.07, 8.25 GHz

With every return at the planned routes' estimate, both tanks resonate at 32.6 to 36.7 GHz,
inside the fourth harmonic's 30 to 36 GHz, with 96 to 140 ohm at the peak. Half the estimate
lifts them to 37.6 to 43.7 GHz, still below 40 GHz at slow. The tanks therefore miss design
review B3 with the planned routes, and the row ``study:return_inductance`` stays open. The
floorplan must return every path from a tank tap (its own cmim, the lattice return's cmim, the
sense units' and the tap feed's ``vcc`` end) well below half of the estimate, which means the
cmim squares against the tap and a wide ``vss`` plane to the emitters rather than a 20 um
strip. The run on the extracted netlist with these inductances, which shows what the resonance
does to ``hrr4``, belongs to the issue "Tripler after extraction".

The trap sits at 8.57 GHz at tt with its planned return and moves by 14 % over the bracket, so
at twice the estimate it reaches 7.4 GHz at slow, just below the band. In the schematic runs,
which hold no return inductance, it sits at 9.8 GHz at tt and the base balance over the band
stays within 0.11 dB and 0.8 degrees (see the results below).

Half-emitter fault
------------------

``tests/faults/half_emitter.patch`` makes the generator draw side a of the class-C pair with half
the unit Nx (Nx=1 against Nx=2 on side b), and ``signoff`` simulates ``hrr2`` on the faulted
schematic at every corner. The fault unbalances the class-C pulses, but the second harmonic that
it turns into a differential signal still meets its row, as design review R4 foresaw:

.. list-table:: From ``signoff run signoff/tripler.toml`` in the two-core ``.ci/run`` of 27b9bf6, the faulted ``harmonics`` runs beside the clean ones
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
     - limit
   * - ``hrr2_dbc`` without and with the fault
     - 44.4, 27.3
     - 42.9, 25.4
     - 44.1, 28.2
     - 20 or more
   * - ``hrr4_dbc`` without and with the fault
     - 32.9, 21.2
     - 35.8, 30.8
     - 32.3, 14.8
     - 25 or more

The fault therefore stays a listed miss of ``spec:hrr2``, and the design is not weakened to
catch it. The fourth-harmonic row would catch it at tt and fast. Until the tripler is laid out,
``spec:hrr2`` also fails without the fault, so ``signoff`` cannot judge the entry at all.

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

The same script at 27b9bf6, before the servo's sense and pre-amplifier change, read a largest collector-emitter voltage
of 1.16 V and 23.7 mW at 3.5 dBm at the fast crossing (servo error 3.9 %), and 0.97 V at 8 GHz
at the slow crossing, whose 9 GHz run again still moved 0.011 dB a block after 16 ns. At the fast
crossing the ``harmonics`` run still moved 0.016 dB a block after 16 ns, and at the slow
crossing its information run at the nominal code did not converge, so neither ``harmonics``
run completed there. With the damped replica loop and 16 ns of settle that were tried later
(88cab92, see "Bias and class-C current servo"), both crossings completed and held every
printed row (``vce_max_v`` 1.05 and 1.16 V at 3.5 dBm, 16.2 and 23.8 mW), except the slow
crossing's run at the nominal code.

What the schematic misses
-------------------------

* The common-mode resonance of both tanks falls to 32.6 to 36.7 GHz with every return path at
  the planned routes' estimate (see "Common-mode resonance and return inductance"), so the
  floorplan must return each path with well under half that inductance.
* The half-emitter fault leaves ``hrr2`` at 25.4 dBc or more, so its row cannot catch it
  (see "Half-emitter fault").
* The pairs' own mismatch moves the fourth harmonic whatever the servo does: at the fast corner
  some mismatch samples read ``hrr4`` below the specification's 25 dBc (figures and run in the
  user guide, "Servo rest"). The specification holds ``hrr4`` at the corners, and ``.ci/run``
  runs the harmonics over mismatch at tt only.
* The class-A replica bias loop has 10 to 20 degrees of phase margin and rings for over 100 ns
  when the drive starts (see "Bias and class-C current servo").
* The amplifier's quiescent current is 2.92 mA a side at tt, 2.49 mA at slow and 3.34 mA at
  fast, so it draws 6.7 mA at the fast corner against the plan's 6 mA (operating points of the
  schematic at the corners' codes, at 0995868).
* The cascodes' base current rises by 23 uA with the drive at slow (read by the ``supply``
  bench's start run), which drops the cascode bases 10 mV more across the 430 ohm filter. The
  filter's whole drop under drive has not been checked against the plan's 15 mV.
* The amplifier cascode saturates briefly at the bottom of its swing at the fast corner and
  9 GHz, which bounds the swing (see "Amplifier under drive").
* The output return loss is 1.3 to 1.8 dB, because the output lattice is matched to the amplifier
  under drive, not to 50 ohm at the quiescent point.
* The ripple over the band is 3.1 dB at the fast corner, against the 1.5 dB stretch row, and the
  conversion loss at slow is 3.3 dB against the 1.28 dB stretch row.
* The servo's rest compares the sense drop with the target's, so the mismatch of the two sense
  units against the 28 target units, and of the DAC, which move the class-C current against the
  value that the code means, is in no figure.
