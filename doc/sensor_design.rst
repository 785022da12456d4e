Sensor design
=============

The sensor sits beside the tripler and sets its class-C bias. A pair of npn13G2 at a current
ratio of 8 gives delta-VBE, which a tracking ADC with a 6-bit resistor DAC, a StrongARM
comparator and an up/down counter turns into a temperature code. A 31-stage sg13_lv ring
oscillator, counted over a fixed window of the reference clock, gives a process code. The bias
map turns the two codes into ``bias_code[4:0]``.

The sensor is not built yet.

Rules the design must keep
--------------------------

These rules come from the second review of the plan and are open until the sensor is built.

* The ring oscillator runs from the supply-independent reference and not from ``vdd``, because
  an sg13_lv ring reads a 10 % supply step as a process corner (see the ring oscillator probe
  in the design review). At each process corner the process code, and the tripler power and
  gain that follow from it, are checked with ``vdd`` at both ends of its range, independently of
  ``vcc``.
* At least two temperature codes of hysteresis lie between the tracking counter and the bias
  map, so that the bias code rests at a steady temperature. A bench holds the temperature on
  each bias-map boundary and checks that the bias code stays constant over many clocks.
