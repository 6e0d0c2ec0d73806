"""Study: biasref after a supply ramp from 0 to VDD in 1 us, with every node starting at 0 V and the bias code held
at 16, at the lock's seven corners and -40, 27 and 85 C. Prints leg 0's current at 5, 10, 20, 40 and 60 us and the
time after which it stays within 1 percent of its value at 60 us. The transient integrates with gear: with the
default trapezoidal method the current through an ideal termination rings with every node static (finding K8).
Run: .venv/bin/python studies/biasref_startup.py [--jobs J]  (about a minute on 8 cores)
"""

import argparse
import concurrent.futures
import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pastrimsizer import netlist, spice  # noqa: E402

CORNERS = (("tt", "nom"), ("ss", "nom"), ("ff", "nom"), ("sf", "nom"), ("fs", "nom"), ("ss", "low"), ("ff", "high"))
TEMPS = (-40, 27, 85)
TIMES = (5, 10, 20, 40, 60)


def deck():
    lines = ["biasref after a supply ramp", "vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})"]
    lines += [f"vb{bit} b{bit} 0 {'{vdd}' if bit == 4 else 0}" for bit in range(5)]
    lines += [f"vleg{leg} out{leg} 0 {{vdd/2}}" for leg in range(8)]
    lines += ["xref vdd 0 " + " ".join(f"out{leg}" for leg in range(8)) + " b0 b1 b2 b3 b4 biasref",
              ".control", "set num_threads=1", "option method=gear", "tran 10n 64u 0 20n uic", "let leg0 = -1e6*i(vleg0)"]
    for time in TIMES:
        lines += [f"meas tran at{time} find leg0 at={time}u", f"let value = at{time}", f"echo leg0_{time}us_ua = $&value"]
    lines += ["let final = at60", "let away = abs(leg0 - final) gt 0.01*abs(final)",
              "let last = vecmax(away*time*(time lt 60.5u))", "let settle = 1e6*last", "echo settle_us = $&settle", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(point):
    process, passives, temp, cell, folder = point
    figures = spice.run_deck(deck(), cell, pathlib.Path(folder) / f"{process}_{passives}_{temp}", process, temp,
                             res=passives, cap=passives)
    return point[:3], figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    cell = (netlist.project_root() / "cells" / "biasref.spice").read_text()
    with tempfile.TemporaryDirectory() as scratch:
        points = [(p, r, t, cell, scratch) for p, r in CORNERS for t in TEMPS]
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(run, points))
    print("point          " + "  ".join(f"{time:4d} us" for time in TIMES) + "   within 1 % after")
    for (process, passives, temp), figures in results:
        values = "  ".join(f"{figures[f'leg0_{time}us_ua'][0]:7.4f}" for time in TIMES)
        print(f"{process} {passives:4s} {temp:3d} C  {values}   {figures['settle_us'][0]:6.1f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
