import os
import sys

# SIZES (um), as in the schematics of pearl_pair, pearl_load and pearl_bank
PAIR_W, PAIR_L, PAIR_NG = 66, 0.15, 12      # each side of the pair
TAIL_W, TAIL_L, TAIL_NG = 140, 0.3, 20    # even, so that vbn leaves down a source column
KICK_W, KICK_L = 4, 0.13
LOAD_W, LOAD_L, LOAD_NG = 18, 0.3, 4
RES_W, RES_L = 1, 2.8
SWITCH_W, SWITCH_L = 2.6, 0.13
UNIT_CAP = 3.7                              # side of one bank unit
UNIT_BITS = [0, 1, 1, 2, 2, 2, 2]           # band bit of each bank unit, top down

# FLOORPLAN (um)
DROP_X = 2.0                                # input drops, either side of a stage's axis
TRACK_W, TRACK_PITCH = 0.4, 2.4             # ring trunks
LINE_W, LINE_PITCH = 0.4, 1.0               # bias and band lines below the core
RAIL_W = 2.0

PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [PDK, PDK + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402

sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "pSD": (14, 0)}
LABELS = {"Metal1": (8, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

layout = db.Layout()
layout.dbu = 0.001
variants = {}


def um(value):
    return f"{value:.4g}u"


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    return variants[key]


def place(cell, child, x, y, mirror=False):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, x, y)))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hline(cell, layer, x1, x2, y, width):
    box(cell, layer, x1, y - width / 2, x2, y + width / 2)


def vline(cell, layer, x, y1, y2, width):
    box(cell, layer, x - width / 2, y1, x + width / 2, y2)


def stack(cell, x, y, bottom, top, columns=1, rows=1):
    if top == "TopMetal1":
        params = {"vt1_columns": columns, "vt1_rows": rows}
    else:
        params = {"vn_columns": columns, "vn_rows": rows}
    place(cell, pcell("via_stack", b_layer=bottom, t_layer=top, **params), x, y)

    # The inner pads of a stack with one or two vias are below the 0.144 um2 minimum area, so they are widened
    width, height = 0.19 * columns + 0.22 * (columns - 1) + 0.1, 0.19 * rows + 0.22 * (rows - 1) + 0.1
    if width * height < 0.15:
        width, height = max(width, 0.3), max(height, 0.5)
    for layer in METALS[METALS.index(bottom) + 1:METALS.index(top)] if bottom in METALS else []:
        box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, x, y))


class Device:
    """A transistor PCell placed with its active area's lower left corner at (x, y)."""

    def __init__(self, cell, name, x, y, centred=False, **params):
        child = pcell(name, **params)
        gates = {(s.dbbox().left, s.dbbox().right) for s in child.shapes(layout.layer(*LAYERS["GatPoly"])).each()}
        strips = {(s.dbbox().left, s.dbbox().right) for s in child.shapes(layout.layer(*LAYERS["Metal1"])).each()}
        active = child.dbbox_per_layer(layout.layer(*LAYERS["Activ"]))
        x -= active.width() / 2 if centred else 0
        place(cell, child, x, y)
        self.gates = [x + (left + right) / 2 for left, right in sorted(gates)]
        self.gate_length = min(right - left for left, right in gates)
        self.columns = [x + (left + right) / 2 for left, right in sorted(strips)]
        self.bottom, self.top = y, y + active.height()
        self.left, self.right = x, x + active.width()

    def gate_head(self, cell, index, y):
        """Extend one gate to a contact at height y."""
        x = self.gates[index]
        edge = self.top if y > self.top else self.bottom
        vline(cell, "GatPoly", x, edge, y, self.gate_length)
        stack(cell, x, y, "GatPoly", "Metal1")


def active_width(name, **params):
    return pcell(name, **params).dbbox_per_layer(layout.layer(*LAYERS["Activ"])).width()


# FLOORPLAN OF A STAGE, from its axis and the bottom of the pair's active area
PAIR_FINGERS = 2 * PAIR_NG + 2
FINGER = PAIR_W / PAIR_NG
PAIR_HALF = active_width("nmos", w=um(FINGER * PAIR_FINGERS), l=um(PAIR_L), ng=str(PAIR_FINGERS)) / 2
CLAMP_WIDTH = active_width("nmos", w=um(KICK_W), l=um(KICK_L), ng="1")
TAIL_HALF = active_width("nmos", w=um(TAIL_W), l=um(TAIL_L), ng=str(TAIL_NG)) / 2
RING_X = max(PAIR_HALF + 0.6 + CLAMP_WIDTH, TAIL_HALF) + 0.65   # inner edge of the substrate ring
TIE = 0.78
SPINE_X = RING_X + TIE + 1.2                                 # output spines
TAIL_FINGER = TAIL_W / TAIL_NG
LOAD_FINGER = LOAD_W / LOAD_NG
Y_TAILS, Y_OUTP, Y_OUTN = 0.6, FINGER - 2.0, FINGER - 1.0   # pair straps
Y_INP, Y_INN = FINGER + 0.45, FINGER + 1.05                  # pair gate buses
Y_TAIL = -2.1                                                # top of the tail
Y_VBN = Y_TAIL + 0.5
RING_T, RING_B = FINGER + 1.5, Y_TAIL - TAIL_FINGER - 1.0
Y_SPINE = Y_OUTP - 0.355
Y_CHANNEL = RING_T + TIE + 1.2
CHANNEL_TOP = Y_CHANNEL + 5 * TRACK_PITCH + TRACK_W / 2
Y_LOAD = CHANNEL_TOP + 1.5
Y_RES = Y_LOAD + 0.78                                        # bottom of the rppd body
Y_VCTRL = max(Y_RES + RES_L + 0.28 + 0.74, Y_LOAD + LOAD_FINGER + 0.5)  # clear of the rppd head and the PMOS
Y_VDD = Y_VCTRL + 0.5 + RAIL_W / 2
Y_TOP = Y_VDD + RAIL_W / 2
UNIT_PITCH = UNIT_CAP + 1.5
Y_BANK = RING_T + TIE                                        # top of the bank's plates
Y_BANK_BOTTOM = Y_BANK - (len(UNIT_BITS) - 1) * UNIT_PITCH - UNIT_CAP - 1.2
Y_VSS = Y_BANK_BOTTOM - 1.5 - RAIL_W / 2
LINES = ["vbn", "kick", "b0", "b1", "b2"]
Y_LINE = {name: Y_VSS - RAIL_W / 2 - 0.8 - n * LINE_PITCH for n, name in enumerate(LINES)}


# STAGE SIDE: one load and one bank with their output spine, drawn left of the axis
def draw_side():
    side = layout.create_cell("stage_side")

    # spine
    vline(side, "Metal4", -SPINE_X, Y_SPINE, Y_LOAD + 0.855, 0.5)
    stack(side, -SPINE_X, Y_SPINE + 0.82, "Metal4", "TopMetal1")

    # load resistor and PMOS
    x_res = -SPINE_X - 0.6 - RES_W
    place(side, pcell("rppd", w=um(RES_W), l=um(RES_L), b="0"), x_res, Y_RES)
    x_pmos = x_res - 1.1 - active_width("pmos", w=um(LOAD_W), l=um(LOAD_L), ng=str(LOAD_NG))
    pmos = Device(side, "pmos", x_pmos, Y_LOAD, w=um(LOAD_W), l=um(LOAD_L), ng=str(LOAD_NG))
    x_tap = pmos.left - 0.7 - 1.0
    place(side, pcell("ntap1", w=um(1.0), l=um(LOAD_FINGER)), x_tap, Y_LOAD)
    box(side, "NWell", x_tap - 0.31, Y_LOAD - 0.31, pmos.right + 0.31, pmos.top + 0.31)
    for index in range(LOAD_NG):
        pmos.gate_head(side, index, Y_VCTRL)

    # load output strap to the spine
    y_drain = Y_LOAD + 0.5
    for x in pmos.columns[1::2]:
        stack(side, x, y_drain, "Metal1", "Metal2", rows=2)
    stack(side, x_res + RES_W / 2, y_drain, "Metal1", "Metal2", columns=2)
    hline(side, "Metal2", pmos.columns[1] - 0.2, -SPINE_X + 0.25, y_drain, 0.4)
    stack(side, -SPINE_X, y_drain, "Metal2", "Metal4", rows=2)

    # load supply strap and risers
    y_source = pmos.top - 0.6
    x_riser = x_tap + 0.5
    for x in pmos.columns[0::2]:
        stack(side, x, y_source, "Metal1", "Metal2", rows=2)
    stack(side, x_riser, y_source, "Metal1", "Metal2", rows=2)
    hline(side, "Metal2", x_riser - 0.15, pmos.columns[-1] + 0.2, y_source, 0.4)
    y_top_head = Y_RES + RES_L + 0.28
    stack(side, x_res + RES_W / 2, y_top_head, "Metal1", "Metal2", columns=2)
    for x, y in ((x_riser, y_source), (x_res + RES_W / 2, y_top_head)):
        vline(side, "Metal2", x, y, Y_VDD, 0.4)
        stack(side, x, Y_VDD, "Metal2", "Metal3", columns=2, rows=2)

    # bank capacitors, top plates joined on TopMetal1 in line with the units' own plates
    x_mim = -SPINE_X - 1.3
    plates, squares = [], []
    capacitor = pcell("cmim", w=um(UNIT_CAP), l=um(UNIT_CAP))
    square = capacitor.dbbox_per_layer(layout.layer(*LAYERS["TopMetal1"]))
    for n in range(len(UNIT_BITS)):
        bottom = Y_BANK - n * UNIT_PITCH - 0.6 - UNIT_CAP
        place(side, capacitor, x_mim - UNIT_CAP, bottom)
        plates.append((x_mim - UNIT_CAP - 0.6, bottom + UNIT_CAP / 2))
        squares.append(square.moved(x_mim - UNIT_CAP, bottom))
    box(side, "TopMetal1", squares[0].left, squares[0].top, squares[0].right, squares[-1].bottom)
    box(side, "TopMetal1", squares[0].left, Y_SPINE, -SPINE_X, Y_SPINE + 1.64)

    # substrate ties beside the bank
    x_plate = x_mim - UNIT_CAP - 0.6
    x_tie = x_plate - 0.5 - TIE
    place(side, pcell("ptap1", w=um(TIE), l=um(Y_BANK - Y_BANK_BOTTOM)), x_tie, Y_BANK_BOTTOM)
    box(side, "Metal1", x_tie + 0.08, Y_VSS, x_tie + TIE - 0.08, Y_BANK)
    stack(side, x_tie + TIE / 2, Y_VSS, "Metal1", "Metal3", columns=2, rows=2)

    # switches, drains up to the bottom plates, gates out to the band lines
    switch_width = active_width("nmos", w=um(SWITCH_W), l=um(SWITCH_L), ng="1")
    x_switch = x_tie - 0.6 - switch_width
    x_line = [x_switch - 0.75 - 0.7 * bit for bit in range(3)]
    for (x_left, y), bit in zip(plates, UNIT_BITS):
        switch = Device(side, "nmos", x_switch, y - SWITCH_W / 2, w=um(SWITCH_W), l=um(SWITCH_L), ng="1")
        drain, source = switch.columns
        stack(side, drain, y, "Metal1", "Metal5", rows=2)
        hline(side, "Metal5", drain - 0.3, x_left + 0.5, y, 0.6)
        box(side, "Metal1", source - 0.08, y - 0.5, x_tie + 0.1, y + 0.5)
        y_gate = switch.bottom - 0.45
        switch.gate_head(side, 0, y_gate)
        hline(side, "Metal1", x_line[bit] - 0.15, switch.gates[0], y_gate, 0.2)
        stack(side, x_line[bit], y_gate, "Metal1", "Metal2")

    # band lines down to their buses
    y_first = plates[0][1] - SWITCH_W / 2 - 0.45
    for bit, x in enumerate(x_line):
        vline(side, "Metal2", x, y_first - 0.1, Y_LINE[f"b{bit}"], 0.3)
        stack(side, x, Y_LINE[f"b{bit}"], "Metal2", "Metal3", rows=2)
    return side, x_line[-1] - 0.15


# STAGE: pair, tail and clamp in a substrate ring, a side on either hand
def draw_stage(side):
    stage = layout.create_cell("ring_stage")
    place(stage, side, 0, 0)
    place(stage, side, 0, 0, mirror=True)

    # pair in two-finger units, M1 (A, drain outn) and M2 (B, drain outp) in turn, a dummy finger at each end
    pair = Device(stage, "nmos", 0, 0, centred=True, w=um(FINGER * PAIR_FINGERS), l=um(PAIR_L), ng=str(PAIR_FINGERS))
    a_gates = [g for u in range(0, PAIR_NG, 2) for g in (1 + 2 * u, 2 + 2 * u)]
    b_gates = [g + 2 for g in a_gates]
    for gates, y in ((a_gates, Y_INP), (b_gates, Y_INN)):
        for index in gates:
            pair.gate_head(stage, index, y)
        hline(stage, "Metal1", pair.gates[gates[0]] - 0.13, pair.gates[gates[-1]] + 0.13, y, 0.24)
    for column, straps in ((2, Y_OUTN), (4, Y_OUTP)):
        for x in pair.columns[column:-2:4]:
            stack(stage, x, straps, "Metal1", "Metal2", rows=2)
    hline(stage, "Metal2", pair.columns[2] - 0.2, SPINE_X + 0.25, Y_OUTN, 0.4)
    hline(stage, "Metal2", -SPINE_X - 0.25, pair.columns[-3] + 0.2, Y_OUTP, 0.4)
    stack(stage, SPINE_X, Y_OUTN, "Metal2", "Metal4", rows=2)
    stack(stage, -SPINE_X, Y_OUTP, "Metal2", "Metal4", rows=2)

    # dummies shorted to the common source
    for gate, column in ((0, 0), (PAIR_FINGERS - 1, PAIR_FINGERS)):
        pair.gate_head(stage, gate, -0.45)
        x_gate, x_column = pair.gates[gate], pair.columns[column]
        box(stage, "Metal1", x_column - 0.08, -0.53, x_gate + (0.13 if x_gate > x_column else -0.13), -0.37)
        box(stage, "Metal1", x_column - 0.08, -0.53, x_column + 0.08, 0)

    # common source down to the tail
    for x in pair.columns[0:1] + pair.columns[1::2] + pair.columns[-1:]:
        stack(stage, x, Y_TAILS, "Metal1", "Metal2", rows=2)
    tail = Device(stage, "nmos", 0, Y_TAIL - TAIL_FINGER, centred=True, w=um(TAIL_W), l=um(TAIL_L), ng=str(TAIL_NG))
    x_common = max(pair.columns[-1], tail.columns[-2]) + 0.15
    hline(stage, "Metal2", -x_common, x_common, Y_TAILS, 0.8)
    for x in tail.columns[1::2]:
        stack(stage, x, Y_TAIL - 0.5, "Metal1", "Metal2", rows=2)
        vline(stage, "Metal2", x, Y_TAIL - 0.855, Y_TAILS, 0.3)
    for x in tail.columns[0::2]:
        vline(stage, "Metal1", x, RING_B - 0.2, tail.bottom, 0.16)

    # tail gates to vbn
    for index in range(TAIL_NG):
        tail.gate_head(stage, index, Y_VBN)
    hline(stage, "Metal1", tail.gates[0] - 0.2, tail.gates[-1] + 0.2, Y_VBN, 0.24)
    # one via: the pad of two would come within 0.18 um of the tail straps' Metal2 (M2.b asks 0.21)
    stack(stage, 0, Y_VBN, "Metal1", "Metal2")
    vline(stage, "Metal2", 0, Y_VBN, Y_LINE["vbn"], 0.3)
    stack(stage, 0, Y_LINE["vbn"], "Metal2", "Metal3", rows=2)

    # kick clamp on outp; its gate line ends on the vss rail, where the core picks kick or vss.
    # The line runs on Metal3 over the tail's Metal2 and drops to Metal2 above the rail.
    clamp = Device(stage, "nmos", pair.left - 0.6 - CLAMP_WIDTH, FINGER - KICK_W, w=um(KICK_W), l=um(KICK_L), ng="1")
    source, drain = clamp.columns
    stack(stage, drain, Y_OUTP, "Metal1", "Metal2", rows=2)
    box(stage, "Metal1", -RING_X - 0.1, clamp.bottom + 0.5, source + 0.08, clamp.top - 0.5)
    x_kick, y_kick, y_drop = clamp.gates[0], clamp.bottom - 0.45, Y_VSS + RAIL_W / 2 + 0.6
    clamp.gate_head(stage, 0, y_kick)
    stack(stage, x_kick, y_kick, "Metal1", "Metal3", columns=2)
    vline(stage, "Metal3", x_kick, y_drop, y_kick, 0.3)
    stack(stage, x_kick, y_drop, "Metal2", "Metal3", rows=2)
    vline(stage, "Metal2", x_kick, y_drop, Y_VSS, 0.3)

    # substrate ring, tied to the vss rail
    for x in (-RING_X - TIE, RING_X):
        place(stage, pcell("ptap1", w=um(TIE), l=um(RING_T - RING_B - 0.6)), x, RING_B + 0.3)
        box(stage, "Activ", x, RING_B - TIE, x + TIE, RING_T + TIE)
        box(stage, "pSD", x - 0.03, RING_B - TIE - 0.03, x + TIE + 0.03, RING_T + TIE + 0.03)
        box(stage, "Metal1", x + 0.08, RING_B - TIE, x + TIE - 0.08, RING_T + TIE)
    for y in (RING_B - TIE, RING_T):
        place(stage, pcell("ptap1", w=um(2 * RING_X - 0.6), l=um(TIE)), -RING_X + 0.3, y)
        box(stage, "Activ", -RING_X, y, RING_X, y + TIE)
        box(stage, "pSD", -RING_X, y - 0.03, RING_X, y + TIE + 0.03)
        box(stage, "Metal1", -RING_X - TIE, y + 0.08, RING_X + TIE, y + TIE - 0.08)
    for x in (-4.5, 4.5):
        stack(stage, x, RING_B - TIE / 2, "Metal1", "Metal2", columns=2)
        vline(stage, "Metal2", x, RING_B - TIE / 2, Y_VSS, 0.4)
        stack(stage, x, Y_VSS, "Metal2", "Metal3", columns=2, rows=2)

    # input drops, both reaching down to the lower bus
    for x, y in ((-DROP_X, Y_INP), (DROP_X, Y_INN)):
        stack(stage, x, y, "Metal1", "Metal4", columns=3)
        vline(stage, "Metal4", x, Y_INP - 0.1, CHANNEL_TOP, 0.5)
    return stage, pair, clamp


# CORE: three stages, ring trunks in the channel, supplies and lines
def draw_core():
    side, edge = draw_side()
    stage, pair, clamp = draw_stage(side)
    core = layout.create_cell("pearl_core")
    centres = [n * (1.5 - 2 * edge) for n in range(3)]
    for x in centres:
        place(core, stage, x, 0)
    left, right = centres[0] + edge - 1.0, centres[-1] - edge + 1.0

    # channel: six trunks of one length, in the order of their phases, so that neighbours differ by 60 degrees
    nets = ["o1p", "o1n", "o2p", "o2n", "o3p", "o3n"]
    y_track = {net: Y_CHANNEL + n * TRACK_PITCH for n, net in enumerate(["o1p", "o2p", "o3p", "o1n", "o2n", "o3n"])}
    for net, y in y_track.items():
        hline(core, "Metal3", centres[0] - SPINE_X - 0.5, centres[-1] + SPINE_X + 0.5, y, TRACK_W)

    # taps: outputs on the spines, inputs on the drops; stage 1 takes stage 3 crossed
    for n, x in enumerate(centres):
        outp, outn = nets[2 * n], nets[2 * n + 1]
        inp, inn = (nets[2 * n - 2], nets[2 * n - 1]) if n else ("o3n", "o3p")
        for net, x_tap in ((outp, x - SPINE_X), (outn, x + SPINE_X), (inp, x - DROP_X), (inn, x + DROP_X)):
            stack(core, x_tap, y_track[net], "Metal3", "Metal4")

    # ring ports: each output spine goes on up to the top edge, where the buffers' inputs will sit
    for n, x in enumerate(centres):
        for net, x_port in ((nets[2 * n], x - SPINE_X), (nets[2 * n + 1], x + SPINE_X)):
            vline(core, "Metal4", x_port, Y_LOAD, Y_TOP, 0.5)
            label(core, "Metal4", net, x_port, Y_TOP - 0.25)

    # supplies and control lines
    hline(core, "Metal3", left, right, Y_VDD, RAIL_W)
    hline(core, "Metal3", left, right, Y_VSS, RAIL_W)
    hline(core, "Metal1", left, right, Y_VCTRL, 0.24)
    for name, y in Y_LINE.items():
        hline(core, "Metal3", left, right, y, LINE_W)
        label(core, "Metal3", name, left + 0.5, y)
    label(core, "Metal3", "vdd", left + 0.5, Y_VDD)
    label(core, "Metal3", "vss", left + 0.5, Y_VSS)
    label(core, "Metal1", "vctrl", left + 0.5, Y_VCTRL)

    # kick on stage 1, clamps of stages 2 and 3 held off
    x_kick = clamp.gates[0]
    vline(core, "Metal2", centres[0] + x_kick, Y_VSS, Y_LINE["kick"], 0.3)
    stack(core, centres[0] + x_kick, Y_LINE["kick"], "Metal2", "Metal3", rows=2)
    for x in centres[1:]:
        stack(core, x + x_kick, Y_VSS, "Metal2", "Metal3", rows=2)
    return core


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pearl_core.gds"
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    core = draw_core()
    layout.write(target)
    box = core.dbbox()
    print(f"pearl_core: {box.width():.2f} x {box.height():.2f} um, written to {target}")
