import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import windows  # noqa: E402

TEXT = """* TEST WINDOWS
.param vtune_bottom = 0.65 vtune_top = 950m
.param record = 53n
.param steady = {record + 5n}
.param twice = { 2 * (steady - record) / 1 }
.param settle = 1.5n
.param first = 16n
.param second = 22n
.csparam record = {record}
"""


def write(tmp_path, text=TEXT):
    path = tmp_path / "windows.inc"
    path.write_text(text)
    return path


def run(capsys, *argv):
    code = windows.main([str(arg) for arg in argv])
    return code, capsys.readouterr()


# VALUES

def test_numbers_and_expressions(tmp_path):
    values = windows.read(write(tmp_path))
    assert values["vtune_bottom"] == 0.65
    assert values["vtune_top"] == pytest.approx(0.95)
    assert values["record"] == pytest.approx(53e-9)
    assert values["steady"] == pytest.approx(58e-9)
    assert values["twice"] == pytest.approx(10e-9)


def test_slots_follow_each_other_from_record(tmp_path):
    values = windows.read(write(tmp_path))
    found = windows.slots(values, ["first", "second", "first"], "settle")
    assert found == [pytest.approx(pair) for pair in [(54.5e-9, 69e-9), (70.5e-9, 91e-9), (92.5e-9, 107e-9)]]
    assert windows.slots(values, ["second"], "settle", start="steady") == [pytest.approx((59.5e-9, 80e-9))]


def test_slot_with_a_settling_of_its_own(tmp_path):
    values = windows.read(write(tmp_path))
    found = windows.slots(values, ["second", "second:twice", "first"], "settle")
    assert found == [pytest.approx(pair) for pair in [(54.5e-9, 75e-9), (85e-9, 97e-9), (98.5e-9, 113e-9)]]
    with pytest.raises(windows.WindowError, match="settling"):
        windows.slots(values, ["first:second"], "settle")
    with pytest.raises(windows.WindowError, match="no third"):
        windows.slots(values, ["first:third"], "settle")


def test_slot_no_longer_than_its_settling_fails(tmp_path):
    values = windows.read(write(tmp_path))
    with pytest.raises(windows.WindowError, match="settling"):
        windows.slots(values, ["first", "settle"], "settle")


def test_command_line(tmp_path, capsys):
    path = write(tmp_path)
    code, out = run(capsys, "--file", path, "value", "steady")
    assert code == 0 and float(out.out) == pytest.approx(58e-9)
    code, out = run(capsys, "--file", path, "slots", "--settle", "settle", "first", "second")
    assert code == 0
    assert [[float(word) for word in line.split()] for line in out.out.splitlines()] == [
        pytest.approx([54.5e-9, 69e-9]), pytest.approx([70.5e-9, 91e-9])]


# BAD INPUT

@pytest.mark.parametrize("line", [
    ".param late = {later + 1n}",
    ".param record = 50n",
    ".param word = fifty",
    ".param sum = 1n + 2n",
    ".param unit = 53ns",
    ".param broken = {record +}",
    ".param call = {abs(record)}",
    ".param zero = {record / 0}",
    ".csparam steady = {record}",
    ".csparam unknown = {unknown}",
    "vband0 band0 0 0",
    ".param",
    ".param a = 1n b",
    ".param a = 1n = 2n",
    ".param a = {1n",
])
def test_garbled_file_fails(tmp_path, capsys, line):
    path = write(tmp_path, TEXT + line + "\n")
    with pytest.raises(windows.WindowError, match=r"windows.inc:10"):
        windows.read(path)
    code, out = run(capsys, "--file", path, "value", "record")
    assert code == 1 and out.out == ""


def test_missing_file_or_name_fails(tmp_path, capsys):
    code, out = run(capsys, "--file", tmp_path / "none.inc", "value", "record")
    assert code == 1 and "cannot read" in out.err
    code, out = run(capsys, "--file", write(tmp_path), "value", "nothing")
    assert code == 1 and out.out == ""
    code, out = run(capsys, "--file", write(tmp_path), "slots", "--settle", "settle", "first", "third")
    assert code == 1 and out.out == ""


# THE BENCHES' OWN FILE

def test_bench_windows():
    values = windows.read()
    assert values["vtune_bottom"] < values["vtune_mid"] < values["vtune_top"]
    assert values["record"] < values["steady"]
    assert 0 < values["running_record"] < values["record"]
    assert values["running_record"] < values["isf_first"]
    names = [f"swing_mid{band}" for band in range(8)] + [f"swing_{end}0" for end in ("bottom", "top")]
    names += [f"swing_{end}7:swing_settle_step" for end in ("bottom", "top")]
    assert all(start < stop for start, stop in windows.slots(values, names, "swing_settle", start="running_record"))
    assert all(start < stop for start, stop in windows.slots(values, ["frequency_slot"], "frequency_settle"))


def test_benches_type_no_window_of_their_own():
    """The fine-control points and the starts of the measuring windows live in benches/windows.inc alone."""
    values = windows.read()
    points = [f"{values[f'vtune_{name}']:g}" for name in ("bottom", "mid", "top")]
    starts = [f"{1e9 * values[name]:g}" for name in ("record", "steady", "running_record", "isf_first")]
    typed = re.compile(r"(?<![\w.])(" + "|".join(map(re.escape, points)) + r")(?![\w.])|(?<![\w.])("
                       + "|".join(map(re.escape, starts)) + r")(n|e-9)(?![\w.])")
    files = [*ROOT.glob("benches/*.sp"), *ROOT.glob("benches/*.sh"), *ROOT.glob("tb/*.sv"), ROOT / "tools/model_fit.py"]
    found = [f"{path.name}: {line.strip()}" for path in files for line in path.read_text().splitlines()
             if typed.search(line) and not forced_swing(path, line)]
    assert found == []


def forced_swing(path, line):
    """The swing map's loop over forced DC swings, in volts of Vsw, which are no fine-control points."""
    return path.name == "swingmap.sp" and line.split()[:2] == ["foreach", "forced"]
