import pathlib

import pytest

from pastrimsizer import netlist, spice

CASES = pathlib.Path(__file__).parent / "cases"
NEURON = netlist.project_root() / "cells" / "neuron.spice"
BIASREF = netlist.project_root() / "cells" / "biasref.spice"
IDEAL_BIASREF = CASES / "ideal_biasref.spice"
# the benches that hold biasref beside the neuron
WITH_BIASREF = ("trimmed",)


def run(bench, cell, folder, biasref=IDEAL_BIASREF, **corner):
    cells = [cell, biasref] if bench in WITH_BIASREF else [cell]
    return {name: values[0] for name, values in spice.run_bench(bench, cells, folder, **corner).items()}


@pytest.mark.parametrize("variant", ["high", "low"])
def test_trimmed_figures_of_an_ideal_neuron(variant, tmp_path):
    figures = run("trimmed", CASES / f"ideal_neuron_bump_{variant}.spice", tmp_path)
    assert figures["centre_code"] == 7
    assert figures["worst_dev_mv"] == pytest.approx(61, abs=0.5)
    assert figures["centre_offset_mv"] == pytest.approx(0, abs=0.01)
    assert figures["slope_v_per_ua"] == pytest.approx(1.25 * (1 - 0.05**2 / 12), rel=1e-3)
    assert figures["idd_zero_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["pg_margin_v"] == pytest.approx(0.2, abs=1e-6)
    assert figures["ng_margin_v"] == pytest.approx(0.35, abs=1e-6)
    assert figures["x_offset_mv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["y_offset_mv"] == pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("temp", [-40, 27, 85])
def test_stand_in_ibias_is_flat_plus_ptat(temp, tmp_path):
    # 0.78 uA at 27 C, 65 percent of it proportional to absolute temperature, worked by hand
    expected = 0.78 * (0.35 + 0.65 * (temp + 273.15) / 300.15)
    figures = run("trimmed", CASES / "ideal_neuron_bump_high.spice", tmp_path, temp=temp)
    assert figures["ibias_ua"] == pytest.approx(expected, rel=1e-4)
    assert figures["ibias_ua"] == pytest.approx({-40: 0.6668, 27: 0.78, 85: 0.8780}[temp], abs=1e-4)


@pytest.mark.parametrize("temp, offset", [(-40, -67), (85, 58)])
def test_trimmed_holds_the_code_found_at_27_c(temp, offset, tmp_path):
    figures = run("trimmed", CASES / "ideal_neuron_bump_high.spice", tmp_path, temp=temp)
    assert figures["centre_code"] == 7
    assert figures["centre_offset_mv"] == pytest.approx(offset, abs=0.01)


def test_neuron_code_is_the_same_at_every_temperature(tmp_path):
    codes = {temp: run("trimmed", NEURON, tmp_path / str(temp), temp=temp)["centre_code"] for temp in (-40, 27, 85)}
    assert len(set(codes.values())) == 1, codes


def test_neuron_search_scanned_down_takes_the_same_code(tmp_path):
    deck = netlist.render_bench("trimmed", scan="down")
    text = ("* scanned down\n" + spice.corner_header("tt", 27) + NEURON.read_text() + IDEAL_BIASREF.read_text()
            + spice.bench_body(deck))
    down = spice.run(text, tmp_path / "down")["centre_code"][0]
    up = run("trimmed", NEURON, tmp_path / "up")["centre_code"]
    assert down == up


@pytest.mark.parametrize("slow, rise, fall", [("rise", 0.921, 0.460), ("fall", 0.460, 0.921)])
def test_step_takes_the_worse_edge(slow, rise, fall, tmp_path):
    figures = run("step", CASES / f"ideal_neuron_slow_{slow}.spice", tmp_path)
    assert figures["settle_rise_us"] == pytest.approx(rise, abs=0.011)
    assert figures["settle_fall_us"] == pytest.approx(fall, abs=0.011)
    assert figures["settle_us"] == pytest.approx(0.921, abs=0.011)


@pytest.mark.parametrize("bench", ["trimmed", "step"])
def test_bench_on_a_broken_netlist_fails(bench, tmp_path):
    with pytest.raises(RuntimeError):
        run(bench, CASES / "broken_neuron.spice", tmp_path)


def test_bench_on_a_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run("trimmed", CASES / "absent_neuron.spice", tmp_path)


def test_committed_netlists_and_benches_match_their_templates():
    for cell in netlist.CELLS:
        assert (netlist.project_root() / "cells" / f"{cell}.spice").read_text() == netlist.render_cell(cell)
    for bench in netlist.BENCHES:
        assert (netlist.project_root() / "benches" / f"{bench}.sp").read_text() == netlist.render_bench(bench)


def test_res_xhigh_po_body_has_no_temperature_coefficient_in_ngspice(tmp_path):
    deck = (CASES / "res_xhigh_po_temp.sp").read_text()
    text = "* resistor at three temperatures\n" + spice.corner_header("tt", 27) + spice.bench_body(deck)
    values = spice.run(text, tmp_path)["r_kohm"]
    assert len(values) == 3
    assert values[0] == pytest.approx(147.3, rel=2e-3)
    # the model card's tc1 of about -2.47e-3/K would move it by 16 percent from -40 to 85 C
    assert max(values) - min(values) < 0.001 * values[1]


def test_a_deck_run_from_its_text_reads_as_the_committed_bench(tmp_path):
    cell = CASES / "ideal_neuron_bump_high.spice"
    cells = cell.read_text() + IDEAL_BIASREF.read_text()
    text = spice.run_deck(netlist.render_bench("trimmed"), cells, tmp_path / "text", "ss", 85)
    assert text == spice.run_bench("trimmed", [cell, IDEAL_BIASREF], tmp_path / "file", "ss", 85)
    assert (tmp_path / "text" / "run.sp").read_text().startswith("* bench at ss, 85 C\n")


CHECK = netlist.STARTUP_CHECK_US


def start(variant, tmp_path, **params):
    """The start-up bench on the ideal neuron of tests/cases with some of its parameters changed (in us)."""
    text = (CASES / "ideal_neuron_start.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith(".subckt"))
    values = dict(t0=CHECK - 20, tau=2, tglitch=1e6)
    values.update(params)
    changed = line.split(" t0=")[0] + " " + " ".join(f"{name}={value}u" for name, value in values.items())
    cell = tmp_path / f"{variant}.spice"
    cell.write_text(text.replace(line, changed))
    return run("startup", cell, tmp_path / variant)


def test_startup_reads_offset_and_supply_at_the_check_time(tmp_path):
    figures = start("base", tmp_path)
    # worked by hand: 3 mV + 497 mV exp(-20/2) = 3.0226 mV; 1 V over 1 Meg, the IBIAS current not counted
    assert figures["startup_offset_mv"] == pytest.approx(3.0226, abs=0.01)
    assert figures["startup_idd_ua"] == pytest.approx(1.0, abs=1e-3)
    # 497 mV (exp(-(t - t0)/2) - exp(-10)) falls to 1 mV at t = t0 + 2 ln(1/0.0020575) = t0 + 12.37 us
    assert figures["startup_settle_us"] == pytest.approx(CHECK - 20 + 12.37, abs=0.15)
    assert figures["startup_pg_margin_v"] == pytest.approx(0.2, abs=1e-6)
    assert figures["startup_ng_margin_v"] == pytest.approx(0.35, abs=1e-6)


@pytest.mark.parametrize("lead, offset, idd, within", [(0.5, 3.0, 4.0, 0.1), (-0.5, 500.0, 5.0, 1e-3)])
def test_startup_reads_a_late_start_just_past_the_check_time(lead, offset, idd, within, tmp_path):
    # the latch ends half a microsecond before the check time, or half a microsecond after it; the supply current
    # is averaged over the last 2 us, 1 uA plus 4 uA for 1.5 of them in the first case
    figures = start("late", tmp_path, t0=CHECK - lead, tau=0.01)
    assert figures["startup_offset_mv"] == pytest.approx(offset, abs=0.05)
    assert figures["startup_idd_ua"] == pytest.approx(idd, abs=within)


@pytest.mark.parametrize("glitch, settle", [(CHECK - 18, CHECK - 7.63), (CHECK - 6, CHECK - 5.5)])
def test_startup_settle_is_the_last_excursion_whichever_comes_last(glitch, settle, tmp_path):
    # a 5 mV pulse of 0.5 us: inside the main relaxation 2 us after it starts, or the last excursion 6 us before
    # the check time
    figures = start("glitch", tmp_path, tglitch=glitch)
    assert figures["startup_settle_us"] == pytest.approx(settle, abs=0.15)


@pytest.mark.parametrize("cell", ["broken_neuron.spice", "absent_neuron.spice"])
def test_startup_on_a_broken_or_missing_netlist_fails(cell, tmp_path):
    with pytest.raises((RuntimeError, FileNotFoundError)):
        run("startup", CASES / cell, tmp_path)


def legs(folder, biasref=IDEAL_BIASREF, scan="up", **corner):
    """The trimmed bench on the ideal neuron and a biasref: every figure with all its printed values."""
    neuron = CASES / "ideal_neuron_bump_high.spice"
    if scan == "up":
        return spice.run_bench("trimmed", [neuron, biasref], folder, **corner)
    deck = netlist.render_bench("trimmed", scan="down")
    return spice.run_deck(deck, neuron.read_text() + biasref.read_text(), folder, name="trimmed", **corner)


@pytest.mark.parametrize("scan", ["up", "down"])
def test_bias_search_takes_the_code_whose_worst_leg_is_nearest(scan, tmp_path):
    # code 16 puts the ideal legs at 1.000, with OUT3 0.4 percent high and OUT5 0.3 percent low, worked by hand
    figures = legs(tmp_path, scan=scan)
    assert figures["bias_code"] == [16]
    assert figures["iref_ua"] == pytest.approx([1.0, 1.0, 1.0, 1.004, 1.0, 0.997, 1.0, 1.0], abs=1e-5)
    assert figures["ref_supply_ua"] == [pytest.approx(5.0, abs=1e-6)]


@pytest.mark.parametrize("temp, scale", [(-40, 1 - 0.004 * 67), (85, 1 + 0.004 * 58)])
def test_bias_code_found_at_27_c_is_held(temp, scale, tmp_path):
    figures = legs(tmp_path, temp=temp)
    assert figures["bias_code"] == [16]
    assert figures["iref_ua"][0] == pytest.approx(scale, abs=1e-5)
    assert figures["iref_ua"][3] == pytest.approx(1.004 * scale, abs=1e-5)


def test_biasref_code_is_the_same_at_every_temperature_and_scanned_down(tmp_path):
    codes = {temp: legs(tmp_path / str(temp), BIASREF, temp=temp)["bias_code"][0] for temp in (-40, 27, 85)}
    down = legs(tmp_path / "down", BIASREF, scan="down")["bias_code"][0]
    assert len(set(codes.values())) == 1 and down == codes[27], (codes, down)


def test_trimmed_without_biasref_fails(tmp_path):
    with pytest.raises(RuntimeError):
        spice.run_bench("trimmed", [CASES / "ideal_neuron_bump_high.spice"], tmp_path)


# the figures' own units: a nodeset only steers the solver, so the seeded trimmed bench must read what the unseeded
# one reads within these
SEED_TOLERANCE = {"_mv": 0.05, "_v_per_ua": 0.001, "_ua": 1e-4, "_v": 1e-4, "_code": 0}


def agree(first, second):
    """The figures that differ by more than their unit's tolerance, or that one run printed and the other did not."""
    misses = sorted(set(first) ^ set(second))
    for name in sorted(set(first) & set(second)):
        tolerance = next((value for suffix, value in SEED_TOLERANCE.items() if name.endswith(suffix)), None)
        if tolerance is None or len(first[name]) != len(second[name]) or any(
                abs(a - b) > tolerance for a, b in zip(first[name], second[name])):
            misses.append(name)
    return misses


def test_agree_takes_a_figure_just_inside_and_fails_one_just_past_its_tolerance():
    base = {"centre_offset_mv": [1.0], "slope_v_per_ua": [1.25], "iref_ua": [1.0, 1.0], "centre_code": [8]}
    assert agree(base, dict(base, centre_offset_mv=[1.049])) == []
    assert agree(dict(base, centre_offset_mv=[1.049]), base) == []
    assert agree(base, dict(base, centre_offset_mv=[1.051])) == ["centre_offset_mv"]
    assert agree(base, dict(base, slope_v_per_ua=[1.2511])) == ["slope_v_per_ua"]
    assert agree(base, dict(base, iref_ua=[1.0, 1.00011])) == ["iref_ua"]
    assert agree(base, dict(base, centre_code=[9])) == ["centre_code"]
    assert agree(base, {k: v for k, v in base.items() if k != "iref_ua"}) == ["iref_ua"]
    assert agree(dict(base, odd_figure=[1.0]), dict(base, odd_figure=[1.0])) == ["odd_figure"]


@pytest.mark.parametrize("process, temp, seed", [("ss", -40, 0), ("tt", 85, 2)])
def test_seeds_change_no_figure_of_the_neuron(process, temp, seed, tmp_path):
    cells = NEURON.read_text() + IDEAL_BIASREF.read_text()
    extra = {"mismatch": True, "seed": seed} if seed else {}
    figures = {seeds: spice.run_deck(netlist.render_bench("trimmed", seeds=seeds), cells, tmp_path / str(seeds),
                                     process, temp, "trimmed", **extra) for seeds in (True, False)}
    assert agree(figures[True], figures[False]) == []


def test_seeded_bench_on_a_neuron_without_the_seeded_nodes_fails(tmp_path):
    # the loop case has no amplifier nodes, so the seeds can't be read, and the run must fail rather than go on
    with pytest.raises(RuntimeError):
        spice.run_bench("trimmed", [CASES / "ideal_loop_neuron.spice", IDEAL_BIASREF], tmp_path)


@pytest.mark.parametrize("process, temp, seed", [
    ("tt", 27, 0), ("ff", -40, 0), ("fs", 85, 0),
    # listed misses with M4, M6 and M6B of sixty-four fingers: the DC sweep's supply at zero input reads 1.81231 uA
    # at tt, 85 C, sample 7, and 1.59879 uA at tt, 27 C, sample 2, where the ramp reads 1.81521 and 1.59847 uA, and
    # the DC sweep with reltol 1e-5 reads 1.81521 uA at the first; every other figure agrees (doc/neuron.md,
    # Simulation notes). The second was a listed miss until commit 1967d10 as well, with 1.67807 uA against 1.67669
    pytest.param("tt", 85, 7, marks=pytest.mark.xfail(strict=True, reason="listed miss: the DC sweep's supply 2.90 nA "
                                                                           "below the ramp's")),
    pytest.param("tt", 27, 2, marks=pytest.mark.xfail(strict=True, reason="listed miss: the DC sweep's supply 0.32 nA "
                                                                           "above the ramp's")),
])
def test_ramp_reads_as_the_dc_sweep(process, temp, seed, tmp_path):
    cells = NEURON.read_text() + BIASREF.read_text()
    extra = {"mismatch": True, "seed": seed} if seed else {}
    figures = {sweep: spice.run_deck(netlist.render_bench("trimmed", sweep=sweep), cells, tmp_path / sweep, process,
                                     temp, "trimmed", **extra) for sweep in ("ramp", "dc")}
    assert agree(figures["ramp"], figures["dc"]) == []


@pytest.mark.parametrize("reltol", [
    # a listed miss from commit f2af475 until the neuron bend issue, and again with M4, M6 and M6B of sixty-four
    # fingers: the operating point at the deck's own tolerance reads 1.59924 uA and the ramp 1.59847 uA, while with
    # reltol 1e-5 the two agree (doc/neuron.md, Simulation notes)
    pytest.param(None, marks=pytest.mark.xfail(strict=True, reason="listed miss: the operating point at the deck's "
                                                                   "own tolerance 0.77 nA above the ramp")),
    # a listed miss with M4, M6 and M6B of thirty-two fingers (the CI run of commit 1f8aed1), where the ramp read
    # 1.62017 uA and the operating point at reltol 1e-5 1.61995 uA; with sixty-four fingers the two agree
    "1e-5",
])
def test_ramp_reads_the_supply_of_the_operating_point_at_zero_input(reltol, tmp_path):
    deck = netlist.render_bench("trimmed")
    held = "* the legs of biasref at the run's own temperature"
    assert held in deck
    deck = deck.replace(held, "alter iin dc = 0\nop\nlet opidd = -1e6*i(vdd)\necho op_idd_ua = $&opidd\n" + held)
    if reltol:
        assert deck.count(".options klu\n") == 1
        deck = deck.replace(".options klu\n", f".options klu reltol={reltol}\n")
    cells = NEURON.read_text() + BIASREF.read_text()
    figures = spice.run_deck(deck, cells, tmp_path, "tt", 27, "trimmed", mismatch=True, seed=2)
    assert figures["idd_zero_ua"][0] == pytest.approx(figures["op_idd_ua"][0], abs=1e-4)


@pytest.mark.parametrize("sweep", ["ramp", "dc"])
def test_a_sweep_that_loses_its_solution_fails_the_run(sweep, tmp_path):
    cells = (CASES / "ideal_neuron_no_solution.spice").read_text() + IDEAL_BIASREF.read_text()
    with pytest.raises(RuntimeError):
        spice.run_deck(netlist.render_bench("trimmed", sweep=sweep), cells, tmp_path, "tt", 27, "trimmed")


@pytest.mark.parametrize("stop, stops", [("100", False), ("99.9", True)])
def test_a_ramp_that_stops_short_of_its_end_fails(stop, stops, tmp_path):
    deck = netlist.render_bench("trimmed")
    assert "tran 0.5 100 0 0.125\n" in deck
    deck = deck.replace("tran 0.5 100 0 0.125\n", f"tran 0.5 {stop} 0 0.125\n")
    cells = (CASES / "ideal_neuron_bump_high.spice").read_text() + IDEAL_BIASREF.read_text()
    if stops:
        with pytest.raises(RuntimeError, match="the input ramp stopped at 99.9"):
            spice.run_deck(deck, cells, tmp_path, "tt", 27, "trimmed")
    else:
        assert spice.run_deck(deck, cells, tmp_path, "tt", 27, "trimmed")["centre_code"] == [7]


def test_bench_refuses_an_unknown_sweep():
    with pytest.raises(ValueError):
        netlist.render_bench("trimmed", sweep="ac")


def offset_run(cell, offset, folder):
    """The offset bench with offset_na given as signoff gives a value of its row's at table."""
    netlists = f".param offset_na={offset}\n" + cell.read_text() + IDEAL_BIASREF.read_text()
    return {name: values[0] for name, values in
            spice.run_deck(netlist.render_bench("offset"), netlists, folder).items()}


# the ideal neuron's centre moves 15.625 mV a code about code 7.6, and 30 nA into IN moves it by
# 1000*(1/(1 + exp(-0.15)) - 0.5) = 37.430 mV, so code 5 leaves -3.195 mV at +30 nA and code 10 +0.070 mV at -30 nA
@pytest.mark.parametrize("offset, code, centre", [(30, 5, -3.195), (-30, 10, 0.070)])
def test_offset_bench_trims_an_ideal_neuron_with_the_offset_in_place(offset, code, centre, tmp_path):
    figures = offset_run(CASES / "ideal_neuron_neighbour.spice", offset, tmp_path)
    assert figures["offset_na"] == pytest.approx(offset, abs=1e-6)
    assert figures["centre_code"] == code
    assert figures["offset_centre_mv"] == pytest.approx(centre, abs=0.01)


def test_offset_bench_without_its_offset_fails(tmp_path):
    netlists = (CASES / "ideal_neuron_neighbour.spice").read_text() + IDEAL_BIASREF.read_text()
    with pytest.raises(RuntimeError):
        spice.run_deck(netlist.render_bench("offset"), netlists, tmp_path)


def test_offset_bench_on_a_broken_netlist_fails(tmp_path):
    with pytest.raises(RuntimeError):
        offset_run(CASES / "broken_neuron.spice", 30, tmp_path)
