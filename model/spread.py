import dataclasses
import math
import pathlib
import re

import numpy

import tismira

# COUNTS
# The sigma of n values is known within 1/sqrt(2(n - 1)) (one sigma). 280 and 300 devices of a
# kind give 4.2% and 4.1%, fourteen array copies 56 branches (9.5%) and sixty sink copies 9.2%, so
# that a ratio, which also carries the matching's 4%, leaves 0.7 to 1.4 by sampling alone only
# beyond 3.2 sigma. ngspice reads the kit's devices in a time that grows faster than their number,
# so the copies and units are spread over decks of about 300 devices.
ARRAY_DECKS = 14  # one array copy each
SINK_DECKS = 12
SINKS_PER_DECK = 5
UNITS_PER_DECK = {"array": 20, "sink": 25}  # of each kind that a deck holds
DECKS = {"array": ARRAY_DECKS, "sink": SINK_DECKS}

# OPERATING POINTS
GATE_STEP = 2e-3  # V, toward more current, for gm/Id
STRONG_DRIVE = 0.1  # V of extra gate drive for the second current density
OPERATING_POINTS = ("bias", "bias_step", "strong", "strong_step")

# Block-run values that set the deck's levels.
LEVELS = ("supply", "trip", "pin", "vbp_mid", "vbpc_mid", "vbnc_mid")
SEED = re.compile(r"^\.option\b[^\n]*\bseed\s*=\s*(\d+)", re.M | re.I)


class SpreadError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Kind:
    name: str  # field of tismira.Matching
    device: str
    width: float
    length: float
    gate: str  # block-run level
    home: str  # the decks that hold it, array or sink
    drain: str  # node whose voltage the drains follow

    @property
    def area(self):
        return self.width * self.length

    @property
    def polarity(self):
        return -1 if self.device.startswith("pfet") else 1


# The array's devices take vbp with their drains at a branch's shared source node, the sink units
# the reference diode's gate with their drains at its cascode's source, and the comparator's devices
# the levels of autozero. The drain nodes are named as in the extracted cells.
KINDS = (
    Kind("unit", "pfet_01v8", 2.0, 5.0, "vbp_mid", "array", "xarray.xb0_s"),
    Kind("finger", "pfet_01v8", 10.5, 1.0, "vbp_mid", "array", "xarray.xb0_s"),
    Kind("sink", "nfet_01v8", 4.0, 14.0, "pin", "sink", "xsink0.nr"),
    Kind("comparator_input", "nfet_01v8", 2.0, 1.0, "trip", "sink", "trip"),
    Kind("comparator_load", "pfet_01v8", 8.0, 2.0, "vbp_mid", "array", "trip"),
)


# DECKS

def gate_level(kind, levels, point):
    """Gate voltage of a kind at one operating point; a step always adds drive."""
    drive = {"bias": 0.0, "bias_step": GATE_STEP, "strong": STRONG_DRIVE,
             "strong_step": STRONG_DRIVE + GATE_STEP}[point]
    return levels[kind.gate] + kind.polarity * drive


def junctions(width):
    area, perimeter = 0.29 * width, 2 * width + 0.58
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def header_seed(text):
    found = SEED.findall(text)
    if len(found) != 1:
        raise SpreadError(f"the header names {len(found)} seeds, not one")
    return int(found[0])


def held_lines(levels, range_5u):
    missing = [name for name in LEVELS if name not in levels]
    if missing:
        raise SpreadError(f"levels not given: {', '.join(missing)}")
    supply = levels["supply"]
    return ["* SUPPLY AND HELD LINES",
            f"vsupply vdd 0 {supply:.9g}",
            f"vvbp vbp 0 {levels['vbp_mid']:.9g}",
            f"vvbpc vbpc 0 {levels['vbpc_mid']:.9g}",
            f"vvbnc vbnc 0 {levels['vbnc_mid']:.9g}",
            f"vtrip trip 0 {levels['trip']:.9g}",
            f"vcal cal 0 {supply:.9g}",
            f"vrange range 0 {supply if range_5u else 0:.9g}",
            "vdeliver deliver 0 0",
            "voutputs outputs 0 0.6",
            ""]


def unit_lines(kinds, levels, first):
    lines = ["* UNIT DEVICES"]
    for kind in kinds:
        lines.append(f"vgate_{kind.name} gate_{kind.name} 0 {gate_level(kind, levels, 'bias'):.9g}")
        lines.append(f"edrain_{kind.name} drain_{kind.name} 0 {kind.drain} 0 1")
        rail = "vdd" if kind.polarity < 0 else "0"
        for n in range(first, first + UNITS_PER_DECK[kind.home]):
            name = f"{kind.name}_{n}"
            lines.append(f"x{name} d_{name} gate_{kind.name} {rail} {rail} sky130_fd_pr__{kind.device} "
                         f"w={kind.width:g} l={kind.length:g} {junctions(kind.width)}")
            pair = (f"d_{name}", f"drain_{kind.name}") if kind.polarity < 0 else (f"drain_{kind.name}", f"d_{name}")
            lines.append(f"vm_{name} {pair[0]} {pair[1]} 0")
    lines.append("")
    return lines


def array_lines(levels, deck_index):
    lines = ["* ARRAY COPY",
             "* Code 16 at the first operating point and code 15 at the second, in every branch."]
    for bit in range(tismira.BITS):
        level = levels["supply"] if bit == tismira.BITS - 1 else 0
        lines.append(f"vbit{bit} bit{bit} 0 {level:.9g}")
    bits = " ".join(f"bit{bit}" for bit in range(tismira.BITS))
    outputs = " ".join("outputs" for _ in range(tismira.BRANCHES))
    drains = " ".join(f"d{b}" for b in range(tismira.BRANCHES))
    lines.append(f"xarray vbp vbpc deliver cal {' '.join([bits] * tismira.BRANCHES)} {outputs} {drains} "
                 "vdd 0 tismira_array")
    for b in range(tismira.BRANCHES):
        lines.append(f"vm_branch_{deck_index * tismira.BRANCHES + b} d{b} trip 0")
    lines.append("")
    return lines


def sink_lines(deck_index):
    lines = ["* SINK COPIES", "* Each with its own reference from 100 Mohm and 5 pF, sense at the trip point."]
    for n in range(SINKS_PER_DECK):
        index = deck_index * SINKS_PER_DECK + n
        lines += [f"xsink{n} pin{n} vbnc sense{n} cal range vdd 0 tismira_refsink",
                  f"iref{n} 0 pin{n} 10u",
                  f"rref{n} pin{n} 0 100meg",
                  f"cref{n} pin{n} 0 5p",
                  f"vm_sink_copy_{index} trip sense{n} 0"]
    lines.append("")
    return lines


def control_lines(kinds, levels, first, copies):
    """Four operating points; the copies are read at the first two."""
    lines = [".control", "set num_threads=1", "set numdgt=12"]
    for point in OPERATING_POINTS:
        lines.append(f"* {point.upper().replace('_', ' ')}")
        for kind in kinds:
            lines.append(f"alter vgate_{kind.name} = {gate_level(kind, levels, point):.9g}")
        if point == "bias_step" and copies[0] == "branch":
            for bit in range(tismira.BITS):
                level = 0 if bit == tismira.BITS - 1 else levels["supply"]
                lines.append(f"alter vbit{bit} = {level:.9g}")
        # ngspice falls back on a transient operating point when op fails, and says so in the log,
        # which fails the bench. echo gives six digits, too few for a spread, so currents are printed.
        lines += ["setplot const", "op", f"echo spread_point {point}"]
        for kind in kinds:
            for n in range(first, first + UNITS_PER_DECK[kind.home]):
                lines.append(f"print vm_{kind.name}_{n}#branch")
        group, indices, points = copies
        if point in points:
            for n in indices:
                lines.append(f"print vm_{group}_{n}#branch")
    lines.append(".endc")
    return lines


def decks(header, netlist, levels, range_5u):
    """(name, text) of every deck. ngspice keeps the first seed that it reads, so each deck names its
    own, made from the header's, ahead of the header, and the decks draw apart."""
    seed = header_seed(pathlib.Path(header).read_text())
    result = []
    for home, count in DECKS.items():
        kinds = [kind for kind in KINDS if kind.home == home]
        for index in range(count):
            first = index * UNITS_PER_DECK[home]
            if home == "array":
                copies = ("branch", range(index * tismira.BRANCHES, (index + 1) * tismira.BRANCHES),
                          ("bias", "bias_step"))
                middle = array_lines(levels, index)
            else:
                copies = ("sink_copy", range(index * SINKS_PER_DECK, (index + 1) * SINKS_PER_DECK), ("bias",))
                middle = sink_lines(index)
            number = len(result)
            lines = [f"Tismira mismatch spread, {home} deck {index}",
                     f".option seed={seed * 100 + number + 1}",
                     f".include {header}",
                     ".param MC_MM_SWITCH=1",
                     f".include {netlist}",
                     *held_lines(levels, range_5u), *middle, *unit_lines(kinds, levels, first),
                     *control_lines(kinds, levels, first, copies), ".end"]
            result.append((f"spread_{home}{index}", "\n".join(lines) + "\n"))
    return result


# READING

POINT = re.compile(r"^spread_point (\w+)\s*$")
CURRENT = re.compile(r"^vm_(\w+)_(\d+)#branch\s*=\s*(\S+)\s*$")


def read(output):
    """Currents by operating point and group, each an array in index order, checked complete."""
    found = {}
    point = None
    for line in output.splitlines():
        match = POINT.match(line)
        if match:
            point = match[1]
            continue
        match = CURRENT.match(line)
        if not match:
            continue
        if point is None:
            raise SpreadError(f"a current before any operating point: {line.strip()}")
        key = (point, match[1])
        index = int(match[2])
        try:
            value = float(match[3])
        except ValueError:
            raise SpreadError(f"{key[1]} {index} at {point}: {match[3]} is not a number") from None
        group = found.setdefault(key, {})
        if index in group:
            raise SpreadError(f"{key[1]} {index} at {point} printed twice")
        group[index] = value
    expected = {(point, kind.name): UNITS_PER_DECK[kind.home] * DECKS[kind.home]
                for point in OPERATING_POINTS for kind in KINDS}
    expected.update({(point, "branch"): ARRAY_DECKS * tismira.BRANCHES for point in ("bias", "bias_step")})
    expected[("bias", "sink_copy")] = SINK_DECKS * SINKS_PER_DECK
    result = {}
    for key, count in expected.items():
        group = found.get(key, {})
        if sorted(group) != list(range(count)):
            raise SpreadError(f"{len(group)} of {count} currents for {key[1]} at {key[0]}")
        values = numpy.array([group[n] for n in range(count)])
        if not numpy.all(numpy.isfinite(values)) or not numpy.all(values > 0):
            raise SpreadError(f"currents for {key[1]} at {key[0]} are not all positive and finite")
        if len(numpy.unique(values)) != count:
            raise SpreadError(f"currents for {key[1]} at {key[0]} repeat, so some devices share a draw")
        result[key] = values
    extra = sorted(set(found) - set(expected))
    if extra:
        raise SpreadError(f"unexpected currents: {extra}")
    return result


# FIGURES

@dataclasses.dataclass(frozen=True)
class KindFigures:
    current: float  # A, mean at its own bias
    relative_sigma: float  # of the current at its own bias
    gm_id: float  # 1/V at its own bias
    gm_id_strong: float  # 1/V at the second density
    density_ratio: float  # current at the second density over that at its own bias
    drive_sigma: float  # V, relative_sigma over gm_id
    avt: float  # V um, threshold term
    beta: float  # um, sigma of the current factor's relative shift times root area


def gm_id(low, high, step=GATE_STEP):
    """gm/Id from the mean currents before and after a gate step that adds drive."""
    low, high = float(numpy.mean(low)), float(numpy.mean(high))
    if not (low > 0 and high > low):
        raise SpreadError(f"a gate step that adds drive moved the mean current from {low:g} to {high:g} A")
    return math.log(high / low) / step


def relative_sigma(values):
    values = numpy.asarray(values, dtype=float)
    if values.size < 2 or not numpy.all(numpy.isfinite(values)):
        raise SpreadError("a sigma needs at least two finite values")
    return float(numpy.std(values, ddof=1) / numpy.mean(values))


def split_terms(bias, strong, gm_id_bias, gm_id_strong, area):
    """Threshold and current-factor terms from the same devices at two densities, V um and um.

    Each device's log current error is -gm/Id times its threshold shift plus its current factor's
    relative shift, so two densities with different gm/Id give both for every device.
    """
    if not abs(gm_id_bias - gm_id_strong) > 0.1:
        raise SpreadError(f"gm/Id {gm_id_bias:.3f} and {gm_id_strong:.3f} 1/V are too close to separate the terms")
    low, high = (numpy.log(values) - numpy.log(values).mean() for values in (bias, strong))
    threshold = (high - low) / (gm_id_bias - gm_id_strong)
    factor = low + gm_id_bias * threshold
    root = math.sqrt(area)
    return float(numpy.std(threshold, ddof=1) * root), float(numpy.std(factor, ddof=1) * root)


def kind_figures(currents, kind):
    bias = currents[("bias", kind.name)]
    strong = currents[("strong", kind.name)]
    slope = gm_id(bias, currents[("bias_step", kind.name)])
    slope_strong = gm_id(strong, currents[("strong_step", kind.name)])
    spread = relative_sigma(bias)
    avt, beta = split_terms(bias, strong, slope, slope_strong, kind.area)
    return KindFigures(current=float(numpy.mean(bias)), relative_sigma=spread, gm_id=slope,
                       gm_id_strong=slope_strong, density_ratio=float(numpy.mean(strong) / numpy.mean(bias)),
                       drive_sigma=spread / slope, avt=avt, beta=beta)


@dataclasses.dataclass(frozen=True)
class Spread:
    kinds: dict  # name: KindFigures
    matching: tismira.Matching
    branch_sigma: float  # A, code 16
    step_sigma: float  # A, 15 to 16
    sink_sigma: float  # A, at the trip point
    ratios: dict  # branch, step, sink: measured over predicted


def copies(currents):
    """Sigma of the branch at code 16, of its 15 to 16 step, and of the sink at the trip point."""
    high, low = currents[("bias", "branch")], currents[("bias_step", "branch")]
    sink = currents[("bias", "sink_copy")]
    return (float(numpy.std(high, ddof=1)), float(numpy.std(high - low, ddof=1)),
            float(numpy.std(sink, ddof=1)))


def spread_ratio(ratios):
    """The ratio furthest from 1 on a log scale."""
    values = list(ratios.values())
    if not values or not all(isinstance(r, float) and math.isfinite(r) and r > 0 for r in values):
        raise SpreadError(f"ratios {ratios} are not all positive and finite")
    return max(values, key=lambda r: abs(math.log(r)))


def measure(output, p, span=tismira.RANGE_20U):
    """Matching and the copies' spread against the model's prediction, from the deck's output."""
    currents = read(output)
    kinds = {kind.name: kind_figures(currents, kind) for kind in KINDS}
    matching = tismira.Matching(**{name: figures.drive_sigma for name, figures in kinds.items()})
    matching.check()
    branch, step, sink = copies(currents)
    predicted_branch, predicted_step = tismira.branch_spread(p, matching, span)
    predicted_sink = tismira.sink_spread(p, matching, span)
    ratios = {"branch": branch / predicted_branch, "step": step / predicted_step, "sink": sink / predicted_sink}
    return Spread(kinds, matching, branch, step, sink, ratios)


def report(result, p):
    """Figure lines for the bench: the matching, its two terms and the ratios."""
    lines = []
    for name, figures in result.kinds.items():
        lines.append(f"matching_{name}_mv = {figures.drive_sigma * 1e3:.4f}")
    for name, figures in result.kinds.items():
        lines.append(f"gm_id_{name} = {figures.gm_id:.3f}")
        lines.append(f"avt_{name}_mv_um = {figures.avt * 1e3:.3f}")
        lines.append(f"beta_{name}_pct_um = {figures.beta * 100:.4f}")
        lines.append(f"density_{name} = {figures.density_ratio:.3f}")
        lines.append(f"gm_id_strong_{name} = {figures.gm_id_strong:.3f}")
    lines.append(f"branch_sigma_pct = {result.branch_sigma / (p.main + 16 * p.unit) * 100:.4f}")
    lines.append(f"step_sigma_lsb = {result.step_sigma / p.unit:.4f}")
    lines.append(f"sink_sigma_pct = {result.sink_sigma / p.sink * 100:.4f}")
    for name, ratio in result.ratios.items():
        lines.append(f"{name}_ratio = {ratio:.4f}")
    lines.append(f"spread_ratio = {spread_ratio(result.ratios):.4f}")
    return lines
