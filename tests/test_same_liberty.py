from pathlib import Path

import pytest

from picsel import libcompare
from picsel.characterise import constraints

ROOT = Path(__file__).resolve().parents[1]
CELL = "picsel_latp_1"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
# picsel_latp_1 as the characteriser of commit 8c2217d wrote it, with the library header, at each corner
BEFORE = ROOT / "tests" / "cases" / "liberty"
BUILT = ROOT / "build" / "lib"
D_SETUP = "picsel_latp_1 / pin D / timing related_pin=GATE timing_type=setup_falling"
# Constraint entries that now lie more than 1 ps from before, with their values before and now in ns. Each one's
# failing end was within a few tenths of a picosecond of its limit, and a trial on a copy of its own moves crossings
# by about that much against a copy among others in a deck. setup_falling rise [2] and fall [5] are at a 2.5074 ns
# ramp, where the search's resolution is 4.2 ps.
MOVED = {
    "typ_1p20V_25C": {
        (D_SETUP, "rise_constraint", 2): (0.1951, 0.1906),
        (D_SETUP, "fall_constraint", 4): (0.0325, 0.0340),
        (D_SETUP, "fall_constraint", 5): (-0.0548, -0.0526),
    },
    "slow_1p08V_125C": {
        (D_SETUP, "fall_constraint", 1): (-0.1634, -0.1623),
        ("picsel_latp_1 / pin D / timing related_pin=GATE timing_type=hold_falling", "fall_constraint", 3): (-0.1714, -0.1725),
        ("picsel_latp_1 / pin RESET_B / timing related_pin=GATE timing_type=recovery_falling", "rise_constraint", 1):
            (-0.2167, -0.2178),
    },
}


def paths(corner):
    built = BUILT / f"picsel_{corner}.lib"
    if not built.is_file():
        pytest.fail(f"no {built}; run make lib first")
    return BEFORE / f"latp_{corner}.lib", built


@pytest.mark.parametrize("corner", CORNERS)
def test_tables_and_figures_equal_before_within_half_a_percent_or_half_a_picosecond(corner):
    kinds = libcompare.TIMES + libcompare.ENERGIES + libcompare.SCALARS + ("leakage_power",)
    assert libcompare.differences(*paths(corner), CELL, kinds) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_constraints_are_within_a_picosecond_of_before_but_the_listed_entries(corner):
    found = {(entry.place, entry.kind, entry.index): (before, after)
             for entry, before, after in libcompare.differences(*paths(corner), CELL, libcompare.CONSTRAINTS)}
    assert set(found) == set(MOVED[corner])
    for key, (before, after) in found.items():
        assert (before, after) == pytest.approx(MOVED[corner][key], abs=1e-9)


@pytest.mark.xfail(strict=True, reason="listed on signoff/pending: six entries of picsel_latp_1 lie 1.1 to 4.5 ps from before")
@pytest.mark.parametrize("corner", CORNERS)
def test_every_constraint_is_within_a_picosecond_of_before(corner):
    assert libcompare.differences(*paths(corner), CELL, libcompare.CONSTRAINTS) == []


def test_listed_entries_lie_within_their_search_resolution_and_a_half_picosecond():
    slews = constraints.CONSTRAINT_SLEWS
    for corner in CORNERS:
        for (_, _, index), (before, after) in MOVED[corner].items():
            point = (slews[index // 3], slews[index % 3])
            assert abs(after - before) * 1e-9 <= constraints.resolution(point) + 0.5e-12
