import json
import sys

from ..measure import MeasureError, print_figure
from ..ngspice import SimulationError
from . import blocks, equations

PARAMETERS_FILE = "model.json"
SPEC_BOUNCE = 0.2           # V
SPEC_BOUNCE_EDGE = 0.25e-9  # s, the edges of a 1 ns bounce


def coupling(corner, core):
    """Coupling ratios in each held state, and the hold of the node that a bounce pushes.

    The off state (q at VH) comes before a rising input, the on state before a falling one.
    """
    capacitance, density = blocks.mim_capacitance(corner, core)
    matrices = blocks.capacitance_matrix(corner)
    states = {}
    for state, copy in (("off", "f"), ("on", "n")):
        admittance, impedance, gate = matrices[copy]
        sides = {
            "q": blocks.side_capacitance(admittance, "off", capacitance["a_off"], capacitance["b_off"]),
            "qb": blocks.side_capacitance(admittance, "on", capacitance["a_on"], capacitance["b_on"]),
        }
        for name, side in sides.items():
            for label, netlist, matrix in (("Ca", side.ca, side.ca_matrix), ("Cb", side.cb, side.cb_matrix)):
                if abs(netlist - matrix) > 0.1 * netlist:
                    raise MeasureError(f"{label} of the {name} side is {netlist * 1e15:.1f} fF from the "
                                       f"netlist but {matrix * 1e15:.1f} fF from the injection run")
        k = {name: equations.coupling_ratio(side.ca, side.cb, side.cm, side.cq) for name, side in sides.items()}

        # Hold of the node that a falling VDD pushes: q when off, qb when on
        pushed = "q" if state == "off" else "qb"
        side = sides[pushed]
        index = blocks.NODES.index(pushed)
        chain = side.cb * (side.ca + side.cm_single) / (side.cb + side.ca + side.cm_single)
        hold = {
            "node": pushed,
            "k": equations.coupling_ratio(side.ca, side.cb, side.cm_single, side.cq_single),
            "tau": equations.hold_time_constant(side.cq_single + chain, admittance[index, index].real),
            "gate_transfer": abs(gate[index] / impedance[index, index]),
        }
        states[state] = {"sides": sides, "k": k, "k_matrix": blocks.matrix_coupling(admittance), "hold": hold}
    return {"capacitance": capacitance, "density": density, "states": states}


def model_delays(front, latch):
    delays = {}
    for edge in blocks.EDGES:
        stages = front[edge]["stages"]
        parameters = latch[edge]
        delays[edge] = {
            "front": equations.front_delay(stages["nand"], stages["buffer"]),
            "latch": equations.regeneration_delay(parameters["offset"], parameters["tau"], parameters["trip"],
                                                  parameters["step"], parameters["vdd"]),
            "output": parameters["output"],
        }
        delays[edge]["total"] = equations.delay(delays[edge]["front"], delays[edge]["latch"],
                                                delays[edge]["output"])
    return delays


def jitter(front, core, noise):
    """Quadrature sum over the stages of noise over slew, worse input edge."""
    worst = 0.0
    parts = {}
    for edge in blocks.EDGES:
        slews = {**front[edge]["slews"], **core[edge]["slews"]}
        stages = {stage: equations.stage_jitter(noise[stage], slews[stage]) for stage in noise}
        total = equations.total_jitter(list(stages.values()))
        if total > worst:
            worst, parts = total, stages
    return worst, parts


def print_coupling(coupled):
    for state, entry in coupled["states"].items():
        for name, side in entry["sides"].items():
            print(f"{name} side, latch held {state}: Ca {side.ca * 1e15:.2f} fF, Cb {side.cb * 1e15:.2f} fF, "
                  f"Cm {side.cm * 1e15:.2f} fF, Cq {side.cq * 1e15:.2f} fF, k {entry['k'][name]:.4f}; "
                  f"on the whole matrix k {entry['k_matrix'][name]:.4f}")
    print(f"cap_mim_m3_1 at this corner: {coupled['density']['a_off'] * 1e15:.4f} fF/um2 "
          f"with the kit's edge correction")
    print_figure("model_k_q", coupled["states"]["off"]["k"]["q"], scale=1)
    print_figure("model_k_qb", coupled["states"]["off"]["k"]["qb"], scale=1)


def print_bounce(coupled, switching, bounce):
    for state, entry in coupled["states"].items():
        hold = entry["hold"]
        print(f"latch held {state}: {hold['node']} coupling {hold['k']:.3f} from one drive, hold time constant "
              f"{hold['tau'] * 1e12:.1f} ps, drive supply time constant {hold['supply_tau'] * 1e9:.2f} ns, "
              f"gate over latch node {hold['gate_transfer']:.3g} at 1 GHz")
    print(f"latch halves switch at {switching['latch_b']:.3f} V on q and {switching['latch']:.3f} V on qb")
    print("bounce figures: 200 mV on VDD with 0.25 ns edges (1 ns at the base), worse output state")
    print_figure("model_bounce_q_mv", bounce["latch"])
    print_figure("model_bounce_gate_mv", bounce["gate"])
    print_figure("model_bounce_toggle_mv", bounce["toggle"])


def print_search(corner, k, low, high):
    steps = []
    for edge in blocks.EDGES:
        ends = [equations.differential_step(k[edge]["q"], k[edge]["qb"], corner.vdd, amplitude) * 1e3
                for amplitude in (low, high)]
        steps.append(f"{edge} {ends[0]:.0f} to {ends[1]:.0f} mV")
    print(f"latch trip bracketed between drives of {low:.4f} and {high:.4f} x VDD (steps {', '.join(steps)})")


def print_delays(front, latch, delays):
    for edge in blocks.EDGES:
        stages = front[edge]["stages"]
        parameters = latch[edge]
        print(f"input {edge}: NAND2 {stages['nand'] * 1e12:.1f} ps, buf_8 {stages['buffer'] * 1e12:.1f} ps, "
              f"inverter {stages['inverter'] * 1e12:.1f} ps (lag of drive_on), latch "
              f"{delays[edge]['latch'] * 1e12:.1f} ps (offset {parameters['offset'] * 1e12:.1f} ps, "
              f"tau {parameters['tau'] * 1e12:.1f} ps, trip {parameters['trip'] * 1e3:.0f} mV, "
              f"step {parameters['step'] * 1e3:.0f} mV, fit within {parameters['misfit'] * 1e12:.1f} ps over "
              f"{parameters['flipped']} amplitudes), last buffer stage {parameters['output'] * 1e12:.1f} ps")
        print_figure(f"model_stage_latch_{edge}_ps", delays[edge]["latch"])
        print_figure(f"model_stage_output_{edge}_ps", delays[edge]["output"])
        print_figure(f"model_latch_tau_{edge}_ps", parameters["tau"])
        print_figure(f"model_latch_trip_{edge}_mv", parameters["trip"])
    print_figure("model_delay_rise_ns", delays["rise"]["total"])
    print_figure("model_delay_fall_ns", delays["fall"]["total"])
    print_figure("model_distortion_ns", equations.distortion(delays["rise"]["total"], delays["fall"]["total"]))


def print_jitter(noise, poly_ratio, switching, total, parts):
    for stage, value in parts.items():
        print(f"jitter of {stage}: {value * 1e15:.1f} fs rms from {noise[stage] * 1e3:.3f} mV rms "
              f"at its switching point ({switching[stage]:.3f} V in)")
    print(f"res_high_po noise in .noise is {poly_ratio:.3f} of 4kTR")
    print("model_jitter_ps is an estimate from .noise at each stage's switching point, not a transient noise run")
    print_figure("model_jitter_ps", total)


def run_model(corner):
    """Block runs and the model, printed as each part is known, so that a figure already
    found is printed before a later part fails. Returns the model's delays."""
    core = blocks.check_netlist(corner)
    coupled = coupling(corner, core)
    print_coupling(coupled)

    noise, poly_ratio, switching = blocks.stage_noise(corner)
    supply = blocks.supply_time_constants(corner)
    for state, entry in coupled["states"].items():
        entry["hold"]["supply_tau"] = supply[state]
    holds = {state: entry["hold"] for state, entry in coupled["states"].items()}
    bounce = equations.worst_bounce(holds, corner.vh, switching, -SPEC_BOUNCE, SPEC_BOUNCE_EDGE)
    print_bounce(coupled, switching, bounce)
    record = {
        "corner": corner.name, "vdd": corner.vdd, "vdd3": corner.vdd3, "vh": corner.vh, "temp": corner.temp,
        "k": {state: entry["k"] for state, entry in coupled["states"].items()},
        "hold": {state: entry["hold"] for state, entry in coupled["states"].items()},
        "switching": switching,
    }
    (corner.folder / PARAMETERS_FILE).write_text(json.dumps(record, indent=1))

    k = {edge: coupled["states"][state]["k"] for edge, state in (("rise", "off"), ("fall", "on"))}
    front = blocks.front_end(corner)
    low, high, searched = blocks.locate_trip(corner, front, k)
    print_search(corner, k, low, high)
    runs = blocks.latch_runs(corner, front, blocks.fit_amplitudes(high))
    latch = blocks.latch_parameters(corner, runs, k, searched)
    for edge in blocks.EDGES:
        latch[edge].update(step=equations.differential_step(k[edge]["q"], k[edge]["qb"], corner.vdd),
                           vdd=corner.vdd)
    delays = model_delays(front, latch)
    print_delays(front, latch, delays)

    # The core's own edges in the front end's run are read only now, so that a core which
    # does not flip still gets the latch block's verdict first.
    core = blocks.core_edges(corner)
    total, parts = jitter(front, core, noise)
    print_jitter(noise, poly_ratio, switching, total, parts)
    record.update(latch=latch, delays=delays, jitter_s=total,
                  search={"bracket": [low, high], "amplitudes": [entry["amplitude"] for entry in searched]})
    (corner.folder / PARAMETERS_FILE).write_text(json.dumps(record, indent=1))
    return {edge: delays[edge]["total"] for edge in blocks.EDGES}


def main():
    try:
        corner = blocks.Corner.from_environment()
        model = run_model(corner)
        transistor = blocks.circuit_delays(corner)
    except (MeasureError, SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print_figure("extracted_delay_rise_ns", transistor["rise"])
    print_figure("extracted_delay_fall_ns", transistor["fall"])
    print_figure("delay_error_pct", equations.delay_error_pct(model, transistor), scale=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
