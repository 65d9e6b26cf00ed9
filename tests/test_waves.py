import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lm import waves  # noqa: E402
from lm.waves import WaveFileError  # noqa: E402

# Laid out as ngspice 45 writes wrdata with wr_singlescale, wr_vecnames and numdgt=7.
TABLE = """\
 time           v(vdd)         i(vsense)      v(xdut.xsc.det) 
 0.0000000e+00  1.1988012e+00  1.1988012e-03  0.0000000e+00 
 1.0000000e-13  1.1988012e+00  1.2000000e-03  1.0000000e-02 
 2.5000000e-13  1.1900000e+00 -3.0000000e-04  6.0000000e-01 
"""
LISTING = """\
st_0_0_x = 1.1988012e+00
st_0_0_y = -1.2000000e-03

st_0_1_x = 0.0000000e+00
"""


def write(tmp_path, text, name="waves.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# WRDATA TABLES
def test_table_is_read_by_name(tmp_path):
    time, column = waves.read_waves(write(tmp_path, TABLE), ["v(xdut.xsc.det)", ("i(vsense)", "vsense#branch")])
    assert list(time) == [0.0, 1e-13, 2.5e-13]
    assert list(column["i(vsense)"]) == [1.1988012e-03, 1.2e-03, -3e-4]
    assert list(column["v(xdut.xsc.det)"]) == [0.0, 0.01, 0.6]
    assert set(column) == {"v(xdut.xsc.det)", "i(vsense)"}


def test_branch_spelling_is_accepted(tmp_path):
    path = write(tmp_path, TABLE.replace("i(vsense) ", "vsense#branch"))
    column = waves.read_waves(path, [("i(vsense)", "vsense#branch")])[1]
    assert column["i(vsense)"][2] == -3e-4


def test_both_branch_spellings_are_ambiguous(tmp_path):
    path = write(tmp_path, TABLE.replace("v(xdut.xsc.det)", "vsense#branch"))
    with pytest.raises(WaveFileError, match="several spellings"):
        waves.read_waves(path, [("i(vsense)", "vsense#branch")])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (TABLE.split("\n", 1)[1], "header"),
    (TABLE.replace(" time ", " t    "), "header"),
    (TABLE.replace("v(vdd)", "v(xdut.xsc.det)"), "more than once"),
    (TABLE.replace("v(xdut.xsc.det)", "v(xdut.xsc.out)"), "absent"),
    (TABLE.replace("1.1900000e+00", "1.19volt"), "not a finite number"),
    (TABLE.replace("1.1900000e+00", "nan"), "not a finite number"),
    (TABLE.replace("6.0000000e-01 ", ""), "3 cells"),
    (TABLE.replace(" 6.0000000e-01 ", " 6.0000000e-01  1.0 "), "5 cells"),
    (TABLE.replace("2.5000000e-13", "1.0000000e-13"), "does not increase"),
    (TABLE.replace("2.5000000e-13", "0.5000000e-13"), "does not increase"),
    ("\n".join(TABLE.splitlines()[:2]) + "\n", "at least 2"),
])
def test_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(WaveFileError, match=message):
        waves.read_waves(write(tmp_path, text), ["v(xdut.xsc.det)", ("i(vsense)", "vsense#branch")])


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveFileError, match="missing"):
        waves.read_waves(tmp_path / "waves.txt", ["v(vdd)"])


def test_long_table_keeps_every_row(tmp_path):
    time = np.cumsum(np.linspace(1e-13, 3e-12, 5000))
    rows = "".join(f" {t:.7e}  {np.sin(t * 1e10):.7e} \n" for t in time)
    read_time, column = waves.read_waves(write(tmp_path, " time           v(a) \n" + rows), ["v(a)"])
    assert len(read_time) == 5000
    assert column["v(a)"][-1] == pytest.approx(np.sin(time[-1] * 1e10), abs=1e-7)


# PRINT LISTINGS
def test_listing_is_read(tmp_path):
    values = waves.read_values(write(tmp_path, LISTING, "storage.txt"))
    assert values == {"st_0_0_x": 1.1988012, "st_0_0_y": -1.2e-3, "st_0_1_x": 0.0}


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (LISTING + "st_0_1_y = high\n", "not 'name = number'"),
    (LISTING + "st_0_1_y =\n", "not 'name = number'"),
    ("Index   st_0_0_x\n0       1.2\n", "not 'name = number'"),
    (LISTING + "st_0_0_x = 1.0\n", "twice"),
])
def test_garbled_listing_fails(tmp_path, text, message):
    with pytest.raises(WaveFileError, match=message):
        waves.read_values(write(tmp_path, text, "storage.txt"))


def test_missing_listing_fails(tmp_path):
    with pytest.raises(WaveFileError, match="missing"):
        waves.read_values(tmp_path / "storage.txt")


# RUN LOGS
LOG = "No. of Data Rows : 2001\nTransient analysis time = 12.5\nNote: Simulation executed from .control section\n"


def test_transient_time_is_read(tmp_path):
    assert waves.read_transient_seconds(write(tmp_path, LOG, "run.log")) == 12.5


@pytest.mark.parametrize("text", [
    "No. of Data Rows : 2001\n",
    LOG + "Transient analysis time = 13.0\n",
    LOG.replace("12.5", "fast"),
    LOG.replace("12.5", "0"),
])
def test_bad_transient_time_fails(tmp_path, text):
    with pytest.raises(WaveFileError):
        waves.read_transient_seconds(write(tmp_path, text, "run.log"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(WaveFileError, match="missing"):
        waves.read_transient_seconds(tmp_path / "run.log")
