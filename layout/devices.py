import os
import sys

import klayout.db as db


def parse_value(text):
    return int(text) if text.isdigit() else text


def draw(name, pcell, params, out):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        raise SystemExit(f"devices.py: {name}: the kit has no PCell {pcell} in SG13_dev (is KLAYOUT_PATH set?)")

    # a misspelt parameter is ignored by the PCell, so read every value back
    drawn = device.pcell_parameters_by_name()
    for key, value in params.items():
        if key not in drawn or str(drawn[key]) != str(value):
            raise SystemExit(f"devices.py: {name}: {pcell} did not take {key}={value}")

    flat = layout.create_cell(name)
    flat.copy_tree(device)
    flat.flatten(True)
    if flat.bbox().empty():
        raise SystemExit(f"devices.py: {name}: {pcell} drew nothing")

    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.clear_cells()
    options.add_cell(flat.cell_index())
    layout.write(os.path.join(out, f"{name}.gds"), options)


def main():
    listing = globals().get("list")
    out = globals().get("out")
    if not listing or not out:
        raise SystemExit("devices.py: give -rd list=FILE -rd out=DIR")
    if not os.path.isfile(listing):
        raise SystemExit(f"devices.py: no device list {listing}")
    with open(listing) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise SystemExit(f"devices.py: {listing} lists no device")
    for fields in lines:
        if len(fields) < 2 or any("=" not in field for field in fields[2:]):
            raise SystemExit(f"devices.py: cannot read {' '.join(fields)!r} in {listing}")
        params = dict(field.split("=", 1) for field in fields[2:])
        draw(fields[0], fields[1], {k: parse_value(v) for k, v in params.items()}, out)
        print(f"devices.py: {fields[0]} drawn")


try:
    main()
except SystemExit as stop:
    print(stop, file=sys.stderr)
    sys.exit(1)
