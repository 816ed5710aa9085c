PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30)},
    "cap": {"P": (0, -30), "M": (0, 30)},
}
SYM = {
    "nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
    "res": "sg13g2_pr/rppd.sym",
    "cap": "sg13g2_pr/cap_cmim.sym",
}


class Sheet:
    def __init__(self):
        self.texts = []
        self.pins = []
        self.devs = []
        self.nlab = 0

    def port(self, kind, net):
        self.pins.append((kind, net))

    def add(self, kind, name, x, y, nets, size, reason):
        self.devs.append((kind, name, x, y, nets, size, reason))

    def text(self, source):
        out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
               f"T {{typed out by {source}}} -200 -260 0 0 0.2 0.2 {{}}"]
        for kind, name, x, y, nets, size, reason in self.devs:
            out.append(f"T {{{reason}}} {x - 40} {y + 45} 0 0 0.2 0.2 {{}}")
        for k, (kind, net) in enumerate(self.pins):
            out.append(f"C {{{kind}.sym}} -200 {-160 + 30 * k} 0 0 {{name=p{k + 1} lab={net}}}")
        seen = {}
        for kind, name, x, y, nets, size, reason in self.devs:
            for pin, (px, py) in PINS[kind].items():
                key = (x + px, y + py)
                assert key not in seen, f"overlap at {key}: {name} and {seen[key]}"
                seen[key] = name
        for kind, name, x, y, nets, size, reason in self.devs:
            if kind in ("nmos", "pmos"):
                w, l, ng = size
                model = "sg13_lv_" + kind
                attr = f"name={name} l={l}u w={w}u ng={ng} m=1 model={model} spiceprefix=X"
            elif kind == "res":
                w, l = size
                attr = f"name={name} w={w}e-6 l={l}e-6 model=rppd body=vss spiceprefix=X b=0 m=1"
            else:
                w, l = size
                attr = f"name={name} model=cap_cmim w={w}e-6 l={l}e-6 m=1 spiceprefix=X"
            out.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{{attr}}}")
            for pin, (px, py) in PINS[kind].items():
                self.nlab += 1
                out.append(f"C {{lab_pin.sym}} {x + px} {y + py} 0 0 {{name=l{self.nlab} lab={nets[pin]}}}")
        return "\n".join(out) + "\n"

