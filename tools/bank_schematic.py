#!/usr/bin/python3
import sys

from schematic_sheet import Sheet

UNITS = ["b0", "b1", "b1", "b2", "b2", "b2", "b2"]  # binary weights as repeated units
PINS = [("iopin", "out"), ("ipin", "b0"), ("ipin", "b1"), ("ipin", "b2"), ("iopin", "vss")]
UNIT = (3.2, 3.2)
FIXED = (4.6, 4.6)
SWITCH = (2, 0.13, 1)
WHY_UNIT = "cap_cmim 3.2u x 3.2u, about 15 fF: unit for a band step near 9% at code 0 to 1"
WHY_SWITCH = "switch 2u/0.13u per unit: R_on C w below 0.1 at 4 GHz, off residue under 15% of the unit"
WHY_FIXED = "fixed cap_cmim 4.6u x 4.6u, about 32 fF: sets C0 so that band 3 sits near 2.5 GHz at mid control"


def schematic():
    s = Sheet()
    for kind, net in PINS:
        s.port(kind, net)
    for number, bit in enumerate(UNITS, start=1):
        x = 200 * (number - 1)
        s.add("cap", f"C{number}", x, -150, {"P": "out", "M": f"s{number}"}, UNIT, WHY_UNIT)
        s.add("nmos", f"M{number}", x - 20, -60, {"D": f"s{number}", "G": bit, "S": "vss", "B": "vss"}, SWITCH,
              WHY_SWITCH)
    s.add("cap", f"C{len(UNITS) + 1}", 1400, -150, {"P": "out", "M": "vss"}, FIXED, WHY_FIXED)
    return s.text("tools/bank_schematic.py")


if __name__ == "__main__":
    sys.stdout.write(schematic())
