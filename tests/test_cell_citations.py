import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sizing import citations, lookup, tables  # noqa: E402
from sizing.citations import CitationError  # noqa: E402

CELLS = sorted((ROOT / "cells").glob("*.spice"))
SIZED = ("lm_cell", "lm_wldrv", "lm_wdrv", "lm_sldrv", "lm_header", "lm_wakedet", "lm_mlsense", "lm_senseclk")


@pytest.fixture(scope="module")
def committed():
    return citations.load_tables()


def inverter_rows():
    return [{"corner": "typ", "fanout": n, "tphl_s": 10e-12 + 6e-12 * n, "tplh_s": 12e-12 + 5e-12 * n,
             "tpd_s": 11e-12 + 5.5e-12 * n, "tfall_s": 20e-12 * n, "trise_s": 22e-12 * n,
             "slew_s": 21e-12 * n} for n in (1, 2, 4, 8, 16)]


def write_cell(path, lines):
    path.write_text("\n".join([".subckt lm_test a b vdd vss", *lines, ".ends lm_test"]) + "\n")
    return path


# COMMITTED CELLS
@pytest.mark.parametrize("cell", CELLS, ids=[cell.stem for cell in CELLS])
def test_cell_citations_match_the_tables(cell, committed):
    assert citations.check_cell(cell, committed) == []


def test_sized_cells_carry_citations():
    for name in SIZED:
        assert citations.cell_citations(ROOT / "cells" / f"{name}.spice"), name


# KNOWN ANSWERS
@pytest.mark.parametrize("text", [
    "gmid typ nmos L=0.13 gm/ID=10: 20.7 uA/um",
    "gmid slow_cold pmos L=0.13 gm/ID=15: 0.622 V",
    "gmid typ nmos L=0.13 gm/ID=5: 49.2 GHz",
    "leakage typ nmos 0.15/0.13: 3.1 pA",
    "leakage typ nmos 0.15/0.5: 32 pA",
    "inverter slow_hot FO4: 76.4 ps",
    "inverter typ FO4: 49 ps",
])
def test_documented_entries_are_accepted(text, committed):
    citations.verify(text, committed)


@pytest.mark.parametrize("text", [
    "gmid typ nmos L=0.13 gm/ID=10: 41.3 uA/um",
    "gmid typ nmos L=0.13 gm/ID=10: 20.6 uA/um",
    "gmid typ pmos L=0.13 gm/ID=10: 20.7 uA/um",
    "leakage typ nmos 0.15/0.13: 3.1 nA",
    "inverter slow_hot FO4: 77 ps",
    "inverter typ FO4: 76.4 ps",
])
def test_wrong_figures_fail(text, committed):
    with pytest.raises(CitationError, match="table gives"):
        citations.verify(text, committed)


def test_pmos_leakage_is_cited_as_a_magnitude(committed):
    assert lookup.leakage(committed["leakage"], "sg13_lv_pmos", "fast_hot", 1.0, 0.25, "i_drain_a") < 0
    citations.verify("leakage fast_hot pmos 1.0/0.25: 1.47 nA", committed)


def test_edges_follow_their_columns(tmp_path):
    path = tmp_path / "inverter.csv"
    tables.write_csv(path, "inverter", inverter_rows(), ["typ"])
    synthetic = {"inverter": lookup.load(path, "inverter")}
    citations.verify("inverter typ FO4: 33 ps", synthetic)
    citations.verify("inverter typ FO4 fall: 34 ps", synthetic)
    citations.verify("inverter typ FO4 rise: 32 ps", synthetic)
    for swapped in ("inverter typ FO4 fall: 32 ps", "inverter typ FO4 rise: 34 ps"):
        with pytest.raises(CitationError):
            citations.verify(swapped, synthetic)


# GARBLED OR MISSING
@pytest.mark.parametrize("text", [
    "gmid typ nmos L=0.13: 20.7 uA/um",
    "gmid typ nmos L=0.13 gm/ID=10 20.7 uA/um",
    "gmid typ nmos L=0.13 gm/ID=10: 20.7 mA/um",
    "gmid typ nfet L=0.13 gm/ID=10: 20.7 uA/um",
    "leakage typ nmos 0.15x0.13: 3.1 pA",
    "inverter slow_hot FO4: 76.44 ps",
    "inverter slow_hot FO4: 8e1 ps",
    "inverter slow_hot FO4 both: 76 ps",
    "gain typ nmos L=0.13 gm/ID=10: 17.7 V/V",
    "",
])
def test_garbled_citation_fails(text, committed):
    with pytest.raises(CitationError):
        citations.verify(text, committed)


@pytest.mark.parametrize("text", [
    "inverter fast_hot FO4: 40 ps",
    "gmid fast_hot nmos L=0.13 vgs=1.32: 400 uA/um",
    "leakage sf_cold nmos 0.15/0.13: 1.1 nA",
])
def test_missing_corner_fails(text, committed):
    with pytest.raises(CitationError, match="no such entry"):
        citations.verify(text, committed)


@pytest.mark.parametrize("text", [
    "leakage fast_hot pmos 0.15/1.0: 0.12 nA",
    "leakage fast_hot pmos 0.6/0.25: 0.98 nA",
    "gmid typ nmos L=2.5 vgs=1.2: 60 uA/um",
    "inverter slow_hot FO32: 400 ps",
])
def test_entry_off_the_grid_fails(text, committed):
    with pytest.raises(CitationError, match="no such entry"):
        citations.verify(text, committed)


def test_missing_table_fails(tmp_path):
    with pytest.raises(lookup.TableError):
        lookup.load(tmp_path / "leakage.csv", "leakage")


# CELL READING
def test_cell_citations_attach_to_the_devices_below(tmp_path, committed):
    cell = write_cell(tmp_path / "good.spice", [
        "* PULL-UP",
        "* [leakage fast_hot pmos 1.0/0.25: 1.47 nA]",
        "xp a b vdd vdd sg13_lv_pmos w=1.0u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "* [gmid slow_hot nmos L=0.13 vgs=1.08: 194 uA/um] and [inverter slow_hot FO4: 76.4 ps]",
        "xn a b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u",
    ])
    found = citations.cell_citations(cell)
    assert [(number, text.split()[0], len(devices)) for number, text, devices in found] == [
        (3, "leakage", 1), (5, "gmid", 1), (5, "inverter", 1)]
    assert citations.check_cell(cell, committed) == []


def test_citation_on_another_length_fails(tmp_path, committed):
    cell = write_cell(tmp_path / "length.spice", [
        "* [leakage fast_hot pmos 1.0/0.25: 1.47 nA]",
        "xp a b vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
    ])
    problems = citations.check_cell(cell, committed)
    assert len(problems) == 1 and "L = 0.25" in problems[0]


def test_citation_with_no_device_below_fails(tmp_path, committed):
    cell = write_cell(tmp_path / "alone.spice", [
        "* [gmid slow_hot nmos L=0.13 vgs=1.08: 194 uA/um]",
        "",
        "xn a b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u",
    ])
    assert len(citations.check_cell(cell, committed)) == 1


@pytest.mark.parametrize("comment", [
    "* [gmid slow_hot nmos L=0.13 vgs=1.08 194 uA/um]",
    "* [gmid slow_hot nmos L=0.13 vgs=1.08: 194 uA/um",
    "* gmid slow_hot nmos L=0.13 vgs=1.08: 194 uA/um]",
    "* [gmid slow_hot nmos L=0.13 vgs=1.08: 184 uA/um]",
])
def test_garbled_citation_in_a_cell_fails(tmp_path, committed, comment):
    cell = write_cell(tmp_path / "garbled.spice", [
        comment,
        "xn a b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u",
    ])
    assert len(citations.check_cell(cell, committed)) == 1


def test_missing_cell_fails(tmp_path, committed):
    with pytest.raises(CitationError):
        citations.cell_citations(tmp_path / "none.spice")
    assert citations.check_cell(tmp_path / "none.spice", committed)


# DOCUMENTED FIGURE
def test_documented_reference_input_matches_the_table(committed):
    text = (ROOT / "doc" / "sizing.rst").read_text()
    figures = re.findall(r"reference inverter's input is ([\d.]+) fF", text)
    assert len(figures) == 1
    gmid = committed["gmid"]
    per_um = {device: lookup.gmid(gmid, device, "slow_hot", 0.13, "cgg_per_w", vgs=1.08)
              for device in ("sg13_lv_nmos", "sg13_lv_pmos")}
    expected = 0.5 * per_um["sg13_lv_nmos"] + 1.0 * per_um["sg13_lv_pmos"]
    assert float(figures[0]) == pytest.approx(1e15 * expected, abs=0.005)
