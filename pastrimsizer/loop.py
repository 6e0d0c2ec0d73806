"""The loop-gain bench of the neuron's two programming loops at every corner and temperature.

The bench (benches/loop.sp) opens one loop at a time at its amplifier's output. It runs on the
cell variant neuron_loop, rendered from the neuron's template with both amplifier outputs brought
out, so it runs on the schematic only and not in signoff, which judges the cell itself.
"""

import functools
import pathlib
import sys

from pastrimsizer import netlist, runner, spice

TEMPERATURES = (-40, 27, 85)
POINTS = tuple((process, temp) for process in spice.PROCESSES for temp in TEMPERATURES)
FIGURES = ("pm_a_deg", "pm_b_deg", "gain_a_db", "gain_b_db", "crossover_a_hz", "crossover_b_hz",
           "pg_margin_v", "ng_margin_v")
# the figures of which the table names the least value and where it was read
LEAST = ("pm_a_deg", "pm_b_deg", "gain_b_db", "pg_margin_v", "ng_margin_v")
# the design's own floors, not rows of the specification: 45 degrees of phase margin in each loop
# (design review, finding G1), 40 dB of DC loop gain in B (finding G4) and 50 mV between each gate and
# its rail (finding F3); the command fails when the least value of a figure lies below its floor
FLOORS = {"pm_a_deg": 45.0, "pm_b_deg": 45.0, "gain_b_db": 40.0, "pg_margin_v": 0.05, "ng_margin_v": 0.05}


def figures_of(printed, where):
    """One value of every figure of the bench, or ValueError naming what is missing or repeated."""
    absent = [name for name in FIGURES if name not in printed]
    if absent:
        raise ValueError(f"{where}: the loop bench printed no {', '.join(absent)}")
    repeated = [name for name in FIGURES if len(printed[name]) != 1]
    if repeated:
        raise ValueError(f"{where}: the loop bench printed {', '.join(repeated)} more than once")
    return {name: printed[name][0] for name in FIGURES}


def run_point(cell_path, folder, process, temp):
    printed = spice.run_bench("loop", [cell_path], folder, process=process, temp=temp)
    return figures_of(printed, f"{process}, {temp} C")


def least(results, figure):
    """The point and value where a figure is least; the first such point on a tie."""
    point = min(results, key=lambda key: results[key][figure])
    return point, results[point][figure]


def misses(results):
    """One line for each figure whose least value lies below its floor."""
    lines = []
    for figure, floor in FLOORS.items():
        (process, temp), value = least(results, figure)
        if value < floor:
            lines.append(f"{figure} = {value:.4g} at {process}, {temp} C is below the floor {floor:g}")
    return lines


def table(results):
    lines = ["point     " + " ".join(f"{name:>15}" for name in FIGURES)]
    for (process, temp), figures in results.items():
        lines.append(f"{process} {temp:>4} C " + " ".join(f"{figures[name]:15.4g}" for name in FIGURES))
    for figure in LEAST:
        (process, temp), value = least(results, figure)
        lines.append(f"least {figure} = {value:.4g} at {process}, {temp} C")
    return lines


def run_all(cell_path, folder, points=POINTS, jobs=2):
    """Every point in a run folder of its own, one ngspice process per worker."""
    folder = pathlib.Path(folder)
    return runner.run_corners([(point, functools.partial(run_point, cell_path, folder / f"{point[0]}_{point[1]}",
                                                         *point)) for point in points], jobs)


def main(jobs=2):
    folder = netlist.project_root() / "build" / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    cell_path = folder / "neuron_loop.spice"
    cell_path.write_text(netlist.render_cell("neuron", opened=True))
    results = run_all(cell_path, folder, jobs=jobs)
    for line in table(results):
        print(line)
    below = misses(results)
    for line in below:
        print(f"pastrimsizer loop: {line}", file=sys.stderr)
    return 1 if below else 0
