# ============================================================================
# test_datasheet_table.py : electrical characteristics table
# ============================================================================
import pytest

from meas.datasheet_table import table, values_of
from meas.report import MeasureError

ROWS = [{"name": "gain", "about": "gain at 1 kHz", "figure": "system.gain", "min": -1.01,
         "max": -0.99, "unit": ""},
        {"name": "noise", "about": "output noise", "figure": "noise.vn", "max": 12, "unit": "uVrms"},
        {"name": "offset", "about": "comparator offset", "figure": "comparator.sigma", "max": 0.4,
         "unit": "mV"}]


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + text)
    return path


def test_typical_min_max_and_a_miss(tmp_path):
    values = values_of(write(tmp_path, "gain,tt,-1.0,,schematic\ngain,ss_cold,-1.02,,schematic\n"
                                       "gain,ff_hot,-0.995,,schematic\n"
                                       "noise,tt,5.97,uVrms,schematic\n"))
    text = table(ROWS, values)
    gain = text.split("gain at 1 kHz")[1].split("* -")[0].splitlines()
    assert gain[2:6] == ["     - -1", "     - -1.02 (missed)", "     - -0.995", "     - extracted core"]
    assert "5.97 uVrms" in text
    assert "no figure" in text.split("comparator offset")[1]
    assert "schematic" in text.split("comparator offset")[1]


def test_quoted_sample_corner(tmp_path):
    values = values_of(write(tmp_path, 'offset,"ff_hot, sigma of 30 samples",0.25,mV,schematic\n'))
    assert values == {"offset": [("ff_hot", 0.25)]}


def test_garbled_value_fails(tmp_path):
    with pytest.raises(MeasureError, match="unreadable"):
        values_of(write(tmp_path, "gain,tt,abc,,schematic\n"))


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(MeasureError, match="unknown corner"):
        values_of(write(tmp_path, "gain,nocorner,-1,,schematic\n"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="not readable"):
        values_of(tmp_path / "none.csv")


def test_bars_of_a_magnitude_are_escaped(tmp_path):
    rows = [{"name": "pop", "about": "largest |OUT| on a 100 ns grid", "figure": "system.pop",
             "max": 25, "unit": "mV"}]
    text = table(rows, values_of(write(tmp_path, "pop,tt,14.5,mV,extracted\n")))
    assert "   * - largest \\|OUT\\| on a 100 ns grid" in text
