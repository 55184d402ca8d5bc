import os
import sys
from decimal import Decimal, InvalidOperation

import klayout.db as db

INDUCTORS = ("inductor2", "inductor3")

# steps to which the inductor PCells round w, s and d down, in nm
INDUCTOR_STEPS = {"w": 10, "s": 5, "d": 10}


def parse_value(text):
    return int(text) if text.isdigit() else text


def nanometres(name, key, text):
    try:
        value = Decimal(text[:-1]) * 1000 if text.endswith("u") else None
    except InvalidOperation:
        value = None
    if value is None or value <= 0 or value != value.to_integral_value():
        raise SystemExit(f"devices.py: {name}: {key}={text} is no whole number of nm in um (such as 2.1u)")
    return int(value)


def check_inductor(name, pcell, params):
    """Refuses values that the PCell would change without a word."""
    try:
        from sg13g2_pycell_lib.ihp.utility_functions import inductor_minD
    except ImportError:
        raise SystemExit(f"devices.py: {name}: the kit's PCell library does not load (is KLAYOUT_PATH set?)")

    missing = [key for key in (*INDUCTOR_STEPS, "nr_r") if key not in params]
    if missing:
        raise SystemExit(f"devices.py: {name}: {pcell} needs {', '.join(missing)}, not the PCell's defaults")
    lengths = {}
    for key, step in INDUCTOR_STEPS.items():
        lengths[key] = nanometres(name, key, str(params[key]))
        if lengths[key] % step:
            raise SystemExit(f"devices.py: {name}: {pcell} would round {key}={params[key]} down to a whole {step} nm")
    turns = params["nr_r"]
    if not isinstance(turns, int) or turns < 1:
        raise SystemExit(f"devices.py: {name}: nr_r={turns} is no positive whole number")

    # the PCell raises a smaller d to this minimum, which its LVS deck then measures
    minimum = inductor_minD(lengths["w"] / 1000, lengths["s"] / 1000, turns, 0.01)
    if lengths["d"] < round(minimum * 1000):
        raise SystemExit(f"devices.py: {name}: {pcell} would raise d={params['d']} to its minimum of {minimum:g}u")


def draw(name, pcell, params, out):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    if pcell in INDUCTORS:
        check_inductor(name, pcell, params)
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
