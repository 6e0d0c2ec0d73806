import concurrent.futures
import pathlib
import re

from pastrimsizer import netlist, spice

# the most points that one analysis of a run may take; the slowest analysis, the trimmed bench's input ramp, takes
# 1403 to 1405 on the schematic at the five process corners (doc/neuron.md, Sweep over corners)
POINT_LIMIT = 20000
STOPPED = re.compile(r"condition met: stop\s+after\s+(\d+)")
CONFIGURATION = "signoff/activation.toml"
EXTRACTED = "build/signoff/activation/netlists"
CELLS = ("neuron", "biasref")


def limited(deck_text, limit):
    """The deck with a breakpoint after limit points of any analysis. ngspice drops breakpoints at a reset, so one
    is set at the start of the control section and again after each reset."""
    if not isinstance(limit, int) or limit < 1:
        raise ValueError(f"the point limit must be a whole number of at least 1, not {limit!r}")
    lines = deck_text.splitlines()
    commands = [line.strip().lower() for line in lines]
    if ".control" not in commands:
        raise ValueError("the deck has no control section, so no point limit can be set in it")
    breakpoint_line = f"stop after {limit + 1}"
    limited_lines = []
    inside = False
    for line, command in zip(lines, commands):
        limited_lines.append(line)
        if command == ".control":
            inside = True
            limited_lines.append(breakpoint_line)
        elif command == ".endc":
            inside = False
        elif inside and command == "reset":
            limited_lines.append(breakpoint_line)
    return "\n".join(limited_lines) + "\n"


def run(deck_text, folder, counts, limit=POINT_LIMIT):
    """Run a whole deck in its own folder under the point limit. counts gives each figure that the deck must print
    and how many times; a figure missing or printed another number of times fails the run."""
    folder = pathlib.Path(folder)
    output, returncode = spice.execute(limited(deck_text, limit), folder)
    if STOPPED.search(output):
        raise RuntimeError(f"the run in {folder} passed its limit of {limit} points in one analysis")
    printed = spice.judged(output, returncode, folder)
    for name, count in counts.items():
        values = printed.get(name, [])
        if not values:
            raise RuntimeError(f"the run in {folder} printed no {name}")
        if len(values) != count:
            raise RuntimeError(f"the run in {folder} printed {name} {len(values)} times, not {count}")
    return printed


def read_corners(configuration=CONFIGURATION):
    """The corners of the specification by name, each as the keyword arguments of spice.corner_header."""
    path = netlist.project_root() / configuration
    if not path.is_file():
        raise ValueError(f"{configuration} does not exist (the commands run from the project's root)")
    corners = {}
    for entry in settings_with_includes(netlist.read_toml(path))["corner"]:
        if not isinstance(entry.get("name"), str) or entry.get("process") not in spice.PROCESSES:
            raise ValueError(f"{configuration} or its include has a corner without a name or a known process: "
                             f"{entry}")
        corners[entry["name"]] = {"process": entry["process"], "vdd": entry.get("vdd", 1.0),
                                  "res": entry.get("res", "nom"), "cap": entry.get("cap", "nom")}
    return corners


def read_rows(configuration=CONFIGURATION):
    """The rows of the specification and of the project, each a table with its name, figure and limits."""
    path = netlist.project_root() / configuration
    return settings_with_includes(netlist.read_toml(path))["spec"]


def settings_with_includes(settings):
    merged = {"corner": list(settings.get("corner", [])), "spec": list(settings.get("spec", []))}
    included = settings.get("include")
    if included:
        inner = settings_with_includes(netlist.read_toml(netlist.project_root() / included))
        merged["corner"] += inner["corner"]
        merged["spec"] += inner["spec"]
    return merged


def parse_corners(text, corners):
    """A comma-separated list of the specification's corner names, each once."""
    names = [name.strip() for name in text.split(",")]
    if not text.strip() or any(not name for name in names):
        raise ValueError(f"--corners {text!r} is not a comma-separated list of corners")
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise ValueError(f"unknown corner {unknown[0]} (the specification has {', '.join(corners)})")
    if len(set(names)) != len(names):
        raise ValueError(f"--corners {text!r} names a corner twice")
    return names


def parse_temps(text):
    """A comma-separated list of temperatures in C, each once, between -55 and 150."""
    try:
        temps = [float(value) for value in text.split(",")]
    except ValueError:
        raise ValueError(f"--temps {text!r} is not a comma-separated list of temperatures in C") from None
    for temp in temps:
        if not -55 <= temp <= 150:
            raise ValueError(f"--temps: {temp:g} C lies outside -55 to 150 C")
    if len(set(temps)) != len(temps):
        raise ValueError(f"--temps {text!r} names a temperature twice")
    return temps


def cell_netlists(extracted=False):
    """The text of the neuron's and biasref's netlists: the committed schematics, or those that signoff extracted."""
    root = netlist.project_root()
    folder = root / EXTRACTED if extracted else root / "cells"
    paths = [folder / f"{cell}.spice" for cell in CELLS]
    for path in paths:
        if not path.is_file():
            if extracted:
                raise ValueError(f"no extracted netlist: {netlist.shown(path)} does not exist "
                                 f"(signoff run extracts it)")
            raise ValueError(f"{netlist.shown(path)} does not exist")
    return "".join(path.read_text() for path in paths)


def run_corners(decks, jobs):
    """Run (corner, function) pairs on jobs workers; the results by corner, or the first error raised."""
    if not isinstance(jobs, int) or jobs < 1:
        raise ValueError(f"--jobs must be at least 1, not {jobs!r}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner: pool.submit(function) for corner, function in decks}
        # the first failure ends the command: the corners still queued are dropped and the running ones finish
        for future in concurrent.futures.as_completed(futures.values()):
            if future.exception() is not None:
                for other in futures.values():
                    other.cancel()
                raise future.exception()
        return {corner: future.result() for corner, future in futures.items()}
