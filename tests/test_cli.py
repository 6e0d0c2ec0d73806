import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases"


def project(tmp_path, *names):
    """A project folder holding copies of the given files of tests/cases in cells/."""
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    for name in names:
        shutil.copy(CASES / name, tmp_path / "cells" / name)
    return tmp_path


def command(folder, *words, **environment):
    env = dict(os.environ, PYTHONPATH=str(ROOT), **environment)
    return subprocess.run([sys.executable, "-m", "pastrimsizer", *words], cwd=folder, env=env,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)


def error_line(result):
    assert result.returncode == 1, result.stderr
    assert "Traceback" not in result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    return lines[0]


def sizes(folder, text):
    (folder / "cells" / "neuron.toml").write_text(text)


def neuron_sizes():
    return (ROOT / "cells" / "neuron.toml").read_text()


def test_netlist_of_a_garbled_sizes_file_names_its_line(tmp_path):
    folder = project(tmp_path)
    text = neuron_sizes()
    # the garbled line is the one after M5's table header, counted from 1
    number = text[:text.index("[device.M5]")].count("\n") + 2
    sizes(folder, text.replace('[device.M5]\nmodel = "pfet"', '[device.M5]\nmodel = pfet'))
    line = error_line(command(folder, "netlist"))
    assert line == f"pastrimsizer netlist: cells/neuron.toml:{number}:9: Invalid value"
    assert not (folder / "cells" / "neuron.spice").exists()


def test_netlist_of_a_sizes_file_cut_short(tmp_path):
    folder = project(tmp_path)
    sizes(folder, neuron_sizes() + "[[layout.row]]\nwell = \"p\"\nslots = [\"dummy\",\n")
    line = error_line(command(folder, "netlist"))
    assert line == "pastrimsizer netlist: cells/neuron.toml: Invalid value (at end of document)"


def test_netlist_of_a_missing_sizes_file(tmp_path):
    line = error_line(command(project(tmp_path), "netlist"))
    assert line == "pastrimsizer netlist: no cell neuron: cells/neuron.toml does not exist (cells/ holds no sizes file)"


@pytest.mark.parametrize("old, new, message", [
    ("w = 5\n", 'w = "5"\n', "cells/neuron.toml: device M6 has w = '5', not a size in um"),
    ("l = 0.35\n", "l = true\n", "cells/neuron.toml: device M6 has l = True, not a size in um"),
    ("fingers = 64\n", "fingers = true\n", "cells/neuron.toml: device M6 has fingers = True"),
    ("[device.M3]\n", "[device.M3X]\n", "cells/neuron.toml: the neuron schematic needs device M3, which the file lacks"),
])
def test_netlist_of_a_sizes_file_with_a_wrong_value(tmp_path, old, new, message):
    folder = project(tmp_path)
    sizes(folder, neuron_sizes().replace(old, new, 1))
    assert error_line(command(folder, "netlist")) == f"pastrimsizer netlist: {message}"


def test_netlist_of_a_sizes_file_that_is_not_text(tmp_path):
    folder = project(tmp_path)
    (folder / "cells" / "neuron.toml").write_bytes(b"\xff\xfe[device]\n")
    assert error_line(command(folder, "netlist")) == "pastrimsizer netlist: cells/neuron.toml: not UTF-8 text (byte 0)"


def test_netlist_without_a_benches_folder(tmp_path):
    folder = project(tmp_path)
    sizes(folder, neuron_sizes())
    shutil.copy(ROOT / "cells" / "biasref.toml", folder / "cells" / "biasref.toml")
    (folder / "benches").rmdir()
    line = error_line(command(folder, "netlist"))
    assert line == "pastrimsizer netlist: benches/trimmed.sp: No such file or directory"


def test_netlist_needs_neither_the_tools_nor_the_kit(tmp_path):
    folder = project(tmp_path)
    sizes(folder, neuron_sizes())
    shutil.copy(ROOT / "cells" / "biasref.toml", folder / "cells" / "biasref.toml")
    empty = tmp_path / "empty"
    empty.mkdir()
    result = command(folder, "netlist", PATH=str(empty), PDK_ROOT=str(empty))
    assert result.returncode == 0, result.stderr
    for cell in ("neuron", "biasref"):
        assert (folder / "cells" / f"{cell}.spice").read_text() == (ROOT / "cells" / f"{cell}.spice").read_text()


def test_layout_of_a_cell_that_does_not_exist(tmp_path):
    folder = project(tmp_path, "layout_mirror.spice", "layout_mirror.toml")
    line = error_line(command(folder, "layout", "nokit"))
    assert line == "pastrimsizer layout: no cell nokit: cells/nokit.spice does not exist (cells/ holds layout_mirror)"


def test_layout_of_a_name_that_is_no_cell_name(tmp_path):
    folder = project(tmp_path, "layout_mirror.spice", "layout_mirror.toml")
    line = error_line(command(folder, "layout", "cells/layout_mirror"))
    assert line == "pastrimsizer layout: 'cells/layout_mirror' is not a cell name"


def test_layout_of_a_garbled_schematic_names_its_line(tmp_path):
    folder = project(tmp_path, "layout_mirror.toml")
    text = (CASES / "layout_mirror.spice").read_text().replace("w=2", "w=two", 1)
    (folder / "cells" / "layout_mirror.spice").write_text(text)
    number = text.splitlines().index(next(line for line in text.splitlines() if "w=two" in line)) + 1
    line = error_line(command(folder, "layout", "layout_mirror"))
    assert line.startswith(f"pastrimsizer layout: cells/layout_mirror.spice:{number}: 'w=two' is not a size")


def test_layout_without_magic_stops_before_it_writes(tmp_path):
    folder = project(tmp_path, "layout_mirror.spice", "layout_mirror.toml")
    empty = tmp_path / "empty"
    empty.mkdir()
    line = error_line(command(folder, "layout", "layout_mirror", PATH=str(empty)))
    assert line == "pastrimsizer layout: magic is not on PATH (Magic 8.3 draws the layout)"
    assert not (folder / "build").exists()


def test_layout_with_a_pdk_root_that_holds_no_sky130a(tmp_path):
    folder = project(tmp_path, "layout_mirror.spice", "layout_mirror.toml")
    pdk = tmp_path / "pdk"
    (pdk / "other").mkdir(parents=True)
    line = error_line(command(folder, "layout", "layout_mirror", PDK_ROOT=str(pdk)))
    assert line == f"pastrimsizer layout: PDK_ROOT={pdk} holds no sky130A (no {pdk}/sky130A/libs.tech)"
    assert not (folder / "build").exists()


def test_loop_on_an_extracted_netlist_that_is_not_there_is_one_line(tmp_path):
    line = error_line(command(project(tmp_path), "loop", "--extracted"))
    assert line == ("pastrimsizer loop: build/signoff/activation/netlists/neuron.spice does not exist; "
                    "signoff run extracts it")


def test_loop_signoff_form_outside_signoff_is_one_line(tmp_path):
    line = error_line(command(project(tmp_path), "loop", "--signoff"))
    assert "SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR is not set" in line
