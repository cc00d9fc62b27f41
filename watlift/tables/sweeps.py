from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..ngspice import run_batch
from . import decks
from .corners import GMID_CORNERS, INVERTER_CORNERS

PARALLEL_RUNS = 2
RUN_LIMIT_S = 900


class SweepError(RuntimeError):
    pass


def write_decks(folder):
    folder.mkdir(parents=True, exist_ok=True)
    jobs = []
    for corner in GMID_CORNERS:
        jobs.append(("gmid", corner, _write(folder / f"gmid_{corner.name}.sp", decks.gmid_deck(corner))))
    for corner in INVERTER_CORNERS:
        jobs.append(("inverter", corner, _write(folder / f"inverter_{corner.name}.sp", decks.inverter_deck(corner))))
    return jobs


def _write(path, text):
    path.write_text(text)
    return path


def run_all(jobs):
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        outputs = list(pool.map(lambda job: run_batch(job[2], RUN_LIMIT_S), jobs))
    return [(kind, corner, deck, output) for (kind, corner, deck), output in zip(jobs, outputs)]


def rows(output, fields, source):
    found = []
    for line in output.splitlines():
        if not line.startswith("ROW "):
            continue
        words = line.split()[1:]
        if len(words) != fields:
            raise SweepError(f"{source}: unreadable result line: {line!r}")
        found.append(words)
    return found


def numbers(words, source):
    try:
        return [float(word) for word in words]
    except ValueError as error:
        raise SweepError(f"{source}: non-numeric result in {words}") from error


def parse_gmid(corner, output, source):
    table = []
    for words in rows(output, 6, source):
        device = words[0]
        length, vgs, gm, drain, cgg = numbers(words[1:], source)
        if drain <= 0:
            raise SweepError(f"{source}: no drain current for {device} L={length} at {vgs} V")
        table.append({
            "corner": corner.name,
            "device": device,
            "l_um": length,
            "vgs_magnitude_v": round(vgs, 4),
            "gm_id_per_v": gm / drain,
            "id_w_ua_per_um": drain / decks.SWEEP_WIDTH * 1e6,
            "cgg_w_ff_per_um": cgg / decks.SWEEP_WIDTH * 1e15,
        })
    expected = decks.VGS_POINTS * 2 * len(decks.LENGTHS)
    if len(table) != expected:
        raise SweepError(f"{source}: {len(table)} gm/ID points, expected {expected}")
    return table


def parse_inverter(corner, output, source):
    table = []
    for words in rows(output, 8, source):
        wn, load, fall_delay, rise_delay, fall_slew, rise_slew, rise_charge, fall_charge = numbers(words, source)
        cin_rise = -rise_charge / corner.vdd * 1e15
        cin_fall = fall_charge / corner.vdd * 1e15
        values = (fall_delay, rise_delay, fall_slew, rise_slew, cin_rise, cin_fall)
        if min(values) <= 0:
            raise SweepError(f"{source}: non-positive result for Wn={wn} C={load}f: {words}")
        table.append({
            "corner": corner.name,
            "wn_um": wn,
            "wp_um": 2 * wn,
            "load_ff": load,
            "tphl_ps": fall_delay * 1e12,
            "tplh_ps": rise_delay * 1e12,
            "fall_slew_ps": fall_slew * 1e12,
            "rise_slew_ps": rise_slew * 1e12,
            "cin_rise_ff": cin_rise,
            "cin_fall_ff": cin_fall,
        })
    expected = len(decks.INVERTER_WIDTHS) * len(decks.LOADS_FF)
    if len(table) != expected:
        raise SweepError(f"{source}: {len(table)} inverter cases, expected {expected}")
    return table


def sweep(folder):
    gmid, inverter = [], []
    for kind, corner, deck, output in run_all(write_decks(Path(folder))):
        if kind == "gmid":
            gmid += parse_gmid(corner, output, deck.name)
        else:
            inverter += parse_inverter(corner, output, deck.name)
    return gmid, inverter
