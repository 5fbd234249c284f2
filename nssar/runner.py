"""Whole-circuit runs with retries, and the machine's cores shared between the benches' simulations."""
import contextlib
import fcntl
import importlib.util
import os
import subprocess
import time

from nssar.measure import MeasureError

# Retries: a tighter reltol, then the reference tolerances. The zero point of the dc bench at ff stopped
# with a time step too small at a decision edge at both reltols with xtrtol 7, and went through that
# edge at the reference tolerances.
RETRIES = [2, 1]

# One ngspice run a core. A whole signoff run starts every bench and corner at once, and each bench
# starts several decks, so without a cap some twenty simulations shared eight cores, and an iteration
# of the whole circuit cost about 33 ms in place of about 5 ms (cpu_frame in the pending list).
SLOTS = int(os.environ.get("NSSAR_SLOTS", str(os.cpu_count() or 1)))
SLOT_FOLDER = os.path.join("build", "slots")


@contextlib.contextmanager
def core_slot():
    """Hold one of SLOTS lock files under the project root while a simulation runs."""
    folder = os.path.join(os.getcwd(), SLOT_FOLDER)
    os.makedirs(folder, exist_ok=True)
    while True:
        for index in range(SLOTS):
            handle = open(os.path.join(folder, str(index)), "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(2)


def ngspice(arguments, folder, stdout, stderr, timeout):
    """Run ngspice with the given arguments in folder once a core is free; returns its exit code.

    The timeout counts from the start of the simulation, not from the wait for a core.
    """
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with core_slot():
        return subprocess.run(["ngspice", *arguments], cwd=folder, stdin=subprocess.DEVNULL, stdout=stdout,
                              stderr=stderr, env=environment, timeout=timeout).returncode


def run_with_retry(folder, deck_for, log_path, error_path, strict, label, timeout=6300):
    """Run ngspice on deck_for(level) in folder, and again at each level of RETRIES while the simulator gives up.

    strict 0 takes the benches' tolerances with the retries, and any other level runs once at that
    level. The simulator's messages go to error_path, because among the progress report they would
    split its rusage lines. Returns the level that finished.
    """
    for level in ([strict] if strict else [0, *RETRIES]):
        deck = deck_for(level)
        print(f"running {label} (strict={level})", flush=True)
        with open(log_path, "w") as log, open(error_path, "w") as messages:
            returncode = ngspice(["-b", deck], folder, log, messages, timeout)
        with open(log_path) as log, open(error_path) as messages:
            aborted = "simulation aborted" in log.read() + messages.read()
        if returncode == 0 and not aborted:
            print(f"finished {label}", flush=True)
            return level
        print(f"{label}: the simulation stopped (exit {returncode}, aborted {aborted})", flush=True)
    raise MeasureError(f"{label}: the simulation failed at every tolerance, see {log_path} and {error_path}")


def load_bench(root, name):
    """The module of benches/NAME.py under the project root, which is not a package."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", os.path.join(root, f"benches/{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
