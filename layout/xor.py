import argparse
import sys

import klayout.db as db

# run as: $PYTHON_EXE layout/xor.py A.gds B.gds [--outside x1,y1,x2,y2 ...]
parser = argparse.ArgumentParser(description="XOR of two flattened top cells, layer by layer")
parser.add_argument("first")
parser.add_argument("second")
parser.add_argument("--outside", nargs="*", default=[], metavar="X1,Y1,X2,Y2",
                    help="boxes in um whose differences are ignored")
args = parser.parse_args()


def load(path):
    layout = db.Layout()
    layout.read(path)
    return layout


def shapes(layout, spec):
    index = layout.find_layer(spec)
    if index is None:
        return db.Region(), set()
    found = layout.top_cell().begin_shapes_rec(index)
    labels = {(text.string, text.x, text.y) for text in db.Texts(found).each()}
    return db.Region(found).merged(), labels


first, second = load(args.first), load(args.second)
dbu = first.dbu
boxes = [db.DBox(*(float(value) for value in text.split(","))).to_itype(dbu) for text in args.outside]
ignored = db.Region()
for box in boxes:
    ignored.insert(box)

specs = {(info.layer, info.datatype) for layout in (first, second) for info in layout.layer_infos()}
total = 0.0
labels = 0
for layer, datatype in sorted(specs):
    spec = db.LayerInfo(layer, datatype)
    (region_a, labels_a), (region_b, labels_b) = shapes(first, spec), shapes(second, spec)
    difference = region_a ^ region_b
    area = (difference - ignored).area() * dbu * dbu
    inside = (difference & ignored).area() * dbu * dbu
    moved = [label for label in labels_a ^ labels_b
             if not any(box.contains(db.Point(label[1], label[2])) for box in boxes)]
    total += area
    labels += len(moved)
    print(f"{layer:4d}/{datatype:<3d} {area:12.4f} um2  ignored {inside:10.4f} um2"
          + (f"  labels {' '.join(sorted(label[0] for label in moved))}" if moved else ""))
print(f"total    {total:12.4f} um2, {labels} labels")
sys.exit(1 if total > 0 or labels else 0)
