import os
import pathlib
import re
import subprocess

from pastrimsizer.netlist import project_root
from pastrimsizer.tools import require, sky130a

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("low", "nom", "high")
RESCAP = {"low": "low", "nom": "typical", "high": "high"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"error|could not|no such|not available|failed|singular|aborted|too small", re.IGNORECASE)
# ngspice tries dynamic gmin stepping, then true gmin stepping, then source stepping; a gmin stepping that failed
# is no failure of the run when a later method completes
GMIN_FAILED = re.compile(r"^Warning: (Dynamic|True) gmin stepping failed$")
# a singular matrix in the direct iteration of an operating point that ngspice then finds by stepping is no failure
# either; under the HSPICE behaviour it is seen in res_xhigh_po's inner nodes (doc/biasref.md, Simulation notes)
SINGULAR = re.compile(r"^Warning: singular matrix:\s+check node \S+$")
STARTING = re.compile(r"^Note: Starting (dynamic gmin|true gmin|source) stepping$", re.IGNORECASE)
COMPLETED = re.compile(r"^Note: (Source|Dynamic gmin|True gmin|gmin) stepping completed", re.IGNORECASE)
SETTINGS = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def corner_header(process, temp, vdd=1.0, res="nom", cap="nom", mismatch=False, seed=1):
    if process not in PROCESSES:
        raise ValueError(f"unknown process corner {process!r}")
    if res not in PASSIVES or cap not in PASSIVES:
        raise ValueError(f"unknown passive corner {res!r}, {cap!r}")
    combined = sky130a("libs.tech", "combined")
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{res}.spice",
        f".include {combined}/continuous/parameters_cap_{cap}.spice",
    ]
    for model in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{model}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}.spice",
        f".include {combined}/rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}__lin.spice",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def bench_body(deck_text):
    """The deck without its title line and its own includes of cells and models."""
    lines = deck_text.splitlines()[1:]
    kept = [line for line in lines if not re.match(r"^\s*\.(include|lib)\b", line, re.IGNORECASE)]
    return "\n".join(kept) + "\n"


def circuit_part(deck_text, source):
    """The part of a bench deck before its one control section, which must hold exactly one line starting with
    source (the source that a study's own control section alters)."""
    if deck_text.count(".control") != 1:
        raise ValueError("the bench does not have exactly one .control section")
    head = deck_text[:deck_text.index(".control")]
    if sum(line.startswith(source) for line in head.splitlines()) != 1:
        raise ValueError(f"the bench has no single line starting {source!r}")
    return head


def failed_lines(output):
    """The lines of an ngspice log that void its run."""
    lines = [line.strip() for line in output.splitlines()]
    failures = []
    for number, line in enumerate(lines):
        if not FAILURE.search(line) or line.startswith("Note"):
            continue
        if GMIN_FAILED.match(line) and any(COMPLETED.match(later) for later in lines[number + 1:]):
            continue
        following = [later for later in lines[number + 1:] if later]
        if (SINGULAR.match(line) and following and STARTING.match(following[0])
                and any(COMPLETED.match(later) for later in following[1:])):
            continue
        failures.append(line)
    return failures


def execute(deck_text, folder):
    """Run one deck in batch in its own folder and return its log and exit status."""
    ngspice = require("ngspice")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SETTINGS)
    (folder / "run.sp").write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        [ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment
    )
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    return output, result.returncode


def judged(output, returncode, folder):
    """The figures that a run printed, or RuntimeError naming the first line that voids it."""
    failures = failed_lines(output)
    if failures or returncode != 0:
        reason = failures[0] if failures else f"ngspice exited {returncode}"
        raise RuntimeError(f"ngspice reported: {reason}; see {pathlib.Path(folder) / 'run.log'}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def run(deck_text, folder):
    """Run one deck in batch in its own folder and return the figures it printed."""
    return judged(*execute(deck_text, folder), folder)


def run_bench(bench, cells, folder, process="tt", temp=27, **corner):
    """Run benches/BENCH.sp on the given cell netlists at one corner."""
    deck = (project_root() / "benches" / f"{bench}.sp").read_text()
    netlists = "".join(pathlib.Path(path).read_text() for path in cells)
    return run_deck(deck, netlists, folder, process, temp, bench, **corner)


def run_deck(deck_text, netlists, folder, process="tt", temp=27, name="bench", **corner):
    """Run the text of a bench deck on the text of cell netlists at one corner."""
    return run(compose(deck_text, netlists, process, temp, name, **corner), folder)


def compose(deck_text, netlists, process="tt", temp=27, name="bench", **corner):
    """A bench deck with the corner's models and the cell netlists in place of its own includes."""
    text = f"* {name} at {process}, {temp} C\n" + corner_header(process, temp, **corner) + netlists
    return text + bench_body(deck_text)
