import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sizing import lookup, tables  # noqa: E402

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


# SYNTHETIC TABLES
# Square-law device: ID = K (W/L) Vov^2, so gm/ID = 2/Vov and ID scales with 1/L.
K = 50e-6
VT = 0.3
CGG = 2e-15
LAMBDA = 0.1


def square_law_rows(lengths=(0.13, 0.5, 2.0)):
    rows = []
    for length in lengths:
        for vgs in np.round(np.arange(0.35, 1.2 + 1e-9, 0.01), 6):
            overdrive = vgs - VT
            current = K / length * overdrive ** 2
            gm = 2 * K / length * overdrive
            rows.append({"device": NMOS, "corner": "typ", "L_um": length, "vgs": vgs,
                         "id_per_w": current, "gm_id": gm / current, "gm_gds": 1 / (LAMBDA * overdrive),
                         "ft_hz": gm / (2 * math.pi * CGG), "cgg_per_w": CGG, "vth_v": VT})
    return rows


@pytest.fixture
def square_law(tmp_path):
    path = tmp_path / "gmid.csv"
    tables.write_csv(path, "gmid", square_law_rows(), ["typ"])
    return lookup.load(path, "gmid")


def leakage_rows():
    rows = []
    for width in (0.15, 0.3, 1.0):
        for length in (0.13, 0.5):
            rows.append({"device": NMOS, "corner": "typ", "W_um": width, "L_um": length,
                         "i_drain_a": 1e-12 * width / length, "i_source_a": -2e-12 * width,
                         "i_bulk_a": -3e-15 * width, "i_gate_a": -4e-13 * length})
    return rows


def inverter_rows():
    return [{"corner": "typ", "fanout": n, "tphl_s": 10e-12 + 6e-12 * n, "tplh_s": 12e-12 + 5e-12 * n,
             "tpd_s": 11e-12 + 5.5e-12 * n, "tfall_s": 20e-12 * n, "trise_s": 22e-12 * n,
             "slew_s": 21e-12 * n} for n in (1, 2, 4, 8, 16)]


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def committed_lines(kind):
    return (ROOT / "sizing" / lookup.FILES[kind]).read_text().splitlines()


# INTERPOLATION
@pytest.mark.parametrize("gm_id", [4.1, 7.3, 10.0, 15.0, 22.0])
def test_square_law_entry_at_gm_id(square_law, gm_id):
    overdrive = 2 / gm_id
    for length in (0.13, 0.5, 2.0):
        current = lookup.gmid(square_law, NMOS, "typ", length, "id_per_w", gm_id=gm_id)
        assert current == pytest.approx(K / length * overdrive ** 2, rel=0.01)
        vgs = lookup.gmid(square_law, NMOS, "typ", length, "vgs", gm_id=gm_id)
        assert vgs == pytest.approx(VT + overdrive, rel=0.01)
        ft = lookup.gmid(square_law, NMOS, "typ", length, "ft_hz", gm_id=gm_id)
        assert ft == pytest.approx(2 * K / length * overdrive / (2 * math.pi * CGG), rel=0.01)


def test_square_law_entry_at_vgs_and_current(square_law):
    assert lookup.gmid(square_law, NMOS, "typ", 0.5, "gm_id", vgs=0.555) == pytest.approx(2 / 0.255, rel=0.01)
    assert lookup.gmid(square_law, NMOS, "typ", 0.5, "gm_gds", vgs=0.555) == pytest.approx(1 / 0.0255, rel=0.01)
    current = K / 0.5 * 0.2 ** 2
    assert lookup.gmid(square_law, NMOS, "typ", 0.5, "vgs", id_per_w=current) == pytest.approx(0.5, rel=0.01)


def test_between_lengths_scales_with_inverse_length(square_law):
    # Linear interpolation in L would miss this by about 50 %.
    current = lookup.gmid(square_law, NMOS, "typ", 0.35, "id_per_w", gm_id=10)
    assert current == pytest.approx(K / 0.35 * 0.2 ** 2, rel=0.01)


@pytest.mark.parametrize("at", [{"gm_id": 45.0}, {"gm_id": 1.5}, {"vgs": 0.3}, {"vgs": 1.25}, {"id_per_w": 1e-3}])
def test_entry_outside_the_curve_fails(square_law, at):
    with pytest.raises(lookup.RangeError):
        lookup.gmid(square_law, NMOS, "typ", 0.13, "id_per_w" if "id_per_w" not in at else "vgs", **at)


@pytest.mark.parametrize("length", [0.1, 2.5])
def test_length_outside_the_table_fails(square_law, length):
    with pytest.raises(lookup.RangeError):
        lookup.gmid(square_law, NMOS, "typ", length, "id_per_w", gm_id=10)


def test_unknown_device_corner_or_axis_fails(square_law):
    with pytest.raises(lookup.TableError):
        lookup.gmid(square_law, PMOS, "typ", 0.13, "id_per_w", gm_id=10)
    with pytest.raises(lookup.TableError):
        lookup.gmid(square_law, NMOS, "slow_hot", 0.13, "id_per_w", gm_id=10)
    with pytest.raises(lookup.TableError):
        lookup.gmid(square_law, NMOS, "typ", 0.13, "id_per_w", ft_hz=1e9)
    with pytest.raises(lookup.TableError):
        lookup.gmid(square_law, NMOS, "typ", 0.13, "id_per_w", gm_id=10, vgs=0.5)


def test_leakage_entry(tmp_path):
    path = tmp_path / "leakage.csv"
    tables.write_csv(path, "leakage", leakage_rows(), ["typ"])
    table = lookup.load(path, "leakage")
    assert lookup.leakage(table, NMOS, "typ", 0.3, 0.5, "i_drain_a") == pytest.approx(1e-12 * 0.3 / 0.5, rel=1e-6)
    assert lookup.leakage(table, NMOS, "typ", 0.3, 0.5, "i_gate_a") == pytest.approx(-4e-13 * 0.5, rel=1e-6)
    with pytest.raises(lookup.RangeError):
        lookup.leakage(table, NMOS, "typ", 2.0, 0.13, "i_drain_a")
    with pytest.raises(lookup.RangeError):
        lookup.leakage(table, NMOS, "typ", 0.3, 0.1, "i_drain_a")
    with pytest.raises(lookup.TableError):
        lookup.leakage(table, NMOS, "typ", 0.2, 0.13, "i_drain_a")


def test_inverter_entry(tmp_path):
    path = tmp_path / "inverter.csv"
    tables.write_csv(path, "inverter", inverter_rows(), ["typ"])
    table = lookup.load(path, "inverter")
    assert lookup.inverter(table, "typ", 4, "tpd_s") == pytest.approx(33e-12, rel=1e-6)
    assert lookup.inverter(table, "typ", 6, "trise_s") == pytest.approx(132e-12, rel=1e-6)
    for fanout in (0.5, 32):
        with pytest.raises(lookup.RangeError):
            lookup.inverter(table, "typ", fanout, "tpd_s")


# GARBLED TABLES
def test_missing_table_fails(tmp_path):
    with pytest.raises(lookup.TableError):
        lookup.load(tmp_path / "gmid.csv", "gmid")


def test_empty_table_fails(tmp_path):
    with pytest.raises(lookup.TableError):
        lookup.load(write_lines(tmp_path / "gmid.csv", ["# generated"]), "gmid")
    with pytest.raises(lookup.TableError):
        lookup.load(write_lines(tmp_path / "gmid.csv", committed_lines("gmid")[:2]), "gmid")


def test_non_numeric_cell_fails(tmp_path):
    lines = committed_lines("gmid")
    cells = lines[40].split(",")
    cells[4] = "1.2e-5x"
    lines[40] = ",".join(cells)
    with pytest.raises(lookup.TableError, match="id_per_w"):
        lookup.load(write_lines(tmp_path / "gmid.csv", lines), "gmid")


def test_not_finite_cell_fails(tmp_path):
    lines = committed_lines("leakage")
    cells = lines[5].split(",")
    cells[4] = "nan"
    lines[5] = ",".join(cells)
    with pytest.raises(lookup.TableError):
        lookup.load(write_lines(tmp_path / "leakage.csv", lines), "leakage")


def test_missing_column_fails(tmp_path):
    lines = [",".join(line.split(",")[:6] + line.split(",")[7:]) if not line.startswith("#") else line
             for line in committed_lines("gmid")]
    with pytest.raises(lookup.TableError, match="gm_gds"):
        lookup.load(write_lines(tmp_path / "gmid.csv", lines), "gmid")


def test_short_row_fails(tmp_path):
    lines = committed_lines("inverter")
    lines[4] = ",".join(lines[4].split(",")[:-1])
    with pytest.raises(lookup.TableError):
        lookup.load(write_lines(tmp_path / "inverter.csv", lines), "inverter")


def test_duplicated_row_fails(tmp_path):
    lines = committed_lines("gmid")
    lines.insert(100, lines[60])
    with pytest.raises(lookup.TableError, match="duplicated"):
        lookup.load(write_lines(tmp_path / "gmid.csv", lines), "gmid")


def test_duplicated_key_with_other_values_fails(tmp_path):
    lines = committed_lines("leakage")
    cells = lines[7].split(",")
    cells[4] = "9e-9"
    lines.append(",".join(cells))
    with pytest.raises(lookup.TableError, match="duplicated"):
        lookup.load(write_lines(tmp_path / "leakage.csv", lines), "leakage")


# MEASUREMENTS
def ramp(time, start, duration, rising, vdd):
    share = np.clip((time - start) / duration, 0, 1)
    return vdd * (share if rising else 1 - share)


def inverter_waves(vdd=1.2, fall_delay=30e-12, rise_delay=50e-12, fall=40e-12, rise=70e-12):
    time = np.arange(0, 4e-9, 0.1e-12)
    edge = 100e-12
    vin = np.where(time < 2e-9, ramp(time, 1e-9, edge, True, vdd), ramp(time, 2e-9, edge, False, vdd))
    # Output 50 % crossings sit at the given delays after the input ones, and the
    # 10-90 % times are 0.8 of each linear ramp.
    out_fall_start = 1e-9 + edge / 2 + fall_delay - fall / 0.8 / 2
    out_rise_start = 2e-9 + edge / 2 + rise_delay - rise / 0.8 / 2
    vout = np.where(time < 1.5e-9, ramp(time, out_fall_start, fall / 0.8, False, vdd),
                    ramp(time, out_rise_start, rise / 0.8, True, vdd))
    return time, vin, vout


def test_edges_known_answer():
    figures = tables.edges(*inverter_waves(), 1.2)
    assert figures["tphl_s"] == pytest.approx(30e-12, rel=0.01)
    assert figures["tplh_s"] == pytest.approx(50e-12, rel=0.01)
    assert figures["tfall_s"] == pytest.approx(40e-12, rel=0.01)
    assert figures["trise_s"] == pytest.approx(70e-12, rel=0.01)


def test_edges_swapped_values_follow():
    figures = tables.edges(*inverter_waves(fall_delay=50e-12, rise_delay=30e-12, fall=70e-12, rise=40e-12), 1.2)
    assert figures["tphl_s"] == pytest.approx(50e-12, rel=0.01)
    assert figures["tplh_s"] == pytest.approx(30e-12, rel=0.01)
    assert figures["tfall_s"] == pytest.approx(70e-12, rel=0.01)
    assert figures["trise_s"] == pytest.approx(40e-12, rel=0.01)


def test_edges_of_a_buffer_fail():
    time, vin, vout = inverter_waves()
    with pytest.raises(tables.SizingError):
        tables.edges(time, vin, 1.2 - vout, 1.2)


def test_edges_with_a_glitch_fail():
    time, vin, vout = inverter_waves()
    vout = vout.copy()
    vout[(time > 1.6e-9) & (time < 1.62e-9)] = 1.0
    with pytest.raises(tables.SizingError):
        tables.edges(time, vin, vout, 1.2)


def test_edges_not_settled_fail():
    time, vin, vout = inverter_waves()
    with pytest.raises(tables.SizingError, match="settled"):
        tables.edges(time, vin, np.minimum(vout, 1.05), 1.2)


def test_edges_flat_output_fail():
    time, vin, _ = inverter_waves()
    with pytest.raises(tables.SizingError):
        tables.edges(time, vin, np.full_like(time, 1.2), 1.2)


def test_threshold_known_answer():
    vgs = np.round(np.arange(0, 1.2 + 1e-9, 0.01), 6)
    current = 1e-7 * np.exp((vgs - 0.4137) / 0.04)
    assert tables.threshold(vgs, current, 1e-7) == pytest.approx(0.4137, abs=1e-4)
    assert tables.threshold(vgs, current, 2e-7) == pytest.approx(0.4137 + 0.04 * math.log(2), abs=1e-4)


def test_threshold_out_of_sweep_fails():
    vgs = np.round(np.arange(0, 1.2 + 1e-9, 0.01), 6)
    with pytest.raises(tables.SizingError):
        tables.threshold(vgs, 1e-9 * np.exp(vgs), 1e-6)
    with pytest.raises(tables.SizingError):
        tables.threshold(vgs, 1e-6 * np.exp(vgs), 1e-7)
    with pytest.raises(tables.SizingError):
        tables.threshold(vgs, np.linspace(-1e-9, 1e-5, len(vgs)), 1e-7)


# NGSPICE DATA
def test_wrdata_reader(tmp_path):
    path = write_lines(tmp_path / "out.txt", [" v-sweep i(vd0) i(vd1)", " 0 1e-9 2e-9", " 0.01 2e-9 4e-9"])
    data = tables.read_wrdata(path, ["i(vd0)", "i(vd1)"], rows=2)
    assert data[1, 2] == 4e-9
    with pytest.raises(tables.SizingError):
        tables.read_wrdata(path, ["i(vd1)", "i(vd0)"], rows=2)
    with pytest.raises(tables.SizingError):
        tables.read_wrdata(path, ["i(vd0)", "i(vd1)"], rows=3)
    with pytest.raises(tables.SizingError):
        tables.read_wrdata(tmp_path / "none.txt", ["i(vd0)"])
    garbled = write_lines(tmp_path / "bad.txt", [" v-sweep i(vd0)", " 0 1e-9", " 0.01 nan"])
    with pytest.raises(tables.SizingError):
        tables.read_wrdata(garbled, ["i(vd0)"])
    short = write_lines(tmp_path / "short.txt", [" v-sweep i(vd0)", " 0 1e-9", " 0.01"])
    with pytest.raises(tables.SizingError):
        tables.read_wrdata(short, ["i(vd0)"])


def test_compare_finds_a_changed_cell_and_a_missing_row(tmp_path):
    old = tmp_path / "old.csv"
    tables.write_csv(old, "inverter", inverter_rows(), ["typ"])
    same = tmp_path / "same.csv"
    tables.write_csv(same, "inverter", inverter_rows(), ["typ"])
    assert tables.compare("inverter", same, old) == []

    changed = inverter_rows()
    changed[2]["tpd_s"] *= 1.01
    tables.write_csv(tmp_path / "changed.csv", "inverter", changed, ["typ"])
    problems = tables.compare("inverter", tmp_path / "changed.csv", old)
    assert len(problems) == 1 and "tpd_s" in problems[0]

    tables.write_csv(tmp_path / "short.csv", "inverter", inverter_rows()[:-1], ["typ"])
    assert any("one table only" in line for line in tables.compare("inverter", tmp_path / "short.csv", old))


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(tables.SizingError):
        tables.run(tmp_path / "run", "empty\n.end\n")


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tables.SizingError, match="ngspice"):
        tables.run(tmp_path / "run", "empty\n.end\n")


def test_broken_deck_fails(tmp_path):
    deck = tables.device_deck("typ", NMOS, lengths=(0.13,), sweep=(0.3, 0.5, 0.1), leakage=False, check=False)
    with pytest.raises(tables.SizingError):
        tables.run(tmp_path / "run", deck.replace("sg13_lv_nmos w=", "nokit_nmos w="))


# COMMITTED TABLES
def test_committed_tables_cover_the_grid():
    gmid = lookup.load_committed("gmid")
    for device in tables.DEVICES:
        for corner in tables.GMID_CORNERS:
            part = gmid.select(device=device, corner=corner)
            points = int(round(tables.CORNERS[corner].vdd / tables.VGS_STEP)) + 1
            assert part.values("L_um") == list(tables.LENGTHS)
            assert len(part) == points * len(tables.LENGTHS)
            for length in tables.LENGTHS:
                assert len(set(part.select(L_um=length)["vth_v"].tolist())) == 1

    leakage = lookup.load_committed("leakage")
    assert len(leakage) == len(tables.DEVICES) * len(tables.LEAKAGE_CORNERS) * 15
    inverter = lookup.load_committed("inverter")
    assert len(inverter) == len(tables.INVERTER_CORNERS) * len(tables.FANOUTS)

    for kind, corners in (("gmid", tables.GMID_CORNERS), ("leakage", tables.LEAKAGE_CORNERS),
                          ("inverter", tables.INVERTER_CORNERS)):
        first = committed_lines(kind)[0]
        assert first.startswith("# generated by sizing/tables.py")
        for name in corners:
            assert tables.CORNERS[name].describe() in first


def test_committed_gm_matches_a_finite_difference():
    gmid = lookup.load_committed("gmid")
    for device in tables.DEVICES:
        curve = gmid.select(device=device, corner="typ", L_um=0.5)
        vgs, current, ratio = curve["vgs"], curve["id_per_w"], curve["gm_id"]
        k = int(np.argmin(np.abs(vgs - 0.7)))
        step = (current[k + 1] - current[k - 1]) / (vgs[k + 1] - vgs[k - 1])
        assert ratio[k] * current[k] == pytest.approx(step, rel=0.01)


def test_committed_tables_are_ordered_as_expected():
    gmid = lookup.load_committed("gmid")
    for device in tables.DEVICES:
        typ = lookup.gmid(gmid, device, "typ", 0.13, "id_per_w", gm_id=10)
        hot = lookup.gmid(gmid, device, "slow_hot", 0.13, "id_per_w", gm_id=10)
        assert hot < typ
        for corner in tables.GMID_CORNERS:
            vth = [gmid.select(device=device, corner=corner, L_um=length)["vth_v"][0] for length in tables.LENGTHS]
            assert 0.1 < min(vth) and max(vth) < 0.6

    leakage = lookup.load_committed("leakage")
    hot = lookup.leakage(leakage, NMOS, "fast_hot", 1.0, 0.13, "i_drain_a")
    cold = lookup.leakage(leakage, NMOS, "slow_cold", 1.0, 0.13, "i_drain_a")
    assert hot > 100 * cold > 0
    assert lookup.leakage(leakage, PMOS, "typ", 1.0, 0.13, "i_drain_a") < 0

    inverter = lookup.load_committed("inverter")
    for corner in tables.INVERTER_CORNERS:
        delays = [lookup.inverter(inverter, corner, n, "tpd_s") for n in tables.FANOUTS]
        assert all(a < b for a, b in zip(delays, delays[1:]))
    assert lookup.inverter(inverter, "slow_hot", 4, "tpd_s") > lookup.inverter(inverter, "typ", 4, "tpd_s")


def test_documented_entries_match_the_tables():
    gmid = lookup.load_committed("gmid")
    inverter = lookup.load_committed("inverter")
    text = (ROOT / "doc" / "sizing.rst").read_text()
    entries = re.findall(r"^(sg13_lv_\w+)\s+(\w+)\s+(\d+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s*$", text, re.M)
    assert len(entries) == 18
    for device, corner, ratio, vgs, current, gain, ft in entries:
        at = {"gm_id": float(ratio)}
        assert float(vgs) == pytest.approx(lookup.gmid(gmid, device, corner, 0.13, "vgs", **at), abs=0.002)
        assert float(current) == pytest.approx(1e6 * lookup.gmid(gmid, device, corner, 0.13, "id_per_w", **at), rel=0.01)
        assert float(gain) == pytest.approx(lookup.gmid(gmid, device, corner, 0.13, "gm_gds", **at), rel=0.01)
        assert float(ft) == pytest.approx(1e-9 * lookup.gmid(gmid, device, corner, 0.13, "ft_hz", **at), rel=0.01)
    delays = re.findall(r"^(typ|slow_hot|slow_cold)\s+([\d.]+)\s+([\d.]+)\s*$", text, re.M)
    assert len(delays) == 3
    for corner, delay, slew in delays:
        assert float(delay) == pytest.approx(1e12 * lookup.inverter(inverter, corner, 4, "tpd_s"), rel=0.01)
        assert float(slew) == pytest.approx(1e12 * lookup.inverter(inverter, corner, 4, "slew_s"), rel=0.01)


# LIVE RUN
def test_live_sweep_matches_the_committed_table(tmp_path):
    sweep = (0.3, 0.9, 0.1)
    deck = tables.device_deck("typ", NMOS, lengths=(0.13,), sweep=sweep, leakage=False, check=False)
    folder = tables.run(tmp_path / "live", deck)
    rows = tables.gmid_rows(folder, "typ", NMOS, lengths=(0.13,), sweep=sweep)
    assert len(rows) == 7
    committed = lookup.load_committed("gmid").select(device=NMOS, corner="typ", L_um=0.13)
    for row in rows:
        for column in ("id_per_w", "gm_id", "gm_gds", "ft_hz"):
            expected = lookup.gmid(committed, NMOS, "typ", 0.13, column, vgs=row["vgs"])
            assert row[column] == pytest.approx(expected, rel=0.02), (row["vgs"], column)
