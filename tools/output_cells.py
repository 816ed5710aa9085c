#!/usr/bin/python3
import json
from pathlib import Path

from schematic_sheet import Sheet

ROOT = Path(__file__).resolve().parents[1]
S = json.loads((ROOT / "tools" / "output_sizes.json").read_text())
L = 0.13


class Counter:
    def __init__(self, sheet):
        self.sheet = sheet
        self.n = {"M": 0, "R": 0, "C": 0}

    def name(self, p):
        self.n[p] += 1
        return f"{p}{self.n[p]}"

    def mos(self, kind, x, y, d, g, s_, size, why):
        pins = {"D": d, "G": g, "S": s_, "B": "vdd" if kind == "pmos" else "vss"}
        self.sheet.add(kind, self.name("M"), x, y, pins, size, why)

    def res(self, x, y, p, m, size, why):
        self.sheet.add("res", self.name("R"), x, y, {"P": p, "M": m}, size, why)

    def cap(self, x, y, p, m, size, why):
        self.sheet.add("cap", self.name("C"), x, y, {"P": p, "M": m}, size, why)

    def inv(self, x, y, i, o, wn, wp, l, ng, why_n, why_p, vdd="vdd", vss="vss"):
        self.mos("pmos", x, y, o, i, vdd, (wp, l, ng), why_p)
        self.mos("nmos", x, y + 150, o, i, vss, (wn, l, ng), why_n)


def buf():
    s = Sheet()
    for kind, net in [("iopin", "vdd"), ("ipin", "inp"), ("ipin", "inn"), ("ipin", "en"), ("opin", "clk_out"), ("iopin", "vss")]:
        s.port(kind, net)
    z = S["buf"]
    r = z["reason"]
    k = Counter(s)

    # enable
    k.inv(0, -400, "en", "enb", 0.15, 0.22, L, 1, r["min"], r["min"])

    # class-A preamplifiers
    src = ("inp", "inn")
    xo = 300
    for st, pre in enumerate(z["pre"], start=1):
        ccn, ccp = pre["cc"]
        outs = []
        for col, i in enumerate(src):
            ph = "ab"[col]
            n, p, x = f"n{ph}{st}", f"p{ph}{st}", f"x{ph}{st}"
            y = 300 * col
            k.cap(xo, -400 + y, i, n, (ccn, ccn), r["pre_ccn"])
            k.cap(xo, -250 + y, i, p, (ccp, ccp), r["pre_ccp"])
            k.mos("pmos", xo + 300, -400 + y, x, p, "vdd", (pre["wp"], pre["lp"], pre["ngp"]), r["pre_p"])
            k.mos("nmos", xo + 300, -250 + y, x, n, "vss", (pre["wn"], pre["ln"], pre["ngn"]), r["pre_n"])
            k.res(xo + 600, -400 + y, x, n, tuple(pre["rf"]), r["pre_rf"])
            k.res(xo + 600, -250 + y, "vbp", p, tuple(pre["rb"]), r["pre_rb"])
            outs.append(x)
        src = tuple(outs)
        xo += 900
    pre = z["bias"]

    # preamplifier bias
    k.mos("pmos", xo + 0, -400, "vbp", "vbp", "vdd", (pre["wbias"], pre["lp"], 1), r["bias_diode"])
    k.res(xo + 0, -250, "vbp", "nref", tuple(pre["rref"]), r["bias_r"])
    k.mos("nmos", xo + 0, -100, "nref", "en", "vss", (pre["wsw"], L, 1), r["bias_sw"])
    k.mos("pmos", xo + 0, 100, "vbp", "en", "vdd", (0.15, L, 1), r["bias_off"])

    # self-biased inverters
    cw = z["cc"]
    wn, wp = z["in"]
    hw, fw = z["hf"]
    high, low = ("oa", "ob") if len(z["chain"]) % 2 else ("ob", "oa")
    for col, (x, g, o) in enumerate([(src[0], "ga", "oa"), (src[1], "gb", "ob")]):
        y = 300 * col
        k.cap(xo + 300, -400 + y, x, g, (cw, cw), r["cc"])
        k.mos("pmos", xo + 600, -400 + y, o, g, "sp", (wp, L, 1), r["in_p"])
        k.mos("nmos", xo + 600, -250 + y, o, g, "sn", (wn, L, 1), r["in_n"])
        k.res(xo + 900, -400 + y, o, g, tuple(z["rf"]), r["rf"])
    k.mos("pmos", xo + 1200, -400, "sp", "enb", "vdd", (hw, L, z["hf_ng"]), r["head"])
    k.mos("nmos", xo + 1200, -250, "sn", "en", "vss", (fw, L, z["hf_ng"]), r["foot"])

    # input parking
    pk = z["park"]
    k.mos("pmos", xo + 1500, -400, high, "en", "vdd", (pk, L, 1), r["park_high"])
    k.mos("nmos", xo + 1500, -250, high, "vss", "vss", (pk, L, 1), r["park_dummy"])
    k.mos("nmos", xo + 1500, -100, low, "enb", "vss", (pk, L, 1), r["park_low"])
    k.mos("pmos", xo + 1500, 50, low, "vdd", "vdd", (pk, L, 1), r["park_dummy"])

    # keepers
    wn, wp = z["keep"]
    k.inv(xo + 1800, -400, "oa", "ob", wn, wp, L, 1, r["keep"], r["keep"])
    k.inv(xo + 1800, -100, "ob", "oa", wn, wp, L, 1, r["keep"], r["keep"])

    # gain stages and drivers
    prev_a, prev_b = "oa", "ob"
    x = xo + 2100
    for j, (wn, wp, ng, why, why_p) in enumerate(z["chain"]):
        last = j == len(z["chain"]) - 1
        out_a = "clk_out" if last else f"a{j + 2}"
        out_b = "dummy" if last else f"b{j + 2}"
        k.inv(x, -400, prev_a, out_a, wn, wp, L, ng, why, why_p)
        k.inv(x, -100, prev_b, out_b, wn, wp, L, ng, r["copy"] if last else why, r["copy"] if last else why_p)
        prev_a, prev_b = out_a, out_b
        x += 300
        ks = z["xkeep"][j] if j < len(z.get("xkeep", [])) else None
        if ks:
            k.inv(x, -400, out_a, out_b, ks[0], ks[1], L, 1, r["xkeep"], r["xkeep"])
            k.inv(x, -100, out_b, out_a, ks[0], ks[1], L, 1, r["xkeep"], r["xkeep"])
            x += 300
    k.cap(x, -100, "dummy", "vss", tuple(z["dummy"]), r["dummy"])
    return s


def bufdummy():
    s = Sheet()
    for kind, net in [("iopin", "vdd"), ("ipin", "inp"), ("ipin", "inn"), ("iopin", "vss")]:
        s.port(kind, net)
    z = S["buf"]
    d = S["bufdummy"]
    r = d["reason"]
    k = Counter(s)
    pre = z["pre"][0]
    ccn, ccp = pre["cc"]
    for col, (i, n, p) in enumerate([("inp", "na", "pa"), ("inn", "nb", "pb")]):
        y = 300 * col
        k.cap(300, -400 + y, i, n, (ccn, ccn), r["cc"])
        k.cap(300, -250 + y, i, p, (ccp, ccp), r["cc"])
        k.mos("pmos", 600, -400 + y, "vdd", p, "vdd", (d["wp"], pre["lp"], pre["ngp"]), r["p"])
        k.mos("nmos", 600, -250 + y, "vss", n, "vss", (d["wn"], pre["ln"], pre["ngn"]), r["n"])
        k.res(900, -400 + y, n, "vdd", tuple(d["rn"]), r["rn"])
        k.res(900, -250 + y, p, "vss", tuple(d["rp"]), r["rp"])
    return s


def tspc():
    s = Sheet()
    for kind, net in [("iopin", "vdd"), ("ipin", "clk"), ("opin", "q"), ("iopin", "vss")]:
        s.port(kind, net)
    z = S["tspc"]
    r = z["reason"]
    k = Counter(s)

    # toggle core
    k.mos("pmos", 0, -400, "n1", "x", "vdd", (z["m1"], L, 1), r["m1"])
    k.mos("pmos", 0, -250, "a", "clk", "n1", (z["m2"], L, 1), r["m2"])
    k.mos("nmos", 0, -100, "a", "x", "vss", (z["m3"], L, 1), r["m3"])
    k.mos("pmos", 300, -400, "b", "clk", "vdd", (z["m4"], L, 1), r["m4"])
    k.mos("nmos", 300, -250, "b", "a", "n2", (z["m5"], L, 1), r["m5"])
    k.mos("nmos", 300, -100, "n2", "clk", "vss", (z["m6"], L, 1), r["m6"])
    k.mos("pmos", 600, -400, "x", "b", "vdd", (z["m7"], L, 1), r["m7"])
    k.mos("nmos", 600, -250, "x", "b", "n3", (z["m8"], L, 1), r["m8"])
    k.mos("nmos", 600, -100, "n3", "clk", "vss", (z["m9"], L, 1), r["m9"])

    # output
    wn, wp = z["out"]
    k.inv(900, -400, "x", "q", wn, wp, L, 1, r["out"], r["out"])

    # keepers
    kw, kl = z["keep"]
    ks = (kw, L, 1)
    kr = (kw, kl, 1)
    k.mos("pmos", 1200, -400, "k1", "vss", "vdd", kr, r["long_p"])
    k.mos("pmos", 1200, -250, "x", "q", "k1", ks, r["keep_x"])
    k.mos("nmos", 1200, -100, "x", "q", "k2", ks, r["keep_x"])
    k.mos("nmos", 1200, 50, "k2", "vdd", "vss", kr, r["long_n"])
    k.mos("pmos", 1500, -400, "k3", "vss", "vdd", kr, r["long_p"])
    k.mos("pmos", 1500, -250, "b", "x", "k3", ks, r["keep_b"])
    k.mos("nmos", 1500, -100, "b", "x", "k4", ks, r["keep_b"])
    k.mos("nmos", 1500, 50, "k4", "vdd", "n2", kr, r["long_n_b"])
    return s


if __name__ == "__main__":
    for name, fn in [("pearl_buf", buf), ("pearl_bufdummy", bufdummy), ("pearl_tspc", tspc)]:
        (ROOT / "xschem" / f"{name}.sch").write_text(fn().text("tools/output_cells.py"))
