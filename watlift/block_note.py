import argparse
import re
import sys
from datetime import date
from pathlib import Path

from .rst import grid_table, heading

# BENCHES OF THE NOTE
# The bench, its load on out, the lines that carry each pair's peak, and the figures of its summary.
BENCHES = (
    ("stack", "0 pF", "fast pair", ["switch_fast_peak_v", "switch_steady_margin_v", "stack_bias_steady_margin_v",
                                    "node_tap_error_v", "tap_drift_burst_v", "tap_drift_1mhz_v", "switch_drop_v"]),
    ("stack_cload", "100 pF", "pair", ["switch_stress_peak_v", "switch_steady_margin_v", "stack_bias_peak_v",
                                       "stack_bias_steady_margin_v", "out_rise_ns", "out_fall_ns"]),
)
PAIR = re.compile(r"^(?P<kind>fast pair|pair) (?P<device>\S+) (?P<pair>\w+): peak (?P<peak>\S+) V at \S+ ns"
                  r"(?:, steady (?P<steady>\S+) V at \S+ ns)?$")
FIGURE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)$")


class NoteError(Exception):
    """A run that the note cannot be written from."""


def read_post(path, kind):
    """Figures, and the worst peak and steady pair of each device, from one post log."""
    if not path.is_file():
        raise NoteError(f"{path}: no post log")
    figures, devices = {}, {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match["name"]] = float(match["value"])
            continue
        match = PAIR.match(line)
        if match:
            device = devices.setdefault(match["device"], {"peak": (None, 0.0), "steady": (None, 0.0)})
            if match["kind"] == kind and float(match["peak"]) > device["peak"][1]:
                device["peak"] = (match["pair"], float(match["peak"]))
            if match["steady"] is not None and float(match["steady"]) > device["steady"][1]:
                device["steady"] = (match["pair"], float(match["steady"]))
    unpaired = [name for name, device in devices.items() if device["peak"][0] is None]
    if not devices or unpaired:
        raise NoteError(f"{path}: no {kind} lines for {', '.join(unpaired) or 'any device'}")
    return figures, devices


def document(folder, corners, command, status, day):
    lines = [".. Written by make stack5-block from the post logs of signoff sim. Edit the writer, not this file.", ""]
    lines += heading("Stack bias block run, 5 x VDD mode", "=")
    lines += [
        "The stack bias of the 5 x VDD mode, its divider and the five-device switch with its 5 mA load run on "
        "their own, with the switch gate driven from a source between VDD4 and VH (the stack bench), and again "
        "with 100 pF beside the load (the stack_cload bench). Every block is the schematic, with junction areas "
        f"and estimated wire loads. The corners are {', '.join(corners)}, where ss_high_cold is ss with VDD 1.98 V "
        "and -40 C and ff_hot_passives_high is ff at 125 C with the resistors and capacitors high.",
        "",
        "A peak is the largest terminal voltage of the device over the fast edges of the stack bench (a fast "
        "turn-on and turn-off, a burst of four pulses and four periods at 1 MHz) or over the whole run of the "
        "stack_cload bench. A settled figure is the largest voltage in the settled windows, against VDD + 0.1 V. "
        "The worst pair is named beside each figure.",
        "",
    ]
    for bench, load, kind, names in BENCHES:
        runs = {corner: read_post(folder / "spec" / bench / corner / "post.log", kind) for corner in corners}
        lines += heading(f"{bench}, {load} on out", "-")
        missing = [f"{name} at {corner}" for corner in corners for name in names if name not in runs[corner][0]]
        if missing:
            raise NoteError(f"{bench}: no {', '.join(missing)}")
        lines += grid_table(["Figure", *corners],
                            [[name, *(f"{runs[corner][0][name]:.4g}" for corner in corners)] for name in names])
        devices = sorted({device for _, found in runs.values() for device in found})
        body = []
        for device in devices:
            cells = []
            for corner in corners:
                found = runs[corner][1].get(device)
                if found is None:
                    raise NoteError(f"{bench} at {corner}: no pairs of {device}")
                (peak_pair, peak), (steady_pair, steady) = found["peak"], found["steady"]
                cells.append(f"{peak:.3f} {peak_pair}, {steady:.3f} {steady_pair}")
            body.append([device, *cells])
        lines += ["Each cell gives the peak and the settled figure of the device, in volts, with their pairs.", ""]
        lines += grid_table(["Device", *corners], body)
    lines += heading("Run", "-")
    lines += [f"``{command}`` finished on {day.isoformat()} with exit status {status}.", ""]
    while lines and lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m watlift.block_note")
    parser.add_argument("out", type=Path, help="the --out folder of the run")
    parser.add_argument("note", type=Path)
    parser.add_argument("--corners", required=True, help="comma-separated corners of the run")
    parser.add_argument("--command", required=True, help="the signoff sim command, for the note")
    parser.add_argument("--status", type=int, required=True, help="its exit status")
    args = parser.parse_args(argv)
    try:
        text = document(args.out, args.corners.split(","), args.command, args.status, date.today())
    except NoteError as error:
        print(f"block note: {error}", file=sys.stderr)
        return 2
    args.note.write_text(text)
    print(f"block note: wrote {args.note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
