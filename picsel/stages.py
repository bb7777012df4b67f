"""Stage and check times of a CI run: the stages' wall and CPU seconds that .ci/run records, and the seconds of each
sign-off check from the sign-off's report."""
import argparse
import json
import sys
from pathlib import Path


class StageError(Exception):
    pass


def stages(path):
    """[(stage, wall seconds, CPU seconds)] from the lines 'wall<TAB>cpu<TAB>name' that .ci/run writes."""
    path = Path(path)
    if not path.exists():
        raise StageError(f"no stage times at {path}")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("\t")
        try:
            if len(fields) != 3 or not fields[2]:
                raise ValueError
            wall, cpu = float(fields[0]), float(fields[1])
            if wall < 0 or cpu < 0:
                raise ValueError
        except ValueError:
            raise StageError(f"{path}:{number}: garbled stage time {line[:80]!r}") from None
        found.append((fields[2], wall, cpu))
    if not found:
        raise StageError(f"{path} holds no stage")
    return found


def checks(path):
    """[(check, status, seconds)] of a sign-off report.json, in its order."""
    path = Path(path)
    if not path.exists():
        raise StageError(f"no sign-off report at {path}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StageError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) or not report["checks"]:
        raise StageError(f"{path} lists no checks")
    found = []
    for name, check in report["checks"].items():
        seconds = check.get("seconds") if isinstance(check, dict) else None
        if not isinstance(seconds, (int, float)) or isinstance(seconds, bool) or seconds < 0:
            raise StageError(f"{path}: check {name} gives no seconds")
        found.append((name, str(check.get("status", "?")), float(seconds)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m picsel.stages")
    parser.add_argument("--stages", help="stage times that .ci/run wrote")
    parser.add_argument("--report", help="the sign-off's report.json")
    args = parser.parse_args(argv)
    try:
        if args.stages:
            print(f"{'stage':34} {'wall s':>8} {'CPU s':>8}")
            for name, wall, cpu in stages(args.stages):
                print(f"{name:34} {wall:8.0f} {cpu:8.0f}")
        if args.report:
            print(f"{'sign-off check':34} {'status':>8} {'seconds':>8}")
            for name, status, seconds in checks(args.report):
                print(f"{name:34} {status:>8} {seconds:8.0f}")
    except StageError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
