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
    assert len(cell.splitlines()) - len(text.splitlines()) == 20
    assert not any(line.startswith(("XMSY_", "XMSX_", "XMF_", "XMSN_", "XMATS_", "XMBTS_")) for line in text.splitlines())
    # the tails that the boost stands beside, and the other devices named MS..., stay
    assert "XMAT_1 " in text and "XMBT_1 " in text


def test_without_aid_on_a_cell_that_lacks_a_finger_fails():
    aid = study("startup_aid")
    cell = aid.netlist.render_cell("neuron").replace("XMBTS_8 ", "XMBTZ_8 ")
    with pytest.raises(ValueError, match="took 19 lines of the aid out of the cell, and its devices have 20 fingers"):
        aid.without_aid(cell, aid_sizes())


def test_currents_deck_replaces_the_control_section():
    aid = study("startup_aid")
    text = aid.currents_deck(aid.netlist.render_bench("trimmed"))
    assert text.count(".control") == 1 and "\nop\n" in text and "dc vcode" not in text
    assert "echo boost_pa = $&boost" in text


@pytest.mark.parametrize("bench", ["* no control here\n", ".control\nop\n.endc\n.control\n.endc\n"])
def test_currents_deck_without_one_control_section_fails(bench):
    aid = study("startup_aid")
    with pytest.raises(ValueError, match="exactly one .control section"):
        aid.currents_deck(bench)
