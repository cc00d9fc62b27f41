import math
import os
import re
import subprocess
import sys
from pathlib import Path

WORK = Path("build/flow")
RESULTS = WORK / "results/sky130hd/sequencer/base"
REPORTS = WORK / "reports/sky130hd/sequencer/base"
LOGS = WORK / "logs/sky130hd/sequencer/base"
CHECK = WORK / "check"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CORNERS = {"slow": "ss_n40C_1v60", "fast": "ff_n40C_1v95"}
TIMEOUT_S = 300

SESSION_KEYS = {
    "constraints_clean": int,
    "setup_slack_ns": float,
    "hold_slack_ns": float,
    "antenna_violations": int,
    "unrouted_nets": int,
}
NUMBER = r"-?[0-9.]+(?:e[-+]?[0-9]+)?"
DRC_LINE = re.compile(
    r"\s*violation type: \S.*"
    r"|\s*srcs:(?:\s+\S+)*\s*"
    rf"|\s*bbox = \( {NUMBER}, {NUMBER} \) - \( {NUMBER}, {NUMBER} \) on Layer \S+"
)
DRC_TOTAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class CheckError(Exception):
    pass


def parse_session(text, corner):
    """Figures of one timing session, each exactly once."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("flow_check"):
            continue
        words = line.split()
        if len(words) != 3 or words[1] not in SESSION_KEYS:
            raise CheckError(f"{corner}: unparsed line: {line}")
        key, value = words[1], words[2]
        if key in found:
            raise CheckError(f"{corner}: {key} printed twice")
        try:
            number = SESSION_KEYS[key](value)
        except ValueError:
            raise CheckError(f"{corner}: unparsed value: {line}") from None
        if not math.isfinite(number) or abs(number) >= 1e6:
            raise CheckError(f"{corner}: {key} is {value}, so nothing constrains it")
        found[key] = number
    missing = [key for key in SESSION_KEYS if key not in found]
    if missing:
        raise CheckError(f"{corner}: no {', '.join(missing)} in the session's output")
    if found["constraints_clean"] != 1:
        raise CheckError(f"{corner}: check_setup found unconstrained or unclocked paths")
    return found


def drc_count(report_path, log_path):
    """Violations in the detailed router's final report, which its log must agree with."""
    count = 0
    for number, line in enumerate(Path(report_path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        if not DRC_LINE.fullmatch(line):
            raise CheckError(f"{report_path}:{number}: unparsed line: {line}")
        count += line.lstrip().startswith("violation type:")
    totals = DRC_TOTAL.findall(Path(log_path).read_text())
    if not totals:
        raise CheckError(f"{log_path}: no final violation count")
    if int(totals[-1]) != count:
        raise CheckError(f"{report_path} lists {count} violations, {log_path} counts {totals[-1]}")
    return count


def combine(sessions, drc):
    return {
        "setup_slack_ns": min(session["setup_slack_ns"] for session in sessions),
        "hold_slack_ns": min(session["hold_slack_ns"] for session in sessions),
        "violations": drc + max(session["antenna_violations"] + session["unrouted_nets"] for session in sessions),
    }


def run_session(corner, kit):
    reports = CHECK / corner
    reports.mkdir(parents=True, exist_ok=True)
    environment = dict(
        os.environ,
        FLOW_RESULTS=str(RESULTS),
        FLOW_CHECK_REPORTS=str(reports),
        FLOW_LIBERTY=str(kit / LIBERTY.format(CORNERS[corner])),
    )
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
               "-log", str(reports / "openroad.log"), "flow/sequencer/timing.tcl"]
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{corner}: openroad took over {TIMEOUT_S} s") from None
    if result.returncode != 0:
        raise CheckError(f"{corner}: openroad exited with {result.returncode}: {result.stderr.strip()[-500:]}")
    return parse_session(result.stdout, corner)


def main(sources):
    kit = Path(os.environ["PDK_ROOT"])
    database = RESULTS / "6_final.odb"
    for path in (database, RESULTS / "6_final.spef"):
        if not path.is_file():
            raise CheckError(f"{path} is missing, so run make sequencer first")
    for source in sources:
        if Path(source).stat().st_mtime > database.stat().st_mtime:
            raise CheckError(f"{source} is newer than {database}, so run make sequencer first")
    drc = drc_count(REPORTS / "5_route_drc.rpt", LOGS / "5_2_route.log")
    sessions = [run_session(corner, kit) for corner in CORNERS]
    figures = combine(sessions, drc)
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (CheckError, OSError, KeyError) as error:
        sys.exit(f"check.py: {error}")
