import math

import gdstk

from draw import CONT, PAD, WIRE, Channel, Layout, check_risers, layer_box, make_pcells, snap

# DEVICES
VARIANTS = {
    "sensor": ("pmos", {"w": "80u", "l": "4u", "ng": 8}),
    "source": ("pmos", {"w": "8.82u", "l": "32u", "ng": 1}),
    "mirror": ("nmos", {"w": "1.5u", "l": "12u", "ng": 1}),
    "pair": ("pmosHV", {"w": "15u", "l": "15u", "ng": 1}),
    "load": ("nmosHV", {"w": "4u", "l": "35u", "ng": 1}),
    "bias": ("pmosHV", {"w": "4u", "l": "2u", "ng": 1}),
    "out": ("nmosHV", {"w": "4u", "l": "1u", "ng": 1}),
    "switch_n": ("nmosHV", {"w": "1u", "l": "0.45u", "ng": 1}),
    "switch_p": ("pmosHV", {"w": "1u", "l": "0.45u", "ng": 1}),
    "unit": ("rppd", {"w": "1u", "l": "40u", "b": 0}),
    "long": ("rppd", {"w": "1u", "l": "320u", "b": 0}),
    "pullup": ("rppd", {"w": "1u", "l": "96.2u", "b": 7}),
    "filter": ("rppd", {"w": "0.5u", "l": "20u", "b": 0}),
    "zero": ("rppd", {"w": "0.5u", "l": "35u", "b": 0}),
    "miller": ("cmim", {"w": "36u", "l": "36u"}),
    "feedback": ("cmim", {"w": "26u", "l": "26u"}),
}

# DIVIDER ARRAYS
# Strips in each chain, and the nets at its ends. Every array has a dummy strip at both ends, tied to the ring.
SHORT = {"Ru": 20, "Rl": 22, "Ra": 12, "Rp": 4}
EDGE = ["Rg7", "Rg7"]       # inside each dummy of the short array, out of the ratios that matter
LONG = {"Rg": 24, "Rb": 8}
ENDS = {"Ru": ("VREG", "IPTAT"), "Rl": ("IPTAT", "VCOMP"), "Ra": ("VREG", "IGATE"), "Rp": ("VREG", "RP"),
        "Rg7": ("g6", "VSS"), "Rg": ("IPTAT", "g6"), "Rb": ("IGATE", "VSS")}
STRIP_PITCH = 2.0
LINK_PITCH = 1.4
HEAD = 0.28                 # head centre beyond the strip's end

# FLOOR PLAN
RING = 1.0
WIDTH = 338.0
HEIGHT = 188.0
LONG_X = 11.5               # long strips, left end
LONG_Y = 3.0                # lowest long strip
TERMINAL_X = [3.0, 4.4, 5.8]
SMALL_Y = 73.0              # pull-up, filter and zero resistors
VSS_RAIL = 84.0
N_TOP = 90.5
TRACK_BASE = 92.5
P_BASE = 122.0              # PMOS active bottom
SHORT_X = 4.0
SHORT_Y = 127.0
WELL_MARGIN = 3.0
CAP_Y = 148.0               # MIM bottom edge

# CHANNEL TRACKS, bottom to top, Metal3
TRACKS = ["VSS", "PD_HV", "ptbad", "PTAT_GOOD", "ns", "vtp", "nd", "ngate", "ncz", "VCOMP", "INP", "TAPF", "IPTAT",
          "g6", "IGATE", "RP", "VREG", "IB", "ntail"]


def interleave(counts):
    """Spreads each resistor's strips evenly along one row."""
    slots = [((index + 0.5) / count, name) for name, count in counts.items() for index in range(count)]
    return [name for _, name in sorted(slots)]


def chains(order):
    """Strip positions of each resistor in the row, in chain order."""
    found = {}
    for position, name in enumerate(order):
        found.setdefault(name, []).append(position)
    return found


def nmos(layout, channel, name, x, mirror, drain, gate):
    """One NMOS, top at N_TOP, gate and drain up to the channel and source down to the substrate rail."""
    height = layout.size(name)[1]
    device = layout.place(name, x, N_TOP - height, mirror)
    channel.riser(gate, device.gate_contact("top"))
    channel.riser(drain, device.strip_contact("drain", "top"))
    device.strip_to("source", VSS_RAIL + RING / 2)
    return device


def pmos(layout, channel, name, x, mirror, drain, gate, rail_y):
    """One PMOS, bottom at P_BASE, gate and drain down to the channel and source up to its well's rail."""
    device = layout.place(name, x, P_BASE, mirror)
    channel.drop(gate, device.gate_contact("bottom"))
    channel.drop(drain, device.strip_contact("drain", "bottom"))
    device.strip_to("source", rail_y + RING / 2)
    return device


def put_rotated(layout, name, x, y):
    """Places a resistor turned a quarter left, its body's lower left corner at (x, y); returns its heads."""
    cell = layout.cell(name)
    bx0, _, _, by1 = layer_box(cell, "polyres")
    origin = (snap(x + by1), snap(y - bx0))
    layout.top.add(gdstk.Reference(cell, origin, rotation=math.pi / 2))
    heads = []
    for polygon in cell.get_polygons():
        if (polygon.layer, polygon.datatype) == (8, 0):
            (hx0, hy0), (hx1, hy1) = polygon.bounding_box()
            cx, cy = (hx0 + hx1) / 2, (hy0 + hy1) / 2
            heads.append((origin[0] - cy, origin[1] + cx))
    return sorted(set((round(hx, 3), round(hy, 3)) for hx, hy in heads))


def well(layout, left, right, top, hv):
    """An n-well from the PMOS row's margin to just above its tie rail, with the rail."""
    bottom = P_BASE - WELL_MARGIN
    layout.rect("nwell", left, bottom, right, top)
    rail = top - 1.0 - RING
    width = right - left - 2.0
    name = f"ntap_{width:.2f}"
    make_pcells("tpc", {name: ("ntap1", {"w": f"{width:.2f}u", "l": f"{RING}u"})})
    layout.put(name, left + 1.0, rail)
    if hv:
        layout.rect("thickgateox", left - 0.5, bottom - 0.5, right + 0.5, top + 0.5)
    return rail


def tap(layout, x0, y0, x1, y1):
    width, height = x1 - x0, y1 - y0
    name = f"ptap_{width:.2f}_{height:.2f}"
    make_pcells("tpc", {name: ("ptap1", {"w": f"{width:.2f}u", "l": f"{height:.2f}u"})})
    layout.put(name, x0, y0)


# DIVIDER ARRAYS
def short_array(layout, channel):
    """Vertical 40 um strips above the channel, every chain's ends at the bottom heads."""
    order = ["dummy"] + EDGE + interleave(SHORT) + EDGE + ["dummy"]
    xs = [SHORT_X + STRIP_PITCH * index for index in range(len(order))]
    bottom, top = SHORT_Y - HEAD, SHORT_Y + 40.0 + HEAD
    for x in xs:
        layout.put("unit", x, SHORT_Y, layer="polyres")

    # Links alternate between the top and bottom heads, one Metal3 row per resistor on each side
    resistors = {name: positions for name, positions in chains(order).items() if name != "dummy"}
    for row, (name, positions) in enumerate(resistors.items()):
        centres = [xs[position] + 0.5 for position in positions]
        for index in range(len(centres) - 1):
            upper = index % 2 == 0
            head = top if upper else bottom
            row_y = head + (1 if upper else -1) * LINK_PITCH * (row + 1)
            for x in centres[index:index + 2]:
                layout.via(1, x, head)
                layout.rect("metal2", x - WIRE / 2, head, x + WIRE / 2, row_y)
                layout.via(2, x, row_y)
            layout.rect("metal3", centres[index] - 0.2, row_y - WIRE / 2, centres[index + 1] + 0.2, row_y + WIRE / 2)
        first, last = ENDS[name]
        channel.drop(first, (centres[0], bottom))
        channel.drop(last, (centres[-1], bottom))

    # Dummies tied to the top of the ring
    ring_top = HEIGHT - RING / 2
    for x, outward in ((xs[0] + 0.5, -1), (xs[-1] + 0.5, 1)):
        layout.rect("metal1", x - 0.3, top, x + 0.3, ring_top)
        side = x + outward * 1.6
        layout.rect("metal1", x, bottom - 0.15, side, bottom + 0.15)
        layout.rect("metal1", side - 0.15, bottom - 0.15, side + 0.15, ring_top)
    return xs[-1] + 1.0


def long_array(layout):
    """Horizontal 320 um strips along the bottom; every chain's ends at the left heads, which the left columns take up."""
    order = ["dummy"] + interleave(LONG) + ["dummy"]
    ys = [LONG_Y + STRIP_PITCH * index for index in range(len(order))]
    left, right = LONG_X - HEAD, LONG_X + 320.0 + HEAD
    for y in ys:
        put_rotated(layout, "long", LONG_X, y)

    ends = []
    resistors = {name: positions for name, positions in chains(order).items() if name != "dummy"}
    for column, (name, positions) in enumerate(resistors.items(), start=1):
        centres = [ys[position] + 0.5 for position in positions]
        for index in range(len(centres) - 1):
            on_right = index % 2 == 0
            head = right if on_right else left
            column_x = head + (1 if on_right else -1) * LINK_PITCH * column
            for y in centres[index:index + 2]:
                layout.via(1, head, y)
                layout.rect("metal2", head, y - WIRE / 2, column_x, y + WIRE / 2)
                layout.via(2, column_x, y)
            layout.rect("metal3", column_x - WIRE / 2, centres[index] - 0.2, column_x + WIRE / 2, centres[index + 1] + 0.2)
        first, last = ENDS[name]
        ends += [(first, centres[0]), (last, centres[-1])]

    # Chain ends: VSS along Metal1 to the ring, the rest to their columns
    for x in (left, right):
        for y in (ys[0] + 0.5, ys[-1] + 0.5):
            layout.rect("metal1", RING / 2 if x == left else WIDTH - RING / 2, y - 0.15, x, y + 0.15)
    columns = {}
    for net, y in ends:
        if net == "VSS":
            layout.rect("metal1", RING / 2, y - 0.15, left, y + 0.15)
            continue
        x = TERMINAL_X[len(columns)] if net not in columns else columns[net][0]
        columns.setdefault(net, (x, []))[1].append(y)
        layout.via(1, left, y)
        layout.rect("metal2", x, y - WIRE / 2, left, y + WIRE / 2)
        layout.via(2, x, y)
    return columns


def capacitor(layout, channel, name, x, top_net, bottom_net):
    """MIM with its lower left corner at (x, CAP_Y), both plates taken down to the channel on Metal4."""
    cell = layout.cell(name)
    _, my0, _, _ = layer_box(cell, "mim")
    _, by0, _, _ = layer_box(cell, "metal5")
    _, ty0, _, _ = layer_box(cell, "topmetal1")
    layout.put(name, x, CAP_Y, layer="mim")
    plate_bottom = CAP_Y + by0 - my0
    island_y = plate_bottom - 3.0

    # Top plate through TopVia1 to an island below the bottom plate
    island_x = x + 4.0
    layout.rect("topmetal1", island_x - 0.82, island_y - 0.7, island_x + 0.82, CAP_Y + ty0 - my0 + 1.0)
    layout.square("topvia1", island_x, island_y, 0.42)
    layout.square("metal5", island_x, island_y, 1.2)
    layout.via(4, island_x, island_y)
    channel.drop(top_net, (island_x, island_y), level=4)

    # Bottom plate by a tab
    tab_x = x + 12.0
    layout.rect("metal5", tab_x - 0.5, island_y - 0.5, tab_x + 0.5, plate_bottom + 0.5)
    layout.via(4, tab_x, island_y)
    channel.drop(bottom_net, (tab_x, island_y), level=4)


def small_resistor(layout, channel, name, x, nets, jog):
    """One rotated resistor in the row under the substrate rail, both heads up to the channel."""
    heads = put_rotated(layout, name, x, SMALL_Y)
    for (hx, hy), net in zip(sorted(heads, key=lambda head: (head[1], head[0])), nets):
        if jog and (hx, hy) == min(heads, key=lambda head: head[1]):
            layout.rect("metal1", hx, hy - 0.15, hx + jog, hy + 0.15)
            hx += jog
        channel.riser(net, (hx, hy))


def main():
    make_pcells("tpc", VARIANTS)
    layout = Layout("tpc")
    channel = Channel(layout, TRACK_BASE, LINK_PITCH, TRACKS, width=PAD)

    # SUBSTRATE RING
    tap(layout, 0.0, 0.0, WIDTH, RING)
    tap(layout, 0.0, HEIGHT - RING, WIDTH, HEIGHT)
    tap(layout, 0.0, RING, RING, HEIGHT - RING)
    tap(layout, WIDTH - RING, RING, WIDTH, HEIGHT - RING)
    inset = 0.05
    for x0, y0, x1, y1 in ((0, 0, WIDTH, RING), (0, HEIGHT - RING, WIDTH, HEIGHT),
                           (0, 0, RING, HEIGHT), (WIDTH - RING, 0, WIDTH, HEIGHT)):
        layout.rect("metal1", x0 + inset, y0 + inset, x1 - inset, y1 - inset)

    # DIVIDERS
    columns = long_array(layout)
    for net, (x, ys) in columns.items():
        channel.drop(net, (x, min(ys)), level=3)
    short_right = short_array(layout, channel)

    # NMOS ROW
    # OPA2's mirror, then the sensor mirror under the sensor, then the output device and switches.
    # Each mirror is two pairs of units in common centroid.
    channel.riser("VSS", (13.0, VSS_RAIL + RING / 2))
    x = 16.0
    for drain, mirror in (("nd", False), ("ngate", False), ("ngate", True), ("nd", True)):
        nmos(layout, channel, "load", x, mirror, drain, "nd")
        x += layout.size("load")[0] + 1.2
    layout.rect("thickgateox", 15.0, N_TOP - 5.0, x - 0.8, N_TOP + 1.2)
    x += 2.0
    for drain, mirror in (("ns", False), ("vtp", False), ("vtp", True), ("ns", True)):
        nmos(layout, channel, "mirror", x, mirror, drain, "ns")
        x += layout.size("mirror")[0] + 1.2
    hv_left = x + 2.0
    x = hv_left
    for name, drain, gate in (("out", "VCOMP", "ngate"), ("switch_n", "vtp", "PD_HV"),
                              ("switch_n", "vtp", "ptbad"), ("switch_n", "ptbad", "PTAT_GOOD")):
        x += 1.0
        nmos(layout, channel, name, x, False, drain, gate)
        x += layout.size(name)[0] + 1.6
    layout.rect("thickgateox", hv_left - 1.0, N_TOP - 5.0, x + 0.4, N_TOP + 1.2)
    tap(layout, 12.0, VSS_RAIL, x + 1.0, VSS_RAIL + RING)
    layout.rect("metal1", RING / 2, VSS_RAIL + 0.2, 12.5, VSS_RAIL + RING - 0.2)

    # SMALL RESISTORS under the substrate rail
    small_resistor(layout, channel, "pullup", 16.0, ("VREG", "VCOMP"), 1.4)
    small_resistor(layout, channel, "zero", 124.0, ("ncz", "VCOMP"), 0)
    small_resistor(layout, channel, "filter", 170.0, ("IPTAT", "TAPF"), 0)

    # PMOS WELLS
    # Sensor and current source share a VREG well; XMgi has its own thick-oxide well on VREG.
    left = short_right + 4.0
    sensor_x = left + WELL_MARGIN
    source_x = sensor_x + layout.size("sensor")[0] + 2.0
    right = source_x + layout.size("source")[0] + WELL_MARGIN
    rail = well(layout, left, right, P_BASE + 10.0 + 3.0 + RING, False)
    channel.drop("VREG", (left + 1.5, rail + RING / 2))
    # The sensor's drains meet its gates on a poly bar below the fingers
    sensor = layout.place("sensor", sensor_x, P_BASE)
    for strip in sensor.strips[0::2]:
        layout.rect("metal1", strip - 0.08, sensor.top, strip + 0.08, rail + RING / 2)
    drains = sensor.strips[1::2]
    bar_y = P_BASE - 0.6
    half = sensor.gate_length / 2
    for gate in sensor.gates:
        layout.rect("gatpoly", gate - half, bar_y - 0.3, gate + half, P_BASE)
    layout.rect("gatpoly", sensor.gates[0] - half, bar_y - 0.3, sensor.gates[-1] + half, bar_y + 0.3)
    for strip in drains:
        layout.square("cont", strip, bar_y, CONT)
        layout.rect("metal1", strip - 0.08, bar_y, strip + 0.08, P_BASE + 0.3)
        layout.via(1, strip, bar_y)
    layout.rect("metal2", drains[0], bar_y - PAD / 2, drains[-1], bar_y + PAD / 2)
    channel.drop("vtp", (drains[1], bar_y), level=2)
    pmos(layout, channel, "source", source_x, False, "ns", "IGATE", rail)

    left = right + 2.0
    right = left + 2 * WELL_MARGIN + layout.size("switch_p")[0]
    rail = well(layout, left, right, P_BASE + 1.0 + 3.0 + RING, True)
    pmos(layout, channel, "switch_p", left + WELL_MARGIN, False, "ptbad", "PTAT_GOOD", rail)
    channel.drop("VREG", (right - 1.0, rail + RING / 2))

    # OPA2 input pair in common centroid, in its own well on ntail
    left = right + 2.0
    unit = layout.size("pair")[0]
    right = left + 2 * WELL_MARGIN + 4 * unit + 3 * 1.6
    rail = well(layout, left, right, P_BASE + 15.0 + 3.0 + RING, True)
    for index, (drain, gate, mirror) in enumerate((("nd", "INP", False), ("ngate", "vtp", False),
                                                    ("ngate", "vtp", True), ("nd", "INP", True))):
        pmos(layout, channel, "pair", left + WELL_MARGIN + index * (unit + 1.6), mirror, drain, gate, rail)
    channel.drop("ntail", (left + 1.5, rail + RING / 2))

    # OPA2 bias on VDD
    left = right + 2.0
    bias = layout.size("bias")[0]
    right = left + 2 * WELL_MARGIN + 2 * bias + 2.0
    rail = well(layout, left, right, P_BASE + 4.0 + 3.0 + RING, True)
    pmos(layout, channel, "bias", left + WELL_MARGIN, False, "IB", "IB", rail)
    pmos(layout, channel, "bias", right - WELL_MARGIN - bias, True, "ntail", "IB", rail)
    layout.label("metal1", "VDD", left + 1.5, rail + 0.2, left + 4.0, rail + RING - 0.2)

    # CAPACITORS over a substrate rail that keeps the wells' N+ within latch-up reach of a tie
    tap(layout, short_right + 4.0, CAP_Y - 5.5, right, CAP_Y - 4.5)
    layout.rect("metal1", right - 0.5, CAP_Y - 5.3, WIDTH - RING / 2, CAP_Y - 4.7)
    capacitor(layout, channel, "miller", 232.0, "ngate", "ncz")
    capacitor(layout, channel, "feedback", 280.0, "IPTAT", "VCOMP")

    # INP runs on to the filter's riser, so that the level above joins TAPF and INP, one track apart,
    # with a short stub.
    join = channel.extent["TAPF"][0]
    channel.reach("INP", join)

    check_risers("tpc", channel)
    channel.draw()

    # PORTS
    for net in ("VREG", "IB", "IPTAT", "IGATE", "VCOMP", "PD_HV", "RP", "PTAT_GOOD", "TAPF", "INP"):
        low = join if net in ("TAPF", "INP") else channel.extent[net][0]
        y = channel.y(net)
        layout.label("metal3", net, low - 0.3, y - WIRE / 2, low + 0.3, y + WIRE / 2)
    layout.label("metal1", "VSS", 20.0, 0.2, 24.0, RING - 0.2)
    layout.write()


if __name__ == "__main__":
    main()
