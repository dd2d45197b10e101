import json
import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

from .measure import printed_values

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
KIT_LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
DESIGN = "ratchop_ctrl"
VARIANT = "base"
NUM_CORES = 2

# Time limits in seconds, far above a good run on two busy cores (Yosys about
# 2 s, the flow about 80 s, one timing session about 3 s). Yosys and its ABC
# process once hung on each other's pipe, so every tool is bounded.
SYNTH_LIMIT = 300
FLOW_LIMIT = 1800
STA_LIMIT = 300

# Kit Liberty of each corner, as in flow/config.mk
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

SLACKS = ["setup_slack_ns", "hold_slack_ns"]
# Counted as violations besides the router's DRC: antenna ratio, and Liberty's
# and the SDC's slew, capacitance and fanout limits
COUNTS = ["slew_violations", "capacitance_violations", "fanout_violations", "antenna_violations"]
ROUTE_DRC = "detailedroute__route__drc_errors"


# REPORTS

def corner_figures(text):
    """Slacks and violation counts that flow/sta.tcl printed for one corner."""
    values = printed_values(text, SLACKS + COUNTS)
    for name in COUNTS:
        if values[name] < 0 or values[name] != int(values[name]):
            raise ValueError(f"{name} = {values[name]} is not a count")
        values[name] = int(values[name])
    return values


def route_drc_errors(metrics_text):
    """DRC errors left by the detailed router, from its stage metrics (JSON)."""
    try:
        count = json.loads(metrics_text)[ROUTE_DRC]
    except (json.JSONDecodeError, TypeError) as error:
        raise ValueError(f"route metrics unreadable: {error}") from None
    except KeyError:
        raise ValueError(f"route metrics have no {ROUTE_DRC}") from None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ValueError(f"{ROUTE_DRC} = {count!r} is not a count")
    return count


def summary(drc_errors, corners):
    """The three figures: violations, and the worst slacks over the corners."""
    if not corners:
        raise ValueError("no corner was timed")
    counts = max(sum(figures[name] for name in COUNTS) for figures in corners.values())
    return {
        "violations": drc_errors + counts,
        "setup_slack_ns": min(figures["setup_slack_ns"] for figures in corners.values()),
        "hold_slack_ns": min(figures["hold_slack_ns"] for figures in corners.values()),
    }


# FLOW

def environment(folder):
    """The tools' environment, with every home, cache and scratch folder inside the run."""
    env = dict(os.environ)
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not Path(env[name]).is_dir():
            raise RuntimeError(f"{name} {env[name]} is not a folder")
    home = folder / "home"
    runtime = folder / "runtime"
    scratch = folder / "tmp"
    for path in (home, runtime, scratch):
        path.mkdir(parents=True, exist_ok=True)
    runtime.chmod(0o700)
    env.update(HOME=str(home), XDG_RUNTIME_DIR=str(runtime), TMPDIR=str(scratch),
               XDG_CONFIG_HOME=str(home / ".config"), XDG_CACHE_HOME=str(home / ".cache"),
               XDG_STATE_HOME=str(home / ".local/state"))
    return env


def run(command, folder, env, log, limit):
    """Run a tool in its own process group, and kill the group when it outlives limit."""
    with open(folder / log, "w") as output:
        process = subprocess.Popen(command, cwd=folder, env=env, stdout=output, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=limit)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise RuntimeError(f"{command[0]} did not end within {limit} s, see {folder / log}") from None
    if code != 0:
        tail = (folder / log).read_text().splitlines()[-20:]
        raise RuntimeError(f"{command[0]} failed ({code}), see {folder / log}:\n" + "\n".join(tail))
    return (folder / log).read_text()


def synthesise(folder, env):
    """The gate netlist from the RTL, by scripts/synth_ctrl.tcl, inside the run folder."""
    netlist = folder / "synth" / f"{DESIGN}.v"
    netlist.parent.mkdir(exist_ok=True)
    netlist.unlink(missing_ok=True)
    run(["yosys", "-c", str(ROOT / "scripts/synth_ctrl.tcl")], folder, dict(env, CTRL_NETLIST=str(netlist)),
        "synth.log", SYNTH_LIMIT)
    if not netlist.is_file():
        raise RuntimeError(f"Yosys wrote no {netlist}")
    return netlist


def routed_files(folder):
    """Routed netlist, extracted parasitics and database of a finished flow run."""
    results = Path(folder) / "results/sky130hd" / DESIGN / VARIANT
    return {"verilog": results / "6_final.v", "spef": results / "6_final.spef", "odb": results / "6_final.odb"}


def main(argv):
    if len(argv) > 2:
        raise ValueError("usage: python3 -m ratchop.flow_bench [folder]")
    target = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not target:
        raise ValueError("no output folder given and SIGNOFF_DIR is not set")
    folder = Path(target).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("logs", "objects", "reports", "results", "synth"):
        shutil.rmtree(folder / stale, ignore_errors=True)
    env = environment(folder)

    # SYNTHESIS
    # The flow routes a netlist made here from the RTL, never one left in build/.
    netlist = synthesise(folder, env)

    # STOCK FLOW
    run(["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"SYNTH_NETLIST_FILES={netlist}", f"WORK_HOME={folder}", f"FLOW_VARIANT={VARIANT}",
         f"NUM_CORES={NUM_CORES}"], folder, env, "flow.log", FLOW_LIMIT)

    routed = routed_files(folder)
    logs = folder / "logs/sky130hd" / DESIGN / VARIANT
    drc_errors = route_drc_errors((logs / "5_2_route.json").read_text())

    # ONE CORNER A SESSION
    corners = {}
    for corner, lib in CORNERS.items():
        sta_env = dict(env, STA_LIB=f"{env['PDK_ROOT']}/{KIT_LIB_DIR}/{lib}",
                       STA_ODB=str(routed["odb"]), STA_SPEF=str(routed["spef"]),
                       STA_SDC=str(FLOW / "ratchop_ctrl.sdc"))
        for name in ("STA_LIB", "STA_ODB", "STA_SPEF"):
            if not Path(sta_env[name]).is_file():
                raise RuntimeError(f"{sta_env[name]} is missing")
        text = run(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "sta.tcl")],
                   folder, sta_env, f"sta_{corner}.log", STA_LIMIT)
        corners[corner] = corner_figures(text)
        print(f"{corner}: {corners[corner]}", file=sys.stderr)

    figures = summary(drc_errors, corners)
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"flow: {error}")
