import fcntl
import json
import os
import pathlib
import subprocess
import tempfile

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
PCELL_ROOT = ROOT / "build" / "layout" / "pcells"
GDS_DIR = ROOT / "build" / "gds"

LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "mim": (36, 0), "nwell": (31, 0), "psd": (14, 0), "thickgateox": (44, 0), "polyres": (128, 0),
}
PIN = {"metal1": (8, 2), "metal2": (10, 2), "metal3": (30, 2), "metal4": (50, 2), "metal5": (67, 2)}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]

# WIRE AND VIA SIZES
VIA = 0.19
CONT = 0.16
PAD1 = 0.36                 # Metal1 pad over a contact or Via1
PAD = 0.40                  # Metal2 to Metal4 pads
WIRE = 0.20
JOG = 0.60                  # source and drain taken out sideways on short gates


def make_pcells(block, variants):
    """Draws each variant {name: (pcell, params)} once into build/layout/pcells/BLOCK/NAME.gds."""
    directory = PCELL_ROOT / block
    directory.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")

    # One KLayout run a PCell on the whole machine, never two at once: the kit's library writes its
    # preprocessed code to temporary files of fixed names. The lock sits in the temporary folder, so it
    # also holds between blocks and between copies of the project.
    with open(pathlib.Path(tempfile.gettempdir()) / "lubtick_pcells.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        for name, (pcell, params) in variants.items():
            target = directory / f"{name}.gds"
            stamp = directory / f"{name}.json"
            wanted = json.dumps([pcell, params], sort_keys=True)
            if target.exists() and stamp.exists() and stamp.read_text() == wanted:
                continue
            subprocess.run(
                ["klayout", "-zz", "-r", str(ROOT / "layout" / "pcell.py"),
                 "-rd", f"pcell={pcell}", "-rd", f"params={json.dumps(params)}",
                 "-rd", f"cellname={name}", "-rd", f"output={target}"],
                check=True, env=environment)
            stamp.write_text(wanted)


def layer_box(cell, layer):
    polygons = [p for p in cell.get_polygons() if (p.layer, p.datatype) == LAYER[layer]]
    if not polygons:
        raise SystemExit(f"layout: {cell.name} has nothing on {layer}")
    boxes = [p.bounding_box() for p in polygons]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def snap(value):
    return round(value * 200) / 200


class Layout:
    """One block's top cell, with the kit's PCells as subcells named BLOCK_VARIANT."""

    def __init__(self, block):
        self.block = block
        self.library = gdstk.Library(f"{block}_lib", unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell(block)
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
        """Via from metal level `lower` to the next one up, with pads on both metals."""
        self.square(f"via{lower}", x, y, VIA)
        self.square(METALS[lower - 1], x, y, PAD1 if lower == 1 else PAD)
        self.square(METALS[lower], x, y, PAD)

    def stack(self, low, high, x, y):
        for level in range(low, high):
            self.via(level, x, y)

    def label(self, layer, net, x0, y0, x1, y1):
        layer_number, datatype = PIN[layer]
        self.top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                     layer=layer_number, datatype=datatype))
        self.top.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                 layer=layer_number, texttype=datatype))

    def cell(self, name):
        if name not in self.cells:
            library = gdstk.read_gds(str(PCELL_ROOT / self.block / f"{name}.gds"))
            cell = library.top_level()[0]
            cell.name = f"{self.block}_{name}"
            cell.remove(*cell.labels)
            self.cells[name] = cell
            self.library.add(cell)
        return self.cells[name]

    def size(self, name, layer="activ"):
        x0, y0, x1, y1 = layer_box(self.cell(name), layer)
        return x1 - x0, y1 - y0

    def place(self, name, x, y, mirror=False):
        """Places a MOS variant with its active area's lower left corner at (x, y)."""
        return Device(self, self.cell(name), x, y, mirror)

    def put(self, name, x, y, layer="activ"):
        """Places any variant with the lower left corner of its shapes on `layer` at (x, y)."""
        x0, y0, _, _ = layer_box(self.cell(name), layer)
        self.top.add(gdstk.Reference(self.cell(name), (snap(x - x0), snap(y - y0))))

    def write(self):
        GDS_DIR.mkdir(parents=True, exist_ok=True)
        output = GDS_DIR / f"{self.block}.gds"
        self.library.write_gds(str(output))
        print(f"{self.block}: wrote {output.relative_to(ROOT)}")


class Device:
    """A placed MOS PCell, mirrored left to right if asked, with its strips and gate in block coordinates."""

    def __init__(self, layout, cell, x, y, mirror):
        self.layout = layout
        ax0, ay0, ax1, ay1 = layer_box(cell, "activ")
        self.width, self.height = ax1 - ax0, ay1 - ay0
        self.x, self.y, self.mirror = x, y, mirror
        if mirror:
            origin = (snap(x + ax1), snap(y - ay0))
            layout.top.add(gdstk.Reference(cell, origin, rotation=3.141592653589793, x_reflection=True))
        else:
            layout.top.add(gdstk.Reference(cell, (snap(x - ax0), snap(y - ay0))))

        # Source and drain strips alternate from the left; gates between them
        # (the PCells draw some shapes twice)
        strips = {round((b[0][0] + b[1][0]) / 2, 3) for b in (
            p.bounding_box() for p in cell.get_polygons() if (p.layer, p.datatype) == LAYER["metal1"])}
        gates = sorted({(round(b[0][0], 3), round(b[1][0], 3)) for b in (
            p.bounding_box() for p in cell.get_polygons() if (p.layer, p.datatype) == LAYER["gatpoly"])})
        self.strips = sorted(self.to_block(x - ax0) for x in strips)
        self.gates = sorted(self.to_block((x0 + x1) / 2 - ax0) for x0, x1 in gates)
        self.gate_length = gates[0][1] - gates[0][0]
        self.source = self.strips[-1] if mirror else self.strips[0]
        self.drain = self.strips[0] if mirror else self.strips[-1]
        gate = layer_box(cell, "gatpoly")
        self.gate_left = self.to_block(gate[0] - ax0)
        self.gate_right = self.to_block(gate[2] - ax0)
        self.gate = (self.gate_left + self.gate_right) / 2
        self.top = y + self.height
        self.left, self.right = x, x + self.width

    def to_block(self, offset):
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
        """Via point on the source or drain strip at its `side` end; short gates take it out sideways."""
        x = self.source if terminal == "source" else self.drain
        y = self.top - 0.18 if side == "top" else self.y + 0.18
        if abs(x - self.gate) < 1.0:
            outward = 1 if x > self.gate else -1
            end = x + outward * JOG
            self.layout.rect("metal1", x - outward * 0.08, y - PAD1 / 2, end + outward * PAD1 / 2, y + PAD1 / 2)
            x = end
        return x, y

    def strip_to(self, terminal, rail_y):
        """Metal1 from the source or drain strip to a rail at rail_y."""
        x = self.source if terminal == "source" else self.drain
        end = self.top if rail_y > self.top else self.y
        self.layout.rect("metal1", x - 0.08, end, x + 0.08, rail_y)


class Channel:
    """Horizontal Metal3 tracks at one pitch, reached by Metal2 risers and by Metal4 drops.

    tracks lists the nets bottom up; nets in one entry share a track. A riser or drop starts on the metal
    level `level` at its point (1 for a device's Metal1)."""

    def __init__(self, layout, base, pitch, tracks, width=WIRE, riser_width=WIRE):
        self.layout = layout
        self.base, self.pitch, self.width, self.riser_width = base, pitch, width, riser_width
        self.index = {net: index for index, nets in enumerate(tracks)
                      for net in ([nets] if isinstance(nets, str) else nets)}
        self.extent = {}
        self.risers = []        # (net, layer, x, low, high), for check_risers

    def y(self, net):
        return self.base + self.pitch * self.index[net]

    @property
    def top(self):
        return self.base + self.pitch * max(self.index.values())

    def reach(self, net, x):
        low, high = self.extent.get(net, (x, x))
        self.extent[net] = (min(low, x), max(high, x))

    def riser(self, net, point, level=1):
        """Metal2 from a point below or above to the net's track."""
        x, y = point
        track = self.y(net)
        self.layout.stack(level, 2, x, y)
        self.layout.rect("metal2", x - self.riser_width / 2, min(y, track), x + self.riser_width / 2, max(y, track))
        self.layout.via(2, x, track)
        self.reach(net, x)
        self.risers.append((net, "metal2", x, min(y, track) - PAD / 2, max(y, track) + PAD / 2))

    def drop(self, net, point, level=1):
        """Metal4 from a point to the net's track."""
        x, y = point
        track = self.y(net)
        self.layout.stack(level, 4, x, y)
        self.layout.rect("metal4", x - self.riser_width / 2, min(y, track), x + self.riser_width / 2, max(y, track))
        self.layout.via(3, x, track)
        self.reach(net, x)
        self.risers.append((net, "metal4", x, min(y, track) - PAD / 2, max(y, track) + PAD / 2))

    def draw(self):
        for net, (low, high) in self.extent.items():
            y = self.y(net)
            self.layout.rect("metal3", low - 0.3, y - self.width / 2, high + 0.3, y + self.width / 2)


def check_risers(block, *channels):
    """Stops on two risers of different nets on one layer that would touch."""
    risers = [riser for channel in channels for riser in channel.risers]
    for index, (net, layer, x, low, high) in enumerate(risers):
        for other, other_layer, other_x, other_low, other_high in risers[index + 1:]:
            if (net != other and layer == other_layer and abs(x - other_x) < PAD + 0.24
                    and low < other_high + 0.24 and other_low < high + 0.24):
                raise SystemExit(f"{block}: {net} and {other} risers meet on {layer} at x {x:.2f}, {other_x:.2f}")
