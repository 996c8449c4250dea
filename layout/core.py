import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import detector
import doubler

# run as: klayout -zz -rd output=GDS -r layout/core.py
GAP = 4.0
METAL2 = (10, 0)
LABEL = (10, 25)

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("core")
metal2 = layout.layer(*METAL2)
text = layout.layer(*LABEL)

pump = layout.create_cell("doubler")
pump_ports = doubler.draw(layout, pump)
sense = layout.create_cell("detector")
sense_ports = detector.draw(layout, sense)

# detector to the right, its vss port level with the doubler's
width = pump.dbbox().right
offset = db.DVector(width + GAP, pump_ports["VSS_RIGHT"].bottom - sense_ports["VSS"].bottom)
top.insert(db.DCellInstArray(pump.cell_index(), db.DTrans()))
top.insert(db.DCellInstArray(sense.cell_index(), db.DTrans(offset)))
sense_ports = {name: box.moved(offset) for name, box in sense_ports.items()}

# vss and vout straps across the gap, touching only the two port boxes
middle = width + GAP / 2
for name in ("VSS", "VOUT"):
    left = pump_ports["VSS_RIGHT" if name == "VSS" else name]
    right = sense_ports[name]
    top.shapes(metal2).insert(db.DBox(width, left.bottom, middle + 1.0, left.top))
    top.shapes(metal2).insert(db.DBox(middle - 1.0, min(left.bottom, right.bottom), middle + 1.0, max(left.top, right.top)))
    top.shapes(metal2).insert(db.DBox(middle - 1.0, right.bottom, width + GAP, right.top))

# ports of the core, labelled on metal2 in the top cell
ports = {name: pump_ports[name] for name in ("VIN", "VOUT", "VSS", "PH1", "PH2")}
ports.update({name: sense_ports[name] for name in ("VREF", "EN", "ENB", "DET", "STOP")})
for name, box in ports.items():
    top.shapes(metal2).insert(box)
    top.shapes(text).insert(db.DText(name, box.center().x, box.center().y))

os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
box = top.dbbox()
print(f"core {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")
