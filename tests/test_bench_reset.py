# ============================================================================
# test_bench_reset.py : sequencer reset test, summary and tools
# ============================================================================

import re
from pathlib import Path

import pytest

from meas import bench_reset
from meas.report import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CLEAN = "summary samples=4145 unknown=0 calibrations=7 expected=7\n"


def test_known_count_is_read():
    text = (CASES / "reset_three_unknown.log").read_text()
    assert bench_reset.unknown_outputs(text) == 3


def test_clean_run_reads_zero():
    assert bench_reset.unknown_outputs(CLEAN) == 0


@pytest.mark.parametrize("text, message", [
    ("", "0 summary lines"),
    ((CASES / "reset_garbled.log").read_text(), "0 summary lines"),
    (CLEAN + CLEAN, "2 summary lines"),
    (CLEAN.replace("samples=4145", "samples=0"), "no output sample"),
    (CLEAN.replace("calibrations=7", "calibrations=6"), "6 of 7 calibrations"),
    (CLEAN.replace("calibrations=7 expected=7", "calibrations=0 expected=0"), "0 of 0"),
])
def test_bad_summary_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        bench_reset.unknown_outputs(text)


def test_main_prints_the_figure(monkeypatch, tmp_path, capsys):
    text = (CASES / "reset_three_unknown.log").read_text()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench_reset, "simulate", lambda folder: text)
    bench_reset.main()
    out = capsys.readouterr().out
    assert "unknown_outputs = 3\n" in out
    assert "unknown code[3] (z) at 6001.000 ns" in out
    assert not re.search(r"(?m)^\w+ = (?!3$)", out)


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench_reset.shutil, "which", lambda name: None)
    with pytest.raises(MeasureError, match="iverilog is not installed"):
        bench_reset.simulate(tmp_path)


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin x = ; end endmodule\n")
    with pytest.raises(MeasureError, match="iverilog exited with"):
        bench_reset.simulate(tmp_path, [broken])


def test_bench_passes_the_sequencer(tmp_path):
    sources = [ROOT / path for path in bench_reset.SOURCES]
    assert bench_reset.unknown_outputs(bench_reset.simulate(tmp_path, sources)) == 0


def test_bench_finds_a_register_left_out_of_reset(tmp_path):
    rtl = (ROOT / "rtl/sequencer.sv").read_text()
    line = "            cmp_clk  <= 1'b0;\n"
    assert rtl.count(line) == 1
    copy = tmp_path / "sequencer.sv"
    copy.write_text(rtl.replace(line, ""))
    text = bench_reset.simulate(tmp_path, [copy, ROOT / "benches/sequencer_reset.sv"])
    assert bench_reset.unknown_outputs(text) > 0
    shown = re.findall(r"(?m)^unknown (\S+) ", text)
    assert shown and set(shown) == {"cmp_clk"}
