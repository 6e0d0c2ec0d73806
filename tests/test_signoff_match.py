"""One ngspice behaviour (design review, finding G5): a bench run through signoff and through the tool at one corner
and one mismatch sample gives the same figures, and the same run without ngbehavior=hsa does not."""
import csv
import shutil
import subprocess

import pytest

from pastrimsizer import netlist, spice

ROWS = {"centre_mc": "centre_offset_mv", "slope_mc": "slope_v_per_ua", "worst_deviation_mc": "worst_dev_mv"}
SAMPLE = 2


@pytest.fixture(scope="module")
def through_signoff(tmp_path_factory):
    """The trimmed bench on the schematic at tt, 27 C, from signoff's own values table."""
    assert shutil.which("signoff"), "signoff is not on the PATH"
    out = tmp_path_factory.mktemp("signoff")
    command = ["signoff", "sim", "signoff/activation.toml", "trimmed", "--corner", "tt", "--schematic",
               "--samples", str(SAMPLE), "--at", "temp=27", "--out", str(out), "-j", "3"]
    result = subprocess.run(command, cwd=netlist.project_root(), capture_output=True, text=True)
    # sim exits 1 when a row misses, as the mismatch rows do; a run that could not be read leaves no table
    assert result.returncode in (0, 1), result.stdout + result.stderr
    assert "Not a sign-off" in result.stdout, result.stdout + result.stderr
    values = {}
    with open(out / "spec" / "values.csv", newline="") as table:
        for row in csv.DictReader(table):
            if row["where"] == f"tt temp=27.0 sample {SAMPLE}" and row["row"] in ROWS:
                values[ROWS[row["row"]]] = float(row["value"])
    assert sorted(values) == sorted(ROWS.values()), values
    return values


def through_the_tool(folder):
    cells = [netlist.project_root() / "cells" / f"{cell}.spice" for cell in ("neuron", "biasref")]
    figures = spice.run_bench("trimmed", cells, folder, "tt", 27, mismatch=True, seed=SAMPLE)
    return {name: figures[name][0] for name in ROWS.values()}


def test_the_tool_and_signoff_read_one_sample_alike(through_signoff, tmp_path):
    tool = through_the_tool(tmp_path)
    for name, value in through_signoff.items():
        assert tool[name] == pytest.approx(value, rel=1e-4, abs=1e-3), name


def test_without_the_behaviour_the_sample_reads_otherwise(through_signoff, tmp_path, monkeypatch):
    # the same deck and seed, with the tool's run folder lacking only set ngbehavior=hsa
    assert "set ngbehavior=hsa\n" in spice.SETTINGS
    monkeypatch.setattr(spice, "SETTINGS", spice.SETTINGS.replace("set ngbehavior=hsa\n", ""))
    tool = through_the_tool(tmp_path)
    assert tool["centre_offset_mv"] != pytest.approx(through_signoff["centre_offset_mv"], abs=1.0)


def test_signoff_configuration_sets_the_behaviour():
    text = (netlist.project_root() / "signoff" / "activation.toml").read_text()
    configuration = netlist.read_toml(netlist.project_root() / "signoff" / "activation.toml")
    assert "set ngbehavior=hsa" in configuration["spice"]["init"], text
