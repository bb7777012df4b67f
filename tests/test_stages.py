import json
import subprocess
import sys
from pathlib import Path

import pytest

from picsel import stages
from picsel.stages import StageError

ROOT = Path(__file__).resolve().parents[1]


def test_stage_times_are_read_in_order(tmp_path):
    path = tmp_path / "stages.tsv"
    path.write_text("14\t30\tinstall\n1502\t2980\tsign-off\n")
    assert stages.stages(path) == [("install", 14.0, 30.0), ("sign-off", 1502.0, 2980.0)]


@pytest.mark.parametrize("text", ["14\t30\n", "14\tmany\tinstall\n", "-1\t30\tinstall\n", "14\t30\t\n", ""],
                         ids=["no name", "not a number", "negative", "empty name", "empty"])
def test_garbled_or_empty_stage_times_fail(tmp_path, text):
    path = tmp_path / "stages.tsv"
    path.write_text(text)
    with pytest.raises(StageError):
        stages.stages(path)


def report(tmp_path, checks):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "open", "checks": checks}))
    return path


def test_check_seconds_are_taken_as_the_sign_off_reports_them(tmp_path):
    path = report(tmp_path, {"drc": {"status": "pass", "seconds": 186.4}, "arcs": {"status": "fail", "seconds": 1076}})
    assert stages.checks(path) == [("drc", "pass", 186.4), ("arcs", "fail", 1076.0)]


@pytest.mark.parametrize("checks", [{}, {"drc": {"status": "pass"}}, {"drc": {"status": "pass", "seconds": "long"}},
                                    {"drc": {"status": "pass", "seconds": -3}}],
                         ids=["no checks", "no seconds", "seconds as text", "negative"])
def test_report_without_the_seconds_of_a_check_fails(tmp_path, checks):
    with pytest.raises(StageError):
        stages.checks(report(tmp_path, checks))


def test_missing_or_broken_report_fails(tmp_path):
    with pytest.raises(StageError, match="no sign-off report"):
        stages.checks(tmp_path / "report.json")
    (tmp_path / "report.json").write_text('{"checks": {"drc": ')
    with pytest.raises(StageError):
        stages.checks(tmp_path / "report.json")


def test_command_prints_both_tables_and_fails_on_a_missing_file(tmp_path):
    (tmp_path / "stages.tsv").write_text("51\t60\tviews\n")
    path = report(tmp_path, {"lvs": {"status": "pass", "seconds": 12}})
    done = subprocess.run([sys.executable, "-m", "picsel.stages", "--stages", str(tmp_path / "stages.tsv"), "--report", str(path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n")[1].split() == ["views", "51", "60"]
    assert ["lvs", "pass", "12"] in [line.split() for line in done.stdout.splitlines()]
    done = subprocess.run([sys.executable, "-m", "picsel.stages", "--report", str(tmp_path / "absent.json")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "no sign-off report" in done.stderr
