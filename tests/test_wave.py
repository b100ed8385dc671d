# ============================================================================
# test_wave.py : ngspice data file readers
# ============================================================================

import numpy as np
import pytest

from meas.report import MeasureError, emit
from meas.wave import read_vectors, read_wrdata


def test_two_vectors(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0.0  1.0  0.0  -2.0\n 1e-6 1.5 1e-6 -2.5\n")
    x, (first, second) = read_vectors(path, 2)
    assert np.allclose(x, [0, 1e-6])
    assert np.allclose(first, [1.0, 1.5])
    assert np.allclose(second, [-2.0, -2.5])


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("\n")
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_garbled_line(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1\n1e-6 nonsense\n")
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_wrong_column_count(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(MeasureError):
        read_vectors(path, 3)


def test_emit_refuses_nan(capsys):
    emit("gain", -1.0)
    assert capsys.readouterr().out.strip() == "gain = -1"
    with pytest.raises(MeasureError):
        emit("gain", float("nan"))
