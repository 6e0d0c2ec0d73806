"""Benchmark: the 5 corners x 3 temperatures of `sweep neuron`, once as the command runs them (one ngspice process a
corner, the codes searched at 27 C and then the three temperatures stepped with option temp) and once as one ngspice
process a point on the same deck (each process searches the codes at 27 C and measures one temperature), on the same
number of workers. It prints the wall time and the CPU seconds of each, their ratios, and the greatest difference
of each figure between the two.

Run: .venv/bin/python studies/sweep_speed.py [--jobs N]  (about 10 CPU-minutes)
"""

import argparse
import functools
import pathlib
import resource
import sys
import tempfile
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pastrimsizer import runner, sweep  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(function):
    wall, cpu = time.perf_counter(), children_cpu()
    result = function()
    return result, time.perf_counter() - wall, children_cpu() - cpu


def per_point(folder, netlists, jobs):
    corners = runner.read_corners()
    decks = [((corner, temp), functools.partial(sweep.run_corner, corner, corners[corner], [temp],
                                                folder / f"{corner}_{temp:g}", netlists))
             for corner in CORNERS for temp in sweep.TEMPS]
    return runner.run_corners(decks, jobs)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    jobs = parser.parse_args().jobs
    netlists = runner.cell_netlists()
    with tempfile.TemporaryDirectory() as scratch:
        folder = pathlib.Path(scratch)
        swept, sweep_wall, sweep_cpu = timed(
            lambda: sweep.run_all(CORNERS, sweep.TEMPS, folder / "sweep", netlists, jobs=jobs))
        single, point_wall, point_cpu = timed(lambda: per_point(folder / "points", netlists, jobs))
    print(f"workers: {jobs}")
    print(f"sweep, one process a corner:  {len(CORNERS)} runs, {sweep_wall:7.1f} s wall, {sweep_cpu:7.1f} CPU-s")
    print(f"one process a point:          {len(single)} runs, {point_wall:7.1f} s wall, {point_cpu:7.1f} CPU-s")
    print(f"ratio, sweep to per point:    wall {sweep_wall / point_wall:.3f}, CPU {sweep_cpu / point_cpu:.3f}")
    for name in sweep.TRIMMED + sweep.STEP:
        difference = 0.0
        for (corner, temp), result in single.items():
            one, other = swept[corner]["points"][temp][name], result["points"][temp][name]
            pairs = zip(one, other) if isinstance(one, list) else [(one, other)]
            difference = max([difference] + [abs(a - b) for a, b in pairs])
        print(f"greatest difference of {name}: {difference:.3g}")
    codes = sum(swept[corner]["codes"] != result["codes"] for (corner, _), result in single.items())
    print(f"points whose codes differ: {codes}")


if __name__ == "__main__":
    main()
