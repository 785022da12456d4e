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

These rules come from the second review of the plan and from the review of its changes. They
are open until the sensor is built.

* The ring oscillator runs from about 0.9 V, a scaled copy of the supply-independent reference,
  and not from ``vdd``, because an sg13_lv ring reads a 10 % supply step as a process corner
  (see the ring oscillator probe in the design review). The reference itself (VBE + 6.5
  delta-VBE, near 1.07 V) is too close to the lowest ``vdd`` to feed the ring. The ring supply's
  tolerance is stated with the design.
* At each process corner the process code, and the tripler power and gain that follow from it,
  are checked with ``vdd`` at both ends of its range, independently of ``vcc``, and also at the
  slow-cold and fast-hot crossings.
* The process code is latched once after start-up, because the ring's frequency moves with
  temperature by about a quarter of the process span and would otherwise cross map
  boundaries. A bench holds the process on a map boundary and checks that ``bias_code`` stays
  constant.
* At least two temperature codes of hysteresis lie between the tracking counter and the bias
  map, so that the bias code rests at a steady temperature. A bench holds the temperature on
  each bias-map boundary and checks that the bias code stays constant over many clocks.
