# ============================================================================
# test_density.py : current density of drawn stripes, vias and buses
# ============================================================================

import klayout.db as kdb
import pytest

from meas import density
from meas.report import MeasureError

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0)}
DEVICES = {"GPH": 0.8}
NETS = {"OUT": 0.8, "VPH": 0.8}


# ----------------------------------------------------------------------------
# A two-finger pMOS, drain up to an OUT bus, sources down to a VPH bus
# ----------------------------------------------------------------------------
def draw(path, neck, labels=("OUT", "VPH", "GPH")):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("dut")
    index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(layer, x1, y1, x2, y2):
        cell.shapes(index[layer]).insert(kdb.DBox(x1, y1, x2, y2))

    def label(layer, x, y, text):
        if text in labels:
            target = layout.layer(LAYERS[layer][0], 25)
            cell.shapes(target).insert(kdb.DText(text, kdb.DTrans(x, y)))

    # fingers 2 um long, gates joined by a contacted poly bar
    box("Activ", 0.0, 0.0, 1.96, 2.0)
    for x in (0.34, 1.17):
        box("GatPoly", x, -1.2, x + 0.45, 2.18)
    box("GatPoly", 0.34, -1.2, 1.62, -0.9)
    box("Cont", 0.9, -1.13, 1.06, -0.97)
    box("Metal1", 0.8, -1.2, 1.16, -0.9)
    label("Metal1", 1.0, -1.05, "GPH")

    # sources at both ends, drain between the fingers
    for xc in (0.17, 0.98, 1.79):
        for y in (0.3, 0.8, 1.3):
            box("Cont", xc - 0.08, y, xc + 0.08, y + 0.16)
        box("Metal1", xc - 0.1, 0.0, xc + 0.1, 2.0)
        for y in (0.2, 0.6, 1.0, 1.4):
            box("Via1", xc - 0.095, y, xc + 0.095, y + 0.19)

    # drain stripe, its neck, then into the OUT bus
    box("Metal2", 0.68, 0.0, 1.28, 2.0)
    box("Metal2", 0.98 - neck / 2, 2.0, 0.98 + neck / 2, 3.0)
    box("Metal2", 0.48, 3.0, 1.48, 5.8)
    box("Metal3", -1.0, 4.0, 3.0, 6.0)
    for x in (0.6, 1.1):
        for y in (4.2, 4.7, 5.2):
            box("Via2", x, y, x + 0.19, y + 0.19)
    label("Metal3", 2.5, 5.0, "OUT")

    # source stripes down into the VPH bus
    for xc in (0.17, 1.79):
        box("Metal2", xc - 0.25, -5.8, xc + 0.25, 2.0)
        for y in (-5.6, -5.1, -4.6):
            box("Via2", xc - 0.095, y, xc + 0.095, y + 0.19)
    box("Metal3", -1.0, -6.0, 3.0, -4.0)
    label("Metal3", 2.5, -5.0, "VPH")

    layout.write(str(path))
    return path


def ratio_of(path):
    sections, counts = density.measure(path, DEVICES, NETS)
    return density.worst(sections), counts


# ----------------------------------------------------------------------------
# Stripes
# ----------------------------------------------------------------------------
def test_narrow_neck_fails_by_its_width(tmp_path):
    # the drain collects both fingers, 0.8 mA, through 0.2 um of Metal2 (0.4 mA)
    section, counts = ratio_of(draw(tmp_path / "neck.gds", 0.2))
    assert counts == {"GPH": 2}
    assert (section.net, section.layer) == ("OUT", "Metal2")
    assert section.size == pytest.approx(0.2)
    assert section.current_ma == pytest.approx(0.8)
    assert section.ratio == pytest.approx(2.0)


def test_wide_stripe_passes(tmp_path):
    # narrowest is now the 0.6 um stripe over the fingers (1.2 mA)
    section, _ = ratio_of(draw(tmp_path / "wide.gds", 1.0))
    assert (section.net, section.layer) == ("OUT", "Metal2")
    assert section.ratio == pytest.approx(0.8 / 1.2)


def test_source_stripes_carry_one_finger(tmp_path):
    sections, _ = density.measure(draw(tmp_path / "wide.gds", 1.0), DEVICES, NETS)
    sources = [item for item in sections if item.net == "VPH" and item.layer == "Metal2"]
    assert len(sources) == 2
    assert all(item.current_ma == pytest.approx(0.4) for item in sources)
    vias = [item for item in sections if item.net == "OUT" and item.layer == "Via1"]
    assert [(item.size, item.current_ma) for item in vias] == [(4, pytest.approx(0.8))]


@pytest.mark.parametrize("first, second", [(0.5, 1.5), (1.5, 0.5)])
def test_worst_in_either_order(first, second):
    sections = [density.Section("OUT", "Metal2", (0, 0), 1.0, first, 1.0),
                density.Section("VPH", "Via2", (0, 0), 2, second, 1.0)]
    assert density.worst(sections).ratio == max(first, second)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------
def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file")
    with pytest.raises(MeasureError, match="not a readable layout"):
        ratio_of(path)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        ratio_of(tmp_path / "none.gds")


def test_unlabelled_net_fails(tmp_path):
    with pytest.raises(MeasureError, match="no net labelled VPH"):
        ratio_of(draw(tmp_path / "nolabel.gds", 1.0, labels=("OUT", "GPH")))


def test_device_without_fingers_fails(tmp_path):
    with pytest.raises(MeasureError, match="no finger of GNH"):
        density.measure(draw(tmp_path / "wide.gds", 1.0), {"GPH": 0.8, "GNH": 0.8}, NETS)


# ----------------------------------------------------------------------------
# Fingers in the extracted netlist
# ----------------------------------------------------------------------------
def test_netlist_fingers_either_terminal(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt outstage GPH OUT VPH\n"
                    "X0 OUT GPH VPH VPH sg13_hv_pmos w=3u l=0.45u\n"
                    "X1 VPH GPH OUT VPH sg13_hv_pmos w=3u l=0.45u\n"
                    "X2 ISU GPH VPH VPH sg13_hv_pmos w=3u l=0.45u\n"
                    "X3 OUT ZPH cap_cmim w=36.5u l=36.5u\n"
                    ".ends\n")
    assert density.netlist_fingers(path, ["GPH", "GNH"]) == {"GPH": 2, "GNH": 0}


def test_netlist_fingers_merged_instances(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("X0 OUT GPH VPH VPH sg13_hv_pmos w=3u l=0.45u m=196\n"
                    "X1 OUT GPH VPH VPH sg13_hv_pmos w=3u l=0.45u as=1.02p m=4\n"
                    "X2 OUT GNH VNH VNH sg13_hv_nmos w=1u l=0.45u m=x\n")
    with pytest.raises(MeasureError, match="multiplier"):
        density.netlist_fingers(path, ["GPH", "GNH"])
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    assert density.netlist_fingers(path, ["GPH", "GNH"]) == {"GPH": 200, "GNH": 0}


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="not readable"):
        density.netlist_fingers(tmp_path / "none.spice", ["GPH"])
