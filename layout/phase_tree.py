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
BLOCK_GAP = 1.0
RISER_RUN = 20.0      # met2 run that stands in for a tap riser; the balance table trims the rest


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
    return [dict(unit, kind="varactor") for unit in left + middle + left[::-1]]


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


# STAGES
# Local track order of one stage, mirrored about vctrl so that the P and N
# nets of a stage see the same neighbours.
ROLES = ["out_p", "mid_p", "in_p", "vctrl", "in_n", "mid_n", "out_n"]
DEPTH = {"in": 0, "mid": 1, "out": 2}


def track_level(key):
    """Lead and lag tracks alternate, and the N half mirrors the P half, lead for lead."""
    slot, role = key
    rank = ROLES.index(role)
    half = len(ROLES) // 2
    if rank <= half:
        return 2 * rank + slot
    return 2 * len(ROLES) - 1 - (2 * (2 * half - rank) + slot)


def side(role):
    return role.rsplit("_", 1)[-1]


def stage_columns(subckt, slot):
    """Inverter columns of one stage, P side rising into the middle and N side mirrored, and its varactors."""
    ports = subckt["ports"]
    nfets, pfets, varactors = [], [], []
    for device in subckt["devices"]:
        drain, gate, source, body = device["nets"]
        if drain == source:
            varactors.append({"kind": "varactor", "gate": (slot, gate), "sd": (slot, drain),
                              "w": device["w"], "l": device["l"]})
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
        drain, gate = n["nets"][:2]
        columns.append({"kind": "inverter", "gate": (slot, gate), "drain": (slot, drain),
                        "n": (n["w"], n["l"]), "p": (match[0]["w"], match[0]["l"])})
    if pfets:
        sys.exit("layout: pfets without an nfet partner")
    for key in [c["gate"][1] for c in columns] + [c["drain"][1] for c in columns] + [v["gate"][1] for v in varactors]:
        if key not in ROLES:
            sys.exit("layout: no track for net " + key)

    def rank(column):
        gate, drain = column["gate"][1], column["drain"][1]
        return DEPTH[drain.split("_")[0]], side(gate) != side(drain)

    p_side = sorted([c for c in columns if side(c["drain"][1]) == "p"], key=rank)
    n_side = sorted([c for c in columns if side(c["drain"][1]) == "n"], key=rank, reverse=True)
    return p_side, [dict(c, flip=True) for c in n_side], varactors, ports


# FLOORPLAN
# Row 1 holds the leaf pairs, each level-2 output pair between the two leaf pairs
# that it drives and the tap pair between leaves 7 and 0, each tap stage beside the
# leaf that feeds it, with the guard at the row end beside leaf 4. Row 0 holds the
# level-1 chain and the first level-2 pairs, each block under the one named in
# ALIGN, so that a level-2 chain rises straight across the channel and every link
# of the level-1 chain spans at most two blocks.
ROWS = [
    [("xbranch10_1", "xbranch11_1"), ("xbranch0_3", "xbranch1_3"), ("xbranch0_4", "xbranch1_4"),
     ("xbranch0_2", "xbranch1_2"), ("xbranch00_1", "xbranch01_1"), ("xbranch0_1", "xbranch1_1")],
    [(None, "xguard"), ("xleaf4", "xleaf5"), ("xbranch10_2", "xbranch11_2"), ("xleaf6", "xleaf7"),
     ("xreplica", "xreference"), ("xleaf0", "xleaf1"), ("xbranch00_2", "xbranch01_2"), ("xleaf2", "xleaf3")],
]
ALIGN = {"xbranch10_1": "xbranch10_2", "xbranch0_3": "xleaf6", "xbranch0_4": "xreplica",
         "xbranch0_2": "xleaf0", "xbranch00_1": "xbranch00_2", "xbranch0_1": "xleaf2"}
CHANNEL_MARGIN = 0.6   # rail to the first shield centre
MARGIN = 2.4
LANE = 6              # tracks of the global channel taken by one P and N pair and its shield


def column_pitch(column):
    if column["kind"] == "varactor":
        return 2 * diff_half(column["l"]) + DIFF_SPACE
    return 2 * max(diff_half(column["n"][1]), diff_half(column["p"][1])) + DIFF_SPACE


def column_vias(column):
    x = column["x"]
    if column["kind"] == "varactor":
        c = contact_offset(column["l"])
        return [(column["gate"], x), (column["sd"], x - c), (column["sd"], x + c)]
    if column["kind"] == "dummy":
        return []
    vias = [(column["gate"], x)]
    if column["kind"] == "inverter":
        c = contact_offset(column["n"][1])
        vias.append((column["drain"], x - c if column.get("flip") else x + c))
    return vias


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
        # The local tracks are centred between the device rows, and a vdd
        # strip mirrors the vss rail about their centre, so that a P track
        # and its N twin see the same metal below and above.
        self.middle = (self.n_top + self.p_edge) / 2
        self.first_track = snap(self.middle - (2 * len(ROLES) - 1) / 2 * TRACK_PITCH)
        self.shield = (2 * self.middle - self.vss[1], 2 * self.middle - self.vss[0])
        self.anchor = self.shield[1] + 0.45


def read_balance(path=os.path.join(ROOT, "layout", "balance.csv")):
    if not os.path.exists(path):
        return {}
    extra = {}
    for line in open(path):
        if line.strip() and not line.startswith("#"):
            net, length = line.split(",")
            extra[net.strip()] = float(length)
    return extra


TAPS = ("xreplica", "xreference", "xguard")


def block_is_tap(block):
    return any(name in TAPS for name in block["pair"])


def twin(net, nets):
    for a, b in (("_p", "_n"), ("_n", "_p")):
        if a in net and net.replace(a, b, 1) in nets:
            return net.replace(a, b, 1)
    if net + "_n" in nets:
        return net + "_n"
    if net.endswith("_n") and net[:-2] in nets:
        return net[:-2]
    return None


def build(rows=ROWS, top_name="phase_tree", netlist="cells/phase_tree.spice"):
    subckts = read_subckts(os.path.join(ROOT, netlist),
                           os.path.join(ROOT, "cells", "phase_tree.spice"),
                           os.path.join(ROOT, "cells", "stage_lead.spice"),
                           os.path.join(ROOT, "cells", "stage_lag.spice"))
    tree = subckts[top_name]
    stages = {d["name"]: d for d in tree["devices"] if d["model"] in ("stage_lead", "stage_lag")}
    loads = {d["nets"][0]: d for d in tree["devices"] if d["model"].startswith("tree_input")}
    load_sizes = {model: [(d["w"], d["l"]) for d in cell["devices"]]
                  for model, cell in subckts.items() if model.startswith("tree_input")}
    load_n, load_p = load_sizes["tree_input"]
    ports = tree["ports"]

    # COLUMNS OF EVERY BLOCK
    tallest_n = max(size[0][0] for size in load_sizes.values())
    tallest_p = max(size[1][0] for size in load_sizes.values())
    for model in ("stage_lead", "stage_lag"):
        p_side, n_side, varactors, _ = stage_columns(subckts[model], 0)
        tallest_n = max([tallest_n] + [c["n"][0] for c in p_side + n_side])
        tallest_p = max([tallest_p] + [c["p"][0] for c in p_side + n_side])
    frame = Frame(tallest_n, tallest_p)

    row_blocks = []
    for row in rows:
        blocks = []
        for pair in row:
            halves, units, nets = [], [], {}
            for slot, name in enumerate(pair):
                if name is None:
                    halves.append([])
                    continue
                stage = stages[name]
                p_side, n_side, varactors, stage_ports = stage_columns(subckts[stage["model"]], slot)
                mapping = dict(zip(stage_ports, stage["nets"]))
                for role in ROLES:
                    nets[(slot, role)] = mapping.get(role, name + "/" + role)
                # the second input on each output: a tree_input where the tree asks
                # for one, else the same inverter tied off, so that every block is alike
                ends = []
                for role, flip in (("out_p", False), ("out_n", True)):
                    kind = "load" if nets[(slot, role)] in loads else "tie"
                    size_n, size_p = load_sizes[loads[nets[(slot, role)]]["model"]] if kind == "load" else (load_n, load_p)
                    ends.append({"kind": kind, "gate": (slot, role), "n": size_n, "p": size_p, "flip": flip,
                                 "open": loads[nets[(slot, role)]]["name"] + "/open" if kind == "load" else None})
                half = [ends[0]] + p_side + n_side + [ends[1]]
                if slot == 1:
                    half = [dict(c, flip=not c.get("flip", False)) for c in half[::-1]]
                halves.append([dict(c, slot=slot) for c in half])
                units += varactors
            blocks.append({"columns": halves[0] + varactor_units(units, tallest_n) + halves[1],
                           "nets": nets, "pair": pair})
        row_blocks.append(blocks)

    # X PLACEMENT
    dummy = {"kind": "dummy", "n": load_n, "p": load_p}
    for blocks in row_blocks:
        x = 0.0
        for block in blocks:
            block["x0"] = x
            for column in block["columns"]:
                pitch = column_pitch(column)
                column["x"] = x + pitch / 2
                x += pitch
            block["x1"] = x
            x += BLOCK_GAP
    # Each block of row 0 sits under the block of row 1 that ALIGN names.
    above = {name: block for block in row_blocks[1] for name in block["pair"] if name}
    for block in row_blocks[0]:
        target = above[ALIGN[block["pair"][0]]]
        shift = target["x0"] - block["x0"]
        block["x0"] += shift
        block["x1"] += shift
        for column in block["columns"]:
            column["x"] += shift
    low = min(b["x0"] for blocks in row_blocks for b in blocks) - column_pitch(dummy) - MARGIN
    high = max(b["x1"] for blocks in row_blocks for b in blocks) + column_pitch(dummy) + MARGIN
    span = snap(high - low)
    ends = []
    for blocks in row_blocks:
        for block in blocks:
            block["x0"] -= low
            block["x1"] -= low
            for column in block["columns"]:
                column["x"] = snap(column["x"] - low)
        ends.append([dict(dummy, x=snap(blocks[0]["x0"] - column_pitch(dummy) / 2)),
                     dict(dummy, x=snap(blocks[-1]["x1"] + column_pitch(dummy) / 2))])

    # LOCAL TRACKS
    users = {}
    for r, blocks in enumerate(row_blocks):
        for b, block in enumerate(blocks):
            block["vias"], block["reach"] = {}, {}
            for column in block["columns"]:
                for key, x in column_vias(column):
                    block["reach"].setdefault(key, []).append(x)
                    if column["kind"] != "tie":
                        block["vias"].setdefault(key, []).append(x)
            # vctrl takes the track of both stages wherever either has varactors,
            # so that the input tracks on either side of it see the same neighbour
            for key in [k for k in block["reach"] if k[1] == "vctrl"]:
                other = (1 - key[0], "vctrl")
                if other not in block["reach"] and None not in block["pair"]:
                    block["reach"][other] = list(block["reach"][key])
                    block["vias"][other] = list(block["vias"][key])
                    block["nets"][other] = block["nets"][key]
            for key in block["vias"]:
                users.setdefault(block["nets"][key], []).append((r, b, key))
    global_nets = {net for net, where in users.items() if len(where) > 1}
    # Every leaf output rises into the channel, whether a tap stage takes it or not.
    leaves = {net for net in ports if net.startswith("leaf_")}
    global_nets |= leaves

    # RISERS
    # Each P riser is placed first, its N twin at the mirror image about the
    # stage centre, and the lag's at the mirror image of the lead's about the
    # block centre, so that every riser has mirrored neighbours. Risers of
    # different rows meet only where both nets run between the rows.
    rows_of = {}
    for net, where in users.items():
        rows_of[net] = {r for r, b, key in where}
    mixed = {net for net in global_nets if len(rows_of[net]) > 1}
    taken = {r: [] for r in range(len(row_blocks))}
    risers = {}

    def free(x, r, net):
        others = taken[r] + [t for q in taken if q != r for t, n in risers_by_row[q] if n in mixed] \
            if net in mixed else taken[r]
        return all(abs(x - other) >= RISER_PITCH for other in others)

    risers_by_row = {r: [] for r in range(len(row_blocks))}
    for r, blocks in enumerate(row_blocks):
        for b, block in enumerate(blocks):
            centre = {}
            for slot in (0, 1):
                xs = [c["x"] for c in block["columns"] if c.get("slot") == slot]
                if xs:
                    centre[slot] = (min(xs) + max(xs)) / 2
            middle = (block["x0"] + block["x1"]) / 2
            keys = sorted((key for key in block["vias"] if block["nets"][key] in global_nets),
                          key=lambda k: (k[0], (1 - k[0], k[1]) not in block["vias"],
                                         {"p": 0, "n": 1}.get(side(k[1]), 2), ROLES.index(k[1])))

            def place(key, x):
                taken[r].append(x)
                risers_by_row[r].append((x, block["nets"][key]))
                risers[(r, b, key)] = x

            for key in keys:
                if (r, b, key) in risers:
                    continue
                net = block["nets"][key]
                partner = (key[0], twin(key[1], ROLES))
                paired = partner in block["vias"] and block["nets"][partner] in global_nets
                image = (1 - key[0], key[1])
                if key[0] == 1 and (r, b, image) in risers:
                    x = snap(2 * middle - risers[(r, b, image)])
                    if free(x, r, net):
                        place(key, x)
                        continue
                own = [x for c in block["columns"] if c.get("slot") == key[0]
                       for k, x in column_vias(c) if k == key] or block["vias"][key]
                want = sum(own) / len(own)
                for step in range(4000):
                    x = snap(want + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1))
                    if not free(x, r, net):
                        continue
                    if not paired:
                        place(key, x)
                        break
                    other = snap(2 * centre[key[0]] - x)
                    if abs(other - x) >= RISER_PITCH and free(other, r, block["nets"][partner]):
                        place(key, x)
                        place(partner, other)
                        break
                else:
                    sys.exit("layout: no room for a riser of " + net)

    # GLOBAL TRACKS
    # A P net and its N twin take one lane, one track apart, between two vss
    # shields one track away, so that both see the same metal beside them.
    spans = {}
    for (r, b, key), x in risers.items():
        net = row_blocks[r][b]["nets"][key]
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))
    for net in list(spans):
        other = twin(net, spans)
        if other:
            spans[net] = (min(spans[net][0], spans[other][0]), max(spans[net][1], spans[other][1]))
    # Every leaf then runs as far in the channel as the longest tap run, so that
    # all sixteen leaves carry the same wire. A leaf without a tap stage has no
    # second riser, and its dead end runs on by the channel length that holds a
    # riser's capacitance.
    run = max(spans[net][1] - spans[net][0] for net in leaves)
    tapped = {block["nets"][key] for (r, b, key) in risers if block_is_tap(row_blocks[r][b])}
    for net in leaves:
        length = run if net in tapped else run + RISER_RUN
        centre = (spans[net][0] + spans[net][1]) / 2
        centre = min(max(centre, MARGIN + length / 2), span - MARGIN - length / 2)
        spans[net] = (snap(centre - length / 2), snap(centre + length / 2))
    groups = []
    for net in sorted(spans):
        other = twin(net, spans)
        if other is None:
            groups.append([net])
        elif net < other:
            first, second = (net, other) if "_p" in net or other.endswith("_n") else (other, net)
            groups.append([first, second])
    # Nets of row 0 alone run in a channel below it, so that the channel between the
    # rows, which the level-2 chains cross, holds only the nets that need it. Nets
    # that join the rows take its lower lanes, nets of the last row alone the upper ones.
    def category(group):
        where = set().union(*(rows_of[n] for n in group))
        return 1 if len(where) > 1 else (0 if where == {0} else 2)

    lanes = {"low": [], "main": []}
    level_of, channel_of = {}, {}
    for group in sorted(groups, key=lambda g: (category(g), min(spans[n][0] for n in g))):
        lo = min(spans[n][0] for n in group)
        hi = max(spans[n][1] for n in group)
        name = "low" if category(group) == 0 and len(row_blocks) > 1 else "main"
        taken_lanes = lanes[name]
        for lane, (right, kind) in enumerate(taken_lanes):
            if kind == category(group) and lo - right > 1.4:
                taken_lanes[lane] = (hi, kind)
                break
        else:
            taken_lanes.append((hi, category(group)))
            lane = len(taken_lanes) - 1
        for offset, net in enumerate(group):
            level_of[net] = LANE * lane + 2 + 2 * offset
            channel_of[net] = name
    channel = frame.top - 0.1 + CHANNEL_MARGIN
    floor = frame.bottom + 0.1 - CHANNEL_MARGIN
    row_base = [0.0]
    for _ in row_blocks[1:]:
        row_base.append(snap(channel + LANE * len(lanes["main"]) * TRACK_PITCH + CHANNEL_MARGIN - frame.bottom))

    def lane_y(net, level=None):
        level = level_of[net] if level is None else level
        return snap(floor - level * TRACK_PITCH) if channel_of[net] == "low" else snap(channel + level * TRACK_PITCH)

    # DRAWING
    lay = Layout(top_name)
    labelled = set()
    for r, blocks in enumerate(row_blocks):
        base = row_base[r]
        draw_row_frame(lay, frame, base, span)
        for column in ends[r]:
            draw_column(lay, frame, base, column, {})
        for b, block in enumerate(blocks):
            track_y = {key: snap(base + frame.first_track + track_level(key) * TRACK_PITCH)
                       for key in block["reach"]}
            anchor = base + frame.anchor
            for column in block["columns"]:
                draw_column(lay, frame, base, column, track_y, anchor)
            extent = {}
            for key, xs in block["reach"].items():
                xs = list(xs)
                if (r, b, key) in risers:
                    x = risers[(r, b, key)]
                    xs.append(x)
                    top = lane_y(block["nets"][key])
                    via2(lay, x, track_y[key])
                    via2(lay, x, top)
                    # A riser crosses the whole band, whichever track it leaves, so
                    # that a P net and its N twin cross the same tracks.
                    band = (base + frame.first_track, base + frame.first_track + (2 * len(ROLES) - 1) * TRACK_PITCH)
                    lay.box(MET3, x - RISER / 2, min(top, band[0]) - 0.2, x + RISER / 2, max(top, band[1]) + 0.2)
                extent[key] = [min(xs) - 0.2, max(xs) + 0.2]
            # P and N twins share one extent, and the lead's tracks mirror the
            # lag's about the block centre, so that both stages and both sides
            # carry the same wire whatever the varactors ask of the lag.
            middle = (block["x0"] + block["x1"]) / 2
            for _ in range(2):
                for key in extent:
                    other = (key[0], twin(key[1], ROLES))
                    mirror = (1 - key[0], key[1])
                    if other in extent:
                        extent[key] = [min(extent[key][0], extent[other][0]), max(extent[key][1], extent[other][1])]
                    if mirror in extent and None not in block["pair"]:
                        low, high = 2 * middle - extent[mirror][1], 2 * middle - extent[mirror][0]
                        extent[key] = [min(extent[key][0], low), max(extent[key][1], high)]
            for key, (x0, x1) in extent.items():
                lay.box(MET2, snap(x0), track_y[key] - TRACK / 2, snap(x1), track_y[key] + TRACK / 2)
                net = block["nets"][key]
                if net in ports and net not in global_nets and net not in labelled:
                    lay.label(MET2, x0 + 0.2, track_y[key], net)
                    labelled.add(net)

    # A run is widened toward its shield over the length that the balance table
    # gives, which evens out the stage loads without moving any wire.
    widen = read_balance()
    for net, level in level_of.items():
        y = lane_y(net)
        lo, hi = spans[net]
        lay.box(MET2, lo - 0.2, y - TRACK / 2, hi + 0.2, y + TRACK / 2)
        length = min(widen.get(net, 0.0), hi - lo + 0.4)
        if length > 0.5:
            edge = -1 if level % LANE == 2 else 1
            if channel_of[net] == "low":
                edge = -edge
            lay.box(MET2, lo - 0.2, y + edge * TRACK / 2, snap(lo - 0.2 + length), y + edge * (TRACK / 2 + TRACK_PITCH))
        if net in ports:
            lay.label(MET2, lo, y, net)
            labelled.add(net)

    # SUPPLY STRAPS BETWEEN THE ROWS, AND THE SHIELDS OF THE CHANNEL
    if len(row_base) > 1:
        shields = [snap(channel + LANE * lane * TRACK_PITCH) for lane in range(len(lanes["main"]) + 1)]
        if lanes["low"]:
            shields += [snap(floor - LANE * lane * TRACK_PITCH) for lane in range(len(lanes["low"]) + 1)]
        for y in shields:
            lay.box(MET2, 0.0, y - TRACK / 2, span, y + TRACK / 2)
            via2(lay, 0.6, y)
            via2(lay, span - 0.6, y)
        for x, rail in ((0.6, "vss"), (1.5, "vdd"), (span - 0.6, "vss"), (span - 1.5, "vdd")):
            ys = [base + sum(getattr(frame, rail)) / 2 for base in row_base]
            for y in ys:
                via2(lay, x, y)
            if rail == "vss":
                ys += shields
            lay.box(MET3, x - RISER / 2, min(ys) - 0.25, x + RISER / 2, max(ys) + 0.25)
    lay.label(MET1, 2.0, sum(frame.vss) / 2, "vss")
    lay.label(MET1, 2.0, sum(frame.vdd) / 2, "vdd")
    labelled |= {"vss", "vdd"}

    missing = [port for port in ports if port not in labelled]
    if missing:
        sys.exit("layout: ports without a label: " + " ".join(missing))
    box = lay.top.bbox()
    lay.size = (box.width() / 1000, box.height() / 1000)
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
    lay.box(MET2, 0.0, base + frame.shield[0], span, base + frame.shield[1])
    for low, high in (frame.vss, frame.vdd):
        lay.box(MET1, 0.0, base + low, span, base + high)
        lay.box(MET2, 0.0, base + low, span, base + high)
        for x in cuts(0.2, span - 0.2, 0.6, 0.15):
            via1(lay, x, base + (low + high) / 2)


def draw_column(lay, frame, base, column, track_y, anchor=None):
    x = column["x"]
    vss = base + sum(frame.vss) / 2
    vdd = base + sum(frame.vdd) / 2

    def tie(xs, span, key):
        y = track_y[key]
        via1(lay, xs, y)
        stub(lay, xs, min(span[0], y - 0.16), max(span[1], y + 0.16))

    if column["kind"] == "varactor":
        # Every stub of a unit crosses the whole band, so that the P and N
        # tracks above and below vctrl pass over the same metal.
        c = contact_offset(column["l"])
        device = mos(lay, x, base + frame.n_top - column["w"], column["w"], column["l"], True)
        band = (base + frame.first_track - 0.16, base + frame.first_track + (2 * len(ROLES) - 1) * TRACK_PITCH + 0.16)
        tie(x, (min(device["gate"][0], band[0]), max(device["gate"][1], band[1])), column["gate"])
        for offset in (-c, c):
            tie(x + offset, (min(device["sd"][0], band[0]), max(device["sd"][1], band[1])), column["sd"])
            other = (1 - column["sd"][0], column["sd"][1])
            if other in track_y:
                via1(lay, x + offset, track_y[other])
        return

    wn, ln = column["n"]
    wp, lp = column["p"]
    n = mos(lay, x, base + frame.n_top - wn, wn, ln, True)
    p = mos(lay, x, base + frame.p_edge + wp, wp, lp, False)
    c = contact_offset(ln)
    if contact_offset(lp) != c:
        sys.exit("layout: an inverter column needs one length")
    drain = x - c if column.get("flip") else x + c
    source = x + c if column.get("flip") else x - c
    stub(lay, source, vss, n["sd"][1])
    stub(lay, source, p["sd"][0], vdd)
    via1(lay, source, base + sum(frame.shield) / 2)
    if column["kind"] in ("dummy", "tie"):
        stub(lay, x, vss, n["gate"][1])
        stub(lay, drain, vss, n["sd"][1])
        stub(lay, x, p["gate"][0], vdd)
        stub(lay, drain, p["sd"][0], vdd)
        return

    tie(x, (n["gate"][0], p["gate"][1]), column["gate"])
    if column["kind"] == "inverter":
        tie(drain, (n["sd"][0], p["sd"][1]), column["drain"])
        return
    # The open drain of a load still takes a via, since the metal rules ask one of every met1 piece.
    stub(lay, drain, n["sd"][0], p["sd"][1])
    if not n["sd"][0] + 0.16 < anchor < p["sd"][1] - 0.16:
        sys.exit("layout: no room for the via of an open drain")
    via1(lay, drain, anchor)
    lay.box(MET2, drain - 0.13, anchor - 0.16, drain + 0.13, anchor + 0.16)


def main():
    out = os.path.join(ROOT, "build", "gds", "phase_tree.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    lay = build()
    lay.layout.write(out)
    print("layout: wrote %s, %.1f x %.1f um" % (out, lay.size[0], lay.size[1]))


if __name__ == "__main__":
    main()
