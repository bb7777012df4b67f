import pytest

from picsel.layout.area import check_area, lef_size
from picsel.layout.draw import LayoutError

from tests.conftest import ROOT

LIMITS = ROOT / "signoff" / "picsel.limits.toml"
ROWS = {"mux2i_area": ("picsel_mux2i_1", "sg13g2_mux2_1"), "latp_area": ("picsel_latp_1", "sg13g2_dlhrq_1"),
        "latn_area": ("picsel_latn_1", "sg13g2_dllrq_1"), "icg_area": ("picsel_icg_1", "sg13g2_lgcp_1")}


def lef_text(name, width, height=3.78):
    return f"VERSION 5.7 ;\nMACRO {name}\n  CLASS CORE ;\n  SIZE {width} BY {height} ;\nEND {name}\n\nEND LIBRARY\n"


@pytest.mark.parametrize("row", sorted(ROWS))
def test_cells_within_area_rows(row):
    cell, _ = ROWS[row]
    area, bound = check_area(ROOT / "lef" / f"{cell}.lef", LIMITS, row)
    assert area <= bound


@pytest.mark.parametrize("row", sorted(ROWS))
def test_area_bound_is_kit_counterpart(kit, row):
    _, counterpart = ROWS[row]
    width, height = lef_size(kit / "lef" / "sg13g2_stdcell.lef", counterpart)
    _, bound = check_area(ROOT / "lef" / f"{ROWS[row][0]}.lef", LIMITS, row)
    assert bound == pytest.approx(width * height, abs=1e-6)


def test_just_past_the_bound_fails(tmp_path):
    at_bound = tmp_path / "at.lef"
    at_bound.write_text(lef_text("picsel_mux2i_1", 4.8))
    assert check_area(at_bound, LIMITS, "mux2i_area")[0] == pytest.approx(18.144)
    past = tmp_path / "past.lef"
    past.write_text(lef_text("picsel_mux2i_1", 4.805))
    with pytest.raises(LayoutError, match="over the 18.144 um2"):
        check_area(past, LIMITS, "mux2i_area")


def test_missing_and_garbled_lef_fail(tmp_path):
    with pytest.raises(LayoutError, match="no LEF file"):
        check_area(tmp_path / "absent.lef", LIMITS, "mux2i_area")
    garbled = tmp_path / "garbled.lef"
    garbled.write_text("MACRO picsel_mux2i_1\n  SIZE 3.84 BY ;\nEND picsel_mux2i_1\n")
    with pytest.raises(LayoutError, match="0 SIZE statements"):
        check_area(garbled, LIMITS, "mux2i_area")
    other = tmp_path / "other.lef"
    other.write_text(lef_text("picsel_latp_1", 5.76))
    with pytest.raises(LayoutError, match="has no macro picsel_mux2i_1"):
        check_area(other, LIMITS, "mux2i_area")
    with pytest.raises(LayoutError, match="no spec row nokit_area"):
        check_area(other, LIMITS, "nokit_area")
