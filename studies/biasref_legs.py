"""Study: the spread of eight distribution legs copying one diode of the same shape, in mismatch samples at tt,
27 C, and the diode's gate voltage at the cold corners, for NMOS legs sinking from a termination at 0.5 V and PMOS
legs sourcing into it. A leg is p parallel strings of s fingers w/l in series. Prints the sigma of a leg about its
sample's mean and the greatest half range of a sample's eight legs.
Run: .venv/bin/python studies/biasref_legs.py [--samples N] [--jobs J]  (a few minutes on 8 cores)
"""

import argparse
import concurrent.futures
import pathlib
import statistics
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pastrimsizer import spice  # noqa: E402

# (kind, w, l, parallel, series): the legs tried while sizing biasref; the cell has NMOS 1 x 2 of 4/16 um, the
# same W/L and area as 4 x 2 of 1/16 um in a quarter of the instances
SIZINGS = (("n", 1, 16, 4, 1), ("n", 2, 16, 8, 1), ("n", 1, 16, 4, 2), ("n", 4, 16, 1, 2), ("p", 2, 16, 4, 1),
           ("p", 2, 16, 8, 1), ("p", 2, 16, 4, 2))
CORNERS = (("ss", -40), ("sf", -40), ("fs", -40))


def device(name, drain, gate, rail, kind, w, l, parallel, series):
    model = "nfet" if kind == "n" else "pfet"
    lines = []
    for string in range(parallel):
        below = rail
        for finger in range(series):
            above = drain if finger == series - 1 else f"{name}_{string}_{finger}"
            lines.append(f"x{name}_{string}_{finger} {above} {gate} {below} {rail} "
                         f"sky130_fd_pr__{model}_01v8_lvt w={w} l={l}")
            below = above
    return lines


def deck(sizing):
    kind = sizing[0]
    rail = "0" if kind == "n" else "vdd"
    lines = ["eight legs copying one diode", "vdd vdd 0 1.0", "iref vdd d 1u" if kind == "n" else "iref d 0 1u"]
    lines += device("dio", "d", "d", rail, *sizing)
    for leg in range(8):
        lines += [f"vleg{leg} out{leg} 0 0.5"] + device(f"leg{leg}", f"out{leg}", "d", rail, *sizing)
    lines += [".control", "op", "let gate = abs(v(d) - v(" + rail + "))" if kind == "p" else "let gate = v(d)",
              "echo gate_v = $&gate"]
    lines += [f"let leg = 1e6*abs(i(vleg{leg}))\necho leg_ua = $&leg" for leg in range(8)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(point):
    number, (sizing, process, temp, seed, folder) = point
    mismatch = {"mismatch": True, "seed": seed} if seed else {}
    figures = spice.run_deck(deck(sizing), "", pathlib.Path(folder) / str(number), process, temp, **mismatch)
    return (sizing, process, temp, seed), figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as scratch:
        points = [(sizing, "tt", 27, seed, scratch) for sizing in SIZINGS for seed in range(1, args.samples + 1)]
        points += [(sizing, process, temp, 0, scratch) for sizing in SIZINGS for process, temp in CORNERS]
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            results = dict(pool.map(run, enumerate(points)))
    for sizing in SIZINGS:
        kind, w, l, parallel, series = sizing
        samples = [results[(sizing, "tt", 27, seed)]["leg_ua"] for seed in range(1, args.samples + 1)]
        spread = [value / statistics.fmean(legs) - 1 for legs in samples for value in legs]
        sigma = statistics.pstdev(spread) * (8 / 7) ** 0.5
        half = max((max(legs) - min(legs)) / 2 / statistics.fmean(legs) for legs in samples)
        gates = " ".join(f"{process} {temp} C {results[(sizing, process, temp, 0)]['gate_v'][0]:.3f} V"
                         for process, temp in CORNERS)
        print(f"{'NMOS' if kind == 'n' else 'PMOS'} {parallel} x {series} of {w}/{l} um, {w * l * parallel * series:g} "
              f"um2 a leg: sigma {100 * sigma:.2f} %, greatest half range {100 * half:.2f} %, diode |VGS| {gates}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
