import sys
from pathlib import Path

from .report import document, write_csv
from .sweeps import SweepError, sweep

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "tables"
DOCUMENT = ROOT / "doc" / "sizing_tables.rst"


def main():
    try:
        gmid, inverter = sweep(BUILD)
    except (SweepError, OSError, RuntimeError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1

    write_csv(BUILD / "gmid.csv", gmid)
    write_csv(BUILD / "inverter.csv", inverter)
    DOCUMENT.write_text(document(gmid, inverter))
    print(f"tables: wrote {BUILD / 'gmid.csv'}, {BUILD / 'inverter.csv'} and {DOCUMENT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
