"""Study: sizings of the programming and centre devices against the slope and the centre under mismatch.

For each sizing asked, the cell of cells/neuron.toml is rendered with only the named devices changed, and the deck
of `pastrimsizer sweep` (the trimmed bench's circuit with biasref, the codes searched at 27 C and held, the step
bench's settling at each temperature) runs on its schematic:
- at tt, ss, ff, sf and fs with no mismatch, for the slope, centre, supply and settling rows and PG's margin;
- at tt with the kit's mismatch, samples 1 to N (`.option seed=k`), for slope_mc and centre_mc.
It prints one block for each sizing, with each figure against the specification's limits: the slope's mean and
sample deviation in percent of the mean at each temperature, the values outside each row, the untrimmed centre at
code 8 at 27 C, and the samples whose code lies at 0 or 15. The verdict stays signoff's; these are schematic runs.
Run: .venv/bin/python studies/mismatch_sizing.py [--sizing NAME ...] [--samples N] [--jobs N] [--csv FILE]
(about two minutes for each sizing on eight cores)
"""

import argparse
import concurrent.futures
import math
import pathlib
import statistics
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pastrimsizer import netlist, runner, sweep  # noqa: E402

TEMPS = (-40.0, 27.0, 85.0)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# the specification's rows that the study judges, by the figure that each reads
ROWS = {"slope": "slope_v_per_ua", "centre": "centre_offset_mv", "supply_current": "idd_zero_ua",
        "settling": "settle_us", "slope_mc": "slope_v_per_ua", "centre_mc": "centre_offset_mv"}
END_CODES = (0, 15)


def row_limits(rows):
    """The least and greatest value of each row of ROWS, from the specification's rows as runner.read_rows gives
    them; a row that is missing, reads another figure or lacks a limit fails."""
    found = {}
    for name, figure in ROWS.items():
        matches = [row for row in rows if row.get("name") == name]
        if len(matches) != 1:
            raise ValueError(f"the specification has {len(matches)} rows named {name}, not one")
        row, = matches
        if row.get("figure", "").partition(".")[2] != figure:
            raise ValueError(f"row {name} reads {row.get('figure')!r}, not the figure {figure}")
        if "min" not in row or "max" not in row:
            raise ValueError(f"row {name} lacks a least or a greatest value")
        found[name] = (row["min"], row["max"])
    return found


def sizing(nmos, tail_a, tail_b, bias_1, pmos):
    """Fingers of each device that the attempts change: M4, M6 and M6B (one size, so that M4 copies IBIAS), the
    devices mirrored from NG (amplifier A's tail MAT, amplifier B's tail MBT and the follower chain's bias M1B), and
    M3 and M5 (one size). Every finger keeps its width and length; the sizing is whole, so that it does not depend
    on the file that it changes."""
    counts = {"M4": nmos, "M6": nmos, "M6B": nmos, "MAT": tail_a, "MBT": tail_b, "M1B": bias_1, "M3": pmos, "M5": pmos}
    return {device: {"fingers": count} for device, count in counts.items()}


# M1B was the upper follower chain's bias, four fingers of 0.42/1.5 um in the chosen sizing, until the neuron bend
# issue made it one finger of 1/0.35 um that feeds M1D on the tap Q3 (doc/bend_plan.md). The study's figures in
# doc/mismatch_sizing.md are of the cell of commit f2af475; on later cells a sizing leaves M1B as the cell draws it
FOLLOWER_BIAS = "M1B"


def applied(changes):
    """The changes that the study applies to the current cell: every one but the follower chain's bias."""
    return {device: fields for device, fields in changes.items() if device != FOLLOWER_BIAS}


# the sizings tried. "before" is the cell of commit 1967d10 and "chosen" the cell that followed this study, until the
# slope repair doubled M4, M6 and M6B and took MBT to six fingers (studies/slope_spread.py). The
# first three widen M4, M6 and M6B alone, which leaves the devices mirrored from NG with a half, a quarter and an
# eighth of their current; the "mirrored" ones widen those devices as well
SIZINGS = {
    "before": sizing(4, 1, 1, 1, 4),
    "nmos_x2": sizing(8, 1, 1, 1, 4),
    "nmos_x4": sizing(16, 1, 1, 1, 4),
    "nmos_x8": sizing(32, 1, 1, 1, 4),
    "nmos_x4_pmos_x2": sizing(16, 1, 1, 1, 8),
    "nmos_mirrored_x2": sizing(8, 2, 2, 2, 4),
    "nmos_mirrored_x4": sizing(16, 4, 4, 4, 4),
    "nmos_mirrored_x8": sizing(32, 8, 8, 8, 4),
    "chosen": sizing(16, 8, 4, 4, 4),
}


def outside(values, low, high):
    """How many values lie outside low to high (a value on a limit is inside)."""
    if not values:
        raise ValueError("no values to judge")
    if any(not math.isfinite(value) for value in values):
        raise ValueError("a value is not a number")
    return sum(1 for value in values if value < low or value > high)


def spread(values):
    """Mean, sample deviation in percent of the mean, least and greatest."""
    if len(values) < 2:
        raise ValueError(f"{len(values)} values give no spread")
    mean = statistics.mean(values)
    return mean, 100 * statistics.stdev(values) / abs(mean), min(values), max(values)


def worst(points, name, pick):
    """The (value, corner, temp) of the points whose figure name is least (pick=min) or greatest (pick=max)."""
    readings = [(figures[name], corner, temp) for (corner, temp), figures in points.items()]
    if not readings:
        raise ValueError(f"no point reads {name}")
    return pick(readings, key=lambda item: item[0])


def run_point(cell, folder, process, mismatch, seed, step):
    """The sweep deck at one process corner of the specification, with the codes searched at 27 C."""
    settings = runner.read_corners()[process]
    result = sweep.run_corner(process, settings, TEMPS, folder, cell, step=step, mismatch=mismatch, seed=seed)
    return {"codes": result["codes"], "points": result["points"],
            "centre_code8_mv": result["searched"]["centre_code8_mv"]}


def study(name, changes, samples, pool, scratch, cell=None):
    """The runs of one sizing: on the given netlists, or on the cell with the changes that applied() keeps."""
    if cell is None:
        cell = netlist.render_cell("neuron", changes=applied(changes)) + netlist.render_cell("biasref")
    nominal = {process: pool.submit(run_point, cell, scratch / name / process, process, False, 1, True)
               for process in PROCESSES}
    drawn = {seed: pool.submit(run_point, cell, scratch / name / f"seed{seed}", "tt", True, seed, False)
             for seed in range(1, samples + 1)}
    return {"nominal": {process: future.result() for process, future in nominal.items()},
            "samples": {seed: future.result() for seed, future in drawn.items()}}


def report(name, changes, result, limits):
    lines = [f"## {name}: fingers " + ", ".join(f"{device} {fields['fingers']}" for device, fields in changes.items())]
    points = {(process, temp): figures for process, run in result["nominal"].items()
              for temp, figures in run["points"].items()}
    low, high = worst(points, "slope_v_per_ua", min), worst(points, "slope_v_per_ua", max)
    lines.append(f"corners: slope {low[0]:.3f} ({low[1]} {low[2]:g} C) to {high[0]:.3f} V/uA ({high[1]} {high[2]:g} C),"
                 f" {outside([p['slope_v_per_ua'] for p in points.values()], *limits['slope'])} of {len(points)} outside")
    low, high = worst(points, "centre_offset_mv", min), worst(points, "centre_offset_mv", max)
    lines.append(f"corners: centre {low[0]:+.2f} ({low[1]} {low[2]:g} C) to {high[0]:+.2f} mV ({high[1]} "
                 f"{high[2]:g} C), {outside([p['centre_offset_mv'] for p in points.values()], *limits['centre'])} outside")
    supply, settle = worst(points, "idd_zero_ua", max), worst(points, "settle_us", max)
    margin = worst(points, "pg_margin_v", min)
    lines.append(f"corners: supply at most {supply[0]:.3f} uA ({supply[1]} {supply[2]:g} C, "
                 f"{outside([p['idd_zero_ua'] for p in points.values()], *limits['supply_current'])} outside), settling at "
                 f"most {settle[0]:.2f} us ({settle[1]} {settle[2]:g} C, "
                 f"{outside([p['settle_us'] for p in points.values()], *limits['settling'])} outside), PG margin at "
                 f"least {margin[0]:.3f} V ({margin[1]} {margin[2]:g} C)")
    samples = result["samples"]
    for temp in TEMPS:
        slopes = [run["points"][temp]["slope_v_per_ua"] for run in samples.values()]
        centres = [run["points"][temp]["centre_offset_mv"] for run in samples.values()]
        mean, deviation, least, greatest = spread(slopes)
        lines.append(f"tt {temp:g} C, {len(samples)} samples: slope mean {mean:.3f} V/uA, deviation "
                     f"{deviation:.2f} percent, {least:.3f} to {greatest:.3f}, {outside(slopes, *limits['slope_mc'])} outside; "
                     f"centre {min(centres):+.2f} to {max(centres):+.2f} mV, {outside(centres, *limits['centre_mc'])} outside")
    untrimmed = [run["centre_code8_mv"] for run in samples.values()]
    ends = sorted(seed for seed, run in samples.items() if run["codes"][1] in END_CODES)
    lines.append(f"tt 27 C: untrimmed centre at code 8 mean {statistics.mean(untrimmed):+.1f} mV, deviation "
                 f"{statistics.stdev(untrimmed):.1f} mV, {min(untrimmed):+.1f} to {max(untrimmed):+.1f} mV; "
                 f"samples at code 0 or 15: {' '.join(map(str, ends)) or 'none'}")
    return "\n".join(lines)


def rows(name, result):
    for seed, run in result["samples"].items():
        for temp, figures in run["points"].items():
            # the legs' currents of biasref stay out of the table
            yield {"sizing": name, "seed": seed, "temp": temp, "centre_code": run["codes"][1],
                   "centre_code8_mv": run["centre_code8_mv"],
                   **{figure: value for figure, value in figures.items() if figure != "iref_ua"}}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sizing", action="append", choices=sorted(SIZINGS))
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--csv", type=pathlib.Path)
    args = parser.parse_args(argv)
    if args.samples < 2:
        raise SystemExit("mismatch_sizing: --samples must be 2 or more")
    names = args.sizing or list(SIZINGS)
    limits = row_limits(runner.read_rows())
    table = []
    with tempfile.TemporaryDirectory() as scratch, concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for name in names:
            result = study(name, SIZINGS[name], args.samples, pool, pathlib.Path(scratch))
            print(report(name, SIZINGS[name], result, limits), flush=True)
            table += list(rows(name, result))
    if args.csv:
        sweep.write_csv(args.csv, table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
