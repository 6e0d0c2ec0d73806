import csv
import io
import math
import pathlib
import re
import tempfile

from pastrimsizer import netlist, spice


def read_table(path):
    """Read a CSV of code,deviation rows in scan order. Any row that is not two numbers fails."""
    text = pathlib.Path(path).read_text()
    rows = list(csv.reader(io.StringIO(text)))
    if not rows or [cell.strip() for cell in rows[0]] != ["code", "deviation"]:
        raise ValueError(f"{path}: the first row must be the header code,deviation")
    table = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 2:
            raise ValueError(f"{path}: row {number} has {len(row)} fields, not 2")
        try:
            code = int(row[0])
            deviation = float(row[1])
        except ValueError as error:
            raise ValueError(f"{path}: row {number} is not a code and a deviation: {row}") from error
        if not math.isfinite(deviation):
            raise ValueError(f"{path}: row {number} has a deviation that is not finite")
        table.append((code, deviation))
    return table


def choose(table, count=16, folder=None):
    """The code that the benches' choice takes from a table, run in ngspice through the same fragment."""
    codes = " ".join(f"({code})" for code, _ in table)
    deviations = " ".join(f"({deviation!r})" for _, deviation in table)
    fragment = netlist.environment().get_template("choose_code.ctl").render(count=count)
    deck = (
        "code choice on a table\n"
        "rload a 0 1k\n"
        ".control\n"
        "op\n"
        f"compose codes values {codes}\n"
        f"compose devs values {deviations}\n"
        f"{fragment}"
        "echo chosen_code = $&chosen\n"
        ".endc\n"
        ".end\n"
    )
    with tempfile.TemporaryDirectory() as scratch:
        figures = spice.run(deck, folder or scratch)
    if "chosen_code" not in figures:
        raise RuntimeError("the code choice printed no code")
    return int(figures["chosen_code"][0])


LEGS = 8


def read_legs(path):
    """Read a CSV of code,leg0..leg7 rows in scan order, each leg the current it sinks in uA. Any row that is
    not a code and eight finite numbers fails."""
    text = pathlib.Path(path).read_text()
    rows = list(csv.reader(io.StringIO(text)))
    header = ["code"] + [f"leg{leg}" for leg in range(LEGS)]
    if not rows or [cell.strip() for cell in rows[0]] != header:
        raise ValueError(f"{path}: the first row must be the header {','.join(header)}")
    table = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != LEGS + 1:
            raise ValueError(f"{path}: row {number} has {len(row)} fields, not {LEGS + 1}")
        try:
            code = int(row[0])
            legs = [float(cell) for cell in row[1:]]
        except ValueError as error:
            raise ValueError(f"{path}: row {number} is not a code and {LEGS} currents: {row}") from error
        if not all(math.isfinite(leg) for leg in legs):
            raise ValueError(f"{path}: row {number} has a current that is not finite")
        table.append((code, legs))
    return table


def legs_deck(table, fragment):
    """A deck whose DC sweep visits the rows of a table of leg currents in uA, with each leg sinking its current
    from its termination vlegN as biasref's legs do in the benches, and the fragment in its control section. The
    sweep has two points at least, so that every figure is a vector, as in the benches."""
    if not table:
        raise ValueError("the table of leg currents is empty")
    points = max(len(table), 2)
    rows = [table[min(index, len(table) - 1)] for index in range(points)]
    lines = ["leg currents from a table", "vrow row 0 0"]
    for leg in range(LEGS):
        pairs = ", ".join(f"{index}, {legs[leg]!r}u" for index, (_, legs) in enumerate(rows))
        lines += [f"vleg{leg} out{leg} 0 0.5", f"bleg{leg} out{leg} 0 i = pwl(v(row), {pairs})"]
    codes = ", ".join(f"{index}, {code}" for index, (code, _) in enumerate(rows))
    lines += [f"bcode bcode 0 v = pwl(v(row), {codes})", "rcode bcode 0 1k", ".control",
              f"dc vrow 0 {points - 1} 1", fragment, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def worst_legs(table, folder=None):
    """The worst leg of each row, |I - 1 uA| in uA, from the benches' fragment run in ngspice."""
    fragment = netlist.environment().get_template("worst_leg.ctl").render()
    fragment += "\nlet count = length(worst)\nlet index = 0\nwhile index < count\n  let one = worst[index]\n" \
                "  echo worst_leg_ua = $&one\n  let index = index + 1\nend\n"
    with tempfile.TemporaryDirectory() as scratch:
        figures = spice.run(legs_deck(table, fragment), folder or scratch)
    worst = figures.get("worst_leg_ua", [])[:max(len(table), 2)][:len(table)]
    if len(worst) != len(table):
        raise RuntimeError(f"the worst-leg fragment printed {len(worst)} values for {len(table)} rows")
    return worst


def choose_bias(table, folder=None):
    """The bias code that the benches' search takes from a table of leg currents: the code whose worst leg lies
    nearest 1 uA, a tie going to the lower code, from the benches' fragments run in ngspice."""
    fragment = netlist.environment().get_template("bias_choice.ctl").render() + "\necho chosen_code = $&chosen\n"
    with tempfile.TemporaryDirectory() as scratch:
        figures = spice.run(legs_deck(table, fragment), folder or scratch)
    if "chosen_code" not in figures:
        raise RuntimeError("the bias code choice printed no code")
    return int(figures["chosen_code"][0])


CODES_HEADER = ["corner", "bias_code", "centre_code"]
WHOLE = re.compile(r"-?[0-9]+")
# the trimmed figures at 27 C that the codes file gives beside the codes
AT_27 = ("worst_dev_mv", "centre_offset_mv", "slope_v_per_ua", "idd_zero_ua")
SHOWN = AT_27 + ("iref_min_ua", "iref_max_ua")
# the centre at the ends of the trim's range at 27 C, from the search
RANGE = ("centre_code0_mv", "centre_code15_mv")


def read_codes(path, corner_names):
    """The bias and centre codes of each corner asked, from a codes file that trim wrote. A garbled row, a code
    outside its range, a corner given twice or a corner asked and not given fails with the file and the row."""
    if not str(path):
        raise ValueError("the codes file is named by an empty path")
    where = netlist.shown(path)
    # a spreadsheet may begin the file with a byte-order mark, and blank rows carry nothing
    text = netlist.read_text(path).removeprefix("\ufeff")
    reader = csv.reader(io.StringIO(text))
    # each row numbered by the line of the file on which it ends
    rows = [(reader.line_num, row) for row in reader if any(cell.strip() for cell in row)]
    if not rows or [cell.strip() for cell in rows[0][1][:3]] != CODES_HEADER:
        raise ValueError(f"{where}: the first row must begin with the header {','.join(CODES_HEADER)}")
    width = len(rows[0][1])
    codes = {}
    for number, row in rows[1:]:
        if len(row) != width:
            raise ValueError(f"{where}: row {number} has {len(row)} fields, not {width}")
        corner = row[0].strip()
        fields = [row[1].strip(), row[2].strip()]
        if not all(WHOLE.fullmatch(field) for field in fields):
            raise ValueError(f"{where}: row {number} ({corner}) holds codes that are not whole numbers: "
                             f"{fields[0]}, {fields[1]}")
        bias, centre = int(fields[0]), int(fields[1])
        if not 0 <= bias < netlist.BIAS_CODES:
            raise ValueError(f"{where}: row {number} ({corner}) has bias code {bias}, outside 0 to "
                             f"{netlist.BIAS_CODES - 1}")
        if not 0 <= centre < netlist.CENTRE_CODES:
            raise ValueError(f"{where}: row {number} ({corner}) has centre code {centre}, outside 0 to "
                             f"{netlist.CENTRE_CODES - 1}")
        if corner in codes:
            raise ValueError(f"{where}: row {number} gives corner {corner} a second time")
        codes[corner] = (bias, centre)
    for name in corner_names:
        if name not in codes:
            raise ValueError(f"{where}: no row for corner {name}")
    return {name: codes[name] for name in corner_names}


def shown_figures(point):
    figures = {name: point[name] for name in AT_27}
    figures["iref_min_ua"] = min(point["iref_ua"])
    figures["iref_max_ua"] = max(point["iref_ua"])
    return figures


def writable(path):
    """The path of a codes file to write, checked before any run: not empty, not a folder, in a folder that exists
    or can be made."""
    if not str(path):
        raise ValueError("the codes file is named by an empty path")
    path = pathlib.Path(path)
    if path.is_dir():
        raise ValueError(f"{netlist.shown(path)} is a folder, not a codes file")
    path.parent.mkdir(parents=True, exist_ok=True)
    return path


def write_codes(path, results):
    with open(writable(path), "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(CODES_HEADER + list(SHOWN) + list(RANGE))
        for corner, result in results.items():
            figures = shown_figures(result["points"][27.0])
            writer.writerow([corner, *result["codes"]] + [repr(figures[name]) for name in SHOWN]
                            + [repr(result["searched"][name]) for name in RANGE])
