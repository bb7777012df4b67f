from pathlib import Path

import pytest

from picsel import libread, sim
from picsel.characterise import cells, liberty

ROOT = Path(__file__).resolve().parents[1]
TYPICAL_LIB = ROOT / "lib" / "picsel_typ_1p20V_25C.lib"
CORNER = sim.load_corners(ROOT / "signoff" / "picsel.limits.toml")["typ_1p20V_25C"]
DECAP_FIGURES = {"rows": {}, "constraints": {}, "capacitance": {}, "leakage": [(((), ()), 400e-12)]}


def committed():
    text = TYPICAL_LIB.read_text()
    return text, text.split("\n")[0][3:-3]


def merge(text, named=(), figures=None, areas=None):
    generator = committed()[1]
    return liberty.merged(text, "kept.lib", "picsel_typ_1p20V_25C", CORNER, list(named), figures or {}, areas or {},
                          generator, cells.cell)


def test_nothing_named_gives_the_kept_library_back():
    text, _ = committed()
    assert merge(text) == text


def test_a_named_cell_replaces_its_group_in_place():
    text, _ = committed()
    found = merge(text, [cells.DECAP], {"picsel_decap_4": DECAP_FIGURES}, {"picsel_decap_4": 7.2576})
    header, groups = liberty.groups(found, "merged")
    assert list(groups) == [cell.name for cell in libread.parse(text).all("cell")]
    assert "    cell_leakage_power : 400;" in groups["picsel_decap_4"]
    _, kept = liberty.groups(text, "kept")
    assert all(groups[name] == lines for name, lines in kept.items() if name != "picsel_decap_4")


def test_a_new_cell_follows_the_kept_groups():
    text, _ = committed()
    _, kept = liberty.groups(text, "kept")
    without = text.replace("\n".join(kept["picsel_decap_4"]) + "\n", "")
    assert "picsel_decap_4" not in without
    found = merge(without, [cells.DECAP], {"picsel_decap_4": DECAP_FIGURES}, {"picsel_decap_4": 7.2576})
    assert list(liberty.groups(found, "merged")[1])[-1] == "picsel_decap_4"


def test_another_header_fails():
    text, _ = committed()
    assert text.count("nom_voltage : 1.2;") == 1
    with pytest.raises(liberty.MergeError, match="characterise every cell"):
        merge(text.replace("nom_voltage : 1.2;", "nom_voltage : 1.25;"))


def test_a_cell_twice_fails():
    text, _ = committed()
    _, kept = liberty.groups(text, "kept")
    group = "\n".join(kept["picsel_decap_4"]) + "\n"
    with pytest.raises(liberty.MergeError, match="twice"):
        liberty.groups(text.replace(group, group + group), "doubled.lib")


def test_garbled_and_cut_libraries_fail():
    text, _ = committed()
    with pytest.raises(libread.LibertyError):
        liberty.groups(text[:len(text) // 2], "cut.lib")
    with pytest.raises(liberty.MergeError, match="closing line"):
        liberty.groups(text.rstrip("\n") + " ", "unended.lib")
    with pytest.raises(liberty.MergeError, match="lies between cell groups"):
        liberty.groups(text.replace("  cell (picsel_decap_4) {", "   cell (picsel_decap_4) {"), "indented.lib")
    with pytest.raises(liberty.MergeError, match="are not the cells"):
        liberty.groups(text.replace("  cell (picsel_mux2i_1) {", "   cell (picsel_mux2i_1) {"), "indented.lib")
