import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "layout" / "obit.gds"
CELLS = ROOT / "build" / "layout" / "cells"
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
    "thickox": (44, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
PINS = {"metal1": (8, 2), "metal2": (10, 2), "metal3": (30, 2), "metal4": (50, 2)}

# cut size, cut space, lower and upper metal, margin from the drawn metal to the cuts
CUTS = {
    "cont": (0.16, 0.20, None, "metal1", 0.07),
    "via1": (0.19, 0.29, "metal1", "metal2", 0.055),
    "via2": (0.19, 0.29, "metal2", "metal3", 0.055),
    "via3": (0.19, 0.29, "metal3", "metal4", 0.055),
    "via4": (0.19, 0.29, "metal4", "metal5", 0.055),
    "topvia1": (0.42, 0.42, "metal5", "topmetal1", 0.43),
}
STACK = ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1")
VIA_BETWEEN = {("metal1", "metal2"): "via1", ("metal2", "metal3"): "via2", ("metal3", "metal4"): "via3",
               ("metal4", "metal5"): "via4", ("metal5", "topmetal1"): "topvia1"}

GENERATOR = """
layout = pya.Layout()
layout.technology_name = "sg13g2"
values = dict(item.split("=") for item in params.split(";"))
values = {key: int(value) if value.isdigit() else value for key, value in values.items()}
device = layout.create_cell(pcell, "SG13_dev", values)
top = layout.create_cell(name)
top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
top.flatten(True)
layout.write(out)
"""

PORTS = ("att", "ref", "th", "rst", "blk", "out", "vbn", "vbp", "vdda", "vss")
N, P = "nmosHV", "pmosHV"


def unit(kind, width, length, drain, gate, source, fingers=1):
    return kind, width, length, fingers, drain, gate, source


def matched(kind, width, length, pattern, devices, rail):
    """Units of the given width in the order of pattern, a letter for a unit of that device and d for a dummy
    shorted to the rail."""
    return [unit(kind, width, length, rail, rail, rail) if letter == "d" else unit(kind, width, length, *devices[letter])
            for letter in pattern]


# rows from the bottom, each a list of segments on one tap rail, as in netlist/obit.sp. The units on f come first,
# nearest f's trunk at the left.
ROWS = (
    (N, [("vss", [unit(N, 8, 16, "left", "left", "vss"), unit(N, 8, 16, "right", "right", "vss")])]),
    (N, [("vss", [unit(N, 4, 32, "trim", "left", "vss"), unit(N, 4, 32, "turn", "right", "vss")])]),
    (N, [("vss", [
        # comparator pair, common-centroid
        *matched(N, 3, 2, "dABBAd", {"A": ("thcas", "th", "common"), "B": ("fcas", "f", "common")}, "vss"),
        unit(N, 1, 0.75, "mirror", "vdda", "thcas"),
        unit(N, 1, 0.75, "sense", "vdda", "fcas"),
        unit(N, 2, 1, "common", "vbn", "vss"),
        unit(N, 2, 1, "trip", "vbn", "vss"),
        unit(N, 0.5, 0.5, "idle", "trip", "vss"),
        unit(N, 0.5, 0.5, "set", "idle", "vss"),
        unit(N, 0.5, 0.5, "set", "blk", "vss"),
        unit(N, 1, 0.5, "inverse", "state", "vss"),
        unit(N, 1, 0.5, "inverse", "set", "vss"),
        unit(N, 1, 0.5, "state", "rst", "vss"),
        unit(N, 1, 0.5, "state", "inverse", "vss"),
        unit(N, 0.5, 0.5, "drive", "state", "vss"),
        unit(N, 2, 0.5, "out", "drive", "vss"),
    ])]),
    (N, [("vss", [
        # multiplier diode and its copies interdigitated, their cascodes beside them in the same order
        *matched(N, 2, 0.45, "d1D22D1d", {"D": ("stack", "stack", "d"), "1": ("f", "stack", "copy1"),
                                          "2": ("f", "stack", "copy2")}, "vss"),
        *matched(N, 2, 0.45, "d1D22D1d", {"D": ("d", "d", "vss"), "1": ("copy1", "d", "vss"),
                                          "2": ("copy2", "d", "vss")}, "vss"),
        unit(N, 1, 0.5, "cascode", "d", "vss"),
    ])]),
    (N, [("vss", [
        # buffer pair and its cascodes, common-centroid
        *matched(N, 4, 0.5, "ABBA", {"A": ("load", "lift", "attdrain"), "B": ("f", "lift", "fdrain")}, "vss"),
        *matched(N, 3, 1, "dABBAd", {"A": ("attdrain", "att", "tail"), "B": ("fdrain", "f", "tail")}, "vss"),
        unit(N, 12, 1, "tail", "vbn", "vss", fingers=6),
        unit(N, 1, 20, "lift", "lift", "tail"),
    ])]),
    (P, [("vdda", [
        unit(P, 2, 0.5, "f", "tail", "top"),
        unit(P, 4, 0.5, "f", "cascode", "return"),
        *matched(P, 3, 1, "ABBA", {"A": ("load", "load", "vdda"), "B": ("top", "load", "vdda")}, "vdda"),
        unit(P, 6, 1, "return", "vbp", "vdda", fingers=3),
        unit(P, 1, 4, "lift", "vbp", "vdda"),
        unit(P, 2, 1, "stack", "vbp", "vdda"),
        unit(P, 1, 6, "stack", "trim", "vdda"),
        unit(P, 1, 6, "cascode", "cascode", "vdda"),
        unit(P, 2, 4, "well", "vbp", "vdda"),
    ])]),
    (P, [("well", [
             # servo pair, common-centroid, in its own well on the servo's tail
             *matched(P, 2.5, 2, "dABBAd", {"A": ("leftcas", "ref", "well"), "B": ("rightcas", "f", "well")}, "well"),
             unit(P, 2, 0.5, "left", "vss", "leftcas"),
             unit(P, 2, 0.5, "right", "vss", "rightcas"),
         ]),
         ("vdda", [unit(P, 4, 16, "turn", "turn", "vdda"), unit(P, 4, 16, "trim", "turn", "vdda")])]),
    (P, [("vdda", [
        # comparator load, common-centroid
        *matched(P, 1.5, 2.25, "dABBAd", {"A": ("mirror", "mirror", "vdda"), "B": ("sense", "mirror", "vdda")}, "vdda"),
        unit(P, 0.6, 0.45, "trip", "sense", "vdda"),
        unit(P, 1, 0.5, "idle", "trip", "vdda"),
        unit(P, 2, 0.5, "pass", "idle", "vdda"),
        unit(P, 2, 0.5, "set", "blk", "pass"),
        unit(P, 2, 0.5, "held", "state", "vdda"),
        unit(P, 2, 0.5, "inverse", "set", "held"),
        unit(P, 1, 2, "hold", "rst", "vdda"),
        unit(P, 1, 2, "state", "inverse", "hold"),
        unit(P, 1, 0.5, "drive", "state", "vdda"),
        unit(P, 4, 0.5, "out", "drive", "vdda"),
    ])]),
)

# capacitors as top plate, bottom plate and side
FILTER = ("f", "d", 4.5)
INTEGRATOR = ("trim", "vss", 12.0)

ROW_LEFT = 0.0
RAIL_STUB = 1.8            # room at a segment's left end for the rail's own stub
GAP = 1.3                  # between units of a row
SEGMENT_GAP = 6.0          # between wells on different nets
TAP_GAP = 1.0              # from the tap rail to the devices
TRACK_PITCH = 0.7
ROW_SPACE = 1.2
SPINE_GAP = 2.0
TRUNK_PITCH = 0.7
# nets whose trunks carry a stack up to a capacitor get room for its pads
PAD_ROOM = 2.5
# TopMetal1's least width, with margin
PAD = 1.8

library = gdstk.Library("obit", unit=1e-6, precision=1e-9)
top = library.new_cell("obit")
devices = {}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    layer, datatype = LAYERS[layer]
    top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer, datatype=datatype))


def pcell(kind, **params):
    """A kit PCell made by KLayout, one at a time, kept in build/layout/cells under a name from its parameters."""
    name = kind + "_" + "_".join(f"{key}{value}" for key, value in params.items()).replace(".", "p")
    if name in devices:
        return devices[name]
    path = CELLS / f"{name}.gds"
    if not path.exists():
        CELLS.mkdir(parents=True, exist_ok=True)
        script = CELLS / "generate.py"
        script.write_text(GENERATOR)
        arguments = ";".join(f"{key}={value}" for key, value in params.items())
        command = ["klayout", "-zz", "-r", str(script), "-rd", f"pcell={kind}", "-rd", f"params={arguments}",
                   "-rd", f"name={name}", "-rd", f"out={path}"]
        environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH))
        result = subprocess.run(command, env=environment, capture_output=True, text=True)
        if result.returncode != 0 or not path.exists():
            sys.exit(f"klayout could not draw {name}:\n{result.stdout}{result.stderr}")
    cell = next((c for c in gdstk.read_gds(str(path)).cells if c.name == name), None)
    if cell is None or not cell.polygons:
        sys.exit(f"{path} holds no drawn {name}")
    # the kit's text would name nets (sub!, well) apart from the ports
    cell.remove(*cell.labels)
    library.add(cell)
    devices[name] = cell
    return cell


def place(cell, x, y):
    top.add(gdstk.Reference(cell, (snap(x), snap(y))))


def cuts(cut, x0, y0, x1, y1):
    size, space, lower, upper, margin = CUTS[cut]
    layer, datatype = LAYERS[cut]
    width, height = x1 - x0 - 2 * margin, y1 - y0 - 2 * margin
    columns, rows = int((width + space) / (size + space) + 1e-6), int((height + space) / (size + space) + 1e-6)
    if columns < 1 or rows < 1:
        sys.exit(f"no room for {cut} in ({x0}, {y0}) ({x1}, {y1})")
    # centred, with the odd grid step of slack left on the far side
    left = snap(x0 + margin) + int((width - columns * size - (columns - 1) * space) / 0.01 + 1e-6) * 0.005
    bottom = snap(y0 + margin) + int((height - rows * size - (rows - 1) * space) / 0.01 + 1e-6) * 0.005
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * (size + space), bottom + row * (size + space)
            top.add(gdstk.rectangle((snap(x), snap(y)), (snap(x + size), snap(y + size)), layer=layer, datatype=datatype))


def via(cut, x0, y0, x1, y1):
    _, _, lower, upper, _ = CUTS[cut]
    for metal in (lower, upper):
        if metal:
            box(metal, x0, y0, x1, y1)
    cuts(cut, x0, y0, x1, y1)


def stack(lower, upper, x0, y0, x1, y1):
    """Vias from one metal up to another over the same area."""
    first, last = STACK.index(lower), STACK.index(upper)
    for index in range(first, last):
        via(VIA_BETWEEN[STACK[index], STACK[index + 1]], x0, y0, x1, y1)


def label(text, metal, x0, y0, x1, y1):
    layer, datatype = PINS[metal]
    box(metal, x0, y0, x1, y1)
    top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer, datatype=datatype))
    top.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer, texttype=datatype))


def transistor(kind, width, length, fingers, drain, gate, source, x, y):
    """A kit MOS with its Activ's lower left at (x, y), gates joined by poly above and contacted at the left.
    Returns its right edge, its top and the Metal2 stubs (net, left, bottom) that start on its terminals."""
    place(pcell(kind, w=f"{width:g}u", l=f"{length:g}u", ng=fingers), x, y)
    pitch = length + 0.38
    height = width / fingers
    top_edge = y + height
    right = x + fingers * pitch + 0.30
    box("poly", x - 0.75, top_edge + 0.18, x + 0.34 + (fingers - 1) * pitch + length, top_edge + 0.85)
    contact = (x - 0.7, top_edge + 0.365, x - 0.4, top_edge + 0.665)
    box("metal1", *contact)
    cuts("cont", *contact)
    via("via1", *contact)
    stubs = [(gate, contact[0], contact[1])]
    # strips alternate source and drain from the left
    for index in range(fingers + 1):
        centre = x + 0.15 + index * pitch
        strip = (centre - 0.15, top_edge - 0.4, centre + 0.15, top_edge - 0.1)
        via("via1", *strip)
        stubs.append((drain if index % 2 else source, strip[0], strip[1]))
    return right, top_edge, stubs


# rows of devices, each with a channel of Metal3 tracks above it
channels = []
rail_y = 0.0
right_edge = ROW_LEFT
for kind, segments in ROWS:
    device_y = rail_y + 1.0 + TAP_GAP
    stubs, tops = [], [device_y]
    x = ROW_LEFT
    for net, units in segments:
        segment_left = x
        x += RAIL_STUB
        segment_tops = [device_y]
        for unit_kind, width, length, fingers, drain, gate, source in units:
            right, top_edge, unit_stubs = transistor(unit_kind, width, length, fingers, drain, gate, source, x, device_y)
            stubs += unit_stubs
            segment_tops.append(top_edge)
            x = right + GAP
        segment_right = x - GAP + 0.5
        tap = "ptap1" if kind == N else "ntap1"
        place(pcell(tap, w=f"{segment_right - segment_left:g}u", l="1u"), segment_left, rail_y)
        stub = (segment_left + 0.3, rail_y + 0.35, segment_left + 0.6, rail_y + 0.65)
        via("via1", *stub)
        stubs.append((net, stub[0], stub[1]))
        if kind == P:
            box("nwell", segment_left - 0.7, rail_y - 0.7, segment_right + 0.7, max(segment_tops) + 0.8)
        tops += segment_tops
        right_edge = max(right_edge, segment_right)
        x = segment_right + SEGMENT_GAP
    bottom = max(tops) + 1.35
    # f and d take the lowest tracks, so that their stubs are the shortest
    nets = sorted(dict.fromkeys(net for net, _, _ in stubs), key=lambda net: net not in FILTER[:2])
    tracks = {net: bottom + index * TRACK_PITCH for index, net in enumerate(nets)}
    channels.append((stubs, tracks))
    rail_y = bottom + len(nets) * TRACK_PITCH + ROW_SPACE
rows_top = rail_y - ROW_SPACE

box("thickox", ROW_LEFT - 1.3, -1.3, right_edge + 1.3, rows_top)

# trunks on Metal4, f and d left of the rows beside the filter capacitor, the rest in a spine right of the rows
# with trim and vss last beside the integrator
channel_count = {}
for _, tracks in channels:
    for net in tracks:
        channel_count[net] = channel_count.get(net, 0) + 1
plated = FILTER[:2] + INTEGRATOR[:2]
trunk_nets = [net for net in channel_count if channel_count[net] > 1 or net in PORTS or net in plated]
ends = [FILTER[0], FILTER[1]]
tails = [INTEGRATOR[0], INTEGRATOR[1]]
middle = sorted(net for net in trunk_nets if net not in ends + tails)
trunks = {}
x = ROW_LEFT - SPINE_GAP
for net in ends:
    trunks[net] = x
    x -= PAD_ROOM
# the filter's plate reaches 0.6 um beyond its MIM and keeps 0.6 um from d's pad
filter_x = trunks["d"] + 0.15 - PAD / 2 - 1.2 - FILTER[2]
x = right_edge + SPINE_GAP
for net in middle:
    trunks[net] = x
    x += TRUNK_PITCH
for net in tails:
    x += PAD_ROOM - TRUNK_PITCH
    trunks[net] = x
    x += TRUNK_PITCH
integrator_x = x + PAD_ROOM

# stubs up to their tracks, tracks out to their trunks
spans = {}
for stubs, tracks in channels:
    reach = {}
    for net, left, bottom in stubs:
        y = tracks[net]
        box("metal2", left, bottom, left + 0.3, y + 0.3)
        via("via2", left, y, left + 0.3, y + 0.3)
        low, high = reach.get(net, (left, left + 0.3))
        reach[net] = (min(low, left), max(high, left + 0.3))
    for net, (low, high) in reach.items():
        y = tracks[net]
        if net in trunks:
            low, high = min(low, trunks[net]), max(high, trunks[net] + 0.3)
            via("via3", trunks[net], y, trunks[net] + 0.3, y + 0.3)
            spans.setdefault(net, []).append(y)
        box("metal3", low, y, high, y + 0.3)
        # inner nets are named in text, so the extracted netlist keeps the names that the benches probe
        if net not in PORTS:
            top.add(gdstk.Label(net, (snap(low + 0.15), snap(y + 0.15)), layer=30, texttype=25))


def pad(trunk, y):
    return trunk + 0.15 - PAD / 2, y, trunk + 0.15 + PAD / 2, y + PAD


def capacitor(plates, x, y, top_pad, bottom_pad):
    """A MIM with its top plate on TopMetal1 out to top_pad and its bottom plate on Metal5 out to bottom_pad,
    each pad (x0, y0, x1, y1) over a trunk."""
    upper, lower, side = plates
    place(pcell("cmim", w=f"{side:g}u", l=f"{side:g}u"), x, y)
    stack("metal4", "topmetal1", *top_pad)
    centre = x + side / 2
    box("topmetal1", min(top_pad[0], centre), top_pad[1], max(top_pad[2], centre), top_pad[3])
    via("via4", *bottom_pad)
    box("metal5", min(bottom_pad[0], centre), bottom_pad[1], max(bottom_pad[2], centre), bottom_pad[3])
    for net, (_, low, _, high) in ((upper, top_pad), (lower, bottom_pad)):
        spans.setdefault(net, []).extend([low, high - 0.3])


# filter capacitor level with the multiplier, integrator level with the servo rows
multiplier = channels[3][1]
filter_y = min(multiplier.values()) - FILTER[2] - 1.0
capacitor(FILTER, filter_x, filter_y,
          pad(trunks["f"], filter_y + 2.5), pad(trunks["d"], filter_y + 0.2))
integrator_y = 2.0
capacitor(INTEGRATOR, integrator_x, integrator_y,
          pad(trunks["trim"], integrator_y + 8.0), pad(trunks["vss"], integrator_y + 1.0))

# trunks, with the ports labelled at their feet, staggered so that the plot can name them
feet = {net: -3.0 - 1.5 * (index % 4) for index, net in enumerate(net for net in trunks if net in PORTS)}
for net, x in trunks.items():
    ys = spans.get(net)
    if not ys:
        sys.exit(f"trunk {net} reaches no track")
    box("metal4", x, feet.get(net, min(ys)), x + 0.3, max(ys) + 0.3)
    if net in feet:
        label(net, "metal4", x, feet[net], x + 0.3, feet[net] + 1.0)
missing = [net for net in PORTS if net not in trunks]
if missing:
    sys.exit(f"ports with no terminal: {', '.join(missing)}")

# layout/plot_att.py draws doc/obit_layout.png from this GDS
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(str(OUTPUT))
