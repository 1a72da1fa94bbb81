import sys
from pathlib import Path

import gdstk

from drawing import box, cuts, label, pcell, place, snap, stack, start, via

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "layout" / "obit.gds"
library, top = start("obit")

PORTS = ("att", "ref", "th", "rst", "blk", "out", "vbn", "vbp", "vdda", "vss")
# ports that join inside the rows on a jumper and are labelled there, not on a trunk
LOCAL = ("out",)
N, P = "nmosHV", "pmosHV"


def unit(kind, width, length, drain, gate, source, fingers=1):
    return kind, width, length, fingers, drain, gate, source


def matched(kind, width, length, pattern, devices, rail):
    """Units of the given width in the order of pattern, a letter for a unit of that device and d for a dummy
    shorted to the rail."""
    return [unit(kind, width, length, rail, rail, rail) if letter == "d" else unit(kind, width, length, *devices[letter])
            for letter in pattern]


# rows from the bottom, each a list of segments on one tap rail, as in netlist/obit.sp, in signal-flow order
# so that each stage's nets stay between neighbours. A number is empty room in um.
ROWS = (
    (P, [("vdda", [
        # comparator load, common-centroid
        *matched(P, 1.5, 2.25, "dABBAd", {"A": ("mirror", "mirror", "vdda"), "B": ("sense", "mirror", "vdda")}, "vdda"),
        unit(P, 0.6, 0.45, "trip", "sense", "vdda"),
        # lines the logic up with its nmos half in the row above
        7.4,
        unit(P, 1, 0.5, "idle", "trip", "vdda"),
        unit(P, 2, 0.5, "pass", "idle", "vdda"),
        unit(P, 2, 0.5, "set", "blk", "pass"),
        unit(P, 1, 0.5, "inverse", "state", "vdda"),
        unit(P, 2, 2, "vdda", "inverse", "vdda"),
        unit(P, 1, 0.5, "state", "inverse", "vdda"),
        unit(P, 1, 0.5, "drive", "state", "vdda"),
        unit(P, 4, 0.5, "out", "drive", "vdda"),
    ])]),
    (N, [("vss", [
        # comparator pair, common-centroid
        *matched(N, 3, 2, "dABBAd", {"A": ("thcas", "th", "common"), "B": ("fcas", "f", "common")}, "vss"),
        unit(N, 1, 0.75, "mirror", "vdda", "thcas"),
        unit(N, 1, 0.75, "sense", "vdda", "fcas"),
        unit(N, 2, 1, "trip", "vbn", "vss"),
        unit(N, 2, 1, "common", "vbn", "vss"),
        unit(N, 0.5, 0.5, "idle", "trip", "vss"),
        unit(N, 0.5, 0.5, "set", "idle", "vss"),
        unit(N, 0.5, 0.5, "set", "blk", "vss"),
        unit(N, 1, 0.5, "inverse", "set", "vss"),
        unit(N, 1, 0.5, "inverse", "state", "vss"),
        unit(N, 1, 0.5, "state", "inverse", "vss"),
        unit(N, 2, 2, "vss", "state", "vss"),
        unit(N, 2, 0.5, "state", "rst", "vss"),
        unit(N, 0.5, 0.5, "drive", "state", "vss"),
        unit(N, 2, 0.5, "out", "drive", "vss"),
    ])]),
    (N, [("vss", [
        # buffer pair common-centroid with dummies, each unit beside its cascode, the f side in the middle
        unit(N, 3, 1, "vss", "vss", "vss"),
        unit(N, 4, 0.5, "load", "lift", "attdrain", fingers=2),
        unit(N, 3, 1, "attdrain", "att", "tail"),
        unit(N, 3, 1, "fdrain", "f", "tail"),
        unit(N, 4, 0.5, "f", "lift", "fdrain", fingers=2),
        unit(N, 4, 0.5, "f", "lift", "fdrain", fingers=2),
        unit(N, 3, 1, "fdrain", "f", "tail"),
        unit(N, 3, 1, "attdrain", "att", "tail"),
        unit(N, 4, 0.5, "load", "lift", "attdrain", fingers=2),
        unit(N, 3, 1, "vss", "vss", "vss"),
        unit(N, 12, 1, "tail", "vbn", "vss", fingers=6),
        unit(N, 1, 20, "lift", "lift", "tail"),
    ])]),
    (P, [("vdda", [
        *matched(P, 3, 1, "ABBA", {"A": ("load", "load", "vdda"), "B": ("top", "load", "vdda")}, "vdda"),
        unit(P, 2, 0.5, "f", "tail", "top"),
        unit(P, 4, 0.5, "f", "cascode", "return", fingers=2),
        unit(P, 6, 1, "return", "vbp", "vdda", fingers=3),
        unit(P, 1, 4, "lift", "vbp", "vdda"),
        unit(P, 4, 1, "stack", "vbp", "vdda", fingers=2),
        unit(P, 2, 6, "stack", "trim", "vdda"),
        unit(P, 1, 6, "cascode", "cascode", "vdda"),
        unit(P, 2, 4, "well", "vbp", "vdda"),
    ])]),
    (P, [("well", [
        # servo pair, common-centroid, in its own well on the servo's tail
        *matched(P, 2.5, 2, "dABBAd", {"A": ("leftcas", "ref", "well"), "B": ("rightcas", "f", "well")}, "well"),
        unit(P, 2, 0.5, "left", "vss", "leftcas"),
        unit(P, 2, 0.5, "right", "vss", "rightcas"),
    ])]),
    (N, [("vss", [
        # multiplier cascodes, in the order of the diode and its copy in the row above
        *matched(N, 2, 0.45, "dCDDCd", {"D": ("stack", "stack", "d"), "C": ("f", "stack", "copy")}, "vss"),
    ])]),
    (N, [("vss", [
        # multiplier diode and its copy interdigitated
        *matched(N, 3, 0.45, "dCDDCd", {"D": ("d", "d", "vss"), "C": ("copy", "d", "vss")}, "vss"),
        unit(N, 1, 0.5, "cascode", "d", "vss"),
    ])]),
    (N, [("vss", [unit(N, 4, 32, "trim", "left", "vss"), unit(N, 4, 32, "turn", "right", "vss")])]),
    (N, [("vss", [unit(N, 8, 16, "left", "left", "vss"), unit(N, 8, 16, "right", "right", "vss")])]),
    # the servo's long pmos mirror, out of the rows that f crosses
    (P, [("vdda", [unit(P, 4, 16, "turn", "turn", "vdda"), unit(P, 4, 16, "trim", "turn", "vdda")])]),
)

# capacitors as top plate, bottom plate and side
FILTER = ("f", "d", 5.5)
INTEGRATOR = ("trim", "vss", 12.0)

# nets in the order they take the tracks nearest the devices, the filter and the fast comparator first
FIRST = ("f", "d", "sense", "mirror", "trip", "idle", "set", "pass", "inverse", "state", "drive",
         "out", "thcas", "fcas", "common", "copy", "stack", "cascode")
LAST = ("vbn", "vbp", "vdda", "vss")

ROW_LEFT = 0.0
RAIL_STUB = 1.8            # room at a segment's left end for the first gate's contact
RAIL_END = 1.2             # room at a segment's right end for the rail's stub
GAP = 1.3                  # between units of a row
SEGMENT_GAP = 6.0          # between wells on different nets
TAP_GAP = 0.6              # from the tap rail to the devices
CHANNEL_GAP = 0.8          # from the tallest device to the lowest track, room for the gate contacts
TRACK_PITCH = 0.7
TRACK_GAP = 0.6            # between two nets' pieces on one track
JUMPER_PITCH = 0.7
FILTER_CLEAR = 1.5         # from the filter's jumpers to the others, whose coupling would count in the time constant
FILTER_ROOM = 1.7          # from f's jumper to the filter capacitor, room for f's pad beside d's plate
ROW_SPACE = 0.2
SPINE_GAP = 2.0
TRUNK_PITCH = 0.7
# nets whose trunks carry a stack up to a capacitor get room for its pads
PAD_ROOM = 2.5
# TopMetal1's least width, with margin
PAD = 1.8


def centred(length, gate, rail):
    """Whether the gate contact sits over the first finger, which leaves room between the strips' stubs from
    0.8 um up, rather than on the poly left of the unit."""
    return length >= 0.8 and gate != rail


def terminals(kind, width, length, fingers, drain, gate, source, x, rail):
    """The left edges of a unit's gate contact and of its strips, which alternate source and drain from the left."""
    pitch = length + 0.38
    strips = [(drain if index % 2 else source, x + index * pitch) for index in range(fingers + 1)]
    return (gate, x + 0.19 + length / 2 if centred(length, gate, rail) else x - 0.7), strips


def bus_end(kind, width, length, fingers, drain, gate, source, x):
    return x + 0.34 + (fingers - 1) * (length + 0.38) + length


def transistor(kind, width, length, fingers, drain, gate, source, x, y, rail, rail_y, shared):
    """A kit MOS with its Activ's lower left at (x, y), gates joined by poly above and contacted where centred
    says, or by poly from the left neighbour's gates where shared. Terminals on the rail's net go down to it on Metal1,
    the others get a via up to Metal2. Returns its top and the Metal2 stubs (net, left, bottom) that start on
    its terminals."""
    place(pcell(kind, w=f"{width:g}u", l=f"{length:g}u", ng=fingers), x, y)
    top_edge = y + width / fingers
    end = bus_end(kind, width, length, fingers, drain, gate, source, x)
    poly_left = shared
    if shared is None:
        poly_left = x + 0.34 if centred(length, gate, rail) else x - 0.75
    box("poly", poly_left, top_edge + 0.18, end, top_edge + 0.665)
    (gate_net, gate_left), strips = terminals(kind, width, length, fingers, drain, gate, source, x, rail)
    stubs = []
    if shared is None:
        contact = (gate_left, top_edge + 0.365, gate_left + 0.3, top_edge + 0.665)
        box("metal1", *contact)
        cuts("cont", *contact)
        if gate_net == rail:
            box("metal1", gate_left, rail_y + 0.5, gate_left + 0.3, contact[3])
        else:
            via("via1", *contact)
            stubs.append((gate_net, contact[0], contact[1]))
    for net, left in strips:
        if net == rail:
            box("metal1", left, rail_y + 0.5, left + 0.3, y + 0.3)
            continue
        strip = (left, top_edge - 0.4, left + 0.3, top_edge - 0.1)
        via("via1", *strip)
        stubs.append((net, strip[0], strip[1]))
    return top_edge, stubs


def arrange(segments):
    """Each segment's net, extent and units with their left edges, from ROW_LEFT, and where a unit shares its
    gate with its left neighbour of the same height, the end of that neighbour's poly."""
    placed = []
    x = ROW_LEFT
    for net, units in segments:
        segment_left = x
        x += RAIL_STUB
        members = []
        previous = None
        for entry in units:
            if isinstance(entry, float):
                x += entry
                previous = None
                continue
            shared = None
            if previous and previous[0][5] == entry[5] != net and \
                    previous[0][1] / previous[0][3] == entry[1] / entry[3]:
                shared = bus_end(*previous[0], previous[1])
            members.append((entry, x, shared))
            previous = (entry, x)
            x += entry[3] * (entry[2] + 0.38) + 0.30 + GAP
        segment_right = x - GAP + RAIL_END
        placed.append((net, segment_left, segment_right, members))
        x = segment_right + SEGMENT_GAP
    return placed


def rail_stub(net, segment_right):
    return net, segment_right - 0.6


# where each row's nets reach, before the rows get their heights
rows = [(kind, arrange(segments)) for kind, segments in ROWS]
right_edge = max(segment[2] for _, placed in rows for segment in placed)
reaches, lefts = [], []
for kind, placed in rows:
    reach, where = {}, {}
    for rail, _, segment_right, members in placed:
        ends = [rail_stub(rail, segment_right)]
        for (unit_kind, width, length, fingers, drain, gate, source), x, shared in members:
            (gate_net, gate_left), strips = terminals(unit_kind, width, length, fingers, drain, gate, source, x, rail)
            ends += [(net, left) for net, left in ([] if shared else [(gate_net, gate_left)]) + strips if net != rail]
        for net, left in ends:
            low, high = reach.get(net, (left, left + 0.3))
            reach[net] = (min(low, left), max(high, left + 0.3))
            where.setdefault(net, []).append(left)
    reaches.append(reach)
    lefts.append(where)

# trunks on Metal4 for the ports and the integrator's plates, in a spine right of the rows with trim and vss
# last beside the integrator
used = {net for reach in reaches for net in reach}
tails = [INTEGRATOR[0], INTEGRATOR[1]]
middle = sorted(net for net in used if net in PORTS and net not in tails + list(LOCAL))
trunks = {}
x = right_edge + SPINE_GAP
for net in middle:
    trunks[net] = x
    x += TRUNK_PITCH
for net in tails:
    x += PAD_ROOM - TRUNK_PITCH
    trunks[net] = x
    x += TRUNK_PITCH
integrator_x = x + PAD_ROOM


def clear(net, x):
    """Whether a jumper of net may run at x: d's lies under the filter capacitor on either side of f's, whose
    pad and plate need the room between them, and the others keep away from both."""
    if net == FILTER[1]:
        beside = jumpers[FILTER[0]][0]
        return beside + FILTER_ROOM <= x <= beside + FILTER_ROOM + FILTER[2] - 0.3 or \
            beside - FILTER_ROOM - FILTER[2] <= x <= beside - FILTER_ROOM - 0.3
    return all(abs(x - jumpers[other][0]) >= FILTER_CLEAR for other in FILTER[:2] if other in jumpers)


# inner nets of several rows join on a short jumper inside the rows, where their pieces overlap most
jumpers = {}
for net in sorted(used - set(trunks), key=lambda net: (net not in FIRST, FIRST.index(net) if net in FIRST else net)):
    members = [index for index, reach in enumerate(reaches) if net in reach]
    if len(members) < 2:
        continue
    spans = [reaches[index][net] for index in members]
    # clear of the net's own via2, so that no via3 sits on one
    vias = [left for index in members for left in lefts[index][net]]

    def cost(x):
        return sum(max(0.0, low - x) + max(0.0, x - (high - 0.3)) for low, high in spans)

    candidates = sorted({snap(value) for low, high in spans for value in (low, high - 0.3)}, key=cost)
    taken = [(other, rows_of) for other, rows_of in jumpers.values()
             if rows_of[0] <= members[-1] and members[0] <= rows_of[1]]
    best = None
    for step in range(0, 200):
        for candidate in candidates:
            for offset in (step * JUMPER_PITCH / 2, -step * JUMPER_PITCH / 2):
                x = snap(candidate + offset)
                if all(abs(x - other) >= JUMPER_PITCH for other, _ in taken) and \
                        all(abs(x - left) >= 0.3 for left in vias) and clear(net, x):
                    if best is None or cost(x) < cost(best):
                        best = x
        if best is not None:
            break
    if best is None:
        sys.exit(f"no room for the jumper of {net}")
    jumpers[net] = (best, (members[0], members[-1]))

# tracks: each net's piece in a channel spans its stubs and its trunk or jumper, and pieces share a track
# where they do not overlap
channels = []
for index, reach in enumerate(reaches):
    pieces = {}
    for net, (low, high) in reach.items():
        if net in trunks:
            low, high = min(low, trunks[net]), max(high, trunks[net] + 0.3)
        elif net in jumpers:
            low, high = min(low, jumpers[net][0]), max(high, jumpers[net][0] + 0.3)
        pieces[net] = (low, high)

    def order(net):
        if net in FIRST:
            return 0, FIRST.index(net)
        return (2 if net in LAST else 1), pieces[net][1] - pieces[net][0]

    def fits(net, number):
        low, high = pieces[net]
        if any(not (high + TRACK_GAP <= other_low or other_high + TRACK_GAP <= low)
               for other_low, other_high in occupied[number]):
            return False
        # nothing runs beside f, whose coupling adds to the time constant, and d, whose coupling counts (n+1)
        # times, keeps a further track away
        upper, lower = FILTER[:2]
        if net != upper and upper in tracks and abs(tracks[upper] - number) <= (2 if net == lower else 1):
            other_low, other_high = pieces[upper]
            return high <= other_low or other_high <= low
        return True

    tracks, occupied = {}, []
    for net in sorted(pieces, key=order):
        number = 0
        while number < len(occupied) and not fits(net, number):
            number += 1
        while number == len(occupied) or not fits(net, number):
            occupied.append([])
            number = len(occupied) - 1
        occupied[number].append(pieces[net])
        tracks[net] = number
    channels.append((pieces, tracks, len(occupied)))

# rows of devices, each with its channel of Metal3 tracks above it
track_y = []
rail_y = 0.0
for (kind, placed), (pieces, tracks, count) in zip(rows, channels):
    device_y = rail_y + 1.0 + TAP_GAP
    stubs, tops = [], [device_y]
    for rail, segment_left, segment_right, members in placed:
        segment_tops = [device_y]
        for (unit_kind, width, length, fingers, drain, gate, source), x, shared in members:
            top_edge, unit_stubs = transistor(unit_kind, width, length, fingers, drain, gate, source, x, device_y,
                                              rail, rail_y, shared)
            stubs += unit_stubs
            segment_tops.append(top_edge)
        tap = "ptap1" if kind == N else "ntap1"
        place(pcell(tap, w=f"{segment_right - segment_left:g}u", l="1u"), segment_left, rail_y)
        net, left = rail_stub(rail, segment_right)
        stub = (left, rail_y + 0.35, left + 0.3, rail_y + 0.65)
        via("via1", *stub)
        stubs.append((net, stub[0], stub[1]))
        if kind == P:
            box("nwell", segment_left - 0.7, rail_y - 0.7, segment_right + 0.7, max(segment_tops) + 0.8)
        tops += segment_tops
    bottom = max(tops) + CHANNEL_GAP
    ys = {net: bottom + number * TRACK_PITCH for net, number in tracks.items()}
    for net, left, stub_bottom in stubs:
        y = ys[net]
        box("metal2", left, stub_bottom, left + 0.3, y + 0.3)
        via("via2", left, y, left + 0.3, y + 0.3)
    for net, (low, high) in pieces.items():
        y = ys[net]
        box("metal3", low, y, high, y + 0.3)
        # inner nets are named in text, so the extracted netlist keeps the names that the benches probe
        if net not in PORTS:
            top.add(gdstk.Label(net, (snap(low + 0.15), snap(y + 0.15)), layer=30, texttype=25))
    track_y.append(ys)
    rail_y = bottom + count * TRACK_PITCH + ROW_SPACE
rows_top = rail_y - ROW_SPACE

box("thickox", ROW_LEFT - 1.3, -1.3, right_edge + 1.3, rows_top)

# the filter capacitor sits where the jumpers of f and d overlap, or between them, which they reach
upper, lower, side = FILTER
upper_ys, lower_ys = ([channel[net] for channel in track_y if net in channel] for net in (upper, lower))
low, high = max(min(upper_ys), min(lower_ys)), min(max(upper_ys), max(lower_ys))
middle_y = snap((low + high) / 2)

# jumpers and trunks meet the tracks through via3
spans = {}
for net, (x, _) in jumpers.items():
    ys = [channel[net] for channel in track_y if net in channel]
    # f climbs on Metal5, above the other jumpers, with its Metal4 landings grown to Metal4's least area
    metal = "metal5" if net == FILTER[0] else "metal4"
    for y in ys:
        via("via3", x, y, x + 0.3, y + 0.3)
        if metal == "metal5":
            box("metal4", x, y - 0.1, x + 0.3, y + 0.4)
            via("via4", x, y, x + 0.3, y + 0.3)
    if net in FILTER[:2]:
        ys.append(middle_y)
    box(metal, x, min(ys), x + 0.3, max(ys) + 0.3)
    if net in LOCAL:
        label(net, "metal4", x, min(ys) + 0.5, x + 0.3, min(ys) + 1.5)
for channel in track_y:
    for net, y in channel.items():
        if net in trunks:
            via("via3", trunks[net], y, trunks[net] + 0.3, y + 0.3)
            spans.setdefault(net, []).append(y)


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


# filter capacitor over the multiplier, its bottom plate straight on d's jumper and its top plate out to a pad
# on f's
upper_x, lower_x = jumpers[upper][0], jumpers[lower][0]
filter_x = upper_x + FILTER_ROOM if lower_x > upper_x else upper_x - FILTER_ROOM - side
place(pcell("cmim", w=f"{side:g}u", l=f"{side:g}u"), filter_x, middle_y + 0.15 - side / 2)
via("via4", lower_x, middle_y, lower_x + 0.3, middle_y + 0.3)
box("metal5", upper_x - 0.16, middle_y - 0.16, upper_x + 0.46, middle_y + 0.46)
cuts("topvia1", upper_x - 0.16, middle_y - 0.16, upper_x + 0.46, middle_y + 0.46, margin=(0.1, 0.1))
centre = filter_x + side / 2
box("topmetal1", min(upper_x + 0.15 - PAD / 2, centre), middle_y + 0.15 - PAD / 2,
    max(upper_x + 0.15 + PAD / 2, centre), middle_y + 0.15 + PAD / 2)

# integrator level with the servo's pmos mirror
integrator_y = max(channel["trim"] for channel in track_y if "trim" in channel) - 8.0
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
missing = [net for net in PORTS if net not in trunks and not (net in LOCAL and net in jumpers)]
if missing:
    sys.exit(f"ports with no terminal: {', '.join(missing)}")

# layout/plot_att.py draws doc/obit_layout.png from this GDS
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(str(OUTPUT))
