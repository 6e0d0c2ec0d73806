"""Study: the slope's spread under mismatch against the size of M4, M6 and M6B and the current of the amplifiers'
tails, on the schematic.

After the trim the centre branch carries M4's copy of IBIAS, so a threshold mismatch between M4 and M6 moves the
standing current and the slope with it, by about 3.4 percent a mV at tt, -40 C, where M4 and M6 work in weak
inversion (gm/Id of M6 33.7 per V in an operating point of sample 10 of the extracted cell of commit 09eff98 at tt,
-40 C). Their area is the lever; the tails MAT and MBT, mirrored from NG, carry a fixed fraction of IBIAS only if
they grow with M6. Each sizing is a change to cells/neuron.toml in the rendered cell only:
- "before": M4, M6 and M6B of sixteen fingers each, MBT of four, M1B and M2C of one, as at commit 09eff98;
- "built": the cell as cells/neuron.toml gives it;
- "tails kept": the built cell with MBT of four fingers, as before, so that both tails carry half their currents;
- "tails widened": the built cell with twice the fingers of MAT and MBT, so that they keep the currents they had
  before;
- "x4, tails widened": M4, M6 and M6B of 64 fingers, with MAT, MBT, M1B and M2C four times their fingers before.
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


SIZINGS = {
    "before": fingers(M4=16, M6=16, M6B=16, MBT=4, M1B=1, M2C=1),
    "built": {},
    "tails kept": fingers(MBT=4),
    "tails widened": fingers(MAT=16, MBT=8),
    "x4, tails widened": fingers(M4=64, M6=64, M6B=64, MAT=32, MBT=16, M1B=4, M2C=4),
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
