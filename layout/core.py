# Arkdamp core layout

import os

import pya

# Input stage sizes (um)
PAIR_W, PAIR_L = 12.0, 2.0
TAIL_W, TAIL_L = 8.0, 4.0
FOLD_W, FOLD_L = 20.0, 4.0
PCASCODE_W, PCASCODE_L = 20.0, 1.0
NCASCODE_W, NCASCODE_L = 10.0, 1.0
MIRROR_W, MIRROR_L = 10.0, 8.0
CD1_W, CD1_L = 36.0, 36.0
RD1_W, RD1_L = 0.5, 1900.0
RD1_SEGMENTS = 38

# Req bank sizes (um)
SEGMENT_W, SEGMENT_L = 1.0, 12.5
RA_W, RA_L = 0.5, 71.55
SWITCH_W, SWITCH_L, SWITCH_NG = 40.0, 0.45, 4
SWITCH_DUMMY_W, SWITCH_DUMMY_NG = 19.2, 2
DRIVER_W = 0.3
NMOS_SHORT_L, PMOS_SHORT_L = 0.45, 0.4
PULLUP_W, PULLUP_L = 0.4, 10.0
BITS = 32

# Miller capacitor sizes (um)
CC_W, CC_L = 53.0, 53.0

OUTPUT = "build/gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "pSD": (14, 0),
}
PIN, TEXT = 2, 25

# Lane and column geometry shared by every cell
LANE = 0.3
VIA = 0.19
PAD = 0.29
STACK_PAD = 0.42
BAR = 0.5


def snap(value):
    return round(value / 0.005) * 0.005


class Sheet:
    """One top cell and the wires drawn in it."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {}
        self.columns = {}
        self.column_y = {}
        self.lanes = []

    def layer(self, name, purpose=0):
        key = (name, purpose)
        if key not in self.layers:
            number, datatype = LAYERS[name]
            self.layers[key] = self.layout.layer(number, purpose or datatype)
        return self.layers[key]

    def box(self, name, x1, y1, x2, y2, purpose=0):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.layer(name, purpose)).insert(pya.DBox(x1, y1, x2, y2))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, params, x, y, rotation=0):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {name} {params} was not built")
        trans = pya.DTrans(rotation, False, pya.DVector(snap(x), snap(y)))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell

    def via(self, level, x, y, lower=PAD, upper=PAD):
        self.square(f"Via{level}", x, y, VIA)
        self.square(f"Metal{level}", x, y, lower)
        self.square(f"Metal{level + 1}", x, y, upper)

    def stack(self, x, y, low, high):
        # stack vias from Metal(low) to Metal(high) with pads of legal area
        for level in range(low, high):
            self.via(level, x, y, STACK_PAD, STACK_PAD)

    def label(self, metal, x1, y1, x2, y2, text):
        self.box(metal, x1, y1, x2, y2)
        self.box(metal, x1, y1, x2, y2, PIN)
        self.top.shapes(self.layer(metal, TEXT)).insert(
            pya.DText(text, pya.DTrans(pya.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))))

    def column(self, net, x):
        self.columns[net] = x
        self.column_y.setdefault(net, [])

    def draw_columns(self):
        for net, x in self.columns.items():
            ys = self.column_y[net]
            if not ys:
                raise RuntimeError(f"column {net} reaches nothing")
            self.box("Metal3", x - LANE / 2, min(ys) - LANE / 2, x + LANE / 2, max(ys) + LANE / 2)

    def lane(self, net, x1, y1, x2, y2):
        self.box("Metal2", x1, y1, x2, y2)
        self.lanes.append((net, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def check_lanes(self):
        # stop if Metal2 of two nets comes closer than its spacing
        lanes = sorted(self.lanes, key=lambda lane: lane[1])
        for k, (net, x1, y1, x2, y2) in enumerate(lanes):
            for other, u1, v1, u2, v2 in lanes[k + 1:]:
                if u1 > x2 + 0.25:
                    break
                if other != net and v1 < y2 + 0.25 and y1 < v2 + 0.25 and u1 < x2 + 0.25:
                    raise RuntimeError(f"Metal2 of {net} and {other} meet near ({u1:.2f}, {v1:.2f})")

    def write(self, path):
        self.check_lanes()
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        print(f"wrote {path}")


class Row:
    """Metal2 lanes of one row of devices, each joined to its net's column."""

    def __init__(self, sheet, lanes, tag="", rails=()):
        self.sheet = sheet
        self.heights = dict(lanes)
        self.points = {net: [] for net in lanes}
        self.tag = tag
        self.rails = rails

    def hit(self, net, x):
        self.points[net].append(x)

    def finish(self, columns=None):
        columns = self.sheet.columns if columns is None else columns
        for net, y in self.heights.items():
            if net in self.rails:
                continue
            xs = list(self.points[net])
            if net in columns:
                x = columns[net]
                xs.append(x)
                self.sheet.square("Via2", x, y, VIA)
                self.sheet.column_y.setdefault(net + self.tag, []).append(y)
            if not xs:
                raise RuntimeError(f"lane {net} has no device")
            x1, x2 = min(xs) - PAD / 2, max(xs) + PAD / 2
            if x2 - x1 < 0.6:
                x2 = x1 + 0.6
            self.sheet.lane(net + self.tag, x1, y - LANE / 2, x2, y + LANE / 2)


def mos(sheet, row, kind, x, y, w, l, ng, stripes, gate, tie=None):
    """Place one MOS PCell with its active area's lower left corner at (x, y).

    stripes names the net of each source/drain stripe from left to right, gate the
    gate's net. A net in tie is drawn down in Metal1 to the tap below (at height tie),
    None leaves a stripe bare for a wire drawn by the caller, and any other net gets a
    via onto its lane in row. Returns the stripe centres.
    """
    pcell = {"nmos": "nmosHV", "pmos": "pmosHV"}[kind]
    sheet.pcell(pcell, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}, x, y)
    finger = w / ng
    pitch = l + 0.38
    centres = [x + 0.15 + k * pitch for k in range(ng + 1)]
    tie = tie or (None, ())
    tie_y, tie_nets = tie

    # tie or contact the source and drain stripes
    for sx, net in zip(centres, stripes):
        if net is None:
            continue
        if net in tie_nets:
            sheet.box("Metal1", sx - 0.08, tie_y - 0.1, sx + 0.08, y + 0.1)
            continue
        lane_y = row.heights[net]
        top = y + finger
        if lane_y > top - PAD / 2:
            sheet.box("Metal1", sx - 0.08, top - 0.1, sx + 0.08, lane_y)
        elif lane_y < y + PAD / 2:
            raise RuntimeError(f"lane {net} at {lane_y} lies below the device at {y}")
        # widen the Metal1 under each via, since a short stripe alone misses the minimum area
        sheet.via(1, sx, lane_y)
        sheet.box("Metal1", sx - PAD / 2, lane_y - 0.18, sx + PAD / 2, lane_y + 0.18)
        row.hit(net, sx)

    # contact the gates below the fingers
    gates = [x + 0.34 + k * pitch + l / 2 for k in range(ng)]
    poly_half = max(l, 0.3) / 2
    for gx in gates:
        sheet.box("GatPoly", gx - poly_half, y - 0.62, gx + poly_half, y - 0.18)
        sheet.square("Cont", gx, y - 0.46, 0.16)
    if ng > 1:
        sheet.box("GatPoly", gates[0] - l / 2, y - 0.62, gates[-1] + l / 2, y - 0.30)
    sheet.box("Metal1", gates[0] - 0.13, y - 0.70, gates[-1] + 0.13, y - 0.33)
    if gate in tie_nets:
        sheet.box("Metal1", gates[0] - 0.13, tie_y - 0.1, gates[0] + 0.13, y - BAR)
    elif gate is not None:
        lane_y = row.heights[gate]
        gate_via(sheet, gates[0], y, lane_y)
        row.hit(gate, gates[0])
    return centres


def gate_via(sheet, x, y, lane_y):
    # run a Metal1 stub down to a gate lane below the bar
    if lane_y < y - BAR - 0.01:
        sheet.box("Metal1", x - 0.13, lane_y - 0.145, x + 0.13, y - BAR)
    sheet.via(1, x, lane_y, lower=0.26)


def tap(sheet, kind, x1, x2, y, net, column=None):
    """A substrate or well tap strip from x1 to x2 with its Metal2 rail; returns the top of its Metal1."""
    if kind == "ptap":
        sheet.pcell("ptap1", {"w": f"{x2 - x1:g}u", "l": "0.78u"}, x1, y)
        low, high = y + 0.09, y + 0.69
    else:
        sheet.pcell("ntap1", {"w": f"{x2 - x1:g}u", "l": "1u"}, x1, y)
        low, high = y + 0.03, y + 0.97
    middle = (low + high) / 2
    end = x2 - 0.23 if column is None else column + 0.2
    sheet.lane(net, x1 + 0.23, middle - 0.3, end, middle + 0.3)
    xv = x1 + 0.6
    while xv < x2 - 0.5:
        sheet.via(1, xv, middle)
        xv += 2.0
    if column is not None:
        sheet.square("Via2", column, middle, VIA)
        sheet.column_y[net].append(middle)
    return high


def rppd_upright(sheet, x, y, w, l):
    """An rppd body from (x, y) to (x + w, y + l); returns its lower and upper head centres."""
    sheet.pcell("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"}, x, y)
    return (x + w / 2, y - 0.28), (x + w / 2, y + l + 0.28)


# Input stage

def input_stage():
    sheet = Sheet("input_stage")
    gap = 1.0
    axis = 30.0

    # reserve a channel of Metal3 columns right of the transistors
    nets = ["VSS", "VDD", "TAIL", "FL", "FR", "M", "AL", "AR", "FB", "VREF", "IBIAS", "VCN", "VCP",
            "VBP", "G1", "N1"]
    for k, net in enumerate(nets):
        sheet.column(net, 62.0 + 0.8 * k)
    right = 61.0

    def start(count, l):
        width = count * (l + 0.68) + (count - 1) * gap
        return snap(axis - width / 2)

    def lineup(pattern, l, x0):
        return [(name, x0 + k * (l + 0.68 + gap)) for k, name in enumerate(pattern)]

    # draw the tail halves between end dummies
    tie = tap(sheet, "ptap", 0.0, right, 0.0, "VSS", column=sheet.columns["VSS"])
    y = 1.8
    row = Row(sheet, {"IBIAS": y - BAR, "TAIL": y + 4.0})
    for name, x in lineup(["dummy", "M3a", "M3b", "dummy"], TAIL_L, start(4, TAIL_L)):
        if name == "dummy":
            mos(sheet, row, "nmos", x, y, TAIL_W, TAIL_L, 1, ["VSS", "VSS"], "VSS", (tie, {"VSS"}))
        else:
            mos(sheet, row, "nmos", x, y, TAIL_W, TAIL_L, 1, ["TAIL", "VSS"], "IBIAS", (tie, {"VSS"}))
    row.finish()

    # draw the input pair as a common-centroid ABBAABBA array between end dummies
    tie = tap(sheet, "ptap", 0.0, right, 10.5, "VSS", column=sheet.columns["VSS"])
    y = 13.0
    row = Row(sheet, {"FB": y - BAR, "VREF": y - BAR - 0.6, "FL": y + 3.0, "FR": y + 6.0, "TAIL": y + 9.0})
    pattern = ["dummy", "M1a", "M2a", "M2b", "M1b", "M1c", "M2c", "M2d", "M1d", "dummy"]
    for name, x in lineup(pattern, PAIR_L, start(10, PAIR_L)):
        if name == "dummy":
            mos(sheet, row, "nmos", x, y, PAIR_W, PAIR_L, 1, ["VSS", "VSS"], "VSS", (tie, {"VSS"}))
        elif name.startswith("M1"):
            mos(sheet, row, "nmos", x, y, PAIR_W, PAIR_L, 1, ["FL", "TAIL"], "FB")
        else:
            mos(sheet, row, "nmos", x, y, PAIR_W, PAIR_L, 1, ["FR", "TAIL"], "VREF")
    row.finish()

    # draw the mirror halves as ABBA
    tie = tap(sheet, "ptap", 0.0, right, 26.0, "VSS", column=sheet.columns["VSS"])
    y = 28.0
    row = Row(sheet, {"M": y - BAR, "AL": y + 3.0, "AR": y + 6.0})
    pattern = ["dummy", "M8la", "M8ra", "M8rb", "M8lb", "dummy"]
    for name, x in lineup(pattern, MIRROR_L, start(6, MIRROR_L)):
        if name == "dummy":
            mos(sheet, row, "nmos", x, y, MIRROR_W, MIRROR_L, 1, ["VSS", "VSS"], "VSS", (tie, {"VSS"}))
        else:
            drain = "AL" if name[2] == "l" else "AR"
            mos(sheet, row, "nmos", x, y, MIRROR_W, MIRROR_L, 1, [drain, "VSS"], "M", (tie, {"VSS"}))
    row.finish()

    # draw the NMOS cascodes
    tie = tap(sheet, "ptap", 0.0, right, 39.0, "VSS", column=sheet.columns["VSS"])
    y = 41.0
    row = Row(sheet, {"VCN": y - BAR, "M": y + 2.0, "N1": y + 4.0, "AL": y + 6.0, "AR": y + 8.0})
    pattern = ["dummy", "M7l", "M7r", "dummy"]
    for name, x in lineup(pattern, NCASCODE_L, start(4, NCASCODE_L)):
        if name == "dummy":
            mos(sheet, row, "nmos", x, y, NCASCODE_W, NCASCODE_L, 1, ["VSS", "VSS"], "VSS", (tie, {"VSS"}))
        elif name == "M7l":
            mos(sheet, row, "nmos", x, y, NCASCODE_W, NCASCODE_L, 1, ["AL", "M"], "VCN")
        else:
            mos(sheet, row, "nmos", x, y, NCASCODE_W, NCASCODE_L, 1, ["N1", "AR"], "VCN")
    row.finish()

    # interleave the folding sources; M5b and M5c are the N1 dampers on G1
    tie = tap(sheet, "ntap", 0.0, right, 53.2, "VDD", column=sheet.columns["VDD"])
    y = 56.0
    row = Row(sheet, {"VBP": y - BAR, "G1": y - BAR - 0.6, "FL": y + 5.0, "FR": y + 10.0})
    pattern = ["dummy", "M4a", "M5a", "M5b", "M4b", "M4c", "M5c", "dummy"]
    for name, x in lineup(pattern, FOLD_L, start(8, FOLD_L)):
        if name == "dummy":
            mos(sheet, row, "pmos", x, y, FOLD_W, FOLD_L, 1, ["VDD", "VDD"], "VDD", (tie, {"VDD"}))
        else:
            drain = "FL" if name.startswith("M4") else "FR"
            gate = "G1" if name in ("M5b", "M5c") else "VBP"
            mos(sheet, row, "pmos", x, y, FOLD_W, FOLD_L, 1, [drain, "VDD"], gate, (tie, {"VDD"}))
    row.finish()

    # draw the PMOS cascodes
    tie = tap(sheet, "ntap", 0.0, right, 77.0, "VDD", column=sheet.columns["VDD"])
    y = 79.5
    row = Row(sheet, {"VCP": y - BAR, "FL": y + 4.0, "FR": y + 8.0, "M": y + 12.0, "N1": y + 16.0})
    pattern = ["dummy", "M6l", "M6r", "dummy"]
    for name, x in lineup(pattern, PCASCODE_L, start(4, PCASCODE_L)):
        if name == "dummy":
            mos(sheet, row, "pmos", x, y, PCASCODE_W, PCASCODE_L, 1, ["VDD", "VDD"], "VDD", (tie, {"VDD"}))
        elif name == "M6l":
            mos(sheet, row, "pmos", x, y, PCASCODE_W, PCASCODE_L, 1, ["FL", "M"], "VCP")
        else:
            mos(sheet, row, "pmos", x, y, PCASCODE_W, PCASCODE_L, 1, ["N1", "FR"], "VCP")
    row.finish()
    tap(sheet, "ntap", 0.0, right, 100.5, "VDD", column=sheet.columns["VDD"])

    # cover the transistors with well and thick oxide
    sheet.box("NWell", -1.0, 52.4, right + 1.0, 102.3)
    sheet.box("ThickGateOx", -1.2, -1.2, right + 1.2, 103.0)

    # split RD1 into equal series segments joined as a serpentine, because the PCell's own
    # serial segments fail to build; LVS merges the pieces back into one resistor
    segment = RD1_L / RD1_SEGMENTS
    x0, y0, pitch = 76.0, 2.0, 1.5
    heads = [rppd_upright(sheet, x0 + k * pitch, y0, RD1_W, segment) for k in range(RD1_SEGMENTS)]
    for k in range(RD1_SEGMENTS - 1):
        end = 1 if k % 2 == 0 else 0
        (xa, ya), (xb, _) = heads[k][end], heads[k + 1][end]
        sheet.box("Metal1", xa - 0.23, ya - 0.15, xb + 0.23, ya + 0.15)
    (xv, yv) = heads[0][0]
    (xg, yg) = heads[-1][0]
    if RD1_SEGMENTS % 2:
        raise RuntimeError("RD1 needs an even segment count so that both ends lie at the bottom")
    bias = Row(sheet, {"VBP": 1.0, "G1": 0.3})
    for (hx, hy), net in (((xv, yv), "VBP"), ((xg, yg), "G1")):
        lane_y = bias.heights[net]
        sheet.box("Metal1", hx - 0.15, lane_y - 0.15, hx + 0.15, hy + 0.1)
        sheet.via(1, hx, lane_y)
        bias.hit(net, hx)
    bias.finish()

    # place CD1 with N1 on the top plate and G1 on the bottom plate
    cx, cy = 77.6, 56.0
    sheet.pcell("cmim", {"w": f"{CD1_W:g}u", "l": f"{CD1_L:g}u"}, cx, cy)
    plates = Row(sheet, {"G1": cy + CD1_L / 2, "N1": cy + CD1_L + 2.2})
    sheet.box("Metal5", cx - 2.6, cy + CD1_L / 2 - 2.0, cx - 0.6, cy + CD1_L / 2 + 2.0)
    sheet.stack(cx - 1.6, cy + CD1_L / 2, 2, 5)
    plates.hit("G1", cx - 1.6)
    top_x, top_y = cx + 12.0, cy + CD1_L + 2.2
    sheet.box("TopMetal1", top_x - 2.0, cy + CD1_L - 1.0, top_x + 2.0, top_y + 0.8)
    sheet.square("TopVia1", top_x, top_y, 0.42)
    sheet.square("Metal5", top_x, top_y, 1.0)
    sheet.stack(top_x, top_y, 2, 5)
    plates.hit("N1", top_x)
    plates.finish()

    # draw the columns and label the ports
    sheet.draw_columns()
    for net in ["VDD", "VSS", "VREF", "FB", "N1", "FL", "FR", "IBIAS", "VBP", "VCN", "VCP"]:
        x = sheet.columns[net]
        y = max(sheet.column_y[net])
        sheet.label("Metal3", x - LANE / 2, y - 0.6, x + LANE / 2, y + LANE / 2, net)
    sheet.write(f"{OUTPUT}/input_stage.gds")


# Req bank

SLICE = 15.0
BANK_COLUMNS = {"GATE": 0.45, "DGATE": 1.05, "SCAN": 3.0, "SCANB": 3.6, "VDD": 4.2, "VSS": 13.8, "VDD2": 14.4}
PITCH = 1.4

# Req bank heights: PMOS rows, substrate taps, NMOS rows, switches, segments
PMOS_Y = 1.6
TAP_LOW = 13.5
NMOS_Y = 15.4
TAP_HIGH = 27.5
SWITCH_Y = 30.6
BODY_Y = 43.0


def bit_slice(sheet, bit, x0, rails):
    columns = {net: x0 + x for net, x in BANK_COLUMNS.items()}
    tag = f"#{bit}"

    def subrow(y, lanes):
        return Row(sheet, {net: y + offset for net, offset in lanes.items()}, tag, rails={"VBP"})

    # pull the SCAN pin up through one long PMOS
    y = PMOS_Y
    row = subrow(y, {"SCAN": 0.2, "VDD": 0.2, "VBP": -BAR})
    mos(sheet, row, "pmos", x0 + 2.0, y, PULLUP_W, PULLUP_L, 1, ["SCAN", "VDD"], "VBP")
    row.finish(columns)
    rails["VBP"].add(y - BAR)

    # draw the PMOS halves of both gate drivers and of the inverter
    drivers = [
        (x0 + 1.2, PMOS_SHORT_L, ["GATE", "VDD"], "SCAN"),
        (x0 + 1.2, PMOS_SHORT_L, ["DGATE", "VDD"], "SCANB"),
        (x0 + 4.0, PMOS_SHORT_L, ["SCANB", "VDD2"], "SCAN"),
    ]
    for x, l, nets, gate in drivers:
        y += PITCH
        row = subrow(y, {nets[0]: 0.15, nets[1]: 0.15, gate: -BAR})
        mos(sheet, row, "pmos", x, y, DRIVER_W, l, 1, nets, gate)
        row.finish(columns)

    # draw the NMOS halves of the inverter and of both gate drivers
    y = NMOS_Y
    row = subrow(y, {"SCANB": 0.15, "VSS": 0.15, "SCAN": -BAR})
    mos(sheet, row, "nmos", x0 + 4.0, y, DRIVER_W, NMOS_SHORT_L, 1, ["SCANB", "VSS"], "SCAN")
    row.finish(columns)
    for output, control in (("GATE", "SCAN"), ("DGATE", "SCANB")):
        y += PITCH
        row = subrow(y, {output: 0.15, "VSS": 0.15, control: -BAR})
        mos(sheet, row, "nmos", x0 + 1.17, y, DRIVER_W, NMOS_SHORT_L, 1, [output, "VSS"], control)
        row.finish(columns)

    # place the switch between its half-size dummies, under its segment
    y = SWITCH_Y
    pitch = SWITCH_L + 0.38
    low, high = f"S{bit}", f"S{bit + 1}"
    devices = [
        (x0 + 2.0, SWITCH_DUMMY_W, SWITCH_DUMMY_NG, [low] * 3, "DGATE", y - BAR),
        (x0 + 4.6, SWITCH_W, SWITCH_NG, [low, high, low, high, low], "GATE", y - BAR - 0.6),
        (x0 + 8.8, SWITCH_DUMMY_W, SWITCH_DUMMY_NG, [high] * 3, "DGATE", y - BAR - 1.2),
    ]
    for x, w, ng, nets, gate, lane_y in devices:
        row = Row(sheet, {gate: lane_y}, tag)
        mos(sheet, row, "nmos", x, y, w, SWITCH_L, ng, [None] * (ng + 1), gate)
        row.finish(columns)
        for k, net in enumerate(nets):
            sx = x + 0.15 + k * pitch
            sheet.via(1, sx, node_lane(net))
            rails["S"].setdefault(net, []).append(sx)

    # contact the rails and bring the SCAN pin to the lower edge
    for net in ("VDD", "VDD2"):
        sheet.square("Via2", columns[net], rails["VDD"], VIA)
        sheet.column_y[net + tag].append(rails["VDD"])
    for rail_y in rails["VSS"]:
        sheet.square("Via2", columns["VSS"], rail_y, VIA)
        sheet.column_y["VSS" + tag].append(rail_y)
    sheet.column_y["SCAN" + tag].append(-1.6)
    for net, x in columns.items():
        ys = sheet.column_y.pop(net + tag)
        sheet.box("Metal3", x - LANE / 2, min(ys) - LANE / 2, x + LANE / 2, max(ys) + LANE / 2)
    x = columns["SCAN"]
    sheet.label("Metal3", x - LANE / 2, -1.9, x + LANE / 2, -1.0, f"SCAN[{bit}]")


def node_lane(node):
    # alternate the chain nodes between two lanes over the switch fingers
    return SWITCH_Y + (3.0 if int(node[1:]) % 2 == 0 else 6.0)


def req_bank():
    sheet = Sheet("req_bank")
    left, right = -15.0, (BITS + 2) * SLICE + RA_L + 1.0
    rails = {"VDD": 0.0, "VSS": [TAP_LOW + 0.39, TAP_HIGH + 0.39], "VBP": set(), "S": {}}

    # lay taps and rails across the bank
    tap(sheet, "ntap", left, right, -0.5, "VDD")
    tap(sheet, "ptap", left, right, TAP_LOW, "VSS")
    tap(sheet, "ptap", left, right, TAP_HIGH, "VSS")
    top_pmos = PMOS_Y + 3 * PITCH + DRIVER_W
    sheet.box("NWell", left - 1.0, -1.5, right + 1.0, top_pmos + 1.0)
    # cover every PMOS row with one pSD area, because the rows' own implants sit closer than pSD.b allows
    sheet.box("pSD", left, PMOS_Y - 0.45, right, top_pmos + 0.45)
    sheet.box("ThickGateOx", left - 1.5, -2.0, right + 1.5, SWITCH_Y + SWITCH_W / SWITCH_NG + 1.0)

    for bit in range(BITS):
        bit_slice(sheet, bit, bit * SLICE, rails)

    # run the VBP rail across the bank
    for rail_y in sorted(rails["VBP"]):
        sheet.lane("VBP", left + 0.23, rail_y - LANE / 2, right - 0.23, rail_y + LANE / 2)

    # place the segments in one row between dummies, and drop each node to its lane
    body = BODY_Y
    head_y = body - SEGMENT_W / 2
    for slot in range(-1, BITS + 1):
        x = slot * SLICE + 1.2
        sheet.pcell("rppd", {"w": f"{SEGMENT_W:g}u", "l": f"{SEGMENT_L:g}u", "b": "0"}, x, body, rotation=3)
        if slot in (-1, BITS):
            for hx in (x - 0.28, x + SEGMENT_L + 0.28):
                sheet.box("Metal1", hx - 0.15, TAP_HIGH + 0.39, hx + 0.15, head_y + 0.45)
    for node in range(BITS + 1):
        drop = node * SLICE + 0.05
        upper = node * SLICE + 1.2 - 0.28 if node < BITS else drop
        lower = (node - 1) * SLICE + 1.2 + SEGMENT_L + 0.28 if node > 0 else drop
        sheet.box("Metal1", min(lower, drop) - 0.15, head_y - 0.45, max(upper, drop) + 0.15, head_y + 0.45)
        name = f"S{node}"
        sheet.box("Metal1", drop - 0.15, node_lane(name), drop + 0.15, head_y)
        sheet.via(1, drop, node_lane(name))
        rails["S"].setdefault(name, []).append(drop)

    # place Ra after the right-hand dummy, fed from the last node's lane
    ra_x = (BITS + 1) * SLICE + 1.2
    ra_y = body - SEGMENT_W / 2 + RA_W / 2
    ra_head = ra_y - RA_W / 2
    sheet.pcell("rsil", {"w": f"{RA_W:g}u", "l": f"{RA_L:g}u"}, ra_x, ra_y, rotation=3)
    last = f"S{BITS}"
    sheet.box("Metal1", ra_x - 0.35, node_lane(last), ra_x - 0.05, ra_head)
    sheet.via(1, ra_x - 0.2, node_lane(last))
    rails["S"][last].append(ra_x - 0.2)
    for name, xs in rails["S"].items():
        lane_y = node_lane(name)
        sheet.lane(name, min(xs) - PAD / 2, lane_y - LANE / 2, max(xs) + PAD / 2, lane_y + LANE / 2)

    # label the ports
    sheet.label("Metal1", -0.1, body - 1.0, 0.2, body + 0.6, "Y")
    end = ra_x + RA_L + 0.2
    sheet.label("Metal1", end - 0.13, ra_head - 0.23, end + 0.6, ra_head + 0.23, "X")
    for net, rail_y in (("VDD", 0.0), ("VSS", TAP_LOW + 0.39), ("VBP", min(rails["VBP"]))):
        sheet.label("Metal2", left + 0.3, rail_y - 0.15, left + 0.8, rail_y + 0.15, net)
    sheet.write(f"{OUTPUT}/req_bank.gds")


# Miller capacitor

def miller_cap():
    sheet = Sheet("miller_cap")
    sheet.pcell("cmim", {"w": f"{CC_W:g}u", "l": f"{CC_L:g}u"}, 0.0, 0.0)
    sheet.label("TopMetal1", CC_W / 2 - 1.0, CC_W / 2 - 1.0, CC_W / 2 + 1.0, CC_W / 2 + 1.0, "Y")
    sheet.box("Metal5", -2.6, CC_L / 2 - 2.0, -0.6, CC_L / 2 + 2.0)
    sheet.label("Metal5", -2.4, CC_L / 2 - 0.5, -1.4, CC_L / 2 + 0.5, "OUT")
    # tie a substrate tap to VSS, so that the plates' parasitics reach the VSS port
    sheet.pcell("ptap1", {"w": "4u", "l": "0.78u"}, 0.0, -4.0)
    sheet.label("Metal1", 0.5, -3.85, 1.5, -3.35, "VSS")
    sheet.write(f"{OUTPUT}/miller_cap.gds")


input_stage()
req_bank()
miller_cap()
