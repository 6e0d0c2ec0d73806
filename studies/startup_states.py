"""Study: the loops started from rail states. VDD and the stand-ins stand at their full value from the start, PG and
NG are held at a rail for the first operating point of a transient and then let go, and OUT's offset from VDD/2 is
read 100 and 200 us later, at the 15 points. Run on the schematic or on the netlist that signoff extracted:
    .venv/bin/python studies/startup_states.py build/signoff/activation/netlists/neuron.spice
(about three minutes on two cores)
"""

import concurrent.futures
import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pastrimsizer import netlist, spice  # noqa: E402

# the trimmed bench holds biasref beside the neuron
BIASREF = (pathlib.Path(__file__).resolve().parent.parent / "cells" / "biasref.spice").read_text()

STATES = {"PG at VDD, NG at VSS": (1.0, 0.0), "PG and NG at VSS": (0.0, 0.0), "PG at VSS, NG at VDD": (0.0, 1.0)}
POINTS = tuple((process, temp) for process in ("tt", "ss", "ff", "sf", "fs") for temp in (-40, 27, 85))
FIGURES = "* figures at the run's own temperature"
INSTANCE = "xdut vdd 0 in out ib mid fbb q1 q3 c0 c1 c2 c3 neuron"


def state_deck(bench_text, pg, ng):
    """The trimmed bench with PG and NG held for the transient's first operating point and its figures replaced by
    OUT's offset 100 and 200 us later."""
    if bench_text.count(FIGURES) != 1 or bench_text.count(INSTANCE) != 1:
        raise ValueError("the trimmed bench does not hold its instance and its figures exactly once")
    text = bench_text.replace(INSTANCE, f"{INSTANCE}\n.ic v(xdut.pg)={pg} v(xdut.ng)={ng}")
    return text[:text.index(FIGURES)] + "\n".join([
        "tran 50n 200u 0 200n",
        "meas tran early find v(out) at=100u",
        "meas tran late find v(out) at=200u",
        "let offset100 = 1000*(early - v(vdd)[0]/2)",
        "let offset200 = 1000*(late - v(vdd)[0]/2)",
        "echo offset_100us_mv = $&offset100",
        "echo offset_200us_mv = $&offset200",
        ".endc", ".end"]) + "\n"


def main(cell_path):
    cell = pathlib.Path(cell_path).read_text() + BIASREF
    bench = netlist.render_bench("trimmed")
    jobs = [(state, point) for state in STATES for point in POINTS]
    with tempfile.TemporaryDirectory() as scratch, concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {job: pool.submit(spice.run_deck, state_deck(bench, *STATES[job[0]]), cell,
                                 pathlib.Path(scratch) / f"{index}", *job[1])
                for index, job in enumerate(jobs)}
        print(f"{cell_path}: OUT less VDD/2 100 and 200 us after the gates are let go (mV)")
        for state, (process, temp) in jobs:
            figures = runs[(state, (process, temp))].result()
            print(f"{state:21} {process} {temp:4d} C {figures['offset_100us_mv'][0]:9.2f} "
                  f"{figures['offset_200us_mv'][0]:9.2f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: studies/startup_states.py NETLIST")
    sys.exit(main(sys.argv[1]))
