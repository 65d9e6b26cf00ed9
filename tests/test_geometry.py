import random
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lm import geometry  # noqa: E402
from lm.geometry import ACTIV, GATPOLY, NWELL, PSD, TEXT, LayoutError, MatchedError  # noqa: E402

POLY_END = 0.18          # gate poly past the diffusion
MATCHED = """
[core]
pairs = [["xi1", "xi2"]]
"""


# LAYOUT BUILDER
class Layout:
    def __init__(self, name="core"):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def gate(self, x0, y0, length, width, label=None, vertical=False):
        """Gate poly over a diffusion already drawn; (x0, y0) is the channel's lower left corner."""
        if vertical:
            self.box(GATPOLY, x0 - POLY_END, y0, x0 + width + POLY_END, y0 + length)
            centre = (x0 + width / 2, y0 + length / 2)
        else:
            self.box(GATPOLY, x0, y0 - POLY_END, x0 + length, y0 + width + POLY_END)
            centre = (x0 + length / 2, y0 + width / 2)
        if label:
            self.cell.add(gdstk.Label(label, centre, layer=TEXT[0], texttype=TEXT[1]))

    def row(self, x0, y0, names, length=0.5, width=1.0, space=0.6, ends=(0.4, 0.4), diffusion=True):
        """Gates side by side on one diffusion; None in names is an unlabelled dummy."""
        starts = [x0 + ends[0] + index * (length + space) for index in range(len(names))]
        if diffusion:
            self.box(ACTIV, x0, y0, starts[-1] + length + ends[1], y0 + width)
        for start, name in zip(starts, names):
            self.gate(start, y0, length, width, name)
        return starts

    def write(self, folder, name="core.gds"):
        path = Path(folder) / name
        self.library.write_gds(str(path))
        return path


def matched_file(folder, text=MATCHED):
    path = Path(folder) / "matched.toml"
    path.write_text(text)
    return path


def measure(layout, folder, text=MATCHED):
    return geometry.measure(layout.write(folder), "core", matched_file(folder, text))


def run(layout, folder, capsys, text=MATCHED, extra=()):
    gds = layout.write(folder)
    code = geometry.main([str(gds), "--cell", "core", "--matched", str(matched_file(folder, text)), *extra])
    return code, capsys.readouterr()


# KNOWN GEOMETRY
def known_layout():
    layout = Layout()

    # NMOS, one finger: SA 1.0, SB 2.0, wells left 6.0, right 3.0, below 1.5, none above
    layout.box(ACTIV, 0.0, 0.0, 3.5, 1.0)
    layout.gate(1.0, 0.0, 0.5, 1.0, "xn1")
    layout.box(NWELL, 4.5, -5.0, 10.0, 6.0)
    layout.box(NWELL, -8.0, -2.0, -5.0, 3.0)
    layout.box(NWELL, 0.5, -4.0, 2.0, -1.5)

    # PMOS, one finger: SA 1.0, SB 1.5, well left 2.0, right 7.5, below 4.0, above 5.0
    layout.box(NWELL, 20.0, 10.0, 30.0, 20.0)
    layout.box(PSD, 20.7, 13.7, 24.3, 15.3)
    layout.box(ACTIV, 21.0, 14.0, 24.0, 15.0)
    layout.gate(22.0, 14.0, 0.5, 1.0, "xp1")

    # NMOS with its channel along y: SA (below) 0.8, SB (above) 1.6
    layout.box(ACTIV, 40.0, 4.2, 41.0, 7.0)
    layout.gate(40.0, 5.0, 0.4, 1.0, "xv1", vertical=True)
    return layout


def test_known_sa_sb_and_wells(tmp_path):
    fingers, devices, _ = measure(known_layout(), tmp_path, "[core]\npairs = []\n")
    by_name = {finger.device: finger for finger in fingers}

    nmos = by_name["xn1"]
    assert nmos.kind == "nmos" and nmos.channel == "x"
    assert (nmos.width, nmos.length) == pytest.approx((1.0, 0.5), abs=1e-6)
    assert (nmos.sa, nmos.sb) == pytest.approx((1.0, 2.0), abs=1e-6)
    assert nmos.wells["left"] == pytest.approx(6.0, abs=1e-6)
    assert nmos.wells["right"] == pytest.approx(3.0, abs=1e-6)
    assert nmos.wells["below"] == pytest.approx(1.5, abs=1e-6)
    assert nmos.wells["above"] is None

    pmos = by_name["xp1"]
    assert pmos.kind == "pmos"
    assert (pmos.sa, pmos.sb) == pytest.approx((1.0, 1.5), abs=1e-6)
    assert [pmos.wells[side] for side in geometry.SIDES] == pytest.approx([2.0, 7.5, 4.0, 5.0], abs=1e-6)

    vertical = by_name["xv1"]
    assert vertical.channel == "y"
    assert (vertical.width, vertical.length) == pytest.approx((1.0, 0.4), abs=1e-6)
    assert (vertical.sa, vertical.sb) == pytest.approx((0.8, 1.6), abs=1e-6)

    assert devices["xn1"].sa == pytest.approx(1.0, abs=1e-6)
    assert devices["xn1"].wells["above"] == pytest.approx(geometry.WELL_RANGE)


def test_multi_finger_effective_value(tmp_path):
    # three fingers, L 0.5, diffusion 1.0 past the left gate and 2.0 past the right one
    # SA 1.0, 2.5, 4.0: 1 / ((1/1.25 + 1/2.75 + 1/4.25) / 3) - 0.25 = 1.8945
    # SB 5.0, 3.5, 2.0: 1 / ((1/5.25 + 1/3.75 + 1/2.25) / 3) - 0.25 = 3.0775
    layout = Layout()
    layout.row(0.0, 0.0, ["xm1"] * 3, length=0.5, space=1.0, ends=(1.0, 2.0))
    _, devices, _ = measure(layout, tmp_path, "[core]\npairs = []\n")
    device = devices["xm1"]
    assert len(device.fingers) == 3
    assert device.width == pytest.approx(3.0)
    assert sorted(finger.sa for finger in device.fingers) == pytest.approx([1.0, 2.5, 4.0], abs=1e-6)
    assert device.sa == pytest.approx(1.8945, abs=1e-4)
    assert device.sb == pytest.approx(3.0775, abs=1e-4)


def test_stepped_diffusion_is_weighted_by_width(tmp_path):
    # lower half of the width reaches 1.5 to the left, upper half 1.0
    # 1 / (0.5/1.75 + 0.5/1.25) - 0.25 = 1.2083
    layout = Layout()
    layout.box(ACTIV, 0.0, 0.0, 3.0, 0.5)
    layout.box(ACTIV, 0.5, 0.5, 3.0, 1.0)
    layout.gate(1.5, 0.0, 0.5, 1.0, "xs1")
    fingers, _, _ = measure(layout, tmp_path, "[core]\npairs = []\n")
    assert fingers[0].sa == pytest.approx(1.2083, abs=1e-4)
    assert fingers[0].sb == pytest.approx(1.0, abs=1e-6)


# UNEQUAL PAIRS
@pytest.mark.parametrize("left_ends, sign", [((1.0, 1.2), -1), ((1.2, 1.0), +1)])
def test_unequal_sa_is_flagged_in_both_orders(tmp_path, capsys, left_ends, sign):
    layout = Layout()
    layout.row(0.0, 0.0, ["xi1"], ends=(left_ends[0], 1.0))
    layout.row(0.0, 5.0, ["xi2"], ends=(left_ends[1], 1.0))
    code, output = run(layout, tmp_path, capsys)
    assert code == 1
    assert "flagged pair xi1/xi2: SA differs by " + ("-" if sign < 0 else "+") + "0.2000" in output.out
    assert "SB differs" not in output.out


@pytest.mark.parametrize("wells", [(3.0, 4.0), (4.0, 3.0)])
def test_unequal_well_distance_is_flagged_in_both_orders(tmp_path, capsys, wells):
    # NWell to the right of each device, at its own distance
    layout = Layout()
    for y, name, distance in ((0.0, "xi1", wells[0]), (20.0, "xi2", wells[1])):
        layout.row(0.0, y, [name])
        layout.box(NWELL, 0.9 + distance, y - 2.0, 0.9 + distance + 5.0, y + 3.0)
    _, _, results = measure(layout, tmp_path)
    result = results[0]
    assert result.flagged
    assert result.differences["well_right"] == pytest.approx(wells[0] - wells[1], abs=1e-6)
    assert result.differences["well_left"] == pytest.approx(0.0, abs=1e-6)
    code, output = run(layout, tmp_path, capsys)
    assert code == 1
    assert f"well_right differs by {wells[0] - wells[1]:+.4f} um" in output.out


@pytest.mark.parametrize("offset, flagged", [(0.005, False), (0.010, True)])
def test_one_grid_step_is_tolerated(tmp_path, offset, flagged):
    layout = Layout()
    layout.row(0.0, 0.0, ["xi1"], ends=(1.0, 1.0))
    layout.row(0.0, 5.0, ["xi2"], ends=(1.0 + offset, 1.0))
    _, _, results = measure(layout, tmp_path)
    assert results[0].flagged is flagged


def test_missing_pair_name_is_flagged(tmp_path, capsys):
    layout = Layout()
    layout.row(0.0, 0.0, ["xi1"])
    code, output = run(layout, tmp_path, capsys)
    assert code == 1
    assert "flagged pair xi1/xi2: xi2 not found" in output.out


# COMMON CENTROID
def centroid_layout(drop=None, keep_diffusion=False):
    """AB over BA on two diffusions from x = 0 to 4.6, each closed by dummies, with NWell on all four sides."""
    layout = Layout()
    for y, names in ((0.0, [None, "xi1", "xi2", None]), (3.0, [None, "xi2", "xi1", None])):
        ends = [0.4, 0.4]
        x0 = 0.0
        if drop is not None and y == 0.0:
            index = 0 if drop == "left" else 1
            names.pop(0 if drop == "left" else -1)
            if keep_diffusion:
                ends[index] += 0.5 + 0.6
            elif drop == "left":
                x0 = 1.1
        starts = layout.row(x0, y, names, ends=tuple(ends))
        assert starts[names.index("xi1" if y == 0.0 else "xi2")] == pytest.approx(1.5)
    layout.box(NWELL, -10.0, -3.0, -4.0, 7.0)
    layout.box(NWELL, 8.6, -3.0, 15.0, 7.0)
    layout.box(NWELL, -2.0, -6.0, 7.0, -4.0)
    layout.box(NWELL, -2.0, 8.0, 7.0, 10.0)
    return layout


def test_common_centroid_with_dummies_passes(tmp_path, capsys):
    code, output = run(centroid_layout(), tmp_path, capsys)
    assert code == 0, output.out
    assert "flagged pair" not in output.out
    _, devices, results = measure(centroid_layout(), tmp_path)
    first, second = devices["xi1"], devices["xi2"]
    # SA 1.5 and 2.6: 1 / ((1/1.75 + 1/2.85) / 2) - 0.25 = 1.9185, and SB the same
    assert first.sa == pytest.approx(1.9185, abs=1e-4)
    assert (first.sb, second.sa, second.sb) == pytest.approx((first.sa,) * 3, abs=1e-9)
    assert first.wells["left"] == pytest.approx(6.05, abs=1e-6)      # gates 5.5 and 6.6 from the well
    assert second.wells["below"] == pytest.approx(5.5, abs=1e-6)     # rows 4.0 and 7.0 from the well
    assert not results[0].flagged


def test_single_row_abba_is_flagged(tmp_path, capsys):
    # ABBA on one diffusion: xi1 sits at SA 1.5 and 4.8, xi2 at 2.6 and 3.7, so the BSIM average differs
    # xi1: 1 / ((1/1.75 + 1/5.05) / 2) - 0.25 = 2.3493, xi2: 1 / ((1/2.85 + 1/3.95) / 2) - 0.25 = 3.0610
    layout = Layout()
    layout.row(0.0, 0.0, [None, "xi1", "xi2", "xi2", "xi1", None])
    code, output = run(layout, tmp_path, capsys)
    assert code == 1
    assert "flagged pair xi1/xi2: SA differs by -0.7118 um (2.3493 against 3.0610)" in output.out


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("keep_diffusion", [False, True])
def test_pair_with_one_dummy_removed_is_flagged(tmp_path, capsys, side, keep_diffusion):
    code, output = run(centroid_layout(side, keep_diffusion), tmp_path, capsys)
    assert code == 1
    assert "flagged pair xi1/xi2:" in output.out
    quantity = ("gate_a" if side == "left" else "gate_b") if keep_diffusion else ("SA" if side == "left" else "SB")
    assert f"{quantity} differs" in output.out


# REPORTS
def test_rst_table(tmp_path, capsys):
    rst = tmp_path / "geometry.rst"
    code, _ = run(centroid_layout(), tmp_path, capsys, extra=("--rst", str(rst)))
    assert code == 0
    lines = rst.read_text().splitlines()
    assert lines[0].startswith(".. Generated by lm/geometry.py from ")
    assert ".. table:: Devices of core" in lines and ".. table:: Matched pairs of core" in lines
    assert any(line.startswith("   xi1 ") and "nmos" in line for line in lines)
    assert any(line.startswith("   xi1/xi2 ") and line.endswith("matched") for line in lines)


# BAD INPUT
def garbled(folder):
    path = Path(folder) / "garbled.gds"
    generator = random.Random(7)
    path.write_bytes(bytes(generator.randrange(256) for _ in range(4096)))
    return path


def absent(folder):
    return Path(folder) / "absent.gds"


def empty(folder):
    path = Path(folder) / "empty.gds"
    path.write_bytes(b"")
    return path


@pytest.mark.parametrize("make, message", [
    (absent, "no such file"),
    (empty, "file is empty"),
    (garbled, "not a readable GDS file"),
])
def test_unreadable_gds_fails(tmp_path, capsys, make, message):
    path = make(tmp_path)
    code = geometry.main([str(path), "--cell", "core", "--matched", str(matched_file(tmp_path))])
    assert code == 2
    assert message in capsys.readouterr().err


def test_empty_library_fails(tmp_path):
    path = tmp_path / "nocell.gds"
    gdstk.Library().write_gds(str(path))
    with pytest.raises(LayoutError, match="holds no cell"):
        geometry.measure(path, "core", matched_file(tmp_path))


def test_missing_cell_fails(tmp_path):
    layout = Layout("other")
    layout.row(0.0, 0.0, ["xi1"])
    with pytest.raises(LayoutError, match="no cell 'core'"):
        geometry.measure(layout.write(tmp_path), "core", matched_file(tmp_path))


def test_cell_without_labelled_devices_fails(tmp_path, capsys):
    layout = Layout()
    layout.row(0.0, 0.0, [None, None])
    code, output = run(layout, tmp_path, capsys)
    assert code == 2
    assert "has no device labels on layer 63/0" in output.err


def test_label_off_any_gate_fails(tmp_path):
    layout = Layout()
    layout.row(0.0, 0.0, ["xi1"])
    layout.cell.add(gdstk.Label("xi2", (20.0, 20.0), layer=TEXT[0], texttype=TEXT[1]))
    with pytest.raises(LayoutError, match="label xi2 at .* is on no gate"):
        measure(layout, tmp_path)


def test_label_layer_comes_from_matched_file(tmp_path):
    layout = Layout()
    layout.row(0.0, 0.0, [None])
    layout.cell.add(gdstk.Label("xi1", (0.65, 0.5), layer=70, texttype=5))
    layout.row(0.0, 5.0, ["xi2"])
    text = "label_layer = [70, 5]\n" + MATCHED
    fingers, _, results = measure(layout, tmp_path, text)
    assert [finger.device for finger in fingers] == ["xi1"]
    assert results[0].reasons == ["xi2 not found"]


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("[core\npairs = [", "not valid TOML"),
    ("[other]\npairs = []\n", r"no \[core\] table"),
    ("[core]\nmatched = []\n", "has no pairs list"),
    ("[core]\npairs = [[\"xi1\"]]\n", "is not two different instance names"),
    ("[core]\npairs = [[\"xi1\", \"xi1\"]]\n", "is not two different instance names"),
    ("label_layer = 63\n[core]\npairs = []\n", "label_layer must be"),
])
def test_bad_matched_file_fails(tmp_path, text, message):
    layout = Layout()
    layout.row(0.0, 0.0, ["xi1"])
    path = matched_file(tmp_path, text) if text is not None else tmp_path / "absent.toml"
    with pytest.raises(MatchedError, match=message):
        geometry.measure(layout.write(tmp_path), "core", path)


def test_command_line_exit_codes(tmp_path):
    layout = Layout()
    layout.row(0.0, 0.0, ["xi1"])
    gds = layout.write(tmp_path)
    command = [sys.executable, "-m", "lm.geometry", str(gds), "--cell", "core", "--matched"]
    flagged = subprocess.run(command + [str(matched_file(tmp_path))], cwd=ROOT, capture_output=True, text=True)
    assert flagged.returncode == 1 and "xi2 not found" in flagged.stdout
    broken = subprocess.run(command + [str(tmp_path / "absent.toml")], cwd=ROOT, capture_output=True, text=True)
    assert broken.returncode == 2 and "geometry: error:" in broken.stderr
