import sys
from pathlib import Path

import klayout.db as db

# DEVICE SIZES
# name: (total W, L, fingers), in um. Split devices share their fingers between the halves.
DEVICES = {
    "XMS": (13.5, 0.5, 4),  # starving source, two halves of two fingers
    "XMK": (8.8, 0.5, 2),  # starving sink, two halves of one finger
    "XMPA": (3.0, 0.35, 2),  # forward inverter, both sides of a stage
    "XMNA": (1.5, 0.15, 2),
    "XMQA": (1.2, 0.35, 1),  # keeper, both sides of a stage
    "XMRA": (0.6, 0.15, 1),
    "XMU": (0.42, 0.35, 1),
    "XMV": (0.42, 0.15, 1),
    "XMY": (1.68, 0.35, 1),  # also XMG
    "XMZ": (0.84, 0.15, 1),  # also XMH
    "XMPD": (6.0, 0.5, 2),
    "XMPB": (6.0, 0.5, 2),
    "XMND": (4.5, 0.5, 2),
    "XRD": (0.35, 20.0, 1),
    "XRPD": (1.41, 1.5, 1),
}

# V-TO-I ROWS
# name: (total W, L, fingers, low Vt, stripe nets from the left, gate net). Matched pairs sit side by side.
NMOS_ROW = [
    ("XMFP", 4.0, 1.0, 2, True, ["sp", "xp", "sp"], "vctlp"),
    ("XMFN", 0.5, 1.0, 1, True, ["sn", "xn"], "vctln"),
    ("XMVD", 8.0, 1.0, 4, True, ["vs", "vo", "vs", "vo", "vs"], "vo"),
    ("XMVC", 7.0, 1.0, 4, True, ["vss", "vpd", "vss", "vpd", "vss"], "vo"),
    ("XMW0", 0.42, 0.15, 1, False, ["ts0", "vpd"], "trim0"),
    ("XMW1", 0.84, 0.15, 1, False, ["ts1", "vpd"], "trim1"),
    ("XMW2", 1.0, 0.15, 1, False, ["ts2", "vpd"], "trim2"),
]
PMOS_ROW = [
    ("XMGP", 4.0, 1.0, 2, True, ["vdd", "sp", "vdd"], "xp"),
    ("XMOP", 4.0, 1.0, 2, True, ["vdd", "vo", "vdd"], "xp"),
    ("XMGN", 4.0, 1.0, 2, True, ["vdd", "sn", "vdd"], "xn"),
    ("XMIP", 4.4, 2.0, 2, True, ["vdd", "xp", "vdd"], "ib"),
    ("XMIB", 4.4, 2.0, 2, True, ["vdd", "ib", "vdd"], "ib"),
    ("XMIN", 0.55, 2.0, 1, True, ["vdd", "xn"], "ib"),
]
PORT_GATES = {"vctlp", "vctln", "trim0", "trim1", "trim2"}
# Mirrors of ibias at l = 1 are rows of drain pairs, one letter a pair: B is XMB, P XMTP, N XMTN, I XMDI, F XMF,
# 0 to 2 XMD0 to XMD2. The tails take three rows, each symmetric about its middle.
MIRROR_L = 1.0
TAIL_FINGER, TAIL_PAIRS = 0.55, ["PBNPIBP" + "N" + "PBIPNBP", "NPBPNP" + "B" + "PNPBPN", "PBNIBP" + "PBINBP"]
TRIM_FINGER, TRIM_PAIRS = 0.665, "B2B1F2B" + "0" + "B2F1B2B"

# LAYERS
NWELL, DIFF, TAP, POLY, LICON, LI, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, NSDM, PSDM, LVTN, NPC = (68, 20), (68, 44), (69, 20), (93, 44), (94, 20), (125, 44), (95, 20)
RPM, POLYRES = (86, 20), (66, 13)
TEXT = {MET1: (68, 5), MET2: (69, 5)}

# RULES
CUT, CUT_PITCH = 0.17, 0.34
END = 0.145  # stripe centre to the end of a diffusion
SD = 0.29  # contacted diffusion between two gates
PITCH = 0.46  # metal 1 tracks
BUS_PITCH = 0.85  # ring node tracks: closer adds coupling between nodes, wider lengthens every stripe across them
TRACK = 0.23
RAIL = 0.48
GAP = 0.6  # between the last stripe of one device and the first of the next
SPINE = 0.6


def snap(value):
    return round(value / 0.005) * 0.005


class Sheet:
    def __init__(self, cell):
        self.cell, self.layout = cell, cell.layout()
        self.rails = set()

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(name, snap(x), snap(y)))

    # WIRES
    def li(self, x, y1, y2):
        self.rect(LI, x - CUT / 2, y1, x + CUT / 2, y2)

    def mcon(self, x, y):
        self.rect(MCON, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        self.rect(MET1, x - 0.145, y - 0.115, x + 0.145, y + 0.115)

    def via(self, x, y):
        self.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect(MET1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.rect(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def track(self, y, x1, x2, width=TRACK):
        self.rect(MET1, x1, y - width / 2, x2, y + width / 2)

    def riser(self, x, y1, y2):
        self.rect(MET2, x - 0.13, y1, x + 0.13, y2)

    def tie(self, x, y_from, y_to):
        """Carry a stripe on li from y_from to the track at y_to, and contact it there; a tap rail is met on its li."""
        self.li(x, min(y_from, y_to - CUT / 2), max(y_from, y_to + CUT / 2))
        if snap(y_to) not in self.rails:
            self.mcon(x, y_to)

    # DEVICES
    def mos(self, xs, w, l, edge, up, groups=None):
        """Gates between stripe centres xs, diffusion from edge up or down, gate bars on the side of edge.

        groups are (gate indices, contact positions) for each bar; the default is one bar contacted at xs[0].
        Returns the li extent of the stripes and the far end of the gate contacts.
        """
        order = sorted(xs)
        assert all(b - a >= SD + l - 1e-6 for a, b in zip(order, order[1:])), "gate pitch too small"
        y1, y2 = (edge, edge + w) if up else (edge - w, edge)
        self.rect(DIFF, order[0] - END, y1, order[-1] + END, y2)
        count = max(1, int((w - 0.16 - CUT) / CUT_PITCH + 1e-6) + 1)
        span = count * CUT_PITCH - CUT
        first = snap(y1 + (w - span) / 2)
        for x in xs:
            for n in range(count):
                self.rect(LICON, x - CUT / 2, first + n * CUT_PITCH, x + CUT / 2, first + n * CUT_PITCH + CUT)
            self.li(x, first - 0.08, first + span + 0.08)
        side = -1 if up else 1
        inner, outer = edge + side * 0.2, edge + side * 0.53
        far = y2 + 0.13 if up else y1 - 0.13
        gates = [(snap((a + b) / 2 - l / 2), snap((a + b) / 2 + l / 2)) for a, b in zip(order, order[1:])]
        for left, right in gates:
            self.rect(POLY, left, inner, right, far)
        for members, contacts in groups or [(range(len(gates)), [xs[0]])]:
            left = min([gates[n][0] for n in members] + [x - 0.135 for x in contacts])
            right = max([gates[n][1] for n in members] + [x + 0.135 for x in contacts])
            self.rect(POLY, left, inner, right, outer)
            low, high = sorted((inner + side * 0.08, outer - side * 0.08))
            for x in contacts:
                self.rect(LICON, x - CUT / 2, low, x + CUT / 2, high)
                self.li(x, min(inner, outer), max(inner, outer))
            self.rect(NPC, min(contacts) - 0.185, low - 0.1, max(contacts) + 0.185, high + 0.1)
        return {"li": (first - 0.08, first + span + 0.08), "gate": outer, "diff": (y1, y2)}

    def tap(self, x1, x2, y):
        """A tap strip centred on y, with li along it and a supply rail on metal 1."""
        self.rect(TAP, x1, y - 0.205, x2, y + 0.205)
        count = int((x2 - x1 - 0.24 - CUT) / CUT_PITCH) + 1
        start = snap((x1 + x2) / 2 - (count * CUT_PITCH - CUT) / 2)
        for n in range(count):
            self.rect(LICON, start + n * CUT_PITCH, y - CUT / 2, start + n * CUT_PITCH + CUT, y + CUT / 2)
        self.rect(LI, start - 0.08, y - CUT / 2, start + (count - 1) * CUT_PITCH + CUT + 0.08, y + CUT / 2)
        for n in range(0, count, 3):
            self.rect(MCON, start + n * CUT_PITCH, y - CUT / 2, start + n * CUT_PITCH + CUT, y + CUT / 2)
        self.track(y, x1, x2, RAIL)

    def resistor(self, x, y, w, l):
        """A res_high_po body of length l from x, between two heads of 2.16 um, centred on y; returns the head contact centres."""
        head = 2.16
        total = l - 0.16 + 2 * head
        self.rect(POLY, x, y - w / 2, x + total, y + w / 2)
        self.rect(POLYRES, x + head - 0.08, y - w / 2, x + total - head + 0.08, y + w / 2)
        self.rect(RPM, x - 0.2, y - w / 2 - 0.46, x + total + 0.2, y + w / 2 + 0.46)
        self.rect(PSDM, x - 0.125, y - w / 2 - 0.125, x + total + 0.125, y + w / 2 + 0.125)
        self.rect(NPC, x - 0.095, y - w / 2 - 0.095, x + total + 0.095, y + w / 2 + 0.095)
        ends = []
        for start in (x + 0.08, x + total - 2.08):
            self.rect(LICON, start, y - 0.095, start + 2.0, y + 0.095)
            self.rect(LI, start - 0.08, y - 0.095, start + 2.08, y + 0.095)
            ends.append(start + 1.0)
        return ends


# RING SLOT
# A slot is one side of a stage: its half of the starving pair, forward inverter and keeper. The buffer of the node
# that it drives sits above it, in the buffer row. Columns are (name, P device, N device), each P over its N, gates aligned.
SLOT = [("K", "XMQA", "XMRA"), ("F", "XMPA", "XMNA"), ("S", "XMS", "XMK")]
BUFFER = [("U", "XMU", "XMV"), ("Y", "XMY", "XMZ"), ("G", "XMY", "XMZ")]
HALVES = {"XMS", "XMK", "XMPD", "XMPB", "XMND"}


def fingers(name):
    width, length, count = DEVICES[name]
    count //= 2 if name in HALVES else 1
    return snap(width / (count * (2 if name in HALVES else 1))), length, count


def sum_width(columns):
    return place(columns, 0.0, False)[1]


def place(columns, x, mirror):
    """Stripe centres of each column from x, s0 first; mirrored columns run right to left."""
    sizes = []
    for name, *devices in columns:
        shapes = [fingers(device) for device in devices if device]
        sizes.append((name, max(count for _, _, count in shapes) + 1, SD + max(length for _, length, _ in shapes)))
    width = sum((stripes - 1) * pitch for _, stripes, pitch in sizes) + GAP * (len(sizes) - 1)
    found, at = {}, 0.0
    for name, stripes, pitch in sizes:
        xs = [snap(at + n * pitch) for n in range(stripes)]
        found[name] = [snap(x + width - value) if mirror else snap(x + value) for value in xs]
        at += (stripes - 1) * pitch + GAP
    return found, width


# STAGES
# Stage k turns its A input into its A output and its B input into its B output; the keeper of each side takes the other output.
STAGES = {1: ("n0", "n5", "n4", "n1"), 2: ("n5", "n2", "n1", "n6"), 3: ("n2", "n7", "n6", "n3"), 4: ("n7", "n4", "n3", "n0")}
ORDER = ["1A", "2A", "3A", "4A", "4B", "3B", "2B", "1B"]
NODES = ["n0", "n1", "n2", "n3", "n4", "n5", "n6", "n7"]


def side_nets(half):
    a_in, a_out, b_in, b_out = STAGES[int(half[0])]
    return (a_in, a_out, b_out) if half[1] == "A" else (b_in, b_out, a_out)


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("reaq_vco")
    s = Sheet(top)

    # SPINE
    # Vertical metal 2 on the left joins the bias rows and the ring supplies.
    spine_nets = ["vss", "vdd", "vpd", "ibias", "sp", "sn", "ts0", "ts1", "ts2", "xp", "xn", "ib", "vo", "vs"]
    spine = {net: 0.5 + n * SPINE for n, net in enumerate(spine_nets)}
    joins = {net: [] for net in spine_nets}

    def to_spine(net, y, x_end):
        s.track(y, spine[net] - 0.16, x_end)
        s.via(spine[net], y)
        joins[net].append(y)

    x0 = spine[spine_nets[-1]] + 1.4

    # RING COLUMNS
    ends = [("B", "XMPB", None), ("D", "XMPD", "XMND")]
    dummy = [("F", "XMPA", "XMNA")]
    layout_order = []
    x = x0
    for group, mirror, tag in [(ends, False, "endL"), (dummy, False, "dumL")] + [(SLOT, n >= 4, half) for n, half in enumerate(ORDER)] \
            + [(dummy, True, "dumR"), (ends, True, "endR")]:
        found, width = place(group, x, mirror)
        layout_order.append((tag, found, mirror))
        x += width + GAP
    ring_right = x - GAP

    def heights(side):
        names = [device for group in (ends, dummy, SLOT) for _, *pair in group for device in [pair[side]] if device]
        return max(fingers(name)[0] for name in names)

    high_p, high_n = heights(0), heights(1)

    # RING LEVELS
    # From the N diffusion tops at y_n: ten tracks between the rows, then pt and nb tracks outside them.
    y_n = 0.0
    y_t = {}
    y = y_n + 0.73
    for name in ["vgn"] + NODES[::-1] + ["vpd"]:
        y_t[name] = snap(y)
        y += BUS_PITCH
    y_p = y_t["vpd"] + 0.73
    y_pt = {k: y_p + high_p + 0.55 + (4 - k) * PITCH for k in range(1, 5)}
    y_ntap = y_pt[1] + 0.6
    y_nb = {k: y_n - high_n - 0.55 - (4 - k) * PITCH for k in range(1, 5)}
    y_ptap = y_nb[1] - 0.6

    # BUFFER LEVELS
    # The buffer P row hangs from the ring's vdd rail, its N row stands under a vss rail of its own.
    buffer_p = max(fingers(p_name)[0] for _, p_name, _ in BUFFER)
    buffer_n = max(fingers(n_name)[0] for _, _, n_name in BUFFER)
    y_bp = y_ntap + 0.6 + buffer_p
    y_b = {name: snap(y_bp + 0.73 + n * PITCH) for n, name in enumerate(["in", "m", "ph", "cc"])}
    y_bn = y_b["cc"] + 0.73
    y_btap = y_bn + buffer_n + 0.6
    s.rails |= {snap(y_ntap), snap(y_ptap), snap(y_btap)}

    # RING DEVICES
    span = {}
    for tag, found, mirror in layout_order:
        if tag.startswith("end"):
            b, d = found["B"], found["D"]
            width, length, _ = fingers("XMPB")
            info = s.mos(b, width, length, y_p, True)
            s.tie(b[0], info["li"][1], y_ntap)
            s.tie(b[0], info["gate"], y_t["vpd"])
            s.tie(b[1], info["li"][0], y_t["vgn"])
            width, length, _ = fingers("XMPD")
            info = s.mos(d, width, length, y_p, True)
            s.tie(d[0], info["li"][1], y_ntap)
            s.tie(d[0], info["gate"], y_t["vpd"])
            s.tie(d[1], info["li"][0], y_t["vpd"])
            width, length, _ = fingers("XMND")
            info = s.mos(d, width, length, y_n, False)
            s.tie(d[0], info["li"][0], y_ptap)
            s.tie(d[0], info["gate"], y_t["vgn"])
            s.tie(d[1], info["li"][1], y_t["vgn"])
            span.setdefault("vgn", []).extend([b[1], d[0], d[1]])
            span.setdefault("vpd", []).extend(b + d)
            continue
        if tag.startswith("dum"):
            xs = found["F"]
            width, length, _ = fingers("XMPA")
            info = s.mos(xs, width, length, y_p, True)
            s.li(xs[0], info["gate"], info["li"][1])
            for x in xs:
                s.tie(x, info["li"][1], y_ntap)
            width, length, _ = fingers("XMNA")
            info = s.mos(xs, width, length, y_n, False)
            s.li(xs[0], info["li"][0], info["gate"])
            for x in xs:
                s.tie(x, info["li"][0], y_ptap)
            continue
        stage = int(tag[0])
        node_in, node_out, node_keep = side_nets(tag)
        buffer = NODES.index(node_out)
        pt, nb = y_pt[stage], y_nb[stage]

        # starving source and sink
        xs = found["S"]
        width, length, count = fingers("XMS")
        info = s.mos(xs, width, length, y_p, True)
        for n, x in enumerate(xs):
            s.tie(x, info["li"][1], pt if n % 2 else y_ntap)
        s.tie(xs[0], info["gate"], y_t["vpd"])
        width, length, count = fingers("XMK")
        ks = xs[:count + 1]
        info = s.mos(ks, width, length, y_n, False)
        for n, x in enumerate(ks):
            s.tie(x, info["li"][0], nb if n % 2 else y_ptap)
        s.tie(ks[0], info["gate"], y_t["vgn"])
        span.setdefault("vpd", []).append(xs[0])
        span.setdefault("vgn", []).append(ks[0])
        span.setdefault(f"pt{stage}", []).extend(xs)
        span.setdefault(f"nb{stage}", []).extend(ks)

        # inverters: outer stripes to pt and nb, inner stripes cross to the N drain, gates joined on li at s0
        for column, p_name, n_name, gate in [("F", "XMPA", "XMNA", node_in), ("K", "XMQA", "XMRA", node_keep)]:
            xs = found[column]
            width, length, _ = fingers(p_name)
            upper = s.mos(xs, width, length, y_p, True)
            width, length, _ = fingers(n_name)
            lower = s.mos(xs, width, length, y_n, False)
            for n, x in enumerate(xs):
                if n % 2:
                    s.li(x, lower["li"][1], upper["li"][0])
                    s.mcon(x, y_t[node_out])
                else:
                    s.tie(x, upper["li"][1], pt)
                    s.tie(x, lower["li"][0], nb)
            s.li(xs[0], lower["gate"], upper["gate"])
            s.mcon(xs[0], y_t[gate])
            span.setdefault(f"pt{stage}", []).extend(xs)
            span.setdefault(f"nb{stage}", []).extend(xs)
        span.setdefault("slots", []).extend(found["S"] + found["K"])

        # node buffer, fed by a stub over the keeper's drain that crosses every node track
        stub = found["K"][1]
        cells, width = place(BUFFER, stub - (sum_width(BUFFER) if mirror else 0), mirror)
        assert abs(cells["U"][0] - stub) < 1e-6
        s.via(stub, y_t[node_out])
        s.riser(stub, y_t[NODES[-1]] - 0.16, y_b["in"] + 0.16)
        s.via(stub, y_b["in"])
        s.mcon(stub, y_b["in"])
        crossing = {}
        for column, p_name, n_name, inner, gate in [("U", "XMU", "XMV", "m", "in"), ("Y", "XMY", "XMZ", "ph", "m"),
                                                    ("G", "XMY", "XMZ", "cc", "m")]:
            xs = cells[column]
            width, length, _ = fingers(p_name)
            upper = s.mos(xs, width, length, y_bp, False)
            width, length, _ = fingers(n_name)
            lower = s.mos(xs, width, length, y_bn, True)
            for n, x in enumerate(xs):
                if n % 2:
                    s.li(x, upper["li"][1], lower["li"][0])
                    crossing[column] = x
                    if inner == "m":
                        s.mcon(x, y_b["m"])
                else:
                    s.tie(x, upper["li"][0], y_ntap)
                    s.tie(x, lower["li"][1], y_btap)
            s.li(xs[0], upper["gate"], lower["gate"])
            if gate == "m":
                s.mcon(xs[0], y_b["m"])
        local = [crossing["U"], cells["Y"][0], cells["G"][0]]
        s.track(y_b["m"], min(local) - 0.2, max(local) + 0.2)
        for column, level, name in [("Y", "ph", f"ph{buffer}"), ("G", "cc", {0: "cclk0", 4: "cclk4"}.get(buffer))]:
            x = crossing[column]
            s.mcon(x, y_b[level])
            s.via(x, y_b[level])
            s.riser(x, y_b[level] - 0.16, y_btap + 1.2)
            if name:
                s.text(MET2, name, x, y_btap + 1.0)
        span.setdefault("buffers", []).extend(cells["U"] + cells["G"])

    # RING TRACKS
    left, right = min(span["slots"]) - 0.3, max(span["slots"]) + 0.3
    for node in NODES:
        s.track(y_t[node], left, right)
    s.track(y_t["vgn"], min(span["vgn"]) - 0.2, max(span["vgn"]) + 0.2)
    for k in range(1, 5):
        s.track(y_pt[k], min(span[f"pt{k}"]) - 0.2, max(span[f"pt{k}"]) + 0.2)
        s.track(y_nb[k], min(span[f"nb{k}"]) - 0.2, max(span[f"nb{k}"]) + 0.2)
    to_spine("vpd", y_t["vpd"], max(span["vpd"]) + 0.2)
    ring_left = x0 - 0.5
    s.tap(ring_left, ring_right + 0.5, y_ntap)
    s.tap(ring_left, ring_right + 0.5, y_ptap)
    s.tap(ring_left, ring_right + 0.5, y_btap)
    to_spine("vdd", y_ntap, ring_left)
    to_spine("vss", y_ptap, ring_left)
    to_spine("vss", y_btap, ring_left)
    s.text(MET1, "vdd", ring_right, y_ntap)

    # WELLS AND IMPLANTS
    left, right = min(span["buffers"]) - 0.6, max(span["buffers"]) + 0.6
    s.rect(NWELL, ring_left - 0.4, (y_p + y_n) / 2, ring_right + 0.9, y_bp + 1.2)
    s.rect(LVTN, x0 - 0.4, y_p - 0.3, ring_right + 0.4, y_p + high_p + 0.3)
    s.rect(PSDM, x0 - 0.4, y_p - 0.3, ring_right + 0.4, y_p + high_p + 0.3)
    s.rect(NSDM, x0 - 0.4, y_n - high_n - 0.3, ring_right + 0.4, y_n + 0.3)
    s.rect(LVTN, left, y_bp - buffer_p - 0.2, right, y_bp + 0.3)
    s.rect(PSDM, left, y_bp - buffer_p - 0.2, right, y_bp + 0.3)
    s.rect(NSDM, left, y_bn - 0.3, right, y_bn + buffer_n + 0.3)
    s.rect(NSDM, ring_left - 0.2, y_ntap - 0.33, ring_right + 0.7, y_ntap + 0.33)
    s.rect(PSDM, ring_left - 0.2, y_ptap - 0.33, ring_right + 0.7, y_ptap + 0.33)
    s.rect(PSDM, ring_left - 0.2, y_btap - 0.33, ring_right + 0.7, y_btap + 0.33)

    # MIRROR ROWS
    def mirror_row(y_top, finger, pairs, nets, drains, shift=0):
        """Drain pairs between vss sources at l = 1, a dummy gate at each end; returns the y below the row's tap."""
        pitch = SD + MIRROR_L
        count = 2 * len(pairs) + 3
        xs = [snap(x0 + (n + shift) * pitch) for n in range(count)]
        edge = y_top - 0.73 - 0.73
        gate_y = edge + 0.73
        groups = [([0], [xs[0]]), ([count - 2], [xs[-1]]), (range(1, count - 2), xs[3:count - 3:2])]
        info = s.mos(xs, finger, MIRROR_L, edge, False, groups)
        level = {net: edge - finger - 0.55 - n * PITCH for n, net in enumerate(drains)}
        tap_y = edge - finger - 0.55 - len(drains) * PITCH - 0.14
        s.rails.add(snap(tap_y))
        for end in (0, count - 1):
            s.li(xs[end], info["li"][1], info["gate"])
        for n, x in enumerate(xs):
            if 2 <= n < count - 2 and n % 2 == 0:
                s.tie(x, info["li"][0], level[nets[pairs[n // 2 - 1]]])
            else:
                s.tie(x, info["li"][0], tap_y)
        for x in xs[3:count - 3:2]:
            s.tie(x, info["gate"], gate_y)
        s.rect(NSDM, xs[0] - 0.4, edge - finger - 0.3, xs[-1] + 0.4, edge + 0.3)
        to_spine("ibias", gate_y, xs[-1])
        for net, y in level.items():
            to_spine(net, y, xs[-1] + 0.2)
        s.tap(x0 - 0.5, xs[-1] + 0.5, tap_y)
        s.rect(PSDM, x0 - 0.7, tap_y - 0.33, xs[-1] + 0.7, tap_y + 0.33)
        to_spine("vss", tap_y, x0 - 0.5)
        return tap_y - 0.205

    bottom = y_ptap - 0.205
    widest = max(map(len, TAIL_PAIRS))
    for pairs in TAIL_PAIRS:
        bottom = mirror_row(bottom - 0.4, TAIL_FINGER, pairs, {"P": "sp", "N": "sn", "B": "ibias", "I": "ib"}, ["sp", "sn", "ibias", "ib"], widest - len(pairs))
    bottom = mirror_row(bottom - 0.4, TRIM_FINGER, TRIM_PAIRS, {"B": "ibias", "F": "vpd", "0": "ts0", "1": "ts1", "2": "ts2"},
                        ["ibias", "vpd", "ts0", "ts1", "ts2"])

    # V-TO-I ROWS
    def device_row(devices, top, pmos):
        """One row of devices hanging from top: gate tracks above, diffusion tracks below, then a tap rail."""
        gates = list(dict.fromkeys(gate for *_, gate in devices))
        wires = list(dict.fromkeys(net for *_, nets, _ in devices for net in nets))
        edge = top - 0.53 - len(gates) * PITCH
        gate_y = {net: edge + 0.73 + n * PITCH for n, net in enumerate(gates)}
        high = max(width / count for _, width, _, count, *_ in devices)
        level = {net: edge - high - 0.55 - n * PITCH for n, net in enumerate(wires)}
        tap_y = edge - high - 0.55 - len(wires) * PITCH - 0.14
        s.rails.add(snap(tap_y))
        x = x0
        for name, width, length, count, low_vt, nets, gate in devices:
            xs = [snap(x + n * (SD + length)) for n in range(count + 1)]
            info = s.mos(xs, snap(width / count), length, edge, False)
            for stripe, net in zip(xs, nets):
                s.tie(stripe, info["li"][0], level[net])
            s.tie(xs[0], info["gate"], gate_y[gate])
            implant = PSDM if pmos else NSDM
            s.rect(implant, xs[0] - 0.4, edge - width / count - 0.3, xs[-1] + 0.4, edge + 0.3)
            if low_vt:
                s.rect(LVTN, xs[0] - 0.4, edge - width / count - 0.3, xs[-1] + 0.4, edge + 0.3)
            x = xs[-1] + (GAP if low_vt == devices[min(devices.index((name, width, length, count, low_vt, nets, gate)) + 1,
                                                                   len(devices) - 1)][4] else 2.0)
        right = x - GAP
        for net, y in gate_y.items():
            s.track(y, x0 - 0.2, right + 1.0)
            if net in PORT_GATES:
                s.text(MET1, net, right + 0.8, y)
        for net, y in level.items():
            to_spine(net, y, right + 0.2)
        for net, y in gate_y.items():
            if net not in PORT_GATES:
                to_spine(net, y, x0 - 0.2)
        s.tap(x0 - 0.5, right + 0.5, tap_y)
        s.rect(NSDM if pmos else PSDM, x0 - 0.7, tap_y - 0.33, right + 0.7, tap_y + 0.33)
        to_spine("vdd" if pmos else "vss", tap_y, x0 - 0.5)
        if pmos:
            s.rect(NWELL, x0 - 1.0, tap_y - 0.6, right + 1.2, edge + 0.75)
        return edge, tap_y, right

    _, tap_y, _ = device_row(NMOS_ROW, bottom - 0.4, False)
    edge, tap_y, _ = device_row(PMOS_ROW, tap_y - 0.205 - 1.2, True)

    # RESISTORS
    # name, nets of its two heads, drop of the second head's contact, y below the row above
    y = tap_y - 0.205 - 2.5
    for name, nets, drop, gap in [("XRD", ("sp", "sn"), 1.0, 0.0), ("XRPD", ("vs", "vss"), 1.2, 3.5)]:
        width, length, _ = DEVICES[name]
        y -= gap
        ends = s.resistor(x0 + 1.0, y, width, length)
        s.mcon(ends[0], y)
        to_spine(nets[0], y, ends[0])
        s.li(ends[1], y - drop - CUT / 2, y)
        s.mcon(ends[1], y - drop)
        to_spine(nets[1], y - drop, ends[1])

    # SPINE RISERS
    for net, places in joins.items():
        s.riser(spine[net], min(places) - 0.16, max(places) + 0.16)
    s.text(MET2, "ibias", spine["ibias"], joins["ibias"][0])
    s.text(MET2, "vss", spine["vss"], joins["vss"][0])

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


if __name__ == "__main__":
    draw(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/reaq_vco.gds"))
