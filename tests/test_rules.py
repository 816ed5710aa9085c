import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "rules.py"
PYTHON = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python"
PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"

ACTIV, CONT, PSD, NSD, NSD_BLOCK = (1, 0), (6, 0), (14, 0), (7, 0), (7, 21)
NWELL, PWELL, PWELL_BLOCK, IND = (31, 0), (46, 0), (46, 21), (27, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
NAMES = ["lu_b", "m1_e", "m1_f", *[f"m{n}_{rule}" for n in range(2, 6) for rule in "ef"], "tm2_br"]
FINDING = re.compile(r"(\S+) (\S+) at \((\S+), (\S+)\) \((\S+), (\S+)\) (.*)")

# A tied N+ area and a little Metal1, far from every case, so that both rules are judged
BASE = [
    (ACTIV, (-200, -200, -199, -199)),
    (ACTIV, (-197, -200, -196, -199)),
    (PSD, (-197.2, -200.2, -195.8, -198.8)),
    (CONT, (-196.6, -199.6, -196.4, -199.4)),
    (METAL["Metal1"], (-196.7, -199.7, -196.3, -199.3)),
]


# HELPERS

def draw(path, shapes, base=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, box in [*(BASE if base else []), *shapes]:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2, contact=True):
    shapes = [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]
    if contact:
        middle_x, middle_y = (x1 + x2) / 2, (y1 + y2) / 2
        shapes.append((CONT, (middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)))
    return shapes


def run(path, *options):
    return subprocess.run([PYTHON, str(SCRIPT), str(path), *options], capture_output=True, text=True, timeout=300)


def summary(rule, layer):
    if rule.startswith("Mn."):
        return f"m{layer[-1]}_{rule[-1]}"
    return rule.lower().replace(".", "_")


def findings(path, *options):
    result = run(path, *options)
    found, counts = [], {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            counts[name] = int(value)
            continue
        match = FINDING.fullmatch(line)
        assert match, f"unparsed line: {line}"
        rule, layer, *box, detail = match.groups()
        found.append((rule, layer, tuple(float(value) for value in box), detail))
    assert list(counts) == NAMES, result.stderr
    assert result.returncode == (1 if found else 0), result.stderr
    for name in NAMES:
        assert counts[name] == sum(summary(rule, layer) == name for rule, layer, _, _ in found)
    return sorted(found)


def places(found):
    return [(rule, layer, pytest.approx(box, abs=5e-4)) for rule, layer, box, _ in found]


def space(detail):
    return float(re.match(r"space (\S+) um", detail).group(1))


# LU.B

@pytest.mark.parametrize("reach, far", [
    (19.5, []),
    (20.0, []),
    (20.5, [(21.0, -0.5, 21.5, 0.5)]),
    (21.5, [(21.5, -0.5, 22.5, 0.5)]),
])
def test_lu_b_reach_along_an_edge(tmp_path, reach, far):
    # the N+ area's far side lies `reach` from the tie's edge at x = 1, its near side 1 um closer
    path = draw(tmp_path / "lu.gds", [*tie(0, -5, 1, 5), (ACTIV, (reach, -0.5, 1 + reach, 0.5))])
    assert places(findings(path)) == [("LU.b", "Activ", box) for box in far]


@pytest.mark.parametrize("offset, count", [(13.5, 0), (14.5, 1)])
def test_lu_b_reach_is_a_circle(tmp_path, offset, count):
    # the N+ square lies 19.09 to 19.80 um or 20.51 to 21.21 um from the tie's corner, within 20 um in x and y
    square = (offset, offset, offset + 0.5, offset + 0.5)
    path = draw(tmp_path / "lu.gds", [*tie(-1, -1, 0, 0), (ACTIV, square)])
    assert places(findings(path)) == [("LU.b", "Activ", square)] * count


@pytest.mark.parametrize("shapes, count", [
    pytest.param(tie(0, 0, 1, 1), 0, id="tie"),
    pytest.param(tie(0, 0, 1, 1, contact=False), 1, id="tie without contact"),
    pytest.param([*tie(0, 0, 1, 1), (NWELL, (-1, -1, 2, 2))], 1, id="tie in NWell"),
    pytest.param([*tie(0, 0, 1, 1), (NWELL, (-1, -1, 2, 2)), (PWELL, (-1, -1, 2, 2))], 0, id="tie in drawn PWell"),
    pytest.param([*tie(0, 0, 1, 1), (PWELL_BLOCK, (-1, -1, 2, 2))], 1, id="tie in PWell block"),
    pytest.param([], 1, id="no tie"),
    pytest.param([(NWELL, (9, -1, 12, 2))], 0, id="N+ in NWell"),
    pytest.param([(NWELL, (9, -1, 12, 2)), (PWELL, (9, -1, 12, 2))], 1, id="N+ in drawn PWell"),
    pytest.param([(PWELL_BLOCK, (9, -1, 12, 2))], 0, id="N+ in PWell block"),
    pytest.param([(PSD, (9, -1, 12, 2))], 0, id="P+ instead of N+"),
    pytest.param([(NSD_BLOCK, (9, -1, 12, 2))], 0, id="nSD block"),
    pytest.param([(PSD, (9, -1, 12, 2)), (NSD, (9, -1, 12, 2))], 1, id="nSD drawn over pSD"),
])
def test_lu_b_layers(tmp_path, shapes, count):
    # a tie at the origin reaches the N+ area at x = 10 only if it counts as a substrate tie
    path = draw(tmp_path / "lu.gds", [(ACTIV, (10, 0, 11, 1)), *shapes])
    assert places(findings(path)) == [("LU.b", "Activ", (10, 0, 11, 1))] * count


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_several_areas(tmp_path, order):
    shapes = [(ACTIV, (30, 0, 31, 1)), (ACTIV, (60, 5, 62, 7)), *tie(0, 0, 1, 1), (ACTIV, (5, 0, 6, 1))]
    path = draw(tmp_path / "lu.gds", shapes[::order])
    assert places(findings(path)) == [("LU.b", "Activ", (30, 0, 31, 1)), ("LU.b", "Activ", (60, 5, 62, 7))]


# WIDE-METAL SPACING

RULES = [  # rule, layer, wider than, run above, least space, narrow width
    ("M1.e", "Metal1", 0.3, 1.0, 0.22, 0.2),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6, 0.2),
    *[(rule, f"Metal{n}", wider, run, space, 0.2)
      for n in range(2, 6) for rule, wider, run, space in (("Mn.e", 0.39, 1.0, 0.24), ("Mn.f", 10.0, 10.0, 0.6))],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, 2.0),
]


def pair(layer, y, width, gap, run, narrow):
    # a wide line and a narrow neighbour that runs beside it for exactly `run`
    return [(METAL[layer], (0, y, width, y + run + 2)), (METAL[layer], (width + gap, y + 1, width + gap + narrow, y + 1 + run))]


@pytest.mark.parametrize("rule, layer, wider, run, least, narrow", RULES, ids=[f"{rule} {layer}" for rule, layer, *_ in RULES])
def test_wide_space_limits(tmp_path, rule, layer, wider, run, least, narrow):
    step = 0.01
    cases = [  # width, space, run
        (wider + step, least - step, run + step),
        (wider + step, least, run + step),
        (wider + step, least + step, run + step),
        (wider, least - step, run + step),
        (wider - step, least - step, run + step),
        (wider + step, least - step, run),
        (wider + step, least - step, run - step),
    ]
    pitch = run + 2 * least + 20
    shapes = [shape for index, case in enumerate(cases) for shape in pair(layer, index * pitch, *case, narrow)]
    found = findings(draw(tmp_path / "metal.gds", shapes))

    width = wider + step
    assert places(found) == [(rule, layer, (width, 1, width + least - step, 1 + run + step))]
    assert space(found[0][3]) == pytest.approx(least - step, abs=5e-4)


@pytest.mark.parametrize("wide_length, count", [(0.9, 0), (1.1, 1)])
def test_width_is_taken_where_the_run_is(tmp_path, wide_length, count):
    # a stepped line, wide for a short part of a long run beside its neighbour
    shapes = [
        (METAL["Metal1"], (0, 0, 0.31, wide_length)),
        (METAL["Metal1"], (0.11, wide_length, 0.31, 6)),
        (METAL["Metal1"], (0.52, 0, 0.72, 6)),
    ]
    found = findings(draw(tmp_path / "metal.gds", shapes))
    assert places(found) == [("M1.e", "Metal1", (0.31, 0, 0.52, wide_length))] * count


def test_two_wide_lines_make_one_place(tmp_path):
    shapes = [(METAL["Metal2"], (0, 0, 0.5, 5)), (METAL["Metal2"], (0.73, 0, 1.53, 5))]
    found = findings(draw(tmp_path / "metal.gds", shapes))
    assert places(found) == [("Mn.e", "Metal2", (0.5, 0, 0.73, 5))]


@pytest.mark.parametrize("order", [1, -1])
def test_wide_space_several_places(tmp_path, order):
    shapes = [
        (METAL["Metal1"], (-0.4, 0, -0.2, 5)),
        (METAL["Metal1"], (0, 0, 0.5, 5)),
        (METAL["Metal1"], (0.71, 0, 0.91, 5)),
        (METAL["Metal3"], (0, 20, 0.4, 25)),
        (METAL["Metal3"], (0.63, 20, 0.83, 25)),
    ]
    found = findings(draw(tmp_path / "metal.gds", shapes[::order]))
    assert places(found) == [
        ("M1.e", "Metal1", (-0.2, 0, 0, 5)),
        ("M1.e", "Metal1", (0.5, 0, 0.71, 5)),
        ("Mn.e", "Metal3", (0.4, 20, 0.63, 25)),
    ]
    assert [space(detail) for *_, detail in found] == pytest.approx([0.2, 0.21, 0.23], abs=5e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_least_space_of_a_place(tmp_path, order):
    # a neighbour with a step, 0.20 um away on one half of its run and 0.21 um on the other
    near, far = (0.7, 0, 0.9, 2), (0.71, 2, 0.91, 4)
    if order < 0:
        near, far = (0.7, 2, 0.9, 4), (0.71, 0, 0.91, 2)
    shapes = [(METAL["Metal1"], (0, -1, 0.5, 5)), (METAL["Metal1"], near), (METAL["Metal1"], far)]
    found = findings(draw(tmp_path / "metal.gds", shapes[::order]))
    assert places(found) == [("M1.e", "Metal1", (0.5, 0, 0.71, 4))]
    assert space(found[0][3]) == pytest.approx(0.2, abs=5e-4)


@pytest.mark.parametrize("layer, count", [("TopMetal2", 0), ("Metal1", 1)])
def test_ind_exempts_topmetal2_only(tmp_path, layer, count):
    wider, run, least, narrow = (5.0, 50.0, 5.0, 2.0) if layer == "TopMetal2" else (0.3, 1.0, 0.22, 0.2)
    shapes = [*pair(layer, 0, wider + 0.01, least - 0.01, run + 0.01, narrow), (IND, (-10, -10, 30, 70))]
    assert len(findings(draw(tmp_path / "metal.gds", shapes))) == count


# KIT PCELLS

PCELLS = """
import os, sys
import klayout.db
kit = os.path.join(sys.argv[1], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
sys.modules["pya"] = klayout.db
import sg13g2_pycell_lib
assert klayout.db.Library.library_by_name("SG13_dev")

layout = klayout.db.Layout()
layout.dbu = 0.001
top = layout.create_cell("TOP")
nmos = layout.create_cell("nmos", "SG13_dev", {"w": "2u", "l": "0.13u", "ng": "2"})
top.insert(klayout.db.CellInstArray(nmos.cell_index(), klayout.db.Trans()))
if sys.argv[3] != "none":
    ptap = layout.create_cell("ptap1", "SG13_dev", {})
    top.insert(klayout.db.CellInstArray(ptap.cell_index(), klayout.db.Trans(klayout.db.DTrans(float(sys.argv[3]), 0).to_itype(layout.dbu))))
layout.write(sys.argv[2])
activ = klayout.db.Region(nmos.begin_shapes_rec(layout.find_layer(1, 0))).bbox().to_dtype(layout.dbu)
print(activ.left, activ.bottom, activ.right, activ.top)
"""


@pytest.mark.parametrize("tap_x, count", [("2", 0), ("none", 1), ("25", 1)])
def test_kit_nmos_and_ptap1(tmp_path, tap_x, count):
    path = tmp_path / "pcells.gds"
    drawing = subprocess.run([PYTHON, "-c", PCELLS, PDK_ROOT, str(path), tap_x], capture_output=True, text=True, timeout=300)
    assert drawing.returncode == 0, drawing.stderr
    activ = tuple(float(value) for value in drawing.stdout.split())
    assert places(findings(path)) == [("LU.b", "Activ", activ)] * count


# BAD INPUT

def test_missing_gds(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2 and "no such file" in result.stderr and not result.stdout


@pytest.mark.parametrize("content", [b"", b"not a layout\n", bytes(range(256)) * 4, "truncated"])
def test_garbled_gds(tmp_path, content):
    path = tmp_path / "garbled.gds"
    if content == "truncated":
        good = draw(tmp_path / "good.gds", [(METAL["Metal1"], (0, 0, 1, 1))]).read_bytes()
        content = good[:len(good) // 2]
    path.write_bytes(content)
    result = run(path)
    assert result.returncode == 2 and "rules:" in result.stderr and not result.stdout


def test_no_top_cell(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    result = run(path)
    assert result.returncode == 2 and "no top cell" in result.stderr


def test_two_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("ONE", "TWO"):
        cell = layout.create_cell(name)
        for layer, box in BASE:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert run(path).returncode == 2
    assert run(path, "--cell", "TWO").returncode == 0
    assert run(path, "--cell", "THREE").returncode == 2


@pytest.mark.parametrize("shapes, missing", [
    ([(METAL["Metal1"], (0, 0, 0.5, 5)), (METAL["Metal1"], (0.6, 0, 0.8, 5))], "Activ"),
    ([*tie(0, 0, 1, 1), (ACTIV, (3, 0, 4, 1))], "Metal1"),
])
def test_missing_layers_are_not_a_pass(tmp_path, shapes, missing):
    result = run(draw(tmp_path / "part.gds", shapes, base=False))
    assert result.returncode == 2 and missing in result.stderr and not result.stdout
