import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CELLS = ["ebeseg_out", "ebeseg_drv", "ebeseg_cmfb", "ebeseg_bias", "ebeseg_dly", "ebeseg_decap"]


@pytest.mark.parametrize("cell", CELLS)
def test_committed_schematic_is_generated(cell, tmp_path):
    script = os.path.join(ROOT, "xschem", "gen", cell + ".py")
    subprocess.run([sys.executable, "-B", script, str(tmp_path)], check=True)

    for suffix in (".sch", ".sym"):
        generated = (tmp_path / (cell + suffix)).read_bytes()
        with open(os.path.join(ROOT, "xschem", cell + suffix), "rb") as handle:
            committed = handle.read()
        assert generated == committed, f"xschem/{cell}{suffix} is stale, run make schematics"
