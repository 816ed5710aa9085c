#!/usr/bin/python3
import sys

UNITS = ["b0", "b1", "b1", "b2", "b2", "b2", "b2"]  # binary weights as repeated units
UNIT = (3.7, 3.7)
SWITCH = (2.6, 0.13)
WHY_UNIT = "cap_cmim 3.7u x 3.7u, about 21 fF: seven units span 1.47 in frequency, so the bands cover 2.3 to 2.7 GHz with 5% to spare at every corner"
WHY_SWITCH = "switch 2.6u/0.13u per unit: R_on C w near 0.1 at 4 GHz, off residue under 15% of the unit"
PITCH = 200


def cap(name, x, top, bottom, size):
    w, l = size
    return [f"C {{sg13g2_pr/cap_cmim.sym}} {x} -150 0 0 {{name={name} model=cap_cmim w={w}e-6 l={l}e-6 m=1 spiceprefix=X}}",
            ("lab", x, -180, top), ("lab", x, -120, bottom)]


def switch(name, x, drain, gate):
    w, l = SWITCH
    return [f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {x - 20} -60 0 0 {{name={name} l={l}u w={w}u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}}",
            ("lab", x, -90, drain), ("lab", x - 40, -60, gate), ("lab", x, -30, "vss"), ("lab", x, -60, "vss")]


def schematic():
    head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
            "T {typed out by xschem/pearl_bank.py} -200 -260 0 0 0.2 0.2 {}"]
    for number in range(len(UNITS)):
        x = PITCH * number
        head.append(f"T {{{WHY_UNIT}}} {x - 40} -105 0 0 0.2 0.2 {{}}")
        head.append(f"T {{{WHY_SWITCH}}} {x - 60} -15 0 0 0.2 0.2 {{}}")
    for k, (kind, net) in enumerate([("iopin", "out"), ("ipin", "b0"), ("ipin", "b1"), ("ipin", "b2"), ("iopin", "vss")]):
        head.append(f"C {{{kind}.sym}} -200 {-160 + 30 * k} 0 0 {{name=p{k + 1} lab={net}}}")

    body = []
    for number, bit in enumerate(UNITS, start=1):
        x = PITCH * (number - 1)
        body += cap(f"C{number}", x, "out", f"s{number}", UNIT)
        body += switch(f"M{number}", x, f"s{number}", bit)

    # Pins are joined by labels, so every label gets its own name
    labels = 0
    for item in body:
        if isinstance(item, str):
            head.append(item)
        else:
            labels += 1
            _, x, y, net = item
            head.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{labels} lab={net}}}")
    return "\n".join(head) + "\n"


if __name__ == "__main__":
    sys.stdout.write(schematic())
