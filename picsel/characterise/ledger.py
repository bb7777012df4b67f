import argparse
import sys

from .. import sim

PARTS = ("rows", "constraints", "capacitance", "leakage")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m picsel.characterise.ledger",
                                     description="print a characterisation ledger by cell and by part")
    parser.add_argument("ledger", help="ledger.tsv of a characterisation run")
    args = parser.parse_args(argv)
    try:
        ledger = sim.read_ledger(args.ledger)
    except sim.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    labels = list(dict.fromkeys(entry[0] for entry in ledger.entries))
    print(ledger.report(labels, PARTS))
    runs, transients, device_ns, busy = ledger.totals()
    print(f"{runs} ngspice runs, {transients} transients, {device_ns / 1e3:.1f} device-us, {busy:.0f} s of ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
