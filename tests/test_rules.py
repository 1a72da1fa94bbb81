import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

ACTIV, PSD, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (31, 0), (46, 21)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def rectangles(boxes):
    return [gdstk.rectangle(corner, opposite, layer=layer, datatype=datatype) for (layer, datatype), corner, opposite in boxes]


def draw(path, boxes):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.new_cell("TOP").add(*rectangles(boxes))
    library.write_gds(str(path))
    return path


def finding(tmp_path, boxes, name):
    return {found.rule: found for found in rules.check(draw(tmp_path / "case.gds", boxes))}[name]


def run(*paths):
    return subprocess.run(
        [sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, paths)], capture_output=True, text=True
    )


# the n+ activ is a 2 um square, so the distance from its far side sets the worst
def n_plus(x=0.0, y=0.0, size=2.0):
    return [(ACTIV, (x, y), (x + size, y + size))]


def tie(x, y=0.0, size=2.0):
    return [(ACTIV, (x, y), (x + size, y + size)), (PSD, (x - 0.2, y - 0.2), (x + size + 0.2, y + size + 0.2))]


def test_lu_b_passes_at_19_um(tmp_path):
    result = finding(tmp_path, n_plus() + tie(19.0), "LU.b")
    assert result.passed
    assert result.figure == pytest.approx(19.0, abs=0.002)


def test_lu_b_fails_at_21_um(tmp_path):
    result = finding(tmp_path, n_plus() + tie(21.0), "LU.b")
    assert not result.passed
    assert result.figure == pytest.approx(21.0, abs=0.002)
    assert result.where[0] < 0.01


def test_lu_b_distance_is_euclidean(tmp_path):
    # 15 um apart in x and in y, 21.2 um on the diagonal
    result = finding(tmp_path, n_plus() + tie(15.0, 15.0), "LU.b")
    assert not result.passed
    assert result.figure == pytest.approx(15.0 * 2**0.5, abs=0.002)


def test_lu_b_holds_every_part_of_a_long_strip(tmp_path):
    # the near end is 1 um from the tie, the far end 31 um
    strip = [(ACTIV, (-30.0, 0.0), (0.0, 2.0))]
    result = finding(tmp_path, strip + tie(1.0), "LU.b")
    assert not result.passed
    assert result.figure == pytest.approx(31.0, abs=0.002)
    assert result.where[0] < -29.9


def test_lu_b_ignores_n_plus_in_nwell(tmp_path):
    far = n_plus(100.0) + [(NWELL, (98.0, -2.0), (104.0, 4.0))]
    result = finding(tmp_path, n_plus() + tie(5.0) + far, "LU.b")
    assert result.passed
    assert result.figure == pytest.approx(5.0, abs=0.002)


def test_lu_b_ignores_n_plus_under_pwell_block(tmp_path):
    far = n_plus(100.0) + [(PWELL_BLOCK, (98.0, -2.0), (104.0, 4.0))]
    result = finding(tmp_path, n_plus() + tie(5.0) + far, "LU.b")
    assert result.passed


def test_lu_b_tie_in_nwell_does_not_count(tmp_path):
    in_well = tie(5.0) + [(NWELL, (4.0, -1.0), (8.0, 3.0))]
    result = finding(tmp_path, n_plus() + in_well + tie(32.0), "LU.b")
    assert not result.passed
    assert result.figure == pytest.approx(32.0, abs=0.002)


def test_lu_b_no_n_plus_passes_and_says_so(tmp_path):
    result = finding(tmp_path, tie(0.0) + [(METAL1, (0, 0), (1, 1))], "LU.b")
    assert result.passed
    assert "no N+" in result.text


def test_lu_b_n_plus_without_tie_fails(tmp_path):
    result = finding(tmp_path, n_plus(), "LU.b")
    assert not result.passed
    assert "no substrate tie" in result.text


@pytest.mark.parametrize("low, high", [(22.0, 25.0), (25.0, 22.0)])
def test_lu_b_worst_of_two(tmp_path, low, high):
    # one area at y = 0 and one at y = 200, each with its own tie
    boxes = n_plus(0.0, 0.0) + tie(low, 0.0) + n_plus(0.0, 200.0) + tie(high, 200.0)
    result = finding(tmp_path, boxes, "LU.b")
    assert not result.passed
    assert result.figure == pytest.approx(25.0, abs=0.002)
    assert (result.where[1] > 199.0) == (high > low)


def pair(layer, width, space, length, other_width=0.16, shift=0.0):
    """A wide line along x and a second line above it, `space` apart, the second shifted by `shift`."""
    return [
        (layer, (0.0, 0.0), (length, width)),
        (layer, (shift, width + space), (shift + length, width + space + other_width)),
    ]


@pytest.mark.parametrize(
    "width, space, length, shift, passed",
    [
        (0.5, 0.20, 2.0, 0.0, False),
        (0.5, 0.23, 2.0, 0.0, True),
        (0.5, 0.22, 2.0, 0.0, True),
        (0.5, 0.20, 0.8, 0.0, True),
        (0.5, 0.20, 1.0, 0.0, True),
        (0.5, 0.20, 1.2, 0.0, False),
        (0.5, 0.20, 2.0, 1.2, True),
        (0.5, 0.20, 2.0, 0.9, False),
        (0.28, 0.20, 2.0, 0.0, True),
        (0.30, 0.20, 2.0, 0.0, True),
        (0.31, 0.20, 2.0, 0.0, False),
    ],
)
def test_metal1_wide_space(tmp_path, width, space, length, shift, passed):
    result = finding(tmp_path, pair(METAL1, width, space, length, shift=shift), "M1.e")
    assert result.passed == passed
    if not passed:
        assert result.count == 1
        assert result.figure == pytest.approx(space, abs=1e-6)
        assert result.where[1] == pytest.approx(width + space / 2, abs=1e-3)


def test_metal1_rule_leaves_other_layers(tmp_path):
    boxes = pair(METAL2, 0.5, 0.20, 2.0)
    assert finding(tmp_path, boxes, "M1.e").passed
    assert not finding(tmp_path, boxes, "M2.e").passed


def test_two_wide_lines_count_once(tmp_path):
    result = finding(tmp_path, pair(METAL1, 0.5, 0.20, 2.0, other_width=0.5), "M1.e")
    assert result.count == 1


def test_notch_in_one_shape_counts(tmp_path):
    # a U whose arms are 0.5 wide and 0.2 apart over 3 um
    u_shape = [(METAL1, (0.0, 0.0), (1.2, 0.5)), (METAL1, (0.0, 0.0), (0.5, 3.5)), (METAL1, (0.7, 0.0), (1.2, 3.5))]
    result = finding(tmp_path, u_shape, "M1.e")
    assert not result.passed
    assert result.figure == pytest.approx(0.2, abs=1e-6)


def test_island_in_a_wide_ring(tmp_path):
    # a ring 3 um wide drawn as one shape with a hole, an island 0.2 um inside it on all four sides
    library = gdstk.Library()
    cell = library.new_cell("TOP")
    cell.add(*gdstk.boolean(gdstk.rectangle((0, 0), (10, 10)), gdstk.rectangle((3, 3), (7, 7)), "not", layer=8))
    cell.add(gdstk.rectangle((3.2, 3.2), (6.8, 6.8), layer=8))
    library.write_gds(str(tmp_path / "ring.gds"))
    result = {found.rule: found for found in rules.check(tmp_path / "ring.gds")}["M1.e"]
    assert result.count == 4
    assert result.figure == pytest.approx(0.2, abs=1e-6)


def test_narrow_branch_of_wide_line_is_its_own(tmp_path):
    # a narrow stub rising from the wide line does not face it
    boxes = [(METAL1, (0.0, 0.0), (3.0, 0.5)), (METAL1, (1.0, 0.5), (1.16, 2.5))]
    assert finding(tmp_path, boxes, "M1.e").passed


def test_branch_that_bends_back_over_the_line_counts(tmp_path):
    # the stub turns along the wide line 0.1 um above it for 1.84 um
    boxes = [(METAL1, (0.0, 0.0), (3.0, 0.5)), (METAL1, (1.0, 0.5), (1.16, 0.76)), (METAL1, (1.0, 0.6), (4.0, 0.76))]
    result = finding(tmp_path, boxes, "M1.e")
    assert not result.passed
    assert result.figure == pytest.approx(0.1, abs=1e-6)


@pytest.mark.parametrize("stub, passed", [(0.95, True), (0.2, False)])
def test_stub_of_the_wide_line_splits_the_run(tmp_path, stub, passed):
    # a stub 0.1 um tall under a line 0.2 um above the wide one
    boxes = pair(METAL1, 0.5, 0.2, 2.0) + [(METAL1, (stub, 0.5), (stub + 0.16, 0.6))]
    result = finding(tmp_path, boxes, "M1.e")
    assert result.passed == passed
    if not passed:
        assert result.figure == pytest.approx(0.2, abs=1e-6)
        assert result.where[0] == pytest.approx((stub + 2.16) / 2, abs=1e-3)


@pytest.mark.parametrize("near, passed", [(True, True), (False, False)])
def test_line_behind_a_nearer_line_is_hidden(tmp_path, near, passed):
    # a far line 4.5 um out over 120 um, of which a near line 0.5 um out hides the middle 40 um
    boxes = [(TOPMETAL2, (0.0, 0.0), (120.0, 6.0)), (TOPMETAL2, (0.0, 10.5), (120.0, 12.5))]
    if near:
        boxes.append((TOPMETAL2, (40.0, 6.5), (80.0, 8.5)))
    result = finding(tmp_path, boxes, "TM2.bR")
    assert result.passed == passed


def test_metal_behind_the_facing_line_does_not_split_its_run(tmp_path):
    # a 2 um piece behind the facing line, in the band but hidden, with 44 um of run on either side
    boxes = [(TOPMETAL2, (0.0, 0.0), (90.0, 6.0)), (TOPMETAL2, (0.0, 7.0), (90.0, 9.0)), (TOPMETAL2, (44.0, 10.0), (46.0, 12.0))]
    result = finding(tmp_path, boxes, "TM2.bR")
    assert not result.passed
    assert result.figure == pytest.approx(1.0, abs=1e-6)
    assert result.where[0] == pytest.approx(45.0, abs=1e-3)


@pytest.mark.parametrize(
    "width, space, passed",
    [(0.40, 0.23, False), (0.40, 0.24, True), (0.39, 0.23, True), (0.38, 0.23, True)],
)
def test_metal3_threshold_both_sides(tmp_path, width, space, passed):
    result = finding(tmp_path, pair(METAL3, width, space, 2.0, other_width=0.2), "M3.e")
    assert result.passed == passed


@pytest.mark.parametrize(
    "width, space, length, passed_e, passed_f",
    [
        (10.5, 0.50, 12.0, True, False),
        (10.5, 0.61, 12.0, True, True),
        (10.5, 0.50, 9.0, True, True),
        (9.9, 0.50, 12.0, True, True),
    ],
)
def test_metal2_very_wide(tmp_path, width, space, length, passed_e, passed_f):
    boxes = pair(METAL2, width, space, length, other_width=0.2)
    assert finding(tmp_path, boxes, "M2.e").passed == passed_e
    result = finding(tmp_path, boxes, "M2.f")
    assert result.passed == passed_f
    if not passed_f:
        assert result.figure == pytest.approx(space, abs=1e-6)


def test_metal1_very_wide(tmp_path):
    assert not finding(tmp_path, pair(METAL1, 10.5, 0.50, 12.0), "M1.f").passed
    assert finding(tmp_path, pair(METAL1, 10.5, 0.61, 12.0), "M1.f").passed


@pytest.mark.parametrize(
    "width, space, length, passed",
    [(6.0, 4.9, 60.0, False), (6.0, 5.0, 60.0, True), (6.0, 4.9, 40.0, True), (4.9, 4.9, 60.0, True)],
)
def test_topmetal2(tmp_path, width, space, length, passed):
    result = finding(tmp_path, pair(TOPMETAL2, width, space, length, other_width=2.0), "TM2.bR")
    assert result.passed == passed


@pytest.mark.parametrize("lower, upper", [(0.19, 0.15), (0.15, 0.19)])
def test_wide_space_worst_of_two(tmp_path, lower, upper):
    first = pair(METAL1, 0.5, lower, 2.0)
    second = [(layer, (x0, y0 + 20.0), (x1, y1 + 20.0)) for layer, (x0, y0), (x1, y1) in pair(METAL1, 0.5, upper, 2.0)]
    result = finding(tmp_path, first + second, "M1.e")
    assert result.count == 2
    assert result.figure == pytest.approx(0.15, abs=1e-6)
    assert (result.where[1] > 20.0) == (upper < lower)


def test_slanted_metal_cannot_be_evaluated(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("TOP")
    cell.add(gdstk.Polygon([(0, 0), (2, 0), (2.5, 1), (0, 1)], layer=8, datatype=0))
    library.write_gds(str(tmp_path / "slant.gds"))
    result = {found.rule: found for found in rules.check(tmp_path / "slant.gds")}["M1.e"]
    assert not result.passed
    assert "not Manhattan" in result.text
    assert run(tmp_path / "slant.gds").returncode != 0


def test_references_are_flattened(tmp_path):
    library = gdstk.Library()
    line = library.new_cell("LINE")
    line.add(gdstk.rectangle((0, 0), (2, 0.5), layer=8))
    top = library.new_cell("TOP")
    top.add(gdstk.Reference(line), gdstk.Reference(line, (0, 0.7)))
    library.write_gds(str(tmp_path / "ref.gds"))
    result = {found.rule: found for found in rules.check(tmp_path / "ref.gds")}["M1.e"]
    assert not result.passed


def test_command_line_clean_and_failing(tmp_path):
    clean = draw(tmp_path / "clean.gds", n_plus() + tie(5.0) + pair(METAL1, 0.5, 0.3, 2.0))
    bad = draw(tmp_path / "bad.gds", n_plus() + tie(5.0) + pair(METAL1, 0.5, 0.2, 2.0))
    done = run(clean)
    assert done.returncode == 0, done.stdout + done.stderr
    assert len(done.stdout.splitlines()) == 1 + len(rules.WIDE_RULES)
    done = run(clean, bad)
    assert done.returncode == 1
    assert len(done.stdout.splitlines()) == 2 * (1 + len(rules.WIDE_RULES))
    assert f"M1.e {bad}: 1 spaces" in done.stdout


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "absent.gds")
    assert done.returncode != 0
    assert "no such file" in done.stdout


def test_garbled_file_fails(tmp_path):
    clean = draw(tmp_path / "clean.gds", n_plus() + tie(5.0)).read_bytes()
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(clean[: len(clean) // 2])
    done = run(garbled)
    assert done.returncode != 0
    assert "cannot read" in done.stdout
    text = tmp_path / "text.gds"
    text.write_text("not a stream file\n")
    assert run(text).returncode != 0


def test_empty_cell_fails(tmp_path):
    done = run(draw(tmp_path / "empty.gds", []))
    assert done.returncode != 0
    assert "holds no shape" in done.stdout


def test_library_without_cell_fails(tmp_path):
    gdstk.Library().write_gds(str(tmp_path / "none.gds"))
    done = run(tmp_path / "none.gds")
    assert done.returncode != 0
    assert "no cell" in done.stdout


def test_two_top_cells_fail(tmp_path):
    library = gdstk.Library()
    for name in ("ONE", "TWO"):
        library.new_cell(name).add(gdstk.rectangle((0, 0), (1, 1)))
    library.write_gds(str(tmp_path / "two.gds"))
    assert run(tmp_path / "two.gds").returncode != 0


def test_klayout_context_cell_is_not_a_top_cell(tmp_path):
    library = gdstk.Library()
    library.new_cell("$$$CONTEXT_INFO$$$")
    library.new_cell("TOP").add(*rectangles(n_plus() + tie(5.0)))
    library.write_gds(str(tmp_path / "context.gds"))
    assert run(tmp_path / "context.gds").returncode == 0


def test_library_with_only_a_context_cell_fails(tmp_path):
    library = gdstk.Library()
    library.new_cell("$$$CONTEXT_INFO$$$").add(gdstk.rectangle((0, 0), (1, 1)))
    library.write_gds(str(tmp_path / "context.gds"))
    done = run(tmp_path / "context.gds")
    assert done.returncode != 0
    assert "no top cell" in done.stdout


def test_no_argument_fails():
    assert run().returncode != 0


def test_lu_b_passes_at_the_limit(tmp_path):
    result = finding(tmp_path, n_plus() + tie(20.0), "LU.b")
    assert result.passed
    assert result.figure == pytest.approx(20.0, abs=0.002)
