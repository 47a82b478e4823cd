"""Layout of the sampling core: both channels' input switches, aux enables and top-plate switches.

Run by `klayout -zz -r layout/core.py -rd out=build/gds/core.gds` with KLAYOUT_PATH set to the
kit's klayout folder, since the kit's PCells load only inside KLayout.
"""

import collections
import os
import re

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = globals().get("out") or os.path.join(ROOT, "build", "gds", "core.gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "nwell": (31, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "metal3.pin": (30, 2), "metal3.text": (30, 25),
}

# device row, channel and capacitor row spacings in um
DEVICE_GAP = 0.8
WELL_GAP = 2.6
RING_GAP = 1.0
RING_WIDTH = 0.4
TRACK_PITCH = 0.6
TRACK_END_GAP = 0.6
LONG_TRACK = 40.0
CAP_GAP = 2.6
TAP_PITCH = 12.0
INNER_MARGIN = 3.0

# Metal4 columns joining the boots and their enables, in leaf x: the supplies at the outer edge,
# each enable pair at its own aux branch and trk at the main bootstrap, so no enable track runs
# along another
OUTER_COLUMNS = {"vss": 0.8, "vdd": 1.6}
COLUMN_WIDTH = 2.4

# supply columns next to the line between the channels, in core x
INNER_COLUMNS = {"vss": -0.6, "vdd": -1.3}

# Each aux branch sits beside the main branch of the same capacitor, so no bottom-plate track runs
# along another.
ORDER = {
    "bootswitch": [name for bit in range(5) for name in (
        f"xpre{bit}", f"xlift{bit}", f"xtie{bit}", f"xreset{bit}", f"xhold{bit}", f"xfol{bit}", f"xlatch{bit}",
        f"xpgfol{bit}", f"xkcas{bit}", f"xkick{bit}", f"xcas{bit}", f"xoff{bit}", f"xaux{bit}", f"xraux{bit}",
        f"xmain{bit + 3}", f"xrmain{bit + 3}")]
    + ["xtrkp", "xholdp", "xpgup", "xpre", "xlift", "xtrkn", "xholdn", "xbot", "xfol", "xpgfol",
       "xpgkick", "xcas", "xoff", "xcasup"]
    + [name for bit in (8, 0, 1, 2) for name in (f"xmain{bit}", f"xrmain{bit}")]
    + ["xcap0", "xcap1", "xcap2", "xcap3", "xcap4", "xcap"],
    "auxenable": [f"x{kind}{bit}" for bit in range(5)
                  for kind in ("trkp", "trimp", "enp", "trkn", "trimn", "enn")],
    "topswitch": ["xsmpp", "xholdp", "xpgup", "xlagr", "xlagp", "xlag2p", "xlag3p", "xpre", "xlift",
                  "xsmpn", "xholdr", "xholdn", "xbot", "xfol", "xpgfol", "xpgkick", "xcas", "xoff",
                  "xcasup", "xlagn", "xlag2n", "xlag3n", "xshort", "xcmp", "xcmn",
                  "xlagc", "xreturnp", "xreturnn", "xcap"],
}

# nets whose tracks run to the inner edge and meet the mirrored channel's
JOINED = {"bootswitch": {"vin", "vdd", "vss"}, "auxenable": set(), "topswitch": {"vcm", "vdd", "vss"}}

# each boost capacitor over its own branch
CAP_HOMES = {"bootswitch": {f"xcap{bit}": f"xpre{bit}" for bit in range(5)} | {"xcap": "xtrkp"}}

# leaves that the outer columns cross
COLUMNED = {"bootswitch", "auxenable"}


def um(value):
    return int(round(value * 200)) * 5


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYOUT.layer(*LAYERS[layer])).insert(
        db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.]+)([fpnum]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def subcircuit(name):
    """Ports and devices (name, nodes, model, parameters) of one subcircuit of circuits/."""
    lines = []
    with open(os.path.join(ROOT, "circuits", f"{name}.spice")) as handle:
        for line in handle:
            line = line.split("*")[0].rstrip() if not line.startswith("*") else ""
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip():
                lines.append(line)
    ports, devices = None, []
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0].startswith("x"):
            params = dict(word.split("=") for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            devices.append((words[0], plain[:-1], plain[-1], params))
    return ports, devices


def pcell(kind, params):
    cell = LAYOUT.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {kind}")
    return cell


def shapes_of(cell, layer):
    region = db.Region(cell.begin_shapes_rec(LAYOUT.layer(*LAYERS[layer]))).merged()
    return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
                  for box in (polygon.bbox() for polygon in region.each()))


class Leaf:
    """One leaf cell: a device row in a substrate ring, a track channel above it, capacitors over both."""

    def __init__(self, name, align=None, columns=None):
        self.name = name
        self.align = align or {}
        self.cell = LAYOUT.create_cell(name)
        self.ports, devices = subcircuit(name)
        self.devices = {device[0]: device for device in devices}
        order = ORDER[name]
        missing = set(self.devices) ^ set(order)
        if missing:
            raise RuntimeError(f"{name}: placement order and netlist differ in {sorted(missing)}")
        self.drops = []
        self.cap_drops = []
        self.column = COLUMN_WIDTH if name in COLUMNED else 0.0
        self.well_top = 0.0
        self.row = [self.devices[name] for name in order if self.devices[name][2] != "cap_cmim"]
        self.caps = [self.devices[name] for name in order if self.devices[name][2] == "cap_cmim"]
        self.positions = {}
        self.place_row()
        self.columns = dict(OUTER_COLUMNS) if self.column else {}
        if columns is not None:
            self.columns.update(columns)
        elif name == "bootswitch":
            for bit in range(5):
                self.columns[f"en{bit}"] = self.positions[f"xpre{bit}"] + 0.4
                self.columns[f"enb{bit}"] = self.positions[f"xpre{bit}"] + 2.4
            self.columns["trk"] = self.positions["xtrkp"] - 1.5
        self.place_ring()
        self.route()

    # device row
    def place_row(self):
        x = self.column + RING_GAP + RING_WIDTH + RING_GAP
        self.row_left = x
        self.row_top = 0.0
        wells = []
        previous = None
        for name, nodes, model, params in self.row:
            x = max(x, self.align.get(name, x))
            bulk = nodes[3] if model == "sg13_lv_pmos" else None
            if bulk != previous:
                if previous is not None:
                    wells[-1][1] = x - DEVICE_GAP
                    x += WELL_GAP - DEVICE_GAP
                if bulk is not None:
                    x += 0.24
                    wells.append([x - 0.24, None])
                    self.well_tap(x, bulk)
                    x += 0.4 + DEVICE_GAP
            elif bulk is not None and x - self.last_tap > TAP_PITCH:
                self.well_tap(x, bulk)
                x += 0.4 + DEVICE_GAP
            previous = bulk
            self.positions[name] = x
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                x = self.mos(x, nodes, model, params)
            elif model == "rppd":
                x = self.resistor(x, nodes, params)
            else:
                raise RuntimeError(f"{self.name}: no layout for {model} ({name})")
            x += DEVICE_GAP
        if previous is not None:
            wells[-1][1] = x - DEVICE_GAP
            x += WELL_GAP - DEVICE_GAP
        self.row_right = x - DEVICE_GAP
        for left, right in wells:
            box(self.cell, "nwell", left - 0.1, -0.41, right + 0.41, self.well_top + 0.41)

    def well_tap(self, x, bulk):
        box(self.cell, "activ", x, 0, x + 0.4, 0.7)
        for y in (0.15, 0.55):
            square(self.cell, "cont", x + 0.2, y, 0.16)
        box(self.cell, "metal1", x + 0.02, 0, x + 0.38, 0.7)
        self.drop(bulk, x + 0.2, 0.51)
        self.last_tap = x

    def drop(self, net, x, y):
        square(self.cell, "via1", x, y, 0.19)
        self.drops.append((net, x, y))

    def mos(self, x, nodes, model, params):
        ng = params.get("ng", "1")
        device = pcell("nmos" if model == "sg13_lv_nmos" else "pmos",
                       {"w": params["w"], "l": params["l"], "ng": ng})
        self.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(um(x), 0)))
        active = shapes_of(device, "activ")[0]
        strips = [strip for strip in shapes_of(device, "metal1") if strip[1] >= -0.001]
        fingers = shapes_of(device, "poly")
        height = active[3]
        right = x + active[2]
        if len(strips) != int(ng) + 1 or len(fingers) != int(ng):
            raise RuntimeError(f"unexpected {model} PCell for {params}")
        self.well_top = max(self.well_top, height)
        for index, (left, _, strip_right, _) in enumerate(strips):
            centre = x + (left + strip_right) / 2
            box(self.cell, "metal1", centre - 0.125, height - 0.29, centre + 0.125, height + 0.1)
            self.drop(nodes[2] if index % 2 == 0 else nodes[0], centre, height - 0.145)
        gate_x, gate_y = right + 0.45, height + 0.33
        box(self.cell, "poly", x + fingers[0][0], height + 0.18, right + 0.6, height + 0.48)
        square(self.cell, "cont", gate_x, gate_y, 0.16)
        square(self.cell, "metal1", gate_x, gate_y, 0.32)
        self.drop(nodes[1], gate_x, gate_y)
        self.row_top = max(self.row_top, height + 0.48)
        return right + 0.6

    def resistor(self, x, nodes, params):
        device = pcell("rppd", {"w": params["w"], "l": params["l"]})
        length, width = value(params["l"]) * 1e6, value(params["w"]) * 1e6
        origin = x + length + 0.61
        self.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Trans.R90, um(origin), um(0.2))))
        pads = sorted(shapes_of(device, "metal1"), key=lambda pad: pad[1])
        for pad, net in zip(pads, nodes[:2]):
            centre = origin - (pad[1] + pad[3]) / 2
            self.drop(net, centre, 0.2 + pad[2] - 0.145)
        self.row_top = max(self.row_top, width + 0.4)
        return x + length + 1.22

    # substrate ring
    def place_ring(self):
        left = self.row_left - RING_GAP - RING_WIDTH
        right = self.row_right + RING_GAP + RING_WIDTH
        bottom = -0.41 - RING_GAP - RING_WIDTH
        top = max(self.row_top, self.well_top + 0.41) + RING_GAP + RING_WIDTH
        self.ring = (left, bottom, right, top)
        for x1, y1, x2, y2 in ((left, bottom, right, bottom + RING_WIDTH), (left, top - RING_WIDTH, right, top),
                               (left, bottom, left + RING_WIDTH, top), (right - RING_WIDTH, bottom, right, top)):
            box(self.cell, "activ", x1, y1, x2, y2)
            box(self.cell, "psd", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
            box(self.cell, "metal1", x1, y1, x2, y2)
        for side in (bottom, top - RING_WIDTH):
            for step in range(int((right - left - 0.4) / 0.5) + 1):
                square(self.cell, "cont", left + 0.2 + 0.5 * step, side + 0.2, 0.16)
        for side in (left, right - RING_WIDTH):
            for step in range(1, int((top - bottom - 0.4) / 0.5)):
                square(self.cell, "cont", side + 0.2, bottom + 0.2 + 0.5 * step, 0.16)
        for x in (left + 1.0, right - 1.0):
            self.drop("vss", x, top - 0.2)

    # track channel, drops and capacitors
    def route(self):
        _, _, right, top = self.ring
        self.width = right
        channel = top + 0.6
        cap_x = self.column + 2.0
        caps = []
        for name, nodes, _, params in self.caps:
            size = value(params["w"]) * 1e6
            home = CAP_HOMES.get(self.name, {}).get(name)
            if home is not None:
                cap_x = max(cap_x, self.positions[home] + 3.5)
            caps.append((cap_x, size, nodes))
            self.cap_drops.append((nodes[1], cap_x - 0.3))
            self.cap_drops.append((nodes[0], cap_x + size / 2))
            cap_x += size + CAP_GAP
        if caps and cap_x - CAP_GAP > right - INNER_MARGIN:
            raise RuntimeError(f"{self.name}: capacitors run past the row")

        spans = {}
        for net, x, _ in self.drops:
            spans.setdefault(net, []).append(x)
        for net, x in self.cap_drops:
            spans.setdefault(net, []).append(x)
        for net in spans:
            if net in self.columns and net in self.ports:
                spans[net].append(self.columns[net])
            if net in JOINED[self.name]:
                spans[net].append(self.width)
        # The shortest nets take the tracks nearest the row, so the aux bootstraps' own nodes carry
        # the least Metal2, and a long track keeps both neighbouring tracks free along its length.
        tracks, used, blocked = {}, [], []

        def clear(spans_of, start, stop):
            return all(stop + TRACK_END_GAP <= begin or end + TRACK_END_GAP <= start for begin, end in spans_of)

        for net in sorted(spans, key=lambda net: (max(spans[net]) - min(spans[net]), net)):
            start, stop = min(spans[net]), max(spans[net])
            if stop - start < 0.8:
                start, stop = (start + stop) / 2 - 0.4, (start + stop) / 2 + 0.4
            long = stop - start > LONG_TRACK
            index = 0
            while True:
                while len(used) <= index + 1:
                    used.append([])
                    blocked.append([])
                neighbours = used[index - 1] + used[index + 1] if index else used[1]
                if clear(used[index] + blocked[index], start, stop) and (not long or clear(neighbours, start, stop)):
                    break
                index += 1
            used[index].append((start, stop))
            if long:
                blocked[index + 1].append((start, stop))
                if index:
                    blocked[index - 1].append((start, stop))
            tracks[net] = (index, start, stop)
        used = [taken for taken in used if taken]
        self.tracks = {}
        for net, (index, start, stop) in tracks.items():
            y = channel + 0.25 + TRACK_PITCH * index
            self.tracks[net] = (y, start, stop)
            box(self.cell, "metal3", start - 0.145, y - 0.1, stop + 0.145, y + 0.1)
        self.channel_top = channel + 0.25 + TRACK_PITCH * len(used)

        for net, x, y in self.drops:
            track = self.tracks[net][0]
            box(self.cell, "metal2", x - 0.1, y - 0.145, x + 0.1, track + 0.145)
            square(self.cell, "via2", x, track, 0.19)

        # capacitors over the row and channel, with their top-plate tongues over the ring
        base = self.ring[1] + 2.0
        for cap_x, size, nodes in caps:
            self.capacitor(cap_x, base, size, nodes)
        self.top = max([self.channel_top] + [base + size + 0.6 for _, size, _ in caps])

    def capacitor(self, x, y, size, nodes):
        device = pcell("cmim", {"w": f"{size:.3f}u", "l": f"{size:.3f}u"})
        self.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(um(x), um(y))))
        top_net, bottom_net = nodes

        # bottom plate, down from the plate's margin
        square(self.cell, "via4", x - 0.3, y - 0.3, 0.19)
        self.metal4_drop(bottom_net, x - 0.3, y - 0.3)

        # top plate, through a TopMetal1 tongue onto a Metal5 island below the plate
        centre = x + size / 2
        island = y - 1.21
        reach = max(plate[3] for plate in shapes_of(device, "topmetal1")) if size < 4 else 1.5
        box(self.cell, "topmetal1", centre - 0.82, island - 0.63, centre + 0.82, y + reach)
        square(self.cell, "metal5", centre, island, 0.62)
        square(self.cell, "topvia1", centre, island, 0.42)
        square(self.cell, "via4", centre, island, 0.19)
        self.metal4_drop(top_net, centre, island)

    def metal4_drop(self, net, x, y):
        track = self.tracks[net][0]
        box(self.cell, "metal4", x - 0.1, min(track, y) - 0.145, x + 0.1, max(track, y) + 0.145)
        square(self.cell, "via3", x, track, 0.19)


def place(top, leaf, x, y, mirror_x=False, mirror_y=False):
    """Instance of a leaf whose outer edge lies at core x, mirrored as asked; returns its transform."""
    transform = db.DCplxTrans(1.0, 0.0, False, x, y)
    if mirror_y:
        transform = db.DCplxTrans(1.0, 0.0, True, 0.0, 0.0) * transform
    if mirror_x:
        transform = db.DCplxTrans(1.0, 180.0, True, 0.0, 0.0) * transform
    top.insert(db.DCellInstArray(leaf.cell.cell_index(), transform))
    return transform


def label(top, transform, leaf, net, name):
    y, start, stop = leaf.tracks[net]
    point = transform * db.DPoint((start + stop) / 2, y)
    square(top, "metal3.pin", point.x, point.y, 0.2)
    top.shapes(LAYOUT.layer(*LAYERS["metal3.text"])).insert(db.DText(name, db.DTrans(point)))


def column(top, transforms, leaves, net, x):
    """Metal4 line at core x through every leaf's track of net, with a via on each."""
    points = [transform * db.DPoint(0.0, leaf.tracks[net][0]) for transform, leaf in zip(transforms, leaves)]
    ys = [point.y for point in points]
    box(top, "metal4", x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)
    for y in ys:
        square(top, "via3", x, y, 0.19)


def build():
    global LAYOUT
    LAYOUT = db.Layout()
    LAYOUT.dbu = 0.001
    LAYOUT.technology_name = "sg13g2"
    boot = Leaf("bootswitch")
    align = {f"xtrkp{bit}": boot.positions[f"xpre{bit}"] for bit in range(5)}
    enable = Leaf("auxenable", align, boot.columns)
    switch = Leaf("topswitch")
    drops = [x for _, x in boot.cap_drops]
    for net, x in boot.columns.items():
        if min(abs(x - drop) for drop in drops) < 0.6:
            raise RuntimeError(f"the column of {net} meets a capacitor drop")
    reach = max(enable.width, max(stop for _, _, stop in enable.tracks.values()))
    top = LAYOUT.create_cell("core")

    # bands: enables and top switches in the middle, the boots' channels facing them, n boots below
    # and p boots mirrored above
    middle = max(enable.top, switch.top) - min(enable.ring[1], switch.ring[1])
    band = -(middle / 2 + 3.0) - boot.top
    for channel, mirror_x in (("a", False), ("b", True)):
        sign = -1 if mirror_x else 1
        boot_p = place(top, boot, -boot.width, band, mirror_x, mirror_y=True)
        boot_n = place(top, boot, -boot.width, band, mirror_x)
        middle_y = -(enable.top + enable.ring[1]) / 2
        enables = place(top, enable, -boot.width, middle_y, mirror_x)
        switch_y = -(switch.top + switch.ring[1]) / 2
        switches = place(top, switch, -switch.width, switch_y, mirror_x)
        if switch.width + reach + 2.0 > boot.width:
            raise RuntimeError("the middle band is wider than the boots")

        for net, x in boot.columns.items():
            column(top, (boot_p, enables, boot_n), (boot, enable, boot), net, sign * (x - boot.width))
        for net, x in INNER_COLUMNS.items():
            column(top, (boot_p, switches, boot_n), (boot, switch, boot), net, sign * x)

        for bit in range(9):
            label(top, boot_p, boot, f"b{bit}", f"bp{channel}{bit}")
            label(top, boot_n, boot, f"b{bit}", f"bn{channel}{bit}")
        for bit in range(5):
            label(top, enables, enable, f"trim{bit}", f"aux_{channel}{bit}")
        label(top, enables, enable, "trk", f"trk_{channel}")
        for net in ("topp", "topn", "smp"):
            label(top, switches, switch, net, f"{net}_{channel}")
        if channel == "a":
            label(top, boot_p, boot, "vin", "vinp")
            label(top, boot_n, boot, "vin", "vinn")
            label(top, switches, switch, "vcm", "vcm")
            label(top, boot_p, boot, "vdd", "vdd")
            label(top, boot_p, boot, "vss", "vss")

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    LAYOUT.write(OUT)
    print(f"wrote {OUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")


build()
