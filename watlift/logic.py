import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH_DIR = ROOT / "benches" / "logic"
BENCHES = ("sequencer_tb", "reset_tb")
DEFAULT_DESIGN = ROOT / "rtl" / "sequencer.sv"
KIT_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
KIT_DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#1")
RUN_TIMEOUT = 120           # seconds, for one compile or one run

END_LINE = re.compile(r"END (\w+): failures (\d+), checks (\d+)((?:, [a-z ]+ \d+)*)")
FAIL_LINE = re.compile(r"FAIL \d")


class LogicError(Exception):
    pass


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LogicError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    paths = [folder / name for name in KIT_MODELS]
    for path in paths:
        if not path.is_file():
            raise LogicError(f"missing kit model {path}")
    return paths


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"missing tool {name}")
    return path


# LOG PARSING

def parse_log(text, bench):
    """Return the failures, checks and other counts that a bench's end line reports."""
    ends = [line for line in text.splitlines() if line.startswith("END")]
    if not ends:
        raise LogicError(f"{bench}: no end line, the run did not finish")
    if len(ends) > 1:
        raise LogicError(f"{bench}: {len(ends)} end lines")
    match = END_LINE.fullmatch(ends[0].strip())
    if match is None:
        raise LogicError(f"{bench}: unparsed end line: {ends[0]}")
    if match.group(1) != bench:
        raise LogicError(f"{bench}: end line of {match.group(1)}")

    failures, checks = int(match.group(2)), int(match.group(3))
    if checks == 0:
        raise LogicError(f"{bench}: no checks made")
    printed = sum(1 for line in text.splitlines() if FAIL_LINE.match(line))
    if printed != failures:
        raise LogicError(f"{bench}: {printed} failure lines against a count of {failures}")

    counts = {}
    for item in match.group(4).split(", ")[1:]:
        name, value = item.rsplit(" ", 1)
        counts[name] = int(value)
    return failures, checks, counts


# RUNS

def run_bench(bench, design, models, out):
    image = out / f"{bench}.vvp"
    compile_log = out / f"{bench}_compile.log"
    run_log = out / f"{bench}.log"
    image.unlink(missing_ok=True)

    # The kit models come first, so their timescale is the default for the design and bench.
    command = [tool("iverilog"), "-g2012", "-o", str(image), "-s", bench]
    command += [f"-D{define}" for define in KIT_DEFINES]
    command += [str(path) for path in models]
    command += [str(design), str(BENCH_DIR / f"{bench}.sv")]
    result = execute(command, compile_log)
    if result != 0 or not image.is_file():
        raise LogicError(f"{bench}: compile failed, see {compile_log}")

    result = execute([tool("vvp"), "-n", str(image)], run_log)
    text = run_log.read_text(errors="replace")
    if result != 0:
        raise LogicError(f"{bench}: vvp exited with {result}, see {run_log}")
    return parse_log(text, bench)


def execute(command, log):
    with open(log, "w") as stream:
        try:
            return subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=ROOT,
                                  timeout=RUN_TIMEOUT).returncode
        except subprocess.TimeoutExpired:
            raise LogicError(f"timed out after {RUN_TIMEOUT} s: {' '.join(command)}") from None


def output_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    out = Path(folder) if folder else ROOT / "build" / "logic"
    out.mkdir(parents=True, exist_ok=True)
    return out


def main(argv):
    designs = [Path(name) for name in argv] or [DEFAULT_DESIGN]
    designs = [design if design.is_absolute() else ROOT / design for design in designs]
    try:
        models = kit_models()
        out = output_dir()
        total = 0
        for index, design in enumerate(designs):
            if not design.is_file():
                raise LogicError(f"missing design {design}")
            shown = design.relative_to(ROOT) if design.is_relative_to(ROOT) else design
            folder = out / f"design{index}"
            folder.mkdir(exist_ok=True)
            for bench in BENCHES:
                failures, checks, counts = run_bench(bench, design, models, folder)
                extra = "".join(f", {name} {value}" for name, value in counts.items())
                print(f"{bench} on {shown}: {failures} failed of {checks} checks{extra}")
                total += failures
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
