# ----------------------------------------------------------------------------
# trim_dac.py   common-centroid layout of the trim DAC core
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys

import gdstk

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "netlists", "trim_dac.sp")
CELLS   = os.path.join(ROOT, "build", "layout", "cells")
OUTPUT  = os.path.join(ROOT, "build", "gds", "trim_dac.gds")
PCELLS  = os.path.join(ROOT, "layout", "pcells.py")

PORTS = ["vdd", "vss", "iin", "out",
         "b1_0", "b1_1", "b1_2", "b1_3", "b1_4",
         "b2_0", "b2_1", "b2_2", "b2_3", "b2_4"]

# ----------------------------------------------------------------------------
# Placement maps, top row first
# ----------------------------------------------------------------------------

# Stage 1, NMOS units of 2/10 um. D diode, F fixed output, A b1_4, B b1_3,
# X dummy. The stacks 0 (b1_0), 1 (b1_1), 2 (b1_2), x (n1x) and y (n1y) are
# split into two strips that mirror each other through the centre.
STAGE1 = """
    y 0 0 0 0 1 1 2 x
    X X X X X X X X X
    X F D F D F D F X
    X D F D X D F D X
    X D F A B A F D X
    X D F D X D F D X
    X F D F D F D F X
    X X X X X X X X X
    x 2 1 1 0 0 0 0 y
"""

# Stage 2, PMOS units of 0.5/10 um. D diode, F fixed output, X dummy, and
# the stacks 0 (b2_0) to 3 (b2_3) with the single unit 4 (b2_4).
STAGE2 = """
    X X X X X X X X X X
    X D F F D D F F D X
    X F D D F F D D F X
    X D F F D D F F D X
    X F D D F F D D F X
    X D F F D D F F D X
    X F D D F F D D F X
    X D F F D D F F D X
    X F D D F F D D F X
    X 0 0 0 0 0 0 0 0 X
    X 1 1 1 1 2 2 3 4 X
    X X 3 2 2 1 1 1 1 X
    X 0 0 0 0 0 0 0 0 X
    X F D D F F D D F X
    X D F F D D F F D X
    X F D D F F D D F X
    X D F F D D F F D X
    X F D D F F D D F X
    X D F F D D F F D X
    X F D D F F D D F X
    X D F F D D F F D X
    X X X X X X X X X X
"""

# Instances of each letter, in the order the map is read. A stack's units
# follow its chain from the supply.
STAGE1_UNITS = {
    "D": ["xn1d%02d" % i for i in range(1, 17)],
    "F": ["xn1f%02d" % i for i in range(1, 15)],
    "A": ["xn1b4a", "xn1b4b"],
    "B": ["xn1b3a"],
    "0": ["xn1b0" + s for s in "hgfedcba"],
    "1": ["xn1b1" + s for s in "dcba"],
    "2": ["xn1b2b", "xn1b2a"],
    "x": ["xn1xb", "xn1xa"],
    "y": ["xn1yb", "xn1ya"],
}

STAGE2_UNITS = {
    "D": ["xp2d%02d" % i for i in range(1, 65)],
    "F": ["xp2f%02d" % i for i in range(1, 65)],
    "0": ["xp2b0%02d" % i for i in range(1, 17)],
    "1": ["xp2b1" + s for s in "abcdefgh"],
    "2": ["xp2b2" + s for s in "abcd"],
    "3": ["xp2b3a", "xp2b3b"],
    "4": ["xp2b4a"],
}

# ----------------------------------------------------------------------------
# Rows outside the arrays
# ----------------------------------------------------------------------------

# The bit inverters and steering switches sit in the rows at the NWell edge,
# and the cascodes in the bias rows, so that no gate channel carries a bit
# line beside a cascode gate line.
NMOS_SWITCHES = ["xs1%dn" % bit for bit in range(5)] + ["xs2%dn" % bit for bit in range(5)] \
              + [name for bit in (4, 3, 2, 1, 0) for name in ("xs1%dt" % bit, "xs1%dd" % bit)]
PMOS_SWITCHES = ["xs1%dp" % bit for bit in range(5)] + ["xs2%dp" % bit for bit in range(5)] \
              + [name for bit in (4, 3, 2, 1, 0) for name in ("xs2%dt" % bit, "xs2%dd" % bit)]
NMOS_BIAS     = ["xn1top", "xn1fcas"] \
              + [name for bit in (4, 3, 2, 1, 0)
                 for name in ("xn1b%dcas" % bit, "xn1b%dcad" % bit, "xn1k%d" % bit)] \
              + ["xn1xcas", "xn1ycas"]
PMOS_BIAS     = ["xp2dcas", "xp2fcas", "xp2xa", "xp2xb", "xp2xc", "xp2xcas",
                 "xp2ya", "xp2yb", "xp2yc", "xp2yd", "xp2ycas"]
# the stage-2 bit cascodes and keep-alives take a row of their own, which
# keeps every row within the width of the stage-2 array
PMOS_BITS     = [name for bit in (4, 3, 2, 1, 0)
                 for name in ("xp2b%dcas" % bit, "xp2b%dcad" % bit, "xp2k%d" % bit)]

# Bias and output nets that a bit edge must not reach: their trunks and tracks
# are kept apart from the bit lines and the switched nodes, with vdd and vss
# between.
QUIET = ["iin", "n1g", "p2g", "p2cas", "p2casb", "out"]
# The sources of the cascodes into p2g and out, and the bit units' drains
# that the switches join to them, whose every mV moves the output current:
# between vss and vdd, away from the quiet nets and from the rest.
SOURCES = ["n1f", "p2f"] + ["%s%d" % (net, bit) for net in ("ct1_", "ct2_", "n1b", "p2b")
                            for bit in range(5)]
# the groups in their order in the spine and in every channel, the other
# nets after them
GROUPS = (QUIET, ["vss"], SOURCES, ["vdd"])

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------

ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
PSD      = (14, 0)
VIA1     = (19, 0)
VIA2     = (29, 0)
METAL2   = (10, 0)
METAL3   = (30, 0)
M3_PIN   = (30, 2)
M3_TEXT  = (30, 25)
NWELL    = (31, 0)
THICKOX  = (44, 0)

GRID        = 0.005
UNIT_GAP    = 1.0      # between the active areas of neighbouring devices
TRACK       = 0.6      # pitch of the Metal2 tracks and Metal3 trunks
WIRE        = 0.3      # Metal2 track and Metal3 trunk width
STRAP       = 0.29     # Metal1 strap width, encloses a via by 0.05
VIA         = 0.19
CUT         = 0.16
FINGER_MAX  = 2.0      # widest finger of a wide device
REGION_GAP  = 4.0      # between the NMOS rows and the NWell

# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------


class Device:
    def __init__(self, name, drain, gate, source, kind, width, length):
        self.name = name
        self.nets = {"D": drain, "G": gate, "S": source}
        self.kind = kind
        self.width = width
        self.length = length
        fingers = max(1, math.ceil(float(width.rstrip("u")) / FINGER_MAX - 1e-9))
        self.spec = "%s:%s:%s:%d" % (kind, width, length, fingers)


def read_schematic(path):
    devices = {}
    for line in open(path):
        fields = line.split()
        if not fields or not fields[0].startswith("x") or len(fields) < 6:
            continue
        if not fields[5].startswith("sg13_hv_"):
            continue
        size = dict(re.findall(r"(\w+)=(\S+)", line))
        kind = "nmosHV" if fields[5] == "sg13_hv_nmos" else "pmosHV"
        devices[fields[0]] = Device(fields[0], fields[1], fields[2], fields[3],
                                    kind, size["w"], size["l"])
    return devices


def dummy(kind, rail):
    width = "2u" if kind == "nmosHV" else "0.5u"
    return Device("dummy", rail, rail, rail, kind, width, "10u")

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------


class Footprint:
    """Where a PCell puts its active area, contact strips and gate fingers."""

    def __init__(self, cell):
        self.cell = cell
        active = [p.bounding_box() for p in cell.get_polygons(layer=ACTIV[0], datatype=ACTIV[1])]
        self.left = min(b[0][0] for b in active)
        self.right = max(b[1][0] for b in active)
        self.height = max(b[1][1] for b in active) - min(b[0][1] for b in active)
        strips = [p.bounding_box() for p in cell.get_polygons(layer=METAL1[0], datatype=METAL1[1])]
        self.strips = sorted((b[0][0] + b[1][0]) / 2 for b in strips)
        fingers = [p.bounding_box() for p in cell.get_polygons(layer=GATPOLY[0], datatype=GATPOLY[1])]
        self.fingers = sorted((b[0][0] + b[1][0]) / 2 for b in fingers)


def build_cells(specs, library):
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, PCELLS, CELLS] + sorted(specs), check=True)
    footprints = {}
    for spec in specs:
        name = spec.replace(":", "_").replace(".", "p")
        cell = gdstk.read_gds(os.path.join(CELLS, name + ".gds")).cells[0]
        library.add(cell)
        footprints[spec] = Footprint(cell)
    return footprints

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------


class Row:
    def __init__(self, block, placed):
        self.block = block          # rows of one block mirror in height
        self.placed = placed        # (device, x of its active area)
        self.gate_tracks = {}
        self.strap_tracks = {}


def snap(value):
    return round(value / GRID) * GRID


def map_rows(text, units, kind, rail, x0, pitch, block):
    queues = {letter: list(names) for letter, names in units.items()}
    rows = []
    for line in reversed(text.strip().splitlines()):
        placed = []
        for column, letter in enumerate(line.split()):
            device = dummy(kind, rail) if letter == "X" else DEVICES[queues[letter].pop(0)]
            placed.append((device, x0 + column * pitch))
        rows.append(Row(block, placed))
    left = [name for names in queues.values() for name in names]
    assert not left, "units left out of the map: %s" % left
    return rows


def list_row(names, x0, block):
    placed, x = [], x0
    for name in names:
        device = DEVICES[name]
        placed.append((device, x))
        footprint = FOOTPRINTS[device.spec]
        x += footprint.right - footprint.left + UNIT_GAP
    return Row(block, placed)


def terminals(row):
    """Gate fingers and contact strips of a row as (x, net, top of device)."""
    gates, straps = [], []
    for device, x in row.placed:
        footprint = FOOTPRINTS[device.spec]
        offset = x - footprint.left
        for finger in footprint.fingers:
            gates.append((offset + finger, device.nets["G"], footprint.height))
        for index, strip in enumerate(footprint.strips):
            net = device.nets["S" if index % 2 == 0 else "D"]
            straps.append((offset + strip, net, footprint.height))
    return gates, sorted(straps)

# ----------------------------------------------------------------------------
# Track assignment
# ----------------------------------------------------------------------------


def find_globals(rows):
    channels = {}
    for index, row in enumerate(rows):
        gates, straps = terminals(row)
        for _, net, _ in gates:
            channels.setdefault(net, set()).add((index, "G"))
        for _, net, _ in straps:
            channels.setdefault(net, set()).add((index, "S"))
    nets = [net for net, used in channels.items() if len(used) > 1]
    rest = PORTS + sorted(set(nets) - set(PORTS))
    ordered = [net for group in GROUPS for net in group]
    return [net for net in ordered if net in rest] + [net for net in rest if net not in ordered]


def spine_columns(nets, reach):
    """Trunk columns: the quiet bias and output nets on the left, vss, the
    cascode sources, vdd, then the switching nets, each group packed on its
    own, so that a rail stands between the groups."""
    columns, start = {}, 0
    grouped = [net for group in GROUPS for net in group]
    groups = [[net for net in nets if net in group] for group in GROUPS]
    groups.append([net for net in nets if net not in grouped])
    for group in groups:
        packed = pack([(net, *reach[net]) for net in group], gap=1.0)
        columns.update({net: start + index for net, index in packed.items()})
        start += max(packed.values()) + 1
    return columns


def pack(spans, gap=0.4, first=()):
    """Left-edge packing of (net, left, right) onto tracks, the nets in
    first ahead of the rest."""
    tracks, ends = {}, []
    for net, left, right in sorted(spans, key=lambda span: (span[0] not in first, span[1])):
        for index, end in enumerate(ends):
            if end + gap < left:
                ends[index] = right
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(right)
    return tracks


def assign_tracks(row, order):
    """Tracks of a row's two channels, with the global nets first and in order."""
    gates, straps = terminals(row)

    def spans(points):
        found = {}
        for x, net, _ in points:
            found.setdefault(net, []).append(x)
        return [(net, order[net] - 1e4 if net in order else min(xs) - 0.2, max(xs) + 0.2)
                for net, xs in found.items()]

    # a local net between two neighbouring strips takes a Metal1 jumper
    local = {}
    for index, (x, net, _) in enumerate(straps):
        if net not in order:
            local.setdefault(net, []).append(index)
    jumped = {net for net, indexes in local.items()
              if len(indexes) == 2 and indexes[1] == indexes[0] + 1}
    row.gate_tracks = pack(spans(gates))
    row.strap_tracks = pack(spans([s for s in straps if s[1] not in jumped]))
    row.jumped = jumped

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Wiring:
    def __init__(self, top, trunks):
        self.top = top
        self.trunks = trunks
        self.reach = {}             # y extent of every trunk

    def track(self, net, y, right):
        if net in self.trunks:
            x = self.trunks[net]
            box(self.top, METAL2, x - 0.2, y - WIRE / 2, right + 0.2, y + WIRE / 2)
            square(self.top, VIA2, x, y, VIA)
            low, high = self.reach.get(net, (y, y))
            self.reach[net] = (min(low, y), max(high, y))

    def trunks_and_ports(self):
        for net, (low, high) in self.reach.items():
            x = self.trunks[net]
            box(self.top, METAL3, x - WIRE / 2, low - 0.3, x + WIRE / 2, high + 0.3)
            if net in PORTS:
                box(self.top, M3_PIN, x - WIRE / 2, low - 0.3, x + WIRE / 2, low + 0.3)
                self.top.add(gdstk.Label(net, (x, low), layer=M3_TEXT[0], texttype=M3_TEXT[1]))


def draw_row(top, wiring, row, base, height):
    gates, straps = terminals(row)
    gate_y = {net: base - 1.35 - TRACK * index for net, index in row.gate_tracks.items()}
    strap_y = {net: base + height + 1.0 + TRACK * index for net, index in row.strap_tracks.items()}

    for device, x in row.placed:
        footprint = FOOTPRINTS[device.spec]
        top.add(gdstk.Reference(footprint.cell, (snap(x - footprint.left), snap(base))))

    # gate contacts below the device, strapped down to the gate tracks
    for x, net, _ in gates:
        box(top, GATPOLY, x - 0.18, base - 0.95, x + 0.18, base - 0.1)
        box(top, CONT, x - CUT / 2, base - 0.8, x + CUT / 2, base - 0.64)
        box(top, METAL1, x - STRAP / 2, gate_y[net] - STRAP / 2, x + STRAP / 2, base - 0.57)
        square(top, VIA1, x, gate_y[net], VIA)

    # source and drain strips up to their tracks, or jumped to a neighbour
    jumper_top = base + height + 0.54
    for x, net, device_height in straps:
        end = jumper_top if net in row.jumped else strap_y[net] + STRAP / 2
        box(top, METAL1, x - STRAP / 2, base + device_height - 0.1, x + STRAP / 2, end)
        if net not in row.jumped:
            square(top, VIA1, x, strap_y[net], VIA)
    for net in row.jumped:
        x0, x1 = [x for x, other, _ in straps if other == net]
        box(top, METAL1, x0 - STRAP / 2, jumper_top - STRAP, x1 + STRAP / 2, jumper_top)

    # tracks
    for points, ys in ((gates, gate_y), (straps, strap_y)):
        found = {}
        for x, net, _ in points:
            if net in ys:
                found.setdefault(net, []).append(x)
        for net, xs in found.items():
            if net in wiring.trunks:
                wiring.track(net, ys[net], max(xs))
            else:
                box(top, METAL2, min(xs) - 0.2, ys[net] - WIRE / 2, max(xs) + 0.2, ys[net] + WIRE / 2)


def draw_tap(top, wiring, y, left, right, rail, kind):
    """A substrate (ptap) or well (ntap) tie across the rows, on its rail."""
    box(top, ACTIV, left, y, right, y + 0.36)
    if kind == "nmosHV":
        box(top, PSD, left - 0.1, y - 0.1, right + 0.1, y + 0.46)
    count = int((right - left - 0.2) / 0.5)
    for index in range(count + 1):
        x = left + 0.1 + index * (right - left - 0.36) / count
        box(top, CONT, x, y + 0.1, x + CUT, y + 0.26)
    x = wiring.trunks[rail]
    box(top, METAL1, x - 0.2, y + 0.05, right - 0.05, y + 0.31)
    square(top, VIA1, x, y + 0.18, VIA)
    box(top, METAL2, x - 0.25, y, x + 0.25, y + 0.36)
    wiring.track(rail, y + 0.18, x)


def stack_rows(top, wiring, rows, y, kind, rail):
    """Rows bottom to top with a tie below each, giving the region's extent."""
    heights = {}
    for row in rows:
        height = max(FOOTPRINTS[d.spec].height for d, _ in row.placed)
        gates = max(row.gate_tracks.values()) + 1
        straps = max(list(row.strap_tracks.values()) + [0]) + 1
        heights[id(row)] = [height, gates, straps]

    # rows that mirror through a block's centre get equal heights
    blocks = {}
    for row in rows:
        blocks.setdefault(row.block, []).append(row)
    for members in blocks.values():
        for first, second in zip(members, reversed(members)):
            a, b = heights[id(first)], heights[id(second)]
            for index in range(3):
                a[index] = b[index] = max(a[index], b[index])
        # The pitch from one row to the next is the lower row's source and
        # drain channel plus the upper row's gate channel. Every row of a
        # block gets the same difference between its two channels, so each
        # pitch equals its mirror image and the rows mirror in place too.
        spread = sorted(heights[id(row)][2] - heights[id(row)][1] for row in members)
        middle = spread[len(spread) // 2]
        for row in members:
            size = heights[id(row)]
            if size[2] - size[1] < middle:
                size[2] = size[1] + middle
            else:
                size[1] = size[2] - middle

    left = min(x for row in rows for _, x in row.placed) - 0.5
    right = max(x + FOOTPRINTS[d.spec].right - FOOTPRINTS[d.spec].left
                for row in rows for d, x in row.placed) + 0.5
    bottom = y
    for row in rows:
        height, gates, straps = heights[id(row)]
        draw_tap(top, wiring, y + 0.5, left, right, rail, kind)
        y += 1.36
        base = y + TRACK * gates + 1.1
        draw_row(top, wiring, row, base, height)
        y = base + height + 1.0 + TRACK * (straps - 1) + 0.5
    draw_tap(top, wiring, y + 0.5, left, right, rail, kind)
    y += 1.36
    return left, bottom, right, y

# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------


def draw(nmos, pmos, columns, width):
    """The top cell with the spine of Metal3 trunks left of the rows."""
    spine = TRACK * width + 2.0
    trunks = {net: 0.5 + TRACK * column for net, column in columns.items()}
    shifted = []
    for row in nmos + pmos:
        shifted.append(row.placed)
        row.placed = [(device, x + spine) for device, x in row.placed]

    top = gdstk.Cell("trim_dac")
    wiring = Wiring(top, trunks)
    left, bottom, right, y = stack_rows(top, wiring, nmos, 0.0, "nmosHV", "vss")
    box(top, THICKOX, left - 0.5, bottom, right + 0.5, y)
    left, bottom, right, y = stack_rows(top, wiring, pmos, y + REGION_GAP, "pmosHV", "vdd")
    box(top, THICKOX, left - 1.0, bottom - 0.5, right + 1.0, y + 0.5)
    box(top, NWELL, left - 1.0, bottom - 0.5, right + 1.0, y + 0.5)
    wiring.trunks_and_ports()

    for row, placed in zip(nmos + pmos, shifted):
        row.placed = placed
    return top, wiring.reach


def main():
    global DEVICES, FOOTPRINTS
    DEVICES = read_schematic(NETLIST)
    library = gdstk.Library("trim_dac", unit=1e-6, precision=1e-9)
    specs = {d.spec for d in DEVICES.values()}
    specs |= {dummy("nmosHV", "vss").spec, dummy("pmosHV", "vdd").spec}
    FOOTPRINTS = build_cells(specs, library)

    unit = FOOTPRINTS[DEVICES["xn1d01"].spec]
    pitch = unit.right - unit.left + UNIT_GAP
    # the switches meet at the NWell edge, which keeps the bit lines short
    nmos = map_rows(STAGE1, STAGE1_UNITS, "nmosHV", "vss", 0, pitch, "stage1")
    nmos += [list_row(NMOS_BIAS, 0, "bias1"), list_row(NMOS_SWITCHES, 0, "switches1")]
    pmos = [list_row(PMOS_SWITCHES, 0, "switches2"), list_row(PMOS_BITS, 0, "bits2"),
            list_row(PMOS_BIAS, 0, "bias2")]
    pmos += map_rows(STAGE2, STAGE2_UNITS, "pmosHV", "vdd", 0, pitch, "stage2")

    nets = find_globals(nmos + pmos)
    for row in nmos + pmos:
        assign_tracks(row, {net: index for index, net in enumerate(nets)})
    count = sum(len(row.placed) for row in nmos + pmos)

    # a first pass with one column a net finds each trunk's reach, and
    # trunks whose reaches are apart then share a column
    columns = {net: index for index, net in enumerate(nets)}
    reach = draw(nmos, pmos, columns, len(nets))[1]
    columns = spine_columns(nets, reach)
    top = draw(nmos, pmos, columns, max(columns.values()) + 1)[0]

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    library.add(top)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = top.bounding_box()
    print("trim_dac: %d devices, %.1f x %.1f um, %s" % (count, x1 - x0, y1 - y0, OUTPUT))


if __name__ == "__main__":
    sys.exit(main())
