import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/ratchop_ctrl.sv"

# testbench top, its source and the figure that it prints
BENCHES = [
    ("ratchop_ctrl_tb", ROOT / "bench/ratchop_ctrl_tb.sv", "failures"),
    ("ratchop_ctrl_reset_tb", ROOT / "bench/ratchop_ctrl_reset_tb.sv", "unknown_outputs"),
]


# LOG

def count(text, name):
    """The whole number on the one line 'name = N' of a bench log."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} lines of {name}, expected one")
    match = re.fullmatch(rf"\s*{name} = (\d+)\s*", lines[0])
    if match is None:
        raise ValueError(f"garbled line: {lines[0]!r}")
    return int(match.group(1))


def figure(text, name):
    """A bench's figure, taken only from a log that ends with its count of checks."""
    if count(text, "checks") == 0:
        raise ValueError("the bench made no checks")
    return count(text, name)


# SIMULATION

def run(command, folder):
    # The main bench ends itself after 20 ms of simulated time, and signoff
    # bounds the command's wall time.
    try:
        result = subprocess.run([str(word) for word in command], cwd=folder, capture_output=True,
                                text=True)
    except FileNotFoundError as error:
        raise RuntimeError(f"{command[0]} is not installed") from error
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} failed with exit status {result.returncode}:\n"
                           f"{result.stdout}{result.stderr}")
    return result.stdout


def simulate(folder, top, source):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")
    program = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", program, RTL, source], folder)
    text = run(["vvp", "-n", program], folder)
    (folder / f"{top}.log").write_text(text)
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    for top, source, name in BENCHES:
        text = simulate(folder, top, source)
        # Failure lines go to stderr, because stdout carries only figures.
        for line in text.splitlines():
            if line.startswith(("FAIL", "UNKNOWN")):
                print(f"{top}: {line}", file=sys.stderr)
        figures[name] = figure(text, name)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        sys.exit(f"logic bench: {error}")
