import pytest

from pastrimsizer import netlist, spice

GOOD = """[device.M1]
model = "nfet"
w = {w}
l = {l}
fingers = {fingers}
"""


def write(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("w, l", [(0.42, 0.35), (5, 1.0)])
def test_sizes_at_or_above_the_least_length_and_width_pass(w, l, tmp_path):
    sizes = netlist.read_sizes(write(tmp_path, GOOD.format(w=w, l=l, fingers=2)))
    assert sizes["device"]["M1"]["fingers"] == 2


@pytest.mark.parametrize("w, l, reason", [(0.42, 0.34, "under 0.35"), (0.41, 0.35, "under 0.42")])
def test_sizes_just_past_a_limit_fail(w, l, reason, tmp_path):
    with pytest.raises(ValueError, match=reason):
        netlist.read_sizes(write(tmp_path, GOOD.format(w=w, l=l, fingers=1)))


@pytest.mark.parametrize("fingers", ["0", "1.5"])
def test_sizes_with_a_bad_finger_count_fail(fingers, tmp_path):
    with pytest.raises(ValueError, match="fingers"):
        netlist.read_sizes(write(tmp_path, GOOD.format(w=1, l=1, fingers=fingers)))


def test_sizes_with_a_missing_field_or_another_model_fail(tmp_path):
    with pytest.raises(ValueError, match="lacks l"):
        netlist.read_sizes(write(tmp_path, '[device.M1]\nmodel = "nfet"\nw = 1\nfingers = 1\n'))
    with pytest.raises(ValueError, match="model"):
        netlist.read_sizes(write(tmp_path, GOOD.format(w=1, l=1, fingers=1).replace("nfet", "nfet_hv")))


def test_garbled_sizes_fail(tmp_path):
    with pytest.raises(ValueError):
        netlist.read_sizes(write(tmp_path, "[device.M1\nmodel = nfet\n"))


def test_missing_sizes_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        netlist.read_sizes(tmp_path / "absent.toml")


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        spice.corner_header("nokit", 27)
    with pytest.raises(ValueError):
        spice.corner_header("tt", 27, res="lowest")


def test_run_reads_figures_and_fails_on_an_error(tmp_path):
    deck = "figures\nr1 a 0 1k\ni1 0 a 1m\n.control\nop\nlet va = v(a)\necho va_v = $&va\n.endc\n.end\n"
    assert spice.run(deck, tmp_path / "good")["va_v"] == [pytest.approx(1.0)]
    with pytest.raises(RuntimeError, match="no such|not available"):
        spice.run(deck.replace("v(a)", "v(b)"), tmp_path / "bad")


def test_a_change_replaces_one_size_of_the_cell():
    text = netlist.render_cell("neuron", changes={"M3": {"w": 4.5}})
    base = netlist.render_cell("neuron")
    changed = [(a, b) for a, b in zip(base.splitlines(), text.splitlines()) if a != b]
    assert changed and all(b.startswith("XM3_") and " w=4.5 " in b for a, b in changed)


@pytest.mark.parametrize("changes, reason", [
    ({"M3": {"l": 0.34}}, "under 0.35"),
    ({"M3": {"w": "4"}}, "not a size"),
    ({"MNONE": {"w": 1.0}}, "no device MNONE"),
    ({"M3": {"width": 1.0}}, "no width"),
])
def test_a_change_past_a_limit_or_of_nothing_fails(changes, reason):
    with pytest.raises(ValueError, match=reason):
        netlist.render_cell("neuron", changes=changes)


GMIN_LOG = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
"""


def test_a_gmin_stepping_that_a_later_method_completes_is_no_failure():
    assert spice.failed_lines(GMIN_LOG + "Note: Source stepping completed\nva_v = 1\n") == []


@pytest.mark.parametrize("tail", [
    "Warning: source stepping failed\nError: Iteration limit reached\n",
    "",
    "va_v = 1\n",
])
def test_a_gmin_stepping_that_nothing_completes_fails(tail):
    # source stepping failing too, or the log ending without a completed method
    assert spice.failed_lines(GMIN_LOG + tail)


def test_a_completion_before_the_failure_does_not_excuse_it():
    log = "Note: Source stepping completed\nWarning: True gmin stepping failed\n"
    assert spice.failed_lines(log) == ["Warning: True gmin stepping failed"]


SINGULAR_LOG = "Warning: singular matrix:  check node xref.xr2_3.x0.t2\n\nNote: Starting dynamic gmin stepping\n"


def test_a_singular_matrix_that_gmin_stepping_then_completes_is_no_failure():
    assert spice.failed_lines(SINGULAR_LOG + "Note: Dynamic gmin stepping completed\nva_v = 1\n") == []


@pytest.mark.parametrize("log", [
    SINGULAR_LOG + "Warning: Dynamic gmin stepping failed\n",
    SINGULAR_LOG,
    "Warning: singular matrix:  check node a\nva_v = 1\nNote: Starting dynamic gmin stepping\n"
    "Note: Dynamic gmin stepping completed\n",
    "Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node a\n",
])
def test_a_singular_matrix_that_no_stepping_completes_right_after_fails(log):
    assert any(line.startswith("Warning: singular matrix") for line in spice.failed_lines(log))


def test_a_transient_whose_timestep_falls_too_small_fails():
    log = "doAnalyses: TRAN:  Timestep too small; time = 0.5, timestep = 1.5625e-15: trouble with node \"a\"\n"
    assert spice.failed_lines(log) == [log.strip()]


def test_circuit_part_is_the_deck_before_its_control_section():
    deck = "title\nvcode code 0 8\nr1 code 0 1k\n.control\nop\n.endc\n.end\n"
    assert spice.circuit_part(deck, "vcode code 0 ") == "title\nvcode code 0 8\nr1 code 0 1k\n"


@pytest.mark.parametrize("deck, message", [
    ("title\nvcode code 0 8\n.end\n", "exactly one .control"),
    ("title\nvcode code 0 8\n.control\nop\n.endc\n.control\n.endc\n", "exactly one .control"),
    ("title\nvother code 0 8\n.control\nop\n.endc\n", "no single line starting 'vcode code 0 '"),
    ("title\nvcode code 0 8\nvcode code 0 9\n.control\nop\n.endc\n", "no single line starting"),
])
def test_circuit_part_of_a_garbled_deck_fails(deck, message):
    with pytest.raises(ValueError, match=message):
        spice.circuit_part(deck, "vcode code 0 ")
