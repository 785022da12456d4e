Design review
=============

The plan was reviewed before any design work, and reviewed a second time by reading the plan
and the specification. Each row below is a case that breaks the plan as first written, the fix
that the plan or the project took, and the test or run that covers it. A row marked *open*
names a part that is not built yet. Its case is then carried on ``signoff/pending`` until the
test or run exists.

Rows R1 to R13 come from the first review, whose figures come from its own small ngspice 45
runs on the kit's device models with ideal passives. Those runs are not part of the project.
Rows S1 to S5 come from the second review, which simulated nothing, so their figures are hand
estimates. Each S case holds for the plan as written. S3 was also run as a probe, and the
frequencies in its row come from ``python3 scripts/ring_supply_probe.py``.

The rules that the S rows added change the plan, so they were reviewed once more against the
requirements and the plan alone. Rows C1 to C5 are the faults that review showed. Its runs used
kit device models with ideal passives and an ideal core where no project model exists, and they
are not part of the project. The same review found that 20 pF of decoupling resonates with the
package inductance near 1.8 GHz (0.2 nH) and 0.8 GHz (1 nH), far from the band, that two codes
of hysteresis keep a one-way sweep monotonic within 3 C, and that a loop with crossed
comparator outputs or no tracking clock fails the signed drift figures.

The plan later changed its input balun from a passive lattice to an active differential pair,
after a schematic study read ``hrr2`` at 13.9 dBc at 9 GHz with the lattice. That change was
reviewed against the requirements and the changed plan alone, and rows B1 to B3 are the faults
the review showed with small ngspice runs on the kit's models. It found that the power budget,
the balun's input impedance, its collector-emitter voltage with resistive loads and its
limiting at 125 C hold.

A study then found that the active balun could not drive the class-C bases hard enough within
its current, so the plan went back to the lattice balun and added a series-resonant common-mode
trap across the class-C bases. That change was reviewed the same way, and rows T1 to T5 are the
faults that review showed with a linear model of the input network and transient runs of the
class-C stage on the kit's models. It found that the trap draws no current and works at its
nominal tuning, that its common-mode antiresonance near 16 GHz is held to about 38 ohm by the
base feeds, that the fourth harmonic was unchanged, and that the collector-emitter voltage
stayed at or below 1.23 V at 0.5 dBm at every corner it ran. Row B1 belongs to the active balun,
which is no longer built.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - An HBT cascode on an HBT common-emitter stage from one 1.08 to 1.32 V supply leaves the
       common-emitter device 0.08 to 0.31 V of VCE with its collector junction forward biased.
       At the slow corner the amplifier loses 6 dB and the generator 14 dB.
     - blocking
     - HBT stacks run from their own ``vcc`` of 1.5 V. Cascode bases sit at ``vcc`` behind a
       filter that drops at most 15 mV. Stacked devices run at low current density, and
       ``harmonics`` prints ``vce_min_ce_v``.
     - ``harmonics`` prints ``vce_min_ce_v`` (the smallest collector-emitter voltage of the
       class-C and amplifier pairs), run at every corner on the schematic by ``signoff run
       signoff/tripler.toml``; the corner crossings are open (``study:crossings``)
   * - R2
     - The cascode VCE is swing plus filter drop plus VBE, whatever the supply. At fast and
       -40 C with the tank capacitance 10 % low it reaches 1.48 V, and 1.72 V with 4.4 dB more
       drive.
     - blocking
     - The swing is limited by design: quiescent current times load is at most 0.45 V a side
       at the largest bias code. An overdrive case at fast joins the crossings.
     - ``harmonics`` and ``band`` print ``vce_max_v`` at every corner; the ``overdrive`` bench
       (3.5 dBm at 8 and 9 GHz) holds the locked row ``vce_max_overdrive``, met on the schematic
       at every corner since the output tank's tap feed bounds the amplifier cascodes' swing
       (``python3 scripts/amplifier_bound.py`` and the tripler design, "Amplifier under
       drive")
   * - R3
     - One bias code for every corner cannot meet both the gain and the power rows, because the
       class-C current at one code varies fivefold between slow and fast.
     - blocking
     - Benches apply the bias map's code for each corner, and print the nominal-code result
       beside it. The closed loop is tested in the top.
     - ``harmonics`` applies the bias map's code for the corner (``ametripler/biasmap.py``) and
       prints the nominal code's figures beside it at the slow and fast corners;
       ``python3 scripts/bias_table.py`` tabulates the servo's target and the class-C current
       against code at every corner at 7.5 and 9 GHz (tripler design, "Bias map"); the closed
       loop in the top is open
   * - R4
     - Halving one generator device's Nx leaves the second-harmonic rejection at 20.8 dBc or
       more in every tank that meets the fundamental rejection, so the fault would not fail
       ``spec:hrr2``. A unit of Nx 1 cannot be halved.
     - blocking
     - Unit Nx is even. Tanks are kept near loaded Q 4 with an 8 GHz trap, and the faulted
       design is simulated at three corners before layout. If no corner fails clearly, the
       fault is a listed miss and the design is not weakened.
     - even unit Nx: ``tests/test_hbt_pair.py`` (odd Nx is refused); the ``half_emitter``
       fault (``tests/faults/half_emitter.patch``) runs in ``signoff run signoff/tripler.toml``
       and leaves ``hrr2`` at 25.4 dBc or more, so it is a listed miss (``tripler:faults``)
   * - R5
     - The gain budget had no corner term and counted +14 dB for a 12 dB amplifier. At slow it
       gives -9 to -11 dB against the -6 dB limit.
     - blocking
     - The budget is written for each corner with a 12 dB amplifier, tanks near loaded Q 4,
       and the bias map recovering the class-C loss at slow.
     - ``python3 scripts/gain_budget.py`` gives the budget by stage at each corner with the
       bias map's code, checked against the conversion gain of the same run (tripler design,
       "Gain budget"), and ``harmonics`` holds ``conv_gain`` at slow
   * - R6
     - At 32 points an input period an ideal Q 8 tank reads 0.88 dB low at 24 GHz. The Goertzel
       filter shares the samples and cannot see it.
     - serious
     - 128 points a period with trapezoidal integration and the maximum step equal to the
       sample step. One 256-point run is kept as a test that bounds the error.
     - ``tests/test_spectrum.py``: an ideal Q 8 tank read at 128 and at 256 points a period
       agrees within 0.05 dB, and 32 points reads farther off
   * - R7
     - At the planned run budgets the sign-off runs need 71 CPU-minutes, and 175 at 128 points,
       against 60 minutes on two cores.
     - serious
     - Two parallel sign-off streams, a measured CI time table, ``track`` at 10 s a
       temperature and ``gain_drift`` at tt only. Simulated time is cut, never rows, corners or
       samples.
     - CI time table in the user guide (primitives so far)
   * - R8
     - The class-C self-bias settles over tens of ns. With no tone a 20 ns window reads -9 dBc
       at 50 MHz offset, and a short settle reads the third harmonic 13.8 dB high.
     - serious
     - A run fails when ``settle_db`` exceeds 0.01 dB. ``spur_dbc`` is taken from the tone-on
       minus the tone-off spectrum, and the tone-off sidebands must lie 20 dB below the limit.
     - the ``harmonics``, ``band``, ``edge`` and ``overdrive`` runs fail above 0.01 dB of
       settle (``tests/test_tripler_bench.py``, a drifting stand-in), and ``supply`` fails when
       the tone-off sidebands lie above -60 dBc (the same test file, with a stand-in of known
       sidebands)
   * - R9
     - A four-element lattice has no centre point, so bias fed at one point reaches one base
       only. A 2 pF return adds a 14 % arm error, and the output lattice's cold inductor ties a
       collector to ground.
     - serious
     - Each base is fed from the replica through its own rppd. Returns are 10 pF or more, and
       the output lattice's cold end returns to ``vcc``.
     - the tripler schematic feeds each class-C base through its own rppd from
       ``class_c_bias``, couples the input lattice through a cmim on each side and returns the
       output lattice's cold end to ``vcc``; ``harmonics`` and ``band`` read the base balance
       (``balance_db``, ``balance_deg``)
   * - R10
     - A self-biased delta-VBE reference needs 1.11 to 1.41 V, and a cascoded PMOS output into
       a replica keeps 0.14 V at the slow crossing, where a test mirror lost 31 % of its
       current.
     - serious
     - Op-amp-forced delta-VBE core with PMOS sources only on ``vdd``, single long-channel
       mirror outputs and NMOS sinks into the HBT replicas. Start-up is checked with both
       supplies ramped.
     - ``python3 scripts/servo_startup.py`` (outside CI): with both supplies ramped at slow
       devices and -40 C the reference starts and the class-C current settles within 3 % of
       its target 10.7 us after the ramp, and it now also times the reference, the amplifier's
       bias and current, the target and the class-C bias (tripler design, "Start-up"); the other corners and
       temperatures were run on the bias block alone before the kick gate's capacitor was
       added
   * - R11
     - The inductor model had no temperature term. At 125 C skin-limited TopMetal2 has 1.17
       times the AC resistance, so tank Q reads 15 % high and the slow-corner gain 2 to 2.5 dB
       optimistic.
     - serious
     - The model carries a temperature coefficient of resistivity, stated as an assumed
       aluminium value. The resistance at 125 C is compared with a hand calculation. At 24 GHz
       the model's coils read 1.21 to 1.34 times their 27 C resistance, because they are only
       partly skin-limited and their vias scale in full.
     - ``tests/test_inductor_model.py``, the two 125 C hand calculations
   * - R12
     - A tracking ADC whose DAC is referenced to VBE resolves 3.7 to 6.5 C per code at -40 C
       against the 3 C target.
     - serious
     - The DAC is referenced to VBE + 6.5 delta-VBE with end taps just beyond -40 and 125 C,
       which gives 2.8 C per code at worst.
     - open: ``track`` figure ``resolution_c``
   * - R13
     - ``spur_dbc`` meets its lone maximum of -40 only by being negative, which sign-off
       refuses unless the bench lists it.
     - minor
     - The ``supply`` bench lists ``spur_dbc`` under ``as_printed``.
     - ``signoff/tripler.toml``: the ``supply`` bench lists ``spur_dbc`` under ``as_printed``
   * - S1
     - Even-order rejection rests on an ideal ``vcc`` source. With 0.2 nH in the real ``vcc``
       connection (20 ohm at 16 GHz), 5 mA of 16 GHz common-mode current moves ``vcc`` by
       0.1 V. The output lattice rejects about 8 dB there, which leaves the second-harmonic
       rejection near 14 dBc.
     - blocking
     - On-chip ``vcc`` to ``vss`` decoupling at the tank centre taps and at the output
       lattice's return. Every tripler bench, those behind the harmonic rows included, feeds
       ``vcc`` and ``vss`` through a stated package inductance.
     - every tripler bench (``benches/tripler.sp.j2``) feeds ``vcc``, ``vdd`` and ``vss``
       through 0.5 nH a pad, and the schematic holds 20 pF from ``vcc`` to ``vss`` at each
       centre tap and at the output lattice's return; ``signoff run signoff/tripler.toml``
   * - S2
     - The rejection rows are judged at 8 GHz only, where the trap is tuned. A trap of Q 12 that
       just meets 25 dBc at 8 GHz has three times its impedance at 9 GHz, and the fundamental
       rejection falls to 16 to 20 dBc there.
     - serious
     - The trap is designed for 7.5 to 9 GHz, and ``band`` reports the worst ``hrr1``,
       ``hrr2`` and ``hrr4`` over its four frequencies, held to the same limits as project
       rows.
     - ``band`` reports the worst ``hrr1``, ``hrr2`` and ``hrr4`` over 7.5, 8, 8.5 and 9 GHz
       under the locked rows ``hrr1_band``, ``hrr2_band`` and ``hrr4_band``
   * - S3
     - The ring oscillator runs from ``vdd`` and reads supply as process. In the probe, typical
       silicon at 1.08 V runs at 467 MHz against 478 MHz for slow silicon at 1.20 V, and fast
       silicon at -40 C and 1.08 V runs at 591 MHz, the typical figure. The bias map then sets
       a typical code on fast silicon, and power passes 25 mW once the generator draws 6.6 mA.
     - serious
     - The ring runs from the supply-independent reference. At each process corner the
       process code, tripler power and gain are checked with ``vdd`` at both limits,
       independently of ``vcc``.
     - ring oscillator probe (case shown); the fix is open (pending
       ``sensor:spec:process_supply``)
   * - S4
     - The tracking counter has no hold state, so at a steady temperature the code toggles
       between N and N+1 at 50 MHz. Where a bias-map boundary lies between them the bias code
       toggles too, about 6 % of the class-C current, which puts sidebands near -34 dBc, and
       the code reverses during a slow temperature rise.
     - serious
     - At least two temperature codes of hysteresis before the bias map. A bench holds the
       temperature on each map boundary and checks that the bias code stays constant over many
       clocks.
     - open: ``track`` hold case (pending ``sensor:spec:code_hold``)
   * - S5
     - The top's only binding loop row counts reversals, so a loop with its comparator outputs
       crossed runs to one rail at cold and the other at hot and passes with zero reversals. A
       missing clock passes too.
     - serious
     - ``drift`` also reports the signed smallest temperature-code step and the signed bias-code
       span, both binding in the top with the sensor's limits and the expected direction.
     - open: ``drift`` (pending ``tripler_top:spec:loop_direction``)
   * - C1
     - The package-inductance rule of S1 does not say where ``rf_in`` and ``rf_out`` return. A
       bench that leaves the 50 ohm source and load on ground while ``vss`` sits behind 0.2 nH
       leaks -25.8 dB of the 8 GHz input into the output through the shared inductance, which
       gives 21.8 dBc of fundamental rejection (19.9 dBc at 9 GHz). With 1 nH the 24 GHz path
       also loses 5.5 dB.
     - blocking
     - ``rf_in`` and ``rf_out`` return to the on-chip ``vss`` pads (probe ground), and the
       package inductance sits only in the supply feeds. The decoupling is at least 20 pF,
       which keeps its resonance with the package far below the band.
     - ``benches/tripler.sp.j2`` returns the 50 ohm source and load to the on-chip ``vss``,
       behind the package inductance of the supplies
   * - C2
     - Holding the second-harmonic row over the band to its 40-sample definition at four
       frequencies costs about 160 runs of 30 s, 80 minutes, against the CI hour. At nominal
       only, the band figure misses the worst case, because two Q 4 tanks select the third
       harmonic over the second about 11 dB less at 9 GHz than at 8 GHz.
     - serious
     - The 40 mismatch samples run at 8 GHz and at 9 GHz, the worst band frequency by that
       selectivity, and the other band frequencies run at nominal.
     - ``edge`` runs the 40 samples at 9 GHz under the locked row ``hrr2_mc_edge``, beside the
       40 samples of ``hrr2_mc`` at 8 GHz
   * - C3
     - From a 0.9 V supply the ring drifts about 0.17 counts per C in a 640 ns window, 26 % of
       the span from ss to ff over the temperature range, so every chip crosses process-map
       boundaries as temperature moves. Held at 29 C on a boundary, the count fell on either
       side in 1703 of 2000 windows and ``bias_code`` toggled. The hysteresis of S4 covers the
       temperature code only.
     - serious
     - The process code is latched once after start-up. A bench holds the process on a map
       boundary and checks that ``bias_code`` stays constant.
     - open: ``track`` process hold case (pending ``sensor:spec:process_hold``)
   * - C4
     - A stuck process code (dead ring-counter clock) applies one process column of the map at
       every corner. Each column is monotonic in temperature, so every drift figure passes,
       while a slow-corner code on fast silicon draws (20 + 8) x 1.65 + 0.8 x 1.32 = 47.3 mW
       against the 25 mW limit.
     - serious
     - ``drift`` reports the process code at each temperature, held to the corner's bin, and
       ``pdc_mw``. A stuck ring-counter patch is a must-fail fault of the top.
     - open: ``drift`` (pending ``tripler_top:spec:process_code`` and
       ``tripler_top:faults``)
   * - C5
     - S3 states neither the ring's supply level nor its tolerance. The sensor's reference
       (VBE + 6.5 delta-VBE) reads 1.059 to 1.082 V, at or above the lowest ``vdd``, so the ring
       cannot run from it directly. At 0.9 V the ring moves 13 to 21 % over temperature, which
       the locked corner temperatures alone do not exercise.
     - minor
     - The ring runs from about 0.9 V, a scaled copy of the reference, with its tolerance
       stated. The process code is also checked at the slow-cold and fast-hot crossings.
     - open: crossing runs (pending ``sensor:spec:process_supply`` and ``study:crossings``)
   * - B1
     - The tail node of the active input balun carries its capacitance current through the
       driven device only. With 40 fF on the tail the phase error at the class-C bases is 10 to
       19 degrees over 7.5 to 9 GHz across corners, and ``hrr2`` at 9 GHz comes out at 7 to
       16 dBc, no better than the lattice. A 2 mA sg13_lv NMOS sink alone has 27 to 46 fF.
     - blocking
     - The tail is an npn13G2 mirrored from the bias with at most 10 fF on the tail node,
       routing included, and the base drive is limited near 0.35 V peak. A balance bench runs
       at 7.5 and 9 GHz at every corner and with 3 dB more input. A second pair driven
       differentially follows if one pair cannot hold 3 degrees.
     - not built: the plan went back to the lattice balun (rows T1 to T5); ``band`` reads the
       base balance at every corner
   * - B2
     - A 10 mV tone on ``vcc`` appears in full on the balun's resistive loads and reaches the
       class-C bases through the coupling cmim and the base feed. With 10 kohm feeds (the
       self-bias option) the spur is -31 to -36 dBc at fast against -40 dBc.
     - serious
     - Self-bias is dropped. Feed R times coupling C is at most 0.4 ns from a stiff replica
       node decoupled to ``vss``, and the ``vcc`` tone bench runs at fast on the schematic. The
       class-C range is covered by DAC steps that grow about 14 % a code (59 to 1 in 31 codes).
     - the class-C feeds are 199 ohm into 1 pF couplings (0.2 ns) from the buffered
       ``class_c_bias`` node with 30 pF to ``vss``; ``supply`` runs the ``vcc`` and ``vdd``
       tones at every corner
   * - B3
     - The common-mode resonance of a centre-tapped tank depends on the return inductance from
       the tap through its decoupling to the emitters as well as on k. With 45 to 80 pH of
       return it falls to 30 to 35 GHz, inside the fourth-harmonic band, where the study read
       ``hrr4`` 14.3 dBc. The own extraction keeps only R and C, so sign-off cannot see it.
     - serious
     - A study adds the route's return inductance, bracketed from half to double, and shows the
       common-mode resonance above 40 GHz for both centre-tapped tanks. The inductor model's k
       is checked against a Neumann sum.
     - k: ``tests/test_inductor_model.py`` against the Neumann sum; ``python3
       scripts/common_mode.py`` brackets the return of every path from each tap and reads 32.6
       to 36.7 GHz at the planned routes' estimate, so the row stays open (pending
       ``study:return_inductance``, tripler design, "Common-mode resonance and return
       inductance")
   * - T1
     - At slow, 9 GHz, with the trap coil's k at 0.40, its resistance at 125 C and 80 to 160 pH
       of return inductance in the trap's loop, the base balance is -0.64 to -1.01 dB and 3.6
       to 4.8 degrees, about 20 to 23 dBc of ``hrr2`` before mismatch. No single trap capacitor
       holds both band edges across the corners, and sign-off cannot see the return inductance.
     - serious
     - The trap is tuned near 8.5 GHz with its nominal return inductance, its coil chosen for a
       low common-mode inductance with k and Q from the model for that geometry, and its return
       bracketed from half to double in the tanks' study.
     - ``tests/test_trap.py`` (the trap's common-mode impedance against a hand calculation
       from the model's L and k, and its resonance with the planned route's return inside the
       band); ``python3 scripts/common_mode.py`` puts the trap at 8.57 GHz at tt with its
       nominal return and 7.4 to 9.6 GHz over the bracket and the corners; ``band`` and
       ``overdrive`` print the base balance (0.11 dB and 0.8 degrees at worst on the
       schematic)
   * - T2
     - 3 dB more input at the fast corner at a fixed code raises the class-C current from 4 mA
       to 11 to 17 mA and the cascodes to 2.0 to 2.5 V, because the passive input passes every
       change of drive on and the bases sit on a stiff replica.
     - serious
     - A servo on the class-C average current with its target set by the DAC, the amplifier's
       current and swing bounded by design, the ``overdrive`` bench and the locked row
       ``vce_max_overdrive``, and ``band`` printing ``pdc_max_mw`` and ``vce_max_v``.
     - the servo, its ``loop`` bench and the rows ``servo_error``, ``servo_error_band``,
       ``servo_error_overdrive``, ``loop_phase_margin`` and ``loop_bandwidth`` in
       ``signoff run signoff/tripler.toml``, with ``overdrive`` and ``band`` at every corner
       (figures in the tripler design, "Results on the schematic"); the amplifier's swing at the
       fast corner and 9 GHz is bounded by the output tank's tap feed (tripler design,
       "Amplifier under drive")
   * - T3
     - The 100 ohm feeds take about 75 % of the drive power, so the rppd and cmim corners set
       the drive and, at a fixed code, move the class-C current between 3.1 and 6.8 mA at the
       fast crossing, which the bias map cannot see. Power reaches 25.6 to 30 mW.
     - serious
     - The same servo, and the crossings are run before the bias map is frozen.
     - the servo, and ``python3 scripts/corner_crossing.py slow_bcs harmonics`` and
       ``fast_wcs harmonics`` (outside CI), which hold the class-C current within 1.7 % of
       its target (figures in the tripler design, "Corner crossings"); the crossings of the
       extracted tripler stay open (``study:crossings``)
   * - T4
     - A two-turn 3 nH trap coil is 0.09 to 0.11 mm2, and the seven to eight coils need 0.37 to
       0.44 mm2 with their keep-out, against the 0.192 mm2 stretch row.
     - minor
     - The trap coil's k and Q are characterised for its geometry, and the area stays a stretch
       row that is reported.
     - the trap coil is a four-turn inductor3 (w 5 um, d 90 um, 2.85 nH, k 0.69, Q 22 at
       8.25 GHz from the inductor model, in ``ametripler/blocks/tripler.toml``); ``core_area``
       is open until the layout
   * - T5
     - The plan understated the trap's cost at 8 GHz: the study's own figures give 2.3 dB at
       tt, 0.3 dB at slow and 5.3 dB at fast at a fixed code.
     - minor
     - The budget is corrected for each corner. The servo restores the class-C current and the
       retuned lattice restores the drive.
     - the per-corner figures in the tripler design document, from ``signoff run
       signoff/tripler.toml``, and the budget by stage from ``python3 scripts/gain_budget.py``
       (tripler design, "Gain budget")
   * - M1
     - One npn13G2 a side in the servo's pre-amplifier rested the class-C current -57 to +62 %
       from target over 40 mismatch samples.
     - blocking
     - Pre-amplifier and follower banks of separate instances; sense drop 3.5 times larger.
     - ``servo_rest_mc``, ``*_mc``, ``*_rest_bound`` rows
   * - M2
     - The user guide said the servo rows cover every sample at every corner; pair mismatch
       fails ``hrr4`` for some fast samples.
     - minor
     - The user guide says what they cover.
     - fast harmonics ``signoff sim`` outside CI (user guide, "Servo rest")
