import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


# HEADERS

def kit_section(name):
    """The kit's .lib section as plain includes, without the cost of a .lib call."""
    library = Path(os.environ["PDK_ROOT"], KIT_LIBRARY)
    lines, inside = [], False
    for line in library.read_text().split("\n"):
        words = line.split()
        if words[:2] == [".lib", name]:
            inside = True
        elif words[:2] == [".endl", name]:
            return lines
        elif inside and words[:1] == [".include"]:
            lines.append(f".include {library.parent / words[1].strip(chr(34))}")
        elif inside:
            lines.append(line)
    raise ValueError(f"{library} has no section {name}")


def has_mismatch(header):
    return re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\b", header, re.MULTILINE | re.IGNORECASE) is None


def spice_options(header):
    """The run's .option words other than the seed, from a signoff header."""
    words = []
    for line in header.split("\n"):
        if re.match(r"\s*\.options?\b", line, re.IGNORECASE):
            words += [word for word in line.split()[1:] if not word.lower().startswith("seed=")]
    return words


def statements(header):
    """A header's statements with their spacing normalised, comments and blank lines left out."""
    return [" ".join(line.split()) for line in header.split("\n") if line.strip() and not line.lstrip().startswith("*")]


def trim_header(seed, mismatch=True, options=()):
    """tt_27C_1v80 with the sample's seed: the trim condition at every corner."""
    section = kit_section("tt_mm" if mismatch else "tt")
    return "\n".join(section + [f".option seed={seed} {' '.join(options)}".rstrip(), ".temp 27", ".param vdd=1.8"])


# DECKS

def expand(path):
    """A file's lines with the bench fixtures and the top cell read in.

    Kit calls and the leaf netlists are dropped, since the run brings its own.
    """
    lines = []
    for line in path.read_text().split("\n"):
        include = re.match(r"\s*\.include\s+\"?([^\"\s]+)", line, re.IGNORECASE)
        if include:
            target = (path.parent / include.group(1)).resolve()
            if target.parent == ROOT / "bench" or target == ROOT / "netlist/ratchop.sp":
                lines += expand(target)
        elif not re.match(r"\s*\.lib\b", line, re.IGNORECASE):
            lines.append(line)
    return lines


def compose(deck, header, netlist, params=""):
    """One run deck: the signoff netlist, the deck, then the corner ahead of .control."""
    title, *lines = expand(deck)
    text = [title, f'.include "{netlist}"']
    for line in lines:
        if re.match(r"\s*\.control\b", line, re.IGNORECASE):
            # The decks set vdd=1.8, so the corner's values come last.
            text += [params, header]
        text.append(line)
    return "\n".join(text) + "\n"


# RUNS

def simulate(folder, name, text):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    output = log.read_text()
    # A failed operating point goes on silently as a transient one, so it is
    # caught here with the errors.
    errors = [line for line in output.split("\n")
              if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)
              or "Timestep too small" in line or "Transient op started" in line]
    if done.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed in {path}: {errors[0] if errors else done.returncode}")
    return output
