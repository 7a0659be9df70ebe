# Resistor marker layers

import os

import klayout.db as db

# Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD, so both
# are added here from the poly resistor marker and the list of rhigh bodies.
source = os.environ.get("LAYOUT_IN", "build/layout/balun/balun_magic.gds")
target = os.environ.get("LAYOUT_OUT", "build/layout/balun.gds")
bodies = os.environ.get("LAYOUT_RHIGH", "build/layout/balun/rhigh.txt")

layout = db.Layout()
layout.read(source)
top = layout.top_cell()
flat = lambda number: db.Region(top.begin_shapes_rec(layout.layer(number, 0))).merged()
salicide_block = flat(28)
poly_resistor = flat(128)
print(f"resistor marker: {poly_resistor.count()} bodies")

# block extraction over every salicide block that carries a resistor body
block = salicide_block.interacting(poly_resistor)
top.shapes(layout.layer(111, 0)).insert(block)

# nSD over each rhigh, from its body to both heads
unit = 1.0 / layout.dbu
with open(bodies) as file:
    for line in file:
        left, bottom, right, top_edge = (float(word) for word in line.split())
        outline = db.Region(db.Box(int(left * unit), int(bottom * unit), int(right * unit), int(top_edge * unit)))
        body = block & outline
        if body.is_empty():
            raise SystemExit(f"no rhigh body inside {line.strip()}")
        heads = flat(5) & outline
        doped = (body + heads.interacting(body.sized(10))).merged().extents().sized(int(0.18 * unit))
        top.shapes(layout.layer(7, 0)).insert(doped)
        print(f"nSD over the rhigh at {line.strip()}")

layout.write(target)
print(f"wrote {target}")
