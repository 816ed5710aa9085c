import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import summary  # noqa: E402

CASE = Path("tests/cases/summary")
CONFIG = str(CASE / "crossings.toml")
BENCHES = "loop startup power vco swing model pushing"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


# HELPERS

def copy(tmp_path, name):
    shutil.copytree(ROOT / CASE / name, tmp_path / name)
    return tmp_path / name


def crossings(run, out, log=CASE / "crossings.log"):
    return summary.main(["crossings", str(run), "--config", CONFIG, "--corners", "ss_x,ff_x", "--benches",
                         BENCHES, "--command", "signoff sim test", "--log", str(log), "--out", str(out)])


def mc(run, out, corners="tt,ff_hot", log=CASE / "mc.log"):
    return summary.main(["mc", str(run), "--config", CONFIG, "--corners", corners, "--samples", "3",
                         "--command", "signoff sim test", "--log", str(log), "--out", str(out)])


def section(text, title):
    return text.split(f"## {title}\n", 1)[1].split("\n## ", 1)[0].strip().splitlines()


def table(text, title):
    lines = [line for line in section(text, title) if line.startswith("| ") and not line.startswith("| Corner")]
    return {tuple(cell.strip() for cell in line.strip("|").split("|")[:2]): [cell.strip() for cell in line.strip("|").split("|")]
            for line in lines}


def reorder(run, order):
    path = run / "spec" / "values.csv"
    header, *lines = path.read_text().splitlines()
    path.write_text("\n".join([header, *lines[::order]]) + "\n")


# CROSSINGS

def test_crossings_names_every_failure(tmp_path):
    out = tmp_path / "crossings.md"
    assert crossings(CASE / "crossings", out) == 1
    text = out.read_text()
    assert section(text, "Failures") == [
        "- ff_x, startup: the bench gave no figure (signoff: ngspice: exit code 1; see build/crossings/spec/startup/ff_x/run.log).",
        "- ff_x, loop.pm_deg: 2 of 3 outside at least 60 deg, worst 55 deg (row replica_pm).",
        "- ff_x, power.duty_pct: 1 of 1 outside at least 45%, at most 55%, worst 44% (row duty).",
        "- ff_x, vco.div_ratio: 1 of 1 outside at least 7.98, at most 8.02, worst 8.0301 (row function).",
        "- ff_x, swing.swing_mv: 2 of 6 outside at least 300 mV, at most 500 mV, worst 288 mV (row swing).",
        "- ff_x, model.f_error_pct: 1 of 1 outside at most 3%, worst 3.4% (row model_match).",
        "- ff_x, model.search_margin_pct: 1 of 1 outside at least 10%, worst 8.5% (row search).",
    ]
    assert "\n    signoff sim test\n" in text
    assert re.search(r"from the schematic netlists, in this run of \d{4}-\d\d-\d\d:", text)


def test_crossings_figures_per_corner(tmp_path):
    out = tmp_path / "crossings.md"
    crossings(CASE / "crossings", out)
    text = out.read_text()
    corner = text.split("### ss_x\n", 1)[1].split("###", 1)[0]
    assert "| loop | pm_deg | 71.5, 88.2 | deg | at least 60 deg | replica_pm | met |" in corner
    assert "| startup | kick_margin_ns | 12.5 |  |  |  | printed, no row |" in corner
    assert "| power | div_ratio | 8.0001 |  | at least 7.98, at most 8.02 | divider | met |" in corner
    assert "| swing | peak_ratio | 0.62, 0.61, 0.6, 0.55, 0.54, 0.53 |  |  |  | printed, no row |" in corner
    assert "| model | f_error_pct | 2.2 | % | at most 3% | model_match | met |" in corner
    assert "| model | t_start_ns | 24.1 |  |  |  | printed, no row |" in corner
    assert "| startup | | | | | | **failed**, no figure |" in text.split("### ff_x\n", 1)[1]
    assert [line.split("|")[2].strip() for line in corner.splitlines() if line.startswith("| loop ")] == ["pm_deg", "crossing", "ugf_mhz"]


def test_row_bound_elsewhere_is_not_a_failure(tmp_path):
    out = tmp_path / "crossings.md"
    crossings(CASE / "crossings", out)
    text = out.read_text()
    bound = section(text, "Rows bound at fewer corners")
    assert [line for line in bound if line.startswith("| ") and not line.startswith("| Row")] == [
        "| function_tt | vco.f_vco_ghz | at least 2.3 GHz, at most 2.7 GHz | tt | the centre is bound at typical alone | "
        "1 of 2, worst 2.91 GHz |",
        "| power | power.p_mw | at most 11 mW | tt | supply power is bounded at typical | 1 of 2, worst 11.8 mW |",
        "| pushing | pushing.push_pct | at most 1 %/100mV | tt | a stretch row | 1 of 2, worst 1.3 %/100mV |",
    ]
    assert [line for line in bound if line.startswith("- ")] == [
        "- ss_x, vco.f_vco_ghz: 1 of 1 outside at least 2.3 GHz, at most 2.7 GHz, worst 2.91 GHz (row function_tt, bound at tt).",
        "- ff_x, power.p_mw: 1 of 1 outside at most 11 mW, worst 11.8 mW (row power, bound at tt).",
        "- ff_x, pushing.push_pct: 1 of 1 outside at most 1 %/100mV, worst 1.3 %/100mV (row pushing, bound at tt).",
    ]
    assert "| vco | f_vco_ghz | 2.61 | GHz | at least 2.3 GHz, at most 2.7 GHz | function_tt | met; the row binds at tt alone |" in text
    assert ("| power | p_mw | 11.8 | mW | at most 11 mW | power | 1 of 1 outside at most 11 mW, worst 11.8 mW, not a failure; "
            "the row binds at tt alone |") in text
    assert "| pushing | push_pct | 0.82 | %/100mV | at most 1 %/100mV | pushing | met; the row binds at tt alone; a stretch row |" in text


def test_part_of_the_crossings_judges_rows_of_every_signoff_corner(tmp_path):
    # The rows bound at the specification's corners stay bound when only some crossings are run.
    run = copy(tmp_path, "crossings")
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if ",ss_x," not in line))
    out = tmp_path / "crossings.md"
    assert summary.main(["crossings", str(run), "--config", CONFIG, "--corners", "ff_x", "--benches", "swing power",
                         "--command", "signoff sim test", "--log", str(CASE / "crossings.log"), "--out", str(out)]) == 1
    text = out.read_text()
    assert section(text, "Failures") == [
        "- ff_x, swing.swing_mv: 2 of 6 outside at least 300 mV, at most 500 mV, worst 288 mV (row swing).",
        "- ff_x, power.duty_pct: 1 of 1 outside at least 45%, at most 55%, worst 44% (row duty).",
    ]
    assert [line.split("|")[1].strip() for line in section(text, "Rows bound at fewer corners")
            if line.startswith("| ") and not line.startswith("| Row")] == ["power"]


def test_benches_and_where_they_gave_figures(tmp_path):
    out = tmp_path / "crossings.md"
    crossings(CASE / "crossings", out)
    benches = section(out.read_text(), "Benches")
    assert "| loop | PEARL stub deck for the summary tests | every crossing | none |" in benches
    assert "| startup | PEARL stub deck for the summary tests | ss_x | ff_x |" in benches
    assert "| model | the command bash tests/cases/summary/stub.sh | every crossing | none |" in benches
    assert len([line for line in benches if line.startswith("| ") and not line.startswith("| Bench")]) == 7


@pytest.mark.parametrize("order", [1, -1])
def test_crossings_worst_in_either_order(tmp_path, order):
    run = copy(tmp_path, "crossings")
    reorder(run, order)
    out = tmp_path / "crossings.md"
    assert crossings(run, out) == 1
    assert "- ff_x, loop.pm_deg: 2 of 3 outside at least 60 deg, worst 55 deg (row replica_pm)." in section(out.read_text(), "Failures")


def test_crossings_met_everywhere_passes(tmp_path):
    run = copy(tmp_path, "crossings")
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().splitlines(True)[0])
    spec = run / "spec"
    (spec / "loop" / "ff_x" / "run.log").write_text("pm_deg = 61\npm_deg = 60\n")
    (spec / "startup" / "ff_x" / "post.log").write_text("t_full_ns = 49.9\n")
    (spec / "power" / "ff_x" / "post.log").write_text("p_mw = 11.8\nduty_pct = 45.1\ndiv_ratio = 7.981\n")
    (spec / "vco" / "ff_x" / "post.log").write_text("f_vco_ghz = 2.61\ndiv_ratio = 8.0199\n")
    (spec / "swing" / "ff_x" / "post.log").write_text("swing_mv = 300\nswing_mv = 499.9\nduty_pct = 50\ndiv_ratio = 8\n")
    (spec / "model" / "ff_x" / "command.log").write_text("f_error_pct = 3\nsearch_margin_pct = 10\n")
    log = tmp_path / "crossings.log"
    lines = (ROOT / CASE / "crossings.log").read_text().splitlines(True)
    log.write_text("".join("startup ff_x: t_full_ns=49.9\n" if line.startswith("startup ff_x:") else line for line in lines))
    out = tmp_path / "crossings.md"
    assert crossings(run, out, log=log) == 0
    assert section(out.read_text(), "Failures") == ["None. Every judged figure is within the limits of its row."]


def test_rows_left_out_of_the_table_come_from_the_logs(tmp_path):
    run = copy(tmp_path, "crossings")
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("replica_pm,")))
    out, whole = tmp_path / "crossings.md", tmp_path / "whole.md"
    assert crossings(run, out) == 1
    crossings(CASE / "crossings", whole)
    undated = lambda path: re.sub(r"\d{4}-\d\d-\d\d", "DATE", path.read_text())
    assert undated(out) == undated(whole)


def test_run_without_a_result_fails(tmp_path):
    log = tmp_path / "crossings.log"
    log.write_text("".join(line for line in (ROOT / CASE / "crossings.log").read_text().splitlines(True)
                           if not line.startswith("vco ss_x:")))
    run = copy(tmp_path, "crossings")
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if ",ss_x," not in line or "function" not in line))
    out = tmp_path / "crossings.md"
    assert crossings(run, out, log=log) == 1
    assert "- ss_x, vco: the bench gave no figure (signoff: signoff printed no result for this run)." in section(out.read_text(), "Failures")


def test_missing_borrowed_figure_fails(tmp_path):
    run = copy(tmp_path, "crossings")
    (run / "spec" / "power" / "ss_x" / "post.log").write_text("p_mw = 9.52\nduty_pct = 49.9\ndiv_ratio = failed\n")
    out = tmp_path / "crossings.md"
    assert crossings(run, out) == 1
    assert "- ss_x, power.div_ratio: gave no value (row divider)." in section(out.read_text(), "Failures")


def test_missing_swing_or_model_figure_fails(tmp_path):
    run = copy(tmp_path, "crossings")
    (run / "spec" / "swing" / "ss_x" / "post.log").write_text("swing_mv = 420\nduty_pct = 50\n")
    (run / "spec" / "model" / "ss_x" / "command.log").write_text("t_start_ns = 24.1\nf_error_pct = 2.2\n")
    out = tmp_path / "crossings.md"
    assert crossings(run, out) == 1
    failures = section(out.read_text(), "Failures")
    assert "- ss_x, swing.div_ratio: gave no value (row divider)." in failures
    assert "- ss_x, model.search_margin_pct: gave no value (row search)." in failures


@pytest.mark.parametrize("line", [
    "replica_pm,ss_x,seventy,deg,schematic",
    "replica_pm,ss_x,71.5,,schematic",
    "replica_pm,ss_x,71.5,deg",
    "no_such_row,ss_x,71.5,deg,schematic",
    "replica_pm,ss_x sample x,71.5,deg,schematic",
    "replica_pm,tt,71.5,deg,schematic",
    "swing,ss_x sample 1,400,mV,schematic",
])
def test_garbled_values_fail(tmp_path, line):
    run = copy(tmp_path, "crossings")
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text() + line + "\n")
    out = tmp_path / "crossings.md"
    assert crossings(run, out) == 2
    assert not out.exists()


def test_missing_inputs_fail(tmp_path, capsys):
    run = copy(tmp_path, "crossings")
    (run / "spec" / "values.csv").unlink()
    assert crossings(run, tmp_path / "a.md") == 2
    assert "cannot read" in capsys.readouterr().err
    values = run / "spec" / "values.csv"
    values.write_text("row;where;value\n")
    assert crossings(run, tmp_path / "c.md") == 2
    assert summary.main(["crossings", str(CASE / "crossings"), "--config", str(tmp_path / "none.toml"), "--corners", "ss_x",
                         "--benches", "loop", "--command", "x", "--log", str(CASE / "crossings.log"), "--out", str(tmp_path / "d.md")]) == 2
    assert summary.main(["crossings", str(CASE / "crossings"), "--config", CONFIG, "--corners", "no_such_corner",
                         "--benches", "loop", "--command", "x", "--log", str(CASE / "crossings.log"), "--out", str(tmp_path / "e.md")]) == 2
    assert not any((tmp_path / name).exists() for name in ("a.md", "c.md", "d.md", "e.md"))


def test_unreadable_signoff_log_fails(tmp_path):
    assert crossings(CASE / "crossings", tmp_path / "a.md", log=tmp_path / "none.log") == 2


# MISMATCH

def test_mc_known_answer(tmp_path):
    out = tmp_path / "mismatch.md"
    assert mc(CASE / "mc", out) == 1
    rows = table(out.read_text(), "Results")
    assert rows["tt", "swing_mv"][3:11] == ["3 of 3", "6", "425", "18.708", "400", "450", "at least 300 mV, at most 500 mV", "0"]
    assert rows["tt", "duty_pct"][5:9] == ["51", "1", "50", "52"]
    assert rows["ff_hot", "swing_mv"][3:] == ["2 of 3", "6", "485.83", "19.6", "460", "510", "at least 300 mV, at most 500 mV", "3"]
    assert rows["ff_hot", "duty_pct"][10] == "2"


@pytest.mark.parametrize("order", [1, -1])
def test_mc_names_misses_in_either_order(tmp_path, order):
    run = copy(tmp_path, "mc")
    reorder(run, order)
    out = tmp_path / "mismatch.md"
    assert mc(run, out) == 1
    text = out.read_text()
    assert section(text, "Values outside the limits") == [
        "- ff_hot sample 1, swing.swing_mv: 2 of its values outside at least 300 mV, at most 500 mV, worst 510 mV.",
        "- ff_hot sample 2, swing.swing_mv: no value, the run failed.",
        "- ff_hot sample 2, swing.duty_pct: no value, the run failed.",
        "- ff_hot sample 2, swing.div_ratio: no value, the run failed.",
        "- ff_hot sample 3, swing.duty_pct: 1 of its values outside at least 45%, at most 55%, worst 56%.",
    ]
    rows = table(text, "Results")
    assert rows["ff_hot", "swing_mv"][7:9] == ["460", "510"]


def test_mc_within_limits_passes(tmp_path):
    run = copy(tmp_path, "mc")
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if ",ff_hot " not in line))
    out = tmp_path / "mismatch.md"
    assert mc(run, out, corners="tt") == 0
    assert section(out.read_text(), "Values outside the limits")[0].startswith("None.")


def test_mc_sample_that_stopped_early_is_missing(tmp_path):
    run = copy(tmp_path, "mc")
    (run / "spec" / "swing" / "tt_sample_2" / "post.log").write_text("swing_mv = 420\n")
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().splitlines(True)[0])
    log = tmp_path / "mc.log"
    log.write_text("swing tt mismatch: 1 of 3 runs failed: the post of bench swing exited with 1\n"
                   "Not a sign-off. Schematic of pearl_pair; runs in build/mc/spec\n")
    out = tmp_path / "mismatch.md"
    assert mc(run, out, corners="tt", log=log) == 1
    assert "- tt sample 2, swing.swing_mv: no value, the run failed." in section(out.read_text(), "Values outside the limits")
    assert table(out.read_text(), "Results")["tt", "swing_mv"][3:5] == ["2 of 3", "4"]


@pytest.mark.parametrize("line", ["swing,tt sample 4,400,mV,schematic", "swing,tt,400,mV,schematic",
                                  "swing,tt sample 1,nan?,mV,schematic", "swing,tt sample 1,400,V,schematic"])
def test_mc_garbled_or_stray_fails(tmp_path, line):
    run = copy(tmp_path, "mc")
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text() + line + "\n")
    assert mc(run, tmp_path / "mismatch.md") == 2
    assert not (tmp_path / "mismatch.md").exists()


# JUDGEMENT

@pytest.mark.parametrize("value, words", [(50, ""), (45, ""), (55, ""), (25, "below"), (100, "above"), (-50, "below"), (44.9, "below"),
                                          (55.1, "above"), (float("nan"), "no value")])
def test_outside_both_limits(value, words):
    assert summary.outside({"min": 45, "max": 55}, value) == words


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_farthest_from_its_limit(order):
    assert summary.worst({"min": 45, "max": 55}, [44, 58, 30][::order]) == 30
    assert summary.worst({"min": 45, "max": 55}, [56, 44.5, 70][::order]) == 70
    assert summary.worst({"max": 50}, [50.2, 53.6][::order]) == 53.6


def test_netlists_from_table_or_summary():
    assert summary.netlists([], ["Not a sign-off. Schematic of pearl_pair; runs in build/mc/spec"]) == "schematic"
    assert summary.netlists([], ["Not a sign-off. Extracted netlists; runs in build/mc/spec"]) == "layout"
    with pytest.raises(summary.SummaryError):
        summary.netlists([], ["swing tt mismatch: swing_mv=400"])


def test_netlist_words_name_the_drawn_cells():
    assert summary.netlist_words({"drawn": []}, "schematic") == "the schematic netlists"
    words = summary.netlist_words({"drawn": ["pearl_core"]}, "schematic")
    assert words.startswith("pearl_core extracted from the layout") and words.endswith("netlists of the other cells")
