# Rectifier core from the SG13G2 PCells: klayout -zz -r layout/rectifier.py, with KLAYOUT_PATH set for the kit

import os
import klayout.db as db

# conveyor devices, one line a schematic group of `count` instances named BASE A, B, C ...
# nodes are d g s b for MOS and the schematic's order for rppd and cmim; fingers is layout only
DDCC = """
# name type   w     l    fingers count  nodes
XMB    pmos   7.5   2    1       1      ib ib vdd vdd
XMT1   pmos   37.5  2    2       4      cs1 ib vdd vdd
XMT2   pmos   37.5  2    2       4      cs2 ib vdd vdd
XM1    pmos   25    1    2       4      foldb y1 cs1 cs1
XM2    pmos   25    1    2       4      folda y2 cs1 cs1
XM3    pmos   25    1    2       4      foldb y3 cs2 cs2
XM4    pmos   25    1    2       4      folda xs cs2 cs2
XMPA   pmos   37.5  2    2       4      folda ib vdd vdd
XMPB   pmos   37.5  2    2       4      gx ib vdd vdd
XMNA   nmos   12    2    2       4      folda folda vss vss
XMNB   nmos   12    2    2       4      foldb folda vss vss
XMCB   nmos   20    0.5  2       4      gx vcn foldb vss
XMPV   pmos   7.5   2    1       1      vcn ib vdd vdd
XMV1   nmos   1.5   1    1       1      vcn vcn vstack vss
XMV2   nmos   1.5   1    1       1      vstack vstack vss vss
XMX    pmos   50    0.5  4       4      x gx vdd vdd
XMKR   pmos   22.5  0.5  2       1      gk gx vdd vdd
XMKS   nmos   4.5   1    3       1      gk vstack vss vss
XMKC   pmos   10    0.5  1       1      vss gk gx vdd
XRZ    rppd   1     8.5  1       1      gx comp vss
XCC    cmim   23.1  23.1 1       1      comp x
"""

# shared sink and its bias, drawn between the conveyors
SINK = """
# name type   w     l    fingers count  nodes
XMDC   nmos   5     0.5  1       1      ib_sink ib_sink gsink vss
XMDS   nmos   5     1    1       1      gsink gsink vss vss
XMSC   nmos   12    0.5  2       7      x ib_sink sink vss
XMSS   nmos   50    1    5       7      sink gsink vss vss
"""

# placement: ring groups from the bottom up, each a (tap, net) ring round its rows, and each row
# segments split by "|": chain takes the bases' instances in turn, mix goes round robin over them,
# abba gives A B B A A B B A, and pair is abba with a dummy of one finger at each row end.
# The X stage, the tops and the cascode row are neighbours, so gx stays within a few channels, and
# the pairs sit on the fold mirror with their gates towards the input straps.
DDCC_GROUPS = [
    ("ntap", "vdd", ["chain XMB XMPV | mix XMT1 XMT2", "chain XMX XMKR", "mix XMPA XMPB | chain XMKC"]),
    ("ptap", "vss", ["chain XMV2 XMV1 XMKS XRZ XMCB", "abba XMNA XMNB"]),
    ("ntap", "cs1", ["pair XM1 XM2"]),
    ("ntap", "cs2", ["pair XM3 XM4"]),
]
SINK_GROUPS = [
    ("ptap", "vss", ["chain XMSS", "chain XMDC XMDS | chain XMSC"]),
]

DDCC_PORTS = "y1 y2 y3 x xs gx gk ib vdd vss"
SINK_PORTS = "x gsink ib_sink vss"
CONVEYORS = [("XA", "inp inn vref x xsa gxa gka ib_a vdd vss"),
             ("XB", "inn inp vref x xsb gxb gkb ib_b vdd vss")]
# shared nets: supplies strapped below the core, inputs above it, x level with the X stage's drains
BELOW = "vss vdd"
ABOVE = "inp inn vref"
LEVEL = "x"
OUTPUT = "build/gds/rectifier.gds"

# nets drawn wide, then the loop's fast nodes, which get narrow wires kept apart from their neighbours
# and the spines nearest the rings; then pitches in um
WIDE = {"vdd", "vss", "x", "sink"}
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
MIN_SPINE = 1.0

LAYERS = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "nbulay": (32, 0), "tgo": (44, 0), "poly": (5, 0),
          "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal3_pin": (30, 2), "metal3_text": (30, 25),
          "metal4": (50, 0), "metal4_pin": (50, 2), "metal4_text": (50, 25), "metal5": (67, 0), "topmetal1": (126, 0)}
PCELLS = {"pmos": "pmosHV", "nmos": "nmosHV", "rppd": "rppd", "cmim": "cmim"}
NODES = {"pmos": 4, "nmos": 4, "rppd": 3, "cmim": 2}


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
        names = [base] if count == 1 else [base + chr(ord("A") + i) for i in range(count)]
        devices[base] = [dict(name=name, kind=kind, w=float(w), l=float(l), fingers=int(fingers), nodes=nodes)
                         for name in names]
    return devices


def interleave(lists):
    out = []
    for i in range(max(len(group) for group in lists)):
        out += [group[i] for group in lists if i < len(group)]
    return out


def with_dummies(row):
    # One poly finger of the pair's own size at each end, strapped to the common source. It is drawn
    # without active, because Magic gives a MOS dummy with all terminals on cs the whole net's Metal1
    # as its source junction, and LVS drops only such fully shorted dummies.
    model = row[0]
    dummy = dict(model, name=model["name"] + "_dummy", w=model["w"] / model["fingers"], fingers=1,
                 nodes=[model["nodes"][3]] * 4, dummy=True)
    return [dummy] + row + [dict(dummy)]


def place_row(spec, devices):
    row = []
    for segment in spec.split("|"):
        pattern, *bases = segment.split()
        missing = [base for base in bases if base not in devices]
        if missing:
            raise ValueError("row %r names no device %s" % (spec, " ".join(missing)))
        lists = [devices[base] for base in bases]
        if pattern == "chain":
            row += [device for group in lists for device in group]
        elif pattern == "mix":
            row += interleave(lists)
        elif pattern in ("abba", "pair") and len(lists) == 2 and len(lists[0]) == len(lists[1]):
            first, second = lists
            order = []
            for i in range(len(first)):
                order += [first[i], second[i]] if i % 2 == 0 else [second[i], first[i]]
            row += with_dummies(order) if pattern == "pair" else order
        else:
            raise ValueError("cannot place %r" % segment)
    return row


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
        self.groups = [(tap, net, [place_row(spec, self.devices) for spec in specs]) for tap, net, specs in groups]
        check_placement(self.groups, self.devices)
        self.width = max(self.row_width(row) for _, _, rows in self.groups for row in rows)
        self.ring_right = snap(self.width + RING_MARGIN + RING_WIDTH)
        self.tracks = {}          # (net, y) -> [x0, x1, ring net]
        self.landings = []        # (net, y) of each M4 jog to a capacitor
        self.spans = {}           # net -> (y0, y1) of its spine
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
        return sum(self.pcell_of(device)[1].width() for device in row) + DEVICE_GAP * (len(row) - 1)

    def track(self, net):
        return min(y for (name, y) in self.tracks if name == net)

    def draw_rows(self):
        y = 0.0
        for tap, net, rows in self.groups:
            # rows sit against the right side, where the spines are, and each ring is as wide as its rows
            left = snap(self.width - max(self.row_width(row) for row in rows) - RING_MARGIN - RING_WIDTH)
            bottom, rungs = y, []
            for i, row in enumerate(rows):
                if i:
                    rungs.append(snap(y + 0.5))
                    y += 0.5 + RING_WIDTH
                y = self.draw_row(row, y + RING_WIDTH + 0.5, net) + 0.3
            top = snap(y + 0.5 + RING_WIDTH)
            self.draw_ring(tap, net, left, bottom, top, rungs)
            y = top + GROUP_GAP
        self.top = y - GROUP_GAP

    def finish(self, cap_y=None):
        # capacitors beside the spines with their bottom at cap_y, then every track and spine
        for device in (d for group in self.devices.values() for d in group if d["kind"] == "cmim"):
            if cap_y is None:
                raise ValueError("no height given for the capacitor " + device["name"])
            self.draw_cap(device, snap(self.spine_right + 3.0), snap(cap_y))
        self.draw_tracks()
        self.draw_spines()

    def draw_row(self, row, y, ring_net):
        down, up = [], []
        for device in row:
            nodes = device["nodes"]
            lower, upper = ([nodes[0]], [nodes[1]]) if device["kind"] == "rppd" else ([nodes[2], nodes[0]], [nodes[1]])
            down += [net for net in lower if net not in down]
            up += [net for net in upper if net not in up]
        below, level = levels(down, y)
        base = snap(level + 0.4)
        height = max(device["l"] if device["kind"] == "rppd" else device["w"] / device["fingers"] for device in row)
        above, level = levels(up, base + height + 0.9)

        x = snap(self.width - self.row_width(row))
        gate_oxide = None
        for device in row:
            pcell, extent = self.pcell_of(device)
            origin = db.DVector(x - extent.left, base)
            if device["kind"] == "rppd":
                self.drawing.put(self.cell, pcell, origin.x, origin.y)
                pads = sorted(self.drawing.boxes(pcell, "metal1"), key=lambda box: box.bottom)
                low, high = pads[0].moved(origin), pads[-1].moved(origin)
                self.stub(device["nodes"][0], low.center().x, low.bottom, below, ring_net)
                self.stub(device["nodes"][1], high.center().x, high.top, above, ring_net)
            else:
                if device.get("dummy"):
                    self.draw_dummy(device, pcell, origin, above, ring_net)
                else:
                    self.drawing.put(self.cell, pcell, origin.x, origin.y)
                    self.draw_mos(device, pcell, origin, below, above, ring_net)
                oxide = self.drawing.extent(pcell, "tgo").moved(origin)
                gate_oxide = oxide if gate_oxide is None else gate_oxide + oxide
            x = snap(x + extent.width() + DEVICE_GAP)
        if gate_oxide is not None:
            self.drawing.box(self.cell, "tgo", gate_oxide.left, gate_oxide.bottom, gate_oxide.right, gate_oxide.top)
        return level

    def draw_mos(self, device, pcell, origin, below, above, ring_net):
        drain, source = device["nodes"][0], device["nodes"][2]
        strips = [box.moved(origin) for box in self.drawing.boxes(pcell, "metal1")]
        for i, strip in enumerate(strips):
            self.stub(source if i % 2 == 0 else drain, strip.center().x, strip.bottom, below, ring_net)

        self.draw_gate(device, pcell, origin, above, ring_net)

    def draw_dummy(self, device, pcell, origin, above, ring_net):
        for finger in self.drawing.boxes(pcell, "poly"):
            finger = finger.moved(origin)
            self.drawing.box(self.cell, "poly", finger.left, finger.bottom, finger.right, finger.top)
        self.draw_gate(device, pcell, origin, above, ring_net)

    def draw_gate(self, device, pcell, origin, above, ring_net):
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
        self.stub(gate, snap((left + right) / 2), top + 0.3, above, ring_net)

    def stub(self, net, x, y, levels, ring_net):
        level = levels[net]
        self.drawing.box(self.cell, "metal1", x - 0.08, y, x + 0.08, level)
        self.drawing.via(self.cell, "Metal1", "Metal2", x, level, rows=2 if net in WIDE else 1)
        span = self.tracks.setdefault((net, level), [x, x, ring_net])
        span[0], span[1] = min(span[0], x), max(span[1], x)

    def draw_ring(self, tap, net, left, bottom, top, rungs):
        # The sides are kept 0.3 um clear of the bars and rungs, because the PCells' contact arrays run
        # to 0.07 um from their ends, and plain Activ, Metal1 and implant close the gaps.
        drawing, cell = self.drawing, self.cell
        right = self.ring_right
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
        wanted = set(self.ports) | caps | {net for net in count if count[net] > 1}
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
        for (net, y), (x0, x1, ring_net) in self.tracks.items():
            end = max(x1, self.ring_right - RING_WIDTH / 2)
            if net in self.spines:
                end = max(end, self.spines[net] + spine_width(net) / 2)
            half = track_width(net) / 2
            self.drawing.box(self.cell, "metal2", x0 - 0.145, y - half, end, y + half)
            if net == ring_net:
                self.drawing.via(self.cell, "Metal1", "Metal2", self.ring_right - RING_WIDTH / 2, y,
                                 rows=2 if net in WIDE else 1)

    def draw_spines(self):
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

    def draw_cap(self, device, x0, y0):
        # bottom plate (Metal5) on the second node, brought out below the capacitor, and top plate
        # (TopMetal1) on the first, brought out above it, each to an M4 jog back to its spine
        drawing, cell = self.drawing, self.cell
        top_net, bottom_net = device["nodes"]
        pcell = drawing.pcell("cmim", {"w": "%gu" % device["w"], "l": "%gu" % device["l"]})
        drawing.put(cell, pcell, x0, y0)

        lead_x = x0 + 2.0
        bottom_y = snap(y0 - CAP_LEAD)
        drawing.box(cell, "metal5", lead_x - 1.0, bottom_y - 0.7, lead_x + 1.0, y0)
        drawing.via(cell, "Metal4", "Metal5", lead_x, bottom_y, columns=2, rows=2)
        drawing.box(cell, "metal4", self.spines[bottom_net], bottom_y - 0.4, lead_x + 0.35, bottom_y + 0.4)
        top_y = snap(y0 + device["l"] + CAP_LEAD)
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
    # the X stage's, so one M4 strap across the sink joins x, and the capacitors sit just above the sink.
    level = conveyor.track(LEVEL)
    sink_y = snap(level - sink.track(LEVEL))
    sink.finish()
    conveyor.finish(cap_y=sink_y + sink.top + BLOCK_GAP + CAP_LEAD + 0.7)
    width = conveyor.spine_right
    sink_x = snap(width + BLOCK_GAP - sink.cell.dbbox().left)
    mirror_x = snap(sink_x + sink.spine_right + BLOCK_GAP + width)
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
