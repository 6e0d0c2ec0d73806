"""Study: PG's headroom below VDD against the untrimmed centre's spread, for four PMOS sizings of M3 and M5.

For each sizing it prints PG's margin to VDD at fs, 85 C (no mismatch) and the untrimmed centre at
code 8 in 20 mismatch samples at tt, 27 C (seeds 1 to 20), with its mean and sample deviation. A
sample whose NG lies within 50 mV of VSS sits in the latched state of the loops (case C3 of the design
review), which the start-up aid is to remove; it is counted and named, and left out of the spread.
The cell is the committed one with only M3 and M5 changed; the bench is the committed trimmed bench.
Run: .venv/bin/python studies/pg_headroom.py  (about ten minutes on two cores)
"""

import concurrent.futures
import pathlib
import statistics
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pastrimsizer import netlist, spice  # noqa: E402

# the trimmed bench holds biasref beside the neuron
BIASREF = (pathlib.Path(__file__).resolve().parent.parent / "cells" / "biasref.spice").read_text()

# (width of a finger, length) of M3 and M5, four fingers each
SIZINGS = ((4.0, 0.7), (2.0, 0.7), (1.4, 0.5), (3.0, 1.0))
SEEDS = range(1, 21)


def run(cell, folder, process, temp, mismatch=False, seed=1):
    deck = netlist.render_bench("trimmed")
    return spice.run_deck(deck, cell, folder, process, temp, mismatch=mismatch, seed=seed)


# NG nearer VSS than this marks the latched state, in which both amplifier tails are off
LATCHED_NG_V = 0.05


def spread(samples):
    """Mean, sample deviation, least and greatest untrimmed centre of the samples whose loops are not
    latched, and the seeds of those that are; samples maps a seed to the figures of its run."""
    latched = sorted(seed for seed, figures in samples.items() if figures["ng_margin_v"][0] < LATCHED_NG_V)
    centres = [figures["centre_code8_mv"][0] for seed, figures in samples.items() if seed not in latched]
    if len(centres) < 2:
        raise ValueError(f"only {len(centres)} of {len(samples)} samples are not latched")
    return statistics.mean(centres), statistics.stdev(centres), min(centres), max(centres), latched


def main():
    with tempfile.TemporaryDirectory() as scratch:
        scratch = pathlib.Path(scratch)
        print("M3, M5 (4 fingers)  PG margin at fs 85 C  centre at code 8, tt 27 C, 20 samples: mean, deviation, "
              "least, greatest, latched seeds")
        for width, length in SIZINGS:
            cell = netlist.render_cell("neuron", changes={name: {"w": width, "l": length} for name in ("M3", "M5")})
            cell += BIASREF
            base = scratch / f"{width}_{length}"
            with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
                hot = pool.submit(run, cell, base / "fs85", "fs", 85)
                futures = {seed: pool.submit(run, cell, base / f"seed{seed}", "tt", 27, True, seed) for seed in SEEDS}
                margin = hot.result()["pg_margin_v"][0]
                mean, deviation, least, greatest, latched = spread({seed: future.result()
                                                                    for seed, future in futures.items()})
            print(f"{width:4.1f}/{length:<4} um         {margin:8.3f} V            "
                  f"{mean:7.1f} {deviation:6.1f} {least:7.1f} {greatest:7.1f} mV   "
                  f"{' '.join(map(str, latched)) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
