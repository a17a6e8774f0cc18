import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# RULES, um
CUT = 0.17            # licon and mcon
LICON_PITCH = 0.34
MCON_PITCH = 0.36
DIFF_SPACE = 0.27
STUB = 0.26           # met1 stub, encloses via1 by 0.055
TRACK = 0.3           # met2 track, encloses via2 by 0.045 as Magic asks
TRACK_PITCH = 0.44
RISER = 0.4
RISER_PITCH = 0.8
P_EDGE = 4.0          # channel-side edge of the pfet row
ROW_HEIGHT = 0.0      # set once the tallest pfet is known
BLOCK_GAP = 1.0


def nm(value):
    return int(round(value * 1000))


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


# NETLIST
def read_subckts(*paths):
    subckts = {}
    name = None
    for path in paths:
        for line in open(path):
            line = line.strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                subckts[name] = {"ports": words[2:], "devices": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                params = dict(re.findall(r"(\w+)=([\d.e+-]+)", line))
                nets = [word for word in words[1:] if "=" not in word]
                subckts[name]["devices"].append({
                    "name": words[0], "nets": nets[:-1], "model": nets[-1],
                    "w": float(params.get("w", 0)), "l": float(params.get("l", 0))})
    return subckts


def stage_columns(subckt, prefix, mapping):
    def net(local):
        return mapping.get(local, prefix + "/" + local)

    nfets, pfets, varactors = [], [], []
    for device in subckt["devices"]:
        drain, gate, source, body = device["nets"]
        if drain == source:
            varactors.append({"name": prefix + "/" + device["name"], "gate": net(gate),
                              "sd": net(drain), "w": device["w"], "l": device["l"]})
        elif "pfet" in device["model"]:
            pfets.append(device)
        else:
            nfets.append(device)

    columns = []
    for n in nfets:
        match = [p for p in pfets if p["nets"][:2] == n["nets"][:2]]
        if len(match) != 1 or n["nets"][2] != "vss" or match[0]["nets"][2] != "vdd":
            sys.exit("layout: %s is not one half of an inverter" % n["name"])
        pfets.remove(match[0])
        columns.append({"kind": "inverter", "gate": net(n["nets"][1]), "drain": net(n["nets"][0]),
                        "n": (n["w"], n["l"]), "p": (match[0]["w"], match[0]["l"])})
    if pfets:
        sys.exit("layout: pfets without an nfet partner")
    return columns, varactors


def varactor_units(varactors, tallest):
    """Split each varactor into units and order them so that every device's units share one centroid."""
    pairs, singles = [], []
    for varactor in varactors:
        count = 2 * max(1, int(varactor["w"] / (2 * tallest) + 0.999)) if varactor["w"] >= 0.84 else 1
        width = snap(varactor["w"] / count)
        unit = dict(varactor, w=width)
        (pairs if count > 1 else singles).append((unit, count))
    left = []
    for unit, count in pairs:
        left += [unit] * (count // 2)
    middle = [unit for unit, count in singles]
    return [dict(u, kind="varactor") for u in left + middle + left[::-1]]


# DRAWING
class Layout:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {}

    def box(self, layer, x0, y0, x1, y1):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.top.shapes(self.layers[layer]).insert(
            db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        target = LABEL[layer]
        if target not in self.layers:
            self.layers[target] = self.layout.layer(*target)
        self.top.shapes(self.layers[target]).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def cuts(start, stop, pitch, size):
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [snap(first + i * pitch) for i in range(count)]


def contact_offset(length):
    return snap(max(0.40, length / 2 + 0.055 + CUT / 2))


def diff_half(length):
    return contact_offset(length) + CUT / 2 + 0.06


def mos(lay, x, edge, w, l, up):
    """One finger with its gate contact toward the channel. Returns the y spans of S/D metal and the gate pad."""
    s = 1 if up else -1

    def y(local):
        return edge + s * local

    c = contact_offset(l)
    half = diff_half(l)
    lay.box(DIFF, x - half, y(0), x + half, y(w))
    lay.box(POLY, x - l / 2, y(-0.13), x + l / 2, y(w + 0.17))
    lay.box(POLY, x - 0.165, y(w + 0.17), x + 0.165, y(w + 0.50))
    lay.square(LICON, x, y(w + 0.335), CUT)
    lay.box(NPC, x - 0.185, y(w + 0.15), x + 0.185, y(w + 0.52))
    lay.box(LI, x - CUT / 2, y(w + 0.16), x + CUT / 2, y(w + 0.51))
    lay.square(MCON, x, y(w + 0.335), CUT)
    lay.box(MET1, x - STUB / 2, y(w + 0.19), x + STUB / 2, y(w + 0.48))

    centers = cuts(0.06, w - 0.06, LICON_PITCH, CUT)
    li_span = (centers[0] - CUT / 2 - 0.08, centers[-1] + CUT / 2 + 0.08)
    for side in (-c, c):
        for center in centers:
            lay.square(LICON, x + side, y(center), CUT)
        lay.box(LI, x + side - CUT / 2, y(li_span[0]), x + side + CUT / 2, y(li_span[1]))
        for center in cuts(li_span[0], li_span[1], MCON_PITCH, CUT):
            lay.square(MCON, x + side, y(center), CUT)
        mcons = cuts(li_span[0], li_span[1], MCON_PITCH, CUT)
        metal = (mcons[0] - CUT / 2 - 0.06, mcons[-1] + CUT / 2 + 0.06)
        lay.box(MET1, x + side - STUB / 2, y(metal[0]), x + side + STUB / 2, y(metal[1]))
    return {"sd": sorted((y(metal[0]), y(metal[1]))),
            "gate": sorted((y(w + 0.19), y(w + 0.48)))}


def stub(lay, x, y0, y1):
    lay.box(MET1, x - STUB / 2, min(y0, y1), x + STUB / 2, max(y0, y1))


def via1(lay, x, y):
    lay.square(VIA1, x, y, 0.15)


def via2(lay, x, y):
    lay.square(VIA2, x, y, 0.2)


# FLOORPLAN
# Each block holds a lead and lag pair of the tree, or a lag stage alone. Row 0
# holds the level-1 chains and row 1 the rest, ordered so that every leaf sits
# beside the stage that it drives.
ROWS = [
    [("xbranch0_1", "xbranch1_1"), ("xbranch0_2", "xbranch1_2"),
     ("xbranch0_3", "xbranch1_3"), ("xbranch0_4", "xbranch1_4")],
    [("xbranch00_1", "xbranch01_1"), ("xleaf2", "xleaf3"), ("xbranch00_2", "xbranch01_2"),
     ("xleaf0", "xleaf1"), ("xreference", "xreplica"), ("xleaf6", "xleaf7"),
     ("xbranch10_2", "xbranch11_2"), ("xleaf4", "xleaf5"), (None, "xguard"),
     ("xbranch10_1", "xbranch11_1")],
]
TRACK_BASE = 0.3      # lowest local track above the nfet row's edge
CHANNEL_MARGIN = 0.4


def column_pitch(column):
    if column["kind"] == "varactor":
        return 2 * diff_half(column["l"]) + DIFF_SPACE
    return 2 * max(diff_half(column["n"][1]), diff_half(column["p"][1])) + DIFF_SPACE


def column_nets(column):
    if column["kind"] == "varactor":
        return [column["gate"], column["sd"]]
    if column["kind"] == "inverter":
        return [column["gate"], column["drain"]]
    if column["kind"] == "load":
        return [column["gate"]]
    return []


class Frame:
    """Vertical positions of one row, relative to the nfet row's edge."""

    def __init__(self, tallest_n, tallest_p):
        self.n_top = tallest_n
        self.p_edge = snap(max(4.0, tallest_n + 1.4))
        self.p_top = self.p_edge + tallest_p
        self.vss = (-0.90, -0.20)
        self.vdd = (self.p_top + 0.20, self.p_top + 0.90)
        self.bottom = -0.90
        self.top = self.p_top + 1.0


def build(rows=ROWS, top_name="phase_tree", netlist="cells/phase_tree.spice"):
    subckts = read_subckts(os.path.join(ROOT, netlist),
                           os.path.join(ROOT, "cells", "phase_tree.spice"),
                           os.path.join(ROOT, "cells", "stage_lead.spice"),
                           os.path.join(ROOT, "cells", "stage_lag.spice"))
    tree = subckts[top_name]
    stages = {d["name"]: d for d in tree["devices"] if d["model"] in ("stage_lead", "stage_lag")}
    loads = [d for d in tree["devices"] if d["model"] == "tree_input"]
    load_n, load_p = [(d["w"], d["l"]) for d in subckts["tree_input"]["devices"]]
    ports = tree["ports"]

    driver = {}
    for name, stage in stages.items():
        driver[stage["nets"][2]] = name
        driver[stage["nets"][3]] = name

    # COLUMNS OF EVERY BLOCK
    tallest_n, tallest_p = load_n[0], load_p[0]
    row_blocks = []
    for row in rows:
        blocks = []
        for pair in row:
            sides, units = [], []
            for name in pair:
                side = []
                if name is not None:
                    stage = stages[name]
                    mapping = dict(zip(subckts[stage["model"]]["ports"], stage["nets"]))
                    columns, varactors = stage_columns(subckts[stage["model"]], name, mapping)
                    side += columns
                    units += varactors
                    for load in loads:
                        if driver.get(load["nets"][0]) == name:
                            side.append({"kind": "load", "gate": load["nets"][0],
                                         "drain": load["name"] + "/open", "n": load_n, "p": load_p})
                sides.append(side)
            for column in sides[0] + sides[1]:
                tallest_n = max(tallest_n, column["n"][0])
                tallest_p = max(tallest_p, column["p"][0])
            blocks.append(sides[0] + varactor_units(units, tallest_n) + sides[1][::-1])
        row_blocks.append(blocks)
    frame = Frame(tallest_n, tallest_p)

    # X PLACEMENT
    dummy = {"kind": "dummy", "n": load_n, "p": load_p}
    widths = [sum(column_pitch(c) for b in blocks for c in b) + BLOCK_GAP * (len(blocks) - 1)
              + 2 * column_pitch(dummy) for blocks in row_blocks]
    span = snap(max(widths) + 2 * 2.4)
    rows_placed = []
    for blocks, width in zip(row_blocks, widths):
        x = (span - width) / 2
        placed = {"ends": [], "blocks": []}
        placed["ends"].append(dict(dummy, x=snap(x + column_pitch(dummy) / 2)))
        x += column_pitch(dummy)
        for columns in blocks:
            block = []
            for column in columns:
                pitch = column_pitch(column)
                block.append(dict(column, x=snap(x + pitch / 2)))
                x += pitch
            placed["blocks"].append(block)
            x += BLOCK_GAP
        x -= BLOCK_GAP
        placed["ends"].append(dict(dummy, x=snap(x + column_pitch(dummy) / 2)))
        rows_placed.append(placed)

    # LOCAL TRACKS AND RISERS
    users = {}
    for r, placed in enumerate(rows_placed):
        for b, block in enumerate(placed["blocks"]):
            nets = []
            for column in block:
                for net in column_nets(column):
                    if net not in nets:
                        nets.append(net)
            placed.setdefault("nets", []).append(nets)
            for net in nets:
                users.setdefault(net, []).append((r, b))
    global_nets = [net for net, where in users.items() if len(where) > 1]
    taken = []
    risers = {}
    for r, placed in enumerate(rows_placed):
        for b, block in enumerate(placed["blocks"]):
            for net in placed["nets"][b]:
                if net not in global_nets:
                    continue
                xs = [c["x"] for c in block if net in column_nets(c)]
                want = sum(xs) / len(xs)
                for step in range(4000):
                    x = snap(want + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1))
                    if all(abs(x - other) >= RISER_PITCH for other in taken):
                        break
                else:
                    sys.exit("layout: no room for a riser of " + net)
                taken.append(x)
                risers[(r, b, net)] = x

    # GLOBAL TRACKS, LEFT EDGE FIRST
    spans = {}
    for (r, b, net), x in risers.items():
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    levels = []
    track_of = {}
    for net in sorted(spans, key=lambda n: spans[n][0]):
        low, high = spans[net]
        for level, right in enumerate(levels):
            if low - 0.2 > right + 0.2 + 0.5:
                levels[level] = high
                track_of[net] = level
                break
        else:
            levels.append(high)
            track_of[net] = len(levels) - 1

    row_base = [0.0]
    channel = frame.top + CHANNEL_MARGIN + TRACK / 2
    for placed in rows_placed[1:]:
        row_base.append(snap(channel + len(levels) * TRACK_PITCH + CHANNEL_MARGIN - frame.bottom))

    lay = Layout(top_name)
    labelled = set()
    for r, placed in enumerate(rows_placed):
        base = row_base[r]
        draw_row_frame(lay, frame, base, span)
        for column in placed["ends"]:
            draw_column(lay, frame, base, column, {})
        for b, block in enumerate(placed["blocks"]):
            nets = placed["nets"][b]
            track_y = {net: snap(base + TRACK_BASE + TRACK / 2 + i * TRACK_PITCH) for i, net in enumerate(nets)}
            anchor = base + TRACK_BASE + len(nets) * TRACK_PITCH + 0.3
            reach = {net: [] for net in nets}
            for column in block:
                for x, net in draw_column(lay, frame, base, column, track_y, anchor):
                    reach[net].append(x)
            for net in nets:
                xs = reach[net]
                if (r, b, net) in risers:
                    x = risers[(r, b, net)]
                    xs = xs + [x]
                    via2(lay, x, track_y[net])
                    top = snap(channel + track_of[net] * TRACK_PITCH)
                    via2(lay, x, top)
                    lay.box(MET3, x - RISER / 2, min(top, track_y[net]) - 0.2,
                            x + RISER / 2, max(top, track_y[net]) + 0.2)
                lay.box(MET2, min(xs) - 0.2, track_y[net] - TRACK / 2, max(xs) + 0.2, track_y[net] + TRACK / 2)
                if net in ports and net not in global_nets and net not in labelled:
                    lay.label(MET2, min(xs), track_y[net], net)
                    labelled.add(net)

    for net, level in track_of.items():
        y = snap(channel + level * TRACK_PITCH)
        low, high = spans[net]
        lay.box(MET2, low - 0.2, y - TRACK / 2, high + 0.2, y + TRACK / 2)
        if net in ports:
            lay.label(MET2, low, y, net)
            labelled.add(net)

    # SUPPLY STRAPS BETWEEN THE ROWS
    for x, rail in ((0.6, "vss"), (1.5, "vdd"), (span - 0.6, "vss"), (span - 1.5, "vdd")):
        if len(row_base) < 2:
            break
        ys = [base + sum(getattr(frame, rail)) / 2 for base in row_base]
        for y in ys:
            via2(lay, x, y)
        lay.box(MET3, x - RISER / 2, min(ys) - 0.25, x + RISER / 2, max(ys) + 0.25)
    lay.label(MET1, 2.0, sum(frame.vss) / 2, "vss")
    lay.label(MET1, 2.0, sum(frame.vdd) / 2, "vdd")
    labelled |= {"vss", "vdd"}

    missing = [port for port in ports if port not in labelled]
    if missing:
        sys.exit("layout: ports without a label: " + " ".join(missing))
    lay.size = (span, row_base[-1] + frame.top - frame.bottom)
    return lay


def draw_row_frame(lay, frame, base, span):
    # substrate taps under vss
    lay.box(TAP, 0.3, base - 0.71, span - 0.3, base - 0.27)
    lay.box(PSDM, 0.175, base - 0.835, span - 0.175, base - 0.125)
    # n-well taps under vdd
    top = base + frame.p_top
    lay.box(TAP, 0.3, top + 0.27, span - 0.3, top + 0.71)
    lay.box(NSDM, 0.175, top + 0.125, span - 0.175, top + 0.835)
    lay.box(NWELL, 0.0, base + frame.p_edge - 0.3, span, top + 0.99)
    # implants of the device rows
    lay.box(NSDM, 0.175, base - 0.125, span - 0.175, base + frame.n_top + 0.125)
    lay.box(PSDM, 0.175, base + frame.p_edge - 0.125, span - 0.175, top + 0.125)

    for y in (base - 0.49, top + 0.49):
        lay.box(LI, 0.3, y - 0.165, span - 0.3, y + 0.165)
        for x in cuts(0.3 + 0.06, span - 0.3 - 0.06, LICON_PITCH, CUT):
            lay.square(LICON, x, y, CUT)
        for x in cuts(0.3 + 0.06, span - 0.3 - 0.06, MCON_PITCH, CUT):
            lay.square(MCON, x, y, CUT)
    for low, high in (frame.vss, frame.vdd):
        lay.box(MET1, 0.0, base + low, span, base + high)
        lay.box(MET2, 0.0, base + low, span, base + high)
        for x in cuts(0.2, span - 0.2, 0.6, 0.15):
            via1(lay, x, base + (low + high) / 2)


def draw_column(lay, frame, base, column, track_y, anchor=None):
    """Draw one column; returns (x, net) of every via onto a local track."""
    x = column["x"]
    vss = base + sum(frame.vss) / 2
    vdd = base + sum(frame.vdd) / 2
    vias = []

    def tie(xs, span, net):
        y = track_y[net]
        via1(lay, xs, y)
        stub(lay, xs, min(span[0], y - 0.16), max(span[1], y + 0.16))
        vias.append((xs, net))

    if column["kind"] == "varactor":
        c = contact_offset(column["l"])
        device = mos(lay, x, base, column["w"], column["l"], True)
        tie(x, device["gate"], column["gate"])
        tie(x - c, device["sd"], column["sd"])
        tie(x + c, device["sd"], column["sd"])
        return vias

    wn, ln = column["n"]
    wp, lp = column["p"]
    n = mos(lay, x, base, wn, ln, True)
    p = mos(lay, x, base + frame.p_edge + wp, wp, lp, False)
    cn, cp = contact_offset(ln), contact_offset(lp)
    if cn != cp:
        sys.exit("layout: an inverter column needs one length")
    stub(lay, x - cn, vss, n["sd"][1])
    stub(lay, x - cp, p["sd"][0], vdd)
    if column["kind"] == "dummy":
        stub(lay, x, vss, n["gate"][1])
        stub(lay, x + cn, vss, n["sd"][1])
        stub(lay, x, p["gate"][0], vdd)
        stub(lay, x + cp, p["sd"][0], vdd)
        return vias

    tie(x, (n["gate"][0], p["gate"][1]), column["gate"])
    if column["kind"] == "inverter":
        tie(x + cn, (n["sd"][0], p["sd"][1]), column["drain"])
    else:
        # the open drain of a load still needs a via, which the metal rules ask of every met1 piece
        stub(lay, x + cn, n["sd"][0], p["sd"][1])
        if not n["sd"][0] + 0.16 < anchor < p["sd"][1] - 0.16:
            sys.exit("layout: no room for an anchor")
        via1(lay, x + cn, anchor)
        lay.box(MET2, x + cn - 0.13, anchor - 0.16, x + cn + 0.13, anchor + 0.16)
    return vias


def main():
    out = os.path.join(ROOT, "build", "gds", "phase_tree.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    lay = build()
    lay.layout.write(out)
    print("layout: wrote %s, %.1f x %.1f um" % (out, lay.size[0], lay.size[1]))


if __name__ == "__main__":
    main()
