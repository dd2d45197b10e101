"""The committed MIM array netlist is what its generator writes."""

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_caps_netlist_matches_generator(tmp_path):
    out = tmp_path / "caps.sp"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "caps_netlist.py"), str(out)], check=True)
    assert out.read_text() == (ROOT / "netlist" / "caps.sp").read_text()
