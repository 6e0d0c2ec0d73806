import csv
import functools
import math
import pathlib

from pastrimsizer import netlist, runner, spice, trim

TRIMMED = ("worst_dev_mv", "centre_offset_mv", "slope_v_per_ua", "idd_zero_ua", "in_min_v", "in_max_v",
           "pg_margin_v", "ng_margin_v", "x_offset_mv", "y_offset_mv", "ibias_ua", "iref_ua", "ref_supply_ua")
STEP = ("settle_rise_us", "settle_fall_us", "settle_us")
SEARCHED = ("centre_code0_mv", "centre_code8_mv", "centre_code15_mv")
LEGS = 8
TEMPS = (-40.0, 27.0, 85.0)
DEFAULT_CORNERS = "tt,ss,ff,sf,fs"
# the point whose value the table gives as typical
TYPICAL = ("tt", 27.0)


def counts(temps, step, searched):
    """How many times the sweep deck prints each figure."""
    expected = {"bias_code": 1, "centre_code": 1, "point_temp": len(temps), "held_bias_code": len(temps),
                "held_centre_code": len(temps)}
    expected.update({name: len(temps) * (LEGS if name == "iref_ua" else 1) for name in TRIMMED})
    if step:
        expected.update({name: len(temps) for name in STEP})
    if searched:
        expected.update({name: 1 for name in SEARCHED})
    return expected


def run_corner(corner, settings, temps, folder, netlists, codes=None, step=True, scan="up",
               limit=runner.POINT_LIMIT, mismatch=False, seed=1, curves=False):
    """One corner in one ngspice process: its codes and the figures at each temperature, by temperature; with
    mismatch, the kit's mismatch sample drawn from seed; with curves, each temperature's figures also hold its
    transfer curve under "curve" (read_curves)."""
    deck = netlist.render_sweep(temps, codes, step, scan, curves)
    text = spice.compose(deck, netlists, settings["process"], 27, f"sweep of corner {corner}", vdd=settings["vdd"],
                         res=settings["res"], cap=settings["cap"], mismatch=mismatch, seed=seed)
    printed = runner.run(text, folder, counts(temps, step, codes is None), limit)
    if printed["point_temp"] != [float(temp) for temp in temps]:
        raise RuntimeError(f"the run in {folder} stepped {printed['point_temp']} C, not {list(temps)} C")
    found = (int(printed["bias_code"][0]), int(printed["centre_code"][0]))
    if codes is not None and found != tuple(codes):
        raise RuntimeError(f"the run in {folder} took codes {found}, not the codes given {tuple(codes)}")
    held = list(zip(printed["held_bias_code"], printed["held_centre_code"]))
    if any(pair != found for pair in held):
        raise RuntimeError(f"the run in {folder} held codes {held} at {list(temps)} C, not {found}")
    names = TRIMMED + (STEP if step else ())
    points = {}
    for index, temp in enumerate(temps):
        figures = {}
        for name in names:
            if name == "iref_ua":
                figures[name] = printed[name][index * LEGS:(index + 1) * LEGS]
            else:
                figures[name] = printed[name][index]
        points[float(temp)] = figures
    if curves:
        for temp, curve in read_curves(folder, temps).items():
            points[temp]["curve"] = curve
    searched = {name: printed[name][0] for name in SEARCHED} if codes is None else {}
    return {"codes": found, "points": points, "searched": searched}


# the ramp's points: -1 to +1 uA in steps of 10 nA
CURVE_POINTS = 201
CURVE_COLUMNS = ("out_v", "vb1_v", "vb2_v")


def read_curves(folder, temps):
    """The transfer curves that a sweep deck with curves wrote into folder, by temperature: for each, the input in
    uA and OUT and the followers' gates in V at the ramp's 201 points. A file that is missing, extra or garbled
    fails."""
    folder = pathlib.Path(folder)
    found = {}
    for path in sorted(folder.glob("curve_*.txt")):
        try:
            temp = float(path.stem.partition("_")[2])
        except ValueError:
            raise RuntimeError(f"{path} names no temperature") from None
        if temp in found or temp not in [float(value) for value in temps]:
            raise RuntimeError(f"{path} is a curve of a temperature not asked or written twice")
        found[temp] = path
    missing = [temp for temp in temps if float(temp) not in found]
    if missing:
        raise RuntimeError(f"the run in {folder} wrote no curve at {missing} C")
    curves = {}
    for temp, path in found.items():
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
        if len(rows) != CURVE_POINTS or any(len(row) != 2 * len(CURVE_COLUMNS) for row in rows):
            raise RuntimeError(f"{path} does not hold {CURVE_POINTS} rows of {2 * len(CURVE_COLUMNS)} numbers")
        try:
            values = [[float(value) for value in row] for row in rows]
        except ValueError:
            raise RuntimeError(f"{path} holds a value that is not a number") from None
        if any(not math.isfinite(value) for row in values for value in row):
            raise RuntimeError(f"{path} holds a value that is not finite")
        # each column pair starts with the ramp's time, 0.5 s a point
        if any(abs(row[column] - 0.5 * index) > 1e-6 for index, row in enumerate(values)
               for column in range(0, len(row), 2)):
            raise RuntimeError(f"{path} holds a point off the ramp's 0.5 s grid")
        curve = {"input_ua": [round(-1 + 0.01 * index, 2) for index in range(CURVE_POINTS)]}
        for column, name in enumerate(CURVE_COLUMNS):
            curve[name] = [row[2 * column + 1] for row in values]
        curves[temp] = curve
    return curves


def run_all(corner_names, temps, folder, netlists, codes=None, step=True, jobs=2, scan="up"):
    """Every corner asked, a run folder and one ngspice process each, jobs of them at once."""
    corners = runner.read_corners()
    decks = []
    for name in corner_names:
        given = codes[name] if codes is not None else None
        decks.append((name, functools.partial(run_corner, name, corners[name], temps, folder / name, netlists,
                                              given, step, scan)))
    return runner.run_corners(decks, jobs)


def point_rows(results):
    """One row for each corner and temperature, with every figure and each leg in a column of its own."""
    rows = []
    for corner, result in results.items():
        for temp, figures in result["points"].items():
            row = {"corner": corner, "temp": temp, "bias_code": result["codes"][0],
                   "centre_code": result["codes"][1]}
            for name, value in figures.items():
                if name == "iref_ua":
                    row.update({f"iref_ua_{leg}": current for leg, current in enumerate(value)})
                else:
                    row[name] = value
            rows.append(row)
    return rows


def limits(rows, figures):
    """The specification's limits of each figure at the nominal supply without mismatch, by figure name."""
    found = {}
    for row in rows:
        bench, _, name = row.get("figure", "").partition(".")
        if name not in figures or bench not in ("trimmed", "step") or row.get("stretch") or row.get("samples"):
            continue
        if "vdd" in row.get("at", {}):
            continue
        found[name] = (row["name"], row.get("min"), row.get("max"))
    return found


def summary(results, figures):
    """For each figure: its least and greatest value over the points, each with the first point that reads it, and
    its value at tt, 27 C (the mean of the legs for iref_ua), or None where that point was not run."""
    table = {}
    for name in figures:
        values = []
        for corner, result in results.items():
            for temp, point in result["points"].items():
                readings = point[name] if isinstance(point[name], list) else [point[name]]
                values += [(value, corner, temp) for value in readings]
        if not values or not all(math.isfinite(value) for value, _, _ in values):
            raise ValueError(f"the sweep has no finite value of {name}")
        least = min(values, key=lambda item: item[0])
        greatest = max(values, key=lambda item: item[0])
        typical = [value for value, corner, temp in values if (corner, temp) == TYPICAL]
        table[name] = {"least": least, "greatest": greatest,
                       "typical": sum(typical) / len(typical) if typical else None}
    return table


def limit_text(limit):
    if limit is None:
        return "no row"
    row, low, high = limit
    if low is not None and high is not None:
        return f"{low:g} to {high:g} ({row})"
    return f"at least {low:g} ({row})" if high is None else f"at most {high:g} ({row})"


def markdown(results, table, limit_table, description):
    lines = ["<!-- generated by pastrimsizer sweep (pastrimsizer/sweep.py) -->", "", "# Sweep of the neuron", "",
             description, "", "Each figure's least and greatest value over the points, with the first point that "
             "reads it, beside the specification's limit. The verdict is signoff's.", "",
             "| Figure | Least | At | Typical (tt, 27 C) | Greatest | At | Limit |", "|---|---|---|---|---|---|---|"]
    for name, entry in table.items():
        least, lcorner, ltemp = entry["least"]
        greatest, gcorner, gtemp = entry["greatest"]
        typical = "not run" if entry["typical"] is None else f"{entry['typical']:.5g}"
        lines.append(f"| {name} | {least:.5g} | {lcorner}, {ltemp:g} C | {typical} | {greatest:.5g} | "
                     f"{gcorner}, {gtemp:g} C | {limit_text(limit_table.get(name))} |")
    lines += ["", "| Corner | Temp (C) | Bias code | Centre code | "
              + " | ".join(name for name in table) + " |", "|---" * (4 + len(table)) + "|"]
    for corner, result in results.items():
        for temp, point in result["points"].items():
            cells = []
            for name in table:
                value = point[name]
                cells.append(f"{min(value):.5g} to {max(value):.5g}" if isinstance(value, list) else f"{value:.5g}")
            lines.append(f"| {corner} | {temp:g} | {result['codes'][0]} | {result['codes'][1]} | "
                         + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def main(corners_text=DEFAULT_CORNERS, temps_text="-40,27,85", codes_path=None, extracted=False, jobs=2):
    corner_names = runner.parse_corners(corners_text, runner.read_corners())
    temps = runner.parse_temps(temps_text)
    codes = trim.read_codes(codes_path, corner_names) if codes_path is not None else None
    netlists = runner.cell_netlists(extracted)
    folder = netlist.project_root() / "build" / "sweep"
    folder.mkdir(parents=True, exist_ok=True)
    results = run_all(corner_names, temps, folder, netlists, codes, step=True, jobs=jobs)
    figures = TRIMMED + STEP
    table = summary(results, figures)
    source = "the netlists that signoff extracted" if extracted else "the schematics in cells/"
    found = f"the codes of {netlist.shown(codes_path)}" if codes is not None else "the codes searched at 27 C"
    description = (f"Corners {', '.join(corner_names)} at {', '.join(f'{temp:g}' for temp in temps)} C on {source}, "
                   f"with {found}, from one ngspice process a corner.")
    write_csv(folder / "neuron.csv", point_rows(results))
    (folder / "neuron.md").write_text(markdown(results, table, limits(runner.read_rows(), figures), description))
    for name, entry in table.items():
        least, lcorner, ltemp = entry["least"]
        greatest, gcorner, gtemp = entry["greatest"]
        print(f"{name:18} {least:10.5g} ({lcorner}, {ltemp:g} C) to {greatest:10.5g} ({gcorner}, {gtemp:g} C)")
    print(f"wrote {netlist.shown(folder / 'neuron.md')} and {netlist.shown(folder / 'neuron.csv')}")
    return 0


def trim_main(codes_path, corners_text=DEFAULT_CORNERS, jobs=2):
    """The trim command: the codes of each corner searched at 27 C, written to the codes file."""
    corner_names = runner.parse_corners(corners_text, runner.read_corners())
    trim.writable(codes_path)
    netlists = runner.cell_netlists()
    folder = netlist.project_root() / "build" / "trim"
    folder.mkdir(parents=True, exist_ok=True)
    results = run_all(corner_names, TEMPS, folder, netlists, None, step=False, jobs=jobs)
    trim.write_codes(codes_path, results)
    print(f"{'corner':8} {'bias':>4} {'centre':>6} {'temp':>5} " + " ".join(f"{name:>16}" for name in trim.SHOWN))
    for corner, result in results.items():
        for temp, point in result["points"].items():
            figures = trim.shown_figures(point)
            print(f"{corner:8} {result['codes'][0]:4d} {result['codes'][1]:6d} {temp:5g} "
                  + " ".join(f"{figures[name]:16.6g}" for name in trim.SHOWN))
    print(f"wrote {netlist.shown(codes_path)}")
    return 0
