"""Follow a whole-circuit run log and print one line a progress mark."""
import glob
import os
import re
import sys
import time

FIELDS = {"accepted": r"Accepted timepoints = (\S+)", "rejected": r"Rejected timepoints = (\S+)",
          "iterations": r"Transient iterations = (\S+)", "seconds": r"Transient analysis time = (\S+)"}


def running(pid):
    try:
        os.kill(pid, 0)
    except OSError:
        return False
    return True


def follow(pattern, pid, label):
    """Print each complete mark of the log that matches pattern until the process ends."""
    text, printed, path = "", 0, None
    while True:
        alive = running(pid)
        if path is None:
            found = glob.glob(pattern)
            path = found[0] if found else None
        if path:
            with open(path, errors="replace") as handle:
                text = handle.read()
        marks = re.split(r"progress (?=[-+.\d])", text)[1:]
        complete = [mark for mark in marks if all(re.search(field, mark) for field in FIELDS.values())]
        for mark in complete[printed:]:
            values = {name: re.search(field, mark).group(1) for name, field in FIELDS.items()}
            print(f"{label}: {float(mark.split()[0]) * 1e6:.2f} us simulated, {values['accepted']} accepted and "
                  f"{values['rejected']} rejected timepoints, {values['iterations']} iterations, "
                  f"{float(values['seconds']):.0f} s", flush=True)
        printed = len(complete)
        if not alive:
            return
        time.sleep(5)


if __name__ == "__main__":
    follow(sys.argv[1], int(sys.argv[2]), sys.argv[3] if len(sys.argv) > 3 else "progress")
