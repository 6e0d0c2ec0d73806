"""Study: the damping of the programming loops, from a step of 2 percent in IBIAS at 5 us with the code found at
27 C, at the 15 points. It prints the last time after the step at which OUT stood more than 0.2 mV from its value
40 us later, and the largest excursion. Run on the schematic and on the netlist that signoff extracted:
    .venv/bin/python studies/loop_kick.py cells/neuron.spice
    .venv/bin/python studies/loop_kick.py build/signoff/activation/netlists/neuron.spice
(about two minutes each on two cores)
"""

import concurrent.futures
import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pastrimsizer import netlist, spice  # noqa: E402

# the trimmed bench holds biasref beside the neuron
BIASREF = (pathlib.Path(__file__).resolve().parent.parent / "cells" / "biasref.spice").read_text()

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 85)
SOURCE = "/300.15)*min(1"
FIGURES = "* figures at the run's own temperature"


def kick_deck(bench_text):
    """The trimmed bench with IBIAS stepped up by 2 percent at 5 us, its figures replaced by the step's."""
    if bench_text.count(SOURCE) != 1 or bench_text.count(FIGURES) != 1:
        raise ValueError("the trimmed bench does not hold its stand-in and its figures exactly once")
    text = bench_text.replace(SOURCE, "/300.15)*(1 + 0.02*(time > 5u ? 1 : 0))*min(1")
    return text[:text.index(FIGURES)] + "\n".join([
        "tran 10n 45u 0 20n",
        "let last = length(time) - 1",
        "let away = abs(v(out) - v(out)[last]) gt 0.2m",
        "let settle = 1e6*vecmax(away*time) - 5",
        "let peak = 1000*vecmax(abs(v(out) - v(out)[last])*(time gt 5u))",
        "echo kick_settle_us = $&settle",
        "echo kick_peak_mv = $&peak",
        ".endc", ".end"]) + "\n"


def main(cell_path):
    cell = pathlib.Path(cell_path).read_text() + BIASREF
    deck = kick_deck(netlist.render_bench("trimmed"))
    points = [(process, temp) for process in PROCESSES for temp in TEMPS]
    with tempfile.TemporaryDirectory() as scratch, concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {point: pool.submit(spice.run_deck, deck, cell, pathlib.Path(scratch) / f"{point[0]}{point[1]}", *point)
                for point in points}
        print(f"{cell_path}: IBIAS up 2 percent at 5 us; last 0.2 mV excursion of OUT (us), largest excursion (mV)")
        for point in points:
            figures = runs[point].result()
            print(f"{point[0]} {point[1]:4d} C {figures['kick_settle_us'][0]:7.2f} {figures['kick_peak_mv'][0]:7.2f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: studies/loop_kick.py NETLIST")
    sys.exit(main(sys.argv[1]))
