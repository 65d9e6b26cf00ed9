import random
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lm import kit_rules  # noqa: E402
from lm.geometry import (ACTIV, METAL1, METAL2, METAL5, NWELL, PSD, TOPMETAL2,  # noqa: E402
                         LayoutError)


# LAYOUT BUILDER
class Layout:
    def __init__(self, name="core"):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def nplus(self, x0, y0, x1, y1):
        self.box(ACTIV, x0, y0, x1, y1)

    def tie(self, x0, y0, x1, y1):
        self.box(ACTIV, x0, y0, x1, y1)
        self.box(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)

    def write(self, folder):
        path = Path(folder) / "core.gds"
        self.library.write_gds(str(path))
        return path


def check(layout, folder):
    violations, _ = kit_rules.check(layout.write(folder), "core")
    return violations


def rules(violations):
    return sorted(violation.rule for violation in violations)


# LU.B
@pytest.mark.parametrize("space, fails", [(19.9, False), (20.1, True)])
def test_latchup_distance_along_x(tmp_path, space, fails):
    layout = Layout()
    layout.nplus(0.0, 0.0, 1.0, 1.0)
    layout.tie(space, 0.0, space + 1.0, 1.0)           # farthest N+ point is x = 0
    violations = check(layout, tmp_path)
    assert rules(violations) == (["LU.b"] if fails else [])
    if fails:
        assert violations[0].text.startswith("N+ active lies 20.100 um from")
        assert (violations[0].x, violations[0].y) == pytest.approx((0.0, 0.0), abs=1e-3) or \
               (violations[0].x, violations[0].y) == pytest.approx((0.0, 1.0), abs=1e-3)


@pytest.mark.parametrize("corner, fails", [(14.1, False), (14.2, True)])
def test_latchup_distance_is_euclidean(tmp_path, corner, fails):
    # farthest N+ point at the origin, tie corner at (c, c): 14.1 * sqrt(2) = 19.94, 14.2 * sqrt(2) = 20.08
    layout = Layout()
    layout.nplus(0.0, 0.0, 0.5, 0.5)
    layout.tie(corner, corner, corner + 1.0, corner + 1.0)
    violations = check(layout, tmp_path)
    assert rules(violations) == (["LU.b"] if fails else [])
    if fails:
        assert "20.082 um" in violations[0].text
        assert (violations[0].x, violations[0].y) == pytest.approx((0.0, 0.0))


def test_latchup_checks_every_part_of_a_long_area(tmp_path):
    # a strip from 0 to 30 um with a tie at its left end: the part beyond 20 um fails
    layout = Layout()
    layout.nplus(0.0, 0.0, 30.0, 1.0)
    layout.tie(-1.5, 0.0, -0.5, 1.0)
    violations = check(layout, tmp_path)
    assert rules(violations) == ["LU.b"]
    assert "30.500 um" in violations[0].text
    assert violations[0].x == pytest.approx(30.0)


def test_latchup_tie_must_sit_outside_nwell(tmp_path):
    layout = Layout()
    layout.nplus(0.0, 0.0, 1.0, 1.0)
    layout.tie(5.0, 0.0, 6.0, 1.0)
    layout.box(NWELL, 4.0, -1.0, 7.0, 2.0)
    violations = check(layout, tmp_path)
    assert rules(violations) == ["LU.b"]
    assert "no substrate tie" in violations[0].text


def test_latchup_ignores_n_plus_inside_nwell_and_p_plus(tmp_path):
    layout = Layout()
    layout.nplus(0.0, 0.0, 1.0, 1.0)
    layout.box(NWELL, -1.0, -1.0, 2.0, 2.0)             # N+ in NWell is a well tie
    layout.box(ACTIV, 40.0, 0.0, 41.0, 1.0)
    layout.box(PSD, 39.9, -0.1, 41.1, 1.1)              # P+ outside NWell is itself a tie
    violations, summary = kit_rules.check(layout.write(tmp_path), "core")
    assert violations == []
    assert "0 N+ areas" in summary


# WIDE-LINE SPACING
def pair_of_lines(layout, layer, wide, thin, gap, run, side="right"):
    """A wide line 5 um long and a thin one beside it, facing over run um."""
    if side in ("right", "left"):
        layout.box(layer, 0.0, 0.0, wide, 5.0)
        x0 = wide + gap if side == "right" else -gap - thin
        layout.box(layer, x0, 0.0, x0 + thin, run)
    else:
        layout.box(layer, 0.0, 0.0, 5.0, wide)
        y0 = wide + gap if side == "above" else -gap - thin
        layout.box(layer, 0.0, y0, run, y0 + thin)


@pytest.mark.parametrize("side", ["right", "left", "above", "below"])
@pytest.mark.parametrize("gap, fails", [(0.21, True), (0.23, False)])
def test_metal1_wide_space(tmp_path, side, gap, fails):
    layout = Layout()
    pair_of_lines(layout, METAL1, 0.5, 0.16, gap, 4.0, side)
    violations = check(layout, tmp_path)
    assert rules(violations) == (["M1.e"] if fails else [])
    if fails:
        assert "Metal1 space 0.210 um over a run of 4.000 um" in violations[0].text


@pytest.mark.parametrize("run, fails", [(0.9, False), (1.1, True)])
def test_metal1_parallel_run(tmp_path, run, fails):
    layout = Layout()
    pair_of_lines(layout, METAL1, 0.5, 0.16, 0.2, run)
    assert rules(check(layout, tmp_path)) == (["M1.e"] if fails else [])


@pytest.mark.parametrize("wide, fails", [(0.30, False), (0.31, True)])
def test_metal1_line_width(tmp_path, wide, fails):
    layout = Layout()
    pair_of_lines(layout, METAL1, wide, 0.16, 0.2, 4.0)
    assert rules(check(layout, tmp_path)) == (["M1.e"] if fails else [])


@pytest.mark.parametrize("gap, fails", [(0.23, True), (0.25, False)])
def test_metal2_and_metal5_wide_space(tmp_path, gap, fails):
    layout = Layout()
    pair_of_lines(layout, METAL2, 0.4, 0.2, gap, 4.0)
    layout.cell.add(*[polygon.copy().translate(0.0, 20.0) for polygon in layout.cell.polygons])
    for polygon in layout.cell.polygons[2:]:
        polygon.layer = METAL5[0]
    assert rules(check(layout, tmp_path)) == (["M2.e", "M5.e"] if fails else [])


def test_metal2_threshold_is_not_metal1(tmp_path):
    # 0.35 um is wide on Metal1 but not on Metal2
    layout = Layout()
    pair_of_lines(layout, METAL2, 0.35, 0.2, 0.21, 4.0)
    assert check(layout, tmp_path) == []
    layout = Layout()
    pair_of_lines(layout, METAL1, 0.35, 0.2, 0.21, 4.0)
    assert rules(check(layout, tmp_path)) == ["M1.e"]


@pytest.mark.parametrize("wide, run, fails", [(10.5, 11.0, True), (10.5, 9.9, False), (10.0, 11.0, False)])
def test_ten_micron_case(tmp_path, wide, run, fails):
    layout = Layout()
    layout.box(METAL1, 0.0, 0.0, wide, 20.0)
    layout.box(METAL1, wide + 0.5, 0.0, wide + 1.0, run)
    violations = check(layout, tmp_path)
    assert rules(violations) == (["M1.f"] if fails else [])
    if fails:
        assert "Metal1 space 0.500 um over a run of 11.000 um" in violations[0].text
        assert (violations[0].x, violations[0].y) == pytest.approx((wide + 0.25, 5.5))


def test_short_piece_between_splits_the_run(tmp_path):
    # the far line is 0.59 um from the wide one over 20 um, but a 1 um piece in between leaves two 9.5 um runs
    layout = Layout()
    layout.box(METAL1, 0.0, 0.0, 10.5, 20.0)
    layout.box(METAL1, 10.72, 9.5, 10.87, 10.5)
    layout.box(METAL1, 11.09, 0.0, 11.5, 20.0)
    assert check(layout, tmp_path) == []
    layout.cell.remove(layout.cell.polygons[1])
    assert rules(check(layout, tmp_path)) == ["M1.f"]


def test_notch_in_one_wide_shape(tmp_path):
    layout = Layout()
    layout.box(METAL1, 0.0, 0.0, 0.5, 3.0)
    layout.box(METAL1, 0.7, 0.0, 1.2, 3.0)
    layout.box(METAL1, 0.0, -0.5, 1.2, 0.0)
    violations = check(layout, tmp_path)
    assert rules(violations) == ["M1.e"]
    assert "space 0.200 um over a run of 3.000 um" in violations[0].text


@pytest.mark.parametrize("gap, run, fails", [(4.9, 55.0, True), (5.0, 55.0, False), (4.9, 49.0, False)])
def test_topmetal2(tmp_path, gap, run, fails):
    layout = Layout()
    layout.box(TOPMETAL2, 0.0, 0.0, 6.0, 60.0)
    layout.box(TOPMETAL2, 6.0 + gap, 0.0, 8.0 + gap, run)
    violations = check(layout, tmp_path)
    assert rules(violations) == (["TM2.bR"] if fails else [])


def test_non_manhattan_metal_fails(tmp_path):
    layout = Layout()
    layout.cell.add(gdstk.Polygon([(0, 0), (2, 0), (3, 1), (0, 1)], layer=METAL1[0], datatype=METAL1[1]))
    with pytest.raises(LayoutError, match="not Manhattan"):
        check(layout, tmp_path)


# COMMAND LINE AND BAD INPUT
def test_command_line_prints_place_rule_and_summary(tmp_path, capsys):
    layout = Layout()
    pair_of_lines(layout, METAL1, 0.5, 0.16, 0.21, 4.0)
    layout.nplus(0.0, 10.0, 1.0, 11.0)
    code = kit_rules.main([str(layout.write(tmp_path)), "--cell", "core"])
    out = capsys.readouterr().out.splitlines()
    assert code == 1
    assert out[0].startswith("LU.b at (")
    assert out[1].startswith("M1.e at (0.605, 2.000): Metal1 space 0.210 um")
    assert out[-1].startswith("core: 2 violations (LU.b 1, M1.e 1, M1.f 0, M2.e 0,")


def test_clean_cell_exits_zero(tmp_path, capsys):
    layout = Layout()
    pair_of_lines(layout, METAL1, 0.5, 0.16, 0.25, 4.0)
    assert kit_rules.main([str(layout.write(tmp_path)), "--cell", "core"]) == 0
    assert capsys.readouterr().out.startswith("core: 0 violations")


def garbled(folder):
    path = Path(folder) / "garbled.gds"
    generator = random.Random(11)
    path.write_bytes(bytes(generator.randrange(256) for _ in range(4096)))
    return path


def empty(folder):
    path = Path(folder) / "empty.gds"
    path.write_bytes(b"")
    return path


def shapeless(folder):
    return Layout().write(folder)


@pytest.mark.parametrize("make, message", [
    (lambda folder: Path(folder) / "absent.gds", "no such file"),
    (empty, "file is empty"),
    (garbled, "not a readable GDS file"),
    (shapeless, "holds no shapes"),
])
def test_unreadable_input_fails(tmp_path, capsys, make, message):
    assert kit_rules.main([str(make(tmp_path)), "--cell", "core"]) == 2
    assert message in capsys.readouterr().err


def test_missing_cell_exits_two_from_the_shell(tmp_path):
    layout = Layout("other")
    layout.nplus(0.0, 0.0, 1.0, 1.0)
    result = subprocess.run([sys.executable, "-m", "lm.kit_rules", str(layout.write(tmp_path)), "--cell", "core"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "no cell 'core'" in result.stderr
