import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import plot_offset  # noqa: E402


def sample(folder, text):
    folder.mkdir()
    (folder / "run.log").write_text(text)
    return folder


def test_offsets_are_read_in_order(tmp_path):
    first = sample(tmp_path / "a", "noise\noffset_mv = -2.5e+00\n")
    second = sample(tmp_path / "b", "offset_mv = 1.25e+01\nend\n")
    assert list(plot_offset.read_offsets([first, second])) == [-2.5, 12.5]
    assert list(plot_offset.read_offsets([second, first])) == [12.5, -2.5]


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        plot_offset.read_offsets([tmp_path / "none"])


@pytest.mark.parametrize("text", ["", "offset = 3\n", "offset_mv = 1\noffset_mv = 2\n"])
def test_garbled_log_fails(tmp_path, text):
    with pytest.raises(SystemExit, match="expected one"):
        plot_offset.read_offsets([sample(tmp_path / "a", text)])


def test_value_that_is_not_a_number_fails(tmp_path):
    with pytest.raises(SystemExit, match="not a number"):
        plot_offset.read_offsets([sample(tmp_path / "a", "offset_mv = nan-ish\n")])
