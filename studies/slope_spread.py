"""Study: the slope's spread under mismatch against the size of M4, M6 and M6B and the current of the amplifiers'
tails, on the schematic.

After the trim the centre branch carries M4's copy of IBIAS, so a threshold mismatch between M4 and M6 moves the
standing current and the slope with it, by about 3.4 percent a mV at tt, -40 C, where M4 and M6 work in weak
inversion (gm/Id of M6 33.7 per V in an operating point of sample 10 of the extracted cell of commit 09eff98 at tt,
-40 C). Their area is the lever; the tails MAT and MBT, mirrored from NG, carry a fixed fraction of IBIAS only if
they grow with M6, and the gates of M4, M6 and M6B load NG beside its capacitor CNG. Each sizing names the fingers of
every device that any sizing changes, so that it does not depend on the cell that it changes (cells/neuron.toml, in
the rendered cell only):
- "before": M4, M6 and M6B of sixteen fingers each, MBT of four, M1B and M2C of one, as at commit 09eff98;
- "thirty-two": M4, M6 and M6B of thirty-two fingers, MBT of six, M1B and M2C of two, the slope repair's cell of
  commit ddcbc53;
- "tails kept": that cell with MBT of four fingers, so that both tails carry half the currents they had before;
- "tails widened": that cell with twice the fingers of MAT and MBT before, so that they keep those currents;
- "x4, tails widened": M4, M6 and M6B of 64 fingers, with MAT, MBT, M1B and M2C four times their fingers before;
- "x4, CNG doubled": 64 fingers, MAT of sixteen and MBT of twelve, the tails' currents of "thirty-two", with CNG of
  eighty fingers and the boost tail MATS of sixteen;
- "built": the cell as cells/neuron.toml gives it (64 fingers, MBT of sixteen, CNG of eighty, MATS of sixteen).
Every sizing but "x4, CNG doubled" and "built" keeps CNG of forty fingers and MATS of eight.
For each it runs the deck of studies/mismatch_sizing.py (the trimmed bench's circuit with biasref, the codes searched
at 27 C and held, the step bench's settling) at the five process corners with no mismatch, and at tt in samples 1 to
N, and prints that study's block of figures against the specification's limits. The verdict stays signoff's.
Run: .venv/bin/python studies/slope_spread.py [--sizing NAME ...] [--samples N] [--jobs N]
(about seven minutes a sizing with 40 samples on eight cores)
"""

import argparse
import concurrent.futures
import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import mismatch_sizing  # noqa: E402
from pastrimsizer import netlist, runner  # noqa: E402


def fingers(**counts):
    """A change of each named device's fingers, keeping its width and length."""
    return {device: {"fingers": count} for device, count in counts.items()}


def sizing(nmos, tail_a, tail_b, bias, cng, boost_a):
    """Fingers of M4, M6 and M6B (one size), the tails MAT and MBT, M1B and M2C (one size), CNG and MATS."""
    return fingers(M4=nmos, M6=nmos, M6B=nmos, MAT=tail_a, MBT=tail_b, M1B=bias, M2C=bias, CNG=cng, MATS=boost_a)


SIZINGS = {
    "before": sizing(16, 8, 4, 1, 40, 8),
    "thirty-two": sizing(32, 8, 6, 2, 40, 8),
    "tails kept": sizing(32, 8, 4, 2, 40, 8),
    "tails widened": sizing(32, 16, 8, 2, 40, 8),
    "x4, tails widened": sizing(64, 32, 16, 4, 40, 8),
    "x4, CNG doubled": sizing(64, 16, 12, 4, 80, 16),
    "built": {},
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sizing", action="append", choices=sorted(SIZINGS))
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if args.samples < 2:
        raise SystemExit("slope_spread: --samples must be 2 or more")
    limits = mismatch_sizing.row_limits(runner.read_rows())
    with tempfile.TemporaryDirectory() as scratch, concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for name in args.sizing or list(SIZINGS):
            # every change applies, where mismatch_sizing leaves M1B as the cell draws it
            cell = netlist.render_cell("neuron", changes=SIZINGS[name]) + netlist.render_cell("biasref")
            result = mismatch_sizing.study(name, SIZINGS[name], args.samples, pool, pathlib.Path(scratch), cell=cell)
            print(mismatch_sizing.report(name, SIZINGS[name], result, limits), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
