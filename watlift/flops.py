import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .measure import (
    MeasureError,
    crossings,
    flatten,
    mos_stress,
    read_raw,
    settled_windows,
    value_at,
    worst_stress,
)
from .ngspice import SimulationError, run_batch
from .rst import grid_table

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "flops"
DOCUMENT = ROOT / "doc" / "flop_study.rst"

NS = 1e-9
US = 1e-6
RAMP = 1 * US
CLOCK_START = 1.5 * US      # first rising edge
PERIOD = 1 * US
EDGE = 100e-12
STOP = 4.5 * US
MAX_STEP = 1 * NS
FINE_STEP = 10e-12          # step check at ff_cold
SETTLE = 50 * NS
STEADY_START = RAMP + 0.5 * US
SUPPLY_OHMS = 1
INPUT_OHMS = 50
PEAK_LIMIT = 2.2
PARALLEL_RUNS = 3
RUN_TIMEOUT = 1800          # seconds
LOAD_CELL = "sky130_fd_sc_hd__inv_1"
CELLS_FILE = "kit_cells.spice"


# CORNERS AND LOADS

@dataclass(frozen=True)
class Corner:
    name: str
    section: str            # of the combined sky130.lib.spice
    vdd: float
    temp: float

    @property
    def steady_limit(self):
        return self.vdd + 0.1

    def describe(self):
        return f"{self.section} process, {self.vdd:.2f} V, {self.temp:g} C"


FF_COLD = Corner("ff_cold", "ff", 1.98, -40)
TT = Corner("tt", "tt", 1.80, 27)
CORNERS = (FF_COLD, TT)


@dataclass(frozen=True)
class Load:
    name: str
    tag: str
    line: str


LOADS = (
    Load("inv_1", "inv1", f"xload q 0 0 vdd vdd qn {LOAD_CELL}"),
    Load("5 fF", "5ff", "cload q 0 5f"),
)


# CASES

@dataclass(frozen=True)
class Case:
    name: str
    cell: str
    control: str            # RESET_B or SET_B, low from power-up
    release: float
    data_fall: float | None  # D follows the supply ramp, and falls here if set
    q_edge: float           # clock edge at which Q must change
    q_rises: bool
    reported: float         # earlier figure at ff_cold (V)
    reported_stages: tuple  # where the earlier figure was seen, on a PMOS
    description: str
    site: str               # how the kicked node floats, from the kit netlist

    @property
    def short_cell(self):
        return self.cell.removeprefix("sky130_fd_sc_hd__")

    @property
    def control_net(self):
        return "rb" if self.control == "RESET_B" else "sb"


CASES = (
    Case("a", "sky130_fd_sc_hd__dfrtp_1", "RESET_B", 2.2 * US, None, 2.5 * US, True,
         2.32, ("master feedback",), "RESET_B released with CLK low and D high, Q 0 to 1",
         "Node a_651_413# is reached only through X12, whose gate is the inverted clock, and through "
         "X15 and X24, whose gates are RESET_B and the master's output. With CLK low and the master "
         "at 0, all three are off once RESET_B is high, so the RESET_B edge couples onto a node that "
         "nothing holds."),
    Case("b", "sky130_fd_sc_hd__dfstp_1", "SET_B", 1.2 * US, 2.2 * US, 2.5 * US, False,
         2.40, ("slave", "slave feedback"), "SET_B released to Q = 1, then D low, Q 1 to 0",
         "Node a_1140_413# is reached only through X18, whose gate is the buffered clock, and X4, "
         "whose gate is the slave's inverted state a_1182_261#. At the clock edge that takes Q to 0 "
         "both gates rise, which turns both devices off and couples both edges onto the node."),
)

# Stage of each transistor, read off the kit netlist
STAGES = {
    "sky130_fd_sc_hd__dfrtp_1": {
        "clock": ("x16", "x17", "x18", "x20"),
        "input": ("x3", "x7", "x8", "x23"),
        "master": ("x1", "x2"),
        "master feedback": ("x9", "x12", "x13", "x15", "x24", "x27"),
        "transfer": ("x14", "x25"),
        "slave": ("x11", "x21", "x22", "x26"),
        "slave feedback": ("x0", "x4", "x6", "x10"),
        "output": ("x5", "x19"),
    },
    "sky130_fd_sc_hd__dfstp_1": {
        "clock": ("x22", "x24", "x25", "x28"),
        "input": ("x2", "x8", "x16", "x29"),
        "master": ("x12", "x13", "x17", "x30"),
        "master feedback": ("x0", "x7", "x15", "x20"),
        "transfer": ("x9", "x11", "x14", "x23"),
        "slave": ("x6", "x26"),
        "slave feedback": ("x1", "x4", "x5", "x18", "x21", "x27"),
        "output": ("x3", "x10", "x19", "x31"),
    },
}


@dataclass(frozen=True)
class Run:
    case: Case
    corner: Corner
    load: Load
    max_step: float = MAX_STEP

    @property
    def name(self):
        step = "" if self.max_step == MAX_STEP else f"_step{self.max_step * 1e12:g}ps"
        return f"{self.case.name}_{self.corner.name}_{self.load.tag}{step}"


def plan():
    runs = [Run(case, corner, load) for case in CASES for corner in CORNERS for load in LOADS]
    runs += [Run(case, FF_COLD, LOADS[0], FINE_STEP) for case in CASES]
    return runs


def stage_of(cell, device):
    local = device.rsplit(".", 1)[-1].lower()
    for stage, members in STAGES[cell].items():
        if local in members:
            return stage
    raise MeasureError(f"{device} has no stage in {cell}")


# KIT FILES

def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / relative
    if not path.is_file():
        raise MeasureError(f"kit file missing: {path}")
    return path


def model_library():
    return kit_file("libs.tech/combined/sky130.lib.spice")


def cell_library():
    return kit_file("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def subcircuit_text(library_text, cell):
    """The cell's .subckt block, line for line."""
    lines = []
    for line in library_text.splitlines():
        words = line.split()
        if not lines and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            lines.append(line)
        elif lines:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return "\n".join(lines) + "\n"
    if lines:
        raise MeasureError(f"cell {cell} has no .ends in the kit netlist")
    raise MeasureError(f"cell {cell} is not in the kit netlist")


def write_cells(folder):
    # The netlist reader skips kit files, so the cells are copied out of the kit
    # netlist unchanged, for ngspice and for flatten alike.
    library = cell_library()
    text = library.read_text(encoding="latin-1")
    cells = [case.cell for case in CASES] + [LOAD_CELL]
    body = "".join(subcircuit_text(text, cell) for cell in cells)
    path = folder / CELLS_FILE
    path.write_text(f"* {', '.join(cells)}, copied from {library}\n{body}")
    return path


# DECKS

def pwl(points):
    return "pwl(" + " ".join(f"{instant:.6g} {level:.6g}" for instant, level in points) + ")"


def deck_text(run, cells_path, model_path, saves=(), raw_name=None):
    case, corner = run.case, run.corner
    vdd = corner.vdd
    control = case.control_net
    data = [(0, 0), (RAMP, vdd)]
    if case.data_fall is not None:
        data += [(case.data_fall, vdd), (case.data_fall + EDGE, 0)]
    release = [(0, 0), (case.release, 0), (case.release + EDGE, vdd)]
    clock = (f"pulse(0 {vdd:g} {CLOCK_START:.6g} {EDGE:.6g} {EDGE:.6g} "
             f"{PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})")

    lines = [
        f"* {case.short_cell} case {case.name} at {corner.name}, {run.load.name} on Q: {case.description}",
        f".lib {model_path} {corner.section}",
        f".include {cells_path}",
        f".temp {corner.temp:g}",
        ".options method=gear",
        "",
        "* SUPPLY",
        f"vsupply supply 0 {pwl([(0, 0), (RAMP, vdd)])}",
        f"rsupply supply vdd {SUPPLY_OHMS}",
        "",
        "* INPUTS",
        f"vclk clk_src 0 {clock}",
        f"rclk clk_src clk {INPUT_OHMS}",
        f"vd d_src 0 {pwl(data)}",
        f"rd d_src d {INPUT_OHMS}",
        f"v{control} {control}_src 0 {pwl(release)}",
        f"r{control} {control}_src {control} {INPUT_OHMS}",
        "",
        "* FLOP AND LOAD",
        f"xdut clk d {control} 0 0 vdd vdd q {case.cell}",
        run.load.line,
        "",
        ".control",
        "set num_threads=1",
    ]
    if saves:
        lines.append("save " + " ".join(f"v({net})" for net in saves))
    lines.append(f"tran 0.1n {STOP:.6g} 0 {run.max_step:.6g}")
    if raw_name:
        lines.append(f"write {raw_name}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def write_deck(run, folder, cells_path, model_path):
    """Write the run's deck, saving the nets of the flop's devices, and return it with them."""
    deck = folder / f"{run.name}.sp"
    deck.write_text(deck_text(run, cells_path, model_path))
    devices = flatten(deck, "xdut")

    nets = {net for device in devices for net in device.terminals.values()} - {"0"}
    nets |= {"supply", "vdd", "clk", "d", "q", run.case.control_net}
    deck.write_text(deck_text(run, cells_path, model_path, sorted(nets), f"{deck.stem}.raw"))
    return deck, devices


# RUNS

def run_decks(decks, command=("ngspice", "-b")):
    """Run decks in batch, a few at a time. Any failed run fails the lot once all are done."""
    def run(deck):
        deck.with_suffix(".raw").unlink(missing_ok=True)
        try:
            run_batch(deck, RUN_TIMEOUT, command)
        except SimulationError as error:
            return str(error)
        return None

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        failures = [failure for failure in pool.map(run, decks) if failure]
    if failures:
        raise MeasureError("; ".join(failures))


# MEASUREMENT

@dataclass(frozen=True)
class Result:
    run: Run
    peak: object
    steady: object
    levels: tuple           # (net, volts) of the peak pair at the peak
    held_until: float       # when the peak pair falls back to VDD + 0.1 V
    next_clock: float       # first CLK edge after the peak
    devices: tuple

    def device(self, entry):
        return next(device for device in self.devices if device.name == entry.device)

    def label(self, entry):
        device = self.device(entry)
        local = device.name.rsplit(".", 1)[-1].upper()
        return f"{local} {entry.pair} ({stage_of(self.run.case.cell, device.name)} {device.kind.upper()})"

    def matches_report(self):
        device = self.device(self.peak)
        return (
            round(self.peak.value, 2) == self.run.case.reported
            and device.kind == "pmos"
            and stage_of(self.run.case.cell, device.name) in self.run.case.reported_stages
        )


def steady_windows(raw, case, corner):
    """From 50 ns after every input edge to 5 ns before the next, once the supply has settled."""
    level = corner.vdd / 2
    events = []
    for net in ("clk", "d", case.control_net):
        events += [float(instant) for instant in crossings(raw.time, raw.node(net), level)]
    return settled_windows(events, STEADY_START, raw.time[-1], SETTLE, 5 * NS)


def check_run(raw, case, corner):
    """The run must reach its end, the supply its level, and Q must switch once, at the planned edge."""
    name = raw.path.name
    if raw.time[-1] < STOP * (1 - 1e-6):
        raise MeasureError(f"{name}: run ends at {raw.time[-1]:.6g} s, before {STOP:.6g} s")
    if value_at(raw.time, raw.node("vdd"), RAMP + 0.1 * US) < 0.99 * corner.vdd:
        raise MeasureError(f"{name}: the supply never reached {corner.vdd:g} V")

    level = corner.vdd / 2
    q = raw.node("q")
    edges = crossings(raw.time, q, level, "rise" if case.q_rises else "fall", start=STEADY_START)
    others = crossings(raw.time, q, level, "fall" if case.q_rises else "rise", start=STEADY_START)
    switched = len(edges) == 1 and not len(others) and case.q_edge < edges[0] < case.q_edge + SETTLE
    if not switched or (value_at(raw.time, q, STEADY_START) > level) == case.q_rises:
        expected = "0 to 1" if case.q_rises else "1 to 0"
        raise MeasureError(f"{name}: Q did not go {expected} once, at {case.q_edge / US:g} us")


def hold(raw, device, entry, corner):
    """Levels of the peak pair at the peak, when the pair falls to VDD + 0.1 V, and the next CLK edge."""
    first, second = (device.terminals[terminal] for terminal in entry.pair)
    levels = tuple((net.removeprefix("xdut."), value_at(raw.time, raw.node(net), entry.time))
                   for net in (first, second))
    pair = abs(raw.node(first) - raw.node(second))
    later = raw.time > entry.time
    below = later & (pair <= corner.steady_limit)
    held_until = float(raw.time[below][0]) if below.any() else float(raw.time[-1])
    clock = crossings(raw.time, raw.node("clk"), corner.vdd / 2, start=entry.time + 1 * NS)
    next_clock = float(clock[0]) if len(clock) else None
    return levels, held_until, next_clock


def measure(run, deck, devices):
    case, corner = run.case, run.corner
    raw = read_raw(deck.with_suffix(".raw"))
    check_run(raw, case, corner)
    peaks = mos_stress(raw, devices)
    steadies = mos_stress(raw, devices, windows=steady_windows(raw, case, corner))
    peak, steady = worst_stress(peaks), worst_stress(steadies)

    kinds = {device.name: device.kind for device in devices}
    with deck.with_suffix(".csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "kind", "stage", "pair", "peak_v", "peak_ns", "steady_v", "steady_ns"])
        for every, settled in zip(peaks, steadies):
            writer.writerow([
                every.device, kinds[every.device], stage_of(case.cell, every.device), every.pair,
                f"{every.value:.4f}", f"{every.time / NS:.3f}",
                f"{settled.value:.4f}", f"{settled.time / NS:.3f}",
            ])

    device = next(device for device in devices if device.name == peak.device)
    levels, held_until, next_clock = hold(raw, device, peak, corner)
    return Result(run, peak, steady, levels, held_until, next_clock, tuple(devices))


# NOTE

def main_results(results):
    return [result for result in results if result.run.max_step == MAX_STEP]


def results_table(results):
    rows = []
    for result in main_results(results):
        run = result.run
        over = "over" if result.steady.value > run.corner.steady_limit else "within"
        rows.append([
            run.case.short_cell, run.case.name, run.corner.name, run.load.name,
            f"{result.peak.value:.3f}", result.label(result.peak),
            f"{result.steady.value:.3f}", result.label(result.steady),
            f"{run.corner.steady_limit:.2f} ({over})",
        ])
    header = ["Cell", "Case", "Corner", "Load", "Peak (V)", "Peak device and pair",
              "Steady (V)", "Steady device and pair", "VDD + 0.1 V"]
    return "\n".join(grid_table(header, rows)[:-1])


def kick_text(results):
    sentences = []
    for case in CASES:
        result = next(result for result in main_results(results)
                      if result.run.case == case and result.run.corner == FF_COLD)
        (first, first_level), (second, second_level) = result.levels
        held = f"The pair stays above VDD + 0.1 V until {result.held_until / US:.3f} us"
        if result.next_clock is None:
            held += ", and CLK does not switch again."
        elif abs(result.held_until - result.next_clock) < 5 * NS:
            held += ", the next CLK edge."
        else:
            held += f", and CLK next switches at {result.next_clock / US:.3f} us."
        sentences.append(
            f"In {case.short_cell} ({result.run.load.name}), {result.label(result.peak)} peaks at "
            f"{result.peak.time / US:.5f} us with {first} at {first_level:.2f} V and {second} at "
            f"{second_level:.2f} V. {case.site} {held}"
        )
    return "\n\n".join(sentences)


def step_label(step):
    return f"{step / NS:g} ns" if step >= NS else f"{step * 1e12:g} ps"


def counterpart(result, results):
    """The same case, corner and load at the usual maximum step."""
    key = (result.run.case, result.run.corner, result.run.load)
    return next(other for other in main_results(results)
                if (other.run.case, other.run.corner, other.run.load) == key)


def step_text(results):
    fine = [result for result in results if result.run.max_step != MAX_STEP]
    figures, same = [], True
    for result in fine:
        usual = counterpart(result, results)
        figures.append(f"{result.peak.value:.3f} V for {result.run.case.short_cell} "
                       f"({usual.peak.value:.3f} V at {step_label(MAX_STEP)})")
        same &= result.label(result.peak) == usual.label(usual.peak)
    where = ", on the same devices and pairs" if same else ""
    return (f"With a maximum step of {step_label(FINE_STEP)} at ff_cold with the inv_1 load, the peaks are "
            f"{' and '.join(figures)}{where}.")


def listing(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def verdict(case, results):
    runs = [result for result in results if result.run.case == case and result.run.corner == FF_COLD]
    figures = listing([
        f"{result.peak.value:.2f} V ({result.run.load.name}, {step_label(result.run.max_step)} step)"
        for result in runs
    ])
    sites = " and ".join(sorted({result.label(result.peak) for result in runs}))
    if any(result.matches_report() for result in runs):
        return (f"The {case.reported:.2f} V of {case.short_cell} was reproduced. "
                f"At ff_cold it reached {figures}, at {sites}.")
    return (f"The {case.reported:.2f} V of {case.short_cell} was not reproduced. "
            f"At ff_cold it reached {figures} instead, at {sites}.")


def document(results):
    corners = " and ".join(f"{corner.name} ({corner.describe()})" for corner in CORNERS)
    over_peak = {corner.name: sum(result.peak.value > PEAK_LIMIT for result in main_results(results)
                                  if result.run.corner == corner) for corner in CORNERS}
    total = {corner.name: sum(result.run.corner == corner for result in main_results(results))
             for corner in CORNERS}
    usual = main_results(results)
    over_steady = sum(result.steady.value > result.run.corner.steady_limit for result in usual)
    paragraphs = [
        ".. Generated by python3 -m watlift.flops (make flop-study). Edit the generator, not this file.",
        "Kit flop stress\n===============",
        "The sequencer holds two sky130_fd_sc_hd__dfrtp_1 flops, which are cleared while pg is low. "
        "The kit's flops leave a node between two off transistors in their clocked feedback stages, "
        "and an edge on a neighbouring gate can kick that node past a rail. The specification holds "
        f"every terminal pair of every device to {PEAK_LIMIT:.1f} V at any instant and to VDD + 0.1 V "
        "in steady state. This note gives the figures of single flops, so that the whole circuit's "
        "figures can be read against them.",
        "Runs\n----",
        "Each deck contains one flop from the kit's plain SPICE netlist (sky130_fd_sc_hd.spice). "
        "That netlist gives its transistors no junction areas, so the kicked nodes carry no drain "
        "junction capacitance and no diode to the well. Models come from the combined sky130.lib.spice "
        f"at {corners}.",
        f"The supply ramps from 0 V to VDD in 1 us through {SUPPLY_OHMS} Ohm, and every run starts from "
        "zero rails, since every source is at 0 V at time zero. CLK runs at 1 MHz with 100 ps edges "
        f"from {CLOCK_START / US:g} us. D and the reset or set input are driven through {INPUT_OHMS} Ohm "
        "with 100 ps edges, and D follows the supply ramp while it is high. Q drives a kit inv_1 in one "
        "run and 5 fF in another. ngspice runs on one thread with Gear integration and a maximum step "
        f"of {step_label(MAX_STEP)}, to {STOP / US:g} us.",
        f"- In case a (dfrtp_1), RESET_B is held low until {CASES[0].release / US:g} us, which falls in "
        f"a low phase of CLK, and Q rises at the clock edge of {CASES[0].q_edge / US:g} us.\n"
        f"- In case b (dfstp_1), SET_B is released at {CASES[1].release / US:g} us, so Q is 1 through "
        f"the first clock edge. D falls at {CASES[1].data_fall / US:g} us and Q falls at the clock edge "
        f"of {CASES[1].q_edge / US:g} us.",
        "Every run is checked to reach its end with the supply at VDD and Q switching exactly once, at "
        "the planned edge. The peak is the largest magnitude of VGS, VDS, VGD and VBS over the run for "
        "every transistor of the flop. The steady figure is the same over settled windows, which run "
        "from 50 ns after each edge of CLK, D, RESET_B or SET_B to 5 ns before the next, from "
        f"{STEADY_START / US:g} us on. Stages are named from the kit netlist's topology. Every "
        "transistor's figures for each run are written to build/flops, one CSV file a run.",
        "Results\n-------",
        results_table(results),
        f"The peak is above {PEAK_LIMIT:.1f} V in {over_peak['ff_cold']} of {total['ff_cold']} runs at "
        f"ff_cold and in {over_peak['tt']} of {total['tt']} at tt. The steady figure is over VDD + 0.1 V "
        f"in {over_steady} of {len(main_results(results))} runs.",
        kick_text(results),
        step_text(results),
        "Earlier figures\n---------------",
        "The tool notes (Kit facts used by the plan) record two figures from one-flop runs of the "
        f"plain kit SPICE at ff_cold. dfrtp_1 reached {CASES[0].reported:.2f} V across a PMOS of its "
        f"master feedback when RESET_B was released, and dfstp_1 reached {CASES[1].reported:.2f} V across "
        "a PMOS of its slave when Q went from 1 to 0. A figure counts as reproduced when an ff_cold peak "
        "here rounds to the same 10 mV and lies on a PMOS of the same stage.",
        "- " + verdict(CASES[0], results) + "\n- " + verdict(CASES[1], results),
    ]
    return "\n\n".join(paragraphs) + "\n"


# MAIN

def study(folder=BUILD):
    folder.mkdir(parents=True, exist_ok=True)
    cells_path = write_cells(folder)
    model_path = model_library()
    runs = []
    for run in plan():
        deck, devices = write_deck(run, folder, cells_path, model_path)
        runs.append((run, deck, devices))

    run_decks([deck for _, deck, _ in runs])
    return [measure(*run) for run in runs]


def main():
    try:
        results = study()
        text = document(results)
    except (MeasureError, OSError) as error:
        print(f"flops: {error}", file=sys.stderr)
        return 1

    for result in results:
        print(f"{result.run.name}: peak {result.peak.value:.3f} V {result.label(result.peak)} "
              f"at {result.peak.time / NS:.2f} ns, steady {result.steady.value:.3f} V "
              f"{result.label(result.steady)} at {result.steady.time / NS:.2f} ns")
    DOCUMENT.write_text(text)
    print(f"flops: wrote {DOCUMENT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
