"""Logic bench and reset test."""
import os
import re
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
VECTORS = "tests/cases/logic_vectors.txt"
CONTROLLER = ["rtl/nssar_ctrl.sv", "rtl/sg13g2_lgcp_1.sv"]
BENCHES = {
    "failures": ("tests/rtl/nssar_ctrl_logic_tb.sv", [f"+vectors={VECTORS}"]),
    "reset_unknowns": ("tests/rtl/nssar_ctrl_reset_tb.sv", []),
}
TIMEOUT = 600


class BenchError(Exception):
    pass


def run(command, log):
    """Run one command from the project root, append its output to the log and return it."""
    print("logic: " + " ".join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]}: {error}") from error
    output = result.stdout + result.stderr
    with open(log, "a") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}: {output.strip()[-400:]}")
    return output


def read_figure(output, name):
    """The one line 'name = N' that a bench prints, as an integer."""
    found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines '{name} = N' in the bench output")
    return int(found[0])


def figure(name, folder):
    """Build and run the bench of one figure."""
    bench, arguments = BENCHES[name]
    image = os.path.join(folder, f"{name}.vvp")
    log = os.path.join(folder, f"{name}.log")
    if os.path.exists(log):
        os.remove(log)

    # Check that the vectors are the reference's
    if name == "failures":
        if not os.path.isfile(os.path.join(ROOT, VECTORS)):
            raise BenchError(f"missing vector file {VECTORS}")
        run([sys.executable, "tools/logic_vectors.py", "--check", "--out", VECTORS], log)

    run(["iverilog", "-g2012", "-o", image, bench] + CONTROLLER, log)
    output = run(["vvp", "-n", image] + arguments, log)
    for line in output.splitlines():
        if line.startswith(("logic bench:", "reset test:", "FAIL", "unknown")):
            print(line, flush=True)
    return read_figure(output, name)


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "logic")))
    os.makedirs(folder, exist_ok=True)
    status = 0
    for name in BENCHES:
        try:
            value = figure(name, folder)
        except BenchError as error:
            print(f"logic: {name}: {error}", flush=True)
            status = 1
            continue
        print(f"{name} = {value}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
