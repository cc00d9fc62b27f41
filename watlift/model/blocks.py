import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..measure import (
    MeasureError,
    delay_values,
    disturbance,
    first_crossing,
    propagation_delays,
    read_raw,
    value_at,
    worst_max,
)
from . import decks, equations
from .netlist import CORE, PATHS, coupling_mims, defined_names, instance_masters, probe_view, \
    subcircuit, wiring_between

NS = 1e-9
AC_FREQUENCY = 1e9
PROBE_NETS = ["q", "qb", "mid_on", "mid_off", "qn"]
PROBE_NAME = "watlift_core_probe"
EDGES = ("rise", "fall")        # of the input
NOISE_BAND = (1e6, 100e9)       # from the 1 MHz input rate to well past every stage's bandwidth
POLY_BAND = (1e6, 1.001e6)
POLY_LIMITS = (0.8, 1.25)       # measured noise over 4kTR
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    vdd3: float
    vh: float
    temp: float
    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls, environment=os.environ):
        try:
            values = {key: environment[f"SIGNOFF_{key.upper()}"]
                      for key in ("corner", "vdd", "vdd3", "vh", "temp", "dir", "header", "netlist")}
        except KeyError as missing:
            raise MeasureError(f"environment variable {missing} is not set") from None
        try:
            numbers = {key: float(values[key]) for key in ("vdd", "vdd3", "vh", "temp")}
        except ValueError as error:
            raise MeasureError(f"corner setting is not a number ({error})") from None
        for key in ("header", "netlist"):
            if not Path(values[key]).is_file():
                raise MeasureError(f"SIGNOFF_{key.upper()} {values[key]} is not a file")
        return cls(values["corner"], numbers["vdd"], numbers["vdd3"], numbers["vh"], numbers["temp"],
                   Path(values["dir"]), Path(values["header"]), Path(values["netlist"]))

    @property
    def high_level(self):
        return (self.vdd3 + self.vh) / 2

    def replacements(self, **more):
        base = {"HEADER": self.header, "NETLIST": self.netlist, "ROOT": decks.ROOT,
                "PROBE": self.folder / "probe.spice"}
        base.update(more)
        return base


# NETLIST

def check_netlist(corner):
    """The core as extracted, its probe view, and every kit cell that the levels above use."""
    # The settings of signoff's own runs: one thread, and no model check, because the kit's
    # long pfet_01v8 bin fails it at ff_hot (negative pclm) and aborts the run.
    (corner.folder / ".spiceinit").write_text(SPICEINIT)
    text = corner.netlist.read_text()
    core = subcircuit(text, CORE)
    (corner.folder / "probe.spice").write_text(probe_view(core, PROBE_NETS, PROBE_NAME))

    defined = defined_names(text) | {"watlift", "sequencer", "rig"}
    used = set()
    for level in ("cells/watlift.spice", "build/sequencer.spice", "benches/rig.spice"):
        path = decks.ROOT / level
        if not path.is_file():
            raise MeasureError(f"{level} is missing")
        used |= {name for name in instance_masters(path.read_text()) if not name.startswith("sky130_fd_pr__")}
    missing = sorted(used - defined)
    if missing:
        raise MeasureError(f"the netlist lacks {', '.join(missing)}: add them to the model bench's cells")
    return core


# CAPACITANCE

def mim_capacitance(corner, core):
    """Each coupling path's MIM capacitance at the corner, from one-capacitor runs of the
    path's own sizes, with the extracted wiring between its plates."""
    sizes = coupling_mims(core)
    unique = sorted({size for path in sizes.values() for size in path})
    lines, prints = [], []
    for index, (width, length) in enumerate(unique):
        lines += [f"vc{index} c{index} 0 dc 0 ac 1",
                  f"xc{index} c{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}"]
        prints += [f"let mim{index} = abs(imag(i(vc{index}))) / (2 * pi * 1e6)", f"print mim{index}"]
    output = decks.run(corner.folder, "mim.spice", decks.render(
        "mim.spice", corner.replacements(CAPACITORS="\n".join(lines), PRINTS="\n".join(prints))))
    values = decks.printed_values(output, [f"mim{index}" for index in range(len(unique))])
    measured = {size: values[f"mim{index}"] for index, size in enumerate(unique)}

    capacitance, density = {}, {}
    for path, path_sizes in sizes.items():
        mim = sum(measured[size] for size in path_sizes)
        capacitance[path] = mim + wiring_between(core, *PATHS[path])
        density[path] = mim / sum(width * length for width, length in path_sizes)
    return capacitance, density


NODES = ("drive_on", "mid_on", "qb", "drive_off", "mid_off", "q")
SIDES = {"on": ("drive_on", "mid_on", "qb"), "off": ("drive_off", "mid_off", "q")}
COPIES = ("f", "n")             # latch held off, held on


SUPPLY_FREQUENCY = 30e6


def supply_time_constants(corner):
    """Time constants of the driver's two filtered supplies, vdd_buffer (the off path) and
    vdd_local (the on inverter), each taken as a first-order low-pass from VDD."""
    output = decks.run(corner.folder, "supply.spice", decks.render(
        "supply.spice", corner.replacements(FREQUENCY=f"{SUPPLY_FREQUENCY:g}")))
    values = decks.printed_values(output, ["buffer", "local"])
    return {name: equations.low_pass_time_constant(values[net], SUPPLY_FREQUENCY)
            for name, net in (("off", "buffer"), ("on", "local"))}


def capacitance_matrix(corner):
    """Admittance matrices of the six coupling nodes at 1 GHz, latch held off and held on,
    from current injected at each node in turn, with the gate's answer to each."""
    injections, runs, names = [], [], []
    for column, node in enumerate(NODES):
        for copy in COPIES:
            injections.append(f"iinj{column}_{copy} 0 {node}_{copy} dc 0 ac 0")
    for column in range(len(NODES)):
        runs += [f"alter iinj{column}_{copy} acmag = 1" for copy in COPIES]
        runs.append(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
        for copy in COPIES:
            for row, node in enumerate(NODES + ("gate",)):
                name = f"z{copy}_{row}_{column}"
                runs += [f"let {name} = v({node}_{copy})", f"print {name}"]
                names.append(name)
        runs += [f"alter iinj{column}_{copy} acmag = 0" for copy in COPIES]
    output = decks.run(corner.folder, "caps.spice", decks.render(
        "caps.spice", corner.replacements(INJECTIONS="\n".join(injections), RUNS="\n".join(runs))))

    held = decks.printed_values(output, ["held_f", "held_n"])
    for copy, value in held.items():
        if value < corner.vdd / 2:
            raise MeasureError(f"the latch of caps.spice copy {copy} is not held ({value:.3g} V)")
    values = decks.printed_values(output, names)
    result = {}
    for copy in COPIES:
        impedance = np.array([[complex(values[f"z{copy}_{row}_{column}"]) for column in range(6)]
                              for row in range(6)])
        gate = np.array([complex(values[f"z{copy}_6_{column}"]) for column in range(6)])
        result[copy] = (np.linalg.inv(impedance), impedance, gate)
    return result


@dataclass(frozen=True)
class SideCapacitance:
    ca: float
    cb: float
    cm: float               # middle node to ground, antiphase side counted twice
    cq: float               # latch node to ground, antiphase side counted twice
    cm_single: float        # the same with the other side still, as under a supply bounce
    cq_single: float
    ca_matrix: float
    cb_matrix: float


def side_capacitance(admittance, side, ca, cb):
    capacitance = admittance.imag / (2 * math.pi * AC_FREQUENCY)
    index = {node: position for position, node in enumerate(NODES)}
    drive, middle, latch = SIDES[side]
    other = SIDES["off" if side == "on" else "on"]

    def to_ground(node):
        return float(capacitance[index[node]].sum())

    def to_other(node):
        return float(-sum(capacitance[index[node], index[far]] for far in other))

    return SideCapacitance(
        ca=ca, cb=cb,
        cm=equations.miller_load(to_ground(middle), to_other(middle)),
        cq=equations.miller_load(to_ground(latch), to_other(latch)),
        cm_single=to_ground(middle) + to_other(middle),
        cq_single=to_ground(latch) + to_other(latch),
        ca_matrix=float(-capacitance[index[drive], index[middle]]),
        cb_matrix=float(-capacitance[index[middle], index[latch]]),
    )


def matrix_coupling(admittance):
    """Coupled steps on q and qb with both drives in antiphase, solved on the whole matrix."""
    capacitance = admittance.imag
    floating = [NODES.index(node) for node in ("mid_on", "qb", "mid_off", "q")]
    driven = [NODES.index(node) for node in ("drive_on", "drive_off")]
    steps = np.array([1.0, -1.0])
    solved = np.linalg.solve(capacitance[np.ix_(floating, floating)],
                             -capacitance[np.ix_(floating, driven)] @ steps)
    return {"q": float(abs(solved[3])), "qb": float(abs(solved[1]))}


# WAVEFORMS

def edge_crossings(time, values, low, high, fractions, direction, start, stop):
    """Times at which the first edge crosses two fractions of the swing from low to high."""
    swing = high - low
    levels = tuple(low + fraction * swing for fraction in fractions)
    if direction == "fall":
        levels = levels[::-1]
    first = first_crossing(time, values, levels[0], direction, start, stop)
    second = first_crossing(time, values, levels[1], direction, first, stop) if first is not None else None
    if second is None or second <= first:
        raise MeasureError(f"no {direction} edge between {start / NS:.3g} and {stop / NS:.3g} ns")
    return first, second, levels


def slew_at(time, values, low, high, direction, start, stop):
    """Slope between 40 and 60 % of the swing from low to high, on the first such edge."""
    first, second, levels = edge_crossings(time, values, low, high, (0.4, 0.6), direction, start, stop)
    return (levels[1] - levels[0]) / (second - first)


def transition_time(time, values, low, high, direction, start, stop):
    """10 to 90 % time of the first edge, as the length of a straight ramp over the swing."""
    first, second, _ = edge_crossings(time, values, low, high, (0.1, 0.9), direction, start, stop)
    return (second - first) / 0.8


def stage_delay(time, source, target, source_level, target_level, inverting, start, stop):
    found = propagation_delays(time, source, target, source_level, target_level, inverting,
                               stop - start, start, stop)
    values = [delay.value for delay in found]
    if len(values) != 1 or values[0] is None:
        raise MeasureError(f"expected one answered edge between {start / NS:.3g} and {stop / NS:.3g} ns,"
                           f" found {values}")
    return values[0]


# FRONT END

FRONT_EDGES = {"rise": (1 * NS, 12 * NS), "fall": (21 * NS, 32 * NS)}


def front_end(corner):
    """Stage delays, drive ramps and slews from the input to drive_on."""
    decks.run(corner.folder, "front.spice", decks.render("front.spice", corner.replacements()))
    raw = read_raw(corner.folder / "front.raw")
    time = raw.time
    held = raw.node("q")[0] - raw.node("qb")[0]
    if held < corner.vdd / 2:
        raise MeasureError(f"front.spice starts with the latch not held off ({held:.3g} V)")

    logic = corner.vdd / 2
    nodes = {name: raw.node(name) for name in ("in", "gated_n", "drive_off", "drive_on")}
    result = {}
    for edge, (start, stop) in FRONT_EDGES.items():
        other = "fall" if edge == "rise" else "rise"
        stages = {
            "nand": stage_delay(time, nodes["in"], nodes["gated_n"], logic, logic, True, start, stop),
            "buffer": stage_delay(time, nodes["gated_n"], nodes["drive_off"], logic, logic, False, start, stop),
            "inverter": stage_delay(time, nodes["drive_off"], nodes["drive_on"], logic, logic, True, start, stop),
        }
        ramps = {
            "drive_off": transition_time(time, nodes["drive_off"], 0, corner.vdd, other, start, stop),
            "drive_on": transition_time(time, nodes["drive_on"], 0, corner.vdd, edge, start, stop),
        }
        slews = {
            "nand": slew_at(time, nodes["gated_n"], 0, corner.vdd, other, start, stop),
            "buffer": slew_at(time, nodes["drive_off"], 0, corner.vdd, other, start, stop),
        }
        result[edge] = {"stages": stages, "ramps": ramps, "slews": slews}
    return result


def core_edges(corner):
    """Slews of the latch and output buffer in the front end's run, once the core is known
    to switch there."""
    raw = read_raw(corner.folder / "front.raw")
    time = raw.time
    low, top = corner.vdd3, corner.vh
    nodes = {name: raw.node(name) for name in ("q", "qn", "gate")}
    result = {}
    for edge, (start, stop) in FRONT_EDGES.items():
        other = "fall" if edge == "rise" else "rise"
        if first_crossing(time, nodes["gate"], corner.high_level, other, start, stop) is None:
            raise MeasureError(f"front.spice: the gate does not switch on the input's {edge} edge, so the "
                               f"core does not flip with the driver's own edges")
        result[edge] = {"slews": {
            "latch": slew_at(time, nodes["q"], low, top, other, start, stop),
            "output1": slew_at(time, nodes["qn"], low, top, edge, start, stop),
            "output2": slew_at(time, nodes["gate"], low, top, other, start, stop),
        }}
    return result


# LATCH

LATCH_EDGES = {"rise": 2 * NS, "fall": 15 * NS}     # drive_off mid-swing of each input edge
LATCH_WINDOW = 8 * NS
# The search floor lies below a zero step, because at k of 0.5 the full drive gives no step
# at all and the search still needs a lower end.
SEARCH_FLOOR = -0.25            # x VDD, lowest differential step searched
SEARCH_COPIES = 4               # inside the bracket, each round
SEARCH_ROUNDS = 3
FIT_COPIES = 5


def _ramp_points(level_from, level_to, middle, length):
    return [(middle - length / 2, level_from), (middle + length / 2, level_to)]


def _pwl(points):
    return "pwl(" + " ".join(f"{instant:.6g} {level:.6g}" for instant, level in points) + ")"


def latch_copies(corner, front, amplitudes):
    """Drive sources of each amplitude copy, with the driver's ramps and lag from the front end."""
    lines, saves = [], []
    for index, amplitude in enumerate(amplitudes):
        swing = amplitude * corner.vdd
        off = [(0.0, corner.vdd)]
        on = [(0.0, 0.0)]
        for edge, middle in LATCH_EDGES.items():
            ramps = front[edge]["ramps"]
            lag = front[edge]["stages"]["inverter"]
            if edge == "rise":
                off += _ramp_points(corner.vdd, corner.vdd - swing, middle, ramps["drive_off"])
                on += _ramp_points(0.0, swing, middle + lag, ramps["drive_on"])
            else:
                off += _ramp_points(corner.vdd - swing, corner.vdd, middle, ramps["drive_off"])
                on += _ramp_points(swing, 0.0, middle + lag, ramps["drive_on"])
        name = f"a{index}"
        lines += [
            f"* amplitude {amplitude:.6g} x VDD",
            f"voff_{name} off_src_{name} 0 {_pwl(off)}",
            f"roff_{name} off_src_{name} drive_off_{name} 50",
            f"von_{name} on_src_{name} 0 {_pwl(on)}",
            f"ron_{name} on_src_{name} drive_on_{name} 50",
            f"xcore_{name} drive_on_{name} drive_off_{name} tap2_{name} gate_{name} vdd3 vh 0 q_{name} qb_{name} "
            f"mid_on_{name} mid_off_{name} qn_{name} watlift_core_probe",
            f"lhold_q_{name} q_{name} hold_q_{name} 1",
            f"vhold_q_{name} hold_q_{name} 0 {{vh}}",
            f"lhold_qb_{name} qb_{name} hold_qb_{name} 1",
            f"vhold_qb_{name} hold_qb_{name} 0 {{vdd3}}",
            f"xbias_{name} vh 0 tap1_{name} tap2_{name} tap3_{name} watlift_bias",
            f"xstack_{name} vdd3 vh 0 gate_{name} n1_{name} n2_{name} n3_{name} out_{name} g2_{name} g3_{name} g4_{name} "
            f"watlift_stack",
            f"xload_{name} gate_{name} g2_{name} g3_{name} g4_{name} vh_load out_{name} n1_{name} n2_{name} n3_{name} "
            f"load_switch",
            f"xrout_{name} out_{name} 0 0 sky130_fd_pr__res_high_po w=5.73 l={{vh/5e-3/325*5.7-0.25}} $ draws 5 mA at VH",
            f".nodeset v(q_{name})={{vh}} v(qb_{name})={{vdd3}} v(gate_{name})={{vh}}",
            "",
        ]
        saves += [f"v(drive_off_{name})", f"v(q_{name})", f"v(qb_{name})", f"v(qn_{name})", f"v(gate_{name})"]
    return "\n".join(lines), " ".join(saves)


def latch_runs(corner, front, amplitudes, name="latch"):
    """Latch and output delay of each copy and input edge. An edge that does not flip the
    latch gives None delays, and the fall edge after a rise that did not flip is not read (None)."""
    copies, saves = latch_copies(corner, front, amplitudes)
    raw_path = corner.folder / "latch.raw"
    raw_path.unlink(missing_ok=True)
    decks.run(corner.folder, f"{name}.spice", decks.render(
        "latch.spice", corner.replacements(COPIES=copies, SAVES=saves)))
    raw = read_raw(raw_path)
    # The template always writes latch.raw, so a search run's file is renamed after its deck.
    if name != "latch":
        raw_path.replace(corner.folder / f"{name}.raw")
    time = raw.time
    results = []
    for index, amplitude in enumerate(amplitudes):
        copy = f"a{index}"
        held = raw.node(f"q_{copy}")[0] - raw.node(f"qb_{copy}")[0]
        if held < corner.vdd / 2:
            raise MeasureError(f"{name}.spice copy {copy} starts with the latch not held off ({held:.3g} V)")
        middle_level = corner.vdd * (1 - amplitude / 2)
        entry = {"amplitude": amplitude, "fall": None}
        for edge, middle in LATCH_EDGES.items():
            start, stop = middle - 1 * NS, middle + LATCH_WINDOW
            direction = "fall" if edge == "rise" else "rise"
            drive = first_crossing(time, raw.node(f"drive_off_{copy}"), middle_level, direction, start, stop)
            if drive is None:
                raise MeasureError(f"{name}.spice copy {copy} has no drive edge near {middle / NS:g} ns")
            rising = "rise" if direction == "fall" else "fall"
            decision = first_crossing(time, raw.node(f"qn_{copy}"), corner.high_level, rising, drive, stop)
            gate = first_crossing(time, raw.node(f"gate_{copy}"), corner.high_level, direction, drive, stop)
            flipped = decision is not None and gate is not None and gate > decision
            entry[edge] = {"latch": decision - drive if flipped else None,
                           "output": gate - decision if flipped else None}
            # An edge that fails leaves the latch where it was, so the next can't be read.
            if not flipped:
                break
        results.append(entry)
    return results


def flipped(entry, edges=EDGES):
    return all(entry[edge] is not None and entry[edge]["latch"] is not None for edge in edges)


def search_range(corner, k):
    """Amplitudes from the one that puts both edges' differential step at or below the search
    floor, up to the full drive."""
    floors = {edge: equations.drive_amplitude(k[edge]["q"], k[edge]["qb"], corner.vdd, SEARCH_FLOOR * corner.vdd)
              for edge in EDGES}
    for edge, amplitude in floors.items():
        if amplitude >= 1.0:
            raise MeasureError(f"k leaves the full drive's differential step on the input's {edge} edge below "
                               f"{SEARCH_FLOOR:g} x VDD, the floor of the trip search")
    return min(floors.values()), 1.0


def search_amplitudes(low, high, count, ends):
    """count amplitudes evenly inside the bracket, and its ends too while they are untried."""
    if not 0 < low < high:
        raise MeasureError(f"the trip search has an empty bracket, {low:.4g} to {high:.4g} x VDD")
    points = np.linspace(low, high, count + 2)
    return [float(amplitude) for amplitude in (points if ends else points[1:-1])]


def trip_bracket(entries):
    """Largest amplitude at which either edge failed and the smallest at which both flipped."""
    missed = [entry["amplitude"] for entry in entries if not flipped(entry)]
    passed = [entry["amplitude"] for entry in entries if flipped(entry)]
    if not passed:
        raise MeasureError(f"no drive up to {max(missed):.4g} x VDD flips the latch on both edges")
    if not missed:
        raise MeasureError(f"every drive down to {min(passed):.4g} x VDD flips the latch on both edges, "
                           f"so its trip point is not bracketed")
    low, high = max(missed), min(passed)
    if low > high:
        raise MeasureError(f"the latch flips on both edges at {high:.4g} x VDD but not at {low:.4g} x VDD")
    return low, high


def check_full_drive(corner, entries, k):
    full = [entry for entry in entries if entry["amplitude"] == 1.0]
    if len(full) != 1:
        raise MeasureError(f"the trip search ran {len(full)} full drive copies, not one")
    for edge in EDGES:
        if not flipped(full[0], (edge,)):
            step = equations.differential_step(k[edge]["q"], k[edge]["qb"], corner.vdd)
            raise MeasureError(f"a full drive step does not flip the latch on the input's {edge} edge "
                               f"({step * 1e3:.0f} mV with k {k[edge]['q']:.3f} on q and "
                               f"{k[edge]['qb']:.3f} on qb)")


def locate_trip(corner, front, k):
    """Bracket of the lowest amplitude that flips both edges, narrowed over a fixed number of
    runs, and every copy run on the way."""
    low, high = search_range(corner, k)
    entries = []
    for round_index in range(SEARCH_ROUNDS):
        amplitudes = search_amplitudes(low, high, SEARCH_COPIES, ends=round_index == 0)
        entries += latch_runs(corner, front, amplitudes, f"latch_search{round_index + 1}")
        if round_index == 0:
            check_full_drive(corner, entries, k)
        low, high = trip_bracket(entries)
    return low, high, entries


def fit_amplitudes(high, count=FIT_COPIES):
    """Evenly above the lowest amplitude found to flip both edges, up to the full drive."""
    if not 0 < high < 1.0:
        raise MeasureError(f"only a drive of {high:.4g} x VDD flips the latch on both edges, "
                           f"and the fit needs three flipped steps below the full drive")
    # The lowest copy is kept one spacing clear of the trip point, because a copy that close
    # to it takes a delay that follows the supply load of the copies beside it.
    return [float(amplitude) for amplitude in np.linspace(high, 1.0, count + 1)[1:]]


def latch_parameters(corner, runs, k, searched=()):
    """Offset, time constant and trip point of each input edge, and the output buffer delay.

    Only the fit copies give delays. Every edge that did not flip, searched or fitted, bounds
    the trip point from below.
    """
    parameters = {}
    for edge in EDGES:
        k_q, k_qb = k[edge]["q"], k[edge]["qb"]
        missed = [equations.differential_step(k_q, k_qb, corner.vdd, entry["amplitude"])
                  for entry in [*runs, *searched] if entry[edge] is not None and entry[edge]["latch"] is None]
        below = max(missed) if missed else None
        fitted = [entry for entry in runs if flipped(entry, (edge,))]
        steps = [equations.differential_step(k_q, k_qb, corner.vdd, entry["amplitude"]) for entry in fitted]
        delays = [entry[edge]["latch"] for entry in fitted]
        try:
            offset, tau, trip = equations.fit_regeneration(steps, delays, corner.vdd, below)
        except MeasureError as error:
            raise MeasureError(f"input {edge}: {error}") from None
        misfit = max(abs(equations.regeneration_delay(offset, tau, trip, step, corner.vdd) - delay)
                     for step, delay in zip(steps, delays))
        full = [entry for entry in runs if entry["amplitude"] == 1.0]
        if len(full) != 1 or not flipped(full[0], (edge,)):
            raise MeasureError(f"the latch does not flip on a full drive step ({edge})")
        parameters[edge] = {"offset": offset, "tau": tau, "trip": trip, "output": full[0][edge]["output"],
                            "misfit": misfit, "flipped": len(steps)}
    return parameters


# NOISE

NOISE_STAGES = {
    # stage: source, input node, output node, input range, output level. latch_b, the half
    # that q drives, only gives its switching point.
    "nand": ("vnand", "nand_in", "gated_nand", ("0", "vdd"), "logic"),
    "buffer": ("vbuffer", "gated_buffer", "off_buffer", ("0", "vdd"), "logic"),
    "latch": ("vlatch", "qb_latch", "q_latch", ("vdd3", "vh"), "high"),
    "latch_b": ("vout1", "q_out1", "qb_out1", ("vdd3", "vh"), "high"),
    "output1": ("vout1", "q_out1", "qn_out1", ("vdd3", "vh"), "high"),
    "output2": ("vout2", "qn_out2", "gate_out2", ("vdd3", "vh"), "high"),
}
JITTER_STAGES = ("nand", "buffer", "latch", "output1", "output2")
RAMP_TIME = 300 * NS            # a ramp slow enough that the output lags by far under a mV
SETTLE_TIME = 20 * NS           # at the low end, before each ramp
FINE_SPAN = 0.1                 # V either side of the coarse switching point, past the coarse ramp's lag


def _switching_run(corner, ramps, name):
    """Input level at each stage's output crossing, from a transient run in which every
    source ramps up and down for each of its stages in turn."""
    levels = {"0": 0.0, "vdd": corner.vdd, "vdd3": corner.vdd3, "vh": corner.vh,
              "logic": corner.vdd / 2, "high": corner.high_level}
    sources = {}
    for stage, (source, *_rest) in NOISE_STAGES.items():
        sources.setdefault(source, []).append(stage)
    replacements, saves, windows = {}, set(), {}
    for source, stages in sources.items():
        points, instant = [], 0.0
        for stage in stages:
            low, high = ramps[stage]
            up = instant + SETTLE_TIME
            down = up + RAMP_TIME + SETTLE_TIME
            points += [(instant, low), (up, low), (up + RAMP_TIME, high), (down, high), (down + RAMP_TIME, low)]
            windows[stage] = [(up, up + RAMP_TIME), (down, down + RAMP_TIME)]
            instant = down + RAMP_TIME + 1 * NS
        key = source[1:].upper()
        replacements[f"DC_{key}"] = f"{points[0][1]:.6g}"
        replacements[f"PWL_{key}"] = _pwl(points)
        for stage in stages:
            saves |= {f"v({NOISE_STAGES[stage][1]})", f"v({NOISE_STAGES[stage][2]})"}
    stop = max(window[-1][1] for window in windows.values())
    analyses = [f"save {' '.join(sorted(saves))}", f"tran 0.1n {stop + 1 * NS:g} 0 0.5n", f"write {name}.raw"]
    decks.run(corner.folder, f"{name}.spice", decks.render(
        "noise.spice", corner.replacements(ANALYSES="\n".join(analyses), **replacements)))
    raw = read_raw(corner.folder / f"{name}.raw")
    # The output lags a ramp by the same amount up and down, so the mean of the two is taken.
    found = {}
    for stage, (_, input_node, output_node, _, level) in NOISE_STAGES.items():
        inputs = []
        for start, finish in windows[stage]:
            instant = first_crossing(raw.time, raw.node(output_node), levels[level], "both", start, finish)
            if instant is None:
                raise MeasureError(f"stage {stage} does not switch between {ramps[stage][0]:.4g} and "
                                   f"{ramps[stage][1]:.4g} V")
            inputs.append(value_at(raw.time, raw.node(input_node), instant))
        found[stage] = sum(inputs) / len(inputs)
    return found


def switching_points(corner):
    levels = {"0": 0.0, "vdd": corner.vdd, "vdd3": corner.vdd3, "vh": corner.vh}
    coarse = _switching_run(corner, {stage: tuple(levels[end] for end in entry[3])
                                     for stage, entry in NOISE_STAGES.items()}, "switch_coarse")
    return _switching_run(corner, {stage: (value - FINE_SPAN, value + FINE_SPAN)
                                   for stage, value in coarse.items()}, "switch_fine")


def stage_noise(corner):
    """Integrated output noise (V rms) of each stage at its switching point, the ratio of an
    Rmid-sized poly resistor's noise to 4kTR, and the switching points."""
    switching = switching_points(corner)
    replacements, analyses, names = {}, ["op"], ["poly_impedance", "poly_noise"]
    for stage in JITTER_STAGES:
        source, _, output, _, _ = NOISE_STAGES[stage]
        replacements[f"DC_{source[1:].upper()}"] = f"{switching[stage]:.9g}"
        replacements[f"PWL_{source[1:].upper()}"] = ""
        analyses += [f"noise v({output}) {source} dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
                     f"let noise_{stage} = onoise_total", f"print noise_{stage}"]
        names.append(f"noise_{stage}")
    analyses += [
        f"ac lin 1 {POLY_BAND[0]:g} {POLY_BAND[0]:g}",
        "let poly_impedance = real(v(poly))",
        "print poly_impedance",
        "* The density is read from the noise over a 1 kHz band.",
        f"noise v(poly) ipoly lin 2 {POLY_BAND[0]:g} {POLY_BAND[1]:g}",
        "let poly_noise = onoise_total",
        "print poly_noise",
    ]
    output = decks.run(corner.folder, "noise.spice", decks.render(
        "noise.spice", corner.replacements(ANALYSES="\n".join(analyses), **replacements)))
    values = decks.printed_values(output, names)

    result = {}
    for stage in JITTER_STAGES:
        value = values[f"noise_{stage}"]
        if not value > 0:
            raise MeasureError(f"stage {stage} has output noise {value}, not a positive figure")
        result[stage] = value
    expected = equations.thermal_noise_density(values["poly_impedance"], corner.temp)
    poly_ratio = values["poly_noise"] ** 2 / (POLY_BAND[1] - POLY_BAND[0]) / expected
    if not POLY_LIMITS[0] <= poly_ratio <= POLY_LIMITS[1]:
        raise MeasureError(f"res_high_po noise is {poly_ratio:.3g} of 4kTR, so poly noise is missing")
    return result, poly_ratio, switching


# WHOLE CIRCUIT

def circuit_delays(corner):
    """Worst rise and fall delay of the whole circuit, measured as the edges testbench does."""
    decks.run(corner.folder, "circuit.spice", decks.render("circuit.spice", corner.replacements()))
    raw = read_raw(corner.folder / "circuit.raw")
    time = raw.time
    release = first_crossing(time, raw.node("xa.ready"), corner.vdd / 2, "rise")
    if release is None:
        raise MeasureError("the sequencer never released the input")
    found = propagation_delays(time, raw.node("xa.in"), raw.node("xa.gate"), corner.vdd / 2,
                               corner.high_level, inverting=True, max_delay=20 * NS, start=release)
    if len(found) < 8:
        raise MeasureError(f"only {len(found)} input edges after release")
    return {edge: worst_max(delay_values(found, edge)) for edge in EDGES}


# BOUNCE

def bounce_run(corner, amplitude, edge):
    """Latch-node and gate disturbance of a transistor run, each state, for one bounce."""
    decks.run(corner.folder, "bounce.spice", decks.render(
        "bounce.spice", corner.replacements(AMPLITUDE=f"{amplitude:.6g}", EDGE=f"{edge:.6g}")))
    raw = read_raw(corner.folder / "bounce.raw")
    time = raw.time
    windows = [(4 * NS, 20 * NS), (24 * NS, 40 * NS)]
    result = {}
    for state, copy, pushed, other in (("off", "f", "q", "qb"), ("on", "n", "qb", "q")):
        node = raw.node(f"{pushed}_{copy}")
        held = node[0] - raw.node(f"{other}_{copy}")[0]
        if held < corner.vdd / 2:
            raise MeasureError(f"bounce.spice {state} copy starts with the latch not held ({held:.3g} V)")
        for name, wave in (("latch", node), ("gate", raw.node(f"gate_{copy}"))):
            result[f"{state}_{name}"] = disturbance(time, wave, windows).value
    return result


