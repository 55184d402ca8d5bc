import os
import sys

import klayout.db as db

IND = (27, 0)
METAL1 = (8, 0)
METAL1_LABEL = (8, 25)
TIE = "vss"

# The generator's shield covers 72 to 73 percent of each marker, and one that lost a
# quadrant of its fingers would cover about 54 percent.
REQUIRED_COVERAGE = 0.65

# The generator's fingers are 1.5 um wide. Metal1 under a marker that holds a square of this
# size is a plate, in which the spiral's field drives eddy currents.
MAX_STRIP_WIDTH = 3000


def placing_cell(layout, top, path):
    """The cell that places the device holding the marker: the spiral cell."""
    if len(path) < 2:
        return top.name
    return layout.cell(path[-2].cell_inst().cell_index).name


def check(path):
    if not os.path.isfile(path):
        raise SystemExit(f"shield_check.py: no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise SystemExit(f"shield_check.py: {path} is not readable GDS ({error})")
    if not layout.top_cells():
        raise SystemExit(f"shield_check.py: {path} holds no cell")

    marker_layer = layout.find_layer(*IND)
    metal_layer = layout.find_layer(*METAL1)
    checked = []
    failures = []
    for top in layout.top_cells():
        if marker_layer is None:
            break
        metal = db.Region()
        if metal_layer is not None:
            metal = db.Region(top.begin_shapes_rec(metal_layer))
            metal.merge()
        label_layer = layout.find_layer(*METAL1_LABEL)
        ties = db.Region()
        if label_layer is not None:
            labels = top.begin_shapes_rec(label_layer)
            while not labels.at_end():
                shape = labels.shape()
                if shape.is_text() and shape.text_string == TIE:
                    text = shape.text.transformed(labels.trans())
                    ties.insert(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
                labels.next()
        tied = metal.interacting(ties)

        shapes = top.begin_shapes_rec(marker_layer)
        while not shapes.at_end():
            polygon = shapes.shape().polygon.transformed(shapes.trans())
            marker = db.Region(polygon)
            owner = placing_cell(layout, top, shapes.path())
            device = layout.cell(shapes.cell_index()).name
            box = polygon.bbox()
            where = f"{device} at ({box.center().x * layout.dbu:.2f}, {box.center().y * layout.dbu:.2f}) um"
            area = marker.area()
            if area <= 0:
                failures.append(f"{owner}: the IND marker of {where} has no area")
            else:
                under = metal & marker
                coverage = under.area() / area
                checked.append((owner, where, coverage))
                if coverage < REQUIRED_COVERAGE:
                    failures.append(
                        f"{owner}: the IND marker of {where} lacks its Metal1 shield: "
                        f"{coverage:.1%} covered, {REQUIRED_COVERAGE:.0%} required"
                    )
                elif not under.sized(-(MAX_STRIP_WIDTH // 2)).is_empty():
                    failures.append(
                        f"{owner}: the Metal1 shield under the IND marker of {where} is a plate, "
                        f"not slotted into strips of {MAX_STRIP_WIDTH / 1000:g} um or less"
                    )
                elif not under.not_interacting(tied).is_empty():
                    failures.append(
                        f"{owner}: the Metal1 shield under the IND marker of {where} is not tied to a "
                        f"{TIE} label on Metal1"
                    )
            shapes.next()

    if not checked and not failures:
        raise SystemExit(f"shield_check.py: {path} holds no IND marker, so no shield was checked")
    for owner, where, coverage in checked:
        print(f"shield_check.py: {owner}: {coverage:.1%} of the IND marker of {where} under Metal1")
    if failures:
        raise SystemExit("\n".join(f"shield_check.py: {failure}" for failure in failures))
    print(f"shield_check.py: {path}: every IND marker shielded ({len(checked)} checked)")


def main():
    path = globals().get("gds")
    if not path:
        raise SystemExit("shield_check.py: give -rd gds=FILE")
    check(path)


try:
    main()
except SystemExit as stop:
    print(stop, file=sys.stderr)
    sys.exit(1)
