#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "data" / "bias_currents.txt"
RUN = ROOT / "build" / "bias_currents"
SUPPLIES = (3.0, 3.6)

# the pins of each kind of device in the order of its instance line; the last node of an
# npn13G2 and of an rppd is the substrate, which the layout ties as vss
PINS = {
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "npn13G2": ("c", "b", "e", "vss"),
    "rppd": ("a", "b", "vss"),
    "cap_cmim": ("plus", "minus"),
}
SKIPPED = ("kemiq_gilbert",)


def fail(reason):
    sys.exit(f"bias_currents.py: {reason}")


def read(path):
    if not path.is_file():
        fail(f"{path.relative_to(ROOT)} not found; run make views first")
    return path.read_text()


def corners_of(text):
    """Every corner of the limits file, in its order."""
    try:
        corners = tomllib.loads(text).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        fail(f"signoff/kemiq.limits.toml: {error}")
    if not corners:
        fail("signoff/kemiq.limits.toml has no corner")
    for corner in corners:
        missing = [key for key in ("name", "process", "temp") if key not in corner]
        if missing:
            fail(f"a corner of signoff/kemiq.limits.toml has no {' and no '.join(missing)}")
    names = [corner["name"] for corner in corners]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        fail(f"signoff/kemiq.limits.toml names the corner {', '.join(repeated)} twice")
    return corners


def corner_libraries(corner):
    process = corner["process"]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    sections = [
        ("cornerMOSlv.lib", f"mos_{process}"),
        ("cornerMOShv.lib", f"mos_{process}"),
        ("cornerRES.lib", f"res_{corner.get('res', 'typ')}"),
        ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}"),
        ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}"),
        ("cornerDIO.lib", f"dio_{process}"),
    ]
    for name, _ in sections:
        if not (models / name).is_file():
            fail(f"{models / name} not found")
    return [f".lib {models / name} {section}" for name, section in sections]


def sensed_core(text):
    """The core's subcircuit with a 0 V source in series with every device pin, and the
    (instance, pin, source) of each."""
    lines = []
    sensed = []
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"]:
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        if not inside or not fields or not fields[0].lower().startswith("x"):
            lines.append(line)
            continue
        instance = fields[0]
        model = next((f for f in fields[1:] if f in PINS or f in SKIPPED), None)
        if model is None:
            fail(f"unknown device in '{line}'")
        if model in SKIPPED:
            lines.append(line)
            continue
        pins = PINS[model]
        nodes = fields[1 : 1 + len(pins)]
        if len(fields) < 2 + len(pins) or fields[1 + len(pins)] != model:
            fail(f"'{line}' has not the {len(pins)} nodes of {model}")
        inner = []
        for pin, node in zip(pins, nodes):
            source = f"vsense_{instance}_{pin}"
            lines.append(f"{source} {node} {instance}_{pin} 0")
            inner.append(f"{instance}_{pin}")
            sensed.append((instance, pin, source))
        lines.append(" ".join([instance, *inner, *fields[1 + len(pins) :]]))
    if not sensed:
        fail("no device in kemiq_mixer_core")
    return "\n".join(lines) + "\n", sensed


def bench_circuit():
    """The supply bench's sources, load and nodesets, without its title and control."""
    text = read(ROOT / "benches" / "supply.sp")
    body = text.split("\n.control", 1)
    if len(body) != 2:
        fail("benches/supply.sp has no .control section")
    circuit = body[0].splitlines()[1:]
    if not any(line.startswith("xdut ") for line in circuit):
        fail("benches/supply.sp places no xdut")
    return "\n".join(circuit) + "\n"


def deck(corner, vdd, sensed):
    control = ["set num_threads=1", "op"]
    for index, (instance, pin, source) in enumerate(sensed):
        control.append(f"let i{index} = i(v.xdut.xcore.{source})")
        control.append(f'echo "current {instance} {pin} $&i{index}"')
    return "\n".join(
        [
            f"* bias currents at {corner['name']}, {vdd} V",
            *corner_libraries(corner),
            ".include " + str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib"),
            ".option seed=1",
            f".temp {corner['temp']}",
            f".param vdd={vdd}",
            f".include {ROOT / 'build' / 'spice' / 'spirals.lib'}",
            f".include {RUN / 'cells.spice'}",
            bench_circuit(),
            ".control",
            *control,
            ".endc",
            ".end",
            "",
        ]
    )


def run(name, text):
    folder = RUN / name
    folder.mkdir(parents=True)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT
        )
    output = (folder / "run.log").read_text()
    if result.returncode != 0:
        fail(f"ngspice failed at {name}, see {folder / 'run.log'}")
    for pattern in ("Error", "error:", "singular", "Timestep too small", "no convergence"):
        if pattern in output:
            fail(f"ngspice reported '{pattern}' at {name}, see {folder / 'run.log'}")
    currents = {}
    for line in output.splitlines():
        if line.startswith("current "):
            fields = line.split()
            if len(fields) != 4:
                fail(f"unparsed line '{line}' at {name}")
            try:
                currents[(fields[1], fields[2])] = float(fields[3])
            except ValueError:
                fail(f"unparsed current '{line}' at {name}")
    return currents


def main():
    if "PDK_ROOT" not in os.environ:
        fail("PDK_ROOT must name the folder that holds ihp-sg13g2")
    os.environ["PDK"] = "ihp-sg13g2"
    if shutil.which("ngspice") is None:
        fail("ngspice is not installed")

    corners = corners_of(read(ROOT / "signoff" / "kemiq.limits.toml"))

    core, sensed = sensed_core(read(ROOT / "build" / "kemiq_mixer_core.spice"))
    cells = read(ROOT / "build" / "kemiq_gilbert.spice") + core + read(ROOT / "build" / "kemiq_mixer.spice")

    if RUN.exists():
        shutil.rmtree(RUN)
    RUN.mkdir(parents=True)
    (RUN / "cells.spice").write_text(cells)
    runs = []
    for corner in corners:
        for vdd in SUPPLIES:
            label = f"{corner['name']}_{vdd:.1f}"
            currents = run(label, deck(corner, vdd, sensed))
            absent = [f"{i}.{p}" for i, p, _ in sensed if (i, p) not in currents]
            if absent:
                fail(f"no current for {', '.join(absent[:5])} at {label}")
            runs.append((label, currents))

    lines = [
        "# written by data/bias_currents.py from benches/supply.sp with kemiq_mixer as make views builds it,"
        " en high, at an operating point; do not edit",
        "# current into each device pin of kemiq_mixer_core, A; largest is the largest magnitude of the runs",
        "# instance pin largest " + " ".join(label for label, _ in runs),
    ]
    for instance, pin, _ in sensed:
        values = [currents[(instance, pin)] for _, currents in runs]
        largest = max(abs(v) for v in values)
        lines.append(" ".join([instance, pin, f"{largest:.4e}", *(f"{v:.4e}" for v in values)]))
    TABLE.write_text("\n".join(lines) + "\n")
    print(f"wrote {TABLE.relative_to(ROOT)}: {len(sensed)} pins, {len(runs)} runs")


if __name__ == "__main__":
    main()
