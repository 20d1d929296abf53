# ============================================================================
# dco.py  DCO layout from spice/dco.spice, kit PCells
# ============================================================================
import math
import os
import re
import sys

PDK_KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(PDK_KLAYOUT, "python"))
sys.path.append(os.path.join(PDK_KLAYOUT, "python", "pycell4klayout-api", "source", "python"))

import pya
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

NETLIST = "spice/dco.spice"
GDS     = "build/layout/dco.gds"
DRAWN   = "build/layout/dco.spice"   # the schematic less its wire loads, for LVS
PNG     = "doc/dco_layout.png"
TOP     = "dco"

# ----------------------------------------------------------------------------
# layers
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0),    "GatPoly": (5, 0),   "Cont": (6, 0),     "pSD": (14, 0),
    "NWell": (31, 0),   "Metal1": (8, 0),    "Via1": (19, 0),    "Metal2": (10, 0),
    "Via2": (29, 0),    "Metal3": (30, 0),   "Via3": (49, 0),    "Metal4": (50, 0),
    "Via4": (66, 0),    "Metal5": (67, 0),   "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}

# ----------------------------------------------------------------------------
# rules used by the hand routing (um)
# ----------------------------------------------------------------------------
GRID        = 0.005
ROW_SPACE   = 0.40     # between units in a row
TAP_SPACE   = 0.70     # around a well or substrate tie
TAP_EVERY   = 34.0     # LU.a, LU.b: a tie within 20 um of every device, ties on both sides
TAP_PIECE   = 18.0     # widest unit between two ties
TRACK_PITCH = 0.54     # M2 channel tracks, 0.29 wide (M2.e)
TRACK_W     = 0.29
POWER_W     = 0.80     # vdd and vss tracks
STUB_W      = 0.29     # M1 stubs from the bars into the channel
SPINE_W     = 0.30     # M3 spines, one a net, left of the rows
POWER_SPINE = 2.00
SPINE_SPACE = 0.60     # wider than the rule, against coupling between spines
RING_SPACE  = 0.70     # tracks beside the ring and its output buffer, against coupling
CHANNEL_MIN = 1.60     # keeps NWell of one row clear of the next row's n+ Activ
ROW_WIDTH   = 400.0    # rows of the matched arrays
MISC_WIDTH  = 400.0    # rows of the other devices
RES_SEGMENT = 100.0    # longest rppd segment, the rest in series
RES_PITCH   = 1.60
MIM_SIDE    = 75.0     # MIM.g
POWER       = ("vdd", "vss")


def snap(value):
    return round(value / GRID) * GRID


# ----------------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------------
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumk])?", text.strip().lower())
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_netlist(path):
    lines, ports, devices = [], [], []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
            continue
        if not words[0].upper().startswith("X"):
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        params = {k.lower(): v for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
        model, nets = nodes[-1], nodes[:-1]
        device = {"name": words[0][1:], "model": model, "nets": nets,
                  "m": int(number(params.get("m", "1")))}
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            device.update(kind=model[-4:], w=number(params["w"]) * 1e6, l=number(params["l"]) * 1e6,
                          ng=int(number(params.get("ng", "1"))))
        elif model == "rppd":
            device.update(kind="rppd", w=number(params["w"]) * 1e6, l=number(params["l"]) * 1e6)
        elif model == "cap_cmim":
            device.update(kind="cmim", w=number(params["w"]) * 1e6, l=number(params["l"]) * 1e6)
        elif model == "cparasitic":
            continue  # schematic wire load, the drawn wires replace it
        else:
            raise SystemExit(f"dco.py: no layout rule for model {model} ({words[0]})")
        devices.append(device)
    if not ports:
        raise SystemExit(f"dco.py: no .subckt line in {path}")
    return ports, devices


# ----------------------------------------------------------------------------
# drawing helpers
# ----------------------------------------------------------------------------
class Canvas:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.index = {name: self.layout.layer(*ln) for name, ln in LAYERS.items()}
        self.units = {}

    def box(self, cell, layer, x0, y0, x1, y1):
        cell.shapes(self.index[layer]).insert(
            pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def place(self, cell, x, y):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))

    def pcell(self, name, params):
        return self.layout.create_cell(name, "SG13_dev", params)

    def via(self, cell, layer, x, y, size, lower, upper, lower_enc, upper_enc):
        half = size / 2
        self.box(cell, layer, x - half, y - half, x + half, y + half)
        if lower:
            self.box(cell, lower, x - half - lower_enc, y - half - lower_enc, x + half + lower_enc, y + half + lower_enc)
        if upper:
            self.box(cell, upper, x - half - upper_enc, y - half - upper_enc, x + half + upper_enc, y + half + upper_enc)

    def stack(self, cell, x, y, low, high, pad=0.5):
        # square pads and one via per cut from metal `low` up to metal `high` (1..5)
        for level in range(low, high):
            lower, upper = f"Metal{level}", f"Metal{level + 1}"
            self.box(cell, lower, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
            self.box(cell, upper, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
            self.via(cell, f"Via{level}", x, y, 0.19, None, None, 0, 0)


def shapes_of(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    boxes = {(s.dbox.left, s.dbox.bottom, s.dbox.right, s.dbox.top) for s in cell.each_shape(index) if s.is_box()}
    return sorted(boxes)


# ----------------------------------------------------------------------------
# units: one PCell with its gate bar, pad and source and drain bars
# ----------------------------------------------------------------------------
def mos_unit(canvas, kind, finger_w, length, fingers):
    key = (kind, round(finger_w, 4), round(length, 4), fingers)
    if key in canvas.units:
        return canvas.units[key]
    layout = canvas.layout
    cell = layout.create_cell(f"{kind}_{len(canvas.units)}")
    device = canvas.pcell(kind, {"w": f"{finger_w * fingers:.4f}u", "l": f"{length:.4f}u", "ng": str(fingers)})
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))

    strips = [s for s in shapes_of(layout, device, "Metal1")]
    strips = sorted({(round(s[0], 3), s[1], round(s[2], 3), s[3]) for s in strips})
    polys = shapes_of(layout, device, "GatPoly")
    activ = shapes_of(layout, device, "Activ")
    if len(strips) != fingers + 1:
        raise SystemExit(f"dco.py: {kind} w={finger_w} l={length} ng={fingers}: {len(strips)} contact strips")
    m1_top = max(s[3] for s in strips)
    m1_bottom = min(s[1] for s in strips)
    poly_bottom = min(p[1] for p in polys)
    poly_right = max(p[2] for p in polys)
    source = strips[0::2]
    drain = strips[1::2]

    # source bar above, drain bar below
    top_y0, top_y1 = m1_top + 0.20, m1_top + 0.46
    bottom_y0, bottom_y1 = m1_bottom - 0.46, m1_bottom - 0.20
    for s in source:
        canvas.box(cell, "Metal1", s[0], s[3], s[2], top_y0)
    for s in drain:
        canvas.box(cell, "Metal1", s[0], bottom_y1, s[2], s[1])
    canvas.box(cell, "Metal1", source[0][0], top_y0, source[-1][2], top_y1)
    canvas.box(cell, "Metal1", drain[0][0], bottom_y0, drain[-1][2], bottom_y1)

    # gate bar under the fingers, contacted left of the first strip
    bar_y0, bar_y1 = poly_bottom - 0.30, poly_bottom
    pad_x = -0.47
    canvas.box(cell, "GatPoly", pad_x - 0.15, bar_y0, poly_right, bar_y1)
    contact_y = (bar_y0 + bar_y1) / 2
    canvas.box(cell, "Cont", pad_x - 0.08, contact_y - 0.08, pad_x + 0.08, contact_y + 0.08)
    canvas.box(cell, "Metal1", pad_x - 0.13, contact_y - 0.08, pad_x + 0.13, contact_y + 0.08)

    x_min = pad_x - 0.15
    x_max = max(max(a[2] for a in activ), poly_right)
    unit = {
        "cell": cell, "kind": kind,
        "x_min": x_min, "x_max": x_max,
        "y_min": min(bottom_y0, bar_y0), "y_max": top_y1,
        "top": ((source[0][0] + source[-1][2]) / 2, top_y1),
        "bottom": ((drain[0][0] + drain[-1][2]) / 2, bottom_y0),
        "gate": (pad_x, contact_y - 0.08),
    }
    canvas.units[key] = unit
    return unit


def tap_unit(canvas, kind):
    key = ("tap", kind)
    if key in canvas.units:
        return canvas.units[key]
    cell = canvas.layout.create_cell(f"tap_{kind}")
    canvas.box(cell, "Activ", 0, 0, 1, 1)
    for x in (0.08, 0.42, 0.76):
        for y in (0.08, 0.42, 0.76):
            canvas.box(cell, "Cont", x, y, x + 0.16, y + 0.16)
    canvas.box(cell, "Metal1", 0.08, 0.03, 0.92, 0.97)
    if kind == "nmos":
        canvas.box(cell, "pSD", -0.03, -0.03, 1.03, 1.03)
    unit = {"cell": cell, "kind": kind, "x_min": -TAP_SPACE + ROW_SPACE, "x_max": 1 + TAP_SPACE - ROW_SPACE,
            "y_min": 0, "y_max": 0.97, "top": (0.5, 0.97), "tap": True}
    canvas.units[key] = unit
    return unit


# ----------------------------------------------------------------------------
# placement
# ----------------------------------------------------------------------------
MATCHED = [
    # ring, run gate, output buffer with its latch taps and the runl driver, kept short: the buffer's
    # first stage (0.5 and 1.5 um) cannot drive a wire across the array
    ("ring_n", r"M(NI\d+|NR|NO\d|NT|TRN|TEN|RLN)", "unit"),
    ("ring_p", r"M(PI\d+|PR|PO\d|PT|TRP|TEP|RLP)", "unit"),
    ("band", r"M(BAND\d+|I0|BL|PG)", "row"),       # DAC coarse sources, I0, dump load and the pg diode
    ("fine", r"M(FINE\d+|DITH)", "row"),           # fine and dith sources, one 0.3/14 finger each
    ("starve_n", r"M(NS\d+|ND|NC)", "unit"),       # ring's NMOS starvers and the summing diode
    ("starve_p", r"M(PS\d+|PD)", "unit"),          # ring's PMOS starvers and the vp diode
    ("mirror_p", r"M(PB|PM)", "row"),              # ib diode and its 16x copy
    ("mirror_n", r"M(NB|NF)", "unit"),             # nb diode and the gate-line driver
]


RING_GROUPS = [pattern for name, pattern, _ in MATCHED if name.startswith("ring")]


def spread(counts, chunk):
    # error diffusion: the device furthest behind its share goes next
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    order, position = [], 0
    while position < total:
        name = max(counts, key=lambda n: (counts[n] * (position + 1) / total - placed[n], counts[n]))
        take = min(chunk, counts[name] - placed[name])
        order.append((name, take))
        placed[name] += take
        position += take
    return order


def fold(sequence, widths, limit):
    rows, row, used = [], [], 0.0
    for item in sequence:
        width = widths(item)
        if row and used + width > limit:
            rows.append(row)
            row, used = [], 0.0
        row.append(item)
        used += width
    if row:
        rows.append(row)
    return rows


def matched_rows(canvas, devices, pattern, mode, odd="centre"):
    group = [d for d in devices if re.fullmatch(pattern, d["name"])]
    if not group:
        return []
    by_name = {d["name"]: d for d in group}
    kind = group[0]["kind"]
    pitch = max(d["l"] + 0.54 for d in group)

    # half the fingers (or copies) of every device, then its point reflection
    if mode == "row":
        counts = {d["name"]: d["ng"] * d["m"] // 2 for d in group}
        spare = {d["name"]: d["ng"] * d["m"] % 2 for d in group}
        chunk = max(1, int(ROW_WIDTH / pitch) // 2)
    else:
        counts = {d["name"]: d["m"] // 2 for d in group}
        spare = {d["name"]: d["m"] % 2 for d in group}
        chunk = 1
    sequence = []
    for name, take in spread(counts, chunk):
        most = max(1, int(TAP_PIECE / (by_name[name]["l"] + 0.54))) if mode == "row" else take
        while take:
            sequence.append((name, min(take, most)))
            take -= sequence[-1][1]

    def unit_of(item):
        device = by_name[item[0]]
        fingers = item[1] if mode == "row" else device["ng"]
        return mos_unit(canvas, kind, device["w"] / device["ng"], device["l"], fingers), device

    def width(item):
        unit, _ = unit_of(item)
        return unit["x_max"] - unit["x_min"] + ROW_SPACE

    half = fold(sequence, width, ROW_WIDTH)
    rows = []
    for row in reversed(half):
        rows.append({"kind": kind, "items": [unit_of(i) for i in row], "mirror": True, "group": pattern})
    for row in half:
        rows.append({"kind": kind, "items": [unit_of(i) for i in row], "mirror": False, "group": pattern})

    # odd copies (single devices) in the middle, or at the edge that faces the other ring group
    single = [(n, c) for n, c in spare.items() if c]
    if single:
        where = {"centre": len(half), "last": len(rows), "first": 0}[odd]
        rows.insert(where, {"kind": kind, "items": [unit_of(i) for i in single], "mirror": False, "group": pattern})
    return rows


def misc_rows(canvas, devices, kind):
    units = []
    for device in devices:
        if device["kind"] != kind:
            continue
        finger_w = device["w"] / device["ng"]
        per_row = max(1, int(TAP_PIECE / (device["l"] + 0.54)))
        for copy in range(device["m"]):
            left = device["ng"]
            while left:
                take = min(left, per_row)
                units.append((mos_unit(canvas, kind, finger_w, device["l"], take), device))
                left -= take
    units.sort(key=lambda item: -(item[0]["y_max"] - item[0]["y_min"]))
    width = lambda item: item[0]["x_max"] - item[0]["x_min"] + ROW_SPACE
    return [{"kind": kind, "items": row, "mirror": False, "group": kind}
            for row in fold(units, width, MISC_WIDTH)]


def with_taps(canvas, row):
    # a tie first, then one after every TAP_EVERY of devices
    tap = (tap_unit(canvas, row["kind"]), None)
    items, run = [tap], 0.0
    for item in row["items"]:
        width = item[0]["x_max"] - item[0]["x_min"] + ROW_SPACE
        if run + width > TAP_EVERY:
            items.append(tap)
            run = 0.0
        items.append(item)
        run += width
    items.append(tap)
    row["items"] = items
    return row


def terminals(unit, device):
    # nets on the top bar, the bottom bar and the gate pad
    if device is None:
        return {"top": "vdd" if unit["kind"] == "pmos" else "vss"}
    drain, gate, source, _ = device["nets"]
    return {"top": source, "bottom": drain, "gate": gate}


# ----------------------------------------------------------------------------
# passives
# ----------------------------------------------------------------------------
def draw_resistor(canvas, device, x0, y0):
    segments = max(1, math.ceil(device["l"] / RES_SEGMENT - 1e-9))
    length = snap(device["l"] / segments)
    cell = canvas.pcell("rppd", {"w": f"{device['w']:.3f}u", "l": f"{length:.3f}u", "b": 0})
    w = device["w"]
    for k in range(segments):
        canvas.place(cell, x0 + k * RES_PITCH, y0)
    # series jumpers, alternately over the top and the bottom heads
    for k in range(segments - 1):
        xa, xb = x0 + k * RES_PITCH, x0 + (k + 1) * RES_PITCH
        if k % 2 == 0:
            canvas.box(canvas.top, "Metal1", xa + 0.02, y0 + length + 0.13, xb + w - 0.02, y0 + length + 0.43)
        else:
            canvas.box(canvas.top, "Metal1", xa + 0.02, y0 - 0.43, xb + w - 0.02, y0 - 0.13)
    first = (x0 + w / 2, y0 - 0.28)
    last_x = x0 + (segments - 1) * RES_PITCH + w / 2
    if segments % 2 == 1:
        last = (last_x, y0 + length + 0.28)
    else:
        # both ends at the bottom: the far end drops below, so the two Metal4 leads stay apart
        last = (last_x, y0 - 2.5)
        canvas.box(canvas.top, "Metal1", last_x - 0.23, y0 - 2.75, last_x + 0.23, y0 - 0.13)
    pins = []
    for (x, y), net in ((first, device["nets"][0]), (last, device["nets"][1])):
        canvas.stack(canvas.top, x, y, 1, 4)
        pins.append((net, x, y))
    return pins, (x0 - 0.5, x0 + segments * RES_PITCH)


def mim_grid(device, height):
    # MIM.g: at most 5625 um2 a device, so a large capacitor is an array of equal units in parallel,
    # stacked as high as `height` allows
    across, down = math.ceil(device["w"] / MIM_SIDE), math.ceil(device["l"] / MIM_SIDE)
    w, l = snap(device["w"] / across), snap(device["l"] / down)
    units = across * down
    rows = max(1, min(units, int((height + 1.2) // (l + 1.2))))
    columns = math.ceil(units / rows)
    rows = math.ceil(units / columns)
    return w, l, units, columns, rows


def draw_capacitor(canvas, device, x0, y0, tab_y, height):
    w, l, units, columns, rows = mim_grid(device, height)
    cell = canvas.pcell("cmim", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"})
    for n in range(units):
        canvas.place(cell, x0 + (n // rows) * (w + 1.2), y0 + (n % rows) * (l + 1.2))
    w, l = columns * (w + 1.2) - 1.2, rows * (l + 1.2) - 1.2
    canvas.box(canvas.top, "TopMetal1", x0 - 0.04, y0 - 0.04, x0 + w + 0.04, y0 + l + 0.04)
    top_net, bottom_net = device["nets"]
    right = x0 + w + 0.6
    pins = []

    # bottom plate: a Metal5 tab, Via4 onto Metal4
    yb = y0 + tab_y[0]
    canvas.box(canvas.top, "Metal5", right - 0.1, yb - 1.0, right + 2.5, yb + 1.0)
    canvas.box(canvas.top, "Metal4", right + 0.3, yb - 0.9, right + 2.3, yb + 0.9)
    for dx in (0.7, 1.3, 1.9):
        for dy in (-0.6, 0.0, 0.6):
            canvas.via(canvas.top, "Via4", right + dx, yb + dy, 0.19, None, None, 0, 0)
    pins.append((bottom_net, right + 1.3, yb))

    # top plate: TopMetal1 out to a Metal5 island past the bottom plate
    yt = y0 + tab_y[1]
    island = right + 3.5
    canvas.box(canvas.top, "TopMetal1", x0 + w - 2.0, yt - 1.8, island + 3.0, yt + 1.8)
    canvas.box(canvas.top, "Metal5", island, yt - 1.4, island + 2.8, yt + 1.4)
    for dx in (0.8, 2.0):
        canvas.via(canvas.top, "TopVia1", island + dx, yt, 0.42, None, None, 0, 0)
    canvas.box(canvas.top, "Metal4", island + 0.3, yt - 0.9, island + 2.5, yt + 0.9)
    for dx in (0.7, 1.4, 2.1):
        for dy in (-0.6, 0.0, 0.6):
            canvas.via(canvas.top, "Via4", island + dx, yt + dy, 0.19, None, None, 0, 0)
    pins.append((top_net, island + 1.4, yt))
    return pins, island + 3.0, l


# ----------------------------------------------------------------------------
# rows, channels and spines
# ----------------------------------------------------------------------------
def build():
    ports, devices = read_netlist(NETLIST)
    canvas = Canvas()
    used = set()

    # matched arrays first in name order, then the rest by type
    rows = []
    misc_n = misc_rows(canvas, [d for d in devices if not any(re.fullmatch(p, d["name"]) for _, p, _ in MATCHED)], "nmos")
    misc_p = misc_rows(canvas, [d for d in devices if not any(re.fullmatch(p, d["name"]) for _, p, _ in MATCHED)], "pmos")
    # the buffer's single devices of both ring groups face each other, so ob1 and ob2 stay short
    odd = {"ring_n": "last", "ring_p": "first"}
    groups = {name: matched_rows(canvas, devices, pattern, mode, odd.get(name, "centre"))
              for name, pattern, mode in MATCHED}
    for part in (groups["ring_n"], groups["ring_p"], groups["starve_n"], groups["starve_p"], misc_n, misc_p,
                 groups["mirror_p"], groups["band"], groups["fine"], groups["mirror_n"]):
        rows.extend(with_taps(canvas, row) for row in part)
    drawn = {d["name"] for row in rows for _, d in row["items"] if d}
    for d in devices:
        if d["kind"] in ("nmos", "pmos") and d["name"] not in drawn:
            raise SystemExit(f"dco.py: {d['name']} not placed")

    # x of every unit in its row; a mirrored row is the point reflection of its twin about the
    # centre of its group's longest row
    for row in rows:
        x, placed = 0.0, []
        for unit, device in row["items"]:
            x -= unit["x_min"]
            placed.append((x, unit, device))
            x += unit["x_max"] + ROW_SPACE
        row["length"] = x - ROW_SPACE
        row["placed"] = placed
    span = {}
    for row in rows:
        span[row["group"]] = max(span.get(row["group"], 0.0), row["length"])
    for row in rows:
        if row["mirror"]:
            row["placed"] = [(span[row["group"]] - (px + unit["x_max"] + unit["x_min"]), unit, device)
                             for px, unit, device in row["placed"]]
        placed = row["placed"]
        row["y_min"] = min(u["y_min"] for _, u, _ in placed)
        row["y_max"] = max(u["y_max"] for _, u, _ in placed)

    # channel k lies below row k; channel len(rows) above the last row
    channels = []
    for k in range(len(rows) + 1):
        lower = sorted({terminals(u, d)["top"] for _, u, d in rows[k - 1]["placed"]}) if k > 0 else []
        upper = sorted({n for _, u, d in rows[k]["placed"] if d for n in
                        (terminals(u, d)["bottom"], terminals(u, d)["gate"])}) if k < len(rows) else []
        channels.append({"lower": lower, "upper": upper})

    y = 0.0
    for k, channel in enumerate(channels):
        near = [rows[j]["group"] for j in (k - 1, k) if 0 <= j < len(rows)]
        space = RING_SPACE if any(g in RING_GROUPS for g in near) else TRACK_PITCH - TRACK_W
        tracks, cursor = {}, y + 0.25
        for section in ("lower", "upper"):
            for net in channel[section]:
                width = POWER_W if net in POWER else TRACK_W
                cursor += width / 2
                tracks[(section, net)] = cursor
                cursor += width / 2 + space
            cursor += 0.1
        channel["tracks"] = tracks
        kinds = {rows[j]["kind"] for j in (k - 1, k) if 0 <= j < len(rows)}
        top = max(cursor + 0.1, y + (CHANNEL_MIN if len(kinds) > 1 else 0.4))
        if k < len(rows):
            rows[k]["base"] = top - rows[k]["y_min"]
            y = rows[k]["base"] + rows[k]["y_max"]
        else:
            y = top
    array_height = y

    # spines: nets met first in the lowest rows lie nearest the array
    order = []
    for row in rows:
        for _, u, d in row["placed"]:
            for net in terminals(u, d).values():
                if net not in order:
                    order.append(net)
    for d in devices:
        if d["kind"] in ("rppd", "cmim"):
            for net in d["nets"]:
                if net not in order:
                    order.append(net)

    # passives on the left: C1-like capacitors stacked, the resistors beside them
    caps = [d for d in devices if d["kind"] == "cmim"]
    ress = [d for d in devices if d["kind"] == "rppd"]
    pins = []
    x_cap, y_cap, cap_right = 0.0, 0.0, 0.0
    caps.sort(key=lambda d: -d["w"] * d["l"])
    for n, d in enumerate(caps):
        room = array_height - sum(mim_grid(c, 1e9)[4] * (mim_grid(c, 1e9)[1] + 1.2) + 4.0 for c in caps[n + 1:])
        got, right, height = draw_capacitor(canvas, d, x_cap + 0.6, y_cap + 0.6, (6.0, 14.0), room - y_cap)
        pins.extend(got)
        cap_right = max(cap_right, right)
        y_cap += height + 4.0
    x_res = cap_right + 3.0
    res_y = max(30.0, 0.0)
    for d in ress:
        got, (_, right) = draw_resistor(canvas, d, x_res, res_y)
        pins.extend(got)
        x_res = right + 3.0
    passive_right = x_res

    spine_x, cursor = {}, passive_right + 2.0
    for net in reversed(order):
        width = POWER_SPINE if net in POWER else SPINE_W
        spine_x[net] = cursor + width / 2
        cursor += width + SPINE_SPACE
    array_x0 = cursor + 2.0

    spans = {net: [math.inf, -math.inf] for net in order}

    # devices, stubs and tracks
    track_ends = {}
    for k, row in enumerate(rows):
        base = row["base"]
        for px, unit, device in row["placed"]:
            x = array_x0 + px
            canvas.place(unit["cell"], x, base)
            for side, net in terminals(unit, device).items():
                sx, sy = unit[side]
                sx, sy = x + sx, base + sy
                if side == "top":
                    ty = channels[k + 1]["tracks"][("lower", net)]
                    canvas.box(canvas.top, "Metal1", sx - STUB_W / 2, sy - 0.1, sx + STUB_W / 2, ty + 0.15)
                    key = (k + 1, "lower", net)
                else:
                    ty = channels[k]["tracks"][("upper", net)]
                    canvas.box(canvas.top, "Metal1", sx - STUB_W / 2, ty - 0.15, sx + STUB_W / 2, sy + 0.1)
                    key = (k, "upper", net)
                canvas.via(canvas.top, "Via1", sx, ty, 0.19, None, None, 0, 0)
                track_ends[key] = max(track_ends.get(key, -math.inf), sx)
        # one NWell over a PMOS row, joined across the channel to a PMOS neighbour
        if row["kind"] == "pmos":
            y0 = base + row["y_min"] - 0.5
            y1 = base + row["y_max"] + 0.5
            if k > 0 and rows[k - 1]["kind"] == "pmos":
                y0 = rows[k - 1]["base"] + rows[k - 1]["y_max"]
            x1 = array_x0 + max(px + u["x_max"] for px, u, _ in row["placed"]) + 0.5
            canvas.box(canvas.top, "NWell", array_x0 + min(px + u["x_min"] for px, u, _ in row["placed"]) - 0.5,
                       y0, x1, y1)

    for (k, section, net), x_end in track_ends.items():
        ty = channels[k]["tracks"][(section, net)]
        width = POWER_W if net in POWER else TRACK_W
        sx = spine_x[net]
        canvas.box(canvas.top, "Metal2", sx - 0.2, ty - width / 2, x_end + 0.2, ty + width / 2)
        canvas.via(canvas.top, "Via2", sx, ty, 0.19, None, None, 0, 0)
        spans[net][0] = min(spans[net][0], ty)
        spans[net][1] = max(spans[net][1], ty)

    # passives' pins on Metal4 to their spines
    for net, px, py in pins:
        sx = spine_x[net]
        canvas.box(canvas.top, "Metal4", px - 0.25, py - 0.25, sx + 0.25, py + 0.25)
        canvas.via(canvas.top, "Via3", sx, py, 0.19, "Metal3", None, 0.06, 0)
        spans[net][0] = min(spans[net][0], py)
        spans[net][1] = max(spans[net][1], py)

    top_y = max(array_height, y_cap) + 2.0
    for net in order:
        width = POWER_SPINE if net in POWER else SPINE_W
        y0, y1 = spans[net]
        if net in ports:
            y1 = top_y
        canvas.box(canvas.top, "Metal3", spine_x[net] - width / 2, y0 - 0.3, spine_x[net] + width / 2, y1 + 0.3)

    # port labels at the top of their spines, in the order of the .subckt line
    for net in ports:
        x = spine_x[net]
        canvas.box(canvas.top, "Metal3.pin", x - 0.15, top_y - 1.0, x + 0.15, top_y)
        canvas.top.shapes(canvas.index["Metal3.text"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, top_y - 0.5))))
        canvas.top.shapes(canvas.index["Metal3.pin"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, top_y - 0.5))))

    return canvas, rows


def picture(canvas):
    view = pya.LayoutView()
    view.load_layout(GDS, 0)
    view.max_hier()
    lyp = os.path.join(PDK_KLAYOUT, "tech", "sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.zoom_fit()
    view.save_image(PNG, 1000, 700)


def write_drawn_netlist():
    # the drawn wires replace the schematic's estimated loads (cparasitic)
    kept = [line for line in open(NETLIST)
            if not (line.split() and line.split()[0].upper().startswith("X") and "cparasitic" in line.split())]
    with open(DRAWN, "w") as out:
        out.write("* spice/dco.spice less its cparasitic wire loads, written by layout/dco.py\n")
        out.writelines(kept)


def main():
    canvas, rows = build()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    canvas.layout.write(GDS)
    write_drawn_netlist()
    box = canvas.top.dbbox()
    print(f"dco.py: {len(rows)} rows, {box.width():.1f} x {box.height():.1f} um = {box.area():.0f} um2 -> {GDS}")
    if "--no-picture" not in sys.argv:
        picture(canvas)


if __name__ == "__main__":
    main()
