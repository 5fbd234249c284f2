"""Whole-circuit runs with one retry."""
import importlib.util
import os
import subprocess

from nssar.measure import MeasureError

RETRY = 2


def run_with_retry(folder, deck_for, log_path, error_path, strict, label, timeout=6300):
    """Run ngspice on deck_for(level) in folder, and once more at level RETRY if the simulator gives up.

    strict 0 takes the benches' tolerances with one retry at a tighter reltol, and any other level runs
    once at that level. The simulator's messages go to error_path, because among the progress report
    they would split its rusage lines. Returns the level that finished.
    """
    environment = dict(os.environ, PDK="ihp-sg13g2")
    for level in ([strict] if strict else [0, RETRY]):
        deck = deck_for(level)
        print(f"running {label} (strict={level})", flush=True)
        with open(log_path, "w") as log, open(error_path, "w") as messages:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=messages,
                                    env=environment, timeout=timeout)
        with open(log_path) as log, open(error_path) as messages:
            aborted = "simulation aborted" in log.read() + messages.read()
        if result.returncode == 0 and not aborted:
            print(f"finished {label}", flush=True)
            return level
        print(f"{label}: the simulation stopped (exit {result.returncode}, aborted {aborted})", flush=True)
    raise MeasureError(f"{label}: the simulation failed at every tolerance, see {log_path} and {error_path}")


def load_bench(root, name):
    """The module of benches/NAME.py under the project root, which is not a package."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", os.path.join(root, f"benches/{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
