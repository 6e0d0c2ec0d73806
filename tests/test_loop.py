import csv
import math
import pathlib
import re
import shutil
import subprocess

import pytest

from pastrimsizer import loop, netlist, spice

CASES = pathlib.Path(__file__).parent / "cases"
IDEAL = CASES / "ideal_loop_neuron.spice"


def two_pole(gain, first, second):
    """Crossover and phase margin of gain/((1 + jf/first)(1 + jf/second)), worked by bisection."""
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gain / math.hypot(1, middle / first) / math.hypot(1, middle / second) > 1:
            low = middle
        else:
            high = middle
    return low, 180 - math.degrees(math.atan(low / first)) - math.degrees(math.atan(low / second))


def test_ideal_loops_read_as_worked_by_hand(tmp_path):
    figures = loop.run_point(IDEAL, tmp_path, "tt", 27)
    # each loop's driver has 10 k out into a 1 Meg load, which scales its gain by 1/1.01
    crossover_a, margin_a = two_pole(1000 / 1.01, 1e3, 1e6)
    crossover_b, margin_b = two_pole(10000 / 1.01, 100, 3e5)
    assert margin_a == pytest.approx(52.10, abs=0.01)
    assert margin_b == pytest.approx(30.70, abs=0.01)
    assert figures["pm_a_deg"] == pytest.approx(margin_a, abs=0.3)
    assert figures["pm_b_deg"] == pytest.approx(margin_b, abs=0.3)
    assert figures["crossover_a_hz"] == pytest.approx(crossover_a, rel=0.01)
    assert figures["crossover_b_hz"] == pytest.approx(crossover_b, rel=0.01)
    assert figures["gain_a_db"] == pytest.approx(20 * math.log10(1000 / 1.01), abs=0.05)
    assert figures["gain_b_db"] == pytest.approx(20 * math.log10(10000 / 1.01), abs=0.05)
    assert figures["pg_margin_v"] == pytest.approx(0.3, abs=1e-3)
    assert figures["ng_margin_v"] == pytest.approx(0.2, abs=1e-3)


def variant(tmp_path, old, new):
    text = IDEAL.read_text()
    assert old in text
    path = tmp_path / "variant.spice"
    path.write_text(text.replace(old, new))
    return path


def test_loop_without_gain_at_1_hz_fails(tmp_path):
    # loop B's gain just under 1: 0.99 x 1 Meg/1.01 Meg
    path = variant(tmp_path, "gb1 b1 VSS PG refb 1m\nrb1 b1 VSS 10Meg", "gb1 b1 VSS PG refb 0.99u\nrb1 b1 VSS 1Meg")
    with pytest.raises(RuntimeError, match="loop B has no gain above 1 at 1 Hz"):
        loop.run_point(path, tmp_path / "run", "tt", 27)


def test_loop_with_gain_at_1_ghz_fails(tmp_path):
    # loop A's poles moved to 10 MHz and 1 GHz: the gain is still about 7 at 1 GHz
    path = variant(tmp_path, "ca1 a1 VSS 159.155p", "ca1 a1 VSS 0.0159155p")
    path.write_text(path.read_text().replace("ca2 a2 VSS 0.159155p", "ca2 a2 VSS 0.159155f"))
    with pytest.raises(RuntimeError, match="loop A still has gain above 1 at 1 GHz"):
        loop.run_point(path, tmp_path / "run", "tt", 27)


def test_broken_loop_netlist_fails(tmp_path):
    path = variant(tmp_path, ".ends neuron_loop", "")
    with pytest.raises(RuntimeError):
        loop.run_point(path, tmp_path / "run", "tt", 27)


def test_missing_loop_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        loop.run_point(CASES / "absent_loop.spice", tmp_path, "tt", 27)


def test_a_missing_figure_fails():
    printed = {name: [1.0] for name in loop.FIGURES if name != "pm_b_deg"}
    with pytest.raises(ValueError, match="printed no pm_b_deg"):
        loop.figures_of(printed, "tt, 27 C")


def test_a_repeated_figure_fails():
    printed = {name: [1.0] for name in loop.FIGURES}
    printed["gain_b_db"] = [60.0, 61.0]
    with pytest.raises(ValueError, match="gain_b_db more than once"):
        loop.figures_of(printed, "tt, 27 C")


@pytest.mark.parametrize("first, second, where", [(40.0, 50.0, ("tt", -40)), (50.0, 40.0, ("tt", 27))])
def test_least_takes_the_smaller_in_either_order(first, second, where):
    results = {("tt", -40): {"pm_a_deg": first}, ("tt", 27): {"pm_a_deg": second}}
    assert loop.least(results, "pm_a_deg") == (where, 40.0)


def test_loop_variant_differs_from_the_cell_only_at_the_two_openings():
    cell = netlist.render_cell("neuron").splitlines()
    variant_lines = netlist.render_cell("neuron", opened=True).splitlines()
    devices = [line for line in cell if line.startswith("X")]
    opened = [line for line in variant_lines if line.startswith("X")]
    assert len(devices) == len(opened)
    changed = [(a, b) for a, b in zip(devices, opened) if a != b]
    # the amplifier outputs: MA5 and MA8 drive NG, MB5 and MB9 drive PG
    assert sorted(b.split()[0] for a, b in changed) == ["XMA5_1", "XMA8_1", "XMB5_1", "XMB9_1"]
    for a, b in changed:
        assert re.sub(r"\bNGD\b", "NG", re.sub(r"\bPGD\b", "PG", b)) == a


def test_loop_command_prints_every_point_and_the_least(capsys):
    assert loop.main(jobs=2) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len([line for line in lines if re.match(r"^(tt|ss|ff|sf|fs) +-?\d+ C ", line)]) == 15
    for figure in loop.LEAST:
        assert any(line.startswith(f"least {figure} = ") for line in lines)


def all_at_floors(**changes):
    figures = dict(loop.FLOORS, **changes)
    return {("tt", 27): figures}


def test_figures_at_their_floors_pass():
    assert loop.misses(all_at_floors()) == []


@pytest.mark.parametrize("figure", sorted(loop.FLOORS))
def test_a_figure_just_below_its_floor_fails(figure):
    floor = loop.FLOORS[figure]
    below = loop.misses(all_at_floors(**{figure: floor - abs(floor) * 1e-4}))
    assert len(below) == 1 and below[0].startswith(f"{figure} = ") and "tt, 27 C" in below[0]


@pytest.mark.parametrize("first, second, where", [(44.0, 50.0, "ss, -40 C"), (50.0, 44.0, "tt, 27 C")])
def test_a_miss_names_the_least_point_in_either_order(first, second, where):
    results = {("ss", -40): dict(loop.FLOORS, pm_b_deg=first), ("tt", 27): dict(loop.FLOORS, pm_b_deg=second)}
    assert loop.misses(results) == [f"pm_b_deg = 44 at {where} is below the floor 45"]


def test_loop_command_fails_when_a_figure_misses_its_floor(monkeypatch, capsys):
    point = dict(loop.FLOORS, pm_a_deg=30.0)
    point.update(gain_a_db=60.0, crossover_a_hz=1e5, crossover_b_hz=1e5)
    monkeypatch.setattr(loop, "run_all", lambda cell_path, folder, jobs: {("fs", 85): point})
    assert loop.main(jobs=1) == 1
    assert "pm_a_deg = 30 at fs, 85 C is below the floor 45" in capsys.readouterr().err


def extracted_form(text):
    """The schematic as Magic's extraction writes a cell: fingers renumbered, internal nets in lower case and the
    diffusions of every other finger swapped."""
    ports = {"VDD", "VSS", "IN", "OUT", "IBIAS", "MID", "FBB", "Q1", "Q3", "C0", "C1", "C2", "C3"}
    lines, number = [], 0
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            lines.append(line)
            continue
        nets = [net if net in ports else net.lower() for net in words[1:5]]
        if number % 2:
            nets[0], nets[2] = nets[2], nets[0]
        lines.append(" ".join([f"X{number}", *nets, *words[5:]]))
        number += 1
    return "\n".join(lines) + "\n"


def devices(text):
    return sorted(" ".join(line.split()[1:]) for line in text.splitlines() if line.startswith("X"))


def normal(text):
    """Device lines with the diffusions in a fixed order and the nets in lower case, for comparing netlists whose
    fingers are named and ordered otherwise."""
    found = []
    for line in text.lower().splitlines():
        words = line.split()
        if line.startswith("x"):
            drain, gate, source, body = words[1:5]
            found.append(" ".join([*sorted((drain, source)), gate, body, *words[5:]]))
    return sorted(found)


def test_opening_the_schematic_gives_the_rendered_loop_variant():
    opened = loop.open_cell(netlist.render_cell("neuron"))
    variant_text = netlist.render_cell("neuron", opened=True)
    assert devices(opened) == devices(variant_text)
    assert opened.splitlines()[0] == next(line for line in variant_text.splitlines() if line.startswith(".subckt"))


def test_opening_an_extracted_form_moves_the_four_output_fingers():
    extracted = extracted_form(netlist.render_cell("neuron"))
    opened = loop.open_cell(extracted)
    assert normal(opened) == normal(extracted_form(netlist.render_cell("neuron", opened=True)))
    moved = [line for line in opened.splitlines() if line.startswith("X") and re.search(r"\b(NGD|PGD)\b", line)]
    assert len(moved) == 4


def test_opening_a_netlist_without_an_output_finger_fails():
    text = netlist.render_cell("neuron")
    line = next(line for line in text.splitlines() if line.startswith("XMA8_1 "))
    with pytest.raises(ValueError, match="0 fingers of the netlist and not 1 .* gate on da3"):
        loop.open_cell(text.replace(line + "\n", ""))


def test_opening_a_netlist_with_a_second_output_finger_fails():
    text = netlist.render_cell("neuron")
    line = next(line for line in text.splitlines() if line.startswith("XMB5_1 "))
    with pytest.raises(ValueError, match="2 fingers of the netlist and not 1 .* gate on db2"):
        loop.open_cell(text.replace(line, line + "\n" + line.replace("XMB5_1", "XMB5_2")))


def test_opening_a_netlist_that_has_a_net_ngd_fails():
    text = netlist.render_cell("neuron").replace("XMXN_1 OUT", "XMXN_1 NGD")
    with pytest.raises(ValueError, match="already has a net NGD"):
        loop.open_cell(text)


@pytest.mark.parametrize("old, new, message", [
    (".subckt neuron ", ".subckt nokit ", "no .subckt neuron"),
    (".ends neuron", "", "has no .ends"),
    (" w=0.5 l=1 ", " w=wide l=1 ", "no w and l that can be read"),
])
def test_opening_a_garbled_netlist_fails(old, new, message):
    text = netlist.render_cell("neuron")
    assert old in text
    with pytest.raises(ValueError, match=message):
        loop.open_cell(text.replace(old, new, 1))


def test_signoff_form_outside_signoff_fails():
    with pytest.raises(ValueError, match="SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR is not set"):
        loop.signoff_point({})


def test_signoff_form_without_its_header_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist.render_cell("neuron"))
    environ = {"SIGNOFF_NETLIST": str(cells), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
               "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(ValueError, match="header.spice does not exist"):
        loop.signoff_point(environ)


def test_signoff_form_reads_the_tools_figures(tmp_path, capsys):
    # the header as signoff writes one for a sample: the tool's own corner header with mismatch and its seed
    header = tmp_path / "header.spice"
    header.write_text(spice.corner_header("tt", -40, mismatch=True, seed=2))
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench loop\n" + netlist.render_cell("neuron"))
    environ = {"SIGNOFF_NETLIST": str(cells), "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(tmp_path / "run"),
               "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "-40", "SIGNOFF_SEED": "2"}
    assert loop.signoff_point(environ) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        printed[name] = float(value)
    assert sorted(printed) == sorted(loop.FIGURES)
    variant_path = tmp_path / "neuron_loop.spice"
    variant_path.write_text(netlist.render_cell("neuron", opened=True))
    tool = loop.run_point(variant_path, tmp_path / "tool", "tt", -40, mismatch=True, seed=2)
    for name in loop.FIGURES:
        assert printed[name] == pytest.approx(tool[name], rel=1e-5, abs=1e-9), name


def test_signoff_reads_the_loop_bench_as_the_tool_does(tmp_path):
    """The loop bench through signoff's command at tt, -40 C, sample 2 on the schematic, against the tool's run."""
    assert shutil.which("signoff"), "signoff is not on the PATH"
    command = ["signoff", "sim", "signoff/activation.toml", "loop", "--corner", "tt", "--schematic", "--samples", "2",
               "--at", "temp=-40", "--out", str(tmp_path / "signoff"), "-j", "2"]
    result = subprocess.run(command, cwd=netlist.project_root(), capture_output=True, text=True)
    assert result.returncode in (0, 1), result.stdout + result.stderr
    with open(tmp_path / "signoff" / "spec" / "values.csv", newline="") as table:
        read = {row["where"]: float(row["value"]) for row in csv.DictReader(table) if row["row"] == "loop_stability"}
    assert "tt temp=-40.0 sample 2" in read, result.stdout
    variant_path = tmp_path / "neuron_loop.spice"
    variant_path.write_text(netlist.render_cell("neuron", opened=True))
    tool = loop.run_point(variant_path, tmp_path / "tool", "tt", -40, mismatch=True, seed=2)
    assert read["tt temp=-40.0 sample 2"] == pytest.approx(tool["pm_a_deg"], abs=1e-3)
