import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import output_cells  # noqa: E402


def test_bank_schematic_matches_its_generator():
    typed = subprocess.run([sys.executable, ROOT / "tools" / "bank_schematic.py"], capture_output=True, text=True, check=True)
    assert typed.stdout == (ROOT / "xschem" / "pearl_bank.sch").read_text()


def test_output_schematics_match_their_generator():
    for name, cell in [("pearl_buf", output_cells.buf), ("pearl_bufdummy", output_cells.bufdummy), ("pearl_tspc", output_cells.tspc)]:
        assert cell().text("tools/output_cells.py") == (ROOT / "xschem" / f"{name}.sch").read_text(), name
