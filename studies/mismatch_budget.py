"""Study: which devices of the neuron set the spread of its centre and slope under mismatch, and by how much.

The kit draws mismatch as a threshold shift alone, of sigma A/sqrt(W L) for each finger (W and L in um; A is
sw_mm_vth0 of models_global.spice, read from the kit). A threshold shift is the same as a voltage in series with
the gate, so the study puts one source in series with the gates of all fingers of one device at a time, and reads
OUT at zero input and at plus and minus 10 nA with the centre code held at 8, at tt and -40, 27 and 85 C, with the
source at plus and minus 1 mV. That gives each device's sensitivity of the centre (mV per mV) and of the slope
(percent per mV); times the device's own sigma (A over the square root of the fingers' summed area) it gives the
device's share of each spread, and the shares of independent devices add as squares.

The trim takes out the centre at 27 C, so what is left of a device's share at another temperature is its drift,
S(T) - S(27 C) x r(T), where r(T) is the trim step at T over the step at 27 C (codes 7 and 9 beside code 8, read
in the same runs), as a code held from 27 C scales it.

The shares are linear, at the nominal operating point; the mismatch sizing study holds them against 20 drawn
samples. Run: .venv/bin/python studies/mismatch_budget.py [--jobs N] [--change DEV:FIELD=VALUE ...]
(about five minutes on eight cores; the changes resize devices of cells/neuron.toml in the rendered cell only)
"""

import argparse
import concurrent.futures
import math
import pathlib
import re
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pastrimsizer import netlist, spice  # noqa: E402
from pastrimsizer.tools import sky130a  # noqa: E402

TEMPS = (-40, 27, 85)
OFFSET_MV = 1.0
STEP_NA = 10.0
# the slope is read where OUT crosses half supply, found by a straight line through the first sweep; a crossing
# that misses half supply by more than this voids the run
RECENTRED_MAX_MV = 1.0
FINGER = re.compile(r"^X(?P<device>[A-Z0-9]+)_\d+ .*sky130_fd_pr__(?P<model>[np]fet)_01v8_lvt ")


def pelgrom_mv(text, model):
    """The kit's threshold-mismatch coefficient of the lvt device, in mV um, from the text of models_global.spice."""
    match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{model}_01v8_lvt\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise ValueError(f"the kit's global models give no sw_mm_vth0 for {model}_01v8_lvt")
    return 1000 * float(match.group(1))


def device_sigma_mv(coefficient, w, l, fingers):
    """Sigma of a device's threshold, its fingers drawn independently and averaged: A over sqrt(fingers W L)."""
    if min(w, l, fingers) <= 0:
        raise ValueError(f"a device of {fingers} fingers of {w}/{l} um has no area")
    return coefficient / math.sqrt(fingers * w * l)


def offset_cell(cell, device):
    """The cell with one source, VOS_DEVICE of value {dvt}, in series with the gates of every finger of device."""
    return netlist.gate_source(cell, device, f"OS_{device}", "dc {dvt}")[0]


def devices_of(cell):
    """Each transistor of the cell with its model, in the netlist's order."""
    found = {}
    for line in cell.splitlines():
        match = FINGER.match(line)
        if match:
            found.setdefault(match["device"], match["model"])
    if not found:
        raise ValueError("the cell has no transistor")
    return found


def deck(device):
    """The neuron on the stand-ins at code 8 (and 7 and 9 without an offset), read at three input currents."""
    templates = netlist.environment()
    lines = ["mismatch budget", ".param dvt = 0", "vdd vdd 0 {vdd}", templates.get_template("standins.sp").render(),
             "iin 0 in dc 0", templates.get_template("code_sources.sp").render(),
             "xdut vdd 0 in out ib mid fbb q1 q3 c0 c1 c2 c3 neuron", ".options klu", ".control", "set num_threads=1"]
    # each point is an operating point of its own under the HSPICE behaviour; the input's points are read as
    # one DC sweep for each offset
    settings = [("n", -OFFSET_MV), ("p", OFFSET_MV)] if device else [("z", 0.0)]
    for tag, offset in settings:
        lines += [f"alterparam dvt = {offset / 1000}", "reset",
                  f"dc iin -{STEP_NA}n {STEP_NA}n {STEP_NA}n",
                  "let centre = 1000*(v(out)[1] - v(vdd)[1]/2)",
                  f"let slope = (v(out)[2] - v(out)[0])/{2 * STEP_NA / 1000}",
                  f"echo centre_{tag}_mv = $&centre",
                  # the slope where the output crosses half supply, as after a trim that cancels the offset
                  "let cross = -1e-9*centre/slope",
                  f"let low = cross - {STEP_NA}e-9", f"let high = cross + {STEP_NA}e-9",
                  f"dc iin $&low $&high {STEP_NA}n",
                  "let recentred = 1000*(v(out)[1] - v(vdd)[1]/2)",
                  f"let slope = (v(out)[2] - v(out)[0])/{2 * STEP_NA / 1000}",
                  f"echo recentred_{tag}_mv = $&recentred", f"echo slope_{tag}_v_per_ua = $&slope"]
    if not device:
        for code in (7, 9):
            lines += [f"alter vcode dc = {code}", "op", "let c = 1000*(v(out) - v(vdd)/2)",
                      f"echo centre_code{code}_mv = $&c"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def shares(figures, nominal, sigma_mv):
    """A device's sensitivities and its shares of the spreads at each temperature. figures and nominal map each
    temperature to the run's figures (with the offset runs, and the nominal run with codes 7 and 9)."""
    if set(figures) != set(TEMPS) or set(nominal) != set(TEMPS):
        raise ValueError(f"a device needs runs at {TEMPS} C")
    result = {}
    step27 = step_mv(nominal[27])
    for temp in TEMPS:
        run, base = figures[temp], nominal[temp]
        for tag in ("n", "p"):
            if abs(one(run, f"recentred_{tag}_mv")) > RECENTRED_MAX_MV:
                raise ValueError(f"at {temp} C the output crosses {one(run, f'recentred_{tag}_mv'):+.3f} mV from half "
                                 f"supply, not within {RECENTRED_MAX_MV} mV")
        centre = (one(run, "centre_p_mv") - one(run, "centre_n_mv")) / (2 * OFFSET_MV)
        slope = 100 * (one(run, "slope_p_v_per_ua") - one(run, "slope_n_v_per_ua")) / (
            2 * OFFSET_MV * one(base, "slope_z_v_per_ua"))
        result[temp] = {"centre_per_mv": centre, "slope_pct_per_mv": slope, "centre_mv": abs(centre) * sigma_mv,
                        "slope_pct": abs(slope) * sigma_mv}
    for temp in TEMPS:
        held = result[temp]["centre_per_mv"] - result[27]["centre_per_mv"] * step_mv(nominal[temp]) / step27
        result[temp]["drift_mv"] = abs(held) * sigma_mv
    return result


def one(figures, name):
    values = figures.get(name)
    if not values or len(values) != 1:
        raise ValueError(f"the run printed {name} {len(values or [])} times, not once")
    return values[0]


def step_mv(figures):
    """The trim step at code 8: half the centre's change from code 7 to code 9 (a higher code raises the centre)."""
    step = (one(figures, "centre_code9_mv") - one(figures, "centre_code7_mv")) / 2
    if step <= 0:
        raise ValueError(f"the trim step reads {step:.3f} mV, not a positive step")
    return step


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def parse_change(text):
    match = re.fullmatch(r"([A-Z0-9]+):(w|l|fingers)=([0-9.]+)", text)
    if not match:
        raise SystemExit(f"mismatch_budget: {text!r} is not DEV:FIELD=VALUE with FIELD w, l or fingers")
    value = int(match.group(3)) if match.group(2) == "fingers" else float(match.group(3))
    return match.group(1), match.group(2), value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--change", action="append", default=[])
    args = parser.parse_args(argv)
    changes = {}
    for text in args.change:
        device, field, value = parse_change(text)
        changes.setdefault(device, {})[field] = value
    cell = netlist.render_cell("neuron", changes=changes)
    sizes = netlist.changed_devices(netlist.cell_files("neuron", ".toml")[0], changes)
    globals_text = pathlib.Path(sky130a("libs.tech", "combined", "continuous", "models_global.spice")).read_text()
    coefficients = {model: pelgrom_mv(globals_text, model) for model in ("nfet", "pfet")}
    models = devices_of(cell)
    with tempfile.TemporaryDirectory() as scratch, concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        scratch = pathlib.Path(scratch)

        def submit(device, temp):
            text = offset_cell(cell, device) if device else cell
            return pool.submit(spice.run_deck, deck(device), text, scratch / f"{device or 'nominal'}_{temp}",
                               "tt", temp)

        nominal = {temp: submit(None, temp) for temp in TEMPS}
        runs = {device: {temp: submit(device, temp) for temp in TEMPS} for device in models}
        nominal = {temp: future.result() for temp, future in nominal.items()}
        table = {}
        for device, futures in runs.items():
            size = sizes[device]
            sigma = device_sigma_mv(coefficients[models[device]], size["w"], size["l"], size["fingers"])
            table[device] = (sigma, shares({temp: future.result() for temp, future in futures.items()},
                                           nominal, sigma))
    print("changes: " + (", ".join(args.change) or "none (cells/neuron.toml)"))
    for temp in TEMPS:
        print(f"{temp} C: slope {one(nominal[temp], 'slope_z_v_per_ua'):.4f} V/uA, centre at code 8 "
              f"{one(nominal[temp], 'centre_z_mv'):+.2f} mV, step {step_mv(nominal[temp]):.3f} mV")
    print("device  model  sigma_vt_mv  centre_per_mv_27C  centre_27C_mv  drift_-40C_mv  drift_85C_mv  "
          "slope_-40C_pct  slope_27C_pct  slope_85C_pct")
    order = sorted(table, key=lambda name: -max(table[name][1][27]["centre_mv"], table[name][1][-40]["slope_pct"]))
    for device in order:
        sigma, result = table[device]
        print(f"{device:6}  {models[device]}   {sigma:9.3f}  {result[27]['centre_per_mv']:+14.3f}  "
              f"{result[27]['centre_mv']:12.2f}  {result[-40]['drift_mv']:12.2f}  {result[85]['drift_mv']:12.2f}  "
              f"{result[-40]['slope_pct']:13.2f}  {result[27]['slope_pct']:13.2f}  {result[85]['slope_pct']:13.2f}")
    totals = {}
    for label, key, temp in (("centre at 27 C", "centre_mv", 27), ("drift at -40 C", "drift_mv", -40),
                             ("drift at 85 C", "drift_mv", 85), ("slope at -40 C", "slope_pct", -40),
                             ("slope at 27 C", "slope_pct", 27), ("slope at 85 C", "slope_pct", 85)):
        totals[label] = root_sum_square(result[temp][key] for _, result in table.values())
    print("root sum of squares: " + ", ".join(f"{key} {value:.2f}" for key, value in totals.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
