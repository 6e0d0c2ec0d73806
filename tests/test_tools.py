import pytest

from pastrimsizer import spice, tools


@pytest.fixture
def bare_path(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))


@pytest.mark.parametrize("tool", ["ngspice", "magic"])
def test_a_missing_tool_is_named(tool, bare_path):
    with pytest.raises(tools.SetupError, match=f"^{tool} is not on PATH"):
        tools.require(tool)


@pytest.mark.parametrize("tool", ["ngspice", "magic"])
def test_a_tool_on_the_path_is_found(tool):
    assert tools.require(tool) == tool


def test_a_tool_of_no_use_here_is_refused():
    with pytest.raises(ValueError, match="not a tool of pastrimsizer"):
        tools.require("nokit")


def test_run_without_ngspice_writes_nothing(tmp_path, bare_path):
    with pytest.raises(tools.SetupError, match="ngspice is not on PATH"):
        spice.run("deck\n.end\n", tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_corner_of_a_pdk_root_without_sky130a(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tools.SetupError, match=f"PDK_ROOT={tmp_path} holds no sky130A"):
        spice.corner_header("tt", 27)


def test_kit_that_lacks_a_part(tmp_path, monkeypatch):
    (tmp_path / "sky130A" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tools.SetupError, match="lacks .*sky130A/libs.tech/combined"):
        spice.corner_header("tt", 27)
