"""The runner of trim and sweep, the codes file, the sweep's table, and the sweep deck held against fresh runs of the
benches and against signoff."""
import concurrent.futures
import csv
import functools
import pathlib
import shutil
import subprocess

import pytest

from pastrimsizer import cli, netlist, runner, spice, sweep, trim

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = netlist.project_root()
# how far the sweep deck may read from a fresh run of a bench, by the unit that ends a figure's name; the step's
# settling is read on a 10 ns grid, so one step of it is allowed
TOLERANCE = {"_mv": 0.05, "_v_per_ua": 0.001, "_ua": 1e-4, "_v": 1e-4, "_us": 0.011}
KIT_CORNERS = ("ss", "ff")
KIT_TEMPS = (-40.0, 85.0)


def text(name):
    return (CASES / name).read_text()


def ideal(case):
    return text(f"ideal_neuron_{case}.spice") + text("ideal_biasref.spice")


def tolerance(name):
    return next(value for suffix, value in TOLERANCE.items() if name.endswith(suffix))


# the runner

def test_the_limit_is_set_at_the_start_and_again_after_each_reset():
    lines = runner.limited(text("fifty_points_after_reset.sp"), 50).splitlines()
    assert lines[lines.index(".control") + 1] == "stop after 51"
    assert lines[lines.index("reset") + 1] == "stop after 51"
    assert lines.count("stop after 51") == 2


@pytest.mark.parametrize("name", ["fifty_points.sp", "fifty_points_after_reset.sp"])
def test_a_run_of_exactly_its_point_limit_passes(name, tmp_path):
    assert runner.run(text(name), tmp_path, {"points": 1}, limit=50)["points"] == [50.0]


@pytest.mark.parametrize("name", ["fifty_points.sp", "fifty_points_after_reset.sp"])
def test_a_run_one_point_past_its_limit_fails_naming_its_folder(name, tmp_path):
    with pytest.raises(RuntimeError, match=f"{tmp_path} passed its limit of 49 points"):
        runner.run(text(name), tmp_path, {"points": 1}, limit=49)


@pytest.mark.parametrize("limit", [0, -1, 2.5])
def test_a_limit_that_is_not_a_count_fails(limit):
    with pytest.raises(ValueError):
        runner.limited(text("fifty_points.sp"), limit)


def test_a_deck_without_a_control_section_fails(tmp_path):
    with pytest.raises(ValueError, match="no control section"):
        runner.run(text("no_control.sp"), tmp_path, {})


def test_a_run_that_prints_no_figure_fails(tmp_path):
    with pytest.raises(RuntimeError, match=f"{tmp_path} printed no worst_dev_mv"):
        runner.run(text("fifty_points.sp"), tmp_path, {"points": 1, "worst_dev_mv": 1})


@pytest.mark.parametrize("count", [1, 3])
def test_a_figure_printed_another_number_of_times_fails(count, tmp_path):
    with pytest.raises(RuntimeError, match=f"printed points 2 times, not {count}"):
        runner.run(text("twice_printed.sp"), tmp_path, {"points": count})


def test_an_ngspice_error_fails_the_corner_naming_its_folder(tmp_path):
    netlists = text("broken_neuron.spice") + text("ideal_biasref.spice")
    with pytest.raises(RuntimeError, match=str(tmp_path)):
        sweep.run_corner("tt", runner.read_corners()["tt"], [27.0], tmp_path, netlists, step=False)


@pytest.mark.parametrize("jobs", [0, -2])
def test_jobs_below_one_fail(jobs):
    with pytest.raises(ValueError, match="--jobs"):
        runner.run_corners([], jobs)


# corners and temperatures

def test_the_specification_missing_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ValueError, match="the commands run from the project's root"):
        runner.read_corners()


def test_a_corner_without_a_known_process_fails(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "activation.toml").write_text('[[corner]]\nname = "tt"\nvdd = 1.0\n')
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ValueError, match="without a name or a known process"):
        runner.read_corners()


def test_the_first_failure_drops_the_corners_still_queued():
    started = []

    def failing():
        started.append("first")
        raise RuntimeError("the run in build/sweep/tt failed")

    def passing(name):
        started.append(name)
        return name

    decks = [("tt", failing)] + [(name, functools.partial(passing, name)) for name in ("ss", "ff", "sf")]
    with pytest.raises(RuntimeError, match="build/sweep/tt"):
        runner.run_corners(decks, 1)
    assert started == ["first"]


def test_an_option_value_with_a_minus_sign_is_taken(capsys):
    # the temperatures are read before the corner is refused, so the corner's message shows they were taken
    assert cli.main(["sweep", "neuron", "--temps", "-40,27,85", "--corners", "xx"]) == 1
    assert capsys.readouterr().err.splitlines()[0].startswith("pastrimsizer sweep: unknown corner xx")


@pytest.mark.parametrize("words", [["sweep", "neuron", "--jobs", "x"], ["trim", "neuron"],
                                   ["sweep", "neuron", "--temps"]])
def test_a_bad_argument_gives_one_line_and_status_1(words, capsys):
    with pytest.raises(SystemExit) as leaving:
        cli.main(words)
    assert leaving.value.code == 1
    assert len(capsys.readouterr().err.splitlines()) == 1


def test_corners_of_the_specification_are_read():
    corners = runner.read_corners()
    assert list(corners) == ["tt", "ss", "ff", "sf", "fs", "ss_rlow", "ff_rhigh"]
    assert corners["ss_rlow"] == {"process": "ss", "vdd": 1.0, "res": "low", "cap": "low"}
    assert runner.parse_corners("ff_rhigh,tt", corners) == ["ff_rhigh", "tt"]


@pytest.mark.parametrize("words", ["tt,xx", "tt,tt", "", "tt,,ss"])
def test_a_bad_corner_list_fails(words):
    with pytest.raises(ValueError):
        runner.parse_corners(words, runner.read_corners())


def test_temperatures_at_the_ends_of_the_range_are_taken():
    assert runner.parse_temps("-55,27,150") == [-55.0, 27.0, 150.0]


@pytest.mark.parametrize("words", ["-55.1", "150.1", "cold", "27,27", "27,,85"])
def test_a_bad_temperature_list_fails(words):
    with pytest.raises(ValueError):
        runner.parse_temps(words)


def test_a_missing_extracted_netlist_fails_with_one_line(monkeypatch, capsys):
    monkeypatch.setattr(runner, "EXTRACTED", "build/no_such_folder")
    assert cli.main(["sweep", "neuron", "--extracted", "--corners", "tt"]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert lines == ["pastrimsizer sweep: no extracted netlist: build/no_such_folder/neuron.spice does not exist "
                     "(signoff run extracts it)"]


# the codes file

def test_codes_at_the_ends_of_both_ranges_are_read():
    codes = trim.read_codes(CASES / "codes_good.csv", ["ff", "tt", "ss"])
    assert codes == {"ff": (0, 0), "tt": (15, 8), "ss": (31, 15)}


@pytest.mark.parametrize("name, message", [
    ("codes_bias_32.csv", "row 3 (ss) has bias code 32, outside 0 to 31"),
    ("codes_bias_negative.csv", "row 3 (ss) has bias code -1, outside 0 to 31"),
    ("codes_centre_16.csv", "row 3 (ss) has centre code 16, outside 0 to 15"),
    ("codes_centre_negative.csv", "row 3 (ss) has centre code -1, outside 0 to 15"),
    ("codes_garbled.csv", "row 3 (ss) holds codes that are not whole numbers: 14, eight"),
    ("codes_fractional.csv", "row 3 (ss) holds codes that are not whole numbers: 14.0, 8"),
    ("codes_plus_sign.csv", "row 3 (ss) holds codes that are not whole numbers: +14, 8"),
    ("codes_underscore.csv", "row 3 (ss) holds codes that are not whole numbers: 1_4, 8"),
    ("codes_headless.csv", "the first row must begin with the header corner,bias_code,centre_code"),
    ("codes_blank_rows_short.csv", "row 5 has 3 fields, not 4"),
    ("codes_short_row.csv", "row 3 has 3 fields, not 4"),
    ("codes_duplicate.csv", "row 3 gives corner tt a second time"),
])
def test_a_bad_codes_file_fails_naming_the_file_and_the_row(name, message):
    with pytest.raises(ValueError) as error:
        trim.read_codes(CASES / name, ["tt"])
    assert str(error.value) == f"tests/cases/{name}: {message}"


@pytest.mark.parametrize("name", ["codes_bom.csv", "codes_blank_rows.csv"])
def test_a_byte_order_mark_and_blank_rows_are_read_past(name):
    assert trim.read_codes(CASES / name, ["ss", "tt"]) == {"ss": (14, 8), "tt": (15, 8)}


def test_a_codes_file_short_of_a_corner_fails():
    with pytest.raises(ValueError, match="codes_good.csv: no row for corner sf"):
        trim.read_codes(CASES / "codes_good.csv", ["tt", "sf"])


def test_a_missing_codes_file_fails():
    with pytest.raises(FileNotFoundError):
        trim.read_codes(CASES / "codes_absent.csv", ["tt"])


@pytest.mark.parametrize("name, message", [
    ("codes_bias_32.csv", "tests/cases/codes_bias_32.csv: row 3 (ss) has bias code 32, outside 0 to 31"),
    ("codes_absent.csv", "tests/cases/codes_absent.csv: No such file or directory"),
])
def test_sweep_stops_on_a_bad_codes_file_with_one_line(name, message, capsys):
    assert cli.main(["sweep", "neuron", "--corners", "tt,ss", "--codes", f"tests/cases/{name}"]) == 1
    assert capsys.readouterr().err.splitlines() == [f"pastrimsizer sweep: {message}"]


def test_an_empty_codes_path_fails_with_one_line(capsys):
    assert cli.main(["sweep", "neuron", "--corners", "tt", "--codes", ""]) == 1
    assert capsys.readouterr().err.splitlines() == ["pastrimsizer sweep: the codes file is named by an empty path"]


@pytest.mark.parametrize("where, message", [("", "the codes file is named by an empty path"),
                                            ("tests/cases", "tests/cases is a folder, not a codes file")])
def test_trim_refuses_a_codes_path_it_cannot_write_before_any_run(where, message, monkeypatch, capsys):
    def no_run(*arguments, **keywords):
        raise AssertionError("trim ran before it checked its codes path")

    monkeypatch.setattr(sweep, "run_all", no_run)
    assert cli.main(["trim", "neuron", "--corners", "tt", "--codes", where]) == 1
    assert capsys.readouterr().err.splitlines() == [f"pastrimsizer trim: {message}"]


def test_render_refuses_codes_just_past_their_ranges():
    netlist.render_sweep([27.0], codes=(31, 15))
    for codes in [(32, 8), (-1, 8), (15, 16), (15, -1)]:
        with pytest.raises(ValueError):
            netlist.render_sweep([27.0], codes=codes)


# the table

def result(worst, legs):
    return {"codes": (15, 8), "points": {27.0: {"worst_dev_mv": worst, "iref_ua": legs}}, "searched": {}}


@pytest.mark.parametrize("order", [("ss", "tt"), ("tt", "ss")])
def test_the_table_takes_the_least_and_greatest_in_either_order(order):
    made = {"ss": result(40.0, [0.99, 1.01]), "tt": result(30.0, [1.0, 0.98])}
    table = sweep.summary({corner: made[corner] for corner in order}, ("worst_dev_mv", "iref_ua"))
    assert table["worst_dev_mv"] == {"least": (30.0, "tt", 27.0), "greatest": (40.0, "ss", 27.0), "typical": 30.0}
    assert table["iref_ua"]["least"] == (0.98, "tt", 27.0)
    assert table["iref_ua"]["greatest"] == (1.01, "ss", 27.0)
    assert table["iref_ua"]["typical"] == pytest.approx(0.99)


def test_the_table_without_tt_27_gives_no_typical_value():
    table = sweep.summary({"ss": result(40.0, [1.0])}, ("worst_dev_mv",))
    assert table["worst_dev_mv"]["typical"] is None


def test_the_table_of_a_value_that_is_not_finite_fails():
    with pytest.raises(ValueError, match="worst_dev_mv"):
        sweep.summary({"tt": result(float("nan"), [1.0])}, ("worst_dev_mv",))


def test_limits_are_the_nominal_rows_of_the_specification():
    found = sweep.limits(runner.read_rows(), sweep.TRIMMED + sweep.STEP)
    assert found["worst_dev_mv"] == ("worst_deviation", 0, 60)
    assert found["settle_us"] == ("settling", 0, 2.0)
    assert found["iref_ua"] == ("reference_current", 0.97, 1.03)
    assert "pg_margin_v" not in found


def test_sweep_writes_the_table_and_the_csv(tmp_path, monkeypatch, capsys):
    for folder in ("signoff", "cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    figures = {name: 1.0 for name in sweep.TRIMMED + sweep.STEP}
    made = {corner: {"codes": (14, 9), "points": {27.0: dict(figures, iref_ua=[1.0] * 7 + [1.02],
                                                               worst_dev_mv=value)}, "searched": {}}
            for corner, value in (("tt", 35.0), ("ss", 45.0))}
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(sweep, "run_all", lambda *arguments, **keywords: made)
    assert cli.main(["sweep", "neuron", "--corners", "tt,ss", "--temps", "27"]) == 0
    table = (tmp_path / "build" / "sweep" / "neuron.md").read_text()
    assert "| worst_dev_mv | 35 | tt, 27 C | 35 | 45 | ss, 27 C | 0 to 60 (worst_deviation) |" in table
    assert "| iref_ua | 1 | tt, 27 C | 1.0025 | 1.02 | tt, 27 C | 0.97 to 1.03 (reference_current) |" in table
    with open(tmp_path / "build" / "sweep" / "neuron.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [(row["corner"], row["bias_code"], row["centre_code"], row["worst_dev_mv"]) for row in rows] == [
        ("tt", "14", "9", "35.0"), ("ss", "14", "9", "45.0")]
    assert rows[0]["iref_ua_7"] == "1.02"
    assert "wrote build/sweep/neuron.md" in capsys.readouterr().out


# the deck on ideal cells

@pytest.mark.parametrize("scan", ["up", "down"])
@pytest.mark.parametrize("case, centre", [("tie", 7), ("neighbour", 8)])
def test_the_search_takes_the_better_code_and_the_lower_on_a_tie(case, centre, scan, tmp_path):
    found = sweep.run_corner("tt", runner.read_corners()["tt"], [27.0], tmp_path, ideal(case), step=False,
                             scan=scan)
    assert found["codes"] == (16, centre)


def test_codes_given_are_held_at_every_temperature(tmp_path):
    found = sweep.run_corner("tt", runner.read_corners()["tt"], [-40.0, 85.0], tmp_path, ideal("neighbour"),
                             codes=(20, 9), step=False)
    assert found["codes"] == (20, 9)
    for temp, point in found["points"].items():
        # 15.625 mV a code from code 7.6, and the ideal biasref's legs at code 20, worked by hand
        assert point["centre_offset_mv"] == pytest.approx(15.625 * (9 - 7.6), abs=0.01)
        scale = 1.064 * (1 + 0.004 * (temp - 27))
        assert max(point["iref_ua"]) == pytest.approx(1.004 * scale, abs=1e-5)
        assert min(point["iref_ua"]) == pytest.approx(0.997 * scale, abs=1e-5)


def test_a_deck_that_does_not_hold_the_codes_given_fails(tmp_path, monkeypatch):
    # a deliberate test bug, applied to a copy of the rendered deck: the centre source is set to code 3 at each
    # temperature instead of the code given
    rendered = netlist.render_sweep

    def misheld(*arguments, **keywords):
        deck = rendered(*arguments, **keywords)
        assert "alter vcode dc = $centrecode" in deck
        return deck.replace("alter vcode dc = $centrecode", "alter vcode dc = 3")

    monkeypatch.setattr(netlist, "render_sweep", misheld)
    with pytest.raises(RuntimeError, match=r"held codes \[\(16\.0, 3\.0\)\] at \[27\.0\] C, not \(16, 9\)"):
        sweep.run_corner("tt", runner.read_corners()["tt"], [27.0], tmp_path, ideal("neighbour"), codes=(16, 9),
                         step=False)


def test_a_temperature_of_many_digits_is_set_as_given(tmp_path):
    temp = 26.123456789
    found = sweep.run_corner("tt", runner.read_corners()["tt"], [temp], tmp_path, ideal("neighbour"),
                             codes=(16, 8), step=False)
    # the ideal biasref's legs at code 16 follow the temperature, worked by hand
    scale = 1.0 * (1 + 0.004 * (temp - 27))
    assert max(found["points"][temp]["iref_ua"]) == pytest.approx(1.004 * scale, abs=1e-6)


def test_trim_writes_a_row_for_each_corner(tmp_path, monkeypatch, capsys):
    figures = {"worst_dev_mv": 35.0, "centre_offset_mv": 0.5, "slope_v_per_ua": 1.25, "idd_zero_ua": 1.6,
               "iref_ua": [0.99, 1.01]}
    searched = {"centre_code0_mv": -61.2, "centre_code8_mv": 0.6, "centre_code15_mv": 54.7}
    made = {"tt": {"codes": (15, 8), "points": {-40.0: figures, 27.0: figures, 85.0: figures},
                   "searched": searched},
            "ss": {"codes": (14, 7), "points": {-40.0: figures, 27.0: dict(figures, worst_dev_mv=36.0),
                                                85.0: figures}, "searched": searched}}
    monkeypatch.setattr(sweep, "run_all", lambda *arguments, **keywords: made)
    monkeypatch.setattr(runner, "cell_netlists", lambda extracted=False: "")
    path = tmp_path / "out" / "trim.csv"
    assert cli.main(["trim", "neuron", "--codes", str(path), "--corners", "tt,ss"]) == 0
    assert trim.read_codes(path, ["tt", "ss"]) == {"tt": (15, 8), "ss": (14, 7)}
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [float(row["worst_dev_mv"]) for row in rows] == [35.0, 36.0]
    assert [float(row["iref_min_ua"]) for row in rows] == [0.99, 0.99]
    assert [float(row["centre_code15_mv"]) for row in rows] == [54.7, 54.7]
    assert "\r" not in path.read_text()
    assert len(capsys.readouterr().out.splitlines()) == 1 + 6 + 1


# the deck on the kit, against fresh runs of the benches and against signoff

@pytest.fixture(scope="module")
def kit_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit")
    netlists = runner.cell_netlists()
    corners = runner.read_corners()
    cells = [ROOT / "cells" / "neuron.spice", ROOT / "cells" / "biasref.spice"]
    jobs = {}
    for corner in KIT_CORNERS:
        jobs[("sweep", corner)] = functools.partial(sweep.run_corner, corner, corners[corner], list(KIT_TEMPS),
                                                    folder / f"sweep_{corner}", netlists)
        for temp in KIT_TEMPS:
            for bench in ("trimmed", "step"):
                jobs[(bench, corner, temp)] = functools.partial(
                    spice.run_bench, bench, cells[:2] if bench == "trimmed" else cells[:1],
                    folder / f"{bench}_{corner}_{temp:g}", corners[corner]["process"], temp)
    jobs[("down", "ss")] = functools.partial(sweep.run_corner, "ss", corners["ss"], [27.0], folder / "down",
                                             netlists, None, False, "down")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {key: pool.submit(job) for key, job in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


@pytest.mark.parametrize("corner", KIT_CORNERS)
@pytest.mark.parametrize("temp", KIT_TEMPS)
def test_a_temperature_stepped_in_one_process_reads_as_a_fresh_run(kit_runs, corner, temp):
    swept = kit_runs[("sweep", corner)]["points"][temp]
    fresh = dict(kit_runs[("trimmed", corner, temp)], **kit_runs[("step", corner, temp)])
    assert kit_runs[("sweep", corner)]["codes"] == (fresh["bias_code"][0], fresh["centre_code"][0])
    for name in sweep.TRIMMED + sweep.STEP:
        values = swept[name] if isinstance(swept[name], list) else [swept[name]]
        assert len(values) == len(fresh[name]), name
        for one, other in zip(values, fresh[name]):
            assert abs(one - other) <= tolerance(name), (name, one, other)


def test_the_search_scanned_down_takes_the_codes_scanned_up(kit_runs):
    assert kit_runs[("down", "ss")]["codes"] == kit_runs[("sweep", "ss")]["codes"]


SIGNOFF_ROWS = {"worst_deviation": "worst_dev_mv", "centre": "centre_offset_mv", "slope": "slope_v_per_ua",
                "supply_current": "idd_zero_ua", "reference_current": "iref_ua", "settling": "settle_us"}


def test_the_sweep_reads_as_signoff_on_the_schematic(kit_runs, tmp_path):
    assert shutil.which("signoff"), "signoff is not on the PATH"
    values = {}
    for bench in ("trimmed", "step"):
        command = ["signoff", "sim", "signoff/activation.toml", bench, "--corner", "ff", "--schematic", "--samples",
                   "0", "--at", "temp=85", "--out", str(tmp_path / bench), "-j", "2"]
        finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        assert finished.returncode in (0, 1), finished.stdout + finished.stderr
        with open(tmp_path / bench / "spec" / "values.csv", newline="") as handle:
            for row in csv.DictReader(handle):
                if row["where"] in ("ff temp=85", "ff temp=85.0") and row["row"] in SIGNOFF_ROWS:
                    values[SIGNOFF_ROWS[row["row"]]] = float(row["value"])
    assert sorted(values) == sorted(SIGNOFF_ROWS.values()), values
    swept = kit_runs[("sweep", "ff")]["points"][85.0]
    for name, value in values.items():
        readings = swept[name] if isinstance(swept[name], list) else [swept[name]]
        assert min(abs(reading - value) for reading in readings) <= tolerance(name), (name, readings, value)


@pytest.mark.parametrize("mismatch, seed, switch", [(False, 1, "0"), (True, 7, "1")])
def test_a_corner_run_draws_the_mismatch_sample_asked(mismatch, seed, switch, monkeypatch, tmp_path):
    decks = []

    def captured(deck_text, folder, counts, limit):
        decks.append(deck_text)
        raise RuntimeError("stopped after composing the deck")
    monkeypatch.setattr(runner, "run", captured)
    settings = runner.read_corners()["tt"]
    with pytest.raises(RuntimeError, match="stopped after composing"):
        sweep.run_corner("tt", settings, (27.0,), tmp_path, "", mismatch=mismatch, seed=seed)
    lines = decks[0].splitlines()
    assert f".param MC_MM_SWITCH={switch}" in lines
    assert f".option seed={seed}" in lines


# transfer curves for the studies

def test_curves_are_written_at_each_temperature_and_read_by_hand(tmp_path):
    found = sweep.run_corner("tt", runner.read_corners()["tt"], [27.0, 85.0], tmp_path, ideal("neighbour"),
                             codes=(16, 8), step=False, curves=True)
    for temp in (27.0, 85.0):
        curve = found["points"][temp]["curve"]
        assert curve["input_ua"][0] == -1.0 and curve["input_ua"][100] == 0.0 and curve["input_ua"][200] == 1.0
        # the ideal cell is VDD x logistic(Iin/200 nA) plus 15.625 mV a code above code 7.6, worked by hand
        assert curve["out_v"][0] == pytest.approx(0.0066929 + 0.00625, abs=2e-5)
        assert curve["out_v"][100] == pytest.approx(0.50625, abs=2e-5)
        assert curve["out_v"][200] == pytest.approx(0.9933071 + 0.00625, abs=2e-5)
        # its follower gates are tied to VSS
        assert max(map(abs, curve["vb1_v"] + curve["vb2_v"])) < 1e-6


def write_curve(path, rows=sweep.CURVE_POINTS, columns=6, value="0.5", step=0.5):
    lines = []
    for index in range(rows):
        pairs = [f"{step * index:.6e}", value] * (columns // 2) + ([value] if columns % 2 else [])
        lines.append(" ".join(pairs))
    path.write_text("\n".join(lines) + "\n")


def test_curves_of_every_temperature_asked_are_read(tmp_path):
    write_curve(tmp_path / "curve_-40.txt")
    write_curve(tmp_path / "curve_85.txt", value="0.25")
    curves = sweep.read_curves(tmp_path, [-40.0, 85.0])
    assert sorted(curves) == [-40.0, 85.0]
    assert curves[85.0]["out_v"] == [0.25] * sweep.CURVE_POINTS
    assert curves[-40.0]["input_ua"][1] == -0.99


@pytest.mark.parametrize("files, message", [
    ({"curve_27.txt": {}}, r"wrote no curve at \[85\.0\]"),
    ({"curve_27.txt": {}, "curve_85.txt": {}, "curve_-40.txt": {}}, "not asked or written twice"),
    ({"curve_27.txt": {}, "curve_85.0.txt": {}, "curve_85.txt": {}}, "not asked or written twice"),
    ({"curve_27.txt": {}, "curve_hot.txt": {}}, "names no temperature"),
    ({"curve_27.txt": {}, "curve_85.txt": {"rows": sweep.CURVE_POINTS - 1}}, "does not hold 201 rows"),
    ({"curve_27.txt": {}, "curve_85.txt": {"rows": sweep.CURVE_POINTS + 1}}, "does not hold 201 rows"),
    ({"curve_27.txt": {}, "curve_85.txt": {"columns": 5}}, "does not hold 201 rows"),
    ({"curve_27.txt": {}, "curve_85.txt": {"value": "0.5x"}}, "not a number"),
    ({"curve_27.txt": {}, "curve_85.txt": {"value": "nan"}}, "not finite"),
    ({"curve_27.txt": {}, "curve_85.txt": {"step": 0.25}}, "off the ramp's 0.5 s grid"),
])
def test_a_curve_missing_extra_or_garbled_fails(files, message, tmp_path):
    for name, options in files.items():
        write_curve(tmp_path / name, **options)
    with pytest.raises(RuntimeError, match=message):
        sweep.read_curves(tmp_path, [27.0, 85.0])
