"""Study: the premise of the follower diodes on quarter taps (doc/bend_plan.md), before the cell was changed.

The schematic of the neuron at commit 527a244 (cells/neuron.spice, read with git) is rewired in a copy: its follower chains (M1, M2, their
diodes M1D and M2D, M1S, M2S and the mirrors M1B and M2B) give way to a follower M2 (nfet 0.42/LN um) whose
matched diode M2D sits on a tap Q1 at VDD/4 and takes its current from a PMOS mirror M2B on PG, and a follower M1
(pfet 0.42/LP um) whose matched diode M1D sits on a tap Q3 at 3VDD/4 and gives its current to an NMOS mirror M1B on
NG. The taps are ideal sources, or with --thevenin sources through that resistance. They take the nodes X2 and Y1
of the old chains. The ports Q1 and Q3, which the benches of the later cell drive, are added and left open. The deck of `pastrimsizer sweep` runs as in studies/bend.py, and with
--step the step bench's settling and the supply current are printed instead of the error.
Run: .venv/bin/python studies/bend_taps.py [--ln 20] [--lp 8] [--m2b 0.42/1] [--m1b 1/0.35] [--thevenin OHMS]
     [--samples N] [--step] [--jobs N]
"""

import argparse
import concurrent.futures
import pathlib
import subprocess
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import bend  # noqa: E402
from pastrimsizer import netlist, runner, sweep  # noqa: E402

CHAINS = ("XM1_", "XM2_", "XM1D_", "XM2D_", "XM1S_", "XM2S_", "XM1B_", "XM2B_")
NFET, PFET = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"
# the cell before the change, and its port line with the taps added
BEFORE = "527a244"
PORTS = (".subckt neuron VDD VSS IN OUT IBIAS MID FBB C0 C1 C2 C3",
         ".subckt neuron VDD VSS IN OUT IBIAS MID FBB Q1 Q3 C0 C1 C2 C3")


def cell_before():
    """The schematic of the neuron at commit BEFORE."""
    root = pathlib.Path(__file__).resolve().parent.parent
    return subprocess.run(["git", "show", f"{BEFORE}:cells/neuron.spice"], cwd=root, capture_output=True,
                          text=True, check=True).stdout


def size(text):
    width, _, length = text.partition("/")
    return float(width), float(length)


def tapped(cell_text, ln, lp, m2b, m1b, thevenin=None):
    """The cell with its follower chains rewired onto taps and the ports Q1 and Q3 added; the cell must hold each
    chain device and the port line of BEFORE."""
    if cell_text.count(PORTS[0]) != 1:
        raise ValueError("the cell lacks the port line of the neuron before the change")
    cell_text = cell_text.replace(PORTS[0], PORTS[1])
    found = {prefix: 0 for prefix in CHAINS}
    lines = []
    for line in cell_text.splitlines():
        prefix = next((prefix for prefix in CHAINS if line.startswith(prefix)), None)
        if prefix:
            found[prefix] += 1
            continue
        if line.startswith(".ends"):
            if thevenin:
                lines += ["vq1 Q1S VSS {0.25*vdd}", "vq3 Q3S VSS {0.75*vdd}", f"rq1 Q1S X2 {thevenin}",
                          f"rq3 Q3S Y1 {thevenin}"]
            else:
                lines += ["vq1 X2 VSS {0.25*vdd}", "vq3 Y1 VSS {0.75*vdd}"]
            lines += [f"XM2_1 VDD VB2 IN VSS {NFET} w=0.42 l={ln}",
                      f"XM2D_1 VB2 VB2 X2 VSS {NFET} w=0.42 l={ln}",
                      f"XM2B_1 VB2 PG VDD VDD {PFET} w={m2b[0]} l={m2b[1]}",
                      f"XM1_1 VSS VB1 IN VDD {PFET} w=0.42 l={lp}",
                      f"XM1D_1 VB1 VB1 Y1 VDD {PFET} w=0.42 l={lp}",
                      f"XM1B_1 VB1 NG VSS VSS {NFET} w={m1b[0]} l={m1b[1]}"]
        lines.append(line)
    missing = [prefix for prefix, count in found.items() if not count]
    if missing:
        raise ValueError(f"the cell lacks the chain devices {missing}")
    return "\n".join(lines) + "\n"


def step_point(cell, folder, process):
    result = sweep.run_corner(process, runner.read_corners()[process], bend.TEMPS, folder, cell, step=True)
    return result["points"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--ln", type=float, default=20)
    parser.add_argument("--lp", type=float, default=8)
    parser.add_argument("--m2b", type=size, default="0.42/1")
    parser.add_argument("--m1b", type=size, default="1/0.35")
    parser.add_argument("--thevenin")
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--step", action="store_true")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    neuron = tapped(cell_before(), args.ln, args.lp, args.m2b, args.m1b, args.thevenin)
    cell = neuron + netlist.render_cell("biasref")
    name = f"M2 0.42/{args.ln:g}, M1 0.42/{args.lp:g}, M2B {args.m2b}, M1B {args.m1b}, taps {args.thevenin or 'ideal'}"
    with tempfile.TemporaryDirectory() as scratch, concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        scratch = pathlib.Path(scratch)
        if args.step:
            runs = {process: pool.submit(step_point, cell, scratch / process, process) for process in bend.PROCESSES}
            print(f"## {name}")
            for process, future in runs.items():
                for temp, figures in future.result().items():
                    print(f"{process} {temp:g} C: settling {figures['settle_us']:.3f} us (rise "
                          f"{figures['settle_rise_us']:.3f}, fall {figures['settle_fall_us']:.3f}), supply "
                          f"{figures['idd_zero_ua']:.4f} uA, PG margin {figures['pg_margin_v']:.3f} V")
            return 0
        result = bend.run_cell(cell, args.samples, pool, scratch)
    print(bend.report(name, {}, list(bend.table_rows(name, result))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
