import sys
from pathlib import Path

import gdstk

from drawing import box, cuts, label, pcell, place, snap, stack, start, via

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "layout" / "obit.gds"
library, top = start("obit")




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
