import argparse
import re
import sys
import tomllib
from datetime import date
from pathlib import Path

from .measure import MeasureError
from .rst import grid_table, heading
from .values import read_values_table

ROOT = Path(__file__).resolve().parents[1]


class NoteError(Exception):
    """A configuration or a signoff output that the note cannot be written from."""


# CONFIGURATION

def read_configuration(path, root=ROOT):
    """Own corners of the file, and the rows of the file and of everything it includes."""
    corners, rows = [], []
    pending, seen = [Path(path)], set()
    while pending:
        current = pending.pop(0)
        if current in seen:
            continue
        seen.add(current)
        full = current if current.is_absolute() else root / current
        try:
            settings = tomllib.loads(full.read_text())
        except OSError as error:
            raise NoteError(f"{current}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise NoteError(f"{current}: {error}") from None
        if current == Path(path):
            corners = settings.get("corner", [])
        rows += settings.get("spec", [])
        include = settings.get("include", [])
        pending += [Path(name) for name in ([include] if isinstance(include, str) else include)]
    if not corners:
        raise NoteError(f"{path} adds no corner")
    return corners, {row["name"]: row for row in rows if "name" in row}


# SIGNOFF OUTPUT

ROW_LINE = re.compile(r"^row (?P<name>[\w.+-]+), (?P<verdict>(?:met|missed|measured)(?: on the schematic)?"
                      r"|not measured): (?P<detail>.*)$")
ROW_DETAIL = re.compile(r"^(?P<worst>\S+(?: \S+)?) \((?P<limit>[^)]*)\) at (?P<where>\S+)"
                        r"(?:; (?P<count>\d+) values from \S+ to \S+(?:, (?P<outside>\d+) outside)?)?$")
SUMMARY_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>[\w.+-]+): (?P<text>.*)$")
FIGURE_LIST = re.compile(r"^\w+=\S+(?:, \w+=\S+)*(?: and \d+ more)?$")
CLOSING_LINE = re.compile(r"^Not a sign-off\. (?P<netlists>.+); runs in (?P<folder>\S+)$")


def read_output(text, benches):
    """Runs, rows and netlists from what `signoff sim` printed. Every line must be read."""
    runs, rows, netlists = [], [], None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("row "):
            match = ROW_LINE.match(line)
            if not match:
                raise NoteError(f"line {number}: unread row line {line!r}")
            row = {"name": match["name"], "verdict": match["verdict"], "detail": match["detail"],
                   "worst": "", "limit": "", "where": "", "outside": ""}
            if row["verdict"] != "not measured":
                detail = ROW_DETAIL.match(match["detail"])
                if not detail:
                    raise NoteError(f"line {number}: row {row['name']} gives no worst figure: {line!r}")
                row |= {"worst": detail["worst"], "limit": detail["limit"], "where": detail["where"]}
                if detail["outside"]:
                    row["outside"] = f"{detail['outside']} of {detail['count']}"
            rows.append(row)
        elif match := CLOSING_LINE.match(line):
            netlists = match["netlists"]
        elif (match := SUMMARY_LINE.match(line)) and match["bench"] in benches:
            runs.append({"bench": match["bench"], "corner": match["corner"], "text": match["text"],
                         "failed": not FIGURE_LIST.match(match["text"])})
        else:
            raise NoteError(f"line {number}: unread line {line!r}")
    if netlists is None:
        raise NoteError("signoff printed no closing line, so its output is incomplete")
    if not runs:
        raise NoteError("signoff printed no run")
    if not rows:
        raise NoteError("signoff printed no row")
    return runs, rows, netlists


def read_values(path):
    """Figures that signoff wrote, keyed by row and then by corner, and each row's unit."""
    try:
        return read_values_table(path)
    except MeasureError as error:
        raise NoteError(str(error)) from None


# NOTE

def passives(corner):
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    return res if res == cap else f"{res}, {cap}"


def corner_table(corners, low="vdd3"):
    header = ["Crossing", "Process", "VDD (V)", f"{low.upper()} (V)", "VH (V)", "Temp (C)", "Res, cap"]
    body = []
    for corner in corners:
        params = corner.get("params", {})
        body.append([corner["name"], corner["process"], f"{corner['vdd']:.2f}",
                     f"{params[low]:.2f}" if low in params else "none",
                     f"{params['vh']:.2f}" if "vh" in params else "none",
                     f"{corner['temp']:g}", passives(corner)])
    return grid_table(header, body)


def verdict_table(rows, settings):
    body = []
    for row in rows:
        verdict = row["verdict"]
        if verdict == "not measured":
            verdict += f", {row['detail']}"
        if row["outside"]:
            verdict += f", {row['outside']} outside"
        if settings[row["name"]].get("stretch"):
            verdict += " (stretch)"
        body.append([row["name"], row["limit"], row["worst"], row["where"], verdict])
    return grid_table(["Row", "Limit", "Worst", "Crossing", "Verdict"], body)


def figure_table(rows, values, units, crossings):
    body = []
    for row in rows:
        figures = values.get(row["name"], {})
        body.append([row["name"], units.get(row["name"], "")]
                    + [f"{figures[name]:.4g}" if name in figures else "none" for name in crossings])
    return grid_table(["Row", "Unit"] + crossings, body)


def bench_of(row):
    return row.get("figure", "").split(".")[0]


def listing(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


# Title, latch rails, make target and the latch's lower rail of each mode's note.
MODES = {
    "4": ("Corner crossings", "VDD3 and VH at three and four times VDD", "make crossings", "vdd3"),
    "5": ("Corner crossings of the 5 x VDD mode", "VDD4 and VH at four and five times VDD", "make crossings5", "vdd4"),
}


def document(configuration, output, values_path, command, day, status, root=ROOT, mode="4"):
    corners, settings = read_configuration(configuration, root)
    runs, rows, netlists = read_output(output, {bench_of(row) for row in settings.values()})
    values, units = read_values(values_path)

    unknown = sorted({row["name"] for row in rows} - set(settings))
    if unknown:
        raise NoteError(f"rows {', '.join(unknown)} are not in {configuration}")
    own = [corner["name"] for corner in corners]
    printed = {run["corner"] for run in runs} | {where for figures in values.values() for where in figures}
    foreign = sorted(printed - set(own))
    if foreign:
        raise NoteError(f"corners {', '.join(foreign)} are not crossings of {configuration}")
    strays = sorted(set(values) - {row["name"] for row in rows})
    if strays:
        raise NoteError(f"the values table holds rows {', '.join(strays)} that signoff did not print")
    benches = list(dict.fromkeys(run["bench"] for run in runs))
    others = [row["name"] for row in rows if bench_of(settings[row["name"]]) not in benches]
    if others:
        raise NoteError(f"rows {', '.join(others)} belong to no bench that ran")

    ran = {run["corner"] for run in runs}
    crossings = [corner for corner in corners if corner["name"] in ran]
    names = [corner["name"] for corner in crossings]

    title, rails, target, low = MODES[mode]
    lines = [f".. Written by {target} from the output of signoff sim. Edit the writer, not this file.", ""]
    lines += heading(title, "=")
    lines += [
        "Watlift is signed off at five corners that pair slow devices with low supply and fast devices with "
        "high supply, with the passives at one end. The crossings below are the other combinations of process, "
        f"supply, temperature and passives that the specification's ranges allow, with {rails}. "
        f"They are the corners of ``{configuration}``, which includes the sign-off "
        "configuration. The sign-off command ran the shortest bench of each block "
        f"({listing(benches)}) once at each crossing, without mismatch, and judged every row of those "
        "benches there, with the crossings in place of each row's own corners. The verdicts and figures below "
        "are signoff's own, as it printed them and wrote them to its values table.",
        "",
    ]
    left_out = [name for name in own if name not in ran]
    if left_out:
        lines += [f"The run left out the crossings {listing(left_out)}.", ""]
    lines += corner_table(crossings, low)

    lines += heading("Verdicts", "-")
    lines += ["A verdict covers the row at every crossing, and the worst figure is given with its crossing. "
              "A stretch row gates nothing.", ""]
    lines += verdict_table(rows, settings)

    lines += heading("Figures", "-")
    for bench in benches:
        lines += heading(bench, "~")
        lines += figure_table([row for row in rows if bench_of(settings[row["name"]]) == bench], values, units, names)

    failed = [run for run in runs if run["failed"]]
    lines += heading("Failed runs", "-")
    if failed:
        lines += ["These runs printed no figures:", ""]
        lines += [f"* {run['bench']} at {run['corner']}: {run['text']}" for run in failed] + [""]
    else:
        lines += ["Every run printed its figures.", ""]

    lines += heading("Run", "-")
    lines += [f"``{command}`` finished on {day.isoformat()} with exit status {status}. "
              f'Its closing line named the netlists as "{netlists}".', ""]

    while lines and lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m watlift.crossing_note")
    parser.add_argument("configuration", help="the corners file that signoff sim ran")
    parser.add_argument("out", type=Path, help="the --out folder of the run")
    parser.add_argument("log", type=Path, help="what signoff sim printed")
    parser.add_argument("note", type=Path)
    parser.add_argument("--command", required=True, help="the signoff sim command, for the note")
    parser.add_argument("--status", type=int, required=True, help="its exit status")
    parser.add_argument("--mode", choices=sorted(MODES), default="4", help="the mode whose crossings ran")
    args = parser.parse_args(argv)

    try:
        if not args.log.is_file():
            raise NoteError(f"{args.log}: no output of signoff sim")
        text = document(args.configuration, args.log.read_text(), args.out / "spec" / "values.csv", args.command,
                        date.fromtimestamp(args.log.stat().st_mtime), args.status, mode=args.mode)
    except NoteError as error:
        print(f"crossing note: {error}", file=sys.stderr)
        return 2
    args.note.write_text(text)
    print(f"crossing note: wrote {args.note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
