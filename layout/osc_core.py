import gdstk

from draw import PAD, PAD1, WIRE, Channel, Layout, check_risers, layer_box, make_pcells

# DEVICES
VARIANTS = {
    "load": ("pmos", {"w": "2.6u", "l": "4u", "ng": 1}),
    "start": ("pmos", {"w": "1u", "l": "0.13u", "ng": 1}),
    "input": ("nmos", {"w": "4u", "l": "0.3u", "ng": 1}),
    "gate_load": ("nmos", {"w": "5u", "l": "5u", "ng": 1}),
    "dummy_gate_load": ("nmos", {"w": "1.5u", "l": "1.5u", "ng": 1}),
    "tail": ("nmosHV", {"w": "16u", "l": "8u", "ng": 1}),
    "cap": ("cmim", {"w": "3.4u", "l": "3.4u"}),
}

# ROW
# Cell centres, left to right. The replica cells sit beside stages 1 and 3, symmetric about stage 2,
# with the replica half-cells inside next to the ring and the VCTRL copies outside.
PITCH = 36.0
ORDER = ["d1", "ra", "1", "2", "3", "rb", "b", "d2"]
CENTRE = {key: 20.0 + PITCH * index for index, key in enumerate(ORDER)}
RING_CENTRE = CENTRE["2"]

# TAIL ROW
# Each tail is two 16/8 um units, one on each side of the row's centre, so every tail's centroid is
# the row's centre. The ring's tails sit innermost, then the replicas', the copies' and the rest.
TAIL_ORDER = ["t2", "t1", "t3", "tra", "trb", "tca", "tcb", "tb", "td1", "td2"]
TAIL_PITCH = 10.0

# HEIGHTS
RING_HEIGHT = 1.0            # substrate ring
CORNER = 0.5                 # gap between the ring's sides and its ends
CAP_BOTTOM = 2.2             # MIM plate bottom edge
ISLAND_Y = 9.4               # TopVia1 island centre above each plate
VSS_LOW = 11.0               # tail source rail, 2 um of ptap
VSS_LOW_HEIGHT = 2.0
TAIL_BASE = 14.0
TAIL_TRACK_BASE = 31.6
TAIL_TRACK_PITCH = 1.4
VSS_MID = 47.0               # substrate rail under the cells
N_BASE = 49.5                # gate loads
N_TOP = 60.0                 # inputs, top-aligned
VSS_HIGH = 61.4
TRACK_BASE = 63.4
TRACK_PITCH = 1.4
P_BOTTOM = 84.0              # load active bottom, 3 um above the n-well's edge
P_TOP = 86.6
VREG_RAIL = 87.6             # n-well tie rail
RAIL_HEIGHT = 1.0
WELL_MARGIN = 3.0            # n-well beyond every PMOS
WELL_TO_RING = 1.5

# Channel tracks, Metal3, bottom to top. Nets local to one cell share a track. A quiet net lies between
# ring nodes, because coupling between two ring nodes in antiphase counts twice in the stage delay.
TRACKS = [
    ["o1p"], ["VREP"], ["o1n"], ["VREG"], ["o2p"], ["VCTRL"], ["o2n"], ["VSS"],
    ["o3p"], ["POR_N"], ["o3n"],
    ["OUTP", "d1p", "d2p"], ["OUTN", "d1n", "d2n"],
]
TAIL_TRACKS = [["VCS"]] + [[net] for net in TAIL_ORDER]


class Core(Layout):
    """The row, with its main channel between the NMOS and PMOS and its tail channel over the tails."""

    def __init__(self):
        super().__init__("osc_core")
        self.main = Channel(self, TRACK_BASE, TRACK_PITCH, TRACKS)
        self.tail = Channel(self, TAIL_TRACK_BASE, TAIL_TRACK_PITCH, TAIL_TRACKS)
        self.pmos_boxes = []
        self.tabs = []          # capacitor bottom-plate stacks on the tail rail


# CELL HALVES
def nmos(core, name, x, top_aligned, mirror, drain, gate, source):
    """One NMOS of the cell band: gate and drain up to the main channel, source down to the tail
    channel, or 'VSS' for a strip taken down to the rail under the cells."""
    width, height = core.size(name)
    left = x - width if mirror else x
    y = N_TOP - height if top_aligned else N_BASE
    device = core.place(name, left, y, mirror)
    core.main.riser(gate, device.gate_contact("top"))
    for terminal, net in (("drain", drain), ("source", source)):
        if net == "VSS":
            device.strip_to(terminal, VSS_MID + RAIL_HEIGHT / 2)
        elif terminal == "drain":
            core.main.riser(net, device.strip_contact(terminal, "top"))
        else:
            core.tail.riser(net, device.strip_contact(terminal, "bottom"))
    return device


def pmos(core, name, x, mirror, drain, gate):
    """One PMOS under the n-well tie rail, source taken up to VREG."""
    width, height = core.size(name)
    left = x - width if mirror else x
    device = core.place(name, left, P_TOP - height, mirror)
    core.main.drop(gate, device.gate_contact("bottom"))
    core.main.drop(drain, device.strip_contact("drain", "bottom"))
    device.strip_to("source", VREG_RAIL + RAIL_HEIGHT / 2)
    core.pmos_boxes.append((device.left, device.y, device.right, device.top))
    return device


def half(core, centre, side, out, inp, tail, gate_load):
    """One side of a cell. side -1 is the left half as drawn, +1 its mirror image."""
    mirror = side > 0
    load = core.size("load")[0]

    def outer(inner, name):
        return centre + side * (inner + core.size(name)[0])

    pmos(core, "load", outer(3.6, "load"), mirror, out, out)
    pmos(core, "load", outer(3.6 + load + 1.5, "load"), mirror, out, "VCTRL")
    nmos(core, "input", outer(6.0, "input"), True, mirror, out, inp, tail)
    if gate_load:
        nmos(core, gate_load, outer(7.8, gate_load), False, mirror, "VSS", out, "VSS")


def capacitor(core, centre, side, net):
    """MIM plate under one output, top plate up to the output's track, bottom plate to VSS."""
    cell = core.cell("cap")
    mx0, my0, mx1, my1 = layer_box(cell, "mim")
    tx0, ty0, tx1, ty1 = layer_box(cell, "topmetal1")
    bx0, by0, bx1, by1 = layer_box(cell, "metal5")
    size = mx1 - mx0
    inner = centre + side * 1.2
    left = inner - size if side < 0 else inner
    core.top.add(gdstk.Reference(cell, (left - mx0, CAP_BOTTOM - my0)))

    island_x = centre + side * 2.2
    core.rect("topmetal1", island_x - 0.82, CAP_BOTTOM + ty1 - my0 - 1.0, island_x + 0.82, ISLAND_Y + 0.7)
    core.square("topvia1", island_x, ISLAND_Y, 0.42)
    core.square("metal5", island_x, ISLAND_Y, 1.2)
    track = core.main.y(net)
    core.rect("metal5", island_x - 0.2, ISLAND_Y, island_x + 0.2, track + 0.2)
    core.via(4, island_x, track)
    core.via(3, island_x, track)
    core.main.reach(net, island_x)

    outer = left + bx0 - mx0 if side < 0 else left + bx1 - mx0
    tab = outer + 0.5 if side < 0 else outer - 0.5
    plate_top = CAP_BOTTOM + by1 - my0
    rail = VSS_LOW + VSS_LOW_HEIGHT / 2
    core.rect("metal5", tab - 0.5, plate_top - 0.5, tab + 0.5, rail + 0.3)
    core.stack(1, 5, tab, rail)
    core.tabs.append(tab)


# TAIL ROW
def tail_row(core):
    """Two units a tail, mirrored about the row's centre, with one dummy unit at each end."""
    width = core.size("tail")[0]
    nets = list(reversed(TAIL_ORDER)) + TAIL_ORDER
    slots = ["dummy"] + nets + ["dummy"]
    start = BLOCK_CENTRE - TAIL_PITCH * len(slots) / 2 + (TAIL_PITCH - width) / 2

    # The row moves sideways in 0.25 um steps until no unit's gate or drain riser lands on an input's
    # source riser coming down into the same channel.
    cell = core.cell("tail")
    ax0, ay0, _, _ = layer_box(cell, "activ")
    gx0, _, gx1, _ = layer_box(cell, "gatpoly")
    offsets = ((gx0 + gx1) / 2 - ax0, layer_box(cell, "metal1")[2] - 0.08 - ax0)
    taken = [(x, low) for _, _, x, low, _ in core.tail.risers]

    def clear(shift, index, net):
        if net == "dummy":
            return True
        reach = core.tail.y(net) + 0.5
        return all(abs(start + shift + TAIL_PITCH * index + offset - x) > PAD + 0.25 or y0 > reach
                   for offset in offsets for x, y0 in taken)

    for step in range(int(TAIL_PITCH / 0.25)):
        shift = 0.25 * step
        if all(clear(shift, index, net) for index, net in enumerate(slots)):
            start += shift
            break
    else:
        raise SystemExit("osc_core: no place for the tail row clears the input risers")
    rail = VSS_LOW + VSS_LOW_HEIGHT / 2
    for index, net in enumerate(slots):
        device = core.place("tail", start + TAIL_PITCH * index, TAIL_BASE)
        device.strip_to("source", rail)
        if net == "dummy":
            device.strip_to("drain", rail)
            x, y = device.gate_contact("bottom")
            core.rect("metal1", x - PAD1 / 2, rail, x + PAD1 / 2, y + PAD1 / 2)
        else:
            core.tail.riser("VCS", device.gate_contact("top"))
            core.tail.riser(net, device.strip_contact("drain", "top"))

    # One thick-oxide region over the row, because the units' own are closer than TGO.e allows
    x0, y0, x1, y1 = layer_box(cell, "thickgateox")
    core.rect("thickgateox", start + x0 - ax0, TAIL_BASE + y0 - ay0,
              start + TAIL_PITCH * (len(slots) - 1) + x1 - ax0, TAIL_BASE + y1 - ay0)


# RAILS, WELL AND SUBSTRATE RING
def rails(core):
    inner_left, inner_right = RING_LEFT + RING_HEIGHT, RING_RIGHT - RING_HEIGHT
    for name, y in (("ring_h", RING_BOTTOM), ("ring_h", RING_TOP)):
        core.put(name, RING_LEFT, y)
    for x in (RING_LEFT, inner_right):
        core.put("ring_v", x, RING_BOTTOM + RING_HEIGHT + CORNER)

    # The ring's sides stop short of its ends, where the PCells' contacts would crowd, and plain
    # diffusion and Metal1 close each corner.
    for x in (RING_LEFT, inner_right):
        for y0, y1 in ((RING_BOTTOM, RING_BOTTOM + RING_HEIGHT + CORNER + 0.5),
                       (RING_TOP - CORNER - 0.5, RING_TOP + RING_HEIGHT)):
            core.rect("activ", x, y0, x + RING_HEIGHT, y1)
            core.rect("psd", x - 0.03, y0 - 0.03, x + RING_HEIGHT + 0.03, y1 + 0.03)
            core.rect("metal1", x, y0, x + RING_HEIGHT, y1)

    # VSS rails, each joined to both sides of the ring in Metal1
    for name, y, height in (("rail_low", VSS_LOW, VSS_LOW_HEIGHT), ("rail", VSS_MID, RAIL_HEIGHT),
                            ("rail", VSS_HIGH, RAIL_HEIGHT)):
        core.put(name, inner_left, y)
        for x in (inner_left, inner_right):
            core.rect("metal1", x - 0.5, y + 0.1, x + 0.5, y + height - 0.1)

    # The tails' 100 uA flows in along the tail rail from both ends, so a Metal2 strap over its whole
    # length, with a Via1 every 5 um clear of the capacitor stacks, keeps the drop between tails small.
    middle = VSS_LOW + VSS_LOW_HEIGHT / 2
    core.rect("metal2", inner_left + 0.5, middle - 0.7, inner_right - 0.5, middle + 0.7)
    for step in range(int((inner_right - inner_left - 2.0) / 5.0) + 1):
        x = inner_left + 1.0 + 5.0 * step
        if all(abs(x - tab) > 1.0 for tab in core.tabs):
            core.via(1, x, middle)

    # n-well over every PMOS with its margin, and the VREG tie rail inside it
    x0 = min(box[0] for box in core.pmos_boxes) - WELL_MARGIN
    x1 = max(box[2] for box in core.pmos_boxes) + WELL_MARGIN
    y0 = min(box[1] for box in core.pmos_boxes) - WELL_MARGIN
    y1 = max(box[3] for box in core.pmos_boxes) + WELL_MARGIN
    core.rect("nwell", x0, y0, x1, y1)
    core.put("vreg_rail", x0 + 1.0, VREG_RAIL)
    core.main.drop("VREG", (x0 + 1.6, VREG_RAIL + RAIL_HEIGHT / 2))

    # The VSS track meets the ring at both ends
    y = core.main.y("VSS")
    for x in (RING_LEFT + RING_HEIGHT / 2, RING_RIGHT - RING_HEIGHT / 2):
        core.stack(1, 3, x, y)
        core.main.reach("VSS", x)


def ports(core):
    for net, channel in (("VCTRL", core.main), ("VREP", core.main), ("OUTP", core.main), ("OUTN", core.main),
                         ("POR_N", core.main), ("VCS", core.tail)):
        low, _ = channel.extent[net]
        y = channel.y(net)
        core.label("metal3", net, low - 0.3, y - WIRE / 2, low + 0.3, y + WIRE / 2)
    core.label("metal1", "VSS", RING_LEFT + 0.2, VSS_LOW + 0.5, RING_LEFT + 0.8, VSS_LOW + 1.5)
    well_left = min(box[0] for box in core.pmos_boxes) - WELL_MARGIN
    core.label("metal1", "VREG", well_left + 2.5, VREG_RAIL + 0.2, well_left + 4.5, VREG_RAIL + RAIL_HEIGHT - 0.2)


# BLOCK OUTLINE
# The well's margin sets the row's extent: the outermost loads sit 14.46 um from their cells' centres.
ROW_LEFT = CENTRE["d1"] - 14.46 - WELL_MARGIN
ROW_RIGHT = CENTRE["d2"] + 14.46 + WELL_MARGIN
RING_LEFT = ROW_LEFT - WELL_TO_RING - RING_HEIGHT
RING_RIGHT = ROW_RIGHT + WELL_TO_RING + RING_HEIGHT
RING_BOTTOM = 0.0
RING_TOP = P_TOP + WELL_MARGIN + WELL_TO_RING
BLOCK_CENTRE = (RING_LEFT + RING_RIGHT) / 2


def main():
    inner = RING_RIGHT - RING_LEFT - 2 * RING_HEIGHT
    well = ROW_RIGHT - ROW_LEFT
    make_pcells("osc_core", {
        **VARIANTS,
        "rail": ("ptap1", {"w": f"{inner:.2f}u", "l": f"{RAIL_HEIGHT}u"}),
        "rail_low": ("ptap1", {"w": f"{inner:.2f}u", "l": f"{VSS_LOW_HEIGHT}u"}),
        "ring_h": ("ptap1", {"w": f"{RING_RIGHT - RING_LEFT:.2f}u", "l": f"{RING_HEIGHT}u"}),
        "ring_v": ("ptap1", {"w": f"{RING_HEIGHT}u", "l": f"{RING_TOP - RING_BOTTOM - RING_HEIGHT - 2 * CORNER:.2f}u"}),
        "vreg_rail": ("ntap1", {"w": f"{well - 2.0:.2f}u", "l": f"{RAIL_HEIGHT}u"}),
    })
    core = Core()

    # RING STAGES
    # Stage 1 takes o3p and o3n uncrossed, which closes the ring with its odd inversion; stages 2 and 3
    # are crossed from the stage before.
    stages = {"1": ("o1p", "o3p", "o1n", "o3n"), "2": ("o2p", "o1n", "o2n", "o1p"), "3": ("o3p", "o2n", "o3n", "o2p")}
    for key, (out_p, in_p, out_n, in_n) in stages.items():
        centre = CENTRE[key]
        half(core, centre, -1, out_p, in_p, f"t{key}", "gate_load")
        half(core, centre, +1, out_n, in_n, f"t{key}", "gate_load")
        capacitor(core, centre, -1, out_p)
        capacitor(core, centre, +1, out_n)

    # START SWITCH on o1p and its matched switch on o1n, outside the stage 1 loads
    centre = CENTRE["1"]
    width = core.size("start")[0]
    pmos(core, "start", centre - 15.6 - width, False, "o1p", "POR_N")
    pmos(core, "start", centre + 15.6 + width, True, "o1n", "VREG")

    # BUFFER AND DUMMIES, the dummies with one comparator input of gate load each
    for key, out_p, in_p, out_n, in_n, gate_load in (
            ("b", "OUTP", "o3n", "OUTN", "o3p", None),
            ("d1", "d1p", "o1n", "d1n", "o1p", "dummy_gate_load"),
            ("d2", "d2p", "o2n", "d2n", "o2p", "dummy_gate_load")):
        half(core, CENTRE[key], -1, out_p, in_p, f"t{key}", gate_load)
        half(core, CENTRE[key], +1, out_n, in_n, f"t{key}", gate_load)

    # REPLICA CELLS
    # The replica half-cell on VREP is next to the ring, the VCTRL copy outside it. A copy's second load
    # has VCTRL on its gate as a ring load does, which is its own drain.
    half(core, CENTRE["ra"], -1, "VCTRL", "VREG", "tca", None)
    half(core, CENTRE["ra"], +1, "VREP", "VREG", "tra", None)
    half(core, CENTRE["rb"], -1, "VREP", "VREG", "trb", None)
    half(core, CENTRE["rb"], +1, "VCTRL", "VREG", "tcb", None)

    tail_row(core)
    rails(core)

    # POR_N runs the full length of o3p and o3n, so it stays a quiet shield between them
    for net in ("o3p", "o3n"):
        for x in core.main.extent[net]:
            core.main.reach("POR_N", x)

    check_risers("osc_core", core.main, core.tail)
    core.main.draw()
    core.tail.draw()
    ports(core)
    core.write()


if __name__ == "__main__":
    main()
