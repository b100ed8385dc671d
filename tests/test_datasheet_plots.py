# ============================================================================
# test_datasheet_plots.py : trim samples read from a run folder
# ============================================================================

import pytest

from meas import datasheet_plots
from meas.report import MeasureError


def write_sample(root, corner, index, raw, trimmed):
    folder = root / "spec" / "trim" / f"{corner}_sample_{index}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(
        f"attempt 1, sparse solver: ran to the end\noffset_raw_mv = {raw}\n"
        f"offset_mv = {trimmed}\ncode = 31\n")


def test_samples_by_corner(tmp_path):
    for corner in datasheet_plots.CORNERS:
        write_sample(tmp_path, corner, 1, -0.75, 0.125)
        write_sample(tmp_path, corner, 2, 1.5, -0.25)
    found = datasheet_plots.trim_samples(tmp_path)
    assert sorted(found) == sorted(datasheet_plots.CORNERS)
    assert found["ss_cold"].tolist() == [[-0.75, 0.125], [1.5, -0.25]]


def test_a_sample_without_its_trimmed_offset_fails(tmp_path):
    for corner in datasheet_plots.CORNERS:
        write_sample(tmp_path, corner, 1, -0.75, 0.125)
    log = tmp_path / "spec" / "trim" / "tt_sample_1" / "command.log"
    log.write_text("offset_raw_mv = -0.75\n")
    with pytest.raises(MeasureError, match="not both offsets"):
        datasheet_plots.trim_samples(tmp_path)


def test_a_missing_corner_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, -0.75, 0.125)
    with pytest.raises(MeasureError, match="no trim samples"):
        datasheet_plots.trim_samples(tmp_path)
