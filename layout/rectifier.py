# Rectifier core from the SG13G2 PCells: klayout -zz -r layout/rectifier.py, with KLAYOUT_PATH set for the kit

import os
import klayout.db as db

# conveyor devices, one line a schematic group of `count` instances named BASE A, B, C ..., or
# BASE1, BASE2 ... where the name ends in {i}. A node may differ between instances: {i} in it is
# the instance number, and a comma list gives each instance its own name in turn.
# nodes are d g s b for MOS and the schematic's order for rppd and cmim; fingers is layout only
DDCC = """
# name   type   w     l    fingers count  nodes
XMB      pmos   8     2    1       1      ib ib vdd vdd
XMT1     pmos   37.5  2    2       4      cs1 ib vdd vdd
XMT2     pmos   37.5  2    2       4      cs2 ib vdd vdd
XM1      pmos   25    1    2       4      foldb y1 cs1 cs1
XM2      pmos   25    1    2       4      folda y2 cs1 cs1
XM3      pmos   25    1    2       4      foldb y3 cs2 cs2
XM4      pmos   25    1    2       4      folda xs cs2 cs2
XMPA     pmos   37.5  2    2       4      folda ib vdd vdd
XMPB     pmos   37.5  2    2       4      gx ib vdd vdd
XMNA     nmos   12    2    2       4      folda folda sna{i} vss
XMNB     nmos   12    2    2       4      foldb folda snb{i} vss
XRNA{i}  rppd   4     80   1       4      sna{i} vss vss
XRNB{i}  rppd   4     80   1       4      snb{i} vss vss
XMCB     nmos   20    0.5  2       4      gx vcn foldb vss
XMPV     pmos   7.5   2    1       1      vcn ib vdd vdd
XRV{i}   rppd   1     20   1       10     vcn,vl1,vl2,vl3,vl4,vl5,vl6,vl7,vl8,vl9 vl1,vl2,vl3,vl4,vl5,vl6,vl7,vl8,vl9,vlift vss
XMV1     nmos   1.5   1    1       1      vlift vlift vstack vss
XMV2     nmos   1.5   1    1       1      vstack vstack vss vss
XMX      pmos   50    0.5  4       4      x gx vx vdd
XMKR     pmos   40    0.5  4       1      gk gx vdd vdd
XMKN     nmos   7.4   0.5  2       1      gk ib_sink kn vss
XMKS     nmos   27.8  1    4       1      kn gsink vss vss
XMKC     pmos   20    0.5  4       1      vss gk gx gx
XMKA     pmos   1.5   0.5  1       1      ka ka vdd vdd
XMKE     pmos   20    0.5  4       1      kb kb ka ka
XMKG     pmos   32    0.5  8       1      kg kg kb kb
XCKG     cmim   18.3  18.3 1       1      kg vss
XMKB     nmos   1.1   1    1       1      kg gsink vss vss
XMKL     pmos   15.3  0.5  4       1      kd kg gk gk
XMKD     nmos   8     0.5  2       1      kd ib_sink vss vss
XRZ      rppd   1     9.2  1       1      gx comp vss
XCC      cmim   24    24   1       1      comp x
"""

# shared sink and its bias, drawn between the conveyors
SINK = """
# name type   w     l    fingers count  nodes
XMDC   nmos   5     0.5  1       1      ib_sink ib_sink gsink vss
XMDS   nmos   5     1    1       1      gsink gsink vss vss
XMSC   nmos   12    0.5  2       7      x ib_sink sink vss
XMSS   nmos   45    1    5       7      sink gsink vss vss
"""

# placement: ring groups from the bottom up, each a (tap, net) ring round its rows, and each row
# segments split by "|": chain takes the bases' instances in turn, mix goes round robin over them,
# abba gives A B B A A B B A, pair is abba with a dummy at each row end, and series draws a resistor
# chain with the joints between neighbours strapped in Metal1. A list of rings is one row shared by
# rings side by side, for devices in wells of their own. What follows ">>" in a row is drawn beyond
# the spines, in a ring of the same net, on the row's own source and drain tracks.
# The X stage, the tops, the own-well row and the cascode row are neighbours, so gx and gk stay
# within a few channels, and the pairs sit on the fold mirror with their gates towards the input straps.
DDCC_GROUPS = [
    ("ntap", "vdd", ["chain XMB XMPV XMKA | mix XMT1 XMT2", "chain XMX XMKR", "mix XMPA XMPB"]),
    [("ntap", "ka", "chain XMKE"), ("ntap", "kb", "chain XMKG"), ("ntap", "gk", "chain XMKL"),
     ("ntap", "gx", "chain XMKC")],
    ("ptap", "vss", ["abba XMNA XMNB >> pair XRNA XRNB",
                     "series XRV | chain XMV1 XMV2 XMKD XMKB XMKS XMKN XRZ XMCB"]),
    ("ntap", "cs1", ["pair XM1 XM2"]),
    ("ntap", "cs2", ["pair XM3 XM4"]),
]
SINK_GROUPS = [
    ("ptap", "vss", ["chain XMSS", "chain XMDC XMDS | chain XMSC"]),
]

DDCC_PORTS = "y1 y2 y3 x xs gx gk gsink ib ib_sink vx vdd vss"
SINK_PORTS = "x gsink ib_sink vss"
CONVEYORS = [("XA", "inp inn vref x xsa gxa gka gsink ib_a ib_sink vxa vdd vss"),
             ("XB", "inn inp vref x xsb gxb gkb gsink ib_b ib_sink vxb vdd vss")]
# shared nets: supplies and the sink bias strapped below the core, inputs above it, x level with
# the X stage's drains
BELOW = "vss vdd gsink ib_sink vxa vxb"
ABOVE = "inp inn vref"
LEVEL = "x"
OUTPUT = "build/gds/rectifier.gds"

# nets drawn wide, then the loop's fast nodes, which get narrow wires kept apart from their neighbours
# and the spines nearest the rings; then pitches in um
WIDE = {"vdd", "vss", "x", "sink", "vx"}
FAST = {"gx", "gk", "comp", "folda", "foldb"}
NEAR_SPINES = ["gx", "comp", "x", "gk", "folda", "foldb"]
DEVICE_GAP = 1.0
TRACK_SPACE = 0.3
FAST_SPACE = 0.8
FAST_SPINE_SPACE = 1.6
RING_MARGIN = 1.5
RING_WIDTH = 1.0
GROUP_GAP = 3.0
SPINE_SPACE = 0.5
BLOCK_GAP = 6.0
CAP_LEAD = 2.5
CAP_JOG_STEP = 1.5
SIDE_GAP = 2.0
MIN_SPINE = 1.0

LAYERS = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "nbulay": (32, 0), "tgo": (44, 0), "poly": (5, 0),
          "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal3_pin": (30, 2), "metal3_text": (30, 25),
          "metal4": (50, 0), "metal4_pin": (50, 2), "metal4_text": (50, 25), "metal5": (67, 0), "topmetal1": (126, 0)}
PCELLS = {"pmos": "pmosHV", "nmos": "nmosHV", "rppd": "rppd", "cmim": "cmim"}
NODES = {"pmos": 4, "nmos": 4, "rppd": 3, "cmim": 2}


def instance_nodes(field, count, line):
    names = field.split(",")
    if len(names) == 1:
        names *= count
    if len(names) != count:
        raise ValueError("node list %s does not give %d instances in: %s" % (field, count, line))
    return [name.replace("{i}", str(i + 1)) for i, name in enumerate(names)]


def read_table(text):
    devices = {}
    for line in text.strip().splitlines():
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) < 7:
            raise ValueError("short device line: " + line)
        base, kind, w, l, fingers, count = fields[:6]
        nodes = fields[6:]
        if kind not in PCELLS:
            raise ValueError("unknown device type %s in: %s" % (kind, line))
        if len(nodes) != NODES[kind]:
            raise ValueError("wrong node count in: " + line)
        count = int(count)
        if "{i}" in base:
            names = [base.replace("{i}", str(i + 1)) for i in range(count)]
            base = base.replace("{i}", "")
        else:
            names = [base] if count == 1 else [base + chr(ord("A") + i) for i in range(count)]
        columns = [instance_nodes(node, count, line) for node in nodes]
        devices[base] = [dict(name=name, kind=kind, w=float(w), l=float(l), fingers=int(fingers),
                              nodes=[column[i] for column in columns])
                         for i, name in enumerate(names)]
    return devices


def interleave(lists):
    out = []
    for i in range(max(len(group) for group in lists)):
        out += [group[i] for group in lists if i < len(group)]
    return out


def with_dummies(row):
    # A MOS dummy is one poly finger of the pair's own size at each end, strapped to the common
    # source. It is drawn without active, because Magic gives a MOS dummy with all terminals on cs the
    # whole net's Metal1 as its source junction, and LVS drops only such fully shorted dummies.
    # A resistor dummy is the whole resistor with both heads on the ring, which LVS drops as shorted.
    model = row[0]
    if model["kind"] == "rppd":
        dummy = dict(model, name=model["name"] + "_dummy", nodes=[model["nodes"][2]] * 3, dummy=True)
    else:
        dummy = dict(model, name=model["name"] + "_dummy", w=model["w"] / model["fingers"], fingers=1,
                     nodes=[model["nodes"][3]] * 4, dummy=True)
    return [dummy] + row + [dict(dummy)]


def series(chain, segment):
    # every other resistor is drawn upside down, so each joint is two heads side by side
    for first, second in zip(chain, chain[1:]):
        if first["kind"] != "rppd" or second["kind"] != "rppd" or first["nodes"][1] != second["nodes"][0]:
            raise ValueError("not a resistor chain: %r" % segment)
    for i, device in enumerate(chain):
        device["flip"] = i % 2 == 1
        device["joints"] = {device["nodes"][n] for n, neighbour in ((0, i - 1), (1, i + 1))
                            if 0 <= neighbour < len(chain)}
    return chain


def place_row(spec, devices):
    row, side = [], []
    main, *beyond = spec.split(">>")
    if len(beyond) > 1:
        raise ValueError("row %r has more than one part beyond the spines" % spec)
    for part, out in ((main, row), (beyond[0] if beyond else "", side)):
        for segment in part.split("|") if part.strip() else []:
            out += place_segment(segment, spec, devices)
    for device in side:
        device["side"] = True
    return row + side


def place_segment(segment, spec, devices):
    pattern, *bases = segment.split()
    missing = [base for base in bases if base not in devices]
    if missing:
        raise ValueError("row %r names no device %s" % (spec, " ".join(missing)))
    lists = [devices[base] for base in bases]
    if pattern == "chain":
        return [device for group in lists for device in group]
    if pattern == "mix":
        return interleave(lists)
    if pattern == "series" and len(lists) == 1:
        return series(lists[0], segment)
    if pattern in ("abba", "pair") and len(lists) == 2 and len(lists[0]) == len(lists[1]):
        first, second = lists
        order = []
        for i in range(len(first)):
            order += [first[i], second[i]] if i % 2 == 0 else [second[i], first[i]]
        return with_dummies(order) if pattern == "pair" else order
    raise ValueError("cannot place %r" % segment)


def check_placement(groups, devices):
    placed = [d["name"] for _, _, rows in groups for row in rows for d in row if "_dummy" not in d["name"]]
    listed = [d["name"] for group in devices.values() for d in group if d["kind"] != "cmim"]
    twice = sorted({name for name in placed if placed.count(name) > 1})
    if sorted(placed) != sorted(listed) or twice:
        raise ValueError("placed twice: %s; in no row: %s; not placeable in a row: %s"
                         % (" ".join(twice), " ".join(sorted(set(listed) - set(placed))),
                            " ".join(sorted(set(placed) - set(listed)))))
    for tap, net, rows in groups:
        for device in (d for row in rows for d in row):
            bulk = device["nodes"][2] if device["kind"] == "rppd" else device["nodes"][3]
            if (device["kind"] == "pmos") != (tap == "ntap") or bulk != net:
                raise ValueError("%s has bulk %s but sits in the %s ring on %s" % (device["name"], bulk, tap, net))


def snap(value):
    return round(value * 100) / 100


def track_width(net):
    return 0.8 if net in WIDE else 0.2 if net in FAST else 0.3


def track_space(net):
    return FAST_SPACE if net in FAST else TRACK_SPACE


def levels(nets, y):
    # track centres upwards from y, and the first free height above them
    centres, previous = {}, None
    for net in nets:
        if previous is not None:
            y += max(track_space(previous), track_space(net))
        y += track_width(net) / 2
        centres[net] = snap(y)
        y += track_width(net) / 2
        previous = net
    return centres, snap(y + (track_space(previous) if previous else TRACK_SPACE))


def spine_width(net):
    return 1.6 if net in WIDE else 0.3 if net in FAST else 0.4


def spine_space(net):
    return FAST_SPINE_SPACE if net in FAST else SPINE_SPACE


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.variants = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError("no PCell %s in SG13_dev; KLAYOUT_PATH must point at the kit" % name)
            self.variants[key] = cell
        return self.variants[key]

    def boxes(self, cell, name):
        region = db.Region(cell.begin_shapes_rec(self.layer(name))).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()),
                      key=lambda box: (box.left, box.bottom))

    def extent(self, cell, name):
        boxes = self.boxes(cell, name)
        total = boxes[0]
        for box in boxes[1:]:
            total += box
        return total

    def box(self, cell, name, x0, y0, x1, y1):
        cell.shapes(self.layer(name)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def put(self, cell, pcell, x, y):
        cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(x, y)))

    def via(self, cell, bottom, top, x, y, columns=1, rows=1):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        self.put(cell, self.pcell("via_stack", params), x, y)

    def label(self, cell, metal, net, x0, y0, x1, y1):
        self.box(cell, metal, x0, y0, x1, y1)
        self.box(cell, metal + "_pin", x0, y0, x1, y1)
        cell.shapes(self.layer(metal + "_text")).insert(db.DText(net, db.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))


class Block:
    """Rows of devices in rings, M2 tracks beside each row and one M3 spine a shared net, in a cell of its own."""

    def __init__(self, drawing, name, table, groups, ports, ends):
        self.drawing = drawing
        self.cell = drawing.layout.create_cell(name)
        self.devices = read_table(table)
        self.ports = ports.split()
        self.ends = ends          # port -> "below" or "above", for the ports that run to a strap
        self.tiers = []           # rings stacked upwards; a tier of several rings shares one row
        for entry in groups:
            rings = entry if isinstance(entry, list) else [entry]
            if len(rings) > 1 and any(not isinstance(specs, str) for _, _, specs in rings):
                raise ValueError("rings side by side take one row each: %r" % (entry,))
            self.tiers.append([(tap, net, [place_row(spec, self.devices) for spec in
                                           ([specs] if isinstance(specs, str) else specs)])
                               for tap, net, specs in rings])
        self.groups = [ring for tier in self.tiers for ring in tier]
        check_placement(self.groups, self.devices)
        self.width = max(self.tier_width(tier) for tier in self.tiers)
        self.ring_right = snap(self.width + RING_MARGIN + RING_WIDTH)
        self.tracks = {}          # (net, y) -> [x0, x1, x of each ring side that the net ties]
        self.landings = []        # (net, y) of each M4 jog to a capacitor
        self.spans = {}           # net -> (y0, y1) of its spine
        self.sides = []           # rows drawn beyond the spines, once the spines are placed
        self.rows = {}            # (net, y) -> the row whose channel holds that track
        self.draw_rows()
        self.assign_spines()

    def pcell_of(self, device):
        params = {"w": "%gu" % device["w"], "l": "%gu" % device["l"]}
        if device["kind"] == "rppd":
            params["b"] = "0"
        else:
            params["ng"] = device["fingers"]
        cell = self.drawing.pcell(PCELLS[device["kind"]], params)
        return cell, self.drawing.extent(cell, "poly" if device["kind"] == "rppd" else "activ")

    def row_width(self, row):
        row = [device for device in row if not device.get("side")]
        return sum(self.pcell_of(device)[1].width() for device in row) + DEVICE_GAP * (len(row) - 1)

    def tier_width(self, tier):
        ring = 2 * (RING_MARGIN + RING_WIDTH) + GROUP_GAP
        return sum(max(self.row_width(row) for row in rows) for _, _, rows in tier) + ring * (len(tier) - 1)

    def track(self, net):
        return min(y for (name, y) in self.tracks if name == net)

    def draw_rows(self):
        y = 0.0
        for tier in self.tiers:
            if len(tier) == 1:
                y = self.draw_ring_of_rows(*tier[0], y)
            else:
                y = self.draw_tier(tier, y)
            y += GROUP_GAP
        self.top = y - GROUP_GAP
        for side in self.sides:
            self.top = max(self.top, side["top"])

    def draw_ring_of_rows(self, tap, net, rows, y):
        # rows sit against the right side, where the spines are, and each ring is as wide as its rows
        left = snap(self.width - max(self.row_width(row) for row in rows) - RING_MARGIN - RING_WIDTH)
        bottom, rungs = y, []
        for i, row in enumerate(rows):
            if i:
                rungs.append(snap(y + 0.5))
                y += 0.5 + RING_WIDTH
            bar = rungs[-1] if rungs else bottom
            y = self.draw_row([(row, tap, net, self.width, self.ring_right)], y + RING_WIDTH + 0.5, bar) + 0.3
        top = snap(y + 0.5 + RING_WIDTH)
        self.draw_ring(tap, net, left, bottom, top, rungs, self.ring_right)
        return top

    def draw_tier(self, tier, y):
        # one row through rings side by side, the last against the right side
        segments, right = [], self.width
        for tap, net, (row,) in reversed(tier):
            segments.insert(0, (row, tap, net, right, snap(right + RING_MARGIN + RING_WIDTH)))
            right = snap(right - self.row_width(row) - 2 * (RING_MARGIN + RING_WIDTH) - GROUP_GAP)
        top = snap(self.draw_row(segments, y + RING_WIDTH + 0.5, y) + 0.3 + 0.5 + RING_WIDTH)
        for row, tap, net, rows_right, ring_right in segments:
            left = snap(rows_right - self.row_width(row) - RING_MARGIN - RING_WIDTH)
            self.draw_ring(tap, net, left, y, top, [], ring_right)
        return top

    def finish(self, cap_y=None):
        # resistors beyond the spines, capacitors beside the spines with their bottom at cap_y, then
        # every track and spine
        self.side_right = self.spine_right
        for side in self.sides:
            self.draw_side(side)
        caps = [d for group in self.devices.values() for d in group if d["kind"] == "cmim"]
        x = snap(self.spine_right + 3.0)
        self.cap_right = self.spine_right
        for i, device in enumerate(caps):
            if cap_y is None:
                raise ValueError("no height given for the capacitor " + device["name"])
            self.draw_cap(device, x, snap(cap_y), i, max(d["l"] for d in caps))
            self.cap_right = snap(x + device["w"])
            x = snap(x + device["w"] + 3.0)
        self.draw_tracks()
        self.draw_spines()

    def channel_nets(self, devices):
        down, up = [], []
        for device in devices:
            nodes = device["nodes"]
            if device.get("side"):
                lower, upper = [nodes[0]], []
            elif device["kind"] == "rppd":
                lower, upper = ([nodes[1]], [nodes[0]]) if device.get("flip") else ([nodes[0]], [nodes[1]])
            else:
                lower, upper = [nodes[2], nodes[0]], [nodes[1]]
            joints = device.get("joints", ())
            down += [net for net in lower if net not in down and net not in joints]
            up += [net for net in upper if net not in up and net not in joints]
        return down, up

    def draw_row(self, segments, y, bar):
        # segments are (devices, tap, ring net, right end of the devices, right side of the ring)
        down, up = self.channel_nets([d for row, *_ in segments for d in row])
        below, level = levels(down, y)
        base = snap(level + 0.4)
        height = max(device["l"] if device["kind"] == "rppd" else device["w"] / device["fingers"]
                     for row, *_ in segments for device in row if not device.get("side"))
        above, level = levels(up, base + height + 0.9)
        row_id = len(set(self.rows.values()))
        self.rows.update({(net, y): row_id for channel in (below, above) for net, y in channel.items()})

        for row, tap, ring_net, right, ring_right in segments:
            side = [device for device in row if device.get("side")]
            if side:
                top = snap(base + max(device["l"] for device in side) + 1.45)
                self.sides.append(dict(devices=side, tap=tap, net=ring_net, base=base, below=below,
                                       bottom=bar, top=snap(top + RING_WIDTH)))
            row = [device for device in row if not device.get("side")]
            x = snap(right - self.row_width(row))
            heads, gate_oxide = {}, None
            for device in row:
                pcell, extent = self.pcell_of(device)
                origin = db.DVector(x - extent.left, base)
                if device["kind"] == "rppd":
                    self.drawing.put(self.cell, pcell, origin.x, origin.y)
                    self.draw_resistor(device, pcell, origin, below, above, (ring_net, ring_right), heads)
                else:
                    if device.get("dummy"):
                        self.draw_dummy(device, pcell, origin, above, (ring_net, ring_right))
                    else:
                        self.drawing.put(self.cell, pcell, origin.x, origin.y)
                        self.draw_mos(device, pcell, origin, below, above, (ring_net, ring_right))
                    oxide = self.drawing.extent(pcell, "tgo").moved(origin)
                    gate_oxide = oxide if gate_oxide is None else gate_oxide + oxide
                x = snap(x + extent.width() + DEVICE_GAP)
            if gate_oxide is not None:
                self.drawing.box(self.cell, "tgo", gate_oxide.left, gate_oxide.bottom, gate_oxide.right, gate_oxide.top)
        return level

    def draw_resistor(self, device, pcell, origin, below, above, ring, heads):
        # a chain's joints are strapped to the neighbour's head on the same end
        pads = sorted(self.drawing.boxes(pcell, "metal1"), key=lambda box: box.bottom)
        low, high = pads[0].moved(origin), pads[-1].moved(origin)
        nets = device["nodes"][1::-1] if device.get("flip") else device["nodes"][:2]
        for net, pad, y, channel in ((nets[0], low, low.bottom, below), (nets[1], high, high.top, above)):
            if net in device.get("joints", ()):
                if net in heads:
                    other = heads[net]
                    self.drawing.box(self.cell, "metal1", other.left, pad.bottom, pad.right, pad.top)
                heads[net] = pad
            else:
                self.stub(net, pad.center().x, y, channel, ring)

    def draw_mos(self, device, pcell, origin, below, above, ring):
        drain, source = device["nodes"][0], device["nodes"][2]
        strips = [box.moved(origin) for box in self.drawing.boxes(pcell, "metal1")]
        for i, strip in enumerate(strips):
            self.stub(source if i % 2 == 0 else drain, strip.center().x, strip.bottom, below, ring)

        self.draw_gate(device, pcell, origin, above, ring)

    def draw_dummy(self, device, pcell, origin, above, ring):
        for finger in self.drawing.boxes(pcell, "poly"):
            finger = finger.moved(origin)
            self.drawing.box(self.cell, "poly", finger.left, finger.bottom, finger.right, finger.top)
        self.draw_gate(device, pcell, origin, above, ring)

    def draw_gate(self, device, pcell, origin, above, ring):
        # gate strap: poly bar over the finger ends, one contact a finger, Metal1 across the contacts
        drawing, cell = self.drawing, self.cell
        gate = device["nodes"][1]
        fingers = [box.moved(origin) for box in drawing.boxes(pcell, "poly")]
        top = origin.y + device["w"] / device["fingers"]
        drawing.box(cell, "poly", fingers[0].left, top + 0.1, fingers[-1].right, top + 0.5)
        for finger in fingers:
            drawing.via(cell, "GatPoly", "Metal1", finger.center().x, top + 0.3)
        left, right = fingers[0].center().x, fingers[-1].center().x
        drawing.box(cell, "metal1", left - 0.13, top + 0.22, right + 0.13, top + 0.38)
        self.stub(gate, snap((left + right) / 2), top + 0.3, above, ring)

    def stub(self, net, x, y, levels, ring):
        # ring is (ring net, x of its right side); a net on its own ring ties to that side
        level = levels[net]
        self.drawing.box(self.cell, "metal1", x - 0.08, y, x + 0.08, level)
        self.drawing.via(self.cell, "Metal1", "Metal2", x, level, rows=2 if net in WIDE else 1)
        span = self.tracks.setdefault((net, level), [x, x, set()])
        span[0], span[1] = min(span[0], x), max(span[1], x)
        if net == ring[0]:
            span[2].add(snap(ring[1] - RING_WIDTH / 2))

    def draw_side(self, side):
        # The resistor array beyond the spines, with its heads on the row's source tracks and its
        # other heads on the ring's top bar. A dummy has both heads on the ring, which is tied to the
        # ring net's track in the row's channel at both sides.
        drawing, cell = self.drawing, self.cell
        devices, ring_net, below = side["devices"], side["net"], side["below"]
        left = snap(self.spine_right + SIDE_GAP)
        x = snap(left + RING_WIDTH + RING_MARGIN)
        bar = side["top"] - RING_WIDTH
        for device in devices:
            if device["kind"] != "rppd" or device["nodes"][1] != ring_net:
                raise ValueError("%s cannot be drawn beyond the spines" % device["name"])
            pcell, extent = self.pcell_of(device)
            origin = db.DVector(x - extent.left, side["base"])
            drawing.put(cell, pcell, origin.x, origin.y)
            pads = sorted(drawing.boxes(pcell, "metal1"), key=lambda box: box.bottom)
            low, high = pads[0].moved(origin), pads[-1].moved(origin)
            if device.get("dummy"):
                drawing.box(cell, "metal1", low.center().x - 0.3, side["bottom"] + 0.5, low.center().x + 0.3, low.top)
            else:
                self.stub(device["nodes"][0], low.center().x, low.bottom, below, (ring_net, 0))
            drawing.box(cell, "metal1", high.left, high.bottom, high.right, bar + 0.5)
            x = snap(x + extent.width() + DEVICE_GAP)
        right = snap(x - DEVICE_GAP + RING_MARGIN + RING_WIDTH)
        if ring_net not in below:
            raise ValueError("no %s track under the row of %s" % (ring_net, devices[0]["name"]))
        ties = {snap(left + RING_WIDTH / 2), snap(right - RING_WIDTH / 2)}
        span = self.tracks.setdefault((ring_net, below[ring_net]), [min(ties), max(ties), set()])
        span[2].update(ties)
        self.draw_ring(side["tap"], ring_net, left, side["bottom"], side["top"], [], right)
        self.side_right = max(self.side_right, right)

    def draw_ring(self, tap, net, left, bottom, top, rungs, right):
        # The sides are kept 0.3 um clear of the bars and rungs, because the PCells' contact arrays run
        # to 0.07 um from their ends, and plain Activ, Metal1 and implant close the gaps.
        drawing, cell = self.drawing, self.cell
        bars = [bottom] + rungs + [top - RING_WIDTH]
        for y in bars:
            self.tap(tap, left, y, right, y + RING_WIDTH)
            drawing.box(cell, "metal1", left + 0.08, y + 0.08, right - 0.08, y + RING_WIDTH - 0.08)
        for y0, y1 in zip(bars, bars[1:]):
            for x in (left, right - RING_WIDTH):
                self.tap(tap, x, y0 + RING_WIDTH + 0.3, x + RING_WIDTH, y1 - 0.3)
        for x in (left, right - RING_WIDTH):
            drawing.box(cell, "activ", x, bottom, x + RING_WIDTH, top)
            drawing.box(cell, "metal1", x + 0.08, bottom + 0.08, x + RING_WIDTH - 0.08, top - 0.08)
            if tap == "ptap":
                drawing.box(cell, "psd", x - 0.03, bottom - 0.03, x + RING_WIDTH + 0.03, top + 0.03)
            else:
                drawing.box(cell, "nbulay", x - 0.24, bottom - 0.24, x + RING_WIDTH + 0.24, top + 0.24)
        if tap == "ntap":
            drawing.box(cell, "nwell", left - 0.24, bottom - 0.24, right + 0.24, top + 0.24)

    def tap(self, tap, x0, y0, x1, y1):
        params = {"w": "%gu" % snap(x1 - x0), "l": "%gu" % snap(y1 - y0)}
        self.drawing.put(self.cell, self.drawing.pcell(tap + "1", params), x0, y0)

    def assign_spines(self):
        count = {}
        for net, _ in self.tracks:
            count[net] = count.get(net, 0) + 1
        caps = {node for group in self.devices.values() for d in group if d["kind"] == "cmim" for node in d["nodes"]}
        missing = [net for net in self.ports if net not in count]
        if missing:
            raise ValueError("ports with no device: " + " ".join(missing))
        # A net that only joins the two channels of one row gets a short M3 jumper over its own row
        # at its last stub, rather than a spine.
        rows = {}
        for key in self.tracks:
            rows.setdefault(key[0], set()).add(self.rows[key])
        self.jumpers = {net: max(self.tracks[key][1] for key in self.tracks if key[0] == net) for net in count
                        if count[net] > 1 and len(rows[net]) == 1 and net not in self.ports and net not in caps}
        wanted = set(self.ports) | caps | {net for net in count if count[net] > 1 and net not in self.jumpers}
        nets = [net for net in NEAR_SPINES if net in wanted]
        nets += [net for net in self.ports if net not in nets]
        nets += [net for net in sorted(wanted) if net not in nets]
        self.spines = {}
        x, previous = self.ring_right + 1.0, None
        for net in nets:
            if previous is not None:
                x += max(spine_space(previous), spine_space(net))
            x += spine_width(net) / 2
            self.spines[net] = snap(x)
            x += spine_width(net) / 2
            previous = net
        self.spine_right = x

    def draw_tracks(self):
        for (net, y), (x0, x1, ties) in self.tracks.items():
            ends = [x0, x1, self.ring_right - RING_WIDTH / 2] + list(ties)
            if net in self.spines:
                ends += [self.spines[net] - spine_width(net) / 2, self.spines[net] + spine_width(net) / 2]
            if net in self.jumpers:
                ends.append(self.jumpers[net] + 0.2)
            half = track_width(net) / 2
            self.drawing.box(self.cell, "metal2", min(ends) - 0.145, y - half, max(ends), y + half)
            for x in ties:
                self.drawing.via(self.cell, "Metal1", "Metal2", x, y, rows=2 if net in WIDE else 1)

    def draw_spines(self):
        for net, x in self.jumpers.items():
            levels = sorted(y for (name, y) in self.tracks if name == net)
            self.drawing.box(self.cell, "metal3", x - 0.15, levels[0] - 0.15, x + 0.15, levels[-1] + 0.15)
            for y in levels:
                self.drawing.via(self.cell, "Metal2", "Metal3", x, y)
        for net, x in self.spines.items():
            levels = [y for (name, y) in self.tracks if name == net]
            levels += [y for (name, y) in self.landings if name == net]
            if self.ends.get(net) == "below":
                levels.append(0.0)
            elif self.ends.get(net) == "above":
                levels.append(self.top)
            half = spine_width(net) / 2
            low, high = snap(min(levels) - 0.15), snap(max(levels) + 0.15)
            high = max(high, snap(low + MIN_SPINE))
            self.spans[net] = (low, high)
            self.drawing.box(self.cell, "metal3", x - half, low, x + half, high)
            columns = 3 if net in WIDE else 1
            for y in (y for (name, y) in self.tracks if name == net):
                self.drawing.via(self.cell, "Metal2", "Metal3", x, y, columns=columns, rows=2 if net in WIDE else 1)
            for y in (y for (name, y) in self.landings if name == net):
                self.drawing.via(self.cell, "Metal3", "Metal4", x, y, columns=columns)

    def draw_cap(self, device, x0, y0, order, tallest):
        # Bottom plate (Metal5) on the second node, brought out below the capacitor, and top plate
        # (TopMetal1) on the first, brought out above it, each to an M4 jog back to its spine. Each
        # further capacitor has its jogs outside the ones before, so no jog runs under a plate.
        drawing, cell = self.drawing, self.cell
        top_net, bottom_net = device["nodes"]
        pcell = drawing.pcell("cmim", {"w": "%gu" % device["w"], "l": "%gu" % device["l"]})
        drawing.put(cell, pcell, x0, y0)

        lead_x = x0 + 2.0
        bottom_y = snap(y0 - CAP_LEAD - CAP_JOG_STEP * order)
        drawing.box(cell, "metal5", lead_x - 1.0, bottom_y - 0.7, lead_x + 1.0, y0)
        drawing.via(cell, "Metal4", "Metal5", lead_x, bottom_y, columns=2, rows=2)
        drawing.box(cell, "metal4", self.spines[bottom_net], bottom_y - 0.4, lead_x + 0.35, bottom_y + 0.4)
        top_y = snap(y0 + tallest + CAP_LEAD + CAP_JOG_STEP * order)
        drawing.via(cell, "Metal4", "TopMetal1", lead_x, top_y, columns=2, rows=2)
        drawing.box(cell, "topmetal1", lead_x - 0.82, y0 + device["l"] - 1.0, lead_x + 0.82, top_y)
        drawing.box(cell, "metal4", self.spines[top_net], top_y - 0.2, lead_x + 0.35, top_y + 0.2)
        self.landings += [(bottom_net, bottom_y), (top_net, top_y)]


def main():
    drawing = Drawing()
    layout = drawing.layout
    sides = dict([(net, "below") for net in BELOW.split()] + [(net, "above") for net in ABOVE.split()])

    def ends(ports, nets):
        return {port: sides[net] for port, net in zip(ports.split(), nets.split()) if net in sides}

    sink = Block(drawing, "rectifier_sink", SINK, SINK_GROUPS, SINK_PORTS, ends(SINK_PORTS, SINK_PORTS))
    conveyor = Block(drawing, "rectifier_ddcc", DDCC, DDCC_GROUPS, DDCC_PORTS, ends(DDCC_PORTS, CONVEYORS[0][1]))
    top = layout.create_cell("rectifier")

    # conveyor A, the sink, and conveyor B mirrored about the sink. The sink's x track is level with
    # the X stage's, so one M4 strap across the sink joins x, and the capacitors sit just above the
    # sink. The resistor arrays beyond the spines are higher up, and the two must not meet.
    level = conveyor.track(LEVEL)
    sink_y = snap(level - sink.track(LEVEL))
    caps = sum(d["kind"] == "cmim" for group in conveyor.devices.values() for d in group)
    sink.finish()
    conveyor.finish(cap_y=sink_y + sink.top + BLOCK_GAP + CAP_LEAD + 0.7 + CAP_JOG_STEP * (caps - 1))
    width = conveyor.spine_right
    sink_left = sink.cell.dbbox().left
    sink_width = sink.spine_right - sink_left
    mirror_x = snap(max(2 * (width + BLOCK_GAP) + sink_width,
                        2 * max(conveyor.side_right, conveyor.cap_right) + GROUP_GAP))
    sink_x = snap((mirror_x - sink_width) / 2 - sink_left)
    places = [(conveyor, CONVEYORS[0][1], db.DTrans(0, 0)),
              (sink, SINK_PORTS, db.DTrans(sink_x, sink_y)),
              (conveyor, CONVEYORS[1][1], db.DTrans(db.DTrans.M90, mirror_x, 0))]
    for block, _, trans in places:
        top.insert(db.DCellInstArray(block.cell.cell_index(), trans))

    # straps below the core for the supplies and above it for the inputs; every other port is
    # labelled at its spine's foot
    strap_y = {LEVEL: level}
    y = min(0.0, sink_y) - 3.0
    for net in BELOW.split():
        strap_y[net] = y - spine_width(net) / 2
        y -= spine_width(net) + 1.0
    y = conveyor.top + 3.0
    for net in ABOVE.split():
        strap_y[net] = y + spine_width(net) / 2
        y += spine_width(net) + 1.0
    reach = {}
    for block, nets, trans in places:
        for port, net in zip(block.ports, nets.split()):
            half = spine_width(port) / 2
            x = (trans * db.DPoint(block.spines[port], 0)).x
            low, high = ((trans * db.DPoint(0, end)).y for end in block.spans[port])
            if net == LEVEL:
                drawing.via(top, "Metal3", "Metal4", x, level, columns=3, rows=2)
            elif net in strap_y:
                end = low if sides[net] == "below" else high
                drawing.box(top, "metal3", x - half, end, x + half, strap_y[net])
                drawing.via(top, "Metal3", "Metal4", x, strap_y[net], columns=3 if net in WIDE else 1,
                            rows=3 if net in WIDE else 1)
            else:
                drawing.label(top, "metal3", net, x - half, low, x + half, low + MIN_SPINE)
                continue
            span = reach.setdefault(net, [x, x])
            span[0], span[1] = min(span[0], x - half), max(span[1], x + half)
    for net, (x0, x1) in reach.items():
        half = spine_width(net) / 2
        drawing.label(top, "metal4", net, x0, strap_y[net] - half, x1, strap_y[net] + half)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    print("wrote %s: %.1f x %.1f um" % (OUTPUT, box.width(), box.height()))


if __name__ == "__main__":
    main()
