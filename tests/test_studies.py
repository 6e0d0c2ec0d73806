import importlib.util
import pathlib

import pytest

STUDIES = pathlib.Path(__file__).resolve().parent.parent / "studies"


def study(name):
    spec = importlib.util.spec_from_file_location(name, STUDIES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_shape_deck_sets_the_ptat_share():
    shape = study("shape")
    text = shape.deck(0.52)
    assert ".param ptat_share = 0.52" in text.splitlines()
    assert ".param ptat_share = 0.65" not in text.splitlines()


@pytest.mark.parametrize("bench", ["* no share here\n", ".param ptat_share = 0.6\n.param ptat_share = 0.7\n"])
def test_shape_deck_without_one_share_line_fails(monkeypatch, bench):
    shape = study("shape")
    monkeypatch.setattr(shape.netlist, "render_bench", lambda name: bench)
    with pytest.raises(ValueError, match="no single .param ptat_share line"):
        shape.deck(0.52)


def test_every_study_sizing_changes_devices_of_the_cell():
    headroom = study("pg_headroom")
    for width, length in headroom.SIZINGS:
        changes = {name: {"w": width, "l": length} for name in ("M3", "M5")}
        assert f"w={width} l={length}" in headroom.netlist.render_cell("neuron", changes=changes)


def sample(centre, ng):
    return {"centre_code8_mv": [centre], "ng_margin_v": [ng]}


def test_spread_leaves_out_a_sample_just_inside_the_latched_margin():
    headroom = study("pg_headroom")
    samples = {1: sample(440.0, 0.0499), 2: sample(-10.0, 0.05), 3: sample(30.0, 0.4)}
    mean, deviation, least, greatest, latched = headroom.spread(samples)
    assert latched == [1]
    assert (mean, least, greatest) == (10.0, -10.0, 30.0)
    assert deviation == pytest.approx(28.284, abs=1e-3)


@pytest.mark.parametrize("first, second", [(-20.0, 50.0), (50.0, -20.0)])
def test_spread_takes_least_and_greatest_in_either_order(first, second):
    headroom = study("pg_headroom")
    _, _, least, greatest, _ = headroom.spread({1: sample(first, 0.4), 2: sample(second, 0.4)})
    assert (least, greatest) == (-20.0, 50.0)


def test_spread_of_latched_samples_only_fails():
    headroom = study("pg_headroom")
    with pytest.raises(ValueError, match="only 1 of 2 samples are not latched"):
        headroom.spread({1: sample(440.0, 0.01), 2: sample(0.0, 0.4)})


def test_spread_of_a_sample_without_its_figure_fails():
    headroom = study("pg_headroom")
    with pytest.raises(KeyError):
        headroom.spread({1: {"centre_code8_mv": [0.0]}, 2: sample(0.0, 0.4)})


def aid_sizes():
    aid = study("startup_aid")
    return aid.netlist.read_sizes(aid.netlist.project_root() / "cells" / "neuron.toml")["device"]


def test_without_aid_takes_out_every_finger_of_the_aid_and_nothing_else():
    aid = study("startup_aid")
    cell = aid.netlist.render_cell("neuron")
    text = aid.without_aid(cell, aid_sizes())
    assert len(cell.splitlines()) - len(text.splitlines()) == 28
    assert not any(line.startswith(("XMSY_", "XMSX_", "XMF_", "XMSN_", "XMATS_", "XMBTS_")) for line in text.splitlines())
    # the tails that the boost stands beside, and the other devices named MS..., stay
    assert "XMAT_1 " in text and "XMBT_1 " in text


def test_without_aid_on_a_cell_that_lacks_a_finger_fails():
    aid = study("startup_aid")
    cell = aid.netlist.render_cell("neuron").replace("XMBTS_8 ", "XMBTZ_8 ")
    with pytest.raises(ValueError, match="took 27 lines of the aid out of the cell, and its devices have 28 fingers"):
        aid.without_aid(cell, aid_sizes())


def test_currents_deck_replaces_the_control_section():
    aid = study("startup_aid")
    text = aid.currents_deck(aid.netlist.render_bench("trimmed"))
    assert text.count(".control") == 1 and "\nop\n" in text and "dc vcode" not in text
    assert "echo boost_pa = $&boost" in text


def test_currents_deck_counts_every_finger_of_each_device():
    aid = study("startup_aid")
    devices = {name: {"fingers": 1} for name in ("MSY", "MSX", "MSN", "MF", "MBTS", "MBT")}
    devices.update(MATS={"fingers": 8}, MAT={"fingers": 3})
    text = aid.currents_deck(aid.netlist.render_bench("trimmed"), devices)
    assert "let tails = 1e12*(3*@m.xdut.xmat_1." in text
    assert "+ 1*@m.xdut.xmbt_1." in text
    assert "let boost = 1e12*(8*@m.xdut.xmats_1." in text


@pytest.mark.parametrize("bench", ["* no control here\n", ".control\nop\n.endc\n.control\n.endc\n"])
def test_currents_deck_without_one_control_section_fails(bench):
    aid = study("startup_aid")
    with pytest.raises(ValueError, match="exactly one .control section"):
        aid.currents_deck(bench)


def test_late_deck_switches_ibias_on_late_and_moves_the_check_time():
    late = study("startup_late")
    text = late.late_deck(late.netlist.render_bench("startup"), 10)
    check = late.netlist.STARTUP_CHECK_US
    assert "(time >= 10u ? 1 : (time > 0 ? 0 : 1))" in text
    assert f"tran 20n {check + 10}u 0 100n" in text and f"from={check + 8}u to={check + 10}u" in text


def test_late_deck_on_a_bench_without_the_stand_in_fails():
    late = study("startup_late")
    bench = late.netlist.render_bench("startup").replace(late.SOURCE, "/300.15)*max(1")
    with pytest.raises(ValueError, match="does not hold"):
        late.late_deck(bench, 10)


def test_kick_deck_steps_ibias_and_replaces_the_figures():
    kick = study("loop_kick")
    text = kick.kick_deck(kick.netlist.render_bench("trimmed"))
    assert "(1 + 0.02*(time > 5u ? 1 : 0))" in text and "echo kick_settle_us = $&settle" in text
    assert "dc iin -1u 1u 10n" not in text and text.count(".endc") == 1


def test_kick_deck_without_the_trimmed_figures_fails():
    kick = study("loop_kick")
    with pytest.raises(ValueError, match="exactly once"):
        kick.kick_deck(kick.netlist.render_bench("step"))


@pytest.mark.parametrize("device, terminal", [("pmos", "xc vdd ng vdd vdd"), ("nmos", "xc 0 ng 0 0")])
def test_compensation_cap_deck_drives_the_gate_at_ng(device, terminal):
    cap = study("compensation_cap")
    text = cap.deck(device, 0.4)
    assert "vng ng 0 dc 0.4 ac 1" in text and terminal in text


def test_trim_leak_deck_holds_every_finger_of_each_group_with_each_well():
    leak = study("trim_leak")
    text = leak.leak_deck(aid_sizes())
    fingers = [line.split() for line in text.splitlines() if line.startswith("x")]
    # a unit of the cell is a wide and a narrow finger
    for group, count in (("trim", 30), ("copy", 30), ("m3", 4)):
        for well in ("vdd", "fbb"):
            drains = [words for words in fingers if words[1] == f"{group}_{well}"]
            assert len(drains) == count
            assert all(words[2:5] == ["vdd", "vdd", well] for words in drains)
    assert "vfbb fbb 0 {0.875*vdd}" in text.splitlines()


def test_trim_leak_deck_of_an_nfet_fails():
    leak = study("trim_leak")
    devices = dict(aid_sizes(), MY7={"model": "nfet", "w": 1.0, "l": 4, "fingers": 7})
    with pytest.raises(ValueError, match="MY7 is not a pfet"):
        leak.leak_deck(devices)


def neuron_schematic():
    return (STUDIES.parent / "cells" / "neuron.spice").read_text()


def test_trim_leak_sensed_cell_puts_a_source_in_the_drain_of_every_finger():
    leak = study("trim_leak")
    text = leak.sensed_cell(neuron_schematic(), aid_sizes())
    sources = [line for line in text.splitlines() if line.startswith(("VMT", "VML", "VM3_"))]
    assert len(sources) == 34
    assert "VMT3_8 DMT3_8 IN 0" in sources and "VML3_8 DML3_8 IN 0" in sources and "VM3_4 DM3_4 IN 0" in sources
    assert "XMT0_1 DMT0_1 PG VDD W0 " in text and "XM3_1 DM3_1 PG VDD VDD " in text
    assert not any(line.startswith(("XMT", "XML", "XM3_")) and line.split()[1] == "IN" for line in text.splitlines())
    # the copy on branch Y is not sensed
    assert "XMY8_1 Y PG VDD FBB " in text


def test_trim_leak_sensed_cell_that_lacks_a_finger_fails():
    leak = study("trim_leak")
    cell = neuron_schematic().replace("XMT3_8 ", "XMT3_99 ")
    with pytest.raises(ValueError, match="lacks the finger lines XMT3_8 with"):
        leak.sensed_cell(cell, aid_sizes())


def test_trim_leak_sensed_cell_of_an_nfet_fails():
    leak = study("trim_leak")
    devices = dict(aid_sizes(), M3={"model": "nfet", "w": 4, "l": 0.7, "fingers": 4})
    with pytest.raises(ValueError, match="M3 is not a pfet"):
        leak.sensed_cell(neuron_schematic(), devices)


def test_trim_leak_operating_deck_reads_every_sensed_finger_at_each_code():
    leak = study("trim_leak")
    text = leak.operating_deck(leak.netlist.render_bench("trimmed"), aid_sizes())
    assert text.count(".control") == 1 and "tran " not in text and "dc vcode" not in text
    for code in (0, 8, 15):
        assert f"alter vcode dc = {code}" in text.splitlines()
        assert f"echo code{code}_trim_na = $&current" in text and f"echo code{code}_m3_na = $&current" in text
        assert f"echo code{code}_idd_na = $&idd" in text and f"echo code{code}_fbb_na = $&fbbin" in text
    assert text.count("i(v.xdut.vmt") == text.count("i(v.xdut.vml") == 3 * 15 and text.count("i(v.xdut.vm3_") == 3 * 4


def test_trim_leak_operating_deck_without_the_code_source_fails():
    leak = study("trim_leak")
    bench = leak.netlist.render_bench("trimmed").replace("vcode code 0 8", "vcode code 1 8")
    with pytest.raises(ValueError, match="no single line starting 'vcode code 0 '"):
        leak.operating_deck(bench, aid_sizes())


def test_trim_range_deck_holds_each_code():
    trim_range = study("trim_range")
    text = trim_range.range_deck(trim_range.netlist.render_bench("trimmed"))
    assert text.count(".control") == 1 and "tran " not in text and "dc vcode" not in text
    assert "xdut vdd 0 in out ib mid fbb q1 q3 c0 c1 c2 c3 neuron" in text.splitlines()
    for code in (0, 8, 15):
        assert f"alter vcode dc = {code}" in text.splitlines()
        assert f"echo centre_code{code}_mv = $&centre" in text.splitlines()


@pytest.mark.parametrize("old, new, message", [("vcode code 0 8", "vcode code 1 8", "no single line starting 'vcode"),
                                               (".control", "* no control", "exactly one .control section")])
def test_trim_range_deck_of_a_bench_without_the_expected_line_fails(old, new, message):
    trim_range = study("trim_range")
    bench = trim_range.netlist.render_bench("trimmed").replace(old, new)
    with pytest.raises(ValueError, match=message):
        trim_range.range_deck(bench)


def test_state_deck_holds_the_gates_for_the_first_operating_point():
    states = study("startup_states")
    text = states.state_deck(states.netlist.render_bench("trimmed"), 1.0, 0.0)
    assert ".ic v(xdut.pg)=1.0 v(xdut.ng)=0.0" in text and "tran 50n 200u 0 200n" in text
    assert "dc iin -1u 1u 10n" not in text


def test_state_deck_without_the_instance_fails():
    states = study("startup_states")
    bench = states.netlist.render_bench("trimmed").replace(states.INSTANCE, "xdut vdd 0 in out ib mid neuron")
    with pytest.raises(ValueError, match="exactly once"):
        states.state_deck(bench, 1.0, 0.0)


def test_biasref_premise_residue_takes_the_worse_end_either_way():
    premise = study("biasref_premise")
    results = {}
    for temp, ptat, ctat in ((-40, 0.3, 0.45), (27, 0.4, 0.4), (85, 0.5, 0.33)):
        results[("tt", "nom", temp)] = {"ptat_ua": ptat, "ctat_ua": ctat}
    # weight 1: 0.75 and 0.83 against 0.8 at 27 C, so -6.25 and +3.75 percent
    assert premise.residue(results, 1.0, [("tt", "nom")]) == pytest.approx(0.0625)
    swapped = {("tt", "nom", -40): results[("tt", "nom", 85)], ("tt", "nom", 27): results[("tt", "nom", 27)],
               ("tt", "nom", 85): results[("tt", "nom", -40)]}
    assert premise.residue(swapped, 1.0, [("tt", "nom")]) == pytest.approx(0.0625)


def test_biasref_corners_sense_needs_each_line_once():
    corners = study("biasref_corners")
    text = (STUDIES.parent / "cells" / "biasref.spice").read_text()
    sensed = corners.sensed_cell(text, None)
    assert sensed.count("VMS SXS SX 0") == 1
    with pytest.raises(ValueError, match="no single line"):
        corners.sensed_cell(text.replace("XMS_1 SX S VSS", "XMS_1 SY S VSS"), None)


def test_trim_tracking_shift_moves_the_gate_of_every_m4_finger_and_nothing_else():
    tracking = study("trim_tracking")
    cell = (STUDIES.parent / "cells" / "neuron.spice").read_text()
    before = cell.splitlines()
    after = tracking.shifted(cell, -0.8).splitlines()
    assert len(after) == len(before) + 1
    source = after.index("VNG_SHIFT NG_SHIFT NG -0.8m")
    assert source < after.index(".ends neuron")
    fingers = [line for line in after if line.startswith("XM4_")]
    assert len(fingers) == sum(line.startswith("XM4_") for line in before) == tracking.netlist.read_sizes(
        STUDIES.parent / "cells" / "neuron.toml")["device"]["M4"]["fingers"]
    assert all(line.split()[2] == "NG_SHIFT" for line in fingers)
    changed = [(old, new) for old, new in zip(before, after[:source] + after[source + 1:]) if old != new]
    assert [new for _, new in changed] == fingers
    assert all(new.replace(" NG_SHIFT ", " NG ") == old for old, new in changed)


def test_trim_tracking_shift_of_m3_moves_its_fingers_onto_a_gate_below_pg():
    tracking = study("trim_tracking")
    cell = (STUDIES.parent / "cells" / "neuron.spice").read_text()
    after = tracking.shifted(cell, 1.6, "M3").splitlines()
    assert "VPG_SHIFT PG_SHIFT PG 1.6m" in after
    fingers = [line for line in after if line.startswith("XM3_")]
    assert len(fingers) == 4 and all(line.split()[2] == "PG_SHIFT" for line in fingers)
    assert not any(line.split()[2] == "PG_SHIFT" for line in after if line.startswith(("XM5_", "XMT", "XMY")))


def test_trim_tracking_shift_of_another_device_fails():
    tracking = study("trim_tracking")
    cell = (STUDIES.parent / "cells" / "neuron.spice").read_text()
    with pytest.raises(ValueError, match="not 'M6'"):
        tracking.shifted(cell, 0.8, "M6")


def test_trim_tracking_shift_of_a_cell_without_m4_fails():
    tracking = study("trim_tracking")
    cell = (STUDIES.parent / "cells" / "neuron.spice").read_text().replace("XM4_", "XM9_")
    with pytest.raises(ValueError, match="no finger of M4"):
        tracking.shifted(cell, 0.8)


def test_trim_tracking_drift_is_taken_against_the_unshifted_cell():
    tracking = study("trim_tracking")
    results = {}
    for shift in tracking.SHIFTS_MV:
        centres = (-5.0, -1.0, 5.0) if shift == 1.6 else (-3.0, -1.0, 2.0)
        for temp, centre in zip(tracking.TEMPS, centres):
            results["body", "tt", shift, temp] = {"centre_offset_mv": [centre], "centre_code8_mv": [-1.0 - 25 * shift],
                                                  "centre_code": [8.0]}
    rows = {row[0]: row for row in tracking.tracking(results, "body", "tt")}
    # the shifted cell drifts by -4 and +6 mV, the unshifted one by -2 and +3 mV, against an added offset of -40 mV
    assert rows[1.6][4] == [-2.0, 3.0] and rows[0.0][4] == [0.0, 0.0]
    assert rows[1.6][5] == pytest.approx([5.0, -7.5]) and rows[0.0][5] == [None, None]


def test_body_trim_deck_holds_each_unit_with_each_well_and_the_copies_of_m3():
    trim = study("body_trim")
    m3 = {"model": "pfet", "w": 4, "l": 0.7, "fingers": 4}
    text = trim.deck(m3, [(0.42, 4.0), (1.0, 4.0)])
    lines = text.splitlines()
    assert "xu0vdd u0vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4.0" in lines
    assert "xu1fbb u1fbb pg vdd fbb sky130_fd_pr__pfet_01v8_lvt w=1.0 l=4.0" in lines
    assert sum(line.startswith(("xm3_", "xc0_", "xc1_")) for line in lines) == 12
    assert "vlow pglow pg -1m" in lines


@pytest.mark.parametrize("words", [["0.42"], ["0.42/x"], ["w/4"]])
def test_body_trim_unit_that_is_not_a_width_over_a_length_fails(words):
    trim = study("body_trim")
    with pytest.raises(SystemExit, match="is not W/L"):
        trim.parse_units(words)


def test_body_trim_tracking_is_the_step_over_gm_relative_to_27_c():
    trim = study("body_trim")

    def figures(low, high, gm):
        return {"unit0_vdd_na": [low], "unit0_fbb_na": [high], "gm3_na_per_mv": [gm]}
    # steps of 10, 12.5 and 12.5 mV over gm of 10, 10 and 10 nA/mV: ratios 1.0, 1.25 and 1.25, so 0.8, 1 and 1
    # of the ratio at 27 C
    results = {("tt", -40): figures(2.0, 10.0, 10.0), ("tt", 27): figures(2.0, 12.0, 10.0),
               ("tt", 85): figures(0.0, 10.0, 10.0)}
    assert trim.step_mv(results["tt", 27], 0) == pytest.approx(12.5)
    assert trim.tracking(results, "tt", 0) == pytest.approx({-40: 0.8, 27: 1.0, 85: 1.0})
    # the cold and the hot figures swapped swap the ratios
    swapped = {("tt", -40): results["tt", 85], ("tt", 27): results["tt", 27], ("tt", 85): results["tt", -40]}
    assert trim.tracking(swapped, "tt", 0) == pytest.approx({-40: 1.0, 27: 1.0, 85: 0.8})
    with pytest.raises(ValueError, match="no run at ss, 27 C"):
        trim.tracking(results, "ss", 0)


def test_budget_reads_the_kits_threshold_coefficients_and_fails_without_them():
    budget = study("mismatch_budget")
    text = "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT\n"
    assert budget.pelgrom_mv(text, "nfet") == pytest.approx(5.456)
    with pytest.raises(ValueError, match="no sw_mm_vth0 for pfet_01v8_lvt"):
        budget.pelgrom_mv(text, "pfet")


def test_budget_device_sigma_worked_by_hand():
    budget = study("mismatch_budget")
    # four fingers of 5/0.35 um of nfet_01v8_lvt: 5.456 mV um over sqrt(7 um2) is 2.062 mV
    assert budget.device_sigma_mv(5.456, 5, 0.35, 4) == pytest.approx(2.0622, abs=1e-4)
    # four times the fingers halve it
    assert budget.device_sigma_mv(5.456, 5, 0.35, 16) == pytest.approx(1.0311, abs=1e-4)
    with pytest.raises(ValueError, match="has no area"):
        budget.device_sigma_mv(5.456, 5, 0.35, 0)


def test_budget_offset_source_moves_every_finger_of_one_device_only():
    budget = study("mismatch_budget")
    cell = budget.netlist.render_cell("neuron")
    text = budget.offset_cell(cell, "M4")
    fingers = [line for line in text.splitlines() if line.startswith("XM4_")]
    assert len(fingers) == budget.netlist.read_sizes(
        budget.netlist.project_root() / "cells" / "neuron.toml")["device"]["M4"]["fingers"]
    assert all(line.split()[2] == "OS_M4" for line in fingers)
    assert "VOS_M4 OS_M4 NG dc {dvt}" in text.splitlines()
    assert text.splitlines().index("VOS_M4 OS_M4 NG dc {dvt}") == text.splitlines().index(fingers[-1]) + 1
    assert all(line.split()[2] == "NG" for line in text.splitlines() if line.startswith("XM6_"))
    assert len(text.splitlines()) == len(cell.splitlines()) + 1


def test_budget_offset_of_a_device_the_cell_lacks_fails():
    budget = study("mismatch_budget")
    with pytest.raises(ValueError, match="no finger of M99"):
        budget.offset_cell(budget.netlist.render_cell("neuron"), "M99")


def test_budget_offset_of_a_device_with_two_gate_nets_fails():
    budget = study("mismatch_budget")
    cell = (".subckt t A B\nXM1_1 A G1 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n"
            "XM1_2 A G2 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ends\n")
    with pytest.raises(ValueError, match="gates on G1, G2, not on one net"):
        budget.offset_cell(cell, "M1")


def test_budget_cell_without_transistors_fails():
    budget = study("mismatch_budget")
    with pytest.raises(ValueError, match="no transistor"):
        budget.devices_of(".subckt t A B\nR1 A B 1k\n.ends\n")


def budget_runs(centre_n, centre_p, slope_n, slope_p, recentred=0.0):
    return {"centre_n_mv": [centre_n], "centre_p_mv": [centre_p], "slope_n_v_per_ua": [slope_n],
            "slope_p_v_per_ua": [slope_p], "recentred_n_mv": [recentred], "recentred_p_mv": [-recentred]}


def budget_nominal(slope, code7, code9):
    return {"slope_z_v_per_ua": [slope], "centre_code7_mv": [code7], "centre_code9_mv": [code9]}


def test_budget_shares_worked_by_hand():
    budget = study("mismatch_budget")
    # +-1 mV moves the centre +-25 mV at 27 C and +-30 mV at -40 C, where the step is 1.1 times that at 27 C:
    # the drift is (30 - 25 x 1.1) x sigma = 2.5 x 2 mV; the slope moves 0.02 V/uA over 2 mV about 1.25 V/uA,
    # 0.8 percent a mV, 1.6 percent for a sigma of 2 mV
    figures = {-40: budget_runs(30, -30, 1.26, 1.24), 27: budget_runs(25, -25, 1.26, 1.24),
               85: budget_runs(25, -25, 1.26, 1.24)}
    nominal = {-40: budget_nominal(1.25, -11, 11), 27: budget_nominal(1.25, -10, 10),
               85: budget_nominal(1.25, -10, 10)}
    shares = budget.shares(figures, nominal, 2.0)
    assert shares[27]["centre_per_mv"] == pytest.approx(-25)
    assert shares[27]["centre_mv"] == pytest.approx(50)
    assert shares[-40]["drift_mv"] == pytest.approx(5)
    assert shares[85]["drift_mv"] == pytest.approx(0)
    assert shares[27]["slope_pct"] == pytest.approx(1.6)


@pytest.mark.parametrize("recentred, fails", [(1.0, False), (1.001, True)])
def test_budget_slope_read_off_half_supply_fails(recentred, fails):
    budget = study("mismatch_budget")
    figures = {temp: budget_runs(25, -25, 1.26, 1.24, recentred if temp == 85 else 0.0) for temp in budget.TEMPS}
    nominal = {temp: budget_nominal(1.25, -10, 10) for temp in budget.TEMPS}
    if fails:
        with pytest.raises(ValueError, match="at 85 C the output crosses"):
            budget.shares(figures, nominal, 2.0)
    else:
        assert budget.shares(figures, nominal, 2.0)[85]["centre_mv"] == pytest.approx(50)


def test_budget_shares_without_a_temperature_fail():
    budget = study("mismatch_budget")
    figures = {27: budget_runs(25, -25, 1.26, 1.24)}
    with pytest.raises(ValueError, match="needs runs at"):
        budget.shares(figures, {27: budget_nominal(1.25, -10, 10)}, 2.0)


@pytest.mark.parametrize("code7, code9", [(10.0, -10.0), (0.0, 0.0)])
def test_budget_step_that_is_not_positive_fails(code7, code9):
    budget = study("mismatch_budget")
    with pytest.raises(ValueError, match="not a positive step"):
        budget.step_mv(budget_nominal(1.25, code7, code9))


@pytest.mark.parametrize("figures", [{}, {"centre_code7_mv": [1.0, 2.0], "centre_code9_mv": [3.0]}])
def test_budget_figure_missing_or_repeated_fails(figures):
    budget = study("mismatch_budget")
    with pytest.raises(ValueError, match="not once"):
        budget.step_mv(figures)


@pytest.mark.parametrize("text", ["M4:fingers", "M4=16", "m4:fingers=16", "M4:nf=16", "M4:w=x"])
def test_budget_garbled_change_fails(text):
    budget = study("mismatch_budget")
    with pytest.raises(SystemExit, match="is not DEV:FIELD=VALUE"):
        budget.parse_change(text)


def sizing_limits():
    sizing = study("mismatch_sizing")
    return sizing.row_limits(sizing.runner.read_rows())


def test_sizing_counts_values_just_past_each_limit_and_not_those_on_it():
    sizing = study("mismatch_sizing")
    limits = sizing_limits()
    assert limits["slope_mc"] == limits["slope"] == (1.125, 1.375)
    assert sizing.outside([1.125, 1.375], *limits["slope_mc"]) == 0
    assert sizing.outside([1.1249, 1.3751, 1.25], *limits["slope_mc"]) == 2
    assert sizing.outside([-10.0, 10.0, -10.01, 10.01], *limits["centre_mc"]) == 2
    assert sizing.outside([2.0, 2.001], *limits["supply_current"]) == 1
    assert sizing.outside([2.0, 2.001], *limits["settling"]) == 1


@pytest.mark.parametrize("values", [[], [1.25, float("nan")]])
def test_sizing_count_of_no_values_or_a_garbled_one_fails(values):
    sizing = study("mismatch_sizing")
    with pytest.raises(ValueError):
        sizing.outside(values, *sizing_limits()["slope"])


@pytest.mark.parametrize("change, message", [
    (lambda rows: [row for row in rows if row["name"] != "settling"], "0 rows named settling"),
    (lambda rows: [dict(row, figure="trimmed.worst_dev_mv") if row["name"] == "slope_mc" else row for row in rows],
     "row slope_mc reads"),
    (lambda rows: [{key: value for key, value in row.items() if key != "max"} if row["name"] == "centre" else row
                   for row in rows], "row centre lacks"),
])
def test_sizing_limits_of_a_missing_or_garbled_row_fail(change, message):
    sizing = study("mismatch_sizing")
    with pytest.raises(ValueError, match=message):
        sizing.row_limits(change(sizing.runner.read_rows()))


def test_sizing_spread_worked_by_hand_and_too_few_values_fail():
    sizing = study("mismatch_sizing")
    mean, deviation, least, greatest = sizing.spread([1.2, 1.3])
    assert mean == pytest.approx(1.25)
    assert deviation == pytest.approx(100 * 0.070711 / 1.25, abs=1e-3)
    assert (least, greatest) == (1.2, 1.3)
    with pytest.raises(ValueError, match="give no spread"):
        sizing.spread([1.25])


@pytest.mark.parametrize("first, second", [(1.2, 1.3), (1.3, 1.2)])
def test_sizing_worst_picks_least_and_greatest_in_either_order(first, second):
    sizing = study("mismatch_sizing")
    points = {("ss", -40.0): {"slope": first}, ("fs", 85.0): {"slope": second}}
    least, greatest = sizing.worst(points, "slope", min), sizing.worst(points, "slope", max)
    assert least[0] == 1.2 and greatest[0] == 1.3
    assert {least[1], greatest[1]} == {"ss", "fs"}
    with pytest.raises(ValueError, match="no point reads"):
        sizing.worst({}, "slope", min)


def test_sizing_attempts_are_whole_and_the_chosen_one_is_the_cell_before_the_slope_repair():
    sizing = study("mismatch_sizing")
    devices = sizing.netlist.read_sizes(sizing.netlist.project_root() / "cells" / "neuron.toml")["device"]
    before = study("slope_spread").SIZINGS["before"]
    devices = dict(devices, **{device: dict(devices[device], **fields) for device, fields in before.items()})
    for name, changes in sizing.SIZINGS.items():
        assert set(changes) == {"M4", "M6", "M6B", "MAT", "MBT", "M1B", "M3", "M5"}, name
        assert changes["M4"] == changes["M6"] == changes["M6B"] and changes["M3"] == changes["M5"], name
    chosen = sizing.applied(sizing.SIZINGS["chosen"])
    assert set(chosen) == set(sizing.SIZINGS["chosen"]) - {"M1B"}
    assert all(devices[device]["fingers"] == fields["fingers"] for device, fields in chosen.items())


def test_bend_ideal_worked_by_hand():
    bend = study("bend")
    assert bend.ideal(0.0, 1.0) == pytest.approx(0.5)
    # logistic(1) = 0.7310586 and logistic(-5) = 0.0066929
    assert bend.ideal(0.2, 1.0) == pytest.approx(0.7310586, abs=1e-7)
    assert bend.ideal(-1.0, 0.9) == pytest.approx(0.9 * 0.0066929, abs=1e-7)


@pytest.mark.parametrize("first, second", [(0.030, -0.040), (-0.040, 0.030)])
def test_bend_worst_error_takes_the_greatest_magnitude_in_either_order(first, second):
    bend = study("bend")
    inputs = [-0.2, 0.0, 0.2]
    outs = [bend.ideal(-0.2, 1.0) + first, 0.5, bend.ideal(0.2, 1.0) + second]
    curve = {"input_ua": inputs, "out_v": outs}
    worst, where = bend.worst_error(curve, 1.0)
    assert worst == pytest.approx(-40.0)
    assert where == (0.2 if second == -0.040 else -0.2)


def test_bend_worst_error_on_a_tie_takes_the_first_point():
    bend = study("bend")
    curve = {"input_ua": [-0.2, 0.2], "out_v": [bend.ideal(-0.2, 1.0) - 0.01, bend.ideal(0.2, 1.0) + 0.01]}
    assert bend.worst_error(curve, 1.0) == (pytest.approx(-10.0), -0.2)


def test_bend_error_off_the_grid_or_of_an_empty_curve_fails():
    bend = study("bend")
    curve = {"input_ua": [-0.2, 0.0, 0.2], "out_v": [0.27, 0.5, 0.73]}
    assert bend.error_at(curve, 1.0, 0.0) == pytest.approx(0.0)
    with pytest.raises(ValueError, match="no single point at 0.1 uA"):
        bend.error_at(curve, 1.0, 0.1)
    with pytest.raises(ValueError, match="differ in number or are empty"):
        bend.errors({"input_ua": [], "out_v": []}, 1.0)
    with pytest.raises(ValueError, match="differ in number or are empty"):
        bend.errors({"input_ua": [0.0, 0.1], "out_v": [0.5]}, 1.0)


def test_bend_premise_takes_out_each_follower_finger_and_nothing_else():
    premise = study("bend_premise")
    cell = "XM1_1 VSS VB1 IN VDD p\nXM1D_1 VB1 VB1 Y1 VDD p\nXM2_1 VDD VB2 IN VSS n\nXM2_2 VDD VB2 IN VSS n\nXM3_1 IN PG VDD VDD p\n"
    assert premise.without_followers(cell) == "XM1D_1 VB1 VB1 Y1 VDD p\nXM3_1 IN PG VDD VDD p\n"
    with pytest.raises(ValueError, match="lacks a follower"):
        premise.without_followers("XM1_1 VSS VB1 IN VDD p\nXM3_1 IN PG VDD VDD p\n")


def test_bend_premise_need_of_a_linear_cell_worked_by_hand(tmp_path):
    premise = study("bend_premise")
    # a cell that is a 1.25 Mohm resistor to VDD/2 puts (0.5 - V)/1.25 uA into IN
    path = tmp_path / "sweep.txt"
    path.write_text("".join(f"{0.005 * k:.6e} {(0.5 - 0.005 * k) / 1.25:.6e}\n" for k in range(201)))
    points = premise.read_sweep(path)
    need = premise.needed(points, 1.0)
    # at -0.3 uA the logistic is at 0.182426 V, where the cell gives 0.254059 uA: the followers must give 0.045941 uA
    assert need[-0.3] == pytest.approx(0.045941, abs=2e-6)
    # and at +0.3 uA the upper follower must take the same
    assert need[0.3] == pytest.approx(-0.045941, abs=2e-6)


@pytest.mark.parametrize("text, message", [
    ("0.0 1.0\n0.5 0.0\n", "holds 2 points"),
    ("".join(f"{0.1 * k} {k}\n" for k in range(11)) + "garbled\n", "not two numbers"),
])
def test_bend_premise_sweep_short_or_garbled_fails(text, message, tmp_path):
    premise = study("bend_premise")
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(RuntimeError, match=message):
        premise.read_sweep(path)


def test_bend_premise_voltage_outside_the_sweep_fails():
    premise = study("bend_premise")
    points = [(0.1 * k, 1.0 - 0.1 * k) for k in range(11)]
    assert premise.cell_current(points, 0.25) == pytest.approx(0.75)
    with pytest.raises(ValueError, match="outside the sweep"):
        premise.cell_current(points, 1.05)
    with pytest.raises(ValueError, match="outside the sweep"):
        premise.cell_current(points, 0.0)


def test_bend_taps_rewires_every_chain_device_and_fails_without_one():
    taps = study("bend_taps")
    chain = ("XM1_1", "XM2_1", "XM1D_1", "XM2D_1", "XM1S_1", "XM2S_1", "XM1B_1", "XM2B_1")
    cell = (".subckt neuron VDD VSS IN OUT IBIAS MID FBB C0 C1 C2 C3\n" + "".join(f"{name} a b c d m\n" for name in chain)
            + "XM3_1 IN PG VDD VDD p\n.ends\n")
    rewired = taps.tapped(cell, 20, 8, (0.42, 1.0), (1.0, 0.35))
    assert "XM1S_1" not in rewired and "XM2S_1" not in rewired
    assert "XM2D_1 VB2 VB2 X2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20" in rewired
    assert "XM1D_1 VB1 VB1 Y1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8" in rewired
    assert "vq1 X2 VSS {0.25*vdd}" in rewired and "XM3_1 IN PG VDD VDD p" in rewired
    assert rewired.startswith(".subckt neuron VDD VSS IN OUT IBIAS MID FBB Q1 Q3 C0 C1 C2 C3\n")
    with pytest.raises(ValueError, match="lacks the port line"):
        taps.tapped(cell.replace(" FBB C0", " FBB Q1 Q3 C0"), 20, 8, (0.42, 1.0), (1.0, 0.35))
    with pytest.raises(ValueError, match="lacks the chain devices"):
        taps.tapped(cell.replace("XM2S_1 a b c d m\n", ""), 20, 8, (0.42, 1.0), (1.0, 0.35))


def test_bend_region_errors_take_least_and_greatest_and_fail_on_an_empty_region():
    bend = study("bend")
    inputs = [round(-1 + 0.01 * k, 2) for k in range(201)]
    offsets = {-0.7: 0.012, -0.61: -0.003, -0.3: -0.020, 0.0: 0.004, 0.3: 0.007, 0.9: -0.015}
    curve = {"input_ua": inputs, "out_v": [bend.ideal(value, 1.0) + offsets.get(value, 0.0) for value in inputs]}
    found = bend.region_errors(curve, 1.0)
    assert found["outer low"] == (pytest.approx(-3.0), pytest.approx(12.0))
    assert found["knee low"] == (pytest.approx(-20.0), pytest.approx(0.0, abs=1e-9))
    assert found["linear"] == (pytest.approx(0.0, abs=1e-9), pytest.approx(4.0))
    assert found["knee high"] == (pytest.approx(0.0, abs=1e-9), pytest.approx(7.0))
    assert found["outer high"] == (pytest.approx(-15.0), pytest.approx(0.0, abs=1e-9))
    with pytest.raises(ValueError, match="no point in the region outer low"):
        bend.region_errors({"input_ua": inputs[50:], "out_v": curve["out_v"][50:]}, 1.0)


def test_bend_rows_name_their_variant_at_every_point():
    bend = study("bend")
    inputs = [round(-1 + 0.01 * k, 2) for k in range(201)]
    curve = {"input_ua": inputs, "out_v": [bend.ideal(value, 1.0) for value in inputs]}
    figures = {"curve": curve, "worst_dev_mv": 0.0, "slope_v_per_ua": 1.25}
    result = {"tt": {"codes": (16, 8), "rail": 1.0, "points": {-40.0: figures, 85.0: figures}}}
    rows = list(bend.table_rows("chosen", result))
    assert [row["variant"] for row in rows] == ["chosen", "chosen"]


def test_bend_column_puts_copies_on_the_cells_own_taps():
    col = study("bend_column")
    cell = col.PORTS + "\nXM2D_1 VB2 VB2 Q1 VSS n\n.ends neuron\n"
    text = col.column(cell, 3)
    assert text.count(".subckt neuron_copy VDD VSS IN OUT IBIAS MID FBB Q1 Q3 C0 C1 C2 C3") == 1
    assert text.count(".ends neuron_copy\n") == 1 and text.count(".ends neuron\n") == 1
    assert "xcopy2 VDD VSS INC2 OUTC2 IBC2 MID FBB Q1 Q3 C0 C1 C2 C3 neuron_copy" in text
    assert "xcopy3" not in text and text.count("bcopy") == 2
    assert col.column(cell, 1) == cell


@pytest.mark.parametrize("cell, neurons, message", [
    (".subckt neuron VDD VSS IN OUT IBIAS MID FBB C0 C1 C2 C3\n.ends\n", 2, "not one neuron subcircuit"),
    (".subckt neuron VDD VSS IN OUT IBIAS MID FBB Q1 Q3 C0 C1 C2 C3\n.ends\n", 0, "at least one neuron"),
])
def test_bend_column_of_another_cell_or_no_neuron_fails(cell, neurons, message):
    col = study("bend_column")
    with pytest.raises(ValueError, match=message):
        col.column(cell, neurons)


def test_loop_wiring_puts_a_capacitor_on_each_net_before_the_end():
    module = study("loop_wiring")
    from pastrimsizer import netlist
    cell = netlist.render_cell("neuron", opened=True)
    wired = module.with_wiring(cell, {"DA1": 11.6, "NG": 250.2})
    added = [line for line in wired.splitlines() if line.startswith("Cwire_")]
    assert added == ["Cwire_DA1 DA1 VSS 11.6f", "Cwire_NG NG VSS 250.2f"]
    assert wired.index("Cwire_NG") < wired.index(".ends neuron_loop")
    assert wired.replace("Cwire_DA1 DA1 VSS 11.6f\nCwire_NG NG VSS 250.2f\n", "") == cell


@pytest.mark.parametrize("wiring, cut, message", [
    ({"NOWHERE": 1.0}, False, "no net NOWHERE"),
    ({"DA1": 1.0}, True, "no single .ends neuron_loop"),
])
def test_loop_wiring_of_an_unknown_net_or_a_cell_without_its_end_fails(wiring, cut, message):
    module = study("loop_wiring")
    from pastrimsizer import netlist
    cell = netlist.render_cell("neuron", opened=True)
    if cut:
        cell = cell.replace(".ends neuron_loop", "")
    with pytest.raises(ValueError, match=message):
        module.with_wiring(cell, wiring)


def test_loop_wiring_sets_the_leg_and_fails_without_the_stand_in_line():
    module = study("loop_wiring")
    from pastrimsizer import netlist
    bench = netlist.render_bench("loop")
    assert ".param ibias_cap = 0f" in module.with_leg(bench, 0)
    assert module.LEG not in module.with_leg(bench, 0)
    with pytest.raises(ValueError, match="no single line"):
        module.with_leg(bench.replace(module.LEG, ""), 0)


@pytest.mark.parametrize("word, farads", [("0.11364p", 0.11364e-12), ("41.3975f", 41.3975e-15), ("500a", 5e-16)])
def test_leg_wire_reads_capacitances_with_their_units(word, farads):
    assert study("leg_wire").farads(word) == pytest.approx(farads)


@pytest.mark.parametrize("word", ["0.1", "0.1u", "bigf", ""])
def test_leg_wire_capacitance_without_a_known_unit_fails(word):
    with pytest.raises(ValueError):
        study("leg_wire").farads(word)


def test_leg_wire_sums_the_capacitors_of_one_line_by_hand():
    netlist_text = "\n".join(["* bus", "C0 L4 L3 0.1p", "C1 L5 L4 0.2p", "C2 L3 L2 0.4p", "C3 L4 VSUBS 5f",
                              "R0 L4 L3 1"])
    assert study("leg_wire").line_capacitance(netlist_text, "L4") == pytest.approx(0.305e-12)


@pytest.mark.parametrize("text, message", [("C0 L3 L2 0.1p", "no capacitor on L4"), ("C0 L4 L3", "has no value")])
def test_leg_wire_line_missing_or_a_capacitor_without_value_fails(text, message):
    with pytest.raises(ValueError, match=message):
        study("leg_wire").line_capacitance(text, "L4")


@pytest.mark.parametrize("name, count", [("before", 16), ("thirty-two", 32), ("tails kept", 32),
                                         ("tails widened", 32), ("x4, tails widened", 64), ("x4, CNG doubled", 64),
                                         ("built", 64)])
def test_slope_spread_sizings_render_their_fingers(name, count):
    spread = study("slope_spread")
    cell = spread.netlist.render_cell("neuron", changes=spread.SIZINGS[name])
    for device in ("M4", "M6", "M6B"):
        assert f"X{device}_{count} " in cell
        assert f"X{device}_{count + 1} " not in cell


def test_slope_spread_refuses_a_single_sample():
    with pytest.raises(SystemExit, match="--samples must be 2 or more"):
        study("slope_spread").main(["--samples", "1"])
