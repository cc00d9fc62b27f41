import os
import subprocess


class SimulationError(RuntimeError):
    pass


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
    return result.stdout
