"""The planted faults change what they say they change, and nothing else."""
import pathlib
import shutil
import subprocess

from pastrimsizer import netlist

ROOT = netlist.project_root()
FAULTS = pathlib.Path(__file__).parent / "faults"


def patched_sizes(patch, tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "neuron.toml", tmp_path / "cells" / "neuron.toml")
    result = subprocess.run(["git", "apply", str(FAULTS / patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return netlist.read_sizes(tmp_path / "cells" / "neuron.toml")["device"]


def test_slope_fault_widens_m3_and_m5_fourfold_and_leaves_the_programming_nmos(tmp_path):
    before = netlist.read_sizes(ROOT / "cells" / "neuron.toml")["device"]
    after = patched_sizes("m3_m5_wide.patch", tmp_path)
    for name in ("M3", "M5"):
        assert after[name]["w"] == 4 * before[name]["w"]
        assert {k: v for k, v in after[name].items() if k != "w"} == {k: v for k, v in before[name].items() if k != "w"}
    # finding D5: M6, M6B and M4 keep their sizes, and so does every other device
    for name in ("M6", "M6B", "M4"):
        assert after[name] == before[name]
    assert {n: d for n, d in after.items() if n not in ("M3", "M5")} == \
        {n: d for n, d in before.items() if n not in ("M3", "M5")}


def test_a_fault_patch_starts_by_saying_it_is_a_deliberate_test_bug():
    for patch in FAULTS.glob("*.patch"):
        assert patch.read_text().startswith("Deliberate test bug"), patch.name
