import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from datetime import date
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .crossing_note import NoteError, listing, read_output, read_values  # noqa: E402
from .rst import grid_table, heading  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = Path("benches/stack_cload.spice")
PROJECT = Path("signoff/watlift.toml")
STACK_BIAS = Path("cells/watlift_stack.spice")
BUILD = Path("build/cload_sweep")
CONFIGURATION = BUILD / "cload_sweep.toml"
RUN = BUILD / "run"
LOG = BUILD / "signoff.log"
DATA = BUILD / "cload_sweep.csv"
NOTE = Path("doc/cload_sweep.rst")
PLOT = Path("doc/datasheet_cload.png")
SIGNOFF = "signoff"
RUN_LIMIT_S = 3600
JOBS = 3

LOADS_PF = (0, 1, 3, 10, 30, 100, 300, 1000)
CORNERS = ("tt", "ss_cold", "ff_cold")

# Rows of the project that hold the switch in the stack bench, for the limits
PEAK_ROW, STEADY_ROW = "switch_block_peak", "switch_block_steady"

PEAKS = ("p1_peak_v", "p2_peak_v", "p3_peak_v", "p4_peak_v", "switch_stress_peak_v", "stack_bias_peak_v")
MARGINS = ("switch_steady_margin_v", "stack_bias_steady_margin_v")
EDGES = ("out_rise_ns", "out_fall_ns")
FIGURES = PEAKS + MARGINS + EDGES

PARAM_LINE = re.compile(r"^\s*\.param\s+cload\s*=", re.IGNORECASE)
ELEMENT_LINE = re.compile(r"^\s*cload\s", re.IGNORECASE)


class SweepError(Exception):
    """A template, a configuration or a tree that the sweep cannot be run from."""


def bench_name(load_pf):
    return f"cload_{load_pf}p"


def row_name(load_pf, figure):
    return f"{bench_name(load_pf)}_{figure}"


# DECKS AND CONFIGURATION

def write_deck(template, load_pf):
    """The capacitive-load bench with its cload line set, and without the capacitor at 0 pF."""
    lines = template.splitlines()
    params = [number for number, line in enumerate(lines) if PARAM_LINE.match(line)]
    if len(params) != 1:
        raise SweepError(f"the bench has {len(params)} cload parameter lines, expected one")
    lines[params[0]] = f".param cload={load_pf}p"
    if load_pf == 0:
        elements = [number for number, line in enumerate(lines) if ELEMENT_LINE.match(line)]
        if len(elements) != 1:
            raise SweepError(f"the bench has {len(elements)} cload capacitors, expected one")
        del lines[elements[0]]
    return "\n".join(lines) + "\n"


def limits(project=PROJECT, root=ROOT):
    """Peak limit, least settled margin and the reason that the bench has no VDD, from the
    project's stack bench rows."""
    try:
        rows = {row["name"]: row for row in tomllib.loads((root / project).read_text()).get("spec", [])}
        return float(rows[PEAK_ROW]["max"]), float(rows[STEADY_ROW]["min"]), str(rows[PEAK_ROW]["reason"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SweepError(f"{project}: no limits from rows {PEAK_ROW} and {STEADY_ROW} ({error!r})") from None


def configuration(loads, peak_limit, least_margin, reason, folder=BUILD):
    """The project's configuration with one bench a load, and a row for each of its figures."""
    lines = [f'include = "{PROJECT}"', ""]
    for load in loads:
        bench = bench_name(load)
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "{folder / bench}.spice"',
                  'post = "python3 -m watlift.post stack_cload"', ""]
        for figure in FIGURES:
            if figure in PEAKS:
                bound, unit = f"max = {peak_limit:g}", "V"
            elif figure in MARGINS:
                bound, unit = f"min = {least_margin:g}", "V"
            else:
                bound, unit = "stretch = true", "ns"
            lines += ["[[spec]]", f'name = "{row_name(load, figure)}"', f'figure = "{bench}.{figure}"', bound,
                      f'unit = "{unit}"', f"reason = {json.dumps(reason)}", ""]
    return "\n".join(lines)


def sim_command(loads, configuration_path=CONFIGURATION, out=RUN):
    return [SIGNOFF, "sim", str(configuration_path), *(bench_name(load) for load in loads),
            "--corner", ",".join(CORNERS), "--samples", "0", "-j", str(JOBS), "--out", str(out)]


# RESULTS

def summary_figures(text):
    """Figures of a run's summary line; a figure shown without a number is left out."""
    figures = {}
    for item in re.sub(r" and \d+ more$", "", text).split(", "):
        name, _, value = item.partition("=")
        try:
            number = float(value)
        except ValueError:
            continue
        if math.isfinite(number):
            figures[name] = number
    return figures


def all_failed(loads, corners, reason):
    return [{"cload_pf": load, "corner": corner, "status": f"failed: {reason}"} for load in loads for corner in corners]


def collect(output, values_path, loads, corners, peak_limit):
    """One record for each load and corner. A run that printed no figure, or lacks one, is
    recorded as failed with the reason that signoff gave."""
    benches = {bench_name(load) for load in loads}
    try:
        runs, rows, _ = read_output(output, benches)
        values, _ = read_values(values_path)
    except NoteError as error:
        return all_failed(loads, corners, error)
    printed = {(run["bench"], run["corner"]): run for run in runs}
    unmeasured = {row["name"]: row["detail"] for row in rows if row["verdict"] == "not measured"}

    records = []
    for load in loads:
        for corner in corners:
            record = {"cload_pf": load, "corner": corner}
            run = printed.get((bench_name(load), corner))
            if run is None:
                record["status"] = "failed: signoff printed no run"
            elif run["failed"]:
                record["status"] = f"failed: {run['text']}"
            else:
                # A run that failed at another corner leaves its bench's rows without values,
                # so the figures of this run are then read from its own summary line.
                shown = summary_figures(run["text"])
                missing = []
                for figure in FIGURES:
                    value = values.get(row_name(load, figure), {}).get(corner, shown.get(figure))
                    if value is None:
                        missing.append(figure)
                    else:
                        record[figure] = value
                if missing:
                    reason = unmeasured.get(row_name(load, missing[0]), "no value was printed")
                    record["status"] = f"failed: no {', '.join(missing)}; {reason}"
                elif any(record[figure] > peak_limit for figure in PEAKS):
                    record["status"] = f"over {peak_limit:g} V"
                else:
                    record["status"] = f"within {peak_limit:g} V"
            records.append(record)
    return records


def failed(records):
    return [record for record in records if record["status"].startswith("failed")]


def over_limit(records, peak_limit):
    return [record for record in records if not record["status"].startswith("failed")
            and any(record[figure] > peak_limit for figure in PEAKS)]


def write_table(records, path):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, ["cload_pf", "corner", *FIGURES, "status"])
        writer.writeheader()
        for record in records:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                             for key, value in record.items()})


# STACK BIAS IDENTITY

def stack_bias_identity(root=ROOT):
    """The tree's commit, and whether the stack bias differs from it, with the file's digest."""
    try:
        text = (root / STACK_BIAS).read_bytes()
    except OSError as error:
        raise SweepError(f"{STACK_BIAS}: {error.strerror}") from None
    digest = hashlib.sha256(text).hexdigest()[:12]
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        committed = subprocess.run(["git", "show", f"HEAD:{STACK_BIAS}"], cwd=root, capture_output=True,
                                   check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        return {"commit": None, "digest": digest, "changed": None, "error": str(error)}
    return {"commit": commit, "digest": digest, "changed": committed != text, "error": None}


def identity_text(identity):
    if identity["commit"] is None:
        return (f"The tree's commit could not be read ({identity['error']}), so the stack bias is "
                f"named only by the SHA-256 of ``{STACK_BIAS}``, which begins {identity['digest']}.")
    if identity["changed"]:
        return (f"The stack bias was ``{STACK_BIAS}`` with changes over commit {identity['commit']} "
                f"that were not committed, and the file's SHA-256 begins {identity['digest']}.")
    return (f"The stack bias was ``{STACK_BIAS}`` as committed in {identity['commit']} "
            f"(SHA-256 beginning {identity['digest']}).")


# NOTE

def figure_text(record, figure):
    return f"{record[figure]:.3f}" if figure in record else ""


def result_table(records):
    header = ["C (pF)", "Corner", "P1 (V)", "P2 (V)", "P3 (V)", "P4 (V)", "Switch (V)", "Stack bias (V)",
              "Switch margin (V)", "Stack-bias margin (V)", "Rise (ns)", "Fall (ns)", "Status"]
    body = []
    for record in records:
        status = "failed" if record["status"].startswith("failed") else record["status"]
        cells = [figure_text(record, figure) for figure in FIGURES]
        cells[-2:] = [f"{record[figure]:.1f}" if figure in record else "" for figure in EDGES]
        body.append([f"{record['cload_pf']:g}", record["corner"], *cells, status])
    return grid_table(header, body)


def findings(records, peak_limit, least_margin):
    """A sentence or two on where the peaks and the settled margins stand."""
    measured = [record for record in records if not record["status"].startswith("failed")]
    if not measured:
        return ["No run printed its figures."]
    lines = []
    over = over_limit(records, peak_limit)
    if over:
        smallest = min(record["cload_pf"] for record in over)
        corners = sorted({record["corner"] for record in over if record["cload_pf"] == smallest})
        worst = max(measured, key=lambda record: record["switch_stress_peak_v"])
        lines.append(f"A device exceeds {peak_limit:g} V from {smallest:g} pF on (at {listing(corners)}), "
                     f"and the largest switch-device voltage is {worst['switch_stress_peak_v']:.2f} V, at "
                     f"{worst['cload_pf']:g} pF and {worst['corner']}.")
    else:
        lines.append(f"Every device stays within {peak_limit:g} V at every load and corner that ran.")
    short = [record for record in measured
             if min(record[figure] for figure in MARGINS) < least_margin]
    if short:
        loads = sorted({record["cload_pf"] for record in short})
        lines.append(f"The settled margin is negative at {listing(f'{load:g}' for load in loads)} pF.")
    else:
        lines.append("The settled margin is positive at every load and corner that ran.")
    return [" ".join(lines)]


def document(records, identity, command, day, status, peak_limit, least_margin, changed_during):
    lines = [".. Written by make cload-sweep from the output of signoff sim. Edit the writer, not this file.", ""]
    lines += heading("Capacitive load sweep", "=")
    lines += [
        "Every load on ``out`` has some capacitance of its own. A pad and a short wire are a few picofarads, "
        "and an actuator's input can be far more. We place a capacitor from ``out`` to VSS beside the 5 mA "
        f"load resistor and run the stack bench with a capacitor (``{TEMPLATE}``) once for each value below, "
        f"at {listing(CORNERS)}. The bench holds the divider, the stack bias and the switch, and its gate "
        "source swings between VH and VDD3 with 150 ps edges through 50 Ohm.",
        "",
        "After the 1 us rail ramp the gate turns the switch on four times: a long pulse, a 20 ns pulse that "
        "ends while ``out`` is still rising, a 200 ns pulse and a second long pulse. Every hold lasts six time "
        "constants of the load resistor and the capacitor, and at least 1.5 us, so ``out`` settles before the "
        "next edge.",
        "",
        "The figures are from the schematic netlists of the divider, the stack bias and the switch, without "
        "mismatch or layout parasitics.",
        "",
    ]

    lines += heading("Figures", "-")
    lines += [
        f"* Peak: the largest voltage across a terminal pair of a switch device (P1 to P4) or of a stack-bias "
        f"device, from the end of the rail ramp. The specification's limit is {peak_limit:g} V.",
        "* Settled margin: VDD + 0.1 V less the largest pair voltage while the switch is at rest, which is from "
        "50 ns after a gate edge, and from ``out`` coming within 0.1 x VDD of its rail, to the next edge. It "
        f"must be at least {least_margin:g} V.",
        "* Rise and fall: ``out`` from 10 to 90 % of VH and back, the worse of the two long pulses.",
        "",
    ]

    lines += heading("Stack bias", "-")
    lines += [identity_text(identity), ""]
    if changed_during:
        lines += [f"``{STACK_BIAS}`` changed while the sweep ran, so the runs may not share one stack bias.", ""]

    lines += heading("Results", "-")
    lines += findings(records, peak_limit, least_margin) + [""]
    lines += result_table(records)
    lines += [".. image:: datasheet_cload.png", "   :alt: Largest switch-device voltage against load capacitance", ""]

    runs_failed = failed(records)
    lines += heading("Failed runs", "-")
    if runs_failed:
        lines += ["These runs gave no figures:", ""]
        lines += [f"* {record['cload_pf']:g} pF at {record['corner']}: {record['status'][len('failed: '):]}"
                  for record in runs_failed] + [""]
    else:
        lines += ["Every run printed its figures.", ""]

    lines += heading("Run", "-")
    ending = (f"finished on {day.isoformat()} with exit status {status}" if status is not None
              else f"was stopped on {day.isoformat()} after {RUN_LIMIT_S} s")
    lines += [f"``make cload-sweep`` writes the decks and the configuration under ``{BUILD}`` and runs "
              f"``{' '.join(command)}``, which {ending}. The figures are also in ``{DATA}``.", ""]
    while lines and lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"


# PLOT

def plot(records, corners, peak_limit, path):
    """Largest switch-device voltage against load on a log axis, 0 pF as a mark of its own at
    the left edge."""
    nonzero = sorted({record["cload_pf"] for record in records if record["cload_pf"] > 0})
    zero_at = nonzero[0] / 3 if nonzero else 0.3
    figure, axis = plt.subplots(figsize=(6.0, 3.2))
    for index, corner in enumerate(corners):
        points = {record["cload_pf"]: record["switch_stress_peak_v"] for record in records
                  if record["corner"] == corner and "switch_stress_peak_v" in record}
        color = f"C{index}"
        line = sorted((load, peak) for load, peak in points.items() if load > 0)
        if line:
            axis.plot(*zip(*line), marker=".", color=color, label=corner)
        if 0 in points:
            axis.plot([zero_at], [points[0]], marker="o", fillstyle="none", color=color,
                      label=None if line else corner)
    axis.axhline(peak_limit, color="black", linewidth=0.8, linestyle="--")
    axis.text(max(nonzero, default=1), peak_limit, f"{peak_limit:g} V limit", ha="right", va="bottom", fontsize=8)
    axis.set_xscale("log")
    axis.set_xticks([zero_at, *nonzero], ["0", *(f"{load:g}" for load in nonzero)])
    axis.minorticks_off()
    axis.set_xlabel("capacitance on out (pF)")
    axis.set_ylabel("largest switch-device voltage (V)")
    axis.set_ylim(bottom=0)
    axis.grid(alpha=0.3)
    if axis.get_legend_handles_labels()[0]:
        axis.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# MAIN

def main(root=ROOT, loads=LOADS_PF):
    build = root / BUILD
    build.mkdir(parents=True, exist_ok=True)
    try:
        peak_limit, least_margin, reason = limits(root=root)
        template = (root / TEMPLATE).read_text()
        decks = {load: write_deck(template, load) for load in loads}
        identity = stack_bias_identity(root)
    except (SweepError, OSError) as error:
        print(f"cload sweep: {error}", file=sys.stderr)
        return 2
    for load, text in decks.items():
        (build / f"{bench_name(load)}.spice").write_text(text)
    (root / CONFIGURATION).write_text(configuration(loads, peak_limit, least_margin, reason))

    command = sim_command(loads)
    print(" ".join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=RUN_LIMIT_S)
        output, status = result.stdout, result.returncode
        if result.stderr.strip():
            output += result.stderr
    except subprocess.TimeoutExpired:
        output, status = "", None
    (root / LOG).write_text(output)
    print(output, end="", flush=True)

    if status is None:
        records = all_failed(loads, CORNERS, f"signoff sim ran past {RUN_LIMIT_S} s")
    else:
        records = collect(output, root / RUN / "spec" / "values.csv", loads, CORNERS, peak_limit)
    try:
        changed_during = stack_bias_identity(root)["digest"] != identity["digest"]
    except SweepError:
        changed_during = True
    write_table(records, root / DATA)
    day = date.fromtimestamp((root / LOG).stat().st_mtime)
    (root / NOTE).write_text(document(records, identity, command, day, status, peak_limit, least_margin,
                                      changed_during))
    plot(records, CORNERS, peak_limit, root / PLOT)
    print(f"cload sweep: wrote {DATA}, {NOTE} and {PLOT}")

    runs_failed, over = failed(records), over_limit(records, peak_limit)
    for record in runs_failed:
        print(f"cload sweep: {record['cload_pf']:g} pF at {record['corner']} {record['status']}", file=sys.stderr)
    if over:
        print(f"cload sweep: {len(over)} runs over {peak_limit:g} V", file=sys.stderr)
    if changed_during:
        print(f"cload sweep: {STACK_BIAS} changed during the run", file=sys.stderr)
    return 1 if runs_failed or over or changed_during else 0


if __name__ == "__main__":
    sys.exit(main())
