import math

import gdstk

from draw import LAYER, PAD1, Channel, Layout, check_risers, make_pcells, snap

# DEVICES
VARIANTS = {
    "unit": ("pmos", {"w": "40u", "l": "1.5u", "ng": 4}),
    "mirror_unit": ("nmos", {"w": "4u", "l": "60u", "ng": 1}),
    "flag": ("nmos", {"w": "0.5u", "l": "7.5u", "ng": 1}),
    "injector": ("nmos", {"w": "0.5u", "l": "2u", "ng": 1}),
    "good_n": ("nmos", {"w": "0.5u", "l": "4u", "ng": 1}),
    "start_n": ("nmos", {"w": "0.5u", "l": "0.5u", "ng": 1}),
    "good_p": ("pmos", {"w": "0.5u", "l": "4u", "ng": 1}),
    "start_p": ("pmos", {"w": "0.5u", "l": "0.5u", "ng": 1}),
    "reference": ("pmos", {"w": "4u", "l": "1u", "ng": 1}),
    "flag_p": ("pmos", {"w": "0.9u", "l": "1u", "ng": 1}),
    "keep": ("nmosHV", {"w": "10u", "l": "1u", "ng": 1}),
    "clamp": ("nmosHV", {"w": "0.5u", "l": "0.45u", "ng": 1}),
    "switch_n": ("nmosHV", {"w": "1u", "l": "0.45u", "ng": 1}),
    "switch_p": ("pmosHV", {"w": "1u", "l": "0.45u", "ng": 1}),
    "output": ("pmosHV", {"w": "10u", "l": "28u", "ng": 1}),
    "cascode": ("pmosHV", {"w": "10u", "l": "2u", "ng": 1}),
    "strip": ("rppd", {"w": "0.5u", "l": "200u", "b": 0}),
}

# DELTA-VGS ARRAY
# Inner 5 by 7 units in a ring of dummies, rows from the bottom. Both groups have their centroid
# on the centre unit.
INNER = [
    "BBBBBBB",
    "BBBBBBB",
    "DBAAABD",
    "BBBBBBB",
    "BBBBBBB",
]
ENCLOSURE = 3.0             # n-well beyond every PMOS active area
WELL_GAP = 2.0
PITCH_X = 16.0
PITCH_Y = 18.0
# Row tracks over each unit, from its active area's bottom edge. The gate bar lies below the active area.
UNIT_TRACKS = {"gate": -0.65, "nd": 1.5, "pg": 3.5, "RP": 6.5, "VREG": 8.5}
ARRAY_WIRE = 0.3
COLLECTOR_PITCH = 1.2
COLLECTORS = ["pg", "nd", "RP", "VREG"]     # inner to outer on each side

# NMOS MIRROR
# Units of 4/60 um turned upright, left to right, each between two substrate-tie strips.
MIRROR = [
    ("dummy", "VSS"), ("g1", "IGATE"), ("n1a", "pg"), ("g2", "IGATE"), ("n2a", "nd"), ("n3", "nc"),
    ("n2b", "nd"), ("g3", "IGATE"), ("n1b", "pg"), ("g4", "IGATE"), ("dummy", "VSS"),
]
MIRROR_PITCH = 7.0

# CHANNEL
# Metal3 tracks, bottom to top, between the NMOS tier below and the PMOS tier above.
TRACKS = ["IGATE", "nc", "ninj", "nd", "pg", "PD_HV", "pdb", "startb", "PTAT_GOOD", "weak", "pd1",
          "VREG", "rx", "pc1", "po", "IPTAT"]
TRACK_PITCH = 1.2
WIRE = 0.3
JOG = 0.60

# FLOOR PLAN
RING = 1.0                  # substrate ring width
LEFT = 8.5                  # left edge of the tiers and of the array's islands
MIRROR_BASE = 1.6           # NMOS mirror active bottom
TAP_RAIL = 1.0


class Part:
    """A placed PCell with its active area's lower left corner at (x, y), turned upright if asked and then
    mirrored left to right. Strips are listed from the first source, gates in the same order."""

    def __init__(self, layout, name, x, y, upright=False, mirror=False):
        cell = layout.cell(name)
        if upright and mirror:
            rotation, reflection = math.pi / 2, True
        elif upright:
            rotation, reflection = math.pi / 2, False
        elif mirror:
            rotation, reflection = math.pi, True
        else:
            rotation, reflection = 0, False
        probe = gdstk.Reference(cell, (0, 0), rotation=rotation, x_reflection=reflection)
        shapes = probe.get_polygons()
        ax0, ay0, _, _ = bounds([p for p in shapes if (p.layer, p.datatype) == LAYER["activ"]])
        origin = (snap(x - ax0), snap(y - ay0))
        layout.top.add(gdstk.Reference(cell, origin, rotation=rotation, x_reflection=reflection))

        def moved(layer):
            boxes = {tuple(round(v, 3) for v in (b[0][0] + origin[0], b[0][1] + origin[1],
                                                  b[1][0] + origin[0], b[1][1] + origin[1]))
                     for b in (p.bounding_box() for p in shapes if (p.layer, p.datatype) == LAYER[layer])}
            return sorted(boxes)

        self.layout = layout
        self.active = bounds_of(moved("activ"))
        self.x0, self.y0, self.x1, self.y1 = self.active
        axis = 1 if upright else 0
        inside = [b for b in moved("metal1") if overlaps(b, self.active)]
        self.strips = sorted(inside, key=lambda b: b[axis], reverse=mirror and not upright)
        self.gates = sorted([b for b in moved("gatpoly") if overlaps(b, self.active)],
                            key=lambda b: b[axis], reverse=mirror and not upright)
        self.sources = self.strips[0::2]
        self.drains = self.strips[1::2]

    def gate_contact(self, side):
        """Poly contact beyond the active edge on `side` ('top' or 'bottom') of a flat device; returns its centre."""
        gate = self.gates[0]
        sign = 1 if side == "top" else -1
        edge = self.y1 if side == "top" else self.y0
        x = (gate[0] + gate[2]) / 2
        self.layout.rect("gatpoly", gate[0], edge, gate[2], edge + sign * 0.60)
        self.layout.rect("gatpoly", x - 0.15, edge + sign * 0.30, x + 0.15, edge + sign * 0.60)
        y = edge + sign * 0.45
        self.layout.square("cont", x, y, 0.16)
        self.layout.square("metal1", x, y, PAD1)
        return x, y

    def strip_contact(self, strip, side):
        """Via point on a strip's `side` end of a flat device; strips close to a gate take it out sideways."""
        x = (strip[0] + strip[2]) / 2
        y = self.y1 - 0.18 if side == "top" else self.y0 + 0.18
        gate = min(((g[0] + g[2]) / 2 for g in self.gates), key=lambda g: abs(g - x))
        if abs(x - gate) < 1.0:
            outward = 1 if x > gate else -1
            end = x + outward * JOG
            self.layout.rect("metal1", x - outward * 0.08, y - PAD1 / 2, end + outward * PAD1 / 2, y + PAD1 / 2)
            x = end
        else:
            self.layout.square("metal1", x, y, PAD1)
        return x, y

    def strip_to(self, strip, y):
        """Metal1 from a flat device's strip to a rail at height y."""
        x = (strip[0] + strip[2]) / 2
        end = self.y1 if y > self.y1 else self.y0
        self.layout.rect("metal1", x - 0.08, end, x + 0.08, y)


def bounds(polygons):
    return bounds_of([tuple(v for point in p.bounding_box() for v in point) for p in polygons])


def bounds_of(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def tap(layout, kind, x0, y0, x1, y1):
    """An ntap1 or ptap1 over the rectangle, one PCell run a size; returns the rectangle."""
    width, length = round(x1 - x0, 3), round(y1 - y0, 3)
    name = f"{kind}_{width}x{length}".replace(".", "p")
    make_pcells("ptat", {name: (f"{kind}1", {"w": f"{width}u", "l": f"{length}u"})})
    layout.put(name, x0, y0)
    return x0, y0, x1, y1


# DELTA-VGS ARRAY
def unit(layout, kind, x, y):
    """One unit in its own well island, active area's lower left corner at (x, y); kind A, B or D (dummy)."""
    device = Part(layout, "unit", x, y)
    source, drain = {"A": ("VREG", "pg"), "B": ("RP", "nd"), "D": ("VREG", "VREG")}[kind]

    # Gate bar below the active area
    first, last = device.gates[0], device.gates[-1]
    bar_y = y + UNIT_TRACKS["gate"]
    layout.rect("gatpoly", first[0], y - 1.0, last[2], first[1] + 0.01)
    for gate in device.gates:
        layout.square("cont", (gate[0] + gate[2]) / 2, bar_y, 0.16)
    layout.rect("metal1", first[0], bar_y - 0.25, last[2], bar_y + 0.25)

    # Well tie above, joined to the sources
    tap_y = device.y1 + 1.0
    tap(layout, "ntap", device.x0, tap_y, device.x1, tap_y + 1.0)
    layout.rect("metal1", device.x0 + 0.07, tap_y + 0.08, device.x1 - 0.07, tap_y + 0.92)
    for strip in device.sources:
        layout.rect("metal1", strip[0], strip[3] - 0.1, strip[2], tap_y + 0.5)
    layout.rect("nwell", device.x0 - ENCLOSURE, device.y0 - ENCLOSURE,
                device.x1 + ENCLOSURE, device.y1 + ENCLOSURE)

    # Strips and gate bar onto the row tracks
    for strip in device.sources:
        layout.stack(1, 3, (strip[0] + strip[2]) / 2, y + UNIT_TRACKS[source])
    for strip in device.drains:
        layout.stack(1, 3, (strip[0] + strip[2]) / 2, y + UNIT_TRACKS[drain])
    if kind == "D":
        for strip in device.drains:
            layout.rect("metal1", strip[0], bar_y, strip[2], strip[1] + 0.1)
    else:
        for gate in (first, last):
            layout.stack(1, 3, (gate[0] + gate[2]) / 2, bar_y)


def array(layout, x0, y0):
    """The units and their dummy ring from (x0, y0), row tracks on Metal3 and collectors on Metal2 at
    both sides. Returns the collectors' x positions (left, right) and the top edge of the last islands."""
    rows = ["D" * (len(INNER[0]) + 2)] + [f"D{row}D" for row in INNER] + ["D" * (len(INNER[0]) + 2)]
    width, height = (size + 2 * ENCLOSURE for size in layout.size("unit"))
    right = x0 + PITCH_X * (len(rows[0]) - 1) + width
    collectors = {net: (x0 - 1.5 - COLLECTOR_PITCH * index, right + 1.5 + COLLECTOR_PITCH * index)
                  for index, net in enumerate(COLLECTORS)}

    for r, row in enumerate(rows):
        ay = y0 + PITCH_Y * r + ENCLOSURE
        for c, kind in enumerate(row):
            unit(layout, kind, x0 + PITCH_X * c + ENCLOSURE, ay)
        for name, offset in UNIT_TRACKS.items():
            net = "pg" if name == "gate" else name
            xl, xr = collectors[net]
            layout.rect("metal3", xl - 0.3, ay + offset - ARRAY_WIRE / 2, xr + 0.3, ay + offset + ARRAY_WIRE / 2)
            layout.via(2, xl, ay + offset)
            layout.via(2, xr, ay + offset)

    bottom = y0 + ENCLOSURE + UNIT_TRACKS["gate"] - 0.2
    top = y0 + PITCH_Y * (len(rows) - 1) + ENCLOSURE + UNIT_TRACKS["VREG"] + 0.2
    for xl, xr in collectors.values():
        for x in (xl, xr):
            layout.rect("metal2", x - ARRAY_WIRE / 2, bottom, x + ARRAY_WIRE / 2, top)
    return collectors, y0 + PITCH_Y * (len(rows) - 1) + height


# NMOS MIRROR
def mirror_row(layout, channel, x0):
    """The 4/60 um units upright in one row, tie strips between them, sources on the ring below.
    Returns the right edge of the last tie strip."""
    parts = [(Part(layout, "mirror_unit", x0 + MIRROR_PITCH * index, MIRROR_BASE, upright=True), net)
             for index, (_, net) in enumerate(MIRROR)]
    height = parts[0][0].y1 - MIRROR_BASE

    taps = []
    for index in range(len(MIRROR) + 1):
        x = x0 + MIRROR_PITCH * index - 2.0
        taps.append(tap(layout, "ptap", x, MIRROR_BASE, x + 1.0, MIRROR_BASE + height))
        layout.rect("metal1", x + 0.08, RING - 0.1, x + 0.92, MIRROR_BASE + 0.3)

    for index, (device, net) in enumerate(parts):
        source, drain = device.strips[0], device.strips[-1]
        gate = device.gates[0]
        layout.rect("metal1", device.x0 + 0.3, RING - 0.1, device.x1 - 0.3, source[3])

        # Gate tab beside the drain end
        tab_x, tab_y = gate[2] + 0.37, device.y1 - 1.08
        layout.rect("gatpoly", gate[2] - 0.08, tab_y - 0.4, gate[2] + 0.67, tab_y + 0.4)
        layout.square("cont", tab_x, tab_y, 0.16)
        layout.square("metal1", tab_x, tab_y, PAD1)
        drain_x, drain_y = (device.x0 + device.x1) / 2, (drain[1] + drain[3]) / 2
        layout.square("metal1", drain_x, drain_y, PAD1)

        if net == "VSS":
            left_tap, right_tap = taps[index], taps[index + 1]
            layout.rect("metal1", tab_x, tab_y - PAD1 / 2, right_tap[0] + 0.5, tab_y + PAD1 / 2)
            layout.rect("metal1", left_tap[0] + 0.5, drain_y - PAD1 / 2, device.x0 + 0.3, drain_y + PAD1 / 2)
        else:
            channel.riser(net, (drain_x, drain_y))
            channel.riser("nd", (tab_x, tab_y))
    return taps[-1][2]


# FLAT DEVICES
def nmos(layout, channel, name, x, top, drain, gate, source, rail):
    """A flat NMOS with its active top at `top`; a VSS source runs down to the tie rail at height `rail`."""
    device = Part(layout, name, x, top - layout.size(name)[1])
    channel.riser(gate, device.gate_contact("top"))
    channel.riser(drain, device.strip_contact(device.drains[0], "top"))
    if source == "VSS":
        device.strip_to(device.sources[0], rail)
    else:
        channel.riser(source, device.strip_contact(device.sources[0], "top"))
    return device


def pmos(layout, channel, name, x, top, drain, gate, source, rail, mirror=False):
    """A flat PMOS with its active top at `top` and its source on the well tie rail at height `rail`.
    A source on a net of its own reaches the channel too; a dummy has every terminal on its source."""
    device = Part(layout, name, x, top - layout.size(name)[1], mirror=mirror)
    source_x = (device.sources[0][0] + device.sources[0][2]) / 2
    if gate == source:
        gate_x, gate_y = device.gate_contact("bottom")
        layout.rect("metal1", min(gate_x, source_x) - 0.08, gate_y - PAD1 / 2,
                    max(gate_x, source_x) + 0.08, gate_y + PAD1 / 2)
        layout.rect("metal1", source_x - 0.08, gate_y, source_x + 0.08, device.y0 + 0.1)
    else:
        channel.drop(gate, device.gate_contact("bottom"))
    if drain == source:
        device.strip_to(device.drains[0], rail)
    else:
        channel.drop(drain, device.strip_contact(device.drains[0], "bottom"))
    device.strip_to(device.sources[0], rail)
    if source not in ("VDD", "VREG"):
        channel.drop(source, device.strip_contact(device.sources[0], "bottom"))
    return device


def nmos_tier(layout, channel, x0, top):
    """The flag, start-up and power-down NMOS beside the mirror, thin oxide first, over a tie rail."""
    rail = top - 12.3
    devices = [
        ("flag", "weak", "nd", "VSS"),
        ("injector", "ninj", "startb", "VSS"),
        ("good_n", "PTAT_GOOD", "weak", "VSS"),
        ("start_n", "startb", "PTAT_GOOD", "VSS"),
        None,
        ("clamp", "nc", "startb", "VSS"),
        ("switch_n", "pg", "pdb", "ninj"),
        ("clamp", "pdb", "PD_HV", "VSS"),
        ("switch_n", "nd", "PD_HV", "VSS"),
        ("switch_n", "pg", "PD_HV", "VSS"),
        ("keep", "pd1", "VREG", "nc"),
    ]
    x = x0
    for entry in devices:
        if entry is None:
            x += 1.0
            thick = x - 0.6
            continue
        name, drain, gate, source = entry
        device = nmos(layout, channel, name, x, top, drain, gate, source, rail + TAP_RAIL / 2)
        x = device.x1 + 2.6
    end = x - 2.6
    layout.rect("thickgateox", thick, top - 10.6, end + 0.6, top + 0.9)
    tap(layout, "ptap", x0 - 1.0, rail, end + 1.0, rail + TAP_RAIL)
    for x in (x0 - 0.6, end + 0.6):
        layout.rect("metal1", x - 0.3, RING - 0.1, x + 0.3, rail + 0.5)
    return end + 1.0


def pmos_tier(layout, channel, x0, top):
    """The output mirror, its cascodes, the start-up PMOS and the power-down PMOS, each group in its own
    n-well under a tie rail. Returns the right edge, the wells' top and the VDD rail."""
    rail_y = top + 0.8
    groups = [
        ("VREG", False, 2.0, [
            ("reference", "rx", "rx", "VREG", False),
            ("flag_p", "weak", "rx", "VREG", False),
            ("good_p", "PTAT_GOOD", "weak", "VREG", False),
            ("start_p", "startb", "PTAT_GOOD", "VREG", False),
        ]),
        ("pc1", True, 2.0, [("cascode", "pd1", "pd1", "pc1", False)]),
        # The matched pair mirrored about its centre, a dummy at each side
        ("VDD", True, 1.5, [
            ("output", "VDD", "VDD", "VDD", False),
            ("output", "pc1", "pc1", "VDD", True),
            ("output", "po", "pc1", "VDD", False),
            ("output", "VDD", "VDD", "VDD", True),
            ("switch_p", "pdb", "PD_HV", "VDD", False),
            ("switch_p", "pc1", "pdb", "VDD", False),
        ]),
        ("po", True, 2.0, [("cascode", "IPTAT", "pd1", "po", False)]),
    ]
    x = x0
    wells_top = top + ENCLOSURE
    vdd_rail = None
    for net, thick, gap, devices in groups:
        x += ENCLOSURE
        first = x
        bottom = top
        for name, drain, gate, source, mirrored in devices:
            device = pmos(layout, channel, name, x, top, drain, gate, source, rail_y + TAP_RAIL / 2, mirrored)
            bottom = min(bottom, device.y0)
            x = device.x1 + gap
        last = x - gap
        box = tap(layout, "ntap", first - 0.3, rail_y, last + 0.3, rail_y + TAP_RAIL)
        well = (first - ENCLOSURE, bottom - ENCLOSURE, last + ENCLOSURE, wells_top)
        layout.rect("nwell", *well)
        if thick:
            layout.rect("thickgateox", *well)
        if net == "VREG":
            channel.drop("VREG", (first - 0.6, rail_y + TAP_RAIL / 2))
            layout.rect("metal1", first - 0.8, rail_y + 0.1, first, rail_y + TAP_RAIL - 0.1)
        if net == "VDD":
            vdd_rail = box
        x = last + ENCLOSURE + WELL_GAP
    return x - WELL_GAP, wells_top, vdd_rail


# START-UP REFERENCE STRING
def string(layout, channel, x0, y0):
    """XRr1 to XRr8 as upright strips from rx to VSS, both ends at the bottom."""
    pitch = 1.5
    ends = []
    for index in range(8):
        x = x0 + pitch * index
        layout.put("strip", x, y0, layer="polyres")
        ends.append((x + 0.25, y0 - 0.28, y0 + layout.size("strip", "polyres")[1] + 0.28))
    for index in range(7):
        (xa, low, high), (xb, _, _) = ends[index], ends[index + 1]
        y = high if index % 2 == 0 else low
        layout.rect("metal1", xa - 0.23, y - 0.15, xb + 0.23, y + 0.15)

    # rx taken out to the left, the last strip's end onto the ring
    rx_x, rx_y, _ = ends[0]
    layout.rect("metal1", rx_x - 1.5, rx_y - 0.15, rx_x, rx_y + 0.15)
    channel.riser("rx", (rx_x - 1.3, rx_y))
    vss_x, vss_y, _ = ends[-1]
    layout.rect("metal1", vss_x - 0.23, RING - 0.1, vss_x + 0.23, vss_y)
    return x0 + pitch * 7 + 0.5


# SUBSTRATE RING
def ring(layout, width, height):
    for x in (0, width - RING):
        tap(layout, "ptap", x, 0, x + RING, height)
    tap(layout, "ptap", RING, 0, width - RING, RING)
    tap(layout, "ptap", RING, height - RING, width - RING, height)

    # Metal1 across the corners, where the PCells leave their ends bare
    for x0, x1 in ((0.5, RING + 0.5), (width - RING - 0.5, width - 0.5)):
        for y in (0, height - RING):
            layout.rect("metal1", x0, y + 0.08, x1, y + RING - 0.08)


def main():
    make_pcells("ptat", VARIANTS)
    layout = Layout("ptat")

    # NMOS TIER AND CHANNEL
    # The mirror units stand upright, so their length is the tier's height.
    n_top = MIRROR_BASE + layout.size("mirror_unit")[0]
    channel = Channel(layout, n_top + 2.0, TRACK_PITCH, TRACKS, width=WIRE, riser_width=WIRE)
    mirror_end = mirror_row(layout, channel, LEFT + 2.0)
    tier_end = nmos_tier(layout, channel, mirror_end + 2.0, n_top)

    # PMOS TIER AND ARRAY
    p_top = channel.top + layout.size("output")[1] + ENCLOSURE + 0.5
    p_end, wells_top, vdd_rail = pmos_tier(layout, channel, LEFT, p_top)
    collectors, array_top = array(layout, LEFT, wells_top + WELL_GAP)
    array_bottom = wells_top + WELL_GAP + ENCLOSURE + UNIT_TRACKS["gate"]
    for net in ("pg", "nd", "VREG"):
        channel.riser(net, (collectors[net][0], array_bottom), level=2)

    # STRING AND RING
    string_x = max(tier_end, p_end, collectors["VREG"][1] + 0.5) + 3.0
    string_end = string(layout, channel, string_x, RING + 2.5)
    check_risers("ptat", channel)
    channel.draw()
    width = string_end + 2.5
    height = array_top + 2.0 + RING
    ring(layout, width, height)

    # PORTS
    for net in ("IGATE", "IPTAT", "PD_HV", "PTAT_GOOD", "VREG"):
        low, high = channel.extent[net]
        y = channel.y(net)
        layout.label("metal3", net, low - 0.3, y - WIRE / 2, min(low + 0.5, high + 0.3), y + WIRE / 2)
    x_rp = collectors["RP"][0]
    layout.label("metal2", "RP", x_rp - ARRAY_WIRE / 2, array_bottom, x_rp + ARRAY_WIRE / 2, array_bottom + 1.0)
    layout.label("metal1", "VDD", vdd_rail[0] + 0.5, vdd_rail[1] + 0.2, vdd_rail[0] + 2.5, vdd_rail[3] - 0.2)
    layout.label("metal1", "VSS", 2.0, 0.2, 4.0, RING - 0.2)
    layout.write()


if __name__ == "__main__":
    main()
