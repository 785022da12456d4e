Top design
==========

The top places the tripler and the sensor side by side and closes the bias loop: the sensor's
bias code drives the tripler's class-C DAC while the temperature is swept.

The top is not built yet.

Rules the design must keep
--------------------------

This rule comes from the second review of the plan and is open until the top is built.

* The ``drift`` bench reports the signed smallest temperature-code step and the signed
  bias-code span over the sweep, besides the reversals. Both are binding project rows in the
  top, with the sensor's limits and the expected direction, so that a loop with crossed
  comparator outputs or a missing clock fails.
