# ============================================================================
# test_merge_parallel.py : finger merging of the core's simulation netlist
# ============================================================================
from pathlib import Path

import pytest

from layout.merge_parallel import merge

CASES = Path(__file__).parent / "cases"


def instances(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_fingers_of_one_size_join_whatever_their_orientation():
    merged = merge((CASES / "merge_fingers.spice").read_text().splitlines())
    counts = {words[0]: words[-1] for words in instances(merged)}
    assert counts == {"X0": "m=3", "X3": "m=2", "X5": "m=1"}


def test_edge_finger_keeps_its_areas_against_the_drain():
    merged = merge((CASES / "merge_fingers.spice").read_text().splitlines())
    edge = next(words for words in instances(merged) if words[0] == "X3")
    assert "ad=0.2p" in edge and "as=0.4p" in edge


def test_other_lines_pass_through():
    merged = merge((CASES / "merge_fingers.spice").read_text().splitlines())
    assert "C0 OUT VN 1.5f" in merged
    assert merged[-1] == ".ends pair"


def test_instance_with_its_own_multiplier_is_refused():
    with pytest.raises(SystemExit):
        merge(["X0 D G S B sg13_hv_nmos w=1u l=0.45u m=2"])
