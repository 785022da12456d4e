Top design
==========

The top places the tripler and the sensor side by side and closes the bias loop: the sensor's
bias code drives the tripler's class-C DAC while the temperature is swept.

The top is not built yet.

Rules the design must keep
--------------------------

These rules come from the second review of the plan and from the review of its changes. They
are open until the top is built.

* The ``drift`` bench reports the signed smallest temperature-code step and the signed
  bias-code span over the sweep, besides the reversals. Both are binding project rows in the
  top, with the sensor's limits and the expected direction, so that a loop with crossed
  comparator outputs or a missing clock fails.
* ``drift`` also reports the process code at each temperature, held to the corner's bin, and
  the tripler's ``pdc_mw``. A patch that stops the ring counter is a must-fail fault of the top,
  because a stuck process code passes every temperature figure while a slow-corner code on fast
  silicon draws far more than 25 mW.
