from pathlib import Path

import pytest

from picsel import sim
from picsel.characterise.ledger import PARTS
from picsel.sim import SimulationError

ROOT = Path(__file__).resolve().parents[1]
MUX = ROOT / "build" / "extracted" / "picsel_mux2i_1.spice"


@pytest.fixture(scope="module")
def corner():
    return sim.load_corners(ROOT / "signoff" / "picsel.limits.toml")["typ_1p20V_25C"]


@pytest.fixture
def netlist():
    if not MUX.is_file():
        pytest.fail(f"no extracted netlist {MUX}; run make extract first")
    return MUX


def divider(volts, control):
    """A two-resistor divider whose middle node is printed, with further control lines."""
    return "\n".join(["v1 a 0 " + f"{volts:g}", "r1 a b 1k", "r2 b 0 1k", ".control", "op", "print v(b)", *control, ".endc"])


def mux_body(netlist, stem):
    """One picsel_mux2i_1 with A0 toggling, written to stem.txt."""
    return "\n".join([f'.include "{netlist}"', "vvss vss 0 0", "vvdd vdd 0 1.2",
                      "xm y a0 a1 s vdd vss picsel_mux2i_1", "va0 a0 0 pwl(0 0 100p 0 130p 1.2 600p 1.2 630p 0)",
                      "va1 a1 0 1.2", "vs s 0 0", "cy y 0 10f", sim.OPTIONS, ".control",
                      "tran 10p 1n 0 10p", f"wrdata {stem}.txt v(y) i(vvdd)", ".endc"])


def ports(netlist):
    return " ".join(sim.ports(netlist, "picsel_mux2i_1"))


# MODEL CARDS
def test_header_loads_only_the_model_files_a_deck_uses(corner, netlist):
    used = corner.header(sim.uses(mux_body(netlist, "waves")))
    assert "cornerMOSlv.lib mos_tt" in used
    assert all(name not in used for name in ("cornerMOShv", "cornerRES", "cornerCAP", "cornerHBT", "cornerDIO", "bondpad"))
    assert ".lib" not in corner.header(sim.uses(divider(1.0, [])))
    full = corner.header()
    assert all(name in full for name in ("cornerMOSlv", "cornerMOShv", "cornerRES", "cornerCAP", "cornerHBT", "cornerDIO"))


def test_deck_with_the_used_model_files_gives_the_waves_of_the_full_corner_header(tmp_path, corner, netlist):
    assert ports(netlist).split()[:4] == ["Y", "A0", "A1", "S"], "the bench below wires the netlist's port order"
    body = mux_body(netlist, "waves")
    found = {}
    for kind, header in (("full", corner.header()), ("used", corner.header(sim.uses(body)))):
        folder = tmp_path / kind
        folder.mkdir()
        deck = folder / "deck.sp"
        deck.write_text(f"* {kind}\n{header}{body}\n.end\n")
        sim.batch(folder, deck)
        found[kind] = (folder / "waves.txt").read_text()
    assert found["used"].count("\n") > 50
    assert found["used"] == found["full"]


def test_model_file_without_its_section_fails(tmp_path):
    library = tmp_path / "corner.lib"
    library.write_text(".lib mos_tt\n.subckt one a b\n.ends\n.endl mos_tt\n")
    assert sim.defined(library, "mos_tt") == {"one"}
    with pytest.raises(sim.CornerError, match="no section mos_ss"):
        sim.defined(library, "mos_ss")


# PERSISTENT NGSPICE
def test_session_runs_decks_in_one_process(tmp_path, corner):
    with sim.session() as current:
        first = sim.run(tmp_path / "one", "one", corner, divider(2.0, []))
        second = sim.run(tmp_path / "two", "two", corner, divider(4.0, []))
        assert current.starts == 1
    assert sim.values(first, ["v(b)"])["v(b)"] == pytest.approx(1.0)
    assert sim.values(second, ["v(b)"])["v(b)"] == pytest.approx(2.0)
    assert current.process is None


def test_ngspice_that_ends_fails_that_run_alone(tmp_path, corner):
    with sim.session() as current:
        sim.run(tmp_path / "before", "before", corner, divider(2.0, []))
        with pytest.raises(SimulationError, match="ngspice ended during"):
            sim.run(tmp_path / "dies", "dies", corner, divider(3.0, ["quit"]))
        after = sim.run(tmp_path / "after", "after", corner, divider(6.0, []))
        assert current.starts == 2
    assert sim.values(after, ["v(b)"])["v(b)"] == pytest.approx(3.0)


def test_ngspice_error_fails_that_run_alone(tmp_path, corner):
    broken = '.include "absent_cell.spice"\n' + divider(3.0, ["tran 1n 10n", "wrdata stale.txt v(b)"])
    with sim.session() as current:
        with pytest.raises(SimulationError, match=r"absent_cell\.spice"):
            sim.run(tmp_path / "broken", "broken", corner, broken)
        assert current.process is None
        after = sim.run(tmp_path / "after", "after", corner, divider(8.0, []))
    assert sim.values(after, ["v(b)"])["v(b)"] == pytest.approx(4.0)


def test_circuit_that_lost_its_ngspice_is_not_run_on_another(tmp_path, corner):
    lines = ["v1 a 0 pwl(0 0 1n 2)", "r1 a b 1k", "r2 b 0 1k"]
    with sim.session():
        with sim.Circuit(tmp_path, "divider", corner, lines) as circuit:
            waves = circuit.transient([], 2e-9, ["v(b)"], "good", 0)
            assert waves.at("v(b)", 2e-9) == pytest.approx(1.0)
            with pytest.raises(SimulationError):
                sim.run(tmp_path / "dies", "dies", corner, divider(3.0, ["quit"]))
            with pytest.raises(SimulationError, match="no longer loaded"):
                circuit.transient([], 2e-9, ["v(b)"], "after", 0)
    assert not (tmp_path / "after.txt").exists()


def test_circuit_takes_its_changes_between_transients(tmp_path, corner):
    lines = ["v1 a 0 1", "r1 a b 1k", "r2 b 0 1k"]
    with sim.session():
        with sim.Circuit(tmp_path, "divider", corner, lines) as circuit:
            first = circuit.transient([], 1e-9, ["v(b)"], "first", 0)
            second = circuit.transient(["alter r2 = 3k"], 1e-9, ["v(b)"], "second", 0)
    assert first.at("v(b)", 0.5e-9) == pytest.approx(0.5)
    assert second.at("v(b)", 0.5e-9) == pytest.approx(0.75)


def test_circuit_needs_an_open_session(tmp_path, corner):
    with pytest.raises(SimulationError, match="open session"):
        with sim.Circuit(tmp_path, "divider", corner, ["v1 a 0 1", "r1 a 0 1k"]):
            pass


# LEDGER
def test_ledger_file_gives_the_totals_by_cell_and_part(tmp_path):
    ledger = sim.Ledger()
    ledger.add(7, 1500.0, 2.5, "picsel_latp_1", "rows")
    ledger.add(1, 200.0, 0.5, "picsel_latp_1", "constraints")
    ledger.add(0, 0.0, 0.25, "picsel_latp_1", "constraints")
    ledger.add(3, 900.0, 1.0, "picsel_mux2i_1", "rows")
    ledger.write(tmp_path / "ledger.tsv")
    read = sim.read_ledger(tmp_path / "ledger.tsv")
    assert read.totals("picsel_latp_1", "constraints") == (2, 1, pytest.approx(200.0), pytest.approx(0.75))
    assert read.totals(part="rows") == (2, 10, pytest.approx(2400.0), pytest.approx(3.5))
    lines = read.report(["picsel_latp_1", "picsel_mux2i_1"], PARTS).splitlines()
    assert any(line.split()[:6] == ["picsel_latp_1", "constraints", "2", "1", "0.2", "1"] for line in lines)
    assert any(line.split()[:2] == ["all", "rows"] and line.split()[4] == "2.4" for line in lines)


GOOD = "label\tpart\ttransients\tdevice_ns\tseconds\npicsel_latp_1\trows\t7\t1500.0\t2.5\n"


@pytest.mark.parametrize("text, problem", [
    (GOOD.replace("\t2.5\n", "\n"), "garbled entry"),
    (GOOD.replace("1500.0", "many"), "garbled entry"),
    (GOOD.replace("\t7\t", "\t-7\t"), "garbled entry"),
    (GOOD.replace("picsel_latp_1\trows", "picsel_latp_1\t"), "garbled entry"),
    (GOOD.split("\n", 1)[1], "not a ledger"),
    (GOOD.split("\n", 1)[0] + "\n", "no entry"),
], ids=["missing seconds", "not a number", "negative count", "no part", "no header", "empty"])
def test_ledger_with_a_missing_or_garbled_entry_fails(tmp_path, text, problem):
    (tmp_path / "ledger.tsv").write_text(text)
    with pytest.raises(SimulationError, match=problem):
        sim.read_ledger(tmp_path / "ledger.tsv")


def test_missing_ledger_fails(tmp_path):
    with pytest.raises(SimulationError, match="no ledger"):
        sim.read_ledger(tmp_path / "ledger.tsv")
