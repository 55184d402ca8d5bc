import os
import sys

import klayout.db as db

TOPMETAL2 = (134, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
MARKER = (27, 0)
GRID = 5
# spirals of a GDS written with -rd gds=FILE sit this far apart in x, in um
PITCH = 1000.0


def scaled(text):
    # the PCell's own unit strings: a number, then a scale letter whose followers are ignored
    scales = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    text = str(text).strip()
    for end in range(len(text), 0, -1):
        try:
            number = float(text[:end])
        except ValueError:
            continue
        rest = text[end:]
        return number * scales.get(rest[:1], 1.0) if rest[:1] in scales or not rest else None
    return None


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def polygons(shape):
    if shape.is_polygon() or shape.is_box():
        return [shape.polygon]
    if shape.is_path():
        return [shape.path.polygon()]
    return []


def faults(layout, cell):
    off_grid = 0
    angle = 0
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            for polygon in polygons(shape):
                contours = [list(polygon.each_point_hull())]
                contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
                for points in contours:
                    for point in points:
                        if point.x % GRID or point.y % GRID:
                            off_grid += 1
                    for start, end in zip(points, points[1:] + points[:1]):
                        dx, dy = end.x - start.x, end.y - start.y
                        if dx and dy and abs(dx) != abs(dy):
                            angle += 1
    return off_grid, angle


def probe(layout, top, index, name, pcell, params):
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        raise SystemExit(f"pcell_probe.py: {name}: the kit has no PCell {pcell} in SG13_dev (is KLAYOUT_PATH set?)")
    drawn = device.pcell_parameters_by_name()
    for key, value in params.items():
        if str(drawn.get(key)) != str(value):
            raise SystemExit(f"pcell_probe.py: {name}: {pcell} did not take {key}={value}")
    flat = layout.create_cell(name)
    flat.copy_tree(device)
    flat.flatten(True)
    if flat.bbox().empty():
        raise SystemExit(f"pcell_probe.py: {name}: {pcell} drew nothing")

    off_grid, angle = faults(layout, flat)
    topmetal2 = region(layout, flat, TOPMETAL2)
    topmetal1 = region(layout, flat, TOPMETAL1)
    vias = region(layout, flat, TOPVIA2)
    marker = region(layout, flat, MARKER).merged()
    overlap = (topmetal2 & topmetal1).merged()
    crossing = overlap.not_interacting(vias)
    unmerged = sum(polygon.area() for polygon in topmetal2.each())

    # areas in um², lengths in um
    figures = {
        "off_grid": off_grid,
        "angle": angle,
        "topmetal2_area": topmetal2.merged().area() / 1e6,
        "topmetal2_perimeter": topmetal2.merged().perimeter() / 1e3,
        "topmetal2_overlapping": (unmerged - topmetal2.merged().area()) / 1e6,
        "topmetal1_area": topmetal1.merged().area() / 1e6,
        "topmetal1_perimeter": topmetal1.merged().perimeter() / 1e3,
        "overlap_area": overlap.area() / 1e6,
        "crossing_area": crossing.area() / 1e6,
        "topvia2": vias.count(),
        "marker_area": marker.area() / 1e6,
        "marker_width": marker.bbox().width() / 1e3,
    }
    for key, parameter in (("estimated_inductance", "lEstim"), ("estimated_resistance", "rEstim")):
        value = scaled(drawn.get(parameter))
        if value is None:
            raise SystemExit(f"pcell_probe.py: {name}: cannot read {parameter}={drawn.get(parameter)!r}")
        figures[key] = value
    print(name + " " + " ".join(f"{key}={value}" for key, value in figures.items()))
    top.insert(db.DCellInstArray(flat.cell_index(), db.DTrans(db.DVector(index * PITCH, 0.0))))


def main():
    listing = globals().get("geometries")
    if not listing:
        raise SystemExit("pcell_probe.py: give -rd geometries=FILE")
    if not os.path.isfile(listing):
        raise SystemExit(f"pcell_probe.py: no geometry list {listing}")
    with open(listing) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise SystemExit(f"pcell_probe.py: {listing} lists no geometry")
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell("spirals")
    for index, fields in enumerate(lines):
        if len(fields) != 6:
            raise SystemExit(f"pcell_probe.py: cannot read {' '.join(fields)!r} in {listing}")
        name, pcell, width, space, diameter, turns = fields
        probe(layout, top, index, name, pcell, {"w": width, "s": space, "d": diameter, "nr_r": int(turns)})

    gds = globals().get("gds")
    if gds:
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.clear_cells()
        options.add_cell(top.cell_index())
        layout.write(gds, options)


try:
    main()
except SystemExit as stop:
    print(stop, file=sys.stderr)
    sys.exit(1)
