"""Study: the neuron's error against VDD times logistic(Iin/200 nA) over the input, by region, at each corner.

For each variant asked, the cell of cells/neuron.toml is rendered with only the named devices changed, and the
deck of `pastrimsizer sweep` (the trimmed bench's circuit with biasref, the codes searched at 27 C and held) runs
on its schematic at tt, ss, ff, sf and fs, and with --samples at tt with the kit's mismatch, writing each
temperature's transfer curve. With --extracted it runs on the netlists that `signoff run` extracted instead, the
cell as drawn only. For each point it prints the worst deviation and where it lies, and the error at
the inputs of ERROR_AT; with --plot it draws the error against the input at the points of PLOT. The verdict stays
signoff's; these are schematic runs.
Run: .venv/bin/python studies/bend.py [--variant NAME ...] [--extracted] [--samples N] [--jobs N] [--plot DIR]
     [--csv FILE]
"""

import argparse
import concurrent.futures
import math
import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pastrimsizer import netlist, runner, sweep  # noqa: E402

TEMPS = (-40.0, 27.0, 85.0)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# the input of the logistic's scale, 200 nA, in uA
SCALE_UA = 0.2
# the inputs (uA) at which the error is printed
ERROR_AT = (-1.0, -0.5, -0.3, -0.25, 0.25, 0.3, 0.5, 1.0)
# the regions of the transfer (uA, both ends in the region): the outer regions, where the cell's own devices leave
# saturation, the knees, where the followers take over, and the linear region about zero
REGIONS = (("outer low", -1.0, -0.6), ("knee low", -0.59, -0.25), ("linear", -0.24, 0.24), ("knee high", 0.25, 0.59),
           ("outer high", 0.6, 1.0))
# the points that --plot draws: those of finding R4 of the design review and its covering runs
PLOT = (("ss", 85.0), ("ff", 85.0), ("tt", 27.0))

# the variants tried, each a set of changes to cells/neuron.toml
VARIANTS = {
    "cell": {},
}


def ideal(input_ua, rail):
    """The specification's transfer: rail times logistic(input/200 nA)."""
    return rail / (1 + math.exp(-input_ua / SCALE_UA))


def errors(curve, rail):
    """OUT less the ideal at each point of a curve, in mV."""
    if len(curve["input_ua"]) != len(curve["out_v"]) or not curve["out_v"]:
        raise ValueError("the curve's inputs and outputs differ in number or are empty")
    return [1000 * (out - ideal(value, rail)) for value, out in zip(curve["input_ua"], curve["out_v"])]


def worst_error(curve, rail):
    """The (error in mV, input in uA) of greatest magnitude; the first such point wins a tie."""
    found = errors(curve, rail)
    index = max(range(len(found)), key=lambda k: abs(found[k]))
    return found[index], curve["input_ua"][index]


def error_at(curve, rail, value):
    """The error in mV at one input of the ramp's grid."""
    matches = [index for index, point in enumerate(curve["input_ua"]) if abs(point - value) < 1e-9]
    if len(matches) != 1:
        raise ValueError(f"the curve has no single point at {value} uA")
    return errors(curve, rail)[matches[0]]


def region_errors(curve, rail):
    """The least and greatest error (mV) in each region of REGIONS; a region without a point fails."""
    found = errors(curve, rail)
    result = {}
    for name, low, high in REGIONS:
        inside = [error for value, error in zip(curve["input_ua"], found) if low - 1e-9 <= value <= high + 1e-9]
        if not inside:
            raise ValueError(f"the curve has no point in the region {name}")
        result[name] = (min(inside), max(inside))
    return result


def run_point(cell, folder, process, mismatch, seed):
    settings = runner.read_corners()[process]
    result = sweep.run_corner(process, settings, TEMPS, folder, cell, step=False, mismatch=mismatch, seed=seed,
                              curves=True)
    return {"codes": result["codes"], "points": result["points"], "rail": settings["vdd"]}


def study(name, changes, samples, pool, scratch, extracted=False):
    if extracted:
        if changes:
            raise ValueError(f"variant {name} changes the schematic, and the extracted netlist is drawn as it is")
        cell = runner.cell_netlists(extracted=True)
    else:
        cell = netlist.render_cell("neuron", changes=changes) + netlist.render_cell("biasref")
    return run_cell(cell, samples, pool, scratch / name)


def run_cell(cell, samples, pool, folder):
    """The curves of a cell's netlists at the five process corners and at tt in mismatch samples 1 to samples, by
    the label of each run."""
    runs = {process: pool.submit(run_point, cell, folder / process, process, False, 1) for process in PROCESSES}
    runs.update({f"tt seed {seed}": pool.submit(run_point, cell, folder / f"seed{seed}", "tt", True, seed)
                 for seed in range(1, samples + 1)})
    return {label: future.result() for label, future in runs.items()}


def table_rows(name, result):
    for label, run in result.items():
        for temp, figures in run["points"].items():
            worst, where = worst_error(figures["curve"], run["rail"])
            row = {"variant": name, "point": label, "temp": temp, "centre_code": run["codes"][1],
                   "worst_mv": round(worst, 2), "worst_at_ua": where,
                   "bench_worst_mv": round(figures["worst_dev_mv"], 2),
                   "slope_v_per_ua": round(figures["slope_v_per_ua"], 4)}
            for value in ERROR_AT:
                row[f"error_{value:+g}"] = round(error_at(figures["curve"], run["rail"], value), 1)
            for region, (least, greatest) in region_errors(figures["curve"], run["rail"]).items():
                row[f"{region} least"], row[f"{region} greatest"] = round(least, 1), round(greatest, 1)
            yield row


def report(name, changes, rows):
    lines = [f"## {name}: " + (", ".join(f"{device} {fields}" for device, fields in changes.items()) or "as drawn")]
    heads = ["point", "temp", "code", "worst (mV)", "at (uA)", "slope"] + [f"{value:+g}" for value in ERROR_AT]
    lines.append(" | ".join(heads))
    for row in rows:
        cells = [row["point"], f"{row['temp']:g}", str(row["centre_code"]), f"{row['worst_mv']:+.1f}",
                 f"{row['worst_at_ua']:+.2f}", f"{row['slope_v_per_ua']:.3f}"]
        cells += [f"{row[f'error_{value:+g}']:+.1f}" for value in ERROR_AT]
        lines.append(" | ".join(cells))
    lines.append("region | least (mV) | at | greatest (mV) | at")
    for name, _, _ in REGIONS:
        least = min(rows, key=lambda row: row[f"{name} least"])
        most = max(rows, key=lambda row: row[f"{name} greatest"])
        lines.append(f"{name} | {least[f'{name} least']:+.1f} | {least['point']} {least['temp']:g} C | "
                     f"{most[f'{name} greatest']:+.1f} | {most['point']} {most['temp']:g} C")
    greatest = max(rows, key=lambda row: abs(row["worst_mv"]))
    lines.append(f"worst: {greatest['worst_mv']:+.1f} mV at {greatest['worst_at_ua']:+.2f} uA, {greatest['point']} "
                 f"{greatest['temp']:g} C")
    return "\n".join(lines)


def plot(name, result, folder, view):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7, 4.2))
    for process, temp in PLOT:
        run = result[process]
        curve = run["points"][temp]["curve"]
        axes.plot(curve["input_ua"], errors(curve, run["rail"]), label=f"{process}, {temp:g} C")
    for limit in (-60, 60):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input current (uA)")
    axes.set_ylabel("OUT less VDD x logistic(Iin/200 nA) (mV)")
    axes.set_title(f"neuron error against the logistic, {view}, variant {name}")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"bend_{name}_{view}.png"
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--variant", action="append", choices=sorted(VARIANTS))
    parser.add_argument("--extracted", action="store_true")
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--plot", type=pathlib.Path)
    parser.add_argument("--csv", type=pathlib.Path)
    args = parser.parse_args(argv)
    if args.samples < 0:
        raise SystemExit("bend: --samples must be 0 or more")
    table = []
    with tempfile.TemporaryDirectory() as scratch, concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for name in args.variant or list(VARIANTS):
            result = study(name, VARIANTS[name], args.samples, pool, pathlib.Path(scratch), args.extracted)
            rows = list(table_rows(name, result))
            print(report(name, VARIANTS[name], rows), flush=True)
            if args.plot:
                view = "extracted" if args.extracted else "schematic"
                print(f"plot: {plot(name, result, args.plot, view)}", flush=True)
            table += rows
    if args.csv:
        sweep.write_csv(args.csv, table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
