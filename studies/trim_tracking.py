"""Study: how a trimmed-out offset drifts with the centre code held, for the body trim of the committed cell beside
the current trim of commit 70c1a40. A source in series with the gate of every finger of M4 raises that gate above
NG by a fixed shift, as a threshold mismatch of M4 would, or with --device M3 raises the gate of every finger of M3
above PG, as a threshold mismatch of the PMOS side would. For each shift the trimmed bench of the cell's own commit
searches the bias and centre codes at 27 C and holds them at -40, 27 and 85 C. The study prints the untrimmed
centre (code 8 at 27 C), the code, the trimmed centre at each temperature, its drift from 27 C less the drift of
the unshifted cell at the same corner, and that drift as a share of the offset that the shift adds at code 8.
NG's least voltage over the runs shows whether any run stood in the latched state of the loops.
Run: .venv/bin/python studies/trim_tracking.py [--device M4|M3] [--jobs N] [PROCESS ...]  (default M4, 2 jobs
and tt; about four minutes a process on two cores; run folders in build/studies/trim_tracking/)
"""

import argparse
import concurrent.futures
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pastrimsizer import netlist, spice  # noqa: E402

OLD_COMMIT = "70c1a40"
SHIFTS_MV = (-1.6, -0.8, 0.0, 0.8, 1.6)
TEMPS = (-40, 27, 85)
# the device whose threshold is shifted, and the gate that its fingers share
GATES = {"M4": "NG", "M3": "PG"}


def shifted(cell_text, shift_mv, device="M4"):
    """The cell with the gate of every finger of the device on a node of its own, held shift_mv above the device's
    gate (NG for M4, PG for M3) by a source."""
    if device not in GATES:
        raise ValueError(f"the study shifts {' or '.join(GATES)}, not {device!r}")
    text, gate = netlist.gate_source(cell_text, device, f"{GATES[device]}_SHIFT", f"{shift_mv:g}m")
    if gate != GATES[device]:
        raise ValueError(f"{device} has its gate on {gate}, not on {GATES[device]}")
    return text


def git_show(path):
    return subprocess.run(["git", "show", f"{OLD_COMMIT}:{path}"], cwd=netlist.project_root(), check=True,
                          capture_output=True, text=True).stdout


def sources():
    """The neuron, biasref and trimmed bench of the working tree and of the old commit, by trim."""
    root = netlist.project_root()
    return {
        "body": ((root / "cells" / "neuron.spice").read_text(), (root / "cells" / "biasref.spice").read_text(),
                 (root / "benches" / "trimmed.sp").read_text()),
        "current": (git_show("cells/neuron.spice"), git_show("cells/biasref.spice"), git_show("benches/trimmed.sp")),
    }


def tracking(results, trim, process):
    """For each shift: untrimmed centre, code, trimmed centres, their drift relative to the unshifted cell, and the
    drift in percent of the offset that the shift adds at code 8 (None for no shift)."""
    def centre(shift, temp):
        return results[trim, process, shift, temp]["centre_offset_mv"][0]

    nominal = results[trim, process, 0.0, 27]["centre_code8_mv"][0]
    rows = []
    for shift in SHIFTS_MV:
        codes = {results[trim, process, shift, temp]["centre_code"][0] for temp in TEMPS}
        if len(codes) != 1:
            raise RuntimeError(f"{trim} trim, {process}, shift {shift:g} mV: the held code differs between "
                               f"temperatures ({sorted(codes)})")
        untrimmed = results[trim, process, shift, 27]["centre_code8_mv"][0]
        centres = [centre(shift, temp) for temp in TEMPS]
        drifts = [(centre(shift, temp) - centre(shift, 27)) - (centre(0.0, temp) - centre(0.0, 27))
                  for temp in TEMPS if temp != 27]
        added = untrimmed - nominal
        shares = [100 * drift / added if shift else None for drift in drifts]
        rows.append((shift, untrimmed, int(codes.pop()), centres, drifts, shares))
    return rows


def main(argv):
    parser = argparse.ArgumentParser(prog="trim_tracking")
    parser.add_argument("--device", choices=sorted(GATES), default="M4")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("processes", nargs="*", default=["tt"])
    options = parser.parse_args(argv)
    processes, device = options.processes, options.device
    for process in processes:
        if process not in spice.PROCESSES:
            raise SystemExit(f"trim_tracking: unknown process corner {process!r}")
    if options.jobs < 1:
        raise SystemExit("trim_tracking: --jobs must be at least 1")
    base = netlist.project_root() / "build" / "studies" / "trim_tracking"
    texts = sources()
    jobs = [(trim, process, shift, temp) for process in processes for trim in texts for shift in SHIFTS_MV
            for temp in TEMPS]

    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {}
        for trim, process, shift, temp in jobs:
            cell, biasref, bench = texts[trim]
            folder = base / f"{trim}_{device}_{process}_{shift:+g}mV_{temp}C"
            futures[trim, process, shift, temp] = pool.submit(
                spice.run_deck, bench, shifted(cell, shift, device) + biasref, folder, process, temp)
        results = {job: future.result() for job, future in futures.items()}

    print(f"threshold of {device} shifted")
    print("trim     point  shift (mV)  code 8 (mV)  code  centre -40, 27, 85 C (mV)   drift less nominal's "
          "-40, 85 C (mV)  share -40, 85 C (%)")
    for process in processes:
        for trim in texts:
            for shift, untrimmed, code, centres, drifts, shares in tracking(results, trim, process):
                share = "".join(f"{value:8.1f}" if value is not None else f"{'-':>8}" for value in shares)
                print(f"{trim:8} {process:5} {shift:+10.2f} {untrimmed:12.2f} {code:5d}  "
                      f"{centres[0]:8.2f} {centres[1]:8.2f} {centres[2]:8.2f}    {drifts[0]:8.2f} {drifts[1]:8.2f}"
                      f"       {share}")
    least = min(figures["ng_margin_v"][0] for figures in results.values())
    print(f"NG's least voltage over the {len(results)} runs: {least:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
