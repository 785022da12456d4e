# PCell driver probe for tests
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

import pya
from ametripler.pcell import PCellDriver, PCellError

layout = pya.Layout()
try:
    driver = PCellDriver(layout, kit)
    top = layout.create_cell("probe")
    driver.place(top, pcell, 0.0, 0.0, **json.loads(values))
    bbox = top.dbbox()
    print(f"placed {pcell}: {bbox.width():.3f} x {bbox.height():.3f} um")
except PCellError as error:
    print(f"PCellError: {error}")
    sys.exit(3)
