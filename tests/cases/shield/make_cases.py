import os
import re
import sys

import klayout.db as db

# the IND marker that the kit's default inductor2 draws
MARKER = [
    (-16315, 0),
    (-39390, 23075),
    (-39390, 55705),
    (-16315, 78780),
    (16315, 78780),
    (39390, 55705),
    (39390, 23075),
    (16315, 0),
]
SPIRAL_PITCH = 200000

# half a percentage point either side of the check's limit
STEP = 0.005


def required_coverage(check):
    with open(check) as handle:
        found = re.search(r"^REQUIRED_COVERAGE = ([0-9.]+)$", handle.read(), re.M)
    if not found:
        raise SystemExit(f"make_cases.py: no REQUIRED_COVERAGE in {check}")
    return float(found.group(1))


def plate(marker, fraction):
    """Metal1 over the lower part of the marker, covering just `fraction` of it or more."""
    box = marker.bbox()
    low, high = box.bottom, box.top
    while high - low > 1:
        middle = (low + high) // 2
        part = marker & db.Region(db.Box(box.left, box.bottom, box.right, middle))
        if part.area() / marker.area() < fraction:
            low = middle
        else:
            high = middle
    return marker & db.Region(db.Box(box.left, box.bottom, box.right, high))


FINGER = 1500
SLOT = 500
BAR = (-41000, -4000, 41000, -2000)


def fingers(marker, fraction):
    """Slotted Metal1 strips from a bar below the marker, covering just `fraction` of it or more."""
    box = marker.bbox()
    strips = db.Region()
    x = box.left
    while x < box.right:
        strips.insert(db.Box(x, BAR[1], min(x + FINGER, box.right), box.top))
        x += FINGER + SLOT
    low, high = box.bottom, box.top
    while high - low > 1:
        middle = (low + high) // 2
        part = strips & marker & db.Region(db.Box(box.left, box.bottom, box.right, middle))
        if part.area() / marker.area() < fraction:
            low = middle
        else:
            high = middle
    cut = strips & db.Region(db.Box(box.left, BAR[1], box.right, high))
    return cut + db.Region(db.Box(*BAR))


def spiral(layout, name, fraction, shape="fingers", tied=True):
    device = layout.cell("inductor2_case") or layout.create_cell("inductor2_case")
    marker = db.Region(db.Polygon([db.Point(x, y) for x, y in MARKER]))
    if device.shapes(layout.layer(27, 0)).is_empty():
        device.shapes(layout.layer(27, 0)).insert(marker)
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    if fraction is not None:
        metal = fingers(marker, fraction) if shape == "fingers" else plate(marker, fraction) + db.Region(db.Box(*BAR))
        cell.shapes(layout.layer(8, 0)).insert(metal)
        if tied:
            cell.shapes(layout.layer(8, 25)).insert(db.Text("vss", db.Trans((BAR[0] + BAR[2]) // 2, (BAR[1] + BAR[3]) // 2)))
    return cell


def write(layout, out, name):
    layout.write(os.path.join(out, f"{name}.gds"))


def main():
    out = globals().get("out")
    check = globals().get("check")
    if not out or not check:
        raise SystemExit("make_cases.py: give -rd out=DIR -rd check=layout/shield_check.py")
    required = required_coverage(check)

    # one spiral each
    for name, fraction, shape, tied in [
        ("above", required + STEP, "fingers", True),
        ("below", required - STEP, "fingers", True),
        ("bare", None, "fingers", True),
        ("plate", required + STEP, "plate", True),
        ("floating", required + STEP, "fingers", False),
    ]:
        layout = db.Layout()
        layout.dbu = 0.001
        spiral(layout, f"spiral_{name}", fraction, shape, tied)
        write(layout, out, name)

    # two spirals, one of them bare, in both orders
    for name, bare in [("pair_a_bare", "a"), ("pair_b_bare", "b")]:
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("pair")
        for index, part in enumerate("ab"):
            cell = spiral(layout, f"spiral_{part}", None if part == bare else required + STEP)
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(index * SPIRAL_PITCH, 0)))
        write(layout, out, name)

    # Metal1 and no marker
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("no_marker")
    top.shapes(layout.layer(8, 0)).insert(db.Box(-40000, 0, 40000, 80000))
    write(layout, out, "no_marker")


try:
    main()
except SystemExit as stop:
    print(stop, file=sys.stderr)
    sys.exit(1)
