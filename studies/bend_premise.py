"""Study: the premise of the bend. The neuron of cells/neuron.toml is drawn without its followers M1 and M2, at code 8,
fed from the benches' stand-ins, and IN is held by a voltage source swept from 0 to VDD. The source's current is
what the rest of the cell puts into IN at each voltage. At each input current the study takes OUT on the logistic,
VDD times logistic(Iin/200 nA), and prints the current that the followers must then carry: positive where the lower
follower M2 must source it into IN, negative where the upper follower M1 must sink it, at all 15 corner and
temperature points.
Run: .venv/bin/python studies/bend_premise.py [--jobs N]  (about half a minute on eight cores)
"""

import argparse
import bisect
import concurrent.futures
import math
import pathlib
import re
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pastrimsizer import netlist, spice  # noqa: E402

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 85)
SCALE_UA = 0.2
STEP_V = 0.005
INPUTS_UA = (-1.0, -0.8, -0.6, -0.5, -0.4, -0.3, -0.25, -0.2, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0)
FOLLOWERS = ("XM1_", "XM2_")


def without_followers(cell_text):
    """The cell with every finger of M1 and M2 taken out; the cell must hold at least one of each."""
    kept, dropped = [], {prefix: 0 for prefix in FOLLOWERS}
    for line in cell_text.splitlines():
        prefix = next((prefix for prefix in FOLLOWERS if line.startswith(prefix)), None)
        if prefix:
            dropped[prefix] += 1
        else:
            kept.append(line)
    if not all(dropped.values()):
        raise ValueError(f"the cell lacks a follower to take out: {dropped}")
    return "\n".join(kept) + "\n"


def deck():
    standins = netlist.environment().get_template("standins.sp").render()
    codes = netlist.environment().get_template("code_sources.sp").render()
    return "\n".join([
        "bend premise: the neuron without followers, IN held and swept", "vdd vdd 0 {vdd}", standins, codes,
        "vin in 0 dc 0.5",
        "xdut vdd 0 in out ib mid fbb q1 q3 c0 c1 c2 c3 neuron",
        ".control",
        f"dc vin 0 1 {STEP_V}",
        "let icell = 1e6*i(vin)",
        "wrdata sweep.txt icell",
        "let rail = v(vdd)[0]", "echo rail_v = $&rail",
        ".endc", ".end"])


NUMBER = re.compile(r"^\s*(\S+)\s+(\S+)\s*$")


def read_sweep(path):
    """The (V, uA) points of the written sweep; a file with few points or an unparsed line fails."""
    points = []
    for line in pathlib.Path(path).read_text().splitlines():
        match = NUMBER.match(line)
        if not match:
            raise RuntimeError(f"{path} holds a line that is not two numbers: {line!r}")
        points.append((float(match.group(1)), float(match.group(2))))
    if len(points) < 10:
        raise RuntimeError(f"{path} holds {len(points)} points of the sweep")
    return points


def cell_current(points, volts):
    """The cell's current into IN at a voltage, linear between the sweep's points."""
    voltages = [point[0] for point in points]
    index = bisect.bisect_left(voltages, volts)
    if index == 0 or index == len(points):
        raise ValueError(f"{volts} V lies outside the sweep")
    (v0, i0), (v1, i1) = points[index - 1], points[index]
    return i0 + (i1 - i0) * (volts - v0) / (v1 - v0)


def needed(points, rail):
    """The followers' current (uA) at each input of INPUTS_UA, positive where it flows into IN."""
    result = {}
    for value in INPUTS_UA:
        target = rail / (1 + math.exp(-value / SCALE_UA))
        # Kirchhoff at IN: input + cell's current + followers' current = 0, the cell's current being what flows
        # through the holding source from IN to ground
        result[value] = -(value + cell_current(points, target))
    return result


def run_point(cell, folder, process, temp):
    text = spice.compose(deck(), cell, process, temp, "bend premise")
    spice.run(text, folder)
    return needed(read_sweep(pathlib.Path(folder) / "sweep.txt"), 1.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    cell = without_followers(netlist.render_cell("neuron"))
    with tempfile.TemporaryDirectory() as scratch, concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {(process, temp): pool.submit(run_point, cell, pathlib.Path(scratch) / f"{process}{temp}",
                                                process, temp)
                   for process in PROCESSES for temp in TEMPS}
        print("point | " + " | ".join(f"{value:+g}" for value in INPUTS_UA))
        for (process, temp), future in futures.items():
            currents = future.result()
            print(f"{process} {temp} | " + " | ".join(f"{1000 * currents[value]:+.0f}" for value in INPUTS_UA))
    return 0


if __name__ == "__main__":
    sys.exit(main())
