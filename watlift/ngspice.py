import os
import re
import subprocess


class SimulationError(RuntimeError):
    pass


# ngspice exits with 0 after most errors, so its output is read for them too.
FAILURES = (
    re.compile(r"^\s*Error\b", re.IGNORECASE),
    re.compile(r"\baborted\b"),
    re.compile(r"Warning from checkvalid"),
    re.compile(r"doAnalyses:"),
    re.compile(r"[Tt]imestep too small"),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"measurement .* failed", re.IGNORECASE),
)


def failure_lines(output):
    return [line.strip() for line in output.splitlines() if any(pattern.search(line) for pattern in FAILURES)]


def run_batch(deck, limit_s, command=("ngspice", "-b")):
    """Run a deck in batch from its own folder, log it beside the deck, and return its output."""
    log = deck.with_suffix(".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([*command, deck.name], cwd=deck.parent, capture_output=True,
                                text=True, timeout=limit_s, env=environment)
    except FileNotFoundError as error:
        raise SimulationError(f"{command[0]} not found") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck.name} ran past {limit_s} s") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{deck.name} exited with {result.returncode}, see {log}")
    failures = failure_lines(result.stdout + "\n" + result.stderr)
    if failures:
        raise SimulationError(f"{deck.name}: {failures[0]} (see {log})")
    return result.stdout
