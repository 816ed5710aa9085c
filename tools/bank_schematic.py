#!/usr/bin/python3
import sys

UNITS = ["b0", "b1", "b1", "b2", "b2", "b2", "b2"]  # binary weights as repeated units
PINS = [("iopin", "out"), ("ipin", "b0"), ("ipin", "b1"), ("ipin", "b2"), ("iopin", "vss")]
UNIT = "w=3.2e-6 l=3.2e-6"
FIXED = "w=4.6e-6 l=4.6e-6"
SWITCH = "l=0.13u w=2u ng=1"


def schematic():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {typed out by tools/bank_schematic.py} -80 -360 0 0 0.2 0.2 {}",
             "T {cap_cmim 3.2u x 3.2u, about 15 fF: unit for a band step near 9% at code 0 to 1} -80 -330 0 0 0.2 0.2 {}",
             "T {switch 2u/0.13u per unit: R_on C w below 0.1 at 4 GHz, off residue under 15% of the unit} -80 -300 0 0 0.2 0.2 {}",
             "T {fixed cap_cmim 4.6u x 4.6u, about 32 fF: sets C0 so that band 3 sits near 2.5 GHz at mid control} 1400 -300 0 0 0.2 0.2 {}"]
    for number, (kind, name) in enumerate(PINS, start=1):
        lines.append(f"C {{{kind}.sym}} -300 {-280 + 30 * number} 0 0 {{name=p{number} lab={name}}}")

    labels = []
    for number, bit in enumerate(UNITS, start=1):
        x = 200 * (number - 1)
        lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} -150 0 0 {{name=C{number} model=cap_cmim {UNIT} m=1 spiceprefix=X}}")
        labels += [(x, -180, "out"), (x, -120, f"s{number}")]
        lines.append(f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {x - 20} -60 0 0 {{name=M{number} {SWITCH} m=1 model=sg13_lv_nmos spiceprefix=X}}")
        labels += [(x - 40, -60, bit), (x, -90, f"s{number}"), (x, -30, "vss"), (x, -60, "vss")]

    lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} 1400 -150 0 0 {{name=C{len(UNITS) + 1} model=cap_cmim {FIXED} m=1 spiceprefix=X}}")
    labels += [(1400, -180, "out"), (1400, -120, "vss")]
    for number, (x, y, name) in enumerate(labels, start=1):
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{number} lab={name}}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(schematic())
