import ast
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "pearl_core.py"
PLOT = ROOT / "layout" / "plot_layout.py"
PYTHON = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python"
RING = ["o1p", "o1n", "o2p", "o2n", "o3p", "o3n"]
DEVICE = re.compile(r"C \{sg13g2_pr/(\w+)\.sym\} .* \{name=(\w+) (.*)\}")


# HELPERS

def constants(text):
    """The script's module-level literals, tuples unpacked."""
    values = {}
    for node in ast.parse(text).body:
        if not isinstance(node, ast.Assign) or len(node.targets) != 1:
            continue
        try:
            value = ast.literal_eval(node.value)
        except ValueError:
            continue
        target = node.targets[0]
        if isinstance(target, ast.Tuple):
            values.update(zip((name.id for name in target.elts), value))
        elif isinstance(target, ast.Name):
            values[target.id] = value
    return values


def microns(text):
    return float(text[:-1]) if text.endswith("u") else float(text) * 1e6


def devices(text):
    found = {}
    for line in text.splitlines():
        match = DEVICE.fullmatch(line)
        if match:
            kind, name, params = match.groups()
            found[name] = (kind, dict(param.split("=", 1) for param in params.split()))
    return found


def size(device):
    kind, params = device
    return kind, microns(params["w"]), microns(params["l"]), int(params.get("ng", "1"))


def schematic(cell):
    return devices((ROOT / "xschem" / f"{cell}.sch").read_text())


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "pearl_core.gds"
    result = subprocess.run([PYTHON, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(path))
    return path, layout, layout.top_cell()


def labels(layout, top):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (info.layer, info.datatype, shape.dtext.x, shape.dtext.y)
    return found


def metal_under(layout, top, layer, x, y):
    index = layout.find_layer(layer, 0)
    point = db.DBox(x - 0.001, y - 0.001, x + 0.001, y + 0.001)
    return [shape.dbbox() for shape in top.shapes(index).each_overlapping(point)] if index is not None else []


# SIZES AGAINST THE SCHEMATICS
# LVS compares the MOS and MIM sizes but not a resistor's body, so the rppd's length is held here alone.

def test_reading_sizes():
    text = "C {sg13g2_pr/rppd.sym} 40 -60 0 0 {name=R1 w=1e-6 l=2.8e-6 model=rppd b=0 m=1}\n" \
           "C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=M1 l=0.15u w=72u ng=12 m=1 model=sg13_lv_nmos}\n" \
           "C {lab_pin.sym} 40 -90 0 0 {name=l1 lab=vdd}\n"
    found = devices(text)
    assert sorted(found) == ["M1", "R1"]
    assert size(found["R1"]) == ("rppd", pytest.approx(1), pytest.approx(2.8), 1)
    assert size(found["M1"]) == ("sg13_lv_nmos", pytest.approx(72), pytest.approx(0.15), 12)
    assert constants("A, B = 48, 0.15  # note\nC = [0, 1]\nD = f(2)\n") == {"A": 48, "B": 0.15, "C": [0, 1]}


def drawn_size(kind, prefix, fingers=True):
    values = constants(SCRIPT.read_text())
    width, length = pytest.approx(values[f"{prefix}_W"]), pytest.approx(values[f"{prefix}_L"])
    return kind, width, length, values[f"{prefix}_NG"] if fingers else 1


@pytest.mark.parametrize("cell, name, kind, prefix, fingers", [
    ("pearl_pair", "M1", "sg13_lv_nmos", "PAIR", True),
    ("pearl_pair", "M2", "sg13_lv_nmos", "PAIR", True),
    ("pearl_pair", "M3", "sg13_lv_nmos", "TAIL", True),
    ("pearl_pair", "M4", "sg13_lv_nmos", "KICK", False),
    ("pearl_load", "M1", "sg13_lv_pmos", "LOAD", True),
    ("pearl_load", "R1", "rppd", "RES", False),
])
def test_device_sizes(cell, name, kind, prefix, fingers):
    assert size(schematic(cell)[name]) == drawn_size(kind, prefix, fingers)


def test_bank_sizes():
    values = constants(SCRIPT.read_text())
    bank = [size(device) for device in schematic("pearl_bank").values()]
    caps = [entry for entry in bank if entry[0] == "cap_cmim"]
    switches = [entry for entry in bank if entry[0] == "sg13_lv_nmos"]
    assert len(caps) == len(switches) == len(values["UNIT_BITS"])
    assert len(caps) + len(switches) == len(bank)
    assert caps == [("cap_cmim", pytest.approx(values["UNIT_CAP"]), pytest.approx(values["UNIT_CAP"]), 1)] * len(caps)
    assert switches == [drawn_size("sg13_lv_nmos", "SWITCH", fingers=False)] * len(switches)


# PORTS OF THE DRAWN CORE

def test_every_port_labelled_on_metal_in_the_top_cell(drawn):
    _, layout, top = drawn
    subckt = next(line for line in (ROOT / "spice" / "pearl_core.spice").read_text().splitlines()
                  if line.startswith(".subckt pearl_core "))
    found = labels(layout, top)
    assert sorted(found) == sorted(subckt.split()[2:])
    for name, (layer, datatype, x, y) in found.items():
        assert datatype == 25, name
        assert metal_under(layout, top, layer, x, y), f"{name} has no metal of its layer under it in the top cell"


def test_ring_ports_on_the_top_edge(drawn):
    _, layout, top = drawn
    found = labels(layout, top)
    edge = top.dbbox().top
    xs = [found[net][2] for net in RING]
    assert xs == sorted(xs)
    for net in RING:
        layer, _, x, y = found[net]
        assert edge - y < 0.5, net
        assert max(box.top for box in metal_under(layout, top, layer, x, y)) == pytest.approx(edge), net

    # outputs of a stage one spine apart, stages one pitch apart
    assert xs[3] - xs[2] == pytest.approx(xs[1] - xs[0]) == pytest.approx(xs[5] - xs[4])
    assert xs[2] - xs[0] == pytest.approx(xs[4] - xs[2])


# PICTURE

def plot(**settings):
    environment = {**os.environ, **{name: str(value) for name, value in settings.items()}}
    command = ["klayout", "-zz", "-r", str(PLOT)]
    return subprocess.run(command, env=environment, capture_output=True, text=True, timeout=300)


def test_plot(drawn, tmp_path):
    target = tmp_path / "layout.png"
    result = plot(GDS=drawn[0], PNG=target, WIDTH=300)
    assert result.returncode == 0, result.stderr
    header = target.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(header[16:20], "big") == 300


def test_plot_without_layout(tmp_path):
    target = tmp_path / "layout.png"
    assert plot(GDS=tmp_path / "absent.gds", PNG=target).returncode != 0
    assert not target.exists()
