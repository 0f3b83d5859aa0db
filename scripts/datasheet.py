#!/usr/bin/env python3
import csv
import math
import pathlib
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

import waveform
from waveform import read_ascii_raw

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "datasheet"
DOC = ROOT / "doc"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
BRANCHES = range(4)
CLOCK_PERIOD = 1e-6
RELEASE_CYCLES = 2    # cal falls this many cycles before done rises
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
NODES = ["v(done)", "v(rst_n)", "v(clk)", "v(range_5u)", "v(iref)", "v(xdut.xcore.sense)", "v(xdut.xcore.vbp)", "v(xdut.deliver)",
         "v(xdut.cal)", "i(vidd)"] + [f"i(vout{branch})" for branch in BRANCHES] \
    + [f"v(code{branch}_{bit})" for branch in BRANCHES for bit in range(5)]


# READERS

def read_columns(path, names):
    """Columns of a wrdata file written with one scale and vector names, checked against names."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or lines[0].split() != names:
        raise ValueError(f"{path}: header {lines[:1]} is not {names}")
    try:
        rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: expected at least two rows of {len(names)} numbers")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def read_figures(path):
    figures = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise ValueError(f"{path}: figure {match[1]} reads {match[2]!r}") from None
    return figures


def read_draws(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["draw", "branch", "code", "error_pct"]:
        raise ValueError(f"{path}: header {rows[:1]} is not draw,branch,code,error_pct")
    draws = {}
    for number, row in enumerate(rows[1:], start=2):
        try:
            draw, branch, code, error = int(row[0]), int(row[1]), float(row[2]), float(row[3])
        except (ValueError, IndexError):
            raise ValueError(f"{path}: line {number} reads {row}") from None
        if len(row) != 4 or branch not in BRANCHES or code != int(code) or not 0 <= code <= 31 \
                or not math.isfinite(error) or branch in draws.setdefault(draw, {}):
            raise ValueError(f"{path}: line {number} reads {row}")
        draws[draw][branch] = (int(code), error)
    if not draws or any(len(branches) != len(BRANCHES) for branches in draws.values()):
        raise ValueError(f"{path}: every draw must hold the four branches once")
    codes = numpy.array([[draws[draw][branch][0] for branch in BRANCHES] for draw in sorted(draws)])
    errors = numpy.array([[draws[draw][branch][1] for branch in BRANCHES] for draw in sorted(draws)])
    return codes, errors


# MEASUREMENTS ON WAVEFORMS

def crossing(time, signal, level, after=None):
    """First time after 'after' at which the signal rises through level, interpolated."""
    start = time[0] if after is None else after
    above = signal >= level
    rising = numpy.nonzero(~above[:-1] & above[1:] & (time[1:] > start))[0]
    if not len(rising):
        return None
    index = rising[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return max(time[index] + fraction * (time[index + 1] - time[index]), start)


def window_mean(time, signal, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is not inside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.concatenate(([numpy.interp(start, time, signal)], signal[inside], [numpy.interp(stop, time, signal)]))
    return float(numpy.sum((values[1:] + values[:-1]) * numpy.diff(points)) / 2 / (stop - start))


def settle_time(time, signal, start, final, band):
    """Time from start until the signal stays within band (a fraction) of final for good."""
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:.4g} s is not inside the run")
    outside = (numpy.abs(signal - final) > band * abs(final)) & (time >= start)
    if outside[-1]:
        raise ValueError(f"the signal is not within {band:.2%} of {final:.4g} at the end of the run")
    if not outside.any():
        return 0.0
    return float(time[numpy.nonzero(outside)[0][-1] + 1] - start)


def final_codes(data, index=-1):
    """The four codes from the code pins at one time point; a level between the rails fails."""
    high = numpy.max(data["v(clk)"])
    codes = []
    for branch in BRANCHES:
        code = 0
        for bit in range(5):
            level = data[f"v(code{branch}_{bit})"][index] / high
            if 0.2 < level < 0.8:
                raise ValueError(f"code{branch}_{bit} sits at {level:.0%} of the supply")
            code += int(level >= 0.5) << bit
        codes.append(code)
    return codes


def calibration(data):
    """Edges, cycles, codes and the outputs of one calibrate run; done may never rise."""
    time = data["time"]
    half = numpy.max(data["v(clk)"]) / 2
    reset = crossing(time, data["v(rst_n)"], half)
    if reset is None:
        raise ValueError("rst_n never rises")
    edge = crossing(time, data["v(clk)"], half, after=reset)
    if edge is None:
        raise ValueError("no clock edge after rst_n rises")
    done = crossing(time, data["v(done)"], half, after=reset)
    handover = edge + 5 * CLOCK_PERIOD
    result = {"reset": reset, "handover": handover, "done": done, "codes": final_codes(data)}
    result["cycles"] = None if done is None else 1 + round((done - edge) / CLOCK_PERIOD)
    stop = time[-1] if done is None else min(done + 20e-6, time[-1])
    result["outputs"] = [window_mean(time, data[f"i(vout{branch})"], stop - 10e-6, stop) for branch in BRANCHES]
    own = data["i(vidd)"] - sum(data[f"i(vout{branch})"] for branch in BRANCHES)
    result["supply"] = window_mean(time, own, stop - 10e-6, stop)
    result["iref"] = window_mean(time, data["v(iref)"], stop - 10e-6, stop)
    search = (time >= handover) & (time <= (done if done is not None else stop))
    sense = data["v(xdut.xcore.sense)"][search]
    result["sense"] = (float(numpy.min(sense)), float(numpy.max(sense)))
    return result


def running_mean(time, signal, width):
    """Mean over the width before each time point, valid from the start of the run plus width on."""
    integral = numpy.concatenate(([0.0], numpy.cumsum((signal[1:] + signal[:-1]) / 2 * numpy.diff(time))))
    return (integral - numpy.interp(time - width, time, integral)) / width


def turn_on(data, done, width=100e-9):
    """Worst output at the end of calibration: its level in the cycle before cal falls, its lowest
    value within 3 us after cal falls, and its settling to 1% and 0.5% of its final value from
    cal falling."""
    time = data["time"]
    release = done - RELEASE_CYCLES * CLOCK_PERIOD
    if release - 1e-6 < time[0] + width:
        raise ValueError(f"done at {done:.4g} s leaves no cycle before cal falls")
    worst = {"overlap": math.inf, "lowest": math.inf, "settle_1pct": 0.0, "settle_05pct": 0.0}
    for branch in BRANCHES:
        current = data[f"i(vout{branch})"]
        final = window_mean(time, current, done + 10e-6, done + 20e-6)
        # The aggressor's edges reach the pins through their capacitance and carry no net charge,
        # so each output is taken as its mean over the 100 ns before each point.
        mean = running_mean(time, current, width)
        after = (time >= release + width) & (time <= release + 3e-6)
        worst["overlap"] = min(worst["overlap"], window_mean(time, current, release - 0.9e-6, release - 0.1e-6))
        worst["lowest"] = min(worst["lowest"], float(numpy.min(mean[after])))
        worst["settle_1pct"] = max(worst["settle_1pct"], settle_time(time, mean, release, final, 0.01))
        worst["settle_05pct"] = max(worst["settle_05pct"], settle_time(time, mean, release, final, 0.005))
    return worst


def temperature_moves(temperature, currents, trim_temperature):
    """Largest move of each output from its value at the trim temperature, in percent."""
    match = numpy.nonzero(numpy.abs(temperature - trim_temperature) < 0.01)[0]
    if len(match) != 1:
        raise ValueError(f"the sweep has no single point at {trim_temperature} C")
    trimmed = currents[:, match[0]]
    if numpy.any(trimmed <= 0):
        raise ValueError("an output delivers nothing at the trim temperature")
    return list(numpy.max(numpy.abs(currents - trimmed[:, None]), axis=1) / trimmed * 100)


def model_summary(codes, errors, limit=2.5):
    worst = numpy.max(numpy.abs(errors), axis=1)
    return {"draws": len(codes), "code_min": int(codes.min()), "code_max": int(codes.max()),
            "yield_pct": float(numpy.mean(worst <= limit) * 100), "worst_pct": float(worst.max())}


# CALIBRATE RUNS AT TT
# Run folder and nominal output of each range
RANGES = {"20 uA": ("tt/spec/calibrate/tt", 20.0), "5 uA": ("tt_5u/spec/calibrate/tt_range_5u_1.0", 5.0)}
RERUNS = [("typical", "20 uA"), ("no_iref", "20 uA"), ("typical", "5 uA")]
PARALLEL_RUNS = 2


def calibrate_folder(range_name="20 uA"):
    return RUNS / RANGES[range_name][0]


def zero_iref(deck):
    """The reference source at zero, not removed, so that its 100 Mohm and 5 pF stay on the pin."""
    deck, sources = re.subn(r"(?m)^iref 0 iref 10u$", "iref 0 iref 0", deck)
    if sources != 1:
        raise ValueError(f"{calibrate_folder() / 'run.sp'}: no single 10 uA iref source")
    return deck


def rerun(name, range_name):
    """One rerun of a range's calibrate deck with more nodes saved, and the figures that it prints."""
    folder = calibrate_folder(range_name)
    process = waveform.start_rerun(folder, name, NODES, zero_iref if name == "no_iref" else None)
    failed = process.wait() != 0
    log = (folder / f"{name}.log").read_text()
    if failed or re.search(r"(?im)^error\b", log) or not (folder / f"{name}.raw").exists():
        raise ValueError(f"the {name} rerun failed, see {folder / name}.log")
    figures = read_figures(folder / f"{name}.log")
    check_nominal(figures, range_name, folder / f"{name}.log")
    return figures


def check_nominal(figures, range_name, path):
    """The nominal that the deck's measurement chose from its range pin, against the range of the run."""
    nominal = RANGES[range_name][1]
    if figures.get("nominal_ua") != nominal:
        raise ValueError(f"{path}: nominal_ua is {figures.get('nominal_ua')}, not {nominal:g} for the {range_name} range")


def rerun_calibrate():
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        results = list(pool.map(lambda job: rerun(*job), RERUNS))
    for (name, range_name), figures in zip(RERUNS, results):
        print(f"{name}, {range_name} range: " + ", ".join(f"{key}={value:g}" for key, value in figures.items()))


def load_run(name, range_name="20 uA"):
    return read_ascii_raw(calibrate_folder(range_name) / f"{name}.raw")


def describe(name, range_name, run):
    nominal = RANGES[range_name][1] * 1e-6
    worst = max(abs(value - nominal) / nominal * 100 for value in run["outputs"])
    print(f"{name}, {range_name} range: rst_n at {run['reset'] * 1e6:.3f} us, done "
          + ("never rises" if run["done"] is None else f"at {run['done'] * 1e6:.3f} us (cycle {run['cycles']})")
          + f", codes {run['codes']}, outputs " + ", ".join(f"{value * 1e6:.4g}" for value in run["outputs"])
          + f" uA (worst {worst:.3g}% from {nominal * 1e6:g} uA), supply {run['supply'] * 1e6:.4g} uA and iref pin "
          + f"{run['iref']:.4g} V over the last 10 us, sense from {run['sense'][0]:.3f} to {run['sense'][1]:.3f} V "
          + "between the handover and done")


# PLOTS

def save(figure, name, folder=DOC):
    figure.tight_layout()
    path = pathlib.Path(folder) / f"{name}.png"
    figure.savefig(path, dpi=80)
    plt.close(figure)
    size = path.stat().st_size // 1024
    if size > 150:
        raise ValueError(f"{path} is {size} kB")
    print(f"wrote {path} ({size} kB)")


def compliance_curve(path, branch):
    """Output voltage and current of one output's ramp, as the compliance bench writes it."""
    curve = read_columns(path, ["time", f"v(out{branch})", f"i(vout{branch})"])
    return curve[f"v(out{branch})"], curve[f"i(vout{branch})"]


def plot_compliance(runs=RUNS, folder=DOC):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        run = runs / "corners" / "spec" / "compliance" / corner
        for branch in BRANCHES:
            voltage, current = compliance_curve(run / f"compliance_out{branch}", branch)
            axis.plot(voltage, current * 1e6, color=f"C{CORNERS.index(corner)}",
                      linewidth=0.8, label=corner if branch == 0 else None)
    axis.set_xlabel("output voltage (V)")
    axis.set_ylabel("output current (uA)")
    axis.set_title("Outputs after trim, array and sink extracted")
    axis.legend()
    axis.grid(True, linewidth=0.3)
    save(figure, "datasheet_compliance", folder)


def plot_supply():
    names = ["frequency"] + [f"abs(i(vout{branch}))" for branch in BRANCHES]
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        curve = read_columns(RUNS / "corners" / "spec" / "supply" / corner / "supply_out", names)
        for branch in BRANCHES:
            axis.semilogx(curve["frequency"], curve[names[branch + 1]] * 1e6, color=f"C{CORNERS.index(corner)}",
                          linewidth=0.8, label=corner if branch == 0 else None)
    axis.axhline(2.0, color="black", linewidth=0.6, linestyle="--", label="limit")
    axis.set_xlabel("frequency on vdd (Hz)")
    axis.set_ylabel("output change (uA/V)")
    axis.set_ylim(0, 2.2)
    axis.set_title("Supply rejection at code 15, array and sink extracted")
    axis.legend()
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, "datasheet_supply")


def plot_temperature(trim_temperature=27.0):
    names = ["temp-sweep"] + [f"i(vout{branch})" for branch in BRANCHES]
    curve = read_columns(RUNS / "tt" / "spec" / "temperature" / "tt" / "temperature_out", names)
    currents = numpy.array([curve[name] for name in names[1:]])
    moves = temperature_moves(curve["temp-sweep"], currents, trim_temperature)
    print("temperature at tt: largest move from the 27 C trim " + ", ".join(f"{move:.3f}" for move in moves) + " %")
    figure, axis = plt.subplots(figsize=(6, 4))
    for branch in BRANCHES:
        axis.plot(curve["temp-sweep"], currents[branch] * 1e6, linewidth=0.8, label=f"out{branch}")
    axis.axvline(trim_temperature, color="black", linewidth=0.6, linestyle="--")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("output current (uA)")
    axis.set_title("Outputs trimmed at 27 C, tt, array and sink extracted")
    axis.legend()
    axis.grid(True, linewidth=0.3)
    save(figure, "datasheet_temperature")


def plot_turn_on(data, run, range_name, name):
    time = data["time"]
    done = run["done"]
    if done is None:
        raise ValueError(f"done never rises in the {range_name} range")
    nominal = RANGES[range_name][1]
    worst = turn_on(data, done)
    print(f"turn-on at tt, {range_name} range: outputs at {worst['overlap'] * 1e6:.3f} uA in the cycle before cal "
          f"falls, lowest {worst['lowest'] * 1e6:.3f} uA ({(1 - worst['lowest'] * 1e6 / nominal) * 100:.1f}% below "
          f"{nominal:g} uA) after cal falls, within 1% at {worst['settle_1pct'] * 1e6:.3f} us "
          f"and within 0.5% at {worst['settle_05pct'] * 1e6:.3f} us after cal falls, "
          f"{RELEASE_CYCLES * CLOCK_PERIOD * 1e6:g} us before done")
    shown = (time >= done - (RELEASE_CYCLES + 1.3) * CLOCK_PERIOD) & (time <= done + 3e-6)
    figure, (logic, outputs, means) = plt.subplots(3, 1, figsize=(6, 6.5), sharex=True, height_ratios=[1, 2, 2])
    zoom = (time[shown] - done) * 1e6
    # The means start one window after cal falls, so that none straddles the step.
    settling = time[shown] >= done - RELEASE_CYCLES * CLOCK_PERIOD + 100e-9
    for offset, node in enumerate(["v(xdut.deliver)", "v(xdut.cal)", "v(done)"]):
        logic.plot(zoom, data[node][shown] + 2.2 * offset, linewidth=0.8, label=node[2:-1].replace("xdut.", ""))
    logic.set_ylabel("V (offset)")
    logic.legend(loc="upper left", ncol=3, fontsize=8)
    for branch in BRANCHES:
        current = data[f"i(vout{branch})"]
        outputs.plot(zoom, current[shown] * 1e6, linewidth=0.8, label=f"out{branch}")
        means.plot(zoom[settling], running_mean(time, current, 100e-9)[shown][settling] * 1e6 / nominal * 100,
                   linewidth=0.8)
    outputs.axhline(nominal, color="black", linewidth=0.6, linestyle="--")
    outputs.set_ylabel("output current (uA)")
    outputs.legend(loc="lower right", ncol=4, fontsize=8)
    outputs.grid(True, linewidth=0.3)
    means.axhspan(99, 101, color="0.85", label="within 1%")
    means.axhspan(99.5, 100.5, color="0.7", label="within 0.5%")
    means.set_ylim(min(98.0, worst["lowest"] * 1e6 / nominal * 100 - 1), 101.5)
    means.set_xlabel("time from done rising (us)")
    means.set_ylabel(f"100 ns mean, % of {nominal:g} uA")
    means.legend(loc="lower right", fontsize=8)
    means.grid(True, linewidth=0.3)
    figure.suptitle(f"Outputs at done, calibrate at tt, {range_name} range, array and sink extracted")
    save(figure, name)


def plot_no_iref(data):
    time = data["time"] * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(6, 6), sharex=True)
    axes[0].plot(time, data["v(xdut.xcore.sense)"], linewidth=0.6, label="sense")
    axes[0].plot(time, data["v(iref)"], linewidth=0.6, label="iref pin")
    axes[0].plot(time, data["v(xdut.xcore.vbp)"], linewidth=0.6, label="vbp")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="center right", fontsize=8)
    axes[1].plot(time, data["v(rst_n)"], linewidth=0.6, label="rst_n")
    axes[1].plot(time, data["v(done)"], linewidth=0.6, label="done")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="center right", fontsize=8)
    for branch in BRANCHES:
        mean = running_mean(data["time"], data[f"i(vout{branch})"], 100e-9)
        axes[2].plot(time[time > 3], mean[time > 3] * 1e9, linewidth=0.6, label=f"out{branch}")
    axes[2].set_ylabel("output, 100 ns mean (nA)")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="lower left", ncol=4, fontsize=8)
    figure.suptitle("Calibrate at tt with iref at zero, array and sink extracted")
    save(figure, "datasheet_no_iref")


sys.path.insert(0, str(ROOT / "model"))
import record  # noqa: E402

YIELD_RANGES = {f"{span.target * 1e6:g} uA": span for span in record.RANGES}


def yield_run(range_name, corner):
    """The folder of one run of the model bench in `make yield`."""
    return ROOT / "build" / "yield" / corner / "spec" / "model" / record.run_folder(corner, YIELD_RANGES[range_name])


def plot_model():
    """Histograms of the draws of `make yield`, one row of panels for each range."""
    found = {}
    for range_name in YIELD_RANGES:
        for corner in CORNERS:
            path = yield_run(range_name, corner) / "draws.csv"
            if path.exists():
                found[(range_name, corner)] = read_draws(path)
    missing = [f"{corner} ({range_name})" for range_name in YIELD_RANGES for corner in CORNERS
               if (range_name, corner) not in found]
    if missing:
        raise ValueError(f"no draws.csv for {', '.join(missing)}: the model's draws are made by make yield")
    plot_draws(found, DOC)


def plot_draws(found, folder):
    """found maps (range, corner) to the codes and errors of the draws."""
    ranges = [name for name in YIELD_RANGES if any(key[0] == name for key in found)]
    if not ranges or len(ranges) != len({key[0] for key in found}):
        raise ValueError(f"draws of unknown ranges: {sorted(found)}")
    reach = max(3.0, max(float(numpy.max(numpy.abs(errors))) for _, errors in found.values()))
    figure, axes = plt.subplots(len(ranges), 2, figsize=(9, 3.3 * len(ranges)), squeeze=False)
    for (codes_axis, errors_axis), range_name in zip(axes, ranges):
        for corner in sorted((key[1] for key in found if key[0] == range_name),
                             key=lambda corner: (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), corner)):
            codes, errors = found[(range_name, corner)]
            summary = model_summary(codes, errors)
            print(f"model {corner}, {range_name}: {summary['draws']} draws, codes {summary['code_min']} to "
                  f"{summary['code_max']}, {summary['yield_pct']:.2f}% of draws within 2.5% on every branch, "
                  f"worst {summary['worst_pct']:.3f}%")
            codes_axis.hist(codes.ravel(), bins=numpy.arange(-0.5, 32), histtype="step", label=corner)
            errors_axis.hist(errors.ravel(), bins=numpy.linspace(-reach, reach, 61), histtype="step", label=corner)
        codes_axis.set_xlabel(f"final code, {range_name} range")
        codes_axis.set_ylabel("branches")
        codes_axis.legend(fontsize=8)
        for limit in (-2.5, 2.5):
            errors_axis.axvline(limit, color="black", linewidth=0.6, linestyle="--")
        errors_axis.set_xlabel(f"error from {range_name} after trim (%)")
        errors_axis.set_ylabel("branches")
        errors_axis.legend(fontsize=8)
    figure.suptitle("Model, the four branches of every draw")
    figure.tight_layout()
    save(figure, "datasheet_model", folder)


# MODEL SECTION
# The datasheet's model section between these two lines is written by `datasheet.py model` from
# the command logs of `make yield`.
MODEL_BEGIN = "<!-- model section: written by scripts/datasheet.py model from make yield -->"
MODEL_END = "<!-- end of model section -->"
MODEL_FIGURES = ("yield_pct", "worst_error_pct", "yield_decided_pct", "worst_decided_pct", "draw_code_min",
                 "draw_code_max", "step_3sigma_lsb", "code_error", "error_agreement_pp", "branch_ratio",
                 "step_ratio", "sink_ratio", "decision_offset_na", "decision_sigma_na")


def model_runs():
    """Figures of each run of `make yield`, by range and corner; a missing run or figure fails."""
    runs = {}
    for range_name in YIELD_RANGES:
        for corner in CORNERS:
            path = yield_run(range_name, corner) / "command.log"
            if not path.exists():
                raise ValueError(f"{path.relative_to(ROOT)} is missing: the model's runs are made by make yield")
            figures = read_figures(path)
            missing = [name for name in MODEL_FIGURES if name not in figures]
            if missing:
                raise ValueError(f"{path.relative_to(ROOT)}: no {', '.join(missing)}")
            runs[(range_name, corner)] = figures
    return runs


def model_section(runs, commit):
    lines = [MODEL_BEGIN, "",
             f"From the model bench in `make yield` at commit {commit}, with its parameters and its matching "
             "from runs on the sign-off netlist at each corner (array and sink extracted). Yield and worst "
             "error are over 10,000 draws, without and with the decisions' disturbance under the supply "
             "aggressor; the code error and the error agreement compare the model with a DC trim search on "
             "the transistors; the spread ratios are the measured sigma of extracted copies with the kit's "
             "mismatch on over the model's prediction.", ""]
    lines += ["| Range | Corner | Yield | Worst error | With the decisions | Codes of the draws | "
              "Step, 3 sigma | Code error | Error agreement | Spread ratios: branch, step, sink | Decision offset, sigma |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for range_name in YIELD_RANGES:
        for corner in CORNERS:
            f = runs[(range_name, corner)]
            lines.append(
                f"| {range_name} | {corner} | {f['yield_pct']:.2f}% | {f['worst_error_pct']:.2f}% | "
                f"{f['yield_decided_pct']:.2f}%, {f['worst_decided_pct']:.2f}% | "
                f"{int(f['draw_code_min'])} to {int(f['draw_code_max'])} | {f['step_3sigma_lsb']:.3f} LSB | "
                f"{int(f['code_error'])} | {f['error_agreement_pp']:.3f} points | "
                f"{f['branch_ratio']:.2f}, {f['step_ratio']:.2f}, {f['sink_ratio']:.2f} | "
                f"{f['decision_offset_na']:.2f} nA, {f['decision_sigma_na']:.2f} nA |")
    lines += ["", MODEL_END]
    return "\n".join(lines)


def write_model_section(path, section):
    text = pathlib.Path(path).read_text()
    if text.count(MODEL_BEGIN) != 1 or text.count(MODEL_END) != 1 or text.index(MODEL_BEGIN) > text.index(MODEL_END):
        raise ValueError(f"{path}: the model section's two marker lines are not there once each, in order")
    start, end = text.index(MODEL_BEGIN), text.index(MODEL_END) + len(MODEL_END)
    pathlib.Path(path).write_text(text[:start] + section + text[end:])


def yield_commit():
    """The commit that `make yield` ran on, as model/record.py wrote it."""
    path = ROOT / "build" / "yield" / "commit"
    commit = path.read_text().strip() if path.exists() else ""
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise ValueError(f"{path.relative_to(ROOT)} names no commit: the model's runs are made by make yield")
    return commit


# CHARACTERISTICS TABLE
COMMAND_BENCHES = {"logic": "RTL in Icarus", "flow": "routed sequencer, OpenROAD"}
WHERE = re.compile(r"(\w+)((?: \w+=[^\s=]+)*)(?: sample (\d+))?")
SETTINGS = {("range_5u", 0.0): "20 uA range", ("range_5u", 1.0): "5 uA range"}


def limit_text(spec):
    parts = [f"at least {spec['min']:g}"] if "min" in spec else []
    parts += [f"at most {spec['max']:g}"] if "max" in spec else []
    return " and ".join(parts) or "none"


def netlist_of(folder):
    """What a sign-off run simulated for one bench, from the cells of its run folders."""
    kinds = set()
    for cells in pathlib.Path(folder).glob("*/cells.spice"):
        drawn = waveform.extracted_blocks(cells.read_text())
        kinds.add("array and sink extracted" if len(drawn) == 2 else "schematic" if not drawn else f"{drawn[0]} extracted")
    if len(kinds) != 1:
        raise ValueError(f"{folder}: run folders show {sorted(kinds) or 'no netlist'}")
    return kinds.pop()


def netlist_label(run, bench):
    """The netlist column of a bench; the logic and flow benches run no SPICE."""
    if bench in COMMAND_BENCHES:
        return COMMAND_BENCHES[bench]
    netlist = netlist_of(run / bench)
    return f"model against the transistors, {netlist}" if bench == "model" else netlist


def read_values(path):
    """Figures of a sign-off run by row, each with the corner, settings and sample that made it."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path}: header {reader.fieldnames}")
        for number, row in enumerate(reader, start=2):
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: line {number} reads {row}") from None
            if not math.isfinite(value) or not row["where"]:
                raise ValueError(f"{path}: line {number} reads {row}")
            values.setdefault(row["row"], []).append((row["where"], value))
    return values


def parse_where(where):
    """Corner, deck settings and sample of a place in values.csv, such as 'tt range_5u=1.0 sample 3'."""
    match = WHERE.fullmatch(where)
    if not match:
        raise ValueError(f"place {where!r} is not 'CORNER [NAME=VALUE ...] [sample N]'")
    settings = {}
    for item in match[2].split():
        name, value = item.split("=")
        if name in settings:
            raise ValueError(f"place {where!r} sets {name} twice")
        try:
            settings[name] = float(value)
        except ValueError:
            raise ValueError(f"place {where!r} sets {name} to {value!r}") from None
    return match[1], settings, None if match[3] is None else int(match[3])


def row_settings(spec):
    """The deck settings of a row's 'at', each a single number, since a table row holds one setting."""
    settings = {}
    for name, value in spec.get("at", {}).items():
        values = value if isinstance(value, list) else [value]
        if len(values) != 1 or isinstance(values[0], (str, bool)):
            raise ValueError(f"row {spec['name']}: the table takes one number for {name}, not {value!r}")
        settings[name] = float(values[0])
    return settings


def settings_text(settings):
    return "".join(", " + SETTINGS.get(item, f"{item[0]} = {item[1]:g}") for item in sorted(settings.items()))


def table_rows(specs, values, netlist):
    """One row a specification row: minimum, typical and maximum, where typical is tt or the samples' mean.

    Every place of a row must carry exactly the row's own settings, and the row must hold every
    corner it names, or its number of samples at its one corner.
    """
    rows = []
    for spec in specs:
        found = values.get(spec["name"])
        if not found:
            rows.append([spec["name"], spec.get("unit", ""), limit_text(spec), "to be filled", "", "", "", ""])
            continue
        name, settings = spec["name"], row_settings(spec)
        corners = spec.get("corners", CORNERS)
        places = {}
        for where, value in found:
            try:
                corner, place_settings, sample = parse_where(where)
            except ValueError as error:
                raise ValueError(f"row {name}: {error}") from None
            if corner not in CORNERS or place_settings != settings:
                raise ValueError(f"row {name}: place {where!r} is not at a corner with settings {settings}")
            if (corner, sample) in places:
                raise ValueError(f"row {name}: {where!r} appears twice")
            places[corner, sample] = value
        numbers = list(places.values())
        samples = sorted(sample for _, sample in places if sample is not None)
        if "samples" in spec:
            corner = corners[0] if "corners" in spec else "tt"
            if {place for place, _ in places} != {corner} or samples != list(range(1, spec["samples"] + 1)):
                raise ValueError(f"row {name}: expected samples 1 to {spec['samples']} at {corner}, found {sorted(found)}")
            typical, over = f"{numpy.mean(numbers):.4g} (mean)", f"{len(numbers)} samples at {corner}"
        else:
            if samples or sorted(place for place, _ in places) != sorted(corners):
                raise ValueError(f"row {name}: expected the corners {corners}, found {sorted(found)}")
            typical = f"{places['tt', None]:.4g}" if "tt" in corners else ""
            over = "the four corners" if len(corners) == len(CORNERS) else ", ".join(corners)
        rows.append([name, spec.get("unit", ""), limit_text(spec), f"{min(numbers):.4g}", typical,
                     f"{max(numbers):.4g}", over + settings_text(settings), netlist(spec["figure"].split(".")[0])])
    return rows


def characteristics():
    specs = []
    for name in ("signoff/tismira.limits.toml", "signoff/tismira.toml"):
        specs += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    run = ROOT / "build" / "signoff" / "tismira" / "spec"
    rows = table_rows(specs, read_values(run / "values.csv"), lambda bench: netlist_label(run, bench))
    # The sign-off files the logic and flow figures under tt, though no corner bears on them.
    for row in rows:
        if row[7] in COMMAND_BENCHES.values():
            row[6] = "one run"
    print("| Row | Unit | Limit | Minimum | Typical | Maximum | Over | Netlist |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        print("| " + " | ".join(row) + " |")


# MAIN

def main(command):
    if command == "calibrate":
        rerun_calibrate()
        for name, range_name in RERUNS:
            describe(name, range_name, calibration(load_run(name, range_name)))
    elif command == "curves":
        plot_compliance()
        plot_supply()
        plot_temperature()
        for range_name, name in (("20 uA", "datasheet_turn_on"), ("5 uA", "datasheet_turn_on_5u")):
            typical = load_run("typical", range_name)
            plot_turn_on(typical, calibration(typical), range_name, name)
        plot_no_iref(load_run("no_iref"))
    elif command == "model":
        plot_model()
        write_model_section(DOC / "datasheet.md", model_section(model_runs(), yield_commit()))
    elif command == "table":
        characteristics()
    else:
        raise ValueError("usage: datasheet.py calibrate | curves | model | table")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:2] or [""])
    except (ValueError, OSError, KeyError) as error:
        sys.exit(f"datasheet: {error}")
