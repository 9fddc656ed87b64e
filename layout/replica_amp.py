import sys

from draw import PAD1, WIRE, Channel, Layout, check_risers, make_pcells

BLOCK = "replica_amp"

# DEVICES
# The pair and the mirror are split in two units each, so that each row is common centroid
# (A B B A) with a dummy at both ends.
VARIANTS = {
    "pair": ("pmosHV", {"w": "15u", "l": "10u", "ng": 1}),
    "pair_dummy": ("pmosHV", {"w": "15u", "l": "1u", "ng": 1}),
    "mirror": ("nmosHV", {"w": "6.8u", "l": "30u", "ng": 1}),
    "mirror_dummy": ("nmosHV", {"w": "6.8u", "l": "1u", "ng": 1}),
    "bias": ("pmosHV", {"w": "4u", "l": "2u", "ng": 1}),
    "tail": ("pmosHV", {"w": "8u", "l": "2u", "ng": 1}),
}

# FLOOR PLAN
RING = 1.0                  # substrate ring width
RING_GAP = 0.3              # break at each ring corner, bridged with plain Activ and Metal1
LEFT = 0.0
BOTTOM = 0.0
DEVICE_GAP = 1.0            # active to active within a row
MIRROR_X = 2.6
MIRROR_Y = 2.6
TRACK_BASE = 11.0
TRACK_PITCH = 1.2
TRACKS = ["nd", "VCS", "ntail", "VREP", "VCOMP", "IB", "VREG"]
PMOS_Y = 20.0
WELL_MARGIN = 3.1           # no well proximity in the models, so every PMOS stays 3 um inside
WELL_GAP = 3.0
TAP_Y = 36.5                # n-well tie rails
TOP_GAP = 1.0               # n-well to the top of the ring


def dummy(device, side, rail_y):
    """Gate, source and drain joined at the rail side and taken to the rail."""
    x, y = device.gate_contact(side)
    device.layout.rect("metal1", device.source - 0.08, y - PAD1 / 2, device.drain + 0.08, y + PAD1 / 2)
    device.strip_to("source", rail_y)
    device.strip_to("drain", rail_y)


def row(layout, x, y, names):
    devices = []
    for name in names:
        device = layout.place(name, x, y)
        devices.append(device)
        x = device.right + DEVICE_GAP
    return devices


# SUBSTRATE RING
def ring(layout, right, top):
    width, height = right - LEFT, top - BOTTOM
    side = height - 2 * (RING + RING_GAP)
    make_pcells(BLOCK, {
        "ring_x": ("ptap1", {"w": f"{width:.3f}u", "l": f"{RING}u"}),
        "ring_y": ("ptap1", {"w": f"{RING}u", "l": f"{side:.3f}u"}),
    })
    layout.put("ring_x", LEFT, BOTTOM)
    layout.put("ring_x", LEFT, top - RING)
    layout.put("ring_y", LEFT, BOTTOM + RING + RING_GAP)
    layout.put("ring_y", right - RING, BOTTOM + RING + RING_GAP)

    # Corner bridges, so that no contacts of two PCells meet
    for x in (LEFT, right - RING):
        for y0, y1 in ((BOTTOM + 0.5, BOTTOM + RING + RING_GAP + 0.5), (top - RING - RING_GAP - 0.5, top - 0.5)):
            layout.rect("activ", x, y0, x + RING, y1)
            layout.rect("psd", x - 0.03, y0, x + RING + 0.03, y1)
            layout.rect("metal1", x + 0.16, y0, x + RING - 0.16, y1)


def well(layout, devices, tap_net, wiring, riser_x):
    """One n-well round `devices`, its tie rail above them and the rail's riser to its track."""
    left = min(d.left for d in devices) - WELL_MARGIN
    right = max(d.right for d in devices) + WELL_MARGIN
    top = max(max(d.top for d in devices) + WELL_MARGIN, TAP_Y + RING + 0.8)
    name = f"ntap_{tap_net.lower()}"
    make_pcells(BLOCK, {name: ("ntap1", {"w": f"{right - left - 2.0:.3f}u", "l": f"{RING}u"})})
    layout.put(name, left + 1.0, TAP_Y)
    layout.rect("nwell", left, PMOS_Y - WELL_MARGIN, right, top)
    if riser_x is not None:
        wiring.drop(tap_net, (riser_x, TAP_Y + RING / 2))
    return left, right, top


def main():
    make_pcells(BLOCK, VARIANTS)
    layout = Layout(BLOCK)
    wiring = Channel(layout, TRACK_BASE, TRACK_PITCH, TRACKS)
    rail_vss = BOTTOM + RING / 2
    rail_tap = TAP_Y + RING / 2

    # MIRROR ROW, sources down to the ring
    mirror = row(layout, MIRROR_X, MIRROR_Y,
                 ["mirror_dummy", "mirror", "mirror", "mirror", "mirror", "mirror_dummy"])
    for device in (mirror[0], mirror[-1]):
        dummy(device, "bottom", rail_vss)
    for device, drain in zip(mirror[1:-1], ["nd", "VCS", "VCS", "nd"]):
        wiring.riser("nd", device.gate_contact("top"))
        wiring.riser(drain, device.strip_contact("drain", "top"))
        device.strip_to("source", rail_vss)
    mirror_centre = (mirror[0].left + mirror[-1].right) / 2

    # INPUT PAIR ROW, centred over the mirror, sources up to the ntail rail
    names = ["pair_dummy", "pair", "pair", "pair", "pair", "pair_dummy"]
    width = sum(layout.size(name)[0] for name in names) + DEVICE_GAP * (len(names) - 1)
    pair = row(layout, round(mirror_centre - width / 2, 2), PMOS_Y, names)
    for device in (pair[0], pair[-1]):
        dummy(device, "top", rail_tap)
    for device, gate, drain in zip(pair[1:-1], ["VREP", "VCOMP", "VCOMP", "VREP"], ["nd", "VCS", "VCS", "nd"]):
        wiring.drop(gate, device.gate_contact("bottom"))
        wiring.drop(drain, device.strip_contact("drain", "bottom"))
        device.strip_to("source", rail_tap)
    pair_left, pair_right, well_top = well(layout, pair, "ntail", wiring, pair[0].left - 1.5)

    # BIAS AND TAIL, in their own VDD well
    bias_x = pair_right + WELL_GAP + WELL_MARGIN
    bias, tail = row(layout, bias_x, PMOS_Y, ["bias", "tail"])
    wiring.drop("IB", bias.gate_contact("bottom"))
    wiring.drop("IB", bias.strip_contact("drain", "bottom"))
    wiring.drop("IB", tail.gate_contact("bottom"))
    wiring.drop("ntail", tail.strip_contact("drain", "bottom"))
    for device in (bias, tail):
        device.strip_to("source", rail_tap)
    _, vdd_right, _ = well(layout, [bias, tail], "VDD", wiring, None)

    # VREG has no device here, so its track is a stub for the level above
    wiring.reach("VREG", MIRROR_X)
    wiring.reach("VREG", MIRROR_X + 4.0)
    check_risers(BLOCK, wiring)
    wiring.draw()

    # RING AND THICK OXIDE
    right = max(mirror[-1].right + 1.6, vdd_right + 1.6)
    top = well_top + TOP_GAP + RING
    ring(layout, right, top)
    layout.rect("thickgateox", LEFT + RING + 0.6, BOTTOM + RING + 0.6, right - RING - 0.6, top - RING - 0.6)

    # PORTS
    for net in ("VCS", "VREP", "VCOMP", "IB", "VREG"):
        low, _ = wiring.extent[net]
        y = wiring.y(net)
        layout.label("metal3", net, low - 0.3, y - WIRE / 2, low + 0.3, y + WIRE / 2)
    layout.label("metal1", "VSS", LEFT + 2.0, BOTTOM + 0.2, LEFT + 4.0, BOTTOM + RING - 0.2)
    layout.label("metal1", "VDD", bias_x, TAP_Y + 0.2, bias_x + 2.0, TAP_Y + RING - 0.2)

    layout.write()


if __name__ == "__main__":
    sys.exit(main())
