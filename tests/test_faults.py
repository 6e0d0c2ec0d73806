"""The planted faults change what they say they change, and nothing else."""
import importlib.util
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


def patched_layout_module(tmp_path):
    (tmp_path / "pastrimsizer").mkdir()
    shutil.copy(ROOT / "pastrimsizer" / "layout.py", tmp_path / "pastrimsizer" / "layout.py")
    result = subprocess.run(["git", "apply", str(FAULTS / "leg_open.patch")], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    spec = importlib.util.spec_from_file_location("patched_layout", tmp_path / "pastrimsizer" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def drawn_vias(module, name):
    terminal = {"metal1": (0, 0, 10, 10), "metal2": (0, 0, 10, 10), "via": (0, 0, 10, 10), "stub": (0, 10), "top": 5}
    device = {"name": name, "model": "nfet", "drain": "OUT3", "gate": "NL", "source": "N3", "body": "VSS"}
    shapes, pads = [], {}
    module.draw_terminals(shapes, pads, {t: terminal for t in ("drain", "gate", "source")}, device,
                          {"OUT3": 100, "NL": 200, "N3": 300}, 0, 0)
    return [rect for layer, rect in shapes if layer == "via1"], pads


def test_leg_fault_leaves_only_the_track_via_of_leg_3s_upper_drains_out(tmp_path):
    from pastrimsizer import layout
    patched = patched_layout_module(tmp_path)
    vias, pads = drawn_vias(layout, "ML3A_2")
    faulted_vias, faulted_pads = drawn_vias(patched, "ML3A_2")
    # one via fewer, the one on the OUT3 track at level 100, and the same pads
    assert len(faulted_vias) == len(vias) - 1
    assert [via for via in vias if via not in faulted_vias] == [layout.square(5, 100)]
    assert faulted_pads == pads
    # every other finger, of leg 3's lower device or of another leg, is drawn as before
    for name in ("ML3B_2", "ML2A_1", "MLDA_1", "M3_1"):
        assert drawn_vias(patched, name) == drawn_vias(layout, name)


def test_msb_fault_moves_only_the_units_of_c3_from_in_to_branch_y(tmp_path, monkeypatch):
    shutil.copytree(ROOT / "pastrimsizer" / "templates", tmp_path / "pastrimsizer" / "templates")
    result = subprocess.run(["git", "apply", str(FAULTS / "msb_inverted.patch")], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    monkeypatch.setattr(netlist, "TEMPLATES", tmp_path / "pastrimsizer" / "templates")
    faulted = netlist.render_cell("neuron").splitlines()
    monkeypatch.undo()
    intact = netlist.render_cell("neuron").splitlines()
    assert len(faulted) == len(intact)
    changed = [(before, after) for before, after in zip(intact, faulted) if before != after]
    devices = netlist.read_sizes(ROOT / "cells" / "neuron.toml")["device"]
    # a unit of C3 is a wide finger of MT3 and a narrow one of ML3
    assert len(changed) == devices["MT3"]["fingers"] + devices["ML3"]["fingers"] == 16
    for before, after in changed:
        assert before.startswith(("XMT3_", "XML3_")) and before.split()[1] == "IN"
        assert after.split()[1] == "Y" and after.split()[2:] == before.split()[2:]
