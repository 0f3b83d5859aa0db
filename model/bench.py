import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import decision  # noqa: E402
import spread as spread_bench  # noqa: E402
import tismira  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "model" / "blocks.spice"
CORE = ROOT / "benches" / "core_search.spice"
SEARCH = ROOT / "benches" / "measure" / "trim_search.spice"
DELIVERY = ROOT / "benches" / "measure" / "delivery.spice"
LEAVES = ("tismira_biasgen", "tismira_refsink", "tismira_bypass", "tismira_array", "tismira_steer", "tismira_comparator")
VALUE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
FAILURE = re.compile(r"\b(error|fatal|failed|abort\w*|not available|no such|transient op)\b", re.I)

BRANCH_VALUES = ("main", "full", "full_shift_up", "full_shift_down", "main_shift_up", "main_shift_down",
                 "mid", "mid_up", "calibrating", "low", "under", "centre", "over", "top")
BLOCK_VALUES = (("trip", "supply", "shift", "step", "sink", "pin", "trip_shift_up", "trip_shift_down",
                 "pin_up", "pin_down", "sink_mid", "sink_up")
                + tuple(f"{name}{branch}" for name in BRANCH_VALUES for branch in range(tismira.BRANCHES)))

# LEVELS OF THE BLOCK RUNS
PIN_STEP = 0.02  # relative step of iref
LOW, UNDER, CENTRE, OVER = 0.3, 0.5, 0.6, 0.7  # output pin, V
TOP_MARGIN = 0.5  # the highest output level below vdd, V


class BenchError(Exception):
    pass


# NGSPICE

def deck(title, header, netlist, body, range_5u):
    """A deck on the sign-off's header and netlist. The range comes last, because the header's
    .param lines come before the body's own default and the last .param wins."""
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n.param range_5u={range_5u}\n.end\n"


def simulate(name, text, folder):
    """Run one deck in folder and return its output; any failure of ngspice raises BenchError."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {name}.sp")
    for line in (result.stdout + result.stderr).splitlines():
        if FAILURE.search(line):
            raise BenchError(f"{name}.sp: {line.strip()}")
    return result.stdout


def read_values(output, names):
    """The value printed under each name, exactly once each and finite."""
    found = {}
    for match in VALUE.finditer(output):
        if match[1] in names:
            if match[1] in found:
                raise BenchError(f"{match[1]} printed twice")
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise BenchError(f"{match[1]} = {match[2]} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"not finite: {', '.join(bad)}")
    return found


# PARAMETERS

def branch_mean(values, name):
    return sum(values[f"{name}{branch}"] for branch in range(tismira.BRANCHES)) / tismira.BRANCHES


def parameters(values, span=tismira.RANGE_20U):
    """Model parameters from the block runs, averaged over the four branches, and checked against
    the range's scale."""
    mean = {name: branch_mean(values, name) for name in BRANCH_VALUES}
    units = sum(tismira.LEG_UNITS)
    shift, step, supply = values["shift"], values["step"], values["supply"]
    for name, value in (("shift", shift), ("step", step)):
        if value <= 0:
            raise BenchError(f"{name} = {value} must be positive")

    def log_ratio(up, down):
        if up <= 0 or down <= 0:
            raise BenchError(f"currents {up} and {down} must be positive")
        return math.log(down / up)

    try:
        result = tismira.Parameters(
            main=mean["main"],
            unit=(mean["full"] - mean["main"]) / units,
            half=mean["centre"] - mean["calibrating"],
            sink=values["sink"],
            trip=values["trip"],
            output_resistance=(OVER - UNDER) / (mean["under"] - mean["over"]),
            low_resistance=(CENTRE - LOW) / (mean["low"] - mean["centre"]),
            high_resistance=(supply - TOP_MARGIN - CENTRE) / (mean["centre"] - mean["top"]),
            branch_resistance=step / (mean["mid"] - mean["mid_up"]),
            sink_resistance=step / (values["sink_up"] - values["sink_mid"]),
            gm_id_main=log_ratio(mean["main_shift_up"], mean["main_shift_down"]) / (2 * shift),
            gm_id_unit=log_ratio(mean["full_shift_up"] - mean["main_shift_up"],
                                 mean["full_shift_down"] - mean["main_shift_down"]) / (2 * shift),
            gm_id_sink=math.log((1 + PIN_STEP) / (1 - PIN_STEP)) / (values["pin_up"] - values["pin_down"]),
            load_gain=abs(values["trip_shift_up"] - values["trip_shift_down"]) / (2 * shift),
        )
        result.check(span)
    except (ZeroDivisionError, ValueError) as failure:
        raise BenchError(f"block parameters: {failure}") from None
    return result


# DECKS

def search_body():
    """The analog core and the DC trim search, with the leaf cells left to the sign-off netlist.

    The search is read into the deck rather than included, because ngspice takes a '$' in an
    included file for the start of a comment.
    """
    core = []
    for line in CORE.read_text().splitlines():
        match = re.match(r"(?i)^\.include\s+(cells/(\w+)\.spice)\s*$", line)
        if match and match[2] in LEAVES:
            continue
        if match:
            line = f".include {ROOT / match[1]}"
        core.append(line)
    return ("\n".join(core) + "\n.control\nset num_threads=1\n.endc\n" + SEARCH.read_text()
            + DELIVERY.read_text())


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    result = {name: os.environ[name] for name in names}
    result["range_5u"] = range_select(os.environ.get("SIGNOFF_RANGE_5U", "0"))
    return result


def range_select(text):
    """0 or 1 from the deck parameter range_5u, which signoff gives as a number."""
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"range_5u = {text!r} is not a number") from None
    if value not in (0, 1):
        raise BenchError(f"range_5u = {text} selects no range")
    return int(value)


# SEARCH RESULTS

def search_results(output):
    """The codes that the DC trim search found and the output currents delivered at them, A."""
    names = tuple(f"{name}{branch}" for name in ("code", "output") for branch in range(tismira.BRANCHES))
    found = read_values(output, names)
    codes = [found[f"code{branch}"] for branch in range(tismira.BRANCHES)]
    if any(code != int(code) for code in codes):
        raise BenchError(f"codes {codes} are not whole numbers")
    return [int(code) for code in codes], [found[f"output{branch}"] for branch in range(tismira.BRANCHES)]


# ERROR AT 0.6 V

def error_agreement(p, span, codes, currents):
    """Each branch's error from the range's target at 0.6 V, from the transistors' output currents
    and from the model with no mismatch at the same codes, and the largest difference in points."""
    currents = numpy.asarray(currents, dtype=float)
    if currents.shape != (tismira.BRANCHES,) or not numpy.all(numpy.isfinite(currents)):
        raise BenchError(f"{tismira.BRANCHES} output currents expected, got {currents.tolist()}")
    if numpy.any(currents <= 0):
        raise BenchError(f"output currents {currents.tolist()} must be positive, sourced into the pins")
    main, legs, half = tismira.branch_parts(p, tismira.nominal(), span)
    model = tismira.output_current(p, main, legs, half, numpy.array([codes]))[0]
    transistor_pct = (currents - span.target) / span.target * 100
    model_pct = (model - span.target) / span.target * 100
    return transistor_pct, model_pct, tismira.worst(model_pct - transistor_pct)


def write_draws(path, prediction):
    with open(path, "w") as out:
        out.write("draw,branch,code,error_pct\n")
        for n in range(prediction.codes.shape[0]):
            for branch in range(tismira.BRANCHES):
                out.write(f"{n},{branch},{prediction.codes[n, branch]},{prediction.error_pct[n, branch]:.4f}\n")


# MAIN

def print_branches(form, values):
    """One figure line for each branch, form taking the branch and its value."""
    for branch in range(tismira.BRANCHES):
        print(form.format(branch, values[branch]))


def main():
    start = time.monotonic()
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    header = pathlib.Path(env["SIGNOFF_HEADER"]).resolve()
    netlist = pathlib.Path(env["SIGNOFF_NETLIST"]).resolve()
    range_5u = env["range_5u"]
    span = tismira.RANGE_5U if range_5u else tismira.RANGE_20U

    # BLOCK RUNS AND THE MODEL
    text = deck("Tismira model block runs", header, netlist, BLOCKS.read_text(), range_5u)
    output = simulate("blocks", text, folder)
    values = read_values(output, BLOCK_VALUES)
    if abs(values["supply"] - float(env["SIGNOFF_VDD"])) > 1e-6:
        raise BenchError(f"block runs at {values['supply']} V, corner at {env['SIGNOFF_VDD']} V")
    p = parameters(values, span)

    # MATCHING AND SPREAD WITH THE KIT'S MISMATCH
    levels = read_values(output, spread_bench.LEVELS)
    outputs = [simulate(name, spread_text, folder)
               for name, spread_text in spread_bench.decks(header, netlist, levels, range_5u)]
    matched = spread_bench.measure("".join(outputs), p, span)
    draws = tismira.draw(matching=matched.matching)

    typical = tismira.predict(p, tismira.nominal(), span)
    spread = tismira.predict(p, draws, span)
    model_codes = [int(code) for code in typical.codes[0]]

    # DECISION UNDER THE SUPPLY AGGRESSOR
    measured = decision.run(folder, header, netlist, p.unit, span, values["supply"], simulate)
    decided = tismira.predict(p, draws, span, decision.draws(measured.offset, measured.sigma))
    print(f"decision_offset_na = {measured.offset * 1e9:.4f}")
    print(f"decision_sigma_na = {measured.sigma * 1e9:.4f}")
    print(f"yield_decided_pct = {tismira.yield_pct(decided):.2f}")
    print(f"worst_decided_pct = {tismira.worst(decided.error_pct):.4f}")
    print(f"decision_moved_pct = {decision.moved_pct(spread, decided):.3f}")

    # TRANSISTOR SEARCH
    text = deck("Tismira DC trim search for the model", header, netlist, search_body(), range_5u)
    codes, currents = search_results(simulate("search", text, folder))

    # FIGURES
    error = tismira.code_error(model_codes, codes)
    transistor_pct, model_pct, agreement = error_agreement(p, span, codes, currents)
    write_draws(folder / "draws.csv", spread)
    current = p.main + model_codes[0] * p.unit + p.half
    print(f"code_error = {error}")
    print_branches("model_code{} = {}", model_codes)
    print_branches("code{} = {}", codes)
    print(f"error_pct = {tismira.worst(typical.error_pct):.4f}")
    print(f"yield_pct = {tismira.yield_pct(spread):.2f}")
    print(f"worst_error_pct = {tismira.worst(spread.error_pct):.4f}")
    print(f"step_3sigma_lsb = {tismira.step_3sigma_lsb(p, draws, span):.4f}")
    print(f"draw_code_min = {spread.codes.min()}")
    print(f"draw_code_max = {spread.codes.max()}")
    print(f"compliance_pct = {tismira.compliance_pct(p, values['supply'], current):.4f}")
    print(f"trip_v = {p.trip:.4f}")
    print(f"unit_ua = {p.unit * 1e6:.5f}")
    print(f"sink_ua = {p.sink * 1e6:.5f}")
    print(f"rout_mohm = {p.output_resistance / 1e6:.3f}")
    print_branches("error{}_pct = {:.4f}", transistor_pct)
    print_branches("model_error{}_pct = {:.4f}", model_pct)
    print(f"error_agreement_pp = {agreement:.4f}")
    print("\n".join(spread_bench.report(matched, p)))
    print(f"model bench: {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as failure:
        print(f"model bench: {failure}", file=sys.stderr)
        sys.exit(1)
