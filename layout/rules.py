import math
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

# booleans run on a grid ten times finer than the 1 nm drawing grid
PRECISION = 1e-4
GRID = 1e-3
# largest gap between a round growth and its true circle
SAGITTA = 2e-4

LU_B_LIMIT = 20.0
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)


@dataclass(frozen=True)
class WideRule:
    name: str
    metal: str
    layer: tuple
    width: float
    run: float
    space: float


WIDE_RULES = (
    WideRule("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    WideRule("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
    *(
        rule
        for number, layer in ((2, 10), (3, 30), (4, 50), (5, 67))
        for rule in (
            WideRule(f"M{number}.e", f"Metal{number}", (layer, 0), 0.39, 1.0, 0.24),
            WideRule(f"M{number}.f", f"Metal{number}", (layer, 0), 10.0, 10.0, 0.6),
        )
    ),
    WideRule("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
)


class LayoutError(Exception):
    pass


@dataclass
class Finding:
    rule: str
    passed: bool
    text: str
    figure: float | None = None
    count: int = 0
    where: tuple | None = None


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError("no such file")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except OSError as error:
        raise LayoutError(f"cannot read GDS ({error})") from error
    if not library.cells:
        raise LayoutError("no cell")
    # klayout keeps pcell parameters in a cell of its own
    tops = [cell for cell in library.top_level() if cell.name != "$$$CONTEXT_INFO$$$"]
    if not tops:
        raise LayoutError("no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LayoutError(f"{len(tops)} top cells ({names}), cannot tell which is the block")
    top = tops[0]
    polygons = top.get_polygons(apply_repetitions=True, include_paths=True)
    if not polygons:
        raise LayoutError(f"top cell {top.name} holds no shape")
    layers = {}
    for polygon in polygons:
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return layers


def boolean(first, second, operation):
    return gdstk.boolean(first, second, operation, precision=PRECISION)


def grow(polygons, radius):
    if radius <= 0:
        return boolean(polygons, [], "or")
    points = max(64, math.ceil(math.pi * math.sqrt(radius / (2 * SAGITTA))))
    return gdstk.offset(polygons, radius, join="round", tolerance=points, precision=PRECISION, use_union=True)


def extent(polygons):
    points = np.concatenate([polygon.points for polygon in polygons])
    return points.min(axis=0), points.max(axis=0)


def centre(polygons):
    low, high = extent(polygons[:1])
    return (round((low[0] + high[0]) / 2, 3), round((low[1] + high[1]) / 2, 3))


def spot(where):
    return f"({where[0]:.3f}, {where[1]:.3f})"


def latchup(layers):
    """LU.b on the layers of the kit's deck (ihp-sg13g2.drc and 7_2_latchup.drc).

    PWell is everywhere outside NWell, PWell block and the 1 nm rim of DigiSub. N+ Activ is Activ
    outside pSD and nSD block, a substrate tie is Activ inside pSD, and both count only in PWell.
    The figure is the largest Euclidean distance from any point of N+ Activ to its nearest tie,
    found by bisection on round growths of the ties. The kit's deck flags only an N+ shape that
    no grown tie reaches at all; this measure holds every part of the shape to the limit.
    """
    def get(key):
        return layers.get(key, [])

    digisub = get(DIGISUB)
    shrunk = gdstk.offset(digisub, -GRID, join="miter", precision=PRECISION, use_union=True)
    rim = boolean(digisub, shrunk, "not")
    outside = get(NWELL) + get(PWELL_BLOCK) + rim
    n_activ = boolean(get(ACTIV), get(PSD) + get(NSD_BLOCK), "not")
    n_plus = boolean(n_activ, outside, "not")
    ties = boolean(boolean(get(ACTIV), get(PSD), "and"), outside, "not")
    if not n_plus:
        return Finding("LU.b", True, "no N+ Activ outside NWell")
    if not ties:
        where = centre(n_plus)
        return Finding("LU.b", False, f"N+ Activ at {spot(where)} and no substrate tie", where=where)

    # each n+ area is bisected against the ties that can be its nearest, largest bound first
    tie_boxes = np.array([np.ravel(tie.bounding_box()) for tie in ties])
    tie_points = np.array([tie.points[0] for tie in ties])
    areas = []
    for area in n_plus:
        corners = area.points
        bound = float(np.min(np.max(np.hypot(*(corners[:, None, :] - tie_points[None, :, :]).T), axis=1)))
        (left, bottom), (right, top) = area.bounding_box()
        dx = np.maximum(0.0, np.maximum(tie_boxes[:, 0] - right, left - tie_boxes[:, 2]))
        dy = np.maximum(0.0, np.maximum(tie_boxes[:, 1] - top, bottom - tie_boxes[:, 3]))
        candidates = [ties[index] for index in np.flatnonzero(np.hypot(dx, dy) <= bound + GRID)]
        areas.append((bound, area, candidates))
    areas.sort(key=lambda entry: -entry[0])

    worst, rest = 0.0, None
    for bound, area, candidates in areas:
        if bound <= worst:
            continue

        def uncovered(radius):
            return boolean([area], grow(candidates, radius), "not")

        low, high = worst, bound + GRID
        found = uncovered(low)
        if not found:
            continue
        if uncovered(high):
            raise LayoutError("ties grown past their farthest point still leave N+ Activ uncovered")
        while high - low > PRECISION:
            middle = (low + high) / 2
            left_over = uncovered(middle)
            if left_over:
                low, found = middle, left_over
            else:
                high = middle
        worst, rest = high, found
    if rest is None:
        rest = n_plus
    where = centre(rest)
    passed = worst <= LU_B_LIMIT + GRID / 2
    text = f"worst {worst:.3f} um from N+ Activ to a substrate tie at {spot(where)}, limit {LU_B_LIMIT:g} um"
    return Finding("LU.b", passed, text, figure=round(worst, 3), where=where)


def outward_edges(points):
    """Each edge of a ring with its outward unit normal, for either winding."""
    following = np.roll(points, -1, axis=0)
    twice_area = np.sum(points[:, 0] * following[:, 1] - following[:, 0] * points[:, 1])
    sense = 1.0 if twice_area > 0 else -1.0
    for start, end in zip(points, following):
        step = end - start
        length = math.hypot(*step)
        if length < GRID / 2:
            continue
        yield start, end, sense * np.array([step[1], -step[0]]) / length


def manhattan(polygons, metal):
    for polygon in polygons:
        points = polygon.points
        step = np.roll(points, -1, axis=0) - points
        slanted = (np.abs(step[:, 0]) > 1e-9) & (np.abs(step[:, 1]) > 1e-9)
        if slanted.any():
            where = points[np.argmax(slanted)]
            raise LayoutError(
                f"cannot evaluate, {metal} has an edge that is not Manhattan at {spot(where)}"
            )


def facing(pieces, along, across, line, sense, span):
    """Runs of metal seen straight out from an edge, as (first, last, gap) along the edge.

    The first parallel edge met along each ray is the nearest surface of metal, and metal that
    starts on the edge itself blocks the view there.
    """
    surfaces = []
    for piece in pieces:
        points = piece.points
        following = np.roll(points, -1, axis=0)
        for start, end in zip(points, following):
            if abs(start[across] - end[across]) < GRID / 2 and abs(start[along] - end[along]) > GRID / 2:
                low, high = sorted((start[along], end[along]))
                surfaces.append((low, high, (start[across] - line) * sense))
    cuts = sorted({*span, *(low for low, _, _ in surfaces), *(high for _, high, _ in surfaces)})
    runs = []
    for low, high in zip(cuts, cuts[1:]):
        if high - low < GRID / 2 or low < span[0] or high > span[1]:
            continue
        middle = (low + high) / 2
        seen = [gap for first, last, gap in surfaces if first < middle < last]
        gap = round(min(seen), 4) if seen else None
        if gap is not None and gap < GRID / 2:
            gap = None
        if runs and runs[-1][2] == gap and abs(runs[-1][1] - low) < GRID / 2:
            runs[-1][1] = high
        else:
            runs.append([low, high, gap])
    return [(first, last, gap) for first, last, gap in runs if gap is not None]


def wide_spacing(layers, rule):
    """Space beside the wide part of a metal layer.

    Width: the wide part is what survives an opening (erosion, then dilation) by a square as wide
    as the threshold, so a line exactly as wide as the threshold is not wide. Run: each edge of the
    wide part looks straight out over a band as deep as the required space, and the first metal
    met on each ray faces it (another line, or the far side of a notch in the same shape). Metal
    hidden behind nearer metal faces nothing, and neither does the part of the edge where metal
    of the line itself goes on outward. The run is the length of a facing edge projected on the
    wide edge. A gap whose run is longer than the run threshold is a violation, and a gap seen
    from both of its lines counts once. This is exact on Manhattan layouts, and a slanted edge on
    the layer stops the measurement.
    """
    shapes = layers.get(rule.layer, [])
    headline = f"beside {rule.metal} wider than {rule.width:g} um over a run above {rule.run:g} um"
    if not shapes:
        return Finding(rule.name, True, f"no {rule.metal}")
    manhattan(shapes, rule.metal)
    metal = boolean(shapes, [], "or")
    half = rule.width / 2
    # the union inside offset keeps holes whole, where an eroded keyhole would open a groove
    eroded = gdstk.offset(shapes, -half, join="miter", precision=PRECISION, use_union=True)
    wide = gdstk.offset(eroded, half, join="miter", precision=PRECISION, use_union=True)
    if not wide:
        return Finding(rule.name, True, f"no {rule.metal} wider than {rule.width:g} um")
    boxes = np.array([np.ravel(polygon.bounding_box()) for polygon in metal])

    gaps = []
    for polygon in wide:
        for start, end, normal in outward_edges(polygon.points):
            corners = np.array([start, end, start + rule.space * normal, end + rule.space * normal])
            low, high = corners.min(axis=0), corners.max(axis=0)
            near = (boxes[:, 0] < high[0]) & (boxes[:, 2] > low[0]) & (boxes[:, 1] < high[1]) & (boxes[:, 3] > low[1])
            if not near.any():
                continue
            band = gdstk.rectangle(tuple(low), tuple(high))
            pieces = boolean(band, [metal[index] for index in np.flatnonzero(near)], "and")
            along = 0 if abs(normal[0]) < 0.5 else 1
            across = 1 - along
            line, sense = start[across], normal[across]
            span = (low[along], high[along])
            for first, last, gap in facing(pieces, along, across, line, sense, span):
                if gap > rule.space - GRID / 2 or last - first <= rule.run + GRID / 2:
                    continue
                mark = np.zeros((2, 2))
                mark[:, along] = (first, last)
                mark[:, across] = sorted((line, line + sense * gap))
                gaps.append((gap, gdstk.rectangle(tuple(mark[0]), tuple(mark[1]))))

    violations = []
    if gaps:
        sizes = np.array([gap for gap, _ in gaps])
        marks = np.array([np.ravel(mark.bounding_box()) for _, mark in gaps])
        for merged in boolean([mark for _, mark in gaps], [], "or"):
            low, high = extent([merged])
            inside = np.all(marks[:, :2] >= low - GRID, axis=1) & np.all(marks[:, 2:] <= high + GRID, axis=1)
            violations.append((round(float(sizes[inside].min()), 3), centre([merged])))
    violations.sort(key=lambda violation: (violation[0], violation[1][1], violation[1][0]))
    count = len(violations)
    text = f"{count} spaces under {rule.space:g} um {headline}"
    if not violations:
        return Finding(rule.name, True, text)
    gap, where = violations[0]
    text += f", worst {gap:.3f} um at {spot(where)}"
    return Finding(rule.name, False, text, figure=gap, count=count, where=where)


def check(path):
    try:
        layers = load(path)
    except LayoutError as error:
        return [Finding("layout", False, str(error))]
    findings = []
    for measure, arguments in [(latchup, ())] + [(wide_spacing, (rule,)) for rule in WIDE_RULES]:
        try:
            findings.append(measure(layers, *arguments))
        except LayoutError as error:
            name = arguments[0].name if arguments else "LU.b"
            findings.append(Finding(name, False, str(error)))
    return findings


def main(arguments):
    if not arguments:
        print("usage: rules.py FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2
    failed = False
    for path in arguments:
        for finding in check(path):
            verdict = "pass" if finding.passed else "FAIL"
            print(f"{finding.rule} {path}: {finding.text}: {verdict}")
            failed |= not finding.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
