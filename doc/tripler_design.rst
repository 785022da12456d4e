Tripler design
==============

The tripler turns a 7.5 to 9 GHz single-ended input into 22.5 to 27 GHz at a single-ended
50 ohm output. An input lattice balun drives a class-C npn13G2 pair through coupling
capacitors, and a centre-tapped coil across the class-C bases traps the common mode that the
lattice leaves. The pair's common-base cascode feeds a centre-tapped inductor3 tank at 24 GHz
with a series trap for the fundamental. A class-A cascode amplifier with emitter degeneration
lifts the third harmonic into a second tank, and an output lattice balun returns it to
single-ended form. A bias block on ``vdd`` sets the class-C base voltage from the 5-bit
``bias_code`` and the amplifier current from a replica.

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
     - average current near 3.8 mA
   * - generator cascode
     - two units of Nx=4 a side, bases on ``cascode_base``
     - ``cascode_base`` fed from ``vcc`` through 430 ohm and 100 pF
   * - generator tank
     - inductor3 w 5 um, d 60 um, 60 fF across it, 1.85 kohm rppd load, tap fed from ``vcc``
       through a 5 ohm rppd sense resistor
     - 497 pH, k 0.41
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

Bias
----

The bias block holds a Banba reference on ``vdd`` (an npn13G2 pair at a ratio of 8 with rppd,
PMOS sources of 2 by 8 um units, an sg13_lv amplifier and an npn13G2 start-up), a 5-bit DAC of
switched PMOS units that copy the reference current into an rppd, and a buffer whose npn13G2
shunt output drives ``class_c_bias`` with 30 pF to ``vss``. ``class_c_bias`` reads
0.452 V plus 6.0 mV a code at tt. ``amp_bias`` comes from a replica npn13G2 (Nx=2) with a
scaled emitter resistor, lifted by a PTAT level shift for the replica's lower current density,
and held by a PMOS shunt loop. No MOS device connects to ``vcc``. The block draws 0.54 to
0.67 mA from ``vdd`` over the corners, temperatures and supplies.

The class-C bases are fed from the stiff ``class_c_bias`` node without a current servo. The
servo on the class-C average current comes with the issue "Class-C current servo and a bounded
amplifier", and the DAC then sets its target.

Bias map
--------

The benches apply the bias map's code for each corner's temperature and process
(``ametripler/biasmap.py``). Until the sensor is characterised, the temperature code comes
from an ideal tracking converter of 64 codes between -42 and 128 C and the process bin from the
corner's MOS process. The map gives ``bias_code = offset - (temperature code x 19) / 64`` with
offsets 28, 23 and 21 for the slow, typical and fast bins, held to 0 to 31. It was set so that
the class-C current at 8 GHz and 0.5 dBm lies near 3.8 mA at every locked corner and at tt,
slow and fast devices at -40 and 125 C. In those runs of ``benches/tripler.py`` it read 3.74 to
4.09 mA.

Results on the schematic
------------------------

The figures come from ``signoff run signoff/tripler.toml`` on the schematic. The 40 mismatch
samples of ``hrr2_mc`` and ``hrr2_mc_edge`` run at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - tt (code 16)
     - slow (code 10)
     - fast (code 21)
     - limit
   * - ``conv_gain_db`` at 8 GHz
     - -0.68 dB
     - -3.19 dB
     - +1.08 dB
     - -6 dB or more
   * - ``hrr1_dbc``
     - 33.8
     - 33.4
     - 34.1
     - 25 or more
   * - ``hrr2_dbc``
     - 43.3
     - 41.9
     - 42.9
     - 20 or more
   * - ``hrr4_dbc``
     - 33.1
     - 35.9
     - 32.0
     - 25 or more
   * - ``pdc_mw``
     - 16.2
     - 13.5
     - 19.6
     - 25 or less
   * - ``vce_max_v``
     - 1.15
     - 1.02
     - 1.34
     - 1.5 or less
   * - ``vce_min_ce_v`` (R1)
     - 0.43
     - 0.36
     - 0.53
     -
   * - ``class_c_ma``
     - 3.79
     - 3.98
     - 3.87
     -
   * - band ``gain_min_db``
     - -3.68
     - -5.30
     - -3.42
     -
   * - band ``hrr1_min_dbc``, ``hrr2_min_dbc``, ``hrr4_min_dbc``
     - 33.4, 40.5, 29.2
     - 32.5, 39.6, 31.8
     - 33.2, 39.8, 28.1
     - 25, 20, 25
   * - band ``vce_max_v``
     - 1.33
     - 1.10
     - 1.59
     - 1.5 or less
   * - band ``pdc_max_mw``
     - 19.0
     - 13.9
     - 23.5
     - 25 or less
   * - ``overdrive`` ``vce_max_v``, ``class_c_ma``
     - 1.46 V, 10.3 mA
     - not settled at 9 GHz
     - 1.63 V, 13.5 mA
     - 1.5 V or less
   * - ``supply`` ``spur_dbc``
     - floor -58.7 dBc
     - -42.6 dBc
     - floor -58.6 dBc
     - -40 dBc or less
   * - ``match`` ``rl_out_min_db``
     - 1.5
     - 1.4
     - 1.8
     - 10 or more (stretch)

Over the 40 samples the worst second-harmonic rejection read 33.2 dBc at 8 GHz and 36.0 dBc
at 9 GHz. The base balance stayed within 0.06 dB and 0.7 degrees over the band at every corner, and the
large-signal input return loss was 10.3, 8.3 and 11.1 dB at worst at tt, slow and fast. The
nominal code (16) at the slow corner read -2.77 dB of gain with 5.2 mA of class-C current, and
at the fast corner -1.63 dB with 2.4 mA.

What the schematic misses
-------------------------

* At 3.5 dBm the class-C current rises to 10 to 13.5 mA and the amplifier cascode to 1.46 to
  1.63 V, and at the fast corner the gain at 9 GHz (+3.6 dB) takes the cascode to 1.59 V at
  0.5 dBm. The servo and the bounded amplifier are the fix (design review T2).
* The ``supply`` bench fails its own settle guard at tt and fast. After 16 ns the tone-off
  sidebands read -58.7 and -58.6 dBc against -60 dBc, because the third harmonic still drifts by
  about 0.003 dB/ns. In a 36 ns run at tt the amplifier's bias node ``amp_bias`` rose by 1.9 mV
  from 11 to 35 ns, and the class-C devices were still heating, while ``class_c_bias`` held
  within 0.02 mV.
* With slow devices at -40 C and both supplies ramped from zero, the reference does not start.
* The amplifier's quiescent current is 2.92 mA a side at tt, 2.49 mA at slow and 3.34 mA at
  fast, so it draws 6.7 mA at the fast corner against the plan's 6 mA (operating points of the
  schematic at the corners' codes).
* The output return loss is 1.4 to 1.8 dB, because the output lattice is matched to the
  amplifier under drive, not to 50 ohm at the quiescent point.
* The ripple over the band is 3.5 dB at the fast corner, against the 1.5 dB stretch row.
