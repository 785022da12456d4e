# Two pairs in one canvas, and each alone
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from ametripler.layout import Canvas
from ametripler.primitives import hbt_pair

pairs = json.loads(pairs)

# draw both into one canvas
together = Canvas()
for values in pairs:
    hbt_pair.draw(together, values)
together.write(os.path.join(folder, "together.gds"))

# draw each into a canvas of its own
for values in pairs:
    alone = Canvas()
    cell, record = hbt_pair.draw(alone, values)
    alone.write(os.path.join(folder, f"{values['name']}_alone.gds"), cell)
print("drew both pairs together and alone")
