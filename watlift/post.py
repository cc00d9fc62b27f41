import os
import sys

import numpy as np

from .measure import (
    MeasureError,
    below_since,
    bit_compare,
    crossings,
    delay_values,
    deviation_below,
    disturbance,
    edge_period,
    edge_sequence,
    false_toggles,
    first_crossing,
    flatten,
    follow_time,
    largest_shift,
    mean_value,
    mim_stress,
    mos_stress,
    pair_voltage,
    print_figure,
    propagation_delays,
    settle_time,
    settled_windows,
    read_raw,
    window,
    transition_spans,
    value_at,
    values_at_crossings,
    worst_min,
    worst_distortion,
    worst_max,
    worst_max_entry,
    worst_stress,
)

NS = 1e-9
US = 1e-6
SETTLE = 50 * NS
RAIL_SETTLE = 0.5 * US


class Mode:
    """What differs between the 4 x VDD product and the 5 x VDD mode: the latch's lower rail,
    the switch devices and the divider taps, tap k at k / (taps + 1) of VH."""

    def __init__(self, name, low, switch, taps):
        self.name, self.low, self.switch, self.taps = name, low, switch, taps

    @property
    def inner_taps(self):
        """Each inner node of the switch with the tap it rests on when off: n1 on the top tap."""
        return [(f"n{index + 1}", tap) for index, tap in enumerate(reversed(self.taps))]


MODES = {
    "4": Mode("4", "vdd3", ("xp1", "xp2", "xp3", "xp4"), ("tap1", "tap2", "tap3")),
    "5": Mode("5", "vdd4", ("xp1", "xp2", "xp3", "xp4", "xp5"), ("tap1", "tap2", "tap3", "tap4")),
}
MODE = MODES["4"]

# Covered devices: every transistor of the IP, the switch's top device whole, and the
# gate-source, gate-drain and bulk voltages of its second device. The covered set is the one
# written in the locked limits. Every pair of P1 to P4 is held by the switch figures.
LIMITED_PAIRS = ["gs", "gd", "bs"]


class Corner:
    def __init__(self, environment=os.environ):
        try:
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.low = float(environment[f"SIGNOFF_{MODE.low.upper()}"])
            self.vh = float(environment["SIGNOFF_VH"])
            self.folder = environment["SIGNOFF_DIR"]
        except KeyError as missing:
            raise MeasureError(f"environment variable {missing} is not set") from None

    @property
    def gate_level(self):
        return (self.low + self.vh) / 2


# DEVICE SETS

def net(prefix, name):
    """A bench net by its rig-level name; the block bench has no rig."""
    return f"{prefix}.{name}" if prefix else name


def pick_switch(devices, prefix):
    """The switch devices of the load switch instance prefix, P1 first."""
    switch = {device.name.rsplit(".", 1)[-1]: device for device in devices
              if device.name.startswith(f"{prefix}.")}
    missing = set(MODE.switch) - switch.keys()
    if missing:
        raise MeasureError(f"load switch {prefix} lacks {sorted(missing)}")
    return [switch[name] for name in MODE.switch]


def switch_devices(folder, prefix):
    return pick_switch(flatten(folder, prefix), prefix)


def device_sets(folder, copies):
    """Covered and load-only device lists of each bench copy (rig instance).

    At 5 x VDD the covered set is every IP device but the sequencer's kit cells, which are the
    same cells on the same VDD as at 4 x VDD and are judged there. The switch is held whole by
    the switch figures, so no part of it is covered and nothing is load-only.
    """
    covered, load = [], []
    for copy in copies:
        devices = flatten(folder, copy)
        ip = [device for device in devices if device.name.startswith(f"{copy}.xdut.")]
        if MODE.name == "5":
            ip = [device for device in ip if not device.name.startswith(f"{copy}.xdut.xseq.")]
        if not ip:
            raise MeasureError(f"no IP devices under {copy}.xdut")
        covered += ip
        switch = pick_switch(devices, f"{copy}.xload")
        if MODE.name == "4":
            covered += switch[:2]
            load += switch[1:]
    return covered, load


def limited_pairs(copies):
    """Pairs of P2 that the 4 x VDD covered set holds; none at 5 x VDD."""
    if MODE.name != "4":
        return {}
    return {f"{copy}.xload.xp2": LIMITED_PAIRS for copy in copies}


def is_logic(name):
    """Devices of the VDD domain: the sequencer's, the off-path buffer's and the driver's."""
    return any(f".xdut.{block}." in name for block in ("xseq", "xbuf", "xdrv"))


def worst_by(results, group):
    """Worst entry of each group of stress results, grouped by device name."""
    groups = {}
    for entry in results:
        groups.setdefault(group(entry.device), []).append(entry)
    return {key: worst_stress(entries) for key, entries in groups.items()}


def domain_figures(peaks, steadies=None, vdd=None):
    """Peak (and steady margin) of the stack devices and of the VDD-domain logic apart."""
    domain = lambda name: "logic" if is_logic(name) else "stack"  # noqa: E731
    worst_peak = worst_by(peaks, domain)
    worst_steady = worst_by(steadies, domain) if steadies is not None else {}
    for name in ("stack", "logic"):
        if name not in worst_peak:
            raise MeasureError(f"no {name} devices to measure")
        print_figure(f"stress_peak_{name}_v", worst_peak[name].value)
        if steadies is not None:
            print_figure(f"steady_margin_{name}_v", vdd + 0.1 - worst_steady[name].value)


def describe(stress):
    return f"{stress.device} {stress.pair} at {stress.time / NS:.3f} ns"


def print_block_worst(peaks):
    """One line for each block, to show the margin beside the worst device."""
    block = lambda name: ".".join(name.split(".")[:3])  # noqa: E731
    for name, worst in sorted(worst_by(peaks, block).items()):
        print(f"block {name}: {worst.value:.3f} V, {describe(worst)}")


def held_figures(peak_name, margin_name, peaks, steadies, vdd):
    """Peak, and margin to VDD + 0.1 V in the settled windows, of one device group."""
    peak = worst_stress(peaks)
    print_figure(peak_name, peak.value)
    print(f"worst of {peak_name}: {describe(peak)}")
    if steadies is not None:
        steady = worst_stress(steadies)
        print_figure(margin_name, vdd + 0.1 - steady.value)
        print(f"worst of {margin_name}: {describe(steady)}")


# The switch and the stack bias, each held whole, with the names of their peak and settled
# margin figures.
HELD_GROUPS = {
    "switch": ("switch_stress_peak_v", "switch_steady_margin_v"),
    "stack_bias": ("stack_bias_peak_v", "stack_bias_steady_margin_v"),
}


def group_stress(raw, devices, start, steady_windows):
    """Stress of each group of devices (a dict by group) from start and in the settled windows."""
    whole = [(start, raw.time[-1])]
    peaks = {name: mos_stress(raw, group, windows=whole) for name, group in devices.items()}
    steadies = {name: mos_stress(raw, group, windows=steady_windows) for name, group in devices.items()}
    return peaks, steadies


def print_groups(peaks, steadies, vdd):
    """Peak and settled margin of the switch and of the stack bias, with the worst pair of each."""
    for name, (peak_name, margin_name) in HELD_GROUPS.items():
        held_figures(peak_name, margin_name, peaks[name], steadies[name], vdd)


def switch_figures(raw, corner, copies, steady_windows=None):
    """Every pair of P1 to P4, from the end of each copy's rail ramp."""
    peaks, steadies = [], []
    for copy in copies:
        switch = switch_devices(corner.folder, f"{copy}.xload")
        peaks += mos_stress(raw, switch, windows=[(rail_end(raw, corner, copy), raw.time[-1])])
        if steady_windows is not None:
            steadies += mos_stress(raw, switch, windows=steady_windows)
    held_figures("switch_stress_peak_v", "switch_steady_margin_v", peaks,
                 steadies if steady_windows is not None else None, corner.vdd)


def stress_figures(raw, folder, copies, steady_windows, vdd):
    covered, load = device_sets(folder, copies)
    limited = limited_pairs(copies)
    peaks = mos_stress(raw, covered, pairs=limited)
    steadies = mos_stress(raw, covered, windows=steady_windows, pairs=limited)
    peak, steady = worst_stress(peaks), worst_stress(steadies)
    domain_figures(peaks, steadies, vdd)
    mim = worst_stress(mim_stress(raw, [d for d in covered if d.kind == "mim"]))

    print_figure("stress_peak_v", peak.value)
    print(f"worst peak: {describe(peak)}")
    print_block_worst(peaks)
    print_figure("steady_margin_v", vdd + 0.1 - steady.value)
    print(f"worst steady: {describe(steady)}")
    if load:
        load_pairs = {name: ["ds"] for name in limited}
        load_peak = worst_stress(mos_stress(raw, load, pairs=load_pairs))
        print_figure("load_stress_peak_v", load_peak.value)
        print(f"worst load: {describe(load_peak)}")
    print_figure("mim_peak_v", mim.value)


def quiet_windows(raw, corner, copies, start):
    """Settled windows: from 50 ns after every edge of in, pg, clk and ready to the next edge."""
    time = raw.time
    events = []
    for copy in copies:
        for node in ("in", "pg", "clk", "ready"):
            events += list(crossings(time, raw.node(f"{copy}.{node}"), corner.vdd / 2))
    return settled_windows(events, start, time[-1], SETTLE, 5 * NS)


def rail_end(raw, corner, prefix):
    """First instant at which VH reaches 99 % of its rail."""
    instant = first_crossing(raw.time, raw.node(net(prefix, "vh")), 0.99 * corner.vh, "rise")
    if instant is None:
        raise MeasureError(f"{net(prefix, 'vh')} never reaches its rail")
    return instant


def tap_errors(raw, prefix):
    """Each tap less its share of VH (at 4 x VDD tap1 a quarter, tap3 three quarters)."""
    vh = raw.node(net(prefix, "vh"))
    share = len(MODE.taps) + 1
    return {tap: raw.node(net(prefix, tap)) - (index + 1) / share * vh
            for index, tap in enumerate(MODE.taps)}


def worst_tap_error(raw, prefix, windows):
    """Largest distance of a tap from its share of VH over the windows."""
    if not windows:
        raise MeasureError("no windows for the tap error")
    errors = {}
    for tap, error in tap_errors(raw, prefix).items():
        for start, stop in windows:
            if stop > start:
                errors[(tap, start)] = float(np.max(np.abs(window(raw.time, error, start, stop)[1])))
            else:
                errors[(tap, start)] = abs(value_at(raw.time, error, start))
    return worst_max_entry(errors)


def print_drift(raw, prefix, name, before, after):
    tap, value = largest_shift(raw.time, tap_errors(raw, prefix), before, after)
    print_figure(name, value)
    print(f"worst of {name}: {tap}")


def switch_drop(raw, corner, prefix, start, stop, on_for):
    """Mean of VH at the load less out over [start, stop], with the switch on since on_for
    before start."""
    since = below_since(raw.time, raw.node(net(prefix, "gate")), corner.gate_level, stop)
    if since is None or since > start - on_for:
        raise MeasureError(f"switch {prefix or 'of the bench'} is not on from "
                           f"{(start - on_for) / US:.3f} us to {stop / US:.3f} us")
    drop = raw.node(net(prefix, "vh_load")) - raw.node(net(prefix, "out"))
    print_figure("switch_drop_v", mean_value(raw.time, drop, start, stop))


def rail_reference(raw, prefix, switch_on):
    """The rail that gate sits on: the latch's lower rail when the switch is on, VH when off."""
    return raw.node(f"{prefix}.{MODE.low}") if switch_on else raw.node(f"{prefix}.vh")


# BENCHES

def edges(raw, corner):
    time = raw.time
    vin, gate = raw.node("xa.in"), raw.node("xa.gate")
    release = first_crossing(time, raw.node("xa.ready"), corner.vdd / 2, "rise")
    if release is None:
        raise MeasureError("the sequencer never released the input")

    delays = propagation_delays(time, vin, gate, corner.vdd / 2, corner.gate_level,
                                inverting=True, max_delay=20 * NS, start=release)
    if len(delays) < 8:
        raise MeasureError(f"only {len(delays)} input edges after release")
    print_figure("delay_rise_ns", worst_max(delay_values(delays, "rise")))
    print_figure("delay_fall_ns", worst_max(delay_values(delays, "fall")))
    print_figure("distortion_ns", worst_distortion(delays, polarity="high"))

    # Stage delays, input edge by input edge
    stages = [
        ("nand", "xa.in", "xa.xdut.gated_n", True, "vdd", "vdd"),
        ("buffer", "xa.xdut.gated_n", "xa.xdut.drive_off", False, "vdd", "vdd"),
        ("inverter", "xa.xdut.drive_off", "xa.xdut.drive_on", True, "vdd", "vdd"),
        ("coupling", "xa.xdut.drive_off", "xa.xdut.xcore.q", False, "vdd", "gate"),
        ("output", "xa.xdut.xcore.q", "xa.gate", False, "gate", "gate"),
    ]
    levels = {"vdd": corner.vdd / 2, "gate": corner.gate_level}
    for name, source, target, inverting, source_level, target_level in stages:
        stage = propagation_delays(time, raw.node(source), raw.node(target), levels[source_level],
                                   levels[target_level], inverting, 5 * NS, start=release)
        for edge in ("rise", "fall"):
            print_figure(f"stage_{name}_{edge}_ns", worst_max(delay_values(stage, edge)))

    coupled_steps(raw, corner, release)

    steady = quiet_windows(raw, corner, ["xa"], rail_end(raw, corner, "xa") + RAIL_SETTLE)
    stress_figures(raw, corner.folder, ["xa"], steady, corner.vdd)
    switch_figures(raw, corner, ["xa"], steady)

    # Tap kick at each switch edge, and P2's gate-drain 2 us after the last turn-off
    edge_times = [delay.input_time for delay in delays]
    windows = [(instant, instant + 100 * NS) for instant in edge_times]
    for tap in ("tap2", "tap3"):
        print_figure(f"{tap}_step_v", disturbance(time, raw.node(f"xa.{tap}"), windows).value)
    settled = edge_times[-1] + 2 * US
    p2_gate_drain = np.abs(raw.node("xa.g2") - raw.node("xa.n2"))
    print_figure("p2_vgd_settled_v", value_at(time, p2_gate_drain, settled))

    print_drift(raw, "xa", "tap_drift_v", edge_times[0] - 10 * NS, edge_times[-1] + 50 * NS)

    # Out follows in
    out = raw.node("xa.out") - raw.node("xa.vh_load") / 2
    out_delays = propagation_delays(time, vin, out, corner.vdd / 2, 0.0, inverting=False,
                                    max_delay=20 * NS, start=release)
    for edge in ("rise", "fall"):
        print_figure(f"out_delay_{edge}_ns", worst_max(delay_values(out_delays, edge)))


def coupled_steps(raw, corner, release):
    """Latch nodes above VDD3 at the end of their own drive edge, before regeneration.

    A rising input drops drive_off, which pushes q down, and then raises drive_on, which
    pushes qb up. A falling input does the opposite. The least-pushed node is the worst.
    """
    time, low = raw.time, raw.node(f"xa.{MODE.low}")
    ends = {"rise": 0.9 * corner.vdd, "fall": 0.1 * corner.vdd}
    sides = (("q", "drive_off", "fall", "rise"), ("q", "drive_off", "rise", "fall"),
             ("qb", "drive_on", "rise", "rise"), ("qb", "drive_on", "fall", "fall"))
    for node, drive, drive_edge, input_edge in sides:
        level = raw.node(f"xa.xdut.xcore.{node}") - low
        values = values_at_crossings(time, raw.node(f"xa.xdut.{drive}"), ends[drive_edge],
                                     drive_edge, level, start=release)
        worst = worst_max(values) if drive_edge == "fall" else worst_min(values)
        print_figure(f"coupled_{node}_{input_edge}_v", worst)


def ramp(raw, corner):
    time = raw.time
    steady = []
    worst_deviation = None
    follow = {}
    strays, release_errors = [], {}
    share = len(MODE.taps) / (len(MODE.taps) + 1)
    for copy, level in (("xlow", "low"), ("xhigh", "high")):
        pg = raw.node(f"{copy}.pg")
        pg_rise = first_crossing(time, pg, corner.vdd / 2, "rise")
        if pg_rise is None:
            raise MeasureError(f"pg of {copy} never rises")
        vh_pin = raw.node(f"{copy}.vh")
        deviation = deviation_below(time, raw.node(f"{copy}.gate"), vh_pin, 0.0, pg_rise)
        if worst_deviation is None or deviation.value > worst_deviation.value:
            worst_deviation = deviation

        target = rail_reference(raw, copy, switch_on=(level == "high"))
        follow[level] = follow_time(time, pg, corner.vdd / 2, raw.node(f"{copy}.ready"),
                                    corner.vdd / 2, raw.node(f"{copy}.gate"), target,
                                    0.1 * corner.vdd, end=time[-1])

        ramp_end = rail_end(raw, corner, copy)
        steady += quiet_windows(raw, corner, [copy], ramp_end + RAIL_SETTLE)

        # How far the latch's lower rail strays from its share of VH while the rails ramp
        stray = share * raw.node(f"{copy}.vh") - raw.node(f"{copy}.{MODE.low}")
        strays.append(float(np.max(window(time, np.abs(stray), 0.0, ramp_end)[1])))

        release = first_crossing(time, raw.node(f"{copy}.ready"), corner.vdd / 2, "rise")
        if release is None:
            raise MeasureError(f"the sequencer of {copy} never released the input")
        (tap, _), error = worst_tap_error(raw, copy, [(release, release)])
        release_errors[f"{copy}.{tap}"] = error

    print_figure("gate_deviation_v", worst_deviation.value)
    print(f"worst gate deviation at {worst_deviation.time / US:.3f} us")
    print_figure("follow_low_us", follow["low"])
    print_figure("follow_high_us", follow["high"])
    print_figure("rail_tracking_v", max(strays))
    tap, error = worst_max_entry(release_errors)
    print_figure("tap_error_release_v", error)
    print(f"worst of tap_error_release_v: {tap}")
    stress_figures(raw, corner.folder, ["xlow", "xhigh"], steady, corner.vdd)
    switch_figures(raw, corner, ["xlow", "xhigh"], steady)
    switch_drop(raw, corner, "xhigh", time[-1] - 100 * NS, time[-1], 1 * US)


def disturb(raw, corner):
    time = raw.time
    vin, gate = raw.node("xa.in"), raw.node("xa.gate")
    # Events are read off the sources: half-way through each bounce edge and each slew.
    bounce = np.abs(raw.node("vdd_src") - corner.vdd)
    bounces = [instant - 1 * NS for instant in crossings(time, bounce, 0.1, "rise")]
    slews = [instant - 2 * NS for instant in crossings(time, raw.node("vh_src") - corner.vh, 0.25)]
    input_edges = list(crossings(time, vin, corner.vdd / 2))
    if len(bounces) != 6 or len(slews) != 4:
        raise MeasureError(f"expected 6 bounces and 4 slew edges, found {len(bounces)} and {len(slews)}")

    midpoint = gate - (raw.node(f"xa.{MODE.low}") + raw.node("xa.vh")) / 2
    event_windows, figures, edge_errors = [], {"bounce": [], "slew": []}, 0
    for kind, starts in (("bounce", bounces), ("slew", slews)):
        for start in starts:
            stop = start + 50 * NS
            edge_inside = [instant for instant in input_edges if start <= instant <= start + 2 * NS]
            if edge_inside:
                # An input edge during a bounce must land in the input's state.
                expected_on = value_at(time, vin, stop) > corner.vdd / 2
                measured_on = value_at(time, midpoint, stop) < 0
                edge_errors += int(expected_on != measured_on)
                continue
            switch_on = value_at(time, vin, start) > corner.vdd / 2
            relative = gate - rail_reference(raw, "xa", switch_on)
            figures[kind].append(disturbance(time, relative, [(start, stop)]).value)
            event_windows.append((start, stop))

    print_figure("bounce_disturbance_v", worst_max(figures["bounce"]))
    print_figure("slew_disturbance_v", worst_max(figures["slew"]))
    print_figure("false_toggles", false_toggles(time, midpoint, 0.0, event_windows))
    print_figure("bounce_edge_errors", edge_errors)
    (tap, instant), error = worst_tap_error(raw, "xa", [(start, start + 50 * NS) for start in slews])
    print_figure("tap_error_slew_v", error)
    print(f"worst of tap_error_slew_v: {tap} in the slew from {instant / NS:.3f} ns")

    # Settled from 50 ns after every bounce, slew and logic edge. The rails are 0.5 V off their
    # levels from a slew's rise to its return, so that whole span counts as one event.
    events = [(start, start + 2 * NS) for start in bounces]
    events += [(rise, back + 2 * NS) for rise, back in zip(slews[0::2], slews[1::2])]
    for node in ("in", "pg", "clk", "ready"):
        events += list(crossings(time, raw.node(f"xa.{node}"), corner.vdd / 2))
    steady = settled_windows(events, rail_end(raw, corner, "xa") + RAIL_SETTLE, time[-1], SETTLE, 5 * NS)
    stress_figures(raw, corner.folder, ["xa"], steady, corner.vdd)
    switch_figures(raw, corner, ["xa"], steady)


def vh_current(raw, corner):
    time = raw.time
    start, stop = 5.6 * US, 8.6 * US
    if time[-1] < stop:
        raise MeasureError(f"run ends at {time[-1]:.6g} s, before the averaging window")
    current = -raw["i(vvh)"]
    grid = np.linspace(start, stop, 300001)
    average = np.trapezoid(np.interp(grid, time, current), grid) / (stop - start)
    print_figure("vh_current_ua", average)

    # Taps over the last whole input period against their level before toggling
    rises = crossings(time, raw.node("xa.in"), corner.vdd / 2, "rise")
    period = edge_period(rises)
    print_drift(raw, "xa", "tap_drift_v", rises[0] - 50 * NS, (stop - period, stop))


# Input pulses in the order driven, each width from the start of its rising edge to the start of
# its falling one. The pulses bench drives the longest first, so that each pulse starts from the
# rest that the longer ones left. The light-load bench drives the edges bench's four, four at
# 1 MHz and a 20 us on-time into every copy.
PULSE_WIDTHS = (4 * NS, 3 * NS, 2 * NS, 1.5 * NS, 1 * NS, 0.7 * NS, 0.5 * NS)
LIGHT_LOAD_WIDTHS = (50 * NS, 20 * NS, 200 * NS, 10 * NS) + (50 * NS,) * 4 + (20 * US,)
LIGHT_LOAD_COPIES = ("x1ma", "x500ua", "x50ua")
WIDTH_TOLERANCE = 0.05 * NS


def input_pulses(raw, corner, copy, widths):
    """(rise, fall) mid-level instants of each input pulse of a copy, which must all come after
    its release and match the widths driven."""
    time = raw.time
    release = first_crossing(time, raw.node(f"{copy}.ready"), corner.vdd / 2, "rise")
    if release is None:
        raise MeasureError(f"the sequencer of {copy} never released the input")
    edges = edge_sequence(time, raw.node(f"{copy}.in"), corner.vdd / 2)
    pulses = [(rise, fall) for (rise, _), (fall, _) in zip(edges[0::2], edges[1::2])]
    directions = [direction for _, direction in edges]
    matched = directions == ["rise", "fall"] * len(widths) and all(
        abs(fall - rise - width) <= WIDTH_TOLERANCE for (rise, fall), width in zip(pulses, widths))
    if not matched:
        found = " ".join(f"{(fall - rise) / NS:.4g}" for rise, fall in pulses)
        expected = " ".join(f"{width / NS:.4g}" for width in widths)
        raise MeasureError(f"input of {copy} makes {len(edges)} edges and pulses of [{found}] ns, "
                           f"expected pulses of [{expected}] ns")
    if pulses[0][0] < release:
        raise MeasureError(f"the first input pulse of {copy} at {pulses[0][0] / NS:.3f} ns comes "
                           f"before its release at {release / NS:.3f} ns")
    return pulses


def held_groups(raw, corner, copy, start, steady_windows):
    """Switch devices (P1 first) and stack bias devices of a copy, and their stress from start
    (the end of the copy's rail ramp) and in the settled windows, each as a dict by group."""
    stack = [device for device in flatten(corner.folder, f"{copy}.xdut.xstack")
             if device.kind in ("nmos", "pmos")]
    if not stack:
        raise MeasureError(f"no stack bias devices under {copy}.xdut.xstack")
    devices = {"switch": switch_devices(corner.folder, f"{copy}.xload"), "stack_bias": stack}
    return (devices,) + group_stress(raw, devices, start, steady_windows)


def print_held(peaks, steadies, vdd):
    """Peak and settled margin of the switch and of the stack bias with the worst pair of each,
    then a line for the worst pair of every device."""
    print_groups(peaks, steadies, vdd)
    for name in HELD_GROUPS:
        worst_steady = worst_by(steadies[name], lambda device: device)
        for device, peak in worst_by(peaks[name], lambda device: device).items():
            steady = worst_steady[device]
            print(f"device {device}: peak {peak.value:.3f} V {peak.pair} at {peak.time / NS:.3f} ns, "
                  f"steady {steady.value:.3f} V {steady.pair} at {steady.time / NS:.3f} ns")


def worst_line(label, peaks, steadies, vdd):
    peak, steady = worst_stress(peaks), worst_stress(steadies)
    print(f"{label}: peak {peak.value:.3f} V ({describe(peak)}), "
          f"steady margin {vdd + 0.1 - steady.value:+.3f} V ({describe(steady)})")


def pulses(raw, corner):
    edges = input_pulses(raw, corner, "xa", PULSE_WIDTHS)
    start = rail_end(raw, corner, "xa")
    steady = quiet_windows(raw, corner, ["xa"], start + RAIL_SETTLE)
    devices, peaks, steadies = held_groups(raw, corner, "xa", start, steady)
    print_held(peaks, steadies, corner.vdd)

    # Worst pair from each pulse to the next
    held = devices["switch"] + devices["stack_bias"]
    starts = [rise for rise, _ in edges] + [raw.time[-1]]
    for width, start, stop in zip(PULSE_WIDTHS, starts, starts[1:]):
        settled = [(first, last) for first, last in steady if start <= first < stop]
        if not settled:
            raise MeasureError(f"no settled window after the {width / NS:g} ns pulse")
        worst_line(f"pulse {width / NS:g} ns from {start / NS:.3f} ns",
                   mos_stress(raw, held, windows=[(start, stop)]),
                   mos_stress(raw, held, windows=settled), corner.vdd)


def light_load(raw, corner):
    peaks = {"switch": [], "stack_bias": []}
    steadies = {"switch": [], "stack_bias": []}
    lines = []
    for copy in LIGHT_LOAD_COPIES:
        input_pulses(raw, corner, copy, LIGHT_LOAD_WIDTHS)
        start = rail_end(raw, corner, copy)
        steady = quiet_windows(raw, corner, [copy], start + RAIL_SETTLE)
        _, copy_peaks, copy_steadies = held_groups(raw, corner, copy, start, steady)
        for name in peaks:
            peaks[name] += copy_peaks[name]
            steadies[name] += copy_steadies[name]
        lines.append((f"copy {copy}", copy_peaks["switch"] + copy_peaks["stack_bias"],
                      copy_steadies["switch"] + copy_steadies["stack_bias"]))
    print_held(peaks, steadies, corner.vdd)
    for label, copy_peaks, copy_steadies in lines:
        worst_line(label, copy_peaks, copy_steadies, corner.vdd)


# The block bench's gate edges in the order driven: a fast turn-on and turn-off, a burst
# of four pulses, four periods at 1 MHz, and a slow (200 ns) turn-on with a fast turn-off.
STACK_EDGES = (("fast", 2), ("burst", 8), ("toggle", 8), ("slow", 2))


def stack_edges(time, gate, corner, start, layout=STACK_EDGES):
    """Mid-swing instants of the gate edges after start, by group of the layout, and the span
    of each edge from leaving one rail to reaching the other."""
    sequence = edge_sequence(time, gate, corner.gate_level, start=start)
    directions = [direction for _, direction in sequence]
    count = sum(size for _, size in layout)
    if directions != ["fall", "rise"] * (count // 2):
        raise MeasureError(f"gate edges after the ramp are {' '.join(directions) or 'none'}, "
                           f"expected {count // 2} turn-ons (fall) each followed by a turn-off")

    margin = 0.1 * corner.vdd
    spans = transition_spans(time, gate, corner.low + margin, corner.vh - margin, start=start)
    inside = [first <= instant <= last for (first, last), (instant, _) in zip(spans, sequence)]
    if len(spans) != count or not all(inside):
        raise MeasureError(f"gate makes {len(spans)} rail-to-rail edges, expected {count} "
                           f"around its mid-swing crossings")

    groups, index = {}, 0
    for name, size in layout:
        groups[name] = [instant for instant, _ in sequence[index:index + size]]
        index += size
    return groups, spans


def block_pairs(raw, corner, switch, start, steady_windows):
    """Peak from start and settled figures of the switch and of the stack bias, with a line for
    every pair. Returns the switch's peaks."""
    devices = {"switch": switch, "stack_bias": flatten(corner.folder, "xstack")}
    peaks, steadies = group_stress(raw, devices, start, steady_windows)
    print_groups(peaks, steadies, corner.vdd)
    for name in HELD_GROUPS:
        for peak, steady in zip(peaks[name], steadies[name]):
            print(f"pair {peak.device} {peak.pair}: peak {peak.value:.3f} V at {peak.time / NS:.3f} ns, "
                  f"steady {steady.value:.3f} V at {steady.time / NS:.3f} ns")
    return peaks["switch"]


def stack(raw, corner):
    time = raw.time
    start = rail_end(raw, corner, "")
    groups, spans = stack_edges(time, raw.node("gate"), corner, start)
    fast = groups["fast"] + groups["burst"] + groups["toggle"]
    turn_ons, turn_offs = fast[0::2], fast[1::2]
    on, off = groups["fast"]

    # Every pair of the switch and the stack bias
    switch = switch_devices(corner.folder, "xload")
    steady_windows = settled_windows(spans, start + RAIL_SETTLE, time[-1], SETTLE, 5 * NS)
    block_pairs(raw, corner, switch, start, steady_windows)

    # The switch over the fast edges alone, which are the only edges the IP's gate makes
    slow_start = spans[-2][0]
    fast_peak = worst_stress(mos_stress(raw, switch, windows=[(start, slow_start)]))
    print_figure("switch_fast_peak_v", fast_peak.value)
    print(f"worst of switch_fast_peak_v: {describe(fast_peak)}")
    for peak in mos_stress(raw, switch + flatten(corner.folder, "xstack"), windows=[(start, slow_start)]):
        print(f"fast pair {peak.device} {peak.pair}: peak {peak.value:.3f} V at {peak.time / NS:.3f} ns")

    # P2 and the lowest device under fast edges and at the 100 uA point
    # The 100 uA point is where out first rises through 100 uA x Rload in the slow turn-on.
    # Rload draws 5 mA at VH, so Rload = VH / 5 mA and the point is out = 0.02 x VH.
    fast_windows = [(on_edge, min(on_edge + 20 * NS, off_edge))
                    for on_edge, off_edge in zip(turn_ons, turn_offs)]
    point = first_crossing(time, raw.node("out") - 0.02 * raw.node("vh"), 0.0, "rise",
                           turn_offs[-1] + SETTLE, groups["slow"][1])
    if point is None:
        raise MeasureError("out never rises through 0.02 x VH in the slow turn-on")
    for device in (switch[1], switch[-1]):
        label = device.name.rsplit(".", 1)[-1][1:]
        worst = worst_stress(mos_stress(raw, [device], windows=fast_windows,
                                        pairs={device.name: ["ds"]}))
        print_figure(f"{label}_ds_fast_v", worst.value)
        print(f"worst of {label}_ds_fast_v: {describe(worst)}")
        print_figure(f"{label}_ds_100ua_v", abs(value_at(time, pair_voltage(raw, device, "ds"), point)))
    print(f"100 uA point at {point / NS:.3f} ns")

    # Inner nodes against their taps after turn-off
    errors = {}
    for node, tap in MODE.inner_taps:
        gap = raw.node(node) - raw.node(tap)
        for instant in turn_offs:
            errors[(node, tap, instant + SETTLE)] = abs(value_at(time, gap, instant + SETTLE))
    (node, tap, instant), error = worst_max_entry(errors)
    print_figure("node_tap_error_v", error)
    print(f"worst of node_tap_error_v: {node} against {tap} at {instant / NS:.3f} ns")

    # Taps after the burst and at 1 MHz
    burst, toggle = groups["burst"], groups["toggle"]
    print_drift(raw, "", "tap_drift_burst_v", burst[0] - 10 * NS, burst[-1] + 50 * NS)
    toggle_ons = toggle[0::2]
    period = edge_period(toggle_ons)
    last_period = (toggle_ons[-1], toggle_ons[-1] + period)
    print_drift(raw, "", "tap_drift_1mhz_v", toggle[0] - 10 * NS, last_period)

    # Static currents, switch on and off
    settled = [(on + 0.5 * US, off - SETTLE), (on - 0.5 * US, on - SETTLE)]
    for name, current in ((f"stack_{MODE.low}_current_ua", -raw[f"i(v{MODE.low})"]),
                          ("stack_out_current_ua", raw["i(vprobe)"])):
        on_mean, off_mean = (mean_value(time, current, *window) for window in settled)
        print_figure(name, max(abs(on_mean), abs(off_mean)))
        print(f"{name}: on {on_mean / US:.3f} uA, off {off_mean / US:.3f} uA")

    switch_drop(raw, corner, "", off - 150 * NS, off - SETTLE, off - 150 * NS - (on + SETTLE))


# The capacitive-load bench's gate pulses in the order driven: a long one, one of 20 ns that
# ends while out is still rising, one of 200 ns, and a second long one.
CLOAD_EDGES = (("first", 2), ("short", 2), ("medium", 2), ("second", 2))


def resting_windows(raw, corner, spans, start):
    """Settled windows of the switch: from 50 ns after each gate edge and from out's arrival
    within 0.1 x VDD of its rail (vh_load when on, 0 when off), to the next gate edge."""
    time, out, gate, vh_load = raw.time, raw.node("out"), raw.node("gate"), raw.node("vh_load")
    windows = []
    for first, last in settled_windows(spans, start, time[-1], SETTLE, 5 * NS):
        switch_on = value_at(time, gate, first) < corner.gate_level
        rail = vh_load if switch_on else 0.0
        arrival = settle_time(time, out, rail, 0.1 * corner.vdd, first, last)
        if arrival is not None and arrival < last:
            windows.append((arrival, last))
    if not windows:
        raise MeasureError("out never comes within 0.1 x VDD of its rail between gate edges")
    return windows


def out_edge_times(raw, windows, direction):
    """10 to 90 % time of out as a share of vh_load, one rail-to-rail edge in each window."""
    times = []
    for start, stop in windows:
        window_time, out = window(raw.time, raw.node("out"), start, stop)
        _, rail = window(raw.time, raw.node("vh_load"), start, stop)
        share = out / rail
        spans = transition_spans(window_time, share, 0.1, 0.9)
        swings = ["rise" if value_at(window_time, share, last) > value_at(window_time, share, first)
                  else "fall" for first, last in spans]
        if swings != [direction]:
            raise MeasureError(f"out swings between 10 and 90 % of vh_load from {start / NS:.3f} ns "
                               f"to {stop / NS:.3f} ns as [{' '.join(swings)}], expected one {direction}")
        first, last = spans[0]
        times.append(last - first)
    return times


def stack_cload(raw, corner):
    time = raw.time
    start = rail_end(raw, corner, "")
    groups, spans = stack_edges(time, raw.node("gate"), corner, start, CLOAD_EDGES)

    # Every pair, settled only once out has reached its rail
    switch = switch_devices(corner.folder, "xload")
    resting = resting_windows(raw, corner, spans, start + RAIL_SETTLE)
    peaks = block_pairs(raw, corner, switch, start, resting)
    for name, worst in worst_by(peaks, lambda device: device).items():
        print_figure(f"{name.rsplit('.', 1)[-1][1:]}_peak_v", worst.value)

    # Out at the long pulses, each edge up to the gate's next one
    first, second = groups["first"], groups["second"]
    rises = [(first[0], first[1]), (second[0], second[1])]
    falls = [(first[1], groups["short"][0]), (second[1], time[-1])]
    print_figure("out_rise_ns", worst_max(out_edge_times(raw, rises, "rise")))
    print_figure("out_fall_ns", worst_max(out_edge_times(raw, falls, "fall")))


def function(raw, corner):
    time = raw.time
    samples = np.arange(1.6 * US, 4.09 * US, 50 * NS) + 40 * NS
    result = bit_compare(time, samples, raw.node("xa.in"), raw.node("xa.pg"), raw.node("xa.clk"),
                         raw.node("xa.gate"), corner.vdd, corner.low, corner.vh)
    print_figure("bit_errors", result.errors)
    print_figure("bits_high", result.bits_off)
    print_figure("bits_low", result.bits_on)


BENCHES = {
    "edges": edges,
    "ramp_1us": ramp,
    "ramp_10us": ramp,
    "disturb": disturb,
    "vh_current": vh_current,
    "pulses": pulses,
    "light_load": light_load,
    "function": function,
    "stack": stack,
    "stack_cload": stack_cload,
}


def main(argv=None):
    global MODE
    argv = sys.argv[1:] if argv is None else argv
    mode = "4"
    if len(argv) == 3 and argv[1] == "--mode":
        argv, mode = argv[:1], argv[2]
    if len(argv) != 1 or argv[0] not in BENCHES or mode not in MODES:
        print(f"usage: python3 -m watlift.post {{{','.join(BENCHES)}}} [--mode {{{','.join(MODES)}}}]",
              file=sys.stderr)
        return 2
    bench = argv[0]
    MODE = MODES[mode]
    try:
        corner = Corner()
        raw = read_raw(os.path.join(corner.folder, f"{bench}.raw"))
        BENCHES[bench](raw, corner)
    except MeasureError as error:
        print(f"post {bench}: {error}", file=sys.stderr)
        return 1
    finally:
        MODE = MODES["4"]
    return 0


if __name__ == "__main__":
    sys.exit(main())
