import math
import pathlib
import re
import tomllib

import jinja2

TEMPLATES = pathlib.Path(__file__).resolve().parent / "templates"
MIN_LENGTH = 0.35
MIN_WIDTH = 0.42
RES_WIDTH = 0.35
RES_MIN_LENGTH = 0.5
TOML_PLACE = re.compile(r"\s*\(at line (\d+), column (\d+)\)$")


def shown(path):
    """A path as the user gave it, relative to the working folder where it lies below it."""
    path = pathlib.Path(path)
    try:
        return str(path.resolve().relative_to(pathlib.Path.cwd().resolve()))
    except ValueError:
        return str(path)


def read_text(path):
    """Read a text file of the user's; text that is not UTF-8 names the file."""
    data = pathlib.Path(path).read_bytes()
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise ValueError(f"{shown(path)}: not UTF-8 text (byte {error.start})") from None


def read_toml(path):
    """Read a TOML file; a syntax error names the file and the line, as path:line:column."""
    text = read_text(path)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        message = str(error)
        place = TOML_PLACE.search(message)
        if place:
            line, column = place.groups()
            raise ValueError(f"{shown(path)}:{line}:{column}: {message[:place.start()]}") from None
        raise ValueError(f"{shown(path)}: {message}") from None


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_sizes(path):
    sizes = read_toml(path)
    check_devices(sizes.get("device", {}), shown(path))
    return sizes


def check_devices(devices, where):
    if not isinstance(devices, dict):
        raise ValueError(f"{where}: device must be a table of [device.NAME] tables")
    for name, device in devices.items():
        if not isinstance(device, dict):
            raise ValueError(f"{where}: device {name} must be a table, not {device!r}")
        missing = {"model", "w", "l", "fingers"} - device.keys()
        if missing:
            raise ValueError(f"{where}: device {name} lacks {', '.join(sorted(missing))}")
        if device["model"] not in ("nfet", "pfet", "res"):
            raise ValueError(f"{where}: device {name} has model {device['model']!r}")
        for key in ("w", "l"):
            if not is_number(device[key]):
                raise ValueError(f"{where}: device {name} has {key} = {device[key]!r}, not a size in um")
        if device["model"] == "res":
            # res_xhigh_po is drawn at the kit's narrowest width only, whose model is sky130_fd_pr__res_xhigh_po_0p35
            if device["w"] != RES_WIDTH or device["l"] < RES_MIN_LENGTH:
                raise ValueError(f"{where}: resistor {name} must have w = {RES_WIDTH} and l of at least "
                                 f"{RES_MIN_LENGTH} um")
        elif device["l"] < MIN_LENGTH:
            raise ValueError(f"{where}: device {name} has l = {device['l']}, under {MIN_LENGTH} um")
        elif device["w"] < MIN_WIDTH:
            raise ValueError(f"{where}: device {name} has w = {device['w']}, under {MIN_WIDTH} um")
        fingers = device["fingers"]
        if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
            raise ValueError(f"{where}: device {name} has fingers = {fingers!r}")


def project_root():
    """Commands run from the project's root, which holds cells/ and benches/."""
    return pathlib.Path.cwd()


def cell_files(cell, *suffixes):
    """The files of a cell in cells/, which must exist."""
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", cell):
        raise ValueError(f"{cell!r} is not a cell name")
    folder = project_root() / "cells"
    paths = [folder / f"{cell}{suffix}" for suffix in suffixes]
    absent = [path for path in paths if not path.is_file()]
    if absent:
        known = sorted(path.stem for path in folder.glob("*.toml"))
        raise ValueError(f"no cell {cell}: {shown(absent[0])} does not exist "
                         f"(cells/ holds {', '.join(known) or 'no sizes file'})")
    return paths


def changed_devices(sizes_path, changes=None):
    """The devices of a sizes file, with changes, such as {"M3": {"w": 4.0}}, replacing sizes of its devices."""
    devices = read_sizes(sizes_path).get("device", {})
    for name, fields in (changes or {}).items():
        if name not in devices:
            raise ValueError(f"{shown(sizes_path)} has no device {name} to change")
        unknown = sorted(set(fields) - set(devices[name]))
        if unknown:
            raise ValueError(f"device {name} has no {', '.join(unknown)} to change")
        devices[name] = dict(devices[name], **fields)
    if changes:
        check_devices(devices, f"{shown(sizes_path)} as changed")
    return devices


def render_cell(cell, sizes_path=None, opened=False, changes=None):
    """The cell's schematic; changes, such as {"M3": {"w": 4.0}}, replace sizes of the file's devices."""
    if sizes_path is None:
        sizes_path, = cell_files(cell, ".toml")
    devices = changed_devices(sizes_path, changes)
    try:
        template = environment().get_template(f"{cell}.spice.j2")
    except jinja2.TemplateNotFound:
        raise ValueError(f"no cell {cell}: pastrimsizer has no template {cell}.spice.j2") from None

    def device(name):
        if name not in devices:
            raise ValueError(f"{shown(sizes_path)}: the {cell} schematic needs device {name}, which the file lacks")
        return devices[name]

    return template.render(device=device, opened=opened)


def gate_source(cell_text, device, node, value):
    """The cell with the gate of every finger of device (instances XDEVICE_k) moved onto node, and a source from
    node to the fingers' own gate net of the given value, after the last finger: a threshold offset of the device
    for a study. Returns the text and the gate net."""
    if node in cell_text:
        raise ValueError(f"the cell already has a node {node}")
    finger = re.compile(rf"^X{re.escape(device)}_\d+\s")
    lines = cell_text.splitlines()
    fingers = [index for index, line in enumerate(lines) if finger.match(line)]
    if not fingers:
        raise ValueError(f"the cell has no finger of {device}")
    gates = {lines[index].split()[2] for index in fingers}
    if len(gates) != 1:
        raise ValueError(f"the fingers of {device} have their gates on {', '.join(sorted(gates))}, not on one net")
    gate, = gates
    for index in fingers:
        fields = lines[index].split()
        lines[index] = " ".join(fields[:2] + [node] + fields[3:])
    lines.insert(fingers[-1] + 1, f"V{node} {node} {gate} {value}")
    return "\n".join(lines) + "\n", gate


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


# the start-up bench's check time, from the start of the supply ramp; doc/neuron.md gives the runs that set it
STARTUP_CHECK_US = 80


def render_bench(bench, scan="up", seeds=True, sweep="ramp"):
    """A bench deck. seeds=False leaves out the trimmed bench's nodesets, and sweep="dc" sweeps its input by a DC
    sweep instead of the slow ramp, for the runs that show that neither changes a figure."""
    if scan not in ("up", "down"):
        raise ValueError(f"scan must be up or down, not {scan!r}")
    if sweep not in ("ramp", "dc"):
        raise ValueError(f"sweep must be ramp or dc, not {sweep!r}")
    return environment().get_template(f"{bench}.sp.j2").render(scan=scan, check_us=STARTUP_CHECK_US, seeds=seeds,
                                                               sweep=sweep)


# the codes of biasref's 5-bit bias trim and of the neuron's 4-bit centre trim
BIAS_CODES = 32
CENTRE_CODES = 16


def render_sweep(temps, codes=None, step=True, scan="up", curves=False):
    """The deck of one corner for trim and sweep: the trimmed bench's circuit, the codes searched at 27 C (or
    codes, a bias and a centre code, given), then the trimmed figures (and with step, the step bench's settling)
    at each temperature with the codes held. With curves, each temperature also writes the ramp's points of OUT
    and of the followers' gates to curve_TEMP.txt in the run folder."""
    if scan not in ("up", "down"):
        raise ValueError(f"scan must be up or down, not {scan!r}")
    if not temps:
        raise ValueError("the sweep has no temperature")
    if codes is not None:
        bias, centre = codes
        if not (0 <= bias < BIAS_CODES and 0 <= centre < CENTRE_CODES):
            raise ValueError(f"codes {bias}, {centre} lie outside 0 to {BIAS_CODES - 1} and 0 to {CENTRE_CODES - 1}")
    return environment().get_template("sweep.sp.j2").render(
        temps=[repr(float(temp)) for temp in temps], codes=codes, step=step, scan=scan, seeds=True, sweep="ramp",
        curves=curves)


CELLS = ("neuron", "biasref")
BENCHES = ("trimmed", "step", "loop", "startup", "psrr", "offset")


def write_all():
    """Render every cell schematic and bench deck into cells/ and benches/."""
    root = project_root()
    rendered = {root / "cells" / f"{cell}.spice": render_cell(cell) for cell in CELLS}
    rendered.update({root / "benches" / f"{bench}.sp": render_bench(bench) for bench in BENCHES})
    for path, text in rendered.items():
        path.write_text(text)
    return list(rendered)
