# PCell driver probe for tests
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

import pya
from ametripler.pcell import PCellDriver, PCellError

# place each case into its own layout
for number, case in enumerate(json.loads(cases)):
    layout = pya.Layout()
    try:
        driver = PCellDriver(layout, case["kit"])
        top = layout.create_cell("probe")
        driver.place(top, case["pcell"], 0.0, 0.0, case.get("rotation_deg", 0), **case["values"])
        bbox = top.dbbox()
        print(f"case {number}: placed {case['pcell']}: {bbox.width():.3f} x {bbox.height():.3f} um",
              flush=True)
    except PCellError as error:
        print(f"case {number}: PCellError: {error}", flush=True)
