import sys
from pathlib import Path

from drawing import box, cuts, label, pcell, place, stack, start, via

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "layout" / "att.gds"
library, top = start("att")

# capacitors as in netlist/att.sp
UNIT = 12.85
C1_UNITS = 4
C2_UNITS = 3
C3_UNITS = 6
C2_TRIM = 3.1
C3_TRIM = 2.0
# C1's top and bottom plate as netlist/att.sp joins them: ("att", "coupled") with the input resistor at the
# pin, or ("coupled", "rail") with it between coupled and ATT
C1_PLATES = ("att", "coupled")

# common-centroid placement, top row first: units of C1, C2, C3 and dummies
ARRAY = ("ddddddd",
         "d13d31d",
         "d32223d",
         "d13d31d",
         "ddddddd")
GAP = 2.4
PITCH = UNIT + GAP

# rppd, folded into straight segments in series
BIAS_SEGMENTS = 8          # 150 um in all, even so that both ends are at the top
GATE_SEGMENTS = 5          # 190 um in all, odd so that the ends are at opposite sides
SEGMENT_GAP = 0.3          # neighbours share their implant and salicide block






















class Transistor:
    """A kit MOS with its Activ's lower left at (x, y) and a contacted poly bus joining its gates above or below."""

    def __init__(self, kind, width, length, fingers, x, y, gate="bottom"):
        place(pcell(kind, w=f"{width:g}u", l=f"{length:g}u", ng=fingers), x, y)
        self.x, self.y, self.fingers = x, y, fingers
        self.height = width / fingers
        self.pitch = length + 0.38
        self.right = x + fingers * self.pitch + 0.30
        self.top = y + self.height
        left, right = x + 0.34, x + 0.34 + (fingers - 1) * self.pitch + length
        if gate is None:
            return
        if gate == "bottom":
            box("poly", left, y - 0.85, right, y - 0.18)
            self.gate = (left, y - 0.83, right, y - 0.53)
        else:
            box("poly", left, self.top + 0.18, right, self.top + 0.85)
            self.gate = (left, self.top + 0.53, right, self.top + 0.83)
        box("metal1", *self.gate)
        middle = (self.gate[1] + self.gate[3]) / 2
        cuts("cont", left, middle - 0.08, right, middle + 0.08, margin=(0.08, 0))

    def strip(self, index):
        return self.x + 0.15 + index * self.pitch

    def tap(self, index, y0, y1, upper="metal2"):
        """Vias from a source or drain strip up to a metal, over part of its height."""
        centre = self.strip(index)
        box("metal1", centre - 0.15, y0, centre + 0.15, y1)
        stack("metal1", upper, centre - 0.15, y0, centre + 0.15, y1)

    def extend(self, index, y0, y1):
        centre = self.strip(index)
        box("metal1", centre - 0.15, min(y0, self.y), centre + 0.15, max(y1, self.top))


def resistor(width, length, segments, x, y, ends="top"):
    """A folded rppd: straight kit segments side by side from x, bodies from y up, joined at alternate ends.
    Returns the head boxes of both ends."""
    cell = pcell("rppd", w=f"{width:g}u", l=f"{length:g}u", b=0)
    pitch = width + SEGMENT_GAP
    heads = []
    for index in range(segments):
        left = x + index * pitch
        place(cell, left, y)
        heads.append(((left + 0.02, y - 0.43, left + width - 0.02, y - 0.13),
                      (left + 0.02, y + length + 0.13, left + width - 0.02, y + length + 0.43)))
    start_side = 1 if ends == "top" else 0
    for index in range(segments - 1):
        side = (start_side + 1 + index) % 2
        a, b = heads[index][side], heads[index + 1][side]
        box("metal1", a[0], a[1], b[2], b[3])
    end_side = (start_side + segments) % 2
    return heads[0][start_side], heads[-1][end_side]


# capacitor array
def unit_origin(column, row):
    return column * PITCH, row * PITCH


rows = list(reversed(ARRAY))
kinds = {kind: [(c, r) for r, line in enumerate(rows) for c, k in enumerate(line) if k == kind] for kind in "123d"}
for kind, count in (("1", C1_UNITS), ("2", C2_UNITS), ("3", C3_UNITS)):
    if len(kinds[kind]) != count:
        sys.exit(f"ARRAY holds {len(kinds[kind])} units of C{kind}, not {count}")
    centre = [sum(p[i] for p in kinds[kind]) / count for i in (0, 1)]
    if centre != [(len(ARRAY[0]) - 1) / 2, (len(ARRAY) - 1) / 2]:
        sys.exit(f"C{kind} is not centred on the array")

unit = pcell("cmim", w=f"{UNIT:g}u", l=f"{UNIT:g}u")
for r, line in enumerate(rows):
    for c, kind in enumerate(line):
        place(unit, *unit_origin(c, r))
array_right = (len(ARRAY[0]) - 1) * PITCH + UNIT

# bottom plates: C1 on rail, the rest on vss and joined across the gaps
for r, line in enumerate(rows):
    for c, kind in enumerate(line):
        x, y = unit_origin(c, r)
        if c + 1 < len(line) and "1" not in (kind, line[c + 1]):
            box("metal5", x + UNIT, y + 3, x + PITCH, y + UNIT - 3)
        if r + 1 < len(rows) and "1" not in (kind, rows[r + 1][c]):
            box("metal5", x + 3, y + UNIT, x + UNIT - 3, y + PITCH)

# dummies' top plates joined, and tied to their bottom plates at the lower corners
for r, line in enumerate(rows):
    for c, kind in enumerate(line):
        x, y = unit_origin(c, r)
        if kind != "d":
            continue
        if c + 1 < len(line) and line[c + 1] == "d":
            box("topmetal1", x + UNIT - 1, y + 3.5, x + PITCH + 1, y + UNIT - 3.5)
        if r + 1 < len(rows) and rows[r + 1][c] == "d":
            box("topmetal1", x + 3.5, y + UNIT - 1, x + UNIT - 3.5, y + PITCH + 1)
for c in (0, len(ARRAY[0]) - 1):
    x, _ = unit_origin(c, 0)
    box("topmetal1", x + 3.5, -2.4, x + UNIT - 3.5, 1.0)
    box("metal5", x + 3.4, -2.5, x + UNIT - 3.4, 0)
    cuts("topvia1", x + 3.5, -2.4, x + UNIT - 3.5, -0.6)

# top plates: TopMetal2 stripes along each row, coupled and ATT in the lower slot and B in the upper,
# to spines beside the array; coupled's spine is TopMetal1, so that ATT's stripes cross it
if C1_PLATES not in (("att", "coupled"), ("coupled", "rail")):
    sys.exit(f"no layout for C1 between {C1_PLATES}")
COUPLED_SPINE = (-8.5, -4.5)
ATT_SPINE = (-15.0, -11.0)
B_SPINE = (array_right + 5.0, array_right + 9.0)
LOWER, UPPER = (2.5, 4.5), (8.35, 10.35)
BUS = (-6.0, -3.0)
top_plates = {"1": C1_PLATES[0], "2": "att", "3": "b"}
spine_tops = {"coupled": BUS[1], "att": BUS[1], "b": BUS[1]}
for r, line in enumerate(rows):
    y = r * PITCH
    if len({top_plates[k] for k in line if k in "12"}) > 1:
        sys.exit(f"row {r} holds top plates of coupled and ATT, whose stripes share a slot")
    for net, (s0, s1) in (("coupled", LOWER), ("att", LOWER), ("b", UPPER)):
        columns = [c for c, k in enumerate(line) if k != "d" and top_plates[k] == net]
        if not columns:
            continue
        for c in columns:
            via("topvia2", c * PITCH + 1.5, y + s0, c * PITCH + UNIT - 1.5, y + s1)
        if net == "coupled":
            box("topmetal2", COUPLED_SPINE[0], y + s0, columns[-1] * PITCH + UNIT - 1.5, y + s1)
            via("topvia2", COUPLED_SPINE[0], y + s0, COUPLED_SPINE[1], y + s1)
        elif net == "att":
            box("topmetal2", ATT_SPINE[0], y + s0, columns[-1] * PITCH + UNIT - 1.5, y + s1)
        else:
            box("topmetal2", columns[0] * PITCH + 1.5, y + s0, B_SPINE[1], y + s1)
        spine_tops[net] = max(spine_tops[net], y + s1)

# trims beside the array, ATT's on the left and B's on the right
trim_y = 2 * PITCH + (UNIT - C2_TRIM) / 2
trim_x = ATT_SPINE[0] - 6.0 - UNIT
place(pcell("cmim", w=f"{UNIT:g}u", l=f"{C2_TRIM:g}u"), trim_x, trim_y)
# the kit draws a short cap's top plate under TopMetal1's least width, so the plate is widened
box("topmetal1", trim_x + 0.125, trim_y + 0.125, ATT_SPINE[1], trim_y + C2_TRIM - 0.125)
via("topvia2", ATT_SPINE[0], trim_y + 0.125, ATT_SPINE[1], trim_y + C2_TRIM - 0.125)
box("metal5", trim_x + UNIT, trim_y - 0.6, 0, trim_y + C2_TRIM + 0.6)
spine_tops["att"] = max(spine_tops["att"], trim_y + C2_TRIM - 0.125)

trim_y = 2 * PITCH + (UNIT - C3_TRIM) / 2
trim_x = B_SPINE[1] + 6.0
place(pcell("cmim", w=f"{UNIT:g}u", l=f"{C3_TRIM:g}u"), trim_x, trim_y)
pad = (trim_y + C3_TRIM / 2 - 1.2, trim_y + C3_TRIM / 2 + 1.2)
box("topmetal1", B_SPINE[1] + 0.5, trim_y + 0.125, trim_x + UNIT - 0.125, trim_y + C3_TRIM - 0.125)
via("topvia2", B_SPINE[0], pad[0], B_SPINE[1] + 0.5, pad[1])
box("metal5", array_right, trim_y - 0.6, trim_x, trim_y + C3_TRIM + 0.6)

box("topmetal2", ATT_SPINE[0], BUS[0], ATT_SPINE[1], spine_tops["att"])
box("topmetal2", B_SPINE[0], BUS[0], B_SPINE[1], spine_tops["b"])
stack("metal3", "topmetal2", ATT_SPINE[0], BUS[0], ATT_SPINE[1], BUS[1])
stack("metal3", "topmetal2", B_SPINE[0], BUS[0], B_SPINE[1], BUS[1])

# C1's bottom plates out to the left on Metal4, which runs in the gaps between plates, since under the vss
# plates it added about 20 fF
bottom_rows = sorted({r for _, r in kinds["1"]})
track = (bottom_rows[0] * PITCH - GAP / 2 - 0.5, bottom_rows[0] * PITCH - GAP / 2 + 0.5)
track_x = ATT_SPINE[0] - 13.0
gaps = []
for c, r in kinds["1"]:
    x, y = unit_origin(c, r)
    via("via4", x + 3.5, y + 3, x + UNIT - 3.5, y + UNIT - 3)
    gap = x - GAP / 2 - 0.5 if c <= len(ARRAY[0]) // 2 else x + UNIT + GAP / 2 - 0.5
    box("metal4", min(gap, x + 3.5), y + 3, max(gap + 1.0, x + UNIT - 3.5), y + UNIT - 3)
    box("metal4", gap, track[0], gap + 1.0, y + UNIT - 3)
    gaps.append(gap)
box("metal4", track_x, track[0], max(gaps) + 1.0, track[1])

bus_left = ATT_SPINE[0]
if C1_PLATES[1] == "coupled":
    # input resistor at the end of the track, coupled above and the rail pin below
    rail_head, coupled_head = resistor(4.0, 1.3, 1, track_x - 5.0, track[1] - 3.5, ends="bottom")
    box("metal1", coupled_head[0], coupled_head[1], coupled_head[2], track[1])
    stack("metal1", "metal4", coupled_head[0], coupled_head[1], coupled_head[2], track[1])
    box("metal4", coupled_head[0], track[0], track_x + 1.0, track[1])
    label("rail", "metal1", rail_head[0], rail_head[1] - 1.0, rail_head[2], rail_head[3])
else:
    label("rail", "metal4", track_x, track[0], track_x + 3.0, track[1])
    # input resistor left of the spines: coupled below on TopMetal1, ATT above on the bus
    INPUT_X, INPUT_Y = ATT_SPINE[0] - 9.0, -12.0
    bus_left = INPUT_X
    COUPLED_RUN = (-14.7, -13.0)
    coupled_head, att_end = resistor(4.0, 1.3, 1, INPUT_X, INPUT_Y, ends="bottom")
    box("metal1", INPUT_X, COUPLED_RUN[0], INPUT_X + 4.0, coupled_head[3])
    stack("metal1", "topmetal1", INPUT_X, COUPLED_RUN[0], INPUT_X + 4.0, COUPLED_RUN[1])
    box("topmetal1", INPUT_X, COUPLED_RUN[0], COUPLED_SPINE[1], COUPLED_RUN[1])
    box("topmetal1", COUPLED_SPINE[0], COUPLED_RUN[0], COUPLED_SPINE[1], spine_tops["coupled"])
    via("via1", att_end[0], att_end[1], att_end[2], att_end[3])
    box("metal2", att_end[0], att_end[1], att_end[2], BUS[1])
    via("via2", att_end[0], BUS[0], att_end[2], BUS[1])

# rows of transistors below the array: nmos above, pmos in one NWell below, gates facing across a gap
N_ROW = -20.5
P_ROW = N_ROW - 5.0
PTAP_Y = -9.5
NTAP_Y = -37.5
ROW_LEFT, ROW_RIGHT = -1.5, 83.0
box("thickox", ROW_LEFT - 1.3, NTAP_Y - 1.3, ROW_RIGHT + 1.3, PTAP_Y + 1.6)
box("nwell", ROW_LEFT - 0.7, NTAP_Y - 0.7, ROW_RIGHT + 0.7, N_ROW - 2.0)
place(pcell("ptap1", w=f"{ROW_RIGHT - ROW_LEFT:g}u", l="1u"), ROW_LEFT, PTAP_Y)
place(pcell("ntap1", w=f"{ROW_RIGHT - ROW_LEFT:g}u", l="1u"), ROW_LEFT, NTAP_Y)
VSS_RAIL = (PTAP_Y + 0.08, PTAP_Y + 0.92)
VDDA_RAIL = (NTAP_Y + 0.08, NTAP_Y + 0.92)
ATT_BAR = (4.5, 8.5)
B_BAR = (10.5, 14.5)
GATEHIGH_TRACK = (-40.0, -39.5)
GATELOW_TRACK = (-41.5, -41.0)
GATEP_TRACK = (N_ROW - 1.8, N_ROW - 1.4)

# ATT and B from the spines along the bus, down bars over both switches to the bias resistors
box("metal3", bus_left, BUS[0], ATT_BAR[1], BUS[1])
box("metal3", B_BAR[0], BUS[0], B_SPINE[1], BUS[1])
label("att", "metal3", -3.0, BUS[0], 0.0, BUS[1])

# array's vss down to the substrate ties
x, _ = unit_origin(len(ARRAY[0]) // 2, 0)
box("metal5", x + 3.4, -2.6, x + UNIT - 3.4, 0)
stack("metal1", "metal5", x + 3.4, -2.6, x + UNIT - 3.4, -1.0)
box("metal1", x + 3.4, VSS_RAIL[0], x + UNIT - 3.4, -1.0)

# range switch, drains on ATT above sources on B
for kind, y, gate in (("nmosHV", N_ROW, "bottom"), ("pmosHV", P_ROW - 10.0, "top")):
    switch = Transistor(kind, 130, 0.45, 13, 4.0, y, gate)
    for index in range(switch.fingers + 1):
        span = (y + 0.4, y + 4.4) if index % 2 else (y + 5.6, y + 9.6)
        switch.tap(index, *span)
    box("metal2", switch.x, y + 5.6, switch.right, y + 9.6)
    box("metal2", switch.x, y + 0.4, switch.right, y + 4.4)
    via("via2", ATT_BAR[0], y + 5.6, ATT_BAR[1], y + 9.6)
    via("via2", B_BAR[0], y + 0.4, B_BAR[1], y + 4.4)
    if kind == "nmosHV":
        gaten = switch.gate
    else:
        gatep = switch.gate
box("metal3", ATT_BAR[0], -46.0, ATT_BAR[1], BUS[1])
box("metal3", B_BAR[0], -46.0, B_BAR[1], BUS[1])

# clamps beside the switch, gates and sources on the rails
clampn = Transistor("nmosHV", 4, 0.45, 1, 0.0, N_ROW, "bottom")
clampn.extend(0, clampn.gate[1], VSS_RAIL[1])
box("metal1", clampn.x, clampn.gate[1], clampn.gate[2], clampn.gate[3])
clampn.tap(1, N_ROW + 0.3, N_ROW + 3.7, "metal3")
box("metal3", clampn.strip(1) - 0.15, N_ROW + 0.3, ATT_BAR[0], N_ROW + 3.7)
clampp = Transistor("pmosHV", 4, 0.45, 1, 0.0, P_ROW - 4.0, "top")
clampp.extend(0, VDDA_RAIL[0], clampp.gate[3])
box("metal1", clampp.x, clampp.gate[1], clampp.gate[2], clampp.gate[3])
clampp.tap(1, P_ROW - 3.7, P_ROW - 0.3, "metal3")
box("metal3", clampp.strip(1) - 0.15, P_ROW - 3.7, ATT_BAR[0], P_ROW - 0.3)


def inverter(x, n_width, p_width, pad_y):
    """An nmos above a pmos with one gate across the gap, contacted on its left at pad_y; drains joined."""
    n = Transistor("nmosHV", n_width, 0.45, 1, x, N_ROW, None)
    p = Transistor("pmosHV", p_width, 0.45, 1, x, P_ROW - p_width, None)
    box("poly", x + 0.34, P_ROW + 0.18, x + 0.79, N_ROW - 0.18)
    box("poly", x - 0.75, pad_y - 0.2, x + 0.79, pad_y + 0.2)
    cuts("cont", x - 0.68, pad_y - 0.08, x - 0.52, pad_y + 0.08, margin=(0, 0))
    box("metal1", x - 0.78, pad_y - 0.18, x - 0.42, pad_y + 0.18)
    box("metal1", n.strip(1) - 0.15, P_ROW, n.strip(1) + 0.15, N_ROW)
    return n, p


# switch drivers: the second inverter drives gaten from gatep, the first gatep from sel
invn2, invp2 = inverter(20.0, 4, 8, GATEP_TRACK[0] + 0.2)
invn2.extend(0, N_ROW, VSS_RAIL[1])
box("metal1", gaten[2], gaten[1], invn2.strip(1) + 0.15, gaten[3])
invn1, invp1 = inverter(26.0, 4, 8, P_ROW + 1.7)
invp1.extend(0, VDDA_RAIL[0], invp1.top)

# gatep from the switch's gate to the second inverter's gate and the first inverter's drains
via("via1", gatep[2] - 0.3, gatep[1], gatep[2], gatep[3])
box("metal2", gatep[2] - 0.3, gatep[1], gatep[2], GATEP_TRACK[1])
box("metal2", gatep[2] - 0.3, GATEP_TRACK[0], invn1.strip(1) + 0.15, GATEP_TRACK[1])
via("via1", invn2.x - 0.78, GATEP_TRACK[0], invn2.x - 0.42, GATEP_TRACK[1])
via("via1", invn1.strip(1) - 0.15, GATEP_TRACK[0], invn1.strip(1) + 0.15, GATEP_TRACK[1])

# gate rails: gatehigh on a Metal3 track and gatelow on a Metal4 track below the pmos row; the hold
# capacitors' gates are on the rails and their channels on the supplies
sink = Transistor("nmosHV", 2, 1.0, 1, 32.0, N_ROW, "bottom")
holdhigh = Transistor("nmosHV", 20, 20.0, 2, 38.0, N_ROW, "bottom")
holdlow = Transistor("pmosHV", 20, 20.0, 2, 41.0, P_ROW - 10.0, "top")
for index in range(3):
    holdhigh.extend(index, N_ROW, VSS_RAIL[1])
    holdlow.extend(index, VDDA_RAIL[0], holdlow.top)


def strip_tap(transistor, index, y0, y1):
    centre = transistor.strip(index)
    return centre - 0.15, y0, centre + 0.15, y1


def gate_tap(transistor, x):
    return x, transistor.gate[1], x + 1.0, transistor.gate[3]


gatehigh_taps = [strip_tap(invp2, 0, P_ROW - 7.7, P_ROW - 0.3), strip_tap(sink, 0, N_ROW + 0.2, N_ROW + 1.8),
                 gate_tap(holdhigh, 56.0)]
gatelow_taps = [strip_tap(invn1, 0, N_ROW + 0.3, N_ROW + 3.7), strip_tap(sink, 1, N_ROW + 0.2, N_ROW + 1.8),
                gate_tap(holdlow, 66.0)]
for taps, metal, track in ((gatehigh_taps, "metal3", GATEHIGH_TRACK), (gatelow_taps, "metal4", GATELOW_TRACK)):
    for x0, y0, x1, y1 in taps:
        box("metal1", x0, y0, x1, y1)
        stack("metal1", metal, x0, y0, x1, y1)
        box(metal, x0, track[0], x1, y1)

# gate rail resistors at the right, each from its rail's track at the bottom to its supply at the top
GATE_LENGTH = 190.0 / GATE_SEGMENTS
GATE_RESISTOR_Y = PTAP_Y - 1.5 - GATE_LENGTH
gatehigh_start, gatehigh_end = resistor(0.5, GATE_LENGTH, GATE_SEGMENTS, 86.0, GATE_RESISTOR_Y, ends="bottom")
gatelow_start, gatelow_end = resistor(0.5, GATE_LENGTH, GATE_SEGMENTS, 92.0, GATE_RESISTOR_Y, ends="bottom")
box("metal3", gatehigh_taps[0][0], GATEHIGH_TRACK[0], gatehigh_start[2], GATEHIGH_TRACK[1])
gatehigh_start = (gatehigh_start[0], gatehigh_start[1] - 0.3, gatehigh_start[2], gatehigh_start[3])
box("metal1", *gatehigh_start)
stack("metal1", "metal3", *gatehigh_start)
box("metal3", gatehigh_start[0], gatehigh_start[1], gatehigh_start[2], GATEHIGH_TRACK[1])
box("metal4", gatelow_taps[0][0], GATELOW_TRACK[0], gatelow_start[2], GATELOW_TRACK[1])
gatelow_start = (gatelow_start[0], gatelow_start[1] - 0.3, gatelow_start[2], gatelow_start[3])
box("metal1", *gatelow_start)
stack("metal1", "metal4", *gatelow_start)
box("metal4", gatelow_start[0], gatelow_start[1], gatelow_start[2], GATELOW_TRACK[1])
box("metal1", ROW_RIGHT - 1.0, VSS_RAIL[0], gatelow_end[2], VSS_RAIL[1])
box("metal1", gatelow_end[0], gatelow_end[1], gatelow_end[2], VSS_RAIL[1])
via("via1", ROW_RIGHT - 1.0, VDDA_RAIL[0], ROW_RIGHT - 0.4, VDDA_RAIL[1])
box("metal2", ROW_RIGHT - 1.0, VDDA_RAIL[0], ROW_RIGHT - 0.4, gatehigh_end[3])
box("metal2", ROW_RIGHT - 1.0, gatehigh_end[1], gatehigh_end[2], gatehigh_end[3])
via("via1", gatehigh_end[0], gatehigh_end[1], gatehigh_end[2], gatehigh_end[3])

# bias resistors below the bars: ATT, bias, VMID, keep, B
BIAS_LENGTH = 150.0 / BIAS_SEGMENTS
BIAS_TOP = -46.5
BIAS_Y = BIAS_TOP - BIAS_LENGTH
BIAS_X = 3.0
att_head, vmid_head = resistor(1.0, BIAS_LENGTH, BIAS_SEGMENTS, BIAS_X, BIAS_Y)
keep_x = BIAS_X + BIAS_SEGMENTS * (1.0 + SEGMENT_GAP)
vmid_keep, b_head = resistor(1.0, BIAS_LENGTH, BIAS_SEGMENTS, keep_x, BIAS_Y)
for head, bar in ((att_head, ATT_BAR), (b_head, B_BAR)):
    stack("metal1", "metal3", *head)
    box("metal3", min(head[0], bar[0]), head[1], max(head[2], bar[1]), BIAS_TOP + 0.8)
box("metal1", vmid_head[0], vmid_head[1], vmid_keep[2], vmid_keep[3])
via("via1", vmid_head[0], vmid_head[1], vmid_keep[2], vmid_keep[3])
box("metal2", vmid_head[0], BIAS_Y - 3.0, vmid_keep[2], vmid_head[3])

# ports at the bottom edge
PIN_Y = BIAS_Y - 3.0
label("vmid", "metal2", vmid_head[0], PIN_Y, vmid_keep[2], PIN_Y + 1.0)
box("metal2", invn1.x - 0.78, PIN_Y, invn1.x - 0.42, P_ROW + 1.7)
via("via1", invn1.x - 0.78, P_ROW + 1.52, invn1.x - 0.42, P_ROW + 1.88)
label("sel", "metal2", invn1.x - 1.1, PIN_Y, invn1.x - 0.1, PIN_Y + 1.0)
via("via1", sink.gate[0], sink.gate[1], sink.gate[2], sink.gate[3])
box("metal2", sink.gate[0], PIN_Y, sink.gate[2], sink.gate[3])
label("vbn", "metal2", sink.gate[0], PIN_Y, sink.gate[2], PIN_Y + 1.0)
label("vdda", "metal1", ROW_LEFT, VDDA_RAIL[0], ROW_LEFT + 1.0, VDDA_RAIL[1])
label("vss", "metal1", ROW_LEFT, VSS_RAIL[0], ROW_LEFT + 1.0, VSS_RAIL[1])

# layout/plot_att.py draws doc/att_layout.png from this GDS
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(str(OUTPUT))
