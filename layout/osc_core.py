import json
import os
import pathlib
import subprocess

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
PCELL_DIR = ROOT / "build" / "layout" / "pcells"
OUTPUT = ROOT / "build" / "gds" / "osc_core.gds"

LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "mim": (36, 0), "nwell": (31, 0),
}
PIN = {"metal1": (8, 2), "metal3": (30, 2)}

# DEVICES
# Each variant is one PCell of the kit, drawn by KLayout in its own run.
VARIANTS = {
    "load": ("pmos", {"w": "2.6u", "l": "4u", "ng": 1}),
    "start": ("pmos", {"w": "1u", "l": "0.13u", "ng": 1}),
    "input": ("nmos", {"w": "4u", "l": "0.3u", "ng": 1}),
    "gate_load": ("nmos", {"w": "5u", "l": "5u", "ng": 1}),
    "dummy_gate_load": ("nmos", {"w": "1.5u", "l": "1.5u", "ng": 1}),
    "tail": ("nmosHV", {"w": "32u", "l": "8u", "ng": 1}),
    "cap": ("cmim", {"w": "3.4u", "l": "3.4u"}),
}

# ROW
# Cell centres along the row, left to right. The replica half-cells take the ends.
CELLS = [
    ("replica", "ra", 16.0),
    ("dummy", "d1", 40.0),
    ("stage", "1", 76.0),
    ("stage", "2", 112.0),
    ("stage", "3", 148.0),
    ("buffer", "b", 184.0),
    ("dummy", "d2", 220.0),
    ("replica", "rb", 244.0),
]
ROW_LEFT = -4.0
ROW_RIGHT = 264.0

# HEIGHTS
CAP_BOTTOM = 1.2            # MIM plate bottom edge
ISLAND_Y = 8.4              # TopVia1 island centre above each plate
VSS_LOW = 10.0              # lower substrate-tie rail
N_BASE = 12.0               # NMOS active bottom
N_TOP = 44.0                # NMOS active top (tail top, inputs top-aligned)
VSS_HIGH = 45.4             # upper substrate-tie rail
TRACK_BASE = 47.4
TRACK_PITCH = 1.4
P_TOP = 70.6                # PMOS active top
VREG_RAIL = 71.6            # n-well tie rail
RAIL_HEIGHT = 1.0

# Channel tracks, Metal3, bottom to top. Nets local to one cell share a track. A quiet net lies
# between ring nodes wherever one is left, because coupling between two ring nodes in antiphase
# counts twice in the stage delay.
TRACKS = [
    ["t1", "t2", "t3", "tb", "td1", "td2", "tra", "trb"],
    ["o1p"], ["VCS"], ["o1n"], ["VREG"], ["o2p"], ["VREP"], ["o2n"], ["VCTRL"],
    ["o3p"], ["POR_N"], ["o3n"],
    ["OUTP", "d1p", "d2p"], ["OUTN", "d1n", "d2n"],
]
TRACK_OF = {net: index for index, nets in enumerate(TRACKS) for net in nets}

# Wire and via sizes
VIA = 0.19
CONT = 0.16
PAD1 = 0.36                 # Metal1 pad over a contact or Via1
PAD = 0.40                  # Metal2 to Metal4 pads
WIRE = 0.20                 # risers and tracks
JOG = 0.60                  # source and drain taken out sideways on short gates


def make_pcells():
    PCELL_DIR.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    taps = {"ptap": ("ptap1", {"w": f"{ROW_RIGHT - ROW_LEFT}u", "l": f"{RAIL_HEIGHT}u"}),
            "ntap": ("ntap1", {"w": f"{ROW_RIGHT - ROW_LEFT}u", "l": f"{RAIL_HEIGHT}u"})}

    # One KLayout run a PCell, never two at once: the kit's library writes its preprocessed code to
    # temporary files of fixed names.
    for name, (pcell, params) in {**VARIANTS, **taps}.items():
        target = PCELL_DIR / f"{name}.gds"
        stamp = PCELL_DIR / f"{name}.json"
        wanted = json.dumps([pcell, params], sort_keys=True)
        if target.exists() and stamp.exists() and stamp.read_text() == wanted:
            continue
        subprocess.run(
            ["klayout", "-zz", "-r", str(ROOT / "layout" / "pcell.py"),
             "-rd", f"pcell={pcell}", "-rd", f"params={json.dumps(params)}",
             "-rd", f"cellname={name}", "-rd", f"output={target}"],
            check=True, env=environment)
        stamp.write_text(wanted)


def load_cell(name):
    library = gdstk.read_gds(str(PCELL_DIR / f"{name}.gds"))
    cell = library.top_level()[0]
    cell.name = f"osc_core_{name}"
    cell.remove(*cell.labels)
    return cell


def layer_box(cell, layer):
    polygons = [p for p in cell.get_polygons() if (p.layer, p.datatype) == LAYER[layer]]
    if not polygons:
        raise SystemExit(f"osc_core: {cell.name} has nothing on {layer}")
    boxes = [p.bounding_box() for p in polygons]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


class Layout:
    def __init__(self):
        self.library = gdstk.Library("osc_core_lib", unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell("osc_core")
        self.library.add(self.top)
        self.cells = {}

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        layer_number, datatype = LAYER[layer]
        self.top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                     layer=layer_number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, lower, x, y):
        # Via stack from metal level `lower` to the next one up, with pads on both metals
        names = ["metal1", "metal2", "metal3", "metal4", "metal5"]
        self.square(f"via{lower}", x, y, VIA)
        self.square(names[lower - 1], x, y, PAD1 if lower == 1 else PAD)
        self.square(names[lower], x, y, PAD)

    def label(self, layer, net, x0, y0, x1, y1):
        layer_number, datatype = PIN[layer]
        self.top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                     layer=layer_number, datatype=datatype))
        self.top.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                 layer=layer_number, texttype=datatype))

    def cell(self, name):
        if name not in self.cells:
            self.cells[name] = load_cell(name)
            self.library.add(self.cells[name])
        return self.cells[name]

    def size(self, name):
        ax0, ay0, ax1, ay1 = layer_box(self.cell(name), "activ")
        return ax1 - ax0, ay1 - ay0

    def place(self, name, x, y, mirror):
        """Places a variant with its active area's lower left corner at (x, y)."""
        return Device(self, self.cell(name), x, y, mirror)


def snap(value):
    return round(value * 200) / 200


class Device:
    def __init__(self, layout, cell, x, y, mirror):
        self.layout = layout
        ax0, ay0, ax1, ay1 = layer_box(cell, "activ")
        self.width, self.height = ax1 - ax0, ay1 - ay0
        self.x, self.y, self.mirror = x, y, mirror
        if mirror:
            origin = (x + ax1, y - ay0)
            layout.top.add(gdstk.Reference(cell, origin, rotation=3.141592653589793, x_reflection=True))
        else:
            layout.top.add(gdstk.Reference(cell, (x - ax0, y - ay0)))

        # Strip and gate positions in the row's coordinates
        strips = sorted(p.bounding_box() for p in cell.get_polygons()
                        if (p.layer, p.datatype) == LAYER["metal1"])
        gate = layer_box(cell, "gatpoly")
        self.source = self.to_row((strips[0][0][0] + strips[0][1][0]) / 2 - ax0)
        self.drain = self.to_row((strips[-1][0][0] + strips[-1][1][0]) / 2 - ax0)
        self.gate_left = self.to_row(gate[0] - ax0)
        self.gate_right = self.to_row(gate[2] - ax0)
        self.gate = (self.gate_left + self.gate_right) / 2
        self.top = y + self.height

    def to_row(self, offset):
        return self.x + self.width - offset if self.mirror else self.x + offset

    def gate_contact(self, side):
        """Poly contact beyond the active edge on `side` ('top' or 'bottom'); returns its centre."""
        sign = 1 if side == "top" else -1
        edge = self.top if side == "top" else self.y
        left, right = sorted((self.gate_left, self.gate_right))
        self.layout.rect("gatpoly", left, edge, right, edge + sign * 0.60)
        self.layout.rect("gatpoly", self.gate - 0.15, edge + sign * 0.30, self.gate + 0.15, edge + sign * 0.60)
        y = edge + sign * 0.45
        self.layout.square("cont", self.gate, y, CONT)
        return self.gate, y

    def strip_contact(self, terminal, side):
        """Via point on a source or drain strip at its `side` end; short gates take it out sideways."""
        x = self.source if terminal == "source" else self.drain
        y = self.top - 0.18 if side == "top" else self.y + 0.18
        if abs(x - self.gate) < 1.0:
            outward = 1 if x > self.gate else -1
            end = x + outward * JOG
            self.layout.rect("metal1", x - outward * 0.08, y - PAD1 / 2, end + outward * PAD1 / 2, y + PAD1 / 2)
            x = end
        return x, y

    def strip_to(self, terminal, rail_y):
        x = self.source if terminal == "source" else self.drain
        end = self.top if rail_y > self.top else self.y
        self.layout.rect("metal1", x - 0.08, end, x + 0.08, rail_y)


class Router:
    """Risers from device terminals to the channel tracks: NMOS on Metal2 from below, PMOS on Metal4 from above."""

    def __init__(self, layout):
        self.layout = layout
        self.extent = {}

    def track_y(self, net):
        return TRACK_BASE + TRACK_PITCH * TRACK_OF[net]

    def reach(self, net, x):
        low, high = self.extent.get(net, (x, x))
        self.extent[net] = (min(low, x), max(high, x))

    def from_below(self, net, point):
        x, y = point
        top = self.track_y(net)
        self.layout.via(1, x, y)
        self.layout.rect("metal2", x - WIRE / 2, y, x + WIRE / 2, top + 0.2)
        self.layout.via(2, x, top)
        self.reach(net, x)

    def from_above(self, net, point):
        x, y = point
        bottom = self.track_y(net)
        for level in (1, 2, 3):
            self.layout.via(level, x, y)
        self.layout.rect("metal4", x - WIRE / 2, bottom - 0.2, x + WIRE / 2, y)
        self.layout.via(3, x, bottom)
        self.reach(net, x)

    def draw_tracks(self):
        for net, (low, high) in self.extent.items():
            y = self.track_y(net)
            self.layout.rect("metal3", low - 0.3, y - WIRE / 2, high + 0.3, y + WIRE / 2)


# CELL BUILDERS
def nmos(layout, router, name, x, top_aligned, mirror, drain, gate, source):
    """One NMOS with its terminals: nets, or 'VSS' for a strip taken down to the lower rail."""
    width, height = layout.size(name)
    left = x - width if mirror else x
    y = N_TOP - height if top_aligned else N_BASE
    device = layout.place(name, left, y, mirror)
    router.from_below(gate, device.gate_contact("top"))
    for terminal, net in (("drain", drain), ("source", source)):
        if net == "VSS":
            device.strip_to(terminal, VSS_LOW + RAIL_HEIGHT / 2)
        else:
            router.from_below(net, device.strip_contact(terminal, "top"))
    return device


def pmos(layout, router, name, x, mirror, drain, gate):
    """One PMOS under the n-well tie rail, source taken up to VREG."""
    width, height = layout.size(name)
    left = x - width if mirror else x
    device = layout.place(name, left, P_TOP - height, mirror)
    router.from_above(gate, device.gate_contact("bottom"))
    router.from_above(drain, device.strip_contact("drain", "bottom"))
    device.strip_to("source", VREG_RAIL + RAIL_HEIGHT / 2)
    return device


def half(layout, router, centre, side, nets, gate_load):
    """One side of a delay cell. side -1 is the left half as drawn, +1 its mirror image."""
    mirror = side > 0
    out, inp, tail = nets
    load = layout.size("load")[0]

    def outer(inner, name):
        # Outer active edge of a device whose inner edge lies `inner` from the centre
        return centre + side * (inner + layout.size(name)[0])

    # Loads
    pmos(layout, router, "load", outer(3.6, "load"), mirror, out, out)
    pmos(layout, router, "load", outer(3.6 + load + 1.5, "load"), mirror, out, "VCTRL")

    # Input and gate load
    nmos(layout, router, "input", outer(6.0, "input"), True, mirror, out, inp, tail)
    if gate_load:
        nmos(layout, router, gate_load, outer(7.8, gate_load), False, mirror, "VSS", out, "VSS")


def tail(layout, router, centre, net):
    width = layout.size("tail")[0]
    nmos(layout, router, "tail", centre - width / 2, False, False, net, "VCS", "VSS")


def delay_cell(layout, router, centre, nets_p, nets_n, tail_net, gate_load):
    half(layout, router, centre, -1, nets_p, gate_load)
    half(layout, router, centre, +1, nets_n, gate_load)
    tail(layout, router, centre, tail_net)


def replica(layout, router, centre, tail_net, mirror):
    side = 1 if mirror else -1
    half(layout, router, centre, side, ("VREP", "VREG", tail_net), None)
    tail(layout, router, centre, tail_net)


def capacitor(layout, centre, side, net, router):
    """MIM plate under one output, top plate to the output's track, bottom plate to VSS."""
    cell = layout.cell("cap")
    mx0, my0, mx1, my1 = layer_box(cell, "mim")
    tx0, ty0, tx1, ty1 = layer_box(cell, "topmetal1")
    bx0, by0, bx1, by1 = layer_box(cell, "metal5")
    size = mx1 - mx0
    inner = centre + side * 1.2
    left = inner - size if side < 0 else inner
    layout.top.add(gdstk.Reference(cell, (left - mx0, CAP_BOTTOM - my0)))

    # Top plate to its island and up to the track
    island_x = centre + side * 2.2
    layout.rect("topmetal1", island_x - 0.82, CAP_BOTTOM + ty1 - my0 - 1.0, island_x + 0.82, ISLAND_Y + 0.7)
    layout.square("topvia1", island_x, ISLAND_Y, 0.42)
    layout.square("metal5", island_x, ISLAND_Y, 1.2)
    track = router.track_y(net)
    layout.rect("metal5", island_x - 0.2, ISLAND_Y, island_x + 0.2, track + 0.2)
    layout.via(4, island_x, track)
    layout.via(3, island_x, track)
    router.reach(net, island_x)

    # Bottom plate to the lower substrate rail
    outer = left + bx0 - mx0 if side < 0 else left + bx1 - mx0
    tab = outer + 0.5 if side < 0 else outer - 0.5
    plate_top = CAP_BOTTOM + by1 - my0
    layout.rect("metal5", tab - 0.5, plate_top - 0.5, tab + 0.5, VSS_LOW + RAIL_HEIGHT / 2 + 0.3)
    rail = VSS_LOW + RAIL_HEIGHT / 2
    for level in (4, 3, 2, 1):
        layout.via(level, tab, rail)


def rails(layout, router):
    for name, y in (("ptap", VSS_LOW), ("ptap", VSS_HIGH), ("ntap", VREG_RAIL)):
        cell = layout.cell(name)
        ax0, ay0, _, _ = layer_box(cell, "activ")
        layout.top.add(gdstk.Reference(cell, (ROW_LEFT - ax0, y - ay0)))

    # Both substrate rails joined at the row ends
    for x in (ROW_LEFT + 0.3, ROW_RIGHT - 0.3):
        layout.rect("metal1", x - 0.3, VSS_LOW, x + 0.3, VSS_HIGH + RAIL_HEIGHT)

    # The VREG track meets the n-well tie rail at the left end
    x = ROW_LEFT + 1.6
    router.from_above("VREG", (x, VREG_RAIL + RAIL_HEIGHT / 2))

    # One n-well over every PMOS and the tie rail
    layout.rect("nwell", ROW_LEFT - 0.24, P_TOP - 3.6, ROW_RIGHT + 0.24, VREG_RAIL + RAIL_HEIGHT + 0.24)


def ports(layout, router):
    for net in ("VCS", "VCTRL", "VREP", "OUTP", "OUTN", "POR_N"):
        low, high = router.extent[net]
        y = router.track_y(net)
        layout.label("metal3", net, low - 0.3, y - WIRE / 2, low + 0.3, y + WIRE / 2)
    for net, y in (("VSS", VSS_LOW), ("VREG", VREG_RAIL)):
        layout.label("metal1", net, ROW_LEFT + 0.5, y + 0.2, ROW_LEFT + 2.5, y + RAIL_HEIGHT - 0.2)


def main():
    make_pcells()
    layout = Layout()
    router = Router(layout)

    # RING STAGES, each input crossed from the stage before
    stage_nets = {
        "1": (("o1p", "o3p", "t1"), ("o1n", "o3n", "t1")),
        "2": (("o2p", "o1n", "t2"), ("o2n", "o1p", "t2")),
        "3": (("o3p", "o2n", "t3"), ("o3n", "o2p", "t3")),
    }
    centres = {key: centre for _, key, centre in CELLS}
    for key, (nets_p, nets_n) in stage_nets.items():
        centre = centres[key]
        delay_cell(layout, router, centre, nets_p, nets_n, f"t{key}", "gate_load")
        capacitor(layout, centre, -1, nets_p[0], router)
        capacitor(layout, centre, +1, nets_n[0], router)

    # START SWITCH on o1p and its matched switch on o1n, outside the stage 1 loads
    centre = centres["1"]
    for side, drain, gate in ((-1, "o1p", "POR_N"), (+1, "o1n", "VREG")):
        width = layout.size("start")[0]
        x = centre - 15.6 - width if side < 0 else centre + 15.6
        pmos(layout, router, "start", x if side < 0 else x + width, side > 0, drain, gate)

    # BUFFER AND DUMMIES, the dummies with one comparator input of gate load each
    delay_cell(layout, router, centres["b"], ("OUTP", "o3n", "tb"), ("OUTN", "o3p", "tb"), "tb", None)
    delay_cell(layout, router, centres["d1"], ("d1p", "o1n", "td1"), ("d1n", "o1p", "td1"), "td1",
               "dummy_gate_load")
    delay_cell(layout, router, centres["d2"], ("d2p", "o2n", "td2"), ("d2n", "o2p", "td2"), "td2",
               "dummy_gate_load")

    # REPLICA HALF-CELLS at the row ends
    replica(layout, router, centres["ra"], "tra", False)
    replica(layout, router, centres["rb"], "trb", True)

    rails(layout, router)
    router.draw_tracks()
    ports(layout, router)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.library.write_gds(str(OUTPUT))
    print(f"osc_core: wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
