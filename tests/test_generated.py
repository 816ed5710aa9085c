import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_bank_schematic_matches_its_generator():
    typed = subprocess.run([sys.executable, ROOT / "xschem" / "pearl_bank.py"], capture_output=True, text=True, check=True)
    assert typed.stdout == (ROOT / "xschem" / "pearl_bank.sch").read_text()
